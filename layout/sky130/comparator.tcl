# DEVICE ROWS
# The input pair interleaved as ABBAAB, the output nfet, then the tail and
# enable devices in one chain. The mirror pfets are interleaved as ABBA, and
# the pullup and output pfets stand over the output nfet.
row comparator n {D xn3 S xn4 X xn4 S xn3 D xn3 S xn4 X | @3050 CMP xn5 VSS++ xn1 T xn2 S xn2 T xn1 VSS xn1 T xn2 S xn2 T xn1 VSS xn1 T xn2 S}
row comparator p {D xp1 VDD xp2 X xp2 VDD xp1 D | CMP xp4 VDD xp3 X}
align comparator CMP@n CMP@p

# TAPS
# The pair, tail and mirror fingers are too wide to have a tap beside them,
# so the p taps stand in the gap between the n chains and under the output
# nfet, and the n taps in the gap after the mirror and over the output pfets.
tap comparator n @2926
tap comparator n xn5
tap comparator p @1214
tap comparator p VDD:3

# EDGES
# PD and GR come from the reset switch on the left, close to the input pair.
# CMP leaves for the one-shot in met2, and row 6 is left free of met2 for
# CLKB, which crosses from the one-shot to the reset switch.
edge comparator PD * metal1 left
edge comparator GR * metal1 left
edge comparator CMP 5 metal2 right

# PORTS
landing comparator PD VREF VBN GR
