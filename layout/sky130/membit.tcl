# DEVICE ROWS
# The DRAM switch and the QA inverter, the WRITE and COND stack into X with
# the A half of the write stack, the clear and the Q side of the SRAM, then
# the AB half of the stack, the QB side of the SRAM and the AB inverter. The
# MOS capacitor shares its poly with the A half of the stack.
# The Q junctions are widened so that the search puts AB on row 2. With plain
# junctions beside the 0.985 um capacitor it puts AB on row 3 with COND, and
# the graybit ladder cannot route between them.
row membit n {A xn5 QA xn4 VSS xn10 Y xn9 X xn7 Q+ xn3 VSS xn1 Q | X xn8 QB xn2 VSS xn6 AB}
row membit p {A xp5 QA xp4 VDD xc1 VDD xp1 Q+ | QB xp2 VDD xp6 AB}
align membit xn5 xp5
align membit xn4 xp4
align membit xn7 xc1
align membit xn1 xp1
align membit xn2 xp2
align membit xn6 xp6
tap membit n xn10
tap membit p VDD:3

# EDGES
# The search picks these rows, and graybit takes them for its ladder.
edge membit COND * metal1 left
edge membit A * metal1 right
edge membit AB * metal1 right

# The DRAM node stays two rows off Q, QB, X and HOLD wherever they run side
# by side.
apart membit A Q QB X HOLD
