#!/usr/bin/env python3
"""Comparator offsets over mismatch seeds"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.crossings import HIGH, Crossing
from benches.ref_spur import mismatch_header
from sim import crossings, ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/cells/comp_levels.sp"
OUTPUT = ROOT / "build/comp_seeds"
SEEDS = range(1, 13)
COMPARATORS = {"amp": "vref", "high": "vhi", "low": "vlo"}
CROSSING = Crossing("ss", 1.71, -40, HIGH)


def progress(text):
    print(f"# comp_seeds: {text}", file=sys.stderr, flush=True)


def run_seed(seed):
    """Offsets of the three comparators at one seed, None where one did not decide."""
    folder = OUTPUT / f"seed_{seed:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    text = ngspice.corner_header(CROSSING.corner, vdd=CROSSING.vdd, temp=CROSSING.temperature)
    header.write_text(mismatch_header(text, seed, CROSSING.temperature))
    figures, _ = ngspice.run(DECK.read_text(), folder / "run", header=header)
    return crossings.comparator_offsets(figures, COMPARATORS)


def main():
    progress(f"{len(SEEDS)} seeds at {CROSSING.label}, one run at a time")
    offsets = {name: {} for name in COMPARATORS}
    undecided = []

    # run every seed
    for seed in SEEDS:
        for name, offset in run_seed(seed).items():
            if offset is None:
                undecided.append((name, seed))
                print(f"offset of {name} at {COMPARATORS[name]}, seed {seed}: no decision", flush=True)
            else:
                offsets[name][seed] = offset
                print(f"offset_mv_{name}_seed{seed:02d} = {offset:.3f}", flush=True)
        progress(f"seed {seed} done")

    # spread of each comparator over the seeds that decided
    for name in COMPARATORS:
        mean, sigma, seed, worst = crossings.offset_spread(offsets[name])
        print(f"offset_mean_mv_{name} = {mean:.3f}")
        print(f"offset_sigma_mv_{name} = {sigma:.3f}")
        print(f"offset_worst_mv_{name} = {worst:.3f}")
        print(f"offset_worst_seed_{name} = {seed}")
    print(f"undecided_runs = {len(undecided)}")
    return 1 if undecided else 0


if __name__ == "__main__":
    sys.exit(main())
