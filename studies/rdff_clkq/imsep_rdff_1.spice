* ----------------------------------------------------------------------------
* imsep_rdff_1.spice      Sizing copy of the redrawn imsep_rdff_1 schematic
* ----------------------------------------------------------------------------
* The clock tree of the redraw: one CLK inverter in the lower row gives clkn,
* which runs up a GatPoly column to one inverter in each row (clkpl lower,
* clkpu upper). The upper row takes clkn itself for the transmission-gate
* PMOS, the keeper NMOS and the CWS stage NMOS. study.py renames the
* subcircuit, rewrites widths by device name and adds lumped wiring before
* .ends. The widths here are the first guess.

.subckt imsep_rdff_1 D CWS EQGLB CLK RESET_B Q Q_N VDD VSS
* clock inverters: clkn in the lower row, clkpl and clkpu one in each row
XPC0 clkn  CLK   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XNC0 clkn  CLK   VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XPC1 clkpl clkn  VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XNC1 clkpl clkn  VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XPC2 clkpu clkn  VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XNC2 clkpu clkn  VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* select inverters, one in each row
XPE0 eqnl  EQGLB VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNE0 eqnl  EQGLB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPE1 eqnu  EQGLB VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNE1 eqnu  EQGLB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
* D input stage: ma = !D while CLK = 0 and EQGLB = 1
XPD0 pd0  D     VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XPD1 pd1  eqnl  pd0 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XPD2 ma   clkpl pd1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XND2 ma   clkn  nd1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XND1 nd1  EQGLB nd0 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XND0 nd0  D     VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* CWS input stage: ma = !CWS while CLK = 0 and EQGLB = 0
XPS0 ps0  CWS   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XPS1 ps1  EQGLB ps0 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XPS2 ma   clkpu ps1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XNS2 ma   clkn  ns1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XNS1 ns1  eqnu  ns0 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XNS0 ns0  CWS   VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* master inverters: mb = !ma for the feedback, mt = !ma for the slave
XPM0 mb   ma    VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XNM0 mb   ma    VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XPM1 mt   ma    VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XNM1 mt   ma    VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* master feedback: ma = NAND(mb, RESET_B) while CLK = 1
XPF0 pf0  mb    VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XPF1 pf0  RESET_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XPF2 ma   clkn  pf0 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNF2 ma   clkpl nf1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XNF1 nf1  mb    nf0 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XNF0 nf0  RESET_B VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* slave: sa = mt through a transmission gate while CLK = 1, sb = NAND(sa, RESET_B),
* and sa = !sb while CLK = 0
XPT0 sa   clkn  mt  VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XNT0 sa   clkpu mt  VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XPN0 sb   sa    VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XPN1 sb   RESET_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNN1 sb   sa    nn0 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XNN0 nn0  RESET_B VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XPK0 pk0  sb    VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XPK1 sa   clkpu pk0 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNK1 sa   clkn  nk0 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XNK0 nk0  sb    VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
* outputs: Q = !sb, Q_N = !sa
XPQ  Q    sb    VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XNQ  Q    sb    VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPQN Q_N  sa    VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XNQN Q_N  sa    VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends imsep_rdff_1
