* cells of the delta bench, ports only, sg13g2_inv_1 in another order
.subckt imsep_dly_1 A X VDD VSS
.ends imsep_dly_1
.subckt imsep_cwsp_2 A AD Y
+ VDD VSS
.ends imsep_cwsp_2
.subckt sg13g2_inv_1 A Y VDD VSS
.ends
.subckt sg13g2_inv_4 Y A VDD VSS
.ends
