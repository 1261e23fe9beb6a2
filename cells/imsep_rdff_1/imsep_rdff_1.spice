* ----------------------------------------------------------------------------
* imsep_rdff_1.spice      Recompute flip-flop, drive 1, schematic
* ----------------------------------------------------------------------------
* Rising-edge flip-flop whose master takes D when EQGLB = 1 and CWS when
* EQGLB = 0, with the choice folded into two clocked input stages, and an
* active-low RESET_B that clears Q. One inverter makes clkn from CLK in the
* lower row; clkn crosses the VDD rail on GatPoly and drives one inverter in
* each row for the positive clock (clkpl below, clkpu above). EQGLB and ma
* cross the rail the same way, each row inverting EQGLB for itself. ma is the
* master node (!D while CLK is low), sa the slave node (Q while RESET_B is
* high) and sb = NAND(sa, RESET_B).

.subckt imsep_rdff_1 D CWS EQGLB CLK RESET_B Q Q_N VDD VSS
* clock and select inverters
XPC0 clkn  CLK   VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XNC0 clkn  CLK   VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XPC1 clkpl clkn  VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNC1 clkpl clkn  VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPC2 clkpu clkn  VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XNC2 clkpu clkn  VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XPE0 eqnl  EQGLB VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNE0 eqnl  EQGLB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPE1 eqnu  EQGLB VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNE1 eqnu  EQGLB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
* D input stage: ma = !D while CLK = 0 and EQGLB = 1 (layout subcell imsep_rdff_1_d)
XPD0 pd0  D     VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
XPD1 pd1  eqnl  pd0 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XPD2 ma   clkpl pd1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XND2 ma   clkn  nd1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XND1 nd1  EQGLB nd0 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XND0 nd0  D     VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* CWS input stage: ma = !CWS while CLK = 0 and EQGLB = 0 (layout subcell imsep_rdff_1_cws)
XPS0 ps0  CWS   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XPS1 ps1  EQGLB ps0 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XPS2 ma   clkpu ps1 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNS2 ma   clkn  ns1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XNS1 ns1  eqnu  ns0 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XNS0 ns0  CWS   VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* master feedback: ma = NAND(mb, RESET_B) while CLK = 1, mb = !ma
XPM0 mb   ma    VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNM0 mb   ma    VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPF0 pf0  mb    VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XPF1 pf0  RESET_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XPF2 ma   clkn  pf0 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNF2 ma   clkpl nf1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XNF1 nf1  RESET_B nf0 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XNF0 nf0  mb    VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* slave: sa = !ma through a clocked inverter while CLK = 1, sa = !sb while
* CLK = 0, sb = NAND(sa, RESET_B)
XPI0 pc0  ma    VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XPI1 sa   clkn  pc0 VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XNI1 sa   clkpu nc0 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XNI0 nc0  ma    VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XPK0 pk0  sb    VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XPK1 sa   clkpu pk0 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XNK1 sa   clkn  nk0 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XNK0 nk0  sb    VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPN0 sb   sa    VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XPN1 sb   RESET_B VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XNN0 nn0  sa    VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XNN1 sb   RESET_B nn0 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
* outputs: Q = !sb, and Q_N = !Q to keep the slave node light
XPQ  Q    sb    VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XNQ  Q    sb    VSS VSS sg13_lv_nmos w=0.95u l=0.13u ng=1
XPQN Q_N  Q     VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XNQN Q_N  Q     VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
.ends imsep_rdff_1
