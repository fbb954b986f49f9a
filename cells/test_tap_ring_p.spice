* test_tap_ring_p: substrate tap ring around an empty box
.subckt test_tap_ring_p B
.ends
