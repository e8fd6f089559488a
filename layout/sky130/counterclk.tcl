# DEVICE ROWS
# NOR of CLK and WD, the HOLD inverter, the HDB and HD chain, NAND of CLK and
# HD, the WRITE inverter, the WDB and WD chain. Each 1.68 um pfet is two
# fingers, and the drivers of HOLD, HOLDB and WRITE have a second device in
# parallel.
row counterclk n {HOLDB xn1 VSS xn2 HOLDB | VSS xn1b HOLDB | VSS xn3 HOLD xn3b VSS | HDB xn7 VSS xn8 HD | WRITEB xn5 N2 xn4 VSS | VSS xn6 WRITE xn6b VSS | WDB xn9 VSS xn10 WD}
row counterclk p {VDD xp1 N1 xp2 HOLDB xp2 N1 xp1 VDD++ xp3 HOLD xp3 VDD++ xp3b HOLD xp3b VDD | HDB xp7 VDD xp8 HD | WRITEB xp5 VDD xp4 WRITEB | VDD xp6 WRITE xp6 VDD++ xp6b WRITE xp6b VDD | WDB xp9 VDD xp10 WD}
align counterclk xn1 xp1
align counterclk xn2 xp2
align counterclk xn3 xp3
align counterclk xn7 xp7
align counterclk xn8 xp8
align counterclk xn5 xp5
align counterclk xn4 xp4
align counterclk xn6 xp6
align counterclk xn9 xp9
align counterclk xn10 xp10
align counterclk HOLD@n HOLD@p
align counterclk WRITE@n WRITE@p
align counterclk HOLDB@n:2 HOLDB@p
tap counterclk n xn7
tap counterclk p VDD:3
