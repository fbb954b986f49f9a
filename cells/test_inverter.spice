* test_inverter: long-channel delay cell DL1_02 of the bottom-plate driver's delay line
.subckt test_inverter A Y VDD VSS
XDL1_02_N Y A VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1
XDL1_02_P Y A VDD VDD sg13_lv_pmos w=0.4u l=2u ng=1
.ends
