# Characterisation beside the kit's own cells

This file is written by `python -m imsep.characterise.report` from the Liberty files that `make lib`
builds and from the kit's own Liberty files. Do not edit it.

Every figure is read at an input slew of 50 ps and a load of 8 fF, the point of the
Verilog specify delays. The kit's figures are interpolated on straight lines between the points of
its tables. A CWSP output follows !A while A and AD agree and keeps its value while they differ.
Its arcs are negative-unate combinational arcs, each measured with the output starting at the other
rail and driven once A and AD agree. The kit's sg13g2_dlygate4sd3_1 stands beside imsep_dly_1, and
its inverters beside the CWSP cells. Delays are taken at 50% and slews from 20% to 80% of the swing.

## 1. Runs

The Liberty files come from the runs in the following table.

| Corner | Cells | ngspice runs | Wall time (s) | Workers | Commit | Date |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 3 | 301 | 27.3 | 8 | 2b3ca24 | 2026-12-23 11:39:00 UTC |
| ss | 3 | 301 | 25.3 | 8 | 2b3ca24 | 2026-12-23 11:39:25 UTC |

## 2. Delay and slew

Delays and slews in ps are given in the following table.

| Cell | Corner | Arc | Rise delay | Fall delay | Rise slew | Fall slew |
| --- | --- | --- | --- | --- | --- | --- |
| imsep_cwsp_1 | tt | A to Y | 98.7 | 88.9 | 105.2 | 95.2 |
| imsep_cwsp_1 | tt | AD to Y | 100.9 | 93.7 | 105.2 | 95.3 |
| imsep_cwsp_2 | tt | A to Y | 86.9 | 78.0 | 87.9 | 79.6 |
| imsep_cwsp_2 | tt | AD to Y | 88.9 | 82.8 | 87.9 | 79.5 |
| imsep_dly_1 | tt | A to X | 453.8 | 476.6 | 32.8 | 31.4 |
| sg13g2_inv_1 | tt | A to Y | 51.3 | 47.4 | 46.0 | 36.4 |
| sg13g2_inv_2 | tt | A to Y | 36.0 | 34.2 | 29.5 | 23.8 |
| sg13g2_dlygate4sd3_1 | tt | A to X | 385.8 | 400.7 | 54.1 | 52.7 |
| imsep_cwsp_1 | ss | A to Y | 141.3 | 130.4 | 152.8 | 147.1 |
| imsep_cwsp_1 | ss | AD to Y | 142.8 | 136.2 | 152.8 | 147.1 |
| imsep_cwsp_2 | ss | A to Y | 123.6 | 113.2 | 127.4 | 122.6 |
| imsep_cwsp_2 | ss | AD to Y | 124.7 | 118.9 | 127.4 | 122.7 |
| imsep_dly_1 | ss | A to X | 753.6 | 748.0 | 51.5 | 51.6 |
| sg13g2_inv_1 | ss | A to Y | 72.5 | 68.0 | 66.3 | 54.6 |
| sg13g2_inv_2 | ss | A to Y | 50.5 | 48.2 | 40.7 | 34.1 |
| sg13g2_dlygate4sd3_1 | ss | A to X | 595.7 | 626.0 | 87.1 | 84.8 |

## 3. Capacitance, energy and leakage

Areas and input pin capacitances in fF are given in the following table. No output carries a
capacitance, as its own load is in its delay tables.

| Cell | Corner | Area (um2) | Pin capacitance |
| --- | --- | --- | --- |
| imsep_cwsp_1 | tt | 48.99 | A 15.01, AD 14.94 |
| imsep_cwsp_2 | tt | 85.28 | A 29.96, AD 29.80 |
| imsep_dly_1 | tt | 21.77 | A 9.94 |
| sg13g2_inv_1 | tt | 5.44 | A 2.87 |
| sg13g2_inv_2 | tt | 7.26 | A 5.67 |
| sg13g2_dlygate4sd3_1 | tt | 16.33 | A 1.50 |
| imsep_cwsp_1 | ss | 48.99 | A 14.31, AD 14.39 |
| imsep_cwsp_2 | ss | 85.28 | A 28.55, AD 28.68 |
| imsep_dly_1 | ss | 21.77 | A 9.33 |
| sg13g2_inv_1 | ss | 5.44 | A 2.70 |
| sg13g2_inv_2 | ss | 7.26 | A 5.34 |
| sg13g2_dlygate4sd3_1 | ss | 16.33 | A 1.42 |

Internal energy in fJ, rise plus fall, is given in the following table. An output's energy is named
by the pin that switches it, and an input's own energy is that of a move which leaves the output standing.

| Cell | Corner | Rise plus fall energy |
| --- | --- | --- |
| imsep_cwsp_1 | tt | Y from A 120.33, A 4.99, Y from AD 126.25, AD -2.14 |
| imsep_cwsp_2 | tt | Y from A 210.35, A 9.80, Y from AD 221.89, AD -5.10 |
| imsep_dly_1 | tt | X from A 45.26 |
| sg13g2_inv_1 | tt | Y from A 3.25 |
| sg13g2_inv_2 | tt | Y from A 5.29 |
| sg13g2_dlygate4sd3_1 | tt | X from A 41.77 |
| imsep_cwsp_1 | ss | Y from A 92.43, A 4.08, Y from AD 96.55, AD -0.80 |
| imsep_cwsp_2 | ss | Y from A 161.75, A 8.06, Y from AD 169.70, AD -2.10 |
| imsep_dly_1 | ss | X from A 35.65 |
| sg13g2_inv_1 | ss | Y from A 2.74 |
| sg13g2_inv_2 | ss | Y from A 4.35 |
| sg13g2_dlygate4sd3_1 | ss | X from A 32.57 |

Leakage in pW by state is given in the following table. A CWSP state with A and AD apart is taken
with Y floating at its DC operating point, to which a held Y drifts by leakage.

| Cell | Corner | Leakage by state |
| --- | --- | --- |
| imsep_cwsp_1 | tt | !A&!AD 2220.7, A&AD 738.1, !A&AD 333.5, A&!AD 331.7 |
| imsep_cwsp_2 | tt | !A&!AD 3806.1, A&AD 1355.3, !A&AD 655.3, A&!AD 652.4 |
| imsep_dly_1 | tt | !A 490.7, A 443.9 |
| sg13g2_inv_1 | tt | A&!Y 82.5, !A&Y 43.5 |
| sg13g2_inv_2 | tt | A&!Y 164.8, !A&Y 87.1 |
| sg13g2_dlygate4sd3_1 | tt | !A&!X 409.8, A&X 389.9 |
| imsep_cwsp_1 | ss | !A&!AD 700.4, A&AD 1870.8, !A&AD 970.3, A&!AD 1038.2 |
| imsep_cwsp_2 | ss | !A&!AD 1256.5, A&AD 3708.0, !A&AD 1852.4, A&!AD 1986.5 |
| imsep_dly_1 | ss | !A 2201.3, A 1733.7 |
| sg13g2_inv_1 | ss | A&!Y 477.8, !A&Y 135.3 |
| sg13g2_inv_2 | ss | A&!Y 955.4, !A&Y 270.3 |
| sg13g2_dlygate4sd3_1 | ss | !A&!X 1928.6, A&X 1694.1 |
