"""Match grid of the drawn switches: figures read from ngspice, the cascade and the pick"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "match_grid"

spec = importlib.util.spec_from_file_location("match_grid", ROOT / "benches" / "sp4t_match_grid.py")
grid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(grid)


def two_port(s11=0.0, s12=0.0, s21=0.0, s22=0.0, points=3):
    matrix = np.array([[s11, s12], [s21, s22]], dtype=complex)
    return np.repeat(matrix[np.newaxis], points, axis=0)


def test_sets_take_the_worse_port(say):
    say("set 0 reflects worst at the port, set 1 at the throw, lines out of order")
    text = "noise\nset 1 -18.0 -15.5 2.3\nset 0 -14.0 -16.0 1.9\n"
    worst, loss = grid.read_sets(text, 2)
    assert worst == pytest.approx([-14.0, -15.5])
    assert loss == pytest.approx([1.9, 2.3])


@pytest.mark.parametrize("text", ["set 0 -14.0 -16.0 1.9\n",
                                  "set 0 -14.0 -16.0 1.9\nset 1 -18.0 nan 2.3\n",
                                  "set 0 -14.0 -16.0 1.9\nset 1 -18.0 -15.5 inf\n",
                                  "set 0 -14.0 -16.0 1.9\nset 1 -18.0 -15.x 2.3\n",
                                  "set 0 -14.0 -16.0 1.9\nset 1 -18.0 -15.5\n"])
def test_sets_refuse_missing_or_garbled_lines(text, say):
    say(f"grid log {text.splitlines()[-1]!r} fails")
    with pytest.raises(ValueError):
        grid.read_sets(text, 2)


def stage_log(worst_at, worst=-12.5, loss_at=(0, 4), loss=7.1):
    lines = []
    for index in range(2):
        for path in (0, 1):
            for code in grid.STAGE_CODES:
                s11 = worst if (index, path, code) == (index, *worst_at[index]) else -20.0
                value = loss if (path, code) == loss_at else 6.0
                lines.append(f"stage {index} {path} {code} {s11} -19.0 {value}")
    return "\n".join(reversed(lines)) + "\n"


@pytest.mark.parametrize("worst_at", [((1, 7), (0, 0)), ((0, 0), (1, 7))])
def test_stage_takes_the_worst_path_and_code(worst_at, say):
    say(f"stage's worst S11 at path and code {worst_at} of the two sets")
    worst, loss = grid.read_stage(stage_log(worst_at), 2)
    assert worst == pytest.approx([-12.5, -12.5])
    assert loss == pytest.approx([7.1, 7.1])
    worst, _ = grid.read_stage(stage_log(worst_at).replace(" -19.0 ", " -11.0 ", 1), 2)
    assert worst.max() == pytest.approx(-11.0)


def test_stage_refuses_a_missing_or_garbled_run(say):
    say("one of the twelve stage runs is missing, then one reads nan")
    text = stage_log(((0, 0), (0, 0)))
    with pytest.raises(ValueError):
        grid.read_stage("".join(text.splitlines(keepends=True)[1:]), 2)
    with pytest.raises(ValueError):
        grid.read_stage(text.replace(" 6.0", " nan", 1), 2)


def test_chain_of_attenuator_and_reflection(say):
    say("a 6 dB pad ahead of a two-port reflecting 0.4 shows 0.1 at port 1, not 0.4")
    pad = two_port(s12=0.5, s21=0.5)
    reflector = two_port(s11=0.4, s12=0.8, s21=0.8, s22=-0.2)
    s = grid.chain(pad, reflector)
    assert s[:, 0, 0] == pytest.approx([0.1] * 3)
    assert s[:, 1, 1] == pytest.approx([-0.2] * 3)
    assert s[:, 1, 0] == pytest.approx([0.4] * 3)
    assert grid.chain(reflector, pad)[:, 0, 0] == pytest.approx([0.4] * 3)


def test_chain_counts_the_bounce_between_the_two(say):
    say("0.5 facing 0.5 between two thru paths of 0.8 raises S21 by 1 / (1 - 0.25)")
    first = two_port(s12=0.8, s21=0.8, s22=0.5)
    second = two_port(s11=0.5, s12=0.8, s21=0.8)
    s = grid.chain(first, second)
    assert s[:, 1, 0] == pytest.approx([0.64 / 0.75] * 3)
    assert s[:, 0, 0] == pytest.approx([0.64 * 0.5 / 0.75] * 3)


@pytest.mark.parametrize("where", [((3, 0), (1, 7)), ((0, 7), (0, 0))])
def test_cascade_takes_the_worst_state_and_codes(where, say):
    say(f"2-bit state and code {where[0]} reflecting, the stage's path and code {where[1]} too")
    thru = two_port(s11=1e-4, s12=1.0, s21=1.0, s22=1e-4)
    two_bit = {(state, code): thru for state in range(4) for code in grid.STAGE_CODES}
    stages = {(path, code): thru for path in (0, 1) for code in grid.STAGE_CODES}
    two_bit[where[0]] = two_port(s11=0.1, s12=1.0, s21=1.0)
    stages[where[1]] = two_port(s12=1.0, s21=1.0, s22=0.2)
    worst = grid.cascade_worst(two_bit, thru, stages)
    assert worst == pytest.approx([20 * np.log10(0.1), 20 * np.log10(0.2)], abs=0.05)


def test_cascade_needs_every_two_bit_file(tmp_path, say):
    say("a sparams folder without its Touchstone files fails")
    with pytest.raises(grid.touchstone.TouchstoneError):
        grid.read_two_bit(tmp_path, [24.25e9])


def test_ranked_keeps_the_allowed_sets_best_first(say):
    say("lowest worst figure first, in either order, and sets out of the limits dropped")
    assert grid.ranked(np.array([-14.0, -16.0, -15.0]), np.array([True, True, True])) == [1, 2, 0]
    assert grid.ranked(np.array([-16.0, -14.0, -15.0]), np.array([True, True, True])) == [0, 2, 1]
    assert grid.ranked(np.array([-14.0, -16.0, -15.0]), np.array([True, False, True])) == [2, 0]


def test_scaled_cell_moves_series_fingers_and_c1(tmp_path, say):
    say("series fingers to 2.9 um with their junction areas, C1 to 5.5 um, the shunt device as drawn")
    path = grid.scaled_cell(tmp_path, "spdt", 2.9, 5.5, CASES / "spdt.spice")
    lines = path.read_text().splitlines()
    assert "X0 hub gs0 t0 vss sg13_lv_nmos ad=0.5510p pd=2.88u as=0.5510p ps=2.88u w=2.9u l=0.13u pre_layout=0" in lines
    assert "X1 t1 gs1 hub vss sg13_lv_nmos ad=0.9860p pd=5.68u as=0.5510p ps=2.88u w=2.9u l=0.13u pre_layout=0" in lines
    assert "X2 t0 gh0 vss vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u pre_layout=0" in lines
    assert "X3 port vss cap_cmim l=5.5u w=5.5u" in lines
    assert "X4 port vss vss rhigh l=31u w=0.5u" in lines
    drawn = grid.scaled_cell(tmp_path, "spdt", 2.5, None, CASES / "spdt.spice").read_text().splitlines()
    assert "X0 hub gs0 t0 vss sg13_lv_nmos ad=0.4750p pd=2.88u as=0.4750p ps=2.88u w=2.5u l=0.13u pre_layout=0" in drawn
    assert "X3 port vss cap_cmim l=6u w=6u" in drawn


def test_decks_follow_the_cell(tmp_path, say):
    say("the SPDT's grid deck has two throws and drives path 0; the SP4T's keeps four")
    entry = grid.corners()["ss_hot"]
    spdt = grid.deck(entry, "spdt", tmp_path / "cell.spice", [(90, 240, 140)])
    assert "Xdut port t0 t1 vdd 0 0 vdd 0 matched" in spdt
    assert ".param vdd=1.08 l0=95p l1=250p lt=140p" in spdt
    sp4t = grid.deck(entry, "sp4t", tmp_path / "cell.spice", [(150, 316, 163)])
    assert "Xdut port t0 t1 t2 t3 vdd 0 0 0 0 vdd vdd vdd 0 matched" in sp4t
    assert "Vthrow3 t3 0 dc 0 ac 1 portnum 5 z0 50" in sp4t
