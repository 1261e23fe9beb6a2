# Study: c4m-flexcell on the SG13G2 CoreSite row

## 1. Question

Can PDKMaster with c4m-flexcell draw a DRC-clean cell on the row that the
project uses? That row is the kit's CoreSite, which is 3.78 um high with a
0.48 um pitch. To answer this, the library's smallest inverter (`inv_x1`) is
drawn on that row and on the library's own row for this PDK, and both layouts
are checked with the kit's KLayout DRC. The study is not part of CI.

## 2. Run

The study is started from the repository root with
`bash studies/flexcell/run.sh` or `make study-flexcell`. The figures in this
report come from a run on a fresh `build/study-flexcell/`, dated
Tue Dec 22 09:18:57 UTC 2026 by `date`. It took 47.6 s of wall time, including
the venv and the install. The machine had 8 cores (`nproc`), of which the run
used at most 2, because one DRC deck runs at a time and KLayout runs on
2 threads.

The venv uses Python 3.11.7. The following table lists the packages in it.
PDKMaster is pinned to 0.12.1 because both c4m packages ask for
`PDKMaster~=0.12.0` and 0.12.1 is the newest of that series.

| Package                 | Version | Source       |
| ----------------------- | ------- | ------------ |
| PDKMaster               | 0.12.1  | pinned       |
| c4m-flexcell            | 0.4.7   | pinned       |
| c4m-pdk-ihpsg13g2       | 0.1.3   | pinned       |
| c4m-flexio              | 0.4.9   | added by pip |
| pdkmaster-io-klayout    | 0.1.8   | added by pip |
| pdkmaster-io-spice      | 0.1.0   | added by pip |
| klayout (Python module) | 0.30.12 | added by pip |

The DRC is the kit's
`$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py`, run by
`/opt/eda/bin/python3` with KLayout 0.30.8. It is given
`--mp=1 --density_thr=2 --no_density` and uses the default run mode (deep).
This is the kit's main rule set without the density rules. It includes the
extra deck `sg13g2_maximal.drc`, because `--disable_extra_rules` was not
given. Note that `--density_thr` sets the thread count of every deck. For each
cell, 862 rules were checked.

The layouts are written to `build/study-flexcell/gds/*.gds`, the DRC reports
to `build/study-flexcell/drc/*/*_full.lyrdb` and the log to
`build/study-flexcell/run.log`.

## 3. Canvases

c4m-flexcell builds its cell row, the canvas, with
`c4m.flexcell.StdCellCanvas`. c4m-pdk-ihpsg13g2 makes its own canvas,
`stdcellcanvas`, with this call in its `stdcell.py`, and a comment there notes
that a taller cell gives a Metal1 space violation. `draw.py` makes the
CoreSite canvas with the same call, using the values of the kit's
`sg13g2_inv_1`. The table below compares the settings of the two canvases.

| Setting                          | Own canvas | CoreSite canvas |
| -------------------------------- | ---------- | --------------- |
| Cell height (um)                 | 5.31       | 3.78            |
| Pitch (um)                       | 0.80       | 0.48            |
| Metal1 rail width (um)           | 1.12       | 0.22            |
| NWell edge height (um)           | 2.66       | 1.75            |
| Minimum nmos and pmos width (um) | 0.78       | 0.78            |

On the CoreSite canvas the rail width covers only the 0.22 um inside the
cell, and two abutting rows share a 0.44 um rail. The library accepted this
canvas and drew the inverter without an error. No other rail or well values
were tried.

## 4. Results

The table below gives the cell size and the DRC result of each inverter in
the run of Tue Dec 22 09:18:57 UTC 2026.

| Canvas                           | Cell size (um) | Rules checked | Classes violated | Markers |
| -------------------------------- | -------------- | ------------- | ---------------- | ------- |
| CoreSite, 3.78 um, pitch 0.48 um | 1.44 x 3.78    | 862           | 13               | 30      |
| Own, 5.31 um, pitch 0.80 um      | 1.60 x 5.31    | 862           | 0                | 0       |

The architecture plan (its Section 1) expected 11 violated rule classes on
the 3.78 um canvas and a clean own canvas. The own canvas was clean, as
expected. On the CoreSite canvas 13 classes were violated, and 9 of them were
expected. The next table lists the markers of each rule class on the CoreSite
canvas, together with the expectation of the plan.

| Rule class | Markers | Expected by the plan |
| ---------- | ------- | -------------------- |
| Cnt.b      | 1       | no                   |
| Cnt.f      | 2       | yes                  |
| Cnt.g1     | 1       | no                   |
| Cnt.g2     | 1       | no                   |
| CntB.a     | 4       | yes                  |
| CntB.a1    | 2       | yes                  |
| CntB.b2    | 2       | yes                  |
| CntB.d     | 4       | yes                  |
| CntB.h1    | 4       | yes                  |
| CntB.j     | 2       | yes                  |
| Gat.c      | 0       | yes                  |
| LU.a       | 1       | yes                  |
| M1.b       | 4       | no                   |
| M1.c1      | 2       | yes                  |
| pSD.i      | 0       | yes                  |

pSD.i and Gat.c were expected but not violated. Cnt.b, Cnt.g1, Cnt.g2 and
M1.b were violated but not expected. The plan does not give the rail and well
values behind its figure. The difference may come from those values, but this
study did not test that. LU.a, pSD.i and Gat.c are checked by the extra deck
only, which means that the run behind the plan also used the extra deck.

## 5. Conclusion

c4m-flexcell 0.4.7 drew a clean inverter on its own 5.31 um row. On the kit's
3.78 um CoreSite row, its inverter violated 13 rule classes with the values
tried. A DRC rule may never be loosened, and the kit's row is the row that the
cells must abut. The project therefore draws its cells with klayout.db, on the
kit's row and to the kit's rules.
