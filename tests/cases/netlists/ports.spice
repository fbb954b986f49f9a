* netlist check case: the ports in another order
.subckt cp_doubler VDD CLK VSS VOUT
XC1_1 N1 B1 cap_cmim w=40u l=40u m=1
xhalf N1 B1 half
XMN1 N1 N2 VDD VSS sg13_hv_nmos w=50u l=0.6u ng=10 m=1
XMP1 N1 G1 VOUT W1 sg13_hv_pmos w=10u l=0.5u ng=10 m=1
.ends
.subckt half N B
XC1_2 N B cap_cmim w=40u l=40u m=1
.ends
