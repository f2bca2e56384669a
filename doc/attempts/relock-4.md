# relock, attempt 4

## Cause looked at

Attempt 3 left -45 MHz of drift at tt. The PMOS pair still gives most of it, so the pair was made smaller again.

## Change

As attempt 3 with RG at L 8 um, but MP1 and MP2 at W 64 um, nf 16, and CM at 12 x 12 um.

## Run

Drift deck (`benches/tuning_curve.sp` points 7 and 8, band 13, trim 4, vctrl = vmid), `benches/cells/vco_startup.sp`, and `benches/cells/vco_tune.sp` at the bank ends (band 0 at vctrl 1.3 V at ss, band 31 at vctrl 0.4 V at ff, the later reading), outside sign-off, schematic. The design as it stands gives 4.524 and 3.484 GHz at the same two points.

| Corner | Drift (MHz) | Start-up gain, band 0 / 31 | Tail current, trim 0 / 15 (mA) | Bank end (GHz) |
|---|---|---|---|---|
| tt | -40.4 | 3.41 / 1.86 | 1.50 / 3.26 | |
| ss | -10.3 | 2.52 / 1.22 | 1.32 / 2.87 | high 4.586 |
| ff | -13.9 | 4.81 / 2.98 | 1.87 / 4.10 | low 3.603 |

The band overlap and the oxide stress of the coupled PMOS gates were not run.

## Result

The drift is at the 40 MHz aim at tt and well inside it at ss and ff, and the bank ends keep their margins (bank_low at most 3.84 GHz, bank_high at least 4.00 GHz). The start-up gain at trim 0 falls further, to 1.86 at tt and 1.22 at ss at band 31, against 2.23 and 1.42 now. Not kept, because the start-up aim is missed.

The trade is the complementary pair's own. At trim 0 the gain is set by the pair's gm at a fixed tail current, and the PMOS gets its gm from a large W/L, which brings a gate capacitance that follows its threshold. A gain of 2 at ss and band 31 needs about 40 % more gm than the present design has, so the tail current at trim 0 must rise, whatever the pair. That moves the whole trim range up. It must be checked against the trimmed amplitude at ff with the blocks bench before it can be chosen.
