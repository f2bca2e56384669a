# logic_bench, attempt 2

## Cause looked at

standby_drift failed at every corner because the chosen band moved by -215 to -355 MHz between the temperature extremes at fixed codes, more than one band step, so a wake at the other extreme could not relock without a search. Attempt 1 had left that cause alone.

## Change

The oscillator core was redesigned (relock attempt 6 and the design notes): a pfet_01v8 pair of W 64 um with AC-coupled gates on a stiff bias, a MIM across the tank, a tail mirrored from the bias block's `ibias_vco` with a 1.0 mA share and 0.15 mA a code, varactor gate biases referred to ground, and the filter resistor lowered by a tenth for the higher gain. `make parameters` was run again, so `model/corners.json` carries the new drift.

## Run

`python3 tests/logic/bench.py` with the regenerated `model/corners.json` (model). The drift is `drift_hz` of the `blocks` bench (schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| drift at fixed codes, -40 to 125 C, before (MHz) | -293 | -355 | -215 |
| drift, after (MHz) | -27.9 | -34.3 | -24.6 |
| standby_drift, before | fails | fails | fails |
| standby_drift, after | passes | passes | passes |

failures went from 3 to 1. The one left is beyond_bank at ff with a 150 MHz reference: the new core's bank reaches 4.986 GHz at ff, so a 4.800 GHz target lies inside the bank, the case's own check reports that the reference is not beyond the bank, and the search locks. The case stays as written.

## Result

standby_drift passes at every corner. logic_bench is still missed by the one beyond_bank case.
