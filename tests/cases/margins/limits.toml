# Rows as the specification's limits file writes them.
kind = "models"
kit = "asap7"

[[corner]]
name = "typical"
process = "tt"
params = {res_scale = 1.0, cap_scale = 1.0}

[[spec]]
name = "range_low"
figure = "vco.f_low_ghz"
max = 2.9
unit = "GHz"
about = "Lowest output frequency (transistors, schematic)"

[[spec]]
name = "bandwidth"
figure = "model.bandwidth_mhz"
min = 1.5
max = 6
unit = "MHz"
about = "Closed-loop bandwidth in each mode, N = 12, 14 and 16 (model)"

[[spec]]
name = "before_trim"
figure = "vco.pretrim_pct"
stretch = true
unit = "%"
about = "Reported only"

[[spec]]
name = "locked"
figure = "loop.locked"
min = 1
about = "Whole loop locks"
