"""Model bench: block runs, then the whole path on the model and on the transistors"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import design, figures, model, rfdeck, touchstone
from .blockruns import BlockRunError

CODES = (0, 4, 7)

# 1 GHz steps, since ngspice's lin 2 gives one point
SWEEP = f"lin 12 {design.F_TRIM[0]:.6g} {design.F_TRIM[1]:.6g}"

# The 3-bit runs at code 4 span 10 to 60 GHz, which the datasheet's curves
# are drawn from. Codes 0 and 7 need only the trim frequencies, and lin 3
# holds both ends.
WIDE_SWEEP = "lin 51 10e9 60e9"
ENDS_SWEEP = f"lin 3 {design.F_TRIM[0]:.6g} {design.F_TRIM[1]:.6g}"

# sweep of the model, and of the transistors at each code
SWEEPS = {2: (SWEEP, {code: SWEEP for code in CODES}),
          3: (WIDE_SWEEP, {0: ENDS_SWEEP, 4: WIDE_SWEEP, 7: ENDS_SWEEP})}


def relative_phases(s21):
    """Phase of each state against state 0, deg, for S21 of shape (codes, states, points)."""
    s21 = np.asarray(s21)
    return figures.wrap(np.angle(s21 / s21[:, :1, :], deg=True))


def phase_deviation(model_s21, transistor_s21):
    """Worst |relative phase on the model minus on the transistors|, deg, and where it is.

    Both arrays hold S21 of shape (codes, states, points).
    """
    model_s21, transistor_s21 = np.asarray(model_s21), np.asarray(transistor_s21)
    if model_s21.shape != transistor_s21.shape or model_s21.ndim != 3:
        raise ValueError(f"model {model_s21.shape} and transistors {transistor_s21.shape} differ")
    for name, values in (("model", model_s21), ("transistors", transistor_s21)):
        if not np.all(np.isfinite(values)) or np.any(values == 0):
            raise ValueError(f"{name}: S21 holds a zero or a value that is not finite")
    deviation = np.abs(figures.wrap(relative_phases(model_s21) - relative_phases(transistor_s21)))
    worst = np.unravel_index(int(np.argmax(deviation)), deviation.shape)
    return float(deviation[worst]), tuple(int(index) for index in worst)


def bank_code4_error(parameters, path):
    """Code-4 capacitance of the bank on each network's tap against what synthesis absorbed there, in percent.

    The bank is judged on the network whose tap capacitor absorbed it, so a
    bank cell placed on the wrong network shows.
    """
    absorbed = {**design.BANK_CODE4_FF, **design.STAGE_BANK_CODE4_FF}
    errors = {}
    for network, bank in path.tapped():
        if bank.cell not in parameters.banks:
            raise BlockRunError(f"no block run of {bank.cell}")
        if network.name not in absorbed:
            raise model.ModelError(f"{network.name}: synthesis absorbed no bank there")
        found = parameters.banks[bank.cell]["c"][4] * 1e15
        errors[network.name] = 100.0 * (found - absorbed[network.name]) / absorbed[network.name]
    return errors


def local_setup(folder, corner, bits=2):
    """Inputs for a run outside sign-off, shared with the transistor decks."""
    inputs = model.local_inputs(folder, corner, bits=bits)
    header = folder / "header.spice"
    header.write_text("\n".join(inputs.header) + "\n")

    # hand the transistor decks the same files, which rfdeck reads from the environment
    os.environ["SIGNOFF_HEADER"] = str(header)
    os.environ["SIGNOFF_NETLIST"] = str(inputs.netlist)
    return inputs


def main(argv=None):
    parser = argparse.ArgumentParser(description="model parameters from block runs, model against transistors")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/model_bench"))
    parser.add_argument("--corner", default="tt", help="corner outside sign-off (tt, ss, ff or a named corner)")
    parser.add_argument("--bits", type=rfdeck.bit_count, default=2, help="2 or 3")
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    circuit = rfdeck.PATHS[args.bits]
    model_sweep, transistor_sweeps = SWEEPS[args.bits]

    inputs = model.signoff_inputs()
    if inputs is None:
        print(f"outside sign-off: corner {args.corner} with the built netlists")
        inputs = local_setup(folder, args.corner, args.bits)

    # parameters of this corner
    path = model.read_path(args.bits)
    parameters = model.block_runs(folder, inputs, args.bits)
    for name, value in parameters.figures():
        print(f"{name} = {value:.4f}")
    errors = bank_code4_error(parameters, path)
    for network, error in errors.items():
        print(f"{network}_code4_error_pct = {error:.3f}")
    print(f"bank_code4_error_pct = {max(abs(error) for error in errors.values()):.3f}")

    # whole path on the model
    print(f"model: every state at codes {', '.join(map(str, CODES))}, {model_sweep}")
    grid, found = model.sweep_model(parameters, folder, CODES, model_sweep, args.bits)
    picked = [touchstone.index_at(grid, wanted, "model") for wanted in design.F_TRIM]
    model_s = found[:, :, picked]

    # whole path on the transistors
    transistor_s = []
    for code in CODES:
        print(f"transistors: every state at code {code}, {transistor_sweeps[code]}")
        grid, found = rfdeck.sweep(folder, f"transistor_c{code}", [code] * len(circuit.banks),
                                   transistor_sweeps[code], circuit)
        picked = [touchstone.index_at(grid, wanted, "transistors") for wanted in design.F_TRIM]
        transistor_s.append(found[:, picked])
    transistor_s = np.array(transistor_s)

    # compare the states' phase differences
    model_s21, transistor_s21 = model_s[..., 1, 0], transistor_s[..., 1, 0]
    deviation, (code, state, point) = phase_deviation(model_s21, transistor_s21)
    for index, wanted in enumerate(design.F_TRIM):
        worst, _ = phase_deviation(model_s21[..., index:index + 1], transistor_s21[..., index:index + 1])
        print(f"phase_deviation_{wanted / 1e9:g}ghz_deg = {worst:.4f}")
    loss = np.abs(figures.gain_db(model_s21) - figures.gain_db(transistor_s21))
    print(f"loss_deviation_db = {float(np.max(loss)):.4f}")
    print(f"worst at code {CODES[code]}, state {state}, {design.F_TRIM[point] / 1e9:g} GHz")
    print(f"phase_deviation_deg = {deviation:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockRunError, model.ModelError, touchstone.TouchstoneError, RuntimeError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
