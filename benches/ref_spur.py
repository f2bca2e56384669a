#!/usr/bin/env python3
"""Reference spur from the pump bench"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import measure, ngspice
from sim.loop_measure import pump_gain, with_params
from sim.measure import MeasurementError
from sim.spur import sideband_dbc, tone_amplitude

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/ref_spur.sp"
COMMITTED = ROOT / "model/corners.json"

REFERENCE_HZ = 125e6
TONE_START_S = 32e-9
TONE_PERIODS = 8
LOGIC_DIVIDE = 2
OFFSET_COUNT = 3
OFFSET_TOLERANCE_S = 0.01e-12

# Leakage is worst hot, so the spur run is at 125 C at every corner
TEMPERATURE_C = 125

# The kit draws its mismatch in an order set by the whole netlist, so a seed gives this deck
# its own sample and not the pfdcp sample of the same number. These are the seeds, of the
# pfdcp bench's 1 to 12, with the highest spur in this deck (make spur-seeds, committed gain,
# recorded in doc/spur_seeds.txt).
WORST_SEEDS = {"tt": 10, "ss": 3, "ff": 10}
SEEDS = range(1, 13)


def mismatch_header(text, seed, temperature=TEMPERATURE_C):
    """A corner's model header with mismatch on, the given seed and temperature."""
    for pattern, line in ((r"^\.param MC_MM_SWITCH=0[ \t]*$", ".param MC_MM_SWITCH=1"),
                          (r"^\.option seed=\d+[ \t]*$", f".option seed={seed}"),
                          (r"^\.temp [-+.0-9eE]+[ \t]*$", f".temp {temperature}")):
        text, count = re.subn(pattern, line, text, flags=re.M)
        if count != 1:
            raise MeasurementError(f"the model header has {count} lines matching {pattern}, not one")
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


def ref_spur_figures(bench, gain_hz_per_v, values, seed=None):
    """Spur at the reference frequency through the given oscillator gain, at the corner's worst seed
    unless a seed is given."""
    started = bench.child_cpu_seconds()
    process = bench.corner.partition("_")[0]
    if seed is None:
        if process not in WORST_SEEDS:
            raise MeasurementError(f"no worst seed for corner {bench.corner}")
        seed = WORST_SEEDS[process]
    if seed not in SEEDS:
        raise MeasurementError(f"seed {seed} is not one of the pfdcp bench's {SEEDS.start} to {SEEDS.stop - 1}")
    bench.progress(f"reference spur at seed {seed}, {TEMPERATURE_C} C")

    # write the run's own header with mismatch on
    source = Path(bench.header).read_text() if bench.header else ngspice.corner_header(bench.corner)
    folder = bench.folder / "ref_spur"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "mismatch_header.spice"
    header.write_text(mismatch_header(source, seed))

    # find the lock offset and read vctrl on transistors
    stop = TONE_START_S + TONE_PERIODS / REFERENCE_HZ
    text = with_params(DECK.read_text(), {"c2": float(values["c2_f"]), "tref": 1 / REFERENCE_HZ,
                                          "tspur": stop})
    figures, _ = bench.run("ref_spur", text, header=header)
    measure.reached(figures, "ref_spur_end_s", stop)
    offset = lock_offset(figures)
    (vmid,) = required(figures, "ref_spur_vmid_v")
    bench.progress(f"vmid {vmid:.4f} V at {TEMPERATURE_C} C, lock offset {offset * 1e12:.2f} ps")

    # tone over whole reference periods after the settling, through the steepest gain in the window
    time, vctrl = measure.load_table(folder / "ref_spur.txt", ["time", "v(vctrl)"])
    amplitude, spur = reference_spur(time, vctrl, gain_hz_per_v)
    bench.progress(f"125 MHz term over {TONE_PERIODS} periods from {TONE_START_S * 1e9:.0f} ns, "
                   f"gain {gain_hz_per_v / 1e6:.1f} MHz/V")
    bench.figure("ref_spur_seed", seed)
    bench.figure("ref_spur_offset_ps", offset * 1e12)
    bench.figure("ref_tone_mv", amplitude * 1e3)
    bench.figure("ref_spur_gain_mhz_per_v", gain_hz_per_v / 1e6)
    bench.figure("ref_spur_dbc", spur)
    bench.figure("ref_spur_cpu_s", bench.child_cpu_seconds() - started, 4)


def main():
    from model import parameters as parameter_set
    from sim.bench import Bench
    from sim.spur import largest_slope

    # run alone with the committed gain and shunt, at the worst seed or the one given
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("--seed", type=int)
    options = arguments.parse_args()
    bench = Bench("ref_spur")
    committed = parameter_set.load(COMMITTED, bench.corner.partition("_")[0])
    gain = largest_slope(committed.tuning_vctrl_v, committed.tuning_frequency_hz,
                         committed.vctrl_low_v, committed.vctrl_high_v)
    bench.progress(f"gain and shunt from {COMMITTED.name}")
    ref_spur_figures(bench, gain, committed.as_dict(), seed=options.seed)


if __name__ == "__main__":
    main()
