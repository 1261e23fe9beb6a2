# CWSP characterisation beside the kit's inverters

This file is written by `python -m imsep.characterise.report` from the Liberty files that `make lib`
builds and from the kit's own Liberty files. Do not edit it.

Every figure is read at an input slew of 50 ps and a load of 8 fF, the point of the
Verilog specify delays. The kit's figures are interpolated on straight lines between the points of
its tables. The CWSP arcs are three-state enable arcs: the output starts at the other rail and is
driven once A and AD agree. Delays are taken at 50% and slews from 20% to 80% of the swing.

## 1. Runs

The Liberty files come from the runs in the following table.

| Corner | Cells | ngspice runs | Wall time (s) | Workers | Commit | Date |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 2 | 290 | 22.2 | 8 | 459b285 | 2026-12-22 17:26:23 UTC |
| ss | 2 | 290 | 24.7 | 8 | 459b285 | 2026-12-22 17:26:48 UTC |

## 2. Delay and slew

Delays and slews in ps are given in the following table.

| Cell | Corner | Arc | Rise delay | Fall delay | Rise slew | Fall slew |
| --- | --- | --- | --- | --- | --- | --- |
| imsep_cwsp_1 | tt | A to Y | 39.9 | 39.2 | 22.4 | 19.7 |
| imsep_cwsp_1 | tt | AD to Y | 41.7 | 43.0 | 22.4 | 19.1 |
| imsep_cwsp_2 | tt | A to Y | 36.1 | 35.3 | 18.4 | 16.1 |
| imsep_cwsp_2 | tt | AD to Y | 37.4 | 39.2 | 18.5 | 15.4 |
| sg13g2_inv_1 | tt | A to Y | 51.3 | 47.4 | 46.0 | 36.4 |
| sg13g2_inv_2 | tt | A to Y | 36.0 | 34.2 | 29.5 | 23.8 |
| imsep_cwsp_1 | ss | A to Y | 54.9 | 53.9 | 31.6 | 29.3 |
| imsep_cwsp_1 | ss | AD to Y | 54.3 | 56.9 | 31.1 | 28.9 |
| imsep_cwsp_2 | ss | A to Y | 49.6 | 48.3 | 24.7 | 22.6 |
| imsep_cwsp_2 | ss | AD to Y | 48.6 | 50.8 | 24.1 | 21.8 |
| sg13g2_inv_1 | ss | A to Y | 72.5 | 68.0 | 66.3 | 54.6 |
| sg13g2_inv_2 | ss | A to Y | 50.5 | 48.2 | 40.7 | 34.1 |

The release of each CWSP output, from the input's midpoint until the driver carries under
10% of its current into an output held at half the supply, is given in ps in the following table.

| Cell | Corner | Arc | 0 to Z | 1 to Z |
| --- | --- | --- | --- | --- |
| imsep_cwsp_1 | tt | A to Y | 23.5 | 10.2 |
| imsep_cwsp_1 | tt | AD to Y | 15.1 | 10.9 |
| imsep_cwsp_2 | tt | A to Y | 24.2 | 10.0 |
| imsep_cwsp_2 | tt | AD to Y | 15.3 | 10.2 |
| imsep_cwsp_1 | ss | A to Y | 43.7 | 19.0 |
| imsep_cwsp_1 | ss | AD to Y | 29.7 | 45.3 |
| imsep_cwsp_2 | ss | A to Y | 44.1 | 18.2 |
| imsep_cwsp_2 | ss | AD to Y | 30.3 | 46.3 |

## 3. Capacitance, energy and leakage

Pin capacitances in fF are given in the following table. The CWSP output's is taken with its driver off.

| Cell | Corner | A | AD | Y |
| --- | --- | --- | --- | --- |
| imsep_cwsp_1 | tt | 14.96 | 14.68 | 15.52 |
| imsep_cwsp_2 | tt | 29.84 | 29.12 | 30.61 |
| sg13g2_inv_1 | tt | 2.87 | - | - |
| sg13g2_inv_2 | tt | 5.67 | - | - |
| imsep_cwsp_1 | ss | 14.25 | 14.08 | 15.59 |
| imsep_cwsp_2 | ss | 28.42 | 27.91 | 30.70 |
| sg13g2_inv_1 | ss | 2.70 | - | - |
| sg13g2_inv_2 | ss | 5.34 | - | - |

Internal energy in fJ, rise plus fall, is given in the following table. An output's energy is named
by the pin that switches it, and an input's own energy is that of a move which leaves the output standing.

| Cell | Corner | Rise plus fall energy |
| --- | --- | --- |
| imsep_cwsp_1 | tt | Y from A 21.06, A 2.65, Y from AD 25.64, AD -6.39 |
| imsep_cwsp_2 | tt | Y from A 41.53, A 5.26, Y from AD 50.15, AD -12.79 |
| sg13g2_inv_1 | tt | Y from A 3.25 |
| sg13g2_inv_2 | tt | Y from A 5.29 |
| imsep_cwsp_1 | ss | Y from A 16.99, A 2.26, Y from AD 19.76, AD -4.25 |
| imsep_cwsp_2 | ss | Y from A 33.42, A 4.47, Y from AD 38.38, AD -8.58 |
| sg13g2_inv_1 | ss | Y from A 2.74 |
| sg13g2_inv_2 | ss | Y from A 4.35 |

Leakage in pW by state is given in the following table. A CWSP state with A and AD apart is the mean of Y held
low and high.

| Cell | Corner | Leakage by state |
| --- | --- | --- |
| imsep_cwsp_1 | tt | !A&!AD 286.7, A&AD 355.1, !A&AD 433.8, A&!AD 404.4 |
| imsep_cwsp_2 | tt | !A&!AD 573.4, A&AD 710.2, !A&AD 867.6, A&!AD 808.9 |
| sg13g2_inv_1 | tt | A&!Y 82.5, !A&Y 43.5 |
| sg13g2_inv_2 | tt | A&!Y 164.8, !A&Y 87.1 |
| imsep_cwsp_1 | ss | !A&!AD 241.5, A&AD 1764.3, !A&AD 2031.8, A&!AD 2598.2 |
| imsep_cwsp_2 | ss | !A&!AD 483.0, A&AD 3528.6, !A&AD 4063.6, A&!AD 5196.4 |
| sg13g2_inv_1 | ss | A&!Y 477.8, !A&Y 135.3 |
| sg13g2_inv_2 | ss | A&!Y 955.4, !A&Y 270.3 |
