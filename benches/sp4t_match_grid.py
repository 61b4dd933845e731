"""Match coils of a drawn switch on a grid, at the sign-off corners and the crossings"""

import argparse
import itertools
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from cistap import touchstone  # noqa: E402

CORNER_FILES = (ROOT / "signoff" / "corners.limits.toml", ROOT / "benches" / "crossings.toml")
FIRST_CROSSING = 5
STAGE_CONFIG = ROOT / "signoff" / "cistap3.toml"
STAGE_CODES = (0, 4, 7)
# code of the 2-bit banks and of the stage's, as sparams3 runs them
CODE_PAIRS = ((0, 0), (4, 4), (7, 7), (0, 7), (7, 0))
SWEEP = "sp lin 78 24.25e9 43.5e9"


@dataclass(frozen=True)
class Switch:
    """A drawn switch: its throws, coils in pH to start from, the default grid and its own loss row in dB."""
    throws: int
    coils: tuple
    l0: str
    l1: str
    lt: str
    crossings: bool
    max_loss: float = None


# The SPDT runs at the five sign-off corners only, since its stage has no
# crossings yet, and ranks only sets within its 2.1 dB on-path loss.
SWITCHES = {
    "sp4t": Switch(4, (150, 316, 163), "100:220:20", "240:400:20", "120:220:20", True),
    "spdt": Switch(2, (95, 250, 140), "20:200:20", "120:400:20", "20:260:20", False, 2.1),
}


def corners():
    found = {}
    for path in CORNER_FILES:
        with open(path, "rb") as stream:
            for entry in tomllib.load(stream)["corner"]:
                found[entry["name"]] = entry
    return found


def scaled_cell(folder, cell, series_finger_um, cap_um=None, extracted=None):
    """The extracted cell with every series finger at another width and C1 at another side; wiring stays as drawn."""
    extracted = Path(extracted or ROOT / "build" / "extracted" / f"{cell}.spice")
    scale = series_finger_um / 2.5
    lines = []
    for line in extracted.read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == "sg13_lv_nmos" and "hub" in (words[1], words[3]):
            line = line.replace("w=2.5u", f"w={series_finger_um}u")
            line = re.sub(r"\b(a[ds])=([0-9.]+)p", lambda m: f"{m.group(1)}={float(m.group(2)) * scale:.4f}p", line)
        if cap_um is not None and len(words) > 3 and words[3] == "cap_cmim":
            line = re.sub(r"\b([lw])=[0-9.]+u", lambda m: f"{m.group(1)}={cap_um}u", line)
        lines.append(line)
    path = Path(folder) / f"{cell}_cell.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def corner_lines(entry):
    return [f".lib cornerMOSlv.lib mos_{entry['process']}",
            f".lib cornerCAP.lib cap_{entry.get('cap', 'typ')}",
            f".lib cornerRES.lib res_{entry.get('res', 'typ')}",
            f".temp {entry['temp']}"]


def deck(entry, cell, netlist, combos):
    # run every coil set in one ngspice run at this corner
    switch = SWITCHES[cell]
    throws = range(switch.throws)
    loops = []
    for index, (l0, l1, lt) in enumerate(combos):
        loops += [f"alterparam l0={l0}p", f"alterparam l1={l1}p", f"alterparam lt={lt}p", "reset",
                  "sp lin 78 24.25e9 43.5e9",
                  "let port = vecmax(db(S_1_1))", "let throw = vecmax(db(S_2_2))",
                  "let loss = -db(S_2_1[length(frequency) - 1])",
                  f'echo "set {index} $&port $&throw $&loss"', "destroy all"]
    coils = "\n".join(f"XLT{k} c{k} t{k} coil l={{lt}} q=15 fq=30e9" for k in throws)
    nodes = " ".join(f"t{k}" for k in throws)
    gates = " ".join(f"on{k}" for k in throws) + " " + " ".join(f"off{k}" for k in throws)
    drives = " ".join(["vdd"] + ["0"] * (switch.throws - 1) + ["0"] + ["vdd"] * (switch.throws - 1))
    l0, l1, lt = switch.coils
    return f"""{cell.upper()} match grid at {entry['name']}
.include {ROOT / 'models' / 'passives.spice'}
.include {netlist}
{chr(10).join(corner_lines(entry))}
.param vdd={entry['vdd']} l0={l0}p l1={l1}p lt={lt}p
.subckt matched port {nodes} {gates} vss
Xcell cport hub {' '.join(f'c{k}' for k in throws)} {gates} vss {cell}
XL0 port cport coil l={{l0}} q=15 fq=30e9
XL1 cport hub coil l={{l1}} q=15 fq=30e9
{coils}
.ends
Vdd vdd 0 {{vdd}}
Xdut port {nodes} {drives} 0 matched
Vport port 0 dc 0 ac 1 portnum 1 z0 50
{chr(10).join(f'Vthrow{k} t{k} 0 dc 0 ac 1 portnum {k + 2} z0 50' for k in throws)}
.control
set num_threads=1
{chr(10).join(loops)}
.endc
.end
"""


def stage_cells(netlist):
    """Leaf netlists of the stage: the scaled SPDT, then every other leaf as the 3-bit configuration holds it."""
    with open(STAGE_CONFIG, "rb") as stream:
        config = tomllib.load(stream)
    drawn = {entry["name"] for entry in config.get("cell", []) if entry.get("layout")}
    paths = [netlist]
    for leaf in config["library"]["cells"]:
        if leaf != "spdt":
            folder = "extracted" if leaf in drawn else "xschem"
            paths.append(ROOT / "build" / folder / f"{leaf}.spice")
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"{', '.join(missing)} missing (make pex netlists)")
    return paths


def written(name):
    # write the last .sp as a two-port Touchstone file
    return ["let Rbase = 50", "let S11 = S_1_1", "let S12 = S_1_2", "let S21 = S_2_1", "let S22 = S_2_2",
            f"wrs2p {name}"]


def stage_deck(entry, netlist, combos, touchstone_files=False):
    # run the 180-degree stage for every coil set, both paths at codes 0, 4 and 7
    loops = []
    for index, (l0, l1, lt) in enumerate(combos):
        loops += [f"alterparam spdt_matched l0 = {l0}p", f"alterparam spdt_matched l1 = {l1}p",
                  f"alterparam spdt_matched lt = {lt}p"]
        for path, code in itertools.product((0, 1), STAGE_CODES):
            loops += [f"alterparam path = {path}", f"alterparam code = {code}", "reset", SWEEP,
                      "let s11 = vecmax(db(S_1_1))", "let s22 = vecmax(db(S_2_2))",
                      "let loss = -vecmin(db(S_2_1))",
                      f'echo "stage {index} {path} {code} $&s11 $&s22 $&loss"']
            if touchstone_files:
                loops += written(f"stage_{index}_{path}_{code}.s2p")
            loops.append("destroy all")
    includes = "\n".join(f".include {path}" for path in stage_cells(netlist))
    return f"""SPDT stage grid at {entry['name']}
{includes}
.include {ROOT / 'models' / 'passives.spice'}
.include {ROOT / 'circuits' / 'stage180_rf.spice'}
{chr(10).join(corner_lines(entry))}
.param vdd={entry['vdd']} path=0 code=4
Vdd vdd 0 {{vdd}}
Vsel0 sel0 0 {{path == 0 ? vdd : 0}}
Vsel1 sel1 0 {{path == 1 ? vdd : 0}}
Vbit0 bit0 0 {{floor(code / 1) - 2 * floor(code / 2) > 0.5 ? vdd : 0}}
Vbit1 bit1 0 {{floor(code / 2) - 2 * floor(code / 4) > 0.5 ? vdd : 0}}
Vbit2 bit2 0 {{floor(code / 4) - 2 * floor(code / 8) > 0.5 ? vdd : 0}}
Vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50
Xdut rf_in rf_out sel0 sel1 bit0 bit1 bit2 bit0 bit1 bit2 vdd 0 stage180_rf
.control
set num_threads=1
{chr(10).join(loops)}
.endc
.end
"""


def line_deck(entry):
    # run the interstage line alone, at the length that the 3-bit path holds
    found = re.search(r"(?m)^Xline_mid .*\blen=([0-9.]+)", (ROOT / "circuits" / "cistap3_rf.spice").read_text())
    if not found:
        raise ValueError("circuits/cistap3_rf.spice holds no Xline_mid with its len")
    return "\n".join([f"Interstage line at {entry['name']}", f".include {ROOT / 'models' / 'passives.spice'}",
                      *corner_lines(entry), f"Xline a b 0 rf_line len={found.group(1)}",
                      "V1 a 0 dc 0 ac 1 portnum 1 z0 50", "V2 b 0 dc 0 ac 1 portnum 2 z0 50",
                      ".control", "set num_threads=1", SWEEP, *written("line.s2p"), ".endc", ".end", ""])


def chain(first, second):
    """S-matrices (points, 2, 2) of two two-ports in cascade, first at port 1."""
    a11, a12, a21, a22 = first[:, 0, 0], first[:, 0, 1], first[:, 1, 0], first[:, 1, 1]
    b11, b12, b21, b22 = second[:, 0, 0], second[:, 0, 1], second[:, 1, 0], second[:, 1, 1]
    loop = 1 - a22 * b11
    result = np.empty_like(first)
    result[:, 0, 0] = a11 + a12 * a21 * b11 / loop
    result[:, 0, 1] = a12 * b12 / loop
    result[:, 1, 0] = a21 * b21 / loop
    result[:, 1, 1] = b22 + b21 * b12 * a22 / loop
    return result


def cascade_worst(two_bit, line, stages):
    """Worst S11 and S22 in dB of the 2-bit path, the interstage line and the stage, over the eight states.

    two_bit[(state, code)] for states 0 to 3 and stages[(path, code)] for
    paths 0 and 1 hold S-matrices on the grid of line. State s takes the
    2-bit state s % 4 and the stage's path s // 4, at every code pair of
    sparams3.
    """
    worst = np.full(2, -np.inf)
    for state, (fine, stage) in itertools.product(range(8), CODE_PAIRS):
        s = chain(chain(two_bit[state % 4, fine], line), stages[state // 4, stage])
        reflections = 20 * np.log10(np.abs([s[:, 0, 0], s[:, 1, 1]]))
        worst = np.maximum(worst, reflections.max(axis=1))
    return worst


def read_two_bit(folder, grid):
    """S-matrices of the 2-bit path per state and code from a sparams run's sp_cC_sS.s2p, on the grid given."""
    found = {}
    for state, code in itertools.product(range(4), STAGE_CODES):
        path = Path(folder) / f"sp_c{code}_s{state}.s2p"
        frequency, s = touchstone.read(path)
        found[state, code] = s[[touchstone.index_at(frequency, value, path) for value in grid]]
    return found


def read_sets(text, count):
    """Worst return loss of the port and the on throw, and the on-path loss, of each coil set in a grid log."""
    found = {}
    for index, port, throw, loss in re.findall(r"(?m)^set (\d+) (\S+) (\S+) (\S+)$", text):
        found[int(index)] = (float(port), float(throw), float(loss))
    if sorted(found) != list(range(count)):
        raise ValueError(f"{len(found)} of {count} coil sets read")
    values = np.array([found[index] for index in range(count)])
    if not np.all(np.isfinite(values)):
        raise ValueError("a coil set gave no finite figure")
    return values[:, :2].max(axis=1), values[:, 2]


def read_stage(text, count):
    """Worst S11 or S22 and worst loss of the stage over both paths and codes 0, 4 and 7, for each coil set."""
    runs = {}
    pattern = r"(?m)^stage (\d+) (\d) (\d) (\S+) (\S+) (\S+)$"
    for index, path, code, s11, s22, loss in re.findall(pattern, text):
        runs[(int(index), int(path), int(code))] = (float(s11), float(s22), float(loss))
    wanted = [(index, path, code) for index in range(count) for path in (0, 1) for code in STAGE_CODES]
    if sorted(runs) != wanted:
        raise ValueError(f"{len(runs)} of {len(wanted)} stage runs read")
    values = np.array([runs[key] for key in wanted]).reshape(count, 2 * len(STAGE_CODES), 3)
    if not np.all(np.isfinite(values)):
        raise ValueError("a stage run gave no finite figure")
    return values[:, :, :2].max(axis=(1, 2)), values[:, :, 2].max(axis=1)


def ngspice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    environment.setdefault("SPICE_USERINIT_DIR", f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{folder}/{name}.log: ngspice exit code {done.returncode}")
    return done.stdout


def run_corner(folder, entry, cell, netlist, combos, stage=False, two_bit_folder=None):
    """Figures of every coil set at one corner: return loss, loss, the stage's return loss and loss, and the cascade's S11 and S22."""
    folder = Path(folder) / entry["name"]
    cascade = two_bit_folder is not None
    try:
        figures = read_sets(ngspice(folder, "grid", deck(entry, cell, netlist, combos)), len(combos))
        if stage:
            text = ngspice(folder, "stage", stage_deck(entry, netlist, combos, cascade))
            figures += read_stage(text, len(combos))
        if cascade:
            ngspice(folder, "line", line_deck(entry))
            grid, line = touchstone.read(folder / "line.s2p")
            two_bit = read_two_bit(two_bit_folder, grid)
            worst = []
            for index in range(len(combos)):
                stages = {}
                for path, code in itertools.product((0, 1), STAGE_CODES):
                    name = folder / f"stage_{index}_{path}_{code}.s2p"
                    frequency, stages[path, code] = touchstone.read(name)
                    if len(frequency) != len(grid) or np.max(np.abs(frequency - grid)) > 1.0:
                        raise ValueError(f"{name}: frequency grid differs from line.s2p")
                worst.append(cascade_worst(two_bit, line, stages))
            figures += (np.array(worst),)
    except (ValueError, touchstone.TouchstoneError) as error:
        raise RuntimeError(f"{folder}: {error}") from error
    return figures


def span(text):
    low, high, step = (int(value) for value in text.split(":"))
    return range(low, high + 1, step)


def ranked(worst, allowed):
    """Indices of the allowed coil sets, best (lowest) worst figure first."""
    order = np.argsort(worst, kind="stable")
    return [index for index in order if allowed[index]]


def main(argv=None):
    parser = argparse.ArgumentParser(description="worst return loss of a drawn switch over a grid of L0, L1 and LT")
    parser.add_argument("--cell", choices=sorted(SWITCHES), default="sp4t")
    parser.add_argument("--l0", type=span, help="pH as low:high:step")
    parser.add_argument("--l1", type=span)
    parser.add_argument("--lt", type=span)
    parser.add_argument("--series-finger", type=float, default=2.5, help="series finger width in um (drawn 2.5)")
    parser.add_argument("--cap", type=float, help="C1 side in um (default as drawn)")
    parser.add_argument("--max-loss", type=float,
                        help="rank only sets whose on-path loss at 43.5 GHz stays within this (dB; SPDT default 2.1)")
    parser.add_argument("--stage", action="store_true", help="also run the 180-degree stage around each SPDT set")
    parser.add_argument("--max-stage", type=float, help="rank only sets whose stage S11 and S22 stay within this (dB)")
    parser.add_argument("--cascade", metavar="CORNER=FOLDER",
                        help="at this corner, also cascade each stage with the 2-bit path's sp_cC_sS.s2p in the folder")
    parser.add_argument("--out")
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args(argv)
    switch = SWITCHES[args.cell]
    if args.max_loss is None:
        args.max_loss = switch.max_loss
    if args.stage and args.cell != "spdt":
        parser.error("--stage runs the SPDT's stage only")
    if args.max_stage is not None and not args.stage:
        parser.error("--max-stage needs --stage")
    cascade_corner, cascade_folder = None, None
    if args.cascade:
        if not args.stage:
            parser.error("--cascade needs --stage")
        cascade_corner, _, cascade_folder = args.cascade.partition("=")
        if not cascade_folder or not Path(cascade_folder).is_dir():
            parser.error(f"--cascade {args.cascade}: give CORNER=FOLDER with an existing folder")
        cascade_folder = Path(cascade_folder).resolve()
    extracted = ROOT / "build" / "extracted" / f"{args.cell}.spice"
    if not extracted.is_file():
        print(f"{extracted} is missing (make pex)", file=sys.stderr)
        return 1

    out = Path(args.out or ROOT / "build" / f"{args.cell}_match").resolve()
    out.mkdir(parents=True, exist_ok=True)
    netlist = scaled_cell(out, args.cell, args.series_finger, args.cap)
    grids = [args.l0 or span(switch.l0), args.l1 or span(switch.l1), args.lt or span(switch.lt)]
    combos = list(itertools.product(*grids))
    entries = list(corners().values())
    if not switch.crossings:
        entries = entries[:FIRST_CROSSING]
    if cascade_corner is not None and cascade_corner not in [entry["name"] for entry in entries]:
        parser.error(f"--cascade: no corner {cascade_corner}")
    print(f"running {len(combos)} coil sets at {len(entries)} corners" + (" with the stage" if args.stage else ""))
    with ProcessPoolExecutor(args.j) as pool:
        jobs = [pool.submit(run_corner, out, entry, args.cell, netlist, combos, args.stage,
                            cascade_folder if entry["name"] == cascade_corner else None) for entry in entries]
        results = [job.result() for job in jobs]
    cascade = next((result[4] for result in results if len(result) > 4), None)
    table = np.array([result[0] for result in results])
    losses = np.array([result[1] for result in results])

    # keep the sets within the loss and stage limits
    allowed = np.ones(len(combos), dtype=bool)
    if args.max_loss is not None:
        allowed &= losses.max(axis=0) <= args.max_loss
    stage_table = np.array([result[2] for result in results]) if args.stage else None
    stage_losses = np.array([result[3] for result in results]) if args.stage else None
    if args.max_stage is not None:
        allowed &= stage_table.max(axis=0) <= args.max_stage
    if not allowed.any():
        print("no coil set is within the limits, so every set is ranked")
        allowed[:] = True

    def row(index, worst):
        l0, l1, lt = combos[index]
        cells = " ".join(f"{value:.2f}" for value in table[:, index])
        text = f"  L0 {l0} L1 {l1} LT {lt} pH: worst {worst[index]:.2f} dB | {cells}"
        if args.max_loss is not None or args.stage:
            text += f" | loss {losses[:, index].max():.2f} dB"
        if args.stage:
            text += " | stage " + " ".join(f"{value:.2f}" for value in stage_table[:, index])
            text += f" | stage loss {stage_losses[:, index].max():.2f} dB"
        if cascade is not None:
            text += f" | cascade at {cascade_corner} S11 {cascade[index, 0]:.2f} S22 {cascade[index, 1]:.2f} dB"
        return text

    # rank by the worst over the sign-off corners alone, then over every corner
    names = [entry["name"] for entry in entries]
    print("corners: " + " ".join(names))
    rankings = [("the sign-off corners", table[:FIRST_CROSSING].max(axis=0))]
    if switch.crossings:
        rankings.append(("every corner", table.max(axis=0)))
    if args.max_loss is not None:
        rankings.append(("the on-path loss", losses.max(axis=0)))
    if args.stage:
        rankings.append(("the stage's S11 and S22", stage_table.max(axis=0)))
    if cascade is not None:
        rankings.append((f"the cascade's S11 and S22 at {cascade_corner}", cascade.max(axis=1)))
    for label, worst in rankings:
        print(f"best over {label}")
        for index in ranked(worst, allowed)[:3]:
            print(row(index, worst))
    return 0


if __name__ == "__main__":
    sys.exit(main())
