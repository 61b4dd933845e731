"""Figures of the sparams, sparams3, scan and scan3 benches"""

from pathlib import Path

import numpy as np
import pytest

from cistap import scan_post, sparams_post
from cistap.trim import scan_word

GRID = np.arange(10e9, 60.01e9, 0.25e9)


def write_state(folder, state, name, loss_db, s11_db, error_deg=0.0):
    s21 = 10 ** (-loss_db / 20) * np.exp(-1j * (2 * np.pi * GRID * 20e-12 + np.radians(90 - 45 * state + error_deg)))
    s11 = 10 ** (s11_db / 20)
    lines = ["# Hz S RI R 50"]
    for frequency, value in zip(GRID, s21):
        lines.append(f"{frequency:.6e} {s11:.6e} 0 {value.real:.6e} {value.imag:.6e} "
                     f"{value.real:.6e} {value.imag:.6e} {s11 / 2:.6e} 0")
    (folder / f"sp_{name}_s{state}.s2p").write_text("\n".join(lines) + "\n")


def make_set(folder, errors=(0, 0, 0, 0)):
    losses = {0: [6.0, 6.2, 6.4, 6.6], 4: [6.1, 6.1, 6.5, 6.5], 7: [6.3, 6.0, 6.8, 6.4]}
    for code, row in losses.items():
        for state in range(4):
            write_state(folder, state, f"c{code}", row[state], -12.0 + (code == 7) * 2.0, errors[state])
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


def make_set3(folder, errors, mixed_error=(0, 0.0)):
    """Eight states in every 3-bit code set, errors at code 4 and one state off in the set m7_0."""
    for name in sparams_post.LAYOUTS[3].sets:
        for state in range(8):
            error = errors[state] if name == "c4" else 0.0
            if name == "m7_0" and state == mixed_error[0]:
                error = mixed_error[1]
            write_state(folder, state, name, 12.0 + 0.1 * state, -12.0, error)


def figures_of(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


@pytest.mark.parametrize("errors", [(0, 0, 0, 0, 3.0, 0, 0, -7.0), (0, 0, 0, 0, -7.0, 0, 0, 3.0)])
def test_sparams3_phase_error_of_eight_states(errors, tmp_path, capsys, say):
    say(f"eight states at code 4 off by {errors}, state 4 taken across 180 deg")
    make_set3(tmp_path, errors)
    assert sparams_post.main([str(tmp_path), "--bits", "3"]) == 0
    found = figures_of(capsys.readouterr().out)
    assert found["phase_error_deg"] == pytest.approx(7.0, abs=1e-3)
    assert found["rms_phase_error_reset_deg"] == pytest.approx(np.sqrt((3.0 ** 2 + 7.0 ** 2) / 8), abs=1e-3)
    assert found["insertion_loss_db"] == pytest.approx(12.7, abs=1e-3)


def test_sparams3_phase_error_counts_the_mixed_codes(tmp_path, capsys, say):
    say("code 4 right, state 6 off by -9 deg with the 2-bit banks at 7 and the stage's at 0")
    make_set3(tmp_path, (0,) * 8, mixed_error=(6, -9.0))
    assert sparams_post.main([str(tmp_path), "--bits", "3"]) == 0
    found = figures_of(capsys.readouterr().out)
    assert found["phase_error_deg"] == pytest.approx(9.0, abs=1e-3)
    assert found["rms_phase_error_reset_deg"] == pytest.approx(0.0, abs=1e-3)


def test_sparams3_missing_mixed_file_fails(tmp_path, capsys, say):
    make_set3(tmp_path, (0,) * 8)
    (tmp_path / "sp_m0_7_s5.s2p").unlink()
    say("one mixed-code file gone")
    assert sparams_post.main([str(tmp_path), "--bits", "3"]) == 2
    assert "sp_m0_7_s5.s2p" in capsys.readouterr().err


def test_sparams_refuses_other_bit_counts(tmp_path, capsys):
    make_set(tmp_path)
    with pytest.raises(SystemExit):
        sparams_post.main([str(tmp_path), "--bits", "4"])
    assert "BITS=4 is not 2 or 3" in capsys.readouterr().err


def scan_log(folder, banks=scan_post.LOADED_CODES, word=None):
    """run.log of the scan bench with the banks at these codes and this word at scan_out."""
    word = word or scan_word(scan_post.LOADED_CODES)
    lines = [f"bank{s}_b{b}_n = {0.0 if (banks[s] >> b) & 1 else 1.2:.4e}" for s in range(4) for b in range(3)]
    lines += [f"scan_out_{i:02d} = {1.2 if bit == '1' else 0.0:.4e}" for i, bit in enumerate(word, 1)]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def scan_figures(folder, capsys):
    assert scan_post.main([str(folder), "--vdd", "1.2"]) == 0
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_scan_word_as_loaded(tmp_path, capsys, say):
    say("every bit as loaded, at the banks and at scan_out")
    scan_log(tmp_path)
    assert scan_figures(tmp_path, capsys) == {"bank_bit_errors": 0, "scan_out_bit_errors": 0, "word_bit_errors": 0}


def test_scan_counts_wrong_bank_bit(tmp_path, capsys, say):
    codes = list(scan_post.LOADED_CODES)
    codes[2] ^= 0b010
    say(f"bank 2 reads code {codes[2]}, one bit off")
    scan_log(tmp_path, banks=codes)
    found = scan_figures(tmp_path, capsys)
    assert found["bank_bit_errors"] == 1 and found["scan_out_bit_errors"] == 0 and found["word_bit_errors"] == 1


def test_scan_counts_wrong_scan_out_bit(tmp_path, capsys, say):
    word = scan_word(scan_post.LOADED_CODES)
    wrong = word[:11] + ("0" if word[11] == "1" else "1")
    say(f"the last bit shifted out is wrong: {wrong}")
    scan_log(tmp_path, word=wrong)
    found = scan_figures(tmp_path, capsys)
    assert found["bank_bit_errors"] == 0 and found["scan_out_bit_errors"] == 1 and found["word_bit_errors"] == 1


def test_scan_counts_swapped_buses(tmp_path, capsys, say):
    codes = scan_post.LOADED_CODES
    swapped = (codes[0], codes[2], codes[1], codes[3])
    say(f"trim1 and trim2 swapped in the wiring: banks read {swapped}")
    scan_log(tmp_path, banks=swapped)
    expected = 2 * bin(codes[1] ^ codes[2]).count("1")
    assert scan_figures(tmp_path, capsys)["word_bit_errors"] == expected


@pytest.mark.parametrize("missing", ["bank3_b2_n", "scan_out_07"])
def test_scan_missing_value_fails(tmp_path, capsys, say, missing):
    say(f"{missing} is not in the log")
    scan_log(tmp_path)
    text = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text("\n".join(line for line in text.splitlines() if not line.startswith(missing)))
    assert scan_post.main([str(tmp_path), "--vdd", "1.2"]) == 2
    assert missing in capsys.readouterr().err


# measure excerpts of a scan3 run at tt: clean as simulated, bank_bit and
# scan_out_bit each with one level moved to the other rail
SCAN3_CASES = Path(__file__).resolve().parent / "cases" / "scan3"


def scan3_case(folder, case):
    """Copy a scan3 measure excerpt into folder as the post's run.log."""
    (folder / "run.log").write_text((SCAN3_CASES / f"{case}.txt").read_text())
    return folder


def scan3_figures(folder, capsys):
    assert scan_post.main([str(folder), "--vdd", "1.2", "--bits", "3"]) == 0
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_scan3_word_as_simulated(tmp_path, capsys, say):
    say("scan3 at tt: every bit as loaded")
    found = scan3_figures(scan3_case(tmp_path, "clean"), capsys)
    assert found == {"bank_bit_errors": 0, "scan_out_bit_errors": 0, "word_bit_errors": 0}


def test_scan3_counts_a_wrong_stage_bank_bit(tmp_path, capsys, say):
    say("bank 4 (the stage's first) reads bit 1 low: code 0 in place of 2")
    found = scan3_figures(scan3_case(tmp_path, "bank_bit"), capsys)
    assert (found["bank_bit_errors"], found["scan_out_bit_errors"], found["word_bit_errors"]) == (1, 0, 1)


def test_scan3_counts_a_wrong_scan_out_bit(tmp_path, capsys, say):
    say("the fifth bit shifted out (trim4[1]) reads low")
    found = scan3_figures(scan3_case(tmp_path, "scan_out_bit"), capsys)
    assert (found["bank_bit_errors"], found["scan_out_bit_errors"], found["word_bit_errors"]) == (0, 1, 1)


@pytest.mark.parametrize("missing", ["bank5_b2_n", "scan_out_18"])
def test_scan3_missing_value_fails(tmp_path, capsys, say, missing):
    say(f"{missing} is not in the 3-bit log")
    text = (SCAN3_CASES / "clean.txt").read_text()
    (tmp_path / "run.log").write_text("\n".join(line for line in text.splitlines() if not line.startswith(missing)))
    assert scan_post.main([str(tmp_path), "--vdd", "1.2", "--bits", "3"]) == 2
    assert missing in capsys.readouterr().err


def test_scan3_refuses_a_2_bit_log(tmp_path, capsys, say):
    say("a 2-bit scan log read at three bits")
    scan_log(tmp_path)
    assert scan_post.main([str(tmp_path), "--vdd", "1.2", "--bits", "3"]) == 2
    assert "bank4_b0_n" in capsys.readouterr().err
