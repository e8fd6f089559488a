# DEVICE ROWS
# The column's copy of the comparator tail, for the benches: five fingers of
# 0.8 um, gate and drain on VBN. The frame draws its well all the same, so it
# has an n tap too.
row biasref n {@200 VBN xn1 VSS xn1 VBN xn1 VSS xn1 VBN xn1 VSS}
tap biasref n @66
tap biasref p @200

# PORTS
landing biasref VBN
