# relock, attempt 6

## Cause looked at

Attempt 4 met the drift aim with a small standard-threshold PMOS pair biased off the tank, but the core still took its tail reference from vdd over a resistor, so the tail followed the supply and the trim range sat off centre. The start-up budget is now a gain of 2 at the power-up code (trim 8) and at the trimmed code, at the worst band whose range covers 3.84 to 4.00 GHz, and above 1.2 at trim 0.

## Change

`cells/vco_core.sch` was redrawn with the port list `outp outn trim3 trim2 trim1 trim0 ibias_vco en vdd vss`, and `spice/vco.spice`, `spice/pll_analog.spice` and every deck that places `vco` or `vco_core` pass `ibias_vco` from the bias block (branch `bias` merged). The cell benches without a bias block (`vco_startup.sp`, `vco_cm_sweep.sp`) sink 50 uA from each core with an ideal source.

| Device | Size | Reason |
|---|---|---|
| MP1, MP2 | pfet_01v8, W 64 um, L 0.15 um, nf 16 | as attempt 4 |
| CC1, CC2, RG1, RG2, CM | MIM 20 x 20 um, res_high_po_0p35 L 8 um, MIM 12 x 12 um | as attempt 4 |
| RB1, RB2 | res_high_po_0p69, L 120 and 40 um | vbp at a quarter of the NMOS diode voltage, so the tail stays in saturation at ss -40 C |
| MREF, MSR | pfet_01v8_lvt W 6 um L 0.35 um, cut device pfet_01v8_lvt W 8 um L 0.35 um | reference diode for the 50 uA sunk by the bias block, cut in standby |
| RF, CF | res_high_po_0p35 L 20 um, MIM 20 x 20 um to vdd | mirror gate filter (design review D10) |
| MTB, MT3 to MT0 | pfet_01v8_lvt L 0.35 um, W 100 um and 136, 68, 34, 17 um | about 0.87 mA fixed and 0.12 mA a code at tt |

## Run

Study decks built from `benches/trim.sp`, `benches/count.sp` (40 cycles from 30 ns, with temperature, supply and trim stepped at fixed codes and vctrl), the band table at vmid (trim 8, bands stepped in one transient) and `benches/cells/vco_startup.sp` (the same AC method with an ideal 50 uA sink), at the band nearest 4.00 GHz and the trimmed code, bias block from branch `bias` on the same supply, outside sign-off, schematic. The reach margin is the fine reach from vmid to vlo or vhi less 0.6 step, |drift| and |pushing| x 0.18 V, in band steps. The worst band is the highest band whose vmid frequency plus the reach up passes 3.84 GHz. The values before are from design review D11, D14 and D15 and relock attempt 2.

| Figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| band, trimmed code | 12, 1 | 14, 6 | 9, 6 | 9, 11 | 12, 0 | 19, 3 |
| trimmed amplitude (V) | | 0.840 | | 0.898 | | 0.829 |
| drift, -40 to 125 C (MHz) | -293 | -32.0 | -355 | -36.0 | -215 | -30.1 |
| pushing (MHz/V) | -433 | -87.5 | -386 | -92.0 | -449 | -90.0 |
| trim pull (MHz a code) | -25 | -3.0 | -18 | -2.4 | -31 | -3.7 |
| band step (MHz) | | 38.1 | | 42.9 | | 32.1 |
| reach down, up (MHz) | | 59.1, 63.1 | | 59.5, 57.4 | | 58.9, 67.8 |
| reach margin down, up (steps) | | -0.30, -0.20 | | -0.44, -0.49 | | -0.21, +0.07 |
| worst band | | 19 | | 14 | | 26 |
| start-up gain, trim 0 / 8 / trimmed | | 1.52 / 2.66 / 2.42 | | 1.22 / 2.16 / 2.44 | | 1.91 / 3.30 / 2.50 |
| core current, trim 0 / 8 / trimmed (mA) | | 0.96 / 1.96 / 1.72 | | 0.99 / 2.00 / 2.36 | | 0.99 / 2.01 / 1.38 |
| trimmed code at -40 C, 125 C | | no decision, 6 | | no decision, 11 | | 3, 7 |

At ss and -40 C the search kept code 8 (0.78 V) and rejected code 12 (0.95 V) before a step read no decision, so it settles between 8 and 11 there. The tt search at -40 C also stopped on a step with no decision. `benches/vco_oxide.py` at tt (bank ends, trimmed codes 2 and 11 and trim 8) gives 1.857 V on bank switch 2 and 1.62 V on the core PMOS. `benches/cells/vco_startup.sp` at tt gives 1.278 at band 31 and trim 0, and `benches/cells/vco_cm_sweep.sp` runs at tt (common mode 0.726 V at zero vd). `benches/cells/vco_tune.sp` at band 13 and trim 4 moves by 1057 ppm at tt and 641 ppm at ss between its readings at 20 and 70 ns.

## Result

Drift, trim pull, start-up gain and the trim range meet their aims at the three corners. Pushing misses 50 MHz/V because vb1 to vb3 still follow vdd by 0.37 to 0.83 V/V in the merged bias block (`benches/cells/bias_levels.sp`). The reach margin misses by 0.2 to 0.5 step, by 0.02 to 0.32 step once pushing is 50 MHz/V, so the bank step must shrink or the varactor gain grow, which was not run. The bank ends, band overlap, gain spread and the settled tuning readings of the blocks bench were not run.
