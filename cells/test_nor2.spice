* test_nor2: phase NOR NO1 of the clock driver, with X between its series PMOS
.subckt test_nor2 A B Y VDD VSS
XNO1_NA Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNO1_NB Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNO1_PA X A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XNO1_PB Y B X VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends
