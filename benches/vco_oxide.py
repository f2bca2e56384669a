"""Gate oxide stress of the tank devices"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.blocks import CONTROLS
from benches.parameters import RESET_TRIM, TRIM_BAND, trim_search
from sim import measure, oxide
from sim.bench import Bench

ROOT = Path(__file__).resolve().parent.parent
BANDS = (0, 31)
READ_FROM_S = 12e-9

# Last time of each oxide run
STOP_S = 25e-9

DEVICES = [oxide.Device(f"varactor {side}{index}", f"xvco.xvar.g{side}{index}", "vctrl", "vctrl", "0")
           for index in (1, 2, 3) for side in "pn"]
DEVICES += [oxide.Device(f"bank switch {bit}", f"band{bit}", f"xvco.xbank.sb{bit}", f"xvco.xbank.sa{bit}", "0")
            for bit in range(5)]
DEVICES += [oxide.Device(f"bank ground {side}{bit}", f"band{bit}", "0", f"xvco.xbank.s{side}{bit}", "0")
            for bit in (3, 4) for side in "ab"]
DEVICES += [oxide.Device("core NMOS 1", "outn", "0", "outp", "0"),
            oxide.Device("core NMOS 2", "outp", "0", "outn", "0"),
            oxide.Device("core PMOS 1", "xvco.xcore.gp1", "xvco.xcore.top", "outp", "xvco.xcore.top"),
            oxide.Device("core PMOS 2", "xvco.xcore.gp2", "xvco.xcore.top", "outn", "xvco.xcore.top")]


def oxide_deck(band, trim):
    text = (ROOT / "benches/cells/vco_oxide.sp").read_text()
    text, count = re.subn(r"^\.param band=\d+ trim=\d+", f".param band={band} trim={trim}", text, flags=re.M)
    if count != 1:
        raise RuntimeError("vco_oxide.sp has no single band and trim line")
    return text


def oxide_figures(bench, cases):
    """Peak gate voltages at both window ends of each (band, trim code) case."""
    worst = (0.0, None)
    worst_body = (0.0, None)
    steps = [f"oxide_b{band}_t{code}" for band, code in cases]
    runs = bench.together(*[lambda step=step, band=band, code=code: bench.run(step, oxide_deck(band, code))
                            for step, (band, code) in zip(steps, cases)])
    for step, (band, code), (figures, _) in zip(steps, cases, runs):
        for end in ("lo", "hi"):
            measure.reached(figures, f"oxide_{end}_end_s", STOP_S)
            path = bench.folder / step / f"oxide_{end}.txt"
            (channel, device), (body, body_device) = oxide.peak_from_file(path, DEVICES, READ_FROM_S)
            time, outp, outn = measure.load_table(path, ["time", "v(outp)", "v(outn)"])
            tank = (outp - outn)[time >= READ_FROM_S]
            amplitude = (tank.max() - tank.min()) / 2
            bench.progress(f"band {band} trim {code} at v{end}: amplitude {amplitude:.3f} V, "
                           f"{channel:.3f} V on {device}, {body:.3f} V to body on {body_device}")
            bench.figure(f"oxide_b{band}_t{code}_v{end}_v", channel)
            bench.figure(f"amplitude_oxide_b{band}_t{code}_v{end}_v", amplitude)
            if channel > worst[0]:
                worst = (channel, device)
            if body > worst_body[0]:
                worst_body = (body, body_device)
    bench.progress(f"largest gate-to-channel voltage on {worst[1]}")
    bench.figure("oxide_peak_v", worst[0])
    bench.figure("oxide_body_peak_v", worst_body[0])
    return worst[0]


def oxide_trim(bench, vctrl):
    """Trim codes of the bank's end bands, as the logic finds them when it chooses those bands."""
    cases = []
    searches = bench.together(*[lambda band=band: trim_search(bench, band, vctrl, step=f"trim_b{band}")
                                for band in BANDS])
    for band, (code, amplitude) in zip(BANDS, searches):
        bench.figure(f"trim_code_b{band}", code)
        bench.figure(f"amplitude_trim_b{band}_v", amplitude)
        cases.append((band, code))
    return cases


def main():
    bench = Bench("oxide")

    # Trimmed codes at the bank ends, and the power-up search's first step at its band
    cases = oxide_trim(bench, CONTROLS[1]) + [(TRIM_BAND, RESET_TRIM)]
    oxide_figures(bench, cases)
    bench.figure("oxide_cpu_s", bench.child_cpu_seconds(), 4)


if __name__ == "__main__":
    main()
