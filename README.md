# Boctide

Boctide is a 4 GHz integer-N clock generator IP for a system on chip in SKY130, at 1.8 V (1.71 to 1.89 V) from -40 to 125 C. A 120 to 125 MHz reference is multiplied by 32. A complementary LC VCO with a switched MIM bank and nfet_01v8 varactors runs at 3.84 to 4.00 GHz. A DC-coupled source-coupled-latch divide-by-two gives the 1.92 to 2.00 GHz output and also clocks a TSPC divide-by-16 that closes the loop through a tri-state phase-frequency detector, a current-steering charge pump and a passive second-order filter.

The divide-by-two takes the tank's common mode directly, so its input bias rests on a prediction of that common mode. A DC sweep of the VCO's active core gives the common mode as an even function of the differential voltage, and the zero-order Fourier term of that function over a sinusoid of the tank's amplitude predicts the steady-state common mode (the reference on LC VCO common mode, Sect. II.C and III). `model/cm_predict.py` makes the prediction, and the `blocks` bench checks it against the transient at both ends of the bank.

```
 ref ──► PFD ──► CP ──┬──► VCO: core, bank, varactor, coil ──► div2 ──┬──► cml2cmos ──► clk_out
  125 MHz  up/dn      │        4 GHz       ▲ band trim                │      2 GHz
                 loop_filter    vctrl      │ vb1-3                    └──► cml2cmos ──► tspc_div16 ──► fb
                                         bias ──► div2_bias                                        (to PFD)
```

## Results

The table gives the figures of one `signoff run signoff/boctide.toml` at each corner (tt 1.8 V 27 C, ss 1.71 V 125 C, ff 1.89 V -40 C). Every figure comes from the schematic, that is transistors with junction areas and estimated wire loads. Rows that need the model, the logic or the flow are not built yet, and they stand in `signoff/pending` with every other open item. CI prints that list.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| Lowest VCO frequency (bank_low) | at most 3.84 GHz | 3.420 | 3.277 | 3.498 | `blocks` | met |
| Highest VCO frequency (bank_high) | at least 4.00 GHz | 4.648 | 4.577 | 4.574 | `blocks` | met |
| Least band overlap (band_overlap) | at least 30 % of a step | 244 | 173 | 291 | `blocks` | met |
| Common-mode prediction against transient (cm_prediction) | at most 25 mV | 28.2 | 31.9 | 24.2 | `blocks` | missed, pending |
| Divide-by-two ratio at both bank ends (div2_toggle) | 1.99 to 2.01 | 2.000 | 2.000 | 2.000 | `blocks` | met |
| Static phase error, 12 mismatch samples (static_phase_error) | at most 60 ps | 29.3 | 42.1 | 40.1 | `pfdcp` | met |
| Lock error, last 16 reference cycles (lock_typical, lock_corners) | at most 100 ps | 8.6 | 19.6 | 30.0 | `loop` | met |
| Supply power of the locked loop (power) | at most 36 mW | 9.04 | 7.24 | 11.61 | `loop` | met at tt |

The `blocks` bench also prints the figures that the design review asked for. They are not rows.

| Figure | tt | ss | ff |
|---|---|---|---|
| Oscillator gain over vlo to vhi, least and most of nine points, band nearest 4.00 GHz (MHz/V) | 104, 135 | 116, 139 | 93, 128 |
| Gain spread, (most - least) / mean / 2 (%) | 12.3 | 8.6 | 14.8 |
| Largest move of a frequency reading in 50 ns (settle_ppm) | 375 | 622 | 208 |
| Peak gate-to-channel voltage of varactors and bank switches, trimmed amplitude (oxide_peak_v, V) | 1.855 | 1.787 | 1.925 |
| Feedback chain ratio, VCO to fb, at the lowest and highest frequency | 32.00, 32.00 | 32.00, 32.00 | 32.00, 32.00 |
| Tank amplitude at the bank ends, trim code 4 (V differential peak) | 0.83, 1.07 | 0.56, 0.94 | 1.04, 1.19 |
| Tank common mode, transient, at the bank ends (V) | 0.559, 0.556 | 0.619, 0.536 | 0.557, 0.580 |

The loop starts from band 13 at tt (chosen by the bench's open-loop frequency run at vmid), with vctrl preset to vmid and the detector and divider released together 60 ns into the run. The loop bench took 827 s of CPU at tt on one thread in that sign-off run, band choice included. The lock transient and the tuning curves at tt are in `doc/lock_tt.png` and `doc/tuning_tt.png`.

### Open items

- The varactor gate biases recover from a tank common-mode step with a time constant near 100 ns, so a frequency read 8 ns after a band step at ss moved 622 ppm in the next 50 ns, against 500 ppm. A low-impedance driver for vb1 to vb3 is needed.
- The varactor's gate-to-body voltage peaks at 2.08 to 2.26 V. The gate-to-channel voltage, which the varactor_oxide row holds to 1.95 V, peaks at 1.93 V at ff.
- The tank amplitude at trim code 4 ranges from 0.56 to 1.19 V over bands and corners. The trim search at the chosen band is not built yet.
- `ibias_det` of the bias block has no consumer, because the amplitude detector makes its own bias.

## Set-up

You need the tools of this machine: ngspice, xschem, the SKY130 kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the project's sign-off command. Two commands do the whole set-up and run:

| Command | What it does |
|---|---|
| `make` | netlists the cells and runs the closed loop at typical (`signoff sim signoff/boctide.toml loop --corner tt`) |
| `make test` | netlists the cells and passes the tests (`pytest`) |

`make signoff` runs `signoff run signoff/boctide.toml`, which runs every bench at the tt, ss and ff corners and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`. CI (`.ci/run`) installs the Python packages, copies the locked limits, builds the netlists, runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints the pending list.

## Tree

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, netlisted by `make netlist` into `build/netlist/` |
| `spice/` | hand-written levels above the cells: `coil.spice`, `vco.spice`, `pll_analog.spice` |
| `benches/` | `blocks.py` and `loop.py` (command benches), `pfdcp.sp` (deck bench), the two first loop steps (`loop_behavioural.sp`, `loop_mixed.sp`), and each cell's own benches in `benches/cells/` |
| `model/` | `cm_predict.py`, the common-mode prediction |
| `sim/` | the deck runner and the waveform and tuning measurements used by the benches |
| `tests/` | known-answer tests of the prediction and the measurements, with their inputs in `tests/cases/` |
| `signoff/` | `boctide.toml`, the locked `boctide.limits.toml` and the pending list |
| `doc/` | design notes, the design review table and the plots, made by `doc/plots.py` from the `blocks` and `loop` runs |

## Cells

| Cell | Ports | Function |
|---|---|---|
| `vco_core` | outp outn trim3 trim2 trim1 trim0 en vdd vss | NMOS and low-threshold PMOS cross-coupled pairs, PMOS tail with a 4-bit binary trim, standby switch |
| `vco_bank` | outp outn band4 band3 band2 band1 band0 vdd vss | 5-bit binary MIM bank with NMOS switches and gate bias |
| `vco_varactor` | outp outn vctrl vb1 vb2 vb3 vss | three nfet_01v8 varactor sections, gates AC-coupled to the tank and biased from vb1 to vb3 |
| `div2` | inp inn outp outn bias vdd vss | two source-coupled latches with low-threshold clock switches and no tail device, DC-coupled to the tank |
| `div2_bias` | ibias bias en vdd vss | load bias of div2 |
| `cml2cmos` | inp inn out en vdd vss | AC-coupled self-biased inverters to a CMOS clock, enable latched on its own output |
| `tspc_div16` | clk rst_n fb q4 q8 vdd vss | four TSPC divide-by-two stages with synchronous release |
| `pfd` | ref fb rst_n up upb dn dnb vdd vss | kit dfrtp_1 flip-flops with a delayed reset and a reset input |
| `cp` | up upb dn dnb ibias preset vmid en vctrl vdd vss | 400 uA current-steering pump with a replica amplifier on the dump node and a preset to vmid |
| `loop_filter` | vctrl vss | 9.2 kOhm res_high_po with 38 pF, and 1.9 pF in shunt |
| `bias` | ibias_cp ibias_div ibias_det vmid vref vlo vhi vb1 vb2 vb3 en vdd vss | currents of vdd over res_high_po, reference levels and threshold-tracking varactor biases |
| `comp` | inp inn clk out en vdd vss | clocked comparator with a low-threshold PMOS input pair |
| `amp_detect` | outp outn vpk en vdd vss | AC-coupled peak detector with a replica, referred to a ratio of vdd |
