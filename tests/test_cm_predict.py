"""Common-mode prediction tests"""

import math
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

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


def write_columns(path, names, columns):
    lines = ["".join(f"{name:<16}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def write_sweep(path, vd, vcm):
    # Write the forced differential voltage first, as the sweep's wrdata does
    vd = np.asarray(vd, dtype=float)
    vcm = np.asarray(vcm, dtype=float)
    order = np.argsort(vd)
    return write_columns(path, ("v-sweep", "vd", "vcm"), (vd[order], vd[order], vcm[order]))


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


def repeat_row(lines):
    lines.insert(6, lines[5])


def test_repeated_point_is_named_as_a_voltage(tmp_path):
    path = spoil(tmp_path, "cm_repeated.txt", repeat_row)
    with pytest.raises(ValueError, match=r"forced voltage -?[0-9.e+-]+ V appears twice") as caught:
        cm_predict.predict(path, 0.5)
    print(caught.value)
    assert "current" not in str(caught.value)


# Common mode and tail held by their capacitance

def channel(vg, vdrain, vsource, vt, beta):
    """Level-1 channel current from drain to source, either way round."""
    if vdrain < vsource:
        return -channel(vg, vsource, vdrain, vt, beta)
    overdrive = vg - vsource - vt
    vds = vdrain - vsource
    if overdrive <= 0:
        return 0.0
    if vds >= overdrive:
        return beta / 2 * overdrive**2
    return beta * (overdrive * vds - vds**2 / 2)


def pair_currents(vd, vcm, vtop, vt, beta):
    """NMOS pair current to ground and PMOS pair current from the tail node."""
    v1, v2 = vcm + vd / 2, vcm - vd / 2
    nmos = channel(v2, v1, 0.0, vt, beta) + channel(v1, v2, 0.0, vt, beta)
    pmos = channel(-v2, -v1, -vtop, vt, beta) + channel(-v1, -v2, -vtop, vt, beta)
    return nmos, pmos


class Core(NamedTuple):
    vt: float
    beta: float
    ib: float
    slope: float = 0.0
    vdd: float = 2.0

    def tail(self, vtop):
        return self.ib * (1 + self.slope * (self.vdd - vtop))


# Quadratic core: both pairs saturated over the whole cycle at amplitude 0.4 V
QUADRATIC_CORE = Core(vt=0.5, beta=10e-3, ib=1e-3)
HELD_AMPLITUDE = 0.4
HELD_TOP = 2.0


def write_held(folder, core, vd=np.arange(-1.0, 1.0001, 0.02), vcm=np.arange(0.5, 1.3001, 0.02), top=HELD_TOP):
    rows = [(x, y, top, *pair_currents(x, y, top, core.vt, core.beta)) for y in vcm for x in vd]
    pairs = write_columns(folder / "cm_pairs.txt", ("v-sweep", "vd", "vcm", "vtail", "inmos", "ipmos"),
                          [[row[0] for row in rows], *zip(*rows)])
    vtop = np.arange(0.4, core.vdd + 1e-9, 0.01)
    tail = write_columns(folder / "cm_tail.txt", ("v-sweep", "vtail", "itail"),
                         (core.vdd - vtop, vtop, [core.tail(value) for value in vtop]))
    return pairs, tail


def test_held_quadratic_core_by_hand(tmp_path):
    # Average beta ((vcm - VT)^2 + vd^2 / 4) over vd = A cos(wt) and set it to IB
    core = QUADRATIC_CORE
    pairs, tail = write_held(tmp_path, core)
    expected = core.vt + math.sqrt(core.ib / core.beta - HELD_AMPLITUDE**2 / 8)
    vcm, vtop = cm_predict.predict_held(pairs, tail, HELD_AMPLITUDE)
    print(f"held vcm {vcm:.6f} V, by hand {expected:.6f} V; vtail {vtop:.6f} V, by hand {2 * expected:.6f} V")
    assert vcm == pytest.approx(expected, abs=0.1e-3)
    assert vtop == pytest.approx(2 * expected, abs=0.2e-3)

    # Reject a doubled ripple term and a swapped sign
    for wrong in (core.vt + math.sqrt(core.ib / core.beta - HELD_AMPLITUDE**2 / 4),
                  core.vt + math.sqrt(core.ib / core.beta + HELD_AMPLITUDE**2 / 8)):
        print(f"wrong answer {wrong:.6f} V is {abs(vcm - wrong) * 1e3:.1f} mV away")
        assert abs(vcm - wrong) > 10e-3


def test_held_tail_with_output_conductance(tmp_path):
    # Solve vtail = 2 (VT + sqrt(IT(vtail) / beta - A^2 / 8)) for a tail with a slope
    core = QUADRATIC_CORE._replace(slope=0.5)
    pairs, tail = write_held(tmp_path, core)

    def mismatch(vtop):
        return 2 * (core.vt + math.sqrt(core.tail(vtop) / core.beta - HELD_AMPLITUDE**2 / 8)) - vtop

    expected_top = optimize.brentq(mismatch, 1.0, 2.0, xtol=1e-12)
    vcm, vtop = cm_predict.predict_held(pairs, tail, HELD_AMPLITUDE)
    print(f"held vcm {vcm:.6f} V, vtail {vtop:.6f} V against {expected_top / 2:.6f} V, {expected_top:.6f} V; "
          f"a constant tail would give {QUADRATIC_CORE.vt + math.sqrt(0.1 - HELD_AMPLITUDE**2 / 8):.6f} V")
    assert vtop == pytest.approx(expected_top, abs=0.2e-3)
    assert vcm == pytest.approx(expected_top / 2, abs=0.1e-3)


def held_by_quadrature(core, amplitude):
    # Solve each pair's balance by adaptive quadrature of the device equations
    def average(function):
        value, _ = integrate.quad(function, 0, math.pi, limit=200, epsabs=1e-13)
        return value / math.pi

    def nmos(vcm):
        return average(lambda theta: pair_currents(amplitude * math.cos(theta), vcm, 0, core.vt, core.beta)[0])

    def pmos(gap):
        return average(lambda theta: pair_currents(amplitude * math.cos(theta), 0.0, gap,
                                                   core.vt, core.beta)[1])

    vcm = optimize.brentq(lambda value: nmos(value) - core.ib, 0.0, 1.3, xtol=1e-12)
    gap = optimize.brentq(lambda value: pmos(value) - core.ib, 0.0, 1.5, xtol=1e-12)
    return vcm, vcm + gap


@pytest.mark.parametrize("amplitude", [0.0, 0.3, 0.6, 0.9])
def test_held_level1_core_of_the_reference(tmp_path, amplitude):
    # Level-1 core of Sect. III.B, with cut-off and triode over the cycle at the larger amplitudes
    core = Core(vt=VT, beta=BETA, ib=IB)
    vd = np.arange(-1.0, 1.0001, 0.01)
    pairs, tail = write_held(tmp_path, core, vd=vd, vcm=np.arange(0.2, 1.2001, 0.01), top=0.75)
    expected, expected_top = held_by_quadrature(core, amplitude)
    vcm, vtop = cm_predict.predict_held(pairs, tail, amplitude)
    plain = float(cm_predict.level1_steady_state_cm(amplitude, VT, IB, BETA))
    print(f"A {amplitude:.2f} V: held {vcm * 1e3:.3f} mV, quadrature {expected * 1e3:.3f} mV, "
          f"memory-less {plain * 1e3:.3f} mV, vtail {vtop * 1e3:.3f} mV against {expected_top * 1e3:.3f} mV")
    assert vcm == pytest.approx(expected, abs=0.5e-3)
    assert vtop == pytest.approx(expected_top, abs=1e-3)
    if amplitude == 0:
        assert vcm == pytest.approx(VT + VB / math.sqrt(2), abs=0.5e-3)
    else:
        assert abs(plain - vcm) > 2e-3


def test_held_script_prints_both_predictions(tmp_path):
    pairs, tail = write_held(tmp_path, QUADRATIC_CORE)
    vd = np.linspace(-1.0, 1.0, 41)
    sweep = write_sweep(tmp_path / "cm_sweep.txt", vd, quadratic(vd))
    result = run_script(sweep, "--amplitude", HELD_AMPLITUDE, "--pairs", pairs, "--tail", tail)
    assert result.returncode == 0
    held = [float(line.split("=")[1].split()[0]) for line in result.stdout.splitlines()
            if line.startswith("vcm_held_v =")]
    expected = QUADRATIC_CORE.vt + math.sqrt(0.1 - HELD_AMPLITUDE**2 / 8)
    assert held == pytest.approx([expected], abs=0.1e-3)


# Band range

@pytest.mark.parametrize("order", ["low first", "low last"])
def test_band_range_names_both_ends(order):
    values = {3: 0.571, 17: 0.552, 30: 0.603, 8: 0.580}
    items = list(values.items())
    if order == "low last":
        items = list(reversed(items))
    low, low_band, high, high_band = cm_predict.band_range(dict(items))
    print(f"{order}: {low} V at band {low_band}, {high} V at band {high_band}")
    assert (low, low_band, high, high_band) == (0.552, 17, 0.603, 30)


def test_band_range_refuses_bad_values():
    with pytest.raises(ValueError, match="no band values"):
        cm_predict.band_range({})
    with pytest.raises(ValueError, match="band 4 holds a NaN"):
        cm_predict.band_range({3: 0.5, 4: float("nan")})


# Bad held input

def drop_grid_row(lines):
    del lines[20]


def move_tail_node(lines):
    fields = lines[30].split()
    fields[3] = f"{HELD_TOP - 0.05:.8e}"
    lines[30] = " ".join(fields)


def garble_current(lines):
    fields = lines[12].split()
    fields[4] = "1.2e-3x"
    lines[12] = " ".join(fields)


def nan_current(lines):
    fields = lines[40].split()
    fields[5] = "nan"
    lines[40] = " ".join(fields)


def rename_ipmos(lines):
    lines[0] = lines[0].replace("ipmos", "ip")


HELD_BAD_CASES = [
    ("missing", None, HELD_AMPLITUDE, "not found"),
    ("short grid", drop_grid_row, HELD_AMPLITUDE, "do not fill a grid"),
    ("tail node moved", move_tail_node, HELD_AMPLITUDE, "not held"),
    ("garbled", garble_current, HELD_AMPLITUDE, "non-numeric"),
    ("nan", nan_current, HELD_AMPLITUDE, "ipmos is nan"),
    ("no ipmos", rename_ipmos, HELD_AMPLITUDE, "no column named 'ipmos'"),
    ("amplitude beyond grid", None, 1.3, "amplitude 1.3 V is larger"),
]


@pytest.mark.parametrize("name, change, amplitude, message", HELD_BAD_CASES)
def test_bad_held_input_is_refused(tmp_path, name, change, amplitude, message):
    pairs, tail = write_held(tmp_path, QUADRATIC_CORE)
    if name == "missing":
        pairs.unlink()
    elif change:
        lines = pairs.read_text().splitlines()
        change(lines)
        pairs.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=message) as caught:
        cm_predict.predict_held(pairs, tail, amplitude)
    print(f"{name}: {caught.value}")
    assert str(pairs) in str(caught.value)

    sweep = write_sweep(tmp_path / "cm_sweep.txt", np.linspace(-1.4, 1.4, 41), quadratic(np.linspace(-1.4, 1.4, 41)))
    result = run_script(sweep, "--amplitude", amplitude, "--pairs", pairs, "--tail", tail)
    assert result.returncode != 0
    assert "error" in result.stderr and message in result.stderr


def test_held_level_outside_the_sweep_is_refused(tmp_path):
    # Ask for four times the tail current, which no held level inside the sweep carries
    pairs, tail = write_held(tmp_path, QUADRATIC_CORE._replace(ib=4e-3))
    with pytest.raises(ValueError, match="no held common mode within") as caught:
        cm_predict.predict_held(pairs, tail, HELD_AMPLITUDE)
    print(caught.value)


def test_tail_sweep_must_be_complete(tmp_path):
    _, tail = write_held(tmp_path, QUADRATIC_CORE)
    lines = tail.read_text().splitlines()
    tail.write_text("\n".join(lines[:4]) + "\n")
    with pytest.raises(ValueError, match="at least"):
        cm_predict.load_tail(tail)
    missing = tmp_path / "none.txt"
    with pytest.raises(ValueError, match="not found"):
        cm_predict.load_tail(missing)


# Held prediction over several tail levels, for PMOS gates that do not follow the tank
LEVEL_TOPS = np.round(np.arange(0.9, 1.51, 0.1), 3)
LEVEL_VD = np.round(np.arange(-1.3, 1.3001, 0.02), 4)
LEVEL_VCM = np.round(np.arange(0.3, 1.1001, 0.02), 4)


def level_currents(vtop, vcm, vd):
    """NMOS (vcm, vd) and PMOS (vtop, vd) currents with closed-form cycle averages."""
    inmos = 8e-3 * (vcm - 0.2) ** 2 + 1e-3 * vd ** 2
    ipmos = 4e-3 * (vtop - 0.6) + 0.5e-3 * vd ** 2
    return inmos, ipmos


def level_answer(amplitude):
    """Tail current 2 mA - 1 mA/V (vtop - 1 V); PMOS mean 4 mA/V (vtop - 0.6) + 0.25 mA A^2."""
    vtop = (2e-3 + 1e-3 + 4e-3 * 0.6 - 0.25e-3 * amplitude ** 2) / (4e-3 + 1e-3)
    current = 2e-3 - 1e-3 * (vtop - 1.0)
    vcm = 0.2 + math.sqrt((current - 0.5e-3 * amplitude ** 2) / 8e-3)
    return vcm, vtop


def write_levels(folder, tops=LEVEL_TOPS):
    rows = []
    for vtop in tops:
        for vcm in LEVEL_VCM:
            for vd in LEVEL_VD:
                inmos, ipmos = level_currents(vtop, vcm, vd)
                rows.append((vd, vd, vcm, vtop, inmos, ipmos))
    header = " ".join(("v-sweep", "vd", "vcm", "vtail", "inmos", "ipmos"))
    per_level = LEVEL_VCM.size * LEVEL_VD.size
    text = []
    for start in range(0, len(rows), per_level):
        text.append(header)
        text += [" ".join(f"{value:.10e}" for value in row) for row in rows[start:start + per_level]]
    pairs = folder / "cm_pairs.txt"
    pairs.write_text("\n".join(text) + "\n")
    vtail = np.linspace(0.5, 1.8, 131)
    tail = write_columns(folder / "cm_tail.txt", ("v-sweep", "vtail", "itail"),
                         [vtail, vtail, 2e-3 - 1e-3 * (vtail - 1.0)])
    return pairs, tail


@pytest.mark.parametrize("amplitude", [0.5, 0.9, 1.2])
def test_held_over_tail_levels_known_answer(tmp_path, amplitude):
    pairs_path, tail_path = write_levels(tmp_path)
    pairs = cm_predict.load_pairs(pairs_path)
    assert pairs.ipmos.shape == (LEVEL_TOPS.size, LEVEL_VCM.size, LEVEL_VD.size)
    vcm, vtop = cm_predict.held_steady_state_cm(pairs, cm_predict.load_tail(tail_path), amplitude)
    expected_vcm, expected_top = level_answer(amplitude)
    print(f"A {amplitude} V: vcm {vcm:.5f} V (expected {expected_vcm:.5f}), "
          f"vtop {vtop:.5f} V (expected {expected_top:.5f})")
    assert vcm == pytest.approx(expected_vcm, abs=1e-3)
    assert vtop == pytest.approx(expected_top, abs=1e-3)


def test_held_over_tail_levels_follows_the_amplitude(tmp_path):
    pairs_path, tail_path = write_levels(tmp_path)
    pairs, tail = cm_predict.load_pairs(pairs_path), cm_predict.load_tail(tail_path)
    low = cm_predict.held_steady_state_cm(pairs, tail, 0.5)
    high = cm_predict.held_steady_state_cm(pairs, tail, 1.2)
    assert high[1] < low[1]
    assert high[0] != pytest.approx(low[0], abs=5e-3)


def test_held_over_tail_levels_refuses_a_short_level(tmp_path):
    pairs_path, _ = write_levels(tmp_path)
    lines = pairs_path.read_text().splitlines()
    del lines[-5:]
    pairs_path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not held"):
        cm_predict.load_pairs(pairs_path)


def test_held_over_tail_levels_refuses_a_garbled_header(tmp_path):
    pairs_path, _ = write_levels(tmp_path)
    text = pairs_path.read_text()
    last = text.rindex("v-sweep vd vcm")
    pairs_path.write_text(text[:last] + "v-sweep vd vcm vtail inmos ipnos" + text[last + len("v-sweep vd vcm vtail inmos ipmos"):])
    with pytest.raises(ValueError, match="non-numeric"):
        cm_predict.load_pairs(pairs_path)
