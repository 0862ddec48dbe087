#!/usr/bin/env python3
"""Slack, routing and antenna figures of the controller's place and route."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

WORK = Path("build/flow")
RESULTS = Path("results/ihp-sg13g2/bdc_ctrl/base")
LOGS = Path("logs/ihp-sg13g2/bdc_ctrl/base")
CORNERS = ("slow", "fast")

NUMBER = r"(-?\d+(?:\.\d+)?)"
ERROR = re.compile(r"^\[?(ERROR|Error)\b", re.M)


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def sections(text):
    """The report's parts under its '== NAME' lines."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                raise ReportError(f"section {name} appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


def one(pattern, text, what):
    matches = re.findall(pattern, text, re.M)
    if len(matches) != 1:
        raise ReportError(f"expected one {what}, found {len(matches)}")
    return matches[0]


def timing(text, corner):
    """Worst setup and hold slack (ns) from one corner's final report."""
    if ERROR.search(text):
        raise ReportError(f"the {corner} report holds an error")
    if one(r"^corner (\S+)$", text, "corner line") != corner:
        raise ReportError(f"the report is not the {corner} corner's")
    parts = sections(text)
    slack = {}
    for name, side in (("setup", "max"), ("hold", "min")):
        if name not in parts:
            raise ReportError(f"the {corner} report has no {name} section")
        slack[name] = float(one(rf"^worst slack {side} {NUMBER}$", parts[name], f"{name} slack"))
    return slack["setup"], slack["hold"]


def antenna_violations(text):
    parts = sections(text)
    if "antenna" not in parts:
        raise ReportError("no antenna section")
    nets = int(one(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", parts["antenna"], "net count"))
    pins = int(one(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$", parts["antenna"], "pin count"))
    return max(nets, pins)


def route_violations(text):
    """The detailed router's count after its last iteration."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", text, re.M)
    if not counts:
        raise ReportError("the routing log has no violation count")
    if not re.search(r"^detailed_route\b", text, re.M) or ERROR.search(text):
        raise ReportError("the routing log is incomplete or holds an error")
    return int(counts[-1])


def figures(work):
    work = Path(work)
    found = {}
    antennas = []
    for corner in CORNERS:
        text = read(work / f"final_{corner}.rpt")
        found[f"setup_slack_{corner}_ns"], found[f"hold_slack_{corner}_ns"] = timing(text, corner)
        antennas.append(antenna_violations(text))
    found["route_violations"] = route_violations(read(work / LOGS / "5_2_route.log"))
    found["antenna_violations"] = max(antennas)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", action="store_true", help="read the last run in build/flow")
    reuse = parser.parse_args().reuse

    if not reuse:
        run = subprocess.run(["bash", "flow/run.sh", str(WORK)])
        if run.returncode != 0:
            print("flow: place and route failed, see build/flow/flow.log", file=sys.stderr)
            return 1
    try:
        found = figures(WORK)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # keep what was judged beside the run's log
    if "SIGNOFF_DIR" in os.environ:
        for path in [WORK / f"final_{corner}.rpt" for corner in CORNERS] + [WORK / LOGS / "5_2_route.log"]:
            shutil.copy(path, os.environ["SIGNOFF_DIR"])

    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
