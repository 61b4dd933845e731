"""Trim solver"""

from pathlib import Path

import numpy as np
import pytest

from cistap import design, trim

SLOPES = np.array([[2.6, 2.9], [2.4, 2.8], [2.5, 3.0], [2.7, 2.6]])


def synthetic_table():
    codes = np.arange(8) - 4
    # a little bend, so the table is not a straight line
    return SLOPES[:, None, :] * codes[None, :, None] + 0.05 * codes[None, :, None] ** 2


def measured(offsets):
    """Phases at reset code with offsets per state, or per state and frequency."""
    ideal = np.array([[-90.0 + 45 * state] * 2 for state in range(4)])
    offsets = np.array(offsets, dtype=float)
    return ideal + (offsets[:, None] if offsets.ndim == 1 else offsets)


def test_recovers_planted_offsets():
    table = synthetic_table()
    print("planting state offsets that codes 6, 2, 5 undo against state 0 at code 4")
    offsets = [[0.0, 0.0], -table[1, 6], -table[2, 2], -table[3, 5]]
    codes, residual = trim.solve(measured(offsets), table)
    assert codes == (4, 6, 2, 5)
    assert np.all(residual < 0.01)


def test_recovers_offset_on_reference_state():
    table = synthetic_table()
    print("15 degrees on the reference state alone")
    codes, residual = trim.solve(measured([15.0, 0.0, 0.0, 0.0]), table)
    untrimmed = np.sqrt(np.mean(np.array([0, 15, 15, 15]) ** 2))
    assert codes[0] < 4 and all(code > 4 for code in codes[1:])
    assert np.all(residual < 1.5) and untrimmed > 12


def test_scan_word_order():
    print("codes 1, 6, 3, 5 shift in as trim3[2] first")
    assert trim.scan_word((1, 6, 3, 5)) == "101011110001"
    assert trim.scan_word((5, 3, 6, 1)) == "001110011101"


def test_reach_least_over_states():
    table = synthetic_table()
    print("reach is the least of up and down over states 1 to 3")
    least = trim.reach(table)
    expected = min(min(table[s, :, f].max() - table[0, :, f].min(), table[0, :, f].max() - table[s, :, f].min())
                   for s in (1, 2, 3) for f in (0, 1))
    assert least == pytest.approx(expected)
    assert least < table[1, :, 0].max() - table[0, :, 0].min() + 1e-9


def write_case(folder, offsets, table):
    lines = ["# synthetic table", "state,code,frequency_hz,phase_deg,gain_db"]
    for state in range(4):
        for code in range(8):
            for index, frequency in enumerate(design.F_TRIM):
                lines.append(f"{state},{code},{frequency:.6g},{table[state, code, index]:.4f},0")
    (folder / "table.csv").write_text("\n".join(lines) + "\n")
    phases = measured(offsets)
    for state in range(4):
        records = []
        for index, frequency in enumerate(design.F_TRIM):
            value = 0.3 * np.exp(1j * np.radians(phases[state, index]))
            records.append(f"{frequency:.6e} 0.1 0 {value.real:.6e} {value.imag:.6e} {value.real:.6e} {value.imag:.6e} 0.1 0")
        (folder / f"die_s{state}.s2p").write_text("# Hz S RI R 50\n" + "\n".join(records) + "\n")


def test_command_prints_codes(tmp_path, capsys):
    table = synthetic_table()
    write_case(tmp_path, [0.0, 5.0, -5.0, 2.5], table)
    print("command on a die in reach")
    assert trim.main([str(tmp_path / "die.s2p"), "--table", str(tmp_path / "table.csv")]) == 0
    out = capsys.readouterr().out
    assert "scan word (trim3[2] first)" in out and "out of trim range" not in out


def test_command_says_out_of_range(tmp_path, capsys):
    table = synthetic_table()
    write_case(tmp_path, [0.0, 40.0, -40.0, 30.0], table)
    print("command on a die beyond reach")
    assert trim.main([str(tmp_path / "die.s2p"), "--table", str(tmp_path / "table.csv")]) == 1
    assert "out of trim range" in capsys.readouterr().err


def test_garbled_table_fails(tmp_path):
    (tmp_path / "table.csv").write_text("state,code,frequency_hz,phase_deg\n0,0,2.8e10,abc\n")
    with pytest.raises(ValueError):
        trim.read_table(tmp_path / "table.csv")
    (tmp_path / "short.csv").write_text("state,code,frequency_hz,phase_deg\n0,0,2.8e10,1.0\n")
    with pytest.raises(ValueError, match="lacks"):
        trim.read_table(tmp_path / "short.csv")
