"""Loop model parameters"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

BANDS = 32
TRIM_CODES = 16
MINIMUM_CURVE_POINTS = 5
CORNERS_FILE = Path(__file__).resolve().parent / "corners.json"

SCALARS = ("divide", "band", "pump_current_a", "pump_offset_s",
           "resistance_ohm", "c1_f", "c2_f", "vmid_v", "vctrl_low_v", "vctrl_high_v",
           "oscillator_start_s")
CURVES = ("tuning_vctrl_v", "tuning_frequency_hz")

# Present in every set, and null where the set's bench did not measure them
STANDBY = ("bias_wake_s", "drift_hz")

# Read only by the transient model, which refuses a set without it
TRANSIENT = ("dead_zone_s",)
OPTIONAL = STANDBY + TRANSIENT + ("band_vctrl_v", "band_frequency_hz", "trim_amplitude_v", "trim_amp_high",
                      "amp_high_threshold_v")

# Newer keys, read as null where an older set lacks them. A run that needs one refuses the set.
PHASE_BOUNDS = ("phase_bound_lead_s", "phase_bound_lag_s")
TRIM = ("trim_code", "table_trim_code", "trim_pull_hz")
# vctrl after a long standby at 125 C
WAKE = ("standby_vctrl_v",)
LATER = PHASE_BOUNDS + TRIM + WAKE + ("temperature_c",)
PHASE_BOUND_RANGE_S = (10e-12, 1e-9)
PULSE = ("pump_pulse_age_s", "pump_up_factor", "pump_down_factor")
PULSE_FACTOR_RANGE = (0.3, 1.5)


@dataclass(frozen=True)
class Parameters:
    corner: str
    divide: int
    band: int
    tuning_vctrl_v: tuple
    tuning_frequency_hz: tuple
    band_vctrl_v: tuple | None
    band_frequency_hz: tuple | None
    pump_current_a: float
    pump_offset_s: float
    dead_zone_s: float | None
    resistance_ohm: float
    c1_f: float
    c2_f: float
    vmid_v: float
    vctrl_low_v: float
    vctrl_high_v: float
    bias_wake_s: float | None
    oscillator_start_s: float
    drift_hz: float | None
    trim_amplitude_v: tuple | None
    trim_amp_high: tuple | None
    amp_high_threshold_v: float | None
    phase_bound_lead_s: float | None = None
    phase_bound_lag_s: float | None = None
    trim_code: int | None = None
    table_trim_code: int | None = None
    trim_pull_hz: float | None = None
    temperature_c: float | None = None
    standby_vctrl_v: float | None = None
    pump_pulse_age_s: tuple | None = None
    pump_up_factor: tuple | None = None
    pump_down_factor: tuple | None = None

    def replace(self, **changes):
        """A copy with some keys changed, validated again."""
        data = self.as_dict()
        data.update(changes)
        return from_dict(data)

    def as_dict(self):
        data = {name: getattr(self, name) for name in self.__dataclass_fields__}
        for name in ("tuning_vctrl_v", "tuning_frequency_hz", "band_vctrl_v", "trim_amplitude_v", "trim_amp_high") + PULSE:
            if data[name] is not None:
                data[name] = list(data[name])
        if data["band_frequency_hz"] is not None:
            data["band_frequency_hz"] = [list(row) for row in data["band_frequency_hz"]]
        return data


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name}: {value} is not finite")
    return value


def _numbers(name, values, length=None):
    if not isinstance(values, (list, tuple)):
        raise ValueError(f"{name}: expected a list of numbers, got {values!r}")
    if length is not None and len(values) != length:
        raise ValueError(f"{name}: {len(values)} entries, expected {length}")
    return tuple(_number(f"{name}[{index}]", value) for index, value in enumerate(values))


def _integer(name, value, low, high):
    number = _number(name, value)
    if number != int(number) or not low <= number <= high:
        raise ValueError(f"{name}: {value!r} is not an integer from {low} to {high}")
    return int(number)


def _ascending(name, values):
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ValueError(f"{name}: points are not strictly ascending: {list(values)}")


def from_dict(data):
    """Validated parameters of one corner."""
    if not isinstance(data, dict):
        raise ValueError(f"parameter set must be an object, got {type(data).__name__}")
    missing = [name for name in ("corner",) + SCALARS + CURVES + OPTIONAL if name not in data]
    if missing:
        raise ValueError(f"parameter set lacks {', '.join(missing)}")
    if not isinstance(data["corner"], str) or not data["corner"]:
        raise ValueError(f"corner: {data['corner']!r} is not a corner name")

    # Scalars
    values = {"corner": data["corner"]}
    for name in SCALARS:
        values[name] = _number(name, data[name])
    values["divide"] = _integer("divide", data["divide"], 1, 1 << 16)
    values["band"] = _integer("band", data["band"], 0, BANDS - 1)
    for name in ("resistance_ohm", "c1_f"):
        if values[name] <= 0:
            raise ValueError(f"{name}: {values[name]} must be positive")
    for name in STANDBY + TRANSIENT:
        values[name] = None if data[name] is None else _number(name, data[name])
    for name in ("c2_f", "dead_zone_s", "bias_wake_s", "oscillator_start_s"):
        if values[name] is not None and values[name] < 0:
            raise ValueError(f"{name}: {values[name]} must not be negative")
    if not values["vctrl_low_v"] < values["vmid_v"] < values["vctrl_high_v"]:
        raise ValueError(f"vctrl window {values['vctrl_low_v']} to {values['vctrl_high_v']} V "
                         f"does not hold vmid {values['vmid_v']} V")

    # Tuning curve of the chosen band
    vctrl = _numbers("tuning_vctrl_v", data["tuning_vctrl_v"])
    frequency = _numbers("tuning_frequency_hz", data["tuning_frequency_hz"], len(vctrl))
    if len(vctrl) < MINIMUM_CURVE_POINTS:
        raise ValueError(f"tuning_vctrl_v: {len(vctrl)} points, at least {MINIMUM_CURVE_POINTS} are needed")
    _ascending("tuning_vctrl_v", vctrl)
    if min(frequency) <= 0:
        raise ValueError("tuning_frequency_hz: frequencies must be positive")
    if not (vctrl[0] <= values["vctrl_low_v"] and values["vctrl_high_v"] <= vctrl[-1]):
        raise ValueError(f"tuning curve {vctrl[0]} to {vctrl[-1]} V does not span the vctrl window")
    values["tuning_vctrl_v"] = vctrl
    values["tuning_frequency_hz"] = frequency

    # Band table, either whole or absent
    if (data["band_vctrl_v"] is None) != (data["band_frequency_hz"] is None):
        raise ValueError("band_vctrl_v and band_frequency_hz must both be given or both be null")
    values["band_vctrl_v"] = values["band_frequency_hz"] = None
    if data["band_vctrl_v"] is not None:
        points = _numbers("band_vctrl_v", data["band_vctrl_v"])
        if len(points) < 2:
            raise ValueError("band_vctrl_v: at least 2 points are needed")
        _ascending("band_vctrl_v", points)
        table = data["band_frequency_hz"]
        if not isinstance(table, (list, tuple)) or len(table) != BANDS:
            size = len(table) if isinstance(table, (list, tuple)) else table
            raise ValueError(f"band_frequency_hz: expected {BANDS} bands, got {size!r}")
        rows = tuple(_numbers(f"band_frequency_hz[{code}]", row, len(points)) for code, row in enumerate(table))
        if min(min(row) for row in rows) <= 0:
            raise ValueError("band_frequency_hz: frequencies must be positive")
        values["band_vctrl_v"] = points
        values["band_frequency_hz"] = rows

    # Amplitude trim
    values["trim_amplitude_v"] = None
    if data["trim_amplitude_v"] is not None:
        amplitude = _numbers("trim_amplitude_v", data["trim_amplitude_v"], TRIM_CODES)
        if min(amplitude) < 0:
            raise ValueError("trim_amplitude_v: amplitudes must not be negative")
        values["trim_amplitude_v"] = amplitude
    values["trim_amp_high"] = None
    if data["trim_amp_high"] is not None:
        decisions = data["trim_amp_high"]
        if not isinstance(decisions, (list, tuple)) or len(decisions) != TRIM_CODES:
            size = len(decisions) if isinstance(decisions, (list, tuple)) else decisions
            raise ValueError(f"trim_amp_high: expected {TRIM_CODES} decisions, got {size!r}")
        if not all(isinstance(decision, bool) for decision in decisions):
            raise ValueError("trim_amp_high: decisions must be true or false")
        values["trim_amp_high"] = tuple(decisions)
    values["amp_high_threshold_v"] = None
    if data["amp_high_threshold_v"] is not None:
        values["amp_high_threshold_v"] = _number("amp_high_threshold_v", data["amp_high_threshold_v"])

    # Phase check, trim pull and temperature
    for name in LATER:
        values[name] = None if data.get(name) is None else _number(name, data[name])
    for name in PHASE_BOUNDS:
        low, high = PHASE_BOUND_RANGE_S
        if values[name] is not None and not low <= values[name] <= high:
            raise ValueError(f"{name}: {values[name]} s is outside {low} to {high} s")
    for name in ("trim_code", "table_trim_code"):
        if values[name] is not None:
            values[name] = _integer(name, data[name], 0, TRIM_CODES - 1)
    if values["standby_vctrl_v"] is not None and not -0.1 <= values["standby_vctrl_v"] <= 2.0:
        raise ValueError(f"standby_vctrl_v: {values['standby_vctrl_v']} V is outside the supply")
    if values["temperature_c"] is not None and not -60 <= values["temperature_c"] <= 150:
        raise ValueError(f"temperature_c: {values['temperature_c']} C is not a corner temperature")

    # Pump current against the age of a pulse, one factor before the first age and one after each
    given = [data.get(name) is not None for name in PULSE]
    if any(given) and not all(given):
        raise ValueError(f"{', '.join(PULSE)} must all be given or all be null")
    for name in PULSE:
        values[name] = None
    if all(given):
        ages = _numbers("pump_pulse_age_s", data["pump_pulse_age_s"])
        if not ages or ages[0] <= 0:
            raise ValueError("pump_pulse_age_s: ages must be positive and at least one")
        _ascending("pump_pulse_age_s", ages)
        values["pump_pulse_age_s"] = ages
        low, high = PULSE_FACTOR_RANGE
        for name in ("pump_up_factor", "pump_down_factor"):
            factors = _numbers(name, data[name], len(ages) + 1)
            if not all(low <= factor <= high for factor in factors):
                raise ValueError(f"{name}: {list(factors)} is outside {low} to {high}")
            values[name] = factors

    return Parameters(**values)


def require(parameters, names, purpose):
    """Refuse a run that needs keys the set leaves null."""
    missing = [name for name in names if getattr(parameters, name) is None]
    if missing:
        raise ValueError(f"{purpose} needs {', '.join(missing)}, which the {parameters.corner} "
                         f"parameter set lacks")


def load(path=CORNERS_FILE, corner="tt"):
    """One corner's parameters from a corners file or a single parameter set."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: parameter file not found")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    if isinstance(data, dict) and "corners" in data:
        corners = data["corners"]
        if not isinstance(corners, dict) or corner not in corners:
            raise ValueError(f"{path}: no corner {corner!r}")
        data = corners[corner]
    try:
        parameters = from_dict(data)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if parameters.corner != corner:
        raise ValueError(f"{path}: parameter set is for corner {parameters.corner!r}, not {corner!r}")
    return parameters
