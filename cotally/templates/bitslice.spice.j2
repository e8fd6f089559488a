.subckt bitslice CLK CLR Q_DUM A_DUM Q_B0 A_B0 VDD VSS
XCK CLK HOLD HOLDB WRITE VDD VSS counterclk
XDUM HOLD HOLDB WRITE CLR Q_DUM A_DUM AB_DUM VDD VSS dumbit
* B0 toggles on NOT Dum: its ladder input is tied high
XB0 HOLD HOLDB WRITE CLR VDD AB_DUM A_DUM P1 Q_B0 QA_B0 A_B0 AB_B0 VDD VSS graybit
.ends
