# DEVICE ROWS
# The CMPB inverter and the ARMB NOR, the ARM NOR and the SB NAND, the CLK
# and QB NANDs, then the delay chain with the CLKB inverter at the right end.
# The widened junctions give the gate pads room between the poly columns of
# the aligned gates.
row oneshot n {CMPB xn1 VSS+ xn4 ARMB+ xn5 VSS xn3 ARM+ xn2 VSS+ xn7 N1+ xn6 SB+ | CLK xn8 N2 xn9 VSS++ xn11 N3 xn10 QB | RB xn14 VSS xn12 C1 | C2 xn13 VSS xn20 CLKB}
row oneshot p {CMPB xp1 VDD+ xp4 A2+ xp5 ARMB | ARM xp3 A1+ xp2 VDD+ xp7 SB+ xp6 VDD+ | @1246 VDD xp8 CLK xp9 VDD++ xp11 QB xp10 VDD | RB xp14 VDD xp12 C1 | C2 xp13 VDD xp20 CLKB xp20 VDD}
align oneshot xn1 xp1
align oneshot xn4 xp4
align oneshot xn5 xp5
align oneshot xn3 xp3
align oneshot xn2 xp2
align oneshot xn7 xp7
align oneshot xn6 xp6
align oneshot xn8 xp8
align oneshot xn9 xp9
align oneshot xn11 xp11
align oneshot xn10 xp10
align oneshot xn14 xp14
align oneshot xn12 xp12
align oneshot xn13 xp13
align oneshot xn20 xp20

# TAPS
# The pfets are too wide to have a tap above them, so the n tap stands in a
# gap left in the p row before the CLK NAND.
tap oneshot n xn5
tap oneshot n xn12
tap oneshot p @1122

# EDGES
edge oneshot CMP =comparator:CMP metal2 left
edge oneshot CLKB =reset:CLKB metal2 left
edge oneshot CLK * metal1 right
