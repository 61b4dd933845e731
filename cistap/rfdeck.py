"""ngspice decks on the RF path"""

import argparse
import math
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import touchstone

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ("sp4t", "trim_bank", "trim_bank_fine", "gate_driver")
DRAWN = ("sp4t", "trim_bank", "trim_bank_fine", "gate_driver", "gate_driver_stage", "spdt")
STATES = 4

# typical kit corner, for runs outside sign-off
TYPICAL_HEADER = """\
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd=1.2
"""


@dataclass(frozen=True)
class RfPath:
    """An RF subcircuit with ports rf_in rf_out, its selects, the trim bits tB_0..tB_2 of its banks, vdd, vss.

    Each group is one switch level: its select inputs in order and the bank
    behind each. State s picks select (s // stride) % size in every group,
    the first group counting fastest.
    """
    subcircuit: str
    netlist: str
    leaves: tuple
    groups: tuple

    @property
    def states(self):
        return math.prod(len(selects) for selects, _ in self.groups)

    @property
    def banks(self):
        return tuple(bank for _, banks in self.groups for bank in banks)

    def picks(self, state):
        """Index of the select that state takes in each group."""
        found, stride = [], 1
        for selects, _ in self.groups:
            found.append(state // stride % len(selects))
            stride *= len(selects)
        return found

    def banks_of(self, state):
        return [banks[pick] for (_, banks), pick in zip(self.groups, self.picks(state))]

    def selects_on(self, state):
        return [selects[pick] for (selects, _), pick in zip(self.groups, self.picks(state))]


TWO_BIT = RfPath("cistap_rf", "cistap_rf.spice", LEAVES, ((("sel0", "sel1", "sel2", "sel3"), (0, 1, 2, 3)),))
STAGE = RfPath("stage180_rf", "stage180_rf.spice", ("spdt", "trim_bank", "trim_bank_fine", "gate_driver_stage"),
               ((("sel0", "sel1"), (4, 5)),))
THREE_BIT = RfPath("cistap3_rf", "cistap3_rf.spice", LEAVES + ("spdt", "gate_driver_stage"),
                   (TWO_BIT.groups[0], (("sel180_0", "sel180_1"), (4, 5))))
PATHS = {2: TWO_BIT, 3: THREE_BIT}


def bit_count(text):
    """BITS as typed: 2 or 3."""
    if str(text).strip() not in ("2", "3"):
        raise argparse.ArgumentTypeError(f"BITS={text} is not 2 or 3")
    return int(text)


def signoff_inputs():
    """Header and netlist that sign-off gives a command bench, or None outside sign-off."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        return Path(header), Path(netlist)
    return None


def circuit_lines(path=TWO_BIT, extracted=False):
    """The models and cells, from sign-off where it runs the bench, else the typical corner and the built leaves.

    With extracted, the drawn cells come from build/extracted, as make pex
    writes them, and the others from their schematics.
    """
    given = signoff_inputs()
    if given:
        header, netlist = given
        return [f'.include "{header}"', f'.include "{netlist}"']
    lines = [TYPICAL_HEADER]
    for leaf in path.leaves:
        if extracted and leaf in DRAWN:
            cell = ROOT / "build" / "extracted" / f"{leaf}.spice"
            if not cell.is_file():
                raise FileNotFoundError(f"{cell} is missing (make pex)")
        else:
            cell = ROOT / "build" / "xschem" / f"{leaf}.spice"
            if not cell.is_file():
                raise FileNotFoundError(f"{cell} is missing (make netlists)")
        lines.append(f'.include "{cell}"')
    return lines


def rf_deck(title, codes_by_bank, sweeps, prefix, path=TWO_BIT, extracted=False):
    """A deck that runs .sp of each state with the given codes and writes PREFIX_sK.s2p.

    codes_by_bank holds one code per bank of the path, in the order of
    path.banks. sweeps is the .sp argument text, for example 'lin 2 28e9 39e9'.
    """
    if len(codes_by_bank) != len(path.banks):
        raise ValueError(f"{path.subcircuit} has {len(path.banks)} banks, {len(codes_by_bank)} codes given")
    codes = " ".join(f"code{bank}={code}" for bank, code in zip(path.banks, codes_by_bank))
    # Each trim bit sits on an ideal source at the logic's level. In the macro
    # the logic's cells drive these nets and do not hold the off units' gates
    # at AC ground, so there each code moves the phase further than here.
    bits = []
    for bank in path.banks:
        for bit in range(3):
            level = f"floor(code{bank} / {2 ** bit}) - 2 * floor(code{bank} / {2 ** (bit + 1)}) > 0.5"
            bits.append(f"Vt{bank}_{bit} t{bank}_{bit} 0 {{{level} ? vdd : 0}}")
    selects = []
    for names, _ in path.groups:
        for name in names:
            taking = " || ".join(f"state == {state}" for state in range(path.states) if name in path.selects_on(state))
            selects.append(f"V{name} {name} 0 {{{taking} ? vdd : 0}}")
    loops = []
    for state in range(path.states):
        loops += [f"alterparam state = {state}", "reset", f"sp {sweeps}", "let Rbase = 50",
                  "let S11 = S_1_1", "let S12 = S_1_2", "let S21 = S_2_1", "let S22 = S_2_2",
                  f"wrs2p {prefix}_s{state}.s2p", "destroy all"]
    ports = [name for names, _ in path.groups for name in names]
    ports += [f"t{bank}_{bit}" for bank in path.banks for bit in range(3)]
    return "\n".join([
        f"* {title}",
        *circuit_lines(path, extracted),
        f'.include "{ROOT / "models" / "passives.spice"}"',
        f'.include "{ROOT / "circuits" / path.netlist}"',
        ".param state=0",
        f".param {codes}",
        "Vdd vdd 0 {vdd}",
        *selects,
        *bits,
        "Vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50",
        "Vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50",
        "Xdut rf_in rf_out " + " ".join(ports) + f" vdd 0 {path.subcircuit}",
        ".control", "set num_threads=1", *loops, ".endc", ".end", ""])


def run(deck_text, folder, name):
    """Run one deck in the folder; a failed run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ)
    environment["PDK"] = "ihp-sg13g2"
    if "SPICE_USERINIT_DIR" not in environment:
        init = Path(environment["PDK_ROOT"]) / environment["PDK"] / "libs.tech" / "ngspice" / ".spiceinit"
        shutil.copy(init, folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith("error") or "timestep too small" in line.lower() or "aborted" in line]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck}: {(bad or ['exit code %d' % done.returncode])[0]}")
    if "Transient op started" in log:
        raise RuntimeError(f"{deck}: operating point fell back to a transient one, so a node has no DC path")
    return log


def sweep(folder, name, codes_by_bank, sweeps, path=TWO_BIT, extracted=False):
    """S-matrices of every state, shape (states, points, 2, 2), and the grid."""
    run(rf_deck(f"CISTAP {name}", codes_by_bank, sweeps, name, path, extracted), folder, name)
    return touchstone.read_states(Path(folder) / name, states=path.states)


def table(folder, frequencies, path=TWO_BIT, extracted=False, codes=range(8), workers=1):
    """Phase and gain of S21 per state, code and frequency, shape (states, codes, frequencies).

    Every bank takes the same code in a run, each run in a folder of its own,
    and with more than one worker the runs go side by side.
    """
    # ngspice's lin 2 gives one point, so step 1 GHz and pick the two
    low, high = min(frequencies), max(frequencies)
    points = f"lin {round((high - low) / 1e9) + 1} {low:.6g} {high:.6g}"
    codes = list(codes)
    phases = np.zeros((path.states, len(codes), len(frequencies)))
    gains = np.zeros_like(phases)

    def one(code):
        return sweep(Path(folder) / f"code{code}", f"code{code}", [code] * len(path.banks), points, path, extracted)

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        results = list(pool.map(one, codes))
    for index, (grid, s) in enumerate(results):
        picked = [touchstone.index_at(grid, wanted) for wanted in frequencies]
        phases[:, index, :] = np.angle(s[:, picked, 1, 0], deg=True)
        gains[:, index, :] = 20 * np.log10(np.abs(s[:, picked, 1, 0]))
    return phases, gains
