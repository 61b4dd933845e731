"""Scan word of an unequal die, from the trim solver to the scan and idle benches"""

import re
from pathlib import Path

import numpy as np
import pytest

from cistap import scan_post, trim

ROOT = Path(__file__).resolve().parents[1]
DIE = ROOT / "tests" / "cases" / "touchstone" / "die_unequal.s2p"
DIE3 = ROOT / "tests" / "cases" / "touchstone" / "die3_unequal.s2p"
IDLE = ROOT / "benches" / "idle.sp"
IDLE3 = ROOT / "benches" / "idle3.sp"
SCAN = ROOT / "benches" / "scan.sp"
SCAN3 = ROOT / "benches" / "scan3.sp"
CIRCUITS = ROOT / "circuits"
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
    assert match, f"{source} has no PWL"
    values = [number(word) for word in match.group(1).split()]
    return np.array(values[0::2]), np.array(values[1::2])


def pulse_rises(text):
    """Rising-edge moments of the clock's PULSE trains (Vclk_*), each with its count of pulses."""
    rises = []
    for match in re.finditer(r"(?mi)^Vclk\w*\s+\S+\s+\S+\s+PULSE\(([^)]*)\)", text):
        _, _, delay, rise, _, _, period, count = (number(word) for word in match.group(1).split())
        rises += [delay + index * period + rise / 2 for index in range(int(count))]
    return sorted(rises)


def clock_rises(text):
    """Rising clock edges of a deck, from its PULSE trains."""
    rises = pulse_rises(text)
    assert rises, "the deck has no clock"
    return rises


def scan_bursts(text):
    """Data bits at every rising clock edge, grouped into bursts with scan_en high."""
    rises = clock_rises(text)
    enable = np.interp(rises, *pwl(text, "Ven"))
    data = np.interp(rises, *pwl(text, "Vdata"))
    assert np.all(enable > 0.5), "a clock edge comes with scan_en low"
    bursts = [[]]
    for index, moment in enumerate(rises):
        if index and moment - rises[index - 1] > 30e-9:
            bursts.append([])
        bursts[-1].append((moment, "1" if data[index] > 0.5 else "0"))
    return bursts


def test_unequal_die_solves_to_the_loaded_codes(say):
    say(f"solving {DIE.name} on the committed trim table")
    codes, residual = trim.solve(trim.measured_phases(DIE), trim.read_table())
    say(f"codes {codes}, residual {residual.round(2)} deg, word {trim.scan_word(codes)}")
    assert len(set(codes)) == 4
    assert codes == scan_post.LOADED_CODES, "the trim table moved the solution: rerun tests/cases/touchstone/make_cases.py"
    assert np.all(residual < 0.5)


def test_idle_bench_loads_zeros_ones_and_the_solver_word(say):
    bursts = scan_bursts(deck_text(IDLE))
    say(f"{IDLE.name}: {len(bursts)} scan bursts of {[len(burst) for burst in bursts]} clocks")
    assert [len(burst) for burst in bursts] == [12, 12, 12]
    words = ["".join(bit for _, bit in burst) for burst in bursts]
    assert words == ["0" * 12, "1" * 12, trim.scan_word(scan_post.LOADED_CODES)]


def check_data_moves_with_clock_low(text):
    """scan_in moves at least 5 ns from any rising clock edge: after the 5 ns high time, before the next edge."""
    rises = clock_rises(text)
    data_time, data = pwl(text, "Vdata")
    moves = [data_time[i] for i in range(len(data) - 1) if data[i] != data[i + 1]]
    assert moves and all(min(abs(moment - rise) for rise in rises) >= 5e-9 for moment in moves)


def check_scan_deck(text, bits, codes, say):
    """The word loaded, the banks read between the bursts, scan_out read before each read-back edge."""
    bursts = scan_bursts(text)
    say(f"{len(bursts)} scan bursts of {[len(burst) for burst in bursts]} clocks")
    assert [len(burst) for burst in bursts] == [bits, bits]
    words = ["".join(bit for _, bit in burst) for burst in bursts]
    assert words == [trim.scan_word(codes), "0" * bits]

    banks = measure_times(text, "bank")
    assert len(banks) == bits and len(set(banks.values())) == 1
    enable_time, enable = pwl(text, "Ven")
    read = banks["bank0_b0_n"]
    say(f"banks read at {read * 1e9:.0f} ns, between the load and the read-back")
    assert bursts[0][-1][0] + 20e-9 <= read < bursts[1][0][0]
    assert np.interp(read, enable_time, enable) < 0.5

    samples = measure_times(text, "scan_out")
    edges = [moment for moment, _ in bursts[1]]
    say(f"scan_out sampled before each of the {bits} read-back edges, in order")
    assert sorted(samples) == [f"scan_out_{index:02d}" for index in range(1, bits + 1)]
    assert all(0 < edges[index - 1] - samples[f"scan_out_{index:02d}"] <= 2e-9 for index in range(1, bits + 1))

    check_data_moves_with_clock_low(text)


def test_scan_bench_loads_and_reads_back_the_solver_word(say):
    check_scan_deck(deck_text(SCAN), 12, scan_post.LOADED_CODES, say)


def test_trim_command_prints_the_loaded_word(capsys, say):
    say("make trim on the unequal die prints the word the scan bench loads")
    assert trim.main([str(DIE)]) == 0
    assert f"scan word (trim3[2] first): {trim.scan_word(scan_post.LOADED_CODES)}" in capsys.readouterr().out


def deck_text(path):
    return re.sub(r"\n\+", " ", path.read_text())


def measure_times(text, kind):
    """Moments of the find measures of one kind (scan_out or a bank bit), by name."""
    return {name: number(moment) for name, moment in
            re.findall(rf"(?m)^\.meas tran ({kind}\w*) find v\([^)]*\) at=(\S+)", text)}


def test_trim_command_prints_the_scan3_word(capsys, say):
    say(f"make trim BITS=3 on {DIE3.name} prints the word that scan3 loads")
    assert trim.main([str(DIE3), "--bits", "3"]) == 0
    out = capsys.readouterr().out
    assert f"scan word (trim5[2] first): {trim.scan_word(scan_post.LOADED_CODES3)} (18 bits)" in out


def test_idle3_loads_zeros_ones_and_the_18_bit_word(say):
    bursts = scan_bursts(deck_text(IDLE3))
    say(f"{IDLE3.name}: {len(bursts)} scan bursts of {[len(burst) for burst in bursts]} clocks")
    assert [len(burst) for burst in bursts] == [18, 18, 18]
    words = ["".join(bit for _, bit in burst) for burst in bursts]
    assert words == ["0" * 18, "1" * 18, trim.scan_word(scan_post.LOADED_CODES3)]
    assert words[2] == "111010101011110001"


def test_scan3_loads_and_reads_back_the_18_bit_word(say):
    check_scan_deck(deck_text(SCAN3), 18, scan_post.LOADED_CODES3, say)


WINDOWS = ("reset", "zeros", "ones", "word")


@pytest.mark.parametrize("deck", [IDLE, IDLE3], ids=["idle", "idle3"])
def test_idle_windows_follow_the_loads(say, deck):
    text = deck_text(deck)
    bursts = scan_bursts(text)
    enable_time, enable = pwl(text, "Ven")
    rises = [enable_time[i + 1] for i in range(len(enable) - 1) if enable[i] < 0.5 <= enable[i + 1]]
    falls = [enable_time[i + 1] for i in range(len(enable) - 1) if enable[i] >= 0.5 > enable[i + 1]]
    windows = {name: (number(start), number(stop)) for name, start, stop in
               re.findall(r"(?m)^\.meas tran current_(\w+) avg i\(Vdd\) from=(\S+) to=(\S+)", text)}
    stop_time = number(re.search(r"(?m)^\.tran \S+ (\S+)", text).group(1))
    say(f"{deck.name}: current windows {sorted(windows)}, run ends at {stop_time * 1e9:.0f} ns")
    assert sorted(windows) == sorted(WINDOWS)

    # each window follows a load by 500 ns and ends 100 ns of averaging before
    # the next enable, or before the end of the run
    loads_end = [0.0] + falls[:3]
    for name, end, next_rise in zip(WINDOWS, loads_end, rises + [stop_time]):
        start, stop = windows[name]
        assert stop - start == pytest.approx(100e-9)
        assert stop < next_rise
        if next_rise < stop_time:
            assert next_rise <= end + 500e-9 + 1e-12
        if name != "reset":
            assert stop - end >= 489e-9

    # the clock starts 15 ns after the enable, and data moves only while the
    # clock is low, at least 5 ns from any rising edge
    for burst, rise in zip(bursts, rises):
        assert burst[0][0] - rise == pytest.approx(15e-9, abs=0.2e-9)
    check_data_moves_with_clock_low(text)


def subcircuits(*paths):
    """Instances of every .subckt in these files: {subckt: (ports, {instance: (nodes, cell)})}."""
    found = {}
    for path in paths:
        text = re.sub(r"\n\+", " ", path.read_text())
        name = None
        for line in text.splitlines():
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0].lower() == ".subckt":
                name = fields[1]
                found[name] = ([field for field in fields[2:] if "=" not in field], {})
            elif fields[0].lower() == ".ends":
                name = None
            elif name and fields[0][0] in "Xx":
                nodes = [field for field in fields[1:] if "=" not in field]
                found[name][1][fields[0].lower()] = (nodes[:-1], nodes[-1])
    return found


def bank_input(cells, probe):
    """Macro port that drives the bank input behind a probe such as xdut.xrf.xfine.xbank0.b2_n."""
    path = probe.split(".")
    assert path[0] == "xdut" and path[-1] in ("b0_n", "b1_n", "b2_n"), probe
    levels, cell = [], "cistap3"
    for instance in path[1:-1]:
        nodes, child = cells[cell][1][instance]
        levels.append((nodes, child))
        cell = child
    assert cell in ("trim_bank", "trim_bank_fine"), f"{probe} ends in {cell}"

    # follow the bank's bit pin up to the macro's ports
    nodes, bank = levels[-1]
    net = nodes[cells[bank][0].index(path[-1][:2])]
    for nodes, child in reversed(levels[:-1]):
        net = nodes[cells[child][0].index(net)]
    return net


def test_scan3_probes_every_bank_at_its_own_bits(say):
    cells = subcircuits(CIRCUITS / "cistap3.spice", CIRCUITS / "cistap3_rf.spice", CIRCUITS / "cistap_rf.spice",
                        CIRCUITS / "stage180_rf.spice")
    cells["trim_bank"] = (["tap", "b0", "b1", "b2", "vdd", "vss"], {})
    cells["trim_bank_fine"] = cells["trim_bank"]
    probes = dict(re.findall(r"(?m)^\.meas tran (bank\d_b\d_n) find v\(([^)]*)\)", deck_text(SCAN3)))
    say(f"{len(probes)} bank probes traced through the macro's netlists")
    assert sorted(probes) == sorted(f"bank{bank}_b{bit}_n" for bank in range(6) for bit in range(3))
    for name, probe in probes.items():
        bank, bit = int(name[4]), int(name[7])
        assert bank_input(cells, probe) == f"t{bank}_{bit}", f"{name} probes {probe}"


DIE3 = ROOT / "tests" / "cases" / "touchstone" / "die3_unequal.s2p"


def test_trim_command_prints_the_3bit_word(capsys, say):
    say(f"make trim BITS=3 on {DIE3.name} prints the 18-bit word that the scan3 bench loads")
    codes, residual = trim.solve(trim.measured_phases(DIE3, bits=3), trim.read_tables(3), bits=3)
    say(f"codes {codes}, residual {residual.round(2)} deg")
    assert codes == scan_post.LOADED_CODES3, \
        "the trim tables moved the solution: rerun tests/cases/touchstone/make_cases.py"
    assert np.all(residual < 0.5)
    assert trim.main([str(DIE3), "--bits", "3"]) == 0
    assert "scan word (trim5[2] first): 111010101011110001 (18 bits)" in capsys.readouterr().out
