# varactor_settle, attempt 2

## Cause looked at

Attempt 1 showed that the worst pair, band 0 at 0.85 V at ss, rises by 622 ppm over its 50 ns hold while vb1 to vb3 stay within 1.5 mV. This attempt looked at the bank's off switches. An off switch's nodes sa and sb are held near one threshold below vdd by a source follower (W 0.5 um) through two 20 um res_high_po resistors. Nothing else draws current from the follower's output bandb, so the follower charges the nodes in its subthreshold tail, where its current falls exponentially as the node rises. The nodes then creep upward for hundreds of nanoseconds, the switches' junction capacitance falls, and the frequency rises. The follower's level also moves with the tank's common mode, which the node's junction and coupling capacitors feed back.

## Run

A short deck made from the `blocks` bench's tuning deck: the last 16 bands of its reverse Gray sweep at 0.85 V, ending at band 0 with the bench's 50 ns hold, trim 4, with sa and bandb of every bit saved. Outside sign-off, with the kit's corner models, schematic.

| Case | ss: band 0 pair (ppm) | bit 0 sa at the first and second reading (V) | tt (ppm) | ff (ppm) |
|---|---|---|---|---|
| As it stands | +420 | 0.742, 0.993 | not run | not run |
| Ideal 200 kOhm from each bandb to ground | +115 | 0.707, 0.802 | not run | not run |
| res_xhigh_po_0p35, L 24 um, from each bandb to ground | +115 | | -5 | -12 |

With the bleeder the follower carries 3 to 5 uA, so it settles the nodes exponentially, and the off level sits at 0.80 V at ss instead of creeping towards 1.0 V.

## Change

A res_xhigh_po_0p35 resistor of L 24 um (about 180 kOhm at tt) from bandb of each bit to ground in `cells/vco_bank.sch`. It carries current only while its bit is off, under 25 uA for the whole bank.

## Result

`signoff sim signoff/boctide.toml blocks` at ss and ff, schematic, on the design with the bleeders:

| Corner | settle_ppm before | settle_ppm after | Band 0 at 0.85 V, first and later reading (GHz) |
|---|---|---|---|
| ss | 622 | 219 | 4.43390, 4.43487 |
| ff | 208 | 147 | 4.43222, 4.43229 |

Kept. The CI run on a clean clone of this change (`.ci/run`, all three corners) gave 127, 219 and 147 ppm at tt, ss and ff, so the row is met at every corner. The other blocks rows kept their figures within their margins there (bank_high 4.575 / 4.510 / 4.509 GHz, band_overlap 169 / 127 / 209 %).
