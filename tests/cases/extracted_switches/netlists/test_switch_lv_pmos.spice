* test_switch_lv_pmos stand-in extraction: D to S 12 fF
.subckt test_switch_lv_pmos D G S B GR
Cw0 D S 1.2e-14
.ends test_switch_lv_pmos
