"""Wide-metal space between two wide lines in the drawn cells

The kit's KLayout deck, which signoff's drc runs, reports rules M1.e and Mn.e
only where one of the two lines is narrow. tests/wide_metal_space.py measures
the case of two wide lines, on every GDS that make layout writes and on copies
of the SP4T's and SPDT's scripts with a port pad planted beside the substrate
ring.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cistap import rfdeck

ROOT = Path(__file__).resolve().parents[1]
LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
COUNT = re.compile(r"(Metal\d) (M1\.e|Mn\.e) pairs (\d+)$")
PAIR = re.compile(r"(Metal\d) (M1\.e|Mn\.e) at (-?\d+\.\d+) (-?\d+\.\d+) space (\d+\.\d+)$")

# planted patch, cell, and the place (um) of the pair it must give on Metal1
PLANTED = (("sp4t_bleed_pad_at_ring.patch", "sp4t", (16.5, 18.1)),
           ("spdt_bleed_pad_at_ring.patch", "spdt", (-18.1, 16.5)))


@pytest.fixture(scope="module")
def measure():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set, so no Python with the klayout module is known")
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        pytest.fail("PDK_ROOT is not set, so the kit's rule table cannot be found")
    table = Path(kit) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    if not table.is_file():
        pytest.fail(f"no rule table at {table}")

    def run(gds):
        if not gds.is_file():
            pytest.fail(f"no GDS at {gds}; make layout writes it")
        done = subprocess.run([python, str(ROOT / "tests/wide_metal_space.py"), str(gds), str(table)],
                              capture_output=True, text=True, timeout=300)
        assert done.returncode == 0, f"wide_metal_space.py exited {done.returncode}:\n{done.stderr[-2000:]}"
        counts, pairs = {}, []
        for line in done.stdout.splitlines():
            if found := COUNT.match(line):
                counts[found[1]] = int(found[3])
            elif found := PAIR.match(line):
                pairs.append((found[1], float(found[3]), float(found[4]), float(found[5])))
            else:
                pytest.fail(f"unparsed line from wide_metal_space.py: {line!r}")
        assert set(counts) == set(LAYERS), f"layers measured: {sorted(counts)}"
        assert sum(counts.values()) == len(pairs), "pair count and pair lines disagree"
        return pairs

    return run


@pytest.mark.parametrize("cell", rfdeck.DRAWN)
def test_drawn_cell_keeps_wide_lines_apart(cell, measure, say):
    pairs = measure(ROOT / "build/layout" / f"{cell}.gds")
    say(f"{cell}: {len(pairs)} pairs of wide lines closer than M1.e or Mn.e")
    assert not pairs, f"{cell}: {pairs}"


@pytest.mark.parametrize("patch, cell, place", PLANTED, ids=[cell for _, cell, _ in PLANTED])
def test_planted_pad_at_the_ring_is_found(patch, cell, place, measure, tmp_path, say):
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build"))
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(ROOT / "tests/faults" / patch)], check=True)
    done = subprocess.run(["make", "-C", str(copy), f"build/layout/{cell}.gds"], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=300)
    assert done.returncode == 0, f"make of the patched {cell} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}"
    pairs = measure(copy / "build/layout" / f"{cell}.gds")
    say(f"{patch}: {pairs}")
    assert any(layer == "Metal1" and abs(x - place[0]) < 0.01 and abs(y - place[1]) < 0.01 and space < 0.22
               for layer, x, y, space in pairs), f"{patch}: no Metal1 pair at {place}"
