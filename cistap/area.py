"""Macro area: the drawn core and routed logic from sign-off, the passives estimated"""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from . import model_netlist

ROOT = Path(__file__).resolve().parent.parent
MU0 = 4e-7 * math.pi

# drawn cells and their instances in the macro
DRAWN = {"sp4t": 2, "trim_bank": 2, "trim_bank_fine": 2, "gate_driver": 4}
STAGE_DRAWN = {"spdt": 2, "trim_bank": 1, "trim_bank_fine": 1, "gate_driver_stage": 2}


@dataclass(frozen=True)
class Macro:
    """What a macro of one bit count places: cells, passives, lines and where sign-off ran."""

    drawn: dict
    sources: tuple
    lines: tuple
    config: str
    flow: str


TWO_BIT = Macro(DRAWN, (("apn_p90", 1), ("apn_p45", 1), ("apn_0", 1), ("apn_m45", 1), ("sp4t_matched", 2)),
                ((8, 150.0),), "cistap", "flow")
THREE_BIT = Macro({cell: DRAWN.get(cell, 0) + STAGE_DRAWN.get(cell, 0) for cell in {**DRAWN, **STAGE_DRAWN}},
                  TWO_BIT.sources + (("apn180_p135", 1), ("apn180_ref", 1), ("spdt_matched", 2)),
                  TWO_BIT.lines + ((4, 400.0), (1, 500.0)), "cistap3", "flow3")
MACROS = {2: TWO_BIT, 3: THREE_BIT}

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


def passives(paths):
    """Coil inductances and MIM sizes in the networks and the switch matches, per macro.

    Each file holds the subcircuit of its own name, whose parameter defaults
    stand in for values given in braces.
    """
    coils, capacitors = [], []
    for path, copies in paths:
        for instance in model_netlist.read_subckt(path, Path(path).stem).bound():
            if instance.cell in ("coil", "coil_pair"):
                coils += [instance.number("l")] * copies
            elif instance.cell == "cap_cmim":
                capacitors += [(instance.number("w") * 1e6, instance.number("l") * 1e6)] * copies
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


def drawn_areas(signoff_root, drawn=DRAWN):
    found = {}
    for cell in drawn:
        report = Path(signoff_root) / cell / "report.json"
        found[cell] = figure(report_figures(report), f"{cell}.area_um2", report)
    return found


def logic_area(signoff_root, macro=TWO_BIT):
    """Core area of the routed logic, as the flow bench of the whole circuit's run printed it."""
    log = Path(signoff_root) / macro.config / "spec" / macro.flow / "tt" / "command.log"
    if not log.is_file():
        raise FileNotFoundError(f"{log} is missing; run signoff run signoff/{macro.config}.toml")
    found = re.findall(r"(?m)^core_area_um2 = ([0-9.]+)$", log.read_text())
    if len(found) != 1:
        raise ValueError(f"{log} gives core_area_um2 {len(found)} times")
    return float(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="area of the drawn core and an estimate of the whole macro")
    parser.add_argument("--signoff", default="build/signoff", help="folder of the sign-off runs of every configuration")
    parser.add_argument("--bits", type=int, choices=sorted(MACROS), default=2)
    args = parser.parse_args(argv)
    macro = MACROS[args.bits]

    print(f"reading the drawn cells' areas from sign-off, {args.bits}-bit macro")
    drawn = drawn_areas(args.signoff, macro.drawn)
    core = sum(drawn[cell] * count for cell, count in macro.drawn.items())
    for cell, count in macro.drawn.items():
        print(f"{cell}_um2 = {drawn[cell]:.0f} (x{count})")
    print(f"drawn_core_um2 = {core:.0f}")

    print("estimating the coils, capacitors and lines outside the core")
    coils, capacitors = passives([(ROOT / "circuits" / f"{name}.spice", copies) for name, copies in macro.sources])
    coil_area = sum((coil_outer_um(henry) + 2 * COIL_CLEARANCE_UM) ** 2 for henry in coils)
    mim_area = sum((w + 2 * MIM_ENCLOSURE_UM) * (l + 2 * MIM_ENCLOSURE_UM) for w, l in capacitors)
    line_area = sum(count * length for count, length in macro.lines) * (LINE_WIDTH_UM + 2 * LINE_GAP_UM)
    logic = logic_area(args.signoff, macro)
    print(f"coils = {len(coils)}, largest outer size {max(map(coil_outer_um, coils)):.0f} um")
    print(f"coil_um2 = {coil_area:.0f}")
    print(f"network_mim_um2 = {mim_area:.0f} ({len(capacitors)} cap_cmim)")
    for count, length in macro.lines:
        print(f"line_{length:g}um_um2 = {count * length * (LINE_WIDTH_UM + 2 * LINE_GAP_UM):.0f} (x{count})")
    print(f"line_um2 = {line_area:.0f}")
    print(f"logic_um2 = {logic:.0f}")
    total = core + coil_area + mim_area + line_area + logic
    print(f"macro_footprint_sum_um2 = {total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
