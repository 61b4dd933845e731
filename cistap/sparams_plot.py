"""Figures and plot of the sparams command"""

import argparse
import shutil
import sys
from pathlib import Path

from matplotlib.figure import Figure
from matplotlib.lines import Line2D

from . import design, figures, sparams_post, touchstone

PLOT_NAME = "sparams.png"
COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red")
STYLES = {0: "--", 4: "-", 7: ":"}


def run_folder(root):
    """The nominal run of a signoff sim of the sparams bench; mismatch samples are skipped."""
    runs = Path(root) / "spec" / "sparams"
    found = sorted(path for path in runs.glob("*") if path.is_dir() and "_sample_" not in path.name)
    if len(found) != 1:
        raise touchstone.TouchstoneError(f"{runs}: {len(found)} nominal run folders, one expected")
    return found[0]


def collect(root, folder):
    """Copy the Touchstone files of the run into the corner's own folder."""
    source = run_folder(root)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # clear the last run at this corner, so a short run cannot mix with it
    for old in folder.glob("sp_c*_s*.s2p"):
        old.unlink()
    copied = []
    for path in sorted(source.glob("sp_c*_s*.s2p")):
        shutil.copy2(path, folder / path.name)
        copied.append(path.name)
    return source, copied


def plot(frequency, s, path, title):
    ghz = frequency / 1e9
    s21 = s[:, :, :, 1, 0]
    reset = sparams_post.CODES.index(4)
    figure = Figure(figsize=(11, 8))
    axes = figure.subplots(2, 2, sharex=True)
    (phase_axis, gain_axis), (input_axis, output_axis) = axes

    # draw the phase error of states 1 to 3 at reset code
    errors = figures.phase_errors(s21[:, reset, :])
    for state in range(1, sparams_post.STATES):
        phase_axis.plot(ghz, errors[state], color=COLOURS[state])
    phase_axis.set_ylabel("phase error (deg)")

    # draw transmission and match at codes 0, 4 and 7
    for axis, values, label in ((gain_axis, s21, "|S21| (dB)"),
                                (input_axis, s[:, :, :, 0, 0], "S11 (dB)"),
                                (output_axis, s[:, :, :, 1, 1], "S22 (dB)")):
        for state in range(sparams_post.STATES):
            for index, code in enumerate(sparams_post.CODES):
                axis.plot(ghz, figures.gain_db(values[state, index]), color=COLOURS[state],
                          linestyle=STYLES[code], linewidth=1.4 if code == 4 else 0.9)
        axis.set_ylabel(label)

    # shade the band
    for axis in axes.flat:
        axis.axvspan(design.F_LOW / 1e9, design.F_HIGH / 1e9, color="0.93", zorder=0)
        axis.grid(True, linewidth=0.4)
    for axis in axes[1]:
        axis.set_xlabel("frequency (GHz)")

    # label states by colour and codes by line style
    handles = [Line2D([], [], color=COLOURS[state], label=f"state {state}") for state in range(sparams_post.STATES)]
    handles += [Line2D([], [], color="black", linestyle=STYLES[code], label=f"code {code}")
                for code in sparams_post.CODES]
    figure.legend(handles=handles, loc="lower center", ncol=len(handles), frameon=False)
    figure.suptitle(title)
    figure.tight_layout(rect=(0, 0.05, 1, 0.96))
    figure.savefig(path, dpi=100)
    return Path(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures and plot of the four states at one corner")
    parser.add_argument("folder", help="the corner's folder, build/sparams/CORNER_TEMP")
    parser.add_argument("--from", dest="run", help="signoff sim output folder to copy the Touchstone files from")
    parser.add_argument("--title", help="plot title (default: the folder's name)")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        if args.run:
            source, copied = collect(args.run, folder)
            print(f"copied {len(copied)} Touchstone files from {source}")
        print(f"reading Touchstone files in {folder}")
        frequency, s = sparams_post.load(folder)
    except touchstone.TouchstoneError as error:
        print(f"sparams: {error}", file=sys.stderr)
        return 2

    sparams_post.print_figures(frequency, s)
    path = plot(frequency, s, folder / PLOT_NAME, args.title or f"CISTAP S-parameters, {folder.name}")
    print(f"plot written to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
