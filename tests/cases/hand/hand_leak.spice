* hand_leak: 1.2 Meg across the supply and 2.4 Meg on the input
.subckt hand_leak A Y VDD VSS
rsupply VDD VSS 1.2meg
rinput  A VSS 2.4meg
ry      Y VSS 1k
.ends hand_leak
