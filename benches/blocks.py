#!/usr/bin/env python3
"""Block benches"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from model import cm_predict
from sim import measure, tuning
from sim.bench import Bench, code_sources

ROOT = Path(__file__).resolve().parent.parent
CONTROLS = (0.4, 0.85, 1.3)
TRIM_CODE = 4
CHAIN_STOP_S = 60e-9
CHAIN_SETTLE_S = 12e-9


def chain_deck(band, vctrl, trim):
    """VCO, divide-by-two, both buffers and the TSPC divider at one band and control voltage."""
    return f"""feedback chain at one band
.include spice/coil.spice
.include spice/vco.spice
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vctrl vctrl 0 {vctrl}
vrst rst_n 0 pwl(0 0 2n 0 2.05n {{vdd}})
{code_sources(band, trim)}
xbias ibias_cp ibias_div ibias_det vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias
xvco outp outn vctrl vb1 vb2 vb3 band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0 en vdd 0 vco
xamp outp outn vpk en vdd 0 amp_detect
xdiv2bias ibias_div div_bias en vdd 0 div2_bias
xdiv2 outp outn d2p d2n div_bias vdd 0 div2
xbufout d2p d2n clk_out en vdd 0 cml2cmos
xbuffb d2p d2n fbclk en vdd 0 cml2cmos
xdiv16 fbclk rst_n fb q4 q8 vdd 0 tspc_div16
cout clk_out 0 20f
cfb fb 0 10f
ikick outp outn pulse(0 1m 0 20p 20p 100p 1)
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(d2p) v(d2n) v(clk_out) v(fb)
tran 5p {CHAIN_STOP_S} 0 5p
wrdata chain.txt v(outp) v(outn) v(d2p) v(d2n) v(clk_out) v(fb)
echo chain_done = 1
.endc
.end
"""


def read_points(figures, pattern):
    """Figures named f_bNN_vK_ghz as an array of bands by control points."""
    points = {}
    for name, value in figures.items():
        match = re.fullmatch(pattern, name)
        if match:
            points[(int(match.group(1)), int(match.group(2)))] = value
    bands = sorted({band for band, _ in points})
    controls = sorted({control for _, control in points})
    if len(points) != len(bands) * len(controls):
        raise RuntimeError("the tuning run misses points")
    return bands, np.array([[points[(band, control)] for control in controls] for band in bands]) * 1e9


def with_trim(path):
    """A VCO bench deck with its trim code set to the one of this bench."""
    text, count = re.subn(r"^(\.param .*\btrim=)\d+", rf"\g<1>{TRIM_CODE}", path.read_text(), flags=re.M)
    if count != 1:
        raise RuntimeError(f"{path} has no single trim parameter")
    return text


def tuning_figures(bench):
    figures, _ = bench.run("tuning", with_trim(ROOT / "benches/cells/vco_tune.sp"))
    bands, table = read_points(figures, r"f_b(\d+)_v(\d)_ghz")
    bench.figure("f_min_ghz", table.min() / 1e9, 5)
    bench.figure("f_max_ghz", table.max() / 1e9, 5)
    percent, pair = tuning.least_overlap(table)
    bench.figure("overlap_min_pct", percent)
    bench.progress(f"least overlap between bands {bands[pair[0]]} and {bands[pair[1]]}")
    for end in ("low", "mid", "high"):
        name = f"kvco_{end}_mhz_per_v"
        if name not in figures:
            raise RuntimeError(f"the tuning run printed no {name}")
        bench.figure(f"gain_{end}_mhz_per_v", figures[name])
    low = np.unravel_index(np.argmin(table), table.shape)
    high = np.unravel_index(np.argmax(table), table.shape)
    return [(bands[low[0]], CONTROLS[low[1]], "low"), (bands[high[0]], CONTROLS[high[1]], "high")]


def chain_figures(bench, band, vctrl, end, sweep):
    figures, _ = bench.run(f"chain_{end}", chain_deck(band, vctrl, TRIM_CODE))
    if figures.get("chain_done") != 1:
        raise RuntimeError("the chain run did not finish")
    time, outp, outn, d2p, d2n, fb = measure.load_table(
        bench.folder / f"chain_{end}" / "chain.txt", ["time", "v(outp)", "v(outn)", "v(d2p)", "v(d2n)", "v(fb)"])
    tank = outp - outn
    f_vco = measure.frequency(time, tank, 0.0, start=CHAIN_SETTLE_S)
    f_div2 = measure.frequency(time, d2p - d2n, 0.0, start=CHAIN_SETTLE_S)
    f_fb = measure.frequency(time, fb, bench.vdd / 2, start=CHAIN_SETTLE_S, minimum_cycles=3)
    edges = measure.crossings(time, tank, 0.0)
    edges = edges[edges >= CHAIN_SETTLE_S]
    start, stop = edges[0], edges[-1]
    inside = (time >= start) & (time <= stop)
    amplitude = (tank[inside].max() - tank[inside].min()) / 2
    vcm = measure.average(time, (outp + outn) / 2, start, stop)
    predicted = cm_predict.steady_state_cm(sweep.vd, sweep.vcm, amplitude)
    bench.figure(f"f_vco_{end}_ghz", f_vco / 1e9, 5)
    bench.figure("div2_ratio", f_vco / f_div2, 5)
    bench.figure(f"fb_ratio_{end}", f_vco / f_fb, 5)
    bench.figure(f"amplitude_{end}_v", amplitude)
    bench.figure(f"vcm_transient_{end}_v", vcm)
    bench.figure(f"vcm_predicted_{end}_v", predicted)
    return predicted, vcm


def main():
    bench = Bench("blocks")
    ends = tuning_figures(bench)

    bench.run("cm_sweep", with_trim(ROOT / "benches/cells/vco_cm_sweep.sp"))
    sweep = cm_predict.load_sweep(bench.folder / "cm_sweep" / "cm_sweep.txt")

    pairs = [chain_figures(bench, band, vctrl, end, sweep) for band, vctrl, end in ends]
    worst, _ = cm_predict.worst_error(pairs)
    bench.figure("cm_error_mv", worst)
    bench.figure("blocks_cpu_s", bench.child_cpu_seconds(), 5)


if __name__ == "__main__":
    main()
