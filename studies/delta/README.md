# Study: delay chain of imsep_dly_1

In the protected flip-flop assembly the CWSP element takes A = P* and AD = P,
where P is P* delayed by imsep_dly_1. Its delay, delta, must cover the widest
glitch that the design charge makes on the output of the kit's sg13g2_inv_1
driving one sg13g2_inv_1, and exceed it by no more than 50%, because every
extra picosecond is added twice to the minimum path delay of every protected
register. A CMOS delay scales with the inverse of the drive current, while the
glitch width grows only with the log of the charge over the restoring current,
so the two scale apart between the corners. This study measures that spread
for long-channel inverter chains and for chains of rppd segments into
inverters, and checks the chain that the cell uses. It is not part of CI.

## 1. Question

Does a chain of two long-channel inverters (PMOS 1.2 um, NMOS 0.3 um, L 0.58
um), an edge restoring inverter and an output inverter, chosen by a quick
schematic sweep, land in the delta window at both corners? Which alternative
lands with less excess, and at what cost in area, energy and leakage?

## 2. Run

The study is started from the repository root with `bash
studies/delta/run.sh`. It draws the candidates and runs the kit DRC and LVS
(`studies/delta/draw.py`), then simulates them and writes this file
(`studies/delta/study.py`). No figure in this file is typed in by hand, and
every figure comes from the run of Tue Dec 22 19:41:22 UTC 2026, described in
the following table.

| Item          | Value                                                                                                                        |
| ------------- | ---------------------------------------------------------------------------------------------------------------------------- |
| Date (`date`) | Tue Dec 22 19:41:22 UTC 2026                                                                                                 |
| Commit        | c8198d8, clean tree                                                                                                          |
| Machine       | AMD EPYC, 8 cores (nproc 8)                                                                                                  |
| ngspice       | ngspice-45, `set num_threads=1`, 2 runs at a time                                                                            |
| KLayout       | 0.30.8 for the kit's DRC, LVS and pcell, run by /opt/eda/bin/python3; klayout module 0.30.12 of the project venv for drawing |
| Wall time     | 121.3 s in all: drawing, DRC and LVS 89.0 s (DRC 80.1 s), simulation 31.5 s                                                  |
| Output        | build/study-delta/ (decks and logs, GDS, DRC and LVS reports, results.json)                                                  |

## 3. Bench

The corners are the locked corners of the sign-off limits. Each deck loads the
kit's corner libraries for MOS, resistors, capacitors, HBT and diodes, and the
kit's cell netlists.

| Corner | MOS    | VDD (V) | Temperature (C) | Resistors | Capacitors |
| ------ | ------ | ------- | --------------- | --------- | ---------- |
| tt     | mos_tt | 1.20    | 25              | res_typ   | cap_typ    |
| ss     | mos_ss | 1.08    | 125             | res_wcs   | cap_wcs    |

The glitch bench strikes the output Y of sg13g2_inv_1, loaded by the input of
a second sg13g2_inv_1, with the design charge of 207.2 fC as a
double-exponential current (tau_alpha 200 ps, tau_beta 50 ps) starting at 0.5
ns. With Y held high the n+ drain sinks the charge, with Y held low the p+
drain sources it. The source is ideal and keeps its current while the struck
junction conducts, so Y is driven past the rails. The width is the time
between the two crossings of VDD/2, and the bench fails unless there are
exactly two and Y returns to its rail. The step limit is 1 ps.

The chain bench drives the candidate's A from the kit's sg13g2_inv_4, whose
input is a straight edge of 50 ps from 20% to 80%, and loads X with 30 fF,
about the AD pin of imsep_cwsp_2. Delays are taken from A to X at 50% of the
swing, slews from 20% to 80%. The candidate has its own supply, and the energy
of an edge is the charge that supply delivers from the edge to the next one,
less the standing current, times VDD. The rise energy is then less C load
times VDD squared, which is the load's share. Leakage is the supply power of
two further instances with A held low and high, from the operating point.

The generated candidates and the cell's schematic carry 0.5 fF of wiring on
every inner net, as the quick sweep did. The extracted netlist carries the
extracted wiring and junctions instead, and the kit cell is simulated as the
kit's schematic without wiring. Note that a schematic device (pre_layout=1)
includes the kit's estimate of layout parasitics, which the extracted devices
(pre_layout=0) leave to the extraction.

## 4. Glitch widths

The following table gives the glitch of each corner and held state in the run
of Tue Dec 22 19:41:22 UTC 2026.

| Corner | VDD (V) | Y held | Struck drain | Extreme of Y (V) | Width (ps) |
| ------ | ------- | ------ | ------------ | ---------------- | ---------- |
| tt     | 1.20    | high   | n+           | -0.926           | 427.8      |
| tt     | 1.20    | low    | p+           | 2.132            | 369.8      |
| ss     | 1.08    | high   | n+           | -0.810           | 570.4      |
| ss     | 1.08    | low    | p+           | 1.916            | 529.4      |

The wider glitch sets the window of each corner, from that width to 150% of
it, as the next table shows. The ss/tt ratio of the widths is 1.333.

| Corner | Delta at least (ps) | Delta at most (ps) |
| ------ | ------------------- | ------------------ |
| tt     | 427.8               | 641.7              |
| ss     | 570.4               | 855.6              |

## 5. Candidates

The candidates are listed in the following table. Long-channel chains differ
only in the length of their first two stages, on either side of the quick
sweep's 0.58 um. In the rppd chains the first segment lies over the substrate
and the second in the NWell, each folded once. The cell's own schematic is
read from `cells/imsep_dly_1/imsep_dly_1.spice` as it stands at the run.

| Candidate             | Kind      | Stages (PMOS/NMOS W in um, L in um)                                                                                   |
| --------------------- | --------- | --------------------------------------------------------------------------------------------------------------------- |
| long_l050             | long      | 1.2/0.3 L 0.5, 1.2/0.3 L 0.5, 0.8/0.5 L 0.13, 2/1.3 L 0.13 in 2 fingers                                               |
| long_l058             | long      | 1.2/0.3 L 0.58, 1.2/0.3 L 0.58, 0.8/0.5 L 0.13, 2/1.3 L 0.13 in 2 fingers                                             |
| long_l065             | long      | 1.2/0.3 L 0.65, 1.2/0.3 L 0.65, 0.8/0.5 L 0.13, 2/1.3 L 0.13 in 2 fingers                                             |
| long_l075             | long      | 1.2/0.3 L 0.75, 1.2/0.3 L 0.75, 0.8/0.5 L 0.13, 2/1.3 L 0.13 in 2 fingers                                             |
| imsep_dly_1 schematic | cell      | 1.2/0.3 L 0.65, 1.2/0.3 L 0.65, 1/0.5 L 0.13, 2.4/1.2 L 0.13 in 2 fingers                                             |
| imsep_dly_1 extracted | extracted | as drawn, with the extracted wiring                                                                                   |
| rppd_2x30             | rppd      | 0.5/0.3 L 0.13, rppd 0.5 x 2 x 15 um, 0.5/0.3 L 0.13, rppd 0.5 x 2 x 15 um, 0.5/0.3 L 0.13, 2/1.3 L 0.13 in 2 fingers |
| rppd_2x40             | rppd      | 0.5/0.3 L 0.13, rppd 0.5 x 2 x 20 um, 0.5/0.3 L 0.13, rppd 0.5 x 2 x 20 um, 0.5/0.3 L 0.13, 2/1.3 L 0.13 in 2 fingers |
| rppd_2x50             | rppd      | 0.5/0.3 L 0.13, rppd 0.5 x 2 x 25 um, 0.5/0.3 L 0.13, rppd 0.5 x 2 x 25 um, 0.5/0.3 L 0.13, 2/1.3 L 0.13 in 2 fingers |
| sg13g2_dlygate4sd3_1  | kit       | kit cell, schematic without wiring                                                                                    |

## 6. Delays

The following table gives the rise and fall delay from A to X in the run of
Tue Dec 22 19:41:22 UTC 2026. Cover is the lesser delay less the glitch width,
excess is the greater delay above the glitch width. The ss/tt ratio is that of
the mean of rise and fall, and it is also given against the glitch's ratio. A
candidate lands when it covers and its excess is within the limit at both
corners.

| Candidate             | tt rise / fall (ps) | tt cover (ps) | tt excess (%) | ss rise / fall (ps) | ss cover (ps) | ss excess (%) | ss/tt | Against glitch | Lands |
| --------------------- | ------------------- | ------------- | ------------- | ------------------- | ------------- | ------------- | ----- | -------------- | ----- |
| long_l050             | 390.7 / 397.2       | -37.1         | -7.2          | 639.8 / 628.6       | 58.2          | 12.2          | 1.610 | 1.207          | no    |
| long_l058             | 452.5 / 465.0       | 24.7          | 8.7           | 745.3 / 735.0       | 164.6         | 30.7          | 1.614 | 1.210          | yes   |
| long_l065             | 511.0 / 530.0       | 83.2          | 23.9          | 845.3 / 836.7       | 266.3         | 48.2          | 1.616 | 1.212          | yes   |
| long_l075             | 601.5 / 632.0       | 173.7         | 47.7          | 1000.3 / 995.8      | 425.4         | 75.4          | 1.618 | 1.214          | no    |
| imsep_dly_1 schematic | 515.9 / 534.1       | 88.1          | 24.9          | 853.3 / 844.4       | 274.0         | 49.6          | 1.617 | 1.213          | yes   |
| imsep_dly_1 extracted | 482.2 / 500.7       | 54.4          | 17.0          | 803.6 / 795.7       | 225.3         | 40.9          | 1.627 | 1.220          | yes   |
| rppd_2x30             | 388.5 / 389.8       | -39.3         | -8.9          | 567.3 / 567.1       | -3.3          | -0.6          | 1.458 | 1.093          | no    |
| rppd_2x40             | 468.5 / 469.9       | 40.7          | 9.8           | 670.3 / 670.4       | 99.9          | 17.5          | 1.429 | 1.072          | yes   |
| rppd_2x50             | 556.7 / 558.1       | 128.9         | 30.5          | 783.9 / 784.2       | 213.5         | 37.5          | 1.407 | 1.055          | yes   |
| sg13g2_dlygate4sd3_1  | 427.9 / 436.7       | 0.1           | 2.1           | 673.1 / 697.8       | 102.7         | 22.3          | 1.586 | 1.189          | yes   |

The long-channel chains, the cell and the kit cell give ss/tt ratios of 1.61
to 1.63, and the rppd chains 1.41 to 1.46, against 1.333 for the glitch. The A
edge from sg13g2_inv_4 has a slew of 12.1 to 24.0 ps.

The extraction's share is the change from the cell's schematic to its
extracted netlist, as the next table shows for the run of Tue Dec 22 19:41:22
UTC 2026.

| Corner | X edge | Schematic (ps) | Extracted (ps) | Change (%) |
| ------ | ------ | -------------- | -------------- | ---------- |
| tt     | rise   | 515.9          | 482.2          | -6.5       |
| tt     | fall   | 534.1          | 500.7          | -6.3       |
| ss     | rise   | 853.3          | 803.6          | -5.8       |
| ss     | fall   | 844.4          | 795.7          | -5.8       |

## 7. Slew, energy and leakage

The following tables give the output slews, energies and leakage at tt and at
ss in the run of Tue Dec 22 19:41:22 UTC 2026. Leakage is given with A low and
with A high.

| Candidate             | tt slew rise / fall (ps) | tt energy rise / fall (fJ) | tt leakage A low / high (pW) |
| --------------------- | ------------------------ | -------------------------- | ---------------------------- |
| long_l050             | 77.3 / 64.2              | 15.69 / 27.37              | 420 / 263                    |
| long_l058             | 77.7 / 64.5              | 16.15 / 29.31              | 455 / 278                    |
| long_l065             | 78.1 / 64.8              | 16.57 / 31.00              | 484 / 289                    |
| long_l075             | 78.7 / 65.4              | 17.16 / 33.42              | 523 / 303                    |
| imsep_dly_1 schematic | 68.5 / 68.5              | 17.72 / 31.83              | 500 / 302                    |
| imsep_dly_1 extracted | 68.0 / 68.5              | 16.49 / 30.01              | 491 / 292                    |
| rppd_2x30             | 82.8 / 71.7              | 11.66 / 23.07              | 206 / 147                    |
| rppd_2x40             | 84.6 / 73.5              | 11.62 / 25.77              | 206 / 147                    |
| rppd_2x50             | 86.6 / 75.5              | 11.62 / 28.49              | 206 / 147                    |
| sg13g2_dlygate4sd3_1  | 136.7 / 116.2            | 19.80 / 21.90              | 398 / 367                    |

| Candidate             | ss slew rise / fall (ps) | ss energy rise / fall (fJ) | ss leakage A low / high (pW) |
| --------------------- | ------------------------ | -------------------------- | ---------------------------- |
| long_l050             | 119.7 / 105.1            | 12.46 / 21.21              | 1960 / 1567                  |
| long_l058             | 120.4 / 105.7            | 12.81 / 22.65              | 2009 / 1612                  |
| long_l065             | 121.1 / 106.3            | 13.13 / 23.91              | 2038 / 1636                  |
| long_l075             | 122.2 / 107.2            | 13.58 / 25.71              | 2065 / 1657                  |
| imsep_dly_1 schematic | 106.3 / 112.9            | 14.02 / 24.56              | 2204 / 1701                  |
| imsep_dly_1 extracted | 105.8 / 113.2            | 13.21 / 23.33              | 2201 / 1698                  |
| rppd_2x30             | 127.6 / 114.4            | 9.25 / 18.42               | 1135 / 672                   |
| rppd_2x40             | 129.6 / 116.4            | 9.21 / 20.59               | 1135 / 672                   |
| rppd_2x50             | 131.9 / 118.7            | 9.18 / 22.77               | 1135 / 672                   |
| sg13g2_dlygate4sd3_1  | 214.7 / 189.0            | 15.37 / 17.03              | 1919 / 1683                  |

The resistance of one rppd segment, simulated alone with the kit model, is
given below.

| Candidate | Segment at tt (kohm) | Segment at ss (kohm) |
| --------- | -------------------- | -------------------- |
| rppd_2x30 | 15.74                | 17.64                |
| rppd_2x40 | 20.81                | 23.34                |
| rppd_2x50 | 25.89                | 29.04                |

## 8. Layout

The long-channel chains are drawn by the cell's own generator
(`imsep.layout.chain`) and the rppd chains by `draw.py` with the project's
canvas, template and rule values. Every drawn candidate was checked with the
kit's KLayout DRC, main and extra decks without the density rules (`--mp=1
--density_thr=2 --no_density`). The areas and the DRC results of the run of
Tue Dec 22 19:41:22 UTC 2026 are given in the following table.

| Candidate             | Size (um)    | Area (um2) | Area from               | Kit DRC               |
| --------------------- | ------------ | ---------- | ----------------------- | --------------------- |
| long_l050             | 5.76 x 3.78  | 21.77      | drawn by this study     | 862 rules, 0 violated |
| long_l058             | 5.76 x 3.78  | 21.77      | drawn by this study     | 862 rules, 0 violated |
| long_l065             | 5.76 x 3.78  | 21.77      | drawn by this study     | 862 rules, 0 violated |
| long_l075             | 6.24 x 3.78  | 23.59      | drawn by this study     | 862 rules, 0 violated |
| imsep_dly_1 schematic | 5.76 x 3.78  | 21.77      | LEF SIZE of imsep_dly_1 | not run here          |
| imsep_dly_1 extracted | 5.76 x 3.78  | 21.77      | LEF SIZE of imsep_dly_1 | not run here          |
| rppd_2x30             | 21.60 x 3.78 | 81.65      | drawn by this study     | 862 rules, 0 violated |
| rppd_2x40             | 26.40 x 3.78 | 99.79      | drawn by this study     | 862 rules, 0 violated |
| rppd_2x50             | 31.68 x 3.78 | 119.75     | drawn by this study     | 862 rules, 0 violated |
| sg13g2_dlygate4sd3_1  | 4.32 x 3.78  | 16.33      | kit LEF SIZE            | not run here          |

Each rppd segment has two stripes joined by one bend, heads with a contact bar
Sal_e from the body, SalBlock over the body, and pSD and EXTBlock over it all.
The kit's LVS deck recognises rppd as PolyRes under EXTBlock, touching
GatPoly, and inside pSD and SalBlock. Inverters lie left of the segments, and
the four nets between them and the heads run on Metal2. The kit's own rppd
pcell (w 0.5 um, l 20 um, b 1), made by the kit's pcell library in KLayout,
was laid over the drawn first segment of rppd_2x40. The two are identical on
PolyRes, GatPoly and Cont.

The kit's LVS extracts that pcell with l = 20.5 um, while the pcell and the
kit's model take l = 20 um for the same shape, because the extractor adds the
stripe width to the length of a bent segment. The simulations use the model's
length. The LVS of rppd_2x40 against its schematic, with l written as the
extractor gives it, gave a match and extracted 2 rppd devices.

## 9. Choice

The quick sweep's chain (long_l058) lands on its schematic: at tt it covers by
24.7 ps with an excess of 8.7%, 176.7 ps inside the limit, and at ss it covers
by 164.6 ps with an excess of 30.7%, 110.3 ps inside the limit.

The cell's extraction changed its delays by -6.5% to -5.8%. Applied to
long_l058, as an estimate and not a simulation, that change leaves a lesser
delay of 422.9 ps at tt against a glitch of 427.8 ps, a cover of -4.9 ps. The
chain would then not cover the tt glitch once drawn, so the schematic sweep
does not confirm it on its own, and the cell must be judged on its extracted
netlist.

The cell as drawn (1.2/0.3 L 0.65, 1.2/0.3 L 0.65, 1/0.5 L 0.13, 2.4/1.2 L
0.13 in 2 fingers) lands on its extracted netlist: at tt it covers by 54.4 ps
with an excess of 17.0%, 141.0 ps inside the limit, and at ss it covers by
225.3 ps with an excess of 40.9%, 52.0 ps inside the limit.

Of the rppd chains, rppd_2x40 lands with the least excess: at tt it covers by
40.7 ps with an excess of 9.8%, 171.8 ps inside the limit, and at ss it covers
by 99.9 ps with an excess of 17.5%, 185.2 ps inside the limit. Its ss/tt ratio
lies closer to the glitch's, so it leaves less excess at ss, but it takes 99.8
um2 against 21.8 um2 for the cell, and its delay has not been checked on an
extracted netlist.

The kit's sg13g2_dlygate4sd3_1 lands in 16.33 um2, but its schematic covers
the tt glitch by only 0.1 ps, so any change of load, wiring or process can
move it out of the window. It stays a reference.

The long-channel chain as the cell now draws it is kept, because it lands at
both corners on its extracted netlist in 22% of the area of rppd_2x40. The
rppd chain would save 133.1 ps of delta at ss, which is 266.3 ps of minimum
path delay per protected register. That saving is the case for revisiting the
rppd chain if hold padding at ss turns out to cost more than the area.

## 10. Not done

The rppd chains were not extracted with Magic, which the library's extraction
uses, so their delays carry no extracted wiring or resistor parasitics beyond
the kit model's own. Only rppd_2x40 went through the kit LVS. The long-channel
variants other than the cell were drawn and checked by DRC but neither
extracted nor simulated from layout, and none of the candidates was run at the
ff corner, which the locked limits do not name. The bench drives A from
sg13g2_inv_4, the assembly's P* inverter, without the A pin of imsep_cwsp_2
beside it, and loads X with 30 fF rather than the AD pin of an extracted
imsep_cwsp_2. The sign-off's delta bench carries that full load. No Monte
Carlo or mismatch run was made.
