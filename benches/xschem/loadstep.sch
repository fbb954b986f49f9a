v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Load step testbench of cp_doubler} -400 -300 0 0 0.6 0.6 {}
T {Settled at 10 uA from the precharge, then the load steps to 100 uA in 10 ns} -400 -250 0 0 0.3 0.3 {}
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
C {vsource.sym} 300 0 0 0 {name=Vsense value=0}
C {lab_pin.sym} 300 -30 0 0 {name=l9 lab=vout}
C {lab_pin.sym} 300 30 0 0 {name=l10 lab=load}
C {isource.sym} 450 0 0 0 {name=Iload value="pwl(0 \{ilight\} \{tstep\} \{ilight\} \{tstep+10n\} \{iload\})"}
C {lab_pin.sym} 450 -30 0 0 {name=l11 lab=load}
C {lab_pin.sym} 450 30 0 0 {name=l12 lab=0}
C {code_shown.sym} 600 -200 0 0 {name=settings only_toplevel=true value="tcleval(.param period=$bench(period) iload=$bench(load) ilight=10u settle=14 after=12
.param tstep=\{period*settle+5n\}
.csparam period=\{period\} settle=\{settle\} after=\{after\} tstep=\{tstep\}
.ic v(vout)=$bench(precharge)
$bench(nodeset)
.include $bench(root)/benches/loadstep.control)"}
