"""Trim solver"""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cistap import design, figures, rfdeck, trim, trim_bench

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "touchstone"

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


def table_text(table, banks=range(4)):
    lines = ["# synthetic table", "state,code,frequency_hz,phase_deg,gain_db"]
    for row, bank in enumerate(banks):
        for code in range(8):
            for index, frequency in enumerate(design.F_TRIM):
                lines.append(f"{bank},{code},{frequency:.6g},{table[row, code, index]:.4f},0")
    return "\n".join(lines) + "\n"


def write_die(folder, phases):
    for state, row in enumerate(phases):
        records = []
        for index, frequency in enumerate(design.F_TRIM):
            value = 0.3 * np.exp(1j * np.radians(row[index]))
            records.append(f"{frequency:.6e} 0.1 0 {value.real:.6e} {value.imag:.6e} {value.real:.6e} {value.imag:.6e} 0.1 0")
        (folder / f"die_s{state}.s2p").write_text("# Hz S RI R 50\n" + "\n".join(records) + "\n")


def write_case(folder, offsets, table):
    (folder / "table.csv").write_text(table_text(table))
    write_die(folder, measured(offsets))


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


# three bits: the 2-bit banks above, then the stage's banks 4 and 5


def stage_table(bend4=(0.05, -0.03), bend5=0.0):
    """Six banks. The stage banks step 2 deg a code, so code 0 moves its path by exactly 8 deg.

    Bank 4 bends in a way that vanishes at codes 0 and 4; bend5 adds to bank 5 at code 0 alone.
    """
    codes = np.arange(8) - 4
    bank4 = -2.0 * codes[:, None] + np.array(bend4) * (codes * (codes + 4))[:, None]
    bank5 = -2.0 * codes[:, None] + np.zeros(2)
    bank5[0] += bend5
    return np.concatenate([synthetic_table(), bank4[None], bank5[None]])


def measured3(table, codes):
    """Reset-code phases of a die that the codes trim exactly: minus the table's change on each state's banks."""
    ideal = np.array([[-90.0 + 45 * state] * 2 for state in range(8)])
    change = np.array([table[state % 4, codes[state % 4]] + table[4 + state // 4, codes[4 + state // 4]]
                       for state in range(8)])
    return ideal - change


@pytest.mark.parametrize("planted", [(4, 6, 2, 5, 4, 0), (4, 5, 2, 6, 0, 4)])
def test_three_bits_recover_planted_offsets(planted, say):
    table = stage_table()
    phases = measured3(table, planted)
    errors = figures.wrap(phases - phases[:1] - 45 * np.arange(8)[:, None])
    say(f"codes {planted} undo state errors {errors[:, 0].round(2)} deg at 28 GHz")
    assert np.allclose(np.abs(errors[4:] - errors[:4]), 8.0)
    assert len(set(np.abs(errors[1:4, 0]).round(3))) == 3
    codes, residual = trim.solve(phases, table, bits=3)
    say(f"solved {codes}, residual {residual.round(4)} deg")
    assert codes == planted
    assert np.all(residual < 0.01)


@pytest.mark.parametrize("bend5, expected", [(0.1, "near"), (0.2, "exact")])
def test_three_bits_prefer_stage_codes_near_reset(bend5, expected, say):
    # The die needs the stage's paths 4 deg apart: stage codes 2 and 0 do it
    # exactly, and any pair two codes apart and nearer 4 misses by bend5 on
    # states 4 to 7, which is 0.71 bend5 RMS.
    table = stage_table((0.0, 0.0), bend5)
    planted = (4, 4, 4, 4, 2, 0)
    codes, residual = trim.solve(measured3(table, planted), table, bits=3)
    distance = abs(codes[4] - 4) + abs(codes[5] - 4)
    say(f"bank 5 at code 0 off by {bend5} deg: stage codes {codes[4:]}, residual {residual.round(3)} deg")
    assert codes[:4] == (4, 4, 4, 4) and codes[4] - codes[5] == 2
    if expected == "near":
        assert distance == 2 and np.all(np.abs(residual - 0.0707) < 0.002)
    else:
        assert codes[4:] == (2, 0) and np.all(residual < 0.01)


def test_three_bit_word_is_eighteen_bits(say):
    say("codes 1, 6, 3, 5, 2, 7 shift in as trim5[2] first")
    assert trim.scan_word((1, 6, 3, 5, 2, 7)) == "111010101011110001"


def test_solver_refuses_a_table_of_the_other_size():
    with pytest.raises(ValueError, match="3 bits take 8 states and 6 banks"):
        trim.solve(measured([0.0, 0.0, 0.0, 0.0]), synthetic_table(), bits=3)


def make_trim(*arguments):
    if shutil.which("make") is None:
        pytest.fail("make is not installed")
    return subprocess.run(["make", "-s", "trim", *arguments], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("stem, bits, named", [
    ("die3_unequal", None, "die3_unequal_s4.s2p, die3_unequal_s5.s2p, die3_unequal_s6.s2p, die3_unequal_s7.s2p exist"),
    ("die3_unequal", "2", "so this is a 3-bit die: trim it with BITS=3"),
    ("die3_missing", "3", "and die3_missing_s7.s2p is missing"),
    ("die_good", "3", "die_good_s4.s2p, die_good_s5.s2p, die_good_s6.s2p, die_good_s7.s2p are missing"),
])
def test_make_trim_refuses_a_die_of_the_other_size(stem, bits, named, say):
    arguments = [f"DUT={CASES / stem}.s2p"] + ([f"BITS={bits}"] if bits else [])
    say(f"make trim {' '.join(arguments[1:]) or '(no BITS)'} on {stem}")
    done = make_trim(*arguments)
    assert done.returncode != 0
    assert named in done.stderr and "scan word" not in done.stdout


def test_make_trim_refuses_other_bit_counts(say):
    say("BITS=4 is refused")
    done = make_trim(f"DUT={CASES / 'die_good'}.s2p", "BITS=4")
    assert done.returncode != 0 and "BITS=4 is not 2 or 3" in done.stderr


def test_three_bit_command_says_out_of_range(tmp_path, capsys, say):
    table = stage_table()
    phases = measured3(table, (4, 4, 4, 4, 4, 4))
    phases[4:] += 30.0
    write_die(tmp_path, phases)
    (tmp_path / "stage.csv").write_text(table_text(table[4:], banks=(4, 5)))
    (tmp_path / "table.csv").write_text(table_text(table[:4]))
    say("3-bit die with its stage 30 deg off")
    assert trim.main([str(tmp_path / "die.s2p"), "--bits", "3", "--table", str(tmp_path / "table.csv"),
                      "--stage-table", str(tmp_path / "stage.csv")]) == 1
    captured = capsys.readouterr()
    assert "out of trim range" in captured.err and "(18 bits)" in captured.out


# trim bench at three bits: the sweep at the chosen codes


def sweep_grid(text):
    """Points of an ngspice sweep 'lin N START STOP'."""
    kind, points, low, high = text.split()
    assert kind == "lin"
    return np.linspace(float(low), float(high), int(points))


def eight_states(frequency, planted):
    """S21 of eight states 45 deg apart behind a common delay, with {(state, GHz): deg} added at single points."""
    frequency = np.asarray(frequency, dtype=float)
    s21 = 0.2 * np.exp(-2j * np.pi * frequency * 60e-12)[None, :] * np.exp(1j * np.radians(45.0 * np.arange(8)))[:, None]
    for (state, ghz), degrees in planted.items():
        point = np.isclose(frequency, ghz * 1e9, rtol=0, atol=1.0)
        assert point.sum() == 1, f"no grid point at {ghz} GHz"
        s21[state, point] *= np.exp(1j * np.radians(degrees))
    s = np.full(s21.shape + (2, 2), 0.1, dtype=complex)
    s[..., 1, 0] = s[..., 0, 1] = s21
    return s


def write_states(folder, name, frequency, s):
    for state, matrices in enumerate(s):
        lines = ["# Hz S RI R 50"]
        for point, matrix in zip(frequency, matrices):
            values = " ".join(f"{value.real:.9e} {value.imag:.9e}" for value in matrix.T.ravel())
            lines.append(f"{point:.9e} {values}")
        (folder / f"{name}_s{state}.s2p").write_text("\n".join(lines) + "\n")


def simulator(monkeypatch, planted, trimmed_grid=None):
    """Stand in for ngspice: each deck's sweep is written as eight states, the planted errors on the trimmed one."""
    monkeypatch.setenv("SIGNOFF_HEADER", "/nonexistent/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/nonexistent/cells.spice")
    sweeps = {}

    def run(deck_text, folder, name):
        sweeps[name] = re.search(r"(?m)^sp (lin \d+ \S+ \S+)$", deck_text)[1]
        grid = sweep_grid(sweeps[name])
        if name == "trimmed" and trimmed_grid is not None:
            grid = trimmed_grid
        Path(folder).mkdir(parents=True, exist_ok=True)  # as rfdeck.run makes the run's folder
        write_states(Path(folder), name, grid, eight_states(grid, planted if name == "trimmed" else {}))
        return ""

    monkeypatch.setattr(rfdeck, "run", run)
    return sweeps


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_three_bit_sweep_holds_every_edge(say):
    grid = sweep_grid(trim_bench.WIDE_SWEEP)
    say(f"3-bit sweep {trim_bench.WIDE_SWEEP}: {len(grid)} points")
    for edge in (16e9, 24.25e9, 29.5e9, 37e9, 43.5e9, 48e9):
        assert np.isclose(grid, edge, rtol=0, atol=1.0).any(), f"no point at {edge / 1e9:g} GHz"

    # the band's 0.25 GHz points, on which the in-band figures were taken, are all still there
    for point in np.arange(24.25e9, 43.5e9 + 1.0, 0.25e9):
        assert np.isclose(grid, point, rtol=0, atol=1.0).any(), f"no point at {point / 1e9:g} GHz"


@pytest.mark.parametrize("planted", [{(5, 18.0): 12.0, (2, 46.0): -7.0}, {(5, 18.0): 7.0, (2, 46.0): -12.0}],
                         ids=["state5_worst", "state2_worst"])
def test_wide_figure_takes_the_worst_state(planted, say):
    say(f"eight states on the 3-bit grid with errors {planted} deg at (state, GHz) outside the bands")
    grid = sweep_grid(trim_bench.WIDE_SWEEP)
    found = trim_bench.evaluate(grid, eight_states(grid, planted), (4,) * 6, (0.1, 0.2))
    say(f"wide {found['wide_phase_error_deg']:.4f} deg, in band {found['rms_phase_error_deg']:.4f} deg")
    assert found["wide_phase_error_deg"] == pytest.approx(12.0, abs=1e-6)
    assert found["rms_phase_error_deg"] == pytest.approx(0.0, abs=1e-6)


def test_wide_figure_keeps_to_16_to_48_ghz(say):
    say("30 deg at 12 and 55 GHz on a 10 to 60 GHz grid lie outside; 9 deg at 16 GHz and 5 deg at 48 GHz count")
    grid = np.linspace(10e9, 60e9, 201)
    planted = {(3, 12.0): 30.0, (6, 55.0): -30.0, (7, 16.0): 9.0, (1, 48.0): -5.0}
    found = trim_bench.evaluate(grid, eight_states(grid, planted), (4,) * 6, (0.1, 0.2))
    assert found["wide_phase_error_deg"] == pytest.approx(9.0, abs=1e-6)


@pytest.mark.parametrize("low, high", [(24.25e9, 43.5e9), (16e9, 43.5e9), (24.25e9, 48e9)])
def test_wide_figure_refuses_a_short_sweep(low, high, say):
    say(f"a sweep from {low / 1e9:g} to {high / 1e9:g} GHz")
    grid = np.arange(low, high + 1.0, 0.25e9)
    with pytest.raises(ValueError, match="does not cover 16 to 48 GHz"):
        trim_bench.evaluate(grid, eight_states(grid, {}), (4,) * 6, (0.1, 0.2))


def test_trim3_prints_the_wide_figure(tmp_path, monkeypatch, capsys, say):
    sweeps = simulator(monkeypatch, {(6, 18.0): -12.0, (3, 47.0): 4.0})
    say("trim3 on eight simulated states, state 6 off by -12 deg at 18 GHz")
    assert trim_bench.main(["--bits", "3", "--folder", str(tmp_path)]) == 0
    found = printed(capsys.readouterr().out)
    assert sweeps["trimmed"] == trim_bench.WIDE_SWEEP
    assert found["wide_phase_error_deg"] == pytest.approx(12.0, abs=1e-3)
    assert found["rms_phase_error_deg"] == pytest.approx(0.0, abs=1e-3)


def test_trim3_fails_on_a_sweep_without_low_points(tmp_path, monkeypatch, capsys, say):
    simulator(monkeypatch, {}, trimmed_grid=np.arange(24.25e9, 43.5e9 + 1.0, 0.25e9))
    say("trim3 whose swept files hold nothing below 24.25 GHz")
    assert trim_bench.main(["--bits", "3", "--folder", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert "does not cover 16 to 48 GHz" in captured.err
    assert "wide_phase_error_deg =" not in captured.out and "rms_phase_error_deg =" not in captured.out
