* top: half-width schematic of a test cell for the wiring allowance, two leaves in a row
.subckt top IN OUT VDD VSS
X1 IN MID VDD VSS leaf
X2 MID OUT VDD VSS leaf
.ends
