"""Verilog-A model, its block runs and the model bench's figures"""

import dataclasses
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cistap import blockruns, model, model_bench, rfdeck, touchstone

CASES = Path(__file__).resolve().parent / "cases" / "model"
PLANTED_C = [70e-15 + 6.5e-15 * code + 0.3e-15 * code ** 2 for code in range(8)]
PLANTED_R = [1.5 + 0.25 * code for code in range(8)]
GRID = np.linspace(24.25e9, 43.5e9, 8)

# plain SPICE against the Verilog-A blocks: ports 1 and 2 on the model, 3 and
# 4 on the same elements as coil_pair, coil, R and C. ngspice's .sp slows
# down steeply with the port count, so each block has its own deck.
ELEMENTS = "la1=400p k1=0.45 la2=250p lb2=120p q=15 fq=30e9 ca1=45f cb1=500f ca2a=80f ca2b=90f cb2=110f"
BLOCKS = {
    "apn": ("a1 b1 a2 b2", f"""* APN with the tap wire between ct and Cb1, as on apn_0 and apn_m45
Napn a1 b1 ct1 s1 b21 b21 0 apn_va {ELEMENTS} rcap=1u rbleed=100k cbleed=0
Xw1 ct1 s1 coil l=18p
XLa1 a2 ct2 ct2 mid2 coil_pair l=400p k=0.45
Ca1 a2 mid2 45f
Xw2 ct2 s2 coil l=18p
Cb1 s2 0 500f
XLa2 mid2 b2 coil l=250p
Ca2a mid2 c22 80f
Ca2b c22 b2 90f
XLb2 c22 bb22 coil l=120p
Cb2 bb22 0 110f
Rb2 bb22 0 100k"""),
    "sp4t": ("h1 x11 h2 x21", """* SP4T with throw 1 on, from the hub to the throw
Nsw p1 h1 x10 x11 x12 x13 0 sp4t_va state=1 ron0=19 ron1=21 ron2=23 ron3=25 con0=13f con1=15f con2=17f con3=19f
+ coff0=11f coff1=12f coff2=13f coff3=14f rsh0=30 rsh1=31 rsh2=32 rsh3=33 csh0=24f csh1=25f csh2=26f csh3=27f
+ chub=40f cport=95f rport=20k
Ch h2 0 40f
Ron h2 x21 21
Con h2 x21 15f
Csh1 x21 0 25f
Coff0 h2 x20 11f
Rsh0 x20 0 30
Csh0 x20 0 24f
Coff2 h2 x22 13f
Rsh2 x22 0 32
Csh2 x22 0 26f
Coff3 h2 x23 14f
Rsh3 x23 0 33
Csh3 x23 0 27f"""),
    "spdt": ("h1 x10 h2 x20", """* SPDT with throw 0 on, from the hub to the throw
Nsw p1 h1 x10 x11 0 spdt_va state=0 ron0=13 ron1=17 con0=22f con1=25f coff0=20f coff1=23f
+ rsh0=50 rsh1=56 csh0=25f csh1=28f chub=32f cport=65f rport=27k
Ch h2 0 32f
Ron h2 x20 13
Con h2 x20 22f
Csh0 x20 0 25f
Coff1 h2 x21 23f
Rsh1 x21 0 56
Csh1 x21 0 28f"""),
    "bank": ("k1 kt1 k2 kt2", """* bank at code 5 across a 10 Ohm through path
Rk1 k1 kt1 10
Nbank kt1 0 bank_va code=5 c0=1p c1=1p c2=1p c3=1p c4=1p c5=150f c6=1p c7=1p r0=1 r1=1 r2=1 r3=1 r4=1 r5=3 r6=1 r7=1
Rk2 k2 kt2 10
Rbank kt2 kx2 3
Cbank kx2 0 150f"""),
}


def compare_deck(block, text=None):
    nodes, body = BLOCKS[block]
    ports = [f"V{index} {node} 0 dc 0 ac 1 portnum {index} z0 50" for index, node in enumerate(nodes.split(), 1)]
    return "\n".join([
        f"* {block} on the Verilog-A model and as plain elements",
        ".subckt cparasitic plus minus c=0", "C1 plus minus {c}", ".ends cparasitic",
        f'.include "{model.PASSIVES}"', *model.model_lines()[1:], text or body, *ports,
        ".control", *model.control_head(), "sp lin 5 24e9 44e9", "set wr_singlescale", "set wr_vecnames",
        "wrdata compare.txt S_2_1 S_4_3", "quit", ".endc", ".end", ""])


def compare(folder, block, text=None):
    rfdeck.run(compare_deck(block, text), folder, "compare")
    table = blockruns.read_table(Path(folder) / "compare.txt", ["S_2_1", "S_4_3"], 5)
    return table["S_2_1"], table["S_4_3"]


@pytest.fixture(scope="module", autouse=True)
def compiled(tmp_path_factory):
    """The Verilog-A files compiled afresh by OpenVAF, so the tests see the sources as they are."""
    folder = tmp_path_factory.mktemp("osdi")
    for stem, _, _ in model.VERILOG_A:
        print(f"compiling models/{stem}.va")
        source = model.ROOT / "models" / f"{stem}.va"
        done = subprocess.run(["openvaf", str(source), "-o", str(folder / f"{stem}.osdi")],
                              capture_output=True, text=True, timeout=120)
        assert done.returncode == 0, done.stdout + done.stderr
    saved = model.OSDI_DIR
    model.OSDI_DIR = folder
    yield folder
    model.OSDI_DIR = saved


def typical_parameters(header):
    """Block-run parameters near the drawn cells at tt, for runs that need no block run."""
    sp4t = {"chub": 39.5e-15, "cport": 96.6e-15, "rport": 20.7e3}
    for throw in range(4):
        sp4t.update({f"ron{throw}": 21.7, f"con{throw}": 14.4e-15, f"coff{throw}": 12.8e-15,
                     f"rsh{throw}": 32.4, f"csh{throw}": 25.1e-15})
    spdt = {"chub": 32.2e-15, "cport": 65.5e-15, "rport": 27.7e3}
    for throw in range(2):
        spdt.update({f"ron{throw}": 13.7, f"con{throw}": 22.7e-15, f"coff{throw}": 20.1e-15,
                     f"rsh{throw}": 51.8, f"csh{throw}": 25.6e-15})
    passives = {"cmim_area": 1.5e-15, "cmim_edge": 40e-18, "cmim_series": 0.055, "bleed_r": 36.9e3,
                "bleed_c": 1.5e-15}
    banks = {"trim_bank": {"c": [120e-15 + 15e-15 * code for code in range(8)], "r": [1.9] * 8},
             "trim_bank_fine": {"c": [69e-15 + 6.9e-15 * code for code in range(8)], "r": [2.9] * 8}}
    return blockruns.Parameters({"sp4t": sp4t, "spdt": spdt}, passives, banks, header)


def test_verilog_a_blocks_match_plain_spice(tmp_path):
    print("APN sections, SP4T, SPDT and bank on the Verilog-A model and as plain elements")
    for block in BLOCKS:
        va, plain = compare(tmp_path / block, block)
        phase = np.degrees(np.angle(va / plain))
        gain = 20 * np.log10(np.abs(va / plain))
        print(f"{block}: worst {np.max(np.abs(phase)):.2e} deg, {np.max(np.abs(gain)):.2e} dB")
        assert np.max(np.abs(phase)) < 0.01 and np.max(np.abs(gain)) < 0.001
        # the block must move S21 far more than the tolerance, so a factor of 2 shows
        assert np.min(np.abs(plain - 1)) > 0.05


def test_coupling_sign_reaches_the_response(tmp_path):
    print("the APN with its coupling negated differs by degrees")
    text = BLOCKS["apn"][1].replace("apn_va la1=400p k1=0.45", "apn_va la1=400p k1=-0.45")
    va, plain = compare(tmp_path, "apn", text)
    assert np.max(np.abs(np.degrees(np.angle(va / plain)))) > 5


def test_planted_bank_comes_back():
    print("trim_bank case: planted capacitance and resistance per code, wire taken off")
    found = blockruns.bank_parameters(*blockruns.read_bank(CASES / "good", "trim_bank"))
    assert found["c"] == pytest.approx(PLANTED_C, rel=1e-6)
    assert found["r"] == pytest.approx(PLANTED_R, rel=1e-6)


def test_planted_cmim_and_bleed_come_back():
    print("passives case: cap_cmim per area and edge, series resistance, bleed")
    frequency, cmim, bleed = blockruns.read_passives(CASES / "good", 1)
    found = blockruns.passives_parameters(frequency, cmim, bleed[0])
    assert found["cmim_area"] == pytest.approx(1.62e-15, rel=1e-5)
    assert found["cmim_edge"] == pytest.approx(37e-18, rel=1e-4)
    assert found["cmim_series"] == pytest.approx(0.06, rel=1e-5)
    assert found["bleed_r"] == pytest.approx(91e3, rel=1e-5)
    assert found["bleed_c"] == pytest.approx(1.8e-15, rel=1e-5)


# SPDT stand-in of tests/cases/model/spdt_standin.spice
STANDIN = {"ron0": 12.0, "con0": 22e-15, "coff0": 20e-15, "rsh0": 50.0, "csh0": 25e-15,
           "ron1": 15.0, "con1": 24e-15, "coff1": 21e-15, "rsh1": 55.0, "csh1": 27e-15,
           "chub": 32e-15, "cport": 65e-15, "rport": 27e3}


@pytest.fixture(scope="module")
def standin_run(tmp_path_factory):
    """Switch block run of the SPDT stand-in, its folder and parameters."""
    folder = tmp_path_factory.mktemp("standin")
    inputs = blockruns.Inputs([".param vdd=1.2"], CASES / "spdt_standin.spice")
    return folder, blockruns.switch_block_run(folder, inputs, "spdt", 2)


def test_standin_spdt_comes_back(standin_run):
    print("SPDT stand-in of plain elements: each throw's own values from the switch block run")
    _, found = standin_run
    # the stand-in's switches add 1 mOhm to ron and rsh and 2e-5 of con
    assert found == pytest.approx(STANDIN, rel=1e-4)


def test_missing_or_garbled_switch_run_fails(standin_run, tmp_path):
    print("missing and cut switch block-run outputs")
    folder, _ = standin_run
    with pytest.raises(blockruns.BlockRunError, match="missing"):
        blockruns.read_switch(tmp_path, "spdt", 2)
    for state in range(2):
        text = (folder / f"spdt_state{state}.txt").read_text()
        (tmp_path / f"spdt_state{state}.txt").write_text(text)
    lines = text.splitlines()
    (tmp_path / "spdt_state1.txt").write_text("\n".join(lines[:3] + [lines[3][:40]] + lines[4:]) + "\n")
    with pytest.raises(blockruns.BlockRunError, match="cut"):
        blockruns.read_switch(tmp_path, "spdt", 2)
    with pytest.raises(blockruns.BlockRunError, match="no column"):
        blockruns.read_switch(folder, "spdt", 3)


def synthetic_sp4t(values):
    """Node admittance of a lumped SP4T for each throw on."""
    omega = 2 * np.pi * GRID
    matrices = []
    for state in range(4):
        y = np.zeros((GRID.size, 6, 6), dtype=complex)

        def branch(a, b, admittance):
            for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if row is not None and column is not None:
                    y[:, row, column] += sign * admittance

        branch(0, None, 1 / values["rport"] + 1j * omega * values["cport"])
        branch(1, None, 1j * omega * values["chub"])
        for throw in range(4):
            node = 2 + throw
            if throw == state:
                branch(1, node, 1 / values[f"ron{throw}"] + 1j * omega * values[f"con{throw}"])
                branch(node, None, 1j * omega * values[f"csh{throw}"])
            else:
                branch(1, node, 1j * omega * values[f"coff{throw}"])
                branch(node, None, 1 / values[f"rsh{throw}"] + 1j * omega * values[f"csh{throw}"])
        matrices.append(y)
    return np.array(matrices)


def test_sp4t_parameters_per_throw():
    print("SP4T admittances of unequal throws give each throw's own values")
    values = {"rport": 20e3, "cport": 96e-15, "chub": 39e-15}
    for throw in range(4):
        values.update({f"ron{throw}": 18.0 + throw, f"con{throw}": (13 + throw) * 1e-15,
                       f"coff{throw}": (11 + 0.5 * throw) * 1e-15, f"rsh{throw}": 30.0 + 2 * throw,
                       f"csh{throw}": (24 + throw) * 1e-15})
    found = blockruns.switch_parameters(GRID, synthetic_sp4t(values))
    assert found == pytest.approx(values, rel=1e-9)


def test_missing_or_garbled_output_fails(tmp_path):
    print("missing, cut and renamed block-run outputs")
    with pytest.raises(blockruns.BlockRunError, match="missing"):
        blockruns.read_bank(tmp_path, "trim_bank")
    with pytest.raises(blockruns.BlockRunError, match="cut"):
        blockruns.read_bank(CASES / "cut", "trim_bank")
    with pytest.raises(blockruns.BlockRunError, match="no column vtrim_bank_c5"):
        blockruns.read_bank(CASES / "renamed", "trim_bank")
    text = (CASES / "good" / "trim_bank.txt").read_text().splitlines()
    text[3] = text[3].replace(text[3].split()[4], "nan", 1)
    (tmp_path / "trim_bank.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(blockruns.BlockRunError, match="not finite"):
        blockruns.read_bank(tmp_path, "trim_bank")


def test_cut_raw_file_fails(tmp_path):
    print("a binary raw file cut short")
    header = ("Title: * cut\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 3\n"
              "Variables:\n\t0\tfrequency\tfrequency\n\t1\tv(a)\tvoltage\nBinary:\n")
    (tmp_path / "cut.raw").write_bytes(header.encode() + np.zeros(10).tobytes())
    with pytest.raises(model.ModelError, match="cut"):
        model.read_raw(tmp_path / "cut.raw")
    (tmp_path / "whole.raw").write_bytes(header.encode() + np.arange(12, dtype="<f8").tobytes())
    assert model.read_raw(tmp_path / "whole.raw")["v(a)"][2] == pytest.approx(10 + 11j)


def test_missing_compiled_model_fails(tmp_path):
    print("no .osdi in the folder")
    with pytest.raises(model.ModelError, match="make model"):
        model.osdi_files(tmp_path)


def test_phase_deviation_worst_in_both_orders():
    print("unequal deviations, the worst found wherever it sits and whichever side it is on")
    base = np.exp(-1j * np.radians(np.array([[[0, 0], [45, 40], [90, 85], [135, 130]]] * 3)))
    moved = base.copy()
    moved[1, 2, 1] *= np.exp(1j * np.radians(2.5))
    moved[2, 3, 0] *= np.exp(-1j * np.radians(1.0))
    assert model_bench.phase_deviation(moved, base) == (pytest.approx(2.5), (1, 2, 1))
    assert model_bench.phase_deviation(base, moved) == (pytest.approx(2.5), (1, 2, 1))
    # a move of the reference state shows in every other state
    shifted = base.copy()
    shifted[0, 0, 0] *= np.exp(1j * np.radians(1.5))
    assert model_bench.phase_deviation(shifted, base)[0] == pytest.approx(1.5)
    # state 3 at +179 deg on one side and -179 deg on the other is 2 deg apart
    wrapped, reference = base.copy(), base.copy()
    wrapped[:, 3, :] = base[:, 0, :] * np.exp(1j * np.radians(179.0))
    reference[:, 3, :] = base[:, 0, :] * np.exp(-1j * np.radians(179.0))
    assert model_bench.phase_deviation(wrapped, reference)[0] == pytest.approx(2.0)
    with pytest.raises(ValueError):
        model_bench.phase_deviation(base, base[:, :, :1])


def test_bank_error_worst_of_both_sizes():
    print("code-4 error of the bank on each network, larger on either size")
    parameters = typical_parameters([])
    path = model.read_path()
    absorbed = model_bench.design.BANK_CELL_CODE4_FF
    for cell, other in (("trim_bank", "trim_bank_fine"), ("trim_bank_fine", "trim_bank")):
        parameters.banks[cell]["c"][4] = absorbed[cell] * 0.9e-15
        parameters.banks[other]["c"][4] = absorbed[other] * 1.02e-15
        errors = model_bench.bank_code4_error(parameters, path)
        for network, bank in path.tapped():
            assert errors[network.name] == pytest.approx(-10.0 if bank.cell == cell else 2.0)


def test_bank_error_judged_per_network():
    print("the stage's two bank sizes swapped: each tap misses what its network absorbed")
    parameters = typical_parameters([])
    for cell, absorbed in model_bench.design.BANK_CELL_CODE4_FF.items():
        parameters.banks[cell]["c"][4] = absorbed * 1e-15
    path = model.read_path(3)
    assert max(map(abs, model_bench.bank_code4_error(parameters, path).values())) == pytest.approx(0.0, abs=1e-9)
    stage = path.levels[1]
    cells = [bank.cell for bank in stage.banks]
    stage.banks = [dataclasses.replace(bank, cell=cell) for bank, cell in zip(stage.banks, reversed(cells))]
    errors = model_bench.bank_code4_error(parameters, path)
    assert errors["apn180_p135"] == pytest.approx(100 * (96.5 / 179.3 - 1))
    assert errors["apn180_ref"] == pytest.approx(100 * (179.3 / 96.5 - 1))
    assert errors["apn_p90"] == pytest.approx(0.0, abs=1e-9)


def test_keys_and_factors():
    print("die keys name every element, and a factor lands on its element alone")
    keys = model.element_keys()
    for key in ("sw_in.ron3", "sw_out.coff0", "sw_in.lt2", "sw_out.l0", "apn_m45.cb1", "apn_p90.la1", "bank2.c"):
        assert key in keys
    parameters = typical_parameters([])
    plain = model.path_subckt("die", parameters)
    doubled = model.path_subckt("die", parameters, factors={"apn_m45.cb1": 2.0, "bank3.c": 1.1})
    changed = [(a, b) for a, b in zip(plain.splitlines(), doubled.splitlines()) if a != b]
    assert len(changed) == 2
    assert "cb1=" in changed[0][0] and "c0=" in changed[1][0]
    cb1 = [float(word.split("=")[1]) for line in changed[0] for word in line.split() if word.startswith("cb1=")]
    assert cb1[1] == pytest.approx(2 * cb1[0], rel=1e-6)
    with pytest.raises(ValueError, match="unknown"):
        model.path_subckt("die", parameters, factors={"apn_m45.cb3": 1.0})
    with pytest.raises(ValueError, match="positive"):
        model.path_subckt("die", parameters, factors={"apn_m45.cb1": -1.0})


def test_keys_by_bit_count():
    print("die keys: the 2-bit ones as recorded, every 3-bit one unique, the stage's apart")
    recorded = (CASES / "two_bit_keys.txt").read_text().split()
    two, three = model.element_keys(2), model.element_keys(3)
    assert two == recorded
    assert len(set(three)) == len(three)
    stage = [key for key in three if key not in two]
    assert len(stage) == len(three) - len(two)
    assert stage and all(key.startswith("stage.") for key in stage)
    for key in ("stage.sw_in.ron1", "stage.sw_out.lt0", "stage.apn180_p135.cb2", "stage.apn180_ref.la1",
                "stage.bank1.c"):
        assert key in stage


def test_three_bit_netlist_by_level():
    print("3-bit model: a subcircuit a level, joined by the interstage line, factors on their own level")
    parameters = typical_parameters([])
    plain = model.path_subckt("die", parameters, model.read_path(3))
    assert ".subckt die_fine rf_in rf_out vss state=0 code0=4 code1=4 code2=4 code3=4" in plain
    assert ".subckt die_stage rf_in rf_out vss state=0 code4=4 code5=4" in plain
    assert "Xline_mid mid_a mid_b vss rf_line len=500" in plain
    moved = model.path_subckt("die", parameters, model.read_path(3), factors={"stage.bank0.c": 1.1, "bank0.c": 0.9})
    lines = plain.splitlines()
    changed = [index for index, (a, b) in enumerate(zip(lines, moved.splitlines())) if a != b]
    stage_start = lines.index(".subckt die_stage rf_in rf_out vss state=0 code4=4 code5=4")
    assert [index > stage_start for index in changed] == [False, True]
    assert all(lines[index].startswith("+ c0=") for index in changed)


def test_even_grid():
    print("frequency grids as one .ac sweep")
    assert model.even_grid([28e9, 39e9]) == ("lin 3 28000000000 39000000000", [0, 2])
    sweep, picked = model.even_grid(np.arange(24.25e9, 43.51e9, 0.25e9))
    assert sweep == "lin 78 24250000000 43500000000" and picked[-1] == 77
    assert model.even_grid([28e9, 30e9, 39e9]) == ("lin 12 28000000000 39000000000", [0, 2, 11])
    with pytest.raises(ValueError):
        model.even_grid([39e9, 28e9])


def test_dice_match_the_model_sp(tmp_path):
    print("one die through the dice decks against the model's .sp at codes 4 and 7")
    parameters = typical_parameters([".lib cornerCAP.lib cap_typ"])
    grid, s = model.sweep_model(parameters, tmp_path / "sp", (4, 7), "lin 12 28e9 39e9")
    picked = [touchstone.index_at(grid, value) for value in (28e9, 39e9)]
    dice = model.dice_sparams(parameters, [{}, {"apn_p45.cb2": 1.3}], [[4] * 4, [7] * 4], (28e9, 39e9),
                              tmp_path / "dice")
    for name, row, column in (("S21", 1, 0), ("S11", 0, 0), ("S22", 1, 1)):
        assert dice[name][0] == pytest.approx(s[0][:, picked, row, column], abs=1e-6)
    # The second die runs at code 7 with a capacitor of state 1 moved. The
    # other states see that network only through an off throw.
    moved = np.abs(np.angle(dice["S21"][1] / s[1][:, picked, 1, 0], deg=True))
    assert np.max(moved[[0, 2, 3]]) < 0.05 and np.min(moved[1]) > 0.5


def test_three_bit_dice_match_the_model_sp(tmp_path):
    print("3-bit: one die through the dice decks against the model's .sp at code 4, the stage's bank moved on another")
    parameters = typical_parameters([".lib cornerCAP.lib cap_typ"])
    grid, s = model.sweep_model(parameters, tmp_path / "sp", (4,), "lin 12 28e9 39e9", bits=3)
    picked = [touchstone.index_at(grid, value) for value in (28e9, 39e9)]
    dice = model.dice_sparams(parameters, [{}, {"stage.apn180_ref.cb1": 1.3}], [4] * 6, (28e9, 39e9),
                              tmp_path / "dice", bits=3)
    assert dice["S21"].shape == (2, 8, 2)
    for name, row, column in (("S21", 1, 0), ("S11", 0, 0), ("S22", 1, 1)):
        assert dice[name][0] == pytest.approx(s[0][:, picked, row, column], abs=1e-6)
    # States 4 to 7 take the stage's path 1, the reference network. The
    # others see it through the SPDT's off throws, about 0.1 deg.
    moved = np.abs(np.angle(dice["S21"][1] / s[0][:, picked, 1, 0], deg=True))
    print(f"moved by {np.max(moved[:4]):.3f} deg off the path and {np.min(moved[4:]):.3f} deg on it")
    assert np.max(moved[:4]) < 0.3 and np.min(moved[4:]) > 1.0
