# A small sizing file for the netlist check's tests, in the form of design/doubler/sizing.toml.

[[cp_doubler.device]]
name = "C1"
part = "pump core"
kind = "cap_cmim"
rows = 1
columns = 2
unit_w_um = 40.0
unit_l_um = 40.0

[[cp_doubler.device]]
name = "MN1"
part = "pump core"
kind = "hv_nmos"
w_um = 50.0
l_um = 0.6
fingers = 10

[[cp_doubler.device]]
name = "MP1"
part = "pump core"
kind = "hv_pmos"
w_um = 10.0
l_um = 0.5
fingers = 10

[[cp_latch_doubler.device]]
name = "MP1"
part = "pump core"
kind = "hv_pmos"
w_um = 20.0
l_um = 0.5
fingers = 10
