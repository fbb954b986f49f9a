v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Level shifter testbench of cp_doubler} -400 -300 0 0 0.6 0.6 {}
T {VOUT held by a source at the VOUT that the sizing predicts; delays from P1 to G1} -400 -250 0 0 0.3 0.3 {}
C {cp_doubler.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=0}
C {lab_pin.sym} 80 0 0 1 {name=l3 lab=clk}
C {lab_pin.sym} 80 20 0 1 {name=l4 lab=vout}
C {vsource.sym} -300 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} -300 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -300 30 0 0 {name=l6 lab=0}
C {vsource.sym} -450 0 0 0 {name=Vclk value="pulse(0 \{vdd\} 5n 0.2n 0.2n \{period/2-0.2n\} \{period\})"}
C {lab_pin.sym} -450 -30 0 0 {name=l7 lab=clk}
C {lab_pin.sym} -450 30 0 0 {name=l8 lab=0}
C {vsource.sym} 300 0 0 0 {name=Vout value="\{vhold\}"}
C {lab_pin.sym} 300 -30 0 0 {name=l9 lab=vout}
C {lab_pin.sym} 300 30 0 0 {name=l10 lab=0}
T {threshold of the output switches: an hv PMOS at 100 nA per square} -400 200 0 0 0.3 0.3 {}
C {vsource.sym} -300 300 0 0 {name=Vths value="\{vhold\}"}
C {lab_pin.sym} -300 270 0 0 {name=l13 lab=ths}
C {lab_pin.sym} -300 330 0 0 {name=l14 lab=0}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 300 0 0 {name=TH l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 270 0 1 {name=l15 lab=ths}
C {lab_pin.sym} -80 330 0 1 {name=l16 lab=thd}
C {lab_pin.sym} -120 300 0 0 {name=l17 lab=thd}
C {lab_pin.sym} -80 300 0 1 {name=l18 lab=ths}
C {isource.sym} 100 300 0 0 {name=Ith value=200n}
C {lab_pin.sym} 100 270 0 0 {name=l19 lab=thd}
C {lab_pin.sym} 100 330 0 0 {name=l20 lab=0}
C {code_shown.sym} 600 -200 0 0 {name=settings only_toplevel=true value="tcleval(.param period=$bench(period) vhold=$bench(precharge)
.csparam period=$bench(period) periods=6
$bench(nodeset)
.include $bench(root)/benches/levelshift.control)"}
