# Two corners that load
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 25
lib     = ["lib/small_tt.lib"]

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.32
temp    = -40
res     = "bcs"
lib     = ["lib/small_ff.lib"]
