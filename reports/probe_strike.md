# CWSP element strike probe

The CWSP element (imsep_cwsp_1, imsep_cwsp_2) drives Y through a pull-up stack
of two series PMOS and a pull-down stack of two series NMOS, gated by A and
AD. When A and AD agree, Y is driven to the inverse of A by the on stack, and
the drain of the off stack at Y can be struck. A strike on the n+ drain of the
pull-down stack draws charge out of a high Y, and a strike on the p+ drain of
the pull-up stack drives charge into a low Y. Y is upset when it crosses
VDD/2, and the critical charge is the least strike charge that upsets it.

This is a probe of the extracted cells and not the cw_strike sign-off bench.
The cw_strike limit is a least critical charge of at least 207.2 fC on the
driven Y of imsep_cwsp_2 at tt and ss. The tt corner was run for imsep_cwsp_2
only. Every figure below comes from the run described in section 4.

## 1. Conditions

The corners below use the kit's cornerMOSlv.lib sections mos_ss and mos_tt.

| Corner | Process | VDD (V) | Temperature (C) | Upset threshold (V) |
|---|---|---|---|---|
| ss | ss | 1.08 | 125 | 0.54 |
| tt | tt | 1.20 | 25 | 0.60 |

The strike current is the double exponential I(t) = Q/(tau_alpha - tau_beta) *
(exp(-t/tau_alpha) - exp(-t/tau_beta)) with tau_alpha = 200 ps and tau_beta =
50 ps, made by two opposed ngspice EXP current sources. It starts 0.5 ns after
a settled operating point, and the transient runs to 3 ns with a 2 ps step
limit. The design charge of 207.2 fC is LET 10 MeV cm2/mg over 2 um at 0.01036
pC per (MeV cm2/mg um).

The cells are the extracted netlists with their wiring capacitances. Y carries
no load beyond its extracted wiring. The assembly's real load is the eqchk
input, which is not built yet, and its capacitance is expected to raise the
critical charge.

The critical charge is found by a geometric bisection from 1 fC to 2000 fC in
8 steps, so its final bracket spans about 3 %. The design-charge strike and
all bisection steps of one cell, corner and state run in one ngspice process.
The control script decides each step, and every decision is checked again from
the echoed steps.

## 2. Results

Each cell, corner and state gives the extreme of V(Y) under the 207.2 fC
strike, the greatest bisection charge that Y held and the least that upset it.
The critical charge lies between the last two.

| Cell | Corner | Y held | Struck drain | V(Y) at 207.2 fC (V) | Held at (fC) | Upset at (fC) | At 207.2 fC |
|---|---|---|---|---|---|---|---|
| imsep_cwsp_1 | ss | high | n+ | min -0.631 | 130.2 | 134.2 | upsets |
| imsep_cwsp_1 | ss | low | p+ | max 1.664 | 134.2 | 138.2 | upsets |
| imsep_cwsp_2 | ss | high | n+ | min 0.764 | 257.8 | 265.6 | holds |
| imsep_cwsp_2 | ss | low | p+ | max 0.265 | 265.6 | 273.6 | holds |
| imsep_cwsp_2 | tt | high | n+ | min 1.023 | 440.0 | 453.2 | holds |
| imsep_cwsp_2 | tt | low | p+ | max 0.133 | 480.9 | 495.4 | holds |

The strike source is ideal and keeps its current while the struck drain
junction conducts, so the extremes of imsep_cwsp_1 lie past the rails. They
only show that Y was upset.

The worst state of each cell and corner sets its least critical charge, which
is judged against 207.2 fC below.

| Cell | Corner | Worst state | Held at (fC) | Upset at (fC) | Against 207.2 fC |
|---|---|---|---|---|---|
| imsep_cwsp_1 | ss | high | 130.2 | 134.2 | fail |
| imsep_cwsp_2 | ss | high | 257.8 | 265.6 | pass |
| imsep_cwsp_2 | tt | high | 440.0 | 453.2 | pass |

imsep_cwsp_1 at ss does not hold the design charge. This is recorded as a
finding of the probe, and the cells are unchanged.

## 3. Hand comparison

The 207.2 fC double exponential peaks at 92.4 ps with 0.653 mA. The holding
current below was measured by a separate DC simulation with Y forced to VDD/2
and A and AD at the held state. While the strike current stays below that
holding current, Y cannot reach VDD/2, so the balance charge Q balance = 207.2
fC * I hold / 0.653 mA is a lower bound on the critical charge.

| Cell | Corner | Y held | I hold at VDD/2 (mA) | Q balance (fC) | Upset at (fC) | Upset / balance |
|---|---|---|---|---|---|---|
| imsep_cwsp_1 | ss | high | 0.398 | 126.4 | 134.2 | 1.06 |
| imsep_cwsp_1 | ss | low | 0.406 | 129.0 | 138.2 | 1.07 |
| imsep_cwsp_2 | ss | high | 0.796 | 252.9 | 265.6 | 1.05 |
| imsep_cwsp_2 | ss | low | 0.813 | 258.0 | 273.6 | 1.06 |
| imsep_cwsp_2 | tt | high | 1.383 | 439.2 | 453.2 | 1.03 |
| imsep_cwsp_2 | tt | low | 1.502 | 477.0 | 495.4 | 1.04 |

The wiring capacitance on Y absorbs little charge on its own, as the next
table shows. Drain junction capacitance is not included in it.

| Cell | Wiring C on Y (fF) | C * VDD/2 at ss (fC) | C * VDD/2 at tt (fC) |
|---|---|---|---|
| imsep_cwsp_1 | 1.74 | 0.94 | 1.05 |
| imsep_cwsp_2 | 3.30 | 1.78 | 1.98 |

Every simulated critical charge lies above its balance charge, by 3 % to 7 %
at the upset end of its bracket. The wiring charge is small, so the critical
charge is set mainly by the current that the on stack delivers at VDD/2
against the strike peak.

## 4. Run

The figures in this report were made by the run below. Decks and ngspice logs
are kept in build/probe-strike/.

| Item | Value |
|---|---|
| Date and time (UTC) | 2026-12-22 15:58:58 |
| Command | `.venv/bin/python probes/strike/run.py` |
| Git state | 05eb1eb |
| ngspice | ngspice-45 |
| nproc | 8 |
| Workers | 8 |
| Wall time | 7.7 s |
| `build/extracted/imsep_cwsp_1.spice` sha256 | b3cab81af610 |
| `build/extracted/imsep_cwsp_2.spice` sha256 | c00c3416d5fc |
