"""Figures of the sparams benches"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import design, figures, rfdeck, touchstone

CODES = (0, 4, 7)
STATES = 4


@dataclass(frozen=True)
class Layout:
    """States and code sets of one bench; a set names its files, sp_SET_sS.s2p."""
    bench: str
    states: int
    sets: tuple
    phase_sets: tuple

    @property
    def reset(self):
        return self.sets.index("c4")


# The 3-bit bench adds mixed sets, mA_B with the 2-bit banks at code A and the
# stage's at B, since the worst standing wave needs each block at its own
# worst code. Phase error is taken at code 4 and at the mixed sets.
LAYOUTS = {
    2: Layout("sparams", STATES, tuple(f"c{code}" for code in CODES), ("c4",)),
    3: Layout("sparams3", 2 * STATES, tuple(f"c{code}" for code in CODES) + ("m0_7", "m7_0"), ("c4", "m0_7", "m7_0")),
}


def load(folder, bits=2):
    """S-matrices, shape (states, sets, points, 2, 2), and the grid."""
    layout = LAYOUTS[bits]
    grid, found = None, []
    for state in range(layout.states):
        row = []
        for name in layout.sets:
            path = Path(folder) / f"sp_{name}_s{state}.s2p"
            frequency, s = touchstone.read(path)
            if grid is None:
                grid = frequency
            elif len(frequency) != len(grid) or np.max(np.abs(frequency - grid)) > 1.0:
                raise touchstone.TouchstoneError(f"{path}: grid differs from the other states")
            row.append(s)
        found.append(row)
    return grid, np.array(found)


def evaluate(frequency, s, bits=2):
    """Figure name to value."""
    layout = LAYOUTS[bits]
    inside = figures.band(frequency, design.F_LOW, design.F_HIGH)
    at28 = touchstone.index_at(frequency, 28e9)
    s21 = s[:, :, :, 1, 0]
    errors = np.array([figures.phase_errors(s21[:, layout.sets.index(name), :]) for name in layout.phase_sets])
    loss = -figures.gain_db(s21)
    return {
        "phase_error_deg": float(np.max(np.abs(errors[:, :, inside]))),
        "rms_phase_error_reset_deg": float(np.max(figures.rms_phase_error(s21[:, layout.reset, inside]))),
        "rms_gain_error_db": float(np.max(figures.worst_rms_gain_error(s21[:, :, inside]))),
        "rms_gain_error_reset_db": float(np.max(figures.rms_gain_error(s21[:, layout.reset, inside]))),
        "insertion_loss_db": float(np.max(loss[:, :, inside])),
        "insertion_loss_28ghz_db": float(np.max(loss[:, :, at28])),
        "s11_db": float(np.max(figures.gain_db(s[:, :, inside, 0, 0]))),
        "s22_db": float(np.max(figures.gain_db(s[:, :, inside, 1, 1]))),
    }


def print_figures(frequency, s, bits=2):
    for name, value in evaluate(frequency, s, bits).items():
        print(f"{name} = {value:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the phase states from a sparams bench")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--bits", type=rfdeck.bit_count, default=2, help="2 for the four states, 3 for the eight")
    args = parser.parse_args(argv)
    print(f"reading Touchstone files in {args.folder}")
    try:
        frequency, s = load(args.folder, args.bits)
    except touchstone.TouchstoneError as error:
        print(f"sparams: {error}", file=sys.stderr)
        return 2
    print_figures(frequency, s, args.bits)
    return 0


if __name__ == "__main__":
    sys.exit(main())
