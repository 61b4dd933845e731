"""Touchstone input with checks"""

import math
import re
from pathlib import Path

import numpy as np
import skrf

FREQ_TOLERANCE_HZ = 1e6
UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}


class TouchstoneError(Exception):
    pass


def _check_text(path):
    """Reject a file whose data lines do not hold whole records of a two-port."""
    text = path.read_text(errors="replace")
    options = [line for line in text.splitlines() if line.strip().startswith("#")]
    if not options:
        raise TouchstoneError(f"{path}: no option line ('# Hz S RI R 50')")
    words = options[0].lower().split()
    unit = next((word for word in words if word in UNITS), "ghz")
    if "s" not in words:
        raise TouchstoneError(f"{path}: option line '{options[0].strip()}' does not give S-parameters")
    numbers, counts = [], []
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("!", 1)[0].strip()
        if not body or body.startswith("#") or body.startswith("["):
            continue
        fields = body.split()
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise TouchstoneError(f"{path}: line {number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise TouchstoneError(f"{path}: line {number}: value {field} is not finite")
        counts.append(len(fields))
        # a three-port record spans lines of 7, 6 and 6 numbers
        if counts[:2] == [7, 6]:
            raise TouchstoneError(f"{path}: holds 3-port records, two ports expected")
        if counts == [7]:
            continue
        # a two-port record is frequency plus eight numbers on one line
        if len(fields) != 9:
            raise TouchstoneError(f"{path}: line {number} holds {len(fields)} numbers, not 9: the file is cut "
                                  "or is not a two-port")
        numbers.append(fields)
    if not numbers:
        raise TouchstoneError(f"{path}: no data")
    return UNITS[unit]


def read(path):
    """Frequencies in Hz and the 2x2 S-matrix per point."""
    path = Path(path)
    if not path.is_file():
        raise TouchstoneError(f"{path}: file is missing")
    if not re.search(r"\.s2p$", path.name, re.I):
        raise TouchstoneError(f"{path}: a two-port Touchstone file (.s2p) is expected")
    _check_text(path)
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise TouchstoneError(f"{path}: unreadable ({error})") from None
    if network.s.shape[1:] != (2, 2):
        raise TouchstoneError(f"{path}: {network.s.shape[1]} ports, two expected")
    if not np.all(np.isfinite(network.s)):
        raise TouchstoneError(f"{path}: values are not finite")
    frequency = np.asarray(network.f, dtype=float)
    if np.any(np.diff(frequency) <= 0):
        raise TouchstoneError(f"{path}: frequencies do not rise")
    return frequency, np.asarray(network.s)


def index_at(frequency, wanted, path="data"):
    """Index of the point within 1 MHz of the wanted frequency; no extrapolation."""
    position = int(np.argmin(np.abs(frequency - wanted)))
    if abs(frequency[position] - wanted) > FREQ_TOLERANCE_HZ:
        raise TouchstoneError(f"{path}: no point within 1 MHz of {wanted / 1e9:g} GHz "
                              f"(nearest {frequency[position] / 1e9:.6g} GHz)")
    return position


def read_states(stem, wanted=(), states=4):
    """S-matrices of every state from STEM_s0.s2p .. STEM_s3.s2p, on one grid."""
    stem = Path(stem)
    base = stem.with_suffix("") if stem.suffix.lower() == ".s2p" else stem
    paths = [base.parent / f"{base.name}_s{state}.s2p" for state in range(states)]
    grid, found = None, []
    for path in paths:
        frequency, s = read(path)
        for value in wanted:
            index_at(frequency, value, path)
        if grid is None:
            grid = frequency
        elif len(frequency) != len(grid) or np.max(np.abs(frequency - grid)) > 1.0:
            raise TouchstoneError(f"{path}: frequency grid differs from {paths[0]}")
        found.append(s)
    return grid, np.array(found)
