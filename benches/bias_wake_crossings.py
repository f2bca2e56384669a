#!/usr/bin/env python3
"""Bias wake at the crossings"""

import itertools
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/cells/bias_wake.sp"
CROSSINGS = list(itertools.product(("tt", "ss", "ff"), (1.71, 1.89), (-40, 125),
                                   ("res_high__cap_high", "res_low__cap_low")))


def progress(text):
    print(f"# bias_wake_crossings: {text}", file=sys.stderr, flush=True)


def wake(crossing):
    """bias_wake_s and the slowest output of the wake deck at one crossing."""
    process, vdd, temperature, rescap = crossing
    corner = f"{process}_{rescap}"
    folder = ROOT / "build/dev/bias_wake_crossings" / f"{process}_{vdd:.2f}v_{temperature:+d}c_{rescap}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(ngspice.corner_header(corner, vdd=vdd, temp=temperature))
    figures, _ = ngspice.run(DECK.read_text(), folder, header=folder / "header.spice", corner=corner)
    if "bias_wake_s" not in figures:
        raise RuntimeError(f"{folder}: the wake deck printed no bias_wake_s")
    slowest = max((name for name in figures if name.startswith("wake_")), key=figures.get)
    progress(f"{process} {vdd:.2f} V {temperature:+d} C {rescap}: {figures['bias_wake_s'] * 1e6:.3f} us ({slowest})")
    return figures["bias_wake_s"], slowest


def main():
    started = time.time()
    progress(f"{len(CROSSINGS)} crossings of process, supply, temperature and passives")
    with ThreadPoolExecutor(int(os.environ.get("WAKE_JOBS", "4"))) as pool:
        results = list(pool.map(wake, CROSSINGS))
    for (process, vdd, temperature, rescap), (seconds, _) in zip(CROSSINGS, results):
        name = f"{process}_{round(vdd * 100)}_{'m' if temperature < 0 else 'p'}{abs(temperature)}_{rescap.split('__')[0][4:]}"
        print(f"bias_wake_{name}_s = {seconds:.4g}")
    slowest = max(range(len(CROSSINGS)), key=lambda index: results[index][0])
    print(f"bias_wake_slowest_s = {results[slowest][0]:.4g}")
    progress(f"slowest {results[slowest][0] * 1e6:.3f} us at {' '.join(str(part) for part in CROSSINGS[slowest])}, "
             f"in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
