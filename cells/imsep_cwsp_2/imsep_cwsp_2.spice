* ----------------------------------------------------------------------------
* imsep_cwsp_2.spice      CWSP element, drive 2, schematic
* ----------------------------------------------------------------------------

.subckt imsep_cwsp_2 A AD Y VDD VSS
* pull-up stack
XP0 mp A  VDD VDD sg13_lv_pmos w=16.03u l=0.13u ng=14
XP1 Y  AD mp  VDD sg13_lv_pmos w=16.03u l=0.13u ng=14
* pull-down stack
XN1 Y  AD mn  VSS sg13_lv_nmos w=8.04u l=0.13u ng=12
XN0 mn A  VSS VSS sg13_lv_nmos w=8.04u l=0.13u ng=12
* capacitors on Y: NMOS holds Y high, PMOS holds Y low
XCN VSS Y  VSS VSS sg13_lv_nmos w=3.840u l=1.4u ng=4
XCP VDD Y  VDD VDD sg13_lv_pmos w=4.960u l=1.4u ng=4
.ends imsep_cwsp_2
