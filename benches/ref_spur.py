"""Reference spur from the pump bench"""

import math
import re
from pathlib import Path

from sim import measure, ngspice
from sim.loop_measure import pump_gain, with_params
from sim.measure import MeasurementError
from sim.spur import sideband_dbc, tone_amplitude, tone_phasor

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/ref_spur.sp"

REFERENCE_HZ = 125e6
TONE_START_S = 32e-9
TONE_PERIODS = 8
LOGIC_DIVIDE = 2
OFFSET_COUNT = 3
OFFSET_TOLERANCE_S = 0.01e-12

# Leakage is worst hot, so the spur run is at 125 C at every corner
TEMPERATURE_C = 125

# The kit draws its mismatch in an order set by the whole netlist, so these are this deck's own
# samples and not the pfdcp samples of the same numbers
SEEDS = range(1, 13)

# Screening window, and the first seed's second offset for the slopes
SCREEN_START_S = 8e-9
SCREEN_PERIODS = 4
SLOPE_OFFSET_S = -10e-12

# The screening came within -1.7 to +1.1 % of the full runs at tt and ranked their four highest
# seeds in order. Every seed screened within 2 % of the highest gets a full run, and a screening
# more than 5 % off a full run fails the bench.
RANK_BAND = 0.02
SCREEN_AGREEMENT = 0.05
SCREEN_RUNS = 3


def mismatch_header(text, temperature=TEMPERATURE_C):
    """A corner's model header with mismatch on, no seed and the given temperature.

    The deck sets the seed before every reset, so the header must not reset it to its own.
    """
    for pattern, line in ((r"^\.param MC_MM_SWITCH=0[ \t]*$", ".param MC_MM_SWITCH=1"),
                          (r"^\.option seed=\d+[ \t]*$", "* seed set by the deck"),
                          (r"^\.temp [-+.0-9eE]+[ \t]*$", f".temp {temperature}")):
        text, count = re.subn(pattern, line, text, flags=re.M)
        if count != 1:
            raise MeasurementError(f"the model header has {count} lines matching {pattern}, not one")
    return text


def spur_deck(values, screen=(), full=()):
    """The spur deck with the run's vctrl shunt, screening the seeds in screen and running those in full;
    the first of SEEDS also runs with fb early for the slopes, if it is screened."""
    stop = TONE_START_S + TONE_PERIODS / REFERENCE_HZ
    text = with_params(DECK.read_text(), {"c2": float(values["c2_f"]), "tref": 1 / REFERENCE_HZ, "tspur": stop,
                                          "tscreen": SCREEN_START_S + SCREEN_PERIODS / REFERENCE_HZ,
                                          "tslope": SLOPE_OFFSET_S, "slopeseed": SEEDS[0]})
    for name, seeds in (("screen_seeds", screen), ("spur_seeds", full)):
        text, count = re.subn(rf"^set {name} = \(.*\)$", f"set {name} = ( {' '.join(str(seed) for seed in seeds)} )",
                              text, flags=re.M)
        if count != 1:
            raise MeasurementError(f"the spur deck has {count} seed lists {name}, not one")
    return text


def lock_offset(figures):
    """The deck's lock offset, checked against the zero of its own charges per cycle."""
    points, _ = required(figures, "offset_points", "lock_offset_s")
    if points != OFFSET_COUNT:
        raise MeasurementError(f"the spur deck ran {points:.0f} offsets, not {OFFSET_COUNT}")
    offsets = required(figures, *[f"offset_{index}_s" for index in range(OFFSET_COUNT)])
    charges = required(figures, *[f"charge_{index}_c" for index in range(OFFSET_COUNT)])
    _, zero = pump_gain(offsets, charges)
    if abs(zero - figures["lock_offset_s"]) > OFFSET_TOLERANCE_S:
        raise MeasurementError(f"the deck's lock offset {figures['lock_offset_s'] * 1e12:.3f} ps is not the "
                               f"charges' zero {zero * 1e12:.3f} ps")
    return zero


def required(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)} in the spur run")
    return [figures[name] for name in names]


def reference_spur(time, vctrl, gain_hz_per_v):
    """Tone on vctrl at the reference frequency and its sideband at the oscillator through the gain."""
    amplitude = tone_amplitude(time, vctrl, REFERENCE_HZ, TONE_START_S, TONE_PERIODS, drift_periods=LOGIC_DIVIDE)
    return amplitude, sideband_dbc(gain_hz_per_v, amplitude, REFERENCE_HZ)


def screen_tone(time, vctrl):
    """Complex tone at the reference frequency over the screening window."""
    return tone_phasor(time, vctrl, REFERENCE_HZ, SCREEN_START_S, SCREEN_PERIODS, drift_periods=LOGIC_DIVIDE)


def locked_tones(charges, tones, slope_seed, slope_offset, slope_charge, slope_tone):
    """Tone at each seed's lock offset, from its charge and tone in phase and the slopes of one seed.

    charges and tones hold each seed's charge per cycle and complex tone with fb in phase. The
    slope seed's run with fb slope_offset late gives the pump current and the tone's change with
    the offset. Returns the predicted tone amplitude and lock offset of each seed.
    """
    if not charges or set(charges) != set(tones) or slope_seed not in charges:
        raise MeasurementError("every screened seed needs a charge and a tone, the slope seed among them")
    numbers = list(charges.values()) + [abs(tone) for tone in tones.values()] + [slope_offset, slope_charge, abs(slope_tone)]
    if not all(math.isfinite(number) for number in numbers) or slope_offset == 0:
        raise MeasurementError("a screening charge, tone or offset is not a finite number")
    current = (slope_charge - charges[slope_seed]) / slope_offset
    if not current > 0:
        raise MeasurementError("the pump charge does not rise with the fb delay in the screening")
    tone_slope = (slope_tone - tones[slope_seed]) / slope_offset
    predicted = {}
    for seed in sorted(charges):
        lock = -charges[seed] / current
        predicted[seed] = (abs(tones[seed] + lock * tone_slope), lock)
    return predicted


def ranked(predicted, band=RANK_BAND):
    """Seeds whose predicted tone is within band of the highest, highest first; equal tones by seed."""
    if not predicted or not all(math.isfinite(value) and value > 0 for value in predicted.values()):
        raise MeasurementError("no screened tones, or one that is not a positive number")
    order = sorted(predicted, key=lambda seed: (-predicted[seed], seed))
    top = predicted[order[0]]
    return [seed for seed in order if predicted[seed] >= (1 - band) * top]


def screen(bench, header, values):
    """Screen every seed, in SCREEN_RUNS runs side by side, and predict its tone at lock. Each seed
    draws its mismatch afresh from its own number, so a seed screens alike in any run."""
    started = bench.child_cpu_seconds()
    seeds = list(SEEDS)
    groups = [seeds[index::SCREEN_RUNS] for index in range(SCREEN_RUNS)]
    runs = bench.together(*[lambda index=index, group=group: bench.run(
        f"ref_spur_screen_{index}", spur_deck(values, screen=group), header=header) for index, group in enumerate(groups)])
    stop = SCREEN_START_S + SCREEN_PERIODS / REFERENCE_HZ
    charges, tones = {}, {}
    for index, (group, (figures, _)) in enumerate(zip(groups, runs)):
        folder = bench.folder / f"ref_spur_screen_{index}"
        (count,) = required(figures, "screened_seeds")
        if count != len(group):
            raise MeasurementError(f"screening run {index} ran {count:.0f} seeds, not {len(group)}")
        for seed in group:
            measure.reached(figures, f"screen_end_s{seed}_s", stop)
            (charges[seed],) = required(figures, f"screen_charge_s{seed}_c")
            tones[seed] = screen_tone(*measure.load_table(folder / f"screen_s{seed}.txt", ["time", "v(vctrl)"]))
        if seeds[0] in group:
            slope_figures, slope_folder = figures, folder
        elif "slope_seed" in figures:
            raise MeasurementError(f"screening run {index} ran a slope without the slope seed")
    slope_seed, slope_offset, slope_charge = required(slope_figures, "slope_seed", "slope_offset_s", "slope_charge_c")
    measure.reached(slope_figures, "slope_end_s", stop)
    if slope_seed != seeds[0] or not math.isclose(slope_offset, SLOPE_OFFSET_S):
        raise MeasurementError(f"the slope run was at seed {slope_seed:.0f} and {slope_offset * 1e12:g} ps")
    slope_tone = screen_tone(*measure.load_table(slope_folder / "screen_slope.txt", ["time", "v(vctrl)"]))
    predicted = locked_tones(charges, tones, seeds[0], slope_offset, slope_charge, slope_tone)
    for seed, (amplitude, lock) in predicted.items():
        bench.progress(f"seed {seed}: lock near {lock * 1e12:+.2f} ps, tone {amplitude * 1e3:.4f} mV predicted")
        bench.figure(f"ref_screen_tone_s{seed:02d}_mv", amplitude * 1e3)
    bench.figure("ref_screen_cpu_s", bench.child_cpu_seconds() - started, 4)
    return {seed: amplitude for seed, (amplitude, _) in predicted.items()}


def full_run(bench, header, values, seed):
    """Lock offset and tone of one seed, from the deck's charges at three offsets and its run at lock."""
    step = f"ref_spur_s{seed:02d}"
    stop = TONE_START_S + TONE_PERIODS / REFERENCE_HZ
    figures, _ = bench.run(step, spur_deck(values, full=[seed]), header=header)
    measure.reached(figures, "ref_spur_end_s", stop)
    (ran,) = required(figures, "spur_seed")
    if ran != seed:
        raise MeasurementError(f"the full spur run was at seed {ran:.0f}, not {seed}")
    offset = lock_offset(figures)
    (vmid,) = required(figures, "ref_spur_vmid_v")
    bench.progress(f"seed {seed}: vmid {vmid:.4f} V at {TEMPERATURE_C} C, lock offset {offset * 1e12:.2f} ps")
    time, vctrl = measure.load_table(bench.folder / step / "ref_spur.txt", ["time", "v(vctrl)"])
    return offset, time, vctrl


def ref_spur_figures(bench, gain_hz_per_v, values):
    """Spur at the reference frequency through the given oscillator gain, at the worst of the seeds."""
    started = bench.child_cpu_seconds()
    bench.progress(f"reference spur over seeds {SEEDS.start} to {SEEDS.stop - 1}, {TEMPERATURE_C} C")

    # write the run's own header with mismatch on
    source = Path(bench.header).read_text() if bench.header else ngspice.corner_header(bench.corner)
    folder = bench.folder / "ref_spur"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "mismatch_header.spice"
    header.write_text(mismatch_header(source))

    # screen every seed, then run the highest in full
    predicted = screen(bench, header, values)
    candidates = ranked(predicted)
    bench.progress(f"full runs at seed {', '.join(str(seed) for seed in candidates)}, within {RANK_BAND:.0%} "
                   f"of the highest predicted tone")
    results, errors = {}, []
    runs = bench.together(*[lambda seed=seed: full_run(bench, header, values, seed) for seed in candidates])
    for seed, (offset, time, vctrl) in zip(candidates, runs):
        amplitude, spur = reference_spur(time, vctrl, gain_hz_per_v)
        in_window = tone_amplitude(time, vctrl, REFERENCE_HZ, SCREEN_START_S, SCREEN_PERIODS,
                                   drift_periods=LOGIC_DIVIDE)
        errors.append(predicted[seed] / in_window - 1)
        bench.progress(f"seed {seed}: tone {amplitude * 1e3:.4f} mV, {errors[-1]:+.2%} predicted over the "
                       f"screening window")
        results[seed] = (amplitude, spur, offset)
    error = max(abs(value) for value in errors)
    bench.figure("ref_screen_error_pct", error * 100)
    if error > SCREEN_AGREEMENT:
        raise MeasurementError(f"the screening is {error:.1%} off a full run, more than {SCREEN_AGREEMENT:.0%}, "
                               f"so its ranking cannot be trusted")

    # tone over whole reference periods after the settling, through the steepest gain in the window
    seed = max(sorted(results), key=lambda key: results[key][0])
    amplitude, spur, offset = results[seed]
    bench.progress(f"125 MHz term over {TONE_PERIODS} periods from {TONE_START_S * 1e9:.0f} ns, "
                   f"gain {gain_hz_per_v / 1e6:.1f} MHz/V")
    bench.figure("ref_spur_seed", seed)
    bench.figure("ref_spur_offset_ps", offset * 1e12)
    bench.figure("ref_tone_mv", amplitude * 1e3)
    bench.figure("ref_spur_gain_mhz_per_v", gain_hz_per_v / 1e6)
    bench.figure("ref_spur_dbc", spur)
    bench.figure("ref_spur_cpu_s", bench.child_cpu_seconds() - started, 4)
