"""Figures of the sparams and idle benches"""

import numpy as np
import pytest

from cistap import idle_post, sparams_post

GRID = np.arange(10e9, 60.01e9, 0.25e9)


def write_state(folder, state, code, loss_db, s11_db, error_deg=0.0):
    s21 = 10 ** (-loss_db / 20) * np.exp(-1j * (2 * np.pi * GRID * 20e-12 + np.radians(90 - 45 * state + error_deg)))
    s11 = 10 ** (s11_db / 20)
    lines = ["# Hz S RI R 50"]
    for frequency, value in zip(GRID, s21):
        lines.append(f"{frequency:.6e} {s11:.6e} 0 {value.real:.6e} {value.imag:.6e} "
                     f"{value.real:.6e} {value.imag:.6e} {s11 / 2:.6e} 0")
    (folder / f"sp_c{code}_s{state}.s2p").write_text("\n".join(lines) + "\n")


def make_set(folder, errors=(0, 0, 0, 0)):
    losses = {0: [6.0, 6.2, 6.4, 6.6], 4: [6.1, 6.1, 6.5, 6.5], 7: [6.3, 6.0, 6.8, 6.4]}
    for code, row in losses.items():
        for state in range(4):
            write_state(folder, state, code, row[state], -12.0 + (code == 7) * 2.0, errors[state])
    return losses


def test_sparams_figures(tmp_path, capsys):
    print("four states with known loss, match and a 5 degree error on state 2")
    losses = make_set(tmp_path, errors=(0, 0, 5.0, 0))
    assert sparams_post.main([str(tmp_path)]) == 0
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if " = " in line}
    assert found["phase_error_deg"] == pytest.approx(5.0, abs=1e-3)
    assert found["insertion_loss_db"] == pytest.approx(6.8, abs=1e-3)
    assert found["insertion_loss_28ghz_db"] == pytest.approx(6.8, abs=1e-3)
    assert found["s11_db"] == pytest.approx(-10.0, abs=1e-3)
    assert found["s22_db"] == pytest.approx(-10.0 - 20 * np.log10(2), abs=1e-3)
    assert found["rms_gain_error_reset_db"] == pytest.approx(np.std(losses[4]), abs=1e-3)
    worst = max(np.std([losses[a][0], losses[b][1], losses[c][2], losses[d][3]])
                for a in (0, 4, 7) for b in (0, 4, 7) for c in (0, 4, 7) for d in (0, 4, 7))
    assert found["rms_gain_error_db"] == pytest.approx(worst, abs=1e-3)


def test_sparams_missing_state_fails(tmp_path, capsys):
    make_set(tmp_path)
    (tmp_path / "sp_c7_s3.s2p").unlink()
    print("one file gone")
    assert sparams_post.main([str(tmp_path)]) == 2
    assert "sp_c7_s3.s2p" in capsys.readouterr().err


def test_idle_word_bits(tmp_path, capsys):
    codes = idle_post.LOADED_CODES
    lines = [f"word_t{s}_{b} = {1.2 if (codes[s] >> b) & 1 else 0.0:.4e}" for s in range(4) for b in range(3)]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    print("every bit as loaded")
    assert idle_post.main([str(tmp_path), "--vdd", "1.2"]) == 0
    assert "word_bit_errors = 0" in capsys.readouterr().out
    print("state 0 and state 3 swapped, as a reversed scan order would give")
    swapped = (codes[3], codes[1], codes[2], codes[0])
    lines = [f"word_t{s}_{b} = {1.2 if (swapped[s] >> b) & 1 else 0.0:.4e}" for s in range(4) for b in range(3)]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    assert idle_post.main([str(tmp_path), "--vdd", "1.2"]) == 0
    assert "word_bit_errors = 2" in capsys.readouterr().out
    (tmp_path / "run.log").write_text("word_t0_0 = 1.2\n")
    assert idle_post.main([str(tmp_path), "--vdd", "1.2"]) == 2
