* test_switch_lv_nmos stand-in
.subckt test_switch_lv_nmos D G S B GR
XM1 D G S B sg13_lv_nmos w=20u l=0.13u ng=10
.ends
