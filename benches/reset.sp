* reset: how far short of VDD the sense node is when the reset pulse ends, with the period and dead time
XDUT PD VREF VBN GR RS CS CLK CLK_INT VDD VSS frontend
XPD PD VSS photodiode
XREF VBN VSS biasref
VDD VDD 0 {vdd}
VSS VSS 0 0
VREF VREF 0 {vref}
VBIAS VBIAS 0 {vdd}
IBIAS VBIAS VBN {ibias}
VGR GR 0 pwl(0 0 5n 0 5.1n {vdd})
VRS RS 0 0
VCS CS 0 0
.param iph=1n
IPH PD VSS {iph}
.csparam charge={qramp}
.csparam half={vdd/2}
.csparam supply={vdd}
.csparam threshold={vref}
* Gear, trtol and rshunt as in linearity.sp
.option method=gear reltol=1e-5 trtol=1 rshunt=1e15

.control
foreach period 100n 10u
  let current = charge / $period
  let step = $period / 400
  if step > 2.5n
    let step = 2.5n
  end
  let stop = 2.5 * $period + 60n
  alterparam iph = $&current
  reset
  tran $&step $&stop 0 $&step
  meas tran ended when v(CLK)=$&half fall=1
  meas tran level find v(PD) at=ended
  let short = 1000 * (supply - level)
  echo "shortfall_$period = $&short"
  meas tran first when v(CLK)=$&half rise=1
  meas tran second when v(CLK)=$&half rise=2
  let spike = second - first
  echo "period_$period = $&spike"

  * DEAD TIME AT 100 NS
  * On the slow ramp the comparator can trip a fraction of a millivolt before PD
  * reaches VREF, so the crossing is taken on the fast ramp only.
  if $period = 100n
    meas tran crossed when v(PD)=$&threshold fall=2
    meas tran cleared when v(CLK)=$&half fall=1 td=$&crossed
    let dead = cleared - crossed
    echo "dead_$period = $&dead"
  end
end
.endc
.end
