#!/usr/bin/env python3
"""Comparator decks at the crossings and the range ends"""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.crossings import CROSSINGS, HIGH, LOW, OUTPUT, REFERENCE_HZ, Crossing, execute, print_result

BENCHES = ("comp_window", "comparator_levels", "comp_offset")

# Each process cold at the lowest supply, and ff hot at the highest, beyond the eight crossings
RANGE_ENDS = [
    Crossing("tt", 1.71, -40, HIGH),
    Crossing("ff", 1.71, -40, HIGH),
    Crossing("ff", 1.89, 125, LOW),
]


def progress(text):
    print(f"# comp_crossings: {text}", file=sys.stderr, flush=True)


def main():
    selected = sys.argv[1:] or ["comp_window", "comparator_levels"]
    unknown = set(selected) - set(BENCHES)
    if unknown:
        raise SystemExit(f"no comparator bench {', '.join(sorted(unknown))}; choose from {', '.join(BENCHES)}")
    listed = [(name, crossing) for name in selected for crossing in CROSSINGS + RANGE_ENDS]
    progress(f"{len(listed)} runs, one at a time")

    # run each deck at each crossing in turn
    results = []
    for count, (name, crossing) in enumerate(listed, 1):
        result = execute(name, crossing, REFERENCE_HZ)
        results.append(result)
        progress(f"{name} at {crossing.label} done in {result['wall_s']:.0f} s, {result['cpu_s']:.0f} s CPU "
                 f"({count} of {len(listed)})")
        print_result(result)

    # rows into build/crossings/
    rows = [row for result in results for row in result["rows"]]
    failed = [result for result in results if result["failure"]]
    missed = [row for row in rows if row["result"] == "missed"]
    OUTPUT.mkdir(parents=True, exist_ok=True)
    (OUTPUT / f"comparators_{'_'.join(selected)}.json").write_text(json.dumps({"results": results}, indent=1) + "\n")
    print(f"comparator_rows = {len(rows)}")
    print(f"comparator_missed = {len(missed)}")
    print(f"comparator_failed_runs = {len(failed)}")
    return 1 if missed or failed else 0


if __name__ == "__main__":
    sys.exit(main())
