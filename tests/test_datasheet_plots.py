"""Known-answer tests of the datasheet plots and tables."""

import hashlib
import json
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots as datasheet  # noqa: E402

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
    points, source = datasheet.ramp_points(run)
    assert len(points) == 16
    assert source == "schematic with bdc_vdacgen extracted"

    first, last = points[0], points[-1]
    assert first["imbalance"] == pytest.approx(-0.02)
    assert first["nominal"] == pytest.approx(14.9126, abs=1e-4)
    assert first["code"] == 14
    assert first["error"] == pytest.approx(-0.9126, abs=1e-4)
    assert last["nominal"] == pytest.approx(1009.0874, abs=1e-4)
    assert last["error"] == pytest.approx(-1.0874, abs=1e-4)
    assert points[2]["error"] == pytest.approx(0.5307, abs=1e-4)
    assert all(point["model_error"] is None for point in points)


def test_missing_ramp_point_fails(run):
    shutil.rmtree(run / "spec" / "ramp" / "tt_ramp_step_5")
    with pytest.raises(datasheet.RunError, match="ramp step 5"):
        datasheet.ramp_points(run)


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


def test_model_series_needs_every_point(run):
    folders = sorted((run / "spec" / "ramp").iterdir())
    for index, folder in enumerate(folders):
        with open(folder / "command.log", "a") as stream:
            stream.write(f"model_error_lsb = {index % 3}\n")
    points, _ = datasheet.ramp_points(run)
    assert sorted(point["model_error"] for point in points)[-1] == 2

    edit(folders[0] / "command.log", "model_error_lsb", "model_code")
    with pytest.raises(datasheet.RunError, match="model_error_lsb at 15 of 16"):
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


# run and plots

def test_plots_written(run, tmp_path, capsys):
    out = tmp_path / "doc"
    assert datasheet.main([str(run), "--out", str(out), "--lef", str(CASES / "cells.lef")]) == 0
    for name in ("datasheet_ramp.png", "datasheet_pulse.png"):
        assert png_size(out / name) == (600, 400)
        assert (out / name).stat().st_size < 60_000
    assert f"signoff run in {run}" in capsys.readouterr().out


@pytest.mark.parametrize("remove", ["report.json", "spec/values.csv", "spec/pulse/tt/run.log"])
def test_missing_run_input_stops(run, tmp_path, remove, capsys):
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

def test_msel_ranges_known_answer():
    lifted = datasheet.lift_table()
    ranges = {row["msel"]: row for row in datasheet.msel_ranges(lifted)}
    assert sorted(ranges) == list(range(12, 32))
    assert ranges[31]["range_pct"] == pytest.approx(2.06, abs=0.005)
    assert ranges[31]["range_mv"] == pytest.approx(68, abs=0.5)
    assert ranges[12]["range_pct"] == pytest.approx(5.09, abs=0.005)
    assert ranges[31]["lsb_uv"] == pytest.approx(2 * 68e3 / 1024, rel=0.01)
    assert [ranges[msel]["lifted"] for msel in (12, 13, 14, 15, 30, 31)] == [9, 9, 10, 11, 21, 21]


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
