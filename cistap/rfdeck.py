"""ngspice decks on the RF path"""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import touchstone

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ("sp4t", "trim_bank", "trim_bank_fine", "gate_driver")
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


def signoff_inputs():
    """Header and netlist that sign-off gives a command bench, or None outside sign-off."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        return Path(header), Path(netlist)
    return None


def circuit_lines():
    """The models and cells, from sign-off where it runs the bench, else the typical corner and the built leaves."""
    given = signoff_inputs()
    if given:
        header, netlist = given
        return [f'.include "{header}"', f'.include "{netlist}"']
    lines = [TYPICAL_HEADER]
    for leaf in LEAVES:
        path = ROOT / "build" / "xschem" / f"{leaf}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing (make netlists)")
        lines.append(f'.include "{path}"')
    return lines


def rf_deck(title, codes_by_state, sweeps, prefix):
    """A deck that runs .sp of each state with the given codes and writes PREFIX_sK.s2p.

    sweeps is the .sp argument text, for example 'lin 2 28e9 39e9'.
    """
    codes = " ".join(f"code{state}={code}" for state, code in enumerate(codes_by_state))
    bits = []
    for state in range(STATES):
        for bit in range(3):
            bits.append(f"Vt{state}_{bit} t{state}_{bit} 0 "
                        f"{{floor(code{state} / {2 ** bit}) - 2 * floor(code{state} / {2 ** (bit + 1)}) > 0.5 ? vdd : 0}}")
    selects = [f"Vsel{state} sel{state} 0 {{state == {state} ? vdd : 0}}" for state in range(STATES)]
    loops = []
    for state in range(STATES):
        loops += [f"alterparam state = {state}", "reset", f"sp {sweeps}", "let Rbase = 50",
                  "let S11 = S_1_1", "let S12 = S_1_2", "let S21 = S_2_1", "let S22 = S_2_2",
                  f"wrs2p {prefix}_s{state}.s2p", "destroy all"]
    return "\n".join([
        f"* {title}",
        *circuit_lines(),
        f'.include "{ROOT / "circuits" / "cistap_rf.spice"}"',
        ".param state=0",
        f".param {codes}",
        "Vdd vdd 0 {vdd}",
        *selects,
        *bits,
        "Vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50",
        "Vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50",
        "Xdut rf_in rf_out sel0 sel1 sel2 sel3 " + " ".join(f"t{s}_{b}" for s in range(STATES) for b in range(3))
        + " vdd 0 cistap_rf",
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


def sweep(folder, name, codes_by_state, sweeps):
    """S-matrices of the four states, shape (states, points, 2, 2), and the grid."""
    run(rf_deck(f"CISTAP {name}", codes_by_state, sweeps, name), folder, name)
    return touchstone.read_states(Path(folder) / name)


def table(folder, frequencies):
    """Phase of S21 per state, code and frequency, shape (states, codes, frequencies)."""
    # ngspice's lin 2 gives one point, so step 1 GHz and pick the two
    low, high = min(frequencies), max(frequencies)
    points = f"lin {round((high - low) / 1e9) + 1} {low:.6g} {high:.6g}"
    phases = np.zeros((STATES, 8, len(frequencies)))
    gains = np.zeros_like(phases)
    for code in range(8):
        grid, s = sweep(folder, f"code{code}", [code] * STATES, points)
        picked = [touchstone.index_at(grid, wanted) for wanted in frequencies]
        phases[:, code, :] = np.angle(s[:, picked, 1, 0], deg=True)
        gains[:, code, :] = 20 * np.log10(np.abs(s[:, picked, 1, 0]))
    return phases, gains
