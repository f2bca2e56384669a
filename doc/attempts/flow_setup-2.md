# flow_setup, attempt 2

## Cause looked at

Attempt 1 left too little of the half reference period for paths from the logic clock into the reference's falling edge, and too little of the quarter fb period for the reference check's compare on q8.

## Change

- The sequencer registers its control request on the reference rising edge that the logic clock rises on (while the logic clock is still low), from the next state. The retiming register on the falling edge then takes the request from a flip-flop on the reference's own tree. The controls change on the same reference edges as before: the old and new sequencer, side by side in Icarus on random inputs, gave the same outputs at every reference edge over 200,000 reference cycles, through all 11 states, and `python3 tests/logic/run.py` passes.
- The SDC gives the request register a whole logic cycle from the logic clock (it loads only on the edges that the logic clock rises on) and the logic's reset release a second reference cycle into the reference's registers, whose inputs keep their reset values until then. The reset release into fb and q8 is not timed, because the divider is held in reset at that time. The loss gate on cp_en and out_en is bounded to half a period from the divider's clocks.
- The flow sizes the divider register up before the tree, clocks the reference check's two edge counters from the reference port ahead of the reference's tree, and delays q8 by one clock delay buffer ahead of its tree. The repair after the tree runs with the 5 % derate and with the logic clock's source latency fixed at its slow corner arrival at the divider (the port clock's between its fast and slow arrivals), so that it no longer repairs misses of mixed corners. Repair after global routing is off.

## Run

`python3 flow/run.py` with CORE_UTILIZATION = 40, routed layout, OpenSTA at each corner alone with the 5 % derate.

| Corner | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| slow | 0.320 | 0.347 |
| fast | 1.155 | 0.097 |

The router left no violation. The run used 23 CPU-minutes, 18 of them in detailed routing, which spent 16 iterations on three spacing faults between pins on the right edge and the supply's vias before it cleared them.

## Result

Met at both corners. The next run, with CORE_UTILIZATION = 30 and PLACE_DENSITY = 0.45 to spread the cells for the router, is the committed flow (README, logic flow).
