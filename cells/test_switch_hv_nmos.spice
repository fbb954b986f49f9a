* test_switch_hv_nmos: charge switch
.subckt test_switch_hv_nmos D G S B GR
XM1 D G S B sg13_hv_nmos w=60u l=0.6u ng=10
.ends
