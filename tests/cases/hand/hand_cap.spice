* hand_cap: 20 fF on the input, the output tied low
.subckt hand_cap A Y VDD VSS
cin A VSS 20f
ry  Y VSS 1k
.ends hand_cap
