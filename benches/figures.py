#!/usr/bin/env python3
"""Figures of the converter benches, from the waveforms that a deck writes with wrdata."""

import argparse
import os
import sys

import numpy as np

FULL_SCALE = 0.0206
LOGIC_THRESHOLD = 0.5


class WaveformError(Exception):
    pass


def load(path, needed):
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such file")
    with open(path) as stream:
        header = stream.readline().split()
        if not header:
            raise WaveformError(f"{path}: empty")
        try:
            table = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise WaveformError(f"{path}: {error}") from error
    if table.shape[1] != len(header):
        raise WaveformError(f"{path}: {len(header)} names but {table.shape[1]} columns")
    if table.shape[0] < 10:
        raise WaveformError(f"{path}: only {table.shape[0]} rows")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not a number")
    names = [name.lower() for name in header]
    waves = {name: table[:, index] for index, name in enumerate(names)}
    if "time" not in waves:
        raise WaveformError(f"{path}: no time column")
    if np.any(np.diff(waves["time"]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    missing = [name for name in needed if name not in waves]
    if missing:
        raise WaveformError(f"{path}: missing {', '.join(missing)}")
    return waves


def edges(time, signal, threshold, rising=True):
    """Times at which the signal crosses the threshold, interpolated."""
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = signal[index], signal[index + 1]
    share = (threshold - first) / (second - first)
    return time[index] + share * (time[index + 1] - time[index])


def first_edge(waves, name, threshold, rising=True, after=-np.inf):
    found = edges(waves["time"], waves[name], threshold, rising)
    found = found[found > after]
    if found.size == 0:
        direction = "rising" if rising else "falling"
        raise WaveformError(f"no {direction} edge of {name} after {after:.4g} s")
    return found[0]


def value_at(waves, name, when):
    return float(np.interp(when, waves["time"], waves[name]))


def logic_level(waves):
    return LOGIC_THRESHOLD * float(np.max(waves["vdd"]))


def code_at(waves, when):
    level = logic_level(waves)
    return sum((value_at(waves, f"data{bit}", when) > level) << bit for bit in range(10))


def conversion_code(waves, after=-np.inf):
    """DATA read one microsecond after DONE rises."""
    done = first_edge(waves, "done", logic_level(waves), True, after)
    return code_at(waves, done + 1e-6), done


def nominal_code(imbalance):
    return 512 + 512 * imbalance / FULL_SCALE


def high_time(waves, name, threshold):
    time, high = waves["time"], waves[name] > threshold
    step = np.diff(time)
    return float(np.sum(step * (high[:-1] & high[1:]))
                 + 0.5 * np.sum(step * (high[:-1] ^ high[1:])))


def window_margin(waves):
    """Least distance of the comparator inputs from 0 V and VDD, from Connect to the end of Done."""
    level = logic_level(waves)
    start = first_edge(waves, "zrst", level, rising=False)
    end = first_edge(waves, "zrst", level, rising=True, after=start)
    inside = (waves["time"] >= start) & (waves["time"] <= end)
    if not np.any(inside):
        raise WaveformError("no sample between Connect and the end of Done")
    vdd = waves["vdd"][inside]
    margins = [waves["zp"][inside], waves["zn"][inside],
               vdd - waves["zp"][inside], vdd - waves["zn"][inside]]
    return float(np.min(margins))


def settle_time(waves):
    """Time from the first sampling pulse after which V_DAC stays within V_DAC/2048 of
    its value at the first bit decision."""
    level = logic_level(waves)
    pulse = first_edge(waves, "spl", level)
    decision = first_edge(waves, "cmp_clk", level, after=pulse)
    reference = value_at(waves, "vdac", decision)
    time = waves["time"]
    span = (time >= pulse) & (time <= decision)
    outside = span & (np.abs(waves["vdac"] - reference) > reference / 2048)
    if not np.any(outside):
        return 0.0, reference
    return float(time[outside][-1] - pulse), reference


def dac_node_minimum(waves):
    """Lowest voltage of both X nodes and both lower nodes, from the end of the purge to
    the end of Done."""
    level = logic_level(waves)
    start = first_edge(waves, "purge", level, rising=False)
    connect = first_edge(waves, "zrst", level, rising=False, after=start)
    end = first_edge(waves, "zrst", level, rising=True, after=connect)
    inside = (waves["time"] >= start) & (waves["time"] <= end)
    if not np.any(inside):
        raise WaveformError("no sample between the end of the purge and the end of Done")
    return float(min(np.min(waves[name][inside]) for name in DAC_NODES))


def vdac_ratio(waves):
    """V_DAC at the first bit decision over VEX when the samplers open."""
    level = logic_level(waves)
    opened = first_edge(waves, "spl", level, rising=False)
    decision = first_edge(waves, "cmp_clk", level, after=opened)
    excitation = value_at(waves, "vex", opened)
    if excitation <= 0:
        raise WaveformError(f"VEX is {excitation:.4g} V when the samplers open")
    return value_at(waves, "vdac", decision) / excitation


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


DAC_NODES = ["xp", "xn", "lowerp", "lowern"]
DIVIDER_RATIO = 10 / 11
CONVERT_NEEDS = ["vdd", "vex", "spl", "vdac", "zp", "zn", "zrst", "cmp_clk", "done",
                 "imbalance", "msel", "purge"] + DAC_NODES + [f"data{bit}" for bit in range(10)]


def convert(folder):
    waves = load(os.path.join(folder, "convert.txt"), CONVERT_NEEDS)
    code, _ = conversion_code(waves)
    settle, reference = settle_time(waves)
    figures = {"code": code,
               "vex_high_ns": high_time(waves, "vex", 0.5 * float(np.max(waves["vex"]))) * 1e9,
               "vz_margin_mv": window_margin(waves) * 1e3,
               "vdac_settle_us": settle * 1e6,
               "vdac_v": reference,
               "dac_node_min_mv": dac_node_minimum(waves) * 1e3}
    ratio = vdac_ratio(waves)
    figures["vdac_ratio"] = ratio
    figures["vdac_ratio_error_pct"] = abs(ratio / DIVIDER_RATIO - 1) * 100
    if round(value_at(waves, "msel", 0.0)) == 31:
        imbalance = value_at(waves, "imbalance", 0.0)
        figures["code_error_lsb"] = abs(code - nominal_code(imbalance))
    return figures


TWO_NEEDS = ["vdd", "done"] + [f"data{bit}" for bit in range(10)]


def two_conversions(folder):
    waves = load(os.path.join(folder, "two.txt"), TWO_NEEDS)
    first, done = conversion_code(waves)
    second, _ = conversion_code(waves, after=done + 2e-6)
    return first, second


def ratiometric(folder):
    low, high = two_conversions(folder)
    if not all(0 < code < 1023 for code in (low, high)):
        raise WaveformError(f"a code at the end of the range ({low}, {high}) hides the shift")
    return {"code_3v0": low, "code_3v6": high, "code_shift_lsb": abs(high - low)}


def ripple(folder):
    waves = load(os.path.join(folder, "two.txt"), TWO_NEEDS + ["spl", "ripple"])
    clean, done = conversion_code(waves)
    rippled, _ = conversion_code(waves, after=done + 2e-6)
    opened = first_edge(waves, "spl", logic_level(waves), rising=False, after=done + 2e-6)
    ripple_edges = np.concatenate([edges(waves["time"], waves["ripple"], 0.0, rising)
                                   for rising in (True, False)])
    before = ripple_edges[ripple_edges < opened]
    if before.size == 0:
        raise WaveformError("no ripple edge before the samplers open")
    return {"code_clean": clean, "code_rippled": rippled,
            "code_error_lsb": abs(rippled - clean),
            "edge_before_open_ns": (opened - before.max()) * 1e9}


def trim(folder):
    calibration, trimmed = two_conversions(folder)
    return {"calibration_code": calibration, "trimmed_code": trimmed,
            "residual_lsb": abs(trimmed - 512)}


def offset(folder):
    waves = load(os.path.join(folder, "convert.txt"), TWO_NEEDS)
    code, _ = conversion_code(waves)
    return {"calibration_code": code, "raw_offset_lsb": abs(code - 512)}


ENERGY_NEEDS = TWO_NEEDS + ["pd", "power"]


def energy(folder, name="energy.txt"):
    """Energy of the metered supplies from PD falling to DONE rising."""
    waves = load(os.path.join(folder, name), ENERGY_NEEDS)
    start = first_edge(waves, "pd", logic_level(waves), rising=False)
    code, end = conversion_code(waves, after=start)
    time = waves["time"]
    inside = (time >= start) & (time <= end)
    joules = np.trapezoid(waves["power"][inside], time[inside])
    return {"energy_nj": joules * 1e9, "code": code, "conversion_us": (end - start) * 1e6}


VDACGEN_NEEDS = ["vdd", "vex", "vdac", "spl"]
CLOCK_PERIOD = 1 / 1.1e6
# The first bit decision comes 38.25 clock cycles after the sampling pulse starts.
DECISION_AFTER_PULSE = 38.25 * CLOCK_PERIOD
STATIC_SPAN = 2e-6


def vdacgen(folder):
    """The generator alone: settling from the pulse against V_DAC's static value at the end of
    the run, and the ratio at the time of the first decision."""
    waves = load(os.path.join(folder, "vdacgen.txt"), VDACGEN_NEEDS)
    level = logic_level(waves)
    time = waves["time"]
    pulse = first_edge(waves, "spl", level)
    opened = first_edge(waves, "spl", level, rising=False, after=pulse)
    if time[-1] - pulse < 100e-6:
        raise WaveformError(f"the run ends {(time[-1] - pulse) * 1e6:.4g} us after the pulse, "
                            "under 100 us")
    static = float(np.mean(waves["vdac"][time >= time[-1] - STATIC_SPAN]))
    after = time >= pulse
    outside = after & (np.abs(waves["vdac"] - static) > static / 2048)
    settle = float(time[outside][-1] - pulse) if np.any(outside) else 0.0
    excitation = value_at(waves, "vex", opened)
    if excitation <= 0:
        raise WaveformError(f"VEX is {excitation:.4g} V when the samplers open")
    ratio = value_at(waves, "vdac", pulse + DECISION_AFTER_PULSE) / excitation
    return {"settle_us": settle * 1e6, "vdac_static_v": static, "vdac_ratio": ratio,
            "vdac_ratio_error_pct": abs(ratio / DIVIDER_RATIO - 1) * 100}


BENCHES = {"vdacgen": vdacgen, "convert": convert, "ratiometric": ratiometric, "ripple": ripple,
           "trim": trim, "offset": offset}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(arguments)
    try:
        report(BENCHES[options.bench](options.folder))
    except WaveformError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
