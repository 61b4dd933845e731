"""Phase, gain and match figures of the phase states"""

import itertools

import numpy as np

STEP_DEG = 45.0


def wrap(degrees):
    """Wrap to (-180, 180]."""
    wrapped = np.mod(np.asarray(degrees, dtype=float) + 180.0, 360.0) - 180.0
    return np.where(wrapped == -180.0, 180.0, wrapped)


def phase_errors(s21):
    """e_k = angle(S21_k) - angle(S21_0) - 45 k, in degrees, shape (states, points)."""
    s21 = np.asarray(s21)
    relative = np.angle(s21 / s21[0], deg=True)
    steps = STEP_DEG * np.arange(len(s21)).reshape((-1,) + (1,) * (s21.ndim - 1))
    return wrap(relative - steps)


def rms_phase_error(s21):
    """RMS over the states of e_k at each point, e_0 counted as zero."""
    errors = phase_errors(s21)
    return np.sqrt(np.mean(errors ** 2, axis=0))


def gain_db(s21):
    return 20.0 * np.log10(np.abs(s21))


def rms_gain_error(s21):
    """Standard deviation of |S21| in dB over the states at each point."""
    return np.std(gain_db(s21), axis=0)


def worst_rms_gain_error(s21_by_code):
    """Worst RMS gain error at each point over every choice of one code per state.

    s21_by_code has shape (states, codes, points). The deviation is convex in
    the gains, so the worst choice takes each state's highest or lowest gain,
    and only those 2^states choices are tried.
    """
    s21_by_code = np.asarray(s21_by_code)
    states = s21_by_code.shape[0]
    gains = gain_db(s21_by_code)
    extremes = np.stack([gains.min(axis=1), gains.max(axis=1)])
    worst = np.zeros(s21_by_code.shape[2:])
    for choice in itertools.product(range(2), repeat=states):
        picked = extremes[list(choice), np.arange(states)]
        worst = np.maximum(worst, np.std(picked, axis=0))
    return worst


def band(frequency, low, high):
    frequency = np.asarray(frequency)
    mask = (frequency >= low - 1.0) & (frequency <= high + 1.0)
    if not np.any(mask):
        raise ValueError(f"no point between {low / 1e9:g} and {high / 1e9:g} GHz")
    return mask
