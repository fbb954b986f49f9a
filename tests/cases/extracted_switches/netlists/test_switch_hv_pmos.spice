* test_switch_hv_pmos stand-in extraction: D to S 3 fF
.subckt test_switch_hv_pmos D G S B GR
Cw0 D S 3e-15
.ends test_switch_hv_pmos
