* top, extracted by hand for the wiring allowance tests
.subckt top IN OUT VDD VSS
X0 mid IN VSS VSS nmos_model ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 x1_n IN VDD VDD pmos_model ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X2 mid x1_n VDD VDD pmos_model ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X3 OUT mid VSS VSS nmos_model ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X4 x2_n mid VDD VDD pmos_model ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X5 OUT x2_n VDD VDD pmos_model ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
* the leaves' own wiring
Cw0 IN VSS 1e-15
Cw1 IN mid 0.5e-15
Cw2 mid VSS 2e-15
Cw3 x1_n VSS 3e-16
Cw4 mid VSS 1e-15
Cw5 mid OUT 0.5e-15
Cw6 OUT VSS 2e-15
Cw7 x2_n VSS 3e-16
* the row's own wiring: 4 fF on MID and a coupling from IN to OUT
Cw8 mid VSS 4e-15
Cw9 IN OUT 0.25e-15
Rfloat0 well_0_1 0 1e15
.ends top
