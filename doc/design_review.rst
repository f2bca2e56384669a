Design review
=============

The plan was reviewed before design by reviewers who had only the requirements and the plan. Each finding below came with a failing case, and the plan was changed before any circuit was drawn. A second set of cases, found later by reading the plan and the specification, is listed after the first, and the reviews of the built design follow. The last column names the test or run that covers each case now, and says so where a fix is still open.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Varactor gates on the tank and channel on vctrl invert only at low vctrl, so the gain near vmid is about zero at every corner.
     - Serious
     - Gates AC-coupled to the tank through MIM and biased through res_high_po. Three sections whose C-V midpoints sit about 0.3 V apart, with gate biases that track an nfet threshold.
     - Rows bank_low, bank_high and band_overlap of the ``blocks`` bench at tt, ss and ff (schematic with the extracted divider). The bench also prints the gain at each step from vlo to vhi at the chosen band (``gain_<mV>_mhz_per_v``), with its mean and spread.
   * - R2
     - One count in 256 reference cycles is half a band step, so a plain binary search leaves the lock point up to a step away and vctrl rails for a fifth of references.
     - Serious
     - Fractional count bits, shorter upper windows, a nearest-of-two compare, a fine reach of 0.6 step plus drift, and a vctrl monitor that steps the band once.
     - Logic bench (``tests/logic/bench.py``) cases ``cold_start`` from 119 to 126 MHz and ``divider_phases``, which pass at every corner of ``model/corners.json``, and ``tests/logic/tb_count.sv``, which counts over all 16 divider phases. The row logic_bench stays in ``signoff/pending`` because ``beyond_bank`` at 150 MHz misses at ff, where the bank reaches the target.
   * - R3
     - MIM spread with its edge term moves the bank ends to about 3.25 and 4.7 GHz, outside the planned divider range.
     - Serious
     - Bank sized from the kit's area and edge spread. div2 designed for 3.2 to 4.8 GHz and the buffer and TSPC for 2.4 GHz at ss, 125 C, 1.71 V.
     - Row div2_toggle of the ``blocks`` bench at both bank ends, with ``fb_ratio_low`` and ``fb_ratio_high`` of the whole feedback chain. The ``div2`` bench of ``signoff/div2.toml`` drives the extracted divider at 3.2 and 4.8 GHz. The crossing runs are ``make crossings``, recorded in ``doc/crossings.rst``.
   * - R4
     - Lock at 25 C and wake at 85 C rails vctrl, so a full search runs and the output sweeps.
     - Serious
     - Fine reach covers the whole temperature drift, the vctrl monitor re-centres the band, and the output is gated while lock is not held.
     - Row relock of the ``blocks`` bench (model), started from the drift between the temperature extremes in both directions. Logic bench cases ``standby_drift`` and ``relock_temperature`` wake at the other temperature and check that no search runs. The wake on transistors is ``make wake``.
   * - R5
     - The first filter put the crossover at 3.2 MHz but the closed-loop -3 dB bandwidth near 5 MHz.
     - Serious
     - The model prints both under ``bandwidth_mhz``, and the filter is re-centred (9.2 kOhm, 38 pF, 1.9 pF).
     - Rows bandwidth and phase_margin of the ``blocks`` bench at the lowest and highest gain in the window (model), and row filter_margin of the ``margin`` bench with the pump and filter of its own run.
   * - R6
     - The static phase error budget assumed a 0.25 ns reset pulse, but the kit flip-flop at ss gives 0.55 to 0.85 ns.
     - Minor
     - Pulse budgeted at ss, pump mismatch held below 1 % systematic and 1 % sigma.
     - Row static_phase_error of the ``pfdcp`` bench with 12 mismatch samples at every corner, and row pump_match of the project's own (``pump`` bench).
   * - R7
     - Without a reset, the PFD holds UP through standby and the pump dumps about 80 pC on wake.
     - Minor
     - The PFD has a reset held through standby. The divider and PFD are released together on a reference edge, and the pump is enabled on that release.
     - The ``loop`` bench releases the detector and divider together. Logic bench case ``standby_wake`` checks that both rise together on a reference edge with the pump enabled on it, and the wake on transistors is ``make wake``.
   * - R8
     - The cold-lock sum was 15.7 us against the 15 us stretch.
     - Minor
     - Shorter upper windows and a one-code trim check, about 12 us.
     - Row cold_lock_stretch of the ``blocks`` bench (model), with the logic's steps timed in ``tests/logic/tb_sequence.sv``.
   * - R9
     - The loop bench needed results of the blocks bench, but benches share none.
     - Minor
     - The loop bench chooses its own band by an open-loop frequency run. See case S1 below for how the model's parameters must be found.
     - The ``loop`` bench chooses its own band from open-loop counts and measures its own parameter set at its corner. Row model_agreement of the ``loop`` bench.
   * - R10
     - About 140 CPU-minutes against a 30 minute CI aim.
     - Minor
     - Runs are spread over 8 cores, with the loop as the longest path.
     - The README's run-time table gives the CI run's time (197.0 CPU-minutes on 8 cores) and every bench's CPU time in it against the bench's time limit.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - If the loop bench fits the oscillator gain and pump current from its own transistor run, a wrong gain in the blocks bench moves bandwidth, margin, relock and jitter while the step-response agreement still passes.
     - Serious
     - The loop bench reruns the short gain and pump benches of the blocks bench at its corner and gives those values to the model unchanged. Nothing is fitted to the closed-loop response.
     - Row model_agreement of the ``loop`` bench. The bench measures its parameter set at its own corner (``benches/parameters.py``) and runs the model with that set unchanged.
   * - S2
     - q4 and q8 repeat every half feedback cycle, so the half-cycle bit is missing and the search can end 0.8 step off, depending on the divider's starting phase.
     - Serious
     - Sample the fb level as the half-cycle bit and q8 as the quarter-cycle bit, aligned with the Gray count, and test the search over all 16 starting phases.
     - ``tests/logic/tb_count.sv`` counts at each ratio over all 16 divider phases and searches the bank, and logic bench case ``divider_phases`` ends on the same band at every phase. The two bits are now caught on the falling edges of ``fb`` and ``q8`` rather than sampled as levels (design notes, Logic).
   * - S3
     - A trim found at a middle band and corrected by one code cannot hold the amplitude at the chosen band when the tank resistance rises with frequency, so the amplitude ends about 21 % high at ss.
     - Serious
     - Repeat the whole 4-bit trim at the chosen band. The blocks bench finds the trim code with the transistor amplitude detector and comparator and fails outside 10 %.
     - The ``blocks`` bench runs the transistor trim search at band 16 and again at the chosen band (``trim_power_up_code``, ``trim_code``) and fails when the amplitude at the chosen band's code is more than 10 % from 0.9 V. ``make trim-ends`` repeats the search at -40 and 125 C, and ``tests/logic/tb_sequence.sv`` checks the retrim step of the logic.

Cases of the review of the first loop
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - CI copied the lock before the lock check, so the check passed whatever was committed.
     - Serious
     - CI copies nothing. The project commits its copies of both locked files.
     - The ``lock`` check of ``signoff run`` in CI.
   * - D2
     - The bias block took 7 to 66 us to wake from ``en`` low.
     - Serious
     - A start-up pull-down on the amplifier's output that turns itself off, and stronger diode legs.
     - ``benches/cells/bias_wake.sp``, whose ``bias_wake_s`` the ``blocks`` bench gives to the model's cold lock, and ``make bias-crossings``, which runs it at the 24 crossings (0.51 to 1.16 us, slowest at ss, 1.71 V, -40 C with high passives). Relock no longer waits for it, since the bias block stays on in standby (logic_bench attempt 1).
   * - D3
     - The oscillator's gain spread over the window and corners equalled the bandwidth window.
     - Serious
     - Low-threshold outer varactor sections and a wider middle section.
     - ``blocks`` bench ``gain_spread_pct`` at the chosen band, 11.8, 13.4 and 17.7 % at tt, ss and ff in the CI run (schematic), and rows bandwidth and phase_margin at the lowest and highest gain in the window (model).
   * - D4
     - vctrl carries 2.35 pF and the detector and pump give 1.16 to 1.21 times the DC current, so the phase margin fell to 52.8 deg.
     - Serious
     - Filter re-sized to 7.37 kOhm, 58 pF and 0.95 pF from the measured shunt capacitance and pump gain, which the model takes unchanged.
     - ``benches/vctrl_cap.sp`` and ``benches/pump_load.sp`` in the ``blocks``, ``loop`` and ``margin`` benches, and rows bandwidth, phase_margin and filter_margin.
   * - D5
     - A 12.5 ps step detuned the oscillator by 0.57 %.
     - Serious
     - 5 ps in every oscillator run. The loop bench uses the specification's two-run scheme. It took 788 s of CPU at tt with one other run beside it, within the 15 CPU-minutes aimed at, and 954 to 1327 s under CI's eight parallel jobs (last three CI runs).
     - ``loop`` bench rows lock_typical, lock_corners, model_agreement and power, with ``loop_cpu_s``. The README's run-time table gives the bench's CPU time in the CI run.
   * - D6
     - The varactor gate biases recovered over 180 ns, while frequencies were read at 15 to 20 ns.
     - Serious
     - A 4 pF hold capacitor on each gate bias and stronger bias legs. Readings are taken from a run whose bands and controls hold across each step.
     - Row varactor_settle of the project's own (``blocks`` bench), 105, 119 and 250 ppm at tt, ss and ff in the CI run (schematic with the extracted divider). It missed at ss until the bank's off-switch nodes got a bleeder (varactor_settle attempts 1 and 2).
   * - D7
     - Nothing of the prediction reached the divider's bias.
     - Serious
     - The predicted common mode of all 32 bands at the trimmed amplitude sets the divider's design range, and the divider is checked at both ends of it. The divider divides from 0.40 to 0.90 V, wider than every range, so its bias was not changed.
     - ``blocks`` bench ``vcm_predicted_min_v`` and ``vcm_predicted_max_v`` over the 32 bands, and ``div2_ratio_cm_low`` and ``div2_ratio_cm_high`` at both ends of that range. The ``div2`` bench of ``signoff/div2.toml`` checks the extracted divider from 0.455 to 0.656 V, the predicted range with 50 mV added each side.
   * - D8
     - The memory-less prediction ran 24 to 32 mV high.
     - Serious
     - The prediction holds the common mode and the tail node, from DC sweeps of the core and zero-order terms over the same sinusoid.
     - Row cm_prediction, 16.2, 9.6 and 14.4 mV at tt, ss and ff in the CI run (``blocks`` bench, schematic with the extracted divider). At ss, 1.71 V, -40 C with high passives the held prediction misses by 31.2 mV, because it takes band 31's amplitude from another run than the transient it is compared with (``make crossings``, ``doc/crossings.rst``), and that case stands in ``signoff/pending`` as crossing-cm-prediction.
   * - D9
     - The top varactor's gate peaked at 1.90 V to its channel at ff.
     - Minor
     - Bank switch nodes grounded while on, and the amplitude trimmed at the bank's end bands.
     - Row varactor_oxide of the project's own (``oxide`` bench, bank ends at their trimmed codes and band 16 at the power-up code 8, the core's devices included), 1.851, 1.784 and 1.920 V at tt, ss and ff in the CI run (schematic with the extracted divider).
   * - D10
     - The tail mirror's gate carried 2 fF, so the reference device's noise reached the tail about 96 times over.
     - Minor
     - The new core filters the mirror gate (20 kOhm and a 20 x 20 um MIM to vdd).
     - Jitter estimate (``python3 benches/jitter.py --tail`` at tt with band 15 and code 5 of ``model/corners.json``, schematic, ISF and frozen-point .noise). The tail's free-running phase noise at 1 MHz is -106.4 dBc/Hz with the filter (12.0 % of the oscillator's frozen-point noise) and -111.3 dBc/Hz with XRF shorted and XCF removed (3.9 %). The filter's corner is near 10 MHz, so below it the resistor's own noise adds to the reference device's. The tail gives 0.16 ps of the 1.03 ps total in the CI run of 78a9457 (``blocks`` bench, estimate). The core was not changed, and shorting XRF, which would lower the tail's share, is still open. No row is pending for it, because the jitter row is met.

Cases of the review of the logic, model and corners
---------------------------------------------------

Every case of this review is listed. The logic bench's cases are listed with their results in the logic bench's document. Those named below pass at tt, ss and ff, while the row logic_bench stays in ``signoff/pending`` for its one miss of 87 (``beyond_bank`` at 150 MHz at ff).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D11
     - The trim pulled the band by about a band step a code, every bench ran at trim code 4 while the trim picks other codes, and at ss the retrim at the chosen band left no vctrl in the window that gives 4.00 GHz.
     - Serious
     - Every bench that sets a trim code finds it with the transistor trim search at its corner and prints it. The new core pulls far less (D15). The last band decision is made at the kept trim: the search takes the upper four bits, the retrim runs at the centre band, and the state DECIDE counts the centre and its neighbour towards the target with fine windows and keeps the nearer. The model carries the trim's measured pull.
     - ``blocks`` bench ``trim_power_up_code`` and ``trim_code``, and row trim_pull of the project's own. Logic bench case ``pull_decision`` with the review's pull of -25 MHz a code, which fails on the logic before the decision state, and ``tests/logic/tb_sequence.sv``.
   * - D12
     - The window comparators kicked vctrl at half the reference, giving sidebands of -42.8 to -40.3 dBc, and the loop decks held ``clk_logic`` at 0.
     - Serious
     - ``vctrl_sense``, 200 kOhm and 0.5 pF, between vctrl and both window comparators. The loop's settling, transistor and charge-step decks run ``clk_logic`` at half the reference.
     - Row logic_clock_spur of the project's own (``margin`` bench, through the bench's own tuning curve), and the ``loop`` bench's rows with the clock running.
   * - D13
     - The agreement figure passed half and 1.5 times the gain, the pump gain deck held vctrl, and the count check counted feedback edges per reference period.
     - Serious
     - The pump's gain and offset are read into the filter and the running oscillator's vctrl load from vmid (``benches/pump_load.sp``). Row model_agreement holds the pump current scale that fits the transistor run best, which reads 50 % from 1 at half and 1.5 times the gain. The transistor run counts oscillator cycles between consecutive feedback edges. The fit reads 19.3, 13.9 and 14.3 % at tt, ss and ff in the CI run, near the limit at tt because the pump's sink gives about 15 % less on the step's long down pulses than the model's small-signal current (model_agreement attempt 1).
     - ``loop`` bench ``count_errors``, ``model_gain_scale``, ``model_error_pct`` and ``model_trace_difference_pct``, with ``tests/test_loop_compare.py`` (traces at 0.5, 1 and 1.5 times the gain, divide-by-31 and 33). The ``margin`` and ``blocks`` benches read the pump in its load.
   * - D14
     - Supply pushing was -386 to -449 MHz/V, three times the tuning gain.
     - Serious
     - The core's tail mirrors ``ibias_vco``, a cascoded threshold and PTAT reference of the bias block, and vb1 to vb3 are threshold diodes on a threshold current into res_high_po, referred to ground.
     - Row supply_pushing of the project's own (``blocks`` bench, 20 mV supply step at fixed codes and vctrl).
   * - D15
     - The core's PMOS pair set the frequency, so the band moved -215 to -355 MHz from -40 to 125 C, and the trim ended at code 0 at ff.
     - Serious
     - A pfet_01v8 pair of W 64 um with its gates AC-coupled from the opposite node and biased from a stiff vbp, a MIM across the tank, and a tail of a 1.0 mA share and 0.15 mA a code.
     - ``blocks`` bench ``drift_hz``, ``trim_power_up_code`` and ``trim_code``, and rows trim_pull and startup_gain of the project's own with ``startup_gain_code_0`` beside it. ``make trim-ends`` shows two codes to spare at both ends at -40 and 125 C at every corner.
   * - D16
     - Standby during the retrim woke on a trim of 15 at 1.1 to 1.4 V, standby during a re-search woke on stale codes, a reference held low for 10 cycles was never flagged, and LOCK_WINDOW at 0 or 1 hung the sequencer.
     - Serious
     - Codes are valid only when the last decision ends, and a trim or a search clears them. Standby can be requested in every state, puts the trim back to the power-up code 8 and the band back to the chosen one when it cuts a trim or a search, and a wake skips the search only with valid codes. A reference-loss check on fb clears ``cp_en`` and ``out_en`` and sets STATUS [11]. The window registers are clamped.
     - ``tests/logic/tb_interrupt.sv``, ``tb_reference.sv`` and ``tb_registers.sv`` (Icarus and Verilator, each failing on the logic before the change), and logic bench cases ``standby_in_state`` (seven states), ``reference_hold`` and ``window_registers``.
   * - D17
     - Lock was claimed 174 ppm off, because a count over 128 reference cycles cannot resolve 100 ppm, and the model's band table ended at 1.30 V, below the window comparator's 1.357 V at ff.
     - Serious
     - Lock comes from the phase check beside the detector (``cells/phase_check.sch``): one bit, high when a pulse outlasts a bound of 74 to 164 ps over the corners, and lock is claimed after one lock window with no such cycle and dropped within two logic cycles of one. The bank table is read at 0.35, 0.85 and 1.40 V.
     - ``phase`` bench rows phase_check_bound_lag and phase_check_bound_lead of the project's own, ``tests/logic/tb_lock.sv`` (a loop 100 ppm off), and logic bench case ``temperature_ramp``, which checks that ``out_en`` is never high more than 100 ppm off.
   * - D18
     - The pump's up source ran out of headroom at vctrl 1.40 V at 125 C and 1.71 V with low resistors, 2.14 and 4.38 %.
     - Minor
     - Wider up switches and a doubled integral trim.
     - The ``pump`` bench's ``cp_match.sp`` prints the hot, low-supply case as ``mismatch_hot_max_pct`` at every corner, and ``make cells CORNER=ss_res_low__cap_low CELL_BENCHES=cp_match`` runs the slow crossing with low passives. ``make crossings`` ran the pump at the crossings again and gave 0.54 and 0.38 % at the two cases (``doc/crossings.rst``).
   * - D19
     - The bias block woke in 0.84 us at ff, -40 C, 1.89 V with high passives, over the logic's 0.77 us bias wait.
     - Minor
     - A wake path for the new varactor legs and start-up senses that release at every crossing, and a reset bias wait of 96 logic cycles (1.54 us), 32 % over the slowest wake.
     - ``make bias-crossings`` (``bias_wake.sp`` at the 24 crossings, outputs judged on their clock-averaged level) gives 0.51 to 1.16 us, slowest at ss, 1.71 V, -40 C with high passives. ``tests/logic/tb_sequence.sv`` checks the 97-cycle bias step, and ``make crossings`` ran the wake again, 0.857 us at ff, -40 C, 1.89 V with high passives (``doc/crossings.rst``).
   * - D20
     - The trim deck told a missing decision by decision < 0, the wake deck read the comparators' kick on vlo as unsettled, and ``dead_zone_s`` was typed.
     - Minor
     - The trim deck reads each decision against half the supply and tells the missing mark apart at -0.5 V. The wake deck judges each output on its average over one comparator clock period, and fails when an output still moves in the last quarter of the run. ``dead_zone_s`` comes from charges 2 to 20 ps either side of the held pump's zero.
     - ``make crossings`` ran the three cases again: the trim decides at every step at both ss, -40 C crossings, the wake at 125 C, 1.71 V with low passives takes 0.716 us at ff and 0.812 us at ss, and the dead zone reads 0 with the charge linear down to 1.5 to 2.0 ps (``doc/crossings.rst``). ``trim.sp`` at ss, -40 C, 1.71 V reads -1.4 nV as low and goes on to code 11. ``bias_wake.sp`` at ss and ff, 125 C, 1.71 V with low passives settles vlo in 0.13 and 0.14 us. ``dead_zone_s`` comes from the parameter sets of the ``blocks`` and ``loop`` benches, and it read 0 at tt, ss and ff, with the nearest offset 1.9 to 2.0 ps from the zero, while the ``margin`` bench still measured it.
   * - D21
     - ``make plots`` after ``make`` stopped with no run of the blocks bench at tt, and the committed plots showed the first loop's design.
     - Minor
     - ``make plots`` runs the ``blocks`` and ``loop`` benches at tt through ``signoff sim`` where they have no run, and the plots are made again from the design as it stands. The README's tree table lists what each folder holds.
     - ``make plots``.
   * - D22
     - After a wake that reaches 100 ppm in 1.5 us, the count lock detector needed 4 windows of 128 cycles before ``out_en`` rose.
     - Serious
     - Lock from the phase check over one window of 128 reference cycles. The model prints ``wake_to_output_us`` beside relock.
     - ``blocks`` bench ``wake_to_output_us`` (model), and logic bench case ``relock_temperature``, which logs the wake-to-output time at each temperature change.
   * - D23
     - A tail reference that powers down with ``en`` would wake inside the relock time.
     - Serious
     - The tail's reference is ``ibias_vco`` of the bias block, which stays on in standby.
     - ``vco_core`` port ``ibias_vco``. ``bias_wake.sp`` times ``ibias_vco`` (``wake_vivco_s``) in ``make cells`` and ``make bias-crossings``, and the wake on transistors is ``make wake``.
   * - D24
     - Supply pushing was not in the fine-reach budget.
     - Serious
     - The reach each side must hold the search residual, the drift from -40 to 125 C and the pushing over 1.71 to 1.89 V. A varactor a fifth wider, bank units at 0.85 of their size and a 5.5 kOhm filter resistor give that reach at ss (reach_margin attempt 3).
     - Row reach_margin of the project's own (``blocks`` bench), with the band step from settled counts either side of the chosen band, since the bank table's step read a fifth short at ss (reach_margin attempt 2).
   * - D25
     - A reference-loss check clocked from the reference's logic cannot act, since the PFD holds DN after the next fb edge and vctrl leaves its window in about 2 ns.
     - Serious
     - ``rtl/reference_check.sv`` compares a Gray count of both reference edges at every fb edge, and while lock is held at every q8 falling edge, and gates ``cp_en`` and ``out_en`` directly. It runs only while tracking, so a frozen fb in divider reset is never judged.
     - ``tests/logic/tb_reference.sv`` clears the gates 1.91 to 2.01 ns after a missing reference edge in lock and 4.05 to 7.95 ns after one without lock, with ``fb`` 50 ps either side of the reference. Logic bench case ``reference_hold`` holds the reference low and high for 10 and 100 cycles.
   * - D26
     - Standby during the last band decision left the band register on the neighbour under test, and the decision added one or two 256-cycle windows to the cold lock.
     - Serious
     - The decision reuses the search's fine windows (four coarse and two fine in all, as before), the band output shows the chosen band outside the decision, and codes are valid only when it ends.
     - ``tests/logic/tb_interrupt.sv`` (standby in DECIDE), logic bench case ``standby_in_state`` in DECIDE, and row cold_lock_stretch of the ``blocks`` bench (model).

Cases of the review of the core, logic repairs and drawn divider
----------------------------------------------------------------

Every case of this review is listed, with what is fixed and what is not. A case marked "Not fixed yet" has no change in the design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D27
     - The pump's noise is taken with both switches on a held vctrl: 173 uA flows into the holding source at tt, the replica amplifier's output sits at the rail and the dump node floats. With the dump node and the amplifier held at their values between pulses, the pump term rises from 0.397 to 1.34 ps.
     - Serious
     - The pump's noise is taken between pulses with the replica loop closed; the current into the dump node stands for the pulse. A holding current over 5 uA or an integrator at a rail stops the estimate.
     - Row jitter (``blocks``, tt); ``tests/test_loop_measure.py``, ``tests/test_phase_noise.py``.
   * - D28
     - At ss, -40 C, 1.71 V with high passives the upper window comparator's pfet_01v8_lvt pair has 0.48 V of room under vhi (1.226 V) and never decides, so the band is never re-centred upwards.
     - Serious
     - The upper level has ``comp_high``, the same core behind two nfet_01v8_lvt source followers that put the pair at 0.49 to 0.70 V. vlo reaches the lower comparator through its own sense filter, so the comparator's kick is common to both of its inputs.
     - ``make comp-crossings`` (``comp_window`` and ``comp_levels`` at eight crossings and three range ends, schematic): the upper trip is 2.14 to 5.06 mV above vhi and the lower 0.90 to 2.19 mV past vlo. ``make comp-seeds`` gives the offsets of all three comparators over 12 seeds at ss, -40 C, 1.71 V (``doc/crossings.rst``). Row logic_clock_spur of the ``margin`` bench at tt, ss and ff.
   * - D29
     - The varactor gate biases run out of headroom at 1.71 V: supply pushing is -102.5 MHz/V at ss, -40 C with high passives, and the same network carries 0.83 of the 1.03 ps of jitter and most of the standby power.
     - Serious
     - Not fixed yet. The bias block needs regulated varactor biases and filtered levels with a fast path at power-up.
     - Row supply_pushing of the ``blocks`` bench at tt, ss and ff, and ``make crossings``, whose misses stand in ``signoff/pending`` as crossing-supply-pushing.
   * - D30
     - Benches took inputs from committed runs (``doc/spur_seeds.txt``, ``model/corners.json``) and looked their corner up by name, so no bench could run at a crossing.
     - Serious
     - Every command bench takes process, supply and temperature from signoff's settings, whatever the corner is called. The spur ranks its seeds in its own run, and the ``margin``, ``loop``, wake and jitter runs build their parameter set from their own run. The logic bench and model_parameters_current read ``model/corners.json``, as D48 allows, and so does ``make trim-ends``, which is not in CI.
     - ``tests/test_bench.py`` (settings from signoff's environment, a missing or garbled one). ``make crossings`` runs the ``blocks`` bench's oscillator chain with each crossing's model header.
   * - D31
     - The reference buffer and both dividers are typed-in floors, the detector and the output buffer have no term, and the bias block's two paths are added as if independent.
     - Serious
     - Fixed in part: the reference buffer, the detector, both dividers and both buffers take their own device noise, injected as edge noise in transients at the product's operating point (``benches/edge_jitter.py``). The bias block's two paths are still added as if independent.
     - ``tests/test_edge_noise.py``: an RC step against kT/C, the estimators with known shifts, in either order and garbled. The ``blocks`` bench at tt prints each block's edge jitter.
   * - D32
     - At ff, 1.89 V the trim code found at one temperature end leaves the amplitude 10 to 14 % off 0.9 V at the other, and the trim runs only at power-up and in the retrim.
     - Serious
     - Not fixed yet. ``ibias_vco`` needs the temperature coefficient that holds the amplitude at a fixed code.
     - Row held_trim_amplitude of the project's own (``held_trim`` bench): 6.6, 5.4 and 11.9 % at tt, ss and ff (``signoff sim`` at each corner, schematic), pending at ff.
   * - D33
     - Clearing the band override while tracking moves the band at once, with ``out_en`` high and the codes marked valid.
     - Serious
     - Not fixed yet.
     - No test yet.
   * - D34
     - vctrl's leakage in standby is neither measured nor modelled; with vctrl lowered 200 and 400 mV during standby, a wake at ss from -40 to 125 C reaches 100 ppm in 1.98 and 2.09 us.
     - Serious
     - As D45.
     - As D45.
   * - D35
     - CI failed on a loaded machine: ``blocks`` at tt ran past its 45 minutes and ``loop`` past its 30.
     - Serious
     - The ``blocks`` bench has 55 minutes and the ``logic`` bench 20; every bench prints its CPU time. The benches still run their decks one at a time.
     - The CI log's bench times, recorded in the README.
   * - D36
     - A window register written mid-window is read against the running window.
     - Minor
     - Not fixed yet.
     - No test yet.
   * - D37
     - A search request during standby or wake is lost.
     - Minor
     - Not fixed yet.
     - No test yet.
   * - D38
     - A reference gap during the search is neither flagged nor survived: the window is timed on ``clk_logic``, which stops with the reference.
     - Minor
     - Not fixed yet.
     - No test yet.
   * - D39
     - cm_prediction read 31.2 mV at ss, -40 C, 1.71 V with high passives, because the prediction took band 31's amplitude from the band run at 0.85 V while the chain ran at 0.35 V.
     - Minor
     - The prediction takes the amplitude of the chain's own transient, over the same whole cycles as its common mode.
     - Row cm_prediction of the ``blocks`` bench at tt, ss and ff. The crossing has not been run again since the change, so crossing-cm-prediction stays in ``signoff/pending``.
   * - D40
     - The drawn divider's latch halves differ: extracted mp 6.38 fF against mn 7.32 fF, with the bias line over outn only, no guard ring, and no bench of the extracted duty cycle.
     - Minor
     - Not fixed yet.
     - The ``div2`` bench of ``signoff/div2.toml`` gives the ratio, not the duty cycle.
   * - D41
     - The wire-load estimates are a third of what the drawn divider shows; ``cml2cmos`` and ``tspc_div16`` still carry 2 fF a node.
     - Minor
     - Not fixed yet.
     - No test yet.
   * - D42
     - Standby draws 1018, 800 and 1311 uW at tt, ss and ff.
     - Minor
     - Not fixed yet.
     - ``make standby`` prints the standby power on transistors at each corner (README).
   * - D43
     - The logic bench reads the controls 1 ps after rising fb edges, so ``cp_en`` reaches the model 8 ns after a missing reference edge.
     - Minor
     - Not fixed yet.
     - No test yet.
   * - D44
     - A new user could not tell what is unfinished or how to integrate.
     - Minor
     - The README lists ``signoff/pending``, and the datasheet gives the pins, the register map, the logic's parameters, the SDC beside the RTL and the integration notes.
     - Read against ``signoff/pending`` and ``doc/datasheet.rst``; no test.
   * - D45
     - Measuring the standby droop does not bound it: the junction and switch leakage on C1 can move vctrl near a rail in 10 ms at 125 C.
     - Serious
     - A keeper in the pump holds vctrl at vmid while ``cp_en`` is low.
     - Rows relock and relock_long_standby (``blocks``, model), from the held lock point and the standby level at 125 C on transistors.
   * - D46
     - A wake on the whole transistor loop in d_cosim costs over an hour a case.
     - Serious
     - The wake on transistors runs outside CI, with the logic's controls as sources: the lock before standby lasts six reference cycles, the standby three logic cycles, and the deck stops once the loop is back in lock. Each corner takes 65 to 76 CPU-minutes.
     - ``make wake`` (``benches/wake.py``, README).
   * - D47
     - The bench time budget was already broken: ``blocks`` 1440 to 1667 s and ``loop`` 1089 to 1212 s a corner against plans of 10 and 15 CPU-minutes.
     - Serious
     - As D35.
     - As D35.
   * - D48
     - A rule that no bench reads the committed set would forbid the logic bench and the check that the committed set is current.
     - Minor
     - Two readers of ``model/corners.json`` stay: the ``logic`` bench, which runs the model at tt, ss and ff, and model_parameters_current, which fails when the committed set differs from the run by more than 5 %.
     - Row model_parameters_current of the ``blocks`` bench at tt, ss and ff.
