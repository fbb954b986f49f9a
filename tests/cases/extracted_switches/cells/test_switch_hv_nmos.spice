* test_switch_hv_nmos stand-in: 20 um in 10 fingers
.subckt test_switch_hv_nmos D G S B GR
XM1 D G S B sg13_hv_nmos w=20u l=0.6u ng=10
.ends
