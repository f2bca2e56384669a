#!/usr/bin/env python3
"""Closed loop on transistors"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from sim import measure
from sim.bench import Bench, code_sources

REFERENCE_HZ = 125e6
DIVIDE = 32
RELEASE_S = 60e-9
PHASE_OFFSET_S = 1.0e-9
STOP_S = 1.1e-6
LAST_CYCLES = 16
TRIM_CODE = 4


def count_deck(band, trim):
    return f"""open-loop frequency at vmid
.include spice/coil.spice
.include spice/vco.spice
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
{code_sources(band, trim)}
xbias ibias_cp ibias_div ibias_det vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias
xvco outp outn vmid vb1 vb2 vb3 band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0 en vdd 0 vco
xdiv2bias ibias_div div_bias en vdd 0 div2_bias
xdiv2 outp outn d2p d2n div_bias vdd 0 div2
xamp outp outn vpk en vdd 0 amp_detect
cload_p d2p 0 10f
cload_n d2n 0 10f
ikick outp outn pulse(0 1m 0 20p 20p 100p 1)
.option method=trap
.control
set num_threads=1
tran 5p 30n 0 5p
meas tran first when v(outp)=v(outn) rise=1 td=15n
meas tran last when v(outp)=v(outn) rise=41 td=15n
let frequency = 40/(last-first)
echo frequency_hz = $&frequency
.endc
.end
"""


def loop_deck(band, trim, reference_delay):
    return f"""whole loop from preset codes
.include spice/coil.spice
.include spice/vco.spice
.include spice/pll_analog.spice
.param tref={1 / REFERENCE_HZ} tdelay={reference_delay} trelease={RELEASE_S}
vdd vdd 0 {{vdd}}
vbench bench 0 {{vdd}}

* codes and controls, logic stand-ins
ven en 0 {{vdd}}
{code_sources(band, trim)}
vpreset preset 0 pwl(0 {{vdd}} {{trelease}} {{vdd}} {{trelease+50p}} 0)
vcpen cp_en 0 {{vdd}}
vpfdrst pfd_rst_n 0 pwl(0 0 {{trelease}} 0 {{trelease+50p}} {{vdd}})
vdivrst div_rst_n 0 pwl(0 0 {{trelease}} 0 {{trelease+50p}} {{vdd}})
vouten out_en 0 {{vdd}}
vclk clk_logic 0 0

* reference through a source impedance and kit buffers
vrefsrc refsrc 0 pulse(0 {{vdd}} {{tdelay}} 100p 100p {{tref/2-100p}} {{tref}})
rrefsrc refsrc refin 50
xrefa refin bench_gnd bench_gnd bench bench refb sky130_fd_sc_hd__inv_2
xrefb refb bench_gnd bench_gnd bench bench ref sky130_fd_sc_hd__inv_4
vbenchgnd bench_gnd 0 0

xpll ref band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0
+ en cp_en preset pfd_rst_n div_rst_n out_en clk_logic
+ clk_out fb q4 q8 amp_high vctrl_high vctrl_low vctrl vdd 0 pll_analog
cout clk_out 0 20f

* start-up kick of the tank
ikick xpll.outp xpll.outn pulse(0 1m 0 20p 20p 100p 1)
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(vctrl) i(vdd) v(clk_out)
tran 12.5p {STOP_S} 0 12.5p
wrdata loop.txt v(ref) v(fb) v(vctrl) i(vdd)
echo loop_done = 1
.endc
.end
"""


def choose_band(bench, trim, target):
    """Binary search of the band at vmid, then the nearest of the neighbours."""
    measured = {}

    def frequency(band):
        if band not in measured:
            figures, _ = bench.run(f"count_{band:02d}", count_deck(band, trim))
            if "frequency_hz" not in figures:
                raise RuntimeError(f"no frequency at band {band}")
            measured[band] = figures["frequency_hz"]
            bench.progress(f"band {band}: {measured[band] / 1e9:.4f} GHz")
        return measured[band]

    band = 0
    for bit in range(4, -1, -1):
        trial = band | (1 << bit)
        if frequency(trial) >= target:
            band = trial
    candidates = [code for code in (band - 1, band, band + 1) if 0 <= code <= 31]
    return min(candidates, key=lambda code: abs(frequency(code) - target)), measured


def main():
    bench = Bench("loop")
    target = DIVIDE * REFERENCE_HZ
    band, measured = choose_band(bench, TRIM_CODE, target)
    bench.figure("preset_band", band)
    bench.figure("preset_f_ghz", measured[band] / 1e9, 6)

    figures, _ = bench.run("loop", loop_deck(band, TRIM_CODE, RELEASE_S % (1 / REFERENCE_HZ) + PHASE_OFFSET_S))
    if figures.get("loop_done") != 1:
        raise RuntimeError("the loop run did not finish")
    time, reference, feedback, vctrl, current = measure.load_table(
        bench.folder / "loop" / "loop.txt", ["time", "v(ref)", "v(fb)", "v(vctrl)", "i(vdd)"])
    level = bench.vdd / 2
    reference_edges = measure.crossings(time, reference, level)
    feedback_edges = measure.crossings(time, feedback, level)
    reference_edges = reference_edges[reference_edges > RELEASE_S]
    if reference_edges.size < LAST_CYCLES + 8 or feedback_edges.size < LAST_CYCLES + 8:
        raise RuntimeError("too few edges in the loop run")
    errors = measure.phase_errors(reference_edges, feedback_edges)
    np.savetxt(bench.folder / "phase_error.txt", np.column_stack([reference_edges, errors]),
               header="reference_edge_s phase_error_s")
    worst, _ = measure.worst_absolute(errors[-LAST_CYCLES:])
    bench.figure("initial_error_ps", errors[0] * 1e12)
    bench.figure("lock_error_ps", worst * 1e12)
    start, stop = reference_edges[-LAST_CYCLES - 1], reference_edges[-1]
    bench.figure("vctrl_locked_v", measure.average(time, vctrl, start, stop))
    bench.figure("power_mw", -measure.average(time, current, start, stop) * bench.vdd * 1e3)
    bench.figure("loop_cpu_s", bench.child_cpu_seconds(), 5)


if __name__ == "__main__":
    main()
