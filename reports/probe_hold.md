# Probe: CWSP hold with capacitors on Y

This file is written by `make probe-hold` (`probes/hold/run.py`). Do not edit it.

The probe runs the measurement of the `cwsp_hold` bench (`imsep.strike.hold`) on the extracted
elements with MOS capacitors added on Y: an NMOS with its source, drain and bulk on VSS, which holds
charge while Y is high, and a PMOS on VDD, which holds it while Y is low. Both have a channel length
of 1 um and are schematic devices, so their wiring and diffusion are not extracted. The kit
cells are the kit's schematics, where the bench uses their extracted layouts. Each glitch on A is as
wide as the delay of its leading edge through the extracted imsep_dly_1, as in the bench.

## 1. Run

The run started on 2026-12-22 21:00:35 UTC, at commit ee07511, clean tree, with 6 ngspice processes at a time, and
took 60 s.

## 2. Droops

The droops of Y in percent of VDD, Y held high / Y held low, are given in the following table, with
the gate areas in um2 of the NMOS / PMOS capacitors of each element. The limit is 10%.

| Variant | Corner | imsep_cwsp_1 capacitors | imsep_cwsp_2 capacitors | imsep_cwsp_1 droop | imsep_cwsp_2 droop |
| --- | --- | --- | --- | --- | --- |
| as drawn | tt | 0 / 0 | 0 / 0 | 23.8 / 39.0 | 29.4 / 50.9 |
| as drawn | ss | 0 / 0 | 0 / 0 | 24.1 / 40.7 | 30.1 / 53.0 |
| capacitors A | tt | 2 / 5 | 3 / 6 | 8.3 / 5.1 | 10.1 / 7.2 |
| capacitors A | ss | 2 / 5 | 3 / 6 | 8.5 / 5.2 | 10.0 / 7.8 |
| capacitors B | tt | 2.5 / 6 | 4 / 8 | 7.4 / 4.5 | 8.7 / 5.8 |
| capacitors B | ss | 2.5 / 6 | 4 / 8 | 7.5 / 4.6 | 8.7 / 6.0 |
