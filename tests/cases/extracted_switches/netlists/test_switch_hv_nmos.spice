* test_switch_hv_nmos stand-in extraction: D to S is 1.5 + 0.4 + 0.1 fF, two of them on pieces
* D__1 of D and S__2 of S; D to G 2 fF, B to GR 3 fF, G to S 4 fF
.subckt test_switch_hv_nmos D G S B GR
X0 S__2 G D__1 B sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=2u l=0.6u pre_layout=0
Rw0 D D__1 3.2
Rw1 S S__2 4.9
Cw0 D S 1.5e-15
Cw1 D__1 S 0.4f
Cw2 D S__2 1e-16
Cw3 D G 2e-15
Cw4 B GR 3e-15
Cw5 G S 4e-15
Cw6 D D__1 1e-15
.ends test_switch_hv_nmos

* a second subcircuit, whose capacitors are not the test cell's
.subckt other D S
Cw0 D S 1e-12
.ends other
