#!/usr/bin/env python3
"""SNR of the real-number model at one corner, with its parameters from this corner's block runs."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import blocks, conversions, parameters  # noqa: E402
from model.netlist import NetlistError  # noqa: E402

CONVERSIONS = 1024
CYCLES = 13
# 0.2 dB below full scale, so that noise does not clip the peaks at 0 and 1023
AMPLITUDE = 500.0
OVERSAMPLING = 4

CAPACITORS = ["c_unit", "c_unary", "c_unary_top", "c_select", "c_x_wire", "c_bridge", "c_lower_wire",
              "c_sample", "c_y", "c_z", "c_exs", "c_divider"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        path, values, found = parameters.simulate(folder, os.environ["SIGNOFF_HEADER"],
                                                  os.environ["SIGNOFF_NETLIST"],
                                                  float(os.environ["SIGNOFF_VH"]),
                                                  float(os.environ["SIGNOFF_VDD"]))
        positions = conversions.sine_positions(CONVERSIONS, CYCLES, AMPLITUDE)
        codes = conversions.convert(folder, "sine", positions, path, found["vex"], positions=True)
        snr = conversions.snr_db(codes, CYCLES)
        snr_osr4 = conversions.snr_db(conversions.accumulated(codes, OVERSAMPLING), CYCLES)
    except (blocks.SimulationError, conversions.ModelError, NetlistError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"snr_db = {snr:.4g}")
    print(f"snr_osr4_db = {snr_osr4:.4g}")
    print(f"lowest_code = {min(codes)}")
    print(f"highest_code = {max(codes)}")

    # parameters
    for name in CAPACITORS:
        print(f"{name}_ff = {values[name] * 1e15:.5g}")
    print(f"vex_v = {found['vex']:.5g}")
    print(f"vdac_v = {found['vdac']:.5g}")
    print(f"buffer_gain = {values['buffer_gain']:.6g}")
    print(f"buffer_offset_mv = {values['buffer_offset'] * 1e3:.4g}")
    print(f"sample_gain = {found['sample_gain']:.6g}")
    print(f"x_coupling = {values['x_coupling']:.4g}")
    for name in conversions.NOISE_NAMES:
        print(f"{name}_uv = {values[name] * 1e6:.4g} (estimate from .noise)")
    print(f"preamp_noise_uv = {found['preamp_noise'] * 1e6:.4g} (estimate from .noise, at the comparator input)")
    print(f"latch_noise_uv = {found['latch_noise'] * 1e6:.4g} (estimate from .noise, at the comparator input)")
    print(f"preamp_window_ns = {found['preamp_window'] * 1e9:.4g}")
    print(f"latch_window_ns = {found['latch_window'] * 1e9:.4g}")
    print(f"preamp_gain = {found['gain']:.4g}")
    print(f"noise_devices_checked = {found['devices_checked']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
