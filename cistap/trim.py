"""Production trim solver"""

import argparse
import csv
import itertools
import sys
from pathlib import Path

import numpy as np

from . import design, touchstone
from .figures import STEP_DEG, wrap

STATES = 4
CODES = 8
RESET_CODE = 4
LIMIT_DEG = 7.0
TABLE = Path(__file__).with_name("trim_table.csv")


class OutOfRange(Exception):
    pass


def read_table(path=TABLE):
    """Phase change per state and code at each trim frequency, against code 4: shape (states, codes, frequencies)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: sensitivity table is missing (make trim-table)")
    frequencies = list(design.F_TRIM)
    table = np.full((STATES, CODES, len(frequencies)), np.nan)
    with open(path, newline="") as stream:
        for row in csv.DictReader(line for line in stream if not line.startswith("#")):
            try:
                state, code, frequency = int(row["state"]), int(row["code"]), float(row["frequency_hz"])
                table[state, code, frequencies.index(frequency)] = float(row["phase_deg"])
            except (KeyError, ValueError, IndexError, TypeError) as error:
                raise ValueError(f"{path}: unreadable row {row} ({error})") from None
    if np.isnan(table).any():
        raise ValueError(f"{path}: the table lacks some state, code or frequency")
    return table


def solve(measured_deg, table):
    """Codes that minimise the RMS phase error over both frequencies.

    measured_deg: phase of S21 of each state at reset code, shape (states, frequencies).
    Returns (codes, residual RMS error at each frequency).
    """
    measured_deg = np.asarray(measured_deg, dtype=float)
    combos = np.array(list(itertools.product(range(CODES), repeat=STATES)))
    predicted = measured_deg[None, :, :] + table[np.arange(STATES), combos]
    steps = STEP_DEG * np.arange(STATES)[None, :, None]
    errors = wrap(predicted - predicted[:, :1, :] - steps)
    per_frequency = np.sqrt(np.mean(errors ** 2, axis=1))
    cost = np.mean(per_frequency ** 2, axis=1)
    # prefer the combination nearest reset among equals
    distance = np.sum(np.abs(combos - RESET_CODE), axis=1)
    best = np.lexsort((distance, np.round(cost, 9)))[0]
    return tuple(int(code) for code in combos[best]), per_frequency[best]


def scan_word(codes):
    """Bits in shift order: trim3[2] first, trim0[0] last."""
    return "".join(str((codes[state] >> bit) & 1) for state in reversed(range(STATES)) for bit in (2, 1, 0))


def reach(table):
    """Least reach, in degrees, of states 1 to 3 against state 0 over both frequencies."""
    least = np.inf
    for state in range(1, STATES):
        for frequency in range(table.shape[2]):
            up = table[state, :, frequency].max() - table[0, :, frequency].min()
            down = table[0, :, frequency].max() - table[state, :, frequency].min()
            least = min(least, up, down)
    return float(least)


def measured_phases(stem):
    frequency, s = touchstone.read_states(stem, design.F_TRIM)
    points = [touchstone.index_at(frequency, wanted) for wanted in design.F_TRIM]
    return np.angle(s[:, points, 1, 0], deg=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="per-state trim codes from S21 at 28 and 39 GHz")
    parser.add_argument("dut", help="DUT.s2p names DUT_s0.s2p .. DUT_s3.s2p, one file per state at reset code")
    parser.add_argument("--table", default=str(TABLE))
    args = parser.parse_args(argv)
    try:
        phases = measured_phases(args.dut)
        table = read_table(args.table)
    except (touchstone.TouchstoneError, FileNotFoundError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2

    codes, residual = solve(phases, table)
    print("state  code")
    for state, code in enumerate(codes):
        print(f"{state:5d}  {code:4d}")
    print(f"scan word (trim3[2] first): {scan_word(codes)}")
    for wanted, value in zip(design.F_TRIM, residual):
        print(f"predicted RMS phase error at {wanted / 1e9:g} GHz: {value:.2f} deg")
    if np.any(residual > LIMIT_DEG):
        print(f"trim: out of trim range (residual above {LIMIT_DEG:g} deg)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
