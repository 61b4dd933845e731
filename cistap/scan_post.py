"""Trim word read back at the banks and at scan_out after the scan benches' load"""

import argparse
import os
import sys
from pathlib import Path

from .trim import scan_word
from .walk_post import read_measures

# codes of banks 0 to 3 in the scan bench's load, as make trim solves the
# die_unequal test case
LOADED_CODES = (1, 6, 3, 5)

# codes of banks 0 to 5 in the scan3 bench's load, as make trim BITS=3 solves
# the die3_unequal test case
LOADED_CODES3 = (1, 6, 3, 5, 2, 7)


def measure(measures, name):
    if name not in measures:
        raise ValueError(f"measure {name} is missing from the log")
    return measures[name]


def bank_errors(measures, vdd, codes=LOADED_CODES):
    """Bits wrong at the banks, read as each bank's own inverted bit b0_n to b2_n."""
    wrong = 0
    for bank, code in enumerate(codes):
        for bit in range(3):
            high = measure(measures, f"bank{bank}_b{bit}_n") > vdd / 2
            wrong += int(high == bool((code >> bit) & 1))
    return wrong


def scan_out_errors(measures, vdd, codes=LOADED_CODES):
    """Bits wrong in the word shifted back out, the last bank's bit 2 first."""
    wrong = 0
    for index, expected in enumerate(scan_word(codes), 1):
        high = measure(measures, f"scan_out_{index:02d}") > vdd / 2
        wrong += int(high != (expected == "1"))
    return wrong


def main(argv=None):
    parser = argparse.ArgumentParser(description="check the loaded trim word at the banks and at scan_out")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    parser.add_argument("--bits", type=int, choices=(2, 3), default=2,
                        help="phase bits: 2 for the scan bench, 3 for scan3")
    args = parser.parse_args(argv)
    codes = LOADED_CODES3 if args.bits == 3 else LOADED_CODES
    print(f"checking codes {', '.join(map(str, codes))} (word {scan_word(codes)})")
    try:
        measures = read_measures(Path(args.folder) / "run.log")
        at_banks = bank_errors(measures, args.vdd, codes)
        at_scan_out = scan_out_errors(measures, args.vdd, codes)
    except (ValueError, OSError) as error:
        print(f"scan: {error}", file=sys.stderr)
        return 2
    print(f"bank_bit_errors = {at_banks}")
    print(f"scan_out_bit_errors = {at_scan_out}")
    print(f"word_bit_errors = {at_banks + at_scan_out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
