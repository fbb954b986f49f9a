# Operating point, tt prediction and flying capacitors of the doubler's sizing on this revision

[operating_point]
vdd_v = 1.2
load_ua = 100.0
clock_mhz = 20.0

[cp_doubler.predicted.tt]
vout_avg_v = 2.2
efficiency_pct = 70.9

[[cp_doubler.device]]
name = "C1"
kind = "cap_cmim"
rows = 2
columns = 2
unit_w_um = 57.5
unit_l_um = 57.5

[[cp_doubler.device]]
name = "C2"
kind = "cap_cmim"
rows = 2
columns = 2
unit_w_um = 57.5
unit_l_um = 57.5
