* test_switch_hv_nmos_0p44: fingers of 0.44 um, whose columns need no lengthening
.subckt test_switch_hv_nmos_0p44 D G S B GR
XM1 D G S B sg13_hv_nmos w=1.76u l=0.6u ng=4
.ends
