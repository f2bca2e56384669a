#!/usr/bin/env python3
"""Logic bench: the Icarus reset test and the cocotb cases around the loop model."""

import argparse
import json
import os
import resource
import sys
import tempfile
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
COCOTB = ROOT / "tests" / "logic" / "cocotb"
sys.path[:0] = [str(ROOT), str(COCOTB), str(ROOT / "tests" / "logic")]

import run as logic_run  # noqa: E402
from harness import REQUIRED  # noqa: E402
from model import parameters as parameter_set  # noqa: E402
from model.parameters import CORNERS_FILE  # noqa: E402

TOP = "boctide_logic"
MODULE = "loop_cases"


def progress(message):
    print(message, file=sys.stderr, flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def check_parameters(path):
    """Refuse a parameter file that lacks a key the harness needs, at any of its corners."""
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise logic_run.CheckError(f"{path}: no parameter set ({error})") from None
    if not isinstance(data, dict):
        raise logic_run.CheckError(f"{path}: a parameter file must hold an object")
    corners = list(data["corners"]) if "corners" in data else [data.get("corner")]
    for corner in corners:
        try:
            parameter_set.require(parameter_set.load(path, corner), REQUIRED, "the logic bench")
        except ValueError as error:
            raise logic_run.CheckError(f"{path}: {error}") from None


def cocotb_cases(parameters, workdir, case_filter):
    """Build and run the cocotb cases; returns the (name, passed) of every case."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = Path(workdir) / "cocotb"
    results = build / "results.xml"
    progress(f"cocotb: building {TOP} with Icarus")
    saved = os.dup(1)

    # Send the simulator's log to stderr, so stdout holds only figures
    os.dup2(2, 1)
    try:
        runner.build(sources=logic_run.RTL, hdl_toplevel=TOP, build_dir=build, timescale=("1ps", "1fs"),
                     build_args=["-g2012"])
        progress(f"cocotb: running {MODULE} with {parameters}")
        runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=build, test_dir=build,
                    results_xml=str(results), test_filter=case_filter, seed=1,
                    extra_env={"BOCTIDE_LOOP_PARAMETERS": str(parameters)})
    except Exception as error:
        raise logic_run.CheckError(f"cocotb run failed: {error}") from error
    finally:
        sys.stdout.flush()
        os.dup2(saved, 1)
        os.close(saved)

    if not results.is_file():
        raise logic_run.CheckError("cocotb wrote no results file")
    try:
        tree = ElementTree.parse(results)
    except ElementTree.ParseError as error:
        raise logic_run.CheckError(f"results file unreadable: {error}") from error
    cases = []
    for case in tree.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        cases.append((case.get("name"), not failed))
    if not cases:
        raise logic_run.CheckError("results file lists no cases")
    if case_filter is None:
        os.environ["BOCTIDE_LOOP_PARAMETERS"] = str(parameters)
        import loop_cases
        if len(cases) != loop_cases.case_count():
            raise logic_run.CheckError(f"{len(cases)} cases reported, {loop_cases.case_count()} expected")
    return cases


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", type=Path, default=CORNERS_FILE,
                        help="loop model parameters: a corners file or one corner's set "
                             f"(default {CORNERS_FILE.relative_to(ROOT)})")
    parser.add_argument("--cases", default=None, help="regular expression of the cases to run")
    args = parser.parse_args()
    parameters = args.parameters.resolve()
    started = time.time()

    broken = False
    unknown = None
    with tempfile.TemporaryDirectory(prefix="logic-bench-") as workdir:
        try:
            name, unknown = logic_run.icarus("reset", workdir)
            print(f"{name} = {unknown}", flush=True)
        except logic_run.CheckError as error:
            progress(f"reset: could not run: {error}")
            broken = True

        # Stop without a failures figure when the model has no parameters
        if not parameters.is_file():
            progress(f"cocotb: parameter file {parameters} not found; generate "
                     f"{CORNERS_FILE.relative_to(ROOT)} from the block benches, or give --parameters")
            return 1

        try:
            check_parameters(parameters)
            cases = cocotb_cases(parameters, workdir, args.cases)
        except logic_run.CheckError as error:
            progress(f"cocotb: could not run: {error}")
            return 1

    failed = [name for name, passed in cases if not passed]
    for name in failed:
        progress(f"failed case: {name}")
    progress(f"logic bench: {len(cases)} cases in {time.time() - started:.0f} s")
    print(f"cases = {len(cases)}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"failures = {len(failed)}", flush=True)
    # Failed cases and unknown outputs are judged by their rows, so only a bench that could not run exits 1
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
