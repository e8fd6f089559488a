* leaf: schematic of a test cell for the wiring allowance
.subckt leaf A Y VDD VSS
XN1 Y A VSS VSS nmos_model w=1 l=0.15
XP1 N A VDD VDD pmos_model w=2 l=0.15
XP2 Y N VDD VDD pmos_model w=2 l=0.15
.ends
