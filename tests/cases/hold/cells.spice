* cells of the cwsp_hold bench, ports only, sg13g2_xnor2_1 in another order
.subckt imsep_cwsp_1 A AD Y VDD VSS
.ends imsep_cwsp_1
.subckt imsep_cwsp_2 A AD Y
+ VDD VSS
.ends imsep_cwsp_2
.subckt imsep_dly_1 A X VDD VSS
.ends imsep_dly_1
.subckt sg13g2_inv_4 Y A VDD VSS
.ends
.subckt sg13g2_xnor2_1 A B Y VDD VSS
.ends
