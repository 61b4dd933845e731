"""Kit runs behind the yield dice"""

import math
import re

from . import rfdeck, yield_dice

# Eight seeded runs under mos_tt_stat give the joint spread of every switch
# parameter at once, where +-1 sigma of each of the kit's 17 nmos statistical
# parameters would take 34 runs a block.
STAT_SEEDS = (11, 12, 13, 14, 15, 16, 17, 18)
GATE_STEP_V = 0.01
LENGTH_STEP = 0.02
DRAIN_V = 0.01


def statistical_header(header_text, seed):
    """The typical header with the kit's global MOS statistics and a fixed seed."""
    lines, swapped = [], 0
    for line in header_text.splitlines():
        if re.match(r"(?i)^\s*\.option\s+seed\s*=", line):
            continue
        if re.match(r"(?i)^\s*\.lib\s+\S*cornerMOSlv\.lib\s+mos_tt\s*$", line):
            line = re.sub(r"mos_tt\s*$", "mos_tt_stat", line.rstrip())
            swapped += 1
        lines.append(line)
    if swapped != 1:
        raise yield_dice.DrawError("the header holds no single '.lib cornerMOSlv.lib mos_tt' line to make statistical")
    lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def sensitivity_deck(header_text, devices):
    """Each device on, at its gate voltage less a step and at a longer length."""
    lines = ["* switch sensitivity", header_text, "Vg g 0 {vdd}", f"Vlow glow 0 {{vdd - {GATE_STEP_V:g}}}"]
    names = []
    for index, fingers in enumerate(devices):
        width, length = f"{fingers.width_um:g}u", f"{fingers.length_um:g}u"
        longer = f"{fingers.length_um * (1 + LENGTH_STEP):g}u"
        for case, gate, size in (("nominal", "g", length), ("gate_low", "glow", length), ("longer", "g", longer)):
            name = f"{case}{index}"
            lines += [f"V{name} d{name} 0 {DRAIN_V:g}", f"X{name} d{name} {gate} 0 0 sg13_lv_nmos w={width} l={size}"]
            names.append(name)
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let {name} = -i(v{name})" for name in names]
    lines += [f"print {name}" for name in names]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def read_values(log, names):
    found = {}
    for name in names:
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if not match:
            raise yield_dice.DrawError(f"the run printed no {name}")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise yield_dice.DrawError(f"{name} = {match[1]} is not a number") from None
        if not math.isfinite(found[name]) or found[name] <= 0:
            raise yield_dice.DrawError(f"{name} = {found[name]}, a positive current expected")
    return found


def switch_sensitivities(folder, header_text, devices):
    """d ln(Ron) / d Vt in 1/V and d ln(Ron) / d ln(L) of each device, in one run.

    A threshold rise acts on the channel as a gate drop of the same size, so
    the gate step stands in for delvto.
    """
    devices = list(dict.fromkeys(devices))
    deck, names = sensitivity_deck(header_text, devices)
    current = read_values(rfdeck.run(deck, folder, "switch_sensitivity"), names)
    found = {}
    for index, fingers in enumerate(devices):
        nominal = current[f"nominal{index}"]
        vt = math.log(nominal / current[f"gate_low{index}"]) / GATE_STEP_V
        length = math.log(nominal / current[f"longer{index}"]) / math.log(1 + LENGTH_STEP)
        if not (0 < vt < 20 and 0 < length < 3):
            raise yield_dice.DrawError(f"sensitivities {vt:.3g} /V and {length:.3g} of {fingers} are out of range")
        found[fingers] = (vt, length)
    return found
