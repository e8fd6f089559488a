* count: 255 spikes of the pixel from a clear, Select low, codes sampled after each fall of CLK_INT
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
.param period=1u
IPH PD VSS 1n
.csparam charge={qramp}
.csparam half={vdd/2}
.csparam supply={vdd}
.csparam spacing={period}
.save v(xdut.CLK_INT) v(xdut.Q_DUM) v(xdut.Q_B0) v(xdut.Q_B1) v(xdut.Q_B2) v(xdut.Q_B3) v(xdut.Q_B4) v(xdut.Q_B5) v(xdut.Q_B6) v(xdut.Q_B7)
* Gear with a tight truncation error and the kit's loop reltol (1e-4 on SKY130, 1e-5 on
* SG13G2, whose pixel stops with Newton failures at 1e-4), because looser settings miscount
* within twenty spikes at 100 ns to 10 us on the SKY130 pixel (trapezoidal stopped spiking).
* The step is held to 2.5 ns at every period, because the loop's own pulses have no
* breakpoint. Longer steps flipped several SRAM cells at once at one spike of a long run on
* the extracted pixel (25 ns at 1 us and 10 us, 250 ns at 10 us); 2.5 ns held every code.
.csparam looptol={looptol}
.option method=gear trtol=1 rshunt=1e15

.control
option reltol=$&looptol
set file = count.txt
* made ahead of the first tran, so that they outlive its plot
let step = 2.5n
let current = 0

* TRIALS
* The period between the second and the third fall at two currents from the schematic's
* ramp charge, for a tenth of the period and the period (at least 100 ns and 1 us), so
* that the fit does not extrapolate a decade. Shell variables, because a vector made
* before a tran is lost with its plot.
let lower = spacing / 10
if lower < 100n
  let lower = 100n
end
let upper = spacing
if upper < 1u
  let upper = 1u
end
set lower = "$&lower"
set upper = "$&upper"
foreach nominal $lower $upper
  let current = charge / $nominal
  alter IPH dc = $&current
  let stop = 20n + 4.5 * $nominal
  tran $&step $&stop 0 $&step
  meas tran second when v(xdut.CLK_INT)=$&half fall=2
  meas tran third when v(xdut.CLK_INT)=$&half fall=3
  let taken = third - second
  let taken_ns = 1e9 * taken
  if $nominal = $lower
    echo "trial_short_ns = $&taken_ns"
    set short_current = "$&current"
    set short_period = "$&taken"
  else
    echo "trial_long_ns = $&taken_ns"
    set long_current = "$&current"
    set long_period = "$&taken"
  end
end

* FIT
* T = Q / Iph + t_dead through both trials, and the current aimed at the period asked for
let fitted = ($long_period - $short_period) / (1 / $long_current - 1 / $short_current)
let offset = $short_period - fitted / $short_current
let current = fitted / (spacing - offset)
alter IPH dc = $&current

* PERIOD
* Three spikes first, so that the long run ends half a period after the 255th
let stop = 20n + 4 * spacing * 1.5
tran $&step $&stop 0 $&step
meas tran second when v(xdut.CLK_INT)=$&half fall=2
meas tran third when v(xdut.CLK_INT)=$&half fall=3
let taken = third - second
let period_ns = 1e9 * taken
echo "period_ns = $&period_ns"
let stop = second + 253.5 * taken
let late = taken / 4
* a shell variable, because a vector made before a tran is lost with its plot
set late = "$&late"

* COUNT
tran $&step $&stop 0 $&step
echo "vdd $&supply" > $file
meas tran v0 find v(xdut.Q_DUM) at=19n
meas tran v1 find v(xdut.Q_B0) at=19n
meas tran v2 find v(xdut.Q_B1) at=19n
meas tran v3 find v(xdut.Q_B2) at=19n
meas tran v4 find v(xdut.Q_B3) at=19n
meas tran v5 find v(xdut.Q_B4) at=19n
meas tran v6 find v(xdut.Q_B5) at=19n
meas tran v7 find v(xdut.Q_B6) at=19n
meas tran v8 find v(xdut.Q_B7) at=19n
echo "count 0 $&v0 $&v1 $&v2 $&v3 $&v4 $&v5 $&v6 $&v7 $&v8" >> $file

* SAMPLES
* A quarter period after each fall of CLK_INT. A fall that is not found leaves fell
* at -1, and the count of falls found goes to the measure after the samples.
let found = 0
let index = 1
while index < 256
  let fell = -1
  meas tran fell when v(xdut.CLK_INT)=$&half fall=$&index
  if fell > 0
    let found = found + 1
  end
  let at = fell + $late
  meas tran v0 find v(xdut.Q_DUM) at=$&at
  meas tran v1 find v(xdut.Q_B0) at=$&at
  meas tran v2 find v(xdut.Q_B1) at=$&at
  meas tran v3 find v(xdut.Q_B2) at=$&at
  meas tran v4 find v(xdut.Q_B3) at=$&at
  meas tran v5 find v(xdut.Q_B4) at=$&at
  meas tran v6 find v(xdut.Q_B5) at=$&at
  meas tran v7 find v(xdut.Q_B6) at=$&at
  meas tran v8 find v(xdut.Q_B7) at=$&at
  echo "count $&index $&v0 $&v1 $&v2 $&v3 $&v4 $&v5 $&v6 $&v7 $&v8" >> $file
  let index = index + 1
end
echo "clk count $&found" >> $file
.endc
.end
