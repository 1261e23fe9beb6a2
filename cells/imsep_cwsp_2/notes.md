# imsep_cwsp_2

imsep_cwsp_2 is the inverter-type CWSP element at drive 2. The pull-up is a PMOS gated by A in series with a PMOS gated by AD, and the pull-down is an NMOS gated by AD in series with an NMOS gated by A. When A and AD agree, Y is driven to !A. When they differ, both stacks are off and Y keeps its charge. In the protected flip-flop assembly it takes A = P* and AD = P and drives CW, and it is the only CWSP cell allowed there.

## 1. Pins

The pins are listed in the following table.

| Pin | Direction         | Function                        |
|-----|-------------------|---------------------------------|
| A   | input             | data, gates the outer devices   |
| AD  | input             | delayed data, gates the devices at Y |
| Y   | output, tristate  | !A when A = AD, otherwise held  |
| VDD | power             | Metal1 rail at y = 3.78 um      |
| VSS | ground            | Metal1 rail at y = 0            |

## 2. Devices and layout

The series devices are sized so that the driven Y holds the design charge of 207.2 fC at ss, which needs about 16 um per series PMOS and 8 um per series NMOS. The sizes are given in the following table. The channel length is 0.13 um throughout.

| Device       | Gate | Fingers | Finger W (um) | Total W (um) |
|--------------|------|---------|---------------|--------------|
| XP0, outer   | A    | 14      | 1.145         | 16.03        |
| XP1, at Y    | AD   | 14      | 1.145         | 16.03        |
| XN1, at Y    | AD   | 12      | 0.67          | 8.04         |
| XN0, outer   | A    | 12      | 0.67          | 8.04         |

The cell is 15.36 x 3.78 um (32 CoreSite sites, 58.06 um2). The A-gated fingers of both stacks lie on the left and the AD-gated fingers on the right, so each input has its own poly columns, joined by one GatPoly bar in the channel. The middle nodes run on Metal1 over the diffusion and the Y strips join in a Metal1 bus in the channel. The pins A, AD and Y each hold a Via1 landing on a routing track (x = 0.48k, y = 0.42k). The ntap1 and ptap1 strips under the rails span the full width. For comparison, the kit's three-state inverter `sg13g2_einvn_8` has 8.96 um per series PMOS and 5.92 um per series NMOS in 10.56 x 3.78 um (39.92 um2).

The layout is drawn by `layout.py` with `imsep.layout.cwsp`. The schematic `imsep_cwsp_2.spice` is written by hand. The LEF is written by Magic's `lef write -nomaster` from the GDS (`imsep/layout/lef.tcl`), with the port classes set, so that GatPoly stays out of the pins. It passes `signoff`'s `lef` check as written, so no Python LEF writer is needed.

## 3. Strike probe

The driven Y was struck on the extracted netlist with the double-exponential current of the specification (tau 200 ps and 50 ps) and no load beyond the extracted wiring. The figures are given in the following table. They were made by `make probe-strike` at commit 05eb1eb on 2026-12-22 at 15:58:58 UTC, and `reports/probe_strike.md` gives the run in full.

| Corner        | Y held | Struck drain | V(Y) under 207.2 fC (V) | Critical charge (fC) |
|---------------|--------|--------------|-------------------------|----------------------|
| ss, 1.08 V, 125 C | high | n+         | min 0.764               | 257.8 to 265.6       |
| ss, 1.08 V, 125 C | low  | p+         | max 0.265               | 265.6 to 273.6       |
| tt, 1.20 V, 25 C  | high | n+         | min 1.023               | 440.0 to 453.2       |
| tt, 1.20 V, 25 C  | low  | p+         | max 0.133               | 480.9 to 495.4       |

Y held high is the weaker state. The least critical charge at ss, 257.8 fC or more, is 24% above the limit of the `cw_strike` row. A hand bound agrees: the stack holds 0.796 mA at VDD/2 at ss against a strike peak of 0.653 mA at 92.4 ps, so the critical charge must exceed 207.2 x 0.796 / 0.653 = 252.9 fC. The probe is not the `cw_strike` bench, which is still open.
