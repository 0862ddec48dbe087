"""The real-number model with the controller in Icarus: its parameter file, its conversions and
the SNR of a sine."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["rtl/bdc_ctrl.sv", "model/bdc_model.sv", "benches/model/bdc_model_tb.sv"]
SUMMARY = re.compile(r"^model bench: (\d+) conversions, (\d+) sequence errors, (\d+) window misses\s*$", re.M)
NOISE_NAMES = ("sample_noise", "exs_noise", "purge_noise", "vdac_noise", "comparator_noise")
DECISION = re.compile(r"^model: decision \d+ at \d+ ns, rail \S+ V, X (\S+) (\S+) V, Z (\S+) (\S+) V,", re.M)
BUILT = set()


class ModelError(Exception):
    pass


# parameter file

def write_parameters(path, values, notes=None):
    """One 'name value' line each, with a note after '#' where one is given."""
    notes = notes or {}
    lines = []
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"parameter {name} is {value!r}")
        line = f"{name} {value:.9g}"
        if name in notes:
            line += f"  # {notes[name]}"
        lines.append(line)
    Path(path).write_text("\n".join(lines) + "\n")


# conversions

def build(folder):
    program = Path(folder) / "bdc_model_tb.vvp"
    if str(program) in BUILT:
        return program
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), *SOURCES], cwd=ROOT,
                          capture_output=True, text=True)
    (Path(folder) / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed, see {Path(folder) / 'iverilog.log'}")
    BUILT.add(str(program))
    return program


def convert(folder, name, inputs, parameters, vh, msel=31, b_os=512, positions=False, trace=False):
    """Codes of the model for each input, as imbalances or as DATA positions. With trace, also
    the X and Z levels of every decision, as (X_P, X_N, Z_P, Z_N)."""
    folder = Path(folder)
    program = build(folder)
    input_path, code_path = folder / f"{name}_inputs.txt", folder / f"{name}_codes.txt"
    input_path.write_text("".join(f"{value:.12g}\n" for value in inputs))
    if code_path.exists():
        code_path.unlink()
    arguments = ["vvp", "-n", str(program), f"+params={parameters}", f"+inputs={input_path}",
                 f"+codes={code_path}", f"+msel={msel}", f"+b_os={b_os}", f"+vh={vh:.9g}"]
    if positions:
        arguments.append("+positions")
    if trace:
        arguments.append("+trace")
    done = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or "FATAL" in log.upper():
        raise ModelError(f"vvp stopped, see {folder / (name + '.log')}")
    codes = codes_of(log, code_path, len(inputs))
    if not trace:
        return codes
    decisions = [tuple(float(value) for value in levels) for levels in DECISION.findall(log)]
    if not decisions:
        raise ModelError(f"no decision traced in {folder / (name + '.log')}")
    return codes, decisions


def codes_of(log, path, expected):
    """The codes a run wrote. The summary must appear once and every input must have its code,
    with no sequence error or window miss in the model."""
    found = SUMMARY.findall(log)
    if len(found) != 1:
        raise ModelError(f"{len(found)} summary lines in the model run, expected 1")
    count, errors, misses = (int(value) for value in found[0])
    if count != expected:
        raise ModelError(f"{count} conversions for {expected} inputs")
    if errors or misses:
        raise ModelError(f"{errors} sequence errors and {misses} window misses in the model")
    if not Path(path).is_file():
        raise ModelError(f"{path}: no codes written")
    text = Path(path).read_text().split()
    if len(text) != expected or not all(word.isdigit() and int(word) < 1024 for word in text):
        raise ModelError(f"{path}: {len(text)} codes for {expected} inputs, or a code that is no DATA value")
    return [int(word) for word in text]


# sine test

def sine_positions(count, cycles, amplitude, phase=0.0):
    """DATA positions of a sine of whole cycles about mid-scale."""
    check_coherent(count, cycles)
    index = np.arange(count)
    return 512.0 + amplitude * np.sin(2 * np.pi * cycles * index / count + phase)


def check_coherent(count, cycles):
    if not 0 < cycles < count / 2 or math.gcd(count, cycles) != 1:
        raise ModelError(f"{cycles} cycles in {count} samples is not a coherent sine")


def snr_db(samples, cycles):
    """Signal over everything else but DC, harmonics included, for a sine of whole cycles."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    check_coherent(count, cycles)
    if not np.all(np.isfinite(samples)):
        raise ModelError("a sample is not a number")
    power = np.abs(np.fft.fft(samples - samples.mean())) ** 2
    signal = power[cycles] + power[count - cycles]
    noise = power[1:].sum() - signal
    if noise <= 0:
        raise ModelError("no noise at all in the samples")
    return 10 * math.log10(signal / noise)


def accumulated(samples, ratio):
    """Sums of each run of ratio consecutive conversions."""
    samples = np.asarray(samples, dtype=float)
    if samples.size % ratio:
        raise ModelError(f"{samples.size} conversions do not split into groups of {ratio}")
    return samples.reshape(-1, ratio).sum(axis=1)
