v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 100 {}
T {@symname} 0 110 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -40 0 0 0.3 0.3 {hcenter=true}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=D1 dir=in}
T {D1} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=D2 dir=in}
T {D2} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=BD1 dir=in}
T {BD1} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=BD2 dir=in}
T {BD2} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=U1 dir=out}
T {U1} -55 74 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=U2 dir=out}
T {U2} 55 -6 0 1 0.2 0.2 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=B1 dir=inout}
T {B1} 55 14 0 1 0.2 0.2 {}
L 4 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=B2 dir=inout}
T {B2} 55 34 0 1 0.2 0.2 {}
L 4 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=VDD dir=inout}
T {VDD} 55 54 0 1 0.2 0.2 {}
L 4 80 80 60 80 {}
B 5 77.5 77.5 82.5 82.5 {name=VSS dir=inout}
T {VSS} 55 74 0 1 0.2 0.2 {}
