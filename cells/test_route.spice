* test_route: small hv NMOS in its rings, with D G S B brought up to TopMetal1
.subckt test_route D G S B GR
XM1 D G S B sg13_hv_nmos w=4u l=0.6u ng=2
.ends
