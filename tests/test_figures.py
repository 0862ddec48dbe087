"""Known-answer tests of the bench figures."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import decks  # noqa: E402
import figures  # noqa: E402
import ramp  # noqa: E402

VDD = 1.2
STEP = 1e-9


def write(folder, name, columns):
    names = list(columns)
    table = np.column_stack([columns[key] for key in names])
    path = Path(folder) / name
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, table)
    return path


def step(time, at, low=0.0, high=VDD):
    return np.where(time >= at, high, low)


def conversion(time, code, done_at, columns=None):
    columns = dict(columns or {})
    columns["time"] = time
    columns["vdd"] = np.full_like(time, VDD)
    columns["done"] = step(time, done_at)
    for bit in range(10):
        columns[f"data{bit}"] = step(time, done_at) * ((code >> bit) & 1)
    return columns


def two(time, first, second):
    columns = conversion(time, first, 10e-6)
    done = columns["done"] - step(time, 20e-6) + step(time, 30e-6)
    columns["done"] = done
    for bit in range(10):
        columns[f"data{bit}"] = np.where(time < 30e-6, ((first >> bit) & 1) * VDD,
                                         ((second >> bit) & 1) * VDD)
    return columns


def test_edges_interpolate_and_tell_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    assert figures.edges(time, signal, 0.25, rising=True) == pytest.approx([1.25])
    assert figures.edges(time, signal, 0.25, rising=False) == pytest.approx([3.75])


def test_code_reads_every_bit_in_its_place():
    time = np.arange(0, 5e-6, STEP)
    for code in (1, 512, 768, 1023, 0):
        waves = conversion(time, code, 2e-6)
        assert figures.conversion_code(waves)[0] == code


def test_high_time_of_a_170_ns_pulse():
    time = np.arange(0, 1e-6, STEP)
    waves = {"time": time, "vex": step(time, 200e-9, 0, 3.1) - step(time, 370e-9, 0, 3.1)}
    assert figures.high_time(waves, "vex", 1.5) == pytest.approx(170e-9, abs=2e-9)


def window_waves(zp_dip, zn_dip, outside_dip):
    time = np.arange(0, 10e-6, STEP)
    zrst = VDD - step(time, 3e-6) + step(time, 7e-6)
    zp = np.full_like(time, 0.3)
    zn = np.full_like(time, 0.35)
    zp[(time > 4e-6) & (time < 4.1e-6)] = zp_dip
    zn[(time > 5e-6) & (time < 5.1e-6)] = zn_dip
    zp[(time > 8e-6) & (time < 8.1e-6)] = outside_dip
    return {"time": time, "vdd": np.full_like(time, VDD), "zrst": zrst, "zp": zp, "zn": zn}


def test_window_margin_takes_the_worst_input_in_the_window_only():
    assert figures.window_margin(window_waves(0.05, 0.2, -0.5)) == pytest.approx(0.05)
    assert figures.window_margin(window_waves(0.2, 0.05, -0.5)) == pytest.approx(0.05)
    assert figures.window_margin(window_waves(0.2, 1.18, -0.5)) == pytest.approx(0.02)
    assert figures.window_margin(window_waves(-0.1, 0.2, 0.3)) == pytest.approx(-0.1)


def test_settle_time_of_an_exponential():
    time = np.arange(0, 40e-6, 10e-9)
    tau, start, final, excess = 2e-6, 5e-6, 2.8, 0.35
    vdac = np.where(time < start, 3.2, final + excess * np.exp(-(time - start) / tau))
    spl = step(time, start) - step(time, start + 170e-9)
    cmp_clk = step(time, 35e-6)
    waves = {"time": time, "vdd": np.full_like(time, VDD), "spl": spl, "cmp_clk": cmp_clk, "vdac": vdac}
    settle, reference = figures.settle_time(waves)
    expected = tau * math.log(excess / (reference / 2048))
    assert settle == pytest.approx(expected, abs=20e-9)
    assert reference == pytest.approx(final, abs=1e-4)


def test_settle_time_sees_a_late_kick():
    time = np.arange(0, 40e-6, 10e-9)
    vdac = np.full_like(time, 2.8)
    vdac[(time > 30e-6) & (time < 30.5e-6)] = 2.81
    waves = {"time": time, "vdd": np.full_like(time, VDD), "spl": step(time, 5e-6) - step(time, 5.17e-6),
             "cmp_clk": step(time, 35e-6), "vdac": vdac}
    assert figures.settle_time(waves)[0] == pytest.approx(25.5e-6, abs=20e-9)


def dac_nodes(time, dipped="lowern"):
    """Purge ends at 5 us; one node dips to -0.2 V inside the window and lower outside it."""
    columns = {"purge": VDD - step(time, 5e-6), "xp": np.full_like(time, 1.0),
               "xn": np.full_like(time, 0.9), "lowerp": np.full_like(time, 0.5),
               "lowern": np.full_like(time, 0.6)}
    columns[dipped] = np.where((time > 45e-6) & (time < 45.1e-6), -0.2, columns[dipped])
    columns[dipped] = np.where(time < 2e-6, -0.5, columns[dipped])
    columns[dipped] = np.where(time > 56e-6, -0.7, columns[dipped])
    return columns


def test_convert_figures(tmp_path):
    time = np.arange(0, 60e-6, 10e-9)
    columns = conversion(time, 770, 52e-6, {
        **dac_nodes(time),
        "vex": step(time, 7.5e-6, 0, 3.1) - step(time, 7.8e-6, 0, 3.1),
        "spl": step(time, 7.5e-6) - step(time, 7.67e-6),
        "vdac": np.where(time < 10e-6, 3.2, 2.8),
        "zp": np.full_like(time, 0.3), "zn": np.full_like(time, 0.4),
        "zrst": VDD - step(time, 40e-6) + step(time, 53e-6),
        "cmp_clk": step(time, 42e-6),
        "imbalance": np.full_like(time, 0.0103), "msel": np.full_like(time, 31.0)})
    write(tmp_path, "convert.txt", columns)
    found = figures.convert(str(tmp_path))
    assert found["code"] == 770
    assert found["code_error_lsb"] == pytest.approx(2.0)
    assert found["vex_high_ns"] == pytest.approx(300, abs=2)
    assert found["vz_margin_mv"] == pytest.approx(300, abs=0.5)
    assert found["vdac_settle_us"] == pytest.approx(2.5, abs=0.02)
    assert found["dac_node_min_mv"] == pytest.approx(-200, abs=0.5)
    assert found["vdac_ratio_error_pct"] == pytest.approx((1 - 2.8 / 3.1 * 11 / 10) * 100, rel=1e-3)


@pytest.mark.parametrize("dipped", ["xp", "lowern", "lowerp", "xn"])
def test_dac_node_minimum_finds_the_lowest_node(dipped):
    time = np.arange(0, 60e-6, 10e-9)
    waves = {"time": time, "vdd": np.full_like(time, VDD), **dac_nodes(time, dipped),
             "zrst": VDD - step(time, 40e-6) + step(time, 53e-6)}
    assert figures.dac_node_minimum(waves) == pytest.approx(-0.2)


def test_vdac_ratio_reads_vex_when_the_samplers_open():
    # VEX droops from 3.2 V to 3.1 V over 300 ns; the samplers open 170 ns in, at 3.1433 V,
    # and V_DAC is 2.8 V at the first decision. The pulse's rising edge would give 0.875.
    time = np.arange(0, 60e-6, 10e-9)
    droop = np.clip((time - 7.5e-6) / 0.3e-6, 0, 1)
    vex = np.where((time >= 7.5e-6) & (time < 7.8e-6), 3.2 - 0.1 * droop, 0.0)
    waves = {"time": time, "vdd": np.full_like(time, VDD), "vex": vex,
             "spl": step(time, 7.5e-6) - step(time, 7.67e-6),
             "cmp_clk": step(time, 42e-6), "vdac": np.full_like(time, 2.8)}
    assert figures.vdac_ratio(waves) == pytest.approx(2.8 / (3.2 - 0.1 * 17 / 30), rel=2e-3)


def test_convert_at_msel_12_has_no_code_error(tmp_path):
    time = np.arange(0, 60e-6, 10e-9)
    columns = conversion(time, 600, 52e-6, {
        **dac_nodes(time),
        "vex": step(time, 7.5e-6, 0, 3.1) - step(time, 7.67e-6, 0, 3.1),
        "spl": step(time, 7.5e-6) - step(time, 7.67e-6), "vdac": np.full_like(time, 2.8),
        "zp": np.full_like(time, 0.3), "zn": np.full_like(time, 0.4),
        "zrst": VDD - step(time, 40e-6) + step(time, 53e-6), "cmp_clk": step(time, 42e-6),
        "imbalance": np.full_like(time, 0.0103), "msel": np.full_like(time, 12.0)})
    write(tmp_path, "convert.txt", columns)
    assert "code_error_lsb" not in figures.convert(str(tmp_path))


@pytest.mark.parametrize("first, second", [(500, 510), (510, 500)])
def test_two_conversions_in_order(tmp_path, first, second):
    time = np.arange(0, 40e-6, 10e-9)
    write(tmp_path, "two.txt", two(time, first, second))
    found = figures.ratiometric(str(tmp_path))
    assert (found["code_3v0"], found["code_3v6"]) == (first, second)
    assert found["code_shift_lsb"] == 10
    trimmed = figures.trim(str(tmp_path))
    assert trimmed["residual_lsb"] == abs(second - 512)


@pytest.mark.parametrize("first, second", [(1023, 1023), (1000, 1023), (0, 5)])
def test_ratiometric_refuses_clipped_codes(tmp_path, first, second):
    time = np.arange(0, 40e-6, 10e-9)
    write(tmp_path, "two.txt", two(time, first, second))
    with pytest.raises(figures.WaveformError):
        figures.ratiometric(str(tmp_path))


def test_energy_of_a_constant_power(tmp_path):
    time = np.arange(0, 20e-6, 10e-9)
    columns = conversion(time, 512, 12e-6, {
        "pd": VDD - step(time, 2e-6), "power": np.full_like(time, 1e-3)})
    write(tmp_path, "energy.txt", columns)
    found = figures.energy(str(tmp_path))
    assert found["energy_nj"] == pytest.approx(10.0, rel=1e-3)
    assert found["conversion_us"] == pytest.approx(10.0, rel=1e-3)


def test_missing_garbled_or_short_input_fails(tmp_path):
    with pytest.raises(figures.WaveformError):
        figures.offset(str(tmp_path))
    (tmp_path / "convert.txt").write_text("time vdd done\n0 1.2 nan\n")
    with pytest.raises(figures.WaveformError):
        figures.offset(str(tmp_path))
    (tmp_path / "convert.txt").write_text("time vdd done\n" + "0 1.2 x\n" * 20)
    with pytest.raises(figures.WaveformError):
        figures.offset(str(tmp_path))
    time = np.arange(0, 5e-6, STEP)
    columns = conversion(time, 512, 2e-6)
    del columns["data3"]
    write(tmp_path, "convert.txt", columns)
    with pytest.raises(figures.WaveformError):
        figures.offset(str(tmp_path))
    assert figures.main(["offset", str(tmp_path)]) == 1


def test_no_done_edge_fails(tmp_path):
    time = np.arange(0, 5e-6, STEP)
    columns = conversion(time, 512, 10e-6)
    write(tmp_path, "convert.txt", columns)
    with pytest.raises(figures.WaveformError):
        figures.offset(str(tmp_path))


def test_ramp_points_span_the_range_and_refuse_others():
    assert ramp.imbalance_of(0) == pytest.approx(-0.020)
    assert ramp.imbalance_of(15) == pytest.approx(0.020)
    assert ramp.imbalance_of(8) - ramp.imbalance_of(7) == pytest.approx(0.04 / 15)
    with pytest.raises(ValueError):
        ramp.imbalance_of(16)
    assert ramp.step_of("7") == 7 and ramp.step_of("15.0") == 15
    with pytest.raises(ValueError):
        ramp.step_of("7.5")
    with pytest.raises(ValueError):
        ramp.step_of("seven")


def test_ramp_deck_inlines_project_includes(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "inner.spice").write_text('.model m d_cosim sim_args=["$ROOT/x.vvp"]\n')
    (tmp_path / "benches" / "convert.sp").write_text(
        "title\n.param imbalance=0.0103\n.include $ROOT/benches/inner.spice\n.end\n")
    text = ramp.deck(tmp_path, "/kit/header.spice", "/run/cells.spice", -0.02)
    assert "$ROOT" not in text
    assert f'sim_args=["{tmp_path}/x.vvp"]' in text
    assert ".param imbalance=-0.02" in text and ".param imbalance=0.0103" not in text
    assert text.index(".include /kit/header.spice") < text.index(".include /run/cells.spice")


def test_ramp_copies_the_controller_under_a_lower_case_name(tmp_path):
    build = tmp_path / "Build"
    build.mkdir()
    (build / "Ctrl.vvp").write_text("compiled")
    run = tmp_path / "run"
    run.mkdir()
    text = decks.localise(f'.model m d_cosim simulation="ivlng" sim_args=["{build}/Ctrl.vvp"]', run)
    assert 'sim_args=["./ctrl.vvp"]' in text
    assert (run / "ctrl.vvp").read_text() == "compiled"
