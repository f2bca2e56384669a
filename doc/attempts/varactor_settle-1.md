# varactor_settle, attempt 1

## Cause looked at

The row was taken to be missed because vb1 to vb3 recover slowly from the tank's common-mode step at oscillator start. A short deck (bias block, VCO, divide-by-two with its bias and the detector, started by the usual 1 mA kick, band 0 and vctrl 0.85 V, trim 4, schematic) shows the step and the charge it draws. The tank common mode falls from 0.73 to 0.54 V within about 40 ns at ss.

| Node | Peak dip at ss (mV) | Charge at ss (pC) | Impedance tt / ss / ff (kOhm) | Capacitance tt / ss / ff (pF) | Time constant tt / ss / ff (ns) |
|---|---|---|---|---|---|
| vb1 | 29 at 23 ns | 0.34 | 7.2 / 9.8 / 5.5 | 11.2 / 11.5 / 10.6 | 80 / 112 / 58 |
| vb2 | 21 at 19 ns | 0.23 | 8.5 / 11.5 / 6.6 | 10.6 / 11.1 / 10.0 | 90 / 128 / 66 |
| vb3 | 36 at 28 ns | 0.39 | 7.6 / 10.3 / 5.7 | 9.9 / 10.9 / 9.0 | 75 / 112 / 52 |

The impedance and capacitance come from a small-signal current into each node with the varactor cell attached and the tank held at 0.54 V. At ss the diode's 1/gm is 5.0, 5.3 and 9.5 kOhm, so the string tap makes up about half of the impedance of vb1 and vb2. The vb3 diode carries only 5.1 uA at ss, because its source has 0.11 V of headroom. With twice the diode current and twice the diode width, the extra current raised the taps and vb1 moved up by 97 mV.

In the short deck a reading of band 0 at 48 ns and one at 98 ns differ by 292 ppm at ss. With vb1 to vb3 held by ideal sources the same readings differ by 66 ppm, so about three quarters of that drift is the bias nodes. Holding vb3 alone gives 150 ppm and holding vb1 alone gives 292 ppm, so at 0.85 V vb3 and vb2 set the drift. At vctrl 0.38 V the order changes and vb3 no longer matters.

## Choices

| Choice | Short deck at ss, 48 to 98 ns (ppm) | Cost |
|---|---|---|
| As it stands | 292 | |
| Ideal vb1 to vb3 | 66 | |
| 1.5 kOhm driver from an ideal level | 197 | about 100 uA a node in weak inversion |
| 3 kOhm driver from an ideal level | 368 | |
| 11 pF more on each node | 105 | wake 1.9 us at ss unless the start-up pull-ups are widened |
| 22 pF more on each node | 75 | same, and more area |

A driver only helps once its time constant is well under the 48 ns of the first reading, and then the varactor's own gate resistors (about 50 ns) remain. That needs about 2 mS a node, far beyond a few tens of uA. A larger capacitor shrinks the dip and slows the recovery together, so the change across the two readings falls with the square of the capacitance and costs no current. It slows the wake, because after the start-up flag the legs charge the extra capacitance with 5 to 10 uA. Wider start-up pull-ups restore it.

## Change

Cvb1 to Cvb3 from one to six 30 x 30 um MIM units (12 pF each), Mvbpu1 and Mvbpu2 from W 1 to W 2 um, Mvbpu3 from W 1 to W 4 um. No current, level or standby device changed.

## Run

Short decks and the bias wake deck at tt, ss and ff, outside sign-off, with the kit's corner models, schematic. Then `signoff sim signoff/boctide.toml blocks --corner ss` and the tuning deck of the `blocks` bench up to the repeat of band 0, with the old and the new bias block.

| Figure | Before | After |
|---|---|---|
| vb1, vb2, vb3 at ss (V) | 0.9129, 1.3538, 1.6030 | 0.9129, 1.3538, 1.6030 |
| bias_wake_s at ss (us) | 0.599 | 0.607 (`benches/deck.py`) |
| bias_wake_s at tt and ff (us) | not run | 0.76 and 0.86 |
| Short deck, start-up drift at ss (ppm) | 292 | 109 (150 with vb3 alone changed) |
| Band 0 at 0.85 V, tuning run at ss (ppm) | 621.7 | 648.7 (settle_ppm of the sign-off run) |
| Band 31 at 0.85 V, tuning run at ss (ppm) | -6.5 | -30 (sign-off) |
| Band 9 at vlo and vhi, gain run at ss (ppm) | | -61 and +71 (sign-off) |

## Result

The start-up drift of the bias nodes fell as expected, but the row did not fall, because its worst pair is not a start-up reading. Band 0 at 0.85 V is read at the end of the second sweep, 473 ns after the control step from 0.4 V and 941 ns after start. Over its 50 ns hold vb1 to vb3 moved by only +0.9, +0.8 and +1.3 mV with the old bias block, yet the reading rose by 622 ppm. Its first reading (4.43705 GHz) is about 0.2 % below the same band after a short history (4.4450 GHz in a deck that steps bands 2, 3, 1 and 0 at the tuning run's pace, which itself drifts by 128 ppm). Something slower than the bias nodes, set by the sweep's history, still settles there. The bank's off switches, whose nodes are held by a follower, and the varactor gates behind their bias resistors are the next places to look. The change was reverted.
