"""Stage gate driver sweep: sizes, decks, figures and the pick"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "gate_driver_sweep"

spec = importlib.util.spec_from_file_location("gate_driver_sweep", ROOT / "benches" / "gate_driver_sweep.py")
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)


def test_size_netlist_and_width(say):
    say("6 and 9 fingers of 1.5 um, then 7 and 14 fingers of 2 um")
    size = sweep.ratio_size(6, 7, 1.5, 2.0)
    assert size == sweep.Size(6, 9, 7, 14)
    assert size.width_um == pytest.approx(1.5 * 15 + 2.0 * 21)
    lines = size.netlist().splitlines()
    assert ".subckt gate_driver_stage in on off vdd vss" in lines
    assert "XMP1 off in vdd vdd sg13_lv_pmos w=13.5u l=0.13u ng=9 m=1" in lines
    assert "XMN1 off in vss vss sg13_lv_nmos w=9u l=0.13u ng=6 m=1" in lines
    assert "XMP2 on off vdd vdd sg13_lv_pmos w=28u l=0.13u ng=14 m=1" in lines
    assert "XMN2 on off vss vss sg13_lv_nmos w=14u l=0.13u ng=7 m=1" in lines


def test_gate_driver_size_is_the_base(say):
    say("one nMOS finger at a ratio of 2 is gate_driver as drawn")
    size = sweep.ratio_size(1, 1)
    assert (size.first_p, size.second_p) == (2, 2)
    assert "XMP1 off in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 m=1" in size.netlist()
    assert "XMN2 on off vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1" in size.netlist()


def test_deck_takes_the_size_load_and_corner(tmp_path, say):
    say("the stage bench at ss_hot with a candidate driver and a copied load")
    entry = sweep.corners()["ss_hot"]
    text = sweep.deck(sweep.BENCH.read_text(), tmp_path / "driver.spice", tmp_path / "load.spice", entry)
    lines = text.splitlines()
    assert f".include {tmp_path / 'driver.spice'}" in lines
    assert f".include {tmp_path / 'load.spice'}" in lines
    assert f".include {ROOT / 'benches' / 'gate_driver.inc'}" in lines
    assert ".lib cornerMOSlv.lib mos_ss" in lines and ".temp 85" in lines and ".param vdd=1.08" in lines
    assert ".lib cornerMOSlv.lib mos_tt" not in lines and ".param vdd=1.2" not in lines

    say("a bench that no longer includes the driver netlist")
    bench = sweep.BENCH.read_text().replace(sweep.CELL_INCLUDE, "build/xschem/other.spice")
    with pytest.raises(ValueError):
        sweep.deck(bench, tmp_path / "driver.spice", tmp_path / "load.spice", entry)


def test_reads_the_printed_figures(say):
    figures = sweep.read_figures((CASES / "clean.txt").read_text())
    say(f"clean log: {figures['gate_driver_delay_ns']} ns, decoder {figures['decoder_delay_ps']} ps")
    assert figures["gate_driver_delay_ns"] == pytest.approx(0.266512)
    assert figures["gate_driver_on_delay_ps"] == pytest.approx(266.512)
    assert figures["decoder_delay_ps"] == pytest.approx(139.759)
    assert figures["gate_driver_static_na"] == pytest.approx(0.876922)


@pytest.mark.parametrize("case", ["garbled", "missing", "twice", "not_finite"])
def test_refuses_a_bad_log(case, say):
    say(f"{case} log")
    with pytest.raises(ValueError):
        sweep.read_figures((CASES / f"{case}.txt").read_text())


def test_worst_corner_in_both_orders(say):
    size = sweep.ratio_size(5, 6)
    for first, second in ((0.25, 0.28), (0.28, 0.25)):
        say(f"ss_hot {first} ns, ss_cold {second} ns")
        results = {(size, "ss_hot"): {"gate_driver_delay_ns": first},
                   (size, "ss_cold"): {"gate_driver_delay_ns": second}}
        assert sweep.worst(results, size, ["ss_hot", "ss_cold"]) == 0.28


def test_pick_is_the_smallest_within_the_target(say):
    small, large = sweep.ratio_size(5, 5), sweep.ratio_size(7, 7)
    for order in ([small, large], [large, small]):
        say(f"both within 0.27 ns, listed {', '.join(size.name for size in order)}")
        assert sweep.smallest_meeting(order, {small: 0.268, large: 0.250}, 0.27) == small

        say("the small one 0.272 ns")
        assert sweep.smallest_meeting(order, {small: 0.272, large: 0.250}, 0.27) == large

        say("neither within 0.27 ns")
        assert sweep.smallest_meeting(order, {small: 0.272, large: 0.280}, 0.27) is None

    say("equal widths: the faster")
    wide_p, wide_n = sweep.Size(5, 10, 6, 12), sweep.Size(6, 9, 6, 12)
    assert wide_p.width_um == wide_n.width_um
    assert sweep.smallest_meeting([wide_p, wide_n], {wide_p: 0.26, wide_n: 0.25}, 0.27) == wide_n
    assert sweep.smallest_meeting([wide_n, wide_p], {wide_p: 0.25, wide_n: 0.26}, 0.27) == wide_p
