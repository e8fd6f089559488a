.subckt readport RS CS Q_B0 Q_B1 Q_B2 Q_B3 Q_B4 Q_B5 Q_B6 Q_B7 D0 D1 D2 D3 D4 D5 D6 D7 VDD VSS
* SELECT
{{ nfet("XN1", "SELB", "RS", "N1", "VSS", "logic_n") }}
{{ nfet("XN2", "N1", "CS", "VSS", "VSS", "logic_n") }}
{{ pfet("XP1", "SELB", "RS", "VDD", "VDD", "logic_p") }}
{{ pfet("XP2", "SELB", "CS", "VDD", "VDD", "logic_p") }}
{{ nfet("XN3", "SEL", "SELB", "VSS", "VSS", "logic_n") }}
{{ pfet("XP3", "SEL", "SELB", "VDD", "VDD", "logic_p") }}
* BUS DRIVERS
* Each bit drives NOT Q onto its line, with the enable devices next to the bus.
{% for bit in range(8) %}
{{ nfet("XN%d" % (10 + 2 * bit), "D%d" % bit, "SEL", "R%d" % bit, "VSS", "read_n") }}
{{ nfet("XN%d" % (11 + 2 * bit), "R%d" % bit, "Q_B%d" % bit, "VSS", "VSS", "read_n") }}
{{ pfet("XP%d" % (10 + 2 * bit), "D%d" % bit, "SELB", "U%d" % bit, "VDD", "read_p") }}
{{ pfet("XP%d" % (11 + 2 * bit), "U%d" % bit, "Q_B%d" % bit, "VDD", "VDD", "read_p") }}
{% endfor %}
.ends
