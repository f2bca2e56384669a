#!/usr/bin/env python3
"""Deck bench through the runner"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim.bench import Bench


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: deck.py DECK")
    deck = Path(sys.argv[1])
    bench = Bench(deck.stem)
    figures, _ = bench.run(deck.stem, deck.read_text())
    if not figures:
        raise SystemExit(f"{deck} printed no figure")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    bench.figure(f"{deck.stem}_cpu_s", bench.child_cpu_seconds(), 4)


if __name__ == "__main__":
    main()
