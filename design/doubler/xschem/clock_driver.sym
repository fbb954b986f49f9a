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
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK dir=in}
T {CLK} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=B1 dir=in}
T {B1} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=B2 dir=in}
T {B2} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=D1 dir=out}
T {D1} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=D2 dir=out}
T {D2} -55 74 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=P1 dir=out}
T {P1} -55 94 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=PB1 dir=out}
T {PB1} 55 -6 0 1 0.2 0.2 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=P2 dir=out}
T {P2} 55 14 0 1 0.2 0.2 {}
L 4 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=PB2 dir=out}
T {PB2} 55 34 0 1 0.2 0.2 {}
L 4 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=VDD dir=inout}
T {VDD} 55 54 0 1 0.2 0.2 {}
L 4 80 80 60 80 {}
B 5 77.5 77.5 82.5 82.5 {name=VSS dir=inout}
T {VSS} 55 74 0 1 0.2 0.2 {}
