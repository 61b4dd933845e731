"""Touchstone input checks of the trim command"""

from pathlib import Path

import numpy as np
import pytest

from cistap import design, touchstone, trim

CASES = Path(__file__).parent / "cases" / "touchstone"


def test_good_die_reads_all_states():
    print("reading the complete die")
    frequency, s = touchstone.read_states(CASES / "die_good.s2p", design.F_TRIM)
    assert s.shape == (4, len(frequency), 2, 2)
    assert touchstone.index_at(frequency, 39e9) == int(np.argmin(np.abs(frequency - 39e9)))


@pytest.mark.parametrize("stem, message", [
    ("die_cutline", "no point within 1 MHz of 39 GHz"),
    ("die_cutmid", "is not a number"),
    ("die_missing", "die_missing_s3.s2p: file is missing"),
    ("die_ports3", "3-port"),
])
def test_damaged_die_fails_with_its_message(stem, message, capsys):
    print(f"checking that {stem} is refused")
    with pytest.raises(touchstone.TouchstoneError, match=message):
        touchstone.read_states(CASES / f"{stem}.s2p", design.F_TRIM)
    assert trim.main([str(CASES / f"{stem}.s2p")]) == 2
    assert stem in capsys.readouterr().err


def test_grid_mismatch_fails(tmp_path):
    print("one state on another grid")
    for state in range(4):
        text = (CASES / f"die_good_s{state}.s2p").read_text()
        if state == 2:
            text = "\n".join(line for line in text.splitlines() if not line.startswith("3.05"))
        (tmp_path / f"die_s{state}.s2p").write_text(text)
    with pytest.raises(touchstone.TouchstoneError, match="grid differs"):
        touchstone.read_states(tmp_path / "die.s2p", design.F_TRIM)


def test_non_finite_value_fails(tmp_path):
    print("a nan in the data")
    text = (CASES / "die_good_s0.s2p").read_text()
    lines = text.splitlines()
    lines[5] = lines[5].rsplit(" ", 1)[0] + " nan"
    path = tmp_path / "bad_s0.s2p"
    path.write_text("\n".join(lines))
    with pytest.raises(touchstone.TouchstoneError, match="not finite"):
        touchstone.read(path)
