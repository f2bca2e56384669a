Boctide datasheet
=================

Boctide is a 4 GHz integer-N clock generator for a system on chip in SKY130. It multiplies a 120 to 125 MHz reference by 32. A complementary LC oscillator runs at 3.84 to 4.00 GHz, and a DC-coupled source-coupled-latch divide-by-two gives you a 1.92 to 2.00 GHz output clock. The same divide-by-two clocks a TSPC divide-by-16 that closes the loop through a tri-state phase-frequency detector, a current-steering charge pump and a passive second-order filter. Logic clocked at half the reference trims the oscillator's amplitude, searches the band, claims and drops lock, gates the output clock and handles standby.

The divide-by-two takes the tank's common mode directly, without coupling capacitors. Its input bias rests on a prediction of that common mode from a DC sweep of the oscillator's active core, taken as the zero-order Fourier term over the tank's sinusoid (the reference on LC VCO common mode, Sect. II.C and III). Because the tank's common mode and the tail node see only capacitance at 4 GHz, the prediction holds both at their cycle averages. The memory-less form reads up to 32 mV high.

Block diagram
-------------

::

    ref ──► PFD ──► CP ──┬──► VCO: core, bank, varactor, coil ──► div2 ──┬──► cml2cmos ──► clk_out
     125 MHz  up/dn      │        4 GHz       ▲ band trim                │      2 GHz
                    loop_filter    vctrl      │ vb1-3                    └──► cml2cmos ──► tspc_div16 ──► fb
                                            bias ──► div2_bias                                        (to PFD)

    boctide_logic (clk_logic = ref / 2): sequencer, amplitude trim, band search, lock detect, registers
      ◄── fb, q4, q8, amp_high, vctrl_high, vctrl_low, phase_high
      ──► band[4:0], trim[3:0], bias_en, en, cp_en, preset, pfd_rst_n, div_rst_n, out_en

The analog loop is ``pll_analog`` (``spice/pll_analog.spice``), built from the leaf cells of ``cells/``. The divide-by-two and its load bias are drawn (``layout/div2.tcl``, ``layout/div2_bias.tcl``). Every other cell is a schematic. The logic is ``boctide_logic`` in ``rtl/``. You join the two by their control and status ports as the pin tables below give them.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply, vdd to vss
     - 1.71
     - 1.80
     - 1.89
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - Reference frequency
     - 120
     - 125
     - 125
     - MHz
   * - Oscillator frequency (32 times the reference)
     - 3.84
     -
     - 4.00
     - GHz
   * - Output frequency (``clk_out``)
     - 1.92
     -
     - 2.00
     - GHz

Sign-off runs three corners: tt (1.8 V, 27 C, typical passives), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C, resistors and capacitors low). The crossings of these ranges that no corner holds are run outside sign-off (Crossings, below).

Pins
----

Analog loop, ``pll_analog``. The codes and controls swing between vss and vdd.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Function
   * - ref
     - in
     - reference clock, CMOS, 120 to 125 MHz
   * - band4 to band0
     - in
     - bank code, a higher code gives a lower frequency
   * - trim3 to trim0
     - in
     - tail-current trim of the oscillator core
   * - bias_en
     - in
     - low powers down the bias block; the logic keeps it high in standby
   * - en
     - in
     - low powers down the oscillator, divide-by-two, buffers and comparators
   * - cp_en
     - in
     - pump enable, low in standby; while it is low the pump's keeper holds vctrl at vmid
   * - preset
     - in
     - high drives vctrl to vmid through the pump's replica amplifier
   * - pfd_rst_n, div_rst_n
     - in
     - low holds the phase detector and the divide-by-16 in reset
   * - out_en
     - in
     - output clock gate
   * - clk_logic
     - in
     - logic clock, clocks the three comparators
   * - clk_out
     - out
     - 1.92 to 2.00 GHz output, CMOS
   * - fb, q4, q8
     - out
     - feedback clock (oscillator divided by 32) and the divide-by-4 and divide-by-8 states
   * - amp_high, vctrl_high, vctrl_low
     - out
     - comparator outputs: amplitude above its reference, vctrl above vhi, vctrl below vlo
   * - phase_high
     - out
     - high after a detector pulse wider than the lock bound (about 105 ps at tt)
   * - vctrl
     - inout
     - loop filter node, for observation only
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V and ground

Logic, ``boctide_logic``.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 50

   * - Pin
     - Direction
     - Width
     - Function
   * - ref_clk
     - in
     - 1
     - reference (``ref`` of ``pll_analog``)
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - clk_logic
     - out
     - 1
     - reference divided by two, clocks the logic and the register port
   * - fb, q4, q8, amp_high, vctrl_high, vctrl_low, phase_high
     - in
     - 1
     - from ``pll_analog``
   * - band, trim
     - out
     - 5, 4
     - bank and tail codes
   * - bias_en, en, cp_en, preset, pfd_rst_n, div_rst_n, out_en
     - out
     - 1
     - to ``pll_analog``
   * - reg_address, reg_write_data, reg_write_enable
     - in
     - 4, 16, 1
     - register writes on the rising edge of clk_logic
   * - reg_read_data
     - out
     - 16
     - registered, one cycle after the address

Registers
---------

Waits are in logic cycles (16 ns at a 125 MHz reference) and windows in reference cycles.

.. list-table::
   :header-rows: 1
   :widths: 8 16 26 10 40

   * - Address
     - Register
     - Bits
     - Reset
     - Function
   * - 0x0
     - CONTROL
     - [0] standby, [1] search, [2] clear reference lost
     - 0
     - [1] requests a new search and [2] clears STATUS [11]; both read 0
   * - 0x1
     - STATUS (read only)
     - [3:0] state, [4] locked, [5] search failed, [6] codes valid, [7] band stepped, [8] amp_high, [9] vctrl_high, [10] vctrl_low, [11] reference lost
     - 0
     - states: 0 off, 1 bias, 2 trim, 3 search, 4 retrim, 5 release, 6 track, 7 fail, 8 standby, 9 wake, 10 decide
   * - 0x2
     - CODES (read only)
     - [4:0] band, [11:8] trim
     - 16, 8
     - codes in use
   * - 0x3
     - OVERRIDE
     - [4:0] band, [11:8] trim, [14] band enable, [15] trim enable
     - 16, 8, 0, 0
     - a forced band skips the search and the decision but is still retrimmed; a forced trim skips both trims
   * - 0x4
     - BIAS_TIME
     - [15:0]
     - 96
     - bias wait after power-up, 1.54 us
   * - 0x5
     - WAKE_TIME
     - [15:0]
     - 16
     - amplitude settling on wake, 0.26 us
   * - 0x6
     - SETTLE_TIME
     - [7:0] trim, [15:8] band
     - 8, 8
     - wait after each code change, at least 3 for the trim
   * - 0x7
     - COARSE_WINDOW
     - [10:1]
     - 64
     - window of each of the upper four band bits, 32 to 2046
   * - 0x8
     - FINE_WINDOW
     - [10:1]
     - 256
     - window of each count of the last band decision, 128 to 2046
   * - 0x9
     - LOCK_WINDOW
     - [10:1]
     - 128
     - lock and vctrl monitor window, 64 to 2046
   * - 0xA
     - TOLERANCE
     - [7:0]
     - 2
     - fb count tolerance of a lock window, in quarter counts
   * - 0xB
     - SEARCH_COUNT (read only)
     - [13:0]
     - 0
     - last search or decision count, in quarters
   * - 0xC
     - LOCK_COUNT (read only)
     - [13:0]
     - 0
     - last lock window's count, in quarters

A window written outside its range reads back clamped, and bit [0] is dropped.

Start-up
--------

After ``rst_n`` is released, the logic powers the bias block, waits for it, trims the amplitude at band 16, searches the upper four band bits with coarse windows, trims again at the centre band, decides the last bit with two fine windows at the kept trim, releases the detector, divider and pump together on a reference edge, and claims lock after one clean lock window. ``out_en`` rises with the lock claim. The table gives the logic cycles of each step with the reset register values (``tests/logic/tb_sequence.sv``, Icarus, behavioural loop).

.. list-table::
   :header-rows: 1

   * - Step
     - State
     - Logic cycles
     - Time at 125 MHz (us)
   * - bias wait
     - BIAS
     - 97
     - 1.55
   * - trim, 4 bits
     - TRIM
     - 38
     - 0.61
   * - search, 4 coarse windows
     - SEARCH
     - 170
     - 2.72
   * - retrim, 4 bits
     - RETRIM
     - 38
     - 0.61
   * - decision, 2 fine windows
     - DECIDE
     - 278
     - 4.45
   * - release
     - RELEASE
     - 1
     - 0.02
   * - lock, one clean window
     - TRACK
     - 65
     - 1.04

When the reference lies beyond the bank, the decision goes to FAIL and STATUS [5] is set.

Standby
-------

Write CONTROL [0] = 1 to enter standby and 0 to wake. In standby the oscillator, divide-by-two, buffers, comparators and pump are off, the band and trim codes are held, and the detector and divider are held in reset. The bias block stays on, so a wake with valid codes waits WAKE_TIME for the amplitude, releases the detector, divider and pump together on a reference edge, skips the search and claims lock through the phase check. A wake without valid codes runs the whole start-up from the bias wait. While ``cp_en`` is low, a keeper in the pump holds vctrl at vmid, so a standby of any length leaves vctrl between the lock point and vmid, and at vmid within 1.5 mV after a long one at 125 C (``benches/standby_vctrl.sp``, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - Standby supply power (uW)
     - 1009
     - 810
     - 1298
     - ``make wake`` at commit 98a1e21, schematic with the extracted divider
   * - Wake to lock, from ``en`` rising to 100 ppm (us)
     - 1.428
     - 1.476
     - 1.156
     - ``make wake`` at commit 98a1e21, transistors at the corner's own temperature
   * - Release to lock (us)
     - 1.156
     - 1.204
     - 0.884
     - same run
   * - Relock row, from the wake write, standby at one temperature end and wake at the other (us)
     - 1.438
     - 1.771
     - 1.221
     - ``blocks`` bench, model, ``signoff sim`` at each corner

The transistor wake uses the codes that the run finds, runs a standby of 48 ns and wakes with the WAKE_TIME of 16 logic cycles. Its figure therefore includes that wait and no temperature change. The relock row comes from the model with the run's own parameters, counts from the clock edge that takes the wake write (the release follows 292 ns later at 125 MHz), includes the oscillator's drift between the temperature ends, and starts from the held lock point and from the standby level. The transistor wake did not start from a settled lock, and its vctrl entered standby 3 to 14 mV from the lock point.

Results
-------

The table gives every row at tt (1.8 V, 27 C), ss (1.71 V, 125 C, passives high) and ff (1.89 V, -40 C, passives low) from the CI run on a clean clone of commit 64e0b18 (``.ci/run``, which calls ``signoff run signoff/boctide.toml``). Rows marked own are the project's own rows beside the specification's. Schematic figures come from transistors with junction areas and estimated wire loads, with the divide-by-two and its bias always taken from their extracted layouts (capacitance only). Model figures come from the edge-by-edge loop model with parameters that the same bench measured at that corner. The filter_margin and logic_clock_spur rows come from the ``margin`` bench of the same run, which collects its own parameter set.

.. list-table::
   :header-rows: 1
   :widths: 26 14 9 9 9 33

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Run and source
   * - bank_low (GHz)
     - at most 3.84
     - 3.495
     - 3.310
     - 3.698
     - ``blocks``, schematic with the extracted divider
   * - bank_high (GHz)
     - at least 4.00
     - 4.713
     - 4.500
     - 4.960
     - ``blocks``, schematic with the extracted divider
   * - band_overlap (% of a step)
     - at least 30
     - 365
     - 273
     - 467
     - ``blocks``, schematic with the extracted divider
   * - cm_prediction (mV)
     - at most 25
     - 6.74
     - 5.87
     - 6.88
     - ``blocks``, schematic with the extracted divider, held prediction
   * - div2_toggle
     - 1.99 to 2.01
     - 2.000
     - 2.000
     - 2.000
     - ``blocks``, extracted divider in the chain
   * - static_phase_error, 12 samples (ps)
     - at most 60
     - 15.9
     - 23.2
     - 15.4
     - ``pfdcp``, schematic with mismatch
   * - reference_spur (dBc)
     - at most -42
     - -65.5
     - -68.3
     - -62.5
     - ``blocks``, schematic pump bench at 125 C through the measured gain
   * - bandwidth (MHz)
     - 1.5 to 4.5
     - 1.62
     - 1.59
     - 4.32
     - ``blocks``, model
   * - phase_margin (deg)
     - at least 55
     - 66.6
     - 68.9
     - 63.3
     - ``blocks``, model
   * - relock (us), from the wake write
     - at most 2
     - 1.438
     - 1.771
     - 1.221
     - ``blocks``, model, from the held lock point and the standby level
   * - relock_long_standby (us)
     - at most 2
     - 1.413
     - 1.660
     - 1.188
     - ``blocks``, model, from the standby level at 125 C
   * - cold_lock_stretch (us)
     - at most 15, stretch
     - 10.30
     - 11.00
     - 10.54
     - ``blocks``, model
   * - jitter, jitter_stretch (ps rms, 10 kHz to 30 MHz)
     - at most 1.5, stretch 1.2, tt only
     - 0.974
     - 
     - 
     - ``blocks``, estimate from the ISF and .noise (schematic) fed to the model, with the pump at lock and the edge noise of the reference buffer, detector, dividers and buffers injected in transients
   * - lock_typical, lock_corners (ps)
     - at most 100
     - 9.4
     - 3.6
     - 18.1
     - ``loop``, settling run (schematic, behavioural oscillator and dividers)
   * - model_agreement (%)
     - at most 20
     - 16.4
     - 18.8
     - 10.7
     - ``loop``, transistor run with the extracted divider against the model
   * - power (mW)
     - at most 36, tt only
     - 9.29
     - 
     - 
     - ``loop``, transistor run with the extracted divider
   * - logic_reset
     - 0
     - 0
     - 
     - 
     - ``logic``, Icarus
   * - logic_bench (failed cases of 87)
     - 0
     - 1
     - 
     - 
     - ``logic``, cocotb around the model, missed
   * - flow_setup (ns)
     - at least 0
     - 0.327
     - 
     - 
     - ``flow``, routed layout, slow and fast, 5 % derate
   * - flow_hold (ns)
     - at least 0
     - 0.112
     - 
     - 
     - ``flow``, routed layout, slow and fast, 5 % derate
   * - flow_route
     - 0
     - 0
     - 
     - 
     - ``flow``, detailed router
   * - pump_match, own (%)
     - at most 1
     - 0.19
     - 0.26
     - 0.17
     - ``pump``, schematic
   * - varactor_oxide, own (V)
     - at most 1.95
     - 1.851
     - 1.784
     - 1.920
     - ``oxide``, schematic with the extracted divider
   * - held_trim_amplitude, own (% from 0.9 V)
     - at most 10
     - 6.58
     - 5.40
     - 11.9
     - ``held_trim``, schematic with the extracted divider, missed at ff
   * - varactor_settle, own (ppm)
     - at most 500
     - 105
     - 89
     - 250
     - ``blocks``, schematic with the extracted divider
   * - supply_pushing, own (MHz/V)
     - -50 to 50
     - -35.0
     - -36.7
     - -40.6
     - ``blocks``, schematic with the extracted divider
   * - reach_margin, own (band steps)
     - at least 0
     - 0.674
     - 0.179
     - 0.981
     - ``blocks``, schematic with the extracted divider
   * - trim_pull, own (band steps)
     - at most 0.33
     - 0.160
     - 0.096
     - 0.285
     - ``blocks``, schematic with the extracted divider
   * - startup_gain, own
     - at least 2
     - 2.53
     - 2.39
     - 2.69
     - ``blocks``, schematic (AC)
   * - filter_margin, own (deg)
     - at least 55
     - 66.6
     - 68.9
     - 63.1
     - ``margin``, model on the bench's own parameter set
   * - logic_clock_spur, own (dBc)
     - at most -60
     - -76.2
     - -78.2
     - -73.3
     - ``margin``, schematic tone through the bench's own tuning curve
   * - phase_check_bound_lag, own (ps)
     - 60 to 200
     - 108.1
     - 163.1
     - 79.4
     - ``phase``, schematic
   * - phase_check_bound_lead, own (ps)
     - 60 to 200
     - 104.4
     - 164.4
     - 74.4
     - ``phase``, schematic
   * - phase_check_settle, own (ns)
     - at most 4
     - 1.38
     - 1.77
     - 1.02
     - ``phase``, schematic
   * - div2 ratio, drawn divider alone
     - 1.99 to 2.01
     - 1.9997 to 2.0003
     - 1.9994 to 2.0003
     - 1.9998 to 2.0000
     - ``div2`` of ``signoff/div2.toml``, extracted layout

Plots
-----

.. figure:: tuning_tt.png

   Tuning curves at tt, every band over the control range (``blocks`` bench, schematic with the extracted divider).

.. figure:: lock_tt.png

   Lock transient at tt (``loop`` bench, settling run and transistor run).

.. figure:: phase_noise_tt.png

   Phase noise by source at tt (``blocks`` bench, estimate from the ISF, .noise and injected edge noise, schematic, fed to the loop model).

.. figure:: layout_div2.png

   Layout of the divide-by-two (``build/gds/div2.gds``).

Integration
-----------

Supply
   One supply, vdd, feeds every block. The oscillator's frequency moves with vdd by the supply pushing in the results, so keep the supply quiet within the loop bandwidth. A ripple of amplitude V at frequency f above the bandwidth gives sidebands of 20 log10(K V / 2 f) dBc at the oscillator, with K the pushing in Hz/V. The design holds no decoupling of its own beyond the loop filter, so place on-chip MIM or MOS decoupling beside the oscillator and the divide-by-two.

Coil
   The tank coil is not drawn. The benches model it as a pi network (``spice/coil.spice``): 1.5 nH and 3.12 Ohm in series between outp and outn, and 40 fF with 400 Ohm to vss at each end, which gives a Q of 11 at 4 GHz. Your coil must reach that Q and inductance with its routing, because the bank's reach and the start-up gain were sized for it.

Reference input
   ``ref`` is a CMOS input. The benches drive it from a 50 Ohm source through two kit inverters (inv_2, inv_4), whose edge noise the jitter estimate includes (43 fs rms an edge at tt, white). The estimate leaves out your source's own phase noise: within the loop bandwidth a reference of L dBc/Hz at 125 MHz gives L + 24 dB at the 2 GHz output.

Output
   ``clk_out`` is gated by ``out_en``, which the logic raises only while lock is held. The benches load it with 20 fF.

Rows and parts not met
----------------------

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Row or part
     - Figure
     - Reason
   * - logic_bench
     - 1 failed case of 87 (``beyond_bank`` at ff with a 150 MHz reference), model
     - The bank at ff reaches past 4.8 GHz, so 150 MHz is not beyond it and the case's own check fails. The case stays as written, and three attempts are recorded.
   * - held_trim_amplitude, own
     - 11.9 % at ff (0.999 V and 0.793 V with each end's code held at the other end), limit 10 %
     - ``ibias_vco`` rises too little with temperature to hold the amplitude at a fixed code. The redesign of the tail reference is open, with no attempt recorded.
   * - Supply pushing at crossings
     - -290.5, -102.3 and -62.0 MHz/V at ss, 1.71 V (-40 C low passives, -40 C high passives, 125 C low passives), limit 50
     - The supply stands 57 to 164 mV above the highest varactor gate bias, so the bias legs leave saturation.
   * - Varactor settling at crossings
     - 531 and 548 ppm at two crossings, limit 500
     - Cause not established.
   * - Held trim at crossings
     - +10.3 % and -9.2 % of 0.9 V at ff, 1.89 V with high passives
     - The tail current does not hold the amplitude at a fixed code across temperature.
   * - Amplitude detector at crossings
     - trips at 0.808 V against 0.81 V at ff, 1.71 V, 125 C with high passives
     - Cause not established. The trimmed amplitude there is 0.856 V.
   * - cm_prediction at a crossing
     - 31.2 mV at ss, 1.71 V, -40 C with high passives, limit 25
     - The prediction takes its amplitude from another run than the transient it is checked against.

Each stands in ``signoff/pending``, which CI prints, and ``doc/crossings.rst`` gives the crossing runs in full. Sign-off's three corners meet every other row in the CI run of 64e0b18. The release verdict is in the README.
