* test_switch_hv_pmos stand-in
.subckt test_switch_hv_pmos D G S B GR
XM1 D G S B sg13_hv_pmos w=20u l=0.5u ng=10
.ends
