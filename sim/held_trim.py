"""Amplitude of a trim code held over temperature"""

import re

from sim.measure import MeasurementError

TEMPERATURES_C = (-40, 125)
TEMPERATURE_LINE = re.compile(r"^\.temp [-+.0-9eE]+[ \t]*$", re.M)


def at_temperature(header, temperature):
    """A model header with its one temperature line set to the given temperature."""
    text, count = TEMPERATURE_LINE.subn(f".temp {temperature}", header)
    if count != 1:
        raise MeasurementError(f"the model header has {count} temperature lines, not one")
    return text


def held_errors(codes, held, target):
    """Error in percent of each code held at the other temperature end.

    codes maps each end to the trim code found there, and held maps each end to the amplitude
    there with the other end's code. The result maps each end to its signed error.
    """
    if set(codes) != set(TEMPERATURES_C) or set(held) != set(TEMPERATURES_C):
        raise MeasurementError(f"held trim needs both ends {TEMPERATURES_C}, got {sorted(codes)} and {sorted(held)}")
    errors = {}
    for end, amplitude in held.items():
        if not amplitude > 0:
            raise MeasurementError(f"no amplitude with code {codes[other(end)]} held at {end} C")
        errors[end] = (amplitude / target - 1) * 100
    return errors


def other(end):
    first, second = TEMPERATURES_C
    if end not in TEMPERATURES_C:
        raise MeasurementError(f"{end} C is not a temperature end")
    return second if end == first else first


def worst(errors):
    """The (key, error) of largest size, from any mapping of signed errors."""
    if not errors:
        raise MeasurementError("no held trim error to rank")
    return max(errors.items(), key=lambda item: abs(item[1]))
