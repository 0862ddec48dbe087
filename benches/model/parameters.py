"""The model's parameter file at one corner, from the bench's netlist and short block simulations."""

from pathlib import Path

from . import blocks, cells, conversions

SEED = 1
NOTES = {
    "sample_noise": "V rms on each Y, estimate from .noise of the sampler with the pulse on",
    "exs_noise": "V rms on EXS, estimate from .noise of the generator with its sampler on",
    "purge_noise": "V rms on X at MSEL 31, estimate from .noise of the DAC side with the purge on",
    "vdac_noise": "V rms on V_DAC, estimate from .noise of the buffer on its lumped load",
    "comparator_noise": "V rms at Z, estimate from .noise of the comparator over its integration window",
}


def coupling(runner, conditions, folder, values, generator, c_x):
    """The comparator's share of X_P - X_N, found at the X and Z levels of the model's own last
    decision on the generator run's imbalance, with X on C_X and VH at the generator run's
    first decision. It rises with X by about a quarter from 1.86 V to 1.98 V, so the levels
    must be the converter's and not the lift table's aim."""
    path = Path(folder) / "bias.params"
    conversions.write_parameters(path, values | {"x_coupling": 0.0})
    _, decisions = conversions.convert(folder, "bias", [blocks.IMBALANCE], path, generator["vex"], trace=True)
    xp, xn, zp, zn = decisions[-1]
    levels = {"x": (xp + xn) / 2, "z": (zp + zn) / 2, "x_difference": xp - xn, "c_x": c_x, "vh": generator["vh"]}
    return blocks.x_coupling(runner, conditions, levels)


def simulate(folder, header, netlist_path, vh, vdd, noise=True):
    """Writes model.params in the folder. Returns its path, the parameters, and what the block
    runs found beside them. Without noise only the capacitances, the generator and the
    comparator's threshold are simulated, and every noise source of the model is zero."""
    folder = Path(folder)
    read = cells.read(netlist_path, header)
    runner = blocks.Runner(folder, header, netlist_path)
    conditions = blocks.Conditions(vh, vdd, read)

    measured = blocks.capacitances(runner, conditions)
    values = blocks.dac_parameters(read, measured)
    generator = blocks.generator(runner, conditions)
    values |= blocks.buffer_parameters(read, generator)
    values["vdd"] = vdd
    values |= {name: 0.0 for name in conversions.NOISE_NAMES}
    values["x_coupling"] = coupling(runner, conditions, folder, values, generator, measured["c_x_all"])
    found = {"vex": generator["vex"], "vdac": generator["vdac"], "sample_gain": generator["sample_gain"]}

    if noise:
        window = blocks.comparator_window(runner, conditions)
        comparator, preamp, latch, comparator_checked = blocks.comparator_noise(runner, conditions, window)
        sample, sample_checked = blocks.sampler_noise(runner, conditions)
        exs, exs_checked = blocks.exs_noise(runner, conditions, generator["vex"])
        purge, purge_checked = blocks.purge_noise(runner, conditions)
        rail, rail_checked = blocks.rail_noise(runner, conditions, generator["load"], generator["exs"])
        values |= {"sample_noise": sample, "exs_noise": exs, "purge_noise": purge, "vdac_noise": rail,
                   "comparator_noise": comparator}
        found |= window | {"preamp_noise": preamp, "latch_noise": latch,
                           "devices_checked": comparator_checked + sample_checked + exs_checked
                           + purge_checked + rail_checked}
    values["seed"] = SEED

    path = folder / "model.params"
    conversions.write_parameters(path, values, NOTES if noise else {})
    return path, values, found
