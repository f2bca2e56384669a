"""Bench workers and per-run CPU tests"""

import os
import re
import stat
import sys
import threading
import time

import pytest

from sim import bench as bench_module
from sim import ngspice
from sim.bench import Bench


def hand_bench(tmp_path):
    return Bench("workers", {"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(tmp_path)})


def test_together_keeps_the_order_of_the_tasks():
    bench = Bench.__new__(Bench)
    results = bench.together(lambda: (time.sleep(0.05), "slow")[1], lambda: "fast", lambda: 3)
    assert results == ["slow", "fast", 3]


def test_together_finishes_every_task_before_it_raises_the_first_failure():
    bench = Bench.__new__(Bench)
    finished = []

    def slow():
        time.sleep(0.1)
        finished.append("slow")

    def broken():
        raise RuntimeError("broken run")

    with pytest.raises(RuntimeError, match="broken run"):
        bench.together(broken, slow)
    assert finished == ["slow"]
    with pytest.raises(SystemExit):
        bench.together(slow, lambda: sys.exit("no figure"))


def test_no_more_runs_at_once_than_workers_however_the_tasks_nest(tmp_path, monkeypatch):
    bench = hand_bench(tmp_path)
    state = {"now": 0, "most": 0}
    lock = threading.Lock()

    def fake_run(deck, folder, header=None, netlist=None, corner="tt", pauses=False):
        with lock:
            state["now"] += 1
            state["most"] = max(state["most"], state["now"])
        time.sleep(0.02)
        with lock:
            state["now"] -= 1
        return {"value": float(deck)}, deck, 0.5

    monkeypatch.setattr(ngspice, "run_timed", fake_run)
    inner = [lambda index=index: bench.run(f"inner_{index}", str(index))[0]["value"] for index in range(6)]
    results = bench.together(lambda: bench.together(*inner), *[lambda index=index: bench.run(f"outer_{index}", str(index))
                                                               for index in range(6)])
    print(f"most runs at once: {state['most']} of {bench_module.WORKERS} workers")
    assert results[0] == [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    assert state["most"] == bench_module.WORKERS
    assert bench.run_cpu["inner_3"] == 0.5 and len(bench.run_cpu) == 12


# A stand-in ngspice that burns CPU and prints its own CPU time, as a figure
FAKE = """#!{python}
import sys, time
total = 0
for index in range({loops}):
    total += index * index
print("own_cpu_s = %.6f" % time.process_time())
sys.exit({code})
"""


def fake_ngspice(folder, loops, code=0):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ngspice"
    path.write_text(FAKE.format(python=sys.executable, loops=loops, code=code))
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return folder


def test_run_cpu_is_the_child_s_own(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path / 'bin', 3_000_000)}{os.pathsep}{os.environ['PATH']}")
    figures, _, cpu = ngspice.run_timed("title\n.end\n", tmp_path / "run", header="h", netlist="n")
    print(f"child's own {figures['own_cpu_s']:.3f} s, measured {cpu:.3f} s")
    assert figures["own_cpu_s"] > 0.1
    assert figures["own_cpu_s"] <= cpu < figures["own_cpu_s"] + 0.3


def test_a_run_that_exits_non_zero_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path / 'bin', 10, code=1)}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        ngspice.run_timed("title\n.end\n", tmp_path / "run", header="h", netlist="n")


# Tuning curve points, each its own run
class PointBench:
    """Runs of the tuning deck answered from its 'only' parameter, with a known curve and drift."""
    corner = "tt"
    vdd = 1.8

    def __init__(self, folder, shift=0):
        self.folder = folder
        self.shift = shift
        self.figures = {}

    def together(self, *tasks):
        return Bench.together(self, *tasks)

    def run(self, step, text):
        index = int(re.search(r"\bonly=(-?\d+)", text).group(1))
        printed = (index + self.shift) % 9
        controls = [0.85, 0.30, 0.54, 0.78, 1.02, 1.26, 1.50, 0.85, 0.85]
        frequency = 3.9e9 + 200e6 * controls[index] + {7: -30e6, 8: 30e6}.get(index, 0)
        if index == 0:
            folder = self.folder / step
            folder.mkdir(parents=True, exist_ok=True)
            rows = ["time vd"] + [f"{t * 1e-12:.6e} {min(1.0, t / 2000) * __import__('math').sin(2 * 3.14159265 * 4e9 * t * 1e-12):.6f}"
                                  for t in range(0, 12000)]
            (folder / "start.txt").write_text("\n".join(rows) + "\n")
        return {f"point_{printed}_vctrl_v": controls[index], f"point_{printed}_first_hz": frequency,
                f"point_{printed}_later_hz": frequency}, ""

    def progress(self, text):
        print(text)

    def figure(self, name, value, digits=4):
        self.figures[name] = value


def collector_of(bench):
    from benches.parameters import Collector
    collector = Collector(bench, "parameters", trim=6)
    collector.values["band"] = 13
    return collector


def test_points_run_apart_make_the_curve_in_order_and_the_drift(tmp_path):
    collector = collector_of(PointBench(tmp_path))
    collector.tuning(drift=True)
    assert collector.values["tuning_vctrl_v"] == [0.30, 0.54, 0.78, 0.85, 1.02, 1.26, 1.50]
    assert collector.values["tuning_frequency_hz"][0] == pytest.approx(3.96e9)
    assert collector.values["drift_hz"] == pytest.approx(60e6)
    assert collector.bench.figures["gain_min_hz_per_v"] == pytest.approx(200e6)
    assert not collector.failures


def test_a_run_that_prints_another_point_fails(tmp_path):
    from sim.measure import MeasurementError
    with pytest.raises(MeasurementError, match="the run of point 0 printed point_1_"):
        collector_of(PointBench(tmp_path, shift=1)).tuning(drift=True)
