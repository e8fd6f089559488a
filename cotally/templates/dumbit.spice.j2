.subckt dumbit HOLD HOLDB WRITE CLR Q A AB VDD VSS
* Dum toggles on every pulse, through the same stack as a Gray bit
X1 HOLD HOLDB WRITE CLR VDD Q QA A AB VDD VSS membit
.ends
