# cm_prediction, attempt 1

## Cause looked at

The prediction from the DC sweep runs high against the transient at both bank ends (28.2 mV at tt, 31.9 mV at ss, 24.2 mV at ff with the design as it stands). A DC sweep assumes that the core has no memory. The core's tail node carries the sources of the PMOS pair (pfet_01v8_lvt, 280 um) and the tail drains, so it holds its voltage through a cycle. A diagnostic run at tt, band 31 and vctrl 0.4 V (the low bank end) added 5 pF from that node to ground, and the error grew from 28.2 to 32.6 mV. The same run with 1 pF from each tank node to ground gave 22.3 mV, but that capacitor also lowers the frequency and the amplitude, so it is no fix.

## Change

The PMOS pair was narrowed from W 280 um (nf 70) to W 160 um (nf 40), to take capacitance off the tail node. Nothing else changed.

## Run

`python3 benches/blocks.py` at tt, ss and ff outside sign-off (the kit's corner models, the same decks as the `blocks` bench), schematic.

| Corner | cm_error_mv | f_min_ghz | f_max_ghz |
|---|---|---|---|
| tt | 28.6 | 3.596 | 5.184 |
| ss | 23.2 | 3.428 | 5.122 |
| ff | 18.2 | 3.709 | 5.108 |

## Result

The error fell at ss and ff but not at tt, so the row is still missed (worst 28.6 mV). The pair's capacitance was a large share of the tank's, and without it the bank moved up to 5.18 GHz, beyond the divide-by-two's 4.8 GHz range. The change was reverted. A next attempt must take the tail node's capacitance off without moving the tank, or add a fixed capacitor that restores the tank when the pair is narrowed.
