"""Input compression point from level files"""

import numpy as np
import pytest

from cistap import compression_post

A1 = 0.4
A3 = 0.02


def write_level(folder, level):
    """A cubic stage, out = A1 x - A3 x^3, fed from 50 Ohm at the given available power."""
    time = np.arange(0, 30 / 28e9, 0.2e-12)
    amplitude = np.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
    source = amplitude * np.sin(2 * np.pi * 28e9 * time)
    output = A1 * source - A3 * source ** 3
    np.savetxt(folder / f"level_{level:g}.txt", np.column_stack([time, source, time, output]))


def expected_p1db():
    # the fundamental falls as A1 A - 3/4 A3 A^3
    amplitude = np.sqrt((1 - 10 ** (-1 / 20)) * 4 * A1 / (3 * A3))
    return 10 * np.log10(amplitude ** 2 / (8 * 50) / 1e-3)


def test_known_cubic(tmp_path):
    print("cubic stage, levels written from high to low")
    for level in reversed(np.arange(-10, 14.5, 0.5)):
        write_level(tmp_path, level)
    power, gain = compression_post.gains(tmp_path)
    assert np.all(np.diff(power) > 0)
    # transducer gain counts the source voltage against the load power
    assert gain[0] == pytest.approx(20 * np.log10(2 * A1), abs=0.02)
    assert compression_post.input_p1db(power, gain) == pytest.approx(expected_p1db(), abs=0.1)


def test_linear_stage_has_no_point():
    power = np.arange(-10, 16, 2.0)
    assert compression_post.input_p1db(power, np.full(len(power), -6.0)) is None


def test_main_fails_without_compression(tmp_path):
    for level in (-10, -8, -6):
        write_level(tmp_path, level)
    assert compression_post.main([str(tmp_path)]) == 1


def test_garbled_and_missing(tmp_path):
    print("too few levels, then a garbled file")
    with pytest.raises(ValueError):
        compression_post.gains(tmp_path)
    for level in (-10, -8, -6):
        write_level(tmp_path, level)
    (tmp_path / "level_-4.txt").write_text("0 1 2\n3 4\n")
    with pytest.raises(ValueError):
        compression_post.gains(tmp_path)


def test_level_name_must_match_source(tmp_path):
    for level in (-10, -8, -6):
        write_level(tmp_path, level)
    (tmp_path / "level_-6.txt").rename(tmp_path / "level_4.txt")
    with pytest.raises(ValueError):
        compression_post.gains(tmp_path)
