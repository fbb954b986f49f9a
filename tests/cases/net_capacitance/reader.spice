* Stand-in extraction for the net reader. A's ground is 1.0 fF plus 0.5 fF on its piece A__1,
* and A to B is 0.2 fF plus 0.1 fF on its piece A__2.
.subckt blk A B C D VSS
X0 A B cap_cmim l=10u w=10u
Cw0 A VSS 1f
Cw1 A__1 VSS 5e-16
Cw2 A B 2e-16
Cw3 B VSS 3e-15
Cw4 A__2 B 0.1f
Cw5 C B 4e-16
Cw6 A A__1 9e-15
Cw7 D A 6e-16
Cw8 D B 2e-16
Cw9 D sub! 1e-16
.ends blk

* a second subcircuit, whose capacitors are not blk's
.subckt other A B
Cw0 A B 1e-12
.ends other
