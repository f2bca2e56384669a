# relock, attempt 5

## Cause looked at

Attempt 4 met the drift aim within 0.4 MHz but left the start-up gain at trim 0 below 2 at tt and ss. This attempt measures how much tail current at trim 0 the gain of 2 would cost.

## Change

As attempt 4, with the fixed tail device MTB widened from W 216 um (nf 9) to W 432 um (nf 18) or W 528 um (nf 22). The trim slices were not changed.

## Run

`benches/cells/vco_startup.sp` at tt, ss and ff, outside sign-off, schematic. The drift was not run.

| MTB | Corner | Start-up gain, band 0 / 31 | Tail current, trim 0 / 15 (mA) |
|---|---|---|---|
| 432 um | tt | 5.19 / 2.84 | 2.68 / 4.15 |
| 432 um | ss | 3.94 / 1.90 | 2.36 / 3.65 |
| 432 um | ff | 7.14 / 4.43 | 3.35 / 5.26 |
| 528 um | tt | 5.77 / 3.15 | 3.15 / 4.49 |
| 528 um | ss | 4.41 / 2.13 | 2.78 / 3.95 |
| 528 um | ff | 7.89 / 4.89 | 3.95 / 5.72 |

## Result

A gain of 2 at ss and band 31 needs about 2.8 mA at trim 0, twice the 1.33 mA of the present design. At ff the lowest code would then draw 3.95 mA, close to the highest code of the present design (4.51 mA), so the lowest code at ff would carry more current than most codes carry today, and the trim may not reach 0.9 V there. The trimmed amplitude and the power were not run. Not kept. In these runs no version of the core met the drift aim and the start-up aim at trim 0 together at similar power.
