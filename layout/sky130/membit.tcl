# DEVICE ROWS
# SRAM pair with clear and the COND and WRITE stack, the AB half of the
# write stack, then the DRAM switch with the QA and AB inverters. The MOS
# capacitor sits between the SRAM pfets and the switch.
row membit n {QB xn2 VSS xn1 Q xn3 VSS xn10 Y xn9 X | QB xn8 X xn7 Q | A xn5 QA xn4 VSS++ xn6 AB}
row membit p {QB xp2 VDD xp1 Q | VDD xc1 VDD | A xp5 QA xp4 VDD++ xp6 AB}
align membit xn2 xp2
align membit xn1 xp1
align membit xn5 xp5
align membit xn4 xp4
align membit xn6 xp6
tap membit n xn10
tap membit p xp6

# EDGES
edge membit COND 2 metal1 left
edge membit A 6 metal1 right
edge membit AB 3 metal1 right

# The DRAM node stays two rows off Q, X and HOLD wherever they run side by side.
apart membit A Q X HOLD
