v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 120 {}
T {@symname} 0 130 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -40 0 0 0.3 0.3 {hcenter=true}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
T {VDD} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
T {VSS} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VOUT dir=inout}
T {VOUT} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=B1 dir=in}
T {B1} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=B2 dir=in}
T {B2} -55 74 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=G1 dir=in}
T {G1} -55 94 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=G2 dir=in}
T {G2} 55 -6 0 1 0.2 0.2 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=W1 dir=in}
T {W1} 55 14 0 1 0.2 0.2 {}
L 4 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=W2 dir=in}
T {W2} 55 34 0 1 0.2 0.2 {}
L 4 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=N1 dir=inout}
T {N1} 55 54 0 1 0.2 0.2 {}
L 4 80 80 60 80 {}
B 5 77.5 77.5 82.5 82.5 {name=N2 dir=inout}
T {N2} 55 74 0 1 0.2 0.2 {}
