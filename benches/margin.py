#!/usr/bin/env python3
"""Loop margin and logic clock sideband from this run's own block benches"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import parameters as parameter_set
from benches.logic_spur import logic_spur_figures
from benches.model_figures import stability_figures
from benches.parameters import Collector
from sim.bench import Bench
from sim.spur import largest_slope

# Parameter keys whose failure leaves the margin or the sideband without an input
USED = ("vmid_v", "trim", "band", "pump_current_a", "tuning_frequency_hz", "c2_f")


def failed_inputs(failures, used=USED):
    """Failures of the collected steps that the margin and the sideband read, as 'key: reason'."""
    return [f"{key}: {reason}" for key, reason in sorted(failures.items()) if key in used]


def main():
    bench = Bench("margin")
    bench.progress("band, trim, tuning curve, pump and filter all measured here")

    # parameter set at this corner, as the loop bench collects it
    collector = Collector(bench, "margin")
    values = collector.collect(standby=False, pulse=False, dead_zone=False)
    failed = failed_inputs(values["failures"])
    if failed:
        raise SystemExit("inputs not measured: " + "; ".join(failed))
    loop = parameter_set.from_dict(values)

    bench.progress("figures below come from the edge-by-edge model")
    stability_figures(bench, loop)

    # window comparators' kick through the steepest gain of this run's curve in the window
    gain = largest_slope(loop.tuning_vctrl_v, loop.tuning_frequency_hz, loop.vctrl_low_v, loop.vctrl_high_v)
    logic_spur_figures(bench, gain, values)
    bench.figure("margin_cpu_s", bench.child_cpu_seconds(), 4)


if __name__ == "__main__":
    main()
