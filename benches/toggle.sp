* toggle: one toggle of Dum and B0 per Clk pulse, with sharp and slow edges
XDUT CLK CLR Q_DUM A_DUM Q_B0 A_B0 VDD VSS bitslice
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLR CLR 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)
* Eight 2 ns pulses with 100 ps edges, then eight with 1 ns edges.
VSHARP CLK SLOW pulse(0 {vdd} 20n 100p 100p 2n 20n 8)
VSLOW SLOW 0 pulse(0 {vdd} 180n 1n 1n 1.1n 20n 8)

.control
* The 20 ps step keeps the HOLD and WRITE edges resolved under the slow Clk edges.
tran 10p 340n 0 20p
meas tran vdd_level find v(VDD) at=10n
echo "vdd $&vdd_level" > toggle.txt
let pulse = 0
while pulse < 17
  let sample = 15n + 20n*pulse
  meas tran dum_level find v(Q_DUM) at=$&sample
  meas tran b0_level find v(Q_B0) at=$&sample
  echo "$&pulse $&dum_level $&b0_level" >> toggle.txt
  let pulse = pulse + 1
end
.endc
.end
