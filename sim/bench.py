"""Command bench plumbing"""

import os
import re
import sys
import time
from pathlib import Path

from sim import ngspice


class Bench:
    """Corner, model header and cell netlist of a command bench, from signoff or for a run by hand."""

    def __init__(self, name):
        self.name = name
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        self.header = os.environ.get("SIGNOFF_HEADER")
        self.netlist = os.environ.get("SIGNOFF_NETLIST")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", ngspice.CORNERS.get(self.corner, ngspice.CORNERS["tt"])["vdd"]))
        self.temp = float(os.environ.get("SIGNOFF_TEMP", ngspice.CORNERS.get(self.corner, ngspice.CORNERS["tt"])["temp"]))
        folder = os.environ.get("SIGNOFF_DIR") or ngspice.ROOT / "build/dev" / name / self.corner
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.started = time.process_time()
        self.figures = {}

    def run(self, step, deck):
        """One deck in its own subfolder; returns its figures and log."""
        self.progress(f"running {step}")
        started = time.time()
        figures, log = ngspice.run(deck, self.folder / step, header=self.header,
                                   netlist=self.netlist, corner=self.corner)
        self.progress(f"{step} done in {time.time() - started:.0f} s")
        return figures, log

    def progress(self, text):
        print(f"# {self.name} {self.corner}: {text}", file=sys.stderr, flush=True)

    def figure(self, name, value, digits=4):
        self.figures[name] = value
        print(f"{name} = {value:.{digits}g}", flush=True)

    def child_cpu_seconds(self):
        usage = os.times()
        return usage.children_user + usage.children_system + time.process_time() - self.started


BIAS_DECK = """bias operating point
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias ibias_cp ibias_div ibias_det vmid vref vlo vhi vb1 vb2 vb3 en vdd 0 bias
xdiv2bias ibias_div div_bias en vdd 0 div2_bias
.control
set num_threads=1
op
print all
echo bias_done = 1
.endc
.end
"""

BIAS_OUTPUTS = ("vmid", "vref", "vlo", "vhi", "vb1", "vb2", "vb3", "ibias_div", "div_bias")
NODE = re.compile(r"^\s*([a-z][a-z0-9_.]*)\s*=\s*([-+]?\d+\.?\d*(?:e[-+]?\d+)?)\s*$", re.I)


def bias_levels(bench):
    """Operating point of the bias block and the divider's bias, every node.

    The whole loop's DC solution does not converge (the buffers' enable latches), so long
    runs start from zero with uic, and these levels let the bias start settled: its
    master loop takes hundreds of nanoseconds to start from zero.
    """
    figures, log = bench.run("bias_op", BIAS_DECK)
    if figures.get("bias_done") != 1:
        raise RuntimeError("the bias operating point did not finish")
    levels = {}
    for line in log.splitlines():
        match = NODE.match(line)
        name = match.group(1) if match else ""
        if (name.startswith(("xbias.", "xdiv2bias.")) and name.count(".") == 1) or name in BIAS_OUTPUTS:
            levels[match.group(1)] = float(match.group(2))
    missing = [node for node in BIAS_OUTPUTS if node not in levels]
    if missing:
        raise RuntimeError(f"bias operating point misses {', '.join(missing)}")
    return levels
