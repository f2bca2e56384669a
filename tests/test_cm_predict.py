"""Common-mode prediction tests"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, optimize

from model import cm_predict

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "model" / "cm_predict.py"
CASES = Path(__file__).resolve().parent / "cases"

# Level-1 case of the reference on LC VCO common mode, Sect. III.B
VDD = 1.2
IB = 320e-6
VT = 0.38
BETA = 65.17e-3
VB = math.sqrt(2 * IB / BETA)

# Even quadratic fcm = a + b vd^2
QUADRATIC_A = 0.70
QUADRATIC_B = -0.25
AMPLITUDE = 0.9


def write_sweep(path, vd, vcm):
    vd = np.asarray(vd, dtype=float)
    vcm = np.asarray(vcm, dtype=float)

    # Fill the current column from a -500 ohm resistor
    # The level-1 core draws a constant IB above vd = VB, so no real current sweep
    # reaches that region and the column is a stand-in with the usual falling vd.
    current = -vd / 500.0
    order = np.argsort(current)
    lines = ["".join(f"{name:<16}" for name in ("i-sweep", "vd", "vcm"))]
    for row in zip(current[order], vd[order], vcm[order]):
        lines.append("".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def quadratic(vd, odd=0.0):
    vd = np.asarray(vd, dtype=float)
    return QUADRATIC_A + QUADRATIC_B * vd**2 + odd * vd


def run_script(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout + result.stderr)
    return result


# Quadratic known answer

def test_quadratic_two_sided(tmp_path):
    path = write_sweep(tmp_path / "cm_quadratic.txt", np.linspace(-1.2, 1.2, 121),
                       quadratic(np.linspace(-1.2, 1.2, 121)))
    expected = QUADRATIC_A + QUADRATIC_B * AMPLITUDE**2 / 2
    value = cm_predict.predict(path, AMPLITUDE)
    print(f"predicted {value:.6f} V, expected {expected:.6f} V, "
          f"error {abs(value - expected) * 1e6:.3f} uV")
    assert abs(value - expected) < 0.1e-3

    # Reject the factor-2 and swapped-sign answers
    factor_two = QUADRATIC_A + QUADRATIC_B * AMPLITUDE**2
    swapped = QUADRATIC_A - QUADRATIC_B * AMPLITUDE**2 / 2
    for wrong in (factor_two, swapped):
        print(f"wrong answer {wrong:.6f} V is {abs(value - wrong) * 1e3:.1f} mV away")
        assert abs(value - wrong) > 50e-3


@pytest.mark.parametrize("side", [1, -1])
def test_quadratic_one_side_is_mirrored(tmp_path, side):
    vd = side * np.linspace(0.0, 1.0, 51)
    path = write_sweep(tmp_path / "cm_one_side.txt", vd, quadratic(vd))
    expected = QUADRATIC_A + QUADRATIC_B * AMPLITUDE**2 / 2
    value = cm_predict.predict(path, AMPLITUDE)
    print(f"side {side:+d}: predicted {value:.6f} V, expected {expected:.6f} V")
    assert abs(value - expected) < 0.1e-3


def test_two_sides_are_used_as_measured(tmp_path):
    # Add an odd term, which averages to zero unless one side is mirrored
    odd = 0.02
    vd = np.linspace(-1.0, 1.0, 101)
    path = write_sweep(tmp_path / "cm_odd.txt", vd, quadratic(vd, odd))
    expected = QUADRATIC_A + QUADRATIC_B * AMPLITUDE**2 / 2
    mirrored = expected + odd * 2 * AMPLITUDE / math.pi
    value = cm_predict.predict(path, AMPLITUDE)
    print(f"predicted {value:.6f} V, expected {expected:.6f} V, mirrored would give {mirrored:.6f} V")
    assert abs(value - expected) < 0.1e-3
    assert abs(value - mirrored) > 5e-3


def test_committed_case_is_reproducible(tmp_path):
    # tests/cases/cm_quadratic.txt is write_sweep over 41 points of vd from -1 to 1 V
    vd = np.linspace(-1.0, 1.0, 41)
    fresh = write_sweep(tmp_path / "cm_quadratic.txt", vd, quadratic(vd))
    committed = CASES / "cm_quadratic.txt"
    print(f"comparing {committed} with a fresh copy")
    assert committed.read_text() == fresh.read_text()

    result = run_script(committed, "--amplitude", AMPLITUDE, "--amplitude", 0.5)
    assert result.returncode == 0
    values = [float(line.split("=")[1].split()[0]) for line in result.stdout.splitlines()
              if line.startswith("vcm_pred_v =")]
    expected = [QUADRATIC_A + QUADRATIC_B * amplitude**2 / 2 for amplitude in (AMPLITUDE, 0.5)]
    assert values == pytest.approx(expected, abs=0.1e-3)


# Level-1 core of the reference, Sect. III.B

def nmos(vg, vdrain):
    overdrive = vg - VT
    if overdrive <= 0:
        return 0.0, "cut-off"
    if vdrain >= overdrive:
        return BETA / 2 * overdrive**2, "saturation"
    return BETA * (overdrive * vdrain - vdrain**2 / 2), "ohmic"


def pmos(vsource, vg, vdrain):
    return nmos(vsource - vg, vsource - vdrain)


def solve_core(vd):
    # Find vcm from the NMOS pair, then va from the PMOS pair, each carrying IB
    def nmos_sum(vcm):
        v1, v2 = vcm + vd / 2, vcm - vd / 2
        return nmos(v1, v2)[0] + nmos(v2, v1)[0] - IB

    vcm = optimize.brentq(nmos_sum, abs(vd) / 2, VDD, xtol=1e-15)
    v1, v2 = vcm + vd / 2, vcm - vd / 2

    def pmos_sum(va):
        return pmos(va, v1, v2)[0] + pmos(va, v2, v1)[0] - IB

    va = optimize.brentq(pmos_sum, max(v1, v2), 2 * VDD, xtol=1e-15)
    regions = {"MN1": nmos(v1, v2)[1], "MN2": nmos(v2, v1)[1],
               "MP1": pmos(va, v1, v2)[1], "MP2": pmos(va, v2, v1)[1]}
    return vcm, va, regions


# Operation regions of Table I, VB < VT column, for vd > 0
TABLE_I = [
    (0.5 * VB, "saturation", "saturation"),
    (0.5 * (VB + VT), "saturation", "cut-off"),
    (0.8, "ohmic", "cut-off"),
]


@pytest.mark.parametrize("vd, pair_2_1, pair_1_2", TABLE_I)
def test_level1_regions_follow_table_one(vd, pair_2_1, pair_1_2):
    vcm, va, regions = solve_core(vd)
    print(f"vd {vd:.4f} V: vcm {vcm:.6f} V, va {va:.6f} V, {regions}")
    assert regions["MP2"] == regions["MN1"] == pair_2_1
    assert regions["MP1"] == regions["MN2"] == pair_1_2
    assert va == pytest.approx(2 * vcm, abs=1e-9)


def test_level1_closed_form_matches_device_equations():
    vd = np.concatenate([-np.geomspace(1e-4, 1.1, 40)[::-1], [0.0], np.geomspace(1e-4, 1.1, 40)])
    solved = np.array([solve_core(value)[0] for value in vd])
    closed = cm_predict.level1_common_mode(vd, VT, IB, BETA)
    worst = np.max(np.abs(solved - closed))
    print(f"closed form against KCL of the level-1 devices: worst {worst * 1e9:.3f} nV")
    assert worst < 1e-9

    # Check the current forced into v1, where MN2 sinks and MP2 sources
    for value, vcm in zip(vd, solved):
        v1, v2, va = vcm + value / 2, vcm - value / 2, 2 * vcm
        current = nmos(v2, v1)[0] - pmos(va, v2, v1)[0]
        closed = cm_predict.level1_differential_current(value, VT, IB, BETA)
        assert current == pytest.approx(closed, abs=1e-12)


def test_level1_numbers_in_the_text():
    # Check that VB = sqrt(2 IB / beta) falls in the VB < VT column of Table I
    print(f"VB {VB * 1e3:.2f} mV, VT {VT * 1e3:.0f} mV")
    assert VB < VT

    # Check the start-up limit, 1/Rp = beta VB / sqrt(2), against the low end of Rp
    # Sect. III.B sweeps Rp from 0.22 to 2.95 kOhm, and the low end is read as the point
    # where oscillation starts (start-up condition of Sect. II.B).
    rp_start = math.sqrt(2) / (BETA * VB)
    print(f"start-up limit Rp {rp_start:.1f} Ohm")
    assert round(rp_start / 1e3, 2) == 0.22

    # Solve the describing function at the high end of Rp
    # The amplitude comes out at VDD, the upper limit of case 3 in Table I.
    theta = (np.arange(4096) + 0.5) * np.pi / 4096

    def fundamental(amplitude):
        current = -cm_predict.level1_differential_current(amplitude * np.cos(theta), VT, IB, BETA)
        return 2 * np.mean(current * np.cos(theta))

    amplitude = optimize.brentq(lambda a: a - 2.95e3 * fundamental(a), 1e-3, 3.0)
    print(f"Rp 2.95 kOhm gives A {amplitude:.4f} V")
    assert amplitude == pytest.approx(VDD, abs=0.01)

    quiescent = cm_predict.level1_common_mode(0.0, VT, IB, BETA)
    print(f"quiescent vcm {quiescent * 1e3:.2f} mV, va {2 * quiescent * 1e3:.2f} mV")
    assert quiescent == pytest.approx(VT + VB / math.sqrt(2), abs=1e-12)


LEVEL1_AMPLITUDES = [0.05, VB, 0.2, VT, 0.6, 0.9, 1.1]


@pytest.mark.parametrize("amplitude", LEVEL1_AMPLITUDES)
def test_level1_fourier_term_closed_form(amplitude):
    # Check the elliptic closed form against plain quadrature of fcm
    def fcm(phi):
        return float(cm_predict.level1_common_mode(amplitude * math.sin(phi), VT, IB, BETA))

    corners = [math.asin(edge / amplitude) for edge in (VB, VT) if edge < amplitude]
    reference, _ = integrate.quad(fcm, 0, math.pi / 2, points=corners or None,
                                  epsabs=1e-14, epsrel=1e-13, limit=200)
    reference *= 2 / math.pi
    closed = cm_predict.level1_steady_state_cm(amplitude, VT, IB, BETA)
    print(f"A {amplitude:.4f} V: closed form {closed * 1e3:.4f} mV, quadrature {reference * 1e3:.4f} mV")
    assert closed == pytest.approx(reference, abs=1e-10)


def test_level1_prediction_from_sampled_sweep(tmp_path):
    vd = np.linspace(-VDD, VDD, 481)
    path = write_sweep(tmp_path / "cm_level1.txt", vd, cm_predict.level1_common_mode(vd, VT, IB, BETA))
    quiescent = cm_predict.level1_common_mode(0.0, VT, IB, BETA)
    for amplitude in LEVEL1_AMPLITUDES:
        value = cm_predict.predict(path, amplitude)
        closed = cm_predict.level1_steady_state_cm(amplitude, VT, IB, BETA)
        print(f"A {amplitude:.4f} V: predicted {value * 1e3:.4f} mV, closed form {closed * 1e3:.4f} mV, "
              f"drop {(quiescent - closed) * 1e3:.2f} mV, error {abs(value - closed) * 1e6:.3f} uV")
        assert abs(value - closed) < 0.01e-3


# Worst pair

@pytest.mark.parametrize("order", ["worse first", "worse last"])
def test_worst_error_names_the_same_pair(order):
    pairs = {"bank_low": (0.700, 0.712), "bank_high": (0.650, 0.645)}
    if order == "worse last":
        pairs = dict(reversed(list(pairs.items())))
    error_mv, name = cm_predict.worst_error(pairs)
    print(f"{order}: {name} {error_mv:.3f} mV")
    assert name == "bank_low"
    assert error_mv == pytest.approx(12.0, abs=1e-9)

    # Check that a list names the pair by its index
    listed = list(pairs.values())
    error_mv, index = cm_predict.worst_error(listed)
    assert listed[index] == (0.700, 0.712)
    assert error_mv == pytest.approx(12.0, abs=1e-9)


# Bad input

def good_rows(tmp_path):
    vd = np.linspace(-1.0, 1.0, 21)
    path = write_sweep(tmp_path / "cm_good.txt", vd, quadratic(vd))
    return path.read_text().splitlines()


def spoil(tmp_path, name, change):
    lines = good_rows(tmp_path)
    change(lines)
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def put_nan(lines):
    fields = lines[5].split()
    fields[2] = "nan"
    lines[5] = " ".join(fields)


def garble(lines):
    lines[7] = lines[7][:20] + "x" + lines[7][21:]


def rename_vd(lines):
    lines[0] = lines[0].replace(" vd ", " vdiff ")


def truncate(lines):
    del lines[4:]


def bend_vd(lines):
    fields = lines[10].split()
    fields[1] = "1.5"
    lines[10] = " ".join(fields)


BAD_CASES = [
    ("cm_missing.txt", None, 0.9, "not found"),
    ("cm_nan.txt", put_nan, 0.9, "vcm is nan"),
    ("cm_garbled.txt", garble, 0.9, "non-numeric"),
    ("cm_no_vd.txt", rename_vd, 0.9, "no column named 'vd'"),
    ("cm_short_range.txt", None, 1.1, "amplitude 1.1 V"),
    ("cm_bent.txt", bend_vd, 0.9, "not monotonic"),
    ("cm_few.txt", truncate, 0.1, "at least"),
]


@pytest.mark.parametrize("name, change, amplitude, message", BAD_CASES)
def test_bad_input_is_refused(tmp_path, name, change, amplitude, message):
    if name == "cm_missing.txt":
        path = tmp_path / name
    else:
        path = spoil(tmp_path, name, change or (lambda lines: None))
    with pytest.raises(ValueError, match=message) as caught:
        cm_predict.predict(path, amplitude)
    print(f"{name}: {caught.value}")
    assert str(path) in str(caught.value)

    result = run_script(path, "--amplitude", amplitude)
    assert result.returncode != 0
    assert "error" in result.stderr and message in result.stderr
