"""Crossing figures and verdicts"""

import math

from sim.measure import MeasurementError

# Logic clock at half the reference; BIAS_TIME's reset value in logic cycles
BIAS_TIME_CYCLES = 96
LAST_TRIM_CODE = 15


def replace_once(text, old, new):
    """text with old replaced by new, which must occur exactly once."""
    count = text.count(old)
    if count != 1:
        raise MeasurementError(f"{old.strip()!r} occurs {count} times in the deck, not once")
    return text.replace(old, new)


def required(figures, *names):
    """Values of the named figures, each a finite number."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"the run printed no {', '.join(missing)}")
    values = [figures[name] for name in names]
    for name, value in zip(names, values):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{name} is not a finite number ({value!r})")
    return values


def verdict(value, minimum=None, maximum=None):
    """met or missed against the limits given; a value that is not a finite number fails."""
    if minimum is None and maximum is None:
        raise MeasurementError("a verdict needs a limit")
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"no verdict on {value!r}")
    if minimum is not None and value < minimum:
        return "missed"
    if maximum is not None and value > maximum:
        return "missed"
    return "met"


def farthest(values, target):
    """The value farthest from target, the worst of a ratio or level that should sit on it."""
    values = list(values)
    if not values:
        raise MeasurementError("no values to pick the worst from")
    required(dict(enumerate(values)), *range(len(values)))
    return max(values, key=lambda value: abs(value - target))


def extreme(readings, pick, word):
    """Key and value of the reading that pick (min or max) chooses."""
    if not readings:
        raise MeasurementError(f"no readings to pick the {word} from")
    required(readings, *readings)
    key = pick(readings, key=readings.get)
    return key, readings[key]


def lowest(readings):
    """Key and value of the lowest of named readings."""
    return extreme(readings, min, "lowest")


def highest(readings):
    """Key and value of the highest of named readings."""
    return extreme(readings, max, "highest")


def bias_wait_s(reference_hz, cycles=BIAS_TIME_CYCLES):
    """The logic's bias wait, counted on the logic clock at half the reference."""
    if not reference_hz > 0:
        raise MeasurementError(f"no reference frequency ({reference_hz!r})")
    return cycles * 2 / reference_hz


def spare_codes(code, last=LAST_TRIM_CODE):
    """Codes left between a trim code and the nearer end of the range."""
    if not isinstance(code, int) or not 0 <= code <= last:
        raise MeasurementError(f"trim code {code!r} is outside 0 to {last}")
    return min(code, last - code)


def amplitude_error_pct(amplitude_v, target_v):
    """Signed departure of an amplitude from its target, in percent."""
    required({"amplitude": amplitude_v, "target": target_v}, "amplitude", "target")
    if amplitude_v <= 0 or target_v <= 0:
        raise MeasurementError(f"an amplitude must be positive ({amplitude_v}, {target_v})")
    return 100 * (amplitude_v - target_v) / target_v


def comparator_offsets(figures, names):
    """Offset in mV of each named comparator of a comp_levels run, None where it did not decide."""
    offsets = {}
    for name in names:
        (decided,) = required(figures, f"decided_{name}")
        if decided not in (0, 1):
            raise MeasurementError(f"decided_{name} is {decided!r}, not 0 or 1")
        offsets[name] = required(figures, f"offset_mv_{name}")[0] if decided else None
    return offsets


def offset_spread(offsets):
    """Mean, sample standard deviation, and the key and value of the largest magnitude of
    named offsets."""
    if len(offsets) < 2:
        raise MeasurementError(f"a spread needs at least two offsets, not {len(offsets)}")
    values = required(offsets, *offsets)
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    worst = max(offsets, key=lambda key: abs(offsets[key]))
    return mean, sigma, worst, offsets[worst]
