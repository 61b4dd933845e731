"""Input 1 dB compression point from the compression bench"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import demod

CARRIER = 28e9
LOAD_OHM = 50.0
CYCLES_READ = 10


def fundamental(time, value, frequency=CARRIER, cycles=CYCLES_READ):
    """Peak amplitude of the carrier over the last whole cycles of a record."""
    grid, samples = demod.resample(time, value, 1.0 / (frequency * 64))
    width = cycles * 64
    if len(grid) < width:
        raise ValueError(f"the record holds fewer than {cycles} carrier cycles")
    grid, samples = grid[-width:], samples[-width:]
    omega = 2 * np.pi * frequency
    return 2 * abs(np.mean(samples * np.exp(-1j * omega * grid)))


def read_level(path):
    """Time, source voltage and output voltage of one level's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable ({error})") from None
    if table.shape[1] != 4 or len(table) < 100 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected four finite columns over the record")
    return table[:, 0], table[:, 1], table[:, 3]


def gains(folder):
    """Available input power in dBm and transducer gain in dB, by rising power."""
    found = []
    for path in Path(folder).glob("level_*.txt"):
        match = re.fullmatch(r"level_(-?\d+(?:\.\d+)?)\.txt", path.name)
        if not match:
            raise ValueError(f"{path}: not a level file")
        time, source, output = read_level(path)
        available = fundamental(time, source) ** 2 / (8 * LOAD_OHM)
        delivered = fundamental(time, output) ** 2 / (2 * LOAD_OHM)
        found.append((float(match.group(1)), 10 * np.log10(available / 1e-3), 10 * np.log10(delivered / available)))
    if len(found) < 3:
        raise ValueError(f"{folder}: fewer than three power levels")
    found.sort()
    levels = np.array([item[0] for item in found])
    measured = np.array([item[1] for item in found])
    if np.max(np.abs(levels - measured)) > 0.05:
        raise ValueError("a level file's source amplitude does not match its name")
    return measured, np.array([item[2] for item in found])


def input_p1db(power, gain):
    """Available input power where the gain first falls 1 dB below its value at the lowest level."""
    drop = gain[0] - gain
    for index in range(1, len(power)):
        if drop[index] >= 1.0:
            share = (1.0 - drop[index - 1]) / (drop[index] - drop[index - 1])
            return float(power[index - 1] + share * (power[index] - power[index - 1]))
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description="input 1 dB compression point from the level files")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    power, gain = gains(args.folder)
    for level, value in zip(power, gain):
        nominal = round(level)
        name = f"{nominal}dbm" if nominal >= 0 else f"minus{-nominal}dbm"
        print(f"gain_at_{name}_db = {value:.4f}")
    found = input_p1db(power, gain)
    if found is None:
        print(f"compression: gain fell {gain[0] - gain.min():.2f} dB at most, "
              f"so the 1 dB point lies above {power[-1]:+.1f} dBm", file=sys.stderr)
        return 1
    print(f"small_signal_gain_db = {gain[0]:.4f}")
    print(f"input_p1db_dbm = {found:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
