# imsep_cwsp_1

imsep_cwsp_1 is the inverter-type CWSP element at drive 1, with half of every width of imsep_cwsp_2. The pull-up is a PMOS gated by A in series with a PMOS gated by AD, and the pull-down is an NMOS gated by AD in series with an NMOS gated by A. When A and AD agree, Y is driven to !A. When they differ, both stacks are off and Y keeps its charge.

## 1. Use

imsep_cwsp_1 must never drive CW of a protected flip-flop assembly. Its driven Y does not hold the design charge of 207.2 fC at ss (Section 4), and a lighter load than the assembly's only deepens the dip. A strike on CW at CLK_DEL would then give a false mismatch, and the recompute flip-flop could load the wrong value. Only imsep_cwsp_2 drives CW. The block places its one imsep_cwsp_1 instance outside every protected assembly, where the `cwsp_hold_1` row is its own figure.

## 2. Pins

The pins are listed in the following table.

| Pin | Direction | Function                             |
|-----|-----------|--------------------------------------|
| A   | input     | data, gates the outer devices        |
| AD  | input     | delayed data, gates the devices at Y |
| Y   | output    | !A when A = AD, otherwise held       |
| VDD | power     | Metal1 rail at y = 3.78 um           |
| VSS | ground    | Metal1 rail at y = 0                 |

## 3. Devices and layout

The two MOS capacitors on Y hold Y through a glitch of delta (Section 6). The sizes are given in the following table. The channel length is 0.13 um in the stacks.

| Device          | Gate | Source and drain | Fingers | Finger W (um) | Total W (um) | L (um) | Gate area (um2) |
|-----------------|------|------------------|---------|---------------|--------------|--------|-----------------|
| XP0, outer      | A    | VDD, mp          | 7       | 1.145         | 8.015        | 0.13   | 1.04            |
| XP1, at Y       | AD   | mp, Y            | 7       | 1.145         | 8.015        | 0.13   | 1.04            |
| XN1, at Y       | AD   | mn, Y            | 6       | 0.67          | 4.02         | 0.13   | 0.52            |
| XN0, outer      | A    | VSS, mn          | 6       | 0.67          | 4.02         | 0.13   | 0.52            |
| XCN, capacitor  | Y    | VSS              | 3       | 0.96          | 2.88         | 1.1    | 3.17            |
| XCP, capacitor  | Y    | VDD              | 3       | 1.24          | 3.72         | 1.1    | 4.09            |

The cell is 12.96 x 3.78 um (27 CoreSite sites, 48.99 um2, the `area_um2` figure of `signoff run` at de7f0c3); it was 8.64 x 3.78 um (32.66 um2) before the capacitors. It is drawn by the same generator as imsep_cwsp_2 (`imsep.layout.cwsp`), with the A-gated fingers left, the AD-gated fingers right, the capacitors right of the stacks and Via1 landings of A, AD and Y on routing tracks. The schematic is written by hand, and the LEF is written by Magic's `lef write -nomaster` from the GDS, which passes `signoff`'s `lef` check. The kit's `sg13g2_einvn_8` has 8.96 um per series PMOS and 5.92 um per series NMOS in 39.92 um2.

## 4. Strike probe

The driven Y was struck at ss on the extracted netlist with the double-exponential current of the specification and no load beyond the extracted wiring. The figures with the capacitors are given in the following table. They were made by `make probe-strike` at commit b1e5fb2 on 2026-12-22 at 22:36:27 UTC, and `reports/probe_strike.md` gives the run in full. The last column gives the critical charge before the capacitors, from the same probe at commit 05eb1eb.

| Corner            | Y held | Struck drain | V(Y) under 207.2 fC (V) | Critical charge (fC) | Before (fC)    |
|-------------------|--------|--------------|-------------------------|----------------------|----------------|
| ss, 1.08 V, 125 C | high   | n+           | min 0.440               | 186.0 to 191.6       | 130.2 to 134.2 |
| ss, 1.08 V, 125 C | low    | p+           | max 0.592               | 191.6 to 197.4       | 134.2 to 138.2 |

Y is upset in both states, as before. The least critical charge, about 186 fC, is 10% short of 207.2 fC. The stack holds 0.398 mA at VDD/2 against the strike peak of 0.653 mA, which bounds the critical charge from below at 126.4 fC. The capacitors on Y take up the rest of the charge, which is why the critical charge lies 52% above that bound where it lay 6% above it before.

## 5. Timing and power views

The Liberty views are characterised by `make lib` from the extracted netlist, as for `imsep_cwsp_2`, with Y a held output (a `statetable` and `state_function` on Y, and negative-unate combinational arcs from A and AD). The specify block of `imsep_cwsp_1.v` is generated from the tt tables at an input slew of 50 ps and a load of 8 fF. The figures at that point are given in the following table, beside the kit's `sg13g2_inv_1` from the kit's Liberty. They come from `reports/characterise.md`, written from the Liberty of `make lib` at commit 2b3ca24 on 2026-12-23.

| Figure                              | imsep_cwsp_1, tt | imsep_cwsp_1, ss | sg13g2_inv_1, tt | sg13g2_inv_1, ss |
|-------------------------------------|------------------|------------------|------------------|------------------|
| A to Y delay, rise / fall (ps)      | 98.7 / 88.9      | 141.3 / 130.4    | 51.3 / 47.4      | 72.5 / 68.0      |
| AD to Y delay, rise / fall (ps)     | 100.9 / 93.7     | 142.8 / 136.2    |                  |                  |
| Slew, rise / fall (ps), AD to Y    | 105.2 / 95.3     | 152.8 / 147.1    | 46.0 / 36.4      | 66.3 / 54.6      |
| A, AD capacitance (fF)              | 15.01, 14.94     | 14.31, 14.39     | 2.87             | 2.70             |
| Y energy from AD, rise plus fall (fJ) | 126.25         | 96.55            | 3.25             | 2.74             |
| Leakage by state (pW)               | 332 to 2221      | 700 to 1871      | 44 to 82         | 135 to 478       |

The capacitors cost most of these figures. Before them, at commit 549be73, the A to Y delay was 39.9 / 39.2 ps at tt, Y carried 15.52 fF with its driver off, the energy from AD was 25.64 fJ and the leakage 287 to 434 pW at tt. The element now drives its own 84 fF besides the load (its capacitance with the driver off in the Liberty of commit 4c1a62f, the last that carried it). The leakage grew most with Y high, where the NMOS capacitor is inverted, which points to gate current through the capacitors; the runs do not separate it.

## 6. Hold through a glitch

The `cwsp_hold` bench drives A from the P* inverter (`sg13g2_inv_4`) and AD from A through the extracted imsep_dly_1, with the input of `sg13g2_xnor2_1` on Y as the CW load. A carries a glitch as wide as the delay of its leading edge through imsep_dly_1. The droops of Y in percent of VDD, before and after the MOS capacitors were drawn, are given in the following table. The figures before come from `signoff sim signoff/imsep.toml cwsp_hold` at commit 0fa39ab on 2026-12-22 at 21:02 UTC. The figures after come from `signoff run signoff/imsep.toml` at commit de7f0c3 on 2026-12-22, which ended at 22:30 UTC. The glitch is the delay of imsep_dly_1 in the same run, so it moves with the load that the cell puts on AD.

| Corner            | Glitch before, Y high / low (ps) | Glitch after (ps) | Droop Y high, before / after (%) | Droop Y low, before / after (%) |
|-------------------|---------------|---------------|------------------|-----------------|
| tt, 1.20 V, 25 C  | 457.9 / 474.3 | 462.0 / 478.0 | 24.8 / 7.26     | 41.3 / 5.81    |
| ss, 1.08 V, 125 C | 765.7 / 754.1 | 771.3 / 759.6 | 24.9 / 7.43     | 42.8 / 5.94    |

The limit is 10% (`cwsp_hold_1`). Before the change the element missed it, with Y held low the worse state. When the glitch ends, the device at Y that AD turns on joins Y to the middle node of the off stack. The outer device gated by A has just charged that node to the other rail, so the two share their charge. Swapping the two devices of each stack would not help, because the middle node would then share with Y during the glitch instead. That is reasoned, not simulated.

The fix adds charge on Y rather than taking it from the middle nodes: an NMOS capacitor on VSS, which holds Y high, and a PMOS capacitor on VDD, which holds Y low (Section 3). A probe (`make probe-hold`, `reports/probe_hold.md`, at commit ee07511) sized them first, with schematic capacitors of L = 1 um on the extracted cell: 2.5 um2 NMOS and 6 um2 PMOS of gate area gave droops of 7.4 / 4.5% at tt and 7.5 / 4.6% at ss (Y high / Y low), against 23.8 / 39.0% at tt and 24.1 / 40.7% at ss without them in the same probe. The drawn capacitors are 3.17 um2 NMOS and 4.09 um2 PMOS, in three fingers of L = 1.1 um. The two share their poly columns, so their areas follow the heights of the two islands. With them, Y held high is the worse state, and the droops meet the limit at both corners.

As for `imsep_cwsp_2`, the figure is set by the overshoot past the held rail. In `studies/cwsp_hold/results.md` (`bash studies/cwsp_hold/run.sh` at commit 2b3ca24, tt) Y held high overshoots VDD by 7.26% while it moves toward ground by 3.41%, and the droop runs from 4.32% at a glitch of 442 ps to 8.60% at 472 ps, against the bench's 462 ps.

The same run plants the fault `wide_glitch_1`, which widens each glitch to 1.10 times the delay of its leading edge, so that A and AD overlap. It raised the worst droop to 23.0% at tt and 24.0% at ss, and `signoff` counts the fault as caught, so the bench still flags a glitch wider than delta with the capacitors in place.
