"""Phase demodulation of a sampled carrier"""

import numpy as np


def resample(time, value, step):
    """Values on a uniform grid from a simulator's uneven time points."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or len(time) < 2 or len(time) != len(value):
        raise ValueError("time and value must be equal one-dimensional series")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not fall")
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, value)


def phase(time, value, frequency, cycles=2, points_per_cycle=64):
    """Phase in degrees of the carrier against sin(2 pi f t), over a sliding window of whole cycles.

    Returns the window centres and the phase at each.
    """
    step = 1.0 / (frequency * points_per_cycle)
    grid, samples = resample(time, value, step)
    width = cycles * points_per_cycle
    if len(grid) < width:
        raise ValueError("the record is shorter than one window")
    omega = 2 * np.pi * frequency
    kernel = np.ones(width) / width
    in_phase = np.convolve(samples * np.sin(omega * grid), kernel, mode="valid")
    quadrature = np.convolve(samples * np.cos(omega * grid), kernel, mode="valid")
    centres = grid[: len(in_phase)] + (width - 1) * step / 2
    return centres, np.degrees(np.arctan2(quadrature, in_phase)), 2 * np.hypot(in_phase, quadrature)


def crossings(time, value, level):
    """Times where the value crosses the level, either way, by linear interpolation."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float) - level
    found = []
    for index in np.nonzero(np.sign(value[:-1]) * np.sign(value[1:]) < 0)[0]:
        share = value[index] / (value[index] - value[index + 1])
        found.append(time[index] + share * (time[index + 1] - time[index]))
    return np.array(found)


def settle_time(centres, degrees, edge, end, final, tolerance):
    """Time from the edge until the phase stays within tolerance of final up to end."""
    from .figures import wrap
    window = (centres >= edge) & (centres <= end)
    if not np.any(window):
        raise ValueError("no phase samples between the edge and the end of the state")
    times, error = centres[window], np.abs(wrap(degrees[window] - final))
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(times) - 1:
        return float("inf")
    return float(times[outside[-1] + 1] - edge)
