"""Layout scripts refuse missing sizes"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Each script that reads its sizes from the environment, with the sizes that
# mk/layout.mk gives one of its cells. A new script is one more line.
SCRIPTS = {
    "layout/trim_bank.tcl": {"BANK_CELL": "trim_bank", "BANK_UNIT_UM": "4.5", "BANK_FINGERS": "10"},
}

CASES = [(script, name, how) for script, sizes in SCRIPTS.items() for name in sizes for how in ("unset", "empty")]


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


@pytest.mark.parametrize("script, name, how", CASES, ids=[f"{Path(s).stem}-{n}-{h}" for s, n, h in CASES])
def test_script_stops_without_a_size(script, name, how, magic_command, tmp_path, say):
    say(f"{script} with {name} {how}")
    environment = {key: value for key, value in os.environ.items() if key not in SCRIPTS[script]}
    environment.update(SCRIPTS[script])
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
