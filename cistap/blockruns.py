"""Block runs for the model parameters"""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import model_netlist, rfdeck

# small-signal grid of every block run, the specification's band
BAND = "lin 8 24.25e9 43.5e9"

# the one cap_cmim is run at two sizes, so area and edge come apart
CMIM_SIZES_UM = ((5.0, 5.0), (20.0, 20.0))

PASSIVES = Path(__file__).resolve().parent.parent / "models" / "passives.spice"
CODES = 8

# switch parameters of each throw
ARM_KEYS = ("ron", "con", "coff", "rsh", "csh")


class BlockRunError(RuntimeError):
    pass


@dataclass
class Inputs:
    """Corner header lines and the netlist file that holds the leaf cells."""

    header: list
    netlist: Path

    def lines(self):
        return [*self.header, f'.include "{self.netlist}"']


# output tables


def read_table(path, names, points=None):
    """Complex vectors of a wrdata file written with wr_singlescale and wr_vecnames.

    Each named vector must be there as a real and an imaginary column, every
    value finite, and the grid the same length as asked.
    """
    path = Path(path)
    if not path.is_file():
        raise BlockRunError(f"{path}: block-run output is missing")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not rows:
        raise BlockRunError(f"{path}: block-run output is empty")
    header, body = rows[0], rows[1:]
    if header[0].lower() != "frequency":
        raise BlockRunError(f"{path}: first column is '{header[0]}', not frequency")
    columns = {}
    for index in range(1, len(header) - 1, 2):
        if header[index] != header[index + 1]:
            raise BlockRunError(f"{path}: column {index} ({header[index]}) is not a complex pair")
        columns[header[index].lower()] = index
    if len(header) % 2 != 1:
        raise BlockRunError(f"{path}: {len(header)} columns, a frequency and complex pairs expected")
    if not body:
        raise BlockRunError(f"{path}: no data rows")
    for number, row in enumerate(body, 2):
        if len(row) != len(header):
            raise BlockRunError(f"{path}: line {number} holds {len(row)} numbers, not {len(header)}: the file is cut")
    try:
        data = np.array([[float(word) for word in row] for row in body])
    except ValueError as error:
        raise BlockRunError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise BlockRunError(f"{path}: holds a value that is not finite")
    if points is not None and data.shape[0] != points:
        raise BlockRunError(f"{path}: {data.shape[0]} frequencies, {points} expected")
    found = {"frequency": data[:, 0]}
    for name in names:
        index = columns.get(name.lower())
        if index is None:
            raise BlockRunError(f"{path}: no column {name}")
        found[name] = data[:, index] + 1j * data[:, index + 1]
    return found


def band_points():
    return int(BAND.split()[1])


def _omega(frequency):
    return 2 * np.pi * np.asarray(frequency)


# fits


def parallel_rc(frequency, admittance):
    """Resistance and capacitance of G + jwC, each averaged over the grid."""
    admittance = np.asarray(admittance)
    conductance = float(np.mean(admittance.real))
    capacitance = float(np.mean(admittance.imag / _omega(frequency)))
    resistance = 1.0 / conductance if conductance > 0 else math.inf
    return resistance, capacitance


def series_rc(frequency, admittance):
    """Resistance and capacitance of R + 1/(jwC), fitted on the impedance."""
    impedance = 1.0 / np.asarray(admittance)
    resistance = float(np.mean(impedance.real))
    elastance = float(np.mean(-_omega(frequency) * impedance.imag))
    if elastance <= 0:
        raise BlockRunError("block run does not look like a capacitor")
    return resistance, 1.0 / elastance


def deembed(y_in, wire):
    """Admittance at port 2 of a two-port wire, given the admittance at port 1.

    wire holds the wire's Y-matrix per point, shape (points, 2, 2).
    """
    y11, y12, y21, y22 = wire[:, 0, 0], wire[:, 0, 1], wire[:, 1, 0], wire[:, 1, 1]
    return -y12 * y21 / (y_in - y11) - y22


def switch_nodes(throws):
    """RF nodes of a switch cell in the order of its block run's matrices."""
    return ("port", "hub", *(f"t{throw}" for throw in range(throws)))


def switch_parameters(frequency, admittance, cell="switch"):
    """Switch parameters from the node admittance matrices of its states.

    admittance has shape (throws, points, nodes, nodes) over switch_nodes(),
    with throw k on in state k. Each throw takes its on values from its own
    state and its off values from the mean of the other states.
    """
    admittance = np.asarray(admittance)
    throws = admittance.shape[0] if admittance.ndim == 4 else 0
    if throws < 2 or admittance.shape[2:] != (throws + 2, throws + 2):
        raise BlockRunError(f"{cell} admittance of shape {admittance.shape}, (throws, points, throws + 2, "
                            "throws + 2) expected")
    nodes = switch_nodes(throws)
    hub, port = nodes.index("hub"), nodes.index("port")
    found = {}
    for throw in range(throws):
        node = 2 + throw
        found[f"ron{throw}"], found[f"con{throw}"] = parallel_rc(frequency, -admittance[throw, :, hub, node])
        _, found[f"csh{throw}"] = parallel_rc(frequency, admittance[throw, :, node, :].sum(axis=-1))
        off = [state for state in range(throws) if state != throw]
        coff = [parallel_rc(frequency, -admittance[state, :, hub, node])[1] for state in off]
        shunt = [parallel_rc(frequency, admittance[state, :, node, :].sum(axis=-1))[0] for state in off]
        found[f"coff{throw}"] = float(np.mean(coff))
        found[f"rsh{throw}"] = float(np.mean(shunt))
    found["chub"] = float(np.mean([parallel_rc(frequency, admittance[state, :, hub, :].sum(axis=-1))[1]
                                   for state in range(throws)]))
    port_rc = [parallel_rc(frequency, admittance[state, :, port, :].sum(axis=-1)) for state in range(throws)]
    found["cport"] = float(np.mean([c for _, c in port_rc]))
    found["rport"] = float(np.mean([r for r, _ in port_rc]))
    for name, value in found.items():
        if not math.isfinite(value) or value <= 0:
            raise BlockRunError(f"{cell} block run gives {name} = {value:g}, which no switch has")
    return found


# decks


def _drive_sources(copy, nodes, driven):
    """One source a node, ac 1 on the driven node and 0 elsewhere."""
    return [f"v{copy}_{node} {copy}_{node} 0 dc 0 ac {1 if node == driven else 0}" for node in nodes]


def _currents(copy, nodes):
    return [f"v{copy}_{node}#branch" for node in nodes]


def _deck(title, inputs, body, outputs):
    """Deck of one .ac over the band that writes each (file, vectors) pair."""
    lines = [f"* {title}", *inputs.lines(), f'.include "{PASSIVES}"', "Vdd vdd 0 {vdd}", *body,
             ".control", "set num_threads=1",
             f"ac {BAND}", "set wr_singlescale", "set wr_vecnames"]
    for name, vectors in outputs:
        lines.append(f"wrdata {name} " + " ".join(vectors))
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _instance(name, cell, ports, connect):
    """Instance line of a cell, connected by port name."""
    missing = [port for port in ports if port not in connect]
    if missing:
        raise BlockRunError(f"{cell}: no connection for port {', '.join(missing)}")
    return f"{name} " + " ".join(connect[port] for port in ports) + f" {cell}"


def switch_deck(inputs, cell, throws):
    """Every RF node of a switch cell driven in turn, for each throw on."""
    ports = model_netlist.subckt_ports(inputs.netlist, cell)
    nodes = switch_nodes(throws)
    body, outputs = [], []
    for state in range(throws):
        currents = []
        for driven in nodes:
            copy = f"s{state}{driven}"
            connect = {node: f"{copy}_{node}" for node in nodes}
            connect.update({f"on{k}": "vdd" if k == state else "0" for k in range(throws)})
            connect.update({f"off{k}": "0" if k == state else "vdd" for k in range(throws)})
            connect["vss"] = "0"
            body.append(_instance(f"X{copy}", cell, ports, connect))
            body += _drive_sources(copy, nodes, driven)
            currents += _currents(copy, nodes)
        outputs.append((f"{cell}_state{state}.txt", currents))
    return _deck(f"{cell} block run, each node driven in turn", inputs, body, outputs)


def read_switch(folder, cell, throws):
    """Node admittance matrices of a switch block run, shape (throws, points, throws + 2, throws + 2)."""
    nodes = switch_nodes(throws)
    matrices, grid = [], None
    for state in range(throws):
        names = {}
        for driven in nodes:
            copy = f"s{state}{driven}"
            for node, name in zip(nodes, _currents(copy, nodes)):
                names[(node, driven)] = name
        table = read_table(Path(folder) / f"{cell}_state{state}.txt", list(names.values()), band_points())
        grid = table["frequency"]
        y = np.zeros((len(grid), len(nodes), len(nodes)), dtype=complex)
        for (node, driven), name in names.items():
            # source current flows out of the node, so the node takes its negative
            y[:, nodes.index(node), nodes.index(driven)] = -table[name]
        matrices.append(y)
    return grid, np.array(matrices)


def passives_deck(inputs, bleed_sizes):
    """One cap_cmim at two sizes and each rhigh bleed, every one to ground."""
    body, outputs = [], []
    for index, (width, length) in enumerate(CMIM_SIZES_UM):
        body += [f"Xcmim{index} cmim{index}_top 0 cap_cmim w={width:g}u l={length:g}u",
                 f"vcmim{index} cmim{index}_top 0 dc 0 ac 1"]
    for index, (width, length) in enumerate(bleed_sizes):
        body += [f"Xbleed{index} bleed{index}_top 0 0 rhigh w={width:g}u l={length:g}u",
                 f"vbleed{index} bleed{index}_top 0 dc 0 ac 1"]
    vectors = [f"vcmim{index}#branch" for index in range(len(CMIM_SIZES_UM))]
    vectors += [f"vbleed{index}#branch" for index in range(len(bleed_sizes))]
    outputs.append(("passives.txt", vectors))
    return _deck("cap_cmim and rhigh bleed block run", inputs, body, outputs)


def passives_parameters(frequency, cmim, bleed):
    """Area and edge capacitance and series resistance of cap_cmim, and the bleed.

    cmim holds the admittance of each size of CMIM_SIZES_UM, bleed the
    admittance of one bleed.
    """
    fits = [series_rc(frequency, admittance) for admittance in cmim]
    areas = [width * length for width, length in CMIM_SIZES_UM]
    edges = [2 * (width + length) for width, length in CMIM_SIZES_UM]
    area, edge = np.linalg.solve(np.column_stack([areas, edges]), [c for _, c in fits])
    bleed_r, bleed_c = parallel_rc(frequency, bleed)
    found = {"cmim_area": float(area), "cmim_edge": float(edge),
             "cmim_series": float(np.mean([r for r, _ in fits])), "bleed_r": bleed_r, "bleed_c": bleed_c}
    if not found["cmim_area"] > 0 or not 0 <= found["cmim_series"] < 10 or not bleed_r > 1e3:
        raise BlockRunError(f"passive block run gives {found}, which is no cap_cmim or bleed")
    return found


def read_passives(folder, bleeds):
    names = [f"vcmim{index}#branch" for index in range(len(CMIM_SIZES_UM))]
    names += [f"vbleed{index}#branch" for index in range(bleeds)]
    table = read_table(Path(folder) / "passives.txt", names, band_points())
    # the source current leaves the node
    cmim = [-table[f"vcmim{index}#branch"] for index in range(len(CMIM_SIZES_UM))]
    bleed = [-table[f"vbleed{index}#branch"] for index in range(bleeds)]
    return table["frequency"], cmim, bleed


def bank_deck(inputs, cells):
    """Each bank size at every code behind its tap wire, and the wire alone.

    cells maps a bank cell to the length of its tap wire in um.
    """
    body, outputs = [], []
    for cell, length in cells.items():
        ports = model_netlist.subckt_ports(inputs.netlist, cell)
        vectors = []
        for code in range(CODES):
            copy = f"{cell}_c{code}"
            connect = {"tap": f"{copy}_tap", "vdd": "vdd", "vss": "0"}
            connect.update({f"b{bit}": "vdd" if code >> bit & 1 else "0" for bit in range(3)})
            body.append(_instance(f"X{copy}", cell, ports, connect))
            body.append(f"X{copy}_wire {copy}_in {copy}_tap 0 tap_wire len={length:g}")
            body.append(f"v{copy} {copy}_in 0 dc 0 ac 1")
            vectors.append(f"v{copy}#branch")
        # the wire alone, driven from each end with the other end shorted
        for end in ("a", "b"):
            copy = f"{cell}_wire{end}"
            body.append(f"X{copy} {copy}_a {copy}_b 0 tap_wire len={length:g}")
            body += _drive_sources(copy, ("a", "b"), end)
            vectors += _currents(copy, ("a", "b"))
        outputs.append((f"{cell}.txt", vectors))
    return _deck("Trim bank block run, every code behind its tap wire", inputs, body, outputs)


def read_bank(folder, cell):
    """Admittance at the wire's input for each code, and the wire's Y-matrix."""
    names = [f"v{cell}_c{code}#branch" for code in range(CODES)]
    wire_names = {(node, end): f"v{cell}_wire{end}_{node}#branch" for end in ("a", "b") for node in ("a", "b")}
    table = read_table(Path(folder) / f"{cell}.txt", names + list(wire_names.values()), band_points())
    grid = table["frequency"]
    codes = np.array([-table[name] for name in names])
    wire = np.zeros((len(grid), 2, 2), dtype=complex)
    for (node, end), name in wire_names.items():
        wire[:, "ab".index(node), "ab".index(end)] = -table[name]
    return grid, codes, wire


def bank_parameters(frequency, codes, wire):
    """Capacitance and series resistance of the bank at each code, with its wire taken off."""
    found = {"c": [], "r": []}
    for admittance in codes:
        resistance, capacitance = series_rc(frequency, deembed(admittance, wire))
        if not resistance > 0:
            raise BlockRunError(f"bank block run gives a series resistance of {resistance:g} Ohm")
        found["c"].append(capacitance)
        found["r"].append(resistance)
    return found


# runs


@dataclass
class Parameters:
    """Every block-run parameter of one corner; switches and banks are keyed by cell."""

    switches: dict
    passives: dict
    banks: dict
    header: list = field(default_factory=list)

    def figures(self):
        """Name and value of every parameter, in the units that the names end with."""
        found = []
        for cell, values in self.switches.items():
            for throw in range(throw_count(values)):
                found += [(f"{cell}_ron{throw}_ohm", values[f"ron{throw}"]),
                          (f"{cell}_con{throw}_ff", values[f"con{throw}"] * 1e15),
                          (f"{cell}_coff{throw}_ff", values[f"coff{throw}"] * 1e15),
                          (f"{cell}_rsh{throw}_ohm", values[f"rsh{throw}"]),
                          (f"{cell}_csh{throw}_ff", values[f"csh{throw}"] * 1e15)]
            found += [(f"{cell}_chub_ff", values["chub"] * 1e15), (f"{cell}_cport_ff", values["cport"] * 1e15),
                      (f"{cell}_rport_kohm", values["rport"] / 1e3)]
        found += [("cmim_area_ff_per_um2", self.passives["cmim_area"] * 1e15),
                  ("cmim_edge_af_per_um", self.passives["cmim_edge"] * 1e18),
                  ("cmim_series_mohm", self.passives["cmim_series"] * 1e3),
                  ("bleed_kohm", self.passives["bleed_r"] / 1e3), ("bleed_ff", self.passives["bleed_c"] * 1e15)]
        for cell, values in self.banks.items():
            for code in range(CODES):
                found += [(f"{cell}_c{code}_ff", values["c"][code] * 1e15),
                          (f"{cell}_r{code}_ohm", values["r"][code])]
        return found


def throw_count(values):
    """Throws of a switch's parameter set."""
    throws = 0
    while f"ron{throws}" in values:
        throws += 1
    return throws


def switch_block_run(folder, inputs, cell="sp4t", throws=4):
    """Parameters of a switch cell from a run of the cell alone (see switch_parameters)."""
    folder = Path(folder)
    _run(switch_deck(inputs, cell, throws), folder, f"{cell}_block")
    frequency, admittance = read_switch(folder, cell, throws)
    return switch_parameters(frequency, admittance, cell)


def passives_block_run(folder, inputs, bleed_size):
    """cap_cmim and bleed parameters; bleed_size is the rhigh (w, l) in um."""
    folder = Path(folder)
    _run(passives_deck(inputs, [bleed_size]), folder, "passives_block")
    frequency, cmim, bleed = read_passives(folder, 1)
    return passives_parameters(frequency, cmim, bleed[0])


def bank_block_run(folder, inputs, cells):
    """Capacitance and resistance per code of each bank cell, given its tap-wire length in um."""
    folder = Path(folder)
    _run(bank_deck(inputs, cells), folder, "bank_block")
    found = {}
    for cell in cells:
        found[cell] = bank_parameters(*read_bank(folder, cell))
    return found


def _run(deck, folder, name):
    try:
        rfdeck.run(deck, folder, name)
    except RuntimeError as error:
        raise BlockRunError(f"{name}: {error}") from None
