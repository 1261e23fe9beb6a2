* 200 fF node held at VSS through 1 Gohm, struck on a p+ drain
Vdd   vdd  0    1.2
Vss   vss  0    0
Rkeep node vss  1e9
Cnode node vss  200f
