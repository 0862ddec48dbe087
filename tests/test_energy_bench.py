"""Tests of the energy bench's receiver list and comparator replay."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import energy  # noqa: E402

TOP = """* test top
.subckt bdc_top vh vdd vss vex cmp_out trig purge
+ sel0
xbuf_trig trig_buf trig vdd vss sg13g2_buf_1
xls_purge purge purge_h purge_hb vdd vh vss bdc_levelshift
xls_sel0 sel0 sel0_h sel0_hb
+ vdd vh vss bdc_levelshift
xcomparator zp zn trig_buf cmp_out vdd vss bdc_comparator
.ends bdc_top
"""


def test_receivers_move_to_their_own_supplies():
    found = energy.receivers(TOP)
    assert found == [
        "xbuf_trig trig_buf trig vdd_receivers vss sg13g2_buf_1",
        "xls_purge purge purge_h purge_hb vdd_receivers vh_receivers vss bdc_levelshift",
        "xls_sel0 sel0 sel0_h sel0_hb vdd_receivers vh_receivers vss bdc_levelshift",
    ]


def test_project_top_has_a_first_stage_for_every_controller_line():
    found = energy.receivers((ROOT / "spice" / "bdc_top.spice").read_text())
    inputs = {line.split()[2] if "sg13g2_buf_1" in line else line.split()[1] for line in found}
    assert len(found) == 83
    assert {"bias_en", "trig", "zrst", "cmp_clk", "purge", "conn", "cal_sw", "share", "pre",
            "ota_en"} <= inputs
    assert {f"sel{index}" for index in range(31)} <= inputs
    assert {f"m{index}" for index in range(31)} <= inputs
    assert {f"b{index}" for index in range(11)} <= inputs
    assert not any(name.startswith("spl_trim") for name in inputs)


def test_line_without_a_first_stage_fails():
    with pytest.raises(energy.EnergyError, match="no first stage found for sel0"):
        energy.receivers(TOP.replace("xls_sel0 sel0 sel0_h sel0_hb\n+ vdd vh vss bdc_levelshift\n", ""))


def test_line_into_an_unknown_cell_fails():
    text = TOP.replace("xbuf_trig trig_buf trig vdd vss sg13g2_buf_1",
                       "xbuf_trig trig_buf trig vdd vss sg13g2_inv_1")
    with pytest.raises(energy.EnergyError, match="xbuf_trig takes trig"):
        energy.receivers(text)


def test_line_on_an_output_pin_fails():
    text = TOP.replace("xbuf_trig trig_buf trig vdd vss", "xbuf_trig trig trig_in vdd vss")
    with pytest.raises(energy.EnergyError, match="not a known first stage"):
        energy.receivers(text)


def test_missing_top_fails():
    with pytest.raises(energy.EnergyError, match="no bdc_top"):
        energy.receivers(TOP.replace("bdc_top", "other_top"))


def pwl_points(text):
    body = text[text.index("pwl(") + 4:text.rindex(")")].replace("\n+", " ")
    values = np.array([float(word) for word in body.split()])
    return values[0::2], values[1::2]


def test_replay_keeps_both_edges_of_a_decision():
    time = np.linspace(0, 100e-9, 1001)
    value = np.where((time > 30e-9) & (time < 60e-9), 1.2, 0.0)
    value = np.convolve(value, np.ones(5) / 5, mode="same")
    text = energy.replay({"time": time, "cmp_out": value})
    assert text.startswith("vcomparator cmp_out vss pwl(")
    times, values = pwl_points(text)
    assert np.all(np.diff(times) > 0)
    assert len(times) < 40
    replayed = np.interp(time, times, values)
    assert np.max(np.abs(replayed - value)) < 2.5e-3
    rise = times[np.argmax(values > 0.6)]
    fall = times[len(values) - 1 - np.argmax(values[::-1] > 0.6)]
    assert rise == pytest.approx(30e-9, abs=0.5e-9)
    assert fall == pytest.approx(60e-9, abs=0.5e-9)


def test_replay_of_a_quiet_output_is_its_ends():
    time = np.linspace(0, 1e-6, 100)
    times, values = pwl_points(energy.replay({"time": time, "cmp_out": np.zeros(100)}))
    assert list(times) == [0.0, 1e-6]
    assert list(values) == [0.0, 0.0]
