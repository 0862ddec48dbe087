#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossings of the specification's ranges and writes doc/crossings.md."""

import argparse
import concurrent.futures
import glob
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import textwrap
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRATCH = os.path.join(ROOT, "build", "crossings")
TREE = os.path.join(SCRATCH, "tree")
RUNS = os.path.join(SCRATCH, "runs")
LOGS = os.path.join(SCRATCH, "logs")
SOURCE = os.path.join(SCRATCH, "source.json")
DOC = os.path.join(ROOT, "doc", "crossings.md")

CONFIG = "tests/crossings/crossings.toml"
SIGNOFF = os.environ.get("SIGNOFF", "signoff")
PARALLEL = 2
CIRCUITS = ["benches", "layout", "rtl", "spice"]

# number, name, corner, overrides of the corner
CROSSINGS = [
    ("1", "ss_cold_high_vh", "ss_cold", {"vdd": 1.08, "vh": 3.6}),
    ("2", "ff_hot_low_vdd", "ff_hot", {"vdd": 1.08, "vh": 3.0}),
    ("3a", "ss_cold_passives_bcs", "ss_cold_passives_bcs", {}),
    ("3b", "ff_hot_passives_wcs", "ff_hot_passives_wcs", {}),
]

# bench, blocks, settings, MSEL values, rows that must be printed
BENCHES = [
    ("pulse", "bdc_oneshot", "trim 0, 13 and 15", [None],
     {None: ["pulse_shortest", "pulse_longest"]}),
    ("stability", "bdc_vdacgen", "MSEL 31 and 12", [31, 12],
     {31: ["vdac_phase_margin", "vdac_ripple"], 12: ["vdac_phase_margin", "vdac_ripple"]}),
    ("convert", "bdc_sampler, bdc_cdac, bdc_comparator, bdc_levelshift, bdc_bias",
     "three-quarter scale, MSEL 31 and 12", [31, 12],
     {31: ["convert_code_error", "comparator_window", "vdac_settle"],
      12: ["comparator_window", "vdac_settle"]}),
]

# The pulse deck has no VH, and signoff refuses a parameter that a deck never uses.
UNUSED = {"pulse": {"vh"}}

ROW = re.compile(r"^row (\w+), (met|missed)(?: on the [^:]+)?: (\S+) (\S+) \((.*?)\)(?: at .*)?$")
OTHER_ROW = re.compile(r"^row (\w+), (.*)$")
EXTRACTED = re.compile(r"^\* (\w+), extracted")


class Job:
    def __init__(self, crossing, bench, blocks, msel, required):
        self.number, self.crossing, self.corner, overrides = crossing
        self.bench, self.blocks, self.msel, self.required = bench, blocks, msel, required
        self.at = {name: value for name, value in overrides.items()
                   if name not in UNUSED.get(bench, set())}
        if msel is not None:
            self.at["msel"] = msel
        self.name = f"{self.crossing}.{bench}" + ("" if msel is None else f".msel{msel}")
        self.output = ""
        self.status = None

    def arguments(self, out):
        words = [SIGNOFF, "sim", CONFIG, self.bench, "--corner", self.corner]
        for name, value in self.at.items():
            words += ["--at", f"{name}={value}"]
        return words + ["-j", "1", "--out", out]

    def command(self):
        return " ".join(self.arguments(f"build/crossings/runs/{self.name}"))

    def log(self):
        return os.path.join(LOGS, self.name + ".log")


def all_jobs():
    return [Job(crossing, bench, blocks, msel, required[msel])
            for bench, blocks, _, msels, required in BENCHES
            for msel in msels
            for crossing in CROSSINGS]


def git(*words):
    result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True)
    return result.stdout


def source():
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = git("status", "--porcelain", "--", *CIRCUITS, "Makefile", "signoff", CONFIG)
    return commit, sorted(line[3:] for line in changed.splitlines())


def copy_tree():
    """Tracked and new files as they stand in the working tree, without build/."""
    if os.path.isdir(TREE):
        shutil.rmtree(TREE)
    listed = git("ls-files", "-z", "--cached", "--others", "--exclude-standard")
    for path in sorted(set(filter(None, listed.split("\0")))):
        origin = os.path.join(ROOT, path)
        if not os.path.isfile(origin):
            continue
        target = os.path.join(TREE, path)
        os.makedirs(os.path.dirname(target), exist_ok=True)
        shutil.copy2(origin, target)


def circuit_digest():
    digest = hashlib.sha256()
    for folder in CIRCUITS:
        for base, folders, files in sorted(os.walk(os.path.join(TREE, folder))):
            folders.sort()
            for name in sorted(files):
                path = os.path.join(base, name)
                digest.update(os.path.relpath(path, TREE).encode())
                with open(path, "rb") as stream:
                    digest.update(stream.read())
    return digest.hexdigest()[:12]


def configurations(path=CONFIG):
    """The configuration and every file it includes, parsed."""
    with open(os.path.join(TREE, path), "rb") as stream:
        config = tomllib.load(stream)
    included = config.get("include", [])
    found = [config]
    for name in [included] if isinstance(included, str) else included:
        found += configurations(name)
    return found


def built_files():
    """Files under build/ that the configurations name, such as a drawn layout."""
    found = {"build/rtl/bdc_ctrl_cosim.vvp"}
    pending = configurations()
    while pending:
        value = pending.pop()
        if isinstance(value, dict):
            pending.extend(value.values())
        elif isinstance(value, list):
            pending.extend(value)
        elif isinstance(value, str) and value.startswith("build/") and not re.search(r"[*{$]", value):
            found.add(value)
    return found


def build():
    """Makes in the copy what the runs need. False if make failed."""
    targets = sorted(built_files())
    with open(os.path.join(LOGS, "build.log"), "w") as stream:
        stream.write("$ make " + " ".join(targets) + "\n")
        stream.flush()
        result = subprocess.run(["make", "--no-print-directory", *targets], cwd=TREE,
                                stdout=stream, stderr=subprocess.STDOUT)
    print(f"make {' '.join(targets)}: exit {result.returncode}", flush=True)
    return result.returncode == 0


def run(job):
    start = time.monotonic()
    try:
        result = subprocess.run(job.arguments(os.path.join(RUNS, job.name)), cwd=TREE,
                                capture_output=True, text=True)
        job.output, job.status = result.stdout + result.stderr, result.returncode
    except OSError as error:
        job.output, job.status = f"{SIGNOFF} did not start: {error}\n", -1
    with open(job.log(), "w") as stream:
        stream.write("$ " + job.command() + "\n" + job.output)
    minutes = (time.monotonic() - start) / 60
    print(f"{job.name}: exit {job.status}, {minutes:.1f} min", flush=True)


def read_log(job):
    if not os.path.isfile(job.log()):
        job.output = "not run: no log in build/crossings/logs\n"
        return
    with open(job.log()) as stream:
        job.output = stream.read().split("\n", 1)[-1]


def figures(job):
    """The bench's own figure line, name to text."""
    for line in job.output.splitlines():
        if line.startswith(job.bench + " ") and ": " in line:
            pairs = line.split(": ", 1)[1].split(", ")
            return dict(pair.split("=", 1) for pair in pairs if "=" in pair)
    return {}


def netlist(job):
    decks = glob.glob(os.path.join(RUNS, job.name, "spec", job.bench, "*", "cells.spice"))
    if not decks:
        return "not known"
    with open(decks[0]) as stream:
        extracted = sorted({match.group(1) for match in map(EXTRACTED.match, stream) if match})
    if not extracted:
        return "schematic"
    return f"{', '.join(extracted)} extracted, the rest schematic"


def reason(job):
    lines = [line.strip() for line in job.output.splitlines() if line.strip()]
    if not lines:
        return f"signoff printed nothing (exit {job.status})"
    errors = [line for line in lines if "error" in line.lower() or line.startswith("not run")]
    return (errors or lines)[-1]


def number(text):
    return f"{float(text):.4g}"


def applies(row, job):
    """A printed row that no one asked for is judged if it holds at every corner and this MSEL."""
    if row is None or "corners" in row:
        return False
    msel = row.get("at", {}).get("msel")
    return msel is None or job.msel in (msel if isinstance(msel, list) else [msel])


def outcomes(job, rows):
    """Row, figure, limit and result of every judged row of a run."""
    found, order = {}, []
    for line in job.output.splitlines():
        match = ROW.match(line)
        if match:
            name, verdict, value, unit, limit = match.groups()
            found[name] = (f"{number(value)} {unit}", limit, "pass" if verdict == "met" else "miss")
            order.append(name)
            continue
        match = OTHER_ROW.match(line)
        if match and match.group(1) not in found:
            unread = "unread row line, " if match.group(2).startswith("met") else ""
            found[match.group(1)] = ("none", "", "miss: " + unread + match.group(2))
    names = job.required + [name for name in order
                            if name not in job.required and applies(rows.get(name), job)]
    entries = []
    for name in names:
        figure, limit, result = found.get(name, ("none", "", "miss: no row printed, " + reason(job)))
        entries.append((name, figure, limit, result))
    if job.bench == "pulse":
        width = figures(job).get("width_nominal_ns")
        entries.append(("width at trim 13", f"{number(width)} ns" if width else "none",
                        "153 to 187 at tt only", "not judged"))
    return entries


def corner_table():
    corners = {corner["name"]: corner for config in configurations()
               for corner in config.get("corner", [])}
    lines = ["| Crossing | Transistors | Temperature | VDD | VH battery | Resistors, capacitors | Run as |",
             "|---|---|---|---|---|---|---|"]
    for crossing_number, _, corner_name, overrides in CROSSINGS:
        corner = corners[corner_name]
        vdd = overrides.get("vdd", corner["vdd"])
        vh = overrides.get("vh", corner["params"]["vh"])
        if overrides:
            changes = " and ".join(f"{key} {value}" for key, value in overrides.items())
            run_as = f"{corner_name} with {changes}"
        else:
            run_as = f"corner {corner_name}"
        lines.append(f"| {crossing_number} | {corner['process']} | {corner['temp']} C | {vdd} V "
                     f"| {vh} V | res {corner['res']}, cap {corner['cap']} | {run_as} |")
    return lines


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), 100).splitlines() + [""]


def write_doc(jobs, rows, state):
    if state["changed"]:
        tree = f"commit {state['commit']} with uncommitted changes to {', '.join(state['changed'])}"
    else:
        tree = f"commit {state['commit']}"
    results = [entry for job in jobs for entry in outcomes(job, rows)]
    misses = sum(result.startswith("miss") for _, _, _, result in results)
    judged = sum(result != "not judged" for _, _, _, result in results)

    lines = ["# Crossings", ""]
    lines += paragraph("""
        The three sign-off corners move transistors, passives, supply, temperature and VH together.
        Before the corners count as closed, each block's shortest testbench is run once at the
        combinations that the specification's ranges allow and that no corner holds. `make crossings`
        runs them outside CI and writes this page again. Crossings 1 and 2 override VDD and VH of a
        locked corner, and crossing 3 uses two corners of its own in tests/crossings/crossings.toml.""")
    lines += corner_table() + [""]
    lines += ["| Block | Testbench | Settings |", "|---|---|---|"]
    for bench, blocks, settings, _, _ in BENCHES:
        lines.append(f"| {blocks} | {bench} | {settings} |")
    lines.append("")
    lines += paragraph("""
        The pulse deck has no VH, so for the one-shot crossing 1 is the ss_cold corner itself and
        crossing 2 is ff_hot with VDD at 1.08 V. The width at trim 13 is judged at tt only, because
        the trim brings the other corners to 170 ns, so it is printed here without a verdict. The
        V_DAC ripple is held to the design budget of 5 mVpp, the one row here that the sign-off does
        not lock. Rows that the configuration adds for a bench are judged too, unless they name
        their own corners or another MSEL.""")

    lines += ["## Results", ""]
    lines += paragraph(f"""
        The circuits run were those of {tree} (digest {state['digest']} of benches, layout, rtl
        and spice). {misses} of {judged} judged figures miss, and a run that stopped or printed no
        figure counts as a miss. Each command was run from a copy of the tree in
        build/crossings/tree, so that edits made during the runs do not reach them, and its log is
        in build/crossings/logs. The netlist column says which blocks signoff simulated from an
        extracted layout and which from the schematic (hand-written transistors with estimated wire
        loads).""")
    lines += ["| Block | Testbench | Crossing | Row | Figure | Limit | Result | Netlist | Command |",
              "|---|---|---|---|---|---|---|---|---|"]
    for job in jobs:
        block = "whole circuit" if job.bench == "convert" else job.blocks
        crossing = job.number + ("" if job.msel is None else f", MSEL {job.msel}")
        for row, figure, limit, result in outcomes(job, rows):
            result = result.replace("|", "/")
            lines.append(f"| {block} | {job.bench} | {crossing} | {row} | {figure} | {limit} "
                         f"| {result} | {netlist(job)} | `{job.command()}` |")
    with open(DOC, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def simulate(jobs):
    for folder in (RUNS, LOGS):
        if os.path.isdir(folder):
            shutil.rmtree(folder)
        os.makedirs(folder)
    commit, changed = source()
    copy_tree()
    state = {"commit": commit, "changed": changed, "digest": circuit_digest()}
    with open(SOURCE, "w") as stream:
        json.dump(state, stream, indent=1)

    if build():
        longest_first = sorted(jobs, key=lambda job: job.bench != "convert")
        with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
            list(pool.map(run, longest_first))
    else:
        for job in jobs:
            job.output = "not run: make failed in build/crossings/tree, see build/crossings/logs/build.log\n"
    return state


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", action="store_true",
                        help="write the table again from the last run's logs, simulating nothing")
    options = parser.parse_args()

    jobs = all_jobs()
    if options.table:
        with open(SOURCE) as stream:
            state = json.load(stream)
        for job in jobs:
            read_log(job)
    else:
        state = simulate(jobs)

    rows = {row["name"]: row for config in configurations() for row in config.get("spec", [])}
    write_doc(jobs, rows, state)
    misses = [(job.name, row, figure, result) for job in jobs
              for row, figure, _, result in outcomes(job, rows) if result.startswith("miss")]
    for name, row, figure, result in misses:
        print(f"{name} {row}: {figure}, {result}")
    print(f"{len(misses)} misses in {len(jobs)} runs; table in {os.path.relpath(DOC, ROOT)}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
