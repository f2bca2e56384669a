# static_phase_error, attempt 2

## Cause looked at

Attempt 1 showed that larger gates do not help while each pulse starts on the kit flip-flop's clock-to-output delay (287 ps at ss, sigma of the up-dn difference 16.4 ps). The error follows the difference of the on-windows of the two pump switches, so both edges of each window must come through short, matched paths.

## Change

The detector was redrawn at transistor level around the kit nand2_1.

- Each input drives one static complex gate, `up_g = !(rb & (ref & up_ready | qu))` and the same for fb. The edge sees a stack of three 3 um NMOS devices and nothing else, so a pulse starts one gate and two driver stages after its input edge. The reset ends it through a 4 um PMOS on rb in the same gate.
- A set-reset latch of two nand2_1 (`qu`) sets from the gate's output and holds the pulse after the input falls, so a missing edge on the other input keeps up or dn on.
- A second nand2_1 latch (`up_ready`) is cleared by the reset and set again only while the input is low, so a reset inside a long input pulse does not fire the gate a second time.
- The reset is `rb = both_n & rst_n` from two nand2_1 and a 2/4 um inverter. The two inv_1 delay stages were dropped, because the latch and the reset path already keep the pulses at 300 to 490 ps.
- Drivers are the same topology as before with custom devices: a 1.5/3 um first stage and a 2/4 um stage to one switch gate, a 1 um pass gate and a 2/4 um stage to the other.

The sizes were found with the pfdcp deck on the 12 ss samples at vctrl 1.40 V (bench's ngspice settings, 5 ps step, fixed gain). The first version, with 2 um stacks, a minimum rb driver and the inv_1 delay pair, gave a sigma of 7.6 ps but 720 ps pulses at ss. Wider stacks, smaller static pull-ups, a 4 um reset PMOS, the inverter on rb and no delay pair brought the sigma to 4.4 ps and the pulses to 480 ps. The first driver stage then set the centre. Its width moves the error by similar amounts at all three vctrl points, about 1.7 times as much at ss as at ff. Without mismatch, the error over ss, tt and ff at vctrl 0.35, 0.85 and 1.40 V ranged from 8.8 to 26.3 ps with a 1/2 um first stage and from -13.0 to 13.8 ps with 1.5/3 um, which is the committed size.

## Run

`signoff sim signoff/boctide.toml pfdcp --corner X` after `make netlist`, one corner at a time (schematic, 12 samples, three vctrl points each).

| Corner | static_phase_error (ps) | vctrl 0.35 V (ps) | vctrl 0.85 V (ps) | vctrl 1.40 V (ps) | Sigma per vctrl (ps) | CPU (user) |
|---|---|---|---|---|---|---|
| ss | 24.6 | -20.1 to 1.4 | -7.0 to 11.8 | -24.6 to 0.2 | 5.9, 5.3, 6.4 | 12 min 20 s |
| tt | 15.4 | -12.1 to 4.8 | 2.4 to 15.4 | -4.3 to 11.5 | 4.5, 3.9, 4.4 | 11 min 13 s |
| ff | 19.1 | -6.7 to 4.2 | 5.7 to 19.1 | 3.2 to 16.5 | 3.3, 3.5, 3.2 | 10 min 30 s |

`signoff sim signoff/boctide.toml loop --corner tt` locks with the new detector: lock_typical 13.9 ps (22.4 before), model_agreement 8.6 % (15.0), power 9.03 mW (8.98), no count errors and a correction of the right sign, 1510 s of CPU.

The cell bench `pfd_reset` (no mismatch, schematic) gives up pulses of 378, 488 and 306 ps at tt, ss and ff, against 212 ps at tt before, and keeps both outputs off with rst_n low. Its edge measures now start at 24 ns, because the new latches can come up set at the operating point, which adds an rb edge at the start and moved the fourth-edge counts to another cycle. In the pfdcp deck without mismatch at ss, the 20 to 80 % edges at the four switch gates take 32 to 67 ps, against 46 to 122 ps before. The new cell bench `pfd_missing_edge` stops one input after two cycles: the other side's output stays fully on and the stopped side's stays off over the next five cycles at tt, ss and ff.

## Result

Met at every corner, with 24.6 ps worst at ss against the 45 ps aim and 60 ps limit. The detector's charge is now linear in phase. The flip-flop detector gave 1.16 to 1.21 times the pump's DC current near zero phase, and the new one gives about that current, so the `pump_gain` deck now gives 416, 328 and 525 uA at tt, ss and ff against 500, 410 and 629 uA in `model/corners.json`.
