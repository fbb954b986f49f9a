* test_nor2 stand-in extraction: B to Y is 0.123 fF, which a written file holds as 0.13 fF
.subckt test_nor2 A B Y VDD VSS
X0 x A VDD VDD sg13_lv_pmos w=2u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X2 Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X3 Y B x VDD sg13_lv_pmos w=2u l=0.13u
Cw0 B Y 1.23e-16
Cw1 A x 5e-16
Cw2 VSS Y 8e-16
.ends test_nor2
