#!/usr/bin/env python3
"""Datasheet plots"""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sim import measure


def tuning(run, output):
    """Bank table of the blocks bench's parameter set, every band at its control voltages."""
    path = run / "model.json"
    if not path.exists():
        raise SystemExit(f"no parameter set {path}")
    values = json.loads(path.read_text())
    controls, table = values.get("band_vctrl_v"), values.get("band_frequency_hz")
    if not controls or not table or len(table) != 32:
        raise SystemExit(f"{path} has no bank table of 32 bands")
    figure, axes = plt.subplots(figsize=(5, 4), dpi=100)
    for row in table:
        axes.plot(controls, np.asarray(row) / 1e9, color="tab:blue", linewidth=0.8)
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
        run / "settling" / "settling.txt", ["time", "v(ref)", "v(fb)", "v(vctrl)"])
    reference_edges = measure.crossings(time, reference, 0.9)
    feedback_edges = measure.crossings(time, feedback, 0.9)
    reference_edges = reference_edges[reference_edges > feedback_edges[0] - 4e-9]
    errors = measure.phase_errors(reference_edges, feedback_edges)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.5), dpi=100, sharex=True)
    step = max(1, time.size // 4000)
    top.plot(time[::step] * 1e6, vctrl[::step], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title("Lock at tt, settling run (schematic)")
    bottom.plot(reference_edges * 1e6, errors * 1e12, ".", markersize=3)
    bottom.axhline(100, color="tab:red", linewidth=0.6)
    bottom.axhline(-100, color="tab:red", linewidth=0.6)
    bottom.set_ylim(-1500, 1500)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("fb - ref (ps)")
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def phase_noise(run, output):
    """Phase noise at the 2 GHz output by source, from the jitter table of the blocks run."""
    path = run / "phase_noise.txt"
    if not path.exists():
        raise SystemExit(f"no phase noise table {path}")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    names = lines[0].split()
    if names[:2] != ["offset_hz", "total"]:
        raise SystemExit(f"{path} does not start with offset_hz and total")
    try:
        data = np.array([line.split() for line in lines[1:]], dtype=float)
    except ValueError:
        raise SystemExit(f"{path} has a row that is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 2:
        raise SystemExit(f"{path} has rows that do not match its header")
    figure, axes = plt.subplots(figsize=(6, 4.5), dpi=100)
    for index, name in enumerate(names[1:], start=1):
        if name.startswith("vco_"):
            continue
        style = {"color": "black", "linewidth": 2.0} if name == "total" else {"linewidth": 1.0}
        axes.semilogx(data[:, 0], data[:, index], label=name, **style)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at 2 GHz (dBc/Hz)")
    axes.set_title("Phase noise by source, tt\n(estimate: .noise, ISF, injected edge noise, schematic, loop model)",
                   fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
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
    tuning(blocks, ROOT / "doc/tuning_tt.png")
    phase_noise(blocks, ROOT / "doc/phase_noise_tt.png")
    lock(loop, ROOT / "doc/lock_tt.png")
