.subckt comparator PD VREF VBN GR CMP VDD VSS
* FIRST STAGE
{{ nfet("XN1", "T", "VBN", "VSS", "VSS", "cmp_tail_n", fingers=5) }}
{{ nfet("XN2", "S", "GR", "T", "VSS", "cmp_enable_n", fingers=5) }}
{{ nfet("XN3", "D", "PD", "S", "VSS", "cmp_pair_n", fingers=4) }}
{{ nfet("XN4", "X", "VREF", "S", "VSS", "cmp_pair_n", fingers=4) }}
{{ pfet("XP1", "D", "D", "VDD", "VDD", "cmp_mirror_p", fingers=2) }}
{{ pfet("XP2", "X", "D", "VDD", "VDD", "cmp_mirror_p", fingers=2) }}
* X is held high while GR is low, so that the second stage draws nothing
{{ pfet("XP3", "X", "GR", "VDD", "VDD", "cmp_pullup_p") }}
* SECOND STAGE
{{ pfet("XP4", "CMP", "X", "VDD", "VDD", "cmp_out_p") }}
{{ nfet("XN5", "CMP", "VBN", "VSS", "VSS", "cmp_out_n") }}
.ends
