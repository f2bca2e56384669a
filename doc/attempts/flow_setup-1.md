# flow_setup, attempt 1

## Cause looked at

This was the first complete run of the flow. The committed SDC's clocks were the reference at 7.5 ns, the logic clock divided from it by its register, fb and q8. The repair after the clock tree used the stock settings, without the derate.

## Change

None in the RTL. The flow ran with CORNERS = slow fast, SYNTH_ARGS = -noabc, CORE_UTILIZATION = 40, SKIP_CTS_REPAIR_TIMING = 1 and a POST_CTS_TCL that reads the SDC again and runs repair_timing_helper.

## Run

The ORFS flow to `6_final.odb`, then OpenSTA on it with one corner loaded at a time and a 5 % derate (`flow/timing.tcl`), routed layout with the flow's extraction.

| Corner | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| slow (ss, 1.60 V, 100 C) | -1.684 | 0.523 |
| fast (ff, 1.95 V, -40 C) | 0.488 | 0.097 |

The router left no violation. The flow used 28 CPU-minutes, 21 of them in detailed routing.

## Result

Missed at the slow corner. The logic clock reached its registers 3.4 ns after the reference edge that made it: 0.6 ns to the divider, 1.1 ns in the divider register and 1.7 ns in four buffer levels of its tree. The sequencer's controls go from the logic clock to the register on the reference's falling edge, with half a reference period (3.75 ns) between the two edges, so the request's decode and the retiming register's setup did not fit. The reference check's compare on q8 (a quarter fb period after a reference edge in lock) missed by 0.35 ns, the reset release into q8 by 1.57 ns and the loss gate on cp_en by 0.54 ns.

With both corners loaded, the timer also took the slow corner's latency up to the divider at the fast corner, and the repair put in about 600 hold buffers for misses inside the logic clock that neither corner has alone. They made routing slow.
