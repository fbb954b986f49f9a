* test_switch_lv_pmos_0p42 stand-in extraction: D to S 0.8 fF
.subckt test_switch_lv_pmos_0p42 D G S B GR
Cw0 D S 8e-16
.ends test_switch_lv_pmos_0p42
