"""Oscillator phase noise and loop jitter"""

import math
import re
from pathlib import Path

import numpy as np

from sim.measure import MeasurementError

HARMONICS = 3


def read_raw(path):
    """Vectors of one real plot in an ngspice binary rawfile, by lower-case name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path}: no binary section")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: no variable or point count") from None
    if "complex" in fields.get("flags", ""):
        raise MeasurementError(f"{path}: complex plot, a real one was expected")
    if len(names) != count:
        raise MeasurementError(f"{path}: {len(names)} variables listed, {count} declared")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise MeasurementError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path}: NaN or infinite value")
    return {name: values[:, index].copy() for index, name in enumerate(names)}


# Noise by device


MOS_PARTS = re.compile(r"\.(id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rs|rg)$")


def device_path(name):
    """Instance path of a noise vector's device, and whether the vector is its flicker part; None for a part."""
    if name in ("onoise_spectrum", "inoise_spectrum", "frequency"):
        return None
    flicker = name.endswith(".1overf") or name.endswith("_1overf")
    if not flicker and (name.endswith("_thermal") or MOS_PARTS.search(name)):
        return None
    base = re.sub(r"[._]1overf$", "", name)
    match = re.match(r"^onoise[._]([a-z])\.(.+)$", base) or re.match(r"^onoise_(([a-z])\w*)$", base)
    if not match:
        raise MeasurementError(f"unknown noise vector {name}")
    path, kind = (match.group(2), match.group(1)) if "." in base else (match.group(1), match.group(2))
    if kind == "m":
        path = re.sub(r"\.m[^.]*$", "", path)
    elif kind == "r":
        path = re.sub(r"\.x0\.r(body|head)$", "", path)
    return path, flicker


def device_noise(vectors, points):
    """PSDs (A^2/Hz) by device, total and flicker, of one noise run; the devices must add up to the total."""
    if "onoise_spectrum" not in vectors:
        raise MeasurementError("no onoise_spectrum in the noise run")
    total = np.asarray(vectors["onoise_spectrum"]) ** 2
    if total.size != points:
        raise MeasurementError(f"noise run has {total.size} frequencies, {points} expected")
    devices = {}
    for name, values in vectors.items():
        found = device_path(name)
        if found is None:
            continue
        path, flicker = found
        entry = devices.setdefault(path, {"total": np.zeros(points), "flicker": np.zeros(points)})
        entry["flicker" if flicker else "total"] += np.asarray(values) ** 2
    summed = sum(entry["total"] for entry in devices.values())
    if not np.allclose(summed, total, rtol=0.02, atol=0):
        worst = float(np.max(np.abs(summed / total - 1)))
        raise MeasurementError(f"device noise adds up to the total within {100 * worst:.1f} %, not 2 %")
    return devices


# Impulse sensitivity from kicks


def kick_shifts(plain_edges, kicked_edges, kick_times, fast_cycles=1.5, slow_cycles=None):
    """Lasting phase shift (rad) and cycle phase (rad) of each kick, from the rising tank crossings of an
    unkicked and a kicked run of the same deck.

    The difference of the two runs' crossings is fitted with a step at each kick, a transient
    of the amplitude that decays over fast_cycles, and, when slow_cycles is given, a slow drift
    that every kick on a node starts with the same size, from the coupled gates' bias networks.
    A kick that advances the crossings has a positive shift.
    """
    plain_edges = np.asarray(plain_edges, dtype=float)
    kicked_edges = np.asarray(kicked_edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if plain_edges.size < 10 or kicked_edges.size < 10:
        raise MeasurementError("too few crossings to compare")
    count = min(plain_edges.size, kicked_edges.size)
    if abs(plain_edges.size - kicked_edges.size) > 1:
        raise MeasurementError(f"the runs have {plain_edges.size} and {kicked_edges.size} crossings")
    plain_edges, kicked_edges = plain_edges[:count], kicked_edges[:count]
    if not kick_times.size or kick_times[0] <= plain_edges[1] or kick_times[-1] >= plain_edges[-3]:
        raise MeasurementError("kicks outside the crossings of the run")
    periods = np.diff(plain_edges)
    difference = kicked_edges - plain_edges
    index = np.arange(count)

    # Cycle phase of each kick, from the plain run's crossing before it
    after = np.searchsorted(plain_edges, kick_times)
    before = after - 1
    phases = 2 * np.pi * (kick_times - plain_edges[before]) / periods[before]
    period = float(np.median(periods))

    columns = []
    for first in after:
        step = (index >= first).astype(float)
        columns.append(step)
    for first in after:
        elapsed = np.clip(index - first, 0, None)
        columns.append(np.where(index >= first, np.exp(-elapsed / fast_cycles), 0.0))
    if slow_cycles is not None:
        elapsed = np.clip(index[:, None] - after[None, :], 0, None)
        columns.append(np.where(index[:, None] >= after[None, :], 1 - np.exp(-elapsed / slow_cycles), 0.0).sum(1))
    matrix = np.stack(columns, 1)
    solution, *_ = np.linalg.lstsq(matrix, difference, rcond=None)
    residual = difference - matrix @ solution
    steps = solution[:kick_times.size]
    if slow_cycles is not None:
        steps = steps + solution[-1]
    shifts = -2 * np.pi * steps / period
    return np.mod(phases, 2 * np.pi), shifts, float(np.sqrt(np.mean(residual ** 2)))


def fourier_fit(phases, values, harmonics=4):
    """Least-squares Fourier series of samples at irregular phases: (mean, cosine terms, sine terms)."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size < 2 * harmonics + 2:
        raise MeasurementError(f"{phases.size} samples for {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    solution, *_ = np.linalg.lstsq(np.stack(columns, 1), values, rcond=None)
    return float(solution[0]), solution[1::2], solution[2::2]


def fourier_value(fit, phases):
    mean, cosines, sines = fit
    phases = np.asarray(phases, dtype=float)
    total = np.full_like(phases, mean)
    for order, (a, b) in enumerate(zip(cosines, sines), start=1):
        total += a * np.cos(order * phases) + b * np.sin(order * phases)
    return total


def isf_figures(fit):
    """DC term and rms of an ISF from its Fourier fit."""
    mean, cosines, sines = fit
    rms = math.sqrt(mean ** 2 + 0.5 * float(np.sum(cosines ** 2 + sines ** 2)))
    return mean, rms


# Cyclostationary noise into phase


def signed_amplitudes(positive, negative, together):
    """Signed noise amplitudes (sqrt of PSD) of one source on the two tank nodes at each bias point.

    positive, negative and together are the PSDs of the current into outp, into outn and into
    both. The node with the larger mean PSD is taken as positive at every point, and the other
    node's sign comes from the correlation, so a source whose current changes sign on its own
    node within the cycle is not represented.
    """
    positive = np.clip(np.asarray(positive, dtype=float), 0, None)
    negative = np.clip(np.asarray(negative, dtype=float), 0, None)
    correlation = (np.asarray(together, dtype=float) - positive - negative) / 2
    first, second = np.sqrt(positive), np.sqrt(negative)
    if np.mean(positive) >= np.mean(negative):
        return first, np.where(correlation < 0, -second, second)
    return np.where(correlation < 0, -first, first), second


def phase_rate_terms(gamma_p, gamma_n, amplitude_p, amplitude_n, q_max):
    """Fourier terms of the phase rate (rad/s per sqrt Hz) that a source makes over evenly spaced bias points."""
    rate = (np.asarray(gamma_p) * amplitude_p + np.asarray(gamma_n) * amplitude_n) / q_max
    return np.fft.rfft(rate) / rate.size


def oscillator_phase_noise(offsets_hz, low_terms, harmonic_terms):
    """Single-sideband phase noise L(f) in dBc/Hz of one noise source.

    low_terms[i] are the phase-rate Fourier terms from the source's PSD at offsets_hz[i], so
    their DC term upconverts the noise at that offset; harmonic_terms[n - 1] are the terms from
    its PSD at n times the oscillation frequency, whose n-th term folds that noise down.
    """
    offsets_hz = np.asarray(offsets_hz, dtype=float)
    rate = np.array([abs(terms[0]) ** 2 for terms in low_terms])
    for order, terms in enumerate(harmonic_terms, start=1):
        rate = rate + 2 * abs(terms[order]) ** 2
    phase = rate / (2 * np.pi * offsets_hz) ** 2
    return phase / 2


def to_dbc(ssb):
    ssb = np.asarray(ssb, dtype=float)
    if np.any(ssb <= 0):
        raise MeasurementError("phase noise must be positive")
    return 10 * np.log10(ssb)


# Loop shaping


def closed_loop(open_loop_gain):
    """(high pass 1/(1+G), low pass G/(1+G))."""
    gain = np.asarray(open_loop_gain)
    return np.abs(1 / (1 + gain)) ** 2, np.abs(gain / (1 + gain)) ** 2


def output_phase_noise(offsets_hz, open_loop_gain, divide, output_divide, oscillator_ssb=None,
                       reference_ssb=None, pump_current_psd=None, pump_current_a=None, feedback_ssb=None,
                       output_ssb=None):
    """SSB phase noise (linear) at the output, by source.

    oscillator_ssb: the oscillator's free-running noise; reference_ssb: at the reference input;
    pump_current_psd: current noise (A^2/Hz) into vctrl, referred to the detector through the
    pump gain I/(2 pi); feedback_ssb: added at the divider's output to the detector;
    output_ssb: added after the oscillator and inside the loop (the divide-by-two), already at
    the output frequency. Each is divided down by output_divide to the output.
    """
    high, low = closed_loop(open_loop_gain)
    scale = 1 / output_divide ** 2
    result = {}
    if oscillator_ssb is not None:
        result["oscillator"] = np.asarray(oscillator_ssb) * high * scale
    if reference_ssb is not None:
        result["reference"] = np.asarray(reference_ssb) * divide ** 2 * low * scale
    if pump_current_psd is not None:
        if not pump_current_a or pump_current_a <= 0:
            raise MeasurementError("pump noise needs a positive pump current")
        referred = np.asarray(pump_current_psd) / (pump_current_a / (2 * np.pi)) ** 2 / 2
        result["pump"] = referred * divide ** 2 * low * scale
    if feedback_ssb is not None:
        result["feedback"] = np.asarray(feedback_ssb) * divide ** 2 * low * scale
    if output_ssb is not None:
        result["output"] = np.asarray(output_ssb) * high
    for name, values in result.items():
        if values.shape != np.shape(offsets_hz):
            raise MeasurementError(f"{name} noise has {values.shape} points for {np.shape(offsets_hz)} offsets")
    return result


def integrated_jitter_s(offsets_hz, ssb, carrier_hz, low_hz, high_hz, points=2000):
    """RMS jitter (s) of an SSB phase noise integrated from low_hz to high_hz.

    The noise is interpolated linearly in log-log between the given offsets, which must span
    the band; the phase variance is twice the integral of L(f).
    """
    offsets_hz = np.asarray(offsets_hz, dtype=float)
    ssb = np.asarray(ssb, dtype=float)
    if offsets_hz.shape != ssb.shape or offsets_hz.size < 2:
        raise MeasurementError("offsets and noise must be equal arrays of two points or more")
    if np.any(np.diff(offsets_hz) <= 0):
        raise MeasurementError("offsets must rise")
    if not (offsets_hz[0] <= low_hz * (1 + 1e-9) and offsets_hz[-1] >= high_hz * (1 - 1e-9)):
        raise MeasurementError(f"offsets {offsets_hz[0]:g} to {offsets_hz[-1]:g} Hz do not span "
                               f"{low_hz:g} to {high_hz:g} Hz")
    if np.any(~np.isfinite(ssb)) or np.any(ssb < 0):
        raise MeasurementError("phase noise must be finite and not negative")
    grid = np.logspace(math.log10(low_hz), math.log10(high_hz), points)
    floor = np.maximum(ssb, 1e-300)
    values = 10 ** np.interp(np.log10(grid), np.log10(offsets_hz), np.log10(floor))
    variance = 2 * np.trapezoid(values, grid)
    return math.sqrt(variance) / (2 * math.pi * carrier_hz)
