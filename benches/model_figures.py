"""Loop model figures from the block benches"""

import json
import math
from pathlib import Path

from model import analysis
from model import parameters as parameter_set

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "model/corners.json"
TOLERANCE = 0.05

# Scale of a parameter whose value can sit near zero: 5 % of the span it is measured over
SCALES = {"pump_offset_s": 100e-12, "dead_zone_s": 100e-12}
IGNORED = {"corner", "failures"}


def differences(fresh, committed, tolerance=TOLERANCE):
    """Names and sizes of the parameters of a fresh set that differ from the committed set by more than tolerance.

    Numbers and lists of numbers are compared element by element, relative to the committed
    value, or to the scale in SCALES where there is one. A key that one set has and the other
    lacks, or a list of another length, counts as a difference.
    """
    found = []
    for key in sorted(set(fresh) | set(committed)):
        if key in IGNORED:
            continue
        if key not in fresh or key not in committed:
            found.append((key, "present in one set only"))
            continue
        new, old = fresh[key], committed[key]
        if new is None and old is None:
            continue
        if new is None or old is None:
            found.append((key, "null in one set only"))
            continue
        pairs = _pairs(key, new, old)
        if pairs is None:
            found.append((key, "shapes differ"))
            continue
        worst = 0.0
        for value, reference in pairs:
            scale = SCALES.get(key, abs(reference))
            if not (math.isfinite(value) and math.isfinite(reference)):
                worst = math.inf
                break
            change = abs(value - reference) / scale if scale else (0.0 if value == reference else math.inf)
            worst = max(worst, change)
        if worst > tolerance:
            found.append((key, f"{100 * worst:.1f} %"))
    return found


def _pairs(key, new, old):
    if isinstance(new, list) and isinstance(old, list):
        if len(new) != len(old):
            return None
        pairs = []
        for first, second in zip(new, old):
            inner = _pairs(key, first, second)
            if inner is None:
                return None
            pairs += inner
        return pairs
    if isinstance(new, bool) or isinstance(old, bool):
        return None
    if isinstance(new, (int, float)) and isinstance(old, (int, float)):
        return [(float(new), float(old))]
    return None


def compare_committed(bench, values, path=COMMITTED):
    """Count the parameters of this run that differ from the committed set by more than 5 %.

    The committed set also holds the trim table, which this bench does not measure again, so
    keys that this run leaves null are listed and not compared. A corner that the set does not
    hold, such as a crossing, prints no count, so a row on it fails as not measured.
    """
    path = Path(path)
    try:
        corners = json.loads(path.read_text())["corners"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RuntimeError(f"{path}: no committed parameter sets ({error})") from None
    if not isinstance(corners, dict) or not all(isinstance(values, dict) for values in corners.values()):
        raise RuntimeError(f"{path}: the committed parameter sets are not a table of corners")
    if bench.corner not in corners:
        bench.progress(f"{path.name} holds no set for {bench.corner}, so parameters_differing is not printed")
        return None
    committed = corners[bench.corner]
    fresh = {key: value for key, value in values.items() if value is not None}
    skipped = sorted(key for key, value in values.items() if value is None)
    if skipped:
        bench.progress(f"not measured again here, so not compared: {', '.join(skipped)}")
    found = differences(fresh, {key: value for key, value in committed.items() if key not in skipped})
    for key, size in found:
        bench.progress(f"{key} differs from {path.name} by {size}; run make parameters and commit it")
    bench.figure("parameters_differing", len(found))
    return found


def stability_figures(bench, loop):
    """Bandwidth and phase margin at the lowest and highest gain in the window, and the worst of each."""
    low, high = analysis.window_gains(loop)
    bench.figure("model_gain_low_mhz_per_v", low / 1e6)
    bench.figure("model_gain_high_mhz_per_v", high / 1e6)
    for row, figure in analysis.bandwidth_figures(loop).items():
        bench.figure(f"model_crossover_{row}_mhz", figure.crossover_hz / 1e6)
        bench.figure(f"model_minus3db_{row}_mhz", figure.minus3db_hz / 1e6)
        bench.figure(f"model_phase_margin_{row}_deg", figure.phase_margin_deg)
    bandwidth, _ = analysis.bandwidth_mhz(loop)
    margin, _ = analysis.phase_margin_deg(loop)
    bench.figure("bandwidth_mhz", bandwidth)
    bench.figure("phase_margin_deg", margin)


def model_figures(bench, values):
    """Bandwidth, phase margin and relock of the edge-by-edge model, from this run's parameters."""
    loop = parameter_set.from_dict({key: value for key, value in values.items() if key != "failures"})
    bench.progress("figures below come from the edge-by-edge model with this run's parameters")
    stability_figures(bench, loop)

    # A relock that the model cannot run prints no figure, so its row fails as not measured
    try:
        relock, cases = analysis.relock_us(loop, progress=bench.progress)
    except ValueError as error:
        bench.progress(f"no relock without a search: {error}")
    else:
        bench.figure("relock_us", relock)
        bench.figure("relock_long_standby_us", analysis.long_standby_relock_us(cases))
        worst = max(cases, key=lambda case: case.relock_s)
        release = worst.relock_s - worst.settle_s
        bench.progress(f"worst relock {worst.reference_hz / 1e6:g} MHz {worst.direction} from the {worst.start.replace('_', ' ')} "
                       f"level, settling {worst.settle_s * 1e6:.3f} us after the release, {release * 1e6:.3f} us "
                       f"after the wake write")
        try:
            bench.figure("wake_to_output_us", analysis.wake_to_output_us(cases, loop))
        except ValueError as error:
            bench.progress(f"no wake-to-output time: {error}")
    if loop.band_frequency_hz is not None:
        try:
            cold, _ = analysis.cold_lock_us(loop, progress=bench.progress)
        except ValueError as error:
            bench.progress(f"no cold lock: {error}")
        else:
            bench.figure("cold_lock_us", cold)
