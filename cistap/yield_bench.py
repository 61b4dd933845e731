"""Trimmed yield of model dice"""

import argparse
import math
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import corners, design, figures, model, rfdeck, touchstone, trim, trim_bench, yield_dice, yield_plot, yield_runs

STEP_HZ = 0.25e9


class YieldError(RuntimeError):
    pass


@dataclass(frozen=True)
class Tally:
    dice: int
    met: int
    out_of_range: int
    worst_deg: float

    @property
    def yield_pct(self):
        return 100.0 * self.met / self.dice


def tally(errors_deg, out_of_range, limit_deg=trim.LIMIT_DEG):
    """Dice that meet the limit after trim; a die out of trim range is a miss."""
    errors = np.asarray(errors_deg, dtype=float)
    flags = np.asarray(out_of_range)
    if errors.ndim != 1 or errors.size == 0 or flags.shape != errors.shape:
        raise YieldError(f"{errors.size} errors and {flags.size} range flags, one each per die expected")
    if flags.dtype != bool:
        raise YieldError("range flags must be true or false")
    if not np.all(np.isfinite(errors)) or np.any(errors < 0):
        raise YieldError("a die's trimmed error is missing, negative or not finite")
    met = (errors <= limit_deg) & ~flags
    return Tally(dice=int(errors.size), met=int(met.sum()), out_of_range=int(flags.sum()),
                 worst_deg=float(errors.max()))


def sweep_frequencies(step_hz=STEP_HZ):
    """Even grid from the lower band's bottom edge to the upper band's top edge.

    One even grid is a single .ac sweep in ngspice, where two bands would take
    a run per point.
    """
    low, high = trim_bench.BANDS[0][0], trim_bench.BANDS[-1][1]
    return np.linspace(low, high, int(round((high - low) / step_hz)) + 1)


def trim_dice(s21_reset, table, bits=2):
    """Codes, predicted residuals and range flags of every die from S21 at reset code.

    s21_reset has shape (dice, states, frequencies) at design.F_TRIM, and each
    die goes through the product solver as a tester's die does.
    """
    states = rfdeck.PATHS[bits].states
    s21_reset = np.asarray(s21_reset)
    if s21_reset.ndim != 3 or s21_reset.shape[1:] != (states, len(design.F_TRIM)):
        raise YieldError(f"reset-code S21 of shape {s21_reset.shape}, (dice, {states}, "
                         f"{len(design.F_TRIM)}) expected")
    if not np.all(np.isfinite(s21_reset)) or np.any(s21_reset == 0):
        raise YieldError("reset-code S21 holds a zero or non-finite value")
    codes, residuals = [], []
    for die in s21_reset:
        chosen, residual = trim.solve(np.angle(die, deg=True), table, bits)
        codes.append(chosen)
        residuals.append(residual)
    residuals = np.asarray(residuals)
    return np.asarray(codes, dtype=int), residuals, np.any(residuals > trim.LIMIT_DEG, axis=1)


def trimmed_errors(frequency, s21, bits=2):
    """Worst RMS phase error of each die over both trim bands, s21 of shape (dice, states, points)."""
    s21 = np.asarray(s21)
    frequency = np.asarray(frequency, dtype=float)
    states = rfdeck.PATHS[bits].states
    if s21.ndim != 3 or s21.shape[1] != states or s21.shape[2] != frequency.size:
        raise YieldError(f"swept S21 of shape {s21.shape} on {frequency.size} points, {states} states expected")
    inside = np.zeros(frequency.size, dtype=bool)
    for low, high in trim_bench.BANDS:
        mask = figures.band(frequency, low, high)
        inside |= mask
    if not np.all(np.isfinite(s21[:, :, inside])):
        raise YieldError("swept S21 holds a non-finite value")
    return np.array([float(np.max(figures.rms_phase_error(die[:, inside]))) for die in s21])


def seed_from(given):
    """Die seed: --seed, else SIGNOFF_SEED.

    Sign-off leaves SIGNOFF_SEED empty on a nominal run and puts its seed in
    the header's .option line instead, so that line is read then.
    """
    text = given
    if text is None:
        text = os.environ.get("SIGNOFF_SEED")
        header = os.environ.get("SIGNOFF_HEADER")
        if text is not None and not text.strip() and header:
            path = Path(header)
            if not path.is_file():
                raise YieldError(f"{path}: sign-off header is missing")
            match = re.search(r"(?im)^\.option\s+seed\s*=\s*(\S+)", path.read_text())
            if not match:
                raise YieldError(f"{path}: SIGNOFF_SEED is empty and the header gives no seed")
            text = match[1]
    if text is None or str(text).strip() == "":
        raise YieldError("no seed: give --seed or run under sign-off, which sets SIGNOFF_SEED")
    try:
        seed = int(str(text).strip())
    except ValueError:
        raise YieldError(f"seed '{text}' is not an integer") from None
    if seed < 0:
        raise YieldError(f"seed {seed} is negative")
    return seed


def corner_from(typed):
    """Sign-off corner name: SIGNOFF_CORNER under sign-off, else CORNER as make sparams maps it."""
    if os.environ.get("SIGNOFF_HEADER"):
        name = os.environ.get("SIGNOFF_CORNER", "")
        if not name:
            raise YieldError("sign-off gave a header but no SIGNOFF_CORNER")
        yield_dice.global_draws(name)
        return name, name
    try:
        found = corners.setting(typed)
    except corners.CornerError as error:
        raise YieldError(str(error)) from None
    return found.typed, found.corner


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def header_text(header_lines):
    """Header lines with their included files written out, so that the MOS line can be changed."""
    lines = []
    for line in header_lines:
        words = line.split(None, 1)
        if words and words[0].lower() == ".include" and len(words) == 2:
            path = Path(words[1].strip().strip('"').strip("'"))
            if not path.is_file():
                raise YieldError(f"{path}: header file is missing")
            lines.append(path.read_text())
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def local_sigmas(path, netlist_text, header, stats, folder):
    """Local sigma of every capacitor and on-resistance key of the model."""
    devices, ports = {}, {}
    for cell, throws in path.switch_cells().items():
        lines = yield_dice.subcircuit_lines(netlist_text, cell)
        devices[cell] = yield_dice.switch_devices(lines, throws, cell)
        areas = list(yield_dice.cmim_areas(lines).values())
        if len(areas) != 1:
            raise YieldError(f"the {cell} holds {len(areas)} cap_cmim, one (C1) expected")
        ports[cell] = areas[0]
    units = {}
    for bank in path.banks:
        units[bank.key] = yield_dice.bank_units(yield_dice.subcircuit_lines(netlist_text, bank.cell), bank.cell)
    fingers = [unit for switches in devices.values() for unit in switches.values()]
    sensitivity = yield_runs.switch_sensitivities(folder, header, fingers + [unit for _, unit in units.values()])

    caps, on = {}, {}
    for network in path.networks:
        for element, (width, length) in network.capacitors.items():
            caps[f"{network.key}.{element.lower()}"] = yield_dice.cap_sigma(stats, width * length)
    for switch in path.switches:
        caps[f"{switch.key}.cport"] = yield_dice.cap_sigma(stats, ports[switch.cell])
        for name, unit in devices[switch.cell].items():
            on[f"{switch.key}.{name}"] = yield_dice.switch_sigma(stats, unit, *sensitivity[unit])
    for key, (area, unit) in units.items():
        caps[f"{key}.c"] = yield_dice.bank_sigma(stats, area)
        on[f"{key}.r"] = yield_dice.switch_sigma(stats, unit, *sensitivity[unit], parallel=yield_dice.RESET_UNITS_ON)
    return caps, on


def flat(switches, banks):
    """Block-run figures that the MOS parameters move, by cell, the banks' at reset code."""
    found = {}
    for cell, values in switches.items():
        found.update({f"{cell}.{name}": value for name, value in values.items()
                      if yield_dice.MOS_KEY.match(f"sw_in.{name}")})
    for cell, values in banks.items():
        for name in ("c", "r"):
            found[f"{cell}.{name}"] = values[name][trim.RESET_CODE]
    return found


def mos_runs(path, inputs, header, parameters, folder):
    """Log ratios of switch and bank block runs under the kit's global MOS statistics, by die key."""
    runs = []
    for seed in yield_runs.STAT_SEEDS:
        stat = model.Inputs(header=yield_runs.statistical_header(header, seed).splitlines(), netlist=inputs.netlist)
        switches = {cell: model.switch_block_run(folder / f"seed{seed}", stat, cell, throws)
                    for cell, throws in path.switch_cells().items()}
        banks = model.bank_block_run(folder / f"seed{seed}", stat, path.wire_lengths())
        runs.append(flat(switches, banks))
    logs = yield_dice.log_ratios(flat(parameters.switches, parameters.banks), runs)

    moved = {}
    for switch in path.switches:
        for name, value in logs.items():
            if name.startswith(f"{switch.cell}."):
                moved[f"{switch.key}.{name.removeprefix(f'{switch.cell}.')}"] = value
    for bank in path.banks:
        for name in ("c", "r"):
            moved[f"{bank.key}.{name}"] = logs[f"{bank.cell}.{name}"]
    return moved


def write_dice(path, codes, errors, flags):
    """One row a die: its codes, trimmed error and range flag, for the datasheet's histogram."""
    codes = np.asarray(codes, dtype=int)
    if codes.ndim != 2 or len(codes) != len(errors) or len(errors) != len(flags):
        raise YieldError(f"codes of shape {codes.shape} for {len(errors)} errors and {len(flags)} flags")
    banks = [f"code{bank}" for bank in range(codes.shape[1])]
    lines = [",".join(["die", *banks, "rms_error_deg", "out_of_range"])]
    for die, (row, error, flag) in enumerate(zip(codes, errors, flags)):
        lines.append(",".join([str(die), *(str(int(code)) for code in row), f"{error:.4f}", str(int(bool(flag)))]))
    Path(path).write_text("\n".join(lines) + "\n")


def pick(frequency, s21, wanted):
    points = [touchstone.index_at(np.asarray(frequency), value) for value in wanted]
    return np.asarray(s21)[:, :, points]


DICE_FILE = "dice.csv"
FOLDERS = {2: "build/yield", 3: "build/yield3"}

# Each deck holds 40 state copies, five dice at three bits and ten at two,
# because ngspice's matrix reorder grows faster than the deck. 100 3-bit
# dice took 40 s of ngspice CPU at 50 a deck and 17 s at 5.
COPIES_PER_RUN = 40


def run(corner, seed, count, folder, table, bits=2):
    folder.mkdir(parents=True, exist_ok=True)
    inputs = model.signoff_inputs() or model.local_inputs(folder / "inputs", corner=corner, bits=bits)
    header = header_text(inputs.header)
    netlist_text = Path(inputs.netlist).read_text()
    stats = yield_dice.read_kit_statistics()
    path = model.read_path(bits)
    cells = list(path.switch_cells())
    states = path.states
    per_run = COPIES_PER_RUN // states

    print(f"block runs of the model at {corner}")
    parameters = model.block_runs(folder / "blocks", inputs, bits)

    print("switch sensitivities for the kit's nmos mismatch")
    cap_sigmas, switch_sigmas = local_sigmas(path, netlist_text, header, stats, folder / "sensitivity")
    mos_logs = None
    if yield_dice.global_draws(corner):
        seeds = yield_runs.STAT_SEEDS
        print(f"{', '.join(cells)} and bank block runs under mos_tt_stat, seeds {seeds[0]} to {seeds[-1]}")
        mos_logs = mos_runs(path, inputs, header, parameters, folder / "statistics")
    spread = yield_dice.build_spread(corner, path.keys(), stats, cap_sigmas, switch_sigmas, mos_logs)

    print(f"drawing {count} dice with seed {seed}, {len(spread.coils)} coils a die ({cpu_seconds():.0f} s CPU so far)")
    dice = yield_dice.draw(spread, count, seed)

    print(f"reset-code S21 of the {states} states of every die at 28 and 39 GHz ({cpu_seconds():.0f} s CPU so far)")
    reset = model.dice_sparams(parameters, dice, [trim.RESET_CODE] * len(path.banks), list(design.F_TRIM),
                               folder / "reset", reflections=False, dice_per_run=per_run, bits=bits)
    print(f"trimming every die with the {bits}-bit product solver ({cpu_seconds():.0f} s CPU so far)")
    codes, residuals, flags = trim_dice(pick(reset["frequency"], reset["S21"], design.F_TRIM), table, bits)

    print(f"sweeping every die at its own codes over both trim bands ({cpu_seconds():.0f} s CPU so far)")
    swept = model.dice_sparams(parameters, dice, codes, sweep_frequencies(), folder / "trimmed", reflections=False,
                               dice_per_run=per_run, bits=bits)
    errors = trimmed_errors(swept["frequency"], swept["S21"], bits)
    counted = tally(errors, flags)
    write_dice(folder / DICE_FILE, codes, errors, flags)

    def global_sigma(key):
        logs = spread.mos.get(key, np.zeros(1))
        return 100.0 * math.sqrt(float(np.mean(np.square(logs))))

    found = {
        "trimmed_yield_pct": counted.yield_pct,
        "met_count": counted.met,
        "worst_rms_error_deg": counted.worst_deg,
        "median_rms_error_deg": float(np.median(errors)),
        "out_of_range_count": counted.out_of_range,
        "dice": counted.dice,
        "seed": seed,
        "global_cap_sigma_pct": 100.0 * spread.global_cap_sigma,
        "mos_stat_runs": len(yield_runs.STAT_SEEDS) if spread.mos else 0,
        "ron_global_sigma_pct": global_sigma("sw_in.ron0"),
        "coff_global_sigma_pct": global_sigma("sw_in.coff0"),
        "bank_c_global_sigma_pct": global_sigma("bank0.c"),
        "cap_mismatch_pct_um": 100.0 * stats.cap_mismatch,
        "throw_ron_mismatch_pct": 100.0 * switch_sigmas["sw_in.ron0"],
        "bank_c_mismatch_pct": 100.0 * max(cap_sigmas[f"{bank.key}.c"] for bank in path.banks),
        "coil_tolerance_pct": 100.0 * spread.coil_tolerance,
    }

    # add the stage's switch sigmas at three bits
    for level in path.levels[1:]:
        key = f"{level.switches[0].key}.ron0"
        found["stage_ron_global_sigma_pct"] = global_sigma(key)
        found["stage_ron_mismatch_pct"] = 100.0 * switch_sigmas[key]
    for name, where in stats.sources.items():
        print(f"yield: {name} read from {where}")
    return found, errors, flags


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim model dice with the product solver and count those that meet 7 deg")
    parser.add_argument("--bits", type=rfdeck.bit_count, default=2, help="2 for the 2-bit macro, 3 for the 3-bit one")
    parser.add_argument("--corner", default="tt", help="tt, ss, ff or a corner of corners.limits.toml (outside sign-off)")
    parser.add_argument("--seed", default=None, help="default: SIGNOFF_SEED")
    parser.add_argument("--dice", type=int, default=yield_dice.DICE)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--table", default=str(trim.TABLE))
    parser.add_argument("--stage-table", default=str(trim.STAGE_TABLE))
    parser.add_argument("--plot", action="store_true", help="draw the histogram into the folder")
    args = parser.parse_args(argv)
    try:
        typed, corner = corner_from(args.corner)
        seed = seed_from(args.seed)
        folder = Path(args.folder) if args.folder else Path(FOLDERS[args.bits]) / typed
        table = trim.read_tables(args.bits, args.table, args.stage_table)
        figures_found, errors, flags = run(corner, seed, args.dice, folder, table, args.bits)
    except (YieldError, yield_dice.DrawError, touchstone.TouchstoneError, FileNotFoundError, ValueError,
            RuntimeError) as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1

    for name, value in figures_found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if args.plot:
        macro = "CISTAP model" if args.bits == 2 else "CISTAP 3-bit model"
        path = yield_plot.histogram(errors, flags, trim.LIMIT_DEG, folder / yield_plot.PLOT_NAME,
                                    f"{macro}, {len(errors)} dice at {corner}, seed {seed}")
        print(f"histogram written to {path}")
    print(f"yield: {cpu_seconds():.1f} s of CPU at {corner}, ngspice included")
    return 0


if __name__ == "__main__":
    sys.exit(main())
