"""Area estimate of the macro"""

import json

import pytest

from cistap import area


def test_wheeler_known_answer():
    print("two-turn octagon, 100 um outside, 6 um traces, 2 um gap")
    # inner 72 um, average 86 um, fill 28/172
    expected = 2.25 * 4e-7 * 3.141592653589793 * 4 * 86e-6 / (1 + 3.55 * 28 / 172)
    assert area.wheeler_inductance(100.0, 2) == pytest.approx(expected, rel=1e-9)
    assert area.coil_outer_um(expected) == pytest.approx(100.0, abs=1e-6)


def test_every_coil_and_capacitor_counted():
    sources = [(area.ROOT / "circuits" / f"{name}.spice", 1) for name in ("apn_p90", "apn_p45", "apn_0", "apn_m45")]
    sources.append((area.ROOT / "circuits" / "sp4t_matched.spice", 2))
    coils, capacitors = area.passives(sources)
    assert len(coils) == 4 * 3 + 2 * 6
    assert len(capacitors) == 4 * 5
    assert all(10e-12 < henry < 1e-9 for henry in coils)


def test_missing_or_incomplete_reports_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        area.drawn_areas(tmp_path)
    for cell in area.DRAWN:
        (tmp_path / cell).mkdir()
        (tmp_path / cell / "report.json").write_text(json.dumps({"figures": {f"{cell}.area_um2": 100.0}}))
    assert area.drawn_areas(tmp_path) == {cell: 100.0 for cell in area.DRAWN}
    with pytest.raises(FileNotFoundError):
        area.logic_area(tmp_path)
    log = tmp_path / "cistap" / "spec" / "flow" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("cell_count = 64\n")
    with pytest.raises(ValueError):
        area.logic_area(tmp_path)
    log.write_text("cell_count = 64\ncore_area_um2 = 3374.7800\n")
    assert area.logic_area(tmp_path) == 3374.78


def test_three_bit_macro_counts_the_stage():
    print("3-bit macro: the 2-bit parts, two SPDTs with their match, the stage's pair and lines")
    sources = [(area.ROOT / "circuits" / f"{name}.spice", copies) for name, copies in area.THREE_BIT.sources]
    coils, capacitors = area.passives(sources)
    assert len(coils) == 4 * 3 + 2 * 6 + 2 * 3 + 2 * 4
    assert len(capacitors) == 6 * 5
    assert 250e-12 in coils and 95e-12 in coils
    assert area.THREE_BIT.drawn == {"sp4t": 2, "trim_bank": 3, "trim_bank_fine": 3, "gate_driver": 4,
                                    "spdt": 2, "gate_driver_stage": 2}
    assert sum(count * length for count, length in area.THREE_BIT.lines) == 8 * 150 + 4 * 400 + 500


def test_parameter_without_default_fails(tmp_path):
    netlist = tmp_path / "match.spice"
    netlist.write_text(".subckt match a b l0=95p\nXL0 a m coil l={l0} q=15\nXL1 m b coil l={l1} q=15\n.ends\n")
    with pytest.raises(ValueError, match="l1"):
        area.passives([(netlist, 1)])
