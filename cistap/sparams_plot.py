"""Figures and plot of the sparams command"""

import argparse
import shutil
import sys
from pathlib import Path

from matplotlib import colormaps
from matplotlib.figure import Figure
from matplotlib.lines import Line2D

from . import design, figures, rfdeck, sparams_post, touchstone

PLOT_NAME = "sparams.png"
STYLES = {"c0": "--", "c4": "-", "c7": ":", "m0_7": "-.", "m7_0": (0, (5, 1, 1, 1, 1, 1))}
LABELS = {"c0": "code 0", "c4": "code 4", "c7": "code 7", "m0_7": "2-bit 0, stage 7", "m7_0": "2-bit 7, stage 0"}


def colours(states):
    return [colormaps["tab10"](state) for state in range(states)]


def run_folder(root, bench="sparams"):
    """The nominal run of a signoff sim of a sparams bench; mismatch samples are skipped."""
    runs = Path(root) / "spec" / bench
    found = sorted(path for path in runs.glob("*") if path.is_dir() and "_sample_" not in path.name)
    if len(found) != 1:
        raise touchstone.TouchstoneError(f"{runs}: {len(found)} nominal run folders, one expected")
    return found[0]


def collect(root, folder, bits=2):
    """Copy the Touchstone files of the run into the corner's own folder."""
    layout = sparams_post.LAYOUTS[bits]
    source = run_folder(root, layout.bench)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # clear the last run at this corner, so a short run cannot mix with it
    for name in layout.sets:
        for old in folder.glob(f"sp_{name}_s*.s2p"):
            old.unlink()
    copied = []
    for name in layout.sets:
        for path in sorted(source.glob(f"sp_{name}_s*.s2p")):
            shutil.copy2(path, folder / path.name)
            copied.append(path.name)
    return source, copied


def plot(frequency, s, path, title, bits=2):
    layout = sparams_post.LAYOUTS[bits]
    colour = colours(layout.states)
    ghz = frequency / 1e9
    s21 = s[:, :, :, 1, 0]
    figure = Figure(figsize=(11, 8))
    axes = figure.subplots(2, 2, sharex=True)
    (phase_axis, gain_axis), (input_axis, output_axis) = axes

    # draw the phase error of every state but the reference at reset code
    errors = figures.phase_errors(s21[:, layout.reset, :])
    for state in range(1, layout.states):
        phase_axis.plot(ghz, errors[state], color=colour[state])
    phase_axis.set_ylabel("phase error (deg)")

    # draw transmission and match at every code set
    for axis, values, label in ((gain_axis, s21, "|S21| (dB)"),
                                (input_axis, s[:, :, :, 0, 0], "S11 (dB)"),
                                (output_axis, s[:, :, :, 1, 1], "S22 (dB)")):
        for state in range(layout.states):
            for index, name in enumerate(layout.sets):
                axis.plot(ghz, figures.gain_db(values[state, index]), color=colour[state],
                          linestyle=STYLES[name], linewidth=1.4 if name == "c4" else 0.9)
        axis.set_ylabel(label)

    # shade the band
    for axis in axes.flat:
        axis.axvspan(design.F_LOW / 1e9, design.F_HIGH / 1e9, color="0.93", zorder=0)
        axis.grid(True, linewidth=0.4)
    for axis in axes[1]:
        axis.set_xlabel("frequency (GHz)")

    # label states by colour and code sets by line style
    handles = [Line2D([], [], color=colour[state], label=f"state {state}") for state in range(layout.states)]
    handles += [Line2D([], [], color="black", linestyle=STYLES[name], label=LABELS[name]) for name in layout.sets]
    rows = 1 if len(handles) <= 8 else 2
    figure.legend(handles=handles, loc="lower center", ncol=-(-len(handles) // rows), frameon=False)
    figure.suptitle(title)
    figure.tight_layout(rect=(0, 0.05 * rows, 1, 0.96))
    figure.savefig(path, dpi=100)
    return Path(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures and plot of the phase states at one corner")
    parser.add_argument("folder", help="the corner's folder, build/sparams/CORNER_TEMP or build/sparams3/CORNER_TEMP")
    parser.add_argument("--from", dest="run", help="signoff sim output folder to copy the Touchstone files from")
    parser.add_argument("--title", help="plot title (default: the folder's name)")
    parser.add_argument("--bits", type=rfdeck.bit_count, default=2, help="2 for the four states, 3 for the eight")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        if args.run:
            source, copied = collect(args.run, folder, args.bits)
            print(f"copied {len(copied)} Touchstone files from {source}")
        print(f"reading Touchstone files in {folder}")
        frequency, s = sparams_post.load(folder, args.bits)
    except touchstone.TouchstoneError as error:
        print(f"sparams: {error}", file=sys.stderr)
        return 2

    sparams_post.print_figures(frequency, s, args.bits)
    path = plot(frequency, s, folder / PLOT_NAME, args.title or f"CISTAP S-parameters, {folder.name}", args.bits)
    print(f"plot written to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
