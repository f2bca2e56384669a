# logic_bench, attempt 3

## Cause looked at

The bench failed 3 of 42 cases: beyond_bank at ff (150 MHz), divider_phases at ss and reference_step at ss. The review of the logic, model and corners also found faults that the bench did not hold (D11, D16, D17, D22, D25, D26): the retrim could undo the search, lock was held 174 ppm off, a stopped reference was never flagged, standby during the retrim woke at 1.1 to 1.4 V of amplitude, and LOCK_WINDOW at 0 or 1 hung the sequencer.

## Change

- Logic: the last band decision at the kept trim (state DECIDE), codes valid only when it ends, standby from every state, lock from the phase check beside the detector (`cells/phase_check.sch`), a reference-loss check on fb that cuts `cp_en` and `out_en`, clamped window registers, and a bias wait of 96 logic cycles.
- Model: the trim's pull, the temperature drift, the phase check's bit and a held reference; search windows in reference cycles.
- Parameters: the bank table read at 0.35 to 1.40 V with a longer wait after the two largest bank bits switch off, which gave band 9 at ss 18 MHz low before; the pump in its real load.
- Bench: 45 new cases (standby in seven states, the reference held low and high, a temperature ramp, relock over every temperature change, window registers at 0, 1 and 2046, and the review's trim pull); divider_phases takes the band at the release, after the decision.

## Run

`python3 tests/logic/bench.py` with `model/corners.json` from `make parameters` (model), 188.8 CPU seconds.

| Figure | before | after |
|---|---|---|
| cases | 42 | 87 |
| failures | 3 (beyond_bank ff, divider_phases ss, reference_step ss) | 1 (beyond_bank ff) |

beyond_bank at ff stays a listed miss: the bank at ff reaches past 4.8 GHz, so a 150 MHz reference is not beyond it.
