# The reset switch, the comparator, the one-shot and the select gate abut in
# schematic order, so that PD runs from the reset switch straight to the
# input pair. CLKB crosses the comparator in met2 on row 1.
