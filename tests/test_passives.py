"""Passive models: their defaults and their includes"""

import re
from pathlib import Path

import pytest

from cistap import blockruns, model, networks, rfdeck

ROOT = Path(__file__).resolve().parents[1]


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



# one definition of each passive model in every deck

MODELS = ("coil", "coil_pair", "rf_line", "tap_wire")
PROJECT_FOLDERS = (ROOT / "circuits", ROOT / "models")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def flattened(text, base, folders=PROJECT_FOLDERS, chain=()):
    """Logical lines of a deck with the includes from the given folders read in.

    A name is looked up beside the including file and then from the root, as
    ngspice does when it runs from the root. Cells and kit files are left out.
    """
    found = []
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() != ".include":
            found.append(line)
            continue
        name = words[1].strip("'\"")
        target = next((candidate for candidate in ((base / name).resolve(), (ROOT / name).resolve())
                       if candidate.parent in folders), None)
        if target is None:
            continue
        if not target.is_file():
            raise FileNotFoundError(f"{target} is included but missing")
        if target in chain:
            raise ValueError(f"{target} includes itself")
        found += flattened(target.read_text(), target.parent, folders, chain + (target,))
    return found


def model_counts(lines):
    """Definitions of each passive model, and the models that an instance uses."""
    defined = {name: 0 for name in MODELS}
    used = set()
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] in defined:
            defined[words[1]] += 1
        elif words[0].startswith("x"):
            cell = [word for word in words[1:] if "=" not in word][-1]
            if cell in defined:
                used.add(cell)
    return defined, used


def written_decks(monkeypatch):
    """Decks that the project's commands write, with sign-off's header and netlist stood in."""
    monkeypatch.setenv("SIGNOFF_HEADER", "/nonexistent/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/nonexistent/cells.spice")
    decks = {f"rfdeck {path.subcircuit}": rfdeck.rf_deck("test", [4] * len(path.banks), "lin 2 28e9 39e9", "t", path)
             for path in (rfdeck.TWO_BIT, rfdeck.STAGE, rfdeck.THREE_BIT)}
    decks["blockruns"] = blockruns._deck("test", blockruns.Inputs([], Path("/nonexistent/cells.spice")), [], [])
    decks["model"] = "\n".join(model.model_lines())
    return decks


def test_planted_double_include_is_counted(tmp_path, say):
    say("a deck that includes the passives itself and again through a file of its own")
    passives = ROOT / "models" / "passives.spice"
    (tmp_path / "inner.spice").write_text(f".include {passives}\n")
    deck = f".include {passives}\n.include inner.spice\nX1 a b coil\n"
    defined, used = model_counts(flattened(deck, tmp_path, (tmp_path, passives.parent)))
    assert defined == {"coil": 2, "coil_pair": 2, "rf_line": 2, "tap_wire": 2} and used == {"coil"}

    say("a deck that uses a line and includes no passives")
    defined, used = model_counts(flattened("X1 a b 0 rf_line len=10\n", tmp_path))
    assert set(defined.values()) == {0} and used == {"rf_line"}

    say("a deck that includes a missing circuit")
    with pytest.raises(FileNotFoundError):
        flattened(".include ../circuits/nothing.spice\n", ROOT / "benches")


@pytest.mark.parametrize("deck", sorted((ROOT / "benches").glob("*.sp")), ids=lambda path: path.name)
def test_bench_defines_each_passive_once(deck, say):
    defined, used = model_counts(flattened(deck.read_text(), deck.parent))
    say(f"{deck.name}: uses {', '.join(sorted(used)) or 'no passive model'}, definitions {defined}")
    allowed = {1} if used else {0, 1}
    assert set(defined.values()) <= allowed, f"{deck.name} defines {defined}"


def test_written_decks_define_each_passive_once(monkeypatch, say):
    for name, text in written_decks(monkeypatch).items():
        defined, used = model_counts(flattened(text, ROOT))
        say(f"{name}: uses {', '.join(sorted(used)) or 'no passive model'}, definitions {defined}")
        assert set(defined.values()) == {1}, f"{name} defines {defined}"
