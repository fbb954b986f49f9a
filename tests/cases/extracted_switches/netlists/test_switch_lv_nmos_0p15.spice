* test_switch_lv_nmos_0p15 stand-in extraction: D to S 0.7 fF
.subckt test_switch_lv_nmos_0p15 D G S B GR
Cw0 D S 7e-16
.ends test_switch_lv_nmos_0p15
