#!/usr/bin/env python3
"""Block benches"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from model import cm_predict
from sim import measure, tuning
from sim.bench import Bench, code_sources
from vco_oxide import oxide_figures

ROOT = Path(__file__).resolve().parent.parent
CONTROLS = [0.4, 0.85, 1.3]
TRIM_CODE = 4
CHAIN_STOP_S = 60e-9
CHAIN_SETTLE_S = 12e-9


def chain_deck(band, vctrl, trim):
    """VCO, divide-by-two, both buffers and the TSPC divider at one band and control voltage."""
    return f"""feedback chain at one band
.include spice/coil.spice
.include spice/vco.spice
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vctrl vctrl 0 {vctrl}
vrst rst_n 0 pwl(0 0 2n 0 2.05n {{vdd}})
{code_sources(band, trim)}
xbias ibias_cp ibias_div ibias_det vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias
xvco outp outn vctrl vb1 vb2 vb3 band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0 en vdd 0 vco
xamp outp outn vpk en vdd 0 amp_detect
xdiv2bias ibias_div div_bias en vdd 0 div2_bias
xdiv2 outp outn d2p d2n div_bias vdd 0 div2
xbufout d2p d2n clk_out en vdd 0 cml2cmos
xbuffb d2p d2n fbclk en vdd 0 cml2cmos
xdiv16 fbclk rst_n fb q4 q8 vdd 0 tspc_div16
cout clk_out 0 20f
cfb fb 0 10f
ikick outp outn pulse(0 1m 0 20p 20p 100p 1)
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(d2p) v(d2n) v(clk_out) v(fb)
tran 5p {CHAIN_STOP_S} 0 5p
wrdata chain.txt v(outp) v(outn) v(d2p) v(d2n) v(clk_out) v(fb)
echo chain_done = 1
.endc
.end
"""


TUNE_STEP_S = 5e-12
TUNE_EDGE_S = 100e-12
TUNE_SETTLE_S = 8e-9
TUNE_COUNT_S = 5e-9
TUNE_START_S = 40e-9
TUNE_CONTROL_SETTLE_S = 20e-9
TUNE_HOLD_S = 50e-9
GAIN_POINTS = 10
GAIN_TARGET_HZ = 4.00e9
SETTLE_LIMIT_PPM = 500

# Trim codes nearest 0.9 V differential peak at the bank ends, from a sweep at each corner,
# until the blocks bench finds them with the transistor detector.
OXIDE_TRIM = {"tt": {0: 0, 31: 6}, "ss": {0: 3, 31: 14}, "ff": {0: 0, 31: 1}}


def with_trim(path):
    """A VCO bench deck with its trim code set to the one of this bench."""
    text, count = re.subn(r"^(\.param .*\btrim=)\d+", rf"\g<1>{TRIM_CODE}", path.read_text(), flags=re.M)
    if count != 1:
        raise RuntimeError(f"{path} has no single trim parameter")
    return text


def tuning_deck(slots, name, vdd):
    """The tuning deck's circuit with band and vctrl stepped through the slots."""
    text = with_trim(ROOT / "benches/cells/vco_tune.sp")
    circuit, marker, _ = text.partition("\n* schedule\n")
    if not marker:
        raise RuntimeError("vco_tune.sp has no schedule marker")
    times = [slot.start for slot in slots]
    lines = [circuit, f"vctl vctrl 0 pwl({tuning.steps([slot.control for slot in slots], times, TUNE_EDGE_S)})"]
    for bit in range(5):
        levels = [vdd * ((slot.band >> bit) & 1) for slot in slots]
        lines.append(f"vband{bit} band{bit} 0 pwl({tuning.steps(levels, times, TUNE_EDGE_S)})")
    stop = slots[-1].stop
    lines.append(f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vlo) v(vhi) v(vmid)
tran {TUNE_STEP_S} {stop:.6g} 0 {TUNE_STEP_S}
wrdata {name}.txt v(outp) v(outn) v(vlo) v(vhi) v(vmid)
echo {name}_done = 1
.endc
.end
""")
    return "\n".join(lines)


def run_slots(bench, slots, name):
    figures, _ = bench.run(name, tuning_deck(slots, name, bench.vdd))
    if figures.get(f"{name}_done") != 1:
        raise RuntimeError(f"the {name} run did not finish")
    time, outp, outn, vlo, vhi, vmid = measure.load_table(
        bench.folder / name / f"{name}.txt", ["time", "v(outp)", "v(outn)", "v(vlo)", "v(vhi)", "v(vmid)"])
    tank = outp - outn
    readings = [tuning.window_frequency(time, tank, slot.read_from, slot.stop) for slot in slots]
    return readings, {"vlo": vlo[-1], "vhi": vhi[-1], "vmid": vmid[-1]}


def tuning_figures(bench):
    started = bench.child_cpu_seconds()

    # whole table, bands in Gray order so one bit moves at a time, every other control voltage
    # in reverse so that the band holds across each control step; the bank ends are held for a
    # second reading 50 ns after the first at the middle control voltage
    order = [tuning.gray(index) for index in range(32)]
    points = []
    repeats = []
    for turn, control in enumerate(CONTROLS):
        for index, band in enumerate(order if turn % 2 == 0 else order[::-1]):
            points.append((band, control, TUNE_CONTROL_SETTLE_S if index == 0 else None))
            if control == 0.85 and band in (0, 31):
                repeats.append(len(points) - 1)
                points.append((band, control, TUNE_HOLD_S - TUNE_COUNT_S))
    slots = tuning.schedule(points, TUNE_SETTLE_S, TUNE_COUNT_S, first_settle=TUNE_START_S)
    readings, levels = run_slots(bench, slots, "tuning")
    table = np.zeros((32, len(CONTROLS)))
    for index, (slot, reading) in enumerate(zip(slots, readings)):
        if index - 1 not in repeats:
            table[slot.band, CONTROLS.index(slot.control)] = reading
    bench.figure("f_min_ghz", table.min() / 1e9, 5)
    bench.figure("f_max_ghz", table.max() / 1e9, 5)
    percent, pair = tuning.least_overlap(table)
    bench.figure("overlap_min_pct", percent)
    bench.progress(f"least overlap between bands {pair[0]} and {pair[1]}")
    pairs = []
    for index in repeats:
        pairs.append((readings[index], readings[index + 1]))
        bench.progress(f"band {slots[index].band} at {slots[index].control} V: {readings[index] / 1e9:.5f} GHz, "
                       f"{readings[index + 1] / 1e9:.5f} GHz 50 ns later")

    # gain of the band nearest 4.00 GHz over the monitor's window, both ends held for a second reading
    middle = CONTROLS.index(0.85)
    band = int(np.argmin(np.abs(table[:, middle] - GAIN_TARGET_HZ)))
    controls = np.linspace(levels["vlo"], levels["vhi"], GAIN_POINTS)
    points = [(band, float(control), None) for control in controls]
    points.insert(1, (band, float(controls[0]), TUNE_HOLD_S - TUNE_COUNT_S))
    points.append((band, float(controls[-1]), TUNE_HOLD_S - TUNE_COUNT_S))
    slots = tuning.schedule(points, TUNE_SETTLE_S, TUNE_COUNT_S, first_settle=TUNE_START_S)
    gain_readings, _ = run_slots(bench, slots, "gain")
    for first in (0, len(slots) - 2):
        pairs.append((gain_readings[first], gain_readings[first + 1]))
        bench.progress(f"band {band} at {slots[first].control:.3f} V: {gain_readings[first] / 1e9:.5f} GHz, "
                       f"{gain_readings[first + 1] / 1e9:.5f} GHz 50 ns later")
    gain_readings = [gain_readings[0]] + gain_readings[2:-1]
    middles, slopes = tuning.gains(controls, gain_readings)
    bench.figure("gain_band", band)
    for control, slope in zip(middles, slopes):
        bench.figure(f"gain_{round(control * 1e3)}_mhz_per_v", slope / 1e6)
    bench.figure("gain_mean_mhz_per_v", float(np.mean(slopes)) / 1e6)
    bench.figure("gain_spread_pct", tuning.gain_spread(slopes))

    # reach each side of vmid in band steps at vmid
    centre = float(np.interp(levels["vmid"], controls, gain_readings))
    neighbours = [table[other, middle] for other in (band - 1, band + 1) if 0 <= other < 32]
    step = float(np.mean([abs(value - table[band, middle]) for value in neighbours]))
    bench.figure("vlo_v", levels["vlo"])
    bench.figure("vhi_v", levels["vhi"])
    bench.figure("reach_down_steps", (centre - gain_readings[0]) / step)
    bench.figure("reach_up_steps", (gain_readings[-1] - centre) / step)

    settle = tuning.settle_ppm(pairs)
    bench.figure("settle_ppm", settle)
    bench.figure("tuning_cpu_s", bench.child_cpu_seconds() - started, 4)
    low = np.unravel_index(np.argmin(table), table.shape)
    high = np.unravel_index(np.argmax(table), table.shape)
    return [(int(low[0]), CONTROLS[low[1]], "low"), (int(high[0]), CONTROLS[high[1]], "high")], settle


def chain_figures(bench, band, vctrl, end, sweep):
    figures, _ = bench.run(f"chain_{end}", chain_deck(band, vctrl, TRIM_CODE))
    if figures.get("chain_done") != 1:
        raise RuntimeError("the chain run did not finish")
    time, outp, outn, d2p, d2n, fb = measure.load_table(
        bench.folder / f"chain_{end}" / "chain.txt", ["time", "v(outp)", "v(outn)", "v(d2p)", "v(d2n)", "v(fb)"])
    tank = outp - outn
    f_vco = measure.frequency(time, tank, 0.0, start=CHAIN_SETTLE_S)
    f_div2 = measure.frequency(time, d2p - d2n, 0.0, start=CHAIN_SETTLE_S)
    f_fb = measure.frequency(time, fb, bench.vdd / 2, start=CHAIN_SETTLE_S, minimum_cycles=3)
    edges = measure.crossings(time, tank, 0.0)
    edges = edges[edges >= CHAIN_SETTLE_S]
    start, stop = edges[0], edges[-1]
    inside = (time >= start) & (time <= stop)
    amplitude = (tank[inside].max() - tank[inside].min()) / 2
    vcm = measure.average(time, (outp + outn) / 2, start, stop)
    predicted = cm_predict.steady_state_cm(sweep.vd, sweep.vcm, amplitude)
    bench.figure(f"f_vco_{end}_ghz", f_vco / 1e9, 5)
    bench.figure("div2_ratio", f_vco / f_div2, 5)
    bench.figure(f"fb_ratio_{end}", f_vco / f_fb, 5)
    bench.figure(f"amplitude_{end}_v", amplitude)
    bench.figure(f"vcm_transient_{end}_v", vcm)
    bench.figure(f"vcm_predicted_{end}_v", predicted)
    return predicted, vcm


def main():
    bench = Bench("blocks")
    ends, settle = tuning_figures(bench)
    oxide_figures(bench, OXIDE_TRIM[bench.corner])

    bench.run("cm_sweep", with_trim(ROOT / "benches/cells/vco_cm_sweep.sp"))
    sweep = cm_predict.load_sweep(bench.folder / "cm_sweep" / "cm_sweep.txt")

    pairs = [chain_figures(bench, band, vctrl, end, sweep) for band, vctrl, end in ends]
    worst, _ = cm_predict.worst_error(pairs)
    bench.figure("cm_error_mv", worst)
    bench.figure("blocks_cpu_s", bench.child_cpu_seconds(), 5)
    if settle > SETTLE_LIMIT_PPM:
        raise SystemExit(f"tuning readings moved {settle:.0f} ppm in 50 ns, above {SETTLE_LIMIT_PPM} ppm")


if __name__ == "__main__":
    main()
