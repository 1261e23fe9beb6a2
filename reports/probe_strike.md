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
| imsep_cwsp_1 | ss | high | n+ | min 0.440 | 186.0 | 191.6 | upsets |
| imsep_cwsp_1 | ss | low | p+ | max 0.592 | 191.6 | 197.4 | upsets |
| imsep_cwsp_2 | ss | high | n+ | min 0.828 | 357.4 | 368.2 | holds |
| imsep_cwsp_2 | ss | low | p+ | max 0.211 | 368.2 | 379.3 | holds |
| imsep_cwsp_2 | tt | high | n+ | min 1.036 | 557.9 | 574.7 | holds |
| imsep_cwsp_2 | tt | low | p+ | max 0.126 | 609.9 | 628.3 | holds |

The worst state of each cell and corner sets its least critical charge, which
is judged against 207.2 fC below.

| Cell | Corner | Worst state | Held at (fC) | Upset at (fC) | Against 207.2 fC |
|---|---|---|---|---|---|
| imsep_cwsp_1 | ss | high | 186.0 | 191.6 | fail |
| imsep_cwsp_2 | ss | high | 357.4 | 368.2 | pass |
| imsep_cwsp_2 | tt | high | 557.9 | 574.7 | pass |

imsep_cwsp_1 at ss does not hold the design charge. This is recorded as a
finding of the probe. Only imsep_cwsp_2 may drive CW, as the notes of
imsep_cwsp_1 state.

## 3. Hand comparison

The 207.2 fC double exponential peaks at 92.4 ps with 0.653 mA. The holding
current below was measured by a separate DC simulation with Y forced to VDD/2
and A and AD at the held state. While the strike current stays below that
holding current, Y cannot reach VDD/2, so the balance charge Q balance = 207.2
fC * I hold / 0.653 mA is a lower bound on the critical charge.

| Cell | Corner | Y held | I hold at VDD/2 (mA) | Q balance (fC) | Upset at (fC) | Upset / balance |
|---|---|---|---|---|---|---|
| imsep_cwsp_1 | ss | high | 0.398 | 126.4 | 191.6 | 1.52 |
| imsep_cwsp_1 | ss | low | 0.406 | 129.0 | 197.4 | 1.53 |
| imsep_cwsp_2 | ss | high | 0.796 | 252.9 | 368.2 | 1.46 |
| imsep_cwsp_2 | ss | low | 0.813 | 258.0 | 379.3 | 1.47 |
| imsep_cwsp_2 | tt | high | 1.383 | 439.2 | 574.7 | 1.31 |
| imsep_cwsp_2 | tt | low | 1.502 | 477.0 | 628.3 | 1.32 |

The wiring capacitance on Y absorbs little charge on its own, as the next
table shows. Drain junction capacitance and the gate capacitance of the MOS
capacitors on Y are not included in it.

| Cell | Wiring C on Y (fF) | C * VDD/2 at ss (fC) | C * VDD/2 at tt (fC) |
|---|---|---|---|
| imsep_cwsp_1 | 4.47 | 2.41 | 2.68 |
| imsep_cwsp_2 | 7.75 | 4.18 | 4.65 |

Every simulated critical charge lies above its balance charge, by 31 % to 53 %
at the upset end of its bracket. The balance counts only the current that the
on stack delivers at VDD/2. The rest is charge that the capacitance on Y takes
up, and as the wiring takes little, most of it goes into the gates of the MOS
capacitors.

## 4. Run

The figures in this report were made by the run below. Decks and ngspice logs
are kept in build/probe-strike/.

| Item | Value |
|---|---|
| Date and time (UTC) | 2026-12-22 22:36:27 |
| Command | `.venv/bin/python probes/strike/run.py` |
| Git state | b1e5fb2 |
| ngspice | ngspice-45 |
| nproc | 8 |
| Workers | 8 |
| Wall time | 9.0 s |
| `build/extracted/imsep_cwsp_1.spice` sha256 | 0ff526ac51a9 |
| `build/extracted/imsep_cwsp_2.spice` sha256 | 48bf5c728aca |
