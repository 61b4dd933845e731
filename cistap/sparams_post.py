"""Figures of the sparams bench"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import design, figures, touchstone

CODES = (0, 4, 7)
STATES = 4


def load(folder):
    """S-matrices, shape (states, codes, points, 2, 2), and the grid."""
    grid, found = None, []
    for state in range(STATES):
        row = []
        for code in CODES:
            path = Path(folder) / f"sp_c{code}_s{state}.s2p"
            frequency, s = touchstone.read(path)
            if grid is None:
                grid = frequency
            elif len(frequency) != len(grid) or np.max(np.abs(frequency - grid)) > 1.0:
                raise touchstone.TouchstoneError(f"{path}: grid differs from the other states")
            row.append(s)
        found.append(row)
    return grid, np.array(found)


def evaluate(frequency, s):
    """Figure name to value."""
    inside = figures.band(frequency, design.F_LOW, design.F_HIGH)
    at28 = touchstone.index_at(frequency, 28e9)
    reset = CODES.index(4)
    s21 = s[:, :, :, 1, 0]
    errors = figures.phase_errors(s21[:, reset, :])
    loss = -figures.gain_db(s21)
    return {
        "phase_error_deg": float(np.max(np.abs(errors[:, inside]))),
        "rms_phase_error_reset_deg": float(np.max(figures.rms_phase_error(s21[:, reset, inside]))),
        "rms_gain_error_db": float(np.max(figures.worst_rms_gain_error(s21[:, :, inside]))),
        "rms_gain_error_reset_db": float(np.max(figures.rms_gain_error(s21[:, reset, inside]))),
        "insertion_loss_db": float(np.max(loss[:, :, inside])),
        "insertion_loss_28ghz_db": float(np.max(loss[:, :, at28])),
        "s11_db": float(np.max(figures.gain_db(s[:, :, inside, 0, 0]))),
        "s22_db": float(np.max(figures.gain_db(s[:, :, inside, 1, 1]))),
    }


def print_figures(frequency, s):
    for name, value in evaluate(frequency, s).items():
        print(f"{name} = {value:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the four states from the sparams bench")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    print(f"reading Touchstone files in {args.folder}")
    try:
        frequency, s = load(args.folder)
    except touchstone.TouchstoneError as error:
        print(f"sparams: {error}", file=sys.stderr)
        return 2
    print_figures(frequency, s)
    return 0


if __name__ == "__main__":
    sys.exit(main())
