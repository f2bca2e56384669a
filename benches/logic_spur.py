"""Logic clock sideband from the window comparators' kick on vctrl"""

from pathlib import Path

from sim import measure
from sim.loop_measure import with_params
from sim.spur import sideband_dbc, tone_amplitude

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/logic_spur.sp"

LOGIC_CLOCK_HZ = 62.5e6
TONE_START_S = 160e-9
TONE_PERIODS = 8


def logic_spur_figures(bench, gain_hz_per_v, values):
    """Sideband at the logic clock through the given oscillator gain, with the run's own vctrl shunt,
    vmid and upper window level."""
    started = bench.child_cpu_seconds()
    bench.figure("kvco_mhz_per_v", gain_hz_per_v / 1e6)

    # tone and window crossing on transistors
    stop = TONE_START_S + TONE_PERIODS / LOGIC_CLOCK_HZ
    text = with_params(DECK.read_text(), {"c2": float(values["c2_f"]), "vpre": float(values["vmid_v"]),
                                          "vhigh": float(values["vctrl_high_v"]),
                                          "tlogic": 0.5 / LOGIC_CLOCK_HZ, "tspur": stop})
    figures, _ = bench.run("spur", text, pauses=True)
    measure.reached(figures, "spur_end_s", stop)
    for name in ("vctrl_load_f", "recentre_delay_ns", "trip_above_vhi_mv", "ramp_mv_per_us"):
        if name not in figures:
            raise SystemExit(f"the deck printed no {name}")
        bench.figure(name, figures[name])

    # sideband through the gain
    time, vctrl, sense = measure.load_table(bench.folder / "spur/spur.txt", ["time", "v(vctrl)", "v(vsense)"])
    amplitude = tone_amplitude(time, vctrl, LOGIC_CLOCK_HZ, TONE_START_S, TONE_PERIODS)
    bench.progress(f"62.5 MHz term over {TONE_PERIODS} clock periods from {TONE_START_S * 1e9:.0f} ns")
    bench.figure("vctrl_tone_mv", amplitude * 1e3)
    bench.figure("sense_tone_mv", tone_amplitude(time, sense, LOGIC_CLOCK_HZ, TONE_START_S, TONE_PERIODS) * 1e3)
    bench.figure("logic_clock_spur_dbc", sideband_dbc(gain_hz_per_v, amplitude, LOGIC_CLOCK_HZ))
    bench.figure("logic_spur_cpu_s", bench.child_cpu_seconds() - started, 4)
