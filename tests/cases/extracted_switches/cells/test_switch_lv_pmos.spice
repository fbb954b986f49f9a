* test_switch_lv_pmos stand-in
.subckt test_switch_lv_pmos D G S B GR
XM1 D G S B sg13_lv_pmos w=40u l=0.13u ng=20
.ends
