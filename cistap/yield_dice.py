"""Model dice for the yield run"""

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import corners, networks

KIT = "ihp-sg13g2"
DICE = 200
COIL_TOLERANCE = 0.03
TYPICAL = "tt"

# bank units that are on at reset code 4, of the seven
RESET_UNITS_ON = 4


class DrawError(ValueError):
    pass


def kit_models(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise DrawError("PDK_ROOT is not set, so the kit's statistics cannot be read")
    return Path(root) / KIT / "libs.tech" / "ngspice" / "models"


@dataclass(frozen=True)
class KitStatistics:
    """Sigmas read from the kit's statistical and mismatch libraries."""

    cap_area_sigma: float
    cap_mismatch: float
    vt_mismatch: float
    mobility_mismatch: float
    length_mismatch_m: float
    sources: dict = field(default_factory=dict)


def _search(path, pattern, what):
    if not path.is_file():
        raise DrawError(f"{path}: missing, so {what} cannot be read")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = re.search(pattern, line)
        if match:
            return match, f"{path.name} line {number}"
    raise DrawError(f"{path}: no line gives {what}")


def _number(match, path, what):
    try:
        return float(match[1])
    except ValueError:
        raise DrawError(f"{path}: {what} '{match[1]}' is not a number") from None


def read_kit_statistics(folder=None):
    folder = Path(folder) if folder else kit_models()
    sources = {}

    # read the global cap_cmim sigma
    stat = folder / "capacitors_stat.lib"
    match, where = _search(stat, r"mc_cap_carea\s*=\s*'gauss\(\s*cap_carea_norm\s*,\s*([^,\s]+)\s*,\s*num_sigmas",
                           "the global sigma of cap_cmim area capacitance")
    relative = _number(match, stat, "cap_carea variation")
    sigmas, _ = _search(stat, r"^\.param\s+num_sigmas\s*=\s*([^\s]+)", "num_sigmas")
    cap_area_sigma = relative / _number(sigmas, stat, "num_sigmas")
    sources["global_cap_sigma"] = where

    # read cap_cmim mismatch and check its area scaling
    mismatch = folder / "capacitors_mod_mismatch.lib"
    _search(mismatch, r"scale='\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'", "the area scaling of cap_cmim mismatch")
    match, where = _search(mismatch, r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([^,\s]+)\s*,",
                           "the mismatch of cap_cmim area capacitance")
    cap_mismatch = _number(match, mismatch, "cap_carea_mm variation")
    sources["cap_mismatch"] = where

    # check how the nmos mismatch scales, then read its coefficients
    scaling = folder / "sg13g2_moslv_mod_mismatch.lib"
    for parameter in ("delvto", "factuo"):
        _search(scaling, rf"{parameter}='agauss\([01],\s*sg13g2_lv_nmos_{parameter}_mm/sqrt\(m\*l\*w\*1e12\)",
                f"the area scaling of nmos {parameter} mismatch")
    _search(scaling, r"l='agauss\(l,\s*sg13g2_lv_nmos_dl_mm,", "the nmos length mismatch")
    values = {}
    pelgrom = folder / "sg13g2_moslv_mismatch.lib"
    for parameter in ("delvto", "factuo", "dl"):
        match, where = _search(pelgrom, rf"^\.param\s+sg13g2_lv_nmos_{parameter}_mm\s*=\s*([^\s]+)",
                               f"sg13g2_lv_nmos_{parameter}_mm")
        values[parameter] = _number(match, pelgrom, parameter)
        sources[f"nmos_{parameter}_mm"] = where

    found = KitStatistics(cap_area_sigma, cap_mismatch, values["delvto"], values["factuo"], values["dl"], sources)
    for name in ("cap_area_sigma", "cap_mismatch", "vt_mismatch", "mobility_mismatch", "length_mismatch_m"):
        value = getattr(found, name)
        if not math.isfinite(value) or value <= 0:
            raise DrawError(f"{folder}: {name} read as {value}, a positive sigma expected")
    return found


def subcircuit_lines(text, name):
    """Instance lines of one subcircuit, continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line)
    inside, lines = False, []
    for line in joined:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
        elif head == ".ends" and inside:
            return lines
        elif inside and not head.startswith("*"):
            lines.append(line.split("$", 1)[0].strip())
    raise DrawError(f"no complete subcircuit {name}")


def parameters(line):
    return {key.lower(): networks.spice_number(value) for key, value in re.findall(r"(\w+)=([^\s]+)", line)}


def cmim_areas(lines):
    """Area in um2 of each cap_cmim instance, by instance name."""
    areas = {}
    for line in lines:
        words = line.split()
        if "cap_cmim" in (word.lower() for word in words):
            given = parameters(line)
            if "w" not in given or "l" not in given:
                raise DrawError(f"cap_cmim without w and l: {line}")
            areas[words[0]] = given["w"] * given["l"] * 1e12
    return areas


@dataclass(frozen=True)
class Fingers:
    """Devices of one switch as the simulated netlist holds them.

    Each instance takes one mismatch draw in the kit's model, so a drawn
    finger counts as a device and a schematic device with ng fingers as one.
    """

    count: int
    width_um: float
    length_um: float


def _device(line):
    given = parameters(line)
    if "w" not in given or "l" not in given:
        raise DrawError(f"nmos without w and l: {line}")
    return given["w"] * given.get("m", 1.0) * 1e6, given["l"] * 1e6


def _alike(name, devices):
    sizes = {(round(width, 6), round(length, 6)) for width, length in devices}
    if len(sizes) != 1:
        raise DrawError(f"{name} mixes device sizes {sorted(sizes)} (um)")
    width, length = sizes.pop()
    return Fingers(len(devices), width, length)


def nmos_lines(lines):
    for line in lines:
        words = line.split()
        if len(words) >= 6 and "sg13_lv_nmos" in (word.lower() for word in words):
            yield words[1], words[3], line


def switch_devices(lines, throws=4, cell="sp4t"):
    """Series (ronK) and shunt (rshK) devices of each throw of an SP4T or SPDT cell."""
    found = {}
    for drain, source, line in nmos_lines(lines):
        ends = {drain, source}
        for throw in range(throws):
            node = f"t{throw}"
            if ends == {"hub", node}:
                found.setdefault(f"ron{throw}", []).append(_device(line))
            elif ends == {"vss", node}:
                found.setdefault(f"rsh{throw}", []).append(_device(line))
    wanted = [f"{kind}{throw}" for kind in ("ron", "rsh") for throw in range(throws)]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise DrawError(f"{cell} netlist has no devices for {', '.join(missing)}")
    return {name: _alike(f"{cell} {name}", found[name]) for name in wanted}


def bank_units(lines, cell):
    """Unit capacitor area in um2 and the switch of one unit, alike in every unit."""
    nets = {}
    for line in lines:
        words = line.split()
        if "cap_cmim" in (word.lower() for word in words) and "tap" in words[1:3]:
            other = words[2] if words[1] == "tap" else words[1]
            given = parameters(line)
            nets[other] = given["w"] * given["l"] * 1e12
    if not nets:
        raise DrawError(f"{cell}: no unit capacitor on tap")
    switches = {}
    for drain, source, line in nmos_lines(lines):
        ends = {drain, source}
        for net in nets:
            if ends == {net, "vss"}:
                switches.setdefault(net, []).append(_device(line))
    if sorted(switches) != sorted(nets):
        raise DrawError(f"{cell}: units {sorted(set(nets) - set(switches))} have no switch to vss")
    areas = {round(area, 6) for area in nets.values()}
    if len(areas) != 1:
        raise DrawError(f"{cell}: unit capacitors of {sorted(areas)} um2, one size expected")
    units = {_alike(f"{cell} unit {net}", devices) for net, devices in switches.items()}
    if len(units) != 1:
        raise DrawError(f"{cell}: unit switches differ between units")
    return areas.pop(), units.pop()


def cap_sigma(stats, area_um2):
    return stats.cap_mismatch / math.sqrt(area_um2)


def bank_sigma(stats, unit_area_um2):
    """Local spread of a bank's capacitance at reset code, where four units are on."""
    return cap_sigma(stats, unit_area_um2) / math.sqrt(RESET_UNITS_ON)


def switch_sigma(stats, fingers, vt_sensitivity, length_sensitivity, parallel=1):
    """Local spread of an on resistance from the kit's nmos mismatch.

    vt_sensitivity is d ln(Ron) / d Vt in 1/V and length_sensitivity is
    d ln(Ron) / d ln(L), both from a run of one device at the corner. Mobility
    is taken to scale the on resistance one for one. parallel counts like
    switches that share the resistance, such as a bank's units at reset.
    """
    area = fingers.width_um * fingers.length_um
    vt = stats.vt_mismatch / math.sqrt(area) * vt_sensitivity
    mobility = stats.mobility_mismatch / math.sqrt(area)
    length = stats.length_mismatch_m / (fingers.length_um * 1e-6) * length_sensitivity
    return math.sqrt(vt ** 2 + mobility ** 2 + length ** 2) / math.sqrt(fingers.count * parallel)


# element groups by key, with the level's prefix (stage.) at three bits
LEVEL = r"^(?:\w+\.)?"
COIL_KEY = re.compile(LEVEL + r"(apn\w+\.(la1|la2|lb2)|sw_(in|out)\.(l0|l1|lt\d))$")
CAP_KEY = re.compile(LEVEL + r"(apn\w+\.(ca1|cb1|ca2a|ca2b|cb2)|sw_(in|out)\.cport|bank\d\.c)$")
SWITCH_KEY = re.compile(LEVEL + r"(sw_(in|out)\.(ron|rsh)\d|bank\d\.r)$")
MOS_KEY = re.compile(LEVEL + r"(sw_(in|out)\.(ron\d|con\d|coff\d|rsh\d|csh\d|chub)|bank\d\.[cr])$")


@dataclass
class Spread:
    """What a die draws, by element key.

    caps maps each capacitor key to its local sigma and takes the global area
    factor as well. switches maps each on-resistance key to its local sigma.
    mos maps each key that the MOS parameters move to the log ratios of its
    seeded statistical runs against the nominal run.
    """

    corner: str
    caps: dict
    coils: list
    switches: dict = field(default_factory=dict)
    mos: dict = field(default_factory=dict)
    global_cap_sigma: float = 0.0
    coil_tolerance: float = COIL_TOLERANCE


def global_draws(corner, path=corners.CORNERS):
    """Whether a die draws the kit's global spread at this corner.

    Only the typical corner does. The outer corners already hold the global
    shift, so drawing it again there would count it twice.
    """
    known = corners.read_corners(path)
    if corner not in known:
        raise DrawError(f"no corner '{corner}' in {Path(path).name}; known: {', '.join(known)}")
    return corner == TYPICAL


def _mos_rows(mos):
    """Log ratios as a matrix of runs by key."""
    names = sorted(mos)
    if not names:
        return names, np.zeros((0, 0))
    columns = [np.asarray(mos[name], dtype=float) for name in names]
    runs = {column.shape for column in columns}
    if len(runs) != 1 or len(runs.pop()) != 1 or len(columns[0]) < 2:
        raise DrawError("every MOS-moved key needs the same number of statistical runs, at least two")
    matrix = np.stack(columns, axis=1)
    if not np.all(np.isfinite(matrix)):
        raise DrawError("a statistical run gave a non-finite parameter")
    return names, matrix


def draw(spread, count, seed):
    """Dice as dicts of multiplicative factors by element key."""
    if count < 1:
        raise DrawError(f"{count} dice asked for")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise DrawError(f"seed {seed!r} is not a non-negative integer")
    at_typical = global_draws(spread.corner)
    if not at_typical and (spread.global_cap_sigma or spread.mos):
        raise DrawError(f"corner {spread.corner} already holds the global shift, so it takes no global draw")
    if not 0 < spread.coil_tolerance < 1:
        raise DrawError(f"coil tolerance {spread.coil_tolerance} is not a fraction")
    names, logs = _mos_rows(spread.mos)

    # draw global and local spread from separate streams, so that a die keeps
    # its own local draws at every corner
    global_stream = np.random.default_rng([seed, 0])
    local_stream = np.random.default_rng([seed, 1])

    dice = []
    for _ in range(count):
        die = {}

        # draw the global factors, typical corner only
        cap_global = 1.0
        if at_typical:
            cap_global = 1.0 + spread.global_cap_sigma * global_stream.standard_normal()
            if names:
                # weigh the runs so that the draws take their covariance
                weights = global_stream.standard_normal(len(logs)) / math.sqrt(len(logs))
                for key, factor in zip(names, np.exp(weights @ logs)):
                    die[key] = float(factor)

        # draw local mismatch and coil tolerance
        for key in sorted(spread.caps):
            die[key] = die.get(key, 1.0) * cap_global * (1.0 + spread.caps[key] * local_stream.standard_normal())
        for key in sorted(spread.switches):
            die[key] = die.get(key, 1.0) * (1.0 + spread.switches[key] * local_stream.standard_normal())
        for key in sorted(spread.coils):
            die[key] = die.get(key, 1.0) * (1.0 + local_stream.uniform(-spread.coil_tolerance,
                                                                        spread.coil_tolerance))
        dice.append(die)
    return dice


def build_spread(corner, keys, stats, cap_sigmas, switch_sigmas, mos_logs=None):
    """Spread of every model element at a corner.

    cap_sigmas and switch_sigmas give the local sigma of each capacitor and
    on-resistance key. mos_logs maps each key that the MOS parameters move to
    the log ratios of its statistical runs, and is used at the typical corner
    only. A key that fits no group stops the draw, so that no new element of
    the model goes without its spread unnoticed.
    """
    at_typical = global_draws(corner)
    caps, switches, coils, mos = {}, {}, [], {}
    for key in keys:
        placed = False
        if COIL_KEY.match(key):
            coils.append(key)
            placed = True
        if CAP_KEY.match(key):
            if key not in cap_sigmas:
                raise DrawError(f"no capacitor area for {key}")
            caps[key] = cap_sigmas[key]
            placed = True
        if SWITCH_KEY.match(key):
            if key not in switch_sigmas:
                raise DrawError(f"no switch mismatch for {key}")
            switches[key] = switch_sigmas[key]
            placed = True
        if MOS_KEY.match(key):
            placed = True
            if at_typical and mos_logs is not None:
                if key not in mos_logs:
                    raise DrawError(f"the statistical runs give nothing for {key}")
                mos[key] = mos_logs[key]
        if not placed:
            raise DrawError(f"model element {key} belongs to no group of the draw")
    if not coils or not caps:
        raise DrawError("the model lists no coils or no capacitors")
    if at_typical and mos_logs is None:
        raise DrawError("the typical corner needs the statistical runs of the switches")
    return Spread(corner=corner, caps=caps, coils=coils, switches=switches, mos=mos,
                  global_cap_sigma=stats.cap_area_sigma if at_typical else 0.0)


def log_ratios(nominal, runs):
    """ln(run / nominal) of each statistical run, by parameter.

    The kit centres its statistical parameters on the typical values, so the
    spread is taken about the nominal run and not about the runs' own mean.
    """
    found = {}
    for name, value in nominal.items():
        values = [run.get(name) for run in runs]
        if value is None or not value > 0 or any(item is None or not item > 0 for item in values):
            raise DrawError(f"switch parameter {name}: nominal {value}, runs {values}; positive values expected")
        found[name] = np.log(np.asarray(values, dtype=float) / value)
    return found
