# relock, attempt 3

## Cause looked at

Attempt 2 showed that the drift follows the PMOS pair's gate area and threshold, and that a narrow pair fed from the tank's common mode starves the tail at ss. This attempt takes the pair's gate bias off the tank, so that a small pair can run at a large Vsg while the tail node stays where it is now.

## Change

The core was changed in a study copy of its netlist, not in the schematic.

| Device | Change | Reason |
|---|---|---|
| MP1, MP2 | pfet_01v8, W 72 um, L 0.15 um, nf 18 (was pfet_01v8_lvt, W 280 um, L 0.35 um) | a sixth of the gate area at 60 % of the W/L, with kt1 = -0.45 V against -0.60 V |
| CC1, CC2 | MIM 20 x 20 um from each tank node to the opposite PMOS gate | couples the swing to the gates, about 90 % of it |
| RG1, RG2 | res_high_po_0p35, L 20 um (tt and ss drift runs) or L 8 um (the other runs) | gate bias from vbp |
| MBP, MBN, RB1, RB2, CB | LVT mirror leg W 6 um from pbias, nfet_01v8 diode W 5 um, two res_high_po_0p69 of L 80 um, MIM 10 x 10 um | vbp at half the Vgs of an NMOS at the pair's current density, 0.368, 0.376 and 0.366 V at ss, tt and ff, off in standby with pbias |
| CM | MIM 11.5 x 11.5 um between outp and outn | restores the small-signal resonance of each band at tt |

## Run

Drift deck (`benches/tuning_curve.sp` points 7 and 8, band 13, trim 4, vctrl = vmid) and `benches/cells/vco_startup.sp` at tt, ss and ff, and an operating-point deck of the core alone, outside sign-off, schematic.

| Corner | Drift (MHz) | Start-up gain, band 0 / 31 | Tail current, trim 0 / 15 (mA) | vbp (V) |
|---|---|---|---|---|
| tt | -45.0 | 3.53 / 1.91 | 1.51 / 3.33 | 0.376 |
| ss | -16.4 | 2.62 / 1.25 | 1.33 / 2.94 | 0.368 |
| ff | -15.3 | 4.96 / 3.06 | 1.89 / 4.18 | 0.366 |

With RG at L 20 um, the readings at -40 C and tt moved by 556 ppm between 50 and 100 ns after the kick, above the 500 ppm that the parameter run accepts. With L 8 um the gate bias settles faster and the largest such move at ff was 316 ppm.

## Result

The tail keeps its trim range at ss (1.33 to 2.94 mA against 1.33 to 2.99 mA), and the drift falls to -45, -16 and -15 MHz. The drift at tt is still above 40 MHz, and the start-up gain falls by 12 to 15 % against the present design (band 31: 1.91 at tt, 1.25 at ss), so the aim of 2 is missed at tt as well as at ss. Not kept.
