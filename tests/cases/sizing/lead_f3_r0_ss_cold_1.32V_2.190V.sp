* drive side lead_f3_r0_ss_cold_1.32V_2.190V
* A failed run of design/doubler/sizing.py on 4497888 with the plates at the measured values times 1.5
* and uic taken out of its tran line: its operating point fails. Kept as it was written, less uic.
.lib cornerMOShv.lib mos_ss
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_bcs
.temp -40
.param vdd=1.32
.param vout=2.19
Vck vck 0 {vdd}
Vdr vdr 0 {vdd}
Vch vch 0 {vdd}
Vout vout 0 {vout}
Vls vout vls 0
Cout vpo 0 2.2e-11
Iload vpo 0 0.0001
Vclk clk 0 pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)
XCK_N clkb clk 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XCK_P clkb clk vck vck sg13_lv_pmos w=1u l=0.13u ng=1
XNO1_NA f1 clk 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XNO1_NB f1 f2d 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XNO1_PA no1_x clk vck vck sg13_lv_pmos w=2u l=0.13u ng=1
XNO1_PB f1 f2d no1_x vck sg13_lv_pmos w=2u l=0.13u ng=1
XNO2_NA f2 clkb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XNO2_NB f2 f1d 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XNO2_PA no2_x clkb vck vck sg13_lv_pmos w=2u l=0.13u ng=1
XNO2_PB f2 f1d no2_x vck sg13_lv_pmos w=2u l=0.13u ng=1
XDT1A_N f1x f1 0 0 sg13_lv_nmos w=0.15u l=0.5u ng=1
XDT1A_P f1x f1 vck vck sg13_lv_pmos w=0.3u l=0.5u ng=1
XDT1B_N f1y f1x 0 0 sg13_lv_nmos w=0.15u l=1.5u ng=1
XDT1B_P f1y f1x vck vck sg13_lv_pmos w=0.3u l=1.5u ng=1
XDT1C_N f1z f1y 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XDT1C_P f1z f1y vck vck sg13_lv_pmos w=1u l=0.13u ng=1
XDT1D_N f1d f1z 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XDT1D_P f1d f1z vck vck sg13_lv_pmos w=1u l=0.13u ng=1
XDT2A_N f2x f2 0 0 sg13_lv_nmos w=0.15u l=0.5u ng=1
XDT2A_P f2x f2 vck vck sg13_lv_pmos w=0.3u l=0.5u ng=1
XDT2B_N f2y f2x 0 0 sg13_lv_nmos w=0.15u l=1.5u ng=1
XDT2B_P f2y f2x vck vck sg13_lv_pmos w=0.3u l=1.5u ng=1
XDT2C_N f2z f2y 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XDT2C_P f2z f2y vck vck sg13_lv_pmos w=1u l=0.13u ng=1
XDT2D_N f2d f2z 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XDT2D_P f2d f2z vck vck sg13_lv_pmos w=1u l=0.13u ng=1
XDL1_01_N d1_1 f1 0 0 sg13_lv_nmos w=0.15u l=0.5u ng=1
XDL1_01_P d1_1 f1 vdr vdr sg13_lv_pmos w=0.3u l=0.5u ng=1
XDL1_02_N d1_2 d1_1 0 0 sg13_lv_nmos w=0.15u l=2u ng=1
XDL1_02_P d1_2 d1_1 vdr vdr sg13_lv_pmos w=0.4u l=2u ng=1
XDL1_03_N d1_3 d1_2 0 0 sg13_lv_nmos w=0.15u l=2u ng=1
XDL1_03_P d1_3 d1_2 vdr vdr sg13_lv_pmos w=0.4u l=2u ng=1
XDRV1_1_N b1_1 d1_3 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XDRV1_1_P b1_1 d1_3 vdr vdr sg13_lv_pmos w=1u l=0.13u ng=1
XDRV1_2_N b1_2 b1_1 0 0 sg13_lv_nmos w=1.055u l=0.13u ng=1
XDRV1_2_P b1_2 b1_1 vdr vdr sg13_lv_pmos w=2.11u l=0.13u ng=2
XDRV1_3_N b1_3 b1_2 0 0 sg13_lv_nmos w=2.24u l=0.13u ng=2
XDRV1_3_P b1_3 b1_2 vdr vdr sg13_lv_pmos w=4.47u l=0.13u ng=3
XDRV1_4_N b1_4 b1_3 0 0 sg13_lv_nmos w=4.725u l=0.13u ng=3
XDRV1_4_P b1_4 b1_3 vdr vdr sg13_lv_pmos w=9.45u l=0.13u ng=5
XDRV1_5_N b1 b1_4 0 0 sg13_lv_nmos w=10u l=0.13u ng=5
XDRV1_5_P b1 b1_4 vdr vdr sg13_lv_pmos w=20u l=0.13u ng=10
XSE1_N s1_0 b1 0 0 sg13_lv_nmos w=0.15u l=2u ng=1
XSE1_P s1_0 b1 vck vck sg13_lv_pmos w=2u l=0.13u ng=1
XPI1_N f1b f1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XPI1_P f1b f1 vck vck sg13_lv_pmos w=1u l=0.13u ng=1
XSB1A_N s1_a s1_0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XSB1A_P s1_a s1_0 vck vck sg13_lv_pmos w=1u l=0.13u ng=1
XSB1B_N s1_b s1_a 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XSB1B_P s1_b s1_a vck vck sg13_lv_pmos w=1u l=0.13u ng=1
XPN1_NA p1 f1b 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XPN1_NB p1 s1_b 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XPN1_PA pn1_x f1b vck vck sg13_lv_pmos w=2u l=0.13u ng=1
XPN1_PB p1 s1_b pn1_x vck sg13_lv_pmos w=2u l=0.13u ng=1
XPB1_N pb1 p1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XPB1_P pb1 p1 vck vck sg13_lv_pmos w=1u l=0.13u ng=1
XLS1_N hb1 p1 0 0 sg13_hv_nmos w=2u l=0.6u ng=1
XLS1_NB h1 pb1 0 0 sg13_hv_nmos w=2u l=0.6u ng=1
XLS1_P hb1 h1 vls vls sg13_hv_pmos w=0.5u l=0.5u ng=1
XLS1_PB h1 hb1 vls vls sg13_hv_pmos w=0.5u l=0.5u ng=1
XLS1_BN g1 h1 0 0 sg13_hv_nmos w=0.375u l=0.6u ng=1
XLS1_BP g1 h1 vls w1 sg13_hv_pmos w=0.75u l=0.5u ng=1
XLS1_NS g1 p1 0 0 sg13_hv_nmos w=0.3u l=0.6u ng=1
XDL2_01_N d2_1 f2 0 0 sg13_lv_nmos w=0.15u l=0.5u ng=1
XDL2_01_P d2_1 f2 vdr vdr sg13_lv_pmos w=0.3u l=0.5u ng=1
XDL2_02_N d2_2 d2_1 0 0 sg13_lv_nmos w=0.15u l=2u ng=1
XDL2_02_P d2_2 d2_1 vdr vdr sg13_lv_pmos w=0.4u l=2u ng=1
XDL2_03_N d2_3 d2_2 0 0 sg13_lv_nmos w=0.15u l=2u ng=1
XDL2_03_P d2_3 d2_2 vdr vdr sg13_lv_pmos w=0.4u l=2u ng=1
XDRV2_1_N b2_1 d2_3 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XDRV2_1_P b2_1 d2_3 vdr vdr sg13_lv_pmos w=1u l=0.13u ng=1
XDRV2_2_N b2_2 b2_1 0 0 sg13_lv_nmos w=1.055u l=0.13u ng=1
XDRV2_2_P b2_2 b2_1 vdr vdr sg13_lv_pmos w=2.11u l=0.13u ng=2
XDRV2_3_N b2_3 b2_2 0 0 sg13_lv_nmos w=2.24u l=0.13u ng=2
XDRV2_3_P b2_3 b2_2 vdr vdr sg13_lv_pmos w=4.47u l=0.13u ng=3
XDRV2_4_N b2_4 b2_3 0 0 sg13_lv_nmos w=4.725u l=0.13u ng=3
XDRV2_4_P b2_4 b2_3 vdr vdr sg13_lv_pmos w=9.45u l=0.13u ng=5
XDRV2_5_N b2 b2_4 0 0 sg13_lv_nmos w=10u l=0.13u ng=5
XDRV2_5_P b2 b2_4 vdr vdr sg13_lv_pmos w=20u l=0.13u ng=10
XSE2_N s2_0 b2 0 0 sg13_lv_nmos w=0.15u l=2u ng=1
XSE2_P s2_0 b2 vck vck sg13_lv_pmos w=2u l=0.13u ng=1
XPI2_N f2b f2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XPI2_P f2b f2 vck vck sg13_lv_pmos w=1u l=0.13u ng=1
XSB2A_N s2_a s2_0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XSB2A_P s2_a s2_0 vck vck sg13_lv_pmos w=1u l=0.13u ng=1
XSB2B_N s2_b s2_a 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XSB2B_P s2_b s2_a vck vck sg13_lv_pmos w=1u l=0.13u ng=1
XPN2_NA p2 f2b 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XPN2_NB p2 s2_b 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XPN2_PA pn2_x f2b vck vck sg13_lv_pmos w=2u l=0.13u ng=1
XPN2_PB p2 s2_b pn2_x vck sg13_lv_pmos w=2u l=0.13u ng=1
XPB2_N pb2 p2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XPB2_P pb2 p2 vck vck sg13_lv_pmos w=1u l=0.13u ng=1
XLS2_N hb2 p2 0 0 sg13_hv_nmos w=2u l=0.6u ng=1
XLS2_NB h2 pb2 0 0 sg13_hv_nmos w=2u l=0.6u ng=1
XLS2_P hb2 h2 vls vls sg13_hv_pmos w=0.5u l=0.5u ng=1
XLS2_PB h2 hb2 vls vls sg13_hv_pmos w=0.5u l=0.5u ng=1
XLS2_BN g2 h2 0 0 sg13_hv_nmos w=0.375u l=0.6u ng=1
XLS2_BP g2 h2 vls w2 sg13_hv_pmos w=0.75u l=0.5u ng=1
XLS2_NS g2 p2 0 0 sg13_hv_nmos w=0.3u l=0.6u ng=1
Vfly1 b1 bf1 0
Cfly1 bf1 n1 2.16451e-11
XMN1 n1 n2 vch 0 sg13_hv_nmos w=80u l=0.6u ng=10
XMP1 n1 gm1 vpo w1 sg13_hv_pmos w=15u l=0.5u ng=10
XMW1A w1 vpo n1 w1 sg13_hv_pmos w=2u l=0.5u ng=1
XMW1B w1 n1 vpo w1 sg13_hv_pmos w=2u l=0.5u ng=1
Vgate1 g1 gm1 0
Vfly2 b2 bf2 0
Cfly2 bf2 n2 2.16451e-11
XMN2 n2 n1 vch 0 sg13_hv_nmos w=80u l=0.6u ng=10
XMP2 n2 gm2 vpo w2 sg13_hv_pmos w=15u l=0.5u ng=10
XMW2A w2 vpo n2 w2 sg13_hv_pmos w=2u l=0.5u ng=1
XMW2B w2 n2 vpo w2 sg13_hv_pmos w=2u l=0.5u ng=1
Vgate2 g2 gm2 0
CwD1 f1 0 4e-14
CwB1 b1 0 1e-14
CwN1 n1 0 1.5e-14
CwP1 p1 0 5e-15
CwPB1 pb1 0 5e-15
CwG1 g1 0 5e-15
CwD2 f2 0 4e-14
CwB2 b2 0 1e-14
CwN2 n2 0 1.5e-14
CwP2 p2 0 5e-15
CwPB2 pb2 0 5e-15
CwG2 g2 0 5e-15
CgCK_0 clk vck 1.48e-15
CgCK_1 clk 0 2.11e-15
CgCK_2 clk clkb 4.7e-16
CgCK_3 vck clkb 7.9e-16
CgCK_4 0 clkb 7.3e-16
CgNO1_0 clk f2d 3.1e-16
CgNO1_1 clk vck 1.77e-15
CgNO1_2 clk 0 1.62e-15
CgNO1_3 clk no1_x 7.6e-16
CgNO1_4 clk f1 4.6e-16
CgNO1_5 f2d vck 1.27e-15
CgNO1_6 f2d 0 1.09e-15
CgNO1_7 f2d no1_x 6.9e-16
CgNO1_8 f2d f1 1.83e-15
CgNO1_9 vck no1_x 8.9e-16
CgNO1_10 vck f1 2.1e-16
CgNO1_11 0 no1_x 4e-17
CgNO1_12 0 f1 8.5e-16
CgNO1_13 no1_x f1 7e-16
CgNO2_0 clkb f1d 3.1e-16
CgNO2_1 clkb vck 1.77e-15
CgNO2_2 clkb 0 1.62e-15
CgNO2_3 clkb no2_x 7.6e-16
CgNO2_4 clkb f2 4.6e-16
CgNO2_5 f1d vck 1.27e-15
CgNO2_6 f1d 0 1.09e-15
CgNO2_7 f1d no2_x 6.9e-16
CgNO2_8 f1d f2 1.83e-15
CgNO2_9 vck no2_x 8.9e-16
CgNO2_10 vck f2 2.1e-16
CgNO2_11 0 no2_x 4e-17
CgNO2_12 0 f2 8.5e-16
CgNO2_13 no2_x f2 7e-16
CgDT1A_0 f1 vck 1.48e-15
CgDT1A_1 f1 0 2.11e-15
CgDT1A_2 f1 f1x 4.7e-16
CgDT1A_3 vck f1x 7.9e-16
CgDT1A_4 0 f1x 7.3e-16
CgDT1B_0 f1x vck 1.48e-15
CgDT1B_1 f1x 0 2.11e-15
CgDT1B_2 f1x f1y 4.7e-16
CgDT1B_3 vck f1y 7.9e-16
CgDT1B_4 0 f1y 7.3e-16
CgDT1C_0 f1y vck 1.48e-15
CgDT1C_1 f1y 0 2.11e-15
CgDT1C_2 f1y f1z 4.7e-16
CgDT1C_3 vck f1z 7.9e-16
CgDT1C_4 0 f1z 7.3e-16
CgDT1D_0 f1z vck 1.48e-15
CgDT1D_1 f1z 0 2.11e-15
CgDT1D_2 f1z f1d 4.7e-16
CgDT1D_3 vck f1d 7.9e-16
CgDT1D_4 0 f1d 7.3e-16
CgDT2A_0 f2 vck 1.48e-15
CgDT2A_1 f2 0 2.11e-15
CgDT2A_2 f2 f2x 4.7e-16
CgDT2A_3 vck f2x 7.9e-16
CgDT2A_4 0 f2x 7.3e-16
CgDT2B_0 f2x vck 1.48e-15
CgDT2B_1 f2x 0 2.11e-15
CgDT2B_2 f2x f2y 4.7e-16
CgDT2B_3 vck f2y 7.9e-16
CgDT2B_4 0 f2y 7.3e-16
CgDT2C_0 f2y vck 1.48e-15
CgDT2C_1 f2y 0 2.11e-15
CgDT2C_2 f2y f2z 4.7e-16
CgDT2C_3 vck f2z 7.9e-16
CgDT2C_4 0 f2z 7.3e-16
CgDT2D_0 f2z vck 1.48e-15
CgDT2D_1 f2z 0 2.11e-15
CgDT2D_2 f2z f2d 4.7e-16
CgDT2D_3 vck f2d 7.9e-16
CgDT2D_4 0 f2d 7.3e-16
CgDL1_01_0 f1 vdr 1.48e-15
CgDL1_01_1 f1 0 2.11e-15
CgDL1_01_2 f1 d1_1 4.7e-16
CgDL1_01_3 vdr d1_1 7.9e-16
CgDL1_01_4 0 d1_1 7.3e-16
CgDL1_02_0 d1_1 vdr 1.48e-15
CgDL1_02_1 d1_1 0 2.11e-15
CgDL1_02_2 d1_1 d1_2 4.7e-16
CgDL1_02_3 vdr d1_2 7.9e-16
CgDL1_02_4 0 d1_2 7.3e-16
CgDL1_03_0 d1_2 vdr 1.48e-15
CgDL1_03_1 d1_2 0 2.11e-15
CgDL1_03_2 d1_2 d1_3 4.7e-16
CgDL1_03_3 vdr d1_3 7.9e-16
CgDL1_03_4 0 d1_3 7.3e-16
CgDRV1_1_0 d1_3 vdr 1.48e-15
CgDRV1_1_1 d1_3 0 2.11e-15
CgDRV1_1_2 d1_3 b1_1 4.7e-16
CgDRV1_1_3 vdr b1_1 7.9e-16
CgDRV1_1_4 0 b1_1 7.3e-16
CgDRV1_2_0 b1_1 vdr 1.48e-15
CgDRV1_2_1 b1_1 0 2.11e-15
CgDRV1_2_2 b1_1 b1_2 4.7e-16
CgDRV1_2_3 vdr b1_2 7.9e-16
CgDRV1_2_4 0 b1_2 7.3e-16
CgDRV1_3_0 b1_2 vdr 1.48e-15
CgDRV1_3_1 b1_2 0 2.11e-15
CgDRV1_3_2 b1_2 b1_3 4.7e-16
CgDRV1_3_3 vdr b1_3 7.9e-16
CgDRV1_3_4 0 b1_3 7.3e-16
CgDRV1_4_0 b1_3 vdr 1.48e-15
CgDRV1_4_1 b1_3 0 2.11e-15
CgDRV1_4_2 b1_3 b1_4 4.7e-16
CgDRV1_4_3 vdr b1_4 7.9e-16
CgDRV1_4_4 0 b1_4 7.3e-16
CgDRV1_5_0 b1_4 vdr 1.48e-15
CgDRV1_5_1 b1_4 0 2.11e-15
CgDRV1_5_2 b1_4 b1 4.7e-16
CgDRV1_5_3 vdr b1 7.9e-16
CgDRV1_5_4 0 b1 7.3e-16
CgSE1_0 b1 vck 1.48e-15
CgSE1_1 b1 0 2.11e-15
CgSE1_2 b1 s1_0 4.7e-16
CgSE1_3 vck s1_0 7.9e-16
CgSE1_4 0 s1_0 7.3e-16
CgPI1_0 f1 vck 1.48e-15
CgPI1_1 f1 0 2.11e-15
CgPI1_2 f1 f1b 4.7e-16
CgPI1_3 vck f1b 7.9e-16
CgPI1_4 0 f1b 7.3e-16
CgSB1A_0 s1_0 vck 1.48e-15
CgSB1A_1 s1_0 0 2.11e-15
CgSB1A_2 s1_0 s1_a 4.7e-16
CgSB1A_3 vck s1_a 7.9e-16
CgSB1A_4 0 s1_a 7.3e-16
CgSB1B_0 s1_a vck 1.48e-15
CgSB1B_1 s1_a 0 2.11e-15
CgSB1B_2 s1_a s1_b 4.7e-16
CgSB1B_3 vck s1_b 7.9e-16
CgSB1B_4 0 s1_b 7.3e-16
CgPN1_0 f1b s1_b 3.1e-16
CgPN1_1 f1b vck 1.77e-15
CgPN1_2 f1b 0 1.62e-15
CgPN1_3 f1b pn1_x 7.6e-16
CgPN1_4 f1b p1 4.6e-16
CgPN1_5 s1_b vck 1.27e-15
CgPN1_6 s1_b 0 1.09e-15
CgPN1_7 s1_b pn1_x 6.9e-16
CgPN1_8 s1_b p1 1.83e-15
CgPN1_9 vck pn1_x 8.9e-16
CgPN1_10 vck p1 2.1e-16
CgPN1_11 0 pn1_x 4e-17
CgPN1_12 0 p1 8.5e-16
CgPN1_13 pn1_x p1 7e-16
CgPB1_0 p1 vck 1.48e-15
CgPB1_1 p1 0 2.11e-15
CgPB1_2 p1 pb1 4.7e-16
CgPB1_3 vck pb1 7.9e-16
CgPB1_4 0 pb1 7.3e-16
CgDL2_01_0 f2 vdr 1.48e-15
CgDL2_01_1 f2 0 2.11e-15
CgDL2_01_2 f2 d2_1 4.7e-16
CgDL2_01_3 vdr d2_1 7.9e-16
CgDL2_01_4 0 d2_1 7.3e-16
CgDL2_02_0 d2_1 vdr 1.48e-15
CgDL2_02_1 d2_1 0 2.11e-15
CgDL2_02_2 d2_1 d2_2 4.7e-16
CgDL2_02_3 vdr d2_2 7.9e-16
CgDL2_02_4 0 d2_2 7.3e-16
CgDL2_03_0 d2_2 vdr 1.48e-15
CgDL2_03_1 d2_2 0 2.11e-15
CgDL2_03_2 d2_2 d2_3 4.7e-16
CgDL2_03_3 vdr d2_3 7.9e-16
CgDL2_03_4 0 d2_3 7.3e-16
CgDRV2_1_0 d2_3 vdr 1.48e-15
CgDRV2_1_1 d2_3 0 2.11e-15
CgDRV2_1_2 d2_3 b2_1 4.7e-16
CgDRV2_1_3 vdr b2_1 7.9e-16
CgDRV2_1_4 0 b2_1 7.3e-16
CgDRV2_2_0 b2_1 vdr 1.48e-15
CgDRV2_2_1 b2_1 0 2.11e-15
CgDRV2_2_2 b2_1 b2_2 4.7e-16
CgDRV2_2_3 vdr b2_2 7.9e-16
CgDRV2_2_4 0 b2_2 7.3e-16
CgDRV2_3_0 b2_2 vdr 1.48e-15
CgDRV2_3_1 b2_2 0 2.11e-15
CgDRV2_3_2 b2_2 b2_3 4.7e-16
CgDRV2_3_3 vdr b2_3 7.9e-16
CgDRV2_3_4 0 b2_3 7.3e-16
CgDRV2_4_0 b2_3 vdr 1.48e-15
CgDRV2_4_1 b2_3 0 2.11e-15
CgDRV2_4_2 b2_3 b2_4 4.7e-16
CgDRV2_4_3 vdr b2_4 7.9e-16
CgDRV2_4_4 0 b2_4 7.3e-16
CgDRV2_5_0 b2_4 vdr 1.48e-15
CgDRV2_5_1 b2_4 0 2.11e-15
CgDRV2_5_2 b2_4 b2 4.7e-16
CgDRV2_5_3 vdr b2 7.9e-16
CgDRV2_5_4 0 b2 7.3e-16
CgSE2_0 b2 vck 1.48e-15
CgSE2_1 b2 0 2.11e-15
CgSE2_2 b2 s2_0 4.7e-16
CgSE2_3 vck s2_0 7.9e-16
CgSE2_4 0 s2_0 7.3e-16
CgPI2_0 f2 vck 1.48e-15
CgPI2_1 f2 0 2.11e-15
CgPI2_2 f2 f2b 4.7e-16
CgPI2_3 vck f2b 7.9e-16
CgPI2_4 0 f2b 7.3e-16
CgSB2A_0 s2_0 vck 1.48e-15
CgSB2A_1 s2_0 0 2.11e-15
CgSB2A_2 s2_0 s2_a 4.7e-16
CgSB2A_3 vck s2_a 7.9e-16
CgSB2A_4 0 s2_a 7.3e-16
CgSB2B_0 s2_a vck 1.48e-15
CgSB2B_1 s2_a 0 2.11e-15
CgSB2B_2 s2_a s2_b 4.7e-16
CgSB2B_3 vck s2_b 7.9e-16
CgSB2B_4 0 s2_b 7.3e-16
CgPN2_0 f2b s2_b 3.1e-16
CgPN2_1 f2b vck 1.77e-15
CgPN2_2 f2b 0 1.62e-15
CgPN2_3 f2b pn2_x 7.6e-16
CgPN2_4 f2b p2 4.6e-16
CgPN2_5 s2_b vck 1.27e-15
CgPN2_6 s2_b 0 1.09e-15
CgPN2_7 s2_b pn2_x 6.9e-16
CgPN2_8 s2_b p2 1.83e-15
CgPN2_9 vck pn2_x 8.9e-16
CgPN2_10 vck p2 2.1e-16
CgPN2_11 0 pn2_x 4e-17
CgPN2_12 0 p2 8.5e-16
CgPN2_13 pn2_x p2 7e-16
CgPB2_0 p2 vck 1.48e-15
CgPB2_1 p2 0 2.11e-15
CgPB2_2 p2 pb2 4.7e-16
CgPB2_3 vck pb2 7.9e-16
CgPB2_4 0 pb2 7.3e-16
.ic v(n1)={vdd} v(n2)={vdd} v(w1)={vout} v(w2)={vout} v(vpo)={vout}
.control
set num_threads=1
set off_level = "1.41307"
tran 50p 160n
meas tran b1_rise when v(b1)=0.66 rise=1 td=55n
set start = "$&b1_rise"
meas tran b1_down when v(b1)=0.66 fall=1 td=$start
set down = "$&b1_down"
meas tran b1_top max v(b1) from=$start to=$down
let fall_level = b1_top - 0.066
set fall_level = "$&fall_level"
let above1 = time * (v(b1) ge fall_level) * (time ge b1_rise) * (time le b1_down)
let b1_fall = vecmax(above1)
let early = b1_rise - 1.25e-08
set early = "$&early"
meas tran b1_up when v(b1)=1.056 rise=1 td=$early
meas tran b1_next when v(b2)=0.66 rise=1 td=$down
let high1_ns = (b1_down - b1_rise) * 1e9
let dead1_ns = (b1_next - b1_down) * 1e9
print high1_ns dead1_ns
meas tran p1_on when v(p1)=0.66 rise=1 td=$start
meas tran p1_off when v(p1)=0.66 fall=1 td=$start
meas tran g1_on when v(g1)=1.095 fall=1 td=$start
meas tran g1_start when v(g1)=$off_level fall=1 td=$early
meas tran g1_off when v(g1)=$off_level rise=1 td=$start
let lead1_ns = (b1_fall - g1_off) * 1e9
let onset1_ns = (g1_start - b1_up) * 1e9
let ton1_ns = (g1_on - p1_on) * 1e9
let toff1_ns = (g1_off - p1_off) * 1e9
let conduct1_ns = (g1_off - g1_start) * 1e9
print lead1_ns onset1_ns ton1_ns toff1_ns conduct1_ns
let edge_from = p1_off - 1e-9
let edge_to = g1_off + 2e-9
set edge_from = "$&edge_from"
set edge_to = "$&edge_to"
meas tran q_gate1 integ i(Vgate1) from=$edge_from to=$edge_to
meas tran b2_rise when v(b2)=0.66 rise=1 td=55n
set start = "$&b2_rise"
meas tran b2_down when v(b2)=0.66 fall=1 td=$start
set down = "$&b2_down"
meas tran b2_top max v(b2) from=$start to=$down
let fall_level = b2_top - 0.066
set fall_level = "$&fall_level"
let above2 = time * (v(b2) ge fall_level) * (time ge b2_rise) * (time le b2_down)
let b2_fall = vecmax(above2)
let early = b2_rise - 1.25e-08
set early = "$&early"
meas tran b2_up when v(b2)=1.056 rise=1 td=$early
meas tran b2_next when v(b1)=0.66 rise=1 td=$down
let high2_ns = (b2_down - b2_rise) * 1e9
let dead2_ns = (b2_next - b2_down) * 1e9
print high2_ns dead2_ns
meas tran p2_on when v(p2)=0.66 rise=1 td=$start
meas tran p2_off when v(p2)=0.66 fall=1 td=$start
meas tran g2_on when v(g2)=1.095 fall=1 td=$start
meas tran g2_start when v(g2)=$off_level fall=1 td=$early
meas tran g2_off when v(g2)=$off_level rise=1 td=$start
let lead2_ns = (b2_fall - g2_off) * 1e9
let onset2_ns = (g2_start - b2_up) * 1e9
let ton2_ns = (g2_on - p2_on) * 1e9
let toff2_ns = (g2_off - p2_off) * 1e9
let conduct2_ns = (g2_off - g2_start) * 1e9
print lead2_ns onset2_ns ton2_ns toff2_ns conduct2_ns
let edge_from = p2_off - 1e-9
let edge_to = g2_off + 2e-9
set edge_from = "$&edge_from"
set edge_to = "$&edge_to"
meas tran q_gate2 integ i(Vgate2) from=$edge_from to=$edge_to
meas tran nor_in_up when v(clk)=0.66 rise=1 td=55n
set from = "$&nor_in_up"
meas tran nor_out_down when v(f1)=0.66 fall=1 td=$from
meas tran nor_other_down when v(f2d)=0.66 fall=1 td=55n
set from = "$&nor_other_down"
meas tran nor_out_up when v(f1)=0.66 rise=1 td=$from
meas tran cell_in_down when v(d1_1)=0.66 fall=1 td=55n
set from = "$&cell_in_down"
meas tran cell_out_up when v(d1_2)=0.66 rise=1 td=$from
meas tran cell_in_up when v(d1_1)=0.66 rise=1 td=55n
set from = "$&cell_in_up"
meas tran cell_out_down when v(d1_2)=0.66 fall=1 td=$from
let nor_fall_ns = (nor_out_down - nor_in_up) * 1e9
let nor_rise_ns = (nor_out_up - nor_other_down) * 1e9
let cell_rise_ns = (cell_out_up - cell_in_down) * 1e9
let cell_fall_ns = (cell_out_down - cell_in_up) * 1e9
print nor_fall_ns nor_rise_ns cell_rise_ns cell_fall_ns
meas tran q_clock integ i(Vck) from=105n to=155n
meas tran q_drive integ i(Vdr) from=105n to=155n
let up1 = (i(Vfly1) + abs(i(Vfly1))) / 2
meas tran q_fly1 integ up1 from=105n to=155n
let up2 = (i(Vfly2) + abs(i(Vfly2))) / 2
meas tran q_fly2 integ up2 from=105n to=155n
meas tran q_vout integ i(Vls) from=105n to=155n
.endc
.end
