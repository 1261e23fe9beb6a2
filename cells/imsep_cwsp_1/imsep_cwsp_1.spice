* ----------------------------------------------------------------------------
* imsep_cwsp_1.spice      CWSP element, drive 1, schematic
* ----------------------------------------------------------------------------

.subckt imsep_cwsp_1 A AD Y VDD VSS
* pull-up stack
XP0 mp A  VDD VDD sg13_lv_pmos w=8.015u l=0.13u ng=7
XP1 Y  AD mp  VDD sg13_lv_pmos w=8.015u l=0.13u ng=7
* pull-down stack
XN1 Y  AD mn  VSS sg13_lv_nmos w=4.02u l=0.13u ng=6
XN0 mn A  VSS VSS sg13_lv_nmos w=4.02u l=0.13u ng=6
* capacitors on Y: NMOS holds Y high, PMOS holds Y low
XCN VSS Y  VSS VSS sg13_lv_nmos w=2.880u l=1.1u ng=3
XCP VDD Y  VDD VDD sg13_lv_pmos w=3.720u l=1.1u ng=3
.ends imsep_cwsp_1
