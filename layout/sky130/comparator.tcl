# DEVICE ROWS
# The input pair as AABBBBAA in fingers of 0.5 um, the output nfet, then the
# tail and enable devices in one chain. The mirror pfets are interleaved as
# ABBA over the first X junction of the pair, and the pullup and output pfets
# stand over its last one, so that both X junctions of the p row share a
# column with the pair's.
# The capacitance of X sets the delay on the ramp. Interleaved as ABBAAB, the
# pair put its X junctions four gates apart, which doubled the wire on X. As
# AABBBBAA, both X junctions are shared and two gates apart, and the pair
# keeps a common centroid (AAAABBBB gave the same X, with the centroids
# 9.12 um apart).
# An alignment moves a junction but not the chain before it, so the mirror's
# start (@1056) is set to put its X junction over the pair's first one. It
# must move with the pair.
row comparator n {@200 S xn3 D xn3 S xn4 X xn4 S xn4 X xn4 S xn3 D xn3 S | @4096 CMP xn5 VSS++ xn1 T xn2 S xn2 T xn1 VSS xn1 T xn2 S xn2 T xn1 VSS xn1 T xn2 S}
row comparator p {@1056 D xp1 VDD xp2 X xp2 VDD xp1 D | X xp3 VDD+ xp4 CMP}
align comparator X@n X@p
align comparator X@n:2 X@p:2

# TAPS
# The pair, tail and mirror fingers are too wide to have a tap beside them,
# so the p taps stand at the left end of the pair, in the gap between the n
# chains and under the output nfet, and the n taps left of the mirror and over
# the output pfets. The tap at the left end keeps the pair
# within the 15 um of LU.2. The n taps face those of the counter across the
# shared VDD rails of the pixel, and one that half meets a counter tap
# leaves a sliver of nsdm there (nsdm.2, as with this tap at @870).
tap comparator n @66
tap comparator n @3972
tap comparator n xn5
tap comparator p @800
tap comparator p VDD:3

# EDGES
# PD and GR come from the reset switch on the left, close to the input pair.
# PD keeps row 0, where the pixel's window meets it. CMP leaves for the
# one-shot in met2 on row 5, and CLKB crosses from the one-shot to the reset
# switch in met2 on row 1, away from X and CMP.
edge comparator PD 0 metal1 left
edge comparator GR * metal1 left
edge comparator CMP 5 metal2 right

# PORTS
landing comparator PD VREF VBN GR

# NEIGHBOURS OF X
# Every other net over the pair stays two rows off X, so that X runs on
# row 4 with rows 3 and 5 empty beside it.
apart comparator X VREF D GR S PD CMP
