# DEVICE ROWS
# The CLK inputs of the enable NOR and the delay line, the second delay
# stage and the CLKD inverter, the ENB inverter with the counter gate, the
# SELL inverter, the latch feedback with the transmission gate, and the
# select NAND. The n chain of the latch runs two places right of its p
# chain, so that ENB is one poly column and never crosses a gate of EN.
row selgate n {VSS xn7 EN+ xn6 VSS xn3 CD | CLKD xn4 VSS xn5 CLKDB | ENB xn8 VSS xn13 CLK_INT xn14 VSS | SELL xn10 VSS | VSS xn12 F2+ xn11 M+ xn9 SELB | SELB xn1 N1 xn2 VSS}
row selgate p {EN xp7 E1 xp6 VDD xp3 CD | CLKD xp4 VDD xp5 CLKDB | ENB xp8 VDD xp13 G1 xp14 CLK_INT | SELL xp10 VDD xp11 F1 xp12 M+ xp9 SELB | @2202 SELB xp1 VDD xp2 SELB}
align selgate xn7 xp7
align selgate xn6 xp6
align selgate xn3 xp3
align selgate xn4 xp4
align selgate xn5 xp5
align selgate xn8 xp8
align selgate xn13 xp13
align selgate xn14 xp14
align selgate xn10 xp10
align selgate xn11 xp9
align selgate xn1 xp1
align selgate xn2 xp2

# TAPS
# Every pfet is too wide to have a tap above it, so the n tap stands in a
# gap left before the select NAND. In the pixel it faces a membit tap across
# the shared VDD rails and is placed right over it, because a tap that half
# meets one leaves a sliver of nsdm (nsdm.2).
tap selgate n xn4
tap selgate n xn12
tap selgate p @2073

# EDGES
edge selgate CLK =oneshot:CLK metal1 left

# PORTS
landing selgate RS CS CLK CLK_INT
