# imsep_cwsp_2

imsep_cwsp_2 is the inverter-type CWSP element at drive 2. The pull-up is a PMOS gated by A in series with a PMOS gated by AD, and the pull-down is an NMOS gated by AD in series with an NMOS gated by A. When A and AD agree, Y is driven to !A. When they differ, both stacks are off and Y keeps its charge. In the protected flip-flop assembly it takes A = P* and AD = P and drives CW, and it is the only CWSP cell allowed there.

## 1. Pins

The pins are listed in the following table.

| Pin | Direction | Function                             |
|-----|-----------|--------------------------------------|
| A   | input     | data, gates the outer devices        |
| AD  | input     | delayed data, gates the devices at Y |
| Y   | output    | !A when A = AD, otherwise held       |
| VDD | power     | Metal1 rail at y = 3.78 um           |
| VSS | ground    | Metal1 rail at y = 0                 |

## 2. Devices and layout

The series devices are sized so that the driven Y holds the design charge of 207.2 fC at ss, which needs about 16 um per series PMOS and 8 um per series NMOS. The two MOS capacitors on Y hold Y through a glitch of delta (Section 5). The sizes are given in the following table. The channel length is 0.13 um in the stacks.

| Device          | Gate | Source and drain | Fingers | Finger W (um) | Total W (um) | L (um) | Gate area (um2) |
|-----------------|------|------------------|---------|---------------|--------------|--------|-----------------|
| XP0, outer      | A    | VDD, mp          | 14      | 1.145         | 16.03        | 0.13   | 2.08            |
| XP1, at Y       | AD   | mp, Y            | 14      | 1.145         | 16.03        | 0.13   | 2.08            |
| XN1, at Y       | AD   | mn, Y            | 12      | 0.67          | 8.04         | 0.13   | 1.05            |
| XN0, outer      | A    | VSS, mn          | 12      | 0.67          | 8.04         | 0.13   | 1.05            |
| XCN, capacitor  | Y    | VSS              | 4       | 0.96          | 3.84         | 1.4    | 5.38            |
| XCP, capacitor  | Y    | VDD              | 4       | 1.24          | 4.96         | 1.4    | 6.94            |

The NMOS capacitor is inverted while Y is high and holds it there, and the PMOS capacitor does the same while Y is low. Their gates hang on Y and their diffusion lies on the rails, so they add no drain to Y that a strike could hit.

The cell is 22.56 x 3.78 um (47 CoreSite sites, 85.28 um2, the `area_um2` figure of `signoff run` at de7f0c3); it was 15.36 x 3.78 um (58.06 um2) before the capacitors. The A-gated fingers of both stacks lie on the left and the AD-gated fingers on the right, so each input has its own poly columns, joined by one GatPoly bar in the channel under its own Metal1 strap. The middle nodes run on Metal1 over the diffusion. The Y strips join in Metal1 buses on the channel side of both rows, and the last Y strip crosses the channel to the Y strap, which runs right over the contacted gates of the capacitors. The capacitors sit right of the stacks, one active space away: four poly columns cross an NMOS island 0.96 um high, whose strips go down to VSS, and a PMOS island 1.24 um high, whose strips go up to VDD. The islands are as high as the NWell and pSD bands let them be. The pins A, AD and Y each hold a Via1 landing on a routing track (x = 0.48k, y = 0.42k). The ntap1 and ptap1 strips under the rails span the full width. For comparison, the kit's three-state inverter `sg13g2_einvn_8` has 8.96 um per series PMOS and 5.92 um per series NMOS in 10.56 x 3.78 um (39.92 um2).

The layout is drawn by `layout.py` with `imsep.layout.cwsp`. The schematic `imsep_cwsp_2.spice` is written by hand. The LEF is written by Magic's `lef write -nomaster` from the GDS (`imsep/layout/lef.tcl`), with the port classes set, so that GatPoly stays out of the pins. It passes `signoff`'s `lef` check as written, so no Python LEF writer is needed.

## 3. Strike probe

The driven Y was struck on the extracted netlist with the double-exponential current of the specification (tau 200 ps and 50 ps) and no load beyond the extracted wiring. The figures with the capacitors are given in the following table. They were made by `make probe-strike` at commit b1e5fb2 on 2026-12-22 at 22:36:27 UTC, and `reports/probe_strike.md` gives the run in full. The last column gives the critical charge before the capacitors, from the same probe at commit 05eb1eb.

| Corner            | Y held | Struck drain | V(Y) under 207.2 fC (V) | Critical charge (fC) | Before (fC)    |
|-------------------|--------|--------------|-------------------------|----------------------|----------------|
| ss, 1.08 V, 125 C | high   | n+           | min 0.828               | 357.4 to 368.2       | 257.8 to 265.6 |
| ss, 1.08 V, 125 C | low    | p+           | max 0.211               | 368.2 to 379.3       | 265.6 to 273.6 |
| tt, 1.20 V, 25 C  | high   | n+           | min 1.036               | 557.9 to 574.7       | 440.0 to 453.2 |
| tt, 1.20 V, 25 C  | low    | p+           | max 0.126               | 609.9 to 628.3       | 480.9 to 495.4 |

Y held high is the weaker state. The least critical charge at ss, 357.4 fC or more, is 72% above the limit of the `cw_strike` row, where it was 24% above before the capacitors. A hand bound agrees: the stack holds 0.796 mA at VDD/2 at ss against a strike peak of 0.653 mA at 92.4 ps, so the critical charge must exceed 207.2 x 0.796 / 0.653 = 252.9 fC. The capacitors on Y take up the rest, so the critical charge now lies 46% above that bound, where it lay 5% above it before. The probe is not the `cw_strike` bench, which is still open.

## 4. Timing and power views

The Liberty views `lib/imsep_tt_1p20V_25C.lib` and `lib/imsep_ss_1p08V_125C.lib` are characterised by `make lib` from the extracted netlist. Y is a held output: a `statetable` gives Y = !A while A and AD agree and keeps the state while they differ, with `state_function` on Y, and the arcs from A and AD are combinational and negative unate. The Verilog model keeps Y likewise. The specify block of `imsep_cwsp_2.v` is generated from the tt tables at an input slew of 50 ps and a load of 8 fF. The figures at that point are given in the following table, beside the kit's `sg13g2_inv_2` from the kit's Liberty. They come from `reports/characterise.md`, written from the Liberty of `make lib` at commit 2b3ca24 on 2026-12-23.

| Figure                              | imsep_cwsp_2, tt | imsep_cwsp_2, ss | sg13g2_inv_2, tt | sg13g2_inv_2, ss |
|-------------------------------------|------------------|------------------|------------------|------------------|
| A to Y delay, rise / fall (ps)      | 86.9 / 78.0      | 123.6 / 113.2    | 36.0 / 34.2      | 50.5 / 48.2      |
| AD to Y delay, rise / fall (ps)     | 88.9 / 82.8      | 124.7 / 118.9    |                  |                  |
| Slew, rise / fall (ps), AD to Y    | 87.9 / 79.5      | 127.4 / 122.7    | 29.5 / 23.8      | 40.7 / 34.1      |
| A, AD capacitance (fF)              | 29.96, 29.80     | 28.55, 28.68     | 5.67             | 5.34             |
| Y energy from AD, rise plus fall (fJ) | 221.89         | 169.70           | 5.29             | 4.35             |
| Leakage by state (pW)               | 652 to 3806      | 1257 to 3708     | 87 to 165        | 270 to 955       |

The capacitors cost most of these figures. Before them, at commit 549be73, the element drove like `sg13g2_inv_2` at this load (36.1 / 35.3 ps from A at tt), Y carried 30.61 fF with its driver off, the energy from AD was 50.15 fJ and the leakage 573 to 868 pW at tt. It now drives its own 148 fF besides the load (its capacitance with the driver off in the Liberty of commit 4c1a62f, the last that carried it), so it is about 2.4 times slower than `sg13g2_inv_2`, with five times its input capacitance and twelve times its area. The leakage grew most with Y high, where the NMOS capacitor is inverted, which points to gate current through the capacitors; the runs do not separate it. The A pin (about 30 fF) is the load that the assembly's P* driver and `imsep_dly_1` see.

## 5. Hold through a glitch

The `cwsp_hold` bench drives A from the P* inverter (`sg13g2_inv_4`) and AD from A through the extracted imsep_dly_1, with the input of `sg13g2_xnor2_1` on Y as the CW load. A carries a glitch as wide as the delay of its leading edge through imsep_dly_1. The droops of Y in percent of VDD, before and after the MOS capacitors were drawn, are given in the following table. The figures before come from `signoff sim signoff/imsep.toml cwsp_hold` at commit 0fa39ab on 2026-12-22 at 21:02 UTC. The figures after come from `signoff run signoff/imsep.toml` at commit de7f0c3 on 2026-12-22, which ended at 22:30 UTC. The glitch is the delay of imsep_dly_1 in the same run, so it moves with the load that the cell puts on AD.

| Corner            | Glitch before, Y high / low (ps) | Glitch after (ps) | Droop Y high, before / after (%) | Droop Y low, before / after (%) |
|-------------------|---------------|---------------|------------------|-----------------|
| tt, 1.20 V, 25 C  | 477.0 / 494.9 | 484.4 / 501.9 | 30.1 / 8.08     | 52.5 / 6.44    |
| ss, 1.08 V, 125 C | 794.1 / 787.5 | 804.4 / 798.2 | 30.7 / 8.05     | 54.5 / 6.55    |

The limit is 10% (`cwsp_hold_2`). Before the change the element missed it, with Y held low the worse state. When the glitch ends, the device at Y that AD turns on joins Y to the middle node of the off stack. The outer device gated by A has just charged that node to the other rail, so the two share their charge. Swapping the two devices of each stack would not help, because the middle node would then share with Y during the glitch instead. That is reasoned, not simulated.

The fix adds charge on Y rather than taking it from the middle nodes: an NMOS capacitor on VSS, which holds Y high, and a PMOS capacitor on VDD, which holds Y low (Section 2). A probe (`make probe-hold`, `reports/probe_hold.md`, at commit ee07511) sized them first, with schematic capacitors of L = 1 um on the extracted cell: 4 um2 NMOS and 8 um2 PMOS of gate area gave droops of 8.7 / 5.8% at tt and 8.7 / 6.0% at ss (Y high / Y low), against 29.4 / 50.9% at tt and 30.1 / 53.0% at ss without them in the same probe. The drawn capacitors are 5.38 um2 NMOS and 6.94 um2 PMOS, in four fingers of L = 1.4 um. The two share their poly columns, so their areas follow the heights of the two islands. With them, Y held high is the worse state, and the droops meet the limit at both corners.

The droop figure is set by how far the A and AD edges push Y past its rail, not by how far Y sags. `studies/cwsp_hold/results.md` (`bash studies/cwsp_hold/run.sh` at commit 2b3ca24, tt) splits the bench's largest move of Y in its last run. With Y held high, the worse state, Y overshoots VDD by 8.08% through the coupling of the A and AD edges, while it moves toward ground by only 3.46%. Held low, it undershoots ground by 6.44% and rises by 6.01%. The figure is steep in the glitch width: the same decks with the P* pulse moved give 4.84% at a glitch of 464 ps and 9.25% at 495 ps with Y held high, against the bench's glitch of 484 ps, which is the delay of the rising edge through imsep_dly_1 (delta). At that slope, about 0.1% of VDD a picosecond, a glitch some 17 ps wider than delta would reach the limit of 10%, by extrapolation and not by a run.

The same run plants the fault `wide_glitch_2`, which widens each glitch to 1.10 times the delay of its leading edge, so that A and AD overlap. It raised the worst droop to 21.6% at tt and at ss, and `signoff` counts the fault as caught, so the bench still flags a glitch wider than delta with the capacitors in place.
