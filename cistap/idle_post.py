"""Trim word read back after the idle bench's last scan load"""

import argparse
import os
import sys
from pathlib import Path

from .trim import scan_word
from .walk_post import read_measures

# codes of states 0 to 3 in the bench's last load, as make trim solves the
# die_unequal test case
LOADED_CODES = (1, 6, 3, 5)


def measure(measures, name):
    if name not in measures:
        raise ValueError(f"measure {name} is missing from the log")
    return measures[name]


def bank_errors(measures, vdd, codes=LOADED_CODES):
    """Bits wrong at the banks, read as each bank's own inverted bit b0_n to b2_n."""
    wrong = 0
    for state, code in enumerate(codes):
        for bit in range(3):
            high = measure(measures, f"bank{state}_b{bit}_n") > vdd / 2
            wrong += int(high == bool((code >> bit) & 1))
    return wrong


def scan_out_errors(measures, vdd, codes=LOADED_CODES):
    """Bits wrong in the word shifted back out, trim3[2] first."""
    wrong = 0
    for index, expected in enumerate(scan_word(codes), 1):
        high = measure(measures, f"scan_out_{index:02d}") > vdd / 2
        wrong += int(high != (expected == "1"))
    return wrong


def main(argv=None):
    parser = argparse.ArgumentParser(description="check the loaded trim word at the banks and at scan_out")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    args = parser.parse_args(argv)
    print(f"checking codes {', '.join(map(str, LOADED_CODES))} (word {scan_word(LOADED_CODES)})")
    try:
        measures = read_measures(Path(args.folder) / "run.log")
        at_banks = bank_errors(measures, args.vdd)
        at_scan_out = scan_out_errors(measures, args.vdd)
    except (ValueError, OSError) as error:
        print(f"idle: {error}", file=sys.stderr)
        return 2
    print(f"bank_bit_errors = {at_banks}")
    print(f"scan_out_bit_errors = {at_scan_out}")
    print(f"word_bit_errors = {at_banks + at_scan_out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
