"""Production trim solver"""

import argparse
import csv
import functools
import itertools
import sys
from pathlib import Path

import numpy as np

from . import design, rfdeck, touchstone
from .figures import STEP_DEG, wrap

STATES = 4
CODES = 8
RESET_CODE = 4
LIMIT_DEG = 7.0
TABLE = Path(__file__).with_name("trim_table.csv")
STAGE_TABLE = Path(__file__).with_name("trim_table_stage.csv")

# Among 3-bit code sets within this much of the best residual, the one whose
# stage codes lie nearest reset wins, because the stage's two paths then keep
# equal loss. The stage banks shift whole halves of the states, so many sets
# trim almost equally well.
STAGE_TIE_DEG = 0.1


class OutOfRange(Exception):
    pass


def read_table(path=TABLE, banks=range(STATES)):
    """Phase change per bank and code at each trim frequency, against code 4: shape (banks, codes, frequencies).

    The table's state column names the bank, which is the state's own at two bits.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: sensitivity table is missing (make trim-table)")
    frequencies = list(design.F_TRIM)
    banks = list(banks)
    table = np.full((len(banks), CODES, len(frequencies)), np.nan)
    with open(path, newline="") as stream:
        for row in csv.DictReader(line for line in stream if not line.startswith("#")):
            try:
                bank, code, frequency = int(row["state"]), int(row["code"]), float(row["frequency_hz"])
                table[banks.index(bank), code, frequencies.index(frequency)] = float(row["phase_deg"])
            except (KeyError, ValueError, IndexError, TypeError) as error:
                raise ValueError(f"{path}: unreadable row {row} ({error})") from None
    if np.isnan(table).any():
        raise ValueError(f"{path}: the table lacks some state, code or frequency")
    return table


def read_tables(bits=2, path=TABLE, stage_path=STAGE_TABLE):
    """Every bank's table for a 2-bit or 3-bit part, in bank order."""
    table = read_table(path)
    if bits == 2:
        return table
    return np.concatenate([table, read_table(stage_path, rfdeck.STAGE.banks)])


@functools.lru_cache(maxsize=None)
def code_sets(banks):
    """Every set of codes of the given number of banks, the last bank counting fastest."""
    return np.array(list(itertools.product(range(CODES), repeat=banks)))


def solve(measured_deg, table, bits=2):
    """Codes that minimise the RMS phase error over both frequencies.

    measured_deg: phase of S21 of each state at reset code, shape (states, frequencies).
    table: phase change per bank and code, shape (banks, codes, frequencies).
    Returns (codes per bank, residual RMS error at each frequency).
    """
    path = rfdeck.PATHS[bits]
    measured_deg = np.asarray(measured_deg, dtype=float)
    if measured_deg.shape[0] != path.states or table.shape[0] != len(path.banks):
        raise ValueError(f"{bits} bits take {path.states} states and {len(path.banks)} banks, "
                         f"not {measured_deg.shape[0]} and {table.shape[0]}")
    count = len(path.banks)

    # Sum each state's squared error over the codes of its own banks and
    # state 0's only, then spread it over the others. At three bits this
    # takes a tenth of the time of predicting every state for all 8^6 sets.
    reference = path.banks_of(0)
    total = np.zeros((CODES,) * count)
    for state in range(path.states):
        involved = sorted(set(path.banks_of(state)) | set(reference))
        grid = code_sets(len(involved))
        column = {bank: index for index, bank in enumerate(involved)}
        moved = sum(table[bank, grid[:, column[bank]]] for bank in path.banks_of(state))
        base = sum(table[bank, grid[:, column[bank]]] for bank in reference)
        errors = wrap(measured_deg[state] + moved - measured_deg[0] - base - STEP_DEG * state)
        term = np.mean(errors ** 2, axis=1).reshape((CODES,) * len(involved))
        total = total + term.reshape([CODES if bank in column else 1 for bank in range(count)])
    cost = np.round(total.reshape(-1) / path.states, 9)

    # At two bits only equal residuals tie, and the set nearest reset wins;
    # at three, sets near the best tie and the stage codes nearest reset win.
    combos = code_sets(count)
    tie, preferred = (0.0, list(range(count))) if bits == 2 else (STAGE_TIE_DEG, list(rfdeck.STAGE.banks))
    near = np.sqrt(cost) <= np.sqrt(cost.min()) + tie
    distance = np.sum(np.abs(combos[:, preferred] - RESET_CODE), axis=1)
    chosen = combos[np.lexsort((cost, distance, ~near))[0]]

    # residual of the chosen set at each frequency
    banks = np.array([path.banks_of(state) for state in range(path.states)])
    predicted = measured_deg + table[banks, chosen[banks]].sum(axis=1)
    errors = wrap(predicted - predicted[:1] - STEP_DEG * np.arange(path.states)[:, None])
    return tuple(int(code) for code in chosen), np.sqrt(np.mean(errors ** 2, axis=0))


def scan_word(codes):
    """Bits in shift order: the last bank's bit 2 first (trim3[2] or trim5[2]), trim0[0] last."""
    return "".join(str((codes[bank] >> bit) & 1) for bank in reversed(range(len(codes))) for bit in (2, 1, 0))


def reach(table):
    """Least reach, in degrees, of states 1 to 3 against state 0 over both frequencies."""
    least = np.inf
    for state in range(1, STATES):
        for frequency in range(table.shape[2]):
            up = table[state, :, frequency].max() - table[0, :, frequency].min()
            down = table[0, :, frequency].max() - table[state, :, frequency].min()
            least = min(least, up, down)
    return float(least)


def state_files(stem, bits):
    """The state files that a die of this many bits must have, refusing a die of the other size."""
    stem = Path(stem)
    base = stem.with_suffix("") if stem.suffix.lower() == ".s2p" else stem
    files = [base.parent / f"{base.name}_s{state}.s2p" for state in range(rfdeck.THREE_BIT.states)]
    if bits == 2:
        extra = [path.name for path in files[STATES:] if path.is_file()]
        if extra:
            raise touchstone.TouchstoneError(
                f"{', '.join(extra)} {'exists' if len(extra) == 1 else 'exist'} beside {files[0].name} to "
                f"{files[STATES - 1].name}, so this is a 3-bit die: trim it with BITS=3")
        return files[:STATES]
    missing = [path.name for path in files if not path.is_file()]
    if missing:
        raise touchstone.TouchstoneError(f"a 3-bit die needs {files[0].name} to {files[-1].name}, and "
                                         f"{', '.join(missing)} {'is' if len(missing) == 1 else 'are'} missing")
    return files


def measured_phases(stem, bits=2):
    files = state_files(stem, bits)
    frequency, s = touchstone.read_states(stem, design.F_TRIM, len(files))
    points = [touchstone.index_at(frequency, wanted) for wanted in design.F_TRIM]
    return np.angle(s[:, points, 1, 0], deg=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="per-bank trim codes from S21 at 28 and 39 GHz")
    parser.add_argument("dut", help="DUT.s2p names DUT_s0.s2p .. DUT_s3.s2p (DUT_s7.s2p at three bits), "
                                    "one file per state at reset code")
    parser.add_argument("--bits", type=rfdeck.bit_count, default=2, help="2 for the 2-bit macro, 3 for the 3-bit one")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--stage-table", default=str(STAGE_TABLE))
    args = parser.parse_args(argv)
    try:
        phases = measured_phases(args.dut, args.bits)
        table = read_tables(args.bits, args.table, args.stage_table)
    except (touchstone.TouchstoneError, FileNotFoundError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2

    codes, residual = solve(phases, table, args.bits)
    print("state  code" if args.bits == 2 else " bank  code")
    for bank, code in enumerate(codes):
        print(f"{bank:5d}  {code:4d}")
    word = scan_word(codes)
    print(f"scan word (trim{len(codes) - 1}[2] first): {word} ({len(word)} bits)")
    for wanted, value in zip(design.F_TRIM, residual):
        print(f"predicted RMS phase error at {wanted / 1e9:g} GHz: {value:.2f} deg")
    if np.any(residual > LIMIT_DEG):
        print(f"trim: out of trim range (residual above {LIMIT_DEG:g} deg)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
