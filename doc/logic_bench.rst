Logic bench
===========

The logic bench runs ``boctide_logic`` in Icarus under cocotb with the edge-by-edge loop model of the Loop model document around it. The model makes the reference, and its divider, phase check, oscillator amplitude and vctrl drive ``fb``, ``q4``, ``q8``, ``phase_high``, ``amp_high``, ``vctrl_high`` and ``vctrl_low``. The logic's ``band``, ``trim``, ``en``, ``cp_en``, ``preset``, ``pfd_rst_n`` and ``div_rst_n`` are applied to the model as they change, and ``out_en`` and the sequencer state are recorded.

Run it with::

   python3 tests/logic/bench.py
   python3 tests/logic/bench.py --parameters tests/cases/loop_parameters.json

The first form reads every corner of ``model/corners.json`` and stops with an error when that file is missing. A file that holds a single parameter set runs at that set's corner only. ``--cases`` takes a regular expression of case names. ``make logic`` runs the other logic tests first and then this bench.

The harness needs six keys that older parameter sets lack: ``phase_bound_lead_s``, ``phase_bound_lag_s``, ``trim_code``, ``table_trim_code``, ``trim_pull_hz`` and ``temperature_c``. The bench checks every corner of the file before it starts and stops with an error that names the missing keys, so a set made before these keys existed must be regenerated with ``make parameters``.

The bench prints ``unknown_outputs`` from the Icarus reset test, then ``cases``, ``cpu_s`` and ``failures`` on stdout. The simulator's log and the names of failed cases go to stderr. It exits non-zero only when the bench cannot run: a build, a run or the results file fails, or the parameter file is missing or lacks a key. Failed cases and unknown outputs are counted in ``failures`` and ``unknown_outputs``, which sign-off judges, so a listed miss does not stop the run. The whole bench must stay within 300 CPU seconds on one core, and ``cpu_s`` shows what it took.

Coupling
--------

While the reference runs, the logic changes its outputs on reference edges, because the controls are retimed on the falling edge and the codes come from the logic clock on the rising edge. The model is therefore advanced from one reference edge to the next with the controls as they stand, which is the prediction of the divider's edges, and the edges found on the way are driven before the reference edge itself. The feedback edges are the model's own. ``q4`` and ``q8`` are placed between them with the oscillator phase taken as linear in time, which is accurate to a small fraction of a picosecond. The phase check's bit is driven at the model's own update times, 1 ns after the earlier edge of each pair. After each edge the logic's outputs are read and applied to the model, and the comparators are driven from the model's amplitude at the current trim and from vctrl against the monitor's window.

While the reference is held low or high, the reference-loss check moves ``cp_en`` and ``out_en`` from ``fb`` without a reference edge. The harness then advances the model from one feedback edge to the next and reads every control 1 ps after each edge, so the pump's enable reaches the model within that time.

The model's frequency follows the logic's trim code through the measured pull, and its temperature is changed in steps of 100 ns along a profile. The model has no start-up of its own. The bench holds the oscillator stopped until ``en`` is high and ``bias_wake_s`` has passed since ``bias_en`` rose, and holds ``amp_high`` low for a further ``oscillator_start_s``. The bias block stays on in standby, so a wake waits for ``oscillator_start_s`` alone. Every case begins with ``rst_n`` asserted with an edge and released after four reference cycles. Register writes that a case makes at the start wait eight logic cycles, until the logic's reset has been released.

Note that the model has no supply rails, so a pump left on for many cycles takes vctrl far beyond 0 and 1.8 V. Such a case fails on its other checks first.

Cases
-----

No window or wait of the logic is shortened. The standby cases program ``BIAS_TIME`` and ``WAKE_TIME`` to cover ``bias_wake_s`` at power-up and ``oscillator_start_s`` at each start in whole logic cycles, as the register block allows, because a fixed default can be longer or shorter than a corner needs.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Case
     - Pass condition
   * - ``cold_start`` at 120, 121, 122, 123, 124 and 125 MHz
     - Lock is claimed within 3000 logic cycles of reset, ``out_en`` rises only while lock is claimed, the search never fails, the mean frequency over the last 128 reference cycles is within 100 ppm of 32 times the reference, and vctrl at the lock claim lies inside the monitor's window.
   * - ``cold_start`` at 119 and 126 MHz
     - As above where a band of the model's band table reaches 32 times the reference inside the vctrl window. Where none does, lock is never claimed and ``out_en`` never rises.
   * - ``beyond_bank`` at 100 and 150 MHz
     - The band table puts the target outside the bank, the search ends in its failure state, the status register shows the failure bit and not the lock bit, and lock is never claimed and ``out_en`` never rises in four lock windows after the failure.
   * - ``divider_phases`` at 125 MHz
     - The divider's release is delayed by 0 to 15 count steps, so the count where the first search window opens takes all 16 values. The band at the release, after the last decision, is the same in all 16 and is the band nearest the target at vmid at the kept trim, with the trim's pull on the table's bands. The case read the band when the retrim started until the decision state came, which then gave the centre band before the decision. One band of spread, either of the two nearest bands, is allowed when the target lies within one fine-window count (a quarter of an fb cycle in 512 cycles) of the midpoint of two bands at vmid.
   * - ``standby_wake`` at 125 MHz
     - After a cold lock, standby sets ``en``, ``cp_en``, ``pfd_rst_n``, ``div_rst_n`` and ``out_en`` low and holds band and trim for 2 us. The wake runs no trim or search and never asserts ``preset``. ``pfd_rst_n`` and ``div_rst_n`` rise together on a reference edge, and ``cp_en`` rises with them. The frequency holds within 100 ppm within 2 us of ``en`` rising (the relock row). Lock is claimed within the wake waits plus four cycles and five lock windows of 64 logic cycles.
   * - ``standby_drift`` at 125 MHz
     - Lock at ``-drift_hz / 2``, then the same checks as ``standby_wake`` for a wake at ``+drift_hz / 2`` and again for a wake back at ``-drift_hz / 2``.
   * - ``reference_step`` from 125 to 122.5 MHz
     - Loss of lock is flagged and ``out_en`` falls within four lock windows of the 2 % step, and the loop locks again at the new reference within 100 ppm.
   * - ``standby_in_state`` in TRIM, SEARCH, RETRIM, DECIDE, RELEASE, TRACK and FAIL
     - Standby is requested so that the sequencer takes it in the named state: 12 logic cycles into a trim, 100 into the search, while DECIDE counts the neighbour of the centre band, on the one cycle of RELEASE (found by a first run), 256 cycles into TRACK and 16 into FAIL. FAIL is reached with a 100 MHz reference, which is changed to 125 MHz during the 2 us in standby. After the wake, lock is claimed only on codes from a finished decision (one after the wake, or before the standby for RELEASE and TRACK, whose wake then runs no trim or search), the trim at the claim is that of the last finished retrim, and ``out_en`` is high only in TRACK while lock is claimed. A wake on valid codes reaches 100 ppm within 2 us of ``en`` rising, and any other wake claims lock within the 15 us cold-lock stretch.
   * - ``reference_hold`` low and high
     - While locked, the reference is held for 10 and then for 100 reference cycles. ``out_en`` and ``cp_en`` fall within two fb periods of the first missing rising edge, vctrl at the restore is within 50 mV of its value before the hold, lock returns within 5 us of the restore without a trim or search, STATUS [11] is then set, and writing 1 to CONTROL [2] clears it. The peak vctrl change during the hold is logged.
   * - ``temperature_ramp``
     - After a cold lock at -40 C, the temperature ramps to 125 C and back over 1 ms in all. ``out_en`` is never high at a reference edge where the mean frequency over the last 128 reference cycles is more than 100 ppm off. The band changes, searches, the time ``out_en`` is low and the case's CPU seconds are logged.
   * - ``relock_temperature``
     - After a cold lock at -40 C, standby and wake with a temperature change of 0, 33, 66, 99, 132 and 165 C during standby, each followed by a standby and wake back to -40 C, with the checks of ``standby_drift``. The wake-to-output time (``out_en`` after ``en``) of each is logged.
   * - ``window_registers`` with 0, 1 and 2046
     - COARSE_WINDOW, FINE_WINDOW and LOCK_WINDOW are written with the value before the cold start, and each reads back an even window from 2 to 2046. Lock follows within a run limit of 3000 logic cycles plus the longest windows the registers can hold (11184 in all), with the frequency within 100 ppm.
   * - ``pull_decision``
     - The corner's set is given the trim pull of -25 MHz a code that the design review measured before the core was redesigned (D11), with its band table taken at the power-up code 9 and its curve at code 5, and ``amp_high`` flips above code 9 at band 16 and above code 5 at every other band, so the trim at band 16 gives 9 and the retrim 5. The band at the release must hold the target inside the vctrl window at the kept trim, and lock must come at that band within 100 ppm.

Every case runs at each corner of the parameter file, 87 cases for a corners file.

Results
-------

The results below come from ``python3 tests/logic/bench.py`` around the edge-by-edge model (model). The before columns are the logic of the oscillator core's landing (before the decision state and the phase check), run with a copy of the corner parameters to which the six new keys were added by hand: phase bounds of 100 ps on both sides, the corners' temperatures, both trim codes equal to the code that the set's own trim table gives (5, 8 and 3), and a trim pull of -5.4, -3.2 and -9.5 MHz a code. The after columns are the logic as committed with ``model/corners.json`` from ``make parameters``, in 188.8 CPU seconds.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Case
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - ``cold_start`` (all eight references)
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - ``beyond_bank`` 100 MHz
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - ``beyond_bank`` 150 MHz
     - pass
     - pass
     - pass
     - pass
     - fail
     - fail
   * - ``divider_phases``
     - pass
     - pass
     - fail
     - pass
     - pass
     - pass
   * - ``standby_wake``, ``standby_drift``
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - ``reference_step``
     - pass
     - pass
     - fail
     - pass
     - pass
     - pass
   * - ``standby_in_state`` (each of the seven states)
     - fail
     - pass
     - fail
     - pass
     - fail
     - pass
   * - ``reference_hold`` low, 10 and 100 cycles
     - fail
     - pass
     - fail
     - pass
     - fail
     - pass
   * - ``reference_hold`` high, 10 and 100 cycles
     - fail
     - pass
     - fail
     - pass
     - fail
     - pass
   * - ``temperature_ramp``
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - ``relock_temperature``
     - pass
     - pass
     - pass
     - pass
     - pass
     - pass
   * - ``window_registers`` (0, 1 and 2046)
     - fail
     - pass
     - fail
     - pass
     - fail
     - pass
   * - ``pull_decision``
     - fail
     - pass
     - fail
     - pass
     - fail
     - pass

The before run had 42 failures in 87 cases, the after run 1.

Misses
------

``beyond_bank`` at 150 MHz, ff
   The model's band table at ff reaches past 4.8 GHz inside the vctrl window, so 150 MHz is not beyond the bank there, and the search locks. The case's first check says so, and the case stays as written.

Before, ``standby_in_state`` failed in every state because that logic had no last band decision, and after a cut trim or search lock was claimed on a trim from no finished retrim (15 after the RETRIM cut at ss, as the design review found in D16). ``reference_hold`` failed because nothing dropped ``out_en`` or ``cp_en``, ``window_registers`` because 0 and 1 read back 0, and ``pull_decision`` because the band released after the retrim (12, 7 and 19 at tt, ss and ff) had no vctrl in the window that gives the target at the kept code 5. divider_phases at ss failed on the bank table's band 9, read too soon after bit 4 switched off, and reference_step at ss on the count lock detector, which held lock 4 windows after the 2 % step.

In the after run the reference-loss check left vctrl 34, 25 and 44 mV low at tt, ss and ff after a reference held low, and within 4 mV after one held high, against the case's 50 mV. The temperature ramps made no band change and no search, ``out_en`` was never low, and the worst error while ``out_en`` was high was 0.6, 1.2 and 0.3 ppm. The relock cases gave wake-to-output times of 1.63 to 1.90, 1.28 to 2.04 and 1.72 to 1.79 us at tt, ss and ff.
