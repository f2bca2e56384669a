# reach_margin, attempt 2

## Cause looked at

Attempt 1 missed at ss by 0.11 step on the up side, with a band step of 35.5 MHz. A shorter band step raises every reach in steps without touching the loop gain, so the bank was made narrower.

## Change

Bank unit MIM 4.75 to 4.0 um a side (0.72 of the capacitance), switches and their ground devices 0.75 of their width, and the fixed MIM 5 to 10 um a side to hold the bank's range over 3.72 to 4.12 GHz. The varactor, core and bias block were not changed.

## Run

`blocks` bench at tt, ss and ff (`benches/blocks.py` with each corner's kit header), schematic. The band step is the bench's figure of that time, read from the bank table.

| Figure | tt | ss | ff |
|---|---|---|---|
| bank range (GHz) | 3.489 to 4.397 | 3.300 to 4.187 | 3.697 to 4.634 |
| band, trimmed code | 11, 5 | 4, 7 | 19, 3 |
| band step (MHz) | 26.3 | 32.5 | 24.0 |
| drift (MHz) | -31.3 | -37.8 | -26.1 |
| pushing (MHz/V) | -43.0 | -24.5 | -50.5 |
| trim pull (steps) | 0.230 | 0.131 | 0.363 |
| reach_margin_steps | +0.219 | -0.132 | +0.430 |

## Result

Missed, and worse at ss, with trim_pull (0.363) and supply_pushing (-50.5 MHz/V) missed at ff as well, so the change was not kept. The ss band moved to band 4, where fewer bank units are on; counts at fixed codes with an ideal extra tank capacitor in place of bank units show that each switched-on unit takes about 0.7 MHz off the drift from -40 to 125 C, so the drift grew.

The run also showed that the bank table misreads the band step. Its slots read a band 7 ns after the band before it, and after the largest bank bit switches off, its nodes reach their off level through the bank's 20 um poly bias resistors with a time constant of about 30 ns: band 8 at ss reads 4.0236, 4.0348, 4.0423 and 4.0447 GHz 7, 27, 67 and 127 ns after leaving band 16, and 4.0450 GHz once settled. At the ss band of attempt 1 the table gave a 35.5 MHz step where settled counts give 44.4 MHz, so attempt 1's ss margin was -0.21 step, not -0.11. The `blocks` bench now takes the band step from settled counts either side of the chosen band. With it, the design of attempt 1 gives band steps of 38.6, 44.4 and 33.5 MHz and reach_margin_steps of +0.110, -0.207 and +0.222 at tt, ss and ff (`blocks` bench, schematic), the figures that attempt 3 starts from. The logic waits 8 logic cycles (128 ns) after each band change, by which time that reading is within 0.3 MHz of its settled value.
