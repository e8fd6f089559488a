* hold: DRAM node loss over 1 us while its SRAM toggles through its own write stack
XDUT CLK CLR Q_DUM A_DUM Q_B0 A_B0 Q_B1 Q_B2 Q_B3 Q_B4 Q_B5 Q_B6 Q_B7 QA_B0 QA_B1 QA_B2 QA_B3 QA_B4 QA_B5 QA_B6 QA_B7 VDD VSS counter
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLR CLR 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0)
* Three 1.2 us pulses: from clear, Dum and B0 go 0 to 1 on the first, Dum
* goes 1 to 0 on the second, and Dum 0 to 1 and B0 1 to 0 on the third.
VCLK CLK 0 pulse(0 {vdd} 20n 100p 100p 1.2u 1.5u 3)

.control
tran 1n 4.1u 0 10n
meas tran vdd_level find v(VDD) at=10n
meas tran dum1_before find v(A_DUM) at=19.5n
meas tran dum1_after find v(A_DUM) at=1.0195u
meas tran b01_before find v(A_B0) at=19.5n
meas tran b01_after find v(A_B0) at=1.0195u
meas tran dum2_before find v(A_DUM) at=1.5195u
meas tran dum2_after find v(A_DUM) at=2.5195u
meas tran dum3_before find v(A_DUM) at=3.0195u
meas tran dum3_after find v(A_DUM) at=4.0195u
meas tran b03_before find v(A_B0) at=3.0195u
meas tran b03_after find v(A_B0) at=4.0195u
echo "vdd $&vdd_level" > hold.txt
echo "A_DUM_1 0 $&dum1_before $&dum1_after" >> hold.txt
echo "A_B0_1 0 $&b01_before $&b01_after" >> hold.txt
echo "A_DUM_2 1 $&dum2_before $&dum2_after" >> hold.txt
echo "A_DUM_3 0 $&dum3_before $&dum3_after" >> hold.txt
echo "A_B0_3 1 $&b03_before $&b03_after" >> hold.txt
.endc
.end
