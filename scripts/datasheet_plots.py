#!/usr/bin/env python3
"""Plots and tables of doc/datasheet.md, from a finished signoff run."""

import argparse
import hashlib
import itertools
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from collections import Counter
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ramp  # noqa: E402
from model import bench as model_bench  # noqa: E402

RUN = ROOT / "build" / "signoff" / "lerbridgeadc"
CONFIGURATIONS = {"lerbridgeadc": ROOT / "signoff" / "lerbridgeadc.toml",
                  "vdacgen": ROOT / "signoff" / "vdacgen.toml"}
LIMITS = ROOT / "signoff" / "lerbridgeadc.limits.toml"
CONTROLLER = ROOT / "rtl" / "bdc_ctrl.sv"
DOC = ROOT / "doc"
CORNERS = ["tt", "ss_cold", "ff_hot"]

# pulse deck figures and the trim codes they are measured at
PULSE_CODES = {"width_min_ns": 0, "width_nominal_ns": 13, "width_max_ns": 15}

# binary units of bits 5 to 10 on X, as in the model
UPPER_UNITS = [1, 2, 2, 4, 8, 16]
LOWER_UNITS = [1, 2, 4, 8, 16]
UNARY_CELLS = 31
RANGE_CAPACITORS = ["c_unit", "c_unary", "c_unary_top", "c_select", "c_x_wire", "c_bridge",
                    "c_lower_wire", "c_exs", "c_divider", "buffer_gain"]
EXCITATION = 3.3

NOISE_SOURCES = {"sample_noise": ("input sampler", "each Y"),
                 "exs_noise": ("excitation sampler", "EXS"),
                 "purge_noise": ("DAC purge", "each X at MSEL 31"),
                 "vdac_noise": ("V_DAC buffer", "V_DAC"),
                 "comparator_noise": ("comparator", "Z, over its integration window")}
COMPARATOR_PARTS = {"preamp_noise_uv": "comparator preamplifier", "latch_noise_uv": "comparator latch"}

DRAWN = "bdc_vdacgen"
DEVICE_PARAMETERS = re.compile(r"(\w+)=(\S+)")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)

# signoff's spec/table.md
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
TABLE_RULE = "|---|---|---|---|---|---|---|---|"
TABLE_COLUMNS = ["about", "limit", "worst", "unit", "where", "least", "greatest", "status"]
UNESCAPED_PIPE = re.compile(r"(?<!\\)\|")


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


def run_label(run, report, words="signoff run"):
    """The commit that the run was made from, when every tracked input it hashed matches that
    commit, and otherwise the folder."""
    try:
        top = subprocess.run(["git", "-C", str(run), "rev-parse", "--show-toplevel"],
                             capture_output=True, text=True, check=True).stdout.strip()
        head = subprocess.run(["git", "-C", top, "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
    except (subprocess.CalledProcessError, FileNotFoundError):
        return f"{words} in {run}"

    sources = {path: digest for path, digest in report.get("inputs", {}).items()
               if not path.startswith("build/")}
    if not sources:
        return f"{words} in {run}"
    for path, digest in sources.items():
        shown = subprocess.run(["git", "-C", top, "show", f"HEAD:{path}"], capture_output=True)
        if shown.returncode != 0 or hashlib.sha256(shown.stdout).hexdigest() != digest:
            return f"{words} in {run}, sources changed from commit {head}"
    return f"{words} of commit {head}"


def extracted_cells(folders):
    extracted = set()
    for folder in folders:
        text = read_text(folder / "cells.spice")
        extracted |= set(re.findall(r"^\* (\w+), extracted", text, re.M))
    return extracted


def source_of(folders):
    """Schematic, or which cells the bench simulated from their extracted layout."""
    extracted = extracted_cells(folders)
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


def prints(text, name):
    return re.search(rf"^{name}\s*=", text, re.M) is not None


# ramp

def ramp_points(run, report):
    """Each ramp step as its run printed it, and the steps whose run printed no code. A run can
    print its transistor code and still fail in the model, so the model's code may be None."""
    folders = {}
    for folder in (run / "spec" / "ramp").glob("tt_ramp_step_*"):
        match = re.fullmatch(r"tt_ramp_step_(\d+)", folder.name)
        if match:
            folders[int(match.group(1))] = folder
    missing = [step for step in range(ramp.POINTS) if step not in folders]
    if missing:
        raise RunError(f"{run / 'spec' / 'ramp'}: no run of ramp step {missing[0]}")

    points, without = [], []
    for step in range(ramp.POINTS):
        path = folders[step] / "command.log"
        text = read_text(path)
        if not prints(text, "code"):
            without.append({"step": step, "imbalance": ramp.imbalance_of(step)})
            continue
        code = printed(text, "code", path)
        nominal = printed(text, "nominal_code", path)
        model = printed(text, "model_code", path) if prints(text, "model_code") else None
        points.append({"step": step, "imbalance": printed(text, "imbalance_pct", path) / 100,
                       "code": code, "nominal": nominal, "error": code - nominal,
                       "model_code": model,
                       "model_error": None if model is None else model - nominal})
    reasons = {"transistors": item_text(run, report, "ramp_code_error"),
               "model": item_text(run, report, "model_agreement")}
    return points, without, reasons, source_of(folders.values())


# pulse

def pulse_widths(run):
    """Pulse width at each trim code and corner, as the pulse deck printed it."""
    widths = {}
    folders = []
    for corner in CORNERS:
        folder = run / "spec" / "pulse" / corner
        path = folder / "run.log"
        text = read_text(path)
        folders.append(folder)
        widths[corner] = {code: printed(text, name, path) for name, code in PULSE_CODES.items()}
    return widths, source_of(folders)


# model bench

def model_parameters(path):
    """The model's parameter file as name to value, notes dropped."""
    values = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            name, value = words
            values[name] = float(value)
        except ValueError as error:
            raise RunError(f"{path}:{number}: not a 'name value' line") from error
        if not math.isfinite(values[name]):
            raise RunError(f"{path}:{number}: {name} is {value}")
    return values


def model_codes(path, count):
    words = read_text(path).split()
    if len(words) != count:
        raise RunError(f"{path}: {len(words)} codes, expected {count}")
    if not all(word.isdigit() and int(word) < 1024 for word in words):
        raise RunError(f"{path}: a code that is no DATA value")
    return np.array([int(word) for word in words], dtype=float)


def spectrum(codes, cycles):
    """Power of each bin up to half the conversion rate in dB below a full-scale sine."""
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    if not 0 < cycles < count / 2 or math.gcd(count, cycles) != 1:
        raise RunError(f"{cycles} cycles in {count} conversions is not a coherent sine")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    # one-sided, so every bin but DC and the last carries both halves
    power[1:(count + 1) // 2] *= 2
    full_scale = (512 * count / 2) ** 2 * 2
    return 10 * np.log10(np.maximum(power, 1e-30) / full_scale)


def model_run(run, corner):
    """The model bench's parameters, printed figures and sine codes at one corner."""
    folder = run / "spec" / "model" / corner
    path = folder / "command.log"
    text = read_text(path)
    found = {}
    for name in ("snr_db", "snr_osr4_db", "preamp_noise_uv", "latch_noise_uv", "vex_v",
                 "vdac_v", "x_coupling"):
        match = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if len(match) != 1:
            raise RunError(f"{path}: {len(match)} lines of {name}")
        try:
            found[name] = float(match[0])
        except ValueError as error:
            raise RunError(f"{path}: {name} is {match[0]}") from error
    parameters = model_parameters(folder / "model.params")
    missing = [name for name in RANGE_CAPACITORS + list(NOISE_SOURCES) if name not in parameters]
    if missing:
        raise RunError(f"{folder / 'model.params'}: no {missing[0]}")
    # the range below assumes both sides alike, as the bench writes them
    sided = [name for name in parameters if "." in name]
    if sided:
        raise RunError(f"{folder / 'model.params'}: {sided[0]} sets one side or one element")

    codes = model_codes(folder / "sine_codes.txt", model_bench.CONVERSIONS)
    return {"folder": folder, "printed": found, "parameters": parameters, "codes": codes,
            "spectrum": spectrum(codes, model_bench.CYCLES)}


def range_capacitance(parameters, msel):
    """C_X of one side at a range, with the lower node seen through the bridge capacitor."""
    unit = parameters["c_unit"]
    bridge = parameters["c_bridge"]
    lower = parameters["c_lower_wire"] + bridge + sum(LOWER_UNITS) * unit
    return (UNARY_CELLS * parameters["c_select"] + parameters["c_x_wire"] + bridge
            - bridge ** 2 / lower + msel * (parameters["c_unary"] + parameters["c_unary_top"])
            + sum(UPPER_UNITS) * unit)


def full_scale(parameters, msel):
    """Imbalance, as a fraction of the excitation, that moves DATA by 512."""
    ratio = parameters["c_exs"] / (parameters["c_exs"] + parameters["c_divider"])
    return (32 * parameters["buffer_gain"] * ratio * parameters["c_unit"]
            / range_capacitance(parameters, msel))


# MSEL table

def lift_table(path=CONTROLLER):
    """Lifted cells for each MSEL, from the controller's case table."""
    text = read_text(Path(path))
    table = {int(msel): int(count) for msel, count in
             re.findall(r"5'd(\d+):\s*lifted\s*=\s*5'd(\d+);", text)}
    missing = [msel for msel in range(12, 32) if msel not in table]
    if missing:
        raise RunError(f"{path}: no lift count for MSEL {missing[0]}")
    return table


def msel_ranges(lifted, parameters):
    """Input range and LSB at every MSEL, from the model's capacitors."""
    rows = []
    for msel in range(12, 32):
        span = full_scale(parameters, msel)
        rows.append({"msel": msel, "lifted": lifted[msel],
                     "cx": range_capacitance(parameters, msel) / parameters["c_unit"],
                     "range_pct": span * 100, "range_mv": span * EXCITATION * 1e3,
                     "lsb_uv": 2 * span / 1024 * EXCITATION * 1e6})
    return rows


def range_checks(run, models):
    """The convert bench's code at MSEL 12 and 31 against the code that the model's range at
    the same corner gives for the same imbalance."""
    checks = []
    for corner, msel in itertools.product(CORNERS, (12, 31)):
        folder = run / "spec" / "convert" / f"{corner}_msel_{msel}"
        deck = read_text(folder / "run.sp")
        found = re.findall(r"^\.param imbalance\s*=\s*(\S+)", deck, re.M)
        if len(found) != 1:
            raise RunError(f"{folder / 'run.sp'}: {len(found)} imbalance lines")
        imbalance = quantity(found[0])
        text = read_text(folder / "post.log")
        code = printed(text, "code", folder / "post.log")
        span = full_scale(models[corner]["parameters"], msel)
        measured = imbalance * 512 / (code - 512) if code != 512 else math.inf
        checks.append({"corner": corner, "msel": msel, "imbalance": imbalance, "code": code,
                       "expected": 512 + 512 * imbalance / span, "model_pct": span * 100,
                       "measured_pct": measured * 100})
    return checks


# area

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


def controller_area(run):
    """Die and placed cell area of the routed controller, from the router's log."""
    path = run / "spec" / "flow" / "tt" / "5_2_route.log"
    text = read_text(path)
    units = re.findall(r"^Units:\s+(\d+)\s*$", text, re.M)
    die = re.findall(r"^Die area:\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", text,
                     re.M)
    design = re.findall(r"^Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization", text, re.M)
    if not (units and die and design):
        raise RunError(f"{path}: no units, die area or design area")
    scale = float(units[-1])
    left, bottom, right, top = (float(value) / scale for value in die[-1])
    if right <= left or top <= bottom:
        raise RunError(f"{path}: empty die")
    return {"width_um": right - left, "height_um": top - bottom,
            "die_um2": (right - left) * (top - bottom), "cells_um2": float(design[-1][0]),
            "utilisation_pct": float(design[-1][1])}


# results of every row

def configuration(path):
    """Rows and library cells of a signoff configuration with its included limits files."""
    with open(path, "rb") as stream:
        own = tomllib.load(stream)
    included = own.get("include", [])
    rows = []
    for name in [included] if isinstance(included, str) else included:
        with open(ROOT / name, "rb") as stream:
            rows += tomllib.load(stream).get("spec", [])
    rows += own.get("spec", [])
    return rows, own.get("library", {}).get("cells", [])


def spec_report(run, report):
    """The spec check's items by row name, and its notes."""
    path = run / "report.json"
    spec = report["checks"].get("spec") if isinstance(report["checks"], dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise RunError(f"{path}: no checks.spec.items")
    items = {}
    for item in spec["items"]:
        if not (isinstance(item, dict) and all(isinstance(item.get(key), str)
                                               for key in ("name", "status", "text"))):
            raise RunError(f"{path}: a spec item without name, status and text: {item}")
        items[item["name"]] = item
    notes = spec.get("notes", [])
    if not isinstance(notes, list) or not all(isinstance(note, str) for note in notes):
        raise RunError(f"{path}: checks.spec.notes is not a list of lines")
    return items, notes


def item_text(run, report, name):
    """What signoff wrote about a row, or "no value" where it wrote nothing."""
    items, _ = spec_report(run, report)
    return items.get(name, {}).get("text") or "no value"


def spec_table(run):
    """The lines of signoff's spec/table.md, each as a dict of its columns."""
    path = run / "spec" / "table.md"
    lines = read_text(path).splitlines()
    if lines[:2] != [TABLE_HEADER, TABLE_RULE]:
        raise RunError(f"{path}: not signoff's table of rows")
    found = []
    for number, line in enumerate(lines[2:], 3):
        cells = UNESCAPED_PIPE.split(line)
        if len(cells) != len(TABLE_COLUMNS) + 2 or cells[0] or cells[-1]:
            raise RunError(f"{path}:{number}: not a line of {len(TABLE_COLUMNS)} columns")
        found.append(dict(zip(TABLE_COLUMNS, (cell.strip().replace("\\|", "|")
                                             for cell in cells[1:-1]))))
    return found


def row_source(row, bench, folders, cells):
    if bench == "model":
        return "model"
    if row.get("figure") == "ramp.model_error_lsb":
        return "model and schematic"
    if bench == "logic":
        return "RTL and model"
    if bench == "flow":
        return "routed controller"
    extracted = extracted_cells(folders)
    if cells and extracted >= set(cells):
        return "extracted"
    return "schematic, V_DAC generator extracted" if DRAWN in extracted else "schematic"


def row_results(run, configuration_path):
    """Every line of signoff's table of rows, under the name of its row, with the source of its
    figures and what signoff wrote about a row that it did not pass."""
    rows, cells = configuration(configuration_path)
    report = load_report(run)
    items, notes = spec_report(run, report)
    path = run / "spec" / "table.md"

    # signoff names a row by its about text, or by its name where it has none
    named = {}
    for row in rows:
        about = row.get("about") or row["name"]
        if about in named:
            raise RunError(f"{configuration_path}: rows {named[about]['name']} and {row['name']} "
                           f"have the same about text")
        named[about] = row

    results = []
    for line in spec_table(run):
        row = named.get(line["about"])
        if row is None:
            raise RunError(f"{path}: no row of {configuration_path} is about {line['about']!r}")
        if any(result["name"] == row["name"] for result in results):
            raise RunError(f"{path}: two lines of row {row['name']}")
        name = row["name"]
        item = items.get(name)
        if item is None and not row.get("stretch"):
            raise RunError(f"{run / 'report.json'}: no spec item for row {name}")

        text = None
        if line["status"].startswith("not measured") or item and item["status"] != "pass":
            if item:
                text = item["text"] + (f" [open: {item['pending']}]" if "pending" in item else "")
            else:
                text = next((note.split(": ", 1)[1] for note in notes
                             if note.startswith(f"stretch row {name}, ") and ": " in note), "")
            if not text:
                raise RunError(f"{run / 'report.json'}: no text for row {name}, "
                               f"{line['status']}")

        bench = row.get("figure", "").partition(".")[0]
        folders = sorted(folder for folder in (run / "spec" / bench).glob("*")
                         if folder.is_dir()) if bench else []
        if bench in ("model", "logic", "flow") or folders:
            source = row_source(row, bench, folders, cells)
        elif line["status"].startswith("not measured"):
            source = "not run"
        else:
            raise RunError(f"{run / 'spec' / bench}: no run folder for row {name}")
        results.append({"name": name, "source": source, "text": text} | line)

    missing = [row["name"] for row in rows if not any(result["name"] == row["name"]
                                                      for result in results)]
    if missing:
        raise RunError(f"{path}: no line for row {missing[0]}")
    return results


def print_results(results):
    print("| Row | Worst | Where | Least | Greatest | Unit | Limit | Status | Source |")
    print("|---|---|---|---|---|---|---|---|---|")
    for result in results:
        print("| " + " | ".join(result[key] for key in ("name", "worst", "where", "least",
                                                       "greatest", "unit", "limit", "status",
                                                       "source")) + " |")
        if result["text"] is not None:
            text = result["text"].replace("|", r"\|")
            print(f"|   {text} |")


# plots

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


def finish(plt, figure, caption, path):
    caption = textwrap.fill(caption, 135)
    lines = caption.count("\n") + 1
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.01 + 0.025 * lines, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_ramp(points, without, reasons, source, label, path):
    plt = pyplot()
    limit = limits(["ramp_code_error"])["ramp_code_error"][1]
    # NaN at a step without a code breaks the lines there
    steps = sorted(points + without, key=lambda point: point["step"])
    imbalance = [point["imbalance"] * 100 for point in steps]

    def series(name):
        return [math.nan if point.get(name) is None else point[name] for point in steps]

    modelled = any(point["model_code"] is not None for point in points)

    figure, (transfer, error) = plt.subplots(1, 2, figsize=(6, 4), dpi=100)
    transfer.plot(imbalance, series("nominal"), color="0.6", lw=1, label="nominal")
    transfer.plot(imbalance, series("code"), "o", ms=3, label="transistors")
    if modelled:
        transfer.plot(imbalance, series("model_code"), "x", ms=4, label="model")
    transfer.set_xlabel("imbalance (% of excitation)")
    transfer.set_ylabel("DATA")
    transfer.set_title("Transfer, MSEL 31, tt")
    transfer.grid(alpha=0.3)

    error.plot(imbalance, series("error"), "o-", ms=3, lw=1, label="transistors")
    if modelled:
        error.plot(imbalance, series("model_error"), "x-", ms=4, lw=1, label="model")
    largest = max((abs(point[name]) for point in points for name in ("error", "model_error")
                   if point[name] is not None), default=0)
    error.set_ylim(-largest - 2, largest + 2)
    error.set_xlabel("imbalance (% of excitation)")
    error.set_ylabel("code - nominal (LSB)")
    error.set_title(f"Code error (limit {limit:g} LSB)")
    error.grid(alpha=0.3)

    for number, step in enumerate(without):
        for axes in (transfer, error):
            axes.axvline(step["imbalance"] * 100, color="tab:red", ls=":", lw=1,
                         label="no code" if number == 0 else None)
    transfer.legend(loc="upper left", fontsize=7)
    error.legend(loc="upper center", fontsize=7)

    what = f"transistors: {source}"
    if modelled:
        what += ", model: parameters from block runs at tt"
    if without:
        what += ", no code at " + ", ".join(
            f"step {step['step']} ({step['imbalance'] * 100:.2f} %)" for step in without)
        what += f": {reasons['transistors']}"
    lacking = [point["step"] for point in points if point["model_code"] is None]
    if modelled and lacking:
        what += (f", no model code at step {', '.join(map(str, lacking))}: "
                 f"{reasons['model']}")
    finish(plt, figure, f"{label}, {what}", path)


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

    finish(plt, figure, f"{label}, {source}", path)


def plot_spectrum(model, label, path):
    plt = pyplot()
    decibels = model["spectrum"]
    count = model["codes"].size
    printed_figures = model["printed"]

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    frequency = np.arange(decibels.size) / count
    axes.plot(frequency[1:], decibels[1:], lw=0.8)
    axes.set_xlim(0, 0.5)
    axes.set_ylim(-120, 5)
    axes.set_xlabel("frequency (fraction of the conversion rate)")
    axes.set_ylabel("power (dB below full scale)")
    axes.set_title(f"Model, full-scale sine, {count} conversions at OSR 1, tt, MSEL 31")
    axes.annotate(f"SNR {printed_figures['snr_db']:.1f} dB at OSR 1, "
                  f"{printed_figures['snr_osr4_db']:.1f} dB at OSR 4, as the bench printed",
                  (0.98, 0.95), xycoords="axes fraction", ha="right", va="top", fontsize=8)
    axes.grid(alpha=0.3)

    finish(plt, figure, f"{label}, model with noise from .noise estimates of the blocks", path)


# tables

def print_tables(ranges, checks, areas, fill, controller):
    print("| MSEL | Lifted cells | C_X (C_u) | Range (% of excitation) | Range at 3.3 V (mV) "
          "| LSB at 3.3 V (uV) |")
    print("|---|---|---|---|---|---|")
    for row in ranges:
        print(f"| {row['msel']} | {row['lifted']} | {row['cx']:.0f} | +/-{row['range_pct']:.2f} "
              f"| +/-{row['range_mv']:.0f} | {row['lsb_uv']:.0f} |")
    print()
    print("| Corner | MSEL | Imbalance (%) | Model range (%) | Code from the model's range "
          "| Transistor code | Range from the code (%) |")
    print("|---|---|---|---|---|---|---|")
    for check in checks:
        print(f"| {check['corner']} | {check['msel']} | {check['imbalance'] * 100:g} "
              f"| {check['model_pct']:.3f} | {check['expected']:.1f} | {check['code']:.0f} "
              f"| {check['measured_pct']:.3f} |")
    print()
    print(f"Area, drawn block over its summed device area: {fill:.2f}")
    print("| Cell | Instances | Device area (um2) | Area (um2) | Basis |")
    print("|---|---|---|---|---|")
    for row in areas:
        print(f"| {row['cell']} | {row['count']} | {row['devices_um2']:,.0f} "
              f"| {row['area_um2']:,.0f} | {row['basis']} |")
    print(f"| bdc_ctrl | 1 | | {controller['die_um2']:,.0f} | placed and routed |")
    print(f"| total | | | {sum(row['area_um2'] for row in areas) + controller['die_um2']:,.0f} | |")
    print(f"controller: {controller['width_um']:.2f} um x {controller['height_um']:.2f} um, "
          f"cells {controller['cells_um2']:,.0f} um2 ({controller['utilisation_pct']:g} % of the core)")


def print_model(models):
    print("| Block | Node | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for name, (block, node) in NOISE_SOURCES.items():
        print(f"| {block} | {node} | " + " | ".join(
            f"{models[corner]['parameters'][name] * 1e6:.1f}" for corner in CORNERS) + " |")
    for name, block in COMPARATOR_PARTS.items():
        print(f"| {block} | comparator input | " + " | ".join(
            f"{models[corner]['printed'][name]:.1f}" for corner in CORNERS) + " |")
    print()
    print("| | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for name, title in (("snr_db", "SNR at OSR 1 (dB)"), ("snr_osr4_db", "SNR at OSR 4 (dB)")):
        print(f"| {title} | " + " | ".join(f"{models[corner]['printed'][name]:.1f}"
                                           for corner in CORNERS) + " |")
    # a sine of 500 LSB amplitude carries 500 / sqrt(2) LSB rms
    print("| noise and distortion at OSR 1 (LSB rms) | " + " | ".join(
        f"{model_bench.AMPLITUDE / math.sqrt(2) / 10 ** (models[corner]['printed']['snr_db'] / 20):.2f}"
        for corner in CORNERS) + " |")
    print("| VEX at the sample (V) | " + " | ".join(
        f"{models[corner]['printed']['vex_v']:.3f}" for corner in CORNERS) + " |")


def energy_of(run):
    path = run / "spec" / "energy" / "tt_msel_31" / "command.log"
    text = read_text(path)
    return {name: printed(text, name, path) for name in
            ("energy_nj", "energy_analog_nj", "energy_controller_nj", "code", "conversion_us")}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", type=Path, default=RUN)
    parser.add_argument("--drawn-run", type=Path,
                        help="signoff run of the drawn block (default: vdacgen beside the run)")
    parser.add_argument("--label", default="signoff run",
                        help="what made the run, as it should read before 'of commit'")
    parser.add_argument("--out", type=Path, default=DOC)
    parser.add_argument("--lef", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"))
    options = parser.parse_args(arguments)
    run = options.run.resolve()
    drawn_run = (options.drawn_run or run.parent / "vdacgen").resolve()

    try:
        report = load_report(run)
        drawn_report = load_report(drawn_run)
        label = run_label(run, report, options.label)
        points, without, reasons, ramp_source = ramp_points(run, report)
        widths, pulse_source = pulse_widths(run)
        models = {corner: model_run(run, corner) for corner in CORNERS}
        lifted = lift_table()
        ranges = msel_ranges(lifted, models["tt"]["parameters"])
        checks = range_checks(run, models)
        areas, fill = area_estimate(ROOT / "spice", "bdc_top", drawn_area_of(drawn_run),
                                    standard_cells(options.lef))
        controller = controller_area(run)
        energy = energy_of(run)
        results = {}
        for name, folder, found in (("lerbridgeadc", run, report),
                                    ("vdacgen", drawn_run, drawn_report)):
            if not isinstance(found.get("verdict"), str):
                raise RunError(f"{folder / 'report.json'}: no verdict")
            results[name] = (run_label(folder, found, options.label), found["verdict"],
                             row_results(folder, CONFIGURATIONS[name]))
    except RunError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    options.out.mkdir(parents=True, exist_ok=True)
    plot_ramp(points, without, reasons, ramp_source, label, options.out / "datasheet_ramp.png")
    plot_pulse(widths, pulse_source, label, options.out / "datasheet_pulse.png")
    plot_spectrum(models["tt"], label, options.out / "datasheet_spectrum.png")
    print(f"plots from the {label}")
    print()
    print_tables(ranges, checks, areas, fill, controller)
    print()
    print_model(models)
    print()
    print(f"energy: {energy['energy_nj']:.4g} nJ ({energy['energy_analog_nj']:.4g} nJ analog, "
          f"{energy['energy_controller_nj']:.4g} nJ controller), code {energy['code']:.0f}, "
          f"{energy['conversion_us']:.2f} us from PD falling to DONE")
    for name, (words, verdict, found) in results.items():
        print()
        print(f"{name}, {words}: SIGNOFF {verdict}")
        print_results(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
