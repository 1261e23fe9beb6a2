# imsep_rdff_1

imsep_rdff_1 is the recompute flip-flop of the protected assembly (the thesis's DFF_modified). It is a rising-edge flip-flop with an asynchronous active-low reset. Its master takes D when EQGLB = 1 and CWS when EQGLB = 0. The choice is folded into the master's input: D and CWS each drive their own clocked input stage onto the master node, and EQGLB enables one of the two, so D sees one clocked stage and no added gate. Its baseline in every figure is the kit's `sg13g2_dfrbp_1` (52.62 um2).

## 1. Pins

The pins are listed in the following table.

| Pin     | Direction | Function                                        |
|---------|-----------|-------------------------------------------------|
| D       | input     | data, taken when EQGLB = 1                      |
| CWS     | input     | recomputed data (CW* of the thesis), taken when EQGLB = 0 |
| EQGLB   | input     | 1 when every equivalence checker agrees         |
| CLK     | input     | rising-edge clock                               |
| RESET_B | input     | clears Q while low, at any CLK level            |
| Q       | output    | state                                           |
| Q_N     | output    | !Q                                              |
| VDD     | power     | Metal1 rail at y = 3.78 um                      |
| VSS     | ground    | Metal1 rails at y = 0 and 7.56 um               |

## 2. Circuit

The schematic `imsep_rdff_1.spice` is written by hand. Its stages are given in the following table. One inverter in the lower row makes clkn from CLK. clkn crosses the VDD rail on GatPoly and drives one inverter in each row for the positive clock (clkpl below, clkpu above). Each row inverts EQGLB for itself (eqnl, eqnu). The master node ma carries !D while CLK is low, and the slave node sa carries Q while RESET_B is high.

| Stage               | Devices      | Function                                          | Enabled        |
|---------------------|--------------|---------------------------------------------------|----------------|
| clock inverters     | XPC*, XNC*   | clkn = !CLK, clkpl = clkpu = !clkn                | always         |
| select inverters    | XPE*, XNE*   | eqnl = eqnu = !EQGLB                              | always         |
| D input stage       | XPD*, XND*   | ma = !D, three-high stacks gated by D, EQGLB, CLK | CLK = 0, EQGLB = 1 |
| CWS input stage     | XPS*, XNS*   | ma = !CWS, the same stacks gated by CWS           | CLK = 0, EQGLB = 0 |
| master feedback     | XPM0, XNM0, XPF*, XNF* | mb = !ma, ma = NAND(mb, RESET_B), clocked | CLK = 1    |
| slave input         | XPI*, XNI*   | sa = !ma, clocked inverter                        | CLK = 1        |
| slave feedback      | XPK*, XNK*   | sa = !sb, clocked                                 | CLK = 0        |
| slave gate          | XPN*, XNN*   | sb = NAND(sa, RESET_B)                            | always         |
| outputs             | XPQ*, XNQ*   | Q = !sb, Q_N = !Q                                 | always         |

The reset acts on two nodes. The slave gate forces sb high, so Q is low at once. The master feedback forces ma high while CLK is high, so that the slave, which follows the master then, also stores 0 and Q stays low when RESET_B is released with CLK high. While CLK is low the master follows its input and the slave keeps the reset through its own feedback. The reset is therefore not needed in the input stages, which keeps the D path at one clocked stage.

Q_N is taken from Q and not from the slave node, so that the slave node drives only the slave gate. Section 7 gives the reason.

## 3. Layout

The cell is 9.12 x 7.56 um (19 `imsep_dh` sites, 68.95 um2), 1.31 times the 52.62 um2 of `sg13g2_dfrbp_1`. The area is the `area_um2` figure of `signoff run` at commit 1210302. The cell is drawn by `layout.py` with `imsep.layout.rdff` on the double-height template in about 0.5 s on one core (`make` prints the time of each cell). VSS runs at y = 0 and 7.56 and VDD at 3.78, and the upper row is the lower one mirrored about the VDD rail.

The generator holds fixed lists and does no search. Each row is a list of groups, each a run of diffusion strips (net, contacted or not) and poly columns (gate nets of the PMOS and NMOS part and their widths) at the contacted pitch of 0.51 um. Groups that meet on a strip share it. Gate contacts, via stacks, Metal1 to Metal4 routes, area fill and pins are lists of coordinates on the 5 nm grid. The groups are given in the following table, left to right.

| Row   | Groups                                                                 |
|-------|-------------------------------------------------------------------------|
| lower | EQGLB inverter (eqnl), D input stage (subcell `imsep_rdff_1_d`), master feedback sharing `ma` with it, CLK inverter, ma inverter (mb) and clkn inverter (clkpl) sharing a rail strip |
| upper | EQGLB inverter (eqnu) and Q inverter, Q_N inverter and slave gate, slave feedback and slave input sharing `sa`, clkn inverter (clkpu), CWS input stage (subcell `imsep_rdff_1_cws`) |

Four poly columns run through both rows and carry their net as a gate in each: EQGLB, RESET_B, ma and clkn. They cross the VDD rail through three openings of the middle ntap strip, 0.27, 0.27 and 0.78 um wide, against the limit of 1.00 um, and every point of an opening lies within 0.62 um of an ntap contact of the strip on the GDS of commit 1210302, inside the tap reach of 2.00 um. No other net crosses between the rows. Every Metal2, Metal3 and Metal4 shape lies between 0.355 and 3.425 um of its row's rails, so none comes within 0.355 um of a rail centre line, where the block's power grid lands its via stacks.

Gate contacts sit at three levels: two in the channel between NMOS and PMOS (y = 1.275 and 1.755 um in row coordinates) and one above the PMOS (3.25 um). A poly column whose PMOS and NMOS take different signals is split and contacted at two levels. Metal3 carries the routes along the row on six levels between 0.865 and 3.25 um, short Metal2 bars join a contact to its level, and Metal4 carries EQGLB and eqnu along the upper row to the CWS stage. Only the pins sit on routing tracks, each with a Via1 landing clear of Metal2. The LEF is written by Magic on the site `imsep_dh` (`lef/imsep_dh.lef`, written by `imsep/layout/site.py` from the template).

## 4. Separation of the input stages

The D and CWS input stages are the subcells `imsep_rdff_1_d` (lower row, left) and `imsep_rdff_1_cws` (upper row, right), the redundant group of the cell in `spec/hardening.toml`. The separation deck (`imsep/decks/separation.py`) takes the kit LVS deck's source and drain pieces of each member, less those on VDD and VSS, and gives 5.111 um as the least distance between same-polarity pieces of the two stages, against the limit of 2.50 um of the `sep_rdff` row, in `signoff run` of `.ci/run` at df57848. The pair is the drain of the last PMOS of the D stage, whose piece runs on into Activ drawn in the top cell out to x = 2.56 um, and the nearest PMOS piece of the CWS stage, sqrt(4.72^2 + 1.96^2) apart.

Across the VDD rail two PMOS diffusions of width W lie g = 3.44 - 2W apart in y, so two stages in different rows need sqrt(2.50^2 - g^2) in x (1.78 um at W = 0.84, 2.19 um at W = 1.12). The stages are placed at opposite ends of the cell, so no width change can bring them near that bound. The deck's tests include the case at dx = 1.775 um with g = 1.76 um, which must fail.

The structure deck finds no fault in the cell in the same run: the site and size, the three rails with VSS, VDD and VSS in the labels and the LEF pins, the NWell and pSD bands of the edge zones, the tap strips with the three openings, and the keep-out of Metal2 and above.

## 5. Abutment

`signoff`'s `abutment` check places double-height cells in rows of 7.56 um, beside each other and beside single-height cells in the lower row (R0) and the upper row (flipped, MX). In `signoff run` at commit 1210302 it found no violation.

## 6. Function and figures

The `rdff_function` bench (`imsep/function.py`) runs the extracted imsep_rdff_1 beside the kit's extracted `sg13g2_dfrbp_1` in one ngspice run. Both cells see the same straight edges (50 ps from 20 to 80%) and 8 fF on Q. The sequence holds ten D-path edges with EQGLB = 1 and CWS opposite, six CWS-path edges with EQGLB = 0 and D opposite, and RESET_B asserted and released at both CLK levels while CLK runs. Q and Q_N are sampled 0.25 ns before each rising edge and must lie within 10% of their rail. The `rdff_function` row allows no wrong sample.

The figures are given in the following table. They come from `signoff run` at commit 1210302.

| Figure                         | imsep_rdff_1, tt | sg13g2_dfrbp_1, tt | imsep_rdff_1, ss | sg13g2_dfrbp_1, ss |
|--------------------------------|------------------|--------------------|------------------|--------------------|
| Wrong samples                  | 0                | 0                  | 0                | 0                  |
| CLK to Q, rise / fall (ps)     | 236.3 / 237.0    | 196.0 / 192.3      | 371.9 / 372.6    | 301.1 / 301.3      |
| CLK to Q against the kit       | 1.21 / 1.23      |                    | 1.24 / 1.24      |                    |
| D capacitance (fF)             | 2.10             | 2.06               | 2.00             | 2.00               |
| Energy, rising CLK edge (fJ)   | 19.17            | 8.77               | 15.60            | 7.18               |
| Energy, falling CLK edge (fJ)  | 24.57            | 12.87              | 19.79            | 10.38              |

The run is `signoff run` in `.ci/run` on a clean clone at 1210302 on 2 cores. CLK to Q is within 1.25 times the kit's at both corners and on both edges, and D sees the kit's load. The clock energy is about twice the kit's, because clkn drives three inverters and the clocked gates of both rows, and the double-height cell has longer clock wiring. `signoff`'s `logic` check agrees with the Verilog model (`always @(posedge CLK or negedge RESET_B)`, next state `EQGLB ? D : CWS`) at tt and ss in the same run.

## 7. Where the CLK-to-Q time goes

The first layout (36 sites, commit 3e3b90a) was simulated beside the kit's cell, both extracted, in the CLK to Q study of imsep_rdff_1 (its results, Section 4). Its positive clock arrived 87 to 89 ps after the kit's, because each row inverted CLK twice over long Metal2 wiring, and on a falling Q the slave input waited for it. After the slave node, the slave gate took 92 and 74 ps against the 50 and 41 ps of the kit's inverter, and the Q inverter 78 and 70 ps against 51 and 45 ps.

The redraw has one CLK inverter, and each row takes its positive clock from clkn on a poly column. With the sizes of the first layout it was 308.8 / 325.3 ps (rise / fall) at tt. It was then sized in steps, each judged on the extracted cell in the bench's decks at tt and ss. The steps are given in the following table. They were working-tree states before commit 1210302 and are not kept.

| Step | Change                                                                  | CLK to Q at tt (ps) |
|------|-------------------------------------------------------------------------|---------------------|
| 1    | first redraw, sizes of the first layout                                 | 308.8 / 325.3       |
| 2    | CLK and clkpu inverters 1.12 / 0.74 um, slave gate 0.84 / 0.74, keeper 0.42 | 278.1 / 281.3   |
| 3    | Q_N taken from Q instead of the slave node, CLK inverter 1.20 / 0.90   | 242.7 / 256.7       |
| 4    | Q inverter 1.20 / 0.95, slave gate PMOS 1.20 and NMOS 0.80, clkpu inverter 1.20 / 0.90, clocked slave PMOS 0.96, clkpl inverter and Q_N inverter 0.64 / 0.42, CWS clock PMOS 0.64 | 236.8 / 237.4 |

Step 3 gave the most. The Q_N inverter had been the largest gate on the slave node, and moving it to Q cost the Q inverter less than it saved the slave input. In step 4 the rise and fall pull against each other: a wider slave gate NMOS speeds a rising Q but loads the slave node, which slows a falling Q, so the NMOS was set where the falling edge at tt and the rising edge at ss are both within 1.25 times the kit's. The PMOS widths stop at 1.20 um, where pSD still encloses the gate by 0.30 um, and the clocked slave PMOS at 0.96 um, clear of the gate contacts above it.

The arrival of each net on the Q path of the committed cell is given in the following table, in ps after CLK at VDD/2. It comes from `studies/rdff_clkq/arrivals.py`, which reruns the `rdff_function` decks of `signoff run` with the inner nets written out, here on the decks of `signoff run` in `.ci/run` at commit 1210302. Its Q figures agree with the bench's to 0.1 ps.

| Corner | Q    | clkn | clkpu | clkpl | sa    | sb    | Q     | Q of the kit |
|--------|------|------|-------|-------|-------|-------|-------|--------------|
| tt     | rise | 49.4 | 88.4  | 106.2 | 105.6 | 175.9 | 236.3 | 196.0        |
| tt     | fall | 48.4 | 89.7  | 105.6 | 138.7 | 190.7 | 237.0 | 192.3        |
| ss     | rise | 66.9 | 131.1 | 159.5 | 156.5 | 274.3 | 371.9 | 301.1        |
| ss     | fall | 65.5 | 133.2 | 158.7 | 213.2 | 297.6 | 372.6 | 301.3        |

The slave node now arrives 10 ps after the kit's on a rising Q and 32 ps after it on a falling Q, where it waits for clkpu. Two costs remain, both measured in the CLK to Q study (its results, Sections 4.3 and 5.3). The clock wiring is the larger: the clock nets carry 12.0 fF of extracted capacitance against 3.6 fF in the kit, most of it to ma and between clkn and its two inverter outputs, and without it the cell is within 9% of the kit from CLK to Q and takes about the kit's clock energy. The slave gate is the other: it puts the NAND of RESET_B between the slave node and the Q inverter, where the kit has an inverter. A schematic that takes Q from the slave node through two inverters and leaves the NAND to drive the keeper alone came within 1% of the kit in that study. It was not drawn, because it adds an inverter to the upper row, which is full at 19 sites.
