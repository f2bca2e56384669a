Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix.

Oscillator
----------

Tail in triode
   Cause: pfet_01v8 at L 0.3 um has a threshold near 1.0 V, so the tail had no headroom and code 15 gave 0.77 mA. Fix: pfet_01v8_lvt for the PMOS pair and the tail, with wider units.

Frequency drift after start-up
   Cause: the tank common mode falls about 0.2 V as the amplitude grows, and it couples into the varactor gates and the bank's switch nodes, whose bias RC was about 40 ns. Fix: bias resistors of about 10 and 20 kOhm, and frequency read after 15 ns.

Peaked gain
   Cause: each varactor section's averaged C-V curve is about 0.65 V wide under the tank swing, so sections 0.3 V apart gave 87 to 150 MHz/V. Fix: larger outer sections. With the bias block's levels the gain still spreads from 81 to 168 MHz/V at tt (blocks bench), which the README lists as open.

Off bank switch overstressed
   Cause: with its nodes biased at vdd, an off switch's drain peaked at 2.3 to 2.5 V. Fix: a follower holds the nodes one threshold below vdd, which gives 1.45 to 1.85 V.

Common-mode sweep with a forced current
   Cause: past the pair's peak current a forced current has several solutions, and the DC sweep jumped between them. Fix: the sweep forces the differential voltage with a floating source and leaves the common mode free. Every point of the curve is still a point of the forced-current characteristic, with the source's current as the forced current.

Start-up with an initial condition across the coil
   Cause: an ``.ic`` of 0.6 V between the tank nodes, solved at DC with the coil as a short, put 0.19 A in the coil, so the first cycles swung to tens of volts and the transient crawled. The runs looked like a DC solution that would not converge, and a start from zero (``uic``) was tried first. That start left the bias block's compensation capacitor charged the wrong way, so the divide-by-two had no load current and did not divide. Fix: every run solves its DC point with no ``.ic`` on the tank and starts the tank with a 1 mA current pulse of 100 ps.

Common-mode prediction high by up to 32 mV
   Cause: likely the core's memory at 4 GHz. 5 pF added on the tail node raised the error at tt from 28.2 to 32.6 mV. Fix: not found yet. A narrower PMOS pair lowered the error at ss and ff but not at tt, and it moved the bank up to 5.18 GHz, so it was reverted (attempt 1 in ``doc/attempts``). The row stays pending.

Divide-by-two
-------------

No division at 0.5 V tank common mode
   Cause: standard-threshold clock switches were both off near the input crossing, so the loads pulled both outputs to vdd and the latch lost its state. Fix: nfet_01v8_lvt clock switches, 10 um wide.

Failure at ss with 300 uA loads
   Cause: the same loss of state at 125 C. Fix: loads of 200 uA per side, with the load-to-switch width ratio kept at about 0.4 or below.

Buffers and TSPC divider
------------------------

Duty cycle 32 to 57 % over corners
   Cause: the single-ended gate and driver skew moved with the corner. Fix: weak cross-coupling between the two inverter paths, a dummy load to balance them, and sized gate stacks.

No output at ss and -40 C at 2.4 GHz
   Cause: self-biased standard-threshold inverters carried about 4 uA at their trip point. Fix: low-threshold input inverters, about 40 uA.

Enable stuck at ss and -40 C
   Cause: minimum-size enable latches could not flip in half a period. Fix: wider forward inverters and weaker feedback.

Runt pulse at wake
   Cause: a short first cycle left the gating latch half switched. Fix: a second synchronising flip-flop ahead of the gating latch.

Detector, pump and bias
-----------------------

Reference string taps 7 to 10 % low
   Cause: the res_high_po_0p35 symbol's length formula gives more resistance than the model. Fix: segment lengths from the model's value, with the varactor bias diode currents included.

vb3 above vdd
   Cause: a narrow diode at 5 uA has 0.8 V of Vgs with body effect. Fix: a wide diode near weak inversion at 2.5 uA. vb3 is 1.73 V at tt and 1.60 V at ss.

Replica amplifier dead near vctrl 1.4 V
   Cause: the NMOS pair's output sat below its own source, and a standard PMOS pair turns off above about 0.6 V. Fix: a folded complementary transconductor with low-threshold PMOS devices.

Dump node 40 to 50 mV off vctrl at the window ends
   Cause: charge sharing and the amplifier's systematic offset, worth -30 ps at ss. Fix: an integral trim path and L = 2 um mirrors. The dump node now tracks within 3 to 4.5 mV.

Static phase error 22 ps at tt
   Cause: each output pulse ended on its own flip-flop's reset-to-output delay. Fix: both outputs are gated by the shared reset.

Timestep too small in the detector bench
   Cause: a source breakpoint fell on a whole nanosecond. Fix: clock delay of 1.013 ns and a 3.9 ns pulse width.

Comparator and amplitude detector
---------------------------------

NMOS-input comparator starved at 0.4 V
   Cause: the latch node fell only 0.35 V in 8 ns at tt. Fix: a low-threshold PMOS input pair.

Hysteresis of 9 mV
   Cause: the set-reset latch loaded the comparator nodes differently in each state. Fix: buffer inverters between the core and the latch.
Loop
----

The loop was closed in three steps. ``benches/loop_behavioural.sp`` has an XSPICE oscillator, divide-by-32 and detector around the loop filter cell with an ideal pump current, and locks vctrl at 1.2667 V, exactly where its oscillator's 4.00 GHz lies. ``benches/loop_mixed.sp`` swaps in the transistor detector, pump, bias and filter. ``benches/loop.py`` then runs every analog block as transistors.

Preset did not hold vctrl
   Cause: the mixed loop held the pump disabled during preset, and the pump's enable also powers its replica amplifier, which is the preset driver. vctrl sat at 0.55 V instead of vmid when the loop was released. Fix: the pump stays enabled through preset. Its currents go to the dump node while the detector is held in reset.

Feedback chain silent in the whole loop
   Cause: the tank's start-up ``.ic`` described under the oscillator, and with it a divider without load current. Fix: the current-pulse start.

Filter sized without the vctrl parasitics
   Cause: the first filter counted 1.9 pF of shunt capacitance, but a charge step on vctrl with the oscillator, pump and comparators attached reads 0.41 to 0.46 pF more (``benches/vctrl_cap.sp``), and the detector and pump give an effective current of 499 uA at tt (409 uA at ss, 629 uA at ff) from the charge per cycle at +-100 ps offsets, against the 400 uA design current (``benches/pump_gain.sp``). The phase margin at ss fell to 52.8 deg. Fix: R 7.37 kOhm, C1 58 pF and C2 0.95 pF, sized for 90 to 150 MHz/V with the measured shunt capacitance and pump gain at tt, ss and ff.

Oscillator detuned by the loop's time step
   Cause: at 12.5 ps the transistor loop ran band 13 at 3.97704 GHz against 3.99982 GHz at 5 ps, so it locked at vctrl 1.045 V. Fix: 5 ps with trap in every oscillator run, and the loop starts from vctrl preset to the tuning curve's 4.00 GHz point, so that it settles within the run.

Tuning readings not settled
   Cause: with the present bias block, two readings 50 ns apart differ by up to 0.076 % (ss), because vb1 to vb3 are still recovering from the oscillator's start (time constant about 180 ns). ``benches/parameters.py`` reports the tuning curve as failed until the varactor bias settles faster.

Loop bench over its CPU budget
   Cause: at 5 ps the whole transistor loop costs 1.2 to 1.45 s of CPU per ns of simulated time, and a phase step of 1 ns or more excites the closed-loop pole next to the filter zero (time constant 250 to 500 ns), so the error overshoots to 100 to 160 ps and decays slowly. With the present bias block the preset also sits 32 to 36 mV below the lock point, because the oscillator keeps drifting after the tuning readings. An 820 ns run took 21 to 23 CPU-minutes a corner, parameter benches included, and its error was still falling (80 to 50 ps at tt over the last 32 cycles). The bench now runs 1.1 us, which takes 24 to 29 CPU-minutes and ends at 9 ps (tt), 35 ps (ss, still falling) and 20 ps (ff, moving towards its static offset of -31 ps). A stiffer varactor bias will remove the preset offset, and the specification's two-run scheme remains the way to a bench within 15 CPU-minutes.

Drift between the temperature extremes
   Cause: at fixed codes and vctrl at vmid, the chosen band moves by -295 MHz at tt, -356 MHz at ss and -214 MHz at ff from -40 to 125 C (tuning curve bench, readings not yet settled), while the band's whole tuning range over 0.3 to 1.5 V is about 150 MHz. Relock from standby across the temperature range then needs a new band. No fix yet.
