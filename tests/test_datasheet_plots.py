"""Datasheet curves of the 3-bit macro"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cistap import datasheet_plots

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = np.arange(10e9, 60.5e9, 1e9)
DRIFT = {"tt": 1.0, "ss_hot": 1.3, "ff_cold": 0.8}


def write_state(path, state, drift):
    """Code-4 state of a stand-in die: 45 deg steps that drift off band, and a loss bowl."""
    offset = (FREQUENCY - 32e9) / 32e9
    phase = np.radians(45.0 * state * (1.0 + 0.1 * drift * offset) + 2.0 * drift * np.sin(state))
    loss_db = 11.0 + 0.5 * (state % 4) + 12.0 * offset ** 2 + (drift - 1.0) * 3.0
    s21 = 10 ** (-loss_db / 20) * np.exp(1j * (phase - 2 * np.pi * FREQUENCY * 20e-12))
    lines = ["! stand-in die", "# Hz S RI R 50"]
    for frequency, value in zip(FREQUENCY, s21):
        numbers = [frequency, 0.2, 0.0, value.real, value.imag, value.real, value.imag, 0.15, 0.0]
        lines.append(" ".join(f"{number:.9g}" for number in numbers))
    path.write_text("\n".join(lines) + "\n")


def stand_in_run(run):
    """Folder laid out as a sign-off run of signoff/cistap3.toml, with the model3 and yield3 outputs only."""
    for corner, drift in DRIFT.items():
        folder = run / "spec" / "model3" / corner
        folder.mkdir(parents=True)
        for state in range(8):
            write_state(folder / f"transistor_c4_s{state}.s2p", state, drift)
    folder = run / "spec" / "yield3" / "tt"
    folder.mkdir(parents=True)
    errors = np.random.default_rng(11).gamma(6.0, 0.6, 200)
    lines = ["die,code0,code1,code2,code3,code4,code5,rms_error_deg,out_of_range"]
    for die, error in enumerate(errors):
        lines.append(f"{die},{die % 8},4,4,3,5,4,{error:.4f},{int(error > 6.8)}")
    (folder / "dice.csv").write_text("\n".join(lines) + "\n")
    return run


def test_three_bit_curves_of_a_stand_in_run(tmp_path, say):
    run = stand_in_run(tmp_path / "run")
    out = tmp_path / "doc"
    out.mkdir()
    say("drawing states and yield of a stand-in 3-bit run")
    assert datasheet_plots.main([str(run), "--bits", "3", "--out", str(out)]) == 0
    assert sorted(path.name for path in out.iterdir()) == ["datasheet3_states.png", "datasheet3_yield.png"]


@pytest.mark.parametrize("removed", [
    "spec/model3/ss_hot/transistor_c4_s7.s2p",
    "spec/yield3/tt/dice.csv",
])
def test_missing_file_fails_by_name(removed, tmp_path, say):
    run = stand_in_run(tmp_path / "run")
    (run / removed).unlink()
    say(f"without {removed}")
    drawn = subprocess.run([sys.executable, "-m", "cistap.datasheet_plots", str(run), "--bits", "3",
                            "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert drawn.returncode != 0
    assert str(run / removed) in drawn.stderr


def test_missing_column_fails_by_name(tmp_path, say):
    run = stand_in_run(tmp_path / "run")
    dice = run / "spec" / "yield3" / "tt" / "dice.csv"
    dice.write_text(dice.read_text().replace("out_of_range", "flag"))
    say("dice.csv without its out_of_range column")
    with pytest.raises(ValueError, match="dice.csv: no column out_of_range"):
        datasheet_plots.plot_yield(run, tmp_path, bits=3)


def test_three_bits_read_eight_states(tmp_path, say):
    run = stand_in_run(tmp_path / "run")
    frequency, s = datasheet_plots.reset_code(run, "tt", bits=3)
    say(f"{s.shape[0]} states on {len(frequency)} points")
    assert s.shape == (8, len(FREQUENCY), 2, 2)
    errors = datasheet_plots.continuous(frequency, datasheet_plots.figures.phase_errors(s[:, :, 1, 0]))
    assert np.all(np.abs(np.diff(errors, axis=1)) < 90.0)
