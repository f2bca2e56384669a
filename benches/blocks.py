#!/usr/bin/env python3
"""Block benches"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from model import cm_predict
from sim import measure, ngspice, tuning
from sim.bench import Bench

ROOT = Path(__file__).resolve().parent.parent
CONTROLS = (0.4, 0.85, 1.3)
TRIM_CODE = 4
TARGET_AMPLITUDE_V = 0.9
AMPLITUDE_TOLERANCE = 0.10
TARGET_FREQUENCY_HZ = 4.00e9
CM_MARGIN_V = 0.05
CHAIN_SETTLE_S = 12e-9


def read_points(figures, pattern):
    """Figures named f_bNN_vK_ghz as an array of bands by control points."""
    points = {}
    for name, value in figures.items():
        match = re.fullmatch(pattern, name)
        if match:
            points[(int(match.group(1)), int(match.group(2)))] = value
    bands = sorted({band for band, _ in points})
    controls = sorted({control for _, control in points})
    if len(points) != len(bands) * len(controls):
        raise RuntimeError("the tuning run misses points")
    return bands, np.array([[points[(band, control)] for control in controls] for band in bands]) * 1e9


def with_trim(path):
    """A VCO bench deck with its trim code set to the one of this bench."""
    text, count = re.subn(r"^(\.param .*\btrim=)\d+", rf"\g<1>{TRIM_CODE}", path.read_text(), flags=re.M)
    if count != 1:
        raise RuntimeError(f"{path} has no single trim parameter")
    return text


def with_params(path, **values):
    """A deck with some of its .param values replaced."""
    text = path.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"^(\.param .*\b{name}=)[-+.0-9eE]+", rf"\g<1>{value}", text, flags=re.M)
        if count != 1:
            raise RuntimeError(f"{path} has no single parameter {name}")
    return text


def tuning_figures(bench):
    figures, _ = bench.run("tuning", with_trim(ROOT / "benches/cells/vco_tune.sp"))
    bands, table = read_points(figures, r"f_b(\d+)_v(\d)_ghz")
    bench.figure("f_min_ghz", table.min() / 1e9, 5)
    bench.figure("f_max_ghz", table.max() / 1e9, 5)
    percent, pair = tuning.least_overlap(table)
    bench.figure("overlap_min_pct", percent)
    bench.progress(f"least overlap between bands {bands[pair[0]]} and {bands[pair[1]]}")
    for end in ("low", "mid", "high"):
        name = f"kvco_{end}_mhz_per_v"
        if name not in figures:
            raise RuntimeError(f"the tuning run printed no {name}")
        bench.figure(f"gain_{end}_mhz_per_v", figures[name])
    low = np.unravel_index(np.argmin(table), table.shape)
    high = np.unravel_index(np.argmax(table), table.shape)
    return [(bands[low[0]], CONTROLS[low[1]], "low"), (bands[high[0]], CONTROLS[high[1]], "high")]


def chosen_band(bench):
    """Band nearest the target frequency at the middle control point of the tuning run."""
    log = bench.folder / "tuning" / "deck.log"
    if not log.is_file():
        raise RuntimeError(f"no tuning log at {log}")
    bands, table = read_points(ngspice.parse_figures(log.read_text(errors="replace")), r"f_b(\d+)_v(\d)_ghz")
    middle = table[:, 1]
    index = int(np.argmin(np.abs(middle - TARGET_FREQUENCY_HZ)))
    bench.progress(f"trim band {bands[index]} at {middle[index] / 1e9:.4f} GHz")
    return bands[index], CONTROLS[1]


def trim_figures(bench, band, vctrl):
    figures, _ = bench.run("trim", with_params(ROOT / "benches/trim.sp", band=band, vctrl=vctrl))
    for name in ("trim_code", "amplitude_v"):
        if name not in figures:
            raise RuntimeError(f"the trim run printed no {name}")
    for weight in (8, 4, 2, 1):
        code = figures.get(f"trim_step_{weight}_code")
        high = figures.get(f"trim_step_{weight}_amp_high")
        if code is None or high is None:
            raise RuntimeError(f"the trim search has no step of weight {weight}")
        bench.progress(f"trim step {weight}: code {code:.0f}, amp_high {high:.2f} V, "
                       f"vpk {figures[f'trim_step_{weight}_vpk_v']:.4f} V, "
                       f"vref {figures[f'trim_step_{weight}_vref_v']:.4f} V, "
                       f"amplitude {figures[f'trim_step_{weight}_amplitude_v']:.4f} V")
    code, amplitude = int(figures["trim_code"]), figures["amplitude_v"]
    bench.figure("trim_code", code)
    bench.figure("amplitude_v", amplitude)
    if abs(amplitude - TARGET_AMPLITUDE_V) > AMPLITUDE_TOLERANCE * TARGET_AMPLITUDE_V:
        raise RuntimeError(f"trim code {code} gives {amplitude:.4f} V, outside "
                           f"{TARGET_AMPLITUDE_V} V +-{AMPLITUDE_TOLERANCE:.0%}")
    return code, amplitude


def band_figures(bench, code, vctrl, pairs, tail):
    """Held common mode of every band at its own amplitude with the trim code held."""
    figures, _ = bench.run("bands", with_params(ROOT / "benches/cells/vco_cm_tran.sp", trim=code, vc=vctrl))
    if figures.get("bands_done") != 1:
        raise RuntimeError("the band run did not finish")
    amplitudes, predicted = {}, {}
    for band in range(32):
        name = f"amp_diff_peak_b{band:02d}_v"
        if name not in figures:
            raise RuntimeError(f"the band run printed no {name}")
        amplitudes[band] = figures[name]
        predicted[band], _ = cm_predict.held_steady_state_cm(pairs, tail, amplitudes[band])
        bench.figure(f"amplitude_b{band:02d}_v", amplitudes[band])
        bench.figure(f"vcm_predicted_b{band:02d}_v", predicted[band])
    low, low_band, high, high_band = cm_predict.band_range(predicted)
    bench.progress(f"predicted common mode {low:.4f} V at band {low_band} to {high:.4f} V at band {high_band}")
    bench.figure("vcm_predicted_min_v", low)
    bench.figure("vcm_predicted_max_v", high)
    bench.figure("div2_design_low_v", low - CM_MARGIN_V)
    bench.figure("div2_design_high_v", high + CM_MARGIN_V)
    return amplitudes, low, high


def chain_figures(bench, end, amplitude, trim_amplitude, sweep, pairs, tail):
    time, outp, outn, d2p, d2n, fb = measure.load_table(
        bench.folder / "chain" / f"chain_{end}.txt", ["time", "v(outp)", "v(outn)", "v(d2p)", "v(d2n)", "v(fb)"])
    tank = outp - outn
    f_vco = measure.frequency(time, tank, 0.0, start=CHAIN_SETTLE_S)
    f_div2 = measure.frequency(time, d2p - d2n, 0.0, start=CHAIN_SETTLE_S)
    f_fb = measure.frequency(time, fb, bench.vdd / 2, start=CHAIN_SETTLE_S, minimum_cycles=3)
    edges = measure.crossings(time, tank, 0.0)
    edges = edges[edges >= CHAIN_SETTLE_S]
    start, stop = edges[0], edges[-1]
    inside = (time >= start) & (time <= stop)
    transient_amplitude = (tank[inside].max() - tank[inside].min()) / 2
    vcm = measure.average(time, (outp + outn) / 2, start, stop)
    plain = cm_predict.steady_state_cm(sweep.vd, sweep.vcm, amplitude)
    predicted, _ = cm_predict.held_steady_state_cm(pairs, tail, amplitude)
    at_trim, _ = cm_predict.held_steady_state_cm(pairs, tail, trim_amplitude)
    bench.figure(f"f_vco_{end}_ghz", f_vco / 1e9, 5)
    bench.figure(f"fb_ratio_{end}", f_vco / f_fb, 5)
    bench.figure(f"amplitude_{end}_v", transient_amplitude)
    bench.figure(f"vcm_transient_{end}_v", vcm)
    bench.figure(f"vcm_plain_{end}_v", plain)
    bench.figure(f"vcm_predicted_{end}_v", predicted)
    bench.figure(f"vcm_predicted_trim_amplitude_{end}_v", at_trim)
    return (predicted, vcm), f_vco / f_div2


def div2_figures(bench, low, high):
    figures, _ = bench.run("div2_cm", with_params(ROOT / "benches/cells/div2_cm.sp", cm_low=f"{low:.4f}",
                                                  cm_high=f"{high:.4f}"))
    if figures.get("div2_cm_done") != 1:
        raise RuntimeError("the divide-by-two run did not finish")
    for end in ("low", "high"):
        ratios = []
        for frequency in (3200, 4800):
            name = f"div2_ratio_cm_{end}_f{frequency}"
            if name not in figures:
                raise RuntimeError(f"the divide-by-two run printed no {name}")
            ratios.append(figures[name])
        bench.figure(f"div2_ratio_cm_{end}", max(ratios, key=lambda ratio: abs(ratio - 2)), 5)


def main():
    bench = Bench("blocks")
    ends = tuning_figures(bench)
    trim_band, trim_vctrl = chosen_band(bench)
    code, amplitude = trim_figures(bench, trim_band, trim_vctrl)

    # Sweep the core at the trimmed code
    bench.run("cm_sweep", with_params(ROOT / "benches/cells/vco_cm_sweep.sp", trim=code))
    folder = bench.folder / "cm_sweep"
    sweep = cm_predict.load_sweep(folder / "cm_sweep.txt")
    pairs = cm_predict.load_pairs(folder / "cm_pairs.txt")
    tail = cm_predict.load_tail(folder / "cm_tail.txt")

    # Predict every band, then check the divider at both ends of the range
    amplitudes, low, high = band_figures(bench, code, trim_vctrl, pairs, tail)
    div2_figures(bench, low, high)

    # Run the chain at both bank ends and compare each with its band's prediction
    (low_band, low_vctrl, _), (high_band, high_vctrl, _) = ends
    chain, _ = bench.run("chain", with_params(ROOT / "benches/chain.sp", trim=code, low_band=low_band,
                                              low_vctrl=low_vctrl, high_band=high_band, high_vctrl=high_vctrl))
    if chain.get("chain_done") != 1:
        raise RuntimeError("the chain run did not finish")
    results = [chain_figures(bench, end, amplitudes[band], amplitude, sweep, pairs, tail)
               for band, _, end in ends]
    worst, _ = cm_predict.worst_error([pair for pair, _ in results])
    bench.figure("cm_error_mv", worst)
    bench.figure("div2_ratio", max((ratio for _, ratio in results), key=lambda ratio: abs(ratio - 2)), 5)
    bench.figure("blocks_cpu_s", bench.child_cpu_seconds(), 5)


if __name__ == "__main__":
    main()
