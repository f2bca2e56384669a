# relock, attempt 7

## Cause looked at

After a long standby at 125 C vctrl sits at the DC point of the standby state, 3.8, 3.3 and 5.3 mV at tt, ss and ff (`benches/standby_vctrl.sp`, schematic), since nothing holds it and the leakage of the pump, varactors and filters runs to ground. From there the model reaches 100 ppm 2.164 us after the wake write at ss (committed ss parameter set), against 2 us.

## Change

The wake would preset vctrl to vmid through the pump's replica amplifier from `en` to the release: `cp_en` and `preset` high in the WAKE state, as in TRIM and RELEASE.

## Run

`benches/wake_preset.sp` (not committed): the whole analog loop at tt in the wake state, `en`, `cp_en` and `preset` rising at 2 ns, vctrl, C1 and the sense filter starting at 3.8 mV, 10 ps steps, 300 ns, schematic with the extracted divider.

| Time after en (ns) | vctrl (V) | C1 (V) | vmid (V) |
|---|---|---|---|
| 18 | 0.248 | 0.022 | 0.845 |
| 98 | 0.446 | 0.085 | 0.848 |
| 198 | 0.611 | 0.203 | 0.847 |
| 272 (release at 125 MHz) | 0.652 | 0.289 | 0.846 |

## Figure

At the release vctrl is 0.19 V and C1 0.56 V short of vmid. The replica loop sources only about 64 uA net into vctrl, and C1 charges through R (5.7 kOhm, R C1 = 0.33 us), so C1 would need about 1 us to reach vmid. The run took 416 CPU-seconds. The preset cannot bring vctrl back within the 272 ns wait, and a longer wait adds to the relock time one for one. Not adopted; the relock was not modelled from this partial preset.
