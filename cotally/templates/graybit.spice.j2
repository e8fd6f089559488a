.subckt graybit HOLD HOLDB WRITE CLR PIN APREV APREVB POUT Q QA A AB VDD VSS
X1 HOLD HOLDB WRITE CLR COND Q QA A AB VDD VSS membit
* LADDER STAGE
* PIN goes to COND when APREV is set and on to POUT when it is clear
{{ nfet("XN1", "PIN", "APREV", "COND", "VSS", "ladder_n") }}
{{ pfet("XP1", "PIN", "APREVB", "COND", "VDD", "ladder_p") }}
{{ nfet("XN2", "COND", "APREVB", "VSS", "VSS", "ladder_n") }}
{{ nfet("XN3", "PIN", "APREVB", "POUT", "VSS", "ladder_n") }}
{{ pfet("XP3", "PIN", "APREV", "POUT", "VDD", "ladder_p") }}
{{ nfet("XN4", "POUT", "APREV", "VSS", "VSS", "ladder_n") }}
.ends
