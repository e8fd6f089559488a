# DEVICE ROWS
# The ladder sits left of the membit, its pfets over its nfets, with xp3 on
# the poly of xn4 and xp1 on that of xn2. The widened junctions give the
# gate pads room beside the stubs.
row graybit n {VSS xn4 POUT+ xn3 PIN+ xn1 COND+ xn2 VSS}
row graybit p {POUT xp3 PIN+ xp1 COND}
align graybit xn4 xp3
align graybit xn2 xp1
tap graybit n xn2

# EDGES
# APREV and APREVB take the rows of A and AB, so that the bits of the counter
# abut. POUT crosses the membit on row 1, away from A, and leaves on the row
# of PIN.
edge graybit APREV =membit:A metal1 left
edge graybit APREVB =membit:AB metal1 left
edge graybit PIN 5 metal2 left
edge graybit POUT 1 metal2 right
edge graybit COND =membit:COND metal1 right
leave graybit POUT 5
