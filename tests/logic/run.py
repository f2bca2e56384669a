#!/usr/bin/env python3
"""Logic tests: Icarus and Verilator testbenches, Verilator lint and a Yosys latch check."""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TESTS = ROOT / "tests" / "logic"
TOP = "boctide_logic"
TIMEOUT = 120

BENCHES = {
    "reset": ("tb_reset.sv", "unknown_outputs", "unknown_outputs"),
    "count": ("tb_count.sv", "failures", "count_failures"),
    "standby": ("tb_standby.sv", "failures", "standby_failures"),
    "reference": ("tb_reference.sv", "failures", "reference_failures"),
    "interrupt": ("tb_interrupt.sv", "failures", "interrupt_failures"),
    "registers": ("tb_registers.sv", "failures", "register_failures"),
    "lock": ("tb_lock.sv", "failures", "lock_failures"),
    "sequence": ("tb_sequence.sv", "failures", "sequence_failures"),
}


class CheckError(Exception):
    pass


def progress(message):
    print(message, file=sys.stderr, flush=True)


def run(command, cwd=None):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise CheckError(f"{command[0]} not found") from error
    except subprocess.TimeoutExpired as error:
        raise CheckError(f"{command[0]} timed out after {TIMEOUT} s") from error
    return result


def figure(text, name):
    """Return the value of the last `name = N` line, or fail."""
    values = re.findall(rf"^{re.escape(name)} = (\d+)\s*$", text, re.MULTILINE)
    if not values:
        raise CheckError(f"no `{name} = N` line")
    return int(values[-1])


def icarus(bench, workdir):
    source, line, name = BENCHES[bench]
    progress(f"{bench}: compiling {source}")
    image = Path(workdir) / f"{bench}.vvp"
    sources = [str(path) for path in RTL] + [str(TESTS / "tspc_model.sv"), str(TESTS / source)]
    result = run(["iverilog", "-g2012", f"-I{TESTS}", "-o", str(image)] + sources)
    if result.returncode != 0:
        raise CheckError(f"iverilog failed:\n{result.stderr}")

    progress(f"{bench}: running")
    result = run(["vvp", "-n", str(image)])
    for text in result.stdout.splitlines():
        if text.startswith("FAIL") or "unknown output bits" in text:
            progress(f"{bench}: {text}")
    if result.returncode != 0:
        raise CheckError(f"vvp exited with {result.returncode}:\n{result.stderr}")
    return name, figure(result.stdout, line)


def verilator(bench, workdir):
    source, line, name = BENCHES[bench]
    progress(f"{bench}-verilator: building {source}")
    build = Path(workdir) / f"{bench}-verilator"
    sources = [str(path) for path in RTL] + [str(TESTS / "tspc_model.sv"), str(TESTS / source)]
    result = run(["verilator", "--binary", "--timing", "-j", "2", f"-I{TESTS}", "-Wno-fatal", "-Wno-lint",
                  "-Wno-style", "--Mdir", str(build), "--top-module", Path(source).stem, "-o", "bench"]
                 + sources)
    if result.returncode != 0:
        raise CheckError(f"verilator failed:\n{result.stderr}")

    progress(f"{bench}-verilator: running")
    result = run([str(build / "bench")])
    for text in result.stdout.splitlines():
        if text.startswith("FAIL"):
            progress(f"{bench}-verilator: {text}")
    if result.returncode != 0:
        raise CheckError(f"the Verilator bench exited with {result.returncode}:\n{result.stderr}")
    return f"verilator_{name}", figure(result.stdout, line)


def lint(_workdir):
    progress("lint: verilator --lint-only -Wall")
    result = run(["verilator", "--lint-only", "-Wall", "--top-module", TOP]
                 + [str(path) for path in RTL])
    warnings = len(re.findall(r"^%Warning", result.stderr, re.MULTILINE))
    errors = len(re.findall(r"^%Error", result.stderr, re.MULTILINE))
    for text in result.stderr.splitlines():
        if text.startswith("%"):
            progress(f"lint: {text}")
    if result.returncode != 0 and warnings == 0:
        raise CheckError(f"verilator failed with {errors} errors")
    return "lint_warnings", warnings


def synth(workdir):
    progress("synth: yosys read_slang, synth")
    report = Path(workdir) / "stat.txt"
    script = (f"read_slang {' '.join(str(path) for path in RTL)} --top {TOP}; "
              f"synth -top {TOP}; check -assert; tee -q -o {report} stat")
    result = run(["yosys", "-q", "-p", script])
    if result.returncode != 0 or not report.exists():
        raise CheckError(f"yosys failed:\n{result.stderr}{result.stdout}")
    text = report.read_text()
    if not re.search(r"\$_DFF", text):
        raise CheckError("yosys statistics list no flip-flops")
    latches = sum(int(count) for count, cell in
                  re.findall(r"^\s*(\d+)\s+\$(_?DLATCH\w*|dlatch\w*|_?SR_\w*|sr)\s*$",
                             text, re.MULTILINE | re.IGNORECASE))
    return "latches", latches


# Verilator has no unknown values, so the reset test runs in Icarus alone
CHECKS = {bench: (lambda workdir, bench=bench: icarus(bench, workdir)) for bench in BENCHES}
CHECKS.update({f"{bench}-verilator": (lambda workdir, bench=bench: verilator(bench, workdir))
               for bench in BENCHES if bench != "reset"})
CHECKS.update(lint=lint, synth=synth)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("checks", nargs="*", metavar="CHECK",
                        help=f"any of {', '.join(CHECKS)}; all when none is given")
    args = parser.parse_args()
    unknown = [check for check in args.checks if check not in CHECKS]
    if unknown:
        parser.error(f"unknown check {', '.join(unknown)}")
    checks = args.checks or list(CHECKS)

    broken = False
    failed = False
    with tempfile.TemporaryDirectory(prefix="logic-") as workdir:
        for check in checks:
            try:
                name, value = CHECKS[check](workdir)
            except CheckError as error:
                progress(f"{check}: could not run: {error}")
                broken = True
                continue
            print(f"{name} = {value}", flush=True)
            failed |= value != 0
    return 1 if broken or failed else 0


if __name__ == "__main__":
    sys.exit(main())
