"""Command bench plumbing"""

import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sim import ngspice


class BenchError(RuntimeError):
    pass


def settings(corner, header, environment):
    """Process, supply and temperature of the run.

    Under signoff they come from its environment whatever the corner is called. A run by hand
    without a header builds the kit's header from a corner name, and takes them from that name.
    """
    if header:
        missing = [name for name in ("SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP") if not environment.get(name)]
        if missing:
            raise BenchError(f"a run with a model header needs {', '.join(missing)}")
        try:
            return environment["SIGNOFF_PROCESS"], float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
        except ValueError as error:
            raise BenchError(f"unreadable supply or temperature ({error})") from None
    setting = ngspice.corner_setting(corner)
    return setting["process"], float(environment.get("SIGNOFF_VDD", setting["vdd"])), float(setting["temp"])


# Runs of one bench at once: each is one single-threaded ngspice in its own folder
WORKERS = 4


class Bench:
    """Corner, model header and cell netlist of a command bench, from signoff or for a run by hand."""

    def __init__(self, name, environment=None):
        environment = os.environ if environment is None else environment
        self.name = name
        self.corner = environment.get("SIGNOFF_CORNER", "tt")
        self.header = environment.get("SIGNOFF_HEADER")
        self.netlist = environment.get("SIGNOFF_NETLIST")
        self.process, self.vdd, self.temperature = settings(self.corner, self.header, environment)
        folder = environment.get("SIGNOFF_DIR") or ngspice.ROOT / "build/dev" / name / self.corner
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.started = time.process_time()
        self.workers = threading.BoundedSemaphore(WORKERS)
        self.lock = threading.Lock()
        self.printing = threading.Lock()
        self.run_cpu = {}

    def run(self, step, deck, header=None, pauses=False, netlist=None):
        """One deck in its own subfolder, with the bench's header and netlist unless others are given;
        returns its figures and log. pauses lets the deck stop and resume its transient."""
        with self.workers:
            self.progress(f"running {step}")
            started = time.time()
            figures, log, cpu = ngspice.run_timed(deck, self.folder / step, header=header or self.header,
                                                  netlist=netlist or self.netlist, corner=self.corner, pauses=pauses)
        with self.lock:
            self.run_cpu[step] = cpu
        self.progress(f"{step} done in {time.time() - started:.0f} s, {cpu:.0f} s CPU")
        return figures, log

    def together(self, *tasks):
        """Call the tasks side by side and return their results in order. Their runs share the bench's
        workers, so no more than WORKERS simulate at once however the tasks nest.

        Every task runs to its end before the first failure is raised, so no run is left behind.
        """
        if len(tasks) == 1:
            return [tasks[0]()]
        with ThreadPoolExecutor(max_workers=len(tasks)) as pool:
            futures = [pool.submit(task) for task in tasks]
        for future in futures:
            error = future.exception()
            if error is not None:
                raise error
        return [future.result() for future in futures]

    def progress(self, text):
        self.write(sys.stderr, f"# {self.name} {self.corner}: {text}")

    def figure(self, name, value, digits=4):
        self.write(sys.stdout, f"{name} = {value:.{digits}g}")

    def write(self, stream, line):
        """One whole line, so that lines of runs side by side never interleave."""
        with self.printing:
            stream.write(line + "\n")
            stream.flush()

    def child_cpu_seconds(self):
        usage = os.times()
        return usage.children_user + usage.children_system + time.process_time() - self.started


def bits(code, width):
    """Bits of a code, highest first."""
    if not 0 <= code < 1 << width:
        raise ValueError(f"code {code} does not fit {width} bits")
    return [(code >> bit) & 1 for bit in range(width - 1, -1, -1)]


def code_sources(band, trim):
    """DC sources for the band and trim bits, logic stand-ins at 0 or vdd."""
    lines = [f"vband{4 - index} band{4 - index} 0 {{{value}*vdd}}" for index, value in enumerate(bits(band, 5))]
    lines += [f"vtrim{3 - index} trim{3 - index} 0 {{{value}*vdd}}" for index, value in enumerate(bits(trim, 4))]
    return "\n".join(lines)
