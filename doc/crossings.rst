Crossings
=========

Sign-off judges every row at three corners, tt at 1.8 V and 27 C, ss at 1.71 V and 125 C with high resistors and capacitors, and ff at 1.89 V and -40 C with low ones. The specification's ranges allow other combinations of process, supply, temperature and passives, and some of them are harder on a block than any of the three corners: slow transistors when cold, fast transistors when hot at low supply, and the kit's resistor and capacitor corners set against the transistors. ``make crossings`` runs each block's shortest bench once at eight such crossings, and the benches that use the reference at both ends of its range, 120 and 125 MHz. It runs outside CI.

Running the crossings
---------------------

You start the run with::

   make crossings

The target builds the netlists and the extracted divider first, then runs ``benches/crossings.py``, three ngspice runs at once with one thread each. Every run has its own folder under ``build/crossings/runs/``, with the model header of its crossing, and the deck's log. The script prints each figure with its crossing, limit and verdict as the run ends, and writes ``build/crossings/results.json`` and ``build/crossings/figures.txt`` at the end. It exits non-zero when a figure misses its limit or a run fails. You can name benches to run only those (``python3 benches/crossings.py comp_window``), which writes its files under a name of its own, and ``--crossing ss,1.71,-40,res_high__cap_high`` runs one crossing.

Each crossing takes the kit's process corner, its resistor and capacitor corner, the supply and the temperature. The table lists the crossings. "Passives high" is the kit's ``res_high__cap_high`` corner and "passives low" is ``res_low__cap_low``.

.. list-table::
   :header-rows: 1

   * - Process
     - Supply (V)
     - Temperature (C)
     - Passives
     - Why
   * - ss
     - 1.71
     - -40
     - high and low
     - slow and cold
   * - ff
     - 1.71
     - 125
     - low and high
     - fast and hot at low supply
   * - ss
     - 1.71
     - 125
     - low
     - sign-off's ss corner with the other passives
   * - tt
     - 1.80
     - 27
     - low and high
     - passives against typical transistors
   * - ff
     - 1.89
     - -40
     - high
     - sign-off's ff corner with the other passives

The limits are the rows of the sign-off configuration. A block that has no row is judged by its bench's own check, which the tables name, and a figure without either is printed as a reading. The detector, phase check and pump benches run at 120 and 125 MHz, with every cycle time of the deck taken from the reference period. The oscillator's benches need a band and a trim code, which the run finds at each crossing as the logic does. The trim search (``benches/trim.sp``) runs at band 16 with vctrl at the crossing's own vmid, the band search counts the bank at that code (``benches/count.sp``) and keeps the band nearest 4.00 GHz, and the trim search runs again at that band. Supply pushing, the tuning reading and the start-up gain are taken at the kept band and code.

Figures marked schematic come from the transistors of the schematic. Every deck that contains the divide-by-two (the trim search, the counts and ``div2_toggle``) takes the divider and its bias from their extracted layouts, capacitance only, as every run outside sign-off does.

The run
-------

The figures below come from ``make crossings`` at commit b2e68cd, with two exceptions. The comparators come from ``make comp-crossings`` and ``make comp-seeds``, as their section says. The oscillator and trim figures come from ``python3 benches/crossings.py oscillator`` at commit cea5f17, which prints the counted frequency with ten digits. In the first run ngspice's echo printed six, which resolves supply pushing only to 0.5 MHz/V, and tt with low passives read -50.0 MHz/V, on the limit. The held trim comes from the first run. The whole run made 145 runs in 3795 s on three cores and took 11339 CPU-seconds (189 CPU-minutes). The longest single runs were the oscillator's chain of trim searches, counts, tuning reading and start-up gain (260 to 316 s a crossing), the comparator offset deck (180 to 215 s) and the phase check (150 to 176 s a reference). Of 408 figures, 7 missed their limit and 2 runs failed. The misses stand in ``signoff/pending``.

Crossings as corners of a configuration
---------------------------------------

``signoff/drafts/crossings.toml`` makes the crossings that missed a row into corners of a configuration of kind analog, so that ``signoff`` can judge those rows where they missed. It is a draft and CI does not run it, because CI signs off every configuration directly under ``signoff/``. Kind analog requires a typical corner, so the file also holds tt at 1.8 V and 27 C, and each row names the five crossings below as its corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives
   * - ss_cold_high
     - ss
     - 1.71
     - -40
     - high
   * - ss_cold_low
     - ss
     - 1.71
     - -40
     - low
   * - ss_hot_low
     - ss
     - 1.71
     - 125
     - low
   * - tt_low
     - tt
     - 1.80
     - 27
     - low
   * - ff_hot_low_supply_high
     - ff
     - 1.71
     - 125
     - high

Its rows carry the bounds of the specification's rows and of the comparator deck's own check. The ``crossing`` bench (``benches/crossing_rows.py``) finds the band and trim code as the logic does, then measures supply pushing at those codes (``count.sp``, 10 mV either side of the supply), the common mode of the chain at band 31 and 0.35 V and at band 0 and 1.4 V against the prediction at each transient's own amplitude, and the reference spur over the spur deck's 12 seeds. The spur's gain is the steepest slope between six counts from vlo to vhi at the kept codes. The ``comparator`` bench runs ``benches/cells/comp_window.sp``.

The ``crossing`` bench took 773 CPU-seconds at tt (``signoff sim signoff/drafts/crossings.toml crossing --corner tt``, schematic with the extracted divider). The spur took 356 s of it with full runs at three seeds, and the two trim searches 141 s. It gave -35.04 MHz/V of pushing, 6.74 mV of common-mode error and -64.61 dBc at seed 10 through 196.8 MHz/V. The ``comparator`` bench took 192 CPU-seconds at ss_cold_low and gave an upper trip 22.96 mV past vhi and a lower trip 17.33 mV past vlo, the figures of the crossing run above. A whole run of the five crossings needs about 5 x (773 + 192) s, or 80 CPU-minutes, and 97 if signoff also runs the benches at the typical corner that kind analog adds. That is more than CI has to spare, so the configuration stays a draft.

Oscillator
----------

``vco_core`` is judged by ``vco_startup`` and by supply pushing at fixed codes (``count.sp``, 10 mV either side of the crossing's supply, bias block on the same supply). ``vco_bank`` and ``vco_varactor`` are judged by ``vco_tune``, two readings 50 ns apart at the kept band and code with vctrl at vmid. The start-up gain is the lowest over the bands from two below to seven above the chosen band, which cover the output range over the vctrl window at a band step of about 35 MHz and about 140 MHz/V, at the reset code 8, the power-up code and the kept code. The gain at code 0 is printed beside it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Band, code
     - Frequency at vmid (GHz)
     - startup_gain, at least 2
     - Gain at code 0
     - supply_pushing (MHz/V), -50 to 50
     - varactor_settle (ppm), at most 500
     - Result
   * - ss, 1.71 V, -40 C, high
     - 10, 9
     - 4.0206
     - 2.59 (band 17, code 8)
     - 1.47
     - -102.3
     - 195
     - missed: supply_pushing
   * - ss, 1.71 V, -40 C, low
     - 22, 7
     - 3.9966
     - 2.69 (band 29, code 6)
     - 1.71
     - -290.5
     - 531
     - missed: supply_pushing, varactor_settle
   * - ff, 1.71 V, 125 C, low
     - 21, 5
     - 3.9963
     - 2.16 (band 28, code 4)
     - 1.52
     - -41.2
     - 353
     - met
   * - ff, 1.71 V, 125 C, high
     - 10, 8
     - 4.0060
     - 2.17 (band 17, code 8)
     - 1.19
     - -22.0
     - 548
     - missed: varactor_settle
   * - ss, 1.71 V, 125 C, low
     - 21, 5
     - 3.9911
     - 2.44 (band 28, code 5)
     - 1.63
     - -62.0
     - 301
     - missed: supply_pushing
   * - tt, 1.80 V, 27 C, low
     - 22, 4
     - 3.9851
     - 2.49 (band 29, code 3)
     - 1.89
     - -49.9
     - 289
     - met
   * - tt, 1.80 V, 27 C, high
     - 10, 7
     - 4.0185
     - 2.55 (band 17, code 7)
     - 1.49
     - -34.6
     - 143
     - met
   * - ff, 1.89 V, -40 C, high
     - 11, 6
     - 4.0077
     - 2.85 (band 18, code 6)
     - 1.76
     - -41.5
     - 250
     - met

Supply pushing misses at slow, low supply: -290.5 MHz/V at -40 C with low passives, -102.3 MHz/V at -40 C with high passives and -62.0 MHz/V at 125 C with low passives. The oscillator run took 2528 CPU-seconds for the eight crossings. These are the three crossings with the least headroom above the varactor gate biases: vdd less the highest of vb1 to vb3 is 57, 77 and 164 mV there, against 170 to 270 mV at the other crossings (``bias_levels`` in the same run). The varactor's settling misses at two crossings by 6 and 10 %. The cell deck takes its readings 20 and 70 ns after the oscillator starts from rest, sooner than the ``blocks`` bench, and the run does not show whether the tank or the bias nodes are still moving.

Trim
----

The trim search is judged by the amplitude that it keeps, 0.9 V within 10 % as the ``blocks`` bench requires, and by the codes left to spare at both ends, at least two.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Power-up code at band 16, amplitude (V)
     - Kept code, amplitude (V)
     - Codes to spare, at least 2
     - Result
   * - ss, 1.71 V, -40 C, high
     - 11, 0.926
     - 9, 0.939
     - 4, 6
     - met
   * - ss, 1.71 V, -40 C, low
     - 6, 0.927
     - 7, 0.926
     - 6, 7
     - met
   * - ff, 1.71 V, 125 C, low
     - 4, 0.857
     - 5, 0.867
     - 4, 5
     - met
   * - ff, 1.71 V, 125 C, high
     - 11, 0.874
     - 8, 0.856
     - 4, 7
     - met
   * - ss, 1.71 V, 125 C, low
     - 5, 0.961
     - 5, 0.920
     - 5, 5
     - met
   * - tt, 1.80 V, 27 C, low
     - 3, 0.903
     - 4, 0.921
     - 3, 4
     - met
   * - tt, 1.80 V, 27 C, high
     - 9, 0.923
     - 7, 0.922
     - 6, 7
     - met
   * - ff, 1.89 V, -40 C, high
     - 7, 0.887
     - 6, 0.908
     - 7, 6
     - met

The held code is checked at ff and 1.89 V with high passives. The run chooses the band at -40 C, runs the trim search at that band at both -40 and 125 C, and then reads the amplitude at each temperature with the code found at the other.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code found there
     - Code held, found at the other end
     - Amplitude with the held code (V), 0.81 to 0.99
     - Result
   * - ff, 1.89 V, -40 C, high
     - 6
     - 8
     - 0.993 (+10.3 %)
     - missed
   * - ff, 1.89 V, 125 C, high
     - 8
     - 6
     - 0.817 (-9.2 %)
     - met

Divide-by-two
-------------

``div2_toggle`` drives the extracted divider and its bias at 3.2, 3.84, 4.0 and 4.8 GHz and common modes of 0.5, 0.7 and 0.9 V. Its row is div2_toggle, 1.99 to 2.01, over all 12 points.

.. list-table::
   :header-rows: 1

   * - Crossing
     - div2_toggle, worst of 12 points, 1.99 to 2.01
     - Points that did not divide
     - Result
   * - ss, 1.71 V, -40 C, high
     - 2.0000
     - 0
     - met
   * - ss, 1.71 V, -40 C, low
     - 2.0000
     - 0
     - met
   * - ff, 1.71 V, 125 C, low
     - 2.0000
     - 0
     - met
   * - ff, 1.71 V, 125 C, high
     - 2.0000
     - 0
     - met
   * - ss, 1.71 V, 125 C, low
     - 2.0000
     - 0
     - met
   * - tt, 1.80 V, 27 C, low
     - 2.0000
     - 0
     - met
   * - tt, 1.80 V, 27 C, high
     - 2.0000
     - 0
     - met
   * - ff, 1.89 V, -40 C, high
     - 2.0000
     - 0
     - met

CML-to-CMOS buffer
------------------

``cml2cmos_duty`` drives the buffer at 2.0 and 2.4 GHz at three common modes and toggles its enable against the clock. The bench fails a point that does not switch or does not wake, and the duty cycle is a reading.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Duty cycle (%)
     - Points that did not switch or wake
     - Result
   * - ss, 1.71 V, -40 C, high
     - 50.2 to 50.8
     - 0
     - met
   * - ss, 1.71 V, -40 C, low
     - 50.2 to 50.8
     - 0
     - met
   * - ff, 1.71 V, 125 C, low
     - 50.3 to 50.3
     - 0
     - met
   * - ff, 1.71 V, 125 C, high
     - 50.2 to 50.3
     - 0
     - met
   * - ss, 1.71 V, 125 C, low
     - 48.8 to 49.4
     - 0
     - met
   * - tt, 1.80 V, 27 C, low
     - 50.3 to 50.4
     - 0
     - met
   * - tt, 1.80 V, 27 C, high
     - 50.3 to 50.4
     - 0
     - met
   * - ff, 1.89 V, -40 C, high
     - 51.4 to 51.5
     - 0
     - met

Divide-by-16
------------

``tspc_div16_count`` clocks the divider at 2.0 and 2.4 GHz from two reset release phases and then asserts reset while it runs. The bench's own checks are a ratio of 16 at every point and every output held low in reset.

.. list-table::
   :header-rows: 1

   * - Crossing
     - fb ratio, 16
     - Points that did not count
     - Outputs in reset (uV)
     - Result
   * - ss, 1.71 V, -40 C, high
     - 16.0000
     - 0
     - 6
     - met
   * - ss, 1.71 V, -40 C, low
     - 16.0000
     - 0
     - 6
     - met
   * - ff, 1.71 V, 125 C, low
     - 16.0000
     - 0
     - 11
     - met
   * - ff, 1.71 V, 125 C, high
     - 16.0000
     - 0
     - 11
     - met
   * - ss, 1.71 V, 125 C, low
     - 16.0000
     - 0
     - 8
     - met
   * - tt, 1.80 V, 27 C, low
     - 16.0000
     - 0
     - 9
     - met
   * - tt, 1.80 V, 27 C, high
     - 16.0000
     - 0
     - 9
     - met
   * - ff, 1.89 V, -40 C, high
     - 16.0000
     - 0
     - 8
     - met

Phase detector
--------------

``pfd_reset`` runs the detector with its pump load and with ref and fb in phase, then holds it in reset. The reset pulse is a reading, and the outputs must stay low in reset.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Reset pulse at 125 / 120 MHz (ps)
     - Up, dn pulses (ps)
     - Outputs held in reset (mV), at most a tenth of vdd
     - Result
   * - ss, 1.71 V, -40 C, high
     - 398 / 398
     - 514, 531
     - 0.16
     - met
   * - ss, 1.71 V, -40 C, low
     - 398 / 398
     - 513, 531
     - 0.16
     - met
   * - ff, 1.71 V, 125 C, low
     - 296 / 296
     - 371, 382
     - 0.52
     - met
   * - ff, 1.71 V, 125 C, high
     - 296 / 296
     - 370, 382
     - 0.52
     - met
   * - ss, 1.71 V, 125 C, low
     - 415 / 415
     - 484, 497
     - 0.27
     - met
   * - tt, 1.80 V, 27 C, low
     - 311 / 311
     - 374, 386
     - 0.23
     - met
   * - tt, 1.80 V, 27 C, high
     - 311 / 311
     - 375, 386
     - 0.23
     - met
   * - ff, 1.89 V, -40 C, high
     - 237 / 237
     - 304, 311
     - 0.22
     - met

The two references give the same pulses within 0.5 ps, because the pulses are set by the detector's own delays.

Phase check
-----------

``phase_check`` finds the phase error on each side at which ``phase_high`` flips, times its settling, and stops the reference to check that ``phase_high`` reads high. Its four rows are the project's own.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bound, fb late (ps), 60 to 200
     - Bound, fb early (ps), 60 to 200
     - Settling (ns), at most 4
     - Missing reference, 1
     - Result
   * - ss, 1.71 V, -40 C, high
     - 130.6 / 130.6
     - 130.6 / 130.6
     - 2.07 / 2.07
     - 1 / 1
     - met
   * - ss, 1.71 V, -40 C, low
     - 131.9 / 131.9
     - 130.6 / 130.6
     - 1.95 / 1.95
     - 1 / 1
     - met
   * - ff, 1.71 V, 125 C, low
     - 123.1 / 123.1
     - 119.4 / 119.4
     - 1.21 / 1.21
     - 1 / 1
     - met
   * - ff, 1.71 V, 125 C, high
     - 121.9 / 121.9
     - 119.4 / 119.4
     - 1.24 / 1.24
     - 1 / 1
     - met
   * - ss, 1.71 V, 125 C, low
     - 164.4 / 164.4
     - 164.4 / 164.4
     - 1.77 / 1.77
     - 1 / 1
     - met
   * - tt, 1.80 V, 27 C, low
     - 108.1 / 108.1
     - 104.4 / 104.4
     - 1.40 / 1.40
     - 1 / 1
     - met
   * - tt, 1.80 V, 27 C, high
     - 108.1 / 108.1
     - 104.4 / 104.4
     - 1.37 / 1.37
     - 1 / 1
     - met
   * - ff, 1.89 V, -40 C, high
     - 79.4 / 79.4
     - 74.4 / 74.4
     - 1.15 / 1.13
     - 1 / 1
     - met

Detector and pump
-----------------

``pfdcp`` gives the static phase error over the vctrl window with mismatch off, one run at each reference. The sign-off bench runs 12 mismatch samples at each corner, so these figures show the crossing's systematic part only. ``pump_gain`` gives the held-vctrl pump current and the dead zone, which the loop model takes as zero: charges 2 to 20 ps either side of the pump's zero of charge must lie on its line.

.. list-table::
   :header-rows: 1

   * - Crossing
     - static_phase_error at 125 / 120 MHz (ps), at most 60
     - Dead zone (ps), 0
     - Charge linear down to
     - Held-vctrl pump current (uA)
     - Result
   * - ss, 1.71 V, -40 C, high
     - 19.2 / 19.2
     - 0 / 0
     - 1.8 ps
     - 443 / 443
     - met
   * - ss, 1.71 V, -40 C, low
     - 19.3 / 19.3
     - 0 / 0
     - 1.9 ps
     - 514 / 513
     - met
   * - ff, 1.71 V, 125 C, low
     - 9.9 / 9.9
     - 0 / 0
     - 1.8 ps
     - 538 / 538
     - met
   * - ff, 1.71 V, 125 C, high
     - 10.7 / 10.7
     - 0 / 0
     - 2.0 ps
     - 402 / 402
     - met
   * - ss, 1.71 V, 125 C, low
     - 16.5 / 16.5
     - 0 / 0
     - 2.0 ps
     - 549 / 548
     - met
   * - tt, 1.80 V, 27 C, low
     - 8.1 / 8.1
     - 0 / 0
     - 2.0 ps
     - 611 / 610
     - met
   * - tt, 1.80 V, 27 C, high
     - 9.2 / 9.2
     - 0 / 0
     - 2.0 ps
     - 458 / 458
     - met
   * - ff, 1.89 V, -40 C, high
     - 11.5 / 11.5
     - 0 / 0
     - 1.5 ps
     - 494 / 494
     - met

Charge pump
-----------

``cp_match`` switches up and down together over the vctrl window. Its row is pump_match, at most 1 %, on the crossing's own window, and the bench prints the same window at 125 C and 1.71 V with the crossing's process and passives beside it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - pump_match (%), at most 1
     - Same window at 125 C, 1.71 V (%)
     - Result
   * - ss, 1.71 V, -40 C, high
     - 0.24
     - 0.26
     - met
   * - ss, 1.71 V, -40 C, low
     - 0.29
     - 0.38
     - met
   * - ff, 1.71 V, 125 C, low
     - 0.54
     - 0.54
     - met
   * - ff, 1.71 V, 125 C, high
     - 0.43
     - 0.43
     - met
   * - ss, 1.71 V, 125 C, low
     - 0.38
     - 0.38
     - met
   * - tt, 1.80 V, 27 C, low
     - 0.20
     - 0.39
     - met
   * - tt, 1.80 V, 27 C, high
     - 0.18
     - 0.28
     - met
   * - ff, 1.89 V, -40 C, high
     - 0.17
     - 0.43
     - met

Loop filter
-----------

``loop_filter_values`` reads the filter's elements from its admittance. They follow the kit's resistor and capacitor corners, and the loop's rows that depend on them are judged at sign-off's corners by the ``blocks`` and ``margin`` benches, so the figures here are readings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - R (kOhm)
     - C1 (pF)
     - C2 (pF)
   * - ss, 1.71 V, -40 C, high
     - 6.274
     - 65.24
     - 1.066
   * - ss, 1.71 V, -40 C, low
     - 4.704
     - 51.44
     - 0.836
   * - ff, 1.71 V, 125 C, low
     - 5.203
     - 51.44
     - 0.836
   * - ff, 1.71 V, 125 C, high
     - 6.940
     - 65.23
     - 1.066
   * - ss, 1.71 V, 125 C, low
     - 5.122
     - 51.44
     - 0.836
   * - tt, 1.80 V, 27 C, low
     - 4.874
     - 51.44
     - 0.836
   * - tt, 1.80 V, 27 C, high
     - 6.501
     - 65.23
     - 1.066
   * - ff, 1.89 V, -40 C, high
     - 6.372
     - 65.23
     - 1.066

Bias block
----------

``bias_levels`` gives the levels and currents at the operating point, and ``bias_wake`` times every output from ``en`` rising, each judged on its average over one comparator clock period. The logic's bias wait is BIAS_TIME, 96 logic cycles, which is 1.536 us at 125 MHz and 1.6 us at 120 MHz, so the wake is held to the shorter.

.. list-table::
   :header-rows: 1

   * - Crossing
     - vlo (V)
     - vhi (V)
     - vb headroom (mV)
     - ibias_vco (uA)
     - bias_wake (us), at most 1.536, slowest output
     - Result
   * - ss, 1.71 V, -40 C, high
     - 0.376
     - 1.226
     - 77
     - 43.3
     - 1.160 (vb1)
     - met
   * - ss, 1.71 V, -40 C, low
     - 0.374
     - 1.222
     - 57
     - 60.0
     - 0.812 (vb1)
     - met
   * - ff, 1.71 V, 125 C, low
     - 0.376
     - 1.225
     - 201
     - 59.8
     - 0.716 (vb3)
     - met
   * - ff, 1.71 V, 125 C, high
     - 0.378
     - 1.228
     - 259
     - 42.0
     - 0.756 (vb3)
     - met
   * - ss, 1.71 V, 125 C, low
     - 0.375
     - 1.222
     - 164
     - 66.0
     - 0.812 (vb1)
     - met
   * - tt, 1.80 V, 27 C, low
     - 0.395
     - 1.289
     - 170
     - 60.5
     - 0.711 (vb1)
     - met
   * - tt, 1.80 V, 27 C, high
     - 0.397
     - 1.293
     - 226
     - 42.8
     - 0.917 (vb1)
     - met
   * - ff, 1.89 V, -40 C, high
     - 0.417
     - 1.360
     - 270
     - 39.5
     - 0.857 (vb1)
     - met

Comparators
-----------

The amplitude and lower window comparators are ``comp``, with its PMOS input pair at vref and vlo. The upper one is ``comp_high``, the same core behind two source followers that put the pair at 0.49 to 0.70 V. ``comp_window`` ramps vctrl through the sense filter, span 20 mV either side of the run's own vhi upwards and of its own vlo downwards, at 0.5 mV a clock period (31 mV/us). A trip is the sense node's mean less the level's mean over the clock period that ends at the edge setting the output, which is the figure the loop sees, because the comparators' kick moves the sense node within each period. The deck also gives the same reading from the output's last rise, which differs only where the output fell back once near its level, and vctrl's mean past the level, which adds the filter's lag on the ramp. Its checks ask for 0 to 20 mV for the upper comparator, which must never flag vctrl above the window below vhi, and -20 to 20 mV for the lower one. ``comp_levels`` ramps a 160 mV differential up and back down over 1.2 us each way across each of the three comparators, about the run's own vref, vhi and vlo from 1 kOhm sources, and reads the offset to within its step of 2.13 mV. ``comp_offset`` now ramps ``comp`` at 0.35, 0.40, 0.85, 0.90 and 0.95 V and ``comp_high`` at 1.20 to 1.40 V in the same run. After that change it ran at ss, 1.71 V, -40 C with high passives only, on that crossing's model header by hand (schematic, 235 s). ``comp`` decided at every common mode up to 0.95 V with offsets of -0.06 to 0.08 mV, and ``comp_high`` at 1.20 to 1.40 V with 3.8 to 4.3 mV, most of which the wider follower sets. The longest delays were 933 and 836 ps.

The table comes from ``make comp-crossings`` (``benches/comp_crossings.py comp_window`` and ``comparator_levels``) at commit a16f9db, schematic. It covers the eight crossings and, at high passives, 1.71 V and -40 C at tt and ff, and at low passives 1.89 V and 125 C at ff. Each ramp run took 173 to 207 CPU-seconds and each level run 147 to 184.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Sense past vhi, vlo on the period mean (mV)
     - vctrl past vhi, vlo (mV), reading
     - Offset at vref, vhi, vlo (mV)
     - Result
   * - ss, 1.71 V, -40 C, high
     - 3.42, 1.03
     - 7.13, 4.81
     - 0, 4.27, 0
     - met
   * - ss, 1.71 V, -40 C, low
     - 3.45, 1.09
     - 5.63, 3.31
     - 0, 4.27, 0
     - met
   * - ff, 1.71 V, 125 C, low
     - 4.56, 1.69
     - 7.12, 4.31
     - 0, 0, 0
     - met
   * - ff, 1.71 V, 125 C, high
     - 3.26 (4.26 from the last rise), 1.36
     - 7.63, 5.81
     - 0, 0, 0
     - met
   * - ss, 1.71 V, 125 C, low
     - 3.73, 1.89
     - 6.12, 4.31
     - 0, 1.07, 0
     - met
   * - tt, 1.80 V, 27 C, low
     - 2.79, 1.43
     - 5.12, 3.81
     - 0, 2.13, 0
     - met
   * - tt, 1.80 V, 27 C, high
     - 2.67, 1.28
     - 6.63, 5.31
     - 0, 2.13, 0
     - met
   * - ff, 1.89 V, -40 C, high
     - 2.14, 1.26
     - 6.13, 5.31
     - 0, 2.13, 0
     - met
   * - tt, 1.71 V, -40 C, high
     - 2.79, 0.895
     - 6.63, 4.81
     - 0, 3.2, 0
     - met
   * - ff, 1.71 V, -40 C, high
     - 2.15, 1.24
     - 6.13, 5.31
     - 0, 2.13, 0
     - met
   * - ff, 1.89 V, 125 C, low
     - 5.06, 2.19
     - 7.62, 4.81
     - 0, -1.07, 0
     - met

Both window comparators decide at every one of these. The upper trip is 2.14 to 5.06 mV above vhi. It includes the lower comparator's kick, which moves the sense node but not vhi, and the 2.2 um follower on the vhi side, which holds the trip above vhi where the kick is small. At ff, 1.71 V, 125 C with high passives, the upper output rose one period early and fell back once, so the trip from its last rise is 1 mV higher. The lower trip is 0.90 to 2.19 mV past vlo, because vlo reaches the comparator through its own sense filter.

``make comp-seeds`` (``benches/comp_seeds.py``, commit a16f9db, schematic) runs ``comp_levels`` with the kit's mismatch at seeds 1 to 12 at ss, 1.71 V, -40 C with high passives. A seed gives this deck its own sample, because the kit draws its mismatch in an order that the whole netlist sets. Every comparator decided at every seed.

.. list-table::
   :header-rows: 1

   * - Comparator, level
     - Offsets at seeds 1 to 12 (mV)
     - Mean (mV)
     - Sigma (mV)
     - Worst (mV, seed)
   * - amplitude, vref
     - 7.467, 0, 3.2, -4.267, 9.6, -17.067, 3.2, 2.133, -9.6, -5.333, -4.267, -5.333
     - -1.689
     - 7.48
     - -17.067 (6)
   * - upper, vhi
     - 2.133, -2.133, 45.867, 23.467, -16, 13.867, 1.067, 4.267, 14.933, -13.867, 21.333, 5.333
     - 8.356
     - 17.035
     - 45.867 (3)
   * - lower, vlo
     - -14.933, -5.333, 10.667, -6.4, -21.333, 1.067, 0, 4.267, -14.933, -6.4, -6.4, -2.133
     - -5.156
     - 8.899
     - -21.333 (5)

A positive offset moves the trip past the level for both window comparators, and above vref for the amplitude comparator, where it becomes an amplitude error. The upper comparator's spread is about twice the others', because its pair runs at 0.49 V there and the followers add their own mismatch. Its mean includes the few millivolts that the wider follower sets on purpose. The run took 12 runs of about 170 CPU-seconds.

Amplitude detector
------------------

``amp_detect_level`` sweeps the tank amplitude at three common modes and interpolates the amplitude at which the detector's output crosses its reference. The detector is AC-coupled, so the three common modes give the same figure. The bench's check is the amplitude that the trim keeps, 0.9 V within 10 %.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Amplitude at the trip (V), 0.81 to 0.99
     - Result
   * - ss, 1.71 V, -40 C, high
     - 0.891
     - met
   * - ss, 1.71 V, -40 C, low
     - 0.954
     - met
   * - ff, 1.71 V, 125 C, low
     - 0.868
     - met
   * - ff, 1.71 V, 125 C, high
     - 0.808
     - missed: amplitude at the trip, worst of 3 common modes
   * - ss, 1.71 V, 125 C, low
     - 0.958
     - met
   * - tt, 1.80 V, 27 C, low
     - 0.933
     - met
   * - tt, 1.80 V, 27 C, high
     - 0.871
     - met
   * - ff, 1.89 V, -40 C, high
     - 0.852
     - met

At ff, 125 C and 1.71 V with high passives the detector trips at 0.808 V. The trim search at that crossing still keeps 0.856 V at code 8, because a code moves the amplitude by a few percent and the search keeps the code at or just above the trip.

Cases of the design review
--------------------------

The design review's cases D18 to D20, and D28, D29, D32 and D39 of its later part, were found at crossings. The same cases were run again on the design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Case
     - Found
     - Now
   * - D18
     - ``cp_match`` at ff, 125 C, 1.71 V with low resistors gave 2.14 %, and at ss, 125 C, 1.71 V with low passives 4.38 %.
     - The first of these is the crossing ff, 1.71 V, 125 C with low passives, where pump_match reads 0.54 %, and the second is ss, 1.71 V, 125 C with low passives, 0.38 %. Met, limit 1 %.
   * - D19
     - The bias block woke in 0.84 us at ff, -40 C, 1.89 V with high passives, over the logic's bias wait of 0.77 us.
     - ``bias_wake`` reads 0.857 us there against BIAS_TIME's 1.536 us. The slowest of the eight crossings is ss, 1.71 V, -40 C with high passives at 1.160 us. Met.
   * - D20
     - The trim deck stopped on a decision of -1.6 nV at ss, -40 C, 1.71 V. The wake deck read the comparators' kick on vlo as unsettled at 125 C, 1.71 V with low resistors at ff and ss (1.99 us). ``dead_zone_s`` was typed.
     - The trim search decides at every step at both ss, -40 C crossings and keeps codes 9 and 7 (0.939 and 0.926 V). ``bias_wake`` reads 0.716 us at ff and 0.812 us at ss, 125 C, 1.71 V with low passives. The dead zone is measured by ``pump_gain`` at every crossing and both references, and reads 0 with the charge linear down to 1.5 to 2.0 ps from its zero. Met.
   * - D28
     - The upper window comparator never decided at ss, -40 C, 1.71 V with high passives (vhi 1.226 V), with the sense node 354 mV above vhi.
     - The upper level now has ``comp_high``, whose source followers put the PMOS pair at 0.49 to 0.70 V. On the slow ramp it sets ``vctrl_high`` with the sense node 3.42 mV above vhi there on the period mean, and 2.14 to 5.06 mV above at the eight crossings and the three range ends. Met.
   * - D29
     - Supply pushing was -102.5 MHz/V at ss, -40 C, 1.71 V, -62 MHz/V at ss, 125 C, 1.71 V with low passives and -51.5 MHz/V at tt with low passives.
     - -102.3 MHz/V at ss, -40 C, 1.71 V with high passives, -290.5 MHz/V there with low passives, -62.0 MHz/V at ss, 125 C, 1.71 V with low passives, and -49.9 MHz/V at tt with low passives, inside the limit by 0.1 MHz/V. The supply stands 77, 57, 164 and 170 mV above the highest varactor gate bias at these crossings. Pending.
   * - D32
     - At ff, 1.89 V, band 22, the trim kept code 3 at -40 C and code 5 at 125 C, and each code held at the other end gave -12.6 to -10.1 % and +11 to +14 % of 0.9 V.
     - The run takes ff, 1.89 V with high passives, whose band is 11, and keeps code 6 at -40 C and code 8 at 125 C. Code 8 held at -40 C gives 0.993 V (+10.3 %), over the 10 % that the trim keeps, and code 6 held at 125 C gives 0.817 V (-9.2 %). Pending.
   * - D39
     - cm_prediction read 31.2 mV at ss, -40 C, 1.71 V with high passives.
     - The ``blocks`` bench at that crossing (``benches/blocks.py`` with the crossing's model header, at commit b0288c7, schematic with the extracted divider) gives 31.17 mV against 25. The prediction for band 31 still takes that band's amplitude from the band run at vctrl 0.85 V (0.690 V), while the chain runs band 31 at vctrl 0.35 V with 0.649 V. Pending.
