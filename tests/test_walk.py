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


# three bits: state 0 from reset, then 4 (phase[2] alone) and 3 (all three bits)


def walk3_record(phases, edge_times, end, taus, vdd=1.2):
    """Carrier and the three phase-word bits of a walk through 0, 4 and 3, each edge settling with its own tau."""
    time = np.arange(0, end, 1e-12)
    phase = np.full_like(time, phases[0])
    for moment, start, target, tau in zip(edge_times, phases[:-1], phases[1:], taus):
        after = time >= moment
        phase[after] = target + (start - target) * np.exp(-(time[after] - moment) / tau)
    words = np.zeros_like(time, dtype=int)
    for moment, word in zip(edge_times, (4, 3)):
        words[time >= moment] = word
    return time, carrier(time, phase), [vdd * ((words >> bit) & 1) for bit in range(3)]


EDGES3 = [14e-9, 26e-9]
END3 = 38e-9


@pytest.mark.parametrize("planted, taus", [((5.0, -2.0), (0.4e-9, 0.8e-9)), ((-2.0, 5.0), (0.8e-9, 0.4e-9))])
def test_walk3_figures(planted, taus, say):
    say(f"states 4 and 3 off by {planted} deg, edges settling with tau {taus}")
    base = -30.0
    phases = [base, base + 180 + planted[0], base + 135 + planted[1]]
    time, output, bits = walk3_record(phases, EDGES3, END3, taus)
    found = walk_post.evaluate(time, output, bits, 1.2, walk_post.WALKS[3])
    assert found["error_state4_deg"] == pytest.approx(planted[0], abs=0.3)
    assert found["error_state3_deg"] == pytest.approx(planted[1], abs=0.3)
    assert found["phase_error_deg"] == pytest.approx(5.0, abs=0.3)

    # each edge settles from its own step: 180 deg, then 45 deg back from state 4 to 3
    first = taus[0] * np.log(abs(180 + planted[0]) / 2)
    second = taus[1] * np.log(abs(45 + planted[0] - planted[1]) / 2)
    say(f"settling {found['settle_edge1_ns']:.2f} and {found['settle_edge2_ns']:.2f} ns")
    assert found["settle_edge1_ns"] == pytest.approx(first * 1e9, abs=0.1)
    assert found["settle_edge2_ns"] == pytest.approx(second * 1e9, abs=0.1)
    assert found["settle_ns"] == pytest.approx(max(first, second) * 1e9, abs=0.1)


def test_walk3_reference_is_the_opening_dwell(say):
    say("state 0 3 deg late at the end of its dwell: both errors move by -3 deg")
    time, output, bits = walk3_record([3.0, 180.0, 135.0], EDGES3, END3, (0.4e-9, 0.4e-9))
    found = walk_post.evaluate(time, output, bits, 1.2, walk_post.WALKS[3])
    assert found["error_state4_deg"] == pytest.approx(-3.0, abs=0.3)
    assert found["error_state3_deg"] == pytest.approx(-3.0, abs=0.3)


def test_walk3_needs_two_edges():
    time, output, bits = walk3_record([0.0, 180.0, 135.0], EDGES3, END3, (0.4e-9, 0.4e-9))
    with pytest.raises(ValueError, match="1 phase-word edges found, 2 expected"):
        walk_post.evaluate(time, output, [bits[0], bits[1], bits[1] * 0], 1.2, walk_post.WALKS[3])


def test_walk3_reads_six_banks_after_reset():
    measures = {f"reset_t{b}_{i}": (1.2 if i == 2 else 0.0) for b in range(6) for i in range(3)}
    assert walk_post.reset_errors(measures, 1.2, "reset", banks=6) == 0
    measures["reset_t5_2"] = 0.1
    assert walk_post.reset_errors(measures, 1.2, "reset", banks=6) == 1
    del measures["reset_t4_0"]
    with pytest.raises(ValueError, match="reset_t4_0 is missing"):
        walk_post.reset_errors(measures, 1.2, "reset", banks=6)


def test_walk3_post_on_files(tmp_path, capsys, say):
    say("walk3 post on a written log and record, then with a 2-bit record")
    time, output, bits = walk3_record([10.0, 190.0 + 4.0, 145.0], EDGES3, END3, (0.4e-9, 0.4e-9))
    lines = [f"{when}_t{bank}_{bit} = {1.2 if bit == 2 else 0.0}"
             for when in ("reset", "final") for bank in range(6) for bit in range(3)]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    columns = [time, output]
    for bit in bits:
        columns += [time, bit]
    np.savetxt(tmp_path / "walk_rf.txt", np.array(columns).T[::4])
    assert walk_post.main([str(tmp_path), "--vdd", "1.2", "--bits", "3"]) == 0
    out = capsys.readouterr().out
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}
    assert found["reset_code_errors"] == 0 and found["final_code_errors"] == 0
    assert found["error_state4_deg"] == pytest.approx(4.0, abs=0.3)

    np.savetxt(tmp_path / "walk_rf.txt", np.array(columns[:6]).T[::4])
    assert walk_post.main([str(tmp_path), "--vdd", "1.2", "--bits", "3"]) == 2
    assert "2 phase-word bits, 3 expected" in capsys.readouterr().err
