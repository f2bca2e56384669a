"""Trim code held from one temperature end to the other"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.parameters import deck, trim_search
from sim import held_trim, ngspice
from sim.bench import Bench

BANDS = (0, 31)
VMID_V = 0.85
TARGET_AMPLITUDE_V = 0.9


def main():
    bench = Bench("held_trim")
    source = Path(bench.header).read_text() if bench.header else ngspice.corner_header(bench.corner)
    headers = {}
    for end in held_trim.TEMPERATURES_C:
        path = bench.folder / f"header_{end:+d}C.spice"
        path.write_text(held_trim.at_temperature(source, end))
        headers[end] = path

    # search each end, then hold its code at the other end; the searches run side by side, then the holds
    ends = held_trim.TEMPERATURES_C
    cases = [(band, end) for band in BANDS for end in ends]
    searches = bench.together(*[lambda band=band, end=end: trim_search(bench, band, VMID_V, step=f"trim_b{band}_{end:+d}C",
                                                                       header=headers[end]) for band, end in cases])
    codes = {band: {} for band in BANDS}
    for (band, end), (code, amplitude) in zip(cases, searches):
        codes[band][end] = code
        bench.progress(f"band {band} at {end} C: code {code}, amplitude {amplitude:.3f} V")
        bench.figure(f"held_trim_b{band}_code_{'cold' if end < 0 else 'hot'}", code)

    def hold(band, end):
        code = codes[band][held_trim.other(end)]
        figures, _ = bench.run(f"hold_b{band}_t{code}_{end:+d}C",
                               deck("trim.sp", band=band, vctrl=VMID_V, trim=code, hold=1), header=headers[end])
        if "hold_amplitude_v" not in figures:
            raise SystemExit(f"the hold run of band {band} at {end} C printed no amplitude")
        bench.progress(f"band {band}: code {code} held at {end} C gives {figures['hold_amplitude_v']:.3f} V")
        return figures["hold_amplitude_v"]

    amplitudes = bench.together(*[lambda band=band, end=end: hold(band, end) for band, end in cases])
    errors = {}
    for band in BANDS:
        held = {end: amplitude for (other, end), amplitude in zip(cases, amplitudes) if other == band}
        for end in ends:
            bench.figure(f"held_trim_b{band}_amplitude_{'cold' if end < 0 else 'hot'}_v", held[end])
        for end, error in held_trim.held_errors(codes[band], held, TARGET_AMPLITUDE_V).items():
            errors[(band, end)] = error

    # largest error over bands and ends
    (band, end), error = held_trim.worst(errors)
    bench.progress(f"largest error {error:+.1f} % at band {band}, {end} C")
    bench.figure("held_trim_error_signed_pct", error)
    bench.figure("held_trim_error_pct", abs(error))
    bench.figure("held_trim_cpu_s", bench.child_cpu_seconds(), 4)


if __name__ == "__main__":
    main()
