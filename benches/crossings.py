"""Crossing runs outside sign-off"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = "benches/crossings.toml"
OUT = ROOT / "build" / "crossings"

# configuration that holds each bench
CONFIGS = {
    "sp4t": "signoff/sp4t.toml",
    "trim_bank": "signoff/trim_bank.toml",
    "trim_bank_fine": "signoff/trim_bank_fine.toml",
    "spdt": "signoff/spdt.toml",
    "gate_driver": "signoff/gate_driver.toml",
    "gate_driver_stage": "signoff/gate_driver_stage.toml",
    **{bench: "signoff/cistap3.toml" for bench in ("sparams3", "trim3", "stage180", "walk3", "idle3")},
}
MAIN_CONFIG = "signoff/cistap.toml"


def hold_q_at_top(tree):
    """Coils at Q = 15 at 43.5 GHz in place of 30 GHz, so Q falls to about 10 at 30 GHz."""
    files = [tree / "models" / "passives.spice", *sorted((tree / "circuits").glob("*.spice"))]
    changed = 0
    for path in files:
        text = path.read_text()
        changed += text.count("fq=30e9")
        path.write_text(text.replace("fq=30e9", "fq=43.5e9"))
    if changed == 0:
        raise RuntimeError("no coil with fq=30e9 found")


def scale_coils(tree, network, factor):
    path = tree / "circuits" / f"{network}.spice"
    text = path.read_text()
    pattern = re.compile(r"^(X\S+ .*\bcoil(?:_pair)? .*\bl=)([0-9.]+)p", re.MULTILINE)
    scaled, count = pattern.subn(lambda match: f"{match.group(1)}{float(match.group(2)) * factor:.3f}p", text)
    if count == 0:
        raise RuntimeError(f"no coil found in {path}")
    path.write_text(scaled)


def coil_spread(network, reference="apn_p90"):
    """+3 % on every coil of one network and -3 % on its reference network's."""
    def edit(tree):
        scale_coils(tree, network, 1.03)
        scale_coils(tree, reference, 0.97)
    return edit


# case: (corner, edit of the copied tree or None)
CASES = {
    "ss_fastpass_hot": ("ss_fastpass_hot", None),
    "ff_slowpass_cold": ("ff_slowpass_cold", None),
    "ff_hot_low": ("ff_hot_low", None),
    "coil_q_top_tt": ("tt", hold_q_at_top),
    "coil_q_top_ss_hot": ("ss_hot", hold_q_at_top),
    "coil_spread_p45": ("tt", coil_spread("apn_p45")),
    "coil_spread_0": ("tt", coil_spread("apn_0")),
    "coil_spread_m45": ("tt", coil_spread("apn_m45")),
    "coil_spread_stage": ("tt", coil_spread("apn180_p135", "apn180_ref")),
}


def copy_tree(destination):
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split("\n")
    if destination.exists():
        shutil.rmtree(destination)
    for name in filter(None, listed):
        source = ROOT / name
        if source.is_file():
            target = destination / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run benches at a crossing of the specification's ranges")
    parser.add_argument("case", choices=sorted(CASES))
    parser.add_argument("benches", nargs="+")
    args = parser.parse_args(argv)
    corner, edit = CASES[args.case]

    # copy the project and apply the case
    folder = OUT / args.case
    tree = folder / "tree"
    print(f"copying the project to {tree}")
    copy_tree(tree)
    if edit:
        print(f"applying {edit.__doc__ or args.case}")
        edit(tree)
    print("building the copy")
    subprocess.run(["make", "-s", "all", "layout"], cwd=tree, check=True)

    # run each bench with the crossing corners added to its configuration
    failed = 0
    for bench in args.benches:
        config = tree / "build" / f"crossing_{bench}.toml"
        config.write_text(f'include = ["{CONFIGS.get(bench, MAIN_CONFIG)}", "{CORNERS}"]\n')
        command = ["signoff", "sim", str(config.relative_to(tree)), bench, "--corner", corner,
                   "--samples", "0", "-j", "1", "--out", f"build/crossing_{bench}"]
        print("running " + " ".join(command))
        result = subprocess.run(command, cwd=tree, capture_output=True, text=True)
        (folder / f"{bench}.log").write_text(result.stdout + result.stderr)
        print(result.stdout.strip())
        if result.returncode != 0:
            print(f"{bench}: signoff sim failed with exit {result.returncode}, see {folder / (bench + '.log')}",
                  file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
