"""Yield dice, trim and count"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from matplotlib import image

from cistap import design, model, rfdeck, trim, trim_bench, yield_bench, yield_dice, yield_plot, yield_runs

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "yield"
OUTER = ("ss_hot", "ss_cold", "ff_hot", "ff_cold")
NETWORKS = [name for name, *_ in design.NETWORKS]
SP4T_PARAMETERS = [f"{kind}{throw}" for kind in ("ron", "con", "coff", "rsh", "csh") for throw in range(4)] + ["chub"]


def model_keys():
    keys = []
    for switch in ("sw_in", "sw_out"):
        keys += [f"{switch}.{name}" for name in SP4T_PARAMETERS + ["cport", "l0", "l1", "lt0", "lt1", "lt2", "lt3"]]
    for network in NETWORKS:
        keys += [f"{network}.{name}" for name in ("la1", "la2", "lb2", "ca1", "cb1", "ca2a", "ca2b", "cb2")]
    for bank in range(4):
        keys += [f"bank{bank}.c", f"bank{bank}.r"]
    return keys


def planted_spread(corner, cap=0.002, switch=0.004, logs=None):
    keys = model_keys()
    stats = yield_dice.read_kit_statistics(CASES / "kit")
    caps = {key: cap for key in keys if yield_dice.CAP_KEY.match(key)}
    switches = {key: switch for key in keys if yield_dice.SWITCH_KEY.match(key)}
    if logs is None:
        logs = np.array([0.05, -0.04, 0.03, -0.06, 0.02, 0.01, -0.03, 0.04])
    moved = {key: logs for key in keys if yield_dice.MOS_KEY.match(key)}
    return yield_dice.build_spread(corner, keys, stats, caps, switches, moved)


def cap_keys(die):
    """Capacitors that only the area factor moves globally, so not the banks, whose switches move them too."""
    return [key for key in die if yield_dice.CAP_KEY.match(key) and not yield_dice.MOS_KEY.match(key)]


# kit statistics

def test_planted_kit_statistics_are_read(say):
    say("sigmas planted in kit-format files come back, the global one over num_sigmas = 2")
    stats = yield_dice.read_kit_statistics(CASES / "kit")
    assert stats.cap_area_sigma == pytest.approx(0.026)
    assert stats.cap_mismatch == pytest.approx(0.025)
    assert stats.vt_mismatch == pytest.approx(0.0061)
    assert stats.mobility_mismatch == pytest.approx(0.0072)
    assert stats.length_mismatch_m == pytest.approx(3e-9)
    assert stats.sources["global_cap_sigma"] == "capacitors_stat.lib line 6"


def test_kit_statistics_of_the_installed_kit(say):
    say("the installed kit gives 3.3 % global cap_cmim sigma and 1 %um mismatch")
    stats = yield_dice.read_kit_statistics()
    assert stats.cap_area_sigma == pytest.approx(0.033)
    assert stats.cap_mismatch == pytest.approx(0.01)
    assert stats.vt_mismatch == pytest.approx(0.0039)


@pytest.mark.parametrize("name, old, new", [
    ("capacitors_stat.lib", "0.052", "x.052"),
    ("capacitors_stat.lib", "mc_cap_carea", "mc_cap_darea"),
    ("capacitors_mod_mismatch.lib", "/sqrt(l*w*1e12)", "/(l*w*1e12)"),
    ("sg13g2_moslv_mismatch.lib", "delvto_mm  = 0.0061", "delvto_mm  = -0.0061"),
    ("sg13g2_moslv_mod_mismatch.lib", "factuo_mm/sqrt", "factuo_mm*sqrt"),
])
def test_garbled_kit_file_fails(tmp_path, name, old, new, say):
    say(f"{name}: '{old}' made '{new}'")
    kit = tmp_path / "kit"
    shutil.copytree(CASES / "kit", kit)
    path = kit / name
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(yield_dice.DrawError):
        yield_dice.read_kit_statistics(kit)


def test_missing_kit_file_fails(tmp_path, say):
    say("a kit folder without its statistical capacitor library")
    kit = tmp_path / "kit"
    shutil.copytree(CASES / "kit", kit)
    (kit / "capacitors_stat.lib").unlink()
    with pytest.raises(yield_dice.DrawError, match="missing"):
        yield_dice.read_kit_statistics(kit)


# netlists and local sigmas

def test_devices_and_capacitors_from_netlist(say):
    say("planted finger sizes of the SP4T and the bank come back")
    text = (CASES / "cells.spice").read_text()
    switches = yield_dice.switch_devices(yield_dice.subcircuit_lines(text, "sp4t"))
    assert switches["ron2"] == yield_dice.Fingers(3, 2.0, 0.15)
    assert switches["rsh3"] == yield_dice.Fingers(2, 1.5, 0.15)
    area, unit = yield_dice.bank_units(yield_dice.subcircuit_lines(text, "trim_bank"), "trim_bank")
    assert area == pytest.approx(9.0)
    assert unit == yield_dice.Fingers(2, 5.0, 0.13)
    assert list(yield_dice.cmim_areas(yield_dice.subcircuit_lines(text, "sp4t")).values()) == [pytest.approx(36.0)]


def test_spdt_devices_from_netlist(say):
    say("planted finger sizes of the SPDT and the fine bank come back")
    text = (CASES / "cells.spice").read_text()
    lines = yield_dice.subcircuit_lines(text, "spdt")
    switches = yield_dice.switch_devices(lines, 2, "spdt")
    assert sorted(switches) == ["ron0", "ron1", "rsh0", "rsh1"]
    assert switches["ron1"] == yield_dice.Fingers(4, 2.5, 0.13)
    assert switches["rsh0"] == yield_dice.Fingers(2, 2.0, 0.13)
    assert list(yield_dice.cmim_areas(lines).values()) == [pytest.approx(25.0)]
    area, unit = yield_dice.bank_units(yield_dice.subcircuit_lines(text, "trim_bank_fine"), "trim_bank_fine")
    assert area == pytest.approx(4.0) and unit == yield_dice.Fingers(2, 3.0, 0.13)
    with pytest.raises(yield_dice.DrawError, match="spdt netlist has no devices for ron2"):
        yield_dice.switch_devices(lines, 4, "spdt")


def test_netlist_without_a_throw_fails(say):
    say("an SP4T with throw 3's series fingers cut out")
    text = (CASES / "cells.spice").read_text()
    lines = [line for line in yield_dice.subcircuit_lines(text, "sp4t") if not ("hub" in line and "t3" in line)]
    with pytest.raises(yield_dice.DrawError, match="ron3"):
        yield_dice.switch_devices(lines)
    with pytest.raises(yield_dice.DrawError, match="no complete subcircuit"):
        yield_dice.subcircuit_lines(text, "sp4t_missing")


def test_switch_and_cap_sigmas(say):
    say("Pelgrom sums: 1 um2 device, then four of them, then a length term alone")
    stats = yield_dice.read_kit_statistics(CASES / "kit")
    one = yield_dice.switch_sigma(stats, yield_dice.Fingers(1, 1.0, 1.0), 1.0, 0.0)
    assert one == pytest.approx(math.hypot(0.0061, 0.0072))
    four = yield_dice.switch_sigma(stats, yield_dice.Fingers(4, 1.0, 1.0), 1.0, 0.0)
    assert four == pytest.approx(one / 2)
    assert yield_dice.switch_sigma(stats, yield_dice.Fingers(1, 1.0, 1.0), 1.0, 0.0, parallel=4) == pytest.approx(four)
    wide = yield_dice.switch_sigma(stats, yield_dice.Fingers(1, 1e6, 0.15), 0.0, 0.5)
    assert wide == pytest.approx(0.5 * 3e-9 / 0.15e-6, rel=1e-3)
    assert yield_dice.cap_sigma(stats, 16.0) == pytest.approx(0.025 / 4)
    assert yield_dice.bank_sigma(stats, 16.0) == pytest.approx(0.025 / 8)


# draws

def test_same_seed_gives_same_dice(say):
    say("seed 7 twice, then seed 8")
    spread = planted_spread("tt")
    first = yield_dice.draw(spread, 20, 7)
    assert first == yield_dice.draw(spread, 20, 7)
    assert first != yield_dice.draw(spread, 20, 8)
    assert len({round(die["apn_0.cb1"], 12) for die in first}) == 20


@pytest.mark.parametrize("corner", OUTER)
def test_global_factor_is_one_away_from_typical(corner, say):
    say(f"{corner}: no local spread, so every capacitor and MOS factor must be exactly 1")
    spread = planted_spread(corner, cap=0.0, switch=0.0)
    assert spread.global_cap_sigma == 0.0 and spread.mos == {}
    for die in yield_dice.draw(spread, 50, 3):
        for key, value in die.items():
            if not yield_dice.COIL_KEY.match(key):
                assert value == 1.0, key


def test_global_factor_at_typical(say):
    say("tt: no local spread, so all capacitors share one factor of the planted sigma")
    spread = planted_spread("tt", cap=0.0, switch=0.0)
    assert spread.global_cap_sigma == pytest.approx(0.026)
    dice = yield_dice.draw(spread, 2000, 5)
    common = []
    for die in dice:
        values = {die[key] for key in cap_keys(die)}
        assert len(values) == 1
        common.append(values.pop())
    assert np.std(common) == pytest.approx(0.026, rel=0.1)
    assert abs(np.mean(common) - 1.0) < 0.003


def test_global_draw_refused_at_outer_corner(say):
    say("a spread that carries a global sigma at ss_hot is refused")
    spread = planted_spread("ss_hot")
    spread.global_cap_sigma = 0.033
    with pytest.raises(yield_dice.DrawError, match="already holds"):
        yield_dice.draw(spread, 5, 1)


def test_mos_spread_follows_statistical_runs(say):
    say("log ratios of +-0.05 in every run give a 5 % global spread, alike on both switches")
    dice = yield_dice.draw(planted_spread("tt", switch=0.0, logs=np.array([0.05, -0.05] * 4)), 2000, 9)
    ron = np.log([die["sw_in.ron1"] for die in dice])
    assert np.std(ron) == pytest.approx(0.05, rel=0.1)
    assert all(die["sw_in.coff2"] == die["sw_out.coff2"] for die in dice)


def test_local_draws_are_kept_across_corners(say):
    say("the same seed gives each die the same coil draws at tt and at ss_hot")
    typical = yield_dice.draw(planted_spread("tt"), 10, 4)
    hot = yield_dice.draw(planted_spread("ss_hot"), 10, 4)
    assert [die["apn_m45.la2"] for die in typical] == [die["apn_m45.la2"] for die in hot]


def test_coil_factors_stay_within_tolerance(say):
    say("200 dice of 24 coils each, all within +-3 % and reaching near both ends")
    dice = yield_dice.draw(planted_spread("tt"), yield_dice.DICE, 1)
    coils = np.array([die[key] for die in dice for key in die if yield_dice.COIL_KEY.match(key)])
    assert coils.size == yield_dice.DICE * 24
    assert coils.min() >= 0.97 and coils.max() <= 1.03
    assert coils.min() < 0.972 and coils.max() > 1.028


def test_unknown_model_key_fails(say):
    say("a model element that fits no group of the draw")
    spread = planted_spread("ss_hot")
    stats = yield_dice.read_kit_statistics(CASES / "kit")
    with pytest.raises(yield_dice.DrawError, match="no group"):
        yield_dice.build_spread("ss_hot", model_keys() + ["apn_0.lx9"], stats, spread.caps, spread.switches)


@pytest.mark.parametrize("bits, coils", [(2, 24), (3, 38)])
def test_model_keys_all_fit_a_group(bits, coils, say):
    say(f"every element key of the {bits}-bit model is drawn by some group, {coils} coils among them")
    keys = model.element_keys(bits)
    stats = yield_dice.read_kit_statistics(CASES / "kit")
    caps = {key: 0.001 for key in keys if yield_dice.CAP_KEY.match(key)}
    switches = {key: 0.001 for key in keys if yield_dice.SWITCH_KEY.match(key)}
    spread = yield_dice.build_spread("ss_hot", keys, stats, caps, switches)
    assert len(spread.coils) == coils


@pytest.mark.parametrize("corner", ["xx", "", "TT", "sf"])
def test_unknown_corner_fails(corner, say):
    say(f"corner '{corner}'")
    with pytest.raises(yield_dice.DrawError, match="no corner"):
        yield_dice.global_draws(corner)


def test_bad_seed_and_count_fail(say):
    say("negative and non-integer seeds, and no dice")
    spread = planted_spread("tt")
    for seed in (-1, 1.5, "1", True):
        with pytest.raises(yield_dice.DrawError):
            yield_dice.draw(spread, 5, seed)
    with pytest.raises(yield_dice.DrawError):
        yield_dice.draw(spread, 0, 1)


def test_log_ratios_refuse_bad_runs(say):
    say("a statistical run with a zero off capacitance")
    assert yield_dice.log_ratios({"ron0": 20.0}, [{"ron0": 22.0}])["ron0"][0] == pytest.approx(math.log(1.1))
    with pytest.raises(yield_dice.DrawError):
        yield_dice.log_ratios({"coff0": 1e-14}, [{"coff0": 0.0}])
    with pytest.raises(yield_dice.DrawError):
        yield_dice.log_ratios({"coff0": 1e-14}, [{}])


# headers

def test_statistical_header(say):
    say("the typical header gets mos_tt_stat and its own seed")
    header = ("* tt\n.lib /kit/models/cornerMOSlv.lib mos_tt\n.lib /kit/models/cornerMOShv.lib mos_tt\n"
              ".option seed=1 \n.temp 27\n")
    found = yield_runs.statistical_header(header, 13)
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt_stat" in found
    assert ".lib /kit/models/cornerMOShv.lib mos_tt\n" in found
    assert found.count(".option seed") == 1 and ".option seed=13" in found
    with pytest.raises(yield_dice.DrawError):
        yield_runs.statistical_header(header.replace("mos_tt\n.lib /kit/models/cornerMOShv", "mos_ss\n.lib x"), 13)


def test_header_files_are_written_out(tmp_path, say):
    say("an included header file is written out; a missing one fails")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n")
    found = yield_bench.header_text([f'.include "{header}"', ".temp 27"])
    assert ".lib /kit/cornerMOSlv.lib mos_tt" in found and ".temp 27" in found
    with pytest.raises(yield_bench.YieldError, match="missing"):
        yield_bench.header_text([f'.include "{tmp_path / "none.spice"}"'])


def test_switch_sensitivities_from_planted_currents(monkeypatch, say):
    say("currents planted for 1.2 /V and a length exponent of 0.5 come back as such")
    nominal = 4e-5
    log = (f"nominal0 = {nominal:.9e}\ngate_low0 = {nominal * math.exp(-1.2 * yield_runs.GATE_STEP_V):.9e}\n"
           f"longer0 = {nominal / (1 + yield_runs.LENGTH_STEP) ** 0.5:.9e}\n")
    monkeypatch.setattr(yield_runs.rfdeck, "run", lambda deck, folder, name: log)
    device = yield_dice.Fingers(12, 2.5, 0.13)
    vt, length = yield_runs.switch_sensitivities("unused", "* tt", [device])[device]
    assert vt == pytest.approx(1.2, rel=1e-6) and length == pytest.approx(0.5, rel=1e-6)
    monkeypatch.setattr(yield_runs.rfdeck, "run", lambda deck, folder, name: log.replace("longer0", "later0"))
    with pytest.raises(yield_dice.DrawError, match="no longer0"):
        yield_runs.switch_sensitivities("unused", "* tt", [device])


def test_block_run_figures_that_mos_moves(say):
    say("SP4T and SPDT figures but their port capacitor and resistor, and each bank at reset code")
    sp4t = {"ron0": 20.0, "coff1": 1e-14, "chub": 4e-14, "cport": 9e-14, "rport": 1e5}
    spdt = {"ron1": 9.0, "csh0": 2e-14, "cport": 6e-14, "rport": 1e5}
    banks = {"trim_bank": {"c": [float(code) for code in range(8)], "r": [10.0 + code for code in range(8)]}}
    found = yield_bench.flat({"sp4t": sp4t, "spdt": spdt}, banks)
    assert found == {"sp4t.ron0": 20.0, "sp4t.coff1": 1e-14, "sp4t.chub": 4e-14, "spdt.ron1": 9.0,
                     "spdt.csh0": 2e-14, "trim_bank.c": 4.0, "trim_bank.r": 14.0}


# trim and count

def test_tally_in_both_orders(say):
    say("five dice of known trimmed error, one out of trim range, counted in both orders")
    errors = [3.0, 7.0, 7.2, 6.9, 2.0]
    flags = [False, False, False, True, False]
    forward = yield_bench.tally(errors, np.array(flags))
    backward = yield_bench.tally(errors[::-1], np.array(flags[::-1]))
    assert forward == backward
    assert (forward.met, forward.out_of_range, forward.worst_deg) == (3, 1, 7.2)
    assert forward.yield_pct == pytest.approx(60.0)


def test_out_of_range_die_is_a_miss(say):
    say("a die of 1 deg that the solver calls out of range")
    found = yield_bench.tally([1.0, 1.0], np.array([True, False]))
    assert found.met == 1 and found.yield_pct == pytest.approx(50.0)


@pytest.mark.parametrize("errors, flags", [
    ([1.0, float("nan")], [False, False]),
    ([1.0, 2.0], [False]),
    ([], []),
    ([1.0, -0.5], [False, False]),
    ([1.0], [0]),
])
def test_tally_refuses_garbled_input(errors, flags, say):
    say(f"errors {errors}, flags {flags}")
    with pytest.raises(yield_bench.YieldError):
        yield_bench.tally(errors, np.array(flags))


def test_trim_dice_recovers_codes_and_flags_range(say):
    say("die 0 with offsets that codes 6, 2, 5 undo; die 1 with state 2 off by 40 deg")
    table = trim.read_table()
    offsets = np.zeros((2, 4, 2))
    offsets[0, 1], offsets[0, 2], offsets[0, 3] = -table[1, 6], -table[2, 2], -table[3, 5]
    offsets[1, 2] = 40.0
    ideal = np.array([[-90.0 + 45 * state] * 2 for state in range(4)])
    s21 = 0.5 * np.exp(1j * np.radians(ideal[None] + offsets))
    codes, residuals, flags = yield_bench.trim_dice(s21, table)
    assert tuple(codes[0]) == (4, 6, 2, 5) and np.all(residuals[0] < 0.01)
    assert list(flags) == [False, True]


def test_trim_dice_refuses_garbled_input(say):
    say("reset S21 with three states, and with a NaN")
    table = trim.read_table()
    with pytest.raises(yield_bench.YieldError):
        yield_bench.trim_dice(np.ones((2, 3, 2)), table)
    bad = np.ones((2, 4, 2), dtype=complex)
    bad[1, 2, 0] = np.nan
    with pytest.raises(yield_bench.YieldError):
        yield_bench.trim_dice(bad, table)


def test_trimmed_errors_over_both_bands(say):
    say("die 0: 4 deg on state 2 in band and 50 deg between the bands; die 1: 6 deg on state 3")
    frequency = np.arange(20e9, 46e9, 0.25e9)
    ideal = np.exp(-1j * np.radians(90 - 45 * np.arange(4)))[:, None] * np.exp(-2j * np.pi * frequency * 30e-12)
    first, second = ideal.copy(), ideal.copy()
    between = (frequency > 30e9) & (frequency < 36e9)
    first[2] *= np.exp(1j * np.radians(np.where(between, 50.0, 4.0)))
    second[3] *= np.exp(1j * np.radians(6.0))
    found = yield_bench.trimmed_errors(frequency, np.stack([first, second]))
    assert found == pytest.approx([2.0, 3.0])
    assert yield_bench.trimmed_errors(frequency, np.stack([second, first])) == pytest.approx([3.0, 2.0])


def test_sweep_grid_holds_both_band_edges(say):
    say("the sweep grid holds every trim band edge")
    grid = yield_bench.sweep_frequencies()
    for low, high in trim_bench.BANDS:
        assert np.isclose(grid, low).any() and np.isclose(grid, high).any()
    assert np.allclose(np.diff(grid), yield_bench.STEP_HZ)


# command

def test_command_refuses_unknown_corner(monkeypatch, capsys, say):
    say("make yield CORNER=xx stops before any run")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert yield_bench.main(["--corner", "xx", "--seed", "1"]) != 0
    assert "no corner 'xx'" in capsys.readouterr().err


@pytest.mark.parametrize("given, environment", [(None, None), ("one", None), (None, "-3"), (None, "")])
def test_command_refuses_missing_or_bad_seed(given, environment, monkeypatch, say):
    say(f"--seed {given}, SIGNOFF_SEED {environment}, no header")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    if environment is None:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEED", environment)
    with pytest.raises(yield_bench.YieldError):
        yield_bench.seed_from(given)


def test_seed_from_signoff(tmp_path, monkeypatch, say):
    say("SIGNOFF_SEED 17; then empty, with the header's seed 5; then a header with none")
    monkeypatch.setenv("SIGNOFF_SEED", "17")
    assert yield_bench.seed_from(None) == 17
    assert yield_bench.seed_from("3") == 3
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib cornerMOSlv.lib mos_tt\n.option seed=5 \n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_SEED", "")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert yield_bench.seed_from(None) == 5
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(yield_bench.YieldError, match="no seed"):
        yield_bench.seed_from(None)


def test_histogram_is_written(tmp_path, say):
    say("a histogram of 200 dice, three of them out of range")
    errors = np.linspace(1.0, 8.0, 200)
    flags = np.zeros(200, dtype=bool)
    flags[[5, 50, 199]] = True
    path = yield_plot.histogram(errors, flags, 7.0, tmp_path / "yield" / "hist.png", "test")
    assert path.is_file() and image.imread(path).shape[0] > 100
    with pytest.raises(ValueError):
        yield_plot.histogram(errors[:10], flags, 7.0, tmp_path / "bad.png", "test")


def test_dice_file_round_trip(tmp_path, say):
    say("dice file: codes, errors and flags read back as written")
    codes = np.array([[4, 4, 4, 4], [1, 6, 3, 5]])
    path = tmp_path / yield_bench.DICE_FILE
    yield_bench.write_dice(path, codes, [1.25, 8.5], [False, True])
    table = np.genfromtxt(path, delimiter=",", names=True)
    assert list(table["code1"]) == [4, 6]
    assert list(table["rms_error_deg"]) == [1.25, 8.5]
    assert list(table["out_of_range"]) == [0, 1]


# three bits

def three_bit_reset(table, codes, offsets):
    """Reset-code S21 at 28 and 39 GHz of dice whose bank offsets the given codes undo, plus planted offsets."""
    path = rfdeck.THREE_BIT
    ideal = np.array([[-90.0 + 45 * state] * len(design.F_TRIM) for state in range(path.states)])
    phases = []
    for die, extra in zip(codes, offsets):
        phase = ideal + extra
        for state in range(path.states):
            for bank in path.banks_of(state):
                phase[state] -= table[bank, die[bank]]
        phases.append(phase)
    return 0.5 * np.exp(1j * np.radians(np.array(phases)))


def three_bit_sweep(frequency, errors):
    """Eight-state S21 on the sweep grid, each die's RMS error planted on state 5 alone."""
    steps = np.exp(-1j * np.radians(90 - 45 * np.arange(8)))[:, None]
    delay = np.exp(-2j * np.pi * frequency * 60e-12)
    found = []
    for error in errors:
        die = steps * delay
        die[5] *= np.exp(1j * np.radians(error * math.sqrt(8)))
        found.append(die)
    return np.array(found)


def test_three_bit_count_in_both_orders(say):
    say("four 3-bit dice: 2.0 and 7.0 deg meet, 7.5 deg misses, and one out of trim range at 1.0 deg is a miss")
    table = trim.read_tables(3)
    codes = [(4, 6, 2, 5, 4, 6), (1, 4, 7, 3, 4, 2), (4, 4, 4, 4, 4, 4), (4, 4, 4, 4, 4, 4)]
    offsets = np.zeros((4, 8, len(design.F_TRIM)))
    offsets[3, 6] = 60.0
    reset = three_bit_reset(table, codes, offsets)
    frequency = yield_bench.sweep_frequencies()
    swept = three_bit_sweep(frequency, [2.0, 7.0, 7.5, 1.0])

    counts = []
    for order in (slice(None), slice(None, None, -1)):
        chosen, residuals, flags = yield_bench.trim_dice(reset[order], table, bits=3)
        assert chosen.shape == (4, 6) and residuals.shape == (4, 2)
        errors = yield_bench.trimmed_errors(frequency, swept[order], bits=3)
        counts.append(yield_bench.tally(errors, flags))
        assert [tuple(row) for row in chosen[order]][:2] == codes[:2]
        assert list(flags[order]) == [False, False, False, True]
        assert errors[order] == pytest.approx([2.0, 7.0, 7.5, 1.0])
    assert counts[0] == counts[1]
    assert (counts[0].dice, counts[0].met, counts[0].out_of_range) == (4, 2, 1)
    assert counts[0].yield_pct == pytest.approx(50.0)


def test_three_bit_shapes_are_checked(say):
    say("four-state S21 refused at three bits, eight-state S21 at two")
    table = trim.read_tables(3)
    with pytest.raises(yield_bench.YieldError, match="8"):
        yield_bench.trim_dice(np.ones((2, 4, 2), dtype=complex), table, bits=3)
    frequency = yield_bench.sweep_frequencies()
    swept = three_bit_sweep(frequency, [1.0])
    with pytest.raises(yield_bench.YieldError, match="4 states"):
        yield_bench.trimmed_errors(frequency, swept)
    with pytest.raises(yield_bench.YieldError, match="8 states"):
        yield_bench.trimmed_errors(frequency, swept[:, :4], bits=3)


def test_three_bit_dice_file_round_trip(tmp_path, say):
    say("3-bit dice file: six codes a die, errors and flags read back as written")
    codes = np.array([[4, 4, 4, 4, 4, 4], [1, 6, 3, 5, 0, 7], [7, 0, 2, 2, 3, 5]])
    path = tmp_path / yield_bench.DICE_FILE
    yield_bench.write_dice(path, codes, [1.25, 8.5, 6.75], [False, True, False])
    table = np.genfromtxt(path, delimiter=",", names=True)
    assert table.dtype.names == ("die", *(f"code{bank}" for bank in range(6)), "rms_error_deg", "out_of_range")
    assert np.array_equal(np.column_stack([table[f"code{bank}"] for bank in range(6)]), codes)
    assert list(table["rms_error_deg"]) == [1.25, 8.5, 6.75]
    assert list(table["out_of_range"]) == [0, 1, 0]
    with pytest.raises(yield_bench.YieldError):
        yield_bench.write_dice(path, codes[:2], [1.25, 8.5, 6.75], [False, True, False])


def make_yield(*arguments):
    if shutil.which("make") is None:
        pytest.fail("make is not installed")
    return subprocess.run(["make", "-n", "--no-print-directory", "yield", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_make_yield_at_three_bits(say):
    say("make yield BITS=3 CORNER=ss_hot YIELD_SEED=4 runs the 3-bit bench into build/yield3")
    dry = make_yield("BITS=3", "CORNER=ss_hot", "YIELD_SEED=4")
    assert dry.returncode == 0, dry.stderr
    assert ("-m cistap.yield_bench --bits 3 --corner 'ss_hot' --seed 4" in dry.stdout
            and "--folder build/yield3/ss_hot --plot" in dry.stdout)
    say("without BITS, and with BITS=2, the 2-bit bench into build/yield")
    for arguments in ((), ("BITS=2",)):
        dry = make_yield("CORNER=ss_hot", *arguments)
        assert dry.returncode == 0, dry.stderr
        assert "--bits 2 --corner 'ss_hot' --seed 1" in dry.stdout and "--folder build/yield/ss_hot " in dry.stdout


@pytest.mark.parametrize("bits", ["4", "1", "x"])
def test_make_yield_refuses_other_bit_counts(bits, say):
    say(f"make yield BITS={bits} stops before anything is built")
    dry = make_yield(f"BITS={bits}")
    assert dry.returncode == 2
    assert f"yield: BITS={bits} is refused; BITS takes 2 or 3" in dry.stderr
    assert dry.stdout.strip() == ""


def planted_sensitivities(folder, header, devices):
    return {device: (1.0 + 0.1 * index, 0.5) for index, device in enumerate(dict.fromkeys(devices))}


def test_three_bit_local_sigmas_cover_the_spdt(monkeypatch, say):
    say("local sigmas of the 3-bit model on the planted cells: every SPDT and stage bank key, sized as planted")
    monkeypatch.setattr(yield_runs, "switch_sensitivities", planted_sensitivities)
    path = model.read_path(3)
    stats = yield_dice.read_kit_statistics(CASES / "kit")
    caps, switches = yield_bench.local_sigmas(path, (CASES / "cells.spice").read_text(), "* tt", stats, "unused")
    keys = path.keys()
    assert sorted(caps) == sorted(key for key in keys if yield_dice.CAP_KEY.match(key))
    assert sorted(switches) == sorted(key for key in keys if yield_dice.SWITCH_KEY.match(key))
    for switch in ("stage.sw_in", "stage.sw_out"):
        assert {f"{switch}.{kind}{throw}" for kind in ("ron", "rsh") for throw in range(2)} <= set(switches)
        assert caps[f"{switch}.cport"] == pytest.approx(0.025 / 5.0)
    assert switches["stage.sw_out.ron1"] != switches["sw_out.ron1"]
    assert switches["stage.sw_in.rsh0"] == switches["stage.sw_out.rsh0"]
    assert caps["stage.bank1.c"] == pytest.approx(0.025 / 2.0 / 2)
    assert caps["stage.bank0.c"] == caps["bank0.c"] and caps["stage.bank1.c"] == caps["bank3.c"]
    spread = yield_dice.build_spread("ss_hot", keys, stats, caps, switches)
    assert len(spread.switches) == len(switches) and len(spread.caps) == len(caps)


def test_three_bit_mos_runs_move_the_spdt(monkeypatch, tmp_path, say):
    say("statistical runs planted 10 % apart: SPDT keys take the SPDT's log ratios, SP4T keys the SP4T's")
    path = model.read_path(3)
    nominal = {"sp4t": {name: 1.0 for name in SP4T_PARAMETERS + ["cport", "rport"]},
               "spdt": {f"{kind}{throw}": 1.0 for kind in ("ron", "con", "coff", "rsh", "csh") for throw in range(2)}}
    nominal["spdt"].update(chub=1.0, cport=1.0, rport=1.0)
    banks = {cell: {"c": [1.0] * 8, "r": [1.0] * 8} for cell in ("trim_bank", "trim_bank_fine")}
    seeds = iter(range(100))

    def switch_run(folder, inputs, cell, throws):
        assert (cell, throws) in (("sp4t", 4), ("spdt", 2))
        factor = 1.1 if cell == "spdt" else 0.9
        return {name: factor for name in nominal[cell]}

    def bank_run(folder, inputs, cells):
        next(seeds)
        return {cell: {"c": [1.2] * 8, "r": [1.0] * 8} for cell in cells}

    monkeypatch.setattr(model, "switch_block_run", switch_run)
    monkeypatch.setattr(model, "bank_block_run", bank_run)
    parameters = model.Parameters(nominal, {}, banks)
    inputs = model.Inputs([], tmp_path / "cells.spice")
    header = ".lib cornerMOSlv.lib mos_tt\n.temp 27\n"
    moved = yield_bench.mos_runs(path, inputs, header, parameters, tmp_path)
    assert next(seeds) == len(yield_runs.STAT_SEEDS)
    assert sorted(moved) == sorted(key for key in path.keys() if yield_dice.MOS_KEY.match(key))
    assert moved["stage.sw_out.ron1"] == pytest.approx([math.log(1.1)] * 8)
    assert moved["sw_in.chub"] == pytest.approx([math.log(0.9)] * 8)
    assert moved["stage.bank1.c"] == pytest.approx([math.log(1.2)] * 8)
