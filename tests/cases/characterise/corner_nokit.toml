# Corner of a process that is not tt, ss or ff
[[corner]]
name    = "tt"
process = "nokit"
vdd     = 1.20
temp    = 25
lib     = ["lib/small_tt.lib"]
