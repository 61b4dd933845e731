"""Trim bench: reset-code S21, the product solver, then a sweep at the chosen codes"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import design, figures, rfdeck, trim

BANDS = ((24.25e9, 29.5e9), (37e9, 43.5e9))
WIDE = (16e9, 48e9)


def evaluate(frequency, s, codes, residual, reach, step):
    s21 = s[:, :, 1, 0]
    inside = figures.band(frequency, design.F_LOW, design.F_HIGH)
    trimmed = np.zeros_like(inside)
    for low, high in BANDS:
        trimmed |= figures.band(frequency, low, high)
    wide = figures.band(frequency, *WIDE)
    found = {
        "rms_phase_error_deg": float(np.max(figures.rms_phase_error(s21[:, trimmed]))),
        "wide_phase_error_deg": float(np.max(np.abs(figures.phase_errors(s21[:, wide])))),
        "reach_deg": reach,
        "step_deg": step,
        "insertion_loss_trimmed_db": float(np.max(-figures.gain_db(s21[:, inside]))),
        "rms_gain_error_trimmed_db": float(np.max(figures.rms_gain_error(s21[:, inside]))),
        "s11_trimmed_db": float(np.max(figures.gain_db(s[:, inside, 0, 0]))),
        "s22_trimmed_db": float(np.max(figures.gain_db(s[:, inside, 1, 1]))),
    }
    for state, code in enumerate(codes):
        found[f"code_state{state}"] = code
    for wanted, value in zip(design.F_TRIM, residual):
        found[f"predicted_residual_{wanted / 1e9:g}ghz_deg"] = float(value)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim the simulated part and sweep it at the chosen codes")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/trim"))
    parser.add_argument("--table", default=str(trim.TABLE))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    table = trim.read_table(args.table)

    print("simulating every state at every code at 28 and 39 GHz")
    phases, _ = rfdeck.table(folder, design.F_TRIM)
    reset = phases[:, trim.RESET_CODE, :]
    own = figures.wrap(phases - reset[:, None, :])
    reach = trim.reach(own)
    step = float(np.max(np.abs(np.diff(own, axis=1))))

    print("solving for codes with the committed table")
    codes, residual = trim.solve(reset, table)
    print(f"codes {codes}, scan word {trim.scan_word(codes)}")

    print("sweeping 10 to 60 GHz at the chosen codes")
    frequency, s = rfdeck.sweep(folder, "trimmed", codes, "lin 201 10e9 60e9")
    for name, value in evaluate(frequency, s, codes, residual, reach, step).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
