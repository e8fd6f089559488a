.subckt oneshot CMP CLK CLKB VDD VSS
{{ nfet("XN1", "CMPB", "CMP", "VSS", "VSS", "logic_n") }}
{{ pfet("XP1", "CMPB", "CMP", "VDD", "VDD", "logic_p") }}
* ARM LATCH
* ARM is set once CMP has been low, and cleared by CLK two chain stages on. A slow CMP
* edge can leave CLK part-way up for a while; clearing ARM from the restored copy keeps
* such a partial CLK from disarming the one-shot before its latch has flipped.
{{ nfet("XN2", "ARM", chain[stages - 1], "VSS", "VSS", "logic_n") }}
{{ nfet("XN3", "ARM", "ARMB", "VSS", "VSS", "logic_n") }}
{{ pfet("XP2", "A1", chain[stages - 1], "VDD", "VDD", "logic_p") }}
{{ pfet("XP3", "ARM", "ARMB", "A1", "VDD", "logic_p") }}
{{ nfet("XN4", "ARMB", "CMPB", "VSS", "VSS", "logic_n") }}
{{ nfet("XN5", "ARMB", "ARM", "VSS", "VSS", "logic_n") }}
{{ pfet("XP4", "A2", "CMPB", "VDD", "VDD", "logic_p") }}
{{ pfet("XP5", "ARMB", "ARM", "A2", "VDD", "logic_p") }}
* SET
{{ nfet("XN6", "SB", "CMP", "N1", "VSS", "logic_n") }}
{{ nfet("XN7", "N1", "ARM", "VSS", "VSS", "logic_n") }}
{{ pfet("XP6", "SB", "CMP", "VDD", "VDD", "logic_p") }}
{{ pfet("XP7", "SB", "ARM", "VDD", "VDD", "logic_p") }}
* PULSE LATCH
* CLK is set by SB and cleared by its own copy through the chain, so every
* pulse is the chain's width whatever CMP does meanwhile
{{ nfet("XN8", "CLK", "SB", "N2", "VSS", "logic_n") }}
{{ nfet("XN9", "N2", "QB", "VSS", "VSS", "logic_n") }}
{{ pfet("XP8", "CLK", "SB", "VDD", "VDD", "logic_p") }}
{{ pfet("XP9", "CLK", "QB", "VDD", "VDD", "logic_p") }}
{{ nfet("XN10", "QB", "RB", "N3", "VSS", "logic_n") }}
{{ nfet("XN11", "N3", "CLK", "VSS", "VSS", "logic_n") }}
{{ pfet("XP10", "QB", "RB", "VDD", "VDD", "logic_p") }}
{{ pfet("XP11", "QB", "CLK", "VDD", "VDD", "logic_p") }}
* DELAY CHAIN
{% for stage in range(stages) %}
{{ nfet("XN%d" % (12 + stage), chain[stage + 1], chain[stage], "VSS", "VSS", "oneshot_n") }}
{{ pfet("XP%d" % (12 + stage), chain[stage + 1], chain[stage], "VDD", "VDD", "oneshot_p") }}
{% endfor %}
* RESET SWITCH DRIVER
{{ nfet("XN20", "CLKB", "CLK", "VSS", "VSS", "clkb_n") }}
{{ pfet("XP20", "CLKB", "CLK", "VDD", "VDD", "clkb_p", fingers=2) }}
.ends
