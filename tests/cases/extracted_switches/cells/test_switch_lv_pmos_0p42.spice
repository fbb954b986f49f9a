* test_switch_lv_pmos_0p42 stand-in
.subckt test_switch_lv_pmos_0p42 D G S B GR
XM1 D G S B sg13_lv_pmos w=1.68u l=0.13u ng=4
.ends
