"""Scan word of an unequal die, from the trim solver to the idle bench"""

import re
from pathlib import Path

import numpy as np

from cistap import idle_post, trim

ROOT = Path(__file__).resolve().parents[1]
DIE = ROOT / "tests" / "cases" / "touchstone" / "die_unequal.s2p"
IDLE = ROOT / "benches" / "idle.sp"
SCALES = {"p": 1e-12, "n": 1e-9, "u": 1e-6}


def number(word):
    if word == "{vdd}":
        return 1.0
    if word[-1] in SCALES:
        return float(word[:-1]) * SCALES[word[-1]]
    return float(word)


def pwl(text, source):
    """Times and levels of a PWL source, with vdd as 1."""
    match = re.search(rf"(?mi)^{source}\s+\S+\s+\S+\s+PWL\(([^)]*)\)", text)
    assert match, f"{source} has no PWL in {IDLE.name}"
    values = [number(word) for word in match.group(1).split()]
    return np.array(values[0::2]), np.array(values[1::2])


def scan_bursts(text):
    """Data bits at every rising clock edge, grouped into bursts with scan_en high."""
    clock_time, clock = pwl(text, "Vclk")
    rises = [(clock_time[i] + clock_time[i + 1]) / 2 for i in range(len(clock) - 1)
             if clock[i] < 0.5 <= clock[i + 1]]
    enable = np.interp(rises, *pwl(text, "Ven"))
    data = np.interp(rises, *pwl(text, "Vdata"))
    assert np.all(enable > 0.5), "a clock edge comes with scan_en low"
    bursts = [[]]
    for index, moment in enumerate(rises):
        if index and moment - rises[index - 1] > 100e-9:
            bursts.append([])
        bursts[-1].append((moment, "1" if data[index] > 0.5 else "0"))
    return bursts


def test_unequal_die_solves_to_the_loaded_codes(say):
    say(f"solving {DIE.name} on the committed trim table")
    codes, residual = trim.solve(trim.measured_phases(DIE), trim.read_table())
    say(f"codes {codes}, residual {residual.round(2)} deg, word {trim.scan_word(codes)}")
    assert len(set(codes)) == 4
    assert codes == idle_post.LOADED_CODES, "the trim table moved the solution: rerun tests/cases/touchstone/make_cases.py"
    assert np.all(residual < 0.5)


def test_idle_bench_loads_the_solver_word(say):
    text = re.sub(r"\n\+", " ", IDLE.read_text())
    bursts = scan_bursts(text)
    say(f"{IDLE.name}: {len(bursts)} scan bursts of {[len(burst) for burst in bursts]} clocks")
    assert [len(burst) for burst in bursts] == [12, 12, 12, 12]
    words = ["".join(bit for _, bit in burst) for burst in bursts]
    assert words[0] == "0" * 12 and words[1] == "1" * 12
    assert words[2] == trim.scan_word(idle_post.LOADED_CODES)

    # check that scan_out is read just before each read-back edge
    samples = sorted(number(moment) for moment in re.findall(r"(?m)^\.meas tran scan_out_\d+ find v\(scan_out\) at=(\S+)", text))
    edges = [moment for moment, _ in bursts[3]]
    say("scan_out sampled before each of the twelve read-back edges")
    assert len(samples) == 12
    assert all(0 < edge - sample <= 2e-9 for sample, edge in zip(samples, edges))


def test_trim_command_prints_the_loaded_word(capsys, say):
    say("make trim on the unequal die prints the word the idle bench loads")
    assert trim.main([str(DIE)]) == 0
    assert f"scan word (trim3[2] first): {trim.scan_word(idle_post.LOADED_CODES)}" in capsys.readouterr().out
