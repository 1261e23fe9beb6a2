# Design review: coverage in the project

The design review of the plan lists ten findings (R1 to R10) and the fix made in the plan for each. This table gives, for each finding, the test or run of the project that covers it now, or says that it is still open and which row of `signoff/pending` holds it. Only the CWSP cells are built so far, so most findings wait for parts that are not drawn yet.

## 1. Findings

The findings and their coverage are listed in the following table.

| No. | Finding, in short | Covered by | Status |
|-----|-------------------|------------|--------|
| R1  | Guard rings could not be drawn with full-width pSD | The template's edge-zone bands are used by both CWSP cells, which pass kit DRC and `abutment` in `signoff run`. Rings, `imsep_tmrdff_1` and the structure deck are not built. | open: `plan:cell:imsep_tmrdff_1`, `plan:deck:guardring`, `plan:deck:structure`, `imsep:spec:ring_tmr` |
| R2  | Decks reading nets from the kit's LVS crash on device faults | Nothing yet. The shared `klayout.db` extraction is not written. | open: `plan:deck:extraction`, `plan:fault:copy_width` |
| R3  | The wide-glitch fault could not fail | Nothing yet. `imsep_dly_1` and the hold bench are not built. | open: `plan:bench:cwsp_hold`, `plan:fault:wide_glitch` |
| R4  | DFF1 reset to 1 made a recompute after reset | Nothing yet. The block is not built. | open: `plan:block:reset_bench` |
| R5  | The block used neither `imsep_cwsp_1` nor `imsep_maj3_1` | Nothing yet. The block is not built. | open: `imsep:routed:run` |
| R6  | `cw_strike` needs about 16 um per series PMOS | `imsep_cwsp_2` is drawn with 16.03 um per series PMOS and 8.04 um per series NMOS, and `imsep_cwsp_1` with half. The strike probe on the extracted cells (`make probe-strike`, `reports/probe_strike.md`) gives the critical charge at ss. The `cw_strike` bench is not written. | partly: `imsep:spec:cw_strike`, `plan:bench:cw_strike` |
| R7  | The strike campaign ran twice | No campaign runs yet. Only the probe exists, and it is outside CI. | open: `plan:bench:qcrit`, `plan:report:strike` |
| R8  | Characterisation came to about 20,000 runs | The characteriser is the next issue. | open: `plan:build:characterise` |
| R9  | STA padded the checker's inputs | Nothing yet. The block is not built. | open: `plan:block:rtl` |
| R10 | KLayout runs took half the hour | `.ci/run` prints the time of each stage with the number of cores. The decks are not written. | open: `plan:deck:extraction` |

The review also asked for [[rebuilt]] pairs for the site LEF and the generated Verilog. The pair for the cell LEFs (`lef/*.lef` against `build/lef/*.lef`) is in `signoff/imsep.toml`. The site LEF (`plan:view:imsep_dh`) and the generated Verilog (`plan:build:verilog_specify`) are not written yet.
