* test_tap_ring_n: n-well tap ring around one small lv PMOS, whose well it is
.subckt test_tap_ring_n D G S B
XM1 D G S B sg13_lv_pmos w=1u l=0.13u ng=1
.ends
