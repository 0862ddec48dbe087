#!/usr/bin/env python3
"""One point of the 16-point input ramp at MSEL 31: the convert deck at that imbalance, and the
real-number model at the same point with its capacitors and V_DAC from this run's netlist."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import figures  # noqa: E402
from model import blocks, conversions, parameters  # noqa: E402
from model.netlist import NetlistError  # noqa: E402

POINTS = 16
LOWEST, HIGHEST = -0.020, 0.020


def step_of(text):
    value = float(text)
    if not value.is_integer():
        raise ValueError(f"ramp step {text} is not a whole number")
    return int(value)


def imbalance_of(step):
    if not 0 <= step < POINTS:
        raise ValueError(f"ramp step {step} is outside 0 to {POINTS - 1}")
    return LOWEST + step * (HIGHEST - LOWEST) / (POINTS - 1)


def deck(root, header, netlist, imbalance):
    text = (root / "benches" / "convert.sp").read_text()
    title, body = text.split("\n", 1)
    body, count = re.subn(r"^\.param imbalance=.*$", f".param imbalance={imbalance:.6g}", body, flags=re.M)
    if count != 1:
        raise SystemExit("ramp: the convert deck has no single imbalance line")
    body = decks.inline(root, body)
    return "\n".join([f"{title}, ramp point", f".include {header}", f".include {netlist}",
                      ".param msel=31", body])


def model_code(folder, header, netlist, imbalance):
    """The model's code with every noise source at zero."""
    path, _, found = parameters.simulate(folder, header, netlist, float(os.environ["SIGNOFF_VH"]),
                                         float(os.environ["SIGNOFF_VDD"]), noise=False)
    return conversions.convert(folder, "ramp_model", [imbalance], path, found["vex"])[0]


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    step = step_of(os.environ["SIGNOFF_RAMP_STEP"])
    imbalance = imbalance_of(step)

    try:
        decks.simulate(folder, "ramp", deck(root, header, netlist, imbalance))
    except decks.DeckError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    try:
        found = figures.convert(str(folder))
    except figures.WaveformError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    print(f"imbalance_pct = {imbalance * 100:.6g}")
    print(f"code = {found['code']}")
    print(f"nominal_code = {figures.nominal_code(imbalance):.6g}")
    print(f"code_error_lsb = {found['code_error_lsb']:.6g}", flush=True)

    # The transistor figures above stand even when the model's block runs fail.
    try:
        model = model_code(folder, header, netlist, imbalance)
    except (blocks.SimulationError, conversions.ModelError, NetlistError) as error:
        print(f"ramp: model: {error}", file=sys.stderr)
        return 1
    print(f"model_code = {model}")
    print(f"model_error_lsb = {abs(model - found['code'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
