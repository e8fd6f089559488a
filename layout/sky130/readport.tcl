# DEVICE ROWS
# The select NAND and its inverter, then the bits in pairs that share a rail
# junction. The read stacks of the n row and the p row are aligned, so Q_Bi
# drives one poly column and Di is one column of li1 between the bands.
row readport n {SELB xn1 N1 xn2 VSS xn3 SEL | D0 xn10 R0 xn11 VSS xn13 R1 xn12 D1 | D2 xn14 R2 xn15 VSS xn17 R3 xn16 D3 | D4 xn18 R4 xn19 VSS xn21 R5 xn20 D5 | D6 xn22 R6 xn23 VSS xn25 R7 xn24 D7}
row readport p {VDD xp1 SELB xp2 VDD xp3 SEL | D0 xp10 U0 xp11 VDD xp13 U1 xp12 D1 | D2 xp14 U2 xp15 VDD xp17 U3 xp16 D3 | D4 xp18 U4 xp19 VDD xp21 U5 xp20 D5 | D6 xp22 U6 xp23 VDD xp25 U7 xp24 D7}
align readport xn1 xp1
align readport xn2 xp2
align readport xn3 xp3
align readport xn10 xp10
align readport xn11 xp11
align readport xn12 xp12
align readport xn13 xp13
align readport xn14 xp14
align readport xn15 xp15
align readport xn16 xp16
align readport xn17 xp17
align readport xn18 xp18
align readport xn19 xp19
align readport xn20 xp20
align readport xn21 xp21
align readport xn22 xp22
align readport xn23 xp23
align readport xn24 xp24
align readport xn25 xp25

# TAPS
tap readport n VSS:2
tap readport n VSS:4
tap readport p VDD:3
tap readport p VDD:5

# PORTS
landing readport RS CS Q_B0 Q_B1 Q_B2 Q_B3 Q_B4 Q_B5 Q_B6 Q_B7 D0 D1 D2 D3 D4 D5 D6 D7
