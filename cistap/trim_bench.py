"""Trim bench: reset-code S21, the product solver, then a sweep at the chosen codes"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import design, figures, rfdeck, touchstone, trim

BANDS = ((24.25e9, 29.5e9), (37e9, 43.5e9))
WIDE = (16e9, 48e9)

# The 3-bit sweep runs 16 to 48 GHz on a 0.25 GHz grid that holds both trim
# bands' edges, so the in-band figures keep the points they had on the band
# alone.
WIDE_SWEEP = "lin 129 16e9 48e9"


def wide_phase_error(frequency, s21):
    """Worst absolute phase error over the states from 16 to 48 GHz.

    A sweep that stops short of either end is refused, because the figure
    would then be that of a narrower band, in-band at worst.
    """
    frequency = np.asarray(frequency, dtype=float)
    low, high = WIDE
    if frequency.min() > low + 1.0 or frequency.max() < high - 1.0:
        raise ValueError(f"the sweep runs {frequency.min() / 1e9:g} to {frequency.max() / 1e9:g} GHz and does "
                         f"not cover {low / 1e9:g} to {high / 1e9:g} GHz, so wide_phase_error_deg is not taken")
    wide = figures.band(frequency, low, high)
    return float(np.max(np.abs(figures.phase_errors(s21[:, wide]))))


def evaluate(frequency, s, codes, residual, reach=None, step=None):
    """Figures at the chosen codes; reach and step where the 2-bit bench gives them."""
    s21 = s[:, :, 1, 0]
    inside = figures.band(frequency, design.F_LOW, design.F_HIGH)
    trimmed = np.zeros_like(inside)
    for low, high in BANDS:
        trimmed |= figures.band(frequency, low, high)
    found = {"rms_phase_error_deg": float(np.max(figures.rms_phase_error(s21[:, trimmed]))),
             "wide_phase_error_deg": wide_phase_error(frequency, s21)}
    if reach is not None:
        found["reach_deg"] = reach
        found["step_deg"] = step
    found.update({
        "insertion_loss_trimmed_db": float(np.max(-figures.gain_db(s21[:, inside]))),
        "rms_gain_error_trimmed_db": float(np.max(figures.rms_gain_error(s21[:, inside]))),
        "s11_trimmed_db": float(np.max(figures.gain_db(s[:, inside, 0, 0]))),
        "s22_trimmed_db": float(np.max(figures.gain_db(s[:, inside, 1, 1]))),
    })
    # name each code by its state at two bits and by its bank at three
    owner = "state" if len(codes) == trim.STATES else "bank"
    for bank, code in enumerate(codes):
        found[f"code_{owner}{bank}"] = code
    for wanted, value in zip(design.F_TRIM, residual):
        found[f"predicted_residual_{wanted / 1e9:g}ghz_deg"] = float(value)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim the simulated part and sweep it at the chosen codes")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/trim"))
    parser.add_argument("--bits", type=rfdeck.bit_count, default=2)
    parser.add_argument("--table", default=str(trim.TABLE))
    parser.add_argument("--stage-table", default=str(trim.STAGE_TABLE))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    path = rfdeck.PATHS[args.bits]
    table = trim.read_tables(args.bits, args.table, args.stage_table)

    if args.bits == 2:
        print("simulating every state at every code at 28 and 39 GHz")
        phases, _ = rfdeck.table(folder, design.F_TRIM)
        reset = phases[:, trim.RESET_CODE, :]
        own = figures.wrap(phases - reset[:, None, :])
        reach = trim.reach(own)
        step = float(np.max(np.abs(np.diff(own, axis=1))))
        sweeps, swept = "lin 201 10e9 60e9", "10 to 60 GHz"
    else:
        print(f"simulating the {path.states} states at code {trim.RESET_CODE} at 28 and 39 GHz")
        phases, _ = rfdeck.table(folder, design.F_TRIM, path, codes=[trim.RESET_CODE])
        reset = phases[:, 0, :]
        reach = step = None
        sweeps, swept = WIDE_SWEEP, "16 to 48 GHz"

    print("solving for codes with the committed table" + ("s" if args.bits == 3 else ""))
    codes, residual = trim.solve(reset, table, args.bits)
    print(f"codes {codes}, scan word {trim.scan_word(codes)}")

    print(f"sweeping {swept} at the chosen codes")
    try:
        frequency, s = rfdeck.sweep(folder, "trimmed", codes, sweeps, path)
        found = evaluate(frequency, s, codes, residual, reach, step)
    except (touchstone.TouchstoneError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
