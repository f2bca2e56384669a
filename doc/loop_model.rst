Loop model
==========

The loop model in ``model/`` follows the charge-pump loop from one detector edge to the next. Between edges the filter state is advanced with the exact response of the filter to a constant pump current, and the oscillator's phase is the integral of its tuning curve along that response. The divider gives a feedback edge every ``divide`` oscillator cycles, and the edge time is found by solving for the phase at which that count is reached. The model takes one corner's parameters, measured by the block benches, and nothing is fitted to the loop's own run.

Blocks
------

Detector and pump
   The detector is tri-state. A reference edge turns the up output on and a feedback edge turns the down output on, and an edge that arrives while its own output is already on is ignored. The pump drives the pump current, with the sign of the active output, from the earlier edge of a pair to the later one. At the later edge a short pulse adds the charge ``-pump_current_a * pump_offset_s``, so the pair's net charge is ``pump_current_a * (error - pump_offset_s)`` with the error taken as the feedback edge minus the reference edge. The offset's share is placed after the later edge because its place inside the pair cannot be known until then. When ``|error - pump_offset_s|`` is below ``dead_zone_s`` the pair's net charge is zero.

Phase check
   The check's bit (``Loop.phase_high``) is updated 1 ns after the earlier edge of each pair and held until the next pair. It is set when the pair's error lies beyond the bound on its own side, ``phase_bound_lead_s`` for a feedback edge that comes early and ``phase_bound_lag_s`` for one that comes late. A pulse still open at the update has outlasted its bound, so the bit is set too. While the reference is missing, the down output stays on and the bit stays high. A detector reset clears it. Every change is recorded in ``Loop.phase_changes``. A set without both bounds leaves the bit low.

Filter
   The series R and C1 are in shunt with C2 (``c2_f``, the whole shunt capacitance on vctrl). The state is the voltage on C1 and vctrl. With C2 of zero, vctrl steps by R times the pump current while the pump is on.

Oscillator
   The frequency of the chosen band is the monotone cubic (PCHIP) through ``tuning_vctrl_v`` and ``tuning_frequency_hz``. Outside the measured points the frequency is held at the end value rather than extrapolated, because the varactor's capacitance flattens there. Another band uses the band table (``band_vctrl_v``, ``band_frequency_hz``) through the same interpolation. A set without a band table has the chosen band only. The trim, the temperature and any extra shift add to the curve::

      f = curve(vctrl) + trim_pull_hz (trim - code of the curve)
          + drift_hz (T - temperature_c) / 165 + frequency_shift_hz

   The code of the curve is ``trim_code`` for the chosen band and ``table_trim_code`` for the table, and the pull measured at the chosen band is used for every band. Both terms are zero until ``set_trim`` and ``set_temperature`` are called, and either call refuses a set that lacks its keys.

   Between edges the oscillator's cycles are the integral of the curve along the filter's response. Where vctrl moves less than 2 mV over a segment, which covers tracking, the curve is taken as linear and the cycles follow from the exact mean of vctrl. Larger swings are integrated by 8-point Gauss quadrature over steps of at most 1 ns and 20 mV. The two agree within 1 fs of phase on the test loop.

Divider
   The divider count is the number of divide-by-two cycles since the last feedback edge, modulo 16. The feedback output, ``q4`` and ``q8`` are the complements of bits 3, 2 and 1 of the count, so all three rise together at the feedback edge.

Parameters
----------

One corner's parameters are a JSON object, all in SI units. ``model/corners.json`` holds ``{"generated": ..., "corners": {"tt": {...}, "ss": {...}, "ff": {...}}}``, and a file that holds a single object is read as that corner's set. A missing key, a value that is not a finite number, a curve that is not strictly ascending, a band table without 32 rows, or a negative capacitance stops the load with an error that names the key.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Key
     - Meaning
   * - ``corner``
     - ``tt``, ``ss`` or ``ff``
   * - ``divide``
     - total feedback ratio (32)
   * - ``band``
     - band of the tuning curve, the one chosen for a 125 MHz reference at vmid
   * - ``tuning_vctrl_v``, ``tuning_frequency_hz``
     - the chosen band's curve, at least 5 ascending points that span the vctrl window
   * - ``band_vctrl_v``, ``band_frequency_hz``
     - frequency of each of the 32 bands at a few vctrl points, or both null
   * - ``pump_current_a``
     - effective pump gain, net charge per cycle over phase offset at plus and minus 100 ps, with the pump started from vmid into the filter and the running oscillator's vctrl load at the chosen band and trim code (``benches/pump_load.sp``)
   * - ``pump_offset_s``
     - phase offset of zero net charge into the same load
   * - ``dead_zone_s``
     - dead zone of detector and pump from charges 2 to 20 ps either side of the zero with vctrl held at vmid (``benches/pump_gain.sp``), 0 when every one of them is within half of the line's charge
   * - ``resistance_ohm``, ``c1_f``, ``c2_f``
     - filter R, C1 and the total shunt capacitance on vctrl
   * - ``vmid_v``, ``vctrl_low_v``, ``vctrl_high_v``
     - preset level and the vctrl monitor's window
   * - ``bias_wake_s``, ``oscillator_start_s``
     - bias settling after ``en``, then the time to 10 % of the final tank amplitude
   * - ``drift_hz``
     - frequency of the chosen band at vmid at 125 C minus that at -40 C
   * - ``standby_vctrl_v``
     - vctrl at the DC point of the standby state at 125 C, where a long standby leaves it (``benches/standby_vctrl.sp``)
   * - ``temperature_c``
     - the corner's temperature, at which the curves were measured
   * - ``trim_code``, ``table_trim_code``
     - trim code of the tuning curve (the retrim's at the chosen band) and of the band table (the power-up trim's at band 16)
   * - ``trim_pull_hz``
     - frequency change of one trim code at the chosen band at vmid, from ``count.sp`` one code either side of ``trim_code``
   * - ``phase_bound_lead_s``, ``phase_bound_lag_s``
     - the phase check's bounds for a feedback edge early and late
   * - ``trim_amplitude_v``, ``trim_amp_high``, ``amp_high_threshold_v``
     - tank amplitude and the comparator's ``amp_high`` decision for each of the 16 trim codes, and the amplitude at which ``amp_high`` flips, or null. The model takes the decisions where they are given, because at ff every code reads high and the flip lies below the trim range, so no threshold is measured there

The last six keys may be absent or null in an older set, and a run that needs one stops with an error that names it. The logic bench needs all six.

A positive phase error means the feedback edge lags. The pump then raises vctrl, and the frequency rises with vctrl.

Interface
---------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Call
     - Result
   * - ``parameters.load(path, corner)``, ``parameters.from_dict(data)``
     - validated ``Parameters``; ``Parameters.replace(**keys)`` gives a changed copy
   * - ``loop.Loop(parameters, reference_hz, vctrl_v, phase_error_s, frequency_shift_hz=0, band=None)``
     - a loop at time 0 on a reference edge, both capacitors at ``vctrl_v``, with the first feedback edge lagging the next reference edge by ``phase_error_s``
   * - ``Loop.advance(time)``
     - runs to an absolute time with the controls as they are
   * - ``set_band``, ``set_trim``, ``set_pump_enable``, ``set_preset``, ``set_detector_reset``, ``set_divider_reset``, ``set_standby``, ``set_frequency_shift``, ``set_temperature``, ``set_reference``, ``shift_reference``, ``hold_reference``
     - the controls that the logic drives, plus a frequency shift, temperature, reference frequency, a reference phase step and a held reference
   * - ``Loop.phase_high``, ``Loop.phase_changes``
     - the phase check's bit and ``(time, level)`` at each change
   * - ``Loop.predict_feedback_edge(horizon_s=None)``
     - time of the next feedback edge from a copy, or None
   * - ``Loop.divider_count``, ``Loop.divider_levels()``
     - count 0 to 15 and the ``(fb, q4, q8)`` levels
   * - ``Loop.amplitude(trim)``, ``Loop.amp_high(trim)``
     - tank amplitude and comparator output for a trim code
   * - ``Loop.pairs``, ``Loop.feedback_edges``, ``Loop.reference_log``
     - records of detector pairs ``(reference index, reference time, feedback time)``, feedback edges, and ``(index, time, vctrl, oscillator cycles)`` at each reference edge
   * - ``loop.simulate(parameters, reference_hz, vctrl_v, phase_error_s, cycles, frequency_shift_hz=0, band=None)``
     - ``Trace`` of time, phase error, vctrl and mean frequency over the period before each reference edge
   * - ``loop.locks(trace, reference_hz, divide)``
     - whether the last quarter of a trace holds its phase error within 10 ps and its frequency within 100 ppm
   * - ``analysis.loop_figures(parameters, gain_hz_per_v, reference_hz=125e6, delay=True)``
     - crossover, closed-loop -3 dB frequency and phase margin of the linear loop
   * - ``analysis.window_gains(parameters)``
     - lowest and highest oscillator gain of the chosen band inside the vctrl window
   * - ``analysis.bandwidth_mhz(parameters)``, ``analysis.phase_margin_deg(parameters)``
     - the worst figure and all points at both gains
   * - ``analysis.relock_us(parameters)``
     - the worst relock time from the wake write and every case
   * - ``analysis.long_standby_relock_us(cases)``
     - the worst relock time over the cases that start from ``standby_vctrl_v``
   * - ``analysis.wake_times_s(reference_hz, wait_cycles=16)``
     - ``en`` and the release after the clock edge that takes the wake write
   * - ``analysis.wake_to_output_us(cases, parameters)``
     - the worst time from the wake write to ``out_en`` over the relock cases
   * - ``analysis.band_search(parameters, reference_hz, frequency_shift_hz=0)``
     - band left by the search and the last decision, and the time they took
   * - ``analysis.cold_lock_us(parameters)``
     - the worst cold lock time and every case

Controls
--------

The preset switch is taken as ideal, so both capacitors sit at ``vmid_v`` while the preset is asserted. A detector reset clears the detector and any pulse in flight, and the pump delivers no charge while it is asserted. A divider reset holds the count two div2 cycles short of a feedback edge, with ``fb``, ``q4`` and ``q8`` low as in ``tspc_div16``, so the first feedback edge comes 4 oscillator cycles after the release. Standby stops the oscillator, the pump and the detector and sets vctrl equal to the voltage on C1, which then holds. In the circuit the pump's keeper then takes vctrl to vmid over a few microseconds, so a relock starts between that lock point and ``standby_vctrl_v``, and the relock cases take both ends. ``hold_reference(start, end)`` drops every reference edge between two times, as a reference held low or high, while the oscillator and divider run on. The oscillator runs again at once on release, so the caller adds the wake's wait, as the relock figure does.

Loop figures
------------

The open-loop gain is ``G(s) = (Ip / 2 pi) Z(s) 2 pi Kvco / (N s) exp(-s T / 2)``, with ``Z`` the filter impedance and ``T`` the reference period, taken at 125 MHz. The crossover is where ``|G|`` is 1. The bandwidth is the -3 dB point of ``G / (1 + G)``, searched above its peaking. The phase margin is taken at the crossover and includes the delay. Both are worked out at the lowest and highest oscillator gain inside the vctrl window. The bandwidth figure is whichever of the four frequencies lies furthest outside the 1.5 to 4.5 MHz window, or nearest its edge when all are inside. The phase margin figure is the lower one.

Relock from standby is run for a 120 MHz and a 125 MHz reference, in the band nearest the target at vmid. The loop is locked at one temperature extreme, with the curve shifted by half the drift, and wakes at the other extreme. Each case starts from two levels: the lock point held on C1, as after a short standby, and ``standby_vctrl_v``, where a long standby at 125 C leaves vctrl. The divider is released on a reference edge with a phase error of 0, plus and minus 1 ns and plus and minus 2 ns. The bias block stays on in standby, so the wake waits WAKE_TIME (16 logic cycles) for the amplitude alone, and the oscillator must start within it. The release comes 18 logic cycles and half a reference period after the clock edge that takes the wake write (292 ns at 125 MHz), and ``tests/logic/tb_standby.sv`` checks this count on the RTL. The relock time is that delay plus the time from release until the mean frequency over each reference period stays within 100 ppm of 32 times the reference. The run must hold that for at least its second half, and it is doubled until it does.

The wake-to-output time of each relock case is the release delay plus the end of the first whole lock window of 128 reference cycles after the release in which every pair lies within the phase check's bounds. The logic restarts its window at every pair outside the bounds, so the window is the first run of 128 such pairs in a row, and a pair that does not close counts as outside. This is when ``out_en`` rises.

Cold lock adds ``bias_wake_s``, the trims and the band search ahead of the settling. The two trims take four decisions each, each of ``oscillator_start_s`` unless you give another step time. The band search runs with vctrl preset to vmid and counts feedback edges, with two fractional bits, in windows of the logic clock at half the reference. The upper four bits take 64 cycles each at the power-up trim, where the band table was measured, and give the centre band (the code with its last bit set). After the retrim, the last decision counts the centre and then its neighbour towards the target for 256 cycles each at the kept trim, with its pull, and the nearer count wins. The loop then settles from vmid with zero phase error on that band at the kept trim. When the lock point lies outside the vctrl window, the band is stepped once towards it and the settling is run again. The figure is the worst of both references and both temperature extremes. A reference beyond the bank stops the run with an error that names the band where the search ended.

Command line
------------

Run the model on a corner of the corners file, or on any single parameter set::

   python3 -m model.loop --corner tt
   python3 -m model.loop tests/cases/loop_parameters.json

Figures are printed on stdout as ``name = number``, progress and the relock cases on stderr. Every line comes from the model. ``bandwidth_mhz``, ``phase_margin_deg``, ``relock_us``, ``relock_long_standby_us`` and ``cold_lock_us`` are the judged figures, ``wake_to_output_us`` is printed beside ``relock_us`` where the set has the phase check's bounds, and the lines that start with ``model_`` give the gains and the figures at each gain. ``cold_lock_us`` is left out, with a note on stderr, for a set without a band table or without the trim keys, and ``wake_to_output_us`` for a set without the phase bounds.
