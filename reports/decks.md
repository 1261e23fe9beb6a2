# Hardening decks

The separation and structure decks read each cell's GDS and LEF, start from one extraction with the kit's LVS derivations, and mark every violation in a KLayout marker database. The figures below are from `signoff run signoff/imsep.toml` (`.ci/run` on a clean clone at df57848, 2 cores, empty HOME), verdict OPEN. This file is written by `make report-decks` (`imsep/decks/report.py`) from that run's report.json and the decks' summaries.

## 1. Figures

The specification rows of the decks are given in the following table.

| Row              | Result                                                     |
|------------------|------------------------------------------------------------|
| sep_rdff         | pass: 5.111 um (at least 2.5) at tt; 2 values from 5.111 to 5.111 |
| sep_tmr          | fail: 2 of 2 runs gave no value: at tt, no line 'tmrdff_min_um = number' was printed (only: rdff_min_um); see build/signoff/imsep/spec/separation/tt/command.log |
| structure_rdff   | pass: 0 count (at most 0) at tt; 2 values from 0 to 0 |
| structure_tmrdff | fail: 2 of 2 runs gave no value: at tt, no line 'tmrdff_faults = number' was printed (only: rdff_faults, single_faults); see build/signoff/imsep/spec/structure/tt/command.log |
| structure_single | pass: 0 count (at most 0) at tt; 2 values from 0 to 0 |

## 2. Markers

The markers of each cell are given in the following table, from the run at tt (the run at ss gives the same figures). Each deck writes `NAME.lyrdb` and `NAME.json` beside its log.

| Deck       | Cell          | Markers | Categories | Extraction made |
|------------|---------------|---------|------------|-----------------|
| separation | imsep_rdff_1  |       0 | none | earlier, read from the cache |
| structure  | imsep_cwsp_1  |       0 | none | 0.45 s (ss) |
| structure  | imsep_cwsp_2  |       0 | none | 0.46 s (ss) |
| structure  | imsep_dly_1   |       0 | none | 0.40 s (ss) |
| structure  | imsep_rdff_1  |       0 | none | earlier, read from the cache |

## 3. Not checked

The decks state what they did not check:

- pairs of opposite polarity are not checked.
- imsep_cwsp_1 holds no redundant group in the hardening spec, so its drains are not checked.
- imsep_cwsp_2 holds no redundant group in the hardening spec, so its drains are not checked.
- imsep_dly_1 holds no redundant group in the hardening spec, so its drains are not checked.
- imsep_cwsp_1 is single height: its rails, rail keep-out and tap strips are checked; the site, size, LEF pins and edge zones are checked on double-height cells only.
- imsep_cwsp_2 is single height: its rails, rail keep-out and tap strips are checked; the site, size, LEF pins and edge zones are checked on double-height cells only.
- imsep_dly_1 is single height: its rails, rail keep-out and tap strips are checked; the site, size, LEF pins and edge zones are checked on double-height cells only.
