** pump_core of cp_doubler as xschem netlists it at today's sizing
.subckt pump_core VDD VSS VOUT B1 B2 G1 G2 W1 W2 N1 N2
*.PININFO VDD:B VSS:B VOUT:B B1:I B2:I G1:I G2:I W1:I W2:I N1:B N2:B
XC1_1 N1 B1 cap_cmim w=57.5u l=57.5u m=1
XC1_2 N1 B1 cap_cmim w=57.5u l=57.5u m=1
XC1_3 N1 B1 cap_cmim w=57.5u l=57.5u m=1
XC1_4 N1 B1 cap_cmim w=57.5u l=57.5u m=1
XC2_1 N2 B2 cap_cmim w=57.5u l=57.5u m=1
XC2_2 N2 B2 cap_cmim w=57.5u l=57.5u m=1
XC2_3 N2 B2 cap_cmim w=57.5u l=57.5u m=1
XC2_4 N2 B2 cap_cmim w=57.5u l=57.5u m=1
XCO_1 VOUT VSS cap_cmim w=60u l=60u m=1
XCO_2 VOUT VSS cap_cmim w=60u l=60u m=1
XCO_3 VOUT VSS cap_cmim w=60u l=60u m=1
XCO_4 VOUT VSS cap_cmim w=60u l=60u m=1
XMN1 N1 N2 VDD VSS sg13_hv_nmos w=80u l=0.6u ng=10 m=1
XMN2 N2 N1 VDD VSS sg13_hv_nmos w=80u l=0.6u ng=10 m=1
XMP1 N1 G1 VOUT W1 sg13_hv_pmos w=20u l=0.5u ng=10 m=1
XMP2 N2 G2 VOUT W2 sg13_hv_pmos w=20u l=0.5u ng=10 m=1
.ends
