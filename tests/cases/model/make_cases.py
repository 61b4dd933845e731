"""Block-run outputs with planted parameters"""

# Writes good/, cut/ and renamed/ beside it in the form of the block runs'
# wrdata files, from known elements. Run from anywhere: python3 make_cases.py

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
FREQUENCY = np.linspace(24.25e9, 43.5e9, 8)
OMEGA = 2 * np.pi * FREQUENCY

# planted bank: unequal steps, series resistance rising with the code
BANK_C = [70e-15 + 6.5e-15 * code + 0.3e-15 * code ** 2 for code in range(8)]
BANK_R = [1.5 + 0.25 * code for code in range(8)]

# tap wire of the case, 30 um at 0.6 pH, 60 mOhm and 0.05 fF per um
WIRE_L, WIRE_R, WIRE_C = 18e-12, 1.8, 1.5e-15

# planted cap_cmim and bleed
CMIM_AREA, CMIM_EDGE, CMIM_SERIES = 1.62e-15, 37e-18, 0.06
CMIM_SIZES_UM = ((5.0, 5.0), (20.0, 20.0))
BLEED_R, BLEED_C = 91e3, 1.8e-15


def wire_matrix():
    series = 1.0 / (WIRE_R + 1j * OMEGA * WIRE_L)
    end = 1j * OMEGA * WIRE_C / 2
    return np.array([[series + end, -series], [-series, series + end]]).transpose(2, 0, 1)


def table(columns):
    """wrdata text: frequency, then a real and an imaginary column per vector."""
    names = list(columns)
    lines = [" frequency " + " ".join(f"{name} {name}" for name in names)]
    for index, frequency in enumerate(FREQUENCY):
        values = " ".join(f"{columns[name][index].real:.9e} {columns[name][index].imag:.9e}" for name in names)
        lines.append(f" {frequency:.9e} {values}")
    return "\n".join(lines) + "\n"


def bank_columns(cell="trim_bank"):
    wire = wire_matrix()
    columns = {}
    for code, (capacitance, resistance) in enumerate(zip(BANK_C, BANK_R)):
        bank = 1.0 / (resistance + 1.0 / (1j * OMEGA * capacitance))
        into = wire[:, 0, 0] - wire[:, 0, 1] * wire[:, 1, 0] / (wire[:, 1, 1] + bank)
        # a source's current leaves the node it drives
        columns[f"v{cell}_c{code}#branch"] = -into
    for end, column in (("a", 0), ("b", 1)):
        for node, row in (("a", 0), ("b", 1)):
            columns[f"v{cell}_wire{end}_{node}#branch"] = -wire[:, row, column]
    return columns


def passive_columns():
    columns = {}
    for index, (width, length) in enumerate(CMIM_SIZES_UM):
        capacitance = CMIM_AREA * width * length + CMIM_EDGE * 2 * (width + length)
        columns[f"vcmim{index}#branch"] = -1.0 / (CMIM_SERIES + 1.0 / (1j * OMEGA * capacitance))
    columns["vbleed0#branch"] = -(1.0 / BLEED_R + 1j * OMEGA * BLEED_C)
    return columns


def main():
    for name in ("good", "cut", "renamed"):
        (HERE / name).mkdir(exist_ok=True)
    good = table(bank_columns())
    (HERE / "good" / "trim_bank.txt").write_text(good)
    (HERE / "good" / "passives.txt").write_text(table(passive_columns()))

    # cut in the middle of the last row, as a run stopped while writing
    (HERE / "cut" / "trim_bank.txt").write_text(good[:len(good) - 150])

    # one code's column under another name
    (HERE / "renamed" / "trim_bank.txt").write_text(good.replace("vtrim_bank_c5#branch", "vtrim_bank_c9#branch"))
    print(f"wrote cases in {HERE}")


if __name__ == "__main__":
    main()
