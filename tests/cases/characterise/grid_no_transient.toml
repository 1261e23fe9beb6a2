# Grid without its transient section
[thresholds]
delay_pct      = 50
slew_lower_pct = 30
slew_upper_pct = 70

[grid]
slew_ns = [0.01, 0.1, 1.0]
load_pf = [0.001, 0.01, 0.1]

[quick]
slew_index = 0
load_index = 2

[specify]
corner     = "tt"
slew_index = 2
load_index = 1
