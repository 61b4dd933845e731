"""Phase demodulation and the walk bench's figures"""

import numpy as np
import pytest

from cistap import demod, walk_post

F = 28e9


def carrier(time, phase_deg, amplitude=0.2):
    return amplitude * np.sin(2 * np.pi * F * time + np.radians(phase_deg))


def test_demod_reads_known_phase():
    print("a 28 GHz carrier at +37 degrees, uneven time points")
    time = np.sort(np.random.default_rng(1).uniform(0, 2e-9, 20000))
    centres, degrees, amplitude = demod.phase(time, carrier(time, 37.0), F)
    assert np.median(degrees) == pytest.approx(37.0, abs=0.3)
    assert np.median(amplitude) == pytest.approx(0.2, rel=0.02)
    _, negative, _ = demod.phase(time, carrier(time, -120.0), F)
    assert np.median(negative) == pytest.approx(-120.0, abs=0.3)


def test_settle_time_of_exponential():
    print("phase settling with tau 1 ns from 20 degrees away reaches 2 degrees after ln(10) ns")
    centres = np.linspace(0, 12e-9, 4001)
    degrees = 45.0 + 20.0 * np.exp(-centres / 1e-9)
    settle = demod.settle_time(centres, degrees, 0.0, 12e-9, 45.0, 2.0)
    assert settle == pytest.approx(np.log(10) * 1e-9, rel=0.01)


def test_settle_never_is_infinite():
    centres = np.linspace(0, 1e-9, 100)
    assert demod.settle_time(centres, np.full(100, 10.0), 0.0, 1e-9, 0.0, 2.0) == float("inf")


def walk_record(phases, edge_times, end, vdd=1.2, tau=0.5e-9):
    time = np.arange(0, end, 1e-12)
    phase = np.full_like(time, phases[0])
    for moment, start, target in zip(edge_times, phases[:-1], phases[1:]):
        after = time >= moment
        phase[after] = target + (start - target) * np.exp(-(time[after] - moment) / tau)
    words = np.zeros_like(time, dtype=int)
    for index, moment in enumerate(edge_times):
        words[time >= moment] = [1, 2, 3, 0][index]
    bits = [vdd * (words & 1), vdd * ((words >> 1) & 1)]
    return time, carrier(time, phase), bits


EDGES = [3e-9, 15e-9, 27e-9, 39e-9]
END = 51e-9


@pytest.mark.parametrize("planted", [(0.0, 3.0, -6.0, 1.5), (0.0, -1.5, 6.0, -3.0)])
@pytest.mark.parametrize("opening", [0.0, 25.0])
def test_walk_figures(planted, opening):
    print(f"walk with planted state errors {planted}, state 0 opening {opening} degrees off its last dwell")
    base = 20.0
    phases = [base + opening] + [base + 45 * state + planted[state] for state in range(1, 4)] + [base]
    time, output, bits = walk_record(phases, EDGES, END)
    found = walk_post.evaluate(time, output, bits, 1.2)
    assert found["phase_error_deg"] == pytest.approx(6.0, abs=0.3)
    assert found["error_state2_deg"] == pytest.approx(planted[2], abs=0.3)
    assert found["error_state3_deg"] == pytest.approx(planted[3], abs=0.3)
    # largest step is about 135 degrees back to state 0: 0.5 ns * ln(135 / 2)
    assert found["settle_ns"] == pytest.approx(0.5 * np.log(135 / 2), abs=0.15)


def test_walk_reference_is_last_dwell():
    print("state 0's last dwell 4 degrees off: every state error moves by -4 degrees")
    phases = [0.0, 45.0, 90.0, 135.0, 4.0]
    time, output, bits = walk_record(phases, EDGES, END)
    found = walk_post.evaluate(time, output, bits, 1.2)
    for state in (1, 2, 3):
        assert found[f"error_state{state}_deg"] == pytest.approx(-4.0, abs=0.3)


def test_walk_needs_four_edges():
    time, output, bits = walk_record([0, 45, 90, 135, 0], [3e-9, 6e-9, 9e-9, 12e-9], 15e-9)
    with pytest.raises(ValueError, match="edges"):
        walk_post.evaluate(time, output, [bits[0] * 0, bits[0] * 0], 1.2)


def test_reset_code_check():
    measures = {f"reset_t{s}_{b}": (1.2 if b == 2 else 0.0) for s in range(4) for b in range(3)}
    assert walk_post.reset_errors(measures, 1.2, "reset") == 0
    measures["reset_t2_0"] = 1.1
    assert walk_post.reset_errors(measures, 1.2, "reset") == 1
    del measures["reset_t3_1"]
    with pytest.raises(ValueError, match="missing"):
        walk_post.reset_errors(measures, 1.2, "reset")


def test_garbled_record_fails(tmp_path):
    (tmp_path / "walk_rf.txt").write_text("0 1 0\n1 2\n")
    with pytest.raises(ValueError):
        walk_post.read_columns(tmp_path / "walk_rf.txt")
    with pytest.raises(ValueError, match="missing"):
        walk_post.read_columns(tmp_path / "absent.txt")
