"""Layout scripts refuse missing sizes"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Each cell whose script reads its sizes from the environment, with the
# sizes that mk/layout.mk gives it. A new cell is one more line.
GATE_DRIVER = ("GATE_DRIVER_CELL", "GATE_DRIVER_L_UM", "GATE_DRIVER_MP1_W_UM", "GATE_DRIVER_MP1_FINGERS",
               "GATE_DRIVER_MN1_W_UM", "GATE_DRIVER_MN1_FINGERS", "GATE_DRIVER_MP2_W_UM", "GATE_DRIVER_MP2_FINGERS",
               "GATE_DRIVER_MN2_W_UM", "GATE_DRIVER_MN2_FINGERS")


def driver(*values):
    return dict(zip(GATE_DRIVER, values, strict=True))


CELLS = {
    "trim_bank": ("layout/trim_bank.tcl", {"BANK_CELL": "trim_bank", "BANK_UNIT_UM": "4.5", "BANK_FINGERS": "10"}),
    "spdt": ("layout/spdt.tcl", {"SPDT_SERIES_FINGERS": "19", "SPDT_SHUNT_FINGERS": "5", "SPDT_GATE_RESISTOR_UM": "3", "SPDT_BLEED_UM": "31", "SPDT_CAP_UM": "6.2"}),
    "gate_driver": ("layout/gate_driver.tcl", driver("gate_driver", "0.13", "3", "2", "1.5", "1", "4", "2", "2", "1")),
    "gate_driver_stage": ("layout/gate_driver.tcl", driver("gate_driver_stage", "0.13", "12", "8", "9", "6", "16", "8", "10", "5")),
}

CASES = [(cell, name, how) for cell, (_, sizes) in CELLS.items() for name in sizes for how in ("unset", "empty")]


@pytest.fixture(scope="module")
def magic_command():
    magic = shutil.which("magic")
    if magic is None:
        pytest.fail("magic is not installed, so the layout scripts cannot be checked")
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        pytest.fail("PDK_ROOT is not set, so the kit's magicrc cannot be found")
    rc = Path(kit) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rc.is_file():
        pytest.fail(f"no magicrc at {rc}")
    return [magic, "-dnull", "-noconsole", "-rcfile", str(rc)]


@pytest.mark.parametrize("cell, name, how", CASES, ids=[f"{c}-{n}-{h}" for c, n, h in CASES])
def test_script_stops_without_a_size(cell, name, how, magic_command, tmp_path, say):
    script, sizes = CELLS[cell]
    say(f"{script} for {cell} with {name} {how}")
    environment = {key: value for key, value in os.environ.items() if key not in sizes}
    environment.update(sizes)
    if how == "unset":
        del environment[name]
    else:
        environment[name] = ""

    # run batch Magic in an empty folder, with no input to wait on
    try:
        done = subprocess.run([*magic_command, str(ROOT / script)], cwd=tmp_path, env=environment,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{script} ran past 300 s with {name} {how}")
    output = done.stdout + done.stderr

    written = sorted(path.name for path in tmp_path.rglob("*.gds"))
    say(f"exit {done.returncode}, GDS written: {written or 'none'}")
    assert done.returncode != 0, f"{script} exited 0 with {name} {how}"
    assert name in output, f"{script} did not name {name}:\n{output[-2000:]}"
    assert not written, f"{script} wrote {', '.join(written)} with {name} {how}"
