.subckt selgate CLK RS CS CLK_INT VDD VSS
* SELECT
{{ nfet("XN1", "SELB", "RS", "N1", "VSS", "logic_n") }}
{{ nfet("XN2", "N1", "CS", "VSS", "VSS", "logic_n") }}
{{ pfet("XP1", "SELB", "RS", "VDD", "VDD", "logic_p") }}
{{ pfet("XP2", "SELB", "CS", "VDD", "VDD", "logic_p") }}
* DELAYED CLK
{{ nfet("XN3", "CD", "CLK", "VSS", "VSS", "seldelay_n") }}
{{ pfet("XP3", "CD", "CLK", "VDD", "VDD", "seldelay_p") }}
{{ nfet("XN4", "CLKD", "CD", "VSS", "VSS", "seldelay_n") }}
{{ pfet("XP4", "CLKD", "CD", "VDD", "VDD", "seldelay_p") }}
{{ nfet("XN5", "CLKDB", "CLKD", "VSS", "VSS", "logic_n") }}
{{ pfet("XP5", "CLKDB", "CLKD", "VDD", "VDD", "logic_p") }}
* LATCH
* Transparent only while both CLK and CLKD are low, so a pulse that has
* reached the counter gate always finishes
{{ nfet("XN6", "EN", "CLK", "VSS", "VSS", "logic_n") }}
{{ nfet("XN7", "EN", "CLKD", "VSS", "VSS", "logic_n") }}
{{ pfet("XP6", "E1", "CLK", "VDD", "VDD", "logic_p") }}
{{ pfet("XP7", "EN", "CLKD", "E1", "VDD", "logic_p") }}
{{ nfet("XN8", "ENB", "EN", "VSS", "VSS", "logic_n") }}
{{ pfet("XP8", "ENB", "EN", "VDD", "VDD", "logic_p") }}
{{ nfet("XN9", "SELB", "EN", "M", "VSS", "logic_n") }}
{{ pfet("XP9", "SELB", "ENB", "M", "VDD", "logic_p") }}
{{ nfet("XN10", "SELL", "M", "VSS", "VSS", "logic_n") }}
{{ pfet("XP10", "SELL", "M", "VDD", "VDD", "logic_p") }}
{{ pfet("XP11", "F1", "SELL", "VDD", "VDD", "logic_p") }}
{{ pfet("XP12", "M", "EN", "F1", "VDD", "logic_p") }}
{{ nfet("XN11", "M", "ENB", "F2", "VSS", "logic_n") }}
{{ nfet("XN12", "F2", "SELL", "VSS", "VSS", "logic_n") }}
* COUNTER GATE
{{ nfet("XN13", "CLK_INT", "CLKDB", "VSS", "VSS", "logic_n") }}
{{ nfet("XN14", "CLK_INT", "SELL", "VSS", "VSS", "logic_n") }}
{{ pfet("XP13", "G1", "CLKDB", "VDD", "VDD", "logic_p") }}
{{ pfet("XP14", "CLK_INT", "SELL", "G1", "VDD", "logic_p") }}
.ends
