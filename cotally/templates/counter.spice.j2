.subckt counter CLK CLR Q_DUM A_DUM Q_B0 A_B0 Q_B1 Q_B2 Q_B3 Q_B4 Q_B5 Q_B6 Q_B7 QA_B0 QA_B1 QA_B2 QA_B3 QA_B4 QA_B5 QA_B6 QA_B7 VDD VSS
* QA_B0 to QA_B7 are the buffered copies of Q that the read port takes
XCK CLK HOLD HOLDB WRITE VDD VSS counterclk
XDUM HOLD HOLDB WRITE CLR Q_DUM A_DUM AB_DUM VDD VSS dumbit
* PREFIX LADDER
* P1 is Dum; each stage passes its input on while the bit below holds 0
XB0 HOLD HOLDB WRITE CLR VDD AB_DUM A_DUM P1 Q_B0 QA_B0 A_B0 AB_B0 VDD VSS graybit
XB1 HOLD HOLDB WRITE CLR P1 A_B0 AB_B0 P2 Q_B1 QA_B1 A_B1 AB_B1 VDD VSS graybit
XB2 HOLD HOLDB WRITE CLR P2 A_B1 AB_B1 P3 Q_B2 QA_B2 A_B2 AB_B2 VDD VSS graybit
XB3 HOLD HOLDB WRITE CLR P3 A_B2 AB_B2 P4 Q_B3 QA_B3 A_B3 AB_B3 VDD VSS graybit
XB4 HOLD HOLDB WRITE CLR P4 A_B3 AB_B3 P5 Q_B4 QA_B4 A_B4 AB_B4 VDD VSS graybit
XB5 HOLD HOLDB WRITE CLR P5 A_B4 AB_B4 P6 Q_B5 QA_B5 A_B5 AB_B5 VDD VSS graybit
XB6 HOLD HOLDB WRITE CLR P6 A_B5 AB_B5 P7 Q_B6 QA_B6 A_B6 AB_B6 VDD VSS graybit
* B7 leaves A6 out of its condition: APREV high, APREVB low
XB7 HOLD HOLDB WRITE CLR P7 VDD VSS P8 Q_B7 QA_B7 A_B7 AB_B7 VDD VSS graybit
.ends
