"""Decks that a command bench writes itself, as signoff would write them."""

import re
import shutil
import subprocess
from pathlib import Path

FAILED = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"message: .*(failed to|cannot open|mismatched)", re.I | re.M)


class DeckError(Exception):
    pass


def inline(root, text):
    """The project's own includes written in place, with $ROOT resolved, as signoff does for decks."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == ".include" and words[1].startswith("$ROOT/"):
            lines.append(inline(root, (root / words[1][len("$ROOT/"):]).read_text()))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines)


def localise(text, folder):
    """ngspice folds the deck to lower case, paths included, so every compiled controller the
    deck names is copied into the run folder under a lower-case name."""
    def copy(match):
        source = Path(match.group(1))
        target = folder / source.name.lower()
        shutil.copyfile(source, target)
        return f'sim_args=["./{target.name}"]'
    return re.sub(r'sim_args=\["([^"]+)"\]', copy, text)


def simulate(folder, name, text):
    """Writes name.sp into the folder, runs ngspice on it there and keeps its output in name.log."""
    path = folder / f"{name}.sp"
    path.write_text(localise(text, folder))
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or FAILED.search(run.stdout + run.stderr):
        raise DeckError(f"ngspice failed, see {log}")
