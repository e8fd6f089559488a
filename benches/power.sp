* power: mean supply current of the pixel over ten spikes at a 1 us period
XDUT VDD VSS PD VREF VBN GR CLR RS CS D7 D6 D5 D4 D3 D2 D1 D0 pixel
XREF VBN VSS biasref
VDD VDD 0 {vdd}
VSS VSS 0 0
VREF VREF 0 {vref}
VBIAS VBIAS 0 {vdd}
IBIAS VBIAS VBN {ibias}
VGR GR 0 pwl(0 0 20n 0 20.1n {vdd})
VCLR CLR 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
VRS RS 0 0
VCS CS 0 0
IPH PD VSS 1n
.csparam half={vdd/2}
.csparam charge={qramp}
.save v(xdut.CLK_INT) i(VDD)
* The options and loop reltol of the count bench, and a step of a four-hundredth of the
* period, because the pixel's own pulses have no breakpoint
.csparam looptol={looptol}
.option method=gear trtol=1 rshunt=1e15

.control
option reltol=$&looptol
* made ahead of the first tran, so that it outlives its plot
let current = 0

* TRIALS
* The period from the second to the third spike at two currents from the schematic's ramp
* charge. Shell variables, because a vector made before a tran is lost with its plot.
foreach nominal 100n 1u
  let current = charge / $nominal
  alter IPH dc = $&current
  let stop = 20n + 4.5 * $nominal
  tran 2.5n $&stop 0 2.5n
  meas tran first when v(xdut.CLK_INT)=$&half fall=2
  meas tran second when v(xdut.CLK_INT)=$&half fall=3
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
* T = Q / Iph + t_dead through both trials, and the current aimed at 1 us
let fitted = ($long_period - $short_period) / (1 / $long_current - 1 / $short_current)
let offset = $short_period - fitted / $short_current
let current = fitted / (1u - offset)
alter IPH dc = $&current

* SUPPLY CURRENT
tran 2.5n 18u 0 2.5n
meas tran first when v(xdut.CLK_INT)=$&half fall=2
meas tran last when v(xdut.CLK_INT)=$&half fall=12
meas tran drawn avg i(VDD) from=$&first to=$&last
let idd_mean_ua = -1e6 * drawn
let spike_ns = 1e9 * (last - first) / 10
echo "spike_ns = $&spike_ns"
echo "idd_mean_ua = $&idd_mean_ua"
.endc
.end
