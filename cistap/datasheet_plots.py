"""Datasheet curves from a sign-off run of the whole circuit"""

import argparse
import sys
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from . import demod, design, figures, rfdeck, touchstone, trim, walk_post, yield_bench, yield_plot

CORNERS = ("tt", "ss_hot", "ff_cold")
ALL_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown", "tab:pink", "tab:gray")
STYLES = ("-", "--", ":")
BANDS = ((24.25e9, 29.5e9), (37e9, 43.5e9))
SIZE = (6.4, 3.6)


@dataclass(frozen=True)
class Width:
    """States, the bench and Touchstone stem of the code-4 states, the yield bench and the file prefix."""
    states: int
    bench: str
    stem: str
    yield_bench: str
    prefix: str


WIDTHS = {
    2: Width(4, "sparams", "sp_c4", "yield", "datasheet"),
    3: Width(8, "model3", "transistor_c4", "yield3", "datasheet3"),
}


def bench_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder} is missing; the run has no {bench} bench at {corner}")
    return folder


def reset_code(run, corner, bits=2):
    """S-matrices of every state at code 4, and the grid."""
    width = WIDTHS[bits]
    return touchstone.read_states(bench_folder(run, width.bench, corner) / width.stem, states=width.states)


def shade_band(axis, limits=(15, 55)):
    axis.axvspan(design.F_LOW / 1e9, design.F_HIGH / 1e9, color="0.92", zorder=0)
    axis.set_xlim(*limits)
    axis.set_xlabel("frequency (GHz)")
    axis.grid(alpha=0.3)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    print(f"wrote {path}")


def plot_phase_error(run, out):
    figure = Figure(figsize=SIZE)
    axis = figure.subplots()
    for style, corner in zip(STYLES, CORNERS):
        frequency, s = reset_code(run, corner)
        errors = figures.phase_errors(s[:, :, 1, 0])
        for state in range(1, 4):
            axis.plot(frequency / 1e9, errors[state], STYLES[CORNERS.index(corner)], color=COLOURS[state],
                      label=f"state {state}, {corner}" if corner == "tt" else None)
    axis.plot([], [], "--", color="0.3", label="ss_hot")
    axis.plot([], [], ":", color="0.3", label="ff_cold")
    shade_band(axis)
    axis.set_ylim(-25, 25)
    axis.set_ylabel("phase error, code 4 (deg)")
    axis.legend(fontsize=7, ncol=2)
    save(figure, Path(out) / "datasheet_phase_error.png")


def plot_sparams(run, out):
    figure = Figure(figsize=(SIZE[0], 6.0))
    axes = figure.subplots(3, 1, sharex=True)
    for style, corner in zip(STYLES, CORNERS):
        frequency, s = reset_code(run, corner)
        for axis, (row, column) in zip(axes, ((1, 0), (0, 0), (1, 1))):
            for state in range(4):
                axis.plot(frequency / 1e9, figures.gain_db(s[state, :, row, column]), style, color=COLOURS[state],
                          label=f"state {state}" if corner == "tt" else None)
    for axis, label, limits in zip(axes, ("|S21| (dB)", "S11 (dB)", "S22 (dB)"), ((-20, -4), (-40, 0), (-40, 0))):
        shade_band(axis)
        axis.set_ylabel(label)
        axis.set_ylim(*limits)
    for axis in axes[:2]:
        axis.set_xlabel("")
    axes[0].set_title("code 4; solid tt, dashed ss_hot, dotted ff_cold", fontsize=9)
    axes[0].legend(fontsize=7, ncol=4)
    save(figure, Path(out) / "datasheet_sparams.png")


def continuous(frequency, errors):
    """Phase errors unwrapped along frequency, each within (-180, 180] at the band centre."""
    # Unwrap before drawing, because a wrap at 180 deg off band draws a vertical line across the panel.
    unwrapped = np.degrees(np.unwrap(np.radians(errors), axis=-1))
    centre = int(np.argmin(np.abs(frequency - (design.F_LOW + design.F_HIGH) / 2)))
    offset = unwrapped[:, centre] - figures.wrap(unwrapped[:, centre])
    return unwrapped - offset[:, None]


def plot_states(run, out, bits=3):
    figure = Figure(figsize=(SIZE[0], 6.0))
    axes = figure.subplots(2, 1, sharex=True)
    states = WIDTHS[bits].states
    for style, corner in zip(STYLES, CORNERS):
        frequency, s = reset_code(run, corner, bits)
        errors = continuous(frequency, figures.phase_errors(s[:, :, 1, 0]))
        for state in range(states):
            label = f"state {state}" if corner == "tt" else None
            if state:
                axes[0].plot(frequency / 1e9, errors[state], style, color=COLOURS[state], label=label)
            axes[1].plot(frequency / 1e9, figures.gain_db(s[state, :, 1, 0]), style, color=COLOURS[state], label=label)

    axes[0].set_ylim(-30, 30)
    axes[0].set_ylabel("phase error against 45 deg steps (deg)")
    axes[0].set_title("code 4; solid tt, dashed ss_hot, dotted ff_cold", fontsize=9)
    axes[0].legend(fontsize=7, ncol=4)
    axes[1].set_ylim(-30, -5)
    axes[1].set_ylabel("|S21| (dB)")
    axes[1].legend(fontsize=7, ncol=4)
    for axis in axes:
        shade_band(axis, (10, 60))
    axes[0].set_xlabel("")
    save(figure, Path(out) / f"{WIDTHS[bits].prefix}_states.png")


def plot_trimmed(run, out):
    figure = Figure(figsize=SIZE)
    axis = figure.subplots()
    for colour, corner in zip(COLOURS, ALL_CORNERS):
        frequency, s = touchstone.read_states(bench_folder(run, "trim", corner) / "trimmed")
        axis.plot(frequency / 1e9, figures.rms_phase_error(s[:, :, 1, 0]), color=colour, label=corner)
    for low, high in BANDS:
        axis.axvspan(low / 1e9, high / 1e9, color="0.9", zorder=0)
    axis.axhline(7.0, color="k", lw=0.8)
    axis.set_xlim(15, 55)
    axis.set_ylim(0, 15)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("RMS phase error after trim (deg)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=5)
    save(figure, Path(out) / "datasheet_trimmed.png")


def plot_walk(run, out, corner="tt"):
    folder = bench_folder(run, "walk", corner)
    time, (output, phase0, phase1) = walk_post.read_columns(folder / "walk_rf.txt")
    centres, degrees, _ = demod.phase(time, output, walk_post.CARRIER_HZ)
    moments = walk_post.edges(time, [phase0, phase1], float(np.max(phase0)))
    figure = Figure(figsize=SIZE)
    axis = figure.subplots()
    axis.plot(centres * 1e9, figures.wrap(degrees - degrees[-1]), color="tab:blue")
    for moment in moments:
        axis.axvline(moment * 1e9, color="0.5", lw=0.8, ls="--")
    axis.set_xlim(3, centres[-1] * 1e9)
    axis.set_ylim(-30, 180)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("output phase against state 0 (deg)")
    axis.set_title(f"28 GHz output through phase words 1, 2, 3, 0 ({corner})", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, Path(out) / "datasheet_walk.png")


def plot_yield(run, out, corner="tt", bits=2):
    width = WIDTHS[bits]
    path = bench_folder(run, width.yield_bench, corner) / yield_bench.DICE_FILE
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    table = np.genfromtxt(path, delimiter=",", names=True)
    missing = {"rms_error_deg", "out_of_range"} - set(table.dtype.names or ())
    if missing:
        raise ValueError(f"{path}: no column {', '.join(sorted(missing))}")
    errors = np.atleast_1d(table["rms_error_deg"])
    flags = np.atleast_1d(table["out_of_range"]).astype(bool)
    if not np.all(np.isfinite(errors)):
        raise ValueError(f"{path}: unreadable trimmed errors")
    written = yield_plot.histogram(errors, flags, trim.LIMIT_DEG, Path(out) / f"{width.prefix}_yield.png",
                                   f"{len(errors)} model dice at {corner}")
    print(f"wrote {written}")


DRAWINGS = {
    2: {"phase_error": plot_phase_error, "sparams": plot_sparams, "trimmed": plot_trimmed, "walk": plot_walk,
        "yield": plot_yield},
    3: {"states": partial(plot_states, bits=3), "yield": partial(plot_yield, bits=3)},
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet's curves from a sign-off run")
    parser.add_argument("run", help="folder of a sign-off run of signoff/cistap.toml, e.g. build/signoff/cistap, "
                                    "or of signoff/cistap3.toml at three bits")
    parser.add_argument("--bits", type=rfdeck.bit_count, default=2, help="2 for the 2-bit macro, 3 for the 3-bit one")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    status = 0
    for name, draw in DRAWINGS[args.bits].items():
        print(f"drawing {name}")
        try:
            draw(args.run, args.out)
        except (FileNotFoundError, ValueError, touchstone.TouchstoneError) as error:
            print(f"datasheet_plots: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
