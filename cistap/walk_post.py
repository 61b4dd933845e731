"""Figures of the walk benches"""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import demod, rfdeck
from .figures import STEP_DEG, wrap

CARRIER_HZ = 28e9
TOLERANCE_DEG = 2.0
FINAL_WINDOW = 1e-9
RESET_CODE = 4


@dataclass(frozen=True)
class Walk:
    """Phase word of each dwell, the one from reset first, and the dwell whose end gives state 0's reference."""
    states: tuple
    reference: int
    banks: int
    bits: int


# The 2-bit walk opens with a short state 0 and reads its reference from a
# last dwell on 0; the 3-bit walk reads it from the opening dwell.
WALKS = {2: Walk((0, 1, 2, 3, 0), 4, 4, 2), 3: Walk((0, 4, 3), 0, 6, 3)}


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


def reset_errors(measures, vdd, when, banks=4):
    """Trim bits that do not read code 4."""
    wrong = 0
    for bank in range(banks):
        for bit in range(3):
            name = f"{when}_t{bank}_{bit}"
            if name not in measures:
                raise ValueError(f"measure {name} is missing from the log")
            expected = (RESET_CODE >> bit) & 1
            wrong += int((measures[name] > vdd / 2) != bool(expected))
    return wrong


def edges(time, word_bits, vdd):
    """Phase-word edges: 50 % crossings of any bit, those within 1 ns taken as one."""
    found = sorted(t for bit in word_bits for t in demod.crossings(time, bit, vdd / 2))
    merged = []
    for moment in found:
        if not merged or moment - merged[-1] > 1e-9:
            merged.append(moment)
    return merged


def evaluate(time, output, word_bits, vdd, walk=WALKS[2]):
    moments = edges(time, word_bits, vdd)
    if len(moments) != len(walk.states) - 1:
        raise ValueError(f"{len(moments)} phase-word edges found, {len(walk.states) - 1} expected")
    centres, degrees, amplitude = demod.phase(time, output, CARRIER_HZ)

    # read the final phase of every dwell
    ends = [*moments, time[-1]]
    finals, levels = [], []
    for end in ends:
        window = (centres > end - FINAL_WINDOW) & (centres <= end)
        if not np.any(window):
            raise ValueError("a dwell is too short to read its final phase")
        finals.append(np.degrees(np.angle(np.mean(np.exp(1j * np.radians(degrees[window]))))))
        levels.append(float(np.mean(amplitude[window])))

    reference = finals[walk.reference]
    visited = [(dwell, state) for dwell, state in enumerate(walk.states) if dwell and state]
    errors = {state: wrap(finals[dwell] - reference - STEP_DEG * state) for dwell, state in visited}
    settles = [demod.settle_time(centres, degrees, moments[index], ends[index + 1], finals[index + 1], TOLERANCE_DEG)
               for index in range(len(moments))]

    found = {"phase_error_deg": float(np.max(np.abs(list(errors.values())))),
             "settle_ns": float(max(settles) * 1e9)}
    for state, error in errors.items():
        found[f"error_state{state}_deg"] = float(error)
    for index, value in enumerate(settles):
        found[f"settle_edge{index + 1}_ns"] = float(value * 1e9)
    found["output_amplitude_min_v"] = min(levels[1:])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="demodulate a walk bench's output")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    parser.add_argument("--bits", type=rfdeck.bit_count, default=2, help="2 for walk, 3 for walk3")
    args = parser.parse_args(argv)
    walk = WALKS[args.bits]
    folder = Path(args.folder)
    try:
        measures = read_measures(folder / "run.log")
        for when in ("reset", "final"):
            wrong = reset_errors(measures, args.vdd, when, walk.banks)
            print(f"{when}_code_errors = {wrong}")
            if wrong:
                raise ValueError(f"{wrong} trim bits do not read code 4 ({when}), so no figure is taken")
        print("demodulating the 28 GHz output")
        time, (output, *word_bits) = read_columns(folder / "walk_rf.txt")
        if len(word_bits) != walk.bits:
            raise ValueError(f"walk_rf.txt holds {len(word_bits)} phase-word bits, {walk.bits} expected")
        found = evaluate(time, output, word_bits, args.vdd, walk)
    except ValueError as error:
        print(f"walk: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
