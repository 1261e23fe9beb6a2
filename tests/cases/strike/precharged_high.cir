* 200 fF node held at VDD through 1 Gohm, struck on an n+ drain
Vdd   vdd  0    1.2
Vss   vss  0    0
Rkeep vdd  node 1e9
Cnode node vss  200f
