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
