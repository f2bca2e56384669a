# static_phase_error, attempt 1

## Cause looked at

The static phase error at ss spread with a sigma of 22 to 25 ps over the 12 mismatch samples, and sample 5 gave 66.4 ps at vctrl 1.40 V. Per-stage runs of the 12 ss samples put most of the spread in the difference between the up and dn paths: the kit dfrtp_1 clock-to-output delay differed with a sigma of 16.4 ps, the nand2_1 gate 4.1 ps (on) and 5.7 ps (off), and the inv_1, inv_2 and pass-gate drivers 7.7 ps (on) and 7.6 ps (off).

## Change

Every gate and driver after the flip-flops was made larger, with the flip-flops kept: the nand2_1 gates became nand2_2, the inv_1 stages inv_4, the inv_2 drivers inv_8, and the pass gates 1.68 um wide.

## Run

The pfdcp deck at vctrl 1.40 V only, on the 12 ss samples of the pfdcp bench, with the pfd netlist swapped in each sample (schematic). It was first run outside the bench's ngspice settings (without the HSPICE compatibility mode of the runner's `.spiceinit`) and with a fixed gain of 0.045 uA/ps. The mismatch draws of that run are not the bench's. It was then run again with the bench's settings and with the gain from the bench's three offsets.

| Run | Design | Mean (ps) | Sigma (ps) | Worst (ps) |
|---|---|---|---|---|
| first run, fixed gain | committed | -9.6 | 22.4 | 49.4 |
| first run, fixed gain | larger gates | +35 | 31 | 93 |
| bench settings, measured gain | committed | -15.9 | 24.3 | 66.4 |
| bench settings, measured gain | larger gates | +5.3 | 22.3 | 48.6 |

No other corner was run.

## Result

The sigma did not fall. The flip-flops' clock-to-output spread stayed, and their outputs now drove twice the load. The larger drivers also roughly doubled the detector gain near zero phase (about 0.08 uA/ps at ss against 0.045 for the committed design), which is why the fixed-gain figure came out near 93 ps. The change was not kept. Attempt 2 takes the rising edges of up and dn out of the flip-flops.
