# Block proof

The block proves that the cells place, route and keep their hardening in a real design. It is an 8-bit accumulator whose registers are protected flip-flop assemblies (`imsep_rdff_1`, `imsep_cwsp_2`, `imsep_eqchk_1` and `imsep_dly_1`), with a configuration register of `imsep_tmrdff_1`, one voted control signal, an `imsep_xnor2_2` parity, the EQGLB tree and the recompute control. OpenROAD-flow-scripts places and routes it on the ihp-sg13g2 platform with the project's LEF, Liberty and GDS. The block is not built yet, and `signoff/pending` holds its rows. This file states the rules that the block must follow when it is built.

## 1. Placement rules

The rules below come from the second review of the plan. Each is checked in the routed block, and each check has its own row in `signoff/pending` until it exists.

| Rule | Reason | Check |
|------|--------|-------|
| The three kit flip-flops of the voted control signal form one redundant group. Their same-polarity drains must lie at least 2.50 um apart, and the placement must be constrained to keep them so. | They share D, CLK and the voter inputs, so the placer tends to abut them. One strike could then upset two copies and the vote. The separation deck finds groups only by named subcells, which kit flip-flops lack. | `block_separation` must take the three instances as a group found in the placed design (`plan:review:voted_kit_flops`). |
| Only `imsep_cwsp_2` drives CW of a protected assembly. The block's one `imsep_cwsp_1` instance is placed outside every protected assembly. | `imsep_cwsp_1` has half the drive of `imsep_cwsp_2` and does not hold the design charge of 207.2 fC at ss (the cell's notes give the probe). A lighter load makes the dip deeper. | A block check that no `imsep_cwsp_1` output reaches an `imsep_eqchk_1` CW pin (`plan:review:cwsp_1_on_cw`). |
