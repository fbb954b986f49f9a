* test_switch_lv_nmos stand-in extraction: D to S 6 fF
.subckt test_switch_lv_nmos D G S B GR
Cw0 D S 6e-15
.ends test_switch_lv_nmos
