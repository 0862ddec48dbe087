#!/usr/bin/env python3
"""Plots and tables of doc/datasheet.md, from a finished signoff run."""

import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import figures  # noqa: E402
import ramp  # noqa: E402

RUN = ROOT / "build" / "signoff" / "lerbridgeadc"
LIMITS = ROOT / "signoff" / "lerbridgeadc.limits.toml"
CONTROLLER = ROOT / "rtl" / "bdc_ctrl.sv"
DOC = ROOT / "doc"
CORNERS = ["tt", "ss_cold", "ff_hot"]

# pulse deck figures and the trim codes they are measured at
PULSE_CODES = {"width_min_ns": 0, "width_nominal_ns": 13, "width_max_ns": 15}

# C_X in units of C_u is 44.3 for every selected unary cell plus 40 for the binary array and
# wiring, as in the controller's lift table. 1024 LSB move each X by 32 C_u of V_DAC.
CX_PER_CELL = 44.3
CX_FIXED = 40.0
FULL_SCALE_CU = 32.0
DIVIDER = 10 / 11
EXCITATION = 3.3

DRAWN = "bdc_vdacgen"
DEVICE_PARAMETERS = re.compile(r"(\w+)=(\S+)")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


class RunError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    return path.read_text()


def load_report(run):
    if not run.is_dir():
        raise RunError(f"{run}: no such run folder")
    try:
        report = json.loads(read_text(run / "report.json"))
    except json.JSONDecodeError as error:
        raise RunError(f"{run / 'report.json'}: {error}") from error
    if not isinstance(report, dict) or "checks" not in report:
        raise RunError(f"{run / 'report.json'}: not a signoff report")
    return report


def recorded(run):
    """Every value in the run's values.csv, by row and place."""
    path = run / "spec" / "values.csv"
    values = {}
    for line in csv.DictReader(read_text(path).splitlines()):
        try:
            values[(line["row"], line["where"])] = float(line["value"])
        except (KeyError, TypeError, ValueError) as error:
            raise RunError(f"{path}: bad line {line}") from error
    return values


def run_label(run, report):
    """The commit that the run was made from, when every tracked input it hashed matches that
    commit, and otherwise the folder."""
    try:
        top = subprocess.run(["git", "-C", str(run), "rev-parse", "--show-toplevel"],
                             capture_output=True, text=True, check=True).stdout.strip()
        head = subprocess.run(["git", "-C", top, "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
    except (subprocess.CalledProcessError, FileNotFoundError):
        return f"signoff run in {run}"

    sources = {path: digest for path, digest in report.get("inputs", {}).items()
               if not path.startswith("build/")}
    if not sources:
        return f"signoff run in {run}"
    for path, digest in sources.items():
        shown = subprocess.run(["git", "-C", top, "show", f"HEAD:{path}"], capture_output=True)
        if shown.returncode != 0 or hashlib.sha256(shown.stdout).hexdigest() != digest:
            return f"signoff run in {run}, sources changed from commit {head}"
    return f"signoff run of commit {head}"


def source_of(folders):
    """Schematic, or which cells the bench simulated from their extracted layout."""
    extracted = set()
    for folder in folders:
        text = read_text(folder / "cells.spice")
        extracted |= set(re.findall(r"^\* (\w+), extracted", text, re.M))
    if not extracted:
        return "schematic"
    return f"schematic with {', '.join(sorted(extracted))} extracted"


def printed(text, name, path):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise RunError(f"{path}: {len(found)} lines of {name}")
    try:
        value = float(found[0])
    except ValueError as error:
        raise RunError(f"{path}: {name} is {found[0]}") from error
    if not math.isfinite(value):
        raise RunError(f"{path}: {name} is {found[0]}")
    return value


def ramp_points(run):
    """Each ramp point's imbalance, code and nominal code as ramp.py printed them, and the
    model's error where the run has it."""
    values = recorded(run)
    folders = {}
    for folder in (run / "spec" / "ramp").glob("*_ramp_step_*"):
        match = re.fullmatch(r"(\w+?)_ramp_step_(\d+)", folder.name)
        if match and match.group(1) == "tt":
            folders[int(match.group(2))] = folder
    missing = [step for step in range(ramp.POINTS) if step not in folders]
    if missing:
        raise RunError(f"{run / 'spec' / 'ramp'}: no run of ramp step {missing[0]}")

    points = []
    for step in range(ramp.POINTS):
        path = folders[step] / "command.log"
        text = read_text(path)
        imbalance = printed(text, "imbalance_pct", path) / 100
        code = printed(text, "code", path)
        error = printed(text, "code_error_lsb", path)
        model = printed(text, "model_error_lsb", path) if "model_error_lsb" in text else None

        # the printed point must be the one the step stands for, and the one signoff recorded
        if abs(imbalance - ramp.imbalance_of(step)) > 1e-6:
            raise RunError(f"{path}: imbalance {imbalance:.4%} for step {step}")
        imbalance = ramp.imbalance_of(step)
        nominal = figures.nominal_code(imbalance)
        if abs(abs(code - nominal) - error) > 1e-3:
            raise RunError(f"{path}: code {code:g} is {code - nominal:.4g} from nominal, "
                           f"but the error printed is {error:g}")
        key = ("ramp_code_error", f"tt ramp_step={step}")
        if key not in values:
            raise RunError(f"{run}: values.csv has no ramp_code_error at step {step}")
        if abs(values[key] - error) > 1e-3:
            raise RunError(f"{path}: error {error:g} against {values[key]:g} in values.csv")
        points.append({"imbalance": imbalance, "code": code, "nominal": nominal,
                       "error": code - nominal, "model_error": model})

    with_model = [point["model_error"] is not None for point in points]
    if any(with_model) and not all(with_model):
        raise RunError(f"{run}: model_error_lsb at {sum(with_model)} of {ramp.POINTS} ramp points")
    if len({point["code"] for point in points}) == 1:
        raise RunError(f"{run}: every ramp point reads code {points[0]['code']:g}")
    return points, source_of(folders.values())


def pulse_widths(run):
    """Pulse width at each trim code and corner, from the pulse deck's printed figures."""
    values = recorded(run)
    widths = {}
    folders = []
    for corner in CORNERS:
        folder = run / "spec" / "pulse" / corner
        path = folder / "run.log"
        text = read_text(path)
        folders.append(folder)
        widths[corner] = {}
        for name, code in PULSE_CODES.items():
            width = printed(text, name, path)
            if width <= 0:
                raise RunError(f"{path}: {name} is {width:g}")
            widths[corner][code] = width

    # where signoff recorded the same figure, both must agree
    for row, figure in (("pulse_shortest", "width_min_ns"), ("pulse_longest", "width_max_ns"),
                        ("pulse_nominal", "width_nominal_ns")):
        for corner in CORNERS:
            value = values.get((row, corner))
            if value is not None and abs(value - widths[corner][PULSE_CODES[figure]]) > 1e-3:
                raise RunError(f"{run}: {row} at {corner} is {value:g} in values.csv and "
                               f"{widths[corner][PULSE_CODES[figure]]:g} in the run log")
    return widths, source_of(folders)


def limits(rows):
    with open(LIMITS, "rb") as stream:
        specs = {spec["name"]: spec for spec in tomllib.load(stream)["spec"]}
    return {row: (specs[row].get("min"), specs[row].get("max")) for row in rows}


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9})
    return plt


def plot_ramp(points, source, label, path):
    plt = pyplot()
    bound = limits(["ramp_code_error", "model_agreement"])
    imbalance = [point["imbalance"] * 100 for point in points]

    figure, (transfer, error) = plt.subplots(1, 2, figsize=(6, 4), dpi=100)
    transfer.plot(imbalance, [point["nominal"] for point in points], color="0.6", lw=1,
                  label="nominal")
    transfer.plot(imbalance, [point["code"] for point in points], "o", ms=3, label="transistors")
    transfer.set_xlabel("imbalance (% of excitation)")
    transfer.set_ylabel("DATA")
    transfer.set_title("Transfer, MSEL 31, tt")
    transfer.legend(loc="upper left", fontsize=7)
    transfer.grid(alpha=0.3)

    error.plot(imbalance, [point["error"] for point in points], "o-", ms=3, lw=1,
               label="code - nominal")
    limit = bound["ramp_code_error"][1]
    for sign in (1, -1):
        error.axhline(sign * limit, color="tab:red", ls="--", lw=0.8)
    if points[0]["model_error"] is not None:
        error.plot(imbalance, [point["model_error"] for point in points], "s-", ms=3, lw=1,
                   label="|model - transistors|")
        error.axhline(bound["model_agreement"][1], color="tab:purple", ls=":", lw=0.8)
    error.set_xlabel("imbalance (% of excitation)")
    error.set_ylabel("LSB")
    error.set_title(f"Code error (limit {limit:g} LSB)")
    error.legend(loc="upper center", fontsize=7)
    error.grid(alpha=0.3)

    figure.text(0.01, 0.01, f"{label}, {source}", fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_pulse(widths, source, label, path):
    plt = pyplot()
    bound = limits(["pulse_shortest", "pulse_longest", "pulse_nominal"])

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, marker in zip(CORNERS, "os^"):
        codes = sorted(widths[corner])
        # join the points only where no code between them is missing
        style = "-" if codes == list(range(codes[0], codes[-1] + 1)) else ""
        axes.plot(codes, [widths[corner][code] for code in codes], marker + style, ms=5, lw=1,
                  label=corner)

    shortest, longest = bound["pulse_shortest"][1], bound["pulse_longest"][0]
    low, high = bound["pulse_nominal"]
    axes.hlines([shortest, longest], [-0.4, 14.6], [0.4, 15.4], color="tab:red", lw=1.5)
    axes.vlines(13, low, high, color="tab:red", lw=3, alpha=0.5)
    axes.annotate(f"at most {shortest:g}", (0.5, shortest), fontsize=7, color="tab:red",
                  va="center")
    axes.annotate(f"at least {longest:g}", (14.5, longest), fontsize=7, color="tab:red",
                  va="center", ha="right")
    axes.annotate(f"{low:g} to {high:g} at tt", (12.5, (low + high) / 2), fontsize=7,
                  color="tab:red", va="center", ha="right")
    axes.set_xlabel("SPL_TRIM")
    axes.set_ylabel("pulse width (ns)")
    axes.set_xticks(range(16))
    axes.set_title("Sampling pulse width against SPL_TRIM, with the limits")
    axes.legend(loc="upper left", fontsize=7)
    axes.grid(alpha=0.3)

    figure.text(0.01, 0.01, f"{label}, {source}", fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def lift_table(path=CONTROLLER):
    """Lifted cells for each MSEL, from the controller's case table."""
    text = read_text(Path(path))
    table = {int(msel): int(count) for msel, count in
             re.findall(r"5'd(\d+):\s*lifted\s*=\s*5'd(\d+);", text)}
    missing = [msel for msel in range(12, 32) if msel not in table]
    if missing:
        raise RunError(f"{path}: no lift count for MSEL {missing[0]}")
    return table


def msel_ranges(lifted):
    """Input range and LSB at every MSEL, from C_X and the 10/11 reference."""
    rows = []
    for msel in range(12, 32):
        cx = CX_PER_CELL * msel + CX_FIXED
        span = DIVIDER * FULL_SCALE_CU / cx
        rows.append({"msel": msel, "lifted": lifted[msel], "cx": cx,
                     "range_pct": span * 100, "range_mv": span * EXCITATION * 1e3,
                     "lsb_uv": 2 * span / 1024 * EXCITATION * 1e6})
    return rows


def quantity(text):
    match = NUMBER.match(text)
    if not match:
        raise RunError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def netlists(folder):
    """Subcircuits of every .spice file in the folder: name to list of (model, parameters)."""
    cells = {}
    for path in sorted(Path(folder).glob("*.spice")):
        lines = []
        for line in path.read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line)
        name = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                cells[name] = []
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "xX":
                parameters = dict(DEVICE_PARAMETERS.findall(line))
                model = [word for word in words[1:] if "=" not in word][-1]
                cells[name].append((model, {key.lower(): value for key, value in parameters.items()}))
    if not cells:
        raise RunError(f"{folder}: no subcircuit")
    return cells


def device_area(model, parameters):
    """Drawn area of one kit device in um2: plate area of a capacitor or resistor, gate plus
    source and drain area of a transistor."""
    try:
        width, length = quantity(parameters["w"]), quantity(parameters["l"])
        area = width * length
        if "nmos" in model or "pmos" in model:
            area += quantity(parameters["as"]) + quantity(parameters["ad"])
    except KeyError as error:
        raise RunError(f"{model} has no {error.args[0]}") from error
    return area * 1e12


def cell_area(cells, name, standard):
    total = 0.0
    for model, parameters in cells[name]:
        if model in cells:
            total += cell_area(cells, model, standard)
        elif model in standard:
            total += standard[model]
        elif model.startswith(("sg13_", "cap_", "rppd", "rhigh", "rsil")):
            total += device_area(model, parameters)
        else:
            raise RunError(f"{name}: no area for {model}")
    return total


def standard_cells(lef):
    text = read_text(Path(lef))
    return {name: float(width) * float(height) for name, width, height in
            re.findall(r"MACRO (\S+)\s.*?SIZE ([0-9.]+) BY ([0-9.]+)", text, re.S)}


def area_estimate(folder, top, drawn_area, standard):
    """Area of each block under the top cell. The drawn block keeps its drawn area, a standard
    cell its LEF size, and every other block is its summed device area times the ratio that
    the drawn block shows."""
    cells = netlists(folder)
    if top not in cells or DRAWN not in cells:
        raise RunError(f"{folder}: no {top if top not in cells else DRAWN}")
    fill = drawn_area / cell_area(cells, DRAWN, standard)
    blocks = Counter(model for model, _ in cells[top])
    rows = []
    for model, count in blocks.items():
        if model in cells:
            devices = cell_area(cells, model, standard)
            each, basis = (drawn_area, "drawn") if model == DRAWN else (devices * fill, "estimate")
        elif model in standard:
            devices = each = standard[model]
            basis = "standard cell"
        else:
            raise RunError(f"{top}: no area for {model}")
        rows.append({"cell": model, "count": count, "devices_um2": devices * count,
                     "area_um2": each * count, "basis": basis})
    return sorted(rows, key=lambda row: -row["area_um2"]), fill


def drawn_area_of(run):
    report = load_report(run)
    area = report.get("figures", {}).get(f"{DRAWN}.area_um2")
    if not isinstance(area, (int, float)) or area <= 0:
        raise RunError(f"{run / 'report.json'}: no {DRAWN}.area_um2 figure")
    return float(area)


def print_tables(ranges, areas, fill):
    print("| MSEL | Lifted cells | C_X (C_u) | Range (% of excitation) | Range at 3.3 V (mV) "
          "| LSB at 3.3 V (uV) |")
    print("|---|---|---|---|---|---|")
    for row in ranges:
        print(f"| {row['msel']} | {row['lifted']} | {row['cx']:.0f} | +/-{row['range_pct']:.2f} "
              f"| +/-{row['range_mv']:.0f} | {row['lsb_uv']:.0f} |")
    print()
    print(f"Area, drawn block over its summed device area: {fill:.2f}")
    print("| Cell | Instances | Device area (um2) | Area (um2) | Basis |")
    print("|---|---|---|---|---|")
    for row in areas:
        print(f"| {row['cell']} | {row['count']} | {row['devices_um2']:,.0f} "
              f"| {row['area_um2']:,.0f} | {row['basis']} |")
    print(f"| total | | {sum(row['devices_um2'] for row in areas):,.0f} "
          f"| {sum(row['area_um2'] for row in areas):,.0f} | |")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", type=Path, default=RUN)
    parser.add_argument("--drawn-run", type=Path,
                        help="signoff run of the drawn block (default: vdacgen beside the run)")
    parser.add_argument("--out", type=Path, default=DOC)
    parser.add_argument("--lef", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"))
    options = parser.parse_args(arguments)
    run = options.run.resolve()
    drawn_run = (options.drawn_run or run.parent / "vdacgen").resolve()

    try:
        report = load_report(run)
        label = run_label(run, report)
        points, ramp_source = ramp_points(run)
        widths, pulse_source = pulse_widths(run)
        lifted = lift_table()
        areas, fill = area_estimate(ROOT / "spice", "bdc_top", drawn_area_of(drawn_run),
                                    standard_cells(options.lef))
    except RunError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    options.out.mkdir(parents=True, exist_ok=True)
    plot_ramp(points, ramp_source, label, options.out / "datasheet_ramp.png")
    plot_pulse(widths, pulse_source, label, options.out / "datasheet_pulse.png")
    print(f"plots from the {label}")
    print_tables(msel_ranges(lifted), areas, fill)
    return 0


if __name__ == "__main__":
    sys.exit(main())
