"""SP4T match coils on a grid, at the sign-off corners and the crossings"""

import argparse
import itertools
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "sp4t.spice"
CORNER_FILES = (ROOT / "signoff" / "corners.limits.toml", ROOT / "benches" / "crossings.toml")
FIRST_CROSSING = 5


def corners():
    found = {}
    for path in CORNER_FILES:
        with open(path, "rb") as stream:
            for entry in tomllib.load(stream)["corner"]:
                found[entry["name"]] = entry
    return found


def scaled_cell(folder, series_finger_um):
    """The extracted SP4T with every series finger at another width; wiring stays as drawn."""
    scale = series_finger_um / 2.5
    lines = []
    for line in EXTRACTED.read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == "sg13_lv_nmos" and "hub" in (words[1], words[3]):
            line = line.replace("w=2.5u", f"w={series_finger_um}u")
            line = re.sub(r"\b(a[ds])=([0-9.]+)p", lambda m: f"{m.group(1)}={float(m.group(2)) * scale:.4f}p", line)
        lines.append(line)
    path = Path(folder) / "sp4t_cell.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def deck(entry, cell, combos):
    # run every coil set in one ngspice run at this corner
    loops = []
    for index, (l0, l1, lt) in enumerate(combos):
        loops += [f"alterparam l0={l0}p", f"alterparam l1={l1}p", f"alterparam lt={lt}p", "reset",
                  "sp lin 78 24.25e9 43.5e9",
                  "let port = vecmax(db(S_1_1))", "let throw = vecmax(db(S_2_2))",
                  f'echo "set {index} $&port $&throw"', "destroy all"]
    coils = "\n".join(f"XLT{k} c{k} t{k} coil l={{lt}} q=15 fq=30e9" for k in range(4))
    return f"""SP4T match grid at {entry['name']}
.include {ROOT / 'models' / 'passives.spice'}
.include {cell}
.lib cornerMOSlv.lib mos_{entry['process']}
.lib cornerCAP.lib cap_{entry.get('cap', 'typ')}
.lib cornerRES.lib res_{entry.get('res', 'typ')}
.temp {entry['temp']}
.param vdd={entry['vdd']} l0=150p l1=316p lt=163p
.subckt matched port t0 t1 t2 t3 on0 on1 on2 on3 off0 off1 off2 off3 vss
Xcell cport hub c0 c1 c2 c3 on0 on1 on2 on3 off0 off1 off2 off3 vss sp4t
XL0 port cport coil l={{l0}} q=15 fq=30e9
XL1 cport hub coil l={{l1}} q=15 fq=30e9
{coils}
.ends
Vdd vdd 0 {{vdd}}
Xdut port t0 t1 t2 t3 vdd 0 0 0 0 vdd vdd vdd 0 matched
Vport port 0 dc 0 ac 1 portnum 1 z0 50
{chr(10).join(f'Vthrow{k} t{k} 0 dc 0 ac 1 portnum {k + 2} z0 50' for k in range(4))}
.control
set num_threads=1
{chr(10).join(loops)}
.endc
.end
"""


def run_corner(folder, entry, cell, combos):
    folder = Path(folder) / entry["name"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "grid.sp").write_text(deck(entry, cell, combos))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    environment.setdefault("SPICE_USERINIT_DIR", f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice")
    done = subprocess.run(["ngspice", "-b", "grid.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "grid.log").write_text(done.stdout + done.stderr)
    found = {int(index): max(float(port), float(throw))
             for index, port, throw in re.findall(r"(?m)^set (\d+) (\S+) (\S+)", done.stdout)}
    if done.returncode != 0 or len(found) != len(combos):
        raise RuntimeError(f"{folder}/grid.log: {len(found)} of {len(combos)} coil sets ran")
    return [found[index] for index in range(len(combos))]


def span(text):
    low, high, step = (int(value) for value in text.split(":"))
    return range(low, high + 1, step)


def main(argv=None):
    parser = argparse.ArgumentParser(description="worst SP4T return loss over a grid of L0, L1 and LT")
    parser.add_argument("--l0", type=span, default=span("100:220:20"), help="pH as low:high:step")
    parser.add_argument("--l1", type=span, default=span("240:400:20"))
    parser.add_argument("--lt", type=span, default=span("120:220:20"))
    parser.add_argument("--series-finger", type=float, default=2.5, help="series finger width in um (drawn 2.5)")
    parser.add_argument("--out", default=str(ROOT / "build" / "sp4t_match"))
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args(argv)
    if not EXTRACTED.is_file():
        print(f"{EXTRACTED} is missing (make pex)", file=sys.stderr)
        return 1

    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    cell = scaled_cell(out, args.series_finger)
    combos = list(itertools.product(args.l0, args.l1, args.lt))
    entries = list(corners().values())
    print(f"running {len(combos)} coil sets at {len(entries)} corners")
    with ProcessPoolExecutor(args.j) as pool:
        jobs = [pool.submit(run_corner, out, entry, cell, combos) for entry in entries]
        table = np.array([job.result() for job in jobs])

    # rank by the worst over the sign-off corners alone, then over every corner
    names = [entry["name"] for entry in entries]
    print("corners: " + " ".join(names))
    for label, worst in (("the sign-off corners", table[:FIRST_CROSSING].max(axis=0)), ("every corner", table.max(axis=0))):
        print(f"best over {label}")
        for index in np.argsort(worst)[:3]:
            l0, l1, lt = combos[index]
            cells = " ".join(f"{value:.2f}" for value in table[:, index])
            print(f"  L0 {l0} L1 {l1} LT {lt} pH: worst {worst[index]:.2f} dB | {cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
