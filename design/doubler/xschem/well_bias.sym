v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 60 {}
T {@symname} 0 70 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -40 0 0 0.3 0.3 {hcenter=true}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=N dir=inout}
T {N} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VOUT dir=inout}
T {VOUT} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=W dir=out}
T {W} -55 34 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=VDD dir=inout}
T {VDD} 55 -6 0 1 0.2 0.2 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
T {VSS} 55 14 0 1 0.2 0.2 {}
