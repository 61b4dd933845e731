"""Figures of the walk bench"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import demod
from .figures import STEP_DEG, wrap

CARRIER_HZ = 28e9
TOLERANCE_DEG = 2.0
FINAL_WINDOW = 1e-9
RESET_CODE = 4


def read_columns(path):
    """Time and value pairs as wrdata writes them: t v1 t v2 ..."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable ({error})") from None
    if data.ndim != 2 or data.shape[1] % 2 or data.shape[0] < 100:
        raise ValueError(f"{path}: expected pairs of time and value columns")
    return data[:, 0], [data[:, column] for column in range(1, data.shape[1], 2)]


def read_measures(path):
    """name = value lines of an ngspice log."""
    text = Path(path).read_text(errors="replace")
    return {name.lower(): float(value)
            for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)", text)}


def reset_errors(measures, vdd, when):
    """Trim bits that do not read code 4."""
    wrong = 0
    for state in range(4):
        for bit in range(3):
            name = f"{when}_t{state}_{bit}"
            if name not in measures:
                raise ValueError(f"measure {name} is missing from the log")
            expected = (RESET_CODE >> bit) & 1
            wrong += int((measures[name] > vdd / 2) != bool(expected))
    return wrong


def edges(time, word_bits, vdd):
    """Phase-word edges: 50 % crossings of either bit, those within 1 ns taken as one."""
    found = sorted(t for bit in word_bits for t in demod.crossings(time, bit, vdd / 2))
    merged = []
    for moment in found:
        if not merged or moment - merged[-1] > 1e-9:
            merged.append(moment)
    return merged


def evaluate(time, output, word_bits, vdd):
    moments = edges(time, word_bits, vdd)
    if len(moments) != 4:
        raise ValueError(f"{len(moments)} phase-word edges found, 4 expected")
    centres, degrees, amplitude = demod.phase(time, output, CARRIER_HZ)

    # read the final phase of each dwell: states 1, 2, 3, then 0 again
    ends = [*moments[1:], time[-1]]
    finals, levels = [], []
    for end in ends:
        window = (centres > end - FINAL_WINDOW) & (centres <= end)
        if not np.any(window):
            raise ValueError("a dwell is too short to read its final phase")
        finals.append(np.degrees(np.angle(np.mean(np.exp(1j * np.radians(degrees[window]))))))
        levels.append(float(np.mean(amplitude[window])))

    # take state 0's reference from its last dwell, since the opening after reset is short
    reference = finals[3]
    errors = [wrap(finals[state - 1] - reference - STEP_DEG * state) for state in range(1, 4)]
    settles = [demod.settle_time(centres, degrees, moments[index], ends[index], finals[index], TOLERANCE_DEG)
               for index in range(4)]

    found = {"phase_error_deg": float(np.max(np.abs(errors))), "settle_ns": float(max(settles) * 1e9)}
    for state in range(1, 4):
        found[f"error_state{state}_deg"] = float(errors[state - 1])
    for index, value in enumerate(settles):
        found[f"settle_edge{index + 1}_ns"] = float(value * 1e9)
    found["output_amplitude_min_v"] = min(levels)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="demodulate the walk bench's output")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        measures = read_measures(folder / "run.log")
        for when in ("reset", "final"):
            wrong = reset_errors(measures, args.vdd, when)
            print(f"{when}_code_errors = {wrong}")
            if wrong:
                raise ValueError(f"{wrong} trim bits do not read code 4 ({when}), so no figure is taken")
        print("demodulating the 28 GHz output")
        time, (output, phase0, phase1) = read_columns(folder / "walk_rf.txt")
        found = evaluate(time, output, [phase0, phase1], args.vdd)
    except ValueError as error:
        print(f"walk: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
