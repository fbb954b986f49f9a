* test_switch_lv_nmos_0p15 stand-in
.subckt test_switch_lv_nmos_0p15 D G S B GR
XM1 D G S B sg13_lv_nmos w=0.6u l=0.13u ng=4
.ends
