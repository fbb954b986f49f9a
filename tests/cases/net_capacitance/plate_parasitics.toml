# The plate shares of the primitives' signoff run below, held here so that the hand sums stay fixed.
run = "signoff run signoff/primitives.toml on 45896d3"
bus_factor = 1.5

[bottom]
row = "cap_array_bottom_parasitic"
corner = "ss_cold"
measured_pct = 0.653
sizing_pct = 0.980

[top]
row = "cap_array_top_parasitic"
corner = "ss_cold"
measured_pct = 0.108
sizing_pct = 0.162
