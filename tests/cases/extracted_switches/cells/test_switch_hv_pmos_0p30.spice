* test_switch_hv_pmos_0p30 stand-in
.subckt test_switch_hv_pmos_0p30 D G S B GR
XM1 D G S B sg13_hv_pmos w=1.2u l=0.5u ng=4
.ends
