#!/usr/bin/env python3
"""Trim range at the temperature ends"""

import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.parameters import TRIM_BAND, deck
from model.parameters import CORNERS_FILE
from sim import ngspice

ROOT = Path(__file__).resolve().parent.parent
TEMPERATURES_C = (-40, 125)
LAST_CODE = 15
SPARE_CODES = 2


def progress(text):
    print(f"# trim_ends: {text}", file=sys.stderr, flush=True)


def search(corner, temperature, band, vmid):
    """The transistor trim search of trim.sp at one corner, temperature and band."""
    folder = ROOT / "build/dev/trim_ends" / f"{corner}_{temperature:+d}c_b{band:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(ngspice.corner_header(corner, temp=temperature))
    figures, _ = ngspice.run(deck("trim.sp", band=band, vctrl=vmid), folder,
                             header=folder / "header.spice", corner=corner)
    for name in ("trim_code", "amplitude_v"):
        if name not in figures:
            raise RuntimeError(f"{folder}: the trim search printed no {name}")
    progress(f"{corner} {temperature:+d} C band {band}: code {figures['trim_code']:.0f}, "
             f"{figures['amplitude_v']:.3f} V")
    return int(figures["trim_code"]), figures["amplitude_v"]


def main():
    corners = json.loads(CORNERS_FILE.read_text())["corners"]
    jobs = []
    for corner in ("tt", "ss", "ff"):
        for temperature in TEMPERATURES_C:
            for band in (TRIM_BAND, corners[corner]["band"]):
                jobs.append((corner, temperature, band, corners[corner]["vmid_v"]))
    started = time.time()
    progress(f"{len(jobs)} trim searches, bands of {CORNERS_FILE.relative_to(ROOT)}")
    with ThreadPoolExecutor(int(os.environ.get("TRIM_JOBS", "3"))) as pool:
        results = list(pool.map(lambda job: search(*job), jobs))

    # Spare codes at both ends of the range
    fewest = LAST_CODE
    for (corner, temperature, band, _), (code, amplitude) in zip(jobs, results):
        spare = min(code, LAST_CODE - code)
        fewest = min(fewest, spare)
        name = f"{corner}_{'m' if temperature < 0 else 'p'}{abs(temperature)}c_b{band:02d}"
        print(f"trim_code_{name} = {code}")
        print(f"amplitude_{name}_v = {amplitude:.4f}")
    print(f"trim_spare_codes = {fewest}")
    progress(f"fewest spare codes {fewest}, at least {SPARE_CODES} asked, in {time.time() - started:.0f} s")
    return 0 if fewest >= SPARE_CODES else 1


if __name__ == "__main__":
    sys.exit(main())
