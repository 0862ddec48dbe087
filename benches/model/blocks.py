"""Short block simulations that give the model its parameters: capacitances, the V_DAC generator with
a lumped load, the comparator's threshold beside unequal X nodes, and noise estimates from .noise."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from . import cells
from .netlist import NetlistError

PERIOD = 909.09e-9
# the first bit decision, in clock periods after the sampling pulse starts
DECISION_AFTER_PULSE = 38.25
WAKE = 4e-6
PULSE_WIDTH = 170e-9
MSEL = 31
# Z's common mode at the decisions, which the lift table aims at
Z_LEVEL = 0.3
AC_FREQUENCY = 100e3
NOISE_START, NOISE_STOP = 10.0, 100e9
RAIL_NOISE_STOP = 1e9
PLATEAU_REFERENCE = 10e3
# bridge imbalance of the generator run and of the threshold search, the ramp's ends
IMBALANCE = 0.02
# The comparator is driven with +-0.5 mV for its window and gain.
COMPARATOR_STEP = 1e-3

FAILED = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                    r"no such (vector|plot|command)|cannot open|is not a valid .* line|"
                    r"undefined parameter|too (few|many) parameters|noise input source .* no ac value",
                    re.I | re.M)
VALUE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
NOISE_PART = re.compile(r"^onoise_total_(\S.*?) = (\S+)\s*$", re.M)


class SimulationError(Exception):
    pass


# running ngspice

class Runner:
    """Writes each deck into the run folder, with the corner's header and the bench's netlist."""

    def __init__(self, folder, header, netlist_path):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist_path)

    def run(self, name, body, control):
        text = "\n".join([f"lerbridgeadc model parameters: {name}", f".include {self.header}",
                          f".include {self.netlist}", body, ".control", "set wr_singlescale",
                          "set wr_vecnames", control, ".endc", ".end", ""])
        (self.folder / f"{name}.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        if done.returncode != 0 or FAILED.search(log):
            line = FAILED.search(log)
            raise SimulationError(f"ngspice failed on {name}.sp ({line[0].strip() if line else 'exit code'}"
                                  f" {done.returncode}), see {self.folder / (name + '.log')}")
        return log


def printed(log, names):
    found = {name: float(value) for name, value in VALUE.findall(log) if name in names}
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"the log does not print {', '.join(missing)}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise SimulationError(f"{', '.join(bad)} is not a number")
    return found


def table(path, names):
    """Columns of a wrdata file with vector names, by name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such file")
    with open(path) as stream:
        header = stream.readline().split()
        try:
            rows = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise SimulationError(f"{path}: {error}") from None
    if not header or rows.shape[0] < 3 or rows.shape[1] != len(header):
        raise SimulationError(f"{path}: {len(header)} names, {rows.shape} values")
    if not np.all(np.isfinite(rows)):
        raise SimulationError(f"{path}: a value is not a number")
    columns = {name.lower(): rows[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name not in columns]
    if missing:
        raise SimulationError(f"{path}: no column {', '.join(missing)}")
    return columns


def spectrum(path, name):
    """(frequency, V/sqrt(Hz)) of a noise spectrum written with wrdata."""
    columns = table(path, ["frequency", name])
    frequency, density = columns["frequency"], columns[name]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise SimulationError(f"{path}: the frequencies do not rise")
    if np.any(density < 0):
        raise SimulationError(f"{path}: a noise density is negative")
    return frequency, density


def integrated(frequency, density, weight=None):
    """rms of a noise density, integrated on its logarithmic grid."""
    power = density ** 2 * (1.0 if weight is None else weight) * frequency
    return math.sqrt(np.trapezoid(power, np.log(frequency)))


def window_noise(frequency, density, window):
    """Input-referred noise of an integrator that runs for the window: the density weighted by
    the integrator's sinc-squared response."""
    return integrated(frequency, density, np.sinc(frequency * window) ** 2)


def plateau_noise(frequency, density, reference=PLATEAU_REFERENCE):
    """Noise held when a switch opens on a large capacitor: the flat density below its RC pole
    times that pole's noise bandwidth (pi/2 of the -3 dB frequency)."""
    level = float(np.interp(math.log(reference), np.log(frequency), density))
    above = (frequency > reference) & (density < level / math.sqrt(2))
    if not np.any(above):
        raise SimulationError("the density does not fall below its plateau")
    index = int(np.argmax(above))
    low, high = density[index - 1], density[index]
    share = (math.log(low) - math.log(level / math.sqrt(2))) / (math.log(low) - math.log(high))
    corner = math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1]))
    return level * math.sqrt(math.pi * corner / 2)


# device contributions of a .noise summary

def noise_parts(log):
    """{device: {part: V rms}} from the totals that ngspice prints after .noise with a summary.
    ngspice's own total line for a compiled (OSDI) device is not the sum of its parts, so each
    device is taken as its parts."""
    values = {}
    for name, value in NOISE_PART.findall(log):
        try:
            values.setdefault(name, []).append(float(value))
        except ValueError:
            values.setdefault(name, []).append(math.nan)
    devices = [name for name in values if any(other.startswith(name + "_") for other in values)]
    devices = [name for name in devices if not any(name.startswith(other + "_") for other in devices)]
    if not devices:
        raise SimulationError("the .noise summary lists no device")
    return {device: {other[len(device) + 1:]: max(values[other], key=abs)
                     for other in values if other.startswith(device + "_")} for device in devices}


def device_parts(parts, instance, element):
    """The summary's parts of one netlist element, found by its instance and element name."""
    found = {}
    for device, values in parts.items():
        words = device.split(".")
        if (words[1:3] == [instance, element] if instance else device == element):
            found |= values
    return found


def terminals(element):
    """The two ends that carry a device's thermal noise: drain and source of a transistor,
    the two ends of a resistor."""
    return set(element.nodes[0:3:2] if "mos" in (element.model or "") else element.nodes[:2])


def check_noise(log, instances, required):
    """Every part of every device in a .noise summary is a number and not negative, and every
    switch and resistor that an estimate rests on makes positive thermal noise. required lists
    (instance, node, node) for the devices of an instance between two nodes, or ("", name) for
    the testbench's own resistors. Returns the number of devices checked.

    Devices outside the output's path give exactly zero (a dummy with source and drain on one
    node, the preamp's common-mode tail), so only the listed ones must be positive."""
    parts = noise_parts(log)
    for device, values in parts.items():
        bad = [part for part, value in values.items() if not math.isfinite(value) or value < 0]
        if bad:
            raise SimulationError(f"{device} gives negative or no noise in {', '.join(bad)}")

    checked = 0
    for instance, *where in required:
        if instance:
            cell = instances[instance]
            names = [element.name for element in cell.elements
                     if element.name.startswith(("x", "r")) and element.model != "cap_cmim"
                     and terminals(element) == set(where)]
            if not names:
                raise NetlistError(f"{cell.name} has no switch or resistor between {' and '.join(where)}")
        else:
            names = where
        for name in names:
            values = device_parts(parts, instance, name)
            if not values:
                raise SimulationError(f"{instance}.{name} is not in the .noise summary")
            thermal = sum(value for part, value in values.items() if part == "idid" or "thermal" in part)
            if thermal <= 0:
                raise SimulationError(f"{instance}.{name} makes no thermal noise")
            checked += 1
    return checked


# instance lines

def instance(name, cell, connections):
    """An instance line with each port of the cell connected by name."""
    missing = [port for port in cell.ports if port not in connections]
    if missing:
        raise NetlistError(f"{cell.name}: no connection for {', '.join(missing)}")
    return f"{name} " + " ".join(connections[port] for port in cell.ports) + f" {cell.name}"


def dac_connections(x, selected, purge, lower_ref="0"):
    connections = {"x": x, "vdac": "vdac", "vh": "vh", "vss": "0", "purge": "high" if purge else "0",
                   "purge_b": "0" if purge else "high", "lower_ref": lower_ref}
    for index in range(cells.UNARY):
        connections[f"sel{index}"] = "high" if index < selected else "0"
        connections[f"selb{index}"] = "0" if index < selected else "high"
        connections[f"mb{index}"] = "high"
    for bit in range(cells.BITS):
        connections[f"bb{bit}"] = "high"
    return connections


def sampler_connections(zp, zn, sampling):
    on, off = ("high", "0") if sampling else ("0", "high")
    connections = {"vh": "vh", "vex": "vex" if sampling else "0", "vinp": "vinp" if sampling else "0",
                   "vinn": "vinn" if sampling else "0", "zp": zp, "zn": zn, "xp": "xhold", "xn": "xhold",
                   "spl_h": on, "spl_hb": off, "splex_h": on, "splex_hb": off, "cal_h": "0", "cal_hb": "high",
                   "conn_h": "0", "conn_hb": "high", "zrst": "vdd" if sampling else "0", "vdd": "vdd", "vss": "0"}
    return connections


def lifted(selected):
    """The controller's lift table: cells put on V_DAC before Connect."""
    return (2 * selected + 3) // 3


class Conditions:
    def __init__(self, vh, vdd, read):
        self.vh, self.vdd, self.read = vh, vdd, read
        dac = read["dac"]
        # bias points: V_DAC at 10/11 of VH, and X where the lifted cells leave it
        self.vdac = vh * read["generator"].ratio()
        self.vx = self.vdac * sum(dac.unary[:lifted(MSEL)]) / dac.x_mim(MSEL)

    def sources(self):
        return [f"vhsrc vh 0 dc {self.vh:.6g} ac 1", f"vhigh high 0 {self.vh:.6g}", f"vdd vdd 0 {self.vdd:.6g}",
                f"vdacsrc vdac 0 {self.vdac:.6g}", "vxhold xhold 0 0"]


# capacitances

def capacitances(runner, conditions):
    """C_X with every cell and with none selected, the lower node, and Y and Z of the sampler,
    each from the current of its own source at 100 kHz with the other nodes held."""
    read, cellset = conditions.read, conditions.read["cells"]
    dac, sampler = cellset["bdc_cdac"], cellset["bdc_sampler"]
    comparator = cellset["bdc_comparator"]
    y = read["sampler"].y
    lower = read["dac"].lower
    vx, vz = conditions.vx, Z_LEVEL
    body = conditions.sources() + [
        instance("xall", dac, dac_connections("xall_x", MSEL, False)),
        f"vxall xall_x 0 dc {vx:.6g} ac 1", f"vlowall xall.{lower} 0 0",
        instance("xnone", dac, dac_connections("xnone_x", 0, False)),
        f"vxnone xnone_x 0 dc {vx:.6g} ac 1", f"vlownone xnone.{lower} 0 0",
        instance("xlow", dac, dac_connections("xlow_x", MSEL, False)),
        f"vxlow xlow_x 0 {vx:.6g}", f"vlowlow xlow.{lower} 0 dc 0 ac 1",
        instance("xsy", sampler, sampler_connections("zy", "zny", False)),
        f"vyy xsy.{y} 0 dc {vx:.6g} ac 1", f"vzy zy 0 {vz}", f"vzny zny 0 {vz}",
        instance("xsz", sampler, sampler_connections("zz", "znz", False)),
        f"vyz xsz.{y} 0 {vx:.6g}", f"vzz zz 0 dc {vz} ac 1", f"vznz znz 0 {vz}",
        instance("xcz", comparator, {"inp": "zz", "inn": "znz", "clk": "0", "out": "cz_out", "vdd": "vdd", "vss": "0"}),
        # floating top plates of the deselected cells need a DC path
        ".option rshunt=1e12"]
    omega = f"(2*pi*{AC_FREQUENCY:g})"
    control = "\n".join([
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        f"let c_x_all = -imag(i(vxall))/{omega}",
        f"let c_x_none = -imag(i(vxnone))/{omega}",
        f"let c_lower = -imag(i(vlowlow))/{omega}",
        f"let c_y_node = -imag(i(vyy))/{omega}",
        f"let c_hold = imag(i(vzy))/{omega}",
        f"let c_z_node = -imag(i(vzz))/{omega}",
        "print c_x_all c_x_none c_lower c_y_node c_hold c_z_node"])
    log = runner.run("capacitance", "\n".join(body), control)
    return printed(log, ["c_x_all", "c_x_none", "c_lower", "c_y_node", "c_hold", "c_z_node"])


def dac_parameters(read, measured):
    """The model's DAC and sampler capacitors: the drawn capacitors from the netlist, and the
    junctions and wires that the AC currents add on each node."""
    dac, hold = read["dac"], read["sampler"].hold
    unary = sum(dac.unary) / len(dac.unary)
    fixed = dac.x_wire + dac.bridge + dac.upper()
    found = {
        "c_unit": dac.bits[0],
        "c_unary": unary,
        "c_select": (measured["c_x_none"] - fixed) / cells.UNARY,
        "c_unary_top": (measured["c_x_all"] - measured["c_x_none"]) / cells.UNARY - unary,
        "c_x_wire": dac.x_wire,
        "c_bridge": dac.bridge,
        "c_lower_wire": measured["c_lower"] - dac.bridge - dac.lower_array(),
        "c_sample": hold,
        "c_y": measured["c_y_node"] - hold,
        "c_z": measured["c_z_node"] - hold,
    }
    # The AC currents hold the drawn capacitors as well, so a junction share below zero means
    # that the netlist reading and the simulation disagree.
    negative = [name for name in ("c_select", "c_unary_top", "c_lower_wire", "c_y", "c_z") if found[name] < 0]
    if negative:
        raise SimulationError(f"{', '.join(negative)} below zero: the netlist's capacitors exceed the simulated ones")
    if abs(measured["c_hold"] / hold - 1) > 0.01:
        raise SimulationError(f"C_S simulated {measured['c_hold']:.4g} F against {hold:.4g} F from the netlist")
    return found


# V_DAC generator

def lumped_load(read):
    """Both DAC sides as the rail sees them before the bits: the lifted cells in series with the
    rest of X."""
    dac = read["dac"]
    total = dac.x_mim(MSEL)
    lift = sum(dac.unary[:lifted(MSEL)])
    return 2 * lift * (total - lift) / total


def generator(runner, conditions):
    """The generator alone on its lumped load, with the board's battery, decap and bridge, from
    the sampling pulse to the first decision. Returns VEX when the samplers open, EXS after the
    join, and V_DAC and VH at the first decision."""
    cellset = conditions.read["cells"]
    load = lumped_load(conditions.read)
    start = WAKE + 4.25 * PERIOD
    decision = start + DECISION_AFTER_PULSE * PERIOD
    prepare = WAKE + 5 * PERIOD
    vdd = conditions.vdd
    body = [
        f"vbattery battery 0 pwl(0 0 1u {conditions.vh:.6g})", "rbattery battery vh 15k", "cdecap vh 0 1.2n",
        "sbattery battery vh recharge 0 bench_switch",
        ".model bench_switch sw vt=0.6 vh=0.1 ron=20 roff=1e12",
        "vrecharge recharge 0 pwl(0 1.2 3u 1.2 3.01u 0)",
        f"vsupply supply 0 pwl(0 0 1u {vdd:.6g})", "rsupply supply vdd 0.5", "cvdd vdd 0 100p",
        f"rbridge1 vex vinp {6e3 * (1 - IMBALANCE):g}", f"rbridge2 vinp 0 {6e3 * (1 + IMBALANCE):g}",
        f"rbridge3 vex vinn {6e3 * (1 + IMBALANCE):g}", f"rbridge4 vinn 0 {6e3 * (1 - IMBALANCE):g}",
        "cpinp vinp 0 2p", "cpinn vinn 0 2p",
        "ireference mirror 0 pwl(0 1u 1.5u 1u 1.6u 100n)",
        "xmirror_diode mirror mirror vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "xmirror_out ibias mirror vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        instance("xbias", cellset["bdc_bias"], {"ibias": "ibias", "nbias": "nbias", "pbias": "pbias",
                                                  "en": "bias_en", "vdd": "vdd", "vss": "0"}),
        f"vbias_en bias_en_source 0 pwl(0 0 {WAKE:.6g} 0 {WAKE + 5e-9:.6g} {vdd:.6g})",
        f"vspl spl_source 0 pwl(0 0 {start:.6g} 0 {start + 2e-9:.6g} {vdd:.6g} {start + PULSE_WIDTH:.6g} {vdd:.6g}"
        f" {start + PULSE_WIDTH + 2e-9:.6g} 0)",
        f"vsplex splex_source 0 pwl(0 0 {start:.6g} 0 {start + 2e-9:.6g} {vdd:.6g} {start + PULSE_WIDTH + 6e-9:.6g}"
        f" {vdd:.6g} {start + PULSE_WIDTH + 8e-9:.6g} 0)",
        f"vprepare prepare_source 0 pwl(0 0 {prepare:.6g} 0 {prepare + 5e-9:.6g} {vdd:.6g})",
        "vzero zero 0 0",
        "rbias_en bias_en_source bias_en 1k", "rspl spl_source spl 1k", "rsplex splex_source splex 1k",
        "rprepare prepare_source prepare 1k"]
    shifters = [("spl", "spl_h", "spl_hb"), ("splex", "splex_h", "splex_hb"), ("prepare", "share_h", "share_hb"),
                ("prepare", "pre_hb", "pre_h"), ("prepare", "ota_en_h", "ota_en_hb"), ("zero", "zero_h", "zero_hb")]
    for index, (source, out, outb) in enumerate(shifters):
        body.append(instance(f"xls{index}", cellset["bdc_levelshift"],
                             {"in": source, "out": out, "outb": outb, "vdd": "vdd", "vh": "vh", "vss": "0"}))
    body += [
        "vxhold xhold 0 0",
        instance("xsampler", cellset["bdc_sampler"],
                 {"vh": "vh", "vex": "vex", "vinp": "vinp", "vinn": "vinn", "zp": "zp", "zn": "zn", "xp": "xhold",
                  "xn": "xhold", "spl_h": "spl_h", "spl_hb": "spl_hb", "splex_h": "splex_h", "splex_hb": "splex_hb",
                  "cal_h": "zero_h", "cal_hb": "zero_hb", "conn_h": "zero_h", "conn_hb": "zero_hb", "zrst": "vdd",
                  "vdd": "vdd", "vss": "0"}),
        instance("xgen", cellset["bdc_vdacgen"],
                 {"vh": "vh", "vex": "vex", "vdac": "vdac", "vfb": "vdac", "spl_h": "spl_h", "share_h": "share_h",
                  "share_hb": "share_hb", "pre_hb": "pre_hb", "ota_en_h": "ota_en_h", "nbias": "nbias", "vss": "0"}),
        f"cload vdac 0 {load:.6g}"]
    control = "\n".join([f"tran 10n {decision + 100e-9:.6g} 0 25n uic",
                         "let exs = v(xgen.exs)", "let vexc = v(vex)", "let rail = v(vdac)", "let pulse = v(spl)",
                         "let held = v(xsampler.yp) - v(xsampler.yn)", "let supply = v(vh)",
                         "wrdata generator.txt pulse vexc exs rail held supply"])
    runner.run("generator", "\n".join(body), control)
    columns = table(runner.folder / "generator.txt", ["time", "pulse", "vexc", "exs", "rail", "held", "supply"])
    time = columns["time"]
    high = columns["pulse"] > vdd / 2
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    if falls.size == 0 or time[-1] < decision:
        raise SimulationError("the generator run has no sampling pulse or ends before the first decision")
    opened = time[falls[0] + 1]
    found = {"vex": float(np.interp(opened, time, columns["vexc"])),
             "exs": float(np.interp(decision, time, columns["exs"])),
             "vdac": float(np.interp(decision, time, columns["rail"])),
             "vh": float(np.interp(decision, time, columns["supply"])), "load": load}
    found["sample_gain"] = float(np.interp(decision, time, columns["held"])) / (IMBALANCE * found["vex"])
    if found["vex"] <= 0:
        raise SimulationError(f"VEX is {found['vex']:.4g} V when the samplers open")
    return found


def buffer_parameters(read, found):
    """Gain and offset such that V_DAC = gain * ratio * VEX + offset in the model, with the ratio
    from the netlist's capacitors. The offset is the buffer's own, V_DAC less EXS, and the gain
    takes up the sampler's injection and the parasitic share of the divider."""
    ratio = read["generator"].ratio()
    return {"c_exs": read["generator"].exs, "c_divider": read["generator"].divider,
            "buffer_gain": found["exs"] / (ratio * found["vex"]),
            "buffer_offset": found["vdac"] - found["exs"]}


# noise estimates from .noise

def noise_run(runner, name, body, output, source, stop=NOISE_STOP):
    # KLU, which the configuration sets for every deck, cannot run .noise.
    body += "\n.option sparse"
    control = "\n".join([f"noise {output} {source} dec 20 {NOISE_START:g} {stop:g} 1",
                         "setplot noise1", f"wrdata {name}.txt onoise_spectrum inoise_spectrum",
                         "setplot noise2", "print all"])
    log = runner.run(name, body, control)
    return log, runner.folder / f"{name}.txt"


def sampler_noise(runner, conditions):
    """kT/C of C_S through the sampling and input switches, the bridge and the Z clamp, taken
    across C_S while the pulse is on."""
    cellset, y = conditions.read["cells"], conditions.read["sampler"].y
    sampler = cellset["bdc_sampler"]
    body = conditions.sources() + [
        "rbridge1 vex vinp 6k", "rbridge2 vinp 0 6k", "rbridge3 vex vinn 6k", "rbridge4 vinn 0 6k",
        "cpinp vinp 0 2p", "cpinn vinn 0 2p",
        instance("xsam", sampler, sampler_connections("zp", "zn", True))]
    log, path = noise_run(runner, "sampler_noise", "\n".join(body), f"v(xsam.{y},zp)", "vhsrc")
    checked = check_noise(log, {"xsam": sampler},
                          [("xsam", "yp", "inputp"), ("xsam", "inputp", "vinp"), ("xsam", "zp", "vss"),
                           ("", "rbridge1"), ("", "rbridge2")])
    return integrated(*spectrum(path, "onoise_spectrum")), checked


def exs_noise(runner, conditions, vex):
    """kT/C of C_EXS through its switch and series resistor, with VEX held at its level."""
    generator_cell = conditions.read["cells"]["bdc_vdacgen"]
    body = conditions.sources() + [
        f"vexsrc vex 0 {vex:.6g}", "vnbias nbias_off 0 0",
        instance("xgen", generator_cell,
                 {"vh": "vh", "vex": "vex", "vdac": "rail", "vfb": "rail", "spl_h": "high", "share_h": "0",
                  "share_hb": "high", "pre_hb": "0", "ota_en_h": "0", "nbias": "nbias_off", "vss": "0"})]
    log, path = noise_run(runner, "exs_noise", "\n".join(body), "v(xgen.exs)", "vhsrc")
    checked = check_noise(log, {"xgen": generator_cell},
                          [("xgen", "exs", "sample_mid"), ("xgen", "vex", "sample_mid")])
    return integrated(*spectrum(path, "onoise_spectrum")), checked


def rail_noise(runner, conditions, load, exs):
    """The buffer's noise on V_DAC with the divider joined, EXS held at its level and the lumped
    load on the rail."""
    cellset = conditions.read["cells"]
    body = conditions.sources() + [
        "ireference vdd ibias 100n",
        instance("xbias", cellset["bdc_bias"], {"ibias": "ibias", "nbias": "nbias", "pbias": "pbias",
                                                  "en": "vdd", "vdd": "vdd", "vss": "0"}),
        instance("xgen", cellset["bdc_vdacgen"],
                 {"vh": "vh", "vex": "0", "vdac": "rail", "vfb": "rail", "spl_h": "0", "share_h": "high",
                  "share_hb": "0", "pre_hb": "high", "ota_en_h": "high", "nbias": "nbias", "vss": "0"}),
        f"vexs xgen.exs 0 {exs:.6g}", f"cload rail 0 {load:.6g}"]
    log, path = noise_run(runner, "rail_noise", "\n".join(body), "v(rail)", "vhsrc", RAIL_NOISE_STOP)
    checked = check_noise(log, {"xgen": cellset["bdc_vdacgen"], "xbias": cellset["bdc_bias"]},
                          [("xgen", "tail", "tail_switch"), ("xgen", "vdac", "sink_switch"),
                           ("xbias", "ibias", "nbias")])
    return integrated(*spectrum(path, "onoise_spectrum")), checked


def purge_noise(runner, conditions):
    """Noise left on X when the purge opens at MSEL 31. Above the purge pole the selection
    switches only move charge between X and the top plates, so only the plateau below it counts."""
    dac = conditions.read["cells"]["bdc_cdac"]
    body = conditions.sources() + [instance("xdac", dac, dac_connections("xpurged", MSEL, True)),
                                   ".option rshunt=1e12"]
    log, path = noise_run(runner, "purge_noise", "\n".join(body), "v(xpurged)", "vhsrc")
    checked = check_noise(log, {"xdac": dac}, [("xdac", "x", "vss"), ("xdac", "lower", "lower_ref")])
    return plateau_noise(*spectrum(path, "onoise_spectrum")), checked


# comparator

COMPARATOR_NODES = ["done_p", "done_n", "integ_p", "integ_n", "win_p", "win_n"]


def comparator_window(runner, conditions):
    """One decision on a 1 mV input at Z's common mode: the preamp's integration window, the
    latch's own window, the integrators' level at the trip and the preamp's gain there."""
    comparator = conditions.read["cells"]["bdc_comparator"]
    missing = set(COMPARATOR_NODES) - comparator.nodes()
    if missing:
        raise NetlistError(f"bdc_comparator has no node {', '.join(sorted(missing))}")
    vdd, clock = conditions.vdd, 20e-9
    body = [f"vdd vdd 0 {vdd:.6g}", f"vinp inp 0 {Z_LEVEL + COMPARATOR_STEP / 2:.6g}",
            f"vinn inn 0 {Z_LEVEL - COMPARATOR_STEP / 2:.6g}",
            f"vclk clk 0 pwl(0 0 {clock:.6g} 0 {clock + 0.1e-9:.6g} {vdd:.6g})",
            instance("xcmp", comparator, {"inp": "inp", "inn": "inn", "clk": "clk", "out": "out",
                                          "vdd": "vdd", "vss": "0"})]
    lets = [f"let {node} = v(xcmp.{node})" for node in COMPARATOR_NODES]
    control = "\n".join(["tran 0.05n 300n 0 0.2n", *lets, "wrdata comparator.txt " + " ".join(COMPARATOR_NODES)])
    runner.run("comparator", "\n".join(body), control)
    return decision_window(table(runner.folder / "comparator.txt", ["time", *COMPARATOR_NODES]), vdd, clock)


def comparator_state(columns, nodes):
    """An .ic line that starts the comparator's internal nodes where a run left them, from the
    last row of that run's table."""
    missing = [node for node in nodes if f"v(xcmp.{node})" not in columns]
    if not nodes or missing:
        raise SimulationError(f"no comparator node {', '.join(missing)} in the previous decision's table")
    return ".ic " + " ".join(f"v(xcmp.{node})={columns[f'v(xcmp.{node})'][-1]:.6g}" for node in nodes)


def comparator_threshold(runner, conditions, levels):
    """Z_P - Z_N at which the comparator's decision turns, with Z on the sampler's C_S and Y
    joined to X. levels gives X, Z, X_P - X_N, C_X and VH at the decision. Each try starts from
    Z and X held by ideal switches that open before the clock, and the search halves a +-1.5 mV
    span seven times (23 uV).

    Every try starts the comparator from the state that a decision one clock period earlier
    leaves it in. The tail floats while the clock is low, and in a conversion at tt it sits near
    0.33 V before every decision but the first. From its DC level of 0.09 V the clock edge kicked
    Z twice as far. X floats on C_X, which takes up part of the kick, and VH is the decap's level
    during the bits, which sets the resistance of the Y-X switches."""
    cellset, vdd = conditions.read["cells"], conditions.vdd
    comparator = cellset["bdc_comparator"]
    inner = sorted(comparator.nodes() - set(comparator.ports))
    sampler = {"vh": "vh", "vex": "0", "vinp": "0", "vinn": "0", "zp": "zp", "zn": "zn", "xp": "xp", "xn": "xn",
               "spl_h": "0", "spl_hb": "high", "splex_h": "0", "splex_hb": "high", "cal_h": "0", "cal_hb": "high",
               "conn_h": "high", "conn_hb": "0", "zrst": "0", "vdd": "vdd", "vss": "0"}
    clock, edge = 20e-9, 0.1e-9
    falls = clock + PERIOD / 2
    x_level, z_level, x_difference, vh = levels["x"], levels["z"], levels["x_difference"], levels["vh"]

    def body(difference, hold, clock_source):
        return [f"vhsrc vh 0 {vh:.6g}", f"vhigh high 0 {vh:.6g}", f"vdd vdd 0 {vdd:.6g}",
                f"vxp xp_source 0 {x_level + x_difference / 2:.6g}",
                f"vxn xn_source 0 {x_level - x_difference / 2:.6g}",
                f"vzp zp_source 0 {z_level + difference / 2:.9g}", f"vzn zn_source 0 {z_level - difference / 2:.9g}",
                f"vhold hold 0 {hold}",
                "sxp xp_source xp hold 0 bench_switch", "sxn xn_source xn hold 0 bench_switch",
                f"cxp xp 0 {levels['c_x']:.6g}", f"cxn xn 0 {levels['c_x']:.6g}",
                "szp zp_source zp hold 0 bench_switch", "szn zn_source zn hold 0 bench_switch",
                ".model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15",
                f"vclk clk 0 {clock_source}",
                instance("xsam", cellset["bdc_sampler"], sampler),
                instance("xcmp", comparator, {"inp": "zp", "inn": "zn", "clk": "clk", "out": "out",
                                              "vdd": "vdd", "vss": "0"})]

    def decided(log):
        level = printed(log, ["decided"])["decided"]
        if abs(level - vdd / 2) < vdd / 4:
            raise SimulationError(f"the comparator's output sits at {level:.3g} V 85 ns after the clock")
        return level > vdd / 2

    # previous decision
    # Z is held throughout, and the run ends one clock delay before the next rising edge. A 1 ns
    # step limit leaves the tail within 0.3 mV of a 0.2 ns run.
    low, high = -1.5e-3, 1.5e-3
    previous = body(low, "1", f"pwl(0 0 {clock:.6g} 0 {clock + edge:.6g} {vdd:.6g} {falls:.6g} {vdd:.6g}"
                              f" {falls + edge:.6g} 0)")
    control = "\n".join([f"tran 0.05n {PERIOD:.6g} 0 1n", "let output = v(out)",
                         f"meas tran decided find output at={clock + 85e-9:.6g}", "print decided",
                         "wrdata previous.txt " + " ".join(f"v(xcmp.{node})" for node in inner)])
    if decided(runner.run("previous", "\n".join(previous), control)):
        raise SimulationError("the comparator decided high on the previous decision at -1.5 mV")
    state = comparator_state(table(runner.folder / "previous.txt", []), inner)

    def decides_high(difference):
        tried = body(difference, "pwl(0 1 10n 1 10.1n 0)", f"pwl(0 0 {clock:.6g} 0 {clock + edge:.6g} {vdd:.6g})")
        control = "\n".join(["tran 0.05n 110n 0 0.2n", "let output = v(out)",
                             "meas tran decided find output at=105n", "print decided"])
        return decided(runner.run("threshold", "\n".join(tried + [state]), control))

    if decides_high(low) or not decides_high(high):
        raise SimulationError(f"the comparator's threshold lies outside +-1.5 mV at X_P - X_N = {x_difference:.3g} V")
    for _ in range(7):
        middle = (low + high) / 2
        if decides_high(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def x_coupling(runner, conditions, levels):
    """The share of X_P - X_N that the comparator adds to Z_P - Z_N. Its evaluation kicks Z, and the
    kick leaks through the Y-X switches at a rate that follows X, so the two sides keep unequal
    parts of it."""
    return -comparator_threshold(runner, conditions, levels) / levels["x_difference"]


def first_crossing(time, signal, level, rising, after):
    above = signal > level
    index = np.nonzero((above[1:] if rising else ~above[1:]) & (~above[:-1] if rising else above[:-1])
                       & (time[1:] > after))[0]
    if index.size == 0:
        raise SimulationError("the comparator did not decide")
    first = index[0]
    share = (level - signal[first]) / (signal[first + 1] - signal[first])
    return time[first] + share * (time[first + 1] - time[first])


def decision_window(columns, vdd, clock):
    time = columns["time"]
    done = np.maximum(columns["done_p"], columns["done_n"])
    trip = first_crossing(time, done, vdd / 2, True, clock)
    integrators = (columns["integ_p"] + columns["integ_n"]) / 2
    level = float(np.interp(trip, time, integrators))
    start = first_crossing(time, integrators, 0.05 * level, True, clock)
    latch = first_crossing(time, np.minimum(columns["win_p"], columns["win_n"]), 0.95 * vdd, False, clock)
    spread = abs(float(np.interp(trip, time, columns["integ_n"] - columns["integ_p"])))
    if not clock < start < trip or not clock < latch < trip or level <= 0:
        raise SimulationError("the comparator's windows are out of order")
    return {"preamp_window": trip - start, "latch_window": trip - latch, "trip_level": level,
            "gain": spread / COMPARATOR_STEP}


def comparator_noise(runner, conditions, window):
    """Input-referred noise at the decision. The clocked preamp is frozen at mid-window, with its
    integrators held at half their trip level and the latch nodes at VDD, and its input noise is
    weighted by the integration window. The latch pair's noise, frozen with the integrators at
    their trip level, is weighted by the latch's own window and taken back through the preamp's
    gain at the trip."""
    comparator = conditions.read["cells"]["bdc_comparator"]
    vdd = conditions.vdd

    def body(level, source):
        integrators = [f"vhp xcmp.integ_p 0 dc {level:.6g}" + (" ac 1" if source == "integrator" else ""),
                       f"vhn xcmp.integ_n 0 {level:.6g}"]
        return "\n".join([
            f"vdd vdd 0 {vdd:.6g}", f"vinp inp 0 dc {Z_LEVEL}" + (" ac 1" if source == "input" else ""),
            f"vinn inn 0 {Z_LEVEL}", f"vclk clk 0 {vdd:.6g}",
            instance("xcmp", comparator, {"inp": "inp", "inn": "inn", "clk": "clk", "out": "out",
                                          "vdd": "vdd", "vss": "0"}),
            *integrators, f"vwp xcmp.win_p 0 {vdd:.6g}", f"vwn xcmp.win_n 0 {vdd:.6g}",
            "hpreamp preamp 0 poly(2) vhp vhn 0 1 -1", "hlatch latch 0 poly(2) vwp vwn 0 1 -1"])

    instances = {"xcmp": comparator}
    log, path = noise_run(runner, "preamp_noise", body(window["trip_level"] / 2, "input"), "v(preamp)", "vinp")
    checked = check_noise(log, instances, [("xcmp", "integ_p", "tail"), ("xcmp", "integ_n", "tail")])
    preamp = window_noise(*spectrum(path, "inoise_spectrum"), window["preamp_window"])

    log, path = noise_run(runner, "latch_noise", body(window["trip_level"], "integrator"), "v(latch)", "vhp")
    checked += check_noise(log, instances, [("xcmp", "foot_p", "latch_tail"), ("xcmp", "foot_n", "latch_tail")])
    latch = window_noise(*spectrum(path, "inoise_spectrum"), window["latch_window"]) / window["gain"]
    return math.hypot(preamp, latch), preamp, latch, checked
