* test_switch_hv_pmos_0p30 stand-in extraction: D to S 0.6 fF
.subckt test_switch_hv_pmos_0p30 D G S B GR
Cw0 D S 6e-16
.ends test_switch_hv_pmos_0p30
