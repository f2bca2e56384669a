#!/usr/bin/env python3
"""VCO common-mode prediction"""

import argparse
import math
import sys
from collections.abc import Mapping
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy import integrate, interpolate, special

MINIMUM_POINTS = 5
QUADRATURE_POINTS = 2048


class Sweep(NamedTuple):
    current: np.ndarray
    vd: np.ndarray
    vcm: np.ndarray


def load_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: sweep file not found")

    # Read the header of vector names
    lines = [(number, line.split()) for number, line in
             enumerate(path.read_text(errors="replace").splitlines(), start=1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: file is empty")
    names = lines[0][1]
    names = [name.lower() for name in names]
    if all(_is_number(name) for name in names):
        raise ValueError(f"{path}: no header row of vector names (write it with set wr_vecnames)")
    for wanted in ("vd", "vcm"):
        if wanted not in names:
            raise ValueError(f"{path}: no column named '{wanted}' in header {names}")
    vd_column = names.index("vd")
    vcm_column = names.index("vcm")

    # Parse the numeric rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise ValueError(f"{path}: line {number} has {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise ValueError(f"{path}: line {number}: non-numeric value '{bad}'") from None
        for column in (0, vd_column, vcm_column):
            if not math.isfinite(values[column]):
                raise ValueError(f"{path}: line {number}: {names[column]} is {fields[column]}")
        rows.append((values[0], values[vd_column], values[vcm_column]))
    if len(rows) < MINIMUM_POINTS:
        raise ValueError(f"{path}: {len(rows)} data rows, at least {MINIMUM_POINTS} are needed")

    # Sort by the forced current
    data = np.array(rows)
    data = data[np.argsort(data[:, 0], kind="stable")]
    current, vd, vcm = data.T
    repeated = np.flatnonzero(np.diff(current) == 0)
    if repeated.size:
        raise ValueError(f"{path}: forced current {current[repeated[0]]:.6g} A appears twice")

    # Check that vd is monotonic in the current
    step = np.sign(np.diff(vd))
    wrong = np.flatnonzero(step != step[0]) if step[0] else np.array([0])
    if wrong.size:
        index = wrong[0]
        raise ValueError(f"{path}: vd is not monotonic in the forced current near "
                         f"{current[index]:.6g} A (vd {vd[index]:.6g} to {vd[index + 1]:.6g} V)")
    return Sweep(current, vd, vcm)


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
    parser = argparse.ArgumentParser(description="Steady-state VCO common mode from a DC sweep of the core")
    parser.add_argument("sweep", help="wrdata file with columns vd and vcm")
    parser.add_argument("--amplitude", type=float, action="append", required=True,
                        help="differential peak amplitude in V (repeat for more)")
    args = parser.parse_args(argv)

    try:
        sweep = load_sweep(args.sweep)
        print(f"read {sweep.vd.size} points from {args.sweep}, "
              f"vd {sweep.vd.min():.4f} to {sweep.vd.max():.4f} V", flush=True)
        for amplitude in args.amplitude:
            try:
                value = steady_state_cm(sweep.vd, sweep.vcm, amplitude)
            except ValueError as error:
                raise ValueError(f"{args.sweep}: {error}") from None
            print(f"vcm_pred_v = {value:.6f}  (amplitude {amplitude:.4f} V)", flush=True)
    except ValueError as error:
        print(f"cm_predict: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
