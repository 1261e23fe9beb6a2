* hand_held: Y on a divider that no input drives, unequal loads on A and AD
.subckt hand_held A AD Y VDD VSS
rup   VDD Y   1.2meg
rdown Y   VSS 2.4meg
ra    A   VSS 1meg
rad   AD  VSS 3meg
.ends hand_held
