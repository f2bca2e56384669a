# relock, attempt 2

## Cause looked at

The drift was first measured again and split by device. Every run below is the drift deck, which is `benches/tuning_curve.sp` cut down to its points 7 and 8 (vctrl = vmid, -40 C and 125 C, settled reading 100 ns after the kick), at tt, band 13, trim 4, outside sign-off with the kit's corner models, schematic. A device was held at 27 C by giving its model cards a nominal temperature that moved with the circuit temperature (`tnom` = temperature + 3 C), which removes the model's own temperature terms but keeps the thermal voltage.

| Run at tt, band 13 | -40 C (GHz) | 125 C (GHz) | Drift (MHz) |
|---|---|---|---|
| design as it stands (whole `tuning_curve.sp`) | 4.09685 | 3.81119 | -285.7 |
| core replaced by an ideal negative conductance (tanh, 15 mS), 550 fF a side | 4.50999 | 4.51192 | +1.9 |
| PMOS pair held at 27 C | 3.97148 | 3.96409 | -7.4 |
| NMOS pair held at 27 C | 4.09174 | 3.81781 | -273.9 |
| tail devices and their reference held at 27 C | 4.05984 | 3.84172 | -218.1 |

The tank (coil, bank, varactor with the bias block's vb1 to vb3) and the loads drift by less than 2 MHz. The PMOS pair (pfet_01v8_lvt, W 280 um, L 0.35 um) accounts for about 278 MHz of the 286 MHz, and the NMOS pair for about 12 MHz. About 68 MHz of the PMOS share comes from the tail current, which rises from 0.88 to 1.22 mA a side between -40 and 125 C because the reference is vdd less an LVT Vsg across RREF.

The operating point at zero amplitude shows the mechanism. The kit's pfet_01v8_lvt has kt1 = -0.60 V and ute = -0.22 (nfet_01v8 has -0.31 V and -1.81), so its threshold falls by about 0.34 V over the range while its mobility hardly changes. The pair sits in moderate inversion, its overdrive grows from 0.14 to 0.30 V, and the gate capacitance of each device grows from 400 to 506 fF (NMOS 86 to 84 fF). The small-signal resonance moves by -156 MHz, and the swing of about 0.9 V, which takes the pair through threshold every cycle, doubles this in the transient.

## Change

The PMOS pair was narrowed, and a MIM capacitor between outp and outn restored the tank capacitance.

- (a) W 48 um, nf 12, MIM 11 x 11 um, which repeats attempt 1.
- (b) W 64 um, nf 16, MIM 10.5 x 10.5 um, and the fixed tail device MTB doubled to W 432 um (nf 18) to win back start-up gain.

## Run

Drift deck as above, and `benches/cells/vco_startup.sp` (start-up gain at trim 0, with tail current at trim 0, 6 and 15) and an operating-point deck of the core alone, at the corners given, outside sign-off, schematic. The bank ends were not run, because both versions were dropped on the figures below.

| Version | Corner | Drift (MHz) | Start-up gain, band 0 / 31 | Tail current, trim 0 / 15 (mA) |
|---|---|---|---|---|
| as it stands | tt | -285.7 | 4.08 / 2.23 | 1.56 / 3.52 |
| as it stands | ss | | 2.99 / 1.42 | 1.33 / 2.99 |
| as it stands | ff | | 5.74 / 3.60 | 1.98 / 4.51 |
| (a) | tt | -42.0 | | |
| (a) | ss | | 2.12 / 1.01 | 1.12 / 1.84 |
| (b) | tt | -43.2 | | |
| (b) | ss | -57.5 | 3.28 / 1.56 | 1.88 / 2.40 |

## Result

Note that the design as it stands already misses a start-up gain of 2 at ss from band 16 up (1.82 at band 16, 1.42 at band 31).

A narrow pair runs in strong inversion, so its capacitance no longer follows its threshold, but it needs a larger Vsg. At ss (1.71 V) the tail node rises to 1.38 to 1.55 V and the tail leaves saturation, so with (a) the trim range shrinks from 1.33 to 2.99 mA to 1.12 to 1.84 mA. Part of the gain lost in attempt 1 came from this. In (b) the wider fixed share restores start-up above the present design, but the trim range at ss is squeezed to 1.88 to 2.40 mA and the drift at ss is -57.5 MHz. Neither version was kept. A narrower pair needs its Vsg to come from somewhere other than the tank's common mode.
