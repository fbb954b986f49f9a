# The switch model of the primitives' signoff run below, held here so that the hand sums stay fixed.
run = "signoff run signoff/primitives.toml on 45896d3"

[hv_nmos]
cells = ["test_switch_hv_nmos", "test_switch_hv_nmos_0p44"]

[hv_nmos.per_finger_ff]
"B D" = 0.085
"B G" = 0.365
"B GR" = 0.646
"B S" = 0.093
"D G" = 0.100
"D GR" = 0.008
"D S" = 0.102
"G GR" = 0.006
"G S" = 0.159
"GR S" = 0.009

[hv_nmos.per_um_ff]
"B D" = 0.0000
"B G" = 0.0615
"B GR" = 0.0000
"B S" = 0.0029
"D G" = 0.0316
"D GR" = 0.0000
"D S" = 0.0937
"G GR" = 0.0000
"G S" = 0.0700
"GR S" = 0.0005

[hv_pmos]
cells = ["test_switch_hv_pmos", "test_switch_hv_pmos_0p30"]

[hv_pmos.per_finger_ff]
"B D" = 0.051
"B G" = 0.338
"B GR" = 0.320
"B S" = 0.055
"D G" = 0.099
"D GR" = 0.036
"D S" = 0.116
"G GR" = 0.018
"G S" = 0.168
"GR S" = 0.041

[hv_pmos.per_um_ff]
"B D" = 0.0000
"B G" = 0.0255
"B GR" = 0.0000
"B S" = 0.0000
"D G" = 0.0277
"D GR" = 0.0000
"D S" = 0.0915
"G GR" = 0.0000
"G S" = 0.0444
"GR S" = 0.0000

[lv_nmos]
cells = ["test_switch_lv_nmos", "test_switch_lv_nmos_0p15"]

[lv_nmos.per_finger_ff]
"B D" = 0.064
"B G" = 0.286
"B GR" = 0.570
"B S" = 0.072
"D G" = 0.083
"D GR" = 0.006
"D S" = 0.139
"G GR" = 0.005
"G S" = 0.155
"GR S" = 0.007

[lv_nmos.per_um_ff]
"B D" = 0.0000
"B G" = 0.0000
"B GR" = 0.0000
"B S" = 0.0000
"D G" = 0.0067
"D GR" = 0.0000
"D S" = 0.2349
"G GR" = 0.0000
"G S" = 0.0222
"GR S" = 0.0000

[lv_pmos]
cells = ["test_switch_lv_pmos", "test_switch_lv_pmos_0p42"]

[lv_pmos.per_finger_ff]
"B D" = 0.036
"B G" = 0.247
"B GR" = 0.272
"B S" = 0.040
"D G" = 0.077
"D GR" = 0.028
"D S" = 0.084
"G GR" = 0.012
"G S" = 0.156
"GR S" = 0.033

[lv_pmos.per_um_ff]
"B D" = 0.0000
"B G" = 0.0000
"B GR" = 0.0000
"B S" = 0.0000
"D G" = 0.0089
"D GR" = 0.0000
"D S" = 0.2611
"G GR" = 0.0000
"G S" = 0.0000
"GR S" = 0.0000
