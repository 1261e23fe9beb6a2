* ----------------------------------------------------------------------------
* hand_swapped.spice      As hand.spice, imsep_rdff_1 paths swapped
* ----------------------------------------------------------------------------
* Switches close past 0.6 V. Q charges 8 fF through 20k (rdff) or 30k
* (kit) and discharges through 10k or 15k once CLK passes its midpoint.
* Each rising CLK edge charges C1 from VDD and each falling one C2; D sees
* its own capacitor and, with CLK low, the master capacitor too.

.model hand_on sw vt=0.6 vh=0 ron=1 roff=1e12

.subckt imsep_rdff_1 D CWS EQGLB CLK RESET_B Q Q_N VDD VSS
* inputs: D 2 fF, master 1 fF
Cd   D     VSS   2f
Sde  D     de    VDD   EQGLB hand_on
Sdc  de    m     VDD   CLK   hand_on
Sce  CWS   ce    EQGLB VSS   hand_on
Scc  ce    m     VDD   CLK   hand_on
Cm   m     VSS   1f
* master cleared while CLK is high
Smr  m     mr    VDD   RESET_B hand_on
Smc  mr    VSS   CLK   VSS   hand_on
* slave
Suc  VDD   uc    CLK   VSS   hand_on
Sum  uc    ur    m     VSS   hand_on
Ru   ur    Q     20k
Sdc2 dn    VSS   CLK   VSS   hand_on
Sdm  dm    dn    VDD   m     hand_on
Rd   Q     dm    10k
Sqr  Q     VSS   VDD   RESET_B hand_on
Bqn  Q_N   VSS   V=V(VDD)-V(Q)
* clock
Sr1  VDD   r1    CLK   VSS   hand_on
R1   r1    c1    1k
C1   c1    VSS   10f
Sd1  c1    VSS   VDD   CLK   hand_on
Sr2  VDD   r2    VDD   CLK   hand_on
R2   r2    c2    1k
C2   c2    VSS   5f
Sd2  c2    VSS   CLK   VSS   hand_on
* leakage, 1 uA
Rleak VDD  VSS   1.2meg
.ends imsep_rdff_1

.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
* inputs: D 4 fF, master 1 fF
Cd   D     VSS   4f
Sdc  D     m     VDD   CLK   hand_on
Cm   m     VSS   1f
* master cleared while CLK is high
Smr  m     mr    VDD   RESET_B hand_on
Smc  mr    VSS   CLK   VSS   hand_on
* slave
Suc  VDD   uc    CLK   VSS   hand_on
Sum  uc    ur    m     VSS   hand_on
Ru   ur    Q     30k
Sdc2 dn    VSS   CLK   VSS   hand_on
Sdm  dm    dn    VDD   m     hand_on
Rd   Q     dm    15k
Sqr  Q     VSS   VDD   RESET_B hand_on
Bqn  Q_N   VSS   V=V(VDD)-V(Q)
* clock
Sr1  VDD   r1    CLK   VSS   hand_on
R1   r1    c1    1k
C1   c1    VSS   20f
Sd1  c1    VSS   VDD   CLK   hand_on
Sr2  VDD   r2    VDD   CLK   hand_on
R2   r2    c2    1k
C2   c2    VSS   15f
Sd2  c2    VSS   CLK   VSS   hand_on
* leakage, 0.5 uA
Rleak VDD  VSS   2.4meg
.ends sg13g2_dfrbp_1
