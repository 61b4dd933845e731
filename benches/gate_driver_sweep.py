"""Stage gate driver sizes against the drive delay"""

import argparse
import hashlib
import itertools
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "gate_driver_stage.sp"
CELL = "gate_driver_stage"
CELL_INCLUDE = f"build/xschem/{CELL}.spice"
CORNERS = ROOT / "signoff" / "corners.limits.toml"
LOAD_INCLUDE = "build/extracted/spdt.spice"

# finger widths of gate_driver, kept for every size
FIRST_FINGER_UM = 1.5
SECOND_FINGER_UM = 2.0
LENGTH_UM = 0.13

FIGURES = ("gate_driver_delay_ns", "gate_driver_on_delay_ps", "gate_driver_off_delay_ps",
           "decoder_delay_ps", "select_edge_ps", "gate_driver_static_na")
MAX_JOBS = 2


@dataclass(frozen=True)
class Size:
    """Finger counts of the four devices: nMOS and pMOS of the first inverter, then of the second."""
    first_n: int
    first_p: int
    second_n: int
    second_p: int

    @property
    def width_um(self):
        return FIRST_FINGER_UM * (self.first_n + self.first_p) + SECOND_FINGER_UM * (self.second_n + self.second_p)

    @property
    def name(self):
        return f"n{self.first_n}p{self.first_p}_n{self.second_n}p{self.second_p}"

    def netlist(self):
        devices = [("XMP1 off in vdd vdd sg13_lv_pmos", FIRST_FINGER_UM, self.first_p),
                   ("XMN1 off in vss vss sg13_lv_nmos", FIRST_FINGER_UM, self.first_n),
                   ("XMP2 on off vdd vdd sg13_lv_pmos", SECOND_FINGER_UM, self.second_p),
                   ("XMN2 on off vss vss sg13_lv_nmos", SECOND_FINGER_UM, self.second_n)]
        lines = [f"* {CELL} at {self.name}", f".subckt {CELL} in on off vdd vss"]
        for head, finger, count in devices:
            lines.append(f"{head} w={finger * count:g}u l={LENGTH_UM:g}u ng={count} m=1")
        return "\n".join(lines + [".ends", ""])


def ratio_size(first_n, second_n, first_ratio=2.0, second_ratio=2.0):
    """A size from the nMOS fingers of each inverter and its pMOS to nMOS ratio."""
    # Python rounds halves to even (7.5 gives 8, 10.5 gives 10); the size names show the counts that ran.
    return Size(first_n, max(1, round(first_ratio * first_n)), second_n, max(1, round(second_ratio * second_n)))


def corners():
    with open(CORNERS, "rb") as stream:
        return {entry["name"]: entry for entry in tomllib.load(stream)["corner"]}


def corner_lines(entry):
    return [f".lib cornerMOSlv.lib mos_{entry['process']}",
            f".lib cornerCAP.lib cap_{entry.get('cap', 'typ')}",
            f".lib cornerRES.lib res_{entry.get('res', 'typ')}",
            f".temp {entry['temp']}",
            f".param vdd={entry['vdd']}"]


def deck(bench_text, netlist, load, entry):
    """The stage bench with the candidate driver, the given load, the corner's models and absolute includes."""
    lines = bench_text.splitlines()
    found = loaded = False
    out = [lines[0], *corner_lines(entry)]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".lib":
            continue
        if words and words[0].lower() == ".param" and words[1].lower().startswith("vdd"):
            continue
        if words and words[0].lower() == ".include":
            name = words[1].strip("'\"")
            if name == CELL_INCLUDE:
                line, found = f".include {netlist}", True
            elif name == LOAD_INCLUDE:
                line, loaded = f".include {load}", True
            elif (ROOT / name).is_file():
                line = f".include {ROOT / name}"
        out.append(line)
    if not (found and loaded):
        raise ValueError(f"{BENCH.name} does not include {CELL_INCLUDE} and {LOAD_INCLUDE}")
    return "\n".join(out) + "\n"


def read_figures(text):
    """Figures that the bench printed, each exactly once and finite."""
    found = {}
    for name, value in re.findall(r"(?m)^([a-z][a-z0-9_]*) = (\S+)\s*$", text):
        if name in FIGURES:
            if name in found:
                raise ValueError(f"{name} printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise ValueError(f"{name} = {value} is no number") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the log")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise ValueError(f"{', '.join(bad)} not finite")
    return found


def run(folder, size, entry, bench_text, load):
    """Figures of one size at one corner; a failed run raises."""
    folder = Path(folder) / size.name / entry["name"]
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{CELL}.spice"
    netlist.write_text(size.netlist())
    (folder / "run.sp").write_text(deck(bench_text, netlist, load, entry))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    environment.setdefault("SPICE_USERINIT_DIR", f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith("error") or "timestep too small" in line.lower()]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"{folder}/run.log: {(bad or [f'exit code {done.returncode}'])[0]}")
    try:
        return read_figures(log)
    except ValueError as error:
        raise RuntimeError(f"{folder}/run.log: {error}") from error


def worst(results, size, names, figure="gate_driver_delay_ns"):
    return max(results[(size, name)][figure] for name in names)


def smallest_meeting(sizes, delays, target):
    """The size of least total width whose worst delay is within the target, the faster on equal width."""
    meeting = [size for size in sizes if delays[size] <= target]
    if not meeting:
        return None
    return min(meeting, key=lambda size: (size.width_um, delays[size]))


def counts(text):
    try:
        values = [int(value) for value in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is no list of finger counts") from None
    if min(values) < 1:
        raise argparse.ArgumentTypeError(f"{text} is no list of finger counts")
    return values


def ratios(text):
    try:
        values = [float(value) for value in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is no list of ratios") from None
    if min(values) <= 0:
        raise argparse.ArgumentTypeError(f"{text} is no list of ratios")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="drive delay of stage gate driver sizes on the stage's load")
    parser.add_argument("--first", type=counts, default=[5, 6, 7],
                        help="nMOS fingers of the first inverter, 1.5 um each (gate_driver has 1)")
    parser.add_argument("--second", type=counts, default=[5, 6, 7],
                        help="nMOS fingers of the second inverter, 2 um each (gate_driver has 1)")
    parser.add_argument("--first-ratio", type=ratios, default=[1.25, 1.5, 1.75],
                        help="pMOS to nMOS fingers of the first inverter (gate_driver has 2)")
    parser.add_argument("--second-ratio", type=ratios, default=[1.5, 2.0],
                        help="pMOS to nMOS fingers of the second inverter (gate_driver has 2)")
    parser.add_argument("--corners", nargs="+", default=["ss_hot", "ss_cold"])
    parser.add_argument("--target", type=float, default=0.27, help="worst delay to meet on the schematic (ns)")
    parser.add_argument("--out", default=str(ROOT / "build" / "gate_driver_sweep"))
    parser.add_argument("-j", type=int, default=MAX_JOBS)
    args = parser.parse_args(argv)
    if not 1 <= args.j <= MAX_JOBS:
        parser.error(f"-j takes 1 to {MAX_JOBS}")
    known = corners()
    unknown = [name for name in args.corners if name not in known]
    if unknown:
        parser.error(f"no corner {', '.join(unknown)} in {CORNERS.name}")
    for path in (BENCH, ROOT / LOAD_INCLUDE):
        if not path.is_file():
            print(f"{path} is missing (make pex for the extracted SPDT)", file=sys.stderr)
            return 1
    bench_text = BENCH.read_text()
    entries = [known[name] for name in args.corners]
    out = Path(args.out).resolve()

    # copy the extracted SPDT once, so every run sees the same load
    out.mkdir(parents=True, exist_ok=True)
    load = out / "spdt.spice"
    load.write_bytes((ROOT / LOAD_INCLUDE).read_bytes())
    print(f"load: {LOAD_INCLUDE}, sha256 {hashlib.sha256(load.read_bytes()).hexdigest()[:12]}")

    # run each size at each corner, two ngspice runs at a time
    sizes = list(dict.fromkeys(ratio_size(first, second, first_ratio, second_ratio)
                               for first, second, first_ratio, second_ratio
                               in itertools.product(args.first, args.second, args.first_ratio, args.second_ratio)))
    pending = [(size, entry) for size in sizes for entry in entries]
    print(f"running {len(pending)} runs ({len(sizes)} sizes at {', '.join(args.corners)})", flush=True)
    results = {}
    with ThreadPoolExecutor(args.j) as pool:
        jobs = {pool.submit(run, out, size, entry, bench_text, load): (size, entry["name"]) for size, entry in pending}
        for job, key in jobs.items():
            results[key] = job.result()
            print(f"  {key[0].name} {key[1]}: {results[key]['gate_driver_delay_ns']:.4f} ns, "
                  f"decoder {results[key]['decoder_delay_ps']:.1f} ps", flush=True)

    # list every size, smallest first
    print("size                   width um  " + "  ".join(f"{name:>8}" for name in args.corners)
          + "     worst  decoder ps  select edge ps  static nA")
    delays = {size: worst(results, size, args.corners) for size in sizes}
    for size in sorted(sizes, key=lambda size: (size.width_um, size.name)):
        cells = "  ".join(f"{results[(size, name)]['gate_driver_delay_ns']:8.4f}" for name in args.corners)
        print(f"{size.name:22} {size.width_um:8.1f}  {cells}  {delays[size]:8.4f}"
              f"  {worst(results, size, args.corners, 'decoder_delay_ps'):10.1f}"
              f"  {worst(results, size, args.corners, 'select_edge_ps'):14.1f}"
              f"  {worst(results, size, args.corners, 'gate_driver_static_na'):9.2f}")

    pick = smallest_meeting(sizes, delays, args.target)
    if pick is None:
        fastest = min(sizes, key=lambda size: delays[size])
        print(f"no size meets {args.target} ns at every corner; fastest {fastest.name}, {delays[fastest]:.4f} ns")
        return 1
    print(f"smallest within {args.target} ns: {pick.name}, {pick.width_um:g} um, worst {delays[pick]:.4f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
