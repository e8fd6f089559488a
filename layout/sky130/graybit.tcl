# DEVICE ROWS
# The ladder sits left of the membit. Its pfets start past the last nfet,
# since their stubs would otherwise come down beside the nfet gate pads.
row graybit n {VSS xn2 COND xn1 PIN++ xn3 POUT++ xn4 VSS}
row graybit p {@402 POUT xp3 PIN++ xp1 COND}
tap graybit n xn2

# EDGES
# APREV and APREVB take the rows of A and AB, so that the bits of the counter
# abut. POUT crosses the membit on row 5 and leaves on the row of PIN.
edge graybit APREV 6 metal1 left
edge graybit APREVB 3 metal1 left
edge graybit PIN 1 metal2 left
edge graybit POUT 5 metal2 right
edge graybit COND 2 metal1 right
leave graybit POUT 1
