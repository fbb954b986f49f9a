* test_switch_lv_pmos_0p42: fingers of 0.42 um, whose columns are lengthened for M1.d
.subckt test_switch_lv_pmos_0p42 D G S B GR
XM1 D G S B sg13_lv_pmos w=1.68u l=0.13u ng=4
.ends
