#!/usr/bin/env python3
"""Builds and runs the logic testbench, and prints its failures and reset unknowns."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["rtl/bdc_ctrl.sv", "model/bdc_model.sv", "tests/logic/bdc_logic_tb.sv"]
CASES = "tests/cases/logic"
SUMMARY = re.compile(r"^logic testbench: (\d+) checks, (\d+) failures, (\d+) reset unknowns\s*$", re.M)
FAILED = re.compile(r"^FAIL at ", re.M)


class BenchError(Exception):
    pass


def figures(text):
    """The figures of one testbench log. The summary must appear once and agree with the FAIL
    lines above it, so a run cut short or a miscount never reads as a pass."""
    found = SUMMARY.findall(text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} summary lines in the testbench output, expected 1")
    checks, failures, unknowns = (int(value) for value in found[0])
    if checks == 0:
        raise BenchError("the testbench ran no checks")
    listed = len(FAILED.findall(text))
    if listed != failures:
        raise BenchError(f"{listed} FAIL lines against a count of {failures} failures")
    return {"failures": failures, "reset_unknowns": unknowns}


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "bdc_logic_tb.vvp"
    log = folder / "logic.log"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), *SOURCES],
                           cwd=ROOT, capture_output=True, text=True)
    log.write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed, see {log}")
    simulation = subprocess.run(["vvp", "-n", str(program), f"+params={CASES}/quiet.params",
                                 f"+cases={CASES}"], cwd=ROOT, capture_output=True, text=True)
    log.write_text(build.stdout + build.stderr + simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise BenchError(f"vvp stopped with status {simulation.returncode}, see {log}")
    return figures(simulation.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder, $SIGNOFF_DIR when not given")
    parser.add_argument("--check", action="store_true", help="exit 1 unless both figures are 0")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("give a run folder or set SIGNOFF_DIR")
    try:
        found = run(Path(folder).resolve())
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 1 if args.check and any(found.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
