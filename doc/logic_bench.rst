Logic bench
===========

The logic bench runs ``boctide_logic`` in Icarus under cocotb with the loop model of ``doc/loop_model.rst`` around it. The model makes the reference, and its divider, oscillator amplitude and vctrl drive ``fb``, ``q4``, ``q8``, ``amp_high``, ``vctrl_high`` and ``vctrl_low``. The logic's ``band``, ``trim``, ``en``, ``cp_en``, ``preset``, ``pfd_rst_n`` and ``div_rst_n`` are applied to the model as they change, and ``out_en`` and the sequencer state are recorded.

Run it with::

   python3 tests/logic/bench.py
   python3 tests/logic/bench.py --parameters tests/cases/loop_parameters.json

The first form reads every corner of ``model/corners.json`` and stops with an error when that file is missing. A file that holds a single parameter set runs at that set's corner only. ``--cases`` takes a regular expression of case names. ``make logic`` runs the other logic tests first and then this bench.

The bench prints ``unknown_outputs`` from the Icarus reset test, then ``cases``, ``cpu_s`` and ``failures`` on stdout. The simulator's log and the names of failed cases go to stderr. It exits non-zero only when the bench cannot run: a build, a run or the results file fails, or the parameter file is missing. Failed cases and unknown outputs are counted in ``failures`` and ``unknown_outputs``, which sign-off judges, so a listed miss does not stop the run.

Coupling
--------

The logic changes its outputs only on reference edges, because the controls are retimed on the falling edge and the codes come from the logic clock on the rising edge. The model is therefore advanced from one reference edge to the next with the controls as they stand, which is the prediction of the divider's edges, and the edges found on the way are driven before the reference edge itself. The feedback edges are the model's own. ``q4`` and ``q8`` are placed between them with the oscillator phase taken as linear in time, which is accurate to a small fraction of a picosecond. After each edge the logic's outputs are read and applied to the model, and the comparators are driven from the model's amplitude at the current trim and from vctrl against the monitor's window.

The model has no start-up of its own. The bench holds the oscillator stopped until ``en`` is high and ``bias_wake_s`` has passed since ``bias_en`` rose, and holds ``amp_high`` low for a further ``oscillator_start_s``. The bias block stays on in standby, so a wake waits for ``oscillator_start_s`` alone. Every case begins with ``rst_n`` asserted with an edge and released after four reference cycles.

Cases
-----

No window or wait of the logic is shortened. The standby cases program ``BIAS_TIME`` and ``WAKE_TIME`` to cover ``bias_wake_s`` at power-up and ``oscillator_start_s`` at each start in whole logic cycles, as the register block allows, because a fixed default (48 and 16 cycles) can be longer or shorter than a corner needs.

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
     - The divider's release is delayed by 0 to 15 count steps, so the count where the first search window opens takes all 16 values. The chosen band is the same in all 16, and includes the band nearest the target at vmid. One band of spread, either of the two nearest bands, is allowed when the target lies within one fine-window count (a quarter of an fb cycle in 512 cycles) of the midpoint of two bands at vmid, because the nearest-of-two compare can then go either way on a single count.
   * - ``standby_wake`` at 125 MHz
     - After a cold lock, standby sets ``en``, ``cp_en``, ``pfd_rst_n``, ``div_rst_n`` and ``out_en`` low and holds band and trim for 2 us. The wake runs no trim or search and never asserts ``preset``. ``pfd_rst_n`` and ``div_rst_n`` rise together on a reference edge, and ``cp_en`` rises with them. The frequency holds within 100 ppm within 2 us of ``en`` rising (the relock row). Lock is claimed within the wake waits plus four cycles and five lock windows (400 logic cycles for the development set), which allows one window spoilt by the settling.
   * - ``standby_drift`` at 125 MHz
     - Lock at ``-drift_hz / 2``, then the same checks as ``standby_wake`` for a wake at ``+drift_hz / 2`` and again for a wake back at ``-drift_hz / 2``.
   * - ``reference_step`` from 125 to 122.5 MHz
     - The 2 % step is larger than the lock tolerance (2 quarters in 512, 0.39 %) and takes the target out of the locked band's reach. Loss of lock is flagged and ``out_en`` falls within four lock windows, and the loop locks again at the new reference within 100 ppm.

Every case runs at each corner of the parameter file. The relock time and the lock claim of the standby cases are printed in the log.
