# model_agreement, attempt 2

## Cause looked at

With the drawn divider's extraction in every bench, `make parameters` moved the ss lock from band 10 to band 9, whose lock point is 0.68 V instead of about 0.9 V. The CI run of 1b8730e gave a gain fit of 21.0, 21.4 and 14.5 % at tt, ss and ff (best pump current scales 0.790, 0.786 and 0.855, trace differences 9.3, 11.0 and 6.8 %, `loop` bench, schematic transistor run with the extracted divider against the model), so the row was missed at tt and ss. The transistor step starts with fb about 1 ns early, and at ss its first down pulses take vctrl from 0.68 to 0.34 V.

One pulse at each of six widths (0.1 to 2 ns, both signs), from the band's lock point into the filter, the sense filter and comparators and a kit MIM for the varactors' shunt (`benches/pump_pulse.sp`, run by hand at tt, ss and ff with the loop bench's lock point and vctrl load), gives the pump's charge against the pulse's width. Its slope over the small-signal current falls on down pulses to 0.93 to 0.94 after 0.5 ns, 0.89 to 0.91 after 1 ns and 0.84 after 1.5 ns at every corner. Up pulses keep 0.97 to 0.99 at tt and ss, and fall to 0.84 at ff.

## Change

The model scales its pump current during a pulse by a factor of the pulse's age, one table for each sign (`pump_pulse_age_s`, `pump_up_factor`, `pump_down_factor`), and splits its segments at those ages. The parameter set measures the tables with `benches/pump_pulse.sp` (`sim/loop_measure.pulse_factors`, with tests of a linear pump, each sign's own table in both orders, any order of points and five bad inputs), and `make parameters` wrote them into `model/corners.json`.

## Run

The new model on the transistor traces of the CI run of 1b8730e, with that run's parameter sets and the factors measured by hand (model, schematic transistor run):

| Figure | tt | ss | ff |
|---|---|---|---|
| best pump current scale | 0.833 | 0.811 | 0.891 |
| gain fit (%), the row's figure | 16.7 | 18.9 | 10.9 |

With the factors measured in the parameter set, `signoff sim signoff/boctide.toml loop` at tt and ss on commit 6ac7184 (schematic transistor run with the extracted divider against the model) gave:

| Figure | tt | ss |
|---|---|---|
| best pump current scale | 0.835 | 0.812 |
| gain fit (%), the row's figure | 16.5 | 18.9 |
| trace difference (%) | 7.4 | 9.6 |

The row is met at both corners, at ss by 1.1 %. The CI run of 78a9457 (`.ci/run` on a clean clone, the same benches) gave 16.5, 18.9 and 10.8 % at tt, ss and ff (scales 0.835, 0.812 and 0.892, trace differences 7.4, 9.6 and 4.9 %), met at every corner. The rest of the difference is not explained yet: the transistor run's corrections over its 14 cycles add up to about 93 % of the model's, but they come about a cycle later, which the least-squares gain fit reads as a lower scale.
