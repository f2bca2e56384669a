"""Gate oxide stress tests"""

import numpy as np
import pytest

from sim import oxide
from sim.measure import MeasurementError

TIME = np.arange(0.0, 5e-9, 1e-12)


def tank(amplitude, level):
    return level + amplitude * np.sin(2 * np.pi * 4e9 * TIME)


def varactor(name, gate):
    return oxide.Device(name, gate, "vctrl", "vctrl", "0")


def waves(**extra):
    data = {"vctrl": np.full_like(TIME, 0.4), "0": np.zeros_like(TIME)}
    data.update(extra)
    return data


def test_known_peak_to_channel_and_body():
    data = waves(g1=tank(0.5, 1.3))
    (channel, name), (body, _) = oxide.peak(TIME, data, [varactor("var1", "g1")])
    print(f"{name}: {channel:.4f} V to channel, {body:.4f} V to body")
    assert channel == pytest.approx(1.4, abs=1e-3)
    assert body == pytest.approx(1.8, abs=1e-3)
    assert name == "var1"


def test_worst_device_in_both_orders():
    data = waves(g1=tank(0.5, 1.3), g2=tank(0.2, 1.7))
    devices = [varactor("var1", "g1"), varactor("var2", "g2")]
    forward = oxide.peak(TIME, data, devices)
    backward = oxide.peak(TIME, data, devices[::-1])
    assert forward == backward
    assert forward[0][1] == "var2"
    assert forward[0][0] == pytest.approx(1.5, abs=1e-3)


def test_drain_side_counts_for_an_off_switch():
    data = waves(sa=tank(0.6, 1.2), sb=np.full_like(TIME, 0.1), band=np.zeros_like(TIME))
    switch = oxide.Device("switch", "band", "sb", "sa", "0")
    (channel, _), _ = oxide.peak(TIME, data, [switch])
    assert channel == pytest.approx(1.8, abs=1e-3)


def test_start_skips_the_kick():
    gate = tank(0.5, 1.3)
    gate[TIME < 1e-9] = 3.0
    (channel, _), _ = oxide.peak(TIME, waves(g1=gate), [varactor("var1", "g1")], start=1e-9)
    assert channel == pytest.approx(1.4, abs=1e-3)


def test_missing_or_garbled_waves_fail():
    with pytest.raises(MeasurementError):
        oxide.peak(TIME, waves(), [varactor("var1", "g1")])
    bad = tank(0.5, 1.3)
    bad[10] = np.nan
    with pytest.raises(MeasurementError):
        oxide.peak(TIME, waves(g1=bad), [varactor("var1", "g1")])
    with pytest.raises(MeasurementError):
        oxide.peak(TIME, waves(g1=tank(0.5, 1.3)[:-5]), [varactor("var1", "g1")])
    with pytest.raises(MeasurementError):
        oxide.peak(TIME, waves(), [])


def test_file_without_a_column_fails(tmp_path):
    path = tmp_path / "oxide.txt"
    path.write_text("time v(vctrl)\n0 0.4\n1e-12 0.4\n")
    with pytest.raises(MeasurementError):
        oxide.peak_from_file(path, [varactor("var1", "g1")])
