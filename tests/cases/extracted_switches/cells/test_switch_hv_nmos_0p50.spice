* test_switch_hv_nmos_0p50 stand-in: 2 um in 4 fingers
.subckt test_switch_hv_nmos_0p50 D G S B GR
XM1 D G S B sg13_hv_nmos w=2u l=0.6u ng=4
.ends
