# Boctide

Boctide is a 4 GHz integer-N clock generator IP for a system on chip in SKY130, at 1.8 V (1.71 to 1.89 V) from -40 to 125 C. A 120 to 125 MHz reference is multiplied by 32. A complementary LC VCO with a switched MIM bank and nfet_01v8 varactors runs at 3.84 to 4.00 GHz. A DC-coupled source-coupled-latch divide-by-two gives the 1.92 to 2.00 GHz output and also clocks a TSPC divide-by-16 that closes the loop through a tri-state phase-frequency detector, a current-steering charge pump and a passive second-order filter.

```
 ref ──► PFD ──► CP ──┬──► VCO: core, bank, varactor, coil ──► div2 ──┬──► cml2cmos ──► clk_out
  125 MHz  up/dn      │        4 GHz       ▲ band trim                │      2 GHz
                 loop_filter    vctrl      │ vb1-3                    └──► cml2cmos ──► tspc_div16 ──► fb
                                         bias ──► div2_bias                                        (to PFD)
```

The divide-by-two takes the tank's common mode directly, so its input bias rests on a prediction of that common mode. A DC sweep of the VCO's active core gives the common mode as an even function of the differential voltage, and the zero-order Fourier term of that function over a sinusoid of the tank's amplitude predicts the steady-state common mode (the reference on LC VCO common mode, Sect. II.C and III). `model/cm_predict.py` makes the prediction, and the `blocks` bench checks it against the transient at both ends of the bank.

## Ports of the analog loop

`spice/pll_analog.spice` holds the whole analog loop. The logic drives its codes and controls at the levels of vdd and vss.

| Port | Direction | Level | Function |
|---|---|---|---|
| ref | in | CMOS | reference clock, 120 to 125 MHz |
| band4 to band0 | in | CMOS | bank code, a higher code gives a lower frequency |
| trim3 to trim0 | in | CMOS | tail-current trim of the oscillator core |
| bias_en | in | CMOS | low powers down the bias block; the logic keeps it high in standby, so a wake need not wait for the bias |
| en | in | CMOS | low powers down the oscillator, divide-by-two, buffers and comparators |
| cp_en | in | CMOS | pump enable, low in standby; while it is low the pump's keeper holds vctrl at vmid |
| preset | in | CMOS | high drives vctrl to vmid through the pump's replica amplifier |
| pfd_rst_n | in | CMOS | low holds the phase detector in reset |
| div_rst_n | in | CMOS | low holds the divide-by-16 in reset, released synchronously |
| out_en | in | CMOS | output clock gate |
| clk_logic | in | CMOS | logic clock (reference divided by two), clocks the three comparators |
| clk_out | out | CMOS | 1.92 to 2.00 GHz output |
| fb | out | CMOS | feedback clock, VCO divided by 32 |
| q4, q8 | out | CMOS | divide-by-4 and divide-by-8 states of the TSPC divider, for the band search's fractional count |
| amp_high | out | CMOS | tank amplitude above its reference |
| vctrl_high, vctrl_low | out | CMOS | vctrl above vhi or below vlo |
| vctrl | inout | analog | control voltage on the loop filter, for observation only |
| phase_high | out | CMOS | high when the detector's last pulse showed a phase error beyond the lock bound (about 105 ps at tt), settled within 2 ns of the earlier input edge, for the logic's lock check once a reference cycle; held high while an input is missing |
| vdd, vss | supply | 1.71 to 1.89 V | supply and ground |

## Logic

The logic in `rtl/` runs the loop: it trims the oscillator's amplitude, searches the band, detects lock and loss of lock, re-centres the band when vctrl leaves its window, and handles standby. It is clocked at the reference divided by two (`clk_logic`), and it retimes the analog controls on the reference's falling edge, so the detector, divider and pump are released together on a reference edge. The band search counts `fb` with a Gray counter and adds two fractional bits, the half cycle from the falling edge of `fb` and the quarter cycle from the falling edge of `q8`. These boundaries are caught in flip-flops rather than sampled as levels, because the TSPC divider ripples and its `q8` and `fb` lead the count by a stage delay. `doc/logic_bench.rst` describes the cocotb bench that closes the loops around the model.

| Port of `boctide_logic` | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | reference (`ref` of `pll_analog`) |
| rst_n | in | 1 | asynchronous reset, active low, asserted with an edge |
| clk_logic | out | 1 | reference divided by two, clocks the logic and the register port |
| fb, q8 | in | 1 | divide-by-16 output and divide-by-8 state |
| q4 | in | 1 | divide-by-4 state, not used |
| amp_high, vctrl_high, vctrl_low | in | 1 | comparator outputs, synchronised in two flip-flops |
| phase_high | in | 1 | phase check beside the detector, high after a detector pulse wider than about 100 ps, sampled on every reference falling edge and synchronised in two flip-flops |
| band, trim | out | 5, 4 | bank and tail codes, overrides included |
| bias_en, en, cp_en, preset, pfd_rst_n, div_rst_n | out | 1 | analog controls, from one register on the reference's falling edge |
| out_en | out | 1 | output clock enable, high only while lock is held |
| reg_address, reg_write_data, reg_write_enable | in | 4, 16, 1 | register writes on the rising edge of clk_logic |
| reg_read_data | out | 16 | registered, one cycle after the address |

`cp_en` and `out_en` are also gated by the reference-loss check, which counts both reference edges and compares the count on `fb` and `q8`. While lock is held, it compares at the quarter points of the `fb` period (the falling edges of `q8`) and clears the gates at the next quarter point after a missing reference edge, 1.91 to 2.01 ns later with `fb` 50 ps either side of the reference. Without lock it compares over a whole `fb` period, which takes 4.05 to 7.95 ns at those phases and 5.29 to 6.73 ns with `fb` 1.5 % fast or slow. These times are from the RTL in Icarus and Verilator with a behavioural divider and loop at an 8 ns `fb` period (`tests/logic/tb_reference.sv`), which also finds no false loss with lock held at 1.5 ns phase errors.

Waits are in logic cycles, windows in reference cycles.

| Address | Register | Bits | Reset | Function |
|---|---|---|---|---|
| 0x0 | CONTROL | [0] standby, [1] search, [2] clear reference lost | 0 | writing 1 to [1] requests a new search and writing 1 to [2] clears STATUS [11], and both read 0 |
| 0x1 | STATUS (read only) | [3:0] state, [4] locked, [5] search failed, [6] codes valid, [7] band stepped, [8] amp_high, [9] vctrl_high, [10] vctrl_low, [11] reference lost | 0 | states: 0 off, 1 bias, 2 trim, 3 search, 4 retrim, 5 release, 6 track, 7 fail, 8 standby, 9 wake, 10 decide; [11] holds until cleared, and a loss in the same cycle as the clear wins |
| 0x2 | CODES (read only) | [4:0] band, [11:8] trim | 16, 8 | codes in use |
| 0x3 | OVERRIDE | [4:0] band, [11:8] trim, [14] band enable, [15] trim enable | 16, 8, 0, 0 | a forced band skips the search and the decision but is still retrimmed, a forced trim skips both trims |
| 0x4 | BIAS_TIME | [15:0] | 96 | bias wait after power-up, 1.54 us, 32 % over the slowest bias wake of 1.16 us over the 24 crossings (`bias_wake` with its outputs judged on their clock-averaged level, schematic, slowest at ss, 1.71 V, -40 C with high passives) |
| 0x5 | WAKE_TIME | [15:0] | 16 | amplitude settling on wake |
| 0x6 | SETTLE_TIME | [7:0] trim, [15:8] band | 8, 8 | wait after each code change, at least 3 for the trim's comparator path |
| 0x7 | COARSE_WINDOW | [10:1] | 64 | window of each of the upper four band bits, clamped to 32 to 2046 |
| 0x8 | FINE_WINDOW | [10:1] | 256 | window of each of the two counts of the last band decision, clamped to 128 to 2046 |
| 0x9 | LOCK_WINDOW | [10:1] | 128 | lock window and vctrl monitor window, clamped to 64 to 2046 |
| 0xA | TOLERANCE | [7:0] | 2 | fb count tolerance of a lock window, in quarter counts |
| 0xB | SEARCH_COUNT (read only) | [13:0] | 0 | last search or decision window's fb count, in quarters |
| 0xC | LOCK_COUNT (read only) | [13:0] | 0 | last whole lock window's fb count, in quarters |

A window written below its lowest value or above 2046 reads back clamped, and bit [0] is dropped. The waits, the settling times and the tolerance can be written as 0 without hanging the sequencer, although a trim settling time under 3 trims on stale comparator readings.

A cold start runs the states below in order. The trim runs at band 16, and the search takes the upper four bits with coarse windows and gives the centre band (the search's code with bit [0] set). The retrim runs at that band, and the decision then counts it with a fine window at the kept trim, counts the neighbour towards the target, and keeps the nearer of the two. The codes are valid only once the decision ends, and a trim or a search clears them. When the target lies beyond the bank (band 31 still above it or band 0 still below), the decision goes to FAIL. The table gives the logic cycles of each step with the reset register values (`tests/logic/tb_sequence.sv`, Icarus, behavioural loop that holds the phase check high for 20 reference cycles after the release).

| Step | State | Logic cycles |
|---|---|---|
| bias wait | BIAS | 97 |
| trim, 4 bits | TRIM | 38 |
| search, 4 coarse windows | SEARCH | 170 |
| retrim, 4 bits | RETRIM | 38 |
| decision, 2 fine windows | DECIDE | 278 |
| release | RELEASE | 1 |
| lock, one clean window after the phase check clears | TRACK | 65 |

Lock is claimed after one lock window in which no reference cycle had `phase_high` and the fb count was within the tolerance, and it is dropped within two logic cycles of a `phase_high` or at a count outside the tolerance. When vctrl is outside its window at 2 monitor window ends in a row, the band steps once towards the centre and `out_en` falls. A second step before lock returns, or 16 monitor windows without lock, starts a new search.

The reference-loss check runs only while tracking. When the reference stops, it clears `cp_en` and `out_en` and sets STATUS [11]. When the reference returns, the sequencer goes through WAKE as after standby, with the detector and divider held in reset and released together with the pump, and it runs no search. Lock is then claimed again through the phase check.

Standby can be requested in every state. In standby the oscillator and pump are off, the band and trim codes are held, and the detector and divider are held in reset. A standby during a trim puts the trim back to the power-up code 8, and a standby during the search or the decision puts the band back to the last chosen band. The bias block stays on, so a wake with valid codes waits only for the amplitude, then releases them together and skips the search. A wake without valid codes runs the whole sequence from the bias wait. While `cp_en` is low, a keeper in the pump (an nfet_01v8 of W 0.42 um and L 1 um from vmid) holds vctrl at vmid, so the leakage of the pump, varactors and filters cannot take it to a rail however long the standby lasts. A long standby at 125 C leaves vctrl within 1.5 mV of vmid at tt, ss and ff (`benches/standby_vctrl.sp`, the DC point of the standby state, schematic). The keeper takes a lock point held on C1 to vmid over several microseconds, so a relock starts between the two, and the relock rows take both ends. Keeping the bias block on takes the bias wait out of every wake (logic_bench attempt 1). The table gives the supply power of the analog loop averaged 15 to 25 ns after the controls fall (`make standby`, `benches/standby.sp`, schematic). The bias block's share is the standby power less the powered-down power. It is 2.6 times the old block's 369 uW at tt, mostly in the 80 and 128 uA strings that hold the varactor biases off vdd (`make standby` at each corner on the committed design).

| Corner | Standby (uW) | Powered down (uW) | Bias block (uW) |
|---|---|---|---|
| tt | 1018 | 60 | 958 |
| ss | 801 | 60 | 741 |
| ff | 1310 | 74 | 1236 |

Both CML-to-CMOS buffers power down with `en` low whether or not their input runs. With the input running, the latched enable switches the buffer off 1.07 to 1.31 ns after `en` falls. When the input has stopped, a timer switches it off after 4.1 to 6.8 ns. From 25 to 35 ns after `en` falls, a buffer draws 0.02 to 0.33 uA with its input stopped and 0.13 to 0.90 uA with it running, and no output pulse is shorter than a quarter period (`benches/cells/cml2cmos_standby.sp`, tt, ss and ff, schematic).

## Logic flow

The logic goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in `$FLOW_HOME`, platform sky130hd) by one script, `flow/run.py`, with the settings of `flow/config.mk`. You run it with `make flow`, and sign-off runs it as the `flow` bench. It cleans its folder, runs synthesis, floorplan, placement, the clock tree, routing and the final report one step at a time, and then times the routed layout at the slow and fast corners, each loaded alone, with a 5 % derate on every cell and net, early and late. Its output goes to `build/flow/`, or to the bench's own folder under `build/signoff/`. The script fails when a step fails or a figure cannot be read, and it prints its progress and its CPU time.

| Figure | Limit | Value | Corner |
|---|---|---|---|
| flow_setup, worst setup slack (ns) | at least 0 | 0.327 | slow (the fast corner has 1.153) |
| flow_hold, worst hold slack (ns) | at least 0 | 0.112 | fast (the slow corner has 0.319) |
| flow_route, violations after detailed routing | 0 | 0 | |

The figures come from `signoff sim signoff/boctide.toml flow --corner tt` on the committed design (routed layout, the flow's own extraction). The layout has 2634 cells besides fill and tap cells, in 27362 um2 of cells at 34 % of the core. The run took 313 s of wall time and 527 s of CPU time on 2 cores, and `make flow` gave the same figures in 365 s of wall time and 610 s of CPU time. Most of it goes to pin access and the first iterations of detailed routing.

The slow corner is the kit's ss view at 1.60 V and 100 C, and the fast corner its ff view at 1.95 V and -40 C. They are the kit's nearest views outside the specification's 1.71 to 1.89 V and -40 to 125 C.

The constraints are written once, in `rtl/boctide_logic.sdc`, and the timing reads them as they are committed.

| Clock | Source | Period (ns) | Use |
|---|---|---|---|
| ref_clk | port `ref_clk` | 7.5 | the reference with 6.7 % over its 125 MHz top |
| clk_logic | the divider register | 15 | the logic clock, generated from the reference |
| clk_logic_port | port `clk_logic` | 15 | the logic clock as it leaves for the register port and the comparators |
| fb | port `fb` | 7.5 | the divide-by-16 output, rising with the reference in lock |
| q8 | port `q8` | 3.75 | the divide-by-8 state, falling at the quarter points of fb |

The reference and the divider's clocks are timed as related, as they are in lock, which is when the reference-loss check runs. Only the synchronisers carry asynchronous crossings: fb and q8 reach the logic clock through the count's and the loss's two-flop synchronisers, with 1.5 ns for the count's bits so that their skew stays below a quarter fb period, and lock reaches q8 through `lock_sync`. Each other exception in the SDC has its reason beside it.

The flow repairs at both corners (CORNERS = slow fast) once, after the clock tree, with the SDC read again on the built tree and the 5 % derate applied. Some settings are not the flow's defaults:

- Synthesis keeps Yosys's own adders (SYNTH_ARGS = -noabc).
- The divider register is sized up to dfrtp_4 before the tree is built, because it drives the whole logic clock tree.
- The reference check's two edge counters are clocked from the reference port, ahead of the reference's tree, and q8 is delayed by one clock delay buffer ahead of its tree. In lock a reference edge comes a quarter fb period before the q8 edge that compares the count, and at the slow corner the count's flip-flop, the compare and its setup take nearly all of that.
- During the repair the logic clock's source latency is fixed at its slow corner arrival at the divider. With both corners loaded, the timer otherwise mixes the two corners' latencies up to the divider and shows misses inside the logic clock that neither corner has alone. For the same reason there is no repair after global routing.
- CORE_UTILIZATION is 30 and PLACE_DENSITY 0.45. At 40 and 0.60 the router took 18 CPU-minutes.

At the slow corner the logic clock reaches its registers about 2.5 ns after the reference edge that made it. The sequencer therefore registers its control request on the reference edge that the logic clock rises on, so the retiming register on the falling edge takes it from a flip-flop on the reference's own tree (flow_setup attempts 1 and 2).

## Standby and wake on transistors

`make wake` takes the whole analog loop of `spice/pll_analog.spice` on transistors, with the extracted divide-by-two, through a standby and a wake at tt, ss and ff, three runs at once (`benches/wake.py` and `benches/wake.sp`). It runs outside CI, whose CPU time is used up, and each corner takes 65 to 76 CPU-minutes, 51 to 62 of them in the transistor run. To keep it there, the lock before standby lasts six reference cycles, the standby three logic cycles, and the deck stops once the loop is back in lock.

Each run finds its own codes as the `loop` bench does: the trim search at band 16, the band from counts at vmid, and the trim search again at the chosen band. The lock point is then found on the count deck (`benches/count.sp`) by secant steps from vmid, until the count is within 50 ppm of 4 GHz. The deck starts with vctrl at that point, the reference at 125 MHz through 50 Ohm and kit inverters, and `clk_logic` at half the reference, as in the `loop` bench's transistor run. The table gives the controls. They are logic stand-ins timed as the logic drives them (`rtl/sequencer.sv`, WAKE_TIME at its reset value), and each moves 0.4 ns after its reference edge. `bias_en` stays high, `preset` low, and the codes are held throughout.

| Time (ns) | Controls | Origin |
|---|---|---|
| 20.0 | `cp_en`, `pfd_rst_n` and `div_rst_n` rise | bench start, 1 ns before a reference edge, the divider's latency as the logic assumes it, so that the first fb edge comes near that edge |
| 73.4 | `en`, `cp_en`, `pfd_rst_n` and `div_rst_n` fall | standby, one register on the reference's falling edge |
| 85.4 | `out_en` falls | the second rising edge of `clk_logic` after standby is taken |
| 121.4 | `en` rises | the wake, three logic cycles after standby |
| 393.4 | `cp_en`, `pfd_rst_n` and `div_rst_n` rise together | 17 logic cycles after `en`, the 16 of WAKE_TIME and the cycle that leaves WAKE, on a reference falling edge |

The tank gets the same 100 fC kick at the wake as at power-up in every bench, because a tank at rest does not start in a noiseless transient. `out_en` stays low after standby, since the logic raises it only after a whole lock window.

The figures are read as follows:

| Figure | Definition |
|---|---|
| `standby_uw` | supply power averaged over one logic cycle from 24 ns after the controls fall, after `out_en` has fallen and the supply current has settled |
| `wake_to_lock_us` | from the rising edge of `en` to the first fb edge from which every fb period is within 100 ppm of the reference period, for at least 16 periods to the end of the run |
| `release_to_lock_us` | the same, from the release |
| `phase_low_us` | from the rising edge of `en` to the first reference falling edge from which `phase_high`, sampled there as the logic samples it, stays low for at least 16 samples to the end of the run |
| `model_release_to_lock_us` | the model started from the transistor run's vctrl and first phase error at the release, at the same temperature, from this run's own parameter set |
| `model_relock_us` | the relock row's figure from this run's own parameter set at 125 MHz only: from the wake write through WAKE_TIME to 100 ppm, worst over a standby from either temperature end to the other, from the held lock point and the standby level, and first phase errors of 0, 1 and 2 ns either way |

The deck checks fb every 8 reference cycles from 30 cycles after the release and stops once 20 periods in a row are within 90 ppm, or 2 us after the release. In the run below, every corner stopped on that check, 1.14 to 1.46 us after the release.

The table gives the figures of one `make wake` on commit 98a1e21 (schematic with the extracted divider, and model where marked). The release after the wake gave the detector a first phase error of -2.16, -2.19 and -2.55 ns (fb early) at tt, ss and ff, and every corner relocked with the held codes and no search. The standby power agrees with `make standby` (1018, 801 and 1310 uW), which holds vctrl with a source.

| Corner | Band, code | Standby (uW) | Wake to lock, transistors (us) | Release to lock, transistors (us) | phase_high low from the wake, transistors (us) | Release to lock, model from the same start (us) | Relock row at 125 MHz, model, then counted from the oscillator's start (us) | CPU, transistor run / whole run (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 15, 5 | 1009 | 1.428 | 1.156 | 0.992 | 0.988 | 1.092 | 3697 / 4544 |
| ss | 9, 9 | 810 | 1.476 | 1.204 | 1.024 | 1.188 | 1.372 | 3563 / 4356 |
| ff | 23, 3 | 1298 | 1.156 | 0.884 | 0.912 | 0.868 | 0.907 | 3036 / 3924 |

The transistor wake is at one temperature, the corner's own, and its standby lasts 48 ns, so vctrl neither drifts nor droops while the loop sleeps. The model's relock includes the oscillator's drift from one temperature end to the other during standby. The transistor wake is measured from the rising edge of `en` and includes the 272 ns from `en` to the release; the relock row counts from the wake write, 20 ns earlier. The model from the same start is faster than the transistors by 15 % at tt and by 1.3 and 1.8 % at ss and ff. At tt the transistor run's fb error was still 180 to 250 ppm 0.9 us after the release and shrank slowly, so a small difference in that slow tail moves the lock time by much.

Note that the run does not start in a settled lock. The first fb edge came 80, 574 and 396 ps after its reference edge at tt, ss and ff, and the oscillator was still settling from its start, so the six fb periods before standby are up to 3888, 8957 and 6139 ppm from the reference. vctrl therefore entered standby 4, 3 and 14 mV from the counted lock point, which the relock also removes. Settling the lock before standby would cost about a microsecond more on transistors at each corner. The whole transistor loop took 1.9 to 2.1 CPU-seconds a simulated nanosecond in this run, with the machine loaded by other runs.

## Results

The table gives the figures of the CI run on a clean clone of commit 64e0b18 (`.ci/run`, which calls `signoff run signoff/boctide.toml`; tt 1.8 V 27 C, ss 1.71 V 125 C, ff 1.89 V -40 C). The design has changed since the release run of 1bfc214 (under Release): the upper window comparator, the common-mode prediction at the chain transient's own amplitude, the spur's seeds ranked in the bench's own run and the runs side by side. Figures marked schematic come from transistors with junction areas and estimated wire loads, except that `div2` and `div2_bias` are always their extracted layouts (capacitance only) in the `blocks`, `loop`, `oxide` and `margin` benches, which contain them, and in the runs outside sign-off (`make extract`). Figures marked model come from the edge-by-edge loop model with parameters measured by the same bench run at that corner. Every bench that sets a trim code finds it with the transistor trim search at its own corner: the `blocks` bench trims at band 16 as the logic does at power-up, reads the bank table at that code, and trims again at the chosen band for every figure after that. Rows not met or not built stand in `signoff/pending`, which CI prints.

| Row | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|
| bank_low (GHz) | at most 3.84 | 3.495 | 3.310 | 3.698 | `blocks`, schematic with the extracted divider | met |
| bank_high (GHz) | at least 4.00 | 4.713 | 4.500 | 4.960 | `blocks`, schematic with the extracted divider | met |
| band_overlap (% of a step) | at least 30 | 365 | 273 | 467 | `blocks`, schematic with the extracted divider | met |
| cm_prediction (mV) | at most 25 | 6.74 | 5.87 | 6.88 | `blocks`, schematic with the extracted divider and held prediction | met |
| div2_toggle | 1.99 to 2.01 | 2.000 | 2.000 | 2.000 | `blocks`, extracted divider in the chain; the `div2` bench of `signoff/div2.toml` gives 1.9994 to 2.0003 (extracted layout) | met |
| static_phase_error, 12 samples (ps) | at most 60 | 15.9 | 23.2 | 15.4 | `pfdcp`, schematic, with the phase check on the detector | met |
| reference_spur (dBc) | at most -42 | -65.5 | -68.3 | -62.5 | `blocks`, schematic detector, pump and filter at 125 C and the worst seed, through the bench's steepest gain | met |
| bandwidth (MHz, worst of crossover and -3 dB at the lowest and highest gain) | 1.5 to 4.5 | 1.62 | 1.59 | 4.32 | `blocks`, model | met |
| phase_margin (deg) | at least 55 | 66.6 | 68.9 | 63.3 | `blocks`, model | met |
| relock (us), from the wake write | at most 2 | 1.438 | 1.771 | 1.221 | `blocks`, model, from the held lock point and the standby level; `signoff sim` at each corner on the design of this commit, with `wake_to_output_us` 2.154, 2.279 and 2.038 beside it | met |
| relock_long_standby (us), the project's own | at most 2 | 1.413 | 1.660 | 1.188 | `blocks`, model, from the standby level at 125 C on transistors (`benches/standby_vctrl.sp`); same runs | met |
| cold_lock_stretch (us) | at most 15, stretch | 10.30 | 11.00 | 10.54 | `blocks`, model | met |
| lock_typical, lock_corners (ps) | at most 100 | 9.4 | 3.6 | 18.1 | `loop`, settling run | met |
| model_agreement (%, the gain fit) | at most 20 | 16.4 | 18.8 | 10.7 | `loop`, transistor run with the extracted divider against the model with the pump's long-pulse factors, the trace difference 7.4, 9.6 and 4.9 % beside it | met |
| power (mW) | at most 36 at tt | 9.29 | | | `loop`, transistor run with the extracted divider (8.74 and 11.03 at ss and ff) | met |
| logic_reset | 0 | 0 | | | `logic`, Icarus | met |
| jitter, jitter_stretch (ps rms, 10 kHz to 30 MHz at 2 GHz) | at most 1.5, stretch 1.2, at tt only | 0.974 | | | `blocks`, estimate from the ISF and .noise (schematic) fed to the loop model, pump at lock, edge noise of the reference buffer, detector, dividers and buffers injected in transients, `signoff sim` on the design of this commit | met |
| logic_bench (failed cases of 87) | 0 | 1 over tt, ss and ff (beyond_bank at ff) | | | `logic`, cocotb around the model with `model/corners.json` | missed, pending after three attempts |
| flow_setup (ns) | at least 0 | 0.327 | | | `flow`, routed layout, worse of slow and fast with 5 % derate | met |
| flow_hold (ns) | at least 0 | 0.112 | | | `flow`, routed layout, worse of slow and fast with 5 % derate | met |
| flow_route | 0 | 0 | | | `flow`, detailed router's final report | met |
| pump_match, the project's own (%) | at most 1 | 0.19 | 0.26 | 0.17 | `pump` (`benches/cells/cp_match.sp`), schematic | met |
| varactor_oxide, the project's own (V) | at most 1.95 | 1.851 | 1.784 | 1.920 | `oxide`, schematic with the extracted divider | met |
| held_trim_amplitude, the project's own (% from 0.9 V) | at most 10 | 6.58 | 5.40 | 11.9 | `held_trim`, schematic with the extracted divider, each end's trim code held at the other temperature end | missed at ff, pending |
| varactor_settle, the project's own (ppm) | at most 500 | 105 | 89 | 250 | `blocks`, schematic with the extracted divider | met |
| model_parameters_current, the project's own | 0 | 0 | 0 | 0 | `blocks` against `model/corners.json` | met |
| filter_margin, the project's own (deg) | at least 55 | 66.6 | 68.9 | 63.1 | `margin`, model with this run's own band, tuning curve, pump and filter (ff chooses band 23 from counts, where `blocks` chooses 22 from its bank table) | met |
| logic_clock_spur, the project's own (dBc) | at most -60 | -76.2 | -78.2 | -73.3 | `margin`, schematic vctrl tone through the steepest gain of the bench's own tuning curve | met |
| supply_pushing, the project's own (MHz/V) | -50 to 50 | -35.0 | -36.7 | -40.6 | `blocks`, schematic with the extracted divider | met |
| reach_margin, the project's own (band steps) | at least 0 | 0.674 | 0.179 | 0.981 | `blocks`, schematic with the extracted divider and drift | met |
| trim_pull, the project's own (band steps) | at most 0.33 | 0.160 | 0.096 | 0.285 | `blocks`, schematic with the extracted divider | met |
| startup_gain, the project's own | at least 2 | 2.53 | 2.39 | 2.69 | `blocks`, schematic (AC) | met |

Beside startup_gain the bench prints `startup_gain_code_0`, the lowest band's gain in the output range at trim code 0: 1.66, 1.32 and 2.21 at tt, ss and ff, above the 1.2 that the code must keep to start.

The phase check's rows are the project's own, and the figures below come from the CI run of 64e0b18 (`phase` bench, schematic), which gave the same figures as the release run of 1bfc214 and the CI run of 78a9457. Each bound is the phase error midway between the largest case that reads low and the smallest that reads high, 1.25 ps apart, with the detector carrying the pump and phase_high carrying a kit inverter and 5 fF.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| phase_check_bound_lag, fb late (ps) | 60 to 200 | 108.1 | 163.1 | 79.4 | `phase`, schematic |
| phase_check_bound_lead, fb early (ps) | 60 to 200 | 104.4 | 164.4 | 74.4 | `phase`, schematic |
| phase_check_missing_reference | 1 | 1 | 1 | 1 | `phase`, schematic |
| phase_check_settle (ns) | at most 4 | 1.38 | 1.77 | 1.02 | `phase`, schematic |

With the phase check on the detector's outputs, `pfdcp` gives 15.9, 23.2 and 15.4 ps at tt, ss and ff over its 12 samples in the CI run of 64e0b18 and the release run of 1bfc214 (16.2, 24.7 and 15.8 ps in the CI run of 78a9457, before its cycle times were taken from the reference period), against 20.7, 31.8 and 14.4 ps without it in the CI run of the oscillator core's landing (schematic). The extra cells raise the bench's CPU time from 13 to 15 s a sample to about 25 s under CI's load.

### The drawn divider in the loop

The table compares the rows of the `blocks`, `loop` and `pfdcp` benches at tt / ss / ff with the divider's schematic and its estimated wire loads (CI run of 7e2627a) and with its extracted layout (the CI run of 78a9457). The drawn divider's inputs carry about 2.7 fF more than the estimate, and its track pairs are wider, so the bank moves down by about 0.1 %. At ss that moves the chosen band from 10 (3.98 GHz at vmid) to 9 (4.017 GHz), whose lock point is 0.68 V instead of about 0.9 V, which moves the ss figures of the loop more than the layout itself does. `pfdcp` has no divider, so its figures did not change.

| Row | Schematic divider | Extracted divider |
|---|---|---|
| chosen band | 15 / 10 / 22 | 15 / 9 / 22 |
| bank_low, bank_high (GHz) | 3.497, 4.715 / 3.312, 4.502 / 3.701, 4.961 | 3.495, 4.709 / 3.310, 4.497 / 3.698, 4.954 |
| band_overlap (%) | 370 / 275 / 477 | 370 / 274 / 476 |
| cm_prediction (mV) | 15.9 / 9.5 / 14.1 | 16.2 / 9.6 / 14.4 |
| div2_toggle | 2.000 / 2.000 / 2.000 | 2.000 / 2.000 / 2.000 |
| static_phase_error (ps) | 16.2 / 24.7 / 15.8 | 16.2 / 24.7 / 15.8 |
| bandwidth (MHz) | 1.62 / 1.55 / 4.35 | 1.63 / 1.59 / 4.32 |
| phase_margin (deg) | 66.6 / 69.0 / 63.4 | 66.7 / 68.9 / 63.3 |
| relock (us) | 1.15 / 1.46 / 0.93 | 1.15 / 1.48 / 0.92 |
| cold_lock_stretch (us) | 10.26 / 11.01 / 10.51 | 10.49 / 10.99 / 10.53 |
| lock_typical, lock_corners (ps) | 9.1 / 10.0 / 18.0 | 9.4 / 3.8 / 18.1 |
| model_agreement (%) | 19.3 / 13.9 / 14.3 | 21.0 / 21.4 / 14.5 before the model's long-pulse factors, 16.5 / 18.9 / 10.8 with them |
| power (mW, tt) | 9.23 | 9.27 |
| varactor_oxide (V) | 1.851 / 1.784 / 1.920 | 1.851 / 1.784 / 1.920 |
| varactor_settle (ppm) | 106 / 118 / 250 | 105 / 119 / 250 |
| supply_pushing (MHz/V) | -36.5 / -34.5 / -43.0 | -35 / -37 / -41 |
| reach_margin (steps) | 0.661 / 0.211 / 0.964 | 0.674 / 0.178 / 0.978 |
| trim_pull (steps) | 0.163 / 0.092 / 0.289 | 0.160 / 0.096 / 0.286 |
| startup_gain | 2.53 / 2.39 / 2.69 | 2.53 / 2.39 / 2.69 |

The extracted divider alone took model_agreement over its limit at tt and ss (CI run of 1b8730e), because the pump sinks less on the long down pulses of the transistor step, most of all from the lower lock point of band 9 at ss. The model now carries the pump's current against the age of a pulse on each side (`benches/pump_pulse.sp`, model_agreement attempt 2 in `doc/attempts/`).

### Oscillator

The core's PMOS pair is a pfet_01v8 of W 64 um whose gates are AC-coupled from the opposite tank node and biased from a quarter of an NMOS diode voltage, and a MIM across the tank takes the place of the old pair's capacitance, so the pairs are a small share of the tank. The tail mirrors `ibias_vco`, a sink of the bias block from cascoded threshold and PTAT loops that does not follow vdd and stays on in standby, and the varactor gate biases are threshold diodes on a threshold current into res_high_po, referred to ground. The varactor sections are a fifth wider than in the first redesign and the bank units 0.85 of their size, so the fine reach holds the drift and the pushing at ss (reach_margin attempts 2 and 3), and the filter resistor is 5.7 kOhm for the higher gain and the pump gain read into its real load. The band step is read from settled counts either side of the chosen band: the bank table reads each band 7 ns after the one before it, too soon after the largest bit switches off, and gave a step a fifth short at ss (`band_step_table_mhz`, printed beside it). The table now waits 90 ns after bank bit 4 switches off and 45 ns after bit 3, and is read at vctrl 0.35, 0.85 and 1.40 V, so that the model's band table spans the window comparators' levels. The table gives the chosen band at its trimmed code, before (the design review, cases D11, D14 and D15) and in the CI run of 78a9457 (`blocks` bench, schematic).

| Figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| band, trimmed code | 12, 1 | 14, 5 | 9, 6 | 9, 9 | 12, 0 | 20, 3 |
| trim code at band 16 at power-up | | 6 | | 13 | | 2 |
| drift at fixed codes, -40 to 125 C (MHz) | -293 | -27.9 | -355 | -34.3 | -215 | -24.6 |
| supply pushing (MHz/V) | -433 | -34.5 | -386 | -32.0 | -449 | -42.0 |
| trim pull (MHz a code) | -25 | -5.0 | -18 | -3.3 | -31 | -7.4 |
| band step (MHz) | 31 to 36 | 38.2 | | 35.5 | | 34.1 |
| fine reach below, above vmid (band steps) | | 1.61, 1.66 | | 1.73, 1.62 | | 1.75, 1.98 |
| gain over the window, mean (MHz/V) and spread (%) | | 140, 11.8 | | 140, 13.4 | | 135, 17.7 |

The trim keeps two codes to spare at both ends at the three corners and at both temperature ends. `make trim-ends` runs the transistor trim search (`benches/trim.sp`, vctrl at vmid) at -40 and 125 C with each corner's process, supply and passives, at band 16 and at the corner's chosen band of `model/corners.json`. Its run gave these codes (schematic):

| Corner | -40 C, band 16 | -40 C, chosen band | 125 C, band 16 | 125 C, chosen band |
|---|---|---|---|---|
| tt (band 15) | 6 | 5 | 7 | 6 |
| ss (band 9) | 11 | 8 | 12 | 9 |
| ff (band 22) | 2 | 3 | 4 | 5 |

The fewest codes to spare are two, at ff -40 C at band 16 (code 2), which is the ff corner itself. The amplitudes of these runs lie between 0.866 and 0.956 V.

The trim runs only at power-up and in the retrim, so a loop that stays locked, or wakes, after the temperature has moved keeps a code found at another temperature. The `held_trim` bench holds the row held_trim_amplitude, the project's own: at the corner's process, supply and passives, it searches the code at -40 and at 125 C at bands 0 and 31 (vctrl at vmid), holds each code at the other end, and prints the largest error from 0.9 V. The table gives `signoff sim signoff/boctide.toml held_trim` at each corner on commit 708f0b4 plus the bench (schematic with the extracted divider). At ff the tail current does not follow the amplitude's temperature drift, and the row stays in `signoff/pending`.

| Corner | Band 0 codes, -40 and 125 C | Held amplitude, -40 and 125 C (V) | Band 31 codes | Held amplitude (V) | Largest error (%) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 2, 2 | 0.882, 0.876 | 9, 10 | 0.959, 0.871 | +6.6 | 365 |
| ss | 5, 5 | 0.926, 0.949 | 15, 15 | 0.891, 0.868 | +5.4 | 361 |
| ff | 0, 1 | 0.943, 0.817 | 4, 6 | 0.999, 0.793 | -11.9 | 415 |

At ss, band 31 takes the highest code at both ends, so no code is left to raise the amplitude there.

The common-mode prediction holds the tank's common mode and the tail node at their cycle averages, because at 4 GHz they see only capacitance. DC sweeps of the core with both forced give each pair's current, and the held common mode is where the zero-order terms of both pair currents over vd = A cos(wt) equal the tail current. The coupled PMOS gates are driven in those sweeps as their capacitors drive them at 4 GHz, about their own DC level, and because their current then follows the tail level and hardly the common mode, the sweeps hold the tail node at twelve levels. The memory-less prediction is still printed (`vcm_plain_*`).

The pump deck also prints `mismatch_hot_max_pct`, the same vctrl window at 125 C and 1.71 V with the corner's process, resistors and capacitors: 0.32, 0.26 and 0.54 % in the CI run. Only the corner's own window (`mismatch_max_pct`) is held to pump_match. At ff, whose resistors and capacitors are low, the hot case is the fast, hot, low-supply crossing, and `make cells CORNER=ss_res_low__cap_low CELL_BENCHES=cp_match` gives the slow one with low passives. Both were over 1 % before the pump's up switches were widened (`doc/design_notes.rst`).

| Crossing, `cp_match` deck, schematic | Mismatch (%) | Before |
|---|---|---|
| ff, 125 C, 1.71 V, resistors and capacitors low | 0.55 | 2.14 |
| ss, 125 C, 1.71 V, resistors and capacitors low | 0.38 | 4.38 |
| largest of 34 crossings of process, supply, temperature and passives | 0.55 | 4.38, largest of the 8 crossings then run |

The loop bench uses the specification's two-run scheme, because the whole transistor loop took 24 to 29 CPU-minutes a corner to settle at 5 ps. The settling run has the bias block, detector, pump, filter and comparators as transistors, with `clk_logic` running at half the reference and an XSPICE oscillator and divide-by-32 that follow the chosen band's measured tuning curve, over 240 reference cycles. The transistor run starts in lock with a phase step of over 1 ns and shows the right count and a correction of the right sign over 14 reference cycles. The loop bench runs its own trim searches and measures its parameter set without the bias wake, the temperature drift and the phase check's bounds, which only relock and cold lock use.

### Reference spur

The reference spur is read on the transistors of the detector, phase check, pump and filter in lock, and is taken to the oscillator through the gain that the `blocks` bench measures at the same corner. `benches/ref_spur.py` runs `benches/ref_spur.sp` at the end of the `blocks` bench, with that run's gain and vctrl shunt.

The deck clocks `ref` and `fb` at 125 MHz through 50 Ohm and kit inverters, and `clk_logic` at 62.5 MHz through a kit inverter into the two window comparators behind `vctrl_sense`, as in lock. vctrl carries the `loop_filter` and a kit MIM capacitor for the varactors (the measured vctrl shunt less the filter's C2), and it starts at the run's own vmid. The deck first measures the pump's charge into that load over one logic period with `fb` 100 ps early, in phase and 100 ps late, and places `fb` at the offset of zero net charge, interpolated between the two offsets that bracket it. The bench computes that offset again from the printed charges and fails when the two differ. vctrl is then run for 96 ns at that offset, and the 125 MHz term is read over the 8 reference periods from 32 ns (at tt it is steady within 1 % from 16 ns). The drift is taken off with means over whole logic periods, because the comparators' kick at 62.5 MHz would otherwise leak into the term. The sideband follows from narrow-band FM as 20 log10(Kvco A / 2 fref), with A the term's peak and Kvco the steepest slope of the chosen band over vlo to vhi, which gives the largest spur.

The run is at 125 C at every corner, because the pump's leakage is worst hot. Mismatch is on, and the bench takes the worst of the deck's own seeds 1 to 12. A seed draws other values in this deck than in `pfdcp`, since the kit's draws depend on the whole netlist (`doc/design_notes.rst`). One ngspice run screens all 12 seeds. The header carries no seed, and the deck calls `setseed` before every reset, which redraws the mismatch as a run started with that seed would. Each seed runs for 40 ns with `fb` in phase, and the first seed also with `fb` 10 ps early. From its charge a cycle and its complex tone over the four reference periods from 8 ns, each seed's tone at its lock offset is predicted through the first seed's pump current and tone slope. Every seed predicted within 2 % of the highest then gets the full run above, and the highest full run gives the figures. The bench fails when a full run is more than 5 % from its prediction over the same window.

In `signoff sim signoff/boctide.toml blocks --corner tt` at commit 7602aa8 (schematic), the screening took 167 CPU-seconds and predicted seed 10 highest at 0.705 mV and seed 7 within 2 % of it. The full runs gave 0.6958 and 0.6847 mV, 0.85 and 0.49 % under their predictions, and seed 10 gave -65.52 dBc at a lock offset of -4.94 ps. The spur took 295 CPU-seconds in all.

The oscillator's varactors also put a ripple at twice the oscillator frequency on vctrl. It is not a reference spur. The deck has no oscillator, so the ripple cannot appear, and the 125 MHz term would reject it.

The figures come from the schematic (pump bench on transistors, schematic filter and comparators) and the measured gain of the `blocks` bench in the CI run of 64e0b18. At ss the bench's own ranking chose seed 7, where the release run of 1bfc214 took seed 3 from the record that the ranking replaced and read -70.9 dBc. The limit is -42 dBc at every corner. The CPU column holds the screening and the full runs.

| Corner | Seed | Lock offset (ps) | Tone (mV) | Gain (MHz/V) | Spur (dBc) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 10 | -4.89 | 0.698 | 190.3 | -65.5 | 179 |
| ss | 7 | 4.81 | 0.506 | 189.9 | -68.3 | 223 |
| ff | 10 | -10.50 | 0.975 | 192.6 | -62.5 | 177 |

### Jitter estimate

The `blocks` bench estimates the random jitter where its row stands, in one call after the parameter set (`benches/jitter.py`). It runs the estimate when signoff gives it the typical process, 1.8 V and 27 C, whatever the corner is called, because signoff lets no configuration add a parameter to a corner of the locked file. It took 1138 CPU-seconds at tt in `signoff sim signoff/boctide.toml blocks --corner tt` on the design of this commit, 825 of them in the edge runs, and does not run at ss and ff. ngspice has no periodic noise analysis and its devices are silent in a transient, so every figure below is an estimate: a model fed with sensitivities and device noise that are simulated on the schematic. The jitter of a noiseless transient is never reported as random jitter.

The oscillator runs at the chosen band and kept trim code with vctrl at vmid, loaded by the divide-by-two, the amplitude detector and 10 fF buffer inputs as in the tuning bench. One transient without kicks and one with 20 kicks of 10 fC on each tank node (trap, 200 steps a cycle, outp and outn in turn, 8 cycles apart) give each kick's lasting shift of the rising tank crossings. The fit of the crossings takes out the amplitude's return (4 cycles) and a slow drift from the coupled gates' bias networks (30 cycles). The shift per charge against the kick's phase, fitted with four harmonics, is each node's ISF over q_max. Kicks of 10 and 20 fC give per-charge shifts within 6.4 % rms of each other.

Twelve points of the last unkicked cycle are then frozen. The tank nodes are held by sources, and the AC-coupled gates of the core, the varactors, the bank and the detector are held by sources through 1 MH, which is open at every noise frequency. `.noise` gives each device's current into outp, into outn and into both, split into flicker and the rest, at the offsets and at one to three times the oscillation frequency. Each device's signed currents, weighted by the two ISFs, give the Fourier terms of its effective ISF, as in the treatment of cyclostationary sources in Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators". The DC term upconverts the noise at the offset and so sets the flicker corner, and the n-th term folds down the noise at n times the oscillation frequency. The ISF's DC term is -0.11 and -0.10 of q_max on outp and outn against an rms of 0.38 and 0.41, so a device's flicker corner appears in the phase noise at 7 to 9 % of its own. As a check, the coil's 3.12 Ohm series loss alone, taken as 459 Ohm across the tank with an ISF of rms 1/sqrt(2), gives -126 dBc/Hz at 1 MHz in closed form, and the estimate gives -125.0 dBc/Hz for the coil with its substrate branches (`python3 benches/jitter.py` at tt with `model/corners.json`, outside CI, the same band, code and ISF).

The frozen points miss the varactors' capacitance moving with their gate bias. The mean noise of the six varactor gates on the bias block is therefore added as frequency noise through the counted gain of vb1 to vb3 moved together, -164 MHz/V at tt against 187 MHz/V for vctrl near vmid (`gain_844_mhz_per_v` of the same run).

The pump's noise comes from `.noise` of `cp`, `bias`, `loop_filter` and `vctrl_sense` at lock's operating point between the detector's reset pulses (`benches/pump_noise.sp`): vctrl is held at the lock point, and up and down are both low, so the sources run into the dump node, where the replica loop holds it at vctrl and balances up against down. The estimate stops when the source that holds vctrl carries more than 5 uA or the integrator that sets the trim device sits within 0.1 V of a rail; at tt they read 0.00 uA and 0.564 V, at the lock point of 0.789 V. The current that the sources put into the dump node, sensed at each dump switch, is what they put into vctrl during the reset pulse, when the gates still hold their values, so within the replica loop's bandwidth the difference of up and down that the loop cancels does not reach vctrl. The current into vctrl's own source gives the rest of the period. In lock both switches are on for the detector's reset pulse, 386 ps of each 8 ns at tt (`benches/cells/pfd_reset.sp` in the same run), and each state is weighted by its share: the pump's thermal noise folds, so that it scales with the share, and its flicker noise passes as its mean, so that it scales with the share's square. The filter and sense resistors run all the time and are not scaled. Each source reaches the output through the open loop of `model.analysis.open_loop` with the run's parameters and the band's gain at the lock point. The oscillator and the divide-by-two pass through 1/(1+G), and the reference buffer, the detector, the feedback buffer with the divide-by-16, and the pump through N G/(1+G). The output carries the oscillator's phase noise less 6 dB, and the jitter is integrated from 10 kHz to 30 MHz.

The reference buffer, the detector, the divide-by-two, both buffers and the divide-by-16 are driven circuits: their noise moves edges and does not pile up as phase. `benches/edge_jitter.py` measures them in three runs of two decks in the same bench run. `benches/edge_reference.sp` takes ref through the loop bench's 50 Ohm source and kit inverters into the detector, which drives the pump; its event is the net on-time of the pump's output switches in each reference period (upb low less dn high), whose noise acts as the reference's. `benches/edge_chain.sp` drives the divide-by-two with a sinusoid at the tank's common mode and amplitude from the ISF run (0.533 V and 0.447 V a side at tt), with both buffers and the divide-by-16 as in the product; its events are the output buffer's rising edges and fb's. The pump's and the divider's bias currents and vmid come from an operating point of the bias block at the lock point in the same run (`benches/edge_bias.sp`). For each deck, a plain transient gives every node of the measured cells at 10 ps steps over a window before the event (-20 to 600 ps about the reference edge, 500 ps before the output edge, 850 ps before fb). With every node held at those levels, one `.noise` run a step reads a weighted sum of the currents into the holding sources, which gives each device's own noise current, white and flicker, as a function of time. Transients then inject these currents on each device's two nodes as PWL sources. The white part, sampled every 10 ps at 10 times its size, goes into one period in each of 60 (reference and detector), 40 (divide-by-two and output buffer) and 20 (fb) per group, with bare periods between. Its mean square edge shift against the bare periods about it, over 100, is the variance of one edge, within about 18 to 32 % (one sigma). The output's next edge, which the same noise still moves, is added. The flicker part goes in as each device's square root PSD at 1 MHz with a random sign per device, in half as many periods, and the group's summed flicker shape carries it to other offsets. The bare periods' spread, the solver's floor, stays in each figure, so each is an upper bound. The buffers' AC-coupled inputs hold their level through the bias resistor, so that resistor's noise moves many edges: each input takes a 100 nA step instead, and the shift and time constant of the buffer's edges against the other buffer's (about 2 ns) give its noise through one pole. White edge jitter sigma at f_e edges a second is L = (2 pi f)^2 sigma^2 / f_e at a clock of frequency f. The feedback sees one divide-by-two edge in 16, so that edge's white jitter enters fb at the reference rate, and all edges reach the output; the output buffer's noise reaches the output directly. On an RC step of 10 kOhm and 10 fF (`tests/cases/edge_rc.sp`) the same code gives 128 fs against sqrt(kT/C) over the slope, 129 fs.

The table gives the jitter by source from `signoff sim signoff/boctide.toml blocks --corner tt` on the design of this commit (schematic with the extracted divider). Sources add in power. `doc/phase_noise_tt.png` shows the phase noise by source from the same run.

| Source | Jitter (ps rms) |
|---|---|
| oscillator | 0.941 |
| of it, the varactor gate biases as frequency noise | 0.827 |
| of it, the bias block through `ibias_vco` and the tail mirror | 0.416 |
| of it, the tail, its mirror and the mirror gate filter | 0.159 |
| of it, the cross-coupled NMOS pair, the PMOS pair and the coil | 0.032, 0.025, 0.026 |
| pump with its bias, at lock, into vctrl for 386 ps a cycle | 0.145 |
| filter and sense resistors | 0.057 |
| reference buffer, two kit inverters | 0.018 |
| detector | 0.062 |
| dividers: the divide-by-two, and the feedback buffer with the divide-by-16 | 0.177 |
| output buffer | 0.057 |
| total | 0.974 |

| Block, tt (edge runs of the same bench run) | White jitter an edge (fs rms) | Flicker at 1 MHz (fs^2/Hz) | Edge rate | CPU (s) |
|---|---|---|---|---|
| reference buffer | 43.0 | 3.0e-5 | 125 MHz | 156, with the detector |
| detector, net on-time of the pump's output switches | 155.4 | 3.2e-4 | 125 MHz | |
| divide-by-two | 331.2 | 8.4e-4 | 2 GHz | 216, with the output buffer |
| output buffer | 103.3 | 3.4e-4 | 2 GHz | |
| feedback buffer and divide-by-16, at fb | 264.4 | 1.3e-3 | 125 MHz | 380 |

The four steps on the buffers' inputs took 72 CPU-seconds and give time constants of 1.4 to 1.9 ns; their resistors add 0.4e-6 to 5.1e-6 fs^2/Hz at 1 MHz.

| Figure, tt | Value |
|---|---|
| free-running oscillator, L at 1 MHz at 4.02 GHz | -90.0 dBc/Hz |
| locked output, L at 1 MHz at 2 GHz | -104.4 dBc/Hz |
| ISF fit residual | 2.4 fs rms |
| q_max of one tank node | 938 fC |

The varactor gates carry 250 nV/rtHz at 1 MHz, 78 % of it from two devices of the bias block (`xmtn` and `xmtm`), whose flicker noise dominates below 1 MHz. They set most of the oscillator's share, so they are the first place to lower the jitter if the stretch limit needs more margin. Of the frozen-point noise at 1 MHz, 87 % is the bias block's noise through `ibias_vco` and 12 % the tail.

The tail mirror's gate filter (review case D10) does not lower the tail's noise at the offsets that count. Its corner is near 10 MHz, and below it the resistor's own noise reaches the tail gates. The comparison takes the filter out in a copy of the core for this run alone (`python3 benches/jitter.py --tail`, tt, band 15 and code 5 of `model/corners.json`, schematic, run once outside CI).

| Core | Tail, L at 1 MHz (dBc/Hz) | Tail's share of the frozen-point noise at 1 MHz |
|---|---|---|
| with the filter (XRF 20 kOhm, XCF 20 x 20 um) | -106.4 | 12.0 % |
| XRF shorted, XCF removed | -111.3 | 3.9 % |

### Crossings

Sign-off's three corners do not reach every combination that the specification's ranges allow. `make crossings` runs each block's shortest bench once, outside CI, at eight crossings of process, supply, temperature and the kit's resistor and capacitor corners (slow and cold, fast and hot at low supply, passives against the transistors), and the detector, phase check and pump benches at 120 and 125 MHz. It finds the band and trim code at each crossing with the transistor trim and band searches. `doc/crossings.rst` gives every figure with its run, and the cases of the design review found at crossings. The run took 189 CPU-minutes on three cores. The divide-by-two, divide-by-16, buffers, detector, phase check, pump and bias wake meet their rows and checks at every crossing, and so do the window comparators since `comp_high` took the upper level (`make comp-crossings`). The misses stand in `signoff/pending`: supply pushing at ss and 1.71 V (-290.5 MHz/V at -40 C with low passives, -102.3 and -62.0 MHz/V at two others), the varactor settling at two crossings, the amplitude of a trim code held from one temperature end to the other, the amplitude detector's trip at ff, 125 C and 1.71 V with high passives, and cm_prediction at ss, -40 C and 1.71 V with high passives (31.2 mV).

### Run time

Every bench prints its CPU time, and every ngspice run its CPU time on the bench's progress lines. A bench runs the ngspice runs that do not need each other's figures side by side, at most four at a time (`WORKERS` in `sim/bench.py`), and signoff runs the benches of every corner at once, so a CI run keeps all 8 cores busy. The table gives the CPU and wall time of each bench in the CI run of 64e0b18 on a clean clone. The machine is a virtual one on a shared host, and the CPU time of the same bench has varied by up to a half between runs with the host's load. The history of the cuts is in `doc/design_notes.rst`.

| Bench | Limit (min) | CPU, tt / ss / ff (s) | Wall, tt / ss / ff (min) |
|---|---|---|---|
| `blocks` | 80 | 2057 / 1842 / 1930, of which the jitter estimate 243 at tt and the spur's screening and full runs 281 to 364 | 26.1 / 22.9 / 23.1 |
| `loop` | 45 | 1026 / 1003 / 1084 | 22.0 / 21.8 / 22.5 |
| `margin` | 45 | 383 / 375 / 399 | 3.9 / 3.7 / 4.0 |
| `held_trim` | 25 | 289 / 281 / 273 | 2.7 / 2.6 / 2.0 |
| `oxide` | 15 | 151 / 141 / 168 | 3.3 / 2.3 / 2.6 |
| `pump` | 4 | 64 / 64 / 64 | |
| `pfdcp` | 30 a run | 336 / 358 / 312 over 12 samples each | |
| `phase` | 4 | 106 / 118 / 94 | |
| `logic` | 20 | 221 | |
| `flow` | 35 | 506 | |
| `div2` (`signoff/div2.toml`) | 30 a run | 22 s of analysis for the spec check | |

The CI run of 64e0b18 took 2354 s of wall time (39.2 minutes) and 254.7 CPU-minutes: the build and tests, 1790 s for the specification's rows, 445 s for the planted faults and under a minute for `signoff/div2.toml`. `blocks` and `loop` set the wall time, and beside the other benches they ran about 2.3 times slower than alone (`signoff sim` at tt of the same design, both together on a quiet host: `blocks` 12.8 minutes and 1548 CPU-seconds, `loop` 9.5 minutes and 714). The CPU time stays over the 200 CPU-minutes that a 2-core machine can run within CI's 120 minutes. A later CI run, of a design with a changed bias block that has not landed, met a host at load 24 on 8 cores: the runs took up to 3.5 times their CPU time in wall time, `blocks` at tt took 46 of its then 55 minutes and `loop` ran out of its then 30 at every corner. The limit of `loop` is now 80 minutes and that of `blocks` 220, since the jitter estimate's edge runs added about 800 CPU-seconds at tt, which keeps their CPU time (`loop` 714 alone on a quiet host, `blocks` 3541 and 4320 at tt in the CI runs of ab52cf8 and ad594d3) under a third of their limits. `phase` still uses more than a third of its 4 minutes. The CI run of dc9f0c5, with these limits and the same design, printed every figure of the table above unchanged and took 2743 s and 297.5 CPU-minutes on a host at load 14 to 25, with `blocks` at 2153 to 2402 and `loop` at 1241 to 1357 CPU-seconds. The last CI run on record before the runs side by side, on a design without the upper comparator and on a loaded host, took 4064 s and 322 CPU-minutes. The CI run of ad6b4de met a host at load 13 to 21: its specification phase took 3645 s, `blocks` took 3982 to 4389 CPU-seconds a corner and `loop` about 2010, and `loop` at ff ran out of its then 45 minutes, so lock_corners and model_agreement gave no value at ff while every other row passed. `loop` has had 80 minutes since. The CI run of 2740861, with that limit and the same design, passed in 3454 s and 371.8 CPU-minutes on a host at load 10 to 24: specification phase 2604 s, planted faults 665 s (3 of 3 caught), `blocks` 2775 to 2988 and `loop` 1401 to 1567 CPU-seconds a corner, every figure as in the run of ad6b4de. The CI run of ab52cf8, which adds the edge runs to the jitter estimate, passed in 3397 s and 368.3 CPU-minutes on a host at load 4 to 21: specification phase 2497 s, planted faults 741 s (3 of 3 caught), `blocks` 3541, 2368 and 2623 CPU-seconds at tt, ss and ff and `loop` 1361 to 1504, every figure as before but jitter, 0.974 ps. The CI run of ad594d3, the same design, passed in 3999 s and 442.1 CPU-minutes on a host at load up to 26, with the same figures, `blocks` at 4320, 3015 and 3251 and `loop` at 1709 to 1951 CPU-seconds.

### Planted faults

`signoff run` applies each patch of `tests/faults/` to a copy of the project and requires the named row to fail there. Each patch is a slip that a designer could make. A fault reruns its row's bench at every corner, so each is aimed at a short bench. The filter fault is caught by filter_margin. Its `margin` bench collects the loop's parameter set at the corner as the `loop` bench does (trim at band 16, band from counts, retrim, pump into its load, tuning curve and filter) and runs the model on it, and it also gives the logic clock's sideband through that run's own curve.

| Fault | Slip | Row that catches it |
|---|---|---|
| `out_en_without_reset` | the output gate's flip-flop has no reset | logic_reset |
| `pump_pair_swapped` | the gates of the pump amplifier's NMOS input pair are swapped | pump_match (97.5 to 107.3 % over tt, ss and ff in the CI run, `cp_match` deck) |
| `filter_section_on_vctrl` | a quarter of C1 is wired to vctrl instead of the zero node | filter_margin (29.9 to 32.0 deg over tt, ss and ff in the CI run, model, `margin` bench) |
| `div2_clock_crossed` | the gate of the slave's hold clock device is wired to the `inn` line instead of `inp` (`signoff/div2.toml`) | the LVS item of div2 |

## Divide-by-two layout

The divide-by-two and its load bias are drawn, and every bench of `signoff/boctide.toml` that uses them simulates the netlists that Magic extracts from their layouts (capacitance only). `layout/div2.tcl` and `layout/div2_bias.tcl` place the kit's own device layouts (the sky130A Magic device generator) and draw every wire, contact and tap explicitly, with the helpers of `layout/draw.tcl`. You build both GDS files with `make layout` (Magic in batch, into `build/gds/`), and `make layout-plot` redraws the picture below from `build/gds/div2.gds`.

In `div2` the four low-threshold clock devices form the bottom row and are drawn alike. `inp` and `inn` enter from the bottom edge, on the tank's side, and run on two metal2 lines of equal length, each joining two clock gates, so that each input carries 5.71 fF of wiring. The track and hold pairs sit above the clock devices, with a ground tap between the rows, and the PMOS loads sit in one well under the supply tap at the top. The two latches are mirror images about the centre. Their four nodes run on metal2 buses between the pairs and the loads, ordered so that no latch's two outputs lie side by side. Every port is labelled on metal in the top cell, and the wells and substrate are tied inside each cell.

![Layout of div2](doc/layout_div2.png "div2 layout, generated from build/gds/div2.gds by doc/layout_div2.py")

| Cell | Size (um) | Devices | DRC | LVS | Wiring (fF) |
|---|---|---|---|---|---|
| `div2` | 16.05 x 15.90 | 16 | clean, KLayout deck and Magic full rules | match | 54.7 |
| `div2_bias` | 10.12 x 7.93 | 5 | clean, KLayout deck and Magic full rules | match | 10.4 |

`signoff run signoff/div2.toml` judges both layouts and the div2 bench (`benches/div2.sp`), which drives the extracted divider through the tank's source impedance of 25 Ohm a side with 0.405 V a side (0.81 V differential peak), at 3.2 and 4.8 GHz and at both ends of the design common-mode range. The range is 0.455 to 0.656 V. It adds 50 mV each side to the tank common mode that the `blocks` bench predicted over every band code and the three corners in the CI run of commit 7e2627a, 0.5054 V at ff to 0.6056 V at ss (schematic). The divider's bias comes from `div2_bias`, fed by the `bias` block, and both `cml2cmos` buffers load its outputs with their own loads, as in the product. `bias` and `cml2cmos` are not drawn, so the bench takes their schematics. The table gives the input-to-output frequency ratio of that run, which div2_toggle holds to 1.99 to 2.01 (extracted layout).

| Common mode, input | tt | ss | ff |
|---|---|---|---|
| 0.455 V, 3.2 GHz | 2.0001 | 2.0003 | 2.0000 |
| 0.455 V, 4.8 GHz | 2.0003 | 2.0002 | 1.9998 |
| 0.656 V, 3.2 GHz | 1.9997 | 1.9994 | 1.9999 |
| 0.656 V, 4.8 GHz | 1.9997 | 1.9996 | 1.9999 |

The bench took 19 to 22 s of ngspice analysis time a corner, and the whole run 26 s. The figures of the tables come from the extracted layout, except the predicted common mode. The first drawn divider did not divide at ss, 0.656 V and 4.8 GHz, so the track pairs are now 3 um and the hold pairs 1.5 um wide (`doc/design_notes.rst`).

## Release

`signoff run --release` was run once on each configuration, on a clean clone of commit 1bfc214. `signoff/div2.toml` ended SIGNOFF PASS, so the drawn divide-by-two and its bias meet every release bar. `signoff/boctide.toml` ended SIGNOFF FAIL, because a release allows no open item and the row logic_bench stands in `signoff/pending` with one missed case of 87 (`beyond_bank` at ff), three attempts recorded and no out-of-reach mark in the locked limits. Every other row of the specification passed at tt, ss and ff in that run. The design has changed since (Results). The CI run of 64e0b18 ended SIGNOFF OPEN with logic_bench and held_trim_amplitude open, so a release run of it would end SIGNOFF FAIL on the same grounds. That release run has not been made. The cases that the crossings missed also stand in `signoff/pending` (`doc/crossings.rst`), and `doc/datasheet.rst` lists every row and part not met with its reason.

## Set-up

You need the tools of this machine: ngspice, xschem, the SKY130 kit under `$PDK_ROOT`, Python 3 and `signoff`, the project's sign-off command. Two commands do the whole set-up and run. Each installs the Python packages of `requirements.txt` first.

| Command | What it does |
|---|---|
| `make` | netlists the cells and runs the closed loop at typical (`signoff sim signoff/boctide.toml loop --corner tt`), showing the bench's progress as it runs |
| `make test` | netlists the cells and passes the tests (`pytest`) |

Other targets:

| Command | What it does |
|---|---|
| `make signoff` | `signoff run signoff/boctide.toml`, every bench at the tt, ss and ff corners, each figure held to the specification |
| `make logic` | the logic's Icarus tests, Verilator lint and Yosys latch check, then the cocotb cases around the loop model (`tests/logic/bench.py`, described in `doc/logic_bench.rst`), with the parameters of `model/corners.json` or of `PARAMETERS=file` |
| `make cells` | every cell bench of `benches/cells/` at one corner (`CORNER=tt` by default), printing its figures; a corner may name the kit's resistor and capacitor corner too (`CORNER=ss_res_low__cap_low`), and `CELL_BENCHES=cp_match` runs one bench |
| `make standby` | supply power of the analog loop in standby and powered down, on the transistors at one corner (`benches/standby.sp`) |
| `make flow` | the logic through the stock OpenROAD flow on sky130hd and its timing at the slow and fast corners (`flow/run.py`), about 6 minutes on 2 cores |
| `make wake` | standby and wake of the whole loop on transistors at tt, ss and ff, three runs at once (`benches/wake.py`), outside CI |
| `make trim-ends` | the transistor trim search at -40 and 125 C at every corner, at band 16 and the chosen band, with the codes to spare (`benches/trim_ends.py`) |
| `make comp-crossings` | the comparator decks `comp_window` and `comparator_levels` of `benches/crossings.py` (`COMP_BENCHES=` names others) at the eight crossings and at 1.71 V, -40 C at tt and ff and 1.89 V, 125 C at ff, one run at a time (`benches/comp_crossings.py`) |
| `make comp-seeds` | the offsets of the three comparators at their own levels over mismatch seeds 1 to 12 at ss, 1.71 V, -40 C with high passives, one run at a time (`benches/comp_seeds.py`) |
| `make crossings` | each block's shortest bench once at eight crossings of process, supply, temperature and passives, with the detector, phase check and pump benches at 120 and 125 MHz, three runs at once into `build/crossings/` (`benches/crossings.py`, described in `doc/crossings.rst`) |
| `make layout` | the GDS of the drawn cells `div2` and `div2_bias` from `layout/*.tcl`, Magic in batch |
| `make compare-schematics` | every cell's netlist at commit 5a20d65 (`BASE=` gives another) against the working tree's, device for device; a cell added since then is named and not compared |
| `make layout-plot` | `doc/layout_div2.png` from `build/gds/div2.gds` (`doc/layout_div2.py`) |
| `make plots` | the tuning, phase noise and lock plots in `doc/` from the last runs of the `blocks` and `loop` benches at tt, running either bench first (`signoff sim`) where it has no run |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`. CI (`.ci/run`) installs the Python packages, builds the netlists, runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints the pending list. The project commits its copies of the locked limits (`signoff/*.limits.toml`), and `signoff run` compares them with the lock.

## Tree

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, netlisted by `make netlist` into `build/netlist/` |
| `layout/` | Magic Tcl scripts of the drawn cells and their drawing helpers, built by `make layout` into `build/gds/` |
| `spice/` | hand-written levels above the cells: `coil.spice`, `vco.spice`, `pll_analog.spice` |
| `rtl/` | the logic in SystemVerilog, one module a file, top `boctide_logic`, and its SDC |
| `flow/` | the logic's OpenROAD flow: `run.py`, its settings `config.mk`, the steps it adds around the clock tree and the timing at one corner (`timing.tcl`) |
| `benches/` | the command benches of sign-off: `blocks.py`, `loop.py`, `vco_oxide.py` (the tank's oxide stress), `margin.py` (the model's margin and the logic clock's sideband on vctrl from this run's own band, tuning curve, pump and filter, with `logic_spur.py`) and `phase_check.py` (the phase check's bounds from `benches/cells/phase_check.sp`); `ref_spur.py` with `ref_spur.sp`, the reference spur that the `blocks` bench runs over its own seeds; `jitter.py`, the jitter estimate that the `blocks` bench calls at tt, with its decks (`vco_isf.sp`, `vco_noise.sp`, `vco_bias_gain.sp`, `pump_noise.sp`); `parameters.py`, which measures the model's parameter set for `make parameters` and for the benches; `trim_ends.py` for `make trim-ends`; `crossings.py` for `make crossings`; `crossing_rows.py`, the short bench of the draft crossings configuration (`signoff/drafts/crossings.toml`); `comp_crossings.py` and `comp_seeds.py` for `make comp-crossings` and `make comp-seeds`; the decks they run (`count.sp`, `trim.sp`, `tuning_curve.sp`, `pump_gain.sp`, `vctrl_cap.sp`, `chain.sp`, the loop's settling run `loop_settling.sp` and transistor run `loop.sp`); `pfdcp.sp` (deck bench); the first loop steps (`loop_behavioural.sp`, `loop_mixed.sp`); the standby power deck (`standby.sp`); `wake.py` with `wake.sp`, standby and wake on the whole transistor loop for `make wake`; and each cell's own benches in `benches/cells/`, run by `make cells` |
| `model/` | the edge-by-edge loop model (`loop.py`), its bandwidth, phase margin, relock and cold-lock figures (`analysis.py`), the parameter set's reader and checks (`parameters.py`), the corner parameters `corners.json` made by `make parameters`, and the common-mode prediction (`cm_predict.py`) |
| `sim/` | the deck runner and bench plumbing, and the measurements that the benches use: waveforms, tuning, oscillator figures, oxide stress, spur, the loop runs' edge count, correction sign and model comparison, the wake's standby power and relock, the phase noise and jitter mathematics (`phase_noise.py`) and the netlist comparison of the drawn schematics (`netlist_compare.py`) |
| `tests/` | known-answer tests of the prediction, the model and the measurements, with their inputs in `tests/cases/`; the logic's Icarus tests and the cocotb bench around the model in `tests/logic/`; the planted faults in `tests/faults/` |
| `signoff/` | `boctide.toml` and `div2.toml` (the drawn divider), their locked limits and the pending list |
| `doc/` | design notes, the design review table, the logic bench's cases, the loop model, the attempts at missed rows (`doc/attempts/`) and the plots (tuning, phase noise and lock), made by `doc/plots.py` from the `blocks` and `loop` runs at tt |
| `.ci/` | `run`, the CI job |

## Cells

Each cell is an xschem schematic drawn as a circuit. Wires carry the signal and bias paths, devices are grouped under short titles, pin symbols mark the ports, and labels name only the supplies and the few inner nets that a bench probes. The reason for each size stands beside its device.

`make compare-schematics` netlists every cell as it stood at commit 5a20d65, when each device pin carried its own label and no wire was drawn, and compares it with the current netlist device for device (`sim/netlist_compare.py`). Two netlists are equal when they hold the same devices with the same models, parameters and pin order, the same port list, and nets that match one to one pin by pin. The run on the drawn cells gave `equal` for all 15 cells. It renamed 209 inner nets, none of which a bench, deck or script names, so no figure moves with the drawings.

| Cell | Ports | Function | Cell benches |
|---|---|---|---|
| `vco_core` | outp outn trim3 trim2 trim1 trim0 ibias_vco en vdd vss | NMOS cross-coupled pair, a pfet_01v8 pair whose gates are AC-coupled from the opposite node and biased from a quarter of an NMOS diode voltage, a MIM across the tank, PMOS tail of a 1.0 mA share and a 4-bit binary trim of 0.15 mA a code mirrored from `ibias_vco`, standby switch | vco_startup, vco_cm_sweep, vco_cm_tran |
| `vco_bank` | outp outn band4 band3 band2 band1 band0 vdd vss | 5-bit binary MIM bank with NMOS switches; an off switch's nodes are held by a bled follower one threshold below vdd | vco_tune |
| `vco_varactor` | outp outn vctrl vb1 vb2 vb3 vss | three nfet_01v8 varactor sections, gates AC-coupled to the tank and biased from vb1 to vb3 | vco_tune |
| `div2` | inp inn outp outn bias vdd vss | two source-coupled latches with low-threshold clock switches and no tail device, DC-coupled to the tank; drawn (`layout/div2.tcl`) | div2_toggle, div2_weak, div2_standby |
| `div2_bias` | ibias bias en vdd vss | load bias of div2; drawn (`layout/div2_bias.tcl`) | div2_toggle |
| `cml2cmos` | inp inn out en vdd vss | AC-coupled self-biased inverters to a CMOS clock, enable latched on its own output, and a timer that powers it down when the input has stopped | cml2cmos_duty, cml2cmos_standby |
| `tspc_div16` | clk rst_n fb q4 q8 vdd vss | four TSPC divide-by-two stages with synchronous release | tspc_div16_count, cml2cmos_div16_chain |
| `pfd` | ref fb rst_n up upb dn dnb vdd vss | per input one complex gate from the edge to the switch drivers, kit nand2_1 latches that hold the pulse and re-arm the input, shared reset with a reset input | pfd_reset, pfd_missing_edge |
| `phase_check` | upb dn phase_high vdd vss | the detector's pulse (up or dn) from a kit nand2_1, sampled by a kit dfxtp_1 at the end of 14 kit nand2_1 and 2 inv_1, the gate of the detector's reset path, so phase_high reads high when the pulse outlasts its width at zero phase error by the bound | phase_check |
| `cp` | up upb dn dnb ibias preset vmid en vctrl vdd vss | 500 uA current-steering pump with a replica amplifier on the dump node, a preset to vmid, and a keeper that holds vctrl at vmid while the pump is off | cp_match, cp_preset |
| `loop_filter` | vctrl vss | 5.7 kOhm res_high_po with 58 pF, and 0.95 pF in shunt | loop_filter_values |
| `bias` | ibias_cp ibias_div ibias_det ibias_vco vmid vref vlo vhi vb1 vb2 vb3 en vdd vss | pump, divider and detector currents of vdd over res_high_po, a 50 uA sink for the oscillator tail (`ibias_vco`) from cascoded threshold and PTAT loops, reference levels from a vdd divider, and varactor biases of threshold diodes on a threshold current into res_high_po, referred to ground, held up at start-up until their current rail runs | bias_levels, bias_wake |
| `comp` | inp inn clk out en vdd vss | clocked comparator with a low-threshold PMOS input pair, for the amplitude and lower window levels | comp_offset, comp_levels, comp_window |
| `comp_high` | inp inn clk out en vdd vss | `comp` behind two NMOS source followers that shift both inputs down a Vgs, for the upper window level | comp_offset, comp_levels, comp_window |
| `vctrl_sense` | vctrl sense vss | 200 kOhm res_high_po and 0.5 pF MIM between vctrl and the two window comparators, which keeps their clock kick off the loop filter; a second one takes vlo to the lower comparator, so that its kick is common to both inputs | none, the `margin` bench's sideband run |
| `amp_detect` | outp outn vpk en vdd vss | AC-coupled peak detector with a replica, referred to a ratio of vdd | amp_detect_level |
