# The clock buffer, the dumbit and B0 to B7 abut in schematic order. Dum and
# B0 meet in a crossing joint as in bitslice, and B7 behind a joint that ties
# its APREV to VDD and APREVB to VSS.
