# reach_margin, attempt 1

## Cause looked at

The row asks each side of vmid to hold the search residual (0.6 band step), the drift at fixed codes from -40 to 125 C and the pushing over 1.71 to 1.89 V, in band steps, at the band nearest 4.00 GHz and the trimmed code (design review D24). On the old core the drift alone (-293 MHz at tt) was eight band steps.

## Change

The redesigned core of relock attempt 6, with the bias block's supply-independent `ibias_vco` and ground-referred varactor biases, a stiffer PMOS gate bias, a wider tail trim, and vb3 raised to 1.62 V at tt for the gain at the top of the window. The bank and the varactor were not changed.

## Run

`blocks` bench at tt (`signoff sim`), ss and ff (the same script with the kit's corner header), schematic, before the filter resistor was lowered, which does not move any figure below.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, trimmed code | 14, 5 | 9, 9 | 20, 3 |
| band step (MHz) | 38.2 | 35.5 | 34.1 |
| reach down, up (steps) | 1.610, 1.662 | 1.731, 1.621 | 1.752, 1.975 |
| drift (MHz) | -27.9 | -34.3 | -24.6 |
| pushing (MHz/V) | -34.5 | -32.0 | -42.0 |
| reach_margin_steps | +0.117 | -0.108 | +0.208 |
| before, old core (steps) | -9.99 | not run | not run |

## Result

Met at tt and ff, missed at ss by 0.11 step (3.8 MHz) on the up side. The ss band step is 35.5 MHz, and the drift there is the largest of the three. About 7 % more varactor gain at the top of the window at ss, or a band step shorter by the same share, would close it; neither was run.
