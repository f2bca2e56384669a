#!/usr/bin/env python3
"""Logic flow: ORFS on sky130hd, then timing at the slow and fast corners with a 5 % derate."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from flow.reports import ReportError, cell_count, route_violations, timing_figures, worst_figures  # noqa: E402

DESIGN = "boctide_logic"
PLATFORM = "sky130hd"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": LIBERTY / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": LIBERTY / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
CORES = 2


class FlowError(Exception):
    pass


def progress(message):
    print(f"# flow: {message}", file=sys.stderr, flush=True)


def cpu_seconds():
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


def run_logged(command, log, env, cwd):
    """Run a command with its output in a log file; fail with the log's tail."""
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-30:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}:\n{tail}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default_work = ROOT / "build" / "flow"
    if os.environ.get("SIGNOFF_DIR"):
        default_work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    parser.add_argument("--work", type=Path, default=default_work,
                        help="folder for every output of the flow")
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        progress("FLOW_HOME does not hold OpenROAD-flow-scripts")
        return 1

    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, BOCTIDE_ROOT=str(ROOT), WORK_HOME=str(work), TMPDIR="/tmp",
               NUM_CORES=str(CORES))
    make = ["make", "--no-print-directory", "-f", str(Path(flow_home) / "Makefile"),
            f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    started = time.time()

    try:
        # Start from a clean folder so that every step runs on this commit's sources
        progress(f"cleaning {work}")
        run_logged(make + ["clean_all"], work / "clean.log", env, work)

        # Run the stock flow step by step
        for step, target in [("synthesis", "synth"), ("floorplan", "floorplan"),
                             ("placement", "place"), ("clock tree", "cts"), ("routing", "route"),
                             ("final report", str(logs / "6_report.log"))]:
            progress(f"{step}: make {Path(target).name}")
            step_started = time.time()
            run_logged(make + [target], work / f"{Path(target).stem}.make.log", env, work)
            progress(f"{step}: done in {time.time() - step_started:.0f} s, "
                     f"{cpu_seconds():.0f} s CPU so far")

        violations = route_violations((reports / "5_route_drc.rpt").read_text(),
                                      (logs / "5_2_route.log").read_text())
        cells = cell_count((logs / "6_report.log").read_text())
        progress(f"routing: {violations} violations, {cells} cells")

        # Time the final design at each corner alone
        corners = {}
        for corner, liberty in CORNERS.items():
            progress(f"timing: {corner} corner ({liberty.name}), 5 % derate")
            log = work / f"timing_{corner}.log"
            env_corner = dict(env, FLOW_LIBERTY=str(liberty), FLOW_ODB=str(results / "6_final.odb"),
                              FLOW_SPEF=str(results / "6_final.spef"),
                              FLOW_SDC=str(ROOT / "rtl" / f"{DESIGN}.sdc"))
            run_logged(["openroad", "-exit", "-no_init", "-no_splash", "-threads", str(CORES),
                        str(ROOT / "flow" / "timing.tcl")], log, env_corner, work)
            corners[corner] = timing_figures(log.read_text())
            progress(f"timing: {corner} setup {corners[corner][0]:.3f} ns, hold {corners[corner][1]:.3f} ns")
        setup, hold = worst_figures(corners)
    except (FlowError, ReportError, OSError) as error:
        progress(f"failed: {error}")
        return 1

    progress(f"flow done in {time.time() - started:.0f} s")
    print(f"cells = {cells}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"cpu_s = {cpu_seconds():.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
