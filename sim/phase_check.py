"""Phase check readings"""

import re

from sim.measure import MeasurementError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CASE = re.compile(rf"^phase_case: offset ({NUMBER}) levels ((?:{NUMBER}\s*)+)$")
SETTLE = re.compile(rf"^phase_settle: offset ({NUMBER}) rise ({NUMBER}) fall ({NUMBER})$")
MISSING = re.compile(rf"^phase_missing: levels ((?:{NUMBER}\s*)+)$")

# A reading must lie within a tenth of the supply of a rail
RAIL_SHARE = 0.1
CASE_CYCLES = 4
MISSING_CYCLES = 6

# Step left between the last low and the first high case of a side
RESOLUTION_S = 2e-12


def level(value, vdd, where):
    """True for a high reading, False for a low one."""
    if value >= (1 - RAIL_SHARE) * vdd:
        return True
    if value <= RAIL_SHARE * vdd:
        return False
    raise MeasurementError(f"phase_high at {value:.3f} V is at neither rail ({where})")


def cycle_levels(values, cycles, vdd, where):
    """One reading a cycle from the pair read 4 ns and 7.5 ns after its earlier edge."""
    if len(values) != 2 * cycles:
        raise MeasurementError(f"{len(values)} readings, expected {2 * cycles} ({where})")
    readings = []
    for cycle in range(cycles):
        pair = [level(value, vdd, f"{where}, cycle {cycle}") for value in values[2 * cycle:2 * cycle + 2]]
        if pair[0] != pair[1]:
            raise MeasurementError(f"phase_high changes between 4 and 7.5 ns ({where}, cycle {cycle})")
        readings.append(pair[0])
    return readings


def parse(text):
    """Cases, settling times and missing-reference readings printed by the phase check deck."""
    cases, settling, missing = [], [], None
    for line in text.splitlines():
        line = line.strip()
        if match := CASE.match(line):
            cases.append((float(match.group(1)), [float(value) for value in match.group(2).split()]))
        elif match := SETTLE.match(line):
            settling.append(tuple(float(value) for value in match.groups()))
        elif match := MISSING.match(line):
            missing = [float(value) for value in match.group(1).split()]
        elif line.startswith(("phase_case", "phase_settle", "phase_missing")):
            raise MeasurementError(f"unreadable line: {line}")
    return cases, settling, missing


def case_reading(offset, values, vdd):
    """The case's reading in cycles 1 and 2, which must agree, with both in-phase cycles low."""
    where = f"offset {offset * 1e12:g} ps"
    readings = cycle_levels(values, CASE_CYCLES, vdd, where)
    if readings[0] or readings[3]:
        raise MeasurementError(f"phase_high reads high in an in-phase cycle ({where})")
    if readings[1] != readings[2]:
        raise MeasurementError(f"cycles 1 and 2 read differently ({where})")
    return readings[1]


def flip(cases, vdd, sign):
    """|phase error| midway between the largest low and the smallest high case of one side."""
    side = "lag" if sign > 0 else "lead"
    readings = [(abs(offset), case_reading(offset, values, vdd)) for offset, values in cases
                if offset * sign > 0 or offset == 0]
    lows = [size for size, high in readings if not high]
    highs = [size for size, high in readings if high]
    if not lows or not highs:
        raise MeasurementError(f"no {'low' if not lows else 'high'} case on the {side} side")
    if max(lows) >= min(highs):
        raise MeasurementError(f"{side} side reads low at {max(lows) * 1e12:g} ps, above a high case at "
                               f"{min(highs) * 1e12:g} ps")
    if min(highs) - max(lows) > RESOLUTION_S:
        raise MeasurementError(f"{side} side flips between {max(lows) * 1e12:g} and {min(highs) * 1e12:g} ps, "
                               f"wider than {RESOLUTION_S * 1e12:g} ps")
    return (max(lows) + min(highs)) / 2


def settle_time(settling, cases, vdd):
    """Longest rise or fall of phase_high after the earlier edge, over the cases that read high."""
    high = {offset for offset, values in cases if case_reading(offset, values, vdd)}
    timed = {offset for offset, _, _ in settling}
    if not high:
        raise MeasurementError("no case reads high, so no settling is timed")
    if high - timed:
        raise MeasurementError(f"no settling time at offset {min(high - timed) * 1e12:g} ps")
    times = [time for _, rise, fall in settling for time in (rise, fall)]
    if min(times) <= 0:
        raise MeasurementError(f"settling time {min(times):g} s is not after the edge")
    return max(times)


def missing_reference_high(values, vdd):
    """1 when phase_high reads high at every fb cycle after the reference stops, else 0."""
    if values is None:
        raise MeasurementError("no missing-reference run")
    readings = cycle_levels(values, MISSING_CYCLES, vdd, "missing reference")
    if readings[0]:
        raise MeasurementError("phase_high reads high in the cycle before the reference stops")
    return float(all(readings[1:]))


def figures(text, vdd):
    """The phase check's figures from one run of its deck."""
    cases, settling, missing = parse(text)
    if not cases:
        raise MeasurementError("the run printed no phase_case line")
    return {
        "phase_bound_lag_s": flip(cases, vdd, 1),
        "phase_bound_lead_s": flip(cases, vdd, -1),
        "phase_settle_s": settle_time(settling, cases, vdd),
        "phase_missing_reference_high": missing_reference_high(missing, vdd),
    }
