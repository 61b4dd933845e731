"""Macro area: the drawn core and routed logic from sign-off, the passives estimated"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
MU0 = 4e-7 * math.pi

# drawn cells and their instances in the macro
DRAWN = {"sp4t": 2, "trim_bank": 2, "trim_bank_fine": 2, "gate_driver": 4}

# octagonal spiral on TopMetal2, modified Wheeler constants
K1, K2 = 2.25, 3.55
TRACE_UM, GAP_UM = 6.0, 2.0
COIL_CLEARANCE_UM = 15.0

# 50 Ohm line on TopMetal2 over Metal1, with a ground gap each side
LINE_WIDTH_UM, LINE_GAP_UM = 10.0, 10.0
MIM_ENCLOSURE_UM = 1.0


def wheeler_inductance(outer_um, turns):
    inner_um = outer_um - 2 * (turns * TRACE_UM + (turns - 1) * GAP_UM)
    if inner_um <= 0:
        return 0.0
    average, fill = (outer_um + inner_um) / 2, (outer_um - inner_um) / (outer_um + inner_um)
    return K1 * MU0 * turns ** 2 * average * 1e-6 / (1 + K2 * fill)


def coil_outer_um(henry):
    """Outer size of the spiral that gives the inductance; two turns from 200 pH, else one."""
    turns = 2 if henry >= 200e-12 else 1
    smallest = 2 * (turns * TRACE_UM + (turns - 1) * GAP_UM) + 1.0
    return brentq(lambda outer: wheeler_inductance(outer, turns) - henry, smallest, 2000.0)


def value(text):
    scale = {"p": 1e-12, "f": 1e-15, "u": 1e-6, "n": 1e-9}
    match = re.fullmatch(r"([-+0-9.eE]+)([pfun]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def passives(paths):
    """Coil inductances and MIM sizes in the networks and the SP4T match, per macro."""
    coils, capacitors = [], []
    for path, copies in paths:
        for line in Path(path).read_text().splitlines():
            words = line.split("$")[0].split()
            if not words or not words[0].upper().startswith("X"):
                continue
            fields = dict(word.split("=", 1) for word in words if "=" in word)
            if words[-1 - len(fields)] in ("coil", "coil_pair"):
                coils += [value(fields["l"])] * copies
            elif words[-1 - len(fields)] == "cap_cmim":
                capacitors += [(value(fields["w"]) * 1e6, value(fields["l"]) * 1e6)] * copies
    return coils, capacitors


def report_figures(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run signoff run on its configuration")
    return json.loads(path.read_text()).get("figures", {})


def figure(figures, key, path):
    if key not in figures:
        raise ValueError(f"{path} holds no {key}")
    return float(figures[key])


def drawn_areas(signoff_root):
    found = {}
    for cell in DRAWN:
        report = Path(signoff_root) / cell / "report.json"
        found[cell] = figure(report_figures(report), f"{cell}.area_um2", report)
    return found


def logic_area(signoff_root):
    """Core area of the routed logic, as the flow bench of the whole circuit's run printed it."""
    log = Path(signoff_root) / "cistap" / "spec" / "flow" / "tt" / "command.log"
    if not log.is_file():
        raise FileNotFoundError(f"{log} is missing; run signoff run signoff/cistap.toml")
    found = re.findall(r"(?m)^core_area_um2 = ([0-9.]+)$", log.read_text())
    if len(found) != 1:
        raise ValueError(f"{log} gives core_area_um2 {len(found)} times")
    return float(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="area of the drawn core and an estimate of the whole macro")
    parser.add_argument("--signoff", default="build/signoff", help="folder of the sign-off runs of every configuration")
    args = parser.parse_args(argv)

    print("reading the drawn cells' areas from sign-off")
    drawn = drawn_areas(args.signoff)
    core = sum(drawn[cell] * count for cell, count in DRAWN.items())
    for cell, count in DRAWN.items():
        print(f"{cell}_um2 = {drawn[cell]:.0f} (x{count})")
    print(f"drawn_core_um2 = {core:.0f}")

    print("estimating the coils, capacitors and lines outside the core")
    sources = [(ROOT / "circuits" / f"{name}.spice", 1) for name in ("apn_p90", "apn_p45", "apn_0", "apn_m45")]
    sources.append((ROOT / "circuits" / "sp4t_matched.spice", 2))
    coils, capacitors = passives(sources)
    coil_area = sum((coil_outer_um(henry) + 2 * COIL_CLEARANCE_UM) ** 2 for henry in coils)
    mim_area = sum((w + 2 * MIM_ENCLOSURE_UM) * (l + 2 * MIM_ENCLOSURE_UM) for w, l in capacitors)
    line_area = 8 * 150.0 * (LINE_WIDTH_UM + 2 * LINE_GAP_UM)
    logic = logic_area(args.signoff)
    print(f"coils = {len(coils)}, largest outer size {max(map(coil_outer_um, coils)):.0f} um")
    print(f"coil_um2 = {coil_area:.0f}")
    print(f"network_mim_um2 = {mim_area:.0f}")
    print(f"line_um2 = {line_area:.0f}")
    print(f"logic_um2 = {logic:.0f}")
    total = core + coil_area + mim_area + line_area + logic
    print(f"macro_footprint_sum_um2 = {total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
