"""Histogram of the dice's trimmed error"""

from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

PLOT_NAME = "trimmed_rms_error.png"


def histogram(errors_deg, out_of_range, limit_deg, path, title):
    errors = np.asarray(errors_deg, dtype=float)
    flags = np.asarray(out_of_range, dtype=bool)
    if errors.size == 0 or errors.shape != flags.shape or not np.all(np.isfinite(errors)):
        raise ValueError("the histogram needs one finite error and one range flag per die")

    # bin edges every 0.25 deg, past the limit and the worst die
    top = max(limit_deg, float(errors.max())) + 0.5
    edges = np.arange(0.0, top + 0.25, 0.25)

    figure = Figure(figsize=(6.0, 3.6), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.hist([errors[~flags], errors[flags]], bins=edges, stacked=True,
              color=["tab:blue", "tab:red"], label=["in trim range", "out of trim range"])
    axes.axvline(limit_deg, color="black", linestyle="--", linewidth=1.0, label=f"{limit_deg:g} deg")
    axes.set_xlabel("worst RMS phase error after trim, both bands (deg)")
    axes.set_ylabel("dice")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    return path
