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


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASES, tmp_path / "signoff")
    return tmp_path / "signoff" / "lerbridgeadc"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def png_size(path):
    with open(path, "rb") as stream:
        header = stream.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# ramp

def test_ramp_points_known_answer(run):
    points, source, stopped = datasheet.ramp_points(run)
    assert len(points) == 16
    assert stopped == []
    assert source == "schematic with bdc_vdacgen extracted"

    first, last = points[0], points[-1]
    assert first["imbalance"] == pytest.approx(-0.02)
    assert first["nominal"] == pytest.approx(14.9126, abs=1e-4)
    assert first["code"] == 14
    assert first["error"] == pytest.approx(-0.9126, abs=1e-4)
    assert last["nominal"] == pytest.approx(1009.0874, abs=1e-4)
    assert last["error"] == pytest.approx(-1.0874, abs=1e-4)
    assert points[2]["error"] == pytest.approx(0.5307, abs=1e-4)
    assert [point["model_code"] - point["code"] for point in points[:4]] == [-1, 0, 1, -1]
    assert first["model_error"] == pytest.approx(-1.9126, abs=1e-4)


def test_missing_ramp_point_fails(run):
    shutil.rmtree(run / "spec" / "ramp" / "tt_ramp_step_5")
    with pytest.raises(datasheet.RunError, match="ramp step 5"):
        datasheet.ramp_points(run)


def test_stopped_ramp_point_is_left_out(run):
    folder = run / "spec" / "ramp" / "tt_ramp_step_1"
    (folder / "command.log").write_text(f"ramp: ngspice failed, see {folder / 'ramp.log'}\n")
    (folder / "ramp.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 9.48e-06\n")
    points, _, stopped = datasheet.ramp_points(run)
    assert len(points) == 15
    assert stopped == [(1, pytest.approx(-0.02 + 0.04 / 15), "doAnalyses: TRAN:  Timestep too small; time = 9.48e-06")]


def test_missing_ramp_figure_fails(run):
    edit(run / "spec" / "ramp" / "tt_ramp_step_3" / "command.log", "code = ", "cod = ")
    with pytest.raises(datasheet.RunError, match="0 lines of code"):
        datasheet.ramp_points(run)


@pytest.mark.parametrize("old, new, message", [
    ("code = 14", "code = 24", "error printed"),
    ("code = 14", "code = nan", "code is nan"),
    ("imbalance_pct = -2", "imbalance_pct = 2", "imbalance"),
])
def test_garbled_ramp_point_fails(run, old, new, message):
    edit(run / "spec" / "ramp" / "tt_ramp_step_0" / "command.log", old, new)
    with pytest.raises(datasheet.RunError, match=message):
        datasheet.ramp_points(run)


def test_ramp_point_against_values_csv(run):
    edit(run / "spec" / "values.csv", "tt ramp_step=0,0.912621", "tt ramp_step=0,1.912621")
    with pytest.raises(datasheet.RunError, match="values.csv"):
        datasheet.ramp_points(run)


def test_run_before_the_model_has_no_model_codes(run):
    for folder in (run / "spec" / "ramp").iterdir():
        path = folder / "command.log"
        path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                                if not line.startswith("model_")))
    points, _, _ = datasheet.ramp_points(run)
    assert all(point["model_code"] is None for point in points)


def test_model_code_at_every_point_or_none(run):
    path = run / "spec" / "ramp" / "tt_ramp_step_6" / "command.log"
    path.write_text(path.read_text().replace("model_code", "model_cod"))
    with pytest.raises(datasheet.RunError, match="0 lines of model_code"):
        datasheet.ramp_points(run)


def test_model_code_against_its_error(run):
    edit(run / "spec" / "ramp" / "tt_ramp_step_0" / "command.log", "model_error_lsb = 1",
         "model_error_lsb = 2")
    with pytest.raises(datasheet.RunError, match="model error"):
        datasheet.ramp_points(run)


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


def test_zero_pulse_fails(run):
    edit(run / "spec" / "pulse" / "ff_hot" / "run.log", "4.4000000000e+01", "0")
    with pytest.raises(datasheet.RunError, match="width_min_ns is 0"):
        datasheet.pulse_widths(run)


def test_pulse_against_values_csv(run):
    edit(run / "spec" / "values.csv", "pulse_longest,ss_cold,440.0", "pulse_longest,ss_cold,404.0")
    with pytest.raises(datasheet.RunError, match="pulse_longest at ss_cold"):
        datasheet.pulse_widths(run)


# model bench

def test_spectrum_known_answer():
    index = np.arange(1024)
    sine = 512 + 256 * np.sin(2 * np.pi * 13 * index / 1024)
    noise = np.random.default_rng(1).normal(0.0, 2.0, index.size)
    decibels, snr = datasheet.spectrum(sine + noise, 13)
    # half of full scale is 6.02 dB down
    assert decibels[13] == pytest.approx(-6.02, abs=0.05)
    expected = 10 * math.log10(256 ** 2 / 2 / np.var(noise))
    assert snr == pytest.approx(expected, abs=0.1)
    assert snr == pytest.approx(conversions.snr_db(sine + noise, 13), abs=1e-9)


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


@pytest.mark.parametrize("old, new, message", [
    ("snr_db = 47.26", "snr_db = 49.26", "the codes give"),
    ("snr_osr4_db = 53.47", "snr_osr4_db = 50.47", "the codes give"),
    ("snr_db = 47.26", "snr_db = fast", "snr_db is fast"),
])
def test_model_run_with_a_wrong_figure_fails(run, old, new, message):
    edit(run / "spec" / "model" / "tt" / "command.log", old, new)
    with pytest.raises(datasheet.RunError, match=message):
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

@pytest.fixture
def configurations(monkeypatch):
    found = {name: CASES / f"{name}.toml" for name in ("lerbridgeadc", "vdacgen")}
    monkeypatch.setattr(datasheet, "CONFIGURATIONS", found)
    return found


def test_row_results_known_answer(run, configurations):
    results = {result["row"]["name"]: result
               for result in datasheet.row_results(run, configurations["lerbridgeadc"])}
    assert results["ramp_code_error"]["corners"] == {"tt": pytest.approx(1.41748, abs=1e-6)}
    assert results["ramp_code_error"]["runs"] == 16
    assert results["model_agreement"]["corners"] == {"tt": 1}
    assert results["model_agreement"]["source"] == "model and schematic"
    assert results["comparator_window"]["corners"] == {"tt": 0.0002, "ss_cold": 0.0002,
                                                       "ff_hot": 0.0002}
    assert results["convert_code_error"]["corners"]["ff_hot"] == 1
    assert results["convert_code_error"]["source"] == "schematic, V_DAC generator extracted"
    assert results["snr"]["corners"] == {"tt": 47.26, "ss_cold": 46.19, "ff_hot": 48.03}
    assert results["snr"]["source"] == "model"
    assert results["snr_osr4"]["status"] == "fail"
    assert results["pulse_shortest"]["corners"] == {"tt": 50.5, "ss_cold": 55.0, "ff_hot": 44.0}
    assert results["pulse_shortest"]["source"] == "schematic"
    assert results["energy"]["status"] == "pass"

    drawn = datasheet.row_results(run.parent / "vdacgen", configurations["vdacgen"])
    assert drawn[0]["corners"] == {"tt": 34.5}
    assert drawn[0]["source"] == "extracted"


def test_stopped_run_is_counted(run, configurations):
    folder = run / "spec" / "convert" / "tt_msel_12"
    (folder / "post.log").unlink()
    (folder / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 9.47e-06\n")
    results = {result["row"]["name"]: result
               for result in datasheet.row_results(run, configurations["lerbridgeadc"])}
    window = results["comparator_window"]
    assert window["stops"] == [("tt msel=12", "doAnalyses: TRAN:  Timestep too small; time = 9.47e-06")]
    assert window["corners"]["tt"] == 0.0002
    assert "1 of 6 runs stopped" in datasheet.met_text(window)


@pytest.mark.parametrize("change, message", [
    (lambda run: shutil.rmtree(run / "spec" / "convert" / "ss_cold_msel_31"), "no such run folder"),
    (lambda run: edit(run / "spec" / "convert" / "tt_msel_12" / "post.log", "vz_margin_mv",
                      "vz_margin"), "no vz_margin_mv printed"),
    (lambda run: edit(run / "spec" / "convert" / "tt_msel_12" / "post.log", "0.0002", "nan"),
     "not finite"),
    (lambda run: edit(run / "spec" / "energy" / "tt_msel_31" / "command.log", "1.0547", "1.547"),
     "in the report"),
])
def test_garbled_row_fails(run, configurations, change, message):
    change(run)
    with pytest.raises(datasheet.RunError, match=message):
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


# run and plots

def test_plots_written(run, tmp_path, capsys, configurations):
    out = tmp_path / "doc"
    assert datasheet.main([str(run), "--out", str(out), "--lef", str(CASES / "cells.lef")]) == 0
    for name in ("datasheet_ramp.png", "datasheet_pulse.png", "datasheet_spectrum.png"):
        assert png_size(out / name) == (600, 400)
        assert (out / name).stat().st_size < 80_000
    printed = capsys.readouterr().out
    assert f"signoff run in {run}" in printed
    assert "| snr | 47.26 | 46.19 | 48.03 | at least 46 dB |" in printed
    assert "energy from the run: 1.055 nJ (0.9015 nJ analog, 0.1532 nJ controller)" in printed


@pytest.mark.parametrize("remove", ["report.json", "spec/values.csv", "spec/pulse/tt/run.log",
                                    "spec/model/ss_cold/sine_codes.txt",
                                    "spec/flow/tt/5_2_route.log"])
def test_missing_run_input_stops(run, tmp_path, remove, capsys, configurations):
    (run / remove).unlink()
    out = tmp_path / "doc"
    assert datasheet.main([str(run), "--out", str(out), "--lef", str(CASES / "cells.lef")]) == 1
    assert remove.split("/")[-1] in capsys.readouterr().err
    assert not out.exists()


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


def test_energy_from_its_own_log(run, tmp_path):
    log = tmp_path / "command.log"
    log.write_text("energy_analog_nj = 0.9\nenergy_controller_nj = 0.2\nenergy_nj = 1.1\n"
                   "code = 766\nconversion_us = 50.5\n")
    assert datasheet.energy_of(run, log)["energy_nj"] == pytest.approx(1.1)
    (run / "spec" / "energy" / "tt_msel_31" / "command.log").write_text("energy: ngspice failed\n")
    assert datasheet.energy_of(run, log)["energy_controller_nj"] == pytest.approx(0.2)
    with pytest.raises(datasheet.RunError, match="0 lines of energy_nj"):
        datasheet.energy_of(run)
