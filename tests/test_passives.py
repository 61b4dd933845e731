"""Defaults of the passive models as synthesis reads them"""

import pytest

from cistap import networks


def test_spice_numbers():
    print("SPICE suffixes")
    assert networks.spice_number("0.6p") == pytest.approx(0.6e-12)
    assert networks.spice_number("60m") == pytest.approx(0.06)
    assert networks.spice_number("2meg") == pytest.approx(2e6)
    assert networks.spice_number("30e9") == pytest.approx(30e9)
    with pytest.raises(ValueError):
        networks.spice_number("fast")


def test_defaults_follow_the_model_file(tmp_path):
    print("a tap wire of another inductance per um is read as such")
    path = tmp_path / "passives.spice"
    path.write_text("* models\n.subckt tap_wire a b vss len=30 lpu=1.2p rpu=30m cpu=0.1f\n.ends tap_wire\n")
    assert networks.passive_defaults("tap_wire", path) == pytest.approx(
        {"len": 30.0, "lpu": 1.2e-12, "rpu": 0.03, "cpu": 0.1e-15})
    with pytest.raises(ValueError, match="no .subckt coil"):
        networks.passive_defaults("coil", path)


def test_generated_networks_use_the_same_wire():
    print("synthesis takes 18 pH for 30 um of the committed tap wire")
    assert networks.WIRE_L * 30 == pytest.approx(18e-12)
    assert networks.COIL_Q == 15.0 and networks.COIL_Q_FREQ == 30e9
