* test_cap_array: 2 x 2 cap_cmim units of 50 x 50 um in a ptap ring
.subckt test_cap_array PLUS MINUS VSS
XC1 PLUS MINUS cap_cmim w=50u l=50u
XC2 PLUS MINUS cap_cmim w=50u l=50u
XC3 PLUS MINUS cap_cmim w=50u l=50u
XC4 PLUS MINUS cap_cmim w=50u l=50u
.ends
