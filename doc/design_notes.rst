Design notes
============

These notes record the failures met while Boctide was built, block by block. Each entry tells you what failed, why, and what was changed, with the run that shows it.

Oscillator
----------

Tail in triode
   The tail had no headroom, and code 15 gave only 0.77 mA, because pfet_01v8 at L 0.3 um has a threshold near 1.0 V. The PMOS pair and the tail were changed to pfet_01v8_lvt with wider units.

Frequency drift after start-up
   The tank common mode falls about 0.2 V as the amplitude grows, and it coupled into the varactor gates and the bank's switch nodes, whose bias RC was about 40 ns, so the frequency drifted after start-up. The bias resistors were cut to about 10 and 20 kOhm, and the frequency is read after 15 ns.

Peaked gain
   Under the tank swing each varactor section's averaged C-V curve is about 0.65 V wide, so sections 0.3 V apart gave a gain of 87 to 150 MHz/V. The outer sections were made larger. With the bias block's levels the gain still spreads from 81 to 168 MHz/V at tt (blocks bench), which the README lists as open.

Gain peaked in the middle of the window
   The three varactor sections sat at vc1, vc2 and vc3 (0.50, 0.79 and 1.05 V at tt), and under the tank swing their curves merged into one hump at 0.85 V. The top section could not move up, because vb3 was already within 0.07 V of vdd. The top section was given nfet_01v8_lvt against a standard-threshold bias diode, which lifts its centre by about 0.15 V, and the bottom section's bias diode was given nfet_01v8_lvt against standard varactors, which lowers its centre by about the same. The middle section grew from 9 to 13 um to fill the gap between them. In the blocks bench the band nearest 4.00 GHz then had 104 to 135 MHz/V over vlo to vhi at tt (spread 12.3 %), 116 to 139 MHz/V at ss (8.6 %) and 93 to 128 MHz/V at ff (14.8 %).

Varactor gate bias slow after start-up
   When the tank common mode falls as the amplitude grows, the varactor gate nodes draw charge from vb1 to vb3 through their bias resistors. The 2.5 uA diode legs returned it with a time constant of about 180 ns, and the diode current that went missing also pulled the string taps and vref down. The diode legs were raised to 10 uA at the same current density and the string to four times its current, so that the taps still carry them, and 4 pF hold capacitors were placed beside the varactor bias resistors.

   The gate biases still recover with a time constant near 100 ns after a common-mode step, so readings shortly after a large band or control step move by up to 0.4 %. The tuning run therefore steps one band bit at a time and holds the band across each control step. It checks the bank ends and the band nearest 4.00 GHz by a second reading 50 ns later, which moved by 375 ppm at tt, 208 ppm at ff and 622 ppm at ss. The ss reading missed the 500 ppm limit until the bank's off nodes were fixed (next entry).

Band 0 reading still rising at ss
   At ss, band 0 at 0.85 V rose by 622 ppm over its 50 ns hold. The cause was the bank's off switches. Their nodes are held one threshold below vdd by a source follower that nothing else loads, so it charges them in its subthreshold tail and they creep upward for hundreds of nanoseconds, and the switches' junction capacitance falls with them. Bigger hold capacitors on vb1 to vb3 had not helped (varactor_settle attempt 1, 648.7 ppm). A res_xhigh_po bleeder of about 180 kOhm was added from each follower's output to ground, so the follower carries 3 to 5 uA while its bit is off and settles the nodes exponentially. With it settle_ppm fell to 127, 219 and 147 ppm at tt, ss and ff (varactor_settle attempt 2, blocks bench in CI, schematic).

Off bank switch overstressed
   With its nodes biased at vdd, an off bank switch's drain peaked at 2.3 to 2.5 V. A follower was added to hold the nodes one threshold below vdd, which gives 1.45 to 1.85 V.

On bank switch over its oxide range
   An on switch's nodes were tied to ground only through its 20 kOhm bias resistors, so the tank's common mode at twice the oscillator frequency took them about 0.11 V below ground. The largest switch then saw 2.00 V from gate to channel at ff, above the kit's 1.95 V. A device was added from each node of the two largest switches to ground, switched with the bit, which gives 1.93 V at ff (oxide deck, trimmed amplitude).

Common-mode sweep with a forced current
   Past the pair's peak current a forced current has several solutions, and the DC sweep jumped between them. The sweep was changed to force the differential voltage with a floating source and leave the common mode free. Every point of the curve is still a point of the forced-current characteristic, with the source's current as the forced current.

Start-up with an initial condition across the coil
   An ``.ic`` of 0.6 V between the tank nodes, solved at DC with the coil as a short, put 0.19 A in the coil, so the first cycles swung to tens of volts and the transient crawled. The runs looked like a DC solution that would not converge, and a start from zero (``uic``) was tried first. That start left the bias block's compensation capacitor charged the wrong way, so the divide-by-two had no load current and did not divide. Every run solves its DC point with no ``.ic`` on the tank and starts the tank with a 1 mA current pulse of 100 ps.

Common-mode prediction high by up to 32 mV
   The memory-less prediction lets the common mode follow the cycle, 185 to 257 mV peak to peak, but the tank's common mode and the tail node see only capacitance at 4 GHz and move 43 to 69 mV, so the prediction read up to 32 mV high. Narrowing the PMOS pair to cut the tail node's capacitance (attempt 1 in ``doc/attempts``) moved the bank and was reverted. The prediction was extended to hold both levels. A DC sweep with the tank midpoint and the tail node forced gives each pair's current, and the held common mode is where the zero-order terms of both pair currents over vd = A cos(wt) equal the tail current at the held tail level. The memory-less value is still printed beside it (``vcm_plain_<end>_v``).

Amplitude trip below 0.9 V
   In the trim run at tt, vref falls from 0.900 to 0.878 V within 40 ns of oscillation, so amp_high trips near 0.85 V and the search lands at 0.833 V. The most likely path is the bias block's resistor string, which vref shares with the varactor bias taps that the tank's swing pulls. Nothing was changed in the detector. From the trim steps' vpk against amplitude (0.29 V/V), vpk meets vref at about 0.93 V while vref holds its DC value, so the stiffer varactor bias must remove the sag. The blocks bench fails if the trimmed amplitude leaves 0.81 to 0.99 V.

Amplitude across the bank at one trim code
   The tank's parallel resistance grows with frequency, so the code found at the band nearest 4.00 GHz gives 0.69 V at the lowest frequency and 0.95 V at the highest (tt). A prediction made with the chosen band's amplitude was 42 mV off at the low bank end. Each band is predicted at its own amplitude with the trim code held, from a short run of every band, and the bench also prints the prediction at the chosen band's amplitude (``vcm_predicted_trim_amplitude_<end>_v``).

Prediction paired with another run's amplitude
   The chain transient runs each bank end at the control voltage where the tuning table found it, while the prediction it was checked against took the band's amplitude from the band run at 0.85 V. At ss, 1.71 V and -40 C with high passives the low end is band 31 at 0.35 V, which swings 0.649 V in the chain against 0.690 V in the band run, and the row read 31.2 mV (blocks bench with that crossing's model header, schematic with the extracted divider). With the chain's own amplitude the error there is 16.7 mV, and at tt it fell from 16.2 to 6.7 mV (``signoff sim signoff/boctide.toml blocks --corner tt`` at commit 7602aa8, schematic with the extracted divider). The prediction now takes the mean half swing of the chain's whole cycles after 12 ns, and the common mode is averaged over the same cycles.

Band drift with temperature
   The PMOS pair (pfet_01v8_lvt, W 280 um) sits in moderate inversion, and the kit gives this device a threshold that falls about 0.34 V from -40 to 125 C with nearly flat mobility. Its gate capacitance, a large share of the tank's, grows from 400 to 506 fF a device at zero amplitude, and about twice that in effect under the swing. At band 13, trim 4 and vmid the band moves by -286 MHz (tt, drift points of the tuning curve, schematic). It moves by -7 MHz with the pair held at its 27 C model, by -274 MHz with the NMOS pair held, and by +2 MHz with an ideal negative conductance in place of the core. The tail current's rise with temperature makes up about 68 MHz of the pair's share.

   The core was redesigned around a pfet_01v8 pair of W 64 um, whose gates are AC-coupled from the opposite node and biased from vbp, with a MIM across the tank in place of the old pair's capacitance and a tail mirrored from the bias block's ``ibias_vco``. The drift at the trimmed code is -32.0, -36.0 and -30.1 MHz at tt, ss and ff (relock attempt 6, study decks, schematic).

Reference cut off at -40 C
   The first version of the new core cut its reference in standby with a standard-threshold pfet_01v8 (W 4 um) between the ``ibias_vco`` port and the reference diode, gated from the inverted ``en``. Its source sits a diode drop below vdd, so at ss, 1.71 V and -40 C its Vsg of about 1.0 V barely exceeded its 0.92 V threshold. The bias block's sink pulled the port to 16 mV, the core drew 0.35 mA at trim 8, and the oscillator did not start in 40 ns at band 9 (operating point and transient of the bias block with the core, outside sign-off, schematic). The cut device was changed to a pfet_01v8_lvt (W 8 um, L 0.35 um), with which the port sits at 0.62 V and the core draws 1.34 mA at the same point.

Tail in triode at ss and -40 C
   With the PMOS gate bias vbp at half an NMOS Vgs, the tail node rose to 1.52 V at ss, 1.71 V and -40 C, because vbp and the pair's Vsg both grow in the cold. The tail left saturation and gave 1.25 mA at trim 8 against 1.9 mA at 125 C (operating point of the core with a 50 uA sink, outside sign-off, schematic). The bias vbp was moved to a quarter of the diode voltage (RB1 L 120 um, RB2 L 40 um), which gives 1.59 mA and a tail node at 1.37 V at the same point.

First reading of a run still rising with the new core
   The PMOS gates' bias vbp came from a divider of about 14 kOhm, which with the two coupling capacitors behind the gate resistors gave a time constant near 28 ns. The gates' rectified charge moved vbp for about 100 ns after start, so the gain run's first reading (band 14 at vlo, tt, blocks bench) rose by 500 ppm in 50 ns, at the varactor_settle limit. With vbp held by an ideal source the same count moved by 55 ppm between 40 and 90 ns (``count.sp``, tt, study run). The divider was cut to a tenth of its resistance (RB1 L 12 um, RB2 L 4 um) with two reference currents in the leg, and the count then moved by 0 ppm.

No held common mode with coupled PMOS gates
   At ss and ff the held prediction had no solution at the 1.09 V amplitude of band 0 (blocks bench). It took the PMOS pair's current as a function of vtail - vcm alone, which held while the PMOS gates sat on the tank, but with the gates coupled about their own bias that current follows the tail level and hardly the common mode. The held sweeps drive the gates as their coupling does at 4 GHz (vbp -+ alpha vd / 2, with alpha read from an AC run, 0.92 at tt) and hold the tail node at seven levels 0.3 V either side of its free level, and the prediction interpolates the PMOS current over tail level, vcm and vd. Known-answer tests in ``tests/test_cm_predict.py`` cover the new path.

Common-mode sweep slow with the bias block in the deck
   With the bias block in the deck, its loops needed gmin stepping at every point of the DC sweeps, which took 468 s of CPU at tt against 2.7 s without them. The ``blocks`` bench reads ``ibias_vco`` from ``bias_levels.sp`` at the corner, and the sweep takes the tail reference from a source at that current.

Trim range too narrow for the corners
   The first sizing of the new core (0.87 mA fixed, 0.12 mA a code) trimmed to code 15 at band 16 at ss, the power-up search, with no code to spare, and code 0 started at ss with a gain of 1.16 against the 1.2 of the budget (blocks bench, study run). The current needed for 0.9 V spans about 2.3 to 1 from ss at band 16 to ff at band 16. The tail was given a 1.0 mA fixed share and 0.15 mA a code, which puts the power-up search at codes 13, 6 and 2 at ss, tt and ff (``trim.sp``, study run).

Band step read a fifth short at ss
   The bank table reads each band 7 ns after the one before it. After the largest bank bit switches off, its nodes reach their off level with a time constant of about 30 ns, so the bands read soon after it are low. Band 8 at ss read 4.0236 GHz 7 ns after band 16 and 4.0450 GHz once settled. The step either side of the ss band came out 35.5 MHz against 44.4 MHz from settled counts, and reach_margin looked 0.1 step better than it was (reach_margin attempt 2). The ``blocks`` bench takes the band step from settled counts either side of the chosen band and prints the table's beside it (``band_step_table_mhz``). The logic waits 128 ns after a band change, by which time the reading is within 0.3 MHz.

Reach margin short at ss
   At ss the fine reach above vmid was 55 MHz, against 0.6 of a 44 MHz band step, 32 MHz of drift and 6 MHz of pushing. A narrower bank alone moved the ss band to one with fewer units on, whose drift is larger, and took trim_pull and pushing over their limits at ff (attempt 2). The varactor sections were then made 1.2 times wider with their coupling capacitors, the bank units 0.85 of their capacitance and switch width, the fixed MIM 6 um a side instead of 5, and the filter resistor 5.5 kOhm instead of 6.7 kOhm. The source of vb3 went to L 2 um, which halves vb3's supply slope and keeps ff pushing within 50 MHz/V (reach_margin attempt 3).

Start-up dip of the varactor biases
   The varactor gates' rectified charge pulls vb2 and vb3 down by about 40 mV when the oscillator starts, and they recover over about 100 ns. With the 1.2 times wider varactor, readings 50 and 100 ns after start differed by 0.054 to 0.060 % at ff, over the 0.05 % of the tuning curve (``make parameters``). A gate resistor of a third did not change it. Hold capacitors of 7 pF in place of 4 pF on vb1 to vb3 bring it to 0.030 to 0.035 % at ff (``count.sp``, study runs, schematic).

Tail mirror filter adds noise below its corner
   The filter on the tail mirror's gate (XRF 20 kOhm res_high_po_0p35 and XCF 20 x 20 um MIM to vdd) has its corner near 10 MHz, above most of the offsets that the jitter integrates, and below its corner the resistor's thermal and flicker noise reach the tail gates in full. The tail's free-running phase noise at 1 MHz is -106.4 dBc/Hz with the filter and -111.3 dBc/Hz with XRF shorted and XCF removed (``python3 benches/jitter.py --tail`` at tt with band 15 and code 5 of ``model/corners.json``, schematic, ISF and frozen-point .noise). The core was not changed. The tail is 12 % of the oscillator's frozen-point noise at 1 MHz, against 87 % from the bias block through ``ibias_vco``, and the jitter meets its row (README, Jitter estimate).

Kick response not linear at 20 fC
   The first ISF run kicked each tank node with 20 fC, and the fit of the crossings left 20.7 fs rms, about 4 % of the largest shift, because the amplitude's return after a kick is not a single exponential at that size. The kicks were cut to 10 fC, whose fit leaves 5.4 fs rms. The per-charge shifts of the two sizes agree within 6.4 % rms over the 40 kicks (``benches/jitter.py`` ISF run at both sizes, tt, schematic).

Supply pushing at slow, low-supply crossings
   At the crossings the supply pushing at fixed codes reached -290.5 MHz/V at ss, 1.71 V, -40 C with low passives, -102.3 MHz/V with high passives and -62.0 MHz/V at ss, 1.71 V, 125 C with low passives, against the 50 MHz/V limit of the project's own row. There the supply stands only 57 to 164 mV above the highest varactor gate bias, so the sources of the varactor bias legs leave saturation. No fix is made yet, and the case stands in ``signoff/pending`` (``make crossings`` at commit cea5f17, ``benches/crossings.py oscillator``, schematic).

Divide-by-two
-------------

No division at 0.5 V tank common mode
   The standard-threshold clock switches were both off near the input crossing, so the loads pulled both outputs to vdd and the latch lost its state. The clock switches were changed to nfet_01v8_lvt, 10 um wide.

Failure at ss with 300 uA loads
   With 300 uA loads the latch lost its state in the same way at 125 C. The loads were cut to 200 uA per side, with the load-to-switch width ratio kept at about 0.4 or below.

First layout failed DRC
   In the first ``layout/div2.tcl`` the single-finger pair devices kept their unused bottom gate pads, which were under metal1's minimum area and whose poly contacts lay 0.19 um from the ground tap (0.235 um needed). Each clock gate's via pad also left a 0.05 um notch beside the gate strap (``signoff run signoff/div2.toml --only drc,lvs``). The pair devices were given top pads only, the tap was moved up by 0.1 um, and the clock gate join was made as wide as its via pad.

Open gates in the first bias layout
   The kit's generator moves a device by half a pad row (0.155 um for an NFET, 0.18 um for a PFET) when one row of gate pads is left out. The gate wires of the PMOS diode and the standby pull-up in ``layout/div2_bias.tcl`` therefore missed their pads, and LVS found two unconnected gates. The device helper in ``layout/draw.tcl`` shifts such a device back, so that its diffusion is centred where the script places it.

No division at ss, 0.656 V and 4.8 GHz with the drawn wiring
   The first drawn divider carried 6 to 7 fF on each latch node (Magic, capacitance only), where the schematic had estimated 2 fF. At ss (125 C, 1.71 V) with the tank at 0.656 V and 4.8 GHz its output ran at about 1.2 GHz, because the latches regenerated faster than the track pairs could take them over (``signoff run signoff/div2.toml``, div2 bench, extracted). Lumped capacitance on the four latch nodes of the schematic put the limit between 4 and 5 fF (study runs at ss). The buses of a latch's two outputs no longer run side by side, which took their coupling from 2.2 to 1.0 fF, and the track pairs were widened to 3 um and the hold pairs cut to 1.5 um, in place of 2 um each. With these widths the first layout's extracted netlist still divided at ss with 4 fF more on each latch node (study runs). The div2 bench now gives 1.9994 to 2.0003 over the three corners.

Row not measured beside undrawn cells
   With ``bias`` and ``cml2cmos`` listed as cells with ``layout = ""`` in ``signoff/div2.toml``, signoff measured div2_toggle on the schematic only and failed the extracted row as not measured. Their schematic netlists became plain includes under ``[spice]``, and the library lists only the drawn cells.

Loop benches still simulated the divider's schematic
   With only a ``layout`` key on ``div2`` and ``div2_bias`` in ``signoff/boctide.toml``, the library's ``netlist`` key still applied to both, and the ``oxide`` bench's cell netlist included ``build/netlist/div2.spice``. Both cells take that default away (``netlist = ""``) and set ``parasitics = "c"``, after which the ``oxide`` run's ``cells.spice`` holds the netlists extracted by Magic.

Buffers and TSPC divider
------------------------

Duty cycle 32 to 57 % over corners
   The single-ended gate and driver skew moved with the corner, and the duty cycle with it. Weak cross-coupling between the two inverter paths, a dummy load to balance them and sized gate stacks were added.

No output at ss and -40 C at 2.4 GHz
   The self-biased standard-threshold inverters carried only about 4 uA at their trip point. The input inverters were changed to low-threshold devices at about 40 uA.

Enable stuck at ss and -40 C
   The minimum-size enable latches could not flip in half a period. Their forward inverters were widened and their feedback weakened.

Runt pulse at wake
   A short first cycle left the gating latch half switched. A second synchronising flip-flop was added ahead of the gating latch.

Buffers on in standby
   The enable was latched on the buffer's own output, and in standby the oscillator stops with ``en``, so the latch never took the low enable. Each buffer kept 0.49 mA in its self-biased inverters (``benches/standby.sp``, tt, schematic, with 2177 uW in standby and 1832 uW powered down). A timer (RT, CT) was added that switches the front end off 4.1 to 6.8 ns after ``en`` falls when the latched enable has not fallen. Switching off clears latches A and C, so that a later wake passes both flip-flops again. With the input running, the latched enable still switches the front end off, 1.07 to 1.31 ns after ``en`` falls (``benches/cells/cml2cmos_standby.sp``, tt, ss and ff, schematic).

Runt pulse after a short disable
   With the timer and the latch clear in place, the enable toggle of ``cml2cmos_duty.sp`` gave a 73 ps output pulse at ss and 2.4 GHz (schematic). While the buffer is off, RFP and RFN pull ap to vdd and an to ground, so after a wake both return to the trip point through 31 kOhm and 128 fF. The node cp then stayed high for 2.2 to 4.5 ns and toggled with pulses down to 57 ps (``cml2cmos_standby.sp`` run at 2.4 GHz with ``en`` low for 20 ns, tt, ss and ff, schematic). The synchroniser took the enable during those pulses, and the gating latch switched as cp rose.

   A 2 um transmission gate was placed across each of RFP and RFN. It is closed from off until 0.7 to 1.5 ns after a wake, so that the input inverters self-bias at once, and latches A and C are held clear over the same window. The shortest pulse of the enable toggle is now 193 ps at ss (198 ps before the timer), and the duty cycle is unchanged within 0.05 %. The gates add 2.7 fF to each input (``cin_ff`` 8.7 against 6.0 fF at tt).

Detector, pump and bias
-----------------------

Reference string taps 7 to 10 % low
   The res_high_po_0p35 symbol's length formula gives more resistance than the model. The segment lengths were taken from the model's value, with the varactor bias diode currents included.

vb3 above vdd
   A narrow diode at 5 uA has 0.8 V of Vgs with body effect. It was replaced by a wide diode near weak inversion at 2.5 uA, which put vb3 at 1.73 V at tt and 1.60 V at ss.

Bias block slow to wake
   From standby only the amplifier's 1 uA tail pulled the mirror gate down through 3.6 pF, so vb3 took 7.4 to 65.7 us to reach 1.0 V over the corners. A start-up pull-down on the mirror gate was added, enabled while vset is a threshold below vc3 and held off in standby, together with an 8 uA amplifier tail and pull-ups that charge vb1 to vb3 while the start-up is on. The start-up path draws no current once vset is near vref.

Oscillator reference stopped the wake deck at ss
   The first ``ibias_vco`` reference put a pnp_05v5 emitter under its threshold loop and started both loops by pulling their PMOS gates to ground. At ss the wake deck (``benches/cells/bias_wake.sp``, Gear, schematic) stopped at about 20 ns with a timestep too small, first at the pnp and, once the pnp was replaced by an nfet_01v8 diode, at the loop's resistor node. The reference was given an nfet_01v8 diode in place of the pnp, and start-up devices that feed the loops' NMOS diodes from vdd while the sense node is low. The deck then runs at tt, ss and ff, and ``ibias_vco`` settles in 0.38, 0.46 and 0.26 us.

Oscillator reference follows vdd
   The loops' PMOS mirrors (pfet_01v8_lvt, L 2 um) have one drain at a fixed level and the other at vdd less a gate voltage, so ``ibias_vco`` moves by 11.3, 10.4 and 21.2 %/V at tt, ss and ff (``bias_levels``, schematic). At ff the 0.42/8 um start-up pull-down also outdrives the PTAT loop's sense copy, so its start-up stays partly on. Mirrors of L 8 um gave 5.8, 5.1 and 6.0 %/V but woke in 1.2 to 1.7 us, so they are not in the design. No fix was made at this step. The mirrors need cascodes whose wake stays under 0.6 us.

Varactor biases follow vdd
   The varactor biases vb1 to vb3 were threshold diodes above taps of the vdd string, so they moved by 0.37, 0.59 and 0.83 V/V, and ``count.sp`` at band 13, vctrl 0.848 V and trim 4 gave -418.5 MHz/V of pushing at tt (schematic). The diodes were moved onto vc1 and vc2 of a res_high_po string, and vc3 onto its own res_high_po, fed by cascoded copies of the threshold loop's current, so vc1 to vc3 are a gate-source voltage times a resistor ratio. The diode legs take 10 uA each from the same rail, and vb3's leg has no cascode because it sits 0.25 V below vdd. The ``bias_levels`` bench (schematic) gives 0.042, 0.074 and 0.123 V/V at tt, and ``count.sp`` gives -361, -307 and -447.5 MHz/V at tt, ss and ff against -418.5, -371.5 and -496.5 before. vb3 is 1.550 V at tt, 0.18 V below its old level.

Oscillator reference still follows vdd
   PMOS cascodes on both loops' mirrors and their copies, with a gate from a lvt diode on a tn copy and a res_high_po start-up share, gave 4.6, 4.2 and 14.8 %/V at tt, ss and ff against 11.3, 10.4 and 21.2. At ff the 0.42/8 um pull-down of psn outdrove the PTAT loop's two-unit sense copy, so psn sat at 0.63 V and the start-up device kept feeding pn from vdd (``bias_levels``, schematic). A six-unit sense copy holds psn within 0.09 V of vdd at all 24 crossings, and ``bias_levels`` gives 4.6, 4.2 and 4.6 %/V at tt, ss and ff. A ten-unit copy let the start-up go earlier and slowed the wake of ``ibias_vco`` at tt from 0.50 to 0.57 us. At 1.71 V and -40 C the figure is still 6.0 to 39.9 %/V (ss with low resistors the worst), which points at the headroom of the output and its cascode there.

Varactor biases slow to wake
   The ground-referred legs woke in 1.21 us at tt and 1.46 us at ss (``bias_wake``, schematic), against 0.57 to 0.60 us before. Four things added up. The cascode gate pcas came down from vdd on its 1.8 uA start-up share. The leg rail's NMOS cascode sat on vcas, which waits for the PTAT loop, and the rail's 47 gates of L 2 um slewed on 12 uA, so the rail ran about 150 ns after the threshold loop. The pull-ups on vb1 to vb3 let go with the threshold loop, and the diodes drained vb1 to vb3 into the vc resistors until the rail ran. Last, vb1 to vb3 settle through their diode and the vc resistors with a time constant of 130 to 180 ns at tt (small-signal ac at each node, schematic), so an error left at the end of the start-up took most of a microsecond to fall under 1 %. A sense of the rail that held the pull-ups on had woken in 0.40 us at tt but stuck on at ff and at -40 C.

   The cascode gate pcas was given a pull-down while csn is low, the rail's cascode was moved to ca, the rail's devices went to L 1 um with twice the rail current, and the pull-ups are held on until a copy of the rail lifts rs against a 0.42/8 um pull-down, with each pull-up sized for its node. The vc resistors are a quarter of their old value with four times the feed current (80 and 128 uA), which brings the time constant to 90 to 115 ns at tt and 130 to 160 ns at ss (small-signal ac). The block's supply current rises from 505 to 672 uA at tt (``bias_levels``).

   The ``bias_wake`` deck (schematic) gives 0.53, 0.65 and 0.42 us at tt, ss and ff, and 0.42 to 0.72 us over the 24 crossings of process, 1.71 and 1.89 V, -40 and 125 C, and resistors and capacitors both low or both high. The slowest is ss at 1.71 V and -40 C with high resistors and capacitors, where vb1 is last. Five crossings miss 0.6 us, all with high resistors and capacitors (0.63 to 0.72 us), so the 0.77 us bias wait keeps 6 % of margin over the slowest instead of 25 %, and a wait of at least 57 logic cycles would restore it.

Start-up stuck half on at ff -40 C
   The wake deck at ff, 1.89 V and -40 C with high resistors and capacitors settled with csn at 0.80 V and rs at 0.92 V, so the threshold loop's start-up kept feeding ca and the pull-ups kept lifting vb1 to vb3 (vb3 at 1.811 V against 1.659 V from the DC solution). The 0.42/8 um pull-downs are at their strongest there and outdrew the two-unit and six-unit sense copies. The sense copies were enlarged to eight units on pgc and 24 units on pgt. The sense node sits in triode near vdd, so the copy adds no current. The ``bias_levels`` bench at all 24 crossings puts csn and rs within 0.04 V of vdd, and the wake deck's settled levels follow the tt trend at every crossing.

Gain spread with vb3 on the ground-referred legs
   With vb3 at 1.55 V (tt) the top varactor section's midpoint moved down by 0.18 V, so the gain of the band nearest 4.00 GHz fell off towards vhi. Its spread over the window grew from 8.5, 5.5 and 11.9 % to 17.5, 20.1 and 16.9 % at tt, ss and ff (``vco_tune.sp`` with the ``blocks`` bench's gain schedule, 10 points from vlo to vhi, trim 4, schematic). vb3 was raised to 1.62 V at tt (Rv3 L 28.0 um), which gives 10.5, 13.0 and 13.6 % with a vb3 slope of 0.20, 0.18 and 0.17 V/V (``bias_levels``). vb3 at 1.67 V had a slope of 0.31 V/V at tt, over the 0.3 V/V that the pushing budget leaves it. At 1.71 V and -40 C, vb3 comes within 0.05 to 0.08 V of vdd and its leg leaves saturation, so its slope rises to 0.38 to 0.82 V/V at those six crossings (``bias_levels``).

Standby leak of the oscillator reference
   In standby the lvt mirrors' leakage kept both loops a little self-biased, at 0.148 uA at ff and 0.008 uA at tt (``bias_levels``). Pull-downs on ca and pn while en is low bring the off supply to 0.004 and 0.001 uA at tt and ff.

Window references kicked by the comparators
   With no decoupling on vlo and vhi, the clocked comparators' kickback moved vlo by up to 150 mV at each clock edge. Decoupling of 6 pF on vlo and 2 pF on vhi was added.

String resistors with mult
   The kit's res_high_po subcircuits ignore mult, so a string segment with mult=4 kept its resistance, and the diode currents pushed every tap up by 0.3 V. Each segment was made four repeated instances.

Replica amplifier dead near vctrl 1.4 V
   The NMOS pair's output sat below its own source, and a standard PMOS pair turns off above about 0.6 V. The amplifier was changed to a folded complementary transconductor with low-threshold PMOS devices.

Dump node 40 to 50 mV off vctrl at the window ends
   Charge sharing and the amplifier's systematic offset left the dump node off vctrl, which was worth -30 ps at ss. An integral trim path and L = 2 um mirrors were added, after which the dump node tracks within 3 to 4.5 mV.

Up source out of headroom at vctrl 1.40 V
   At 1.71 V and vctrl 1.40 V the up switch and source share 0.31 V. At 125 C with low resistors the pump current is 512 to 527 uA, and the 16 um switch dropped 0.12 to 0.15 V, so the source sat at a Vsd of 0.155 V against a Vdsat of 0.164 V. The integral trim ran its gate down to 0.15 V and the dump node fell 25 mV below vctrl. The ``cp_match`` deck gave 2.14 % at ff, 125 C, 1.71 V and 4.38 % at ss, 125 C, 1.71 V with low resistors and capacitors (schematic), while the three corners stayed within 0.60 %.

   The up switches were widened to 32 um, which drop 61 to 77 mV and leave the source 0.22 V, and the trim was given two units with twice the integrator capacitor, so it has range without a faster integral path. A source twice as wide (Vdsat 0.125 V) was also tried and moved no figure by more than 0.05 %. Over 34 crossings of process, supply, temperature and passives the largest mismatch is now 0.55 %, at vctrl 0.35 V at ff, 125 C, 1.71 V, and 0.41 % at 1.40 V there (``cp_match`` single window per crossing, schematic). The deck's hot case repeats the window at 125 C and 1.71 V at every corner. The trim's larger capacitor slows the preset from 0.49 to 0.71 us at tt and from 0.22 to 0.40 us at ff (``cp_preset``, schematic), while ss, the slowest, went from 2.51 to 2.37 us. The ``pfdcp`` bench gives 13.3 ps at tt over 12 samples (14.4 ps before, schematic).

vctrl at ground after a long standby at 125 C
   Nothing held vctrl with the pump off, and the leakage of the pump, varactors and filters took it to 3 to 5 mV, from which the model relocked in 2.164 us at ss. A keeper from vmid, on while ``cp_en`` is low, now holds it at vmid (relock attempts 7 and 8).

Static phase error 22 ps at tt
   Each output pulse ended on its own flip-flop's reset-to-output delay. Both outputs were gated by the shared reset.

Static phase error 66 ps at ss
   Each pulse started on the kit flip-flop's clock-to-output delay, whose up-dn difference had a sigma of 16 ps over the mismatch samples at ss, and the minimum-size gates and drivers added 13 ps. Larger kit gates and drivers left the sigma unchanged (attempt 1 in ``doc/attempts``). The flip-flops were removed. Each input edge drives one static complex gate with a 3 um NMOS stack, and the shared reset ends the pulse through a 4 um PMOS in the same gate, so both edges of a pulse pass one gate and two driver stages. Two nand2_1 latches per side hold the pulse after the input falls and re-arm the gate only while the input is low. The pfdcp bench gives 24.6 ps at ss, 15.4 ps at tt and 19.1 ps at ff (schematic, 12 samples), with sigmas of 3 to 6 ps.

Detector gain near zero phase
   Near zero phase, the flip-flop detector and the pump gave 1.16 to 1.21 times the pump's DC current (review case D4), and the filter was sized for that gain. The new detector's charge is linear in phase from -400 to 400 ps (pfdcp deck at tt without mismatch), and its slope is close to the DC current (416, 328 and 525 uA at tt, ss and ff in the ``pump_gain`` deck). With these currents the loop model's lowest crossover fell to 1.33 MHz at ss, under the 1.5 MHz floor. The pump's sink was given 10 units and its source 9 units, 500 uA in all, so the ``pump_gain`` deck gives 521, 411 and 657 uA. The model with the rest of the committed parameter set then gives 2.06, 1.94 and 1.92 MHz and 69.0, 68.6 and 67.4 deg at tt, ss and ff.

Timestep too small in the detector bench
   A source breakpoint fell on a whole nanosecond. The clock delay was moved to 1.013 ns and the pulse width to 3.9 ns.

Phase check high at zero phase error
   A first chain of 12 nand2_1 stages (418 ps at tt) was sized to the detector's 311 ps reset pulse. The pulse that the phase check sees (up or dn) is 394 ps wide at zero phase error, though, because it starts on the earlier output's leading edge and ends on the later one's trailing edge. The chain was sized to that pulse by the bench's flip search, which gives 14 nand2_1 and 2 inv_1 stages (``phase`` bench, schematic).

Phase check bounds 20 ps apart
   With the pulse taken as upb NAND dnb, the bound with fb early was 20 ps below the one with fb late. At a 20 ps step they were 66 and 86 ps at tt and 53 and 63 ps at ff, under the 60 ps floor. The reason is that upb drives the pump's 16 um output switch and falls later after its edge than dnb, which drives a 6 um switch. The dn side was taken from dn through a kit inverter, which adds about the same delay, and the two bounds are within 5 ps at every corner. With fb early and fb late they are 104.4 and 108.1 ps at tt, 164.4 and 163.1 ps at ss, and 74.4 and 79.4 ps at ff (``phase`` bench, schematic).

Phase check bounds high at a 20 ps step
   The flip is a race between the pulse's end at the flop's data input and the chain's edge at its clock. With a largest step of 20 ps the transient put the bounds 6 to 8 ps high at tt and 11 to 14 ps high at ff against a 10 ps step. A 5 ps step moved the bounds by under 2 ps more at tt and under 3 ps at ff, but at both corners a case stopped on a time step too small at the clocks' trailing edges in cycle 2 (bias block and pump nodes), so the 5 ps bench does not run through. The bench runs at 10 ps, which costs 86 to 108 s of CPU a corner.

Comparisons read as redirections in the phase check bench
   In an ngspice control block, ``>`` and ``<`` inside ``let`` and ``if`` are taken as output and input redirection, so a comparison wrote a file and the search steered on a wrong reading. The deck compares with ``gt``, ``lt`` and ``ge``.

Comparator and amplitude detector
---------------------------------

NMOS-input comparator starved at 0.4 V
   The latch node fell only 0.35 V in 8 ns at tt. The comparator was given a low-threshold PMOS input pair.

Hysteresis of 9 mV
   The set-reset latch loaded the comparator nodes differently in each state. Buffer inverters were placed between the core and the latch.

Window comparators kicking vctrl at half the reference
   The two window comparators took vctrl directly, and the charge of their input pairs at each edge of the 62.5 MHz logic clock stepped vctrl. The loop decks held ``clk_logic`` low, so no loop figure showed it. With the clock running, ``benches/logic_spur.sp`` gives a 62.5 MHz term of 7.42, 7.32 and 8.35 mV on vctrl at tt, ss and ff, which is -42.0, -41.6 and -41.4 dBc through the committed tuning curve's steepest slope in the window (134, 142 and 128 MHz/V).

   The ``vctrl_sense`` filter, 200 kOhm of res_high_po and 0.5 pF of MIM (100 ns at tt), was placed between vctrl and the comparators. The ``spur`` bench then gives 0.187, 0.141 and 0.278 mV, or -73.9, -76.0 and -70.9 dBc (schematic tone, committed gain). On a ramp of about 0.34 V/us through vhi, ``vctrl_high`` rises 136, 189 and 105 ns after vctrl crosses vhi, against a lock window of about 1 us. At 83 mV/us and tt it rises 113 ns after the crossing and 8.8 mV above vhi, of which the filter's lag gives 8.3 mV, so the kick moves the trip level by about 0.5 mV (1.9 mV without the filter). A first size of 1 pF and 100 kOhm gave the same tone, but it adds 0.4 pF to vctrl at the loop's crossover, which the model's C2 from the 1 ns charge step does not hold, and the transistor run's model_error_pct at tt rose from 9.4 to 11.05 % (11.02 % with the clock held). With 0.5 pF the filter adds 0.2 pF there.

   The loop decks run ``clk_logic`` at half the reference from a source through 50 Ohm and a kit inverter, rising 0.4 ns after every second reference edge. With the filter and the running clock, the ``loop`` bench at tt (``signoff sim``, schematic) gives lock_error_ps 17.49, model_error_pct 10.2 and power_mw 9.301, against 17.4, 9.4 and 9.265 in the last CI run without them.

Upper window comparator out of range at slow, cold, low supply
   At ss, -40 C and 1.71 V with high passives, vhi is 1.226 V and the pfet_01v8_lvt input pair of ``comp`` has 0.48 V of source-to-gate room. Its latch node reached only 0.91 V, and ``vctrl_high`` stayed low with the sense node 354 mV above vhi, so the band was never re-centred upwards. An NMOS-input comparator with a long tail decided at every corner, but its kick on the sense node opposes the lower comparator's, and it tripped 3 to 16 mV below vhi on the period mean (schematic).

   The upper comparator is now ``comp_high``, the same core behind two nfet_01v8_lvt source followers (W 2 and 2.2, L 1) on sinks of 3 to 7 uA that en turns off. The followers shift both inputs down 0.65 to 0.74 V, so the PMOS pair works at 0.49 to 0.70 V, and they keep the pair's kick off the sense node. The wider follower on the vhi side sets the trip 2 to 5 mV above vhi. With equal followers the trip read -0.08 mV at ss, -40 C and 1.71 V (``comp_window``, schematic). The followers add about 7 uA to the comparator's 7 to 9 uA while it runs and nothing with en low (``comp_offset`` at ss, schematic). With the followers and the lower comparator's filter, the ``margin`` bench at tt gives logic_clock_spur_dbc -76.24 dBc (``signoff sim signoff/boctide.toml margin --corner tt``, schematic).

Lower window comparator tripping on its own kick
   The lower comparator's pair kicks the sense node (0.5 pF) twelve times harder than vlo (6 pF), and at ff, 1.89 V and 125 C the sense node swung 27 mV in each clock period. The comparator decides on the level just before the edge, which lies below the period mean, so ``vctrl_low`` rose with the mean still 12.2 mV above vlo (``comp_window`` on a 0.5 mV a period ramp, schematic). vlo now reaches the comparator through its own ``vctrl_sense``, so the kick is common to both inputs, and the same deck then read 0.7 mV past vlo there. The upper comparator still sees that swing on the sense node alone, which lifts its trip by a few millivolts.

Loop
----

The loop was closed in three steps. ``benches/loop_behavioural.sp`` has an XSPICE oscillator, divide-by-32 and detector around the loop filter cell with an ideal pump current, and locks vctrl at 1.2667 V, exactly where its oscillator's 4.00 GHz lies. ``benches/loop_mixed.sp`` swaps in the transistor detector, pump, bias and filter. ``benches/loop.py`` then runs every analog block as transistors.

The loop bench now makes its figures in two runs, because the whole loop on transistors would need more than 30 CPU-minutes a corner to settle. Both start from the parameter set that the bench makes at its corner.

Settling run (``benches/loop_settling.sp``)
   The detector, pump, filter, bias block, sense filter and comparators are transistors, and ``clk_logic`` runs as the logic drives it in lock. The oscillator and the divide-by-32 are an XSPICE ``d_osc`` on the chosen band's tuning curve, with each frequency divided by 32, so it integrates the phase and gives ``fb`` at f(vctrl)/32 directly. Its edge goes through a ``dac_bridge`` with 60 ps ramps and the kit ``buf_2`` that drives ``fb`` in ``tspc_div16``. The varactors' load on vctrl is a kit MIM capacitor of ``c2_f`` less the filter's own shunt capacitor. That difference also holds the pump's and comparators' own capacitance on vctrl, which the settling run has again as transistors, so that small part is counted twice.

   The run starts at the curve's 4.00 GHz point with the feedback 1.5 ns late and runs 240 reference cycles at 50 ps steps at most. A cut to 200 cycles for the bench's CPU time raised lock_error_ps from 13.0 to 15.8 ps in single loop runs at tt, and the 240 cycles came back with the redesigned core (Run time). The run gives ``lock_error_ps`` and ``vctrl_locked_v``, and it fails when the largest error over the last 16 cycles differs by more than 5 ps from that over the 16 cycles before.

Transistor run (``benches/loop.sp``)
   Every block is transistors, with ``clk_logic`` running as in the settling run. vctrl and the filter's C1 node start at the settling run's ``vctrl_locked_v``, and the reference is placed so that the first feedback edge after release lags it by more than 1 ns. Over 14 reference cycles the run gives ``count_errors``, ``correction_sign``, ``power_mw`` (last 8 cycles) and ``initial_error_ps``. A count error is a feedback cycle after release that does not hold exactly 32 rising zero crossings of the tank's differential voltage, so a divide-by-31 or 33 reads one error a cycle.

The model is run from each run's start with the parameter set unchanged. Its start error is solved so that its first feedback edge matches the run's, because the run's first error already includes the speed-up from the first up pulse. ``model_error_pct`` is the largest difference between the model's trace and the transistor run's over the run's largest error, and ``model_error_settling_pct`` the same against the settling run. The bench also prints ``model_gain_scale``, the scale of the model's pump current whose trace fits the transistor run best by least squares (the model's short step response is run again at each scale), and ``model_gain_error_pct``, its distance from 1. A model at half or 1.5 times the loop gain reads 50 % there, where the trace difference can still read under 20 %.

Preset did not hold vctrl
   In the mixed loop vctrl sat at 0.55 V instead of vmid when the loop was released. The pump was held disabled during preset, and the pump's enable also powers its replica amplifier, which is the preset driver. The pump stays enabled through preset, and its currents go to the dump node while the detector is held in reset.

Feedback chain silent in the whole loop
   The tank's start-up ``.ic`` described under the oscillator left the divider without load current. The current-pulse start fixed it.

Filter sized without the vctrl parasitics
   The first filter counted 1.9 pF of shunt capacitance, but a charge step on vctrl with the oscillator, pump and comparators attached reads 0.41 to 0.46 pF more (``benches/vctrl_cap.sp``). The detector and pump also give an effective current of 499 uA at tt (409 uA at ss, 629 uA at ff) from the charge per cycle at +-100 ps offsets, against the 400 uA design current (``benches/pump_gain.sp``). The phase margin at ss fell to 52.8 deg. The filter was re-sized for 90 to 150 MHz/V with the measured shunt capacitance and pump gain at tt, ss and ff, to R 7.37 kOhm, C1 58 pF and C2 0.95 pF.

Bandwidth over 4.5 MHz with the new core
   The redesigned core leaves the varactors a larger share of the tank, so the highest gain in the window rose to about 155 MHz/V at ff. The model's closed-loop -3 dB bandwidth at that gain reached 4.79 MHz at ff and 4.48 MHz at tt (``blocks`` bench, model), while the lowest crossover at ss was 1.74 MHz. R was lowered from 7.37 to 6.7 kOhm (res_high_po_1p41, L 28.0 um). The model on the same benches' parameters then gives a worst bandwidth of 1.66, 1.59 and 4.30 MHz at tt, ss and ff, a phase margin of 66 deg or more, and relock in 1.32, 1.66 and 1.07 us.

Oscillator detuned by the loop's time step
   At 12.5 ps the transistor loop ran band 13 at 3.97704 GHz against 3.99982 GHz at 5 ps, so it locked at vctrl 1.045 V. Every oscillator run uses 5 ps with trap, and the loop starts from vctrl preset to the tuning curve's 4.00 GHz point, so that it settles within the run.

Tuning readings not settled
   With the bias block of that time, two readings 50 ns apart differed by up to 0.076 % (ss), because vb1 to vb3 were still recovering from the oscillator's start (time constant about 180 ns). ``benches/parameters.py`` reports the tuning curve as failed until the varactor bias settles faster. With the stiffer varactor bias the readings of the chosen band settle, and the loop bench's parameter sets had no failure at tt, ss or ff.

Loop bench over its CPU budget
   At 5 ps the whole transistor loop costs 1.2 to 1.45 s of CPU per ns of simulated time. A phase step of 1 ns or more excites the closed-loop pole next to the filter zero (time constant 250 to 500 ns), so the error overshoots to 100 to 160 ps and decays slowly, and a 1.1 us run took 24 to 29 CPU-minutes a corner. The bench was split into the two runs described above. With 20 transistor cycles it took 750 s at tt, 652 s at ss and 926 s at ff (settling run 133 to 168 s, transistor run 199 to 242 s, parameter benches 330 to 510 s, of which the wake bench took 118 to 280 s). The transistor run was then cut to 14 cycles to stay within 900 s at ff, which has not been run again.

Sign-off over its CPU budget
   The benches measured over longer windows than their figures need. The detector-and-pump and pump-match runs averaged three cycles after four of settling, the tuning curve read each point 50 ns after start, the tuning table's slots were 8 + 5 ns, and the vctrl charge step ran at 5 ps although it reads no frequency. CI took 215 to 245 CPU-minutes, and ``blocks`` and ``loop`` used more than half of their limits. The windows and steps were shortened, each checked against the longer run at tt, ss and ff (the table under Run time), and only the tank is saved in the oscillator runs. The last three CI runs of the same design took 157, 190 and 203 CPU-minutes as the shared host's load varied, and ``loop`` took 788 s and ``blocks`` 1150 s at tt with one other run beside them. A 6 ns slot settle was tried and left settle_ppm at 517 ppm at ss, so the slot settle is 7 ns.

Operating point of the vctrl step bench hung at ff
   With the whole analog loop, the detector and divider in reset and the preset asserted, the DC solution failed by gmin and source stepping at ff, and the transient operating point then ran for over 15 CPU-minutes without an end. The cause was not found. A ``rshunt=1e12`` in ``vctrl_cap.sp``, ``loop.sp`` and ``loop_settling.sp`` lets the step bench finish in 35 s at ff. The shunts leak under 2 pA from vctrl.

Transistor loop slower than the model after a phase step
   Part of the cause is the pump's sink on long down pulses. The transistor run starts with the feedback 1.52, 1.05 and 1.22 ns early at tt, ss and ff, so its first pulses are down pulses. The model's pump current scale that fits it best is 0.796, 0.863 and 0.858 (``model_gain_scale``, ``loop`` bench, schematic), while the trace difference reads 8.7, 8.1 and 6.6 %. The largest step gives the lowest scale. The settling run starts with the feedback late, and over its first 15 cycles at tt its best scale is 1.00. Into the filter and the running oscillator's load, from vmid, the pump gives 441, 357 and 535 uA per cycle on down pulses of 1.5 ns at tt, ss and ff, against 534, 432 and 627 uA on up pulses of 1.5 ns and 514, 400 and 633 uA at plus and minus 100 ps (``benches/pump_load.sp`` with its offsets changed by hand, schematic). The model's single pump current is the small-signal one that sets the bandwidth, so it runs about 15 % fast on the first pulses of the transistor step.

   No fix was made at this step. Row model_agreement now holds the gain fit (``model_error_pct`` is 100 times the distance of the best scale from 1), and the trace difference is printed beside it as ``model_trace_difference_pct``. With the 5.7 kOhm filter resistor the CI run gave 19.3, 13.9 and 14.3 % at tt, ss and ff, met at tt by 0.7 %. The margin comes back only when the model carries the pump's current on long pulses (model_agreement attempt 1).

Pump gain measured with vctrl held
   ``benches/pump_gain.sp`` holds vctrl at vmid with a source, so the pump never sees the step that each pulse puts on the filter's shunt capacitance. ``benches/pump_load.sp`` places the blocks as in ``pll_analog`` with ``fb`` from a source. It starts the pump from vmid into the filter, the running oscillator at the chosen band and trim code and the sense filter, and reads the charge through a zero-volt source at the pump's output. It gives 514, 400 and 633 uA at tt, ss and ff against 521, 409 and 658 uA with vctrl held, and the ``margin`` bench then gives a worst bandwidth of 1.573, 1.540 and 1.706 MHz and a phase margin of 66.0, 68.8 and 62.6 deg (model). The held deck still gives the bias levels, and its offsets of 2 to 20 ps either side of its zero give ``dead_zone_s``, which is 0 at every corner with the nearest offset 1.9 to 2.0 ps from the zero.

Drift between the temperature extremes
   At fixed codes and vctrl at vmid, the chosen band moves by -295 MHz at tt, -356 MHz at ss and -214 MHz at ff from -40 to 125 C (tuning curve bench, readings not yet settled), while the band's whole tuning range over 0.3 to 1.5 V is about 150 MHz. Relock from standby across the temperature range then needs a new band. No fix was made in the loop. The core was redesigned for drift (Band drift with temperature, under Oscillator).

Logic
-----

The logic was first checked in Icarus against a behavioural divide-by-16 with a 40 ps delay in each stage (``tests/logic/run.py``), with no loop around it. The cocotb bench of ``doc/logic_bench.rst`` then closed the loop around the model.

Fractional count wrong near an fb edge
   The divider ``tspc_div16`` is a ripple counter, so q8 changes one stage ahead of every fb edge, and both lead the Gray count by a clock-to-Q delay. The fb and q8 levels sampled beside the count, even through the same two-flop synchroniser, read half a cycle to a whole cycle wrong when a window edge fell in that gap (5 of 170 count checks). The half and quarter boundaries are recorded in flip-flops clocked by the falling edges of fb and q8, so exactly one synchronised bit changes at each boundary.

Unknown outputs in the first reset test
   The testbench set reset low at time zero without an edge, so no asynchronous reset acted in Icarus and 26 output bits stayed unknown. The testbench asserts reset with an edge after time zero, and a driver of the logic (cocotb included) must do the same.

First trim on a stopped oscillator
   The default bias wait was 32 logic cycles (0.51 us at 125 MHz), and the development parameter set gives the bias 1 us to wake. In the cocotb bench the first trim therefore ran before the oscillator started, read ``amp_high`` low throughout and ended at code 15. The search still started 0.2 us after the oscillator, and the trim at the chosen band set code 8. The bias wake bench (Gear steps, schematic) gives 0.583, 0.599 and 0.566 us at tt, ss and ff, so the default bias wait was raised to 48 cycles (0.77 us).

Wake from standby over 2 us at ss
   Standby powered the bias block down with the oscillator, so every wake waited 48 logic cycles for the bias before the oscillator ran. At ss the frequency came within 100 ppm 2.284 us after ``en`` rose (cocotb bench, model). A separate ``bias_en`` was added, which the logic holds high in standby, so that a wake waits only for the amplitude, and the wake took 1.372, 1.660 and 1.332 us at tt, ss and ff (logic_bench attempt 1). The bias block then draws about 0.2 mA in standby.

Logic clock late at the slow corner
   The logic clock is divided from the reference by a register and reaches its registers about 2.5 ns after the reference edge at the slow corner (ss, 1.60 V, 100 C), so the sequencer's request decode missed the half reference period before the controls' retiming register on the falling edge. The first flow run gave -1.684 ns of setup slack (flow_setup attempt 1). The sequencer now registers its request from the next state on the reference rising edge that the logic clock rises on, and the controls change on the same edges as before. The flow then gave 0.327 ns of setup slack (``signoff sim signoff/boctide.toml flow --corner tt``, routed layout, 5 % derate, flow_setup attempt 2).

Loop model
----------

Feedback edges lost at the curve's end
   The feedback edge search took a bisection step after a Newton step that had already converged, so it returned the middle of the segment, and the divider dropped the cycles between. It showed only where the frequency was held flat past the curve's last point, because there the first estimate is already exact. The search returns as soon as the Newton step is below the tolerance, and fails when it does not converge.

Divider released late in the model
   The model held the divider's count at zero in reset, with ``fb`` high, and gave the first feedback edge 32 oscillator cycles after the release. ``tspc_div16`` clears every stage, holds its outputs low and gives the first edge on the second div2 cycle after the release, and the logic times the release on that. The model's first phase error after a release was therefore 8 ns late, about 4 ns of lag at 125 MHz where the divider gives about 3 ns of lead. The model holds the count two div2 cycles short of the edge. This was found while the cocotb bench was written.

Model faster than the transistors with the drawn divider
   With the extracted divider, ``make parameters`` moved the ss lock from band 10 to band 9 (4.0166 GHz at vmid, against 3.98 GHz for band 10), which locks at 0.68 V instead of about 0.9 V. The transistor step then starts from a lower vctrl, its down pulses of about 1 ns take vctrl to 0.34 V, and the pump sinks less there. Row model_agreement read 21.0, 21.4 and 14.5 % at tt, ss and ff (CI run of 1b8730e, ``loop`` bench), over the 20 % limit at tt and ss. One pulse at each of six widths from the lock point into the vctrl load (``benches/pump_pulse.sp``) gives the down current after 1.5 ns of a pulse at 0.84 of the small-signal current at every corner, and the up current at 0.97, 0.99 and 0.84. The model scales the pump current by a factor of the pulse's age on each side, measured with the parameter set (model_agreement attempt 2). Run again on the same transistor traces, the model gave 16.7, 18.9 and 10.9 %.

Run time
--------

Sign-off over its CPU budget
   The benches measured over longer windows and finer steps than their figures need, and CI took 215 to 245 CPU-minutes. The cuts in the table below were made, and each was checked against the longer run at tt, ss and ff first. A 6 ns settle gave 517 ppm at ss, over the varactor_settle limit, so the tuning slots stay at 7 ns. A 100 ps step in the settling run moved lock_error_ps by 2 ps and the first cycles' errors by up to 8 ps, so it stays at 50 ps.

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
     - Change in its figure
   * - ``pfdcp.sp``, each of 9 runs
     - 56 ns, average over 32 to 56 ns
     - 24 ns, average over 16 to 24 ns
     - at most 0.13 ps
   * - ``cp_match.sp``, each of 8 runs
     - 50 ns, average over 26 to 50 ns
     - 34 ns, average over 18 to 34 ns
     - 0.263 to 0.268 % at tt
   * - ``tuning_curve.sp``, each point
     - readings at 50 and 100 ns
     - readings at 25 and 75 ns
     - within 100 ppm, and readings 50 ns apart still within 300 ppm
   * - tuning table and gain run of ``blocks``
     - 8 ns settle and 5 ns count a slot
     - 7 and 4 ns
     - settle_ppm 127 / 219 / 147 to 145 / 384 / 170
   * - ``vctrl_cap.sp`` charge step
     - 5 ps
     - 10 ps, since no frequency is read
     - C2 within 0.1 %
   * - ``count.sp``, ``tuning_curve.sp``
     - every vector kept
     - only the tank and vmid saved
     - none

Two of the cuts were taken back for the redesigned core
   The core's coupled PMOS gates take about 30 ns to settle after a start, so the tuning curve's readings at 25 and 75 ns differed by up to 0.058 % at ss (1.5 V), over the 0.05 % check. The lower loop gain at ss also left the settling run still moving by 5.1 ps a window at 200 reference cycles. The readings are taken at 50 and 100 ns again (0.019 % at the same point), and the settling run has 240 reference cycles. With the trim searches that every bench now runs, this costs more CPU time, which the README's run-time table gives.

Bank table read too soon after the largest bits switch off
   The bank table reads each band 7 ns after the one before it, while an off switch's nodes rise through the bled follower with a time constant of about 30 ns. At ss the table gave band 9 at 4.002 GHz at vmid where its own tuning curve gave 4.032 GHz, so the logic bench's nearest band at vmid and the model's search disagreed with the measured curve. The table waits 90 ns after bit 4 switches off and 45 ns after bit 3, four steps over the three control voltages. With it ``make parameters`` reads band 9 at 4.020 GHz at 0.85 V at ss and chooses band 10 there.

Bias wake longer than the recorded 0.72 us
   The 7 pF hold capacitors on vb1 to vb3 of the reach margin's third attempt slowed the varactor biases, and the crossings had been run before them. With the wake deck that judges each output on its clock-averaged level, ``make bias-crossings`` gives 0.51 to 1.16 us over the 24 crossings, slowest at ss, 1.71 V and -40 C with high passives (vb1). BIAS_TIME's reset value is now 96 logic cycles (1.54 us), 32 % over the slowest wake, and the model's cold lock takes the logic's bias wait where it is longer than the corner's wake.

Model search windows counted twice over
   The model took the search's windows (64 and 256) as logic cycles, while the registers hold them in reference cycles, so its search lasted twice the logic's and its cold lock read 14.2 to 14.7 us. The model counts the windows in reference cycles and adds the band settling of 8 logic cycles before each, as the logic does (``tests/test_loop_model.py``).

Bandwidth at the floor with the pump in its real load
   With the pump read into its real load and the settled bank table, which moves the ss lock to band 10, the model gave a crossover of 1.505 MHz at ss against the 1.5 MHz floor. The filter resistor was set to 5.7 kOhm (L 23.6 um), which by the model gives 1.55 MHz at ss and a -3 dB bandwidth of 4.36 MHz at ff.

Repeated runs in the loop, margin and blocks benches
   The ``margin`` bench measured the pump's dead zone, which its phase margin does not use, the ``loop`` bench measured the phase check's bounds, which its model run does not read, and the ``blocks`` bench counted the trim neighbours twice, once for trim_pull and once for the parameter set. Each is run once where it is used. The ``margin`` bench at tt went from 280 to 171 CPU-seconds (``signoff sim``), and the CI runs of 1b8730e and 78a9457, which added the spur, the jitter estimate and the drawn divider, took 192.9 and 197.0 CPU-minutes against 214.7 before.

CI's wall time set by one bench's chain of runs
   Each bench ran its ngspice runs one after another, so the ``blocks`` bench at tt took 26 minutes for 2690 CPU-seconds on a loaded host, and CI took 4064 s although the machine had 8 cores. A bench now runs the runs that do not need each other's figures side by side, on at most four single-threaded ngspice processes (``WORKERS`` in ``sim/bench.py``), and the tuning table, the longest single run at 574 s, is split into one run per control voltage, each with its own first settle. Transient decks without a noise analysis are solved with KLU, which printed the same figures for the trim, tuning curve and pump load decks at tt and took 1 to 12 % less CPU time. With these changes ``signoff sim`` at tt, with both benches started together on a quiet host, gave ``blocks`` in 12.8 minutes and 1548 CPU-seconds and ``loop`` in 9.5 minutes and 714 CPU-seconds. Most of the fall in CPU time is the host's lighter load. The split table moved bank_high from 4.7093 to 4.7133 GHz and band_overlap from 369.9 to 365 % at tt, and every other row of the two benches printed the same figure to three digits or moved by under 2 %. The runs side by side multiply with signoff's own benches, so a bench's wall time follows the whole machine's load. On a host at load 24 a later CI run, of a bias block that has not landed, took 46 minutes for ``blocks`` at tt and stopped ``loop`` at its 30-minute limit at every corner, so the two limits were raised to 80 and 45 minutes.

Reference spur
--------------

Logic clock tone read as a reference spur
   The tone measurement took the drift off with a line through the means of the first and last reference periods. The window comparators put a 62.5 MHz tone on vctrl, which does not average out over one 125 MHz period, so the line bent with it, and 2 mV at 62.5 MHz read 75 uV at 125 MHz (``tests/test_spur.py``). ``tone_amplitude`` takes the means over whole logic periods (``drift_periods=2``), and the same tone then reads below 0.2 nV.

A seed does not carry a pfdcp sample into another deck
   The kit draws its mismatch in an order that the whole netlist sets. With seed 3 at tt, 27 C and vctrl at 0.85 V, the ``pfdcp`` deck gives -5.26 ps alone, -2.58 ps with the spur deck's filter, comparators and clock inverter after its own instances (also when they are nested six levels deep), and -0.51 ps with them ahead (runs by hand, schematic). The spur deck at seed 3 is therefore another mismatch sample than ``pfdcp`` sample 3. The spur bench ranks its own seeds 1 to 12 in each run.

Worst seed taken from a stale record
   The spur run took the seed with the highest spur of a record made by hand at every corner with the committed gain. The cells were redrawn after the record was made, and the draws of a seed moved with the netlist. At tt the record ranked seeds 10, 3 and 6 highest, and the spur deck now ranks 10, 7 and 8, with seed 3 ninth (full runs of all 12 seeds at tt, 125 C, committed vctrl shunt, schematic). The record and its make target were removed, and the bench now ranks the seeds in its own run.

Mismatch kept across a reset
   A reset draws the kit's mismatch again, but the ``.option seed`` of the model header sets the generator back to that seed at each draw, so a run keeps one sample through every alterparam and reset. With the seed line taken out of the header and ``setseed N`` ahead of every reset, each reset draws exactly the sample of a run started with ``.option seed=N`` (the charges and lock offset of seed 3 agree to every printed digit, tt, schematic). The screening therefore runs all 12 seeds in one ngspice session.

Tone at lock predicted from a run in phase
   A full spur run of one seed takes about 60 CPU-seconds, most of it in the three charge runs that find the lock offset and in the 96 ns run at lock. The screening runs each seed for 40 ns with ``fb`` in phase and reads its charge a cycle and its complex 125 MHz tone from 8 ns over four reference periods. The first seed is also run with ``fb`` 10 ps early, which gives the pump current and the change of the complex tone with the offset. A seed's tone at lock is then its tone in phase plus its estimated lock offset times that change. At tt the slope of the tone was -80 to -84 uV/ps in its real part over the seeds, and the predicted tones came within -1.7 to +1.1 % of the full runs over the same window. The four highest seeds ranked in the order of the full runs (10, 7, 8, 11), while 2 and 4, 0.6 % apart, changed places. The tone in phase is no guide alone, because a lock offset of 6 ps moves the tone by about 0.6 mV, as much as the tone itself.
