# DEVICE ROWS
# The three fingers of the reset switch keep PD on two junctions only, the
# first shared with the GR switch. PD is widened so that the n tap on the
# outer VDD junction clears the wide fingers, and the chain starts late
# enough for the well to enclose that tap.
row reset p {@80 VDD xp2 PD++ xp1 VDD xp1 PD xp1 VDD}
tap reset p VDD

# EDGES
# PD and GR go on to the comparator on its rows. CLKB comes from the
# one-shot in met2, across the comparator on row 1, which it leaves free.
edge reset PD =comparator:PD metal1 right
edge reset GR =comparator:GR metal1 right
edge reset CLKB 1 metal2 right
