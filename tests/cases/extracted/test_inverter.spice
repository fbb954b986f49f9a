* test_inverter stand-in extraction: A to Y is 0.3 + 0.2 + 0.05 fF, the last on a piece of A
.subckt test_inverter A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.4u l=2u
X1 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=2u
Cw0 A VSS 2e-15
Cw1 A Y 0.2f
Cw2 A Y 3e-16
Cw3 A__1 Y 5e-17
Cw4 VDD Y 8e-16
Cw5 VDD VSS 5e-15
Cw6 A A__1 1e-15
.ends test_inverter

* a second subcircuit, whose capacitors are not the test cell's
.subckt other A Y VDD
Cw0 A Y 1e-12
Cw1 VDD Y 1e-12
.ends other
