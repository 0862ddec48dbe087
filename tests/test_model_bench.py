"""Tests of the model bench's measurement code."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "benches"))
from model import blocks, conversions, netlist  # noqa: E402

BOLTZMANN = 1.380649e-23


# SNR and accumulation

def test_snr_of_quantised_sine():
    sine = conversions.sine_positions(1024, 13, 500.0)
    samples = np.round(sine)
    # the rounding error's own power, near 1/12 LSB squared
    expected = 10 * math.log10(500.0 ** 2 / 2 / np.mean((samples - sine) ** 2))
    assert conversions.snr_db(samples, 13) == pytest.approx(expected, abs=0.1)
    assert conversions.snr_db(samples, 13) == pytest.approx(10 * math.log10(500.0 ** 2 / 2 * 12), abs=1.0)


def test_snr_of_sine_with_known_noise():
    generator = np.random.default_rng(7)
    sine = conversions.sine_positions(1024, 13, 100.0)
    noise = generator.normal(0.0, 2.0, sine.size)
    samples = sine + noise
    expected = 10 * math.log10(100.0 ** 2 / 2 / np.mean((noise - noise.mean()) ** 2))
    assert conversions.snr_db(samples, 13) == pytest.approx(expected, abs=0.1)

    # four conversions summed: the signal adds in amplitude, the noise in power
    summed = conversions.snr_db(conversions.accumulated(samples, 4), 13)
    assert summed - conversions.snr_db(samples, 13) == pytest.approx(6.0, abs=0.8)


@pytest.mark.parametrize("count, cycles", [(1024, 16), (1024, 0), (1024, 600)])
def test_incoherent_sine_fails(count, cycles):
    with pytest.raises(conversions.ModelError):
        conversions.snr_db(np.ones(count), cycles)


def test_snr_without_noise_fails():
    with pytest.raises(conversions.ModelError):
        conversions.snr_db(conversions.sine_positions(1024, 13, 100.0), 13)


def test_accumulated():
    assert conversions.accumulated([1, 2, 3, 4, 5, 6, 7, 8], 4).tolist() == [10, 26]
    with pytest.raises(conversions.ModelError):
        conversions.accumulated([1, 2, 3, 4, 5, 6], 4)


# parameter file

def bench_values():
    values = {}
    for line in (CASES / "tt.params").read_text().splitlines():
        name, value = line.split("#")[0].split()
        values[name] = float(value)
    return values


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    program = tmp_path_factory.mktemp("model") / "bdc_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), "model/bdc_model.sv"], cwd=ROOT, check=True)
    return program


def test_model_reads_every_parameter_written(model, tmp_path):
    values = bench_values()
    path = tmp_path / "model.params"
    conversions.write_parameters(path, values, {"sample_noise": "V rms on each Y"})
    run = subprocess.run(["vvp", "-n", str(model), f"+params={path}"], capture_output=True, text=True)
    assert run.returncode == 0
    assert f"model: {len(values)} parameters from" in run.stdout


def test_written_values_keep_nine_digits(tmp_path):
    path = tmp_path / "model.params"
    conversions.write_parameters(path, {"c_bridge": 9.85175e-15, "seed": 1}, {"c_bridge": "F"})
    assert path.read_text() == "c_bridge 9.85175e-15  # F\nseed 1\n"


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "1e-15"])
def test_writer_refuses_a_value_that_is_no_number(tmp_path, value):
    with pytest.raises(conversions.ModelError):
        conversions.write_parameters(tmp_path / "model.params", {"c_unit": value})


def test_conversion_with_the_bench_parameters(tmp_path):
    path = tmp_path / "model.params"
    conversions.write_parameters(path, bench_values() | {name: 0.0 for name in conversions.NOISE_NAMES})
    codes = conversions.convert(tmp_path, "ramp", [-0.02, 0.0, 0.02], path, 3.17)
    assert codes[1] == 512
    assert codes[0] == pytest.approx(15, abs=8)
    assert codes[2] == pytest.approx(1009, abs=8)


def test_garbled_parameter_file_stops_the_conversion(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("c_unit 9.775e-15\nc_brigde 9.85e-15\n")
    with pytest.raises(conversions.ModelError):
        conversions.convert(tmp_path, "ramp", [0.0], path, 3.17)


# codes of a model run

def test_codes_of_a_clean_log():
    log = (CASES / "summary.log").read_text()
    assert conversions.codes_of(log, CASES / "codes.txt", 3) == [511, 552, 590]


@pytest.mark.parametrize("log, codes, expected", [
    ("", "codes.txt", 3),
    ("model bench: 3 conversions, 0 sequence errors\n", "codes.txt", 3),
    ("model bench: 3 conversions, 0 sequence errors, 0 window misses\n" * 2, "codes.txt", 3),
    ("model bench: 2 conversions, 0 sequence errors, 0 window misses\n", "codes.txt", 3),
    ("model bench: 3 conversions, 1 sequence errors, 0 window misses\n", "codes.txt", 3),
    ("model bench: 3 conversions, 0 sequence errors, 4 window misses\n", "codes.txt", 3),
    ("model bench: 3 conversions, 0 sequence errors, 0 window misses\n", "garbled_codes.txt", 3),
    ("model bench: 3 conversions, 0 sequence errors, 0 window misses\n", "missing_codes.txt", 3),
    ("model bench: 4 conversions, 0 sequence errors, 0 window misses\n", "codes.txt", 4),
])
def test_codes_of_a_garbled_or_missing_log_fails(log, codes, expected):
    with pytest.raises(conversions.ModelError):
        conversions.codes_of(log, CASES / codes, expected)


# noise integration

def rc_density(resistance, capacitance, temperature=300.0):
    frequency = np.logspace(1, 11, 401)
    corner = 1 / (2 * math.pi * resistance * capacitance)
    density = np.sqrt(4 * BOLTZMANN * temperature * resistance) / np.sqrt(1 + (frequency / corner) ** 2)
    return frequency, density


def test_white_density_integrates_to_its_bandwidth():
    frequency = np.logspace(3, 9, 241)
    density = np.full_like(frequency, 10e-9)
    assert blocks.integrated(frequency, density) == pytest.approx(10e-9 * math.sqrt(1e9 - 1e3), rel=1e-3)


def test_rc_density_integrates_to_kt_over_c():
    kt_c = math.sqrt(BOLTZMANN * 300.0 / 4e-12)
    assert blocks.integrated(*rc_density(1e3, 4e-12)) == pytest.approx(kt_c, rel=0.01)
    assert blocks.plateau_noise(*rc_density(1e3, 4e-12)) == pytest.approx(kt_c, rel=0.02)


def test_plateau_without_a_pole_fails():
    frequency = np.logspace(1, 9, 161)
    with pytest.raises(blocks.SimulationError):
        blocks.plateau_noise(frequency, np.full_like(frequency, 1e-8))


def test_window_noise_of_a_white_density():
    frequency = np.logspace(1, 12, 2201)
    density = np.full_like(frequency, 20e-9)
    window = 40e-9
    assert blocks.window_noise(frequency, density, window) == pytest.approx(20e-9 / math.sqrt(2 * window), rel=0.02)


def test_spectrum_refuses_negative_density(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency onoise_spectrum\n10 1e-8\n100 -1e-9\n1000 1e-9\n")
    with pytest.raises(blocks.SimulationError):
        blocks.spectrum(path, "onoise_spectrum")


# .noise summary check

@pytest.fixture
def instances():
    found = netlist.read(CASES / "cells.spice")
    return {"xsam": found["sampler_part"], "xgen": found["generator_part"]}


REQUIRED = [("xsam", "yp", "inputp"), ("xgen", "vex", "sample_mid"), ("", "rbridge1")]


def test_noise_check_counts_the_listed_devices(instances):
    log = (CASES / "noise_summary.log").read_text()
    assert blocks.check_noise(log, instances, REQUIRED) == 3


@pytest.mark.parametrize("old, new", [
    ("nsg13_hv_nmos_idid = 1.8e-05", "nsg13_hv_nmos_idid = 0.0e+00"),
    ("nsg13_hv_nmos_rgate = 1.0e-09", "nsg13_hv_nmos_rgate = -1.0e-09"),
    ("nr1_body thermal noise = 2.0e-05", "nr1_body thermal noise = nan"),
    ("onoise_total_rbridge1_thermal = 1.7e-05", "onoise_total_rbridge2_thermal = 1.7e-05"),
    ("onoise_total_", "inoise_total_"),
])
def test_noise_check_fails(instances, old, new):
    log = (CASES / "noise_summary.log").read_text()
    assert old in log
    with pytest.raises(blocks.SimulationError):
        blocks.check_noise(log.replace(old, new), instances, REQUIRED)


def test_noise_check_needs_the_listed_switch(instances):
    log = (CASES / "noise_summary.log").read_text()
    with pytest.raises(netlist.NetlistError):
        blocks.check_noise(log, instances, [("xsam", "yp", "vss")])


# comparator window and crossings

def test_crossing_is_interpolated():
    time = np.linspace(0, 10e-9, 11)
    signal = np.linspace(0, 1.0, 11)
    assert blocks.first_crossing(time, signal, 0.55, True, 0.0) == pytest.approx(5.5e-9)
    assert blocks.first_crossing(time, signal[::-1], 0.55, False, 0.0) == pytest.approx(4.5e-9)


def test_swapped_edge_finds_no_crossing():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(blocks.SimulationError):
        blocks.first_crossing(time, np.linspace(0, 1.0, 11), 0.55, False, 0.0)


def decision(latch_falls, trip):
    """A decision at 1.2 V: the integrators rise from the clock at 20 ns, the latch node falls
    at latch_falls and the done inverter trips at trip."""
    time = np.arange(0, 200e-9, 0.1e-9)
    clock = 20e-9
    integrators = np.clip((time - clock) / 40e-9, 0, 1) * 0.5
    win = np.where(time < latch_falls, 1.2, 0.0)
    done = np.where(time < trip, 0.0, 1.2)
    return {"time": time, "done_p": done, "done_n": np.zeros_like(time), "integ_p": integrators * 0.99,
            "integ_n": integrators * 1.01, "win_p": win, "win_n": np.full_like(time, 1.2)}, clock


def test_decision_window():
    columns, clock = decision(latch_falls=50e-9, trip=60e-9)
    found = blocks.decision_window(columns, 1.2, clock)
    assert found["preamp_window"] == pytest.approx(38e-9, abs=0.5e-9)
    assert found["latch_window"] == pytest.approx(10e-9, abs=0.5e-9)
    assert found["gain"] == pytest.approx(0.02 * 0.5 / blocks.COMPARATOR_STEP, rel=0.05)


def test_decision_window_with_swapped_edges_fails():
    columns, clock = decision(latch_falls=70e-9, trip=60e-9)
    with pytest.raises(blocks.SimulationError):
        blocks.decision_window(columns, 1.2, clock)


# comparator state

def test_comparator_state_takes_the_last_row():
    columns = {"time": np.array([0.0, 1e-9, 2e-9]), "v(xcmp.tail)": np.array([0.09, 0.2, 0.333]),
               "v(xcmp.win_p)": np.full(3, 1.2)}
    assert blocks.comparator_state(columns, ["tail", "win_p"]) == ".ic v(xcmp.tail)=0.333 v(xcmp.win_p)=1.2"


@pytest.mark.parametrize("nodes", [[], ["tail", "tail_a"]])
def test_comparator_state_needs_every_node(nodes):
    columns = {"time": np.array([0.0, 1e-9, 2e-9]), "v(xcmp.tail)": np.array([0.09, 0.2, 0.333])}
    with pytest.raises(blocks.SimulationError):
        blocks.comparator_state(columns, nodes)
