# DEVICE ROWS
# The HDB and HD chain, the HOLD and WRITE inverters with their parallel
# devices, NOR of CLK and WD, NAND of CLK and HD, the WDB and WD chain. Each
# 1.68 um pfet is two fingers. The inverters and the NOR pull-up share their
# VDD junctions in one p chain, since the p row sets the width.
row counterclk n {HDB xn7 VSS xn8 HD | VSS xn3 HOLD xn3b VSS | VSS xn6 WRITE xn6b VSS | HOLDB xn1 VSS xn2 HOLDB | VSS xn1b HOLDB | WRITEB xn5 N2 xn4 VSS | WDB xn9 VSS xn10 WD}
row counterclk p {HDB xp7 VDD xp8 HD | VDD xp3 HOLD xp3 VDD xp3b HOLD xp3b VDD+ xp6 WRITE xp6 VDD xp6b WRITE xp6b VDD+ xp1 N1 xp2 HOLDB xp2 N1 xp1 VDD | @1732 WRITEB xp5 VDD xp4 WRITEB | WDB xp9 VDD xp10 WD}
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

# TAPS
tap counterclk n xn7
tap counterclk n xn10

# Every pfet here is too wide to have a tap above it, so the n tap stands in
# a gap left in the p row before the NAND.
tap counterclk p @1608
