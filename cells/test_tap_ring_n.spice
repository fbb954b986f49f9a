* test_tap_ring_n: n-well tap ring around an empty box
.subckt test_tap_ring_n B
.ends
