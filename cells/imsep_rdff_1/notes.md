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

The schematic `imsep_rdff_1.spice` is written by hand. Its stages are given in the following table. clkn and clkp are CLK inverted once and twice, and eqn is EQGLB inverted. The master node ma carries !D while CLK is low, and the slave node sa carries the state.

| Stage               | Devices      | Function                                          | Enabled        |
|---------------------|--------------|---------------------------------------------------|----------------|
| clock inverters     | XPC*, XNC*   | clkn = !CLK, clkp = !clkn                         | always         |
| select inverter     | XPE, XNE     | eqn = !EQGLB                                      | always         |
| D input stage       | XPD*, XND*   | ma = !D, three-high stacks gated by D, EQGLB, CLK | CLK = 0, EQGLB = 1 |
| CWS input stage     | XPS*, XNS*   | ma = !CWS, the same stacks gated by CWS           | CLK = 0, EQGLB = 0 |
| master inverter     | XPM0, XNM0   | mb = !ma                                          | always         |
| master feedback     | XPF*, XNF*   | ma = NAND(mb, RESET_B), clocked                   | CLK = 1        |
| slave input         | XPT*, XNT*   | sa = !ma, clocked                                 | CLK = 1        |
| slave gate          | XPN*, XNN*   | sb = NAND(sa, RESET_B)                            | always         |
| slave feedback      | XPK*, XNK*   | sa = !sb, clocked                                 | CLK = 0        |
| outputs             | XPQ*, XNQ*   | Q = !sb, Q_N = !Q                                 | always         |

The reset acts on two nodes. The slave gate forces sb high, so Q is low at once. The master feedback forces ma high while CLK is high, so that the slave, which follows the master then, also stores 0 and Q stays low when RESET_B is released with CLK high. While CLK is low the master follows its input and the slave keeps the reset through its own feedback. The reset is therefore not needed in the input stages, which keeps the D path at one clocked stage.

## 3. Layout

The cell is 17.28 x 7.56 um (36 `imsep_dh` sites, 130.64 um2), 2.48 times the 52.62 um2 of `sg13g2_dfrbp_1`. The area is the `area_um2` figure of `signoff run` at commit 4f33587. The cell is drawn by `layout.py` with `imsep.layout.rdff` on the double-height template. VSS runs at y = 0 and 7.56 and VDD at 3.78, and the upper row is the lower one flipped about the VDD rail.

The devices are grouped in islands along each row, as given in the following table, left to right.

| Row   | Islands                                                                 |
|-------|-------------------------------------------------------------------------|
| lower | D input stage (subcell `imsep_rdff_1_d`), select and clock inverter, second clock inverter and master inverter, master feedback |
| upper | Q inverter, Q_N inverter, slave input and feedback, slave gate, CWS input stage (subcell `imsep_rdff_1_cws`) |

Every gate is contacted in the channel of its row. Where the PMOS and NMOS of one column take different signals, the poly is split and contacted at two levels. The nets between islands are found by a negotiated maze search on Metal1 and Metal2 with a fixed seed. Six of them (`eqn`, `EQGLB`, `clkn`, `clkp`, `ma` and `RESET_B`) cross the VDD rail on Metal2, which the LEF carries as obstruction. The generator takes about four minutes. The pins hold Via1 landings on routing tracks, and the LEF is written by Magic on the site `imsep_dh` (`lef/imsep_dh.lef`, written by `imsep/layout/site.py` from the template).

The area and the routing are a first layout. The search converged for this floorplan with an island gap of 1.2 um, and tighter gaps of 0.9 and 0.6 um did not converge, so the cell is wider than the devices need.

## 4. Separation of the input stages

The D and CWS input stages are the subcells `imsep_rdff_1_d` (lower row, left end) and `imsep_rdff_1_cws` (upper row, right end). The least distance between their same-polarity diffusions off the rails is 10.119 um, p+ to p+ between the two drains on `ma`, against the limit of 2.50 um of the `sep_rdff` row. The figure comes from `imsep.layout.rdff.separation` on the GDS of commit 4f33587.

That function takes the Activ of each subcell, less GatPoly, as its source and drain pieces. It drops every piece with a contact under Metal1 labelled VDD or VSS, and calls a piece p+ where pSD covers it. It then returns the least Euclidean edge distance between same-polarity pieces of the two subcells. It fails if a subcell is missing or the two share no polarity. Its tests are in `tests/test_rdff_separation.py`. The separation deck that judges the row comes later (`imsep:spec:sep_rdff`).

## 5. Abutment

`signoff`'s `abutment` check places double-height cells in rows of 7.56 um, beside each other and beside single-height cells in the lower row (R0) and the upper row (flipped, MX), so the junction of imsep_rdff_1 with the single-height cells is judged without an extra array. In `signoff run` at commit 4f33587 it found no violation on 27 side-by-side junctions in 10 rows of 7.56 um and 57 in 11 rows of 3.78 um.

## 6. Function and first figures

The `rdff_function` bench (`imsep/function.py`) runs the extracted imsep_rdff_1 beside the kit's extracted `sg13g2_dfrbp_1` in one ngspice run. Both cells see the same straight edges (50 ps from 20 to 80%) and 8 fF on Q. The sequence holds ten D-path edges with EQGLB = 1 and CWS opposite, six CWS-path edges with EQGLB = 0 and D opposite, and RESET_B asserted and released at both CLK levels while CLK runs. Q and Q_N are sampled 0.25 ns before each rising edge and must lie within 10% of their rail. The `rdff_function` row allows no wrong sample.

The figures are given in the following table. They come from `signoff run` at commit 4f33587 on 2026-12-23, which ended at 01:05 UTC.

| Figure                         | imsep_rdff_1, tt | sg13g2_dfrbp_1, tt | imsep_rdff_1, ss | sg13g2_dfrbp_1, ss |
|--------------------------------|------------------|--------------------|------------------|--------------------|
| Wrong samples                  | 0 of 46          | 0 of 34            | 0 of 46          | 0 of 34            |
| CLK to Q, rise / fall (ps)     | 312.2 / 388.7    | 196.0 / 192.3      | 500.8 / 625.5    | 301.1 / 301.3      |
| D capacitance (fF)             | 2.08             | 2.06               | 1.98             | 2.00               |
| Energy, rising CLK edge (fJ)   | 20.67            | 8.77               | 16.87            | 7.18               |
| Energy, falling CLK edge (fJ)  | 24.56            | 12.87              | 19.89            | 10.38              |

D sees about the load of the kit's D. The flip-flop is 1.6 to 2.1 times slower from CLK to Q and takes 1.9 to 2.4 times the clock energy. The likely causes are the wiring of clkn and clkp, which cross the cell on Metal2, and the two stages (slave gate and Q inverter) after the clocked slave input. They were not separated by simulation. These are the figures that the later Liberty must reproduce. `signoff`'s `logic` check agrees with the Verilog model (`always @(posedge CLK or negedge RESET_B)`, next state `EQGLB ? D : CWS`) over 225 steps at tt and ss.
