#!/usr/bin/env python3
"""Rows missed at the crossings"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.blocks import PUSHING_STEP_V, chain_ends, cm_sweep
from benches.parameters import Collector
from benches.ref_spur import ref_spur_figures
from sim import oscillator
from sim.bench import Bench
from sim.spur import largest_slope

# The blocks bench finds the bank's ends in its whole table at 0.35, 0.85 and 1.4 V, and they
# are the highest code at the lowest control point and the lowest code at the highest
BANK_ENDS = ((31, 0.35, "low"), (0, 1.4, "high"))

# Counts over the vctrl window for the spur's gain, each a short run of its own
GAIN_POINTS = 6


def main():
    bench = Bench("crossing")
    collector = Collector(bench, "crossing")

    # find band and trim code as the logic does, vctrl at this corner's vmid
    collector.pump()
    collector.power_up_trim()
    band = collector.choose_band()
    collector.retrim()
    code = collector.trim

    # supply pushing at the kept codes
    low = collector.count(band, supply_offset=-PUSHING_STEP_V)
    high = collector.count(band, supply_offset=PUSHING_STEP_V)
    pushing = oscillator.pushing(bench.vdd - PUSHING_STEP_V, low, bench.vdd + PUSHING_STEP_V, high)
    bench.figure("pushing_mhz_per_v", pushing / 1e6)

    # common mode at both bank ends, each predicted at its own amplitude
    sweep, pairs, tail = cm_sweep(bench, code)
    chain_ends(bench, code, BANK_ENDS, None, sweep, pairs, tail)

    # reference spur through the steepest slope of counts over the window
    values = collector.values
    controls = np.linspace(values["vctrl_low_v"], values["vctrl_high_v"], GAIN_POINTS)
    frequencies = [collector.count(band, vctrl=float(control)) for control in controls]
    gain = largest_slope(controls, frequencies, values["vctrl_low_v"], values["vctrl_high_v"])
    collector.capacitance()
    ref_spur_figures(bench, gain, values)
    bench.figure("crossing_cpu_s", bench.child_cpu_seconds(), 4)


if __name__ == "__main__":
    main()
