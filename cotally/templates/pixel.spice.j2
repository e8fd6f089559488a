.subckt pixel VDD VSS PD VREF VBN GR CLR RS CS D7 D6 D5 D4 D3 D2 D1 D0
* The probe nets (CLK_INT, Q_DUM, Q_B0 to Q_B7, A_B0) keep their names here, so that
* benches reach them by the same names on the schematic and on the extracted layout.
XFE PD VREF VBN GR RS CS CLK CLK_INT VDD VSS frontend
* The read port takes the buffered copies QA_B0 to QA_B7, not the SRAM nodes Q_B0 to Q_B7.
XCNT CLK_INT CLR Q_DUM A_DUM Q_B0 A_B0 Q_B1 Q_B2 Q_B3 Q_B4 Q_B5 Q_B6 Q_B7 QA_B0 QA_B1 QA_B2 QA_B3 QA_B4 QA_B5 QA_B6 QA_B7 VDD VSS counter
XRD RS CS QA_B0 QA_B1 QA_B2 QA_B3 QA_B4 QA_B5 QA_B6 QA_B7 D0 D1 D2 D3 D4 D5 D6 D7 VDD VSS readport
XPD PD VSS photodiode
.ends
