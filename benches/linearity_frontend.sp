* linearity_frontend: spike period of the front end alone at seven photocurrents, 100 ns to 10 us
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
* A Clk pulse that the loop makes itself has no breakpoint, so the step is held to T/400.
* Gear and a tight truncation error (trtol 1), because looser steps collapse on SG13G2's
* diode nodes in a long ramp; rshunt (1 fA at 1 V)
* because the tail's series node has almost no capacitance on the schematic.
.option method=gear reltol=1e-5 trtol=1 rshunt=1e15

.control
echo "vdd $&supply" > linearity.txt
* made ahead of the first tran, so that they outlive its plot
let point = 0
let current = 0
let step = 0

* TRIALS
* The period from the second to the third spike at two currents from the schematic's ramp
* charge. Shell variables, because a vector made before a tran is lost with its plot.
foreach nominal 100n 1u
  let current = charge / $nominal
  let step = $nominal / 400
  if step > 2.5n
    let step = 2.5n
  end
  let stop = 4.5 * $nominal + 60n
  alterparam iph = $&current
  reset
  tran $&step $&stop 0 $&step
  meas tran first when v(CLK)=$&half rise=2
  meas tran second when v(CLK)=$&half rise=3
  let taken = second - first
  let taken_ns = 1e9 * taken
  echo "trial_ns_$nominal = $&taken_ns"
  if $nominal = 100n
    set short_current = "$&current"
    set short_period = "$&taken"
  else
    set long_current = "$&current"
    set long_period = "$&taken"
  end
end

* FIT
* T = Q / Iph + t_dead through both trials. The dead time does not scale with the
* current, so one proportional step would stop short of one end of the range.
let fitted = ($long_period - $short_period) / (1 / $long_current - 1 / $short_current)
let offset = $short_period - fitted / $short_current
let fit_charge_fc = 1e15 * fitted
let fit_dead_ns = 1e9 * offset
echo "fit_charge_fc = $&fit_charge_fc"
echo "fit_dead_ns = $&fit_dead_ns"
set ramp_charge = "$&fitted"
set dead_time = "$&offset"

* POINTS
* Seven periods aimed from 98 ns to 10.2 us, log-spaced, the middle one at 999.8 ns.
* Up to 1 us the trials bracket the aim. Past it, T = Q / (Iph + I_extra) + t_dead
* through the last two points, with t_dead from the trials, because the charge per ramp
* falls at low currents. T = Q / Iph + t_dead through the last two points gave 9.71 us
* for 10.2 us on the SG13G2 front end at ss/85 C.
while point < 7
  let period = 98n * (10.2u / 98n) ^ (point / 6)
  if point < 4
    let current = $ramp_charge / (period - $dead_time)
  else
    let early = $short_period - $dead_time
    let late = $long_period - $dead_time
    let extra = (late * $long_current - early * $short_current) / (early - late)
    let current = early * ($short_current + extra) / (period - $dead_time) - extra
  end
  let step = period / 400
  if step > 2.5n
    let step = 2.5n
  end
  let stop = 6 * period + 60n
  alterparam iph = $&current
  reset
  tran $&step $&stop 0 $&step
  meas tran first when v(CLK)=$&half rise=2
  meas tran last when v(CLK)=$&half rise=5
  let measured = (last - first) / 3
  echo "$&current $&measured" >> linearity.txt
  if point >= 3
    set short_current = "$last_current"
    set short_period = "$last_period"
    set long_current = "$&current"
    set long_period = "$&measured"
  end
  set last_current = "$&current"
  set last_period = "$&measured"

  * DEAD TIME AND CLK WIDTH AT 98 NS
  * On CLK_INT, as the pixel's own linearity bench takes them, so that the sizing record's
  * figures compare with the extracted pixel's.
  if point = 0
    meas tran crossed when v(PD)=$&threshold fall=2
    meas tran cleared when v(CLK_INT)=$&half fall=1 td=$&crossed
    meas tran raised when v(CLK_INT)=$&half rise=1 td=$&crossed
    let dead = 1e9 * (cleared - crossed)
    let width = 1e9 * (cleared - raised)
    echo "dead_ns = $&dead"
    echo "wclk_ns = $&width"
  end

  * SUPPLY CURRENT AT 1 MHZ
  if point = 3
    meas tran drawn avg i(VDD) from=$&first to=$&last
    let mean = -1e6 * drawn
    echo "idd_ua = $&mean"
  end
  let point = point + 1
end
.endc
.end
