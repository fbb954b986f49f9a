* test_switch_hv_nmos_0p50 stand-in extraction: D to S 0.55 fF, D to G 0.5 fF, B to GR 2 fF, G to S 0.2 fF
.subckt test_switch_hv_nmos_0p50 D G S B GR
Cw0 D S 5.5e-16
Cw1 D G 5e-16
Cw2 B GR 2e-15
Cw3 G S__1 2e-16
.ends test_switch_hv_nmos_0p50
