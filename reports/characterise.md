# Characterisation beside the kit's own cells

This file is written by `python -m imsep.characterise.report` from the Liberty files that `make lib`
builds and from the kit's own Liberty files. Do not edit it.

Every figure is read at an input slew of 50 ps and a load of 8 fF, the point of the
Verilog specify delays. The kit's figures are interpolated on straight lines between the points of
its tables. The CWSP arcs are three-state enable arcs: the output starts at the other rail and is
driven once A and AD agree. The kit's sg13g2_dlygate4sd3_1 stands beside imsep_dly_1, and its
inverters beside the CWSP cells. Delays are taken at 50% and slews from 20% to 80% of the swing.

## 1. Runs

The Liberty files come from the runs in the following table.

| Corner | Cells | ngspice runs | Wall time (s) | Workers | Commit | Date |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 3 | 341 | 24.5 | 4 | 549be73 | 2026-12-22 19:50:06 UTC |
| ss | 3 | 341 | 24.8 | 4 | 549be73 | 2026-12-22 19:50:31 UTC |

## 2. Delay and slew

Delays and slews in ps are given in the following table.

| Cell | Corner | Arc | Rise delay | Fall delay | Rise slew | Fall slew |
| --- | --- | --- | --- | --- | --- | --- |
| imsep_cwsp_1 | tt | A to Y | 39.9 | 39.2 | 22.4 | 19.7 |
| imsep_cwsp_1 | tt | AD to Y | 41.7 | 43.0 | 22.4 | 19.1 |
| imsep_cwsp_2 | tt | A to Y | 36.1 | 35.3 | 18.4 | 16.1 |
| imsep_cwsp_2 | tt | AD to Y | 37.4 | 39.2 | 18.5 | 15.4 |
| imsep_dly_1 | tt | A to X | 453.8 | 476.6 | 32.8 | 31.4 |
| sg13g2_inv_1 | tt | A to Y | 51.3 | 47.4 | 46.0 | 36.4 |
| sg13g2_inv_2 | tt | A to Y | 36.0 | 34.2 | 29.5 | 23.8 |
| sg13g2_dlygate4sd3_1 | tt | A to X | 385.8 | 400.7 | 54.1 | 52.7 |
| imsep_cwsp_1 | ss | A to Y | 54.9 | 53.9 | 31.6 | 29.3 |
| imsep_cwsp_1 | ss | AD to Y | 54.3 | 56.9 | 31.1 | 28.9 |
| imsep_cwsp_2 | ss | A to Y | 49.6 | 48.3 | 24.7 | 22.6 |
| imsep_cwsp_2 | ss | AD to Y | 48.6 | 50.8 | 24.1 | 21.8 |
| imsep_dly_1 | ss | A to X | 753.6 | 748.0 | 51.5 | 51.6 |
| sg13g2_inv_1 | ss | A to Y | 72.5 | 68.0 | 66.3 | 54.6 |
| sg13g2_inv_2 | ss | A to Y | 50.5 | 48.2 | 40.7 | 34.1 |
| sg13g2_dlygate4sd3_1 | ss | A to X | 595.7 | 626.0 | 87.1 | 84.8 |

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

Areas and pin capacitances in fF are given in the following table. The CWSP output's capacitance is
taken with its driver off.

| Cell | Corner | Area (um2) | Pin capacitance |
| --- | --- | --- | --- |
| imsep_cwsp_1 | tt | 32.66 | A 14.96, AD 14.68, Y 15.52 |
| imsep_cwsp_2 | tt | 58.06 | A 29.84, AD 29.12, Y 30.61 |
| imsep_dly_1 | tt | 21.77 | A 9.94 |
| sg13g2_inv_1 | tt | 5.44 | A 2.87 |
| sg13g2_inv_2 | tt | 7.26 | A 5.67 |
| sg13g2_dlygate4sd3_1 | tt | 16.33 | A 1.50 |
| imsep_cwsp_1 | ss | 32.66 | A 14.25, AD 14.08, Y 15.59 |
| imsep_cwsp_2 | ss | 58.06 | A 28.42, AD 27.91, Y 30.70 |
| imsep_dly_1 | ss | 21.77 | A 9.33 |
| sg13g2_inv_1 | ss | 5.44 | A 2.70 |
| sg13g2_inv_2 | ss | 7.26 | A 5.34 |
| sg13g2_dlygate4sd3_1 | ss | 16.33 | A 1.42 |

Internal energy in fJ, rise plus fall, is given in the following table. An output's energy is named
by the pin that switches it, and an input's own energy is that of a move which leaves the output standing.

| Cell | Corner | Rise plus fall energy |
| --- | --- | --- |
| imsep_cwsp_1 | tt | Y from A 21.06, A 2.65, Y from AD 25.64, AD -6.39 |
| imsep_cwsp_2 | tt | Y from A 41.53, A 5.26, Y from AD 50.15, AD -12.79 |
| imsep_dly_1 | tt | X from A 45.26 |
| sg13g2_inv_1 | tt | Y from A 3.25 |
| sg13g2_inv_2 | tt | Y from A 5.29 |
| sg13g2_dlygate4sd3_1 | tt | X from A 41.77 |
| imsep_cwsp_1 | ss | Y from A 16.99, A 2.26, Y from AD 19.76, AD -4.25 |
| imsep_cwsp_2 | ss | Y from A 33.42, A 4.47, Y from AD 38.38, AD -8.58 |
| imsep_dly_1 | ss | X from A 35.65 |
| sg13g2_inv_1 | ss | Y from A 2.74 |
| sg13g2_inv_2 | ss | Y from A 4.35 |
| sg13g2_dlygate4sd3_1 | ss | X from A 32.57 |

Leakage in pW by state is given in the following table. A CWSP state with A and AD apart is the mean of Y held
low and high.

| Cell | Corner | Leakage by state |
| --- | --- | --- |
| imsep_cwsp_1 | tt | !A&!AD 286.7, A&AD 355.1, !A&AD 433.8, A&!AD 404.4 |
| imsep_cwsp_2 | tt | !A&!AD 573.4, A&AD 710.2, !A&AD 867.6, A&!AD 808.9 |
| imsep_dly_1 | tt | !A 490.7, A 443.9 |
| sg13g2_inv_1 | tt | A&!Y 82.5, !A&Y 43.5 |
| sg13g2_inv_2 | tt | A&!Y 164.8, !A&Y 87.1 |
| sg13g2_dlygate4sd3_1 | tt | !A&!X 409.8, A&X 389.9 |
| imsep_cwsp_1 | ss | !A&!AD 241.5, A&AD 1764.3, !A&AD 2031.8, A&!AD 2598.2 |
| imsep_cwsp_2 | ss | !A&!AD 483.0, A&AD 3528.6, !A&AD 4063.6, A&!AD 5196.4 |
| imsep_dly_1 | ss | !A 2201.3, A 1733.7 |
| sg13g2_inv_1 | ss | A&!Y 477.8, !A&Y 135.3 |
| sg13g2_inv_2 | ss | A&!Y 955.4, !A&Y 270.3 |
| sg13g2_dlygate4sd3_1 | ss | !A&!X 1928.6, A&X 1694.1 |
