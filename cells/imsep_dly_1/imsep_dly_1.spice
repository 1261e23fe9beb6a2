* ----------------------------------------------------------------------------
* imsep_dly_1.spice       Delay cell for delta, drive 1, schematic
* ----------------------------------------------------------------------------
* Two long-channel inverters set the delay; a short-channel pair restores
* fast edges at X. The sizes follow the study of the delay chain for delta.

.subckt imsep_dly_1 A X VDD VSS
* long-channel stages
XP0 n1 A  VDD VDD sg13_lv_pmos w=1.2u l=0.65u ng=1
XN0 n1 A  VSS VSS sg13_lv_nmos w=0.3u l=0.65u ng=1
XP1 n2 n1 VDD VDD sg13_lv_pmos w=1.2u l=0.65u ng=1
XN1 n2 n1 VSS VSS sg13_lv_nmos w=0.3u l=0.65u ng=1
* edge restoring stage
XP2 n3 n2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XN2 n3 n2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* output stage
XP3 X  n3 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2
XN3 X  n3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2
.ends imsep_dly_1
