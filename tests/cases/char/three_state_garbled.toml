[thresholds]
delay = 50.0
slew_lower = 20.0
slew_upper = 80.0

[grid]
slew_ns = [0.02, 0.04]
load_pf = [0.001, 0.002]
settle_ns = 1.0
settle_ns_per_pf = 150.0
settled_pct = 1.0

[reference]
slew_ns = 0.04
load_pf = 0.002

[constraints]
slew_ns = [0.02, 0.04]
lowest_ns = -1.0
highest_ns = 2.0
resolution_ns = 0.002
push_out_pct = 10.0

[grids.pad]
slew_ns = [0.04, 0.16]
load_pf = [0.25, 1.0]
settle_ns = 1.0
settle_ns_per_pf = 1.5
reference_slew_ns = 0.16
reference_load_pf = 1.0
window_steps = 200

[[cell]]
name = "asseg_w4"
inputs = ["D", "EN"]
outputs = { PAD = "D" }
three_state = { PAD = "!(EN" }
supplies = { VDDD = "vdd", VSSD = "0", VSS = "0" }
grid = "pad"
