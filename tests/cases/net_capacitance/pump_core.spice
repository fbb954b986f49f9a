* pump_core stand-in extraction, every pin under the stand-in's figure
.subckt pump_core VDD VSS VOUT B1 B2 G1 G2 W1 W2 N1 N2
X0 N1 B1 cap_cmim l=57.5u w=57.5u
X1 N2 B2 cap_cmim l=57.5u w=57.5u
X2 VOUT VSS cap_cmim l=60u w=60u
X3 N1 N2 VDD VSS sg13_hv_nmos w=80u l=0.6u ng=10
X4 N2 N1 VDD VSS sg13_hv_nmos w=80u l=0.6u ng=10
X5 N1 G1 VOUT W1 sg13_hv_pmos w=20u l=0.5u ng=10
X6 N2 G2 VOUT W2 sg13_hv_pmos w=20u l=0.5u ng=10
Cw0 B1 VSS 1.5e-13
Cw1 B2 VSS 1.5e-13
Cw2 N1 B1 2e-14
Cw3 N2 B2 2e-14
Cw4 N1 VDD 3e-14
Cw5 N2 VDD 3e-14
Cw6 N1 N2 5e-15
Cw7 G1 W1 4e-15
Cw8 G2 W2 4e-15
Cw9 VOUT VSS 5e-14
Cw10 VOUT__1 N1 3e-15
Cw11 VOUT N2 3e-15
.ends pump_core
