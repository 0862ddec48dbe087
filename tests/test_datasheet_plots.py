"""Known-answer tests of the datasheet plots and tables."""

import hashlib
import json
import math
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots as datasheet  # noqa: E402
from model import conversions  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"

ENERGY_LINE = ("| energy per conversion from PD falling to a valid code, bridge and controller included "
               "(transistors) | at most 2.5 | 1.0547 | nJ | tt msel=31 | 1.0547 | 1.0547 | met |")
ENERGY_STOPPED = ("1 of 1 runs gave no value: at tt msel=31, ngspice: doAnalyses: TRAN:  Timestep too small; "
                  "time = 3.78645e-07, timestep = 1.25e-19: trouble with node \"vdd_pin\"")


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASES, tmp_path / "signoff")
    return tmp_path / "signoff" / "lerbridgeadc"


@pytest.fixture
def configurations(monkeypatch):
    found = {name: CASES / f"{name}.toml" for name in ("lerbridgeadc", "vdacgen")}
    monkeypatch.setattr(datasheet, "CONFIGURATIONS", found)
    return found


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def edit_item(run, name, **fields):
    path = run / "report.json"
    report = json.loads(path.read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == name:
            item.update(fields)
    path.write_text(json.dumps(report))


def stop_energy(run):
    """The energy row as signoff writes it when its one run stopped in ngspice."""
    edit(run / "spec" / "table.md", ENERGY_LINE, ENERGY_LINE.replace(
        "| 1.0547 | nJ | tt msel=31 | 1.0547 | 1.0547 | met |", "|  | nJ |  |  |  | not measured |"))
    edit_item(run, "energy", status="fail", text=ENERGY_STOPPED)


def png_size(path):
    with open(path, "rb") as stream:
        header = stream.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# ramp

def test_ramp_points_known_answer(run):
    points, without, _, source = datasheet.ramp_points(run, datasheet.load_report(run))
    assert len(points) == 16
    assert without == []
    assert source == "schematic with bdc_vdacgen extracted"

    first, last = points[0], points[-1]
    assert first["imbalance"] == pytest.approx(-0.02)
    assert first["nominal"] == pytest.approx(14.9126)
    assert first["code"] == 14
    assert first["error"] == pytest.approx(-0.9126)
    assert last["nominal"] == pytest.approx(1009.09)
    assert last["error"] == pytest.approx(-1.09)
    assert points[2]["error"] == pytest.approx(148 - 147.469)
    assert [point["model_code"] - point["code"] for point in points[:4]] == [-1, 0, 1, -1]
    assert first["model_error"] == pytest.approx(-1.9126)


def test_missing_ramp_point_fails(run):
    shutil.rmtree(run / "spec" / "ramp" / "tt_ramp_step_5")
    with pytest.raises(datasheet.RunError, match="ramp step 5"):
        datasheet.ramp_points(run, datasheet.load_report(run))


def test_ramp_step_without_a_code_is_missing(run):
    folder = run / "spec" / "ramp" / "tt_ramp_step_1"
    (folder / "command.log").write_text(f"ramp: ngspice failed, see {folder / 'ramp.log'}\n")
    reason = "1 of 16 runs gave no value: at tt ramp_step=1, ngspice: doAnalyses: TRAN:  Timestep too small"
    edit_item(run, "ramp_code_error", status="fail", text=reason)
    points, without, reasons, _ = datasheet.ramp_points(run, datasheet.load_report(run))
    assert len(points) == 15
    assert without == [{"step": 1, "imbalance": pytest.approx(-0.02 + 0.04 / 15)}]
    assert reasons["transistors"] == reason

    edit_item(run, "ramp_code_error", text="")
    _, _, reasons, _ = datasheet.ramp_points(run, datasheet.load_report(run))
    assert reasons["transistors"] == "no value"


@pytest.mark.parametrize("old, new, message", [
    ("nominal_code = ", "nominal = ", "0 lines of nominal_code"),
    ("imbalance_pct = ", "imbalance = ", "0 lines of imbalance_pct"),
    ("code = 14", "code = nan", "code is nan"),
])
def test_garbled_ramp_point_fails(run, old, new, message):
    edit(run / "spec" / "ramp" / "tt_ramp_step_0" / "command.log", old, new)
    with pytest.raises(datasheet.RunError, match=message):
        datasheet.ramp_points(run, datasheet.load_report(run))


def test_ramp_step_without_a_model_code(run):
    path = run / "spec" / "ramp" / "tt_ramp_step_6" / "command.log"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("model_")))
    points, _, _, _ = datasheet.ramp_points(run, datasheet.load_report(run))
    assert points[6]["model_code"] is None and points[6]["model_error"] is None
    assert points[6]["code"] == 412
    assert all(point["model_code"] is not None for point in points[:6] + points[7:])


def test_ramp_plot_with_missing_steps(run, tmp_path):
    for step in (3, 4):
        (run / "spec" / "ramp" / f"tt_ramp_step_{step}" / "command.log").write_text("ramp: ngspice failed\n")
    points, without, reasons, source = datasheet.ramp_points(run, datasheet.load_report(run))
    datasheet.plot_ramp(points, without, reasons, source, "test run", tmp_path / "ramp.png")
    assert png_size(tmp_path / "ramp.png") == (600, 400)


# pulse

def test_pulse_widths_known_answer(run):
    widths, source = datasheet.pulse_widths(run)
    assert widths == {"tt": {0: 50.5, 13: 170.25, 15: 455.0},
                      "ss_cold": {0: 55.0, 13: 180.0, 15: 440.0},
                      "ff_hot": {0: 44.0, 13: 160.0, 15: 410.0}}
    assert source == "schematic"


def test_missing_pulse_figure_fails(run):
    edit(run / "spec" / "pulse" / "ss_cold" / "run.log", "width_max_ns = ", "")
    with pytest.raises(datasheet.RunError, match="width_max_ns"):
        datasheet.pulse_widths(run)


# model bench

def test_spectrum_known_answer():
    index = np.arange(1024)
    sine = 512 + 256 * np.sin(2 * np.pi * 13 * index / 1024)
    noise = np.random.default_rng(1).normal(0.0, 2.0, index.size)
    decibels = datasheet.spectrum(sine + noise, 13)
    # half of full scale is 6.02 dB down
    assert decibels[13] == pytest.approx(-6.02, abs=0.05)
    power = 10 ** (decibels / 10)
    snr = 10 * math.log10(power[13] / (power[1:].sum() - power[13]))
    assert snr == pytest.approx(conversions.snr_db(sine + noise, 13), abs=1e-6)


@pytest.mark.parametrize("cycles", [16, 0, 600])
def test_spectrum_of_incoherent_sine_fails(cycles):
    with pytest.raises(datasheet.RunError, match="coherent"):
        datasheet.spectrum(np.ones(1024), cycles)


def test_model_run_known_answer(run):
    model = datasheet.model_run(run, "tt")
    assert model["printed"]["snr_db"] == pytest.approx(47.26)
    assert model["codes"].size == 1024
    assert model["parameters"]["c_unary"] == pytest.approx(428.0728e-15)
    assert model["spectrum"][13] == pytest.approx(20 * math.log10(500 / 512), abs=0.05)


def test_model_run_takes_the_snr_as_printed(run):
    edit(run / "spec" / "model" / "tt" / "command.log", "snr_db = 47.26", "snr_db = 49.26")
    assert datasheet.model_run(run, "tt")["printed"]["snr_db"] == pytest.approx(49.26)


def test_model_run_with_a_garbled_figure_fails(run):
    edit(run / "spec" / "model" / "tt" / "command.log", "snr_db = 47.26", "snr_db = fast")
    with pytest.raises(datasheet.RunError, match="snr_db is fast"):
        datasheet.model_run(run, "tt")


def test_model_run_with_garbled_codes_fails(run):
    path = run / "spec" / "model" / "tt" / "sine_codes.txt"
    codes = path.read_text().split()
    path.write_text("\n".join(codes[:-1]) + "\n")
    with pytest.raises(datasheet.RunError, match="1023 codes"):
        datasheet.model_run(run, "tt")
    path.write_text("\n".join(codes[:-1] + ["1024"]) + "\n")
    with pytest.raises(datasheet.RunError, match="no DATA value"):
        datasheet.model_run(run, "tt")


def test_model_run_without_a_capacitor_fails(run):
    edit(run / "spec" / "model" / "tt" / "model.params", "c_divider", "c_divide")
    with pytest.raises(datasheet.RunError, match="no c_divider"):
        datasheet.model_run(run, "tt")


# ranges

def model_defaults():
    """The capacitors that the model declares, for which its comments give C_X = 1412 C_u at
    MSEL 31 and a divider of exactly 10/11."""
    return {"c_unit": 9.775e-15, "c_unary": 428.0728e-15, "c_unary_top": 3.33e-15,
            "c_select": 1.83e-15, "c_x_wire": 40e-15, "c_bridge": 9.85175e-15,
            "c_lower_wire": 2.38e-15, "c_exs": 4.00162e-12, "c_divider": 400.162e-15,
            "buffer_gain": 1.0}


def test_msel_ranges_known_answer():
    lifted = datasheet.lift_table()
    ranges = {row["msel"]: row for row in datasheet.msel_ranges(lifted, model_defaults())}
    assert sorted(ranges) == list(range(12, 32))
    assert ranges[31]["cx"] == pytest.approx(1412, abs=0.5)
    # each cell adds 428.07 fF plus 3.33 fF, 44.13 C_u
    assert ranges[12]["cx"] == pytest.approx(1412 - 19 * 44.13, abs=0.5)
    assert ranges[31]["range_pct"] == pytest.approx(100 * 32 / 1412 * 10 / 11, rel=1e-3)
    assert ranges[31]["range_mv"] == pytest.approx(68.0, abs=0.1)
    assert ranges[12]["range_pct"] == pytest.approx(5.07, abs=0.01)
    assert ranges[31]["lsb_uv"] == pytest.approx(2 * 68.0e3 / 1024, rel=1e-3)
    assert [ranges[msel]["lifted"] for msel in (12, 13, 14, 15, 30, 31)] == [9, 9, 10, 11, 21, 21]


def test_range_checks_against_the_convert_codes(run):
    models = {corner: datasheet.model_run(run, corner) for corner in datasheet.CORNERS}
    checks = {(check["corner"], check["msel"]): check for check in datasheet.range_checks(run, models)}
    tt = checks[("tt", 31)]
    assert tt["code"] == 768
    assert tt["model_pct"] == pytest.approx(2.064, abs=0.001)
    assert tt["expected"] == pytest.approx(512 + 512 * 1.03 / 2.064, abs=0.1)
    assert tt["measured_pct"] == pytest.approx(1.03 * 512 / 256, rel=1e-6)
    assert checks[("ss_cold", 12)]["measured_pct"] == pytest.approx(1.03 * 512 / 103, rel=1e-6)


def test_range_check_without_a_code_fails(run):
    edit(run / "spec" / "convert" / "ff_hot_msel_12" / "post.log", "code = ", "")
    models = {corner: datasheet.model_run(run, corner) for corner in datasheet.CORNERS}
    with pytest.raises(datasheet.RunError, match="0 lines of code"):
        datasheet.range_checks(run, models)


# results of every row

RESULTS = """\
| Row | Worst | Where | Least | Greatest | Unit | Limit | Status | Source |
|---|---|---|---|---|---|---|---|---|
| ramp_code_error | 1.4175 | tt ramp_step=9 | 0.02589 | 1.4175 | LSB | at most 16 | met | schematic, V_DAC generator extracted |
| convert_code_error | 1 | ss_cold msel=31 | 0 | 1 | LSB | at most 16 | met | schematic, V_DAC generator extracted |
| comparator_window | 0.0002 | tt msel=12 | 0.0002 | 0.0002 | mV | at least 0 | met | schematic, V_DAC generator extracted |
| energy | 1.0547 | tt msel=31 | 1.0547 | 1.0547 | nJ | at most 2.5 | met | schematic, V_DAC generator extracted |
| snr | 46.19 | ss_cold | 46.19 | 48.03 | dB | at least 46 | met | model |
| snr_osr4 | 52.47 | ss_cold | 52.47 | 53.83 | dB | at least 54 | missed (stretch) | model |
| model_agreement | 1 | tt ramp_step=0 | 0 | 1 | LSB | at most 2 | met | model and schematic |
| pulse_nominal | 170.25 | tt | 170.25 | 170.25 | ns | at least 153, at most 187 | met | schematic |
| pulse_shortest | 55 | ss_cold | 44 | 55 | ns | at most 60 | met | schematic |
"""

DRAWN_RESULTS = """\
| Row | Worst | Where | Least | Greatest | Unit | Limit | Status | Source |
|---|---|---|---|---|---|---|---|---|
| vdacgen_settle | 34.5 | tt msel=31 | 34.5 | 34.5 | us | at most 50 | met | extracted |
| vdacgen_ratio | 0.05 | tt msel=31 | 0.05 | 0.05 | % | at most 0.5 | met | extracted |
"""


def test_row_results_known_answer(run, configurations, capsys):
    datasheet.print_results(datasheet.row_results(run, configurations["lerbridgeadc"]))
    assert capsys.readouterr().out == RESULTS
    datasheet.print_results(datasheet.row_results(run.parent / "vdacgen", configurations["vdacgen"]))
    assert capsys.readouterr().out == DRAWN_RESULTS


def test_not_measured_row_prints_its_text(run, configurations, capsys):
    stop_energy(run)
    datasheet.print_results(datasheet.row_results(run, configurations["lerbridgeadc"]))
    lines = capsys.readouterr().out.splitlines()
    row = lines.index("| energy |  |  |  |  | nJ | at most 2.5 | not measured "
                      "| schematic, V_DAC generator extracted |")
    assert lines[row + 1] == f"|   {ENERGY_STOPPED} |"
    assert len(lines) == len(RESULTS.splitlines()) + 1


def test_stretch_row_not_measured_prints_its_note(run, configurations, capsys):
    line = ("| SNR for a full-scale sine at OSR 4 (model), stretch goal | at least 54 | 52.47 | dB "
            "| ss_cold | 52.47 | 53.83 | missed (stretch) |")
    edit(run / "spec" / "table.md", line, "| SNR for a full-scale sine at OSR 4 (model), stretch goal "
         "| at least 54 |  | dB |  |  |  | not measured (stretch) |")
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["notes"] = ["stretch row snr_osr4, not measured: 1 of 3 runs gave no value: "
                                         "at ff_hot, no line 'snr_osr4_db = number' was printed (only: snr_db)"]
    (run / "report.json").write_text(json.dumps(report))
    datasheet.print_results(datasheet.row_results(run, configurations["lerbridgeadc"]))
    printed = capsys.readouterr().out
    assert ("| snr_osr4 |  |  |  |  | dB | at least 54 | not measured (stretch) | model |\n"
            "|   1 of 3 runs gave no value: at ff_hot, no line 'snr_osr4_db = number' was printed "
            "(only: snr_db) |\n") in printed


def test_failed_row_prints_its_text(run, configurations, capsys):
    text = "measured only at tt: a row needs a typical corner and two different extremes of process"
    edit_item(run, "pulse_nominal", status="fail", text=text, pending="known, to be given its reason")
    datasheet.print_results(datasheet.row_results(run, configurations["lerbridgeadc"]))
    assert (f"| pulse_nominal | 170.25 | tt | 170.25 | 170.25 | ns | at least 153, at most 187 | met "
            f"| schematic |\n|   {text} [open: known, to be given its reason] |\n") in capsys.readouterr().out


def test_pipe_in_a_text_is_escaped(run, configurations, capsys):
    stop_energy(run)
    edit_item(run, "energy", text="|code| printed twice")
    datasheet.print_results(datasheet.row_results(run, configurations["lerbridgeadc"]))
    assert "|   \\|code\\| printed twice |\n" in capsys.readouterr().out


def test_bench_without_runs(run, configurations, capsys):
    stop_energy(run)
    shutil.rmtree(run / "spec" / "energy")
    datasheet.print_results(datasheet.row_results(run, configurations["lerbridgeadc"]))
    assert "| energy |  |  |  |  | nJ | at most 2.5 | not measured | not run |\n" in capsys.readouterr().out

    shutil.rmtree(run / "spec" / "pulse")
    with pytest.raises(datasheet.RunError, match="no run folder for row pulse_nominal"):
        datasheet.row_results(run, configurations["lerbridgeadc"])


@pytest.mark.parametrize("change, message", [
    (lambda table: table.unlink(), "table.md: no such file"),
    (lambda table: table.write_text(""), "not signoff's table"),
    (lambda table: edit(table, "| Least | Greatest |", "| Greatest |"), "not signoff's table"),
    (lambda table: edit(table, "| 0.0002 | mV | tt msel=12 |", "| 0.0002 | mV |"), r"table.md:5: not a line of 8"),
    (lambda table: edit(table, "| 1.4175 | LSB |", "| 1.4175 LSB |"), r"table.md:3: not a line of 8"),
    (lambda table: edit(table, "\\|code - nominal code\\|", "|code - nominal code|"), r"table.md:3: not a line"),
    (lambda table: edit(table, "| comparator_window |", "| comparator window |"),
     "no row of .* is about 'comparator window'"),
    (lambda table: edit(table, ENERGY_LINE + "\n", ""), "no line for row energy"),
    (lambda table: edit(table, ENERGY_LINE + "\n", ENERGY_LINE + "\n" + ENERGY_LINE + "\n"),
     "two lines of row energy"),
    (lambda table: edit(table, "| met |\n| SNR", "| met |\n\n| SNR"), r"table.md:7: not a line"),
])
def test_garbled_table_fails(run, configurations, change, message):
    change(run / "spec" / "table.md")
    with pytest.raises(datasheet.RunError, match=message):
        datasheet.row_results(run, configurations["lerbridgeadc"])


def drop_item(name):
    def change(report):
        report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                             if item["name"] != name]
    return change


def drop_text(report):
    del report["checks"]["spec"]["items"][2]["text"]


@pytest.mark.parametrize("change, message", [
    (lambda report: report["checks"].pop("spec"), "no checks.spec.items"),
    (lambda report: report["checks"]["spec"].pop("items"), "no checks.spec.items"),
    (drop_text, "a spec item without name, status and text"),
    (drop_item("convert_code_error"), "no spec item for row convert_code_error"),
    (lambda report: report["checks"]["spec"].update(notes="stretch row"), "not a list of lines"),
])
def test_garbled_report_fails(run, configurations, change, message):
    path = run / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))
    with pytest.raises(datasheet.RunError, match=message):
        datasheet.row_results(run, configurations["lerbridgeadc"])


def test_report_that_is_no_json_fails(run, configurations):
    (run / "report.json").write_text('{"checks": ')
    with pytest.raises(datasheet.RunError, match="report.json"):
        datasheet.row_results(run, configurations["lerbridgeadc"])


def test_not_measured_row_without_text_fails(run, configurations):
    stop_energy(run)
    edit_item(run, "energy", text="")
    with pytest.raises(datasheet.RunError, match="no text for row energy, not measured"):
        datasheet.row_results(run, configurations["lerbridgeadc"])


# area and energy

def test_controller_area_known_answer(run):
    area = datasheet.controller_area(run)
    assert area["width_um"] == pytest.approx(150.0)
    assert area["height_um"] == pytest.approx(120.0)
    assert area["die_um2"] == pytest.approx(18000.0)
    assert area["cells_um2"] == pytest.approx(9000.0)


def test_controller_area_without_units_fails(run):
    edit(run / "spec" / "flow" / "tt" / "5_2_route.log", "Units:", "Unit:")
    with pytest.raises(datasheet.RunError, match="no units"):
        datasheet.controller_area(run)


def test_energy_known_answer(run):
    assert datasheet.energy_of(run) == {"energy_nj": 1.0547, "energy_analog_nj": 0.9015,
                                        "energy_controller_nj": 0.1532, "code": 766,
                                        "conversion_us": 50.546}


def test_energy_without_its_figure_fails(run):
    (run / "spec" / "energy" / "tt_msel_31" / "command.log").write_text("energy: ngspice failed\n")
    with pytest.raises(datasheet.RunError, match="0 lines of energy_nj"):
        datasheet.energy_of(run)


# run and plots

def test_plots_written(run, tmp_path, capsys, configurations):
    out = tmp_path / "doc"
    assert datasheet.main([str(run), "--out", str(out), "--lef", str(CASES / "cells.lef")]) == 0
    for name in ("datasheet_ramp.png", "datasheet_pulse.png", "datasheet_spectrum.png"):
        assert png_size(out / name) == (600, 400)
        assert (out / name).stat().st_size < 80_000
    printed = capsys.readouterr().out
    assert f"plots from the signoff run in {run}" in printed
    assert f"\nlerbridgeadc, signoff run in {run}: SIGNOFF PASS\n" + RESULTS in printed
    assert f"\nvdacgen, signoff run in {run.parent / 'vdacgen'}: SIGNOFF PASS\n" + DRAWN_RESULTS in printed
    assert "energy: 1.055 nJ (0.9015 nJ analog, 0.1532 nJ controller), code 766" in printed


def test_stopped_runs_still_give_the_plots(run, tmp_path, capsys, configurations):
    stop_energy(run)
    (run / "spec" / "ramp" / "tt_ramp_step_7" / "command.log").write_text("ramp: ngspice failed\n")
    out = tmp_path / "doc"
    assert datasheet.main([str(run), "--out", str(out), "--lef", str(CASES / "cells.lef")]) == 0
    assert png_size(out / "datasheet_ramp.png") == (600, 400)
    assert f"|   {ENERGY_STOPPED} |" in capsys.readouterr().out


@pytest.mark.parametrize("remove", ["report.json", "spec/table.md", "spec/pulse/tt/run.log",
                                    "spec/model/ss_cold/sine_codes.txt",
                                    "spec/flow/tt/5_2_route.log",
                                    "spec/energy/tt_msel_31/command.log",
                                    "spec/ramp/tt_ramp_step_4/command.log",
                                    "spec/convert/tt_msel_12/cells.spice",
                                    "../vdacgen/spec/table.md", "../vdacgen/report.json"])
def test_missing_run_input_stops(run, tmp_path, remove, capsys, configurations):
    (run / remove).unlink()
    out = tmp_path / "doc"
    assert datasheet.main([str(run), "--out", str(out), "--lef", str(CASES / "cells.lef")]) == 1
    assert remove.split("/")[-1] in capsys.readouterr().err
    assert not out.exists()


def test_report_without_a_verdict_stops(run, tmp_path, capsys, configurations):
    path = run.parent / "vdacgen" / "report.json"
    report = json.loads(path.read_text())
    del report["verdict"]
    path.write_text(json.dumps(report))
    assert datasheet.main([str(run), "--out", str(tmp_path / "doc"), "--lef", str(CASES / "cells.lef")]) == 1
    assert "no verdict" in capsys.readouterr().err


def test_missing_run_folder_stops(tmp_path, capsys):
    assert datasheet.main([str(tmp_path / "none"), "--out", str(tmp_path / "doc")]) == 1
    assert "no such run folder" in capsys.readouterr().err


def test_run_label_names_the_commit(tmp_path):
    git = ["git", "-C", str(tmp_path), "-c", "user.name=test", "-c", "user.email=test@localhost"]
    subprocess.run(git + ["init", "-q"], check=True)
    (tmp_path / "deck.sp").write_text("title\n.end\n")
    subprocess.run(git + ["add", "deck.sp"], check=True)
    subprocess.run(git + ["commit", "-q", "-m", "deck"], check=True)
    head = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          check=True).stdout.strip()
    run = tmp_path / "build" / "signoff" / "lerbridgeadc"
    run.mkdir(parents=True)

    digest = hashlib.sha256(b"title\n.end\n").hexdigest()
    report = {"inputs": {"deck.sp": digest, "build/rtl/x.vvp": "0" * 64}}
    assert datasheet.run_label(run, report) == f"signoff run of commit {head}"
    report["inputs"]["deck.sp"] = "0" * 64
    assert datasheet.run_label(run, report) == f"signoff run in {run}, sources changed from commit {head}"


# tables

def test_lift_table_with_a_missing_range_fails(tmp_path):
    text = (ROOT / "rtl" / "bdc_ctrl.sv").read_text()
    assert "5'd20:   lifted = 5'd14;" in text
    (tmp_path / "ctrl.sv").write_text(text.replace("5'd20:   lifted = 5'd14;", ""))
    with pytest.raises(datasheet.RunError, match="MSEL 20"):
        datasheet.lift_table(tmp_path / "ctrl.sv")


def test_area_known_answer():
    standard = datasheet.standard_cells(CASES / "cells.lef")
    assert standard == {"sg13g2_buf_1": pytest.approx(7.2576)}
    rows, fill = datasheet.area_estimate(CASES / "spice", "bdc_top", 208.0, standard)
    assert fill == pytest.approx(2.0)
    found = {row["cell"]: row for row in rows}
    assert found["bdc_vdacgen"]["area_um2"] == pytest.approx(208.0)
    assert found["block"]["count"] == 2
    assert found["block"]["devices_um2"] == pytest.approx(54.0)
    assert found["block"]["area_um2"] == pytest.approx(108.0)
    assert found["sg13g2_buf_1"]["area_um2"] == pytest.approx(7.2576)


def test_area_of_unknown_device_fails(tmp_path):
    text = (CASES / "spice" / "cells.spice").read_text()
    (tmp_path / "cells.spice").write_text(text.replace("cap_cmim w=5u", "mystery_cap w=5u"))
    with pytest.raises(datasheet.RunError, match="mystery_cap"):
        datasheet.area_estimate(tmp_path, "bdc_top", 208.0, {"sg13g2_buf_1": 7.2576})


def test_drawn_area_missing_fails(run):
    report = run.parent / "vdacgen" / "report.json"
    report.write_text(json.dumps({"checks": {}, "figures": {}}))
    with pytest.raises(datasheet.RunError, match="area_um2"):
        datasheet.drawn_area_of(run.parent / "vdacgen")
