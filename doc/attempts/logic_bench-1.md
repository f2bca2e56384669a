# logic_bench, attempt 1

## Cause looked at

Of the 42 cocotb cases, 4 failed: standby_wake at ss, and standby_drift at tt, ss and ff. In standby_wake at ss the frequency came within 100 ppm 2.284 us after `en` rose, against the 2 us of the specification. That time held the bias wait (48 logic cycles at ss's `bias_wake_s`, 0.60 us) before the oscillator ran, then the amplitude wait, then the settling from the release's phase error. The specification powers down the VCO and the pump in standby, not the bias block, so the bias wait need not be part of a wake.

standby_drift fails for the reason that the relock row gives: between the temperature extremes the chosen band moves by more than one band step, which relock without a search cannot cover. This attempt does not change that.

## Change

- `spice/pll_analog.spice`: a port `bias_en` for the bias block, apart from `en`.
- `rtl/sequencer.sv`: a sixth analog control `bias_en`, low only in the off state. Standby keeps it high, and a wake goes from standby to the amplitude wait (state 9, wake) without the bias wait. `BIAS_TIME` now applies at power-up only.
- The model's relock leaves out `bias_wake_s`; cold lock keeps it.
- The cocotb bench starts the oscillator when `en` is high and `bias_wake_s` has passed since `bias_en` rose.

## Run

`python3 tests/logic/bench.py` with `model/corners.json` (model), before and after the change:

| Case | tt | ss | ff |
|---|---|---|---|
| standby_wake, 100 ppm after `en` rises, before (us) | 1.980 | 2.284 | 1.924 |
| standby_wake, after (us) | 1.372 | 1.660 | 1.332 |
| standby_drift | fails | fails | fails |

failures went from 4 to 3.

`benches/standby.sp` (schematic, 10 ps steps), supply power averaged over 30 to 40 ns, 15 to 25 ns after the controls fall:

| Case | tt | ss | ff |
|---|---|---|---|
| standby, bias block on (uW) | 2177 | 1493 | 556 |
| powered down, bias block off (uW) | 1832 | 1234 | 79 |

The bias block costs 345, 259 and 477 uW at tt, ss and ff in standby. A copy of the tt run with a meter in each block's supply shows the two CML-to-CMOS buffers still drawing 0.49 mA each in both cases, because their enable is latched on their own output and the input stops with the oscillator. At ss the powered-down loop still draws 0.72 mA, and at ff 42 uA; the blocks were not metered there. That is listed under standby in `signoff/pending`.

## Result

Kept. standby_wake is met at every corner. The row stays missed by standby_drift at tt, ss and ff, as the relock row is.
