* hand_release: a driver whose current falls in proportion to A
.subckt hand_release A Y VDD VSS
bdrive VDD Y i=1m*(1-v(A,VSS)/v(VDD,VSS))
.ends hand_release
