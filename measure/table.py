"""Strict reader of ngspice tables and logs"""

import math
import re
from pathlib import Path


class BadInput(Exception):
    """The ngspice output is missing, truncated or garbled."""


NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
LOG_ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                        r"no such vector|undefined parameter|could not find|unable to open", re.I | re.M)


def read_table(path, columns=None, end=None):
    """Read a wrdata file written with wr_vecnames and wr_singlescale.

    Returns {name in lower case: [values]}, as ngspice names are not case-sensitive. Raises BadInput for a missing or empty file, a row of the
    wrong width, a word that is not a finite number, a missing column, or a scale that
    stops short of end (a truncated run)."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise BadInput(f"{path}: {len(lines)} lines, too short to be a table")
    names = [name.lower() for name in lines[0].split()]
    if any(NUMBER.match(name) for name in names):
        raise BadInput(f"{path}: the first line holds no vector names")
    data = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise BadInput(f"{path}:{number}: {len(words)} columns where the header has {len(names)}")
        for name, word in zip(names, words):
            if not NUMBER.match(word) or not math.isfinite(float(word)):
                raise BadInput(f"{path}:{number}: {word!r} is not a finite number")
            data[name].append(float(word))
    for name in columns or []:
        if name.lower() not in data:
            raise BadInput(f"{path}: no column {name!r} (has {' '.join(names)})")
    if end is not None:
        scale = data[names[0]]
        span = abs(scale[-1] - scale[0]) or 1.0
        if abs(scale[-1] - end) > 1e-6 * span + 1e-15:
            raise BadInput(f"{path}: the scale ends at {scale[-1]:.6g}, not at {end:.6g}, so the run was cut short")
    return data


def check_log(path, marker):
    """Fail unless the log exists, shows no error and holds the marker line that the deck echoes last."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no ngspice log")
    text = path.read_text(errors="replace")
    if found := LOG_ERRORS.search(text):
        raise BadInput(f"{path}: ngspice reported: {found.group(0).strip()}")
    if not re.search(rf"(?m)^\s*{re.escape(marker)}\s*$", text):
        raise BadInput(f"{path}: the run never reached its last line ({marker}), so it is truncated")
    return text
