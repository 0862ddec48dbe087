#!/usr/bin/env python3
"""Energy of one conversion in two runs: the whole circuit with the controller in Icarus, then
the synthesised controller as kit transistors with the comparator's decisions of the first run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import figures  # noqa: E402

# bdc_top ports that the controller does not drive
NOT_CONTROLLED = {"vh", "vdd", "vss", "vex", "vinp", "vinn", "ibias", "cmp_out",
                  "spl_trim0", "spl_trim1", "spl_trim2", "spl_trim3"}

# first stages that take a controller line, with the position of their input node
RECEIVERS = {"sg13g2_buf_1": 1, "bdc_levelshift": 0}


class EnergyError(Exception):
    pass


def statements(text):
    """SPICE lines with their continuations joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return [line.split() for line in joined]


def receivers(top_text):
    """The instances of bdc_top that a controller line drives, moved onto the receivers' own
    supplies (vdd_receivers, vh_receivers)."""
    lines = statements(top_text)
    start = next((index for index, words in enumerate(lines)
                  if words[:2] == [".subckt", "bdc_top"]), None)
    if start is None:
        raise EnergyError("no bdc_top subcircuit")
    controlled = set(lines[start][2:]) - NOT_CONTROLLED
    found, driven = [], set()
    for words in lines[start + 1:]:
        if words[0].lower() == ".ends":
            break
        nodes, cell = words[1:-1], words[-1]
        lines_in = controlled.intersection(nodes)
        if not lines_in:
            continue
        if cell not in RECEIVERS or nodes[RECEIVERS[cell]] not in controlled or len(lines_in) > 1:
            raise EnergyError(f"{words[0]} takes {', '.join(sorted(lines_in))} "
                              f"but is not a known first stage")
        driven.add(nodes[RECEIVERS[cell]])
        supplies = {"vdd": "vdd_receivers", "vh": "vh_receivers"}
        found.append(" ".join([words[0]] + [supplies.get(node, node) for node in nodes] + [cell]))
    missing = controlled - driven
    if missing:
        raise EnergyError(f"no first stage found for {', '.join(sorted(missing))}")
    return found


def replay(waves, name="cmp_out", resolution=2e-3):
    """A PWL source that repeats the comparator's output, keeping every sample next to a change
    of more than the resolution."""
    time, value = waves["time"], waves[name]
    keep = [0]
    for index in range(1, len(time) - 1):
        if (abs(value[index] - value[keep[-1]]) > resolution
                or abs(value[index + 1] - value[index]) > resolution):
            keep.append(index)
    keep.append(len(time) - 1)
    points = [f"{time[index]:.9e} {value[index]:.6e}" for index in keep]
    rows = [" ".join(points[start:start + 4]) for start in range(0, len(points), 4)]
    return "vcomparator cmp_out vss pwl(" + "\n+ ".join(rows) + ")\n"


def deck(root, header, netlist, msel, name):
    text = (root / "benches" / name).read_text()
    title, body = text.split("\n", 1)
    return "\n".join([title, f".include {header}", f".include {netlist}", f".param msel={msel}",
                      decks.inline(root, body)])


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    msel = float(os.environ["SIGNOFF_MSEL"])
    if not msel.is_integer():
        print(f"energy: MSEL {msel} is not a whole number", file=sys.stderr)
        return 1

    try:
        decks.simulate(folder, "analog", deck(root, header, netlist, int(msel), "energy_analog.sp"))
        analog = figures.energy(str(folder), "analog.txt")
        waves = figures.load(str(folder / "analog.txt"), ["cmp_out"])
        (folder / "comparator.spice").write_text(replay(waves))
        (folder / "receivers.spice").write_text(
            "\n".join(receivers((root / "spice" / "bdc_top.spice").read_text())) + "\n")
        decks.simulate(folder, "controller",
                       deck(root, header, netlist, int(msel), "energy_controller.sp"))
        controller = figures.energy(str(folder), "controller.txt")
    except (decks.DeckError, figures.WaveformError, EnergyError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    if controller["code"] != analog["code"]:
        print(f"energy: the gate-level controller read {controller['code']}, "
              f"the controller in Icarus {analog['code']}", file=sys.stderr)
        return 1

    print(f"energy_analog_nj = {analog['energy_nj']:.6g}")
    print(f"energy_controller_nj = {controller['energy_nj']:.6g}")
    print(f"energy_nj = {analog['energy_nj'] + controller['energy_nj']:.6g}")
    print(f"code = {analog['code']}")
    print(f"conversion_us = {analog['conversion_us']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
