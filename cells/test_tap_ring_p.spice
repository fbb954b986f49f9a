* test_tap_ring_p: substrate tap ring around one small lv NMOS, whose body it is
.subckt test_tap_ring_p D G S B
XM1 D G S B sg13_lv_nmos w=1u l=0.13u ng=1
.ends
