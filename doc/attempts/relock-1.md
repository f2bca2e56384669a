# relock, attempt 1

## Cause looked at

At fixed band and trim codes and at vctrl = vmid, the chosen band moved by -293 MHz (tt) and -356 MHz (ss) from -40 to 125 C (`benches/tuning_curve.sp`, points 7 and 8), about twice the band's own tuning range. The trial took the core's PMOS cross-coupled pair (pfet_01v8_lvt, W 280 um, L 0.35 um, nf 70) as the main cause, because its gate capacitance is a large share of the tank capacitance and moves with its threshold.

## Change

The PMOS pair was narrowed to W 48 um, and a MIM capacitor made up the tank capacitance that the pair gave up. Nothing else changed.

## Run

`benches/tuning_curve.sp` at tt, ss and ff and `benches/cells/vco_startup.sp` at ss, outside sign-off (the kit's corner models), schematic.

| Corner | Drift, -40 to 125 C (MHz) | Start-up gain, band 31 |
|---|---|---|
| tt | -40 | |
| ss | -32 | 0.99 |
| ff | -18 | |

## Result

The drift fell to a seventh of its value, but the small-signal start-up gain at ss and band 31 fell to 0.99, so the oscillator would not start there. The change was not kept, and its files were lost before they were committed. Only the figures above remain, so the bank ends were not recorded.
