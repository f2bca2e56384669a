# model_agreement, attempt 1

## Cause looked at

The agreement figure was the largest difference between the model's phase-error trace and the transistor run's, over the run's largest error. It passed half the loop gain at ff (18.9 %) and 1.5 times the gain at ff (18.4 %), so it could not catch a wrong gain (design review, D13). The pump gain deck also held vctrl with a source.

## Change

The row's figure `model_error_pct` is now 100 times the distance from 1 of the model's pump current scale that fits the transistor trace best by least squares (`sim/loop_compare.gain_scale`, whose tests read 50 % for traces made at half and at 1.5 times the gain). The trace difference is printed beside it as `model_trace_difference_pct`. The pump's gain and offset are read into the filter and the running oscillator's vctrl load (`benches/pump_load.sp`).

## Run

`signoff sim signoff/boctide.toml loop` at tt, ss and ff on the change before it was merged (schematic transistor run against the model):

| Figure | tt | ss | ff |
|---|---|---|---|
| best pump current scale | 0.796 | 0.863 | 0.858 |
| gain fit (%), the row's figure | 20.4 | 13.7 | 14.2 |
| trace difference (%) | 8.7 | 8.1 | 6.6 |

These runs missed at tt. The transistor step starts with the feedback about 1.5 ns early, and on down pulses of 1.5 ns the pump gives 441 uA at tt where the model's small-signal current is 514 uA (design notes, Transistor loop slower than the model after a phase step). The filter resistor was then raised to 5.7 kOhm for the bandwidth window (design notes, Bandwidth at the floor with the pump in its real load), and `make parameters` was run again. The CI run of that commit (`.ci/run` on a clean clone, `loop` bench, schematic against the model) gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| best pump current scale | 0.807 | 0.861 | 0.857 |
| gain fit (%), the row's figure | 19.3 | 13.9 | 14.3 |
| trace difference (%) | 9.4 | 8.3 | 6.8 |

The row is met at every corner, at tt by 0.7 %. The pump's lower current on long down pulses still stands, and a model of the pump's current on long pulses, measured on both signs, would take the margin back.
