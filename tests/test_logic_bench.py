"""Tests of the logic bench's log reader and of the model's parameter file."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))
import logic_bench  # noqa: E402


def log(checks, failures, unknowns, fail_lines):
    lines = ["model: 5 parameters from tests/cases/logic/quiet.params"]
    lines += [f"FAIL at {100 * n} ns: DATA 3 for input 4.5" for n in range(fail_lines)]
    lines.append(f"logic testbench: {checks} checks, {failures} failures, {unknowns} reset unknowns")
    return "\n".join(lines) + "\n"


def test_known_answer():
    assert logic_bench.figures(log(120, 2, 3, 2)) == {"failures": 2, "reset_unknowns": 3}
    assert logic_bench.figures(log(120, 0, 0, 0)) == {"failures": 0, "reset_unknowns": 0}
    assert logic_bench.figures(log(7, 0, 95, 0)) == {"failures": 0, "reset_unknowns": 95}


@pytest.mark.parametrize("text", [
    "",
    "logic testbench: 120 checks, x failures, 0 reset unknowns\n",
    "logic testbench: 120 checks, 0 failures\n",
    log(120, 0, 0, 0) + log(120, 0, 0, 0),
    log(120, 1, 0, 0),
    log(120, 0, 0, 1),
    log(0, 0, 0, 0),
])
def test_garbled_log_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figures(text)


def test_compile_error_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_bench, "SOURCES", logic_bench.SOURCES + ["tests/logic/missing.sv"])
    assert logic_bench.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_case_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_bench, "CASES", str(tmp_path / "no_cases"))
    assert logic_bench.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    program = tmp_path_factory.mktemp("model") / "bdc_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), "model/bdc_model.sv"], cwd=ROOT, check=True)
    return program


def read(model, folder, text):
    path = folder / "model.params"
    path.write_text(text)
    return subprocess.run(["vvp", "-n", str(model), f"+params={path}"], capture_output=True, text=True)


def test_parameter_file_read(model, tmp_path):
    run = read(model, tmp_path, "# block figures\nc_bridge 19.7e-15  # doubled\n\n"
                                "c_unary.p.7 4.3e-13\nc_bit.n.10 1.6e-13\nc_sample.n 4e-12\nseed 5\n")
    assert run.returncode == 0
    assert "model: 5 parameters from" in run.stdout


@pytest.mark.parametrize("text", [
    "c_bridge 2e-14x\n",
    "c_brdge 2e-14\n",
    "c_unit\n",
    "c_unit 1e-14 1e-14\n",
    "c_unary.p.31 4e-13\n",
    "c_unary.q.3 4e-13\n",
    "c_bit.p 1e-14\n",
    "c_bit.p.1x 1e-14\n",
    "c_bridge.p.0 1e-14\n",
    "seed 1.5\n",
])
def test_garbled_parameter_file_fails(model, tmp_path, text):
    assert read(model, tmp_path, text).returncode != 0


def test_missing_parameter_file_fails(model, tmp_path):
    run = subprocess.run(["vvp", "-n", str(model), f"+params={tmp_path / 'none.params'}"],
                         capture_output=True, text=True)
    assert run.returncode != 0
