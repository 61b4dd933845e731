"""Trim bits at the banks after the idle bench's last scan load"""

import argparse
import os
import sys
from pathlib import Path

from .walk_post import read_measures

# codes of states 0 to 3 in the bench's last load, as the solver's scan word puts them
LOADED_CODES = (1, 6, 3, 5)


def bit_errors(measures, vdd, codes=LOADED_CODES):
    wrong = 0
    for state, code in enumerate(codes):
        for bit in range(3):
            name = f"word_t{state}_{bit}"
            if name not in measures:
                raise ValueError(f"measure {name} is missing from the log")
            wrong += int((measures[name] > vdd / 2) != bool((code >> bit) & 1))
    return wrong


def main(argv=None):
    parser = argparse.ArgumentParser(description="check the loaded trim word at the banks")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    args = parser.parse_args(argv)
    try:
        wrong = bit_errors(read_measures(Path(args.folder) / "run.log"), args.vdd)
    except (ValueError, OSError) as error:
        print(f"idle: {error}", file=sys.stderr)
        return 2
    print(f"word_bit_errors = {wrong}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
