# CWSP hold: what sets the droop

This file is written by `bash studies/cwsp_hold/run.sh` (commit 2b3ca24, uncommitted changes, 2026-12-23) from the `cwsp_hold` bench run at tt that `signoff sim` makes and from ngspice runs of the same decks (`imsep.strike.hold`) with the P* input pulse moved.

## 1. Past the rail and toward the other rail

The largest move of Y in the bench's last run is split in the following table, in percent of VDD: past the held rail (above VDD for Y held high, below ground for Y held low) and toward the other rail. The bench's droop is the larger of the two.

| Element | Y held | Glitch width at A (ps) | Past the rail (%) | Toward the other rail (%) | Bench droop (%) |
|---------|--------|------------------------|-------------------|---------------------------|-----------------|
| imsep_cwsp_1 | high | 462.0 | 7.26 | 3.41 | 7.26 |
| imsep_cwsp_1 | low | 478.0 | 5.81 | 4.82 | 5.81 |
| imsep_cwsp_2 | high | 484.4 | 8.08 | 3.46 | 8.07 |
| imsep_cwsp_2 | low | 501.9 | 6.44 | 6.01 | 6.44 |

## 2. Droop against the glitch width

The droop of each element and state, in percent of VDD, is given in the following table for P* input pulses moved from the bench's calibrated ones, with the glitch width at A that each gives. The delay of the leading edge through imsep_dly_1 (delta) is the width that the bench sets.

| Element | Y held | delta (ps) | -20 ps | -10 ps | -5 ps | +0 ps | +5 ps | +10 ps |
|---------|--------|------------|----------|----------|----------|----------|----------|----------|
| imsep_cwsp_1 | high | 462.0 | 4.32 at 442 | 5.36 at 452 | 6.36 at 457 | 7.26 at 462 | 8.01 at 467 | 8.60 at 472 |
| imsep_cwsp_1 | low | 478.0 | 5.05 at 458 | 4.83 at 468 | 5.22 at 473 | 5.81 at 478 | 6.29 at 483 | 6.64 at 488 |
| imsep_cwsp_2 | high | 484.4 | 4.84 at 464 | 6.52 at 474 | 7.33 at 479 | 8.08 at 484 | 8.72 at 490 | 9.25 at 495 |
| imsep_cwsp_2 | low | 501.9 | 6.05 at 481 | 5.87 at 492 | 5.99 at 497 | 6.44 at 502 | 6.83 at 507 | 7.16 at 512 |

Each entry is the droop in percent at the glitch width in ps.
