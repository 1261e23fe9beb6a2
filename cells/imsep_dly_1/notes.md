# imsep_dly_1

imsep_dly_1 gives delta, the delay between P* and P in the protected flip-flop assembly. It is a buffer of four inverters. The first two have long channels (L = 0.65 um) and set the delay. The third restores a fast edge, and the fourth drives the AD pin of imsep_cwsp_2. Delta must cover the widest glitch that the design charge of 207.2 fC makes on the output of the kit's `sg13g2_inv_1` driving one `sg13g2_inv_1`, and exceed it by no more than 50% at every corner.

## 1. Use

In the assembly, the P* inverter drives the A pin of imsep_cwsp_2 and the A pin of imsep_dly_1, and X of imsep_dly_1 drives the AD pin of the same element. The P* inverter is the kit's `sg13g2_inv_4`, and every bench that involves delta uses it with this load. The D net, which carries the P* inverter and the D pin of imsep_rdff_1, must be driven by `sg13g2_inv_2` or a larger inverter. With `sg13g2_inv_1` on that net, a strike of the design charge on it makes a glitch wider than delta at tt, and CW is not held. The pin capacitances of the assembly, from the Liberty files of `reports/characterise.md` (Section 5), are given in the following table.

| Pin                | Driven by    | tt (fF) | ss (fF) |
|--------------------|--------------|---------|---------|
| A of imsep_cwsp_2  | P* inverter  | 29.96   | 28.55   |
| A of imsep_dly_1   | P* inverter  | 9.94    | 9.33    |
| AD of imsep_cwsp_2 | imsep_dly_1  | 29.80   | 28.68   |

The P* inverter thus carries 39.9 fF at tt. These are the figures of `make report-lib` at commit 4c1a62f, with the capacitors on Y of the CWSP cells. The following table compares the kit's inverters on that load, interpolated from the kit's typical Liberty at an input slew of 50 ps.

| P* inverter  | Input capacitance (fF) | Delay, rise / fall (ps) | Slew, rise / fall (ps) |
|--------------|------------------------|-------------------------|------------------------|
| sg13g2_inv_2 | 5.67                   | 89.4 / 79.8             | 90.2 / 69.7            |
| sg13g2_inv_4 | 11.22                  | 55.5 / 51.0             | 52.3 / 41.1            |
| sg13g2_inv_8 | 22.45                  | 38.4 / 36.3             | 33.0 / 26.5            |

`sg13g2_inv_4` keeps the edges on A near 50 ps, while `sg13g2_inv_8` would double the load on D for 20 ps sharper edges.

## 2. Pins

The pins are listed in the following table.

| Pin | Direction | Function                   |
|-----|-----------|----------------------------|
| A   | input     | P*, from the P* inverter   |
| X   | output    | P = A delayed by delta     |
| VDD | power     | Metal1 rail at y = 3.78 um |
| VSS | ground    | Metal1 rail at y = 0       |

## 3. Devices and layout

The sizes are given in the following table.

| Stage           | Devices  | PMOS W (um) | NMOS W (um) | L (um) | Fingers |
|-----------------|----------|-------------|-------------|--------|---------|
| long-channel 1  | XP0, XN0 | 1.2         | 0.3         | 0.65   | 1       |
| long-channel 2  | XP1, XN1 | 1.2         | 0.3         | 0.65   | 1       |
| edge restoring  | XP2, XN2 | 1.0         | 0.5         | 0.13   | 1       |
| output          | XP3, XN3 | 2.4         | 1.2         | 0.13   | 2       |

The cell is 5.76 x 3.78 um (12 CoreSite sites, 21.77 um2). It is drawn by the inverter chain generator (`imsep.layout.chain`), which gives each stage its own diffusion islands and joins each drain to the next gate by Metal1 along the channel track. The A and X pins have Via1 landings on routing tracks. The schematic is written by hand, and the LEF is written by Magic's `lef write -nomaster` from the GDS.

The chain was chosen by the delay chain study for delta (`studies/delta/`, run by `make study-delta` at commit c8198d8). Every pure CMOS chain tried there, the kit's delay cell included, is 1.59 to 1.63 times slower at ss than at tt, while the glitch widens only 1.33 times, because its width grows with the log of the charge over the restoring current. This leaves a narrow window of channel lengths: 0.50 um misses the tt glitch and 0.75 um exceeds the limit at ss. Chains of rppd segments into inverters track the glitch better (1.41 to 1.46), and the best one would save 133 ps of delta at ss, but it takes 99.8 um2. The extracted cell is about 6% faster than its schematic, because the kit's schematic devices carry an estimate of layout parasitics, so the length was set on the extracted netlist.

## 4. Delta

The `delta` bench strikes the kit inverter's output in both states and measures imsep_dly_1 in the assembly, on the extracted netlists of every cell. The figures are given in the following table. They come from `signoff run signoff/imsep.toml` at commit de7f0c3 on 2026-12-22, which ended at 22:30 UTC, after the CWSP cells took their capacitors on Y. The first run, at commit 9200587, gave delays 8 ps shorter at tt and 11 ps shorter at ss on the old imsep_cwsp_2, with the same glitches; the cause of the change was not separated.

| Figure                                        | tt, 1.20 V, 25 C | ss, 1.08 V, 125 C |
|-----------------------------------------------|------------------|-------------------|
| Glitch width, n+ drain, output high (ps)      | 424.5            | 566.8             |
| Glitch width, p+ drain, output low (ps)       | 368.2            | 527.9             |
| imsep_dly_1 delay, X rise (ps)                | 484.3            | 804.3             |
| imsep_dly_1 delay, X fall (ps)                | 501.9            | 798.1             |
| Cover, lesser delay less wider glitch (ps)    | 59.9             | 231.3             |
| Excess, greater delay over wider glitch (%)   | 18.2             | 41.9              |

Both rows hold at both corners, with a limit of at least 0 ps for cover and at most 50% for excess. The margins are 59.9 ps of cover at tt, 14% of the glitch, and 8.1 points of excess at ss. No mismatch run has been made yet (`plan:study:montecarlo`).

## 5. Timing and power views

The Liberty views are characterised by `make lib` from the extracted netlist, with one positive unate arc from A to X. The specify block of `imsep_dly_1.v` is generated from the tt tables at an input slew of 50 ps and a load of 8 fF. The figures at that point are given in the following table, beside the kit's `sg13g2_dlygate4sd3_1` from the kit's Liberty. They come from `reports/characterise.md`, written by `make report-lib` at commit 549be73.

| Figure                                | imsep_dly_1, tt | imsep_dly_1, ss | sg13g2_dlygate4sd3_1, tt | sg13g2_dlygate4sd3_1, ss |
|---------------------------------------|-----------------|-----------------|--------------------------|--------------------------|
| Area (um2)                            | 21.77           | 21.77           | 16.33                    | 16.33                    |
| A to X delay, rise / fall (ps)        | 453.8 / 476.6   | 753.6 / 748.0   | 385.8 / 400.7            | 595.7 / 626.0            |
| X slew, rise / fall (ps)              | 32.8 / 31.4     | 51.5 / 51.6     | 54.1 / 52.7              | 87.1 / 84.8              |
| A capacitance (fF)                    | 9.94            | 9.33            | 1.50                     | 1.42                     |
| X energy from A, rise plus fall (fJ)  | 45.26           | 35.65           | 41.77                    | 32.57                    |
| Leakage, A low / A high (pW)          | 490.7 / 443.9   | 2201.3 / 1733.7 | 409.8 / 389.9            | 1928.6 / 1694.1          |

The kit's cell is 25% smaller, but its delay at tt lies below the tt glitch of Section 4, so it can't serve as delta. The A capacitance is high because the first stage's gates are long. The leakage of imsep_dly_1 includes the gate current that the driver of A delivers into those gates, 152 pW at tt with A high, because the characteriser counts every source of the cell. The delays at this point are lower than those of Section 4, where X carries the AD pin of imsep_cwsp_2 and A is driven by the P* inverter.
