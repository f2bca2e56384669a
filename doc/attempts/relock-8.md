# relock, attempt 8

## Cause looked at

As in attempt 7: after a long standby at 125 C nothing holds vctrl, and the leakage of the pump, varactors and filters leaves it at 3.8, 3.3 and 5.3 mV at tt, ss and ff. The model then reaches 100 ppm 2.164 us after the wake write at ss.

## Change

`cells/cp.sch`: a keeper from vmid to vctrl, gated by the pump's own inverted enable, so it conducts while `cp_en` is low, in standby and through the wake until the release.

| Device | Size | Reason |
|---|---|---|
| Mkeep | nfet_01v8, W 0.42 um, L 1 um | holds vctrl against nanoamperes of leakage within a few millivolts; long and narrow, so that the current it draws from the vmid tap at standby entry stays small |

The logic is unchanged: `cp_en` is already low in STANDBY and WAKE.

## Run

`benches/standby_vctrl.sp` at each corner (DC point of the standby state at 125 C, schematic), then `signoff sim signoff/boctide.toml blocks` at tt, ss and ff (schematic with the extracted divider, model for the relock rows, parameters from the same run).

| Figure | tt | ss | ff |
|---|---|---|---|
| standby_vctrl_v before (V) | 0.0038 | 0.0033 | 0.0053 |
| standby_vctrl_v (V) | 0.8464 | 0.8039 | 0.8877 |
| vmid (V) | 0.8466 | 0.8041 | 0.8891 |
| relock_long_standby (us), at most 2 | 1.413 | 1.660 | 1.188 |
| relock (us), at most 2 | 1.438 | 1.771 | 1.221 |
| wake_to_output_us | 2.154 | 2.279 | 2.038 |

A transient of the standby state from vctrl at 0.55 V (outside CI, schematic) brought vctrl within 40 mV of vmid in 6 us at tt and within 30 mV in 12 us at ss, and the vmid tap sagged by up to 30 mV while the keeper drew its current. The model's relock from points a quarter, a half and three quarters of the way from the held lock point to vmid lies between the two ends at each corner (tt 1.446 to 1.396 us, ss 1.779 to 1.662 us, ff 1.221 to 1.188 us, committed parameter sets).

## Figure

Met at every corner: the worst relock is 1.771 us at ss, from the held lock point at 120 MHz. Every other row of the `blocks` bench printed the same figure as before at tt, ss and ff, and the logic bench still fails only beyond_bank of its 87 cases (`tests/logic/bench.py` with the new parameter sets).
