"""ngspice deck runner"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
STDCELLS = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")

# corner settings of the locked limits, for runs outside signoff
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "rescap": "res_typical__cap_typical"},
    "ss": {"process": "ss", "vdd": 1.71, "temp": 125, "rescap": "res_high__cap_high"},
    "ff": {"process": "ff", "vdd": 1.89, "temp": -40, "rescap": "res_low__cap_low"},
}


# a noise analysis in a deck, card or control command; KLU breaks .noise
NOISE = re.compile(r"^\s*\.?noise\b", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def solver(deck_text):
    """The deck with KLU as its solver unless it has a noise analysis. On the trim, tuning-curve and
    pump-load decks at tt, KLU gave the default solver's figures to every printed digit with 1 to 12 %
    less CPU."""
    if NOISE.search(deck_text) or re.search(r"^\s*\.options?\b.*\bklu\b", deck_text, re.I | re.M):
        return deck_text
    title, _, body = deck_text.partition("\n")
    return f"{title}\n.options klu\n{body}"


def corner_setting(corner):
    """Process, supply, temperature and kit resistor-capacitor corner of a corner name.

    A name is tt, ss or ff, or one of them followed by a kit resistor-capacitor corner
    (ss_res_low__cap_low), which keeps that process corner's supply and temperature.
    """
    process, separator, rescap = corner.partition("_")
    if process not in CORNERS:
        raise KeyError(f"unknown corner {corner}")
    setting = dict(CORNERS[process])
    if separator:
        if not (PDK / f"libs.tech/combined/rescap/{rescap}.spice").exists():
            raise KeyError(f"unknown resistor-capacitor corner {rescap} in {corner}")
        setting["rescap"] = rescap
    return setting


def corner_header(corner, vdd=None, temp=None):
    """Model header for a run outside signoff, the kit's combined library at one corner."""
    setting = corner_setting(corner)
    combined = PDK / "libs.tech/combined"
    lines = [f"* {corner}"]
    for name in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                 "process_mc_factor=1", "mismatch_factor=1"):
        lines.append(f".param {name}")

    # res_typical__cap_typical takes the nominal parameter files
    resistor, capacitor = (part.split("_")[1].replace("typical", "nom")
                           for part in setting["rescap"].split("__"))
    lines += [
        f".include {combined}/continuous/parameters_fet_{setting['process']}.spice",
        f".include {combined}/continuous/parameters_res_{resistor}.spice",
        f".include {combined}/continuous/parameters_cap_{capacitor}.spice",
    ]
    for name in ("models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"):
        lines.append(f".include {combined}/continuous/{name}.spice")
    lines += [
        f".include {combined}/corners/{setting['process']}.spice",
        f".include {combined}/corners/{setting['process']}/specialized_cells.spice",
        f".include {combined}/rescap/{setting['rescap']}.spice",
        f".include {combined}/rescap/{setting['rescap']}__lin.spice",
        ".option seed=1",
        f".temp {setting['temp'] if temp is None else temp}",
        f".param vdd={setting['vdd'] if vdd is None else vdd}",
    ]
    return "\n".join(lines) + "\n"


# Drawn cells, simulated from their extraction as sign-off does
DRAWN = ("div2", "div2_bias")


def cell_netlist(cells=None):
    """Netlists of the project's leaf cells from build/netlist, the drawn ones from build/extracted,
    and the kit's standard cells."""
    folder = ROOT / "build/netlist"
    names = sorted(folder.glob("*.spice")) if cells is None else [folder / f"{c}.spice" for c in cells]
    lines = ["* cells"]
    for path in names:
        if path.stem in DRAWN:
            path = ROOT / "build/extracted" / path.name
            if not path.exists():
                raise SimulationError(f"missing extracted netlist {path}; run make extract")
        elif not path.exists():
            raise SimulationError(f"missing netlist {path}; run make netlist")
        lines.append(f'.include "{path}"')
    lines.append(f'.include "{STDCELLS}"')
    return "\n".join(lines) + "\n"


def spiceinit():
    return ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            "set ngbehavior=hsa\n"
            f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def parse_figures(text):
    """name = number lines of a log, the last value of each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def log_failure(text, pauses=False):
    """The first line of an ngspice log that shows a failed run, or None.

    With pauses, a deck may halt its transient at its own stop conditions and resume it, so an
    interruption is accepted where a met stop condition comes before it.
    """
    stops = 0
    for line in text.splitlines():
        if re.match(r"^\s*(Error|ERROR)\b", line) or "doAnalyses: TRAN:  Timestep too small" in line:
            return line
        if pauses and "condition met: stop" in line:
            stops += 1
        elif "simulation interrupted" in line:
            if stops == 0:
                return line
            stops -= 1
    return None


def run(deck_text, folder, header=None, netlist=None, corner="tt", pauses=False):
    """Run one deck in its folder, with the header and cells ahead of its body; returns its figures and log.

    The deck is written as signoff writes a deck bench: a title line, then the body with
    no model or cell includes. header and netlist are file paths (signoff's) or None for
    the kit's corner and build/netlist. pauses lets the deck stop and resume its transient.
    """
    figures, text, _ = run_timed(deck_text, folder, header, netlist, corner, pauses)
    return figures, text


def run_timed(deck_text, folder, header=None, netlist=None, corner="tt", pauses=False):
    """As run, and the CPU seconds of this ngspice process alone, user and system, which stay its own
    when other runs share the machine."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    if header is None:
        (folder / "header.spice").write_text(corner_header(corner))
        header = folder / "header.spice"
    if netlist is None:
        (folder / "cells.spice").write_text(cell_netlist())
        netlist = folder / "cells.spice"
    title, _, body = solver(deck_text).partition("\n")
    deck = f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}"
    (folder / "deck.sp").write_text(deck)
    log = folder / "deck.log"
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            raise
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if process.returncode != 0 or log_failure(text, pauses):
        raise SimulationError(f"ngspice failed in {folder}, see {log}")
    return parse_figures(text), text, usage.ru_utime + usage.ru_stime
