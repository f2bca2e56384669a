#!/usr/bin/env python3
"""Loop margin from the pump and filter benches"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import parameters as parameter_set
from benches.model_figures import stability_figures
from benches.parameters import Collector
from sim.bench import Bench

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "model/corners.json"

# Keys that this bench measures again; the oscillator's keys and the dead zone, which the phase
# margin does not use, stay as committed
MEASURED = ("vmid_v", "vctrl_low_v", "vctrl_high_v", "pump_current_a", "pump_offset_s",
            "resistance_ohm", "c1_f", "c2_f")


def merged(committed, fresh):
    """The committed set with the keys of MEASURED taken from this run; each must be measured."""
    missing = [key for key in MEASURED if fresh.get(key) is None]
    if missing:
        raise SystemExit(f"not measured: {', '.join(missing)}")
    values = dict(committed)
    values.update({key: fresh[key] for key in MEASURED})
    return values


def main():
    bench = Bench("margin")
    committed = parameter_set.load(COMMITTED, bench.corner).as_dict()
    bench.progress(f"band {committed['band']} and its tuning curve from {COMMITTED.name}; "
                   "pump and filter measured here")

    collector = Collector(bench, "margin")
    collector.set("band", committed["band"])
    collector.pump(dead_zone_run=False)
    collector.retrim()
    collector.pump_load()
    collector.capacitance()
    values = merged(committed, collector.values)

    bench.progress("figures below come from the edge-by-edge model")
    stability_figures(bench, parameter_set.from_dict(values))
    bench.figure("margin_cpu_s", bench.child_cpu_seconds(), 4)


if __name__ == "__main__":
    main()
