#!/usr/bin/env python3
"""Block benches"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from model import cm_predict
from sim import measure, oscillator, tuning
from sim.bench import Bench
from sim.measure import MeasurementError

from benches import jitter
from benches.model_figures import compare_committed, model_figures
from benches.parameters import RESET_TRIM, TRIM_BAND, Collector, parameter_set, trim_search
from benches.ref_spur import ref_spur_figures

ROOT = Path(__file__).resolve().parent.parent
CONTROLS = [0.35, 0.85, 1.4]
TARGET_AMPLITUDE_V = 0.9
AMPLITUDE_TOLERANCE = 0.10
TARGET_FREQUENCY_HZ = 4.00e9
CM_MARGIN_V = 0.05
CHAIN_SETTLE_S = 12e-9

# Last time of the band and chain runs
BAND_STOP_S = 10e-9
CHAIN_STOP_S = 48e-9


TUNE_STEP_S = 5e-12
TUNE_EDGE_S = 100e-12
TUNE_SETTLE_S = 7e-9
TUNE_COUNT_S = 4e-9
TUNE_START_S = 40e-9
TUNE_CONTROL_SETTLE_S = 20e-9

# Extra wait where the two largest bank bits switch off, since an off switch's nodes rise
# through the bled follower with a time constant of about 30 ns
TUNE_OFF_SETTLE_S = {4: 90e-9, 3: 45e-9}
TUNE_HOLD_S = 50e-9
GAIN_POINTS = 10
GAIN_TARGET_HZ = 4.00e9

# Output range, supply step of the pushing runs
OUTPUT_LOW_HZ = 3.84e9
OUTPUT_HIGH_HZ = 4.00e9
PUSHING_STEP_V = 0.01


def with_trim(path, code):
    """A VCO bench deck with its trim code set."""
    text, count = re.subn(r"^(\.param .*\btrim=)\d+", rf"\g<1>{code}", path.read_text(), flags=re.M)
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


def tuning_deck(slots, name, vdd, code):
    """The tuning deck's circuit with band and vctrl stepped through the slots."""
    text = with_trim(ROOT / "benches/cells/vco_tune.sp", code)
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
let {name}_end_s = time[length(time) - 1]
echo {name}_end_s = $&{name}_end_s
.endc
.end
""")
    return "\n".join(lines)


def run_slots(bench, slots, name, code):
    figures, _ = bench.run(name, tuning_deck(slots, name, bench.vdd, code))
    measure.reached(figures, f"{name}_end_s", slots[-1].stop)
    time, outp, outn, vlo, vhi, vmid = measure.load_table(
        bench.folder / name / f"{name}.txt", ["time", "v(outp)", "v(outn)", "v(vlo)", "v(vhi)", "v(vmid)"])
    tank = outp - outn
    readings = [tuning.window_frequency(time, tank, slot.read_from, slot.stop) for slot in slots]
    return readings, {"vlo": vlo[-1], "vhi": vhi[-1], "vmid": vmid[-1]}


def tuning_figures(bench, code):
    """Whole bank table at the power-up search's trim code, as the band search sees it."""

    # one run a control voltage, side by side; bands in Gray order so one bit moves at a time,
    # every other control voltage in reverse; the bank ends are held for a second reading 50 ns
    # after the first at the middle control voltage
    order = [tuning.gray(index) for index in range(32)]

    def turn_run(turn, control):
        points = []
        repeats = []
        previous = None
        for index, band in enumerate(order if turn % 2 == 0 else order[::-1]):
            settle = TUNE_CONTROL_SETTLE_S if index == 0 else None
            for bit, wait in TUNE_OFF_SETTLE_S.items():
                if previous is not None and previous >> bit & 1 and not band >> bit & 1:
                    settle = max(settle or TUNE_SETTLE_S, wait)
            points.append((band, control, settle))
            previous = band
            if control == 0.85 and band in (0, 31):
                repeats.append(len(points) - 1)
                points.append((band, control, TUNE_HOLD_S - TUNE_COUNT_S))
        slots = tuning.schedule(points, TUNE_SETTLE_S, TUNE_COUNT_S, first_settle=TUNE_START_S)
        readings, levels = run_slots(bench, slots, f"tuning_{turn}", code)
        return slots, readings, repeats, levels

    turns = bench.together(*[lambda turn=turn, control=control: turn_run(turn, control)
                             for turn, control in enumerate(CONTROLS)])
    table = np.zeros((32, len(CONTROLS)))
    pairs = []
    for slots, readings, repeats, _ in turns:
        for index, (slot, reading) in enumerate(zip(slots, readings)):
            if index - 1 not in repeats:
                table[slot.band, CONTROLS.index(slot.control)] = reading
        for index in repeats:
            pairs.append((readings[index], readings[index + 1]))
            bench.progress(f"band {slots[index].band} at {slots[index].control} V: {readings[index] / 1e9:.5f} GHz, "
                           f"{readings[index + 1] / 1e9:.5f} GHz 50 ns later")
    levels = turns[-1][3]
    bench.figure("f_min_ghz", table.min() / 1e9, 5)
    bench.figure("f_max_ghz", table.max() / 1e9, 5)
    percent, pair = tuning.least_overlap(table)
    bench.figure("overlap_min_pct", percent)
    bench.progress(f"least overlap between bands {pair[0]} and {pair[1]}")
    bench.figure("tuning_cpu_s", sum(bench.run_cpu[f"tuning_{turn}"] for turn in range(len(CONTROLS))), 4)
    low = np.unravel_index(np.argmin(table), table.shape)
    high = np.unravel_index(np.argmax(table), table.shape)
    ends = [(int(low[0]), CONTROLS[low[1]], "low"), (int(high[0]), CONTROLS[high[1]], "high")]
    return ends, table, pairs, levels


def gain_figures(bench, band, code, table, levels):
    """Gain of the chosen band at the kept trim code over the monitor's window, both ends held for a
    second reading; reach each side of vmid in Hz and the steepest slope."""
    middle = CONTROLS.index(0.85)
    controls = np.linspace(levels["vlo"], levels["vhi"], GAIN_POINTS)
    points = [(band, float(control), None) for control in controls]
    points.insert(1, (band, float(controls[0]), TUNE_HOLD_S - TUNE_COUNT_S))
    points.append((band, float(controls[-1]), TUNE_HOLD_S - TUNE_COUNT_S))
    slots = tuning.schedule(points, TUNE_SETTLE_S, TUNE_COUNT_S, first_settle=TUNE_START_S)
    gain_readings, _ = run_slots(bench, slots, "gain", code)
    pairs = []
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

    # reach each side of vmid in Hz; the table's step is printed only beside the settled one,
    # since its slots read the bands 7 ns after a bank bit switches off
    centre = float(np.interp(levels["vmid"], controls, gain_readings))
    neighbours = [table[other, middle] for other in (band - 1, band + 1) if 0 <= other < 32]
    bench.figure("band_step_table_mhz", float(np.mean([abs(value - table[band, middle]) for value in neighbours])) / 1e6)
    bench.figure("vlo_v", levels["vlo"])
    bench.figure("vhi_v", levels["vhi"])
    reach_hz = {"down": centre - gain_readings[0], "up": gain_readings[-1] - centre}
    bench.figure("gain_cpu_s", bench.run_cpu["gain"], 4)
    return reach_hz, levels["vmid"], pairs, float(np.max(np.abs(slopes)))


def sensitivity_figures(bench, band, code, vmid):
    """Band step, trim pull and supply pushing of the chosen band at vmid, from open-loop counts."""
    collector = Collector(bench, "sensitivity", code)
    collector.values["vmid_v"] = vmid

    # every count side by side, then the figures from the counts kept
    neighbours = [other for other in (band - 1, band + 1) if 0 <= other < 32]
    codes = [other for other in (code - 1, code + 1) if 0 <= other < 16]
    bench.together(*([lambda: collector.count(band)] + [lambda other=other: collector.count(other) for other in neighbours]
                     + [lambda other=other: collector.count(band, trim=other) for other in codes]
                     + [lambda offset=offset: collector.count(band, supply_offset=offset)
                        for offset in (-PUSHING_STEP_V, PUSHING_STEP_V)]))
    bands = {other: collector.count(other) for other in (band - 1, band, band + 1) if 0 <= other < 32}
    step = oscillator.band_step(bands, band)
    bench.figure("band_step_mhz", step / 1e6)
    frequencies = {other: collector.count(band, trim=other) for other in (code - 1, code, code + 1) if 0 <= other < 16}
    pull = oscillator.trim_pull_steps(frequencies, code, step)
    for other, frequency in sorted(frequencies.items()):
        bench.figure(f"f_trim_{other:02d}_ghz", frequency / 1e9, 6)
    bench.figure("trim_pull_steps", pull)
    low = collector.count(band, supply_offset=-PUSHING_STEP_V)
    high = collector.count(band, supply_offset=PUSHING_STEP_V)
    pushing = oscillator.pushing(bench.vdd - PUSHING_STEP_V, low, bench.vdd + PUSHING_STEP_V, high)
    bench.figure("pushing_mhz_per_v", pushing / 1e6)
    return pushing, step, frequencies


def startup_figures(bench, table, codes):
    """Small-signal start-up gain over the bands of the output range at the codes the trim runs at."""
    bands = oscillator.window_bands(table, CONTROLS, OUTPUT_LOW_HZ, OUTPUT_HIGH_HZ)
    bench.progress(f"bands {bands[0]} to {bands[-1]} meet {OUTPUT_LOW_HZ / 1e9:.2f} to "
                   f"{OUTPUT_HIGH_HZ / 1e9:.2f} GHz over the control points")
    text = (ROOT / "benches/cells/vco_startup.sp").read_text()
    text, found_codes = re.subn(r"^(\s*foreach trimcode) .*$", lambda match: match.group(1) + " " + " ".join(
        f"{code:02d}" for code in sorted(set(codes) | {0})), text, flags=re.M)
    text, found_bands = re.subn(r"^(\s*foreach bandcode) .*$", lambda match: match.group(1) + " " + " ".join(
        f"{band:02d}" for band in bands), text, flags=re.M)
    if found_codes != 1 or found_bands != 1:
        raise RuntimeError("vco_startup.sp has no single trim and band loop")
    figures, _ = bench.run("startup", text)
    gains = {}
    for code in sorted(set(codes) | {0}):
        for band in bands:
            name = f"startup_gain_b{band:02d}_t{code:02d}"
            if name not in figures:
                raise RuntimeError(f"the start-up run printed no {name}")
            gains[(band, code)] = figures[name]
    worst, (band, code) = oscillator.worst_gain({key: value for key, value in gains.items() if key[1] in codes})
    bench.progress(f"lowest start-up gain at the trim's codes {sorted(set(codes))}: band {band} code {code}")
    bench.figure("startup_gain", worst)
    lowest, (band, _) = oscillator.worst_gain({key: value for key, value in gains.items() if key[1] == 0})
    bench.progress(f"lowest start-up gain at code 0: band {band}")
    bench.figure("startup_gain_code_0", lowest)


def chosen_band(bench, table):
    """Band nearest the target frequency at the middle control point of the tuning table."""
    middle = table[:, CONTROLS.index(0.85)]
    band = int(np.argmin(np.abs(middle - TARGET_FREQUENCY_HZ)))
    bench.progress(f"trim band {band} at {middle[band] / 1e9:.4f} GHz")
    return band, 0.85


def trim_figures(bench, band, vctrl):
    code, amplitude = trim_search(bench, band, vctrl)
    bench.figure("trim_code", code)
    bench.figure("amplitude_v", amplitude)
    if abs(amplitude - TARGET_AMPLITUDE_V) > AMPLITUDE_TOLERANCE * TARGET_AMPLITUDE_V:
        raise RuntimeError(f"trim code {code} gives {amplitude:.4f} V, outside "
                           f"{TARGET_AMPLITUDE_V} V +-{AMPLITUDE_TOLERANCE:.0%}")
    return code, amplitude


def band_figures(bench, code, vctrl, pairs, tail):
    """Held common mode of every band at its own amplitude with the trim code held."""
    figures, _ = bench.run("bands", with_params(ROOT / "benches/cells/vco_cm_tran.sp", trim=code, vc=vctrl))
    for band in range(32):
        measure.reached(figures, f"band_{band:02d}_end_s", BAND_STOP_S)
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
    return low, high


def chain_figures(bench, end, trim_amplitude, sweep, pairs, tail):
    """Common mode of the chain's transient at one bank end against its prediction at the
    transient's own amplitude, and beside it at the trimmed amplitude if one is given."""
    time, outp, outn, d2p, d2n, fb = measure.load_table(
        bench.folder / "chain" / f"chain_{end}.txt", ["time", "v(outp)", "v(outn)", "v(d2p)", "v(d2n)", "v(fb)"])
    tank = outp - outn
    f_vco = measure.frequency(time, tank, 0.0, start=CHAIN_SETTLE_S)
    f_div2 = measure.frequency(time, d2p - d2n, 0.0, start=CHAIN_SETTLE_S)
    f_fb = measure.frequency(time, fb, bench.vdd / 2, start=CHAIN_SETTLE_S, minimum_cycles=3)

    # amplitude and common mode over the same whole cycles of this run
    amplitude, start, stop = measure.cycle_amplitude(time, tank, 0.0, start=CHAIN_SETTLE_S)
    vcm = measure.average(time, (outp + outn) / 2, start, stop)
    plain = cm_predict.steady_state_cm(sweep.vd, sweep.vcm, amplitude)
    predicted, _ = cm_predict.held_steady_state_cm(pairs, tail, amplitude)
    bench.figure(f"f_vco_{end}_ghz", f_vco / 1e9, 5)
    bench.figure(f"fb_ratio_{end}", f_vco / f_fb, 5)
    bench.figure(f"amplitude_{end}_v", amplitude)
    bench.figure(f"vcm_transient_{end}_v", vcm)
    bench.figure(f"vcm_plain_{end}_v", plain)
    bench.figure(f"vcm_predicted_{end}_v", predicted)
    if trim_amplitude is not None:
        at_trim, _ = cm_predict.held_steady_state_cm(pairs, tail, trim_amplitude)
        bench.figure(f"vcm_predicted_trim_amplitude_{end}_v", at_trim)
    return (predicted, vcm), f_vco / f_div2


def cm_sweep(bench, code):
    """DC sweeps of the core at the trimmed code, its tail reference at the bias block's current."""
    bias_figures, _ = bench.run("reference", (ROOT / "benches/cells/bias_levels.sp").read_text())
    reference = bias_figures.get("ibias_vco_ua")
    if reference is None or not 0 < reference < 1000:
        raise RuntimeError(f"the bias run gave no oscillator reference current ({reference})")
    bench.figure("ibias_vco_ua", reference)
    figures, _ = bench.run("cm_sweep", with_params(ROOT / "benches/cells/vco_cm_sweep.sp", trim=code,
                                                   reference=f"{reference * 1e-6:.6g}"))
    folder = bench.folder / "cm_sweep"
    sweep = cm_predict.load_sweep(folder / "cm_sweep.txt")
    pairs = cm_predict.load_pairs(folder / "cm_pairs.txt")
    written = cm_predict.read_columns(folder / "cm_pairs.txt", ["vd"])["vd"].size
    if figures.get("held_points") != written:
        raise RuntimeError(f"the common-mode sweep wrote {written} held points, "
                           f"and its run printed {figures.get('held_points')}")
    return sweep, pairs, cm_predict.load_tail(folder / "cm_tail.txt")


def chain_ends(bench, code, ends, trim_amplitude, sweep, pairs, tail):
    """Chain transient at both bank ends, each end given as band, vctrl and name; prints the worst
    common-mode error and divide-by-two ratio."""
    (low_band, low_vctrl, _), (high_band, high_vctrl, _) = ends
    chain, _ = bench.run("chain", with_params(ROOT / "benches/chain.sp", trim=code, low_band=low_band,
                                              low_vctrl=low_vctrl, high_band=high_band, high_vctrl=high_vctrl))
    measure.reached(chain, "chain_end_s", CHAIN_STOP_S)
    results = [chain_figures(bench, end, trim_amplitude, sweep, pairs, tail) for _, _, end in ends]
    worst, _ = cm_predict.worst_error([pair for pair, _ in results])
    bench.figure("cm_error_mv", worst)
    bench.figure("div2_ratio", max((ratio for _, ratio in results), key=lambda ratio: abs(ratio - 2)), 5)


def div2_figures(bench, low, high):
    figures, _ = bench.run("div2_cm", with_params(ROOT / "benches/cells/div2_cm.sp", cm_low=f"{low:.4f}",
                                                  cm_high=f"{high:.4f}"))
    for end in ("low", "high"):
        ratios = []
        for frequency in (3200, 4800):
            case = f"cm_{end}_f{frequency}"
            name = f"div2_ratio_{case}"
            for printed in (name, f"div2_stop_{case}_s"):
                if printed not in figures:
                    raise RuntimeError(f"the divide-by-two run printed no {printed}")
            measure.reached(figures, f"div2_end_{case}_s", figures[f"div2_stop_{case}_s"])
            ratios.append(figures[name])
        bench.figure(f"div2_ratio_cm_{end}", max(ratios, key=lambda ratio: abs(ratio - 2)), 5)


def main():
    bench = Bench("blocks")

    # Trim at the reset band, then the bank table at that code, as the band search sees it
    power_up, power_up_amplitude = trim_search(bench, TRIM_BAND, CONTROLS[1], step="trim_power_up")
    bench.figure("trim_power_up_code", power_up)
    bench.figure("amplitude_power_up_v", power_up_amplitude)
    ends, table, pairs, levels = tuning_figures(bench, power_up)

    # Retrim at the chosen band; every figure below is at the kept code
    trim_band, trim_vctrl = chosen_band(bench, table)
    code, amplitude = trim_figures(bench, trim_band, trim_vctrl)

    # The runs at the kept code side by side, each waiting only on what it reads
    def sensitivity_and_model():
        pushing, step, trim_frequencies = sensitivity_figures(bench, trim_band, code, levels["vmid"])

        # Run the loop model on this corner's own block benches
        values = parameter_set(bench, trim_band, code, CONTROLS, table, table_trim=power_up,
                               trim_frequencies=trim_frequencies)
        return pushing, step, values

    def common_mode():
        # Sweep the core at the trimmed code, its tail reference at the bias block's current
        sweep, pairs, tail = cm_sweep(bench, code)

        # Predict every band, then check the divider at both ends of the range; run the chain at
        # both bank ends and compare each with the prediction at its own amplitude
        bench.together(lambda: div2_figures(bench, *band_figures(bench, code, trim_vctrl, pairs, tail)),
                       lambda: chain_ends(bench, code, ends, amplitude, sweep, pairs, tail))

    (pushing, step, values), (reach_hz, vmid, gain_pairs, steepest_gain), *_ = bench.together(
        sensitivity_and_model, lambda: gain_figures(bench, trim_band, code, table, levels),
        lambda: startup_figures(bench, table, {RESET_TRIM, power_up, code}), common_mode)
    bench.figure("settle_ppm", tuning.settle_ppm(pairs + gain_pairs))
    reach = {side: value / step for side, value in reach_hz.items()}
    bench.figure("reach_down_steps", reach["down"])
    bench.figure("reach_up_steps", reach["up"])
    if jitter.specified(bench.process, bench.vdd, bench.temperature):
        # An estimate that cannot run prints no jitter, so its rows fail as not measured
        try:
            jitter.estimate(bench, values, trim_band, code)
        except MeasurementError as error:
            bench.progress(f"no jitter estimate: {error}")
    else:
        bench.progress("no jitter estimate: the specification sets jitter at the typical process, 1.8 V and 27 C")
    margin, side = oscillator.reach_margin_steps(reach["down"], reach["up"], values["drift_hz"], pushing, step)
    bench.progress(f"least reach margin on the {side} side: reach less {oscillator.SEARCH_RESIDUAL_STEPS} step, "
                   f"the drift and the pushing over {oscillator.SUPPLY_SPAN_V} V")
    bench.figure("reach_margin_steps", margin)
    model_figures(bench, values)
    compare_committed(bench, values)

    # Reference spur through the steepest gain in the window, the worst case
    ref_spur_figures(bench, steepest_gain, values)
    bench.figure("blocks_cpu_s", bench.child_cpu_seconds(), 5)


if __name__ == "__main__":
    main()
