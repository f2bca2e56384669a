#!/usr/bin/env python3
"""Datasheet plots"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches.blocks import CONTROLS
from sim import measure, ngspice


def tuning(run, output):
    figures = ngspice.parse_figures((run / "deck.log").read_text())
    points = {}
    for name, value in figures.items():
        match = re.fullmatch(r"f_b(\d+)_v(\d)_ghz", name)
        if match:
            points[(int(match.group(1)), int(match.group(2)))] = value
    if not points:
        raise SystemExit(f"no tuning points in {run}")
    bands = sorted({band for band, _ in points})
    figure, axes = plt.subplots(figsize=(5, 4), dpi=100)
    for band in bands:
        axes.plot(CONTROLS, [points[(band, index)] for index in range(len(CONTROLS))], color="tab:blue", linewidth=0.8)
    axes.axhspan(3.84, 4.00, color="tab:orange", alpha=0.25, label="3.84 to 4.00 GHz")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("VCO tuning, 32 bands, tt (schematic)")
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def lock(run, output):
    time, reference, feedback, vctrl = measure.load_table(
        run / "loop" / "loop.txt", ["time", "v(ref)", "v(fb)", "v(vctrl)"])
    reference_edges = measure.crossings(time, reference, 0.9)
    feedback_edges = measure.crossings(time, feedback, 0.9)
    reference_edges = reference_edges[reference_edges > feedback_edges[0] - 4e-9]
    errors = measure.phase_errors(reference_edges, feedback_edges)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.5), dpi=100, sharex=True)
    step = max(1, time.size // 4000)
    top.plot(time[::step] * 1e6, vctrl[::step], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title("Lock at tt, whole loop on transistors (schematic)")
    bottom.plot(reference_edges * 1e6, errors * 1e12, ".", markersize=3)
    bottom.axhline(100, color="tab:red", linewidth=0.6)
    bottom.axhline(-100, color="tab:red", linewidth=0.6)
    bottom.set_ylim(-1500, 1500)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("fb - ref (ps)")
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def newest_run(bench):
    """Run folder of a bench at tt from the last signoff sim or signoff run."""
    folders = [ROOT / f"build/signoff/boctide.sim.{bench}/spec/{bench}/tt",
               ROOT / f"build/signoff/boctide/spec/{bench}/tt"]
    found = [folder for folder in folders if (folder / "command.log").exists()]
    if not found:
        raise SystemExit(f"no run of the {bench} bench at tt; make plots runs it with signoff sim signoff/boctide.toml {bench} --corner tt")
    return max(found, key=lambda folder: (folder / "command.log").stat().st_mtime)


if __name__ == "__main__":
    blocks = Path(sys.argv[1]) if len(sys.argv) > 1 else newest_run("blocks")
    loop = Path(sys.argv[2]) if len(sys.argv) > 2 else newest_run("loop")
    tuning(blocks / "tuning", ROOT / "doc/tuning_tt.png")
    lock(loop, ROOT / "doc/lock_tt.png")
