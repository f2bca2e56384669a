# reach_margin, attempt 3

## Cause looked at

With the band step from settled counts (attempt 2), the design of attempt 1 gave -0.207 step at ss: 55 MHz of fine reach above vmid against 0.6 of a 44.4 MHz step, 34 MHz of drift and 6 MHz of pushing. A narrower bank alone (attempt 2) raised the drift and took ff's trim pull and pushing over their limits, so this attempt adds fine reach and shortens the step by less.

## Change

- Varactor sections 1.2 times wider (W 32.4, 15.6 and 40.8 um) with coupling capacitors of 1.2 times the area, so the gain rises by about a fifth over the window.
- Bank units at 0.85 of their capacitance (4.36 um a side) and switch width, and the fixed MIM from 5 to 6 um a side.
- vb3's source at W 8 um and L 2 um in place of W 4 um and L 1 um: at 0.2 V from vdd it could not hold its current, and vb3 followed vdd by 0.17 V/V, which gave most of ff's pushing through the top section. It now follows by 0.08 to 0.10 V/V (`bias_levels.sp`, ff and ss).
- Hold capacitors of 7 pF in place of 4 pF on vb1 to vb3, since the wider varactor's start-up dip left the ff tuning curve unsettled by 0.054 to 0.060 % between 50 and 100 ns (limit 0.05 %).
- The filter resistor from 6.7 to 5.5 kOhm for the higher gain. The first run below had 5.7 kOhm and gave a -3 dB bandwidth of 4.555 MHz at ff, over the 4.5 MHz limit.

## Run

`blocks` bench at tt, ss and ff (`benches/blocks.py` with each corner's kit header), schematic, with the 5.7 kOhm resistor, which moves none of the figures in this table.

| Figure | tt | ss | ff |
|---|---|---|---|
| bank range (GHz) | 3.503 to 4.698 | 3.317 to 4.489 | 3.708 to 4.939 |
| band, trimmed code | 15, 5 | 9, 8 | 22, 3 |
| band step, settled (MHz) | 34.2 | 38.4 | 28.1 |
| reach down, up (steps) | 2.243, 2.258 | 1.991, 1.850 | 2.677, 2.903 |
| drift (MHz) | -27.0 | -33.4 | -23.6 |
| pushing (MHz/V) | -36.5 | -30.5 | -43.0 |
| trim pull (steps) | 0.163 | 0.098 | 0.289 |
| start-up gain, code 0 | 2.53, 1.66 | 2.39, 1.32 | 2.69, 2.21 |
| reach_margin_steps | +0.661 | +0.237 | +0.964 |
| before, attempt 1 with settled steps | +0.110 | -0.207 | +0.222 |

## Result

Met at the three corners in this run; the CI run of the committed design is in the README.
