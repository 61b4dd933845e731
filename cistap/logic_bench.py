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
RTL = ROOT / "rtl" / "cistap_ctrl.sv"
BENCHES = {
    "ctrl_tb": ("checks", "failures"),
    "reset_tb": ("reset_checks", "reset_unknowns"),
}
UNEQUAL_CODES = (1, 6, 3, 5)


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


def simulate(name, folder, plusargs=()):
    """Compile one bench with the RTL, run it, and return its log."""
    source = ROOT / "benches" / "logic" / f"{name}.sv"
    image = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(RTL), str(source)],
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
    parser = argparse.ArgumentParser(description="self-checking bench and reset test of cistap_ctrl in Icarus")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/logic_bench"))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)

    found = {}
    try:
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                raise BenchError(f"{tool} is not installed")
        version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout.splitlines()
        print(version[0] if version else "iverilog gives no version", flush=True)
        word = scan_word(UNEQUAL_CODES)
        print(f"solver word {word} for codes {', '.join(map(str, UNEQUAL_CODES))}", flush=True)
        for name, names in BENCHES.items():
            print(f"running {name}", flush=True)
            log = simulate(name, folder, [f"+solver_word={word}"] if name == "ctrl_tb" else [])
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
