# Study: CLK to Q of imsep_rdff_1

The first layout of imsep_rdff_1 (commit 3e3b90a, 36 `imsep_dh` sites) is 1.6 to 2.1 times slower from CLK to Q than the kit's sg13g2_dfrbp_1 and takes 1.9 to 2.4 times its clock energy, while D sees about the same load. The redraw (commit 1210302, 19 sites, one CLK inverter) is 1.21 to 1.24 times slower and still takes about twice the clock energy. This study finds where that time goes by simulation of both extracted layouts beside the extracted kit cell, and sizes the redrawn clock tree at schematic level. It is not part of CI.

## 1. Run

The study is started from the repository root with `bash studies/rdff_clkq/run.sh`. The script draws each layout again in a git worktree under build/study_clkq/ at the commit that holds its generator, extracts it with `signoff extract`, and then runs `studies/rdff_clkq/study.py`, which writes build/study_clkq/results.json. Every figure in this file comes from the run described in the following table.

| Item            | Value                                                                                              |
|-----------------|----------------------------------------------------------------------------------------------------|
| Command         | `bash studies/rdff_clkq/run.sh`                                                                    |
| Date            | Wed Dec 23 06:14:11 UTC 2026 (start, `date`)                                                       |
| Commit          | 1210302 at the start, with studies/rdff_clkq/ not yet committed and no module that the study imports modified |
| Machine         | AMD EPYC, 8 cores (nproc 8), two ngspice runs at a time                                           |
| ngspice         | ngspice-45, `set num_threads=1`, step limit 1 ps                                                   |
| Layouts         | 3e3b90a drawn in 420 s and 1210302 in 1 s on one core, both extracted by `signoff extract -j 1` (signoff 1.6c, Magic 8.3.629) |
| Simulation      | 10 ngspice runs, 2237.9 s wall time                                                                |
| Output          | build/study_clkq/ (extracted netlists and their logs, decks, ngspice logs, run.log, results.json)  |

A folder of extracted netlists is reused by later runs. `study.py --quick` stops after the sixth clock edge, which holds every measured edge, and gives the same figures. It was used for the sizing search.

## 2. Bench

The decks use the stimulus and the measures of the `rdff_function` bench (`imsep/function.py`): straight edges of 50 ps from 20 to 80%, a 4 ns clock, 8 fF on Q, and the same D, CWS, EQGLB and RESET_B sequence. Several cells are simulated side by side in one deck, each with its own supply and D source, so that every current is the cell's own. The corners are those of the sign-off limits, as given in the following table.

| Corner | MOS    | VDD (V) | Temperature (C) | Resistors | Capacitors |
|--------|--------|---------|-----------------|-----------|------------|
| tt     | mos_tt | 1.20    | 25              | res_typ   | cap_typ    |
| ss     | mos_ss | 1.08    | 125             | res_wcs   | cap_wcs    |

CLK to Q, D capacitance and clock energy are the bench's figures. In addition, the study takes the arrival of each net on the Q path, which is the time from CLK at VDD/2 to the net's first crossing of VDD/2, at the edge where Q rises (edge 1) and where it falls (edge 4). The nets are found in each netlist by their connections. The driver is the input of the Q inverter, the slave node is the other input of the stage that drives the driver, clkn is the inverter output of CLK, and clkp is the inverter output of clkn that clocks a device on the slave node.

The members of the decks are listed in the following table.

| Member          | Netlist                                                                                   |
|-----------------|-------------------------------------------------------------------------------------------|
| old, new        | imsep_rdff_1 at 3e3b90a and at 1210302, extracted                                         |
| old_noclock, new_noclock | the same, less every extracted capacitor on clkn or an inverter output of clkn   |
| old_nowiring, new_nowiring | the same, less every extracted capacitor                                       |
| old_schematic, new_schematic | the schematic of the same commit, no wiring                                  |
| kit             | sg13g2_dfrbp_1, extracted                                                                 |
| kit_schematic   | sg13g2_dfrbp_1, the kit's schematic, no wiring                                            |
| sizing copies   | a schematic with its widths and lumped wiring (section 5)                                 |

Note that a schematic device (pre_layout=1, the kit's default) adds the kit's estimate of layout overlap, which an extracted device (pre_layout=0) leaves to the extraction. The sizing copies are set to pre_layout=0, because their lumped wiring stands in for the layout.

## 3. Layouts beside the kit

The figures of the extracted cells are given in the following table. They agree to the last digit with the `rdff_function` figures of `signoff run` at commit 4f33587 (whose layout is that of 3e3b90a) and at 1210302, so the decks of the study are those of the bench. No member of any deck in this study has a wrong Q or Q_N sample (23 samples for imsep_rdff_1, 17 for the kit).

| Figure                         | old, tt       | new, tt       | kit, tt       | old, ss       | new, ss       | kit, ss       |
|--------------------------------|---------------|---------------|---------------|---------------|---------------|---------------|
| CLK to Q, rise / fall (ps)     | 312.2 / 388.7 | 236.3 / 237.0 | 196.0 / 192.3 | 500.8 / 625.5 | 371.9 / 372.6 | 301.1 / 301.3 |
| D capacitance (fF)             | 2.08          | 2.10          | 2.06          | 1.98          | 2.00          | 2.00          |
| Energy, rising CLK edge (fJ)   | 20.67         | 19.17         | 8.77          | 16.87         | 15.60         | 7.18          |
| Energy, falling CLK edge (fJ)  | 24.56         | 24.57         | 12.87         | 19.89         | 19.79         | 10.38         |

## 4. Where the time goes

### 4.1 Arrivals on the Q path

The arrivals at tt are given in the following table, in ps after CLK, Q rise / Q fall. In both layouts the slave node is sa and the driver is sb = NAND(sa, RESET_B). clkp is clkp in the old layout and clkpu in the new. In the kit the nets are clkneg, clkpos, net5 and net1 = !net5.

| Net          | old           | new           | new_noclock   | kit           |
|--------------|---------------|---------------|---------------|---------------|
| clkn         | 67.1 / 65.4   | 49.4 / 48.4   | 38.9 / 37.4   | 42.0 / 41.3   |
| clkp         | 160.4 / 163.8 | 88.4 / 89.7   | 58.7 / 59.0   | 73.5 / 74.6   |
| slave node   | 142.2 / 245.4 | 105.6 / 138.7 | 84.4 / 97.4   | 95.7 / 106.6  |
| driver       | 234.0 / 319.1 | 175.9 / 190.7 | 150.0 / 148.2 | 145.3 / 147.5 |
| Q            | 312.2 / 388.7 | 236.3 / 237.0 | 209.3 / 194.0 | 196.0 / 192.3 |
| Q_N          | 344.2 / 418.2 | 267.0 / 263.3 | 240.0 / 220.2 | 128.3 / 134.1 |

In the old layout clkp arrives 87 to 89 ps after the kit's, and on the rising edge even after the slave node, which the PMOS on clkn has already started. When Q falls, the clocked slave NMOS waits for clkp, so the slave node is 139 ps late. After the slave node, the NAND takes 92 and 74 ps against the 50 and 41 ps of the kit's inverter, and the Q inverter 78 and 70 ps against 51 and 45 ps.

The redraw has almost halved the delay of clkp, and of the slave node on the falling edge, but clkpu still arrives 15 ps after the kit's clkpos and the slave node 10 and 32 ps after net5. The NAND takes 70 and 52 ps. Without its clock wiring, the redraw's clock tree is 15 ps ahead of the kit's and Q falls with the kit's. Q rises 13 ps after the kit's, because the NAND takes 66 ps against the 50 ps of the kit's inverter and the Q inverter 59 against 51 ps, while the slave node is 11 ps ahead. Both layouts take Q_N from Q, so Q_N trails Q by 26 to 32 ps, whereas the kit takes Q_N from its slave node, ahead of Q. At ss every arrival is 1.3 to 1.6 times the tt figure and the order is the same.

### 4.2 Wiring of the clock and Q path nets

The extracted capacitance of each net and the gate width that it drives are given in the following table. A capacitor between two nets is counted on both.

| Role        | old net | fF   | Gates (um) | new net | fF   | Gates (um) | kit net | fF   | Gates (um) |
|-------------|---------|------|------------|---------|------|------------|---------|------|------------|
| CLK         | clk     | 0.41 | 1.39       | clk     | 0.36 | 2.10       | clk     | 0.43 | 1.86       |
| clkn        | clkn    | 8.18 | 4.39       | clkn    | 6.50 | 6.28       | clkneg  | 1.90 | 4.12       |
| clkp        | clkp    | 8.03 | 3.42       | clkpu   | 3.42 | 1.61       | clkpos  | 2.19 | 2.00       |
|             |         |      |            | clkpl   | 3.72 | 1.39       |         |      |            |
| slave node  | sa      | 2.16 | 1.19       | sa      | 1.81 | 2.00       | net5    | 1.81 | 4.56       |
| driver      | sb      | 3.66 | 2.92       | sb      | 2.27 | 2.99       | net1    | 0.96 | 1.86       |
| Q           | q       | 0.88 | 1.86       | q       | 1.40 | 1.06       | q       | 0.58 | 0.00       |
| D           | d       | 0.26 | 1.39       | d       | 0.39 | 1.29       | d       | 0.56 | 0.84       |

Counting every capacitor once, the clock nets carry 13.9 fF in the old layout and 12.0 fF in the redraw, against 3.6 fF in the kit. Their gate load is 7.8 and 9.3 um against 6.1 um in the kit. The largest capacitors on the clock nets of the redraw are given in the following table, beside the largest of the kit.

| Redraw nets   | fF   | Kit nets         | fF   |
|---------------|------|------------------|------|
| clkn, ma      | 1.33 | clkneg, clkpos   | 0.48 |
| clkpl, ma     | 1.08 | clkneg, VSS      | 0.47 |
| clkn, VDD     | 0.89 | clkpos, RESET_B  | 0.42 |
| clkn, clkpl   | 0.86 | clkneg, net4     | 0.37 |
| clkpu, VDD    | 0.81 | clkpos, net4     | 0.34 |
| clkn, VSS     | 0.78 | clkpos, net5     | 0.27 |
| clkpu, ma     | 0.77 | clkneg, VDD      | 0.23 |
| clkn, clkpu   | 0.67 | clkneg, CLK      | 0.23 |

clkn and its two inverter outputs switch in opposite directions, so the 1.5 fF between them counts about twice in delay and energy. The 3.2 fF between the clock nets and the master node ma is the largest share.

### 4.3 Share of the wiring

The figures of both layouts with parts of their wiring taken away are given in the following table, beside the kit. The last column is the worst excess of the four CLK-to-Q figures over the kit's.

| Member          | tt rise (ps) | tt fall (ps) | ss rise (ps) | ss fall (ps) | D (fF), tt | Clock energy, tt (fJ) | Excess |
|-----------------|--------------|--------------|--------------|--------------|------------|-----------------------|--------|
| old             | 312.2        | 388.7        | 500.8        | 625.5        | 2.08       | 20.67 / 24.56         | +108%  |
| old_noclock     | 263.2        | 266.6        | 418.0        | 424.9        | 2.08       | 6.39 / 10.19          | +41%   |
| old_nowiring    | 200.0        | 215.6        | 314.2        | 341.1        | 1.82       | 6.48 / 10.04          | +13%   |
| old_schematic   | 234.8        | 256.5        | 363.4        | 398.2        | 2.57       | 7.62 / 12.51          | +33%   |
| new             | 236.3        | 237.0        | 371.9        | 372.6        | 2.10       | 19.17 / 24.57         | +24%   |
| new_noclock     | 209.3        | 194.0        | 326.8        | 302.5        | 2.09       | 8.14 / 13.11          | +9%    |
| new_nowiring    | 172.6        | 165.2        | 266.2        | 254.7        | 1.70       | 8.31 / 12.89          | -12%   |
| new_schematic   | 227.2        | 215.5        | 350.3        | 334.8        | 2.40       | 11.21 / 17.51         | +16%   |
| kit             | 196.0        | 192.3        | 301.1        | 301.3        | 2.06       | 8.77 / 12.87          | 0%     |
| kit_schematic   | 217.2        | 193.7        | 330.8        | 299.0        | 1.72       | 7.21 / 12.18          | +11%   |

In the old layout the capacitors on clkn and clkp alone cost 49 and 122 ps at tt (83 and 201 ps at ss) and 14.3 fJ on each clock edge, 58 to 69% of the clock energy. In the redraw the clock capacitors cost 27 and 43 ps at tt (45 and 70 ps at ss) and 11.0 and 11.5 fJ on each edge. Without them the redraw is within 9% of the kit from CLK to Q and takes about the kit's clock energy. The clock wiring is therefore the largest remaining cost of the redraw, and the NAND on the Q path the next.

## 5. Schematic what-if of the redrawn clock tree

### 5.1 Sizing copy

The sizing copy `studies/rdff_clkq/imsep_rdff_1.spice` has the clock tree of the redraw. One CLK inverter in the lower row gives clkn, which runs up a GatPoly column to one inverter in each row, giving clkpl in the lower row and clkpu in the upper row. The upper row takes clkn itself for the transmission-gate PMOS, the keeper NMOS and the CWS stage NMOS. The slave takes mt = !ma through the transmission gate, sb = NAND(sa, RESET_B) drives Q, and Q_N = !sa. The redraw as committed at 1210302 differs in its slave, which is a clocked inverter from ma, and in Q_N, which it takes from Q. `study.py` rewrites the widths of each candidate by device name and checks every width against one finger of the rows of the first layout: PMOS up to 1.24 um, NMOS up to 0.74 um in an inverter and 0.55 um in a stage, on the 5 nm grid, with XPD0 and XND0 kept at 0.84 and 0.55 um so that D keeps its load. The redraw draws NMOS of up to 0.95 um, so these limits are conservative for it.

The lumped wiring of the copy is given in the following table. It is set near the extracted nets of the same role in the kit (section 4.2).

| Net                 | Wiring (fF) | Basis                                                   |
|---------------------|-------------|---------------------------------------------------------|
| clkn                | 2.2         | the kit's larger clock net, since clkn spans both rows  |
| clkpl, clkpu        | 1.1 each    | half of the kit's other clock net                       |
| sa                  | 1.8         | net5 of the kit                                         |
| sb                  | 1.0         | net1 of the kit                                         |
| ma                  | 2.0         | between the kit's master nets net6 and net4 (1.58 and 4.41) |
| mb, mt, eqnl, eqnu  | 0.6 each    | a short net within one row                              |
| Q, Q_N              | 0.6 each    | Q and Q_N of the kit                                    |
| CLK, D              | 0.4, 0.3    | CLK of the kit (0.43), D of the old layout (0.26)       |

### 5.2 One group at a time

The figures of the proposed sizes, and of one group changed at a time from them, are given in the following table. The proposed sizes are Q inverter 1.12/0.74, Q_N inverter 1.12/0.55, NAND 0.64/0.55, transmission gate 0.84/0.55 and keeper 0.64/0.42 (PMOS/NMOS, um), with every other device at its first guess. D capacitance is 2.12 fF at tt in every row. Clock energy is given for the rising and the falling CLK edge.

| Member    | Change                      | tt rise (ps) | tt fall (ps) | ss rise (ps) | ss fall (ps) | Clock energy, tt (fJ) | Excess |
|-----------|-----------------------------|--------------|--------------|--------------|--------------|-----------------------|--------|
| first     | first guess, Q_N 1.12/0.74  | 262.8        | 242.9        | 412.0        | 383.3        | 10.91 / 15.10         | +37%   |
| proposed  | none                        | 258.6        | 240.5        | 405.5        | 379.4        | 10.91 / 15.10         | +35%   |
| clk       | CLK inverter 1.24/0.74      | 246.4        | 228.8        | 385.1        | 359.5        | 10.70 / 16.11         | +28%   |
| clkpl     | clkpl inverter 0.64/0.42    | 256.3        | 238.1        | 401.8        | 375.4        | 10.38 / 14.55         | +33%   |
| clkpu     | clkpu inverter 1.24/0.74    | 261.5        | 237.7        | 410.7        | 375.4        | 11.87 / 16.03         | +36%   |
| mt        | mt inverter 1.24/0.74       | 245.8        | 233.5        | 384.3        | 367.2        | 10.92 / 15.10         | +28%   |
| tg        | transmission gate 1.24/0.55 | 250.3        | 240.1        | 391.8        | 379.3        | 11.19 / 15.28         | +30%   |
| keeper    | keeper 0.42/0.42            | 255.7        | 235.2        | 400.2        | 371.0        | 10.86 / 14.90         | +33%   |
| nand      | NAND 0.84/0.55              | 264.3        | 230.9        | 414.9        | 364.4        | 10.91 / 15.10         | +38%   |
| q         | Q inverter 1.24/0.74        | 256.7        | 242.0        | 402.7        | 381.6        | 10.91 / 15.10         | +34%   |
| qn        | Q_N inverter 0.64/0.42      | 248.6        | 233.8        | 390.1        | 368.4        | 10.91 / 15.10         | +30%   |

A larger CLK inverter, mt inverter or transmission gate, and a smaller Q_N inverter, each take 8 to 13 ps off the rise at tt, and all but the transmission gate 7 to 12 ps off the fall. A smaller clkpl inverter and keeper take 2 to 8 ps off, because they unload clkn and sa. A larger clkpu inverter gains 3 ps on the fall, loses 3 ps on the rise and costs 1 fJ per edge, and a larger Q inverter gains nothing against its own input load. The NAND PMOS trades rise against fall, and at 0.84 um it takes 10 ps off the fall and adds 6 ps to the rise.

### 5.3 Combined sizes

The figures of the combined sizes are given in the following table, beside the committed schematic of the redraw with the same lumped wiring (redrawn) and the kit. The chosen sizes are the proposed ones with the CLK inverter 1.24/0.74, clkpl inverter 0.64/0.42, mt inverter 1.24/0.74, transmission gate 1.24/0.55, Q_N inverter 0.64/0.42 and keeper 0.42/0.42.

| Member            | tt rise (ps) | tt fall (ps) | ss rise (ps) | ss fall (ps) | D (fF), tt / ss | Clock energy, tt (fJ) | Excess |
|-------------------|--------------|--------------|--------------|--------------|-----------------|-----------------------|--------|
| chosen            | 212.0        | 209.1        | 329.8        | 327.2        | 2.12 / 2.02     | 10.39 / 15.54         | +10%   |
| chosen_qn         | 219.2        | 214.6        | 340.4        | 336.3        | 2.11 / 2.02     | 10.39 / 15.55         | +13%   |
| chosen_nowiring   | 177.0        | 173.6        | 272.1        | 268.4        | 1.82 / 1.72     | 7.09 / 12.25          | -10%   |
| chosen_wiring2    | 246.8        | 244.3        | 386.7        | 385.7        | 2.41 / 2.32     | 13.64 / 18.80         | +28%   |
| qbuffer           | 188.0        | 190.9        | 289.1        | 299.2        | 2.11 / 2.02     | 10.39 / 15.55         | -1%    |
| redrawn           | 214.7        | 207.7        | 337.5        | 327.1        | 2.00 / 1.91     | 11.63 / 16.29         | +12%   |
| kit               | 196.0        | 192.3        | 301.1        | 301.3        | 2.06 / 2.00     | 8.77 / 12.87          | 0%     |

chosen_qn keeps the Q_N inverter at 1.12/0.55. chosen_nowiring and chosen_wiring2 take the lumped wiring away and double it. qbuffer shows what the NAND on the Q path costs: Q is taken from sa by two inverters (sq = !sa at 1.12/0.74, Q = !sq), as in the kit, and the NAND, at 0.42/0.42, drives the keeper alone. RESET_B then reaches Q through the keeper while CLK is low and through the master feedback while CLK is high. Its copy is `studies/rdff_clkq/imsep_rdff_1_qbuffer.spice`.

The arrivals at tt are given in the following table, in ps after CLK, Q rise / Q fall.

| Net          | chosen        | qbuffer       | redrawn       | kit           |
|--------------|---------------|---------------|---------------|---------------|
| clkn         | 46.5 / 45.1   | 46.5 / 45.1   | 43.3 / 42.1   | 42.0 / 41.3   |
| clkpu        | 76.9 / 78.1   | 77.1 / 78.1   | 68.8 / 69.2   | 73.5 / 74.6   |
| slave node   | 91.6 / 102.6  | 99.6 / 107.2  | 97.9 / 116.7  | 95.7 / 106.6  |
| driver       | 154.6 / 157.2 | 142.0 / 147.8 | 160.3 / 165.4 | 145.3 / 147.5 |
| Q            | 212.0 / 209.1 | 188.0 / 190.9 | 214.7 / 207.7 | 196.0 / 192.3 |

With the chosen sizes the clock tree and the slave node are within 5 ps of the kit. What remains is the NAND, 63 and 55 ps against the 50 and 41 ps of the kit's inverter, and the Q inverter, which sees the slower edge of sb. The committed schematic of the redraw lands within 8 ps of the chosen sizes with the same wiring, so the transmission-gate slave gains nothing over its clocked inverter at these sizes.

## 6. Advice for the redraw

The sizes that bring the transmission-gate schematic nearest the kit are given in the following table, in um, PMOS/NMOS. Devices not listed keep their first guess.

| Group               | Devices                 | First guess | Proposed    | Chosen      |
|---------------------|-------------------------|-------------|-------------|-------------|
| CLK inverter        | XPC0, XNC0              | 0.84/0.55   | 0.84/0.55   | 1.24/0.74   |
| clkpl inverter      | XPC1, XNC1              | 0.84/0.55   | 0.84/0.55   | 0.64/0.42   |
| clkpu inverter      | XPC2, XNC2              | 0.84/0.55   | 0.84/0.55   | 0.84/0.55   |
| mt inverter         | XPM1, XNM1              | 0.84/0.55   | 0.84/0.55   | 1.24/0.74   |
| transmission gate   | XPT0, XNT0              | 0.84/0.55   | 0.84/0.55   | 1.24/0.55   |
| keeper              | XPK0, XPK1, XNK1, XNK0  | 0.64/0.42   | 0.64/0.42   | 0.42/0.42   |
| NAND                | XPN0, XPN1, XNN1, XNN0  | 0.64/0.55   | 0.64/0.55   | 0.64/0.55   |
| Q inverter          | XPQ, XNQ                | 1.12/0.74   | 1.12/0.74   | 1.12/0.74   |
| Q_N inverter        | XPQN, XNQN              | 1.12/0.74   | 1.12/0.55   | 0.64/0.42   |

With the chosen sizes and the assumed wiring, CLK to Q is 212.0 / 209.1 ps at tt and 329.8 / 327.2 ps at ss, 8 to 10% over the kit, with 2.12 fF on D and 10.39 / 15.54 fJ per clock edge (18 and 21% over the kit). The kit's own schematic reads up to 11% over its extracted figure, so the remaining gap is of the order of the error of a schematic estimate. Within this circuit the NAND on the Q path sets the limit, and only the Q buffer of section 5.3 reaches the kit, at the cost of two devices.

The committed redraw already has sizes of the same effect (redrawn, section 5.3). Its excess over the kit lies in its layout, whose clock nets carry nearly three times the lumped wiring that the sizing assumes. Doubling that wiring adds 35 ps at tt and 57 to 59 ps at ss to the chosen sizes, more than any single size change takes off. The next layout change with the largest return is therefore to move clkn, clkpl and clkpu away from ma and from each other and to shorten them toward the 2.2 and 1.1 fF of section 5.1. Without its clock capacitors the redraw is 209.3 / 194.0 ps at tt and 326.8 / 302.5 ps at ss, with 8.14 / 13.11 fJ per clock edge.

## 7. Limits

The figures of section 5 are schematic estimates with lumped wiring, and will be superseded by the `rdff_function` figures of the extracted layout.

Q_N is unloaded in the bench. A Q_N inverter of 0.64/0.42 has about half the drive of the kit's 1.12/0.74, so its delay under a load must be judged when the cell is characterised. chosen_qn shows the cost of keeping 1.12/0.55.

clkpl closes the D stage and opens the master feedback. At 0.64/0.42 it is off the Q path, but its effect on the hold time of D and CWS is not measured here.

The D capacitance of the sizing copies comes from the D stage of the first layout and 0.3 fF of lumped wiring, and agrees with the extracted layouts (2.08 and 2.10 fF at tt).

## 8. Summary

The CLK-to-Q excess of imsep_rdff_1 over sg13g2_dfrbp_1 lies mostly in the wiring of its clock nets. In the first layout clkn and clkp carry 8.2 and 8.0 fF against the kit's 1.9 and 2.2 fF, and without their capacitors CLK to Q drops from 312.2 / 388.7 to 263.2 / 266.6 ps at tt and the clock energy from 20.67 / 24.56 to 6.39 / 10.19 fJ per edge. In the redraw at 1210302 clkn, clkpl and clkpu carry 6.5, 3.7 and 3.4 fF, the largest parts of which couple them to ma and to each other. They cost 27 and 43 ps at tt and 11.0 and 11.5 fJ per clock edge, and without them the redraw is within 9% of the kit from CLK to Q (209.3 / 194.0 ps at tt, 326.8 / 302.5 ps at ss) and takes about the kit's clock energy (8.14 / 13.11 fJ). The next cost is the NAND that carries RESET_B on the Q path, about 16 ps on the rising edge over the kit's inverter. Sizing alone brings the schematic with one CLK inverter and a transmission-gate slave to 212.0 / 209.1 ps at tt and 329.8 / 327.2 ps at ss, with 2.12 fF on D and 10.39 / 15.54 fJ per clock edge, which the committed schematic matches within 8 ps under the same wiring (`bash studies/rdff_clkq/run.sh`, studies/rdff_clkq/results.md).
