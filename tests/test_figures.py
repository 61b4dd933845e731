"""Phase and gain figures of the four states"""

import numpy as np
import pytest

from cistap import figures


def delays(taus, frequency):
    return np.array([np.exp(-2j * np.pi * frequency * tau) for tau in taus])


def test_wrap_edges():
    print("wrapping to (-180, 180]")
    assert figures.wrap(180.0) == 180.0
    assert figures.wrap(-180.0) == 180.0
    assert figures.wrap(190.0) == pytest.approx(-170.0)
    assert figures.wrap(-190.0) == pytest.approx(170.0)


def test_known_delays_in_both_orders():
    print("pure delays: 45 degree steps at 25 GHz are 5 ps apart")
    frequency = np.array([25e9])
    step = 45.0 / 360.0 / 25e9
    planted = 2e-12
    taus = [10e-12, 10e-12 - step, 10e-12 - 2 * step, 10e-12 - 3 * step + planted]
    errors = figures.phase_errors(delays(taus, frequency))
    assert errors[:3, 0] == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)
    assert errors[3, 0] == pytest.approx(-360 * 25e9 * planted)

    print("same delays given in the other order: the steps run the other way")
    backwards = figures.phase_errors(delays(taus[::-1], frequency))
    relative = figures.wrap(backwards[:, 0] + 45 * np.arange(4))
    assert relative[1] == pytest.approx(figures.wrap(-45 + 360 * 25e9 * planted))
    assert relative[3] == pytest.approx(figures.wrap(-135 + 360 * 25e9 * planted))


def test_rms_phase_error_counts_reference_as_zero():
    print("one state 8 degrees off gives 4 degrees RMS over four states")
    s21 = np.exp(-1j * np.radians([[90.0], [45.0], [0.0], [-45.0 - 8.0]]))
    assert figures.rms_phase_error(s21)[0] == pytest.approx(4.0)


def test_rms_gain_error_is_population_deviation():
    print("losses of 8.2, 8.2, 10.1, 10.1 dB give 0.95 dB")
    s21 = 10 ** (-np.array([[8.2], [8.2], [10.1], [10.1]]) / 20)
    assert figures.rms_gain_error(s21)[0] == pytest.approx(0.95)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_gain_error_over_codes(order):
    print(f"worst over code choices, codes given in order {order}")
    # codes 0, 4, 7 of each state; the worst choice moves state 0 down and state 3 up
    losses = np.array([[8.0, 8.2, 8.4], [8.2, 8.2, 8.2], [10.1, 10.1, 10.1], [9.9, 10.1, 10.3]])
    losses = losses[:, list(order)]
    s21 = 10 ** (-losses[:, :, None] / 20)
    worst = figures.worst_rms_gain_error(s21)[0]
    assert worst == pytest.approx(np.std([8.0, 8.2, 10.1, 10.3]))
    assert worst > figures.rms_gain_error(s21[:, list(order).index(1)])[0]


def test_band_needs_points():
    with pytest.raises(ValueError):
        figures.band(np.array([1e9, 2e9]), 24e9, 43e9)
