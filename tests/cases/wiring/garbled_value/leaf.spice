* leaf, extracted by hand for the wiring allowance tests
.subckt leaf A Y VDD VSS
X0 Y A VSS VSS nmos_model ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 n A VDD VDD pmos_model ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X2 Y n VDD VDD pmos_model ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
Cw0 A VSS 1e-15
Cw1 A Y 0.5f
Cw2 Y VSS 2e-15x
Cw3 n VSS 3e-16
.ends leaf
