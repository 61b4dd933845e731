"""Logic bench of the control logic in Icarus"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .trim import scan_word

ROOT = Path(__file__).resolve().parents[1]
SHARED = (ROOT / "rtl" / "cistap_decode.sv", ROOT / "rtl" / "cistap_trim_chain.sv")
BENCHES = {
    "ctrl_tb": ("checks", "failures"),
    "reset_tb": ("reset_checks", "reset_unknowns"),
}
BENCHES3 = {
    "ctrl3_tb": ("checks", "failures"),
    "reset_tb": ("reset_checks", "reset_unknowns"),
}
UNEQUAL_CODES = (1, 6, 3, 5)
UNEQUAL_CODES3 = (1, 6, 3, 5, 2, 7)

# top, benches, codes of the solver word and default folder for each width
WIDTHS = {
    2: ("cistap_ctrl", BENCHES, UNEQUAL_CODES, "build/logic_bench"),
    3: ("cistap3_ctrl", BENCHES3, UNEQUAL_CODES3, "build/logic_bench3"),
}


class BenchError(Exception):
    pass


def parse_counts(text, names):
    """Counts that an Icarus bench prints as 'name = N', once each, before $finish."""
    if not re.search(r"\$finish called", text):
        raise BenchError("the simulation stopped before $finish")
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (.*)$", text, re.M)
        if len(values) != 1:
            raise BenchError(f"{name} is printed {len(values)} times")
        if not re.fullmatch(r"\d+", values[0].strip()):
            raise BenchError(f"{name} is not a count: {values[0]!r}")
        found[name] = int(values[0])
        if name.endswith("checks") and found[name] == 0:
            raise BenchError(f"{name} is 0, so nothing was checked")
    return found


def simulate(name, folder, top="cistap_ctrl", plusargs=()):
    """Compile one bench with the RTL of a top, run it, and return its log."""
    source = ROOT / "benches" / "logic" / f"{name}.sv"
    image = folder / f"{name}.vvp"
    rtl = [str(path) for path in (*SHARED, ROOT / "rtl" / f"{top}.sv")]
    defines = ["-DTHREE_BITS"] if top == WIDTHS[3][0] else []
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", *defines, "-I", str(source.parent),
                               "-o", str(image), *rtl, str(source)],
                              capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog could not compile {source.name}:\n{compiled.stderr.strip()}")

    ran = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    (folder / f"{name}.log").write_text(log)
    if ran.returncode != 0:
        raise BenchError(f"vvp stopped {name} with exit code {ran.returncode}, see {folder / name}.log")
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description="self-checking bench and reset test of the control logic in Icarus")
    parser.add_argument("--bits", type=int, choices=sorted(WIDTHS), default=2,
                        help="phase bits: 2 for cistap_ctrl, 3 for cistap3_ctrl")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    top, benches, codes, default_folder = WIDTHS[args.bits]
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR", default_folder))
    folder.mkdir(parents=True, exist_ok=True)

    found = {}
    try:
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                raise BenchError(f"{tool} is not installed")
        version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout.splitlines()
        print(version[0] if version else "iverilog gives no version", flush=True)
        word = scan_word(codes)
        print(f"solver word {word} for codes {', '.join(map(str, codes))}", flush=True)
        for name, names in benches.items():
            print(f"running {name} on {top}", flush=True)
            log = simulate(name, folder, top, [f"+solver_word={word}"] if name.startswith("ctrl") else [])
            for line in log.splitlines():
                if " = " not in line:
                    print(f"  {line}")
            found.update(parse_counts(log, names))
    except BenchError as problem:
        print(f"logic bench: {problem}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
