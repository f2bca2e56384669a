#!/usr/bin/env python3
"""VCO common-mode prediction"""

import argparse
import math
import sys
from collections.abc import Mapping
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy import integrate, interpolate, optimize, special

MINIMUM_POINTS = 5
QUADRATURE_POINTS = 2048
GRID_TOLERANCE = 1e-3
TAIL_LEVEL_TOLERANCE = 0.02


class Sweep(NamedTuple):
    forced: np.ndarray
    vd: np.ndarray
    vcm: np.ndarray


class PairSweep(NamedTuple):
    """Pair currents on a grid of vcm by vd, at one held tail level (vtop a float) or at
    several (vtop an array, currents of tail levels by vcm by vd)."""
    vd: np.ndarray
    vcm: np.ndarray
    vtop: float | np.ndarray
    inmos: np.ndarray
    ipmos: np.ndarray


class TailSweep(NamedTuple):
    vtop: np.ndarray
    itail: np.ndarray


def read_columns(path, wanted):
    """Columns of a wrdata file by vector name, the first (the sweep variable) as 'sweep'."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: sweep file not found")

    # Read the header of vector names
    lines = [(number, line.split()) for number, line in
             enumerate(path.read_text(errors="replace").splitlines(), start=1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: file is empty")
    names = [name.lower() for name in lines[0][1]]
    if all(_is_number(name) for name in names):
        raise ValueError(f"{path}: no header row of vector names (write it with set wr_vecnames)")
    for name in wanted:
        if name not in names:
            raise ValueError(f"{path}: no column named '{name}' in header {names}")
    columns = [0] + [names.index(name) for name in wanted]

    # Parse the numeric rows; an appended block repeats the header exactly
    rows = []
    for number, fields in lines[1:]:
        if [field.lower() for field in fields] == names:
            continue
        if len(fields) != len(names):
            raise ValueError(f"{path}: line {number} has {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise ValueError(f"{path}: line {number}: non-numeric value '{bad}'") from None
        for column in columns:
            if not math.isfinite(values[column]):
                raise ValueError(f"{path}: line {number}: {names[column]} is {fields[column]}")
        rows.append([values[column] for column in columns])
    if len(rows) < MINIMUM_POINTS:
        raise ValueError(f"{path}: {len(rows)} data rows, at least {MINIMUM_POINTS} are needed")
    data = np.array(rows).T
    return dict(zip(["sweep", *wanted], data))


def load_sweep(path):
    columns = read_columns(path, ["vd", "vcm"])

    # Sort by the forced differential voltage
    order = np.argsort(columns["sweep"], kind="stable")
    forced, vd, vcm = (columns[name][order] for name in ("sweep", "vd", "vcm"))
    repeated = np.flatnonzero(np.diff(forced) == 0)
    if repeated.size:
        raise ValueError(f"{path}: forced voltage {forced[repeated[0]]:.6g} V appears twice")

    # Check that vd is monotonic in the forced voltage
    step = np.sign(np.diff(vd))
    wrong = np.flatnonzero(step != step[0]) if step[0] else np.array([0])
    if wrong.size:
        index = wrong[0]
        raise ValueError(f"{path}: vd is not monotonic in the forced voltage near "
                         f"{forced[index]:.6g} V (vd {vd[index]:.6g} to {vd[index + 1]:.6g} V)")
    return Sweep(forced, vd, vcm)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def steady_state_cm(vd, vcm, amplitude, points=QUADRATURE_POINTS):
    vd = np.asarray(vd, dtype=float)
    vcm = np.asarray(vcm, dtype=float)
    if vd.shape != vcm.shape or vd.ndim != 1 or vd.size < MINIMUM_POINTS:
        raise ValueError(f"vd and vcm must be equal 1-D arrays of at least {MINIMUM_POINTS} points")
    if not (np.all(np.isfinite(vd)) and np.all(np.isfinite(vcm))):
        raise ValueError("vd or vcm holds NaN or infinite values")
    if not (math.isfinite(amplitude) and amplitude >= 0):
        raise ValueError(f"amplitude {amplitude} V must be a finite value of 0 or more")

    order = np.argsort(vd)
    vd, vcm = vd[order], vcm[order]
    if np.any(np.diff(vd) == 0):
        raise ValueError("vd holds repeated values")
    slack = 1e-6
    near_zero = 0.02 * amplitude + slack

    # Use both sides as measured, or mirror a one-sided sweep
    # A side counts only once it reaches beyond 2 % of the amplitude, so that a one-sided
    # sweep starting a little off 0 V is still mirrored.
    if vd[0] < -near_zero and vd[-1] > near_zero:
        if vd[0] > -amplitude + slack or vd[-1] < amplitude - slack:
            raise ValueError(f"vd covers {vd[0]:.4g} to {vd[-1]:.4g} V, "
                             f"amplitude {amplitude:.4g} V needs -{amplitude:.4g} to {amplitude:.4g} V")
        knots, values = vd, vcm
    else:
        magnitude = np.abs(vd)
        order = np.argsort(magnitude)
        magnitude, vcm = magnitude[order], vcm[order]
        if magnitude[-1] < amplitude - slack:
            raise ValueError(f"one-sided vd reaches {magnitude[-1]:.4g} V, "
                             f"amplitude {amplitude:.4g} V is larger")
        if magnitude[0] > near_zero:
            raise ValueError(f"one-sided vd starts at {magnitude[0]:.4g} V, "
                             f"too far from 0 V for amplitude {amplitude:.4g} V")
        if np.any(np.diff(magnitude) == 0):
            raise ValueError("vd holds both signs of the same value in a one-sided sweep")
        inner = 1 if magnitude[0] == 0 else 0
        knots = np.concatenate([-magnitude[::-1], magnitude[inner:]])
        values = np.concatenate([vcm[::-1], vcm[inner:]])

    # Average fcm over one cycle
    # The midpoint rule in theta is Gauss-Chebyshev, exact for polynomials in vd below
    # degree 2 * points. On the level-1 fcm its error is below 1 nV at 2048 points,
    # so interpolation of the sweep sets the accuracy.
    fcm = interpolate.PchipInterpolator(knots, values, extrapolate=False)
    theta = (np.arange(points) + 0.5) * np.pi / points
    samples = fcm(np.clip(amplitude * np.cos(theta), knots[0], knots[-1]))
    return float(np.mean(samples))


def predict(path, amplitude):
    sweep = load_sweep(path)
    try:
        return steady_state_cm(sweep.vd, sweep.vcm, amplitude)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def load_pairs(path):
    columns = read_columns(path, ["vd", "vcm", "vtail", "inmos", "ipmos"])
    vd_grid, column = _grid(columns["vd"])
    vcm_grid, row = _grid(columns["vcm"])
    top_grid, level = _grid(columns["vtail"], TAIL_LEVEL_TOLERANCE)
    if vd_grid.size < MINIMUM_POINTS or vcm_grid.size < MINIMUM_POINTS:
        raise ValueError(f"{path}: {vd_grid.size} vd by {vcm_grid.size} vcm values, "
                         f"at least {MINIMUM_POINTS} of each are needed")
    counts = np.bincount(level, minlength=top_grid.size)
    if top_grid.size > 1 and np.any(counts != counts[0]):
        raise ValueError(f"{path}: vtail takes {top_grid.size} levels of {', '.join(map(str, counts))} rows, "
                         "the tail node was not held")
    if columns["vd"].size != top_grid.size * vd_grid.size * vcm_grid.size:
        raise ValueError(f"{path}: {columns['vd'].size} rows do not fill a grid of {top_grid.size} "
                         f"tail levels by {vd_grid.size} vd by {vcm_grid.size} vcm values")

    # Check that the tail node stayed where it was held at each level
    for index, top in enumerate(top_grid):
        spread = np.ptp(columns["vtail"][level == index])
        if spread > 1e-3:
            raise ValueError(f"{path}: vtail spreads over {spread * 1e3:.3g} mV at {top:.3f} V, "
                             "the tail node was not held")

    # Place each row on the grid
    filled = np.zeros((top_grid.size, vcm_grid.size, vd_grid.size), dtype=bool)
    filled[level, row, column] = True
    if not filled.all():
        raise ValueError(f"{path}: the rows repeat a grid point and miss another")
    inmos = np.empty(filled.shape)
    ipmos = np.empty(filled.shape)
    inmos[level, row, column] = columns["inmos"]
    ipmos[level, row, column] = columns["ipmos"]
    if top_grid.size == 1:
        return PairSweep(vd_grid, vcm_grid, float(top_grid[0]), inmos[0], ipmos[0])
    return PairSweep(vd_grid, vcm_grid, top_grid, inmos, ipmos)


def _grid(values, tolerance=GRID_TOLERANCE):
    """Grid levels of a swept column and the level index of each row.

    Values within the tolerance of each other are one level, because a held level moves
    by the drop across its holding resistor.
    """
    order = np.argsort(values, kind="stable")
    ordered = values[order]
    starts = np.concatenate([[0], np.flatnonzero(np.diff(ordered) > tolerance) + 1])
    index = np.empty(values.size, dtype=int)
    index[order] = np.searchsorted(starts, np.arange(values.size), side="right") - 1
    levels = np.array([ordered[start:stop].mean() for start, stop
                       in zip(starts, np.append(starts[1:], values.size))])
    return levels, index


def load_tail(path):
    columns = read_columns(path, ["vtail", "itail"])
    order = np.argsort(columns["vtail"])
    vtop, itail = columns["vtail"][order], columns["itail"][order]
    if np.any(np.diff(vtop) <= 0):
        raise ValueError(f"{path}: vtail repeats a value")
    return TailSweep(vtop, itail)


def held_steady_state_cm(pairs, tail, amplitude, points=QUADRATURE_POINTS // 8):
    """Common mode and tail level held by their capacitance over vd = A cos(wt).

    The tank's common mode and the tail node see only capacitance at the oscillation
    frequency, so both stay near their averages through a cycle. They settle where the
    zero-order Fourier terms of the NMOS and PMOS pair currents, each taken from a DC sweep
    with both levels forced, equal the tail current at the tail level. The PMOS pair's
    body is its source, so its current depends on vtail - vcm alone and one sweep at a
    fixed tail level covers every tail level. Returns (vcm, vtail).
    """
    if not (math.isfinite(amplitude) and amplitude >= 0):
        raise ValueError(f"amplitude {amplitude} V must be a finite value of 0 or more")
    if amplitude > pairs.vd[-1] + 1e-6 or -amplitude < pairs.vd[0] - 1e-6:
        raise ValueError(f"the pair sweep covers vd {pairs.vd[0]:.4g} to {pairs.vd[-1]:.4g} V, "
                         f"amplitude {amplitude:.4g} V is larger")
    theta = (np.arange(points) + 0.5) * np.pi / points
    vd = np.clip(amplitude * np.cos(theta), pairs.vd[0], pairs.vd[-1])
    if np.ndim(pairs.vtop) == 1:
        return _held_over_tail_levels(pairs, tail, amplitude, vd)

    # Average each pair's current over the cycle
    nmos = interpolate.RectBivariateSpline(pairs.vcm, pairs.vd, pairs.inmos)
    overdrive = pairs.vtop - pairs.vcm[::-1]
    pmos = interpolate.RectBivariateSpline(overdrive, pairs.vd, pairs.ipmos[::-1])
    tail_current = interpolate.PchipInterpolator(tail.vtop, tail.itail, extrapolate=False)

    def level(spline, grid, current):
        def balance(value):
            return float(np.mean(spline(np.full_like(vd, value), vd, grid=False))) - current
        low, high = balance(grid[0]), balance(grid[-1])
        if low * high > 0:
            return None
        return optimize.brentq(balance, grid[0], grid[-1], xtol=1e-9)

    def levels(vtop):
        current = float(tail_current(vtop))
        vcm = level(nmos, pairs.vcm, current)
        gap = level(pmos, overdrive, current)
        if vcm is None or gap is None:
            return None
        return vcm, vcm + gap

    # Find the tail level that the two pairs' levels reproduce
    trials = np.linspace(tail.vtop[0], tail.vtop[-1], 61)
    mismatch = []
    for vtop in trials:
        found = levels(vtop)
        mismatch.append(np.nan if found is None else found[1] - vtop)
    mismatch = np.array(mismatch)
    crossing = np.flatnonzero(np.isfinite(mismatch[:-1]) & np.isfinite(mismatch[1:])
                              & (np.sign(mismatch[:-1]) != np.sign(mismatch[1:])))
    if not crossing.size:
        raise ValueError(f"no held common mode within vcm {pairs.vcm[0]:.3g} to {pairs.vcm[-1]:.3g} V "
                         f"and vtail {tail.vtop[0]:.3g} to {tail.vtop[-1]:.3g} V "
                         f"at amplitude {amplitude:.4g} V")
    index = crossing[0]
    vtop = optimize.brentq(lambda value: levels(value)[1] - value,
                           trials[index], trials[index + 1], xtol=1e-9)
    vcm, _ = levels(vtop)
    return float(vcm), float(vtop)


def _held_over_tail_levels(pairs, tail, amplitude, vd):
    """Held levels from a sweep at several tail levels, for a PMOS pair whose gates do not
    follow the tank's common mode: its current is a table over tail level, vcm and vd.

    The NMOS pair's current depends on vcm and vd alone, so vcm follows from the tail
    current at each trial tail level, and the tail level is where the PMOS pair carries
    that current.
    """
    nmos = interpolate.RectBivariateSpline(pairs.vcm, pairs.vd, pairs.inmos[pairs.vtop.size // 2])
    pmos = interpolate.RegularGridInterpolator((pairs.vtop, pairs.vcm, pairs.vd), pairs.ipmos)
    tail_current = interpolate.PchipInterpolator(tail.vtop, tail.itail, extrapolate=False)

    def common_mode(current):
        def balance(value):
            return float(np.mean(nmos(np.full_like(vd, value), vd, grid=False))) - current
        low, high = balance(pairs.vcm[0]), balance(pairs.vcm[-1])
        if low * high > 0:
            return None
        return optimize.brentq(balance, pairs.vcm[0], pairs.vcm[-1], xtol=1e-9)

    def mismatch(vtop):
        current = float(tail_current(vtop))
        if not math.isfinite(current):
            return None, None
        vcm = common_mode(current)
        if vcm is None:
            return None, None
        points = np.column_stack([np.full_like(vd, vtop), np.full_like(vd, vcm), vd])
        return float(np.mean(pmos(points))) - current, vcm

    # Find the tail level where the PMOS pair carries the tail current
    low = max(pairs.vtop[0], tail.vtop[0])
    high = min(pairs.vtop[-1], tail.vtop[-1])
    trials = np.linspace(low, high, 61) if high > low else np.array([])
    values = np.array([np.nan if mismatch(vtop)[0] is None else mismatch(vtop)[0] for vtop in trials])
    crossing = np.flatnonzero(np.isfinite(values[:-1]) & np.isfinite(values[1:])
                              & (np.sign(values[:-1]) != np.sign(values[1:])))
    if not crossing.size:
        raise ValueError(f"no held common mode within vcm {pairs.vcm[0]:.3g} to {pairs.vcm[-1]:.3g} V "
                         f"and vtail {low:.3g} to {high:.3g} V at amplitude {amplitude:.4g} V")
    index = crossing[0]
    vtop = optimize.brentq(lambda value: mismatch(value)[0], trials[index], trials[index + 1], xtol=1e-9)
    return float(mismatch(vtop)[1]), float(vtop)


def predict_held(pairs_path, tail_path, amplitude):
    pairs = load_pairs(pairs_path)
    tail = load_tail(tail_path)
    try:
        return held_steady_state_cm(pairs, tail, amplitude)
    except ValueError as error:
        raise ValueError(f"{pairs_path}: {error}") from None


def band_range(values):
    """Lowest and highest value of a mapping of band to value, with their bands."""
    items = list(values.items())
    if not items:
        raise ValueError("no band values given")
    for band, value in items:
        if not math.isfinite(float(value)):
            raise ValueError(f"band {band!r} holds a NaN or infinite value")
    low = min(items, key=lambda item: float(item[1]))
    high = max(items, key=lambda item: float(item[1]))
    return float(low[1]), low[0], float(high[1]), high[0]


def worst_error(pairs):
    items = list(pairs.items()) if isinstance(pairs, Mapping) else list(enumerate(pairs))
    if not items:
        raise ValueError("no (predicted, measured) pairs given")
    worst_key, worst_mv = None, -1.0
    for key, (predicted, measured) in items:
        error_mv = abs(float(predicted) - float(measured)) * 1e3
        if not math.isfinite(error_mv):
            raise ValueError(f"pair {key!r} holds a NaN or infinite value")
        if error_mv > worst_mv:
            worst_key, worst_mv = key, error_mv
    return worst_mv, worst_key


def level1_common_mode(vd, vt, ib, beta):
    """Common mode of the complementary cross-coupled core with level-1 devices.

    Closed form of the reference on LC VCO common mode, Sect. III.B, for equal
    threshold |VT| and beta on both pairs, no channel-length modulation and
    VB = sqrt(2 IB / beta) below VT. The NMOS pair alone sets vcm, because its
    sources are grounded and its drain currents add up to IB. With
    v1 = vcm + vd/2 and v2 = vcm - vd/2, for |vd| up to VB both are saturated and
    (v1 - VT)^2 + (v2 - VT)^2 = VB^2 gives vcm = VT + sqrt(2 VB^2 - vd^2) / 2.
    Between VB and VT one side is cut off and the other carries IB in saturation,
    so v1 = VT + VB and vcm = VT + VB - |vd|/2. Above VT the conducting device is
    ohmic, beta ((v1 - VT) v2 - v2^2 / 2) = IB, which gives
    vcm = VT - |vd|/2 + sqrt((|vd| - VT)^2 + VB^2). The PMOS pair mirrors the
    NMOS pair, so the tail node sits at va = 2 vcm.
    """
    magnitude = np.abs(np.asarray(vd, dtype=float))
    vb = math.sqrt(2 * ib / beta)
    if vb >= vt:
        raise ValueError(f"VB {vb:.4g} V is not below VT {vt:.4g} V")
    saturated = vt + 0.5 * np.sqrt(np.clip(2 * vb**2 - magnitude**2, 0, None))
    one_side = vt + vb - 0.5 * magnitude
    ohmic = vt - 0.5 * magnitude + np.sqrt((magnitude - vt)**2 + vb**2)
    return np.where(magnitude <= vb, saturated, np.where(magnitude <= vt, one_side, ohmic))


def level1_differential_current(vd, vt, ib, beta):
    """Current into v1 of the level-1 core, -beta/2 vd sqrt(2 VB^2 - vd^2) up to VB, then -IB."""
    vd = np.asarray(vd, dtype=float)
    vb = math.sqrt(2 * ib / beta)
    inner = -0.5 * beta * vd * np.sqrt(np.clip(2 * vb**2 - vd**2, 0, None))
    return np.where(np.abs(vd) <= vb, inner, -ib * np.sign(vd))


def level1_steady_state_cm(amplitude, vt, ib, beta):
    """Zero-order Fourier term of level1_common_mode over vd = A cos(wt).

    With vd = A sin(phi) over a quarter cycle, the saturated part is an
    incomplete elliptic integral of the second kind and the one-side part is
    elementary. The elliptic term uses the Carlson form because its parameter
    exceeds 1 once A is above sqrt(2) VB, where scipy's ellipeinc returns NaN. Above VT the ohmic
    square root is integrated by adaptive quadrature.
    """
    vb = math.sqrt(2 * ib / beta)
    if vb >= vt:
        raise ValueError(f"VB {vb:.4g} V is not below VT {vt:.4g} V")
    if amplitude == 0:
        return vt + vb / math.sqrt(2)
    phi_b = math.asin(min(1.0, vb / amplitude))
    phi_t = math.asin(min(1.0, vt / amplitude))

    # Add the saturated part
    sine, cosine = math.sin(phi_b), math.cos(phi_b)
    m = amplitude**2 / (2 * vb**2)
    rest = 1 - m * sine**2
    elliptic = (sine * special.elliprf(cosine**2, rest, 1)
                - m / 3 * sine**3 * special.elliprd(cosine**2, rest, 1))
    total = vt * phi_b + vb / math.sqrt(2) * elliptic

    # Add the part with one side cut off
    total += (vt + vb) * (phi_t - phi_b) - amplitude / 2 * (math.cos(phi_b) - math.cos(phi_t))

    # Add the ohmic part
    if amplitude > vt:
        root, _ = integrate.quad(lambda phi: math.hypot(amplitude * math.sin(phi) - vt, vb),
                                 phi_t, math.pi / 2, epsabs=1e-14, epsrel=1e-13)
        total += vt * (math.pi / 2 - phi_t) - amplitude / 2 * math.cos(phi_t) + root
    return 2 / math.pi * total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Steady-state VCO common mode from DC sweeps of the core")
    parser.add_argument("sweep", help="wrdata file with columns vd and vcm, common mode free")
    parser.add_argument("--amplitude", type=float, action="append", required=True,
                        help="differential peak amplitude in V (repeat for more)")
    parser.add_argument("--pairs", help="wrdata file with columns vd, vcm, vtail, inmos and ipmos, levels held")
    parser.add_argument("--tail", help="wrdata file with columns vtail and itail")
    args = parser.parse_args(argv)

    try:
        if (args.pairs is None) != (args.tail is None):
            raise ValueError("--pairs and --tail go together")
        sweep = load_sweep(args.sweep)
        print(f"read {sweep.vd.size} points from {args.sweep}, "
              f"vd {sweep.vd.min():.4f} to {sweep.vd.max():.4f} V", flush=True)
        if args.pairs:
            pairs, tail = load_pairs(args.pairs), load_tail(args.tail)
            print(f"read {pairs.vd.size} by {pairs.vcm.size} pair points from {args.pairs}, "
                  f"tail held at {np.min(pairs.vtop):.4f} to {np.max(pairs.vtop):.4f} V", flush=True)
        for amplitude in args.amplitude:
            try:
                value = steady_state_cm(sweep.vd, sweep.vcm, amplitude)
            except ValueError as error:
                raise ValueError(f"{args.sweep}: {error}") from None
            print(f"vcm_pred_v = {value:.6f}  (amplitude {amplitude:.4f} V)", flush=True)
            if args.pairs:
                try:
                    held, vtop = held_steady_state_cm(pairs, tail, amplitude)
                except ValueError as error:
                    raise ValueError(f"{args.pairs}: {error}") from None
                print(f"vcm_held_v = {held:.6f}  (amplitude {amplitude:.4f} V, vtail {vtop:.4f} V)", flush=True)
    except ValueError as error:
        print(f"cm_predict: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
