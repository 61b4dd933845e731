"""Verilog-A model of the RF path"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import blockruns, corners, rfdeck, touchstone
from .blockruns import (ARM_KEYS, BlockRunError, Inputs, Parameters, bank_block_run,  # noqa: F401
                        passives_block_run, switch_block_run)
from .model_netlist import NetlistError, number, read_subckt

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
PASSIVES = ROOT / "models" / "passives.spice"
OSDI_DIR = ROOT / "build" / "model"
CODES = 8
DRAWN = rfdeck.DRAWN
MAX_POINTS = 2000

# Verilog-A file, its module and the model card name in the decks
VERILOG_A = (("sp4t", "sp4t_model", "sp4t_va"), ("spdt", "spdt_model", "spdt_va"), ("apn", "apn_model", "apn_va"),
             ("trim_bank", "trim_bank_model", "bank_va"))

# instances that the model keeps as the circuits draw them
KEPT = ("rf_line", "cparasitic")

APN_CAPACITORS = ("Ca1", "Cb1", "Ca2a", "Ca2b", "Cb2")
APN_COILS = ("La1", "La2", "Lb2")


class ModelError(RuntimeError):
    pass


# compiled model


def sources(stem):
    """A Verilog-A file and the files of models/ that it includes."""
    source = ROOT / "models" / f"{stem}.va"
    found = [source]
    for name in re.findall(r'(?m)^\s*`include\s+"([^"]+)"', source.read_text()):
        if (source.parent / name).is_file():
            found.append(source.parent / name)
    return found


def osdi_files(folder=None):
    """Compiled model files, each newer than its Verilog-A source and includes."""
    found = []
    for stem, _, _ in VERILOG_A:
        compiled = Path(folder or OSDI_DIR) / f"{stem}.osdi"
        if not compiled.is_file():
            raise ModelError(f"{compiled} is missing: run make model")
        for source in sources(stem):
            if compiled.stat().st_mtime < source.stat().st_mtime:
                raise ModelError(f"{compiled} is older than {source}: run make model")
        found.append(compiled)
    return found


def model_lines():
    """Model cards and passive models that every model deck needs."""
    cards = [f".model {card} {module}" for _, module, card in VERILOG_A]
    return [f'.include "{PASSIVES}"', *cards]


def control_head():
    return [f"pre_osdi {path}" for path in osdi_files()] + ["set num_threads=1"]


# circuit inputs


def signoff_inputs():
    """Header and netlist that sign-off gives a command bench, or None outside sign-off."""
    given = rfdeck.signoff_inputs()
    if not given:
        return None
    header, netlist = given
    for path in given:
        if not path.is_file():
            raise ModelError(f"{path}: sign-off input is missing")
    return Inputs([f'.include "{header}"'], netlist)


def corner_header(corner="tt", temp=None):
    """Header lines of a corner as make sparams maps it (tt, ss, ff or a named corner)."""
    setting = corners.setting(corner, temp)
    entry = corners.read_corners()[setting.corner]
    process = setting.process
    return [f".lib cornerMOSlv.lib mos_{process}", f".lib cornerMOShv.lib mos_{process}",
            f".lib cornerRES.lib res_{setting.res}", f".lib cornerCAP.lib cap_{setting.cap}",
            f".lib cornerHBT.lib hbt_{entry.get('hbt', 'typ')}", f".lib cornerDIO.lib dio_{process}",
            f".temp {setting.temp:g}", f".param vdd={setting.vdd:g}"]


def local_inputs(folder, corner="tt", temp=None, say=print, bits=2):
    """Inputs outside sign-off: a corner's header and the built leaf cells of the path.

    The drawn cells come from build/extracted where it holds them, else from
    their schematic netlists.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    texts = []
    for cell in _circuit(bits).leaves:
        extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
        schematic = ROOT / "build" / "xschem" / f"{cell}.spice"
        path = extracted if cell in DRAWN and extracted.is_file() else schematic
        if not path.is_file():
            raise ModelError(f"{path} is missing: run make all (and make pex for the extracted cells)")
        say(f"{cell}: {path.relative_to(ROOT)}")
        texts.append(path.read_text())
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(texts))
    return Inputs(corner_header(corner, temp), netlist)


# the RF path as the circuits draw it


@dataclass
class Switch:
    key: str
    name: str
    cell: str
    throws: int
    nodes: dict
    coils: list
    gates: dict


@dataclass
class Network:
    key: str
    name: str
    nodes: dict
    coils: dict
    capacitors: dict
    k1: float
    q: float
    fq: float
    wire: tuple
    bleed: tuple


@dataclass
class Bank:
    key: str
    name: str
    cell: str
    tap: str
    state: int


@dataclass
class Level:
    """One RF subcircuit of the circuits that holds switches, networks and banks.

    Die keys are the blocks' instance names after the prefix, so a level
    placed twice would need a prefix each.
    """
    cell: str
    ports: list
    prefix: str = ""
    switches: list = field(default_factory=list)
    networks: list = field(default_factory=list)
    banks: list = field(default_factory=list)
    kept: list = field(default_factory=list)

    @property
    def throws(self):
        return self.switches[0].throws

    def tapped(self):
        """Each network with the bank on its tap."""
        by_tap = {network.nodes["tap"]: network for network in self.networks}
        found = []
        for bank in self.banks:
            network = by_tap.get(bank.tap)
            if network is None:
                raise ModelError(f"{bank.key}: no network has its tap {bank.tap}")
            found.append((network, bank))
        return found


@dataclass
class RfPath:
    """The levels of the RF path, and the top's instances when it joins more than one.

    joins holds (instance, level) in the top's order, level None for a line
    between the levels. Level k takes state (s // stride) % throws, the
    first level counting fastest, as rfdeck's groups do.
    """
    levels: list
    joins: list = field(default_factory=list)

    @property
    def switches(self):
        return [switch for level in self.levels for switch in level.switches]

    @property
    def networks(self):
        return [network for level in self.levels for network in level.networks]

    @property
    def banks(self):
        return [bank for level in self.levels for bank in level.banks]

    @property
    def states(self):
        return math.prod(level.throws for level in self.levels)

    def keys(self):
        found = []
        for switch in self.switches:
            found += [f"{switch.key}.{name}{throw}" for name in ARM_KEYS for throw in range(switch.throws)]
            found += [f"{switch.key}.chub", f"{switch.key}.cport"]
            found += [f"{switch.key}.{name}" for name, *_ in switch.coils]
        for network in self.networks:
            found += [f"{network.key}.{name.lower()}" for name in APN_COILS + APN_CAPACITORS]
        for bank in self.banks:
            found += [f"{bank.key}.c", f"{bank.key}.r"]
        return found

    def tapped(self):
        return [pair for level in self.levels for pair in level.tapped()]

    def wire_lengths(self):
        """Tap-wire length of each bank cell, in um."""
        lengths = {}
        for network, bank in self.tapped():
            length = network.wire[2]
            if lengths.setdefault(bank.cell, length) != length:
                raise ModelError(f"{bank.cell}: tap wires of {lengths[bank.cell]:g} and {length:g} um")
        return lengths

    def bleed_size(self):
        sizes = {network.bleed for network in self.networks}
        if len(sizes) != 1:
            raise ModelError(f"networks use {len(sizes)} bleed sizes, one expected")
        return sizes.pop()

    def switch_cells(self):
        """Throw count of each switch cell, in the order of the path."""
        found = {}
        for switch in self.switches:
            if found.setdefault(switch.cell, switch.throws) != switch.throws:
                raise ModelError(f"{switch.cell}: placed with {found[switch.cell]} and {switch.throws} throws")
        return found


def _coil_defaults(cell):
    subckt = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", PASSIVES.read_text())
    if not subckt:
        raise ModelError(f"{PASSIVES}: no .subckt {cell}")
    params = dict(re.findall(r"(\w+)=(\S+)", subckt[1]))
    return number(params["q"]), number(params["fq"])


def _coil_quality(instance):
    q, fq = _coil_defaults(instance.cell)
    return instance.number("q", q), instance.number("fq", fq)


def _switch(instance, prefix):
    """A matched switch instance (sp4t_matched, spdt_matched): its coils and the cell's nodes."""
    inner = read_subckt(CIRCUITS / f"{instance.cell}.spice", instance.cell)
    if len(inner.ports) != len(instance.nodes):
        raise ModelError(f"{instance.name}: {len(instance.nodes)} nodes for {len(inner.ports)} ports")
    name = instance.name[1:].lower()
    outer = dict(zip(inner.ports, instance.nodes))
    cell_name = instance.cell.removesuffix("_matched")
    throws = sum(1 for port in inner.ports if re.fullmatch(r"t\d+", port))

    def node(local):
        return outer.get(local, f"{name}_{local}")

    coils, cell = [], None
    for element in inner.bound(instance.params):
        if element.cell == "coil":
            q, fq = _coil_quality(element)
            coils.append((element.name[1:].lower(), node(element.nodes[0]), node(element.nodes[1]),
                          element.number("l"), q, fq))
        elif element.cell == cell_name:
            cell = element
        else:
            raise ModelError(f"{instance.cell}: {element.name} ({element.cell}) has no model")
    if cell is None:
        raise ModelError(f"{instance.cell}: no {cell_name} cell")
    throw_nodes = [f"t{throw}" for throw in range(throws)]
    ports = ["port", "hub", *throw_nodes, *(f"on{k}" for k in range(throws)), *(f"off{k}" for k in range(throws)),
             "vss"]
    if throws < 2 or len(cell.nodes) != len(ports):
        raise ModelError(f"{instance.cell}: {cell.name} has {len(cell.nodes)} nodes, {len(ports)} expected")
    connect = dict(zip(ports, cell.nodes))
    nodes = {local: node(connect[local]) for local in ("port", "hub", *throw_nodes, "vss")}
    gates = {local: node(connect[local]) for local in ports[2 + throws:-1]}
    return Switch(prefix + name, name, cell_name, throws, nodes, coils, gates)


def _network(instance, prefix):
    """An APN instance read from its generated subcircuit."""
    inner = read_subckt(CIRCUITS / f"{instance.cell}.spice", instance.cell)
    if len(inner.ports) != len(instance.nodes):
        raise ModelError(f"{instance.name}: {len(instance.nodes)} nodes for {len(inner.ports)} ports")
    outer = dict(zip(inner.ports, instance.nodes))
    network_name = instance.cell.lower()

    def node(local):
        return outer.get(local, f"{network_name}_{local}")

    elements = {element.name[1:]: element for element in inner.instances}
    expected = {"La1": "coil_pair", "La2": "coil", "Lb2": "coil", "W1": "tap_wire", "R1": "rhigh",
                **{name: "cap_cmim" for name in APN_CAPACITORS}}
    for name, cell in expected.items():
        if name not in elements or elements[name].cell != cell:
            raise ModelError(f"{instance.cell}: no {cell} X{name}")
    extra = set(elements) - set(expected)
    if extra:
        raise ModelError(f"{instance.cell}: {', '.join(sorted(extra))} have no model")

    # check the sections as the model connects them
    la1, ca1 = elements["La1"].nodes, elements["Ca1"].nodes
    la2, ca2a, ca2b, lb2 = (elements[name].nodes for name in ("La2", "Ca2a", "Ca2b", "Lb2"))
    rin, ct, mid = la1[0], la1[1], la1[3]
    checks = [la1[2] == ct, ca1 == [rin, mid], la2[0] == mid, ca2a[0] == mid, ca2a[1] == ca2b[0],
              ca2b[1] == la2[1], lb2[0] == ca2a[1], elements["Cb1"].nodes[1] == "vss",
              elements["Cb2"].nodes[1] == "vss", rin == "in", la2[1] == "out"]
    if not all(checks):
        raise ModelError(f"{instance.cell}: sections are not connected as the model draws them")
    shunt1, shunt2 = elements["Cb1"].nodes[0], elements["Cb2"].nodes[0]
    bleed = elements["R1"]
    if bleed.nodes[0] != shunt2 or bleed.nodes[1:] != ["vss", "vss"]:
        raise ModelError(f"{instance.cell}: the bleed is not on Cb2's node")

    qualities = {_coil_quality(elements[name]) for name in APN_COILS}
    if len(qualities) != 1:
        raise ModelError(f"{instance.cell}: coils of unequal Q")
    (q, fq), = qualities
    wire = elements["W1"]
    return Network(
        key=prefix + network_name, name=network_name,
        nodes={"in": node("in"), "out": node("out"), "ct": node(ct), "shunt1": node(shunt1),
               "b2": node(lb2[1]), "shunt2": node(shunt2), "vss": node("vss"), "tap": node("tap")},
        coils={element: elements[element].number("l") for element in APN_COILS},
        capacitors={element: (elements[element].number("w") * 1e6, elements[element].number("l") * 1e6)
                    for element in APN_CAPACITORS},
        k1=elements["La1"].number("k"), q=q, fq=fq,
        wire=(node(wire.nodes[0]), node(wire.nodes[1]), wire.number("len")),
        bleed=(round(bleed.number("w") * 1e6, 4), round(bleed.number("l") * 1e6, 4)))


def _level(subckt, prefix=""):
    """A subcircuit of switches, networks and banks, block by block."""
    if not {"rf_in", "rf_out", "vss"} <= set(subckt.ports):
        raise ModelError(f"{subckt.name}: ports rf_in, rf_out and vss expected")
    level, control = Level(subckt.name, list(subckt.ports), prefix), set()
    for instance in subckt.instances:
        if instance.cell.startswith("gate_driver"):
            control.update(instance.nodes[:-2])
        elif instance.cell.endswith("_matched"):
            level.switches.append(_switch(instance, prefix))
        elif instance.cell.startswith("apn"):
            level.networks.append(_network(instance, prefix))
        elif instance.cell.startswith("trim_bank"):
            bits = instance.nodes[1:4]
            match = re.fullmatch(r"t(\d)_0", bits[0])
            if not match or bits != [f"t{match[1]}_{bit}" for bit in range(3)]:
                raise ModelError(f"{instance.name}: trim bits {bits} name no state")
            name = instance.name[1:].lower()
            level.banks.append(Bank(prefix + name, name, instance.cell, instance.nodes[0], int(match[1])))
        elif instance.cell in KEPT:
            level.kept.append(instance)
        else:
            raise ModelError(f"{subckt.name}: {instance.name} ({instance.cell}) has no model")

    # drop the wire loads of the gate and trim nets, which the model does not have
    control.update(port for port in subckt.ports if re.fullmatch(r"t\d_\d|sel\w*|vdd", port))
    for switch in level.switches:
        if not set(switch.gates.values()) <= control:
            raise ModelError(f"{switch.key}: gates not driven by the gate drivers")
    kept = []
    for instance in level.kept:
        touched = set(instance.nodes) & control
        if touched and instance.cell != "cparasitic":
            raise ModelError(f"{instance.name} sits on control net {touched.pop()}")
        if not touched:
            kept.append(instance)
    level.kept = kept

    throws = {switch.throws for switch in level.switches}
    if len(throws) != 1:
        raise ModelError(f"{subckt.name}: switches of {sorted(throws)} throws, one count expected")
    if len(level.networks) != level.throws or len(level.banks) != level.throws:
        raise ModelError(f"{subckt.name}: {len(level.networks)} networks and {len(level.banks)} banks "
                         f"for {level.throws} throws")
    return level


def _circuit(bits):
    if bits not in rfdeck.PATHS:
        raise ModelError(f"no {bits}-bit path, only {', '.join(map(str, rfdeck.PATHS))} bits")
    return rfdeck.PATHS[bits]


def read_path(bits=2):
    """The RF path of the bit count's circuit, block by block and level by level."""
    circuit = _circuit(bits)
    try:
        top = read_subckt(CIRCUITS / circuit.netlist, circuit.subcircuit)
        if any(instance.cell.endswith("_matched") for instance in top.instances):
            path = RfPath([_level(top)])
        else:
            path = RfPath([])
            for instance in top.instances:
                if instance.cell in KEPT:
                    path.joins.append((instance, None))
                    continue
                # The 2-bit path keeps its bare keys, so that a die drawn for it
                # names the same elements at three bits.
                prefix = "" if instance.cell == rfdeck.TWO_BIT.subcircuit else f"{instance.name[1:].lower()}."
                level = _level(read_subckt(CIRCUITS / f"{instance.cell}.spice", instance.cell), prefix)
                if len(level.ports) != len(instance.nodes):
                    raise ModelError(f"{instance.name}: {len(instance.nodes)} nodes for {len(level.ports)} ports")
                path.joins.append((instance, level))
                path.levels.append(level)
    except NetlistError as error:
        raise ModelError(str(error)) from None

    # check the levels against the states and banks of the transistor decks
    groups = [(len(selects), list(banks)) for selects, banks in circuit.groups]
    found = [(level.throws, sorted(bank.state for bank in level.banks)) for level in path.levels]
    if found != groups:
        raise ModelError(f"{circuit.subcircuit}: throws and banks {found} of the levels, {groups} expected")
    keys = [block.key for block in path.switches + path.networks + path.banks]
    if len(set(keys)) != len(keys):
        raise ModelError(f"{circuit.subcircuit}: instance keys repeat")
    return path


def element_keys(bits=2):
    """Every key that a die's factors can name."""
    return read_path(bits).keys()


# model netlist


def _value(value):
    return f"{value:.7g}"


def check_factors(path, factors):
    factors = dict(factors or {})
    unknown = sorted(set(factors) - set(path.keys()))
    if unknown:
        raise ValueError(f"unknown element keys: {', '.join(unknown)}")
    checked = {}
    for key, value in factors.items():
        try:
            checked[key] = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"{key}: factor {value!r} is not a number") from None
        if not (math.isfinite(checked[key]) and checked[key] > 0):
            raise ValueError(f"{key}: factor {value!r} is not a positive number")
    return checked


def _code_names(banks):
    return [f"code{bank.state}" for bank in sorted(banks, key=lambda bank: bank.state)]


def _kept_line(instance):
    params = " ".join(f"{key}={value}" for key, value in instance.params.items())
    return f"{instance.name} {' '.join(instance.nodes)} {instance.cell} {params}".rstrip()


def _level_subckt(name, level, parameters, factors):
    """One level on the model: ports rf_in rf_out vss, parameters state and its banks' codes."""

    def scaled(key, value):
        return value * factors.get(key, 1.0)

    codes = " ".join(f"{code}=4" for code in _code_names(level.banks))
    lines = [f".subckt {name} rf_in rf_out vss state=0 {codes}"]
    for switch in level.switches:
        values = parameters.switches.get(switch.cell)
        if values is None:
            raise ModelError(f"{switch.key}: no block run of {switch.cell}")
        for coil, a, b, inductance, q, fq in switch.coils:
            lines.append(f"X{switch.name}_{coil} {a} {b} coil l={_value(scaled(f'{switch.key}.{coil}', inductance))}"
                         f" q={_value(q)} fq={_value(fq)}")
        arms = [f"{key}{throw}={_value(scaled(f'{switch.key}.{key}{throw}', values[f'{key}{throw}']))}"
                for key in ARM_KEYS for throw in range(switch.throws)]
        arms += [f"{key}={_value(scaled(f'{switch.key}.{key}', values[key]))}" for key in ("chub", "cport")]
        arms.append(f"rport={_value(values['rport'])}")
        nodes = " ".join(switch.nodes.values())
        lines.append(f"N{switch.name} {nodes} {switch.cell}_va state={{state}}")
        lines += [f"+ {' '.join(arms[start:start + 6])}" for start in range(0, len(arms), 6)]

    passives = parameters.passives
    for network in level.networks:
        key = network.key
        capacitors = {}
        for element, (width, length) in network.capacitors.items():
            value = passives["cmim_area"] * width * length + passives["cmim_edge"] * 2 * (width + length)
            capacitors[element.lower()] = scaled(f"{key}.{element.lower()}", value)
        coils = {element.lower(): scaled(f"{key}.{element.lower()}", value) for element, value in network.coils.items()}
        nodes = " ".join(network.nodes[node] for node in ("in", "out", "ct", "shunt1", "b2", "shunt2", "vss"))
        lines.append(f"N{network.name} {nodes} apn_va")
        lines.append("+ " + " ".join(f"{element}={_value(value)}" for element, value in coils.items())
                     + f" k1={_value(network.k1)} q={_value(network.q)} fq={_value(network.fq)}")
        lines.append("+ " + " ".join(f"{element}={_value(value)}" for element, value in capacitors.items()))
        lines.append(f"+ rcap={_value(passives['cmim_series'])} rbleed={_value(passives['bleed_r'])}"
                     f" cbleed={_value(passives['bleed_c'])}")
        start, end, length = network.wire
        lines.append(f"X{network.name}_wire {start} {end} {network.nodes['vss']} tap_wire len={length:g}")

    for bank in level.banks:
        values = parameters.banks.get(bank.cell)
        if values is None:
            raise ModelError(f"{bank.key}: no block run of {bank.cell}")
        lines.append(f"N{bank.name} {bank.tap} vss bank_va code={{code{bank.state}}}")
        lines.append("+ " + " ".join(f"c{code}={_value(scaled(f'{bank.key}.c', value))}"
                                     for code, value in enumerate(values["c"])))
        lines.append("+ " + " ".join(f"r{code}={_value(scaled(f'{bank.key}.r', value))}"
                                     for code, value in enumerate(values["r"])))

    lines += [_kept_line(instance) for instance in level.kept]
    lines.append(f".ends {name}")
    return "\n".join(lines)


def path_subckt(name, parameters, path=None, factors=None):
    """The RF path on the model: ports rf_in rf_out vss, parameters state and code0 up, one code a bank.

    A path of one level is one subcircuit. Otherwise each level is a
    subcircuit NAME_INSTANCE of its own, and NAME joins them as the top of
    the circuits does, so the levels' node names stay apart.
    """
    path = path or read_path()
    factors = check_factors(path, factors)
    if not path.joins:
        return _level_subckt(name, path.levels[0], parameters, factors)

    texts = []
    codes = " ".join(f"{code}=4" for code in _code_names(path.banks))
    lines = [f".subckt {name} rf_in rf_out vss state=0 {codes}"]
    stride = 1
    for instance, level in path.joins:
        if level is None:
            lines.append(_kept_line(instance))
            continue
        inner = f"{name}_{instance.name[1:].lower()}"
        texts.append(_level_subckt(inner, level, parameters, factors))
        connect = dict(zip(level.ports, instance.nodes))
        throws = level.throws
        state = f"floor(state / {stride}) - {throws} * floor(state / {stride * throws})"
        passed = " ".join(f"{code}={{{code}}}" for code in _code_names(level.banks))
        lines.append(f"X{instance.name[1:].lower()} {connect['rf_in']} {connect['rf_out']} {connect['vss']} {inner}"
                     f" state={{{state}}} {passed}")
        stride *= throws
    lines.append(f".ends {name}")
    return "\n\n".join([*texts, "\n".join(lines)])


# block runs of one corner


def block_runs(folder, inputs, bits=2, say=print):
    """Every block run at the inputs' corner: each switch cell, one cap_cmim, the bleed, each bank size at every code."""
    folder = Path(folder)
    path = read_path(bits)
    switches = {}
    for cell, throws in path.switch_cells().items():
        say(f"block run: {cell} alone, each node driven, each throw on")
        switches[cell] = blockruns.switch_block_run(folder, inputs, cell, throws)
    say("block run: cap_cmim at two sizes and the bleed")
    passives = blockruns.passives_block_run(folder, inputs, path.bleed_size())
    say("block run: each bank size at every code behind its tap wire")
    banks = blockruns.bank_block_run(folder, inputs, path.wire_lengths())
    return Parameters(switches, passives, banks, list(inputs.header))


# whole path on the model, .sp as on the transistors


def sp_deck(parameters, codes, sweep, prefix="model", bits=2):
    """Deck that writes PREFIX_cC_sS.s2p for every code C (all banks alike) and state S."""
    path = read_path(bits)
    given = " ".join(f"{code}={{code}}" for code in _code_names(path.banks))
    lines = ["* CISTAP RF path on the Verilog-A model", *corner_lines(parameters), *model_lines(),
             path_subckt("cistap_model", parameters, path),
             ".param state=0 code=4",
             "Vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50",
             "Vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50",
             f"Xdut rf_in rf_out 0 cistap_model state={{state}} {given}",
             ".control", *control_head()]
    for code in codes:
        for state in range(path.states):
            lines += [f"alterparam code = {code}", f"alterparam state = {state}", "reset", f"sp {sweep}",
                      "let Rbase = 50", "let S11 = S_1_1", "let S12 = S_1_2", "let S21 = S_2_1", "let S22 = S_2_2",
                      f"wrs2p {prefix}_c{code}_s{state}.s2p", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def sweep_model(parameters, folder, codes, sweep, bits=2):
    """S-matrices of the model, shape (codes, states, points, 2, 2), and the grid."""
    folder = Path(folder)
    rfdeck.run(sp_deck(parameters, codes, sweep, bits=bits), folder, "model_sp")
    found, grid = [], None
    for code in codes:
        grid, s = touchstone.read_states(folder / f"model_c{code}", states=_circuit(bits).states)
        found.append(s)
    return grid, np.array(found)


# many dice on the model


def even_grid(frequencies):
    """A .ac sweep on an even grid that holds every frequency, and their indices on it.

    ngspice runs a second analysis of a large deck many times slower than the
    first, so every frequency comes from one sweep. Its lin 2 gives one point,
    so an even grid has one point or at least three.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0 or not np.all(np.isfinite(frequencies)):
        raise ValueError("frequencies must be a non-empty 1-D list of numbers")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies must be positive and rising")
    hertz = [int(round(value)) for value in frequencies]
    if len(hertz) == 1:
        return f"lin 1 {hertz[0]} {hertz[0]}", [0]
    step = 0
    for value in hertz[1:]:
        step = math.gcd(step, value - hertz[0])
    points = (hertz[-1] - hertz[0]) // step + 1
    if points == 2:
        return f"lin 3 {hertz[0]} {hertz[-1]}", [0, 2]
    if points > MAX_POINTS:
        raise ValueError(f"frequencies need {points} points on an even grid, at most {MAX_POINTS} allowed")
    return f"lin {points} {hertz[0]} {hertz[-1]}", [(value - hertz[0]) // step for value in hertz]


def read_raw(path):
    """Vectors of an ngspice binary raw file of one complex plot."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: raw file is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ModelError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0].strip().lower(): line.split(":", 1)[1].strip() for line in header
              if ":" in line and not line.startswith("\t")}
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise ModelError(f"{path}: header gives no variable or point count") from None
    if "complex" not in fields.get("flags", ""):
        raise ModelError(f"{path}: plot is not complex")
    start = header.index("Variables:") + 1 if "Variables:" in header else None
    if start is None:
        raise ModelError(f"{path}: no variable list")
    names = [line.split()[1].lower() for line in header[start:start + count]]
    values = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if values.size != points * count * 2:
        raise ModelError(f"{path}: {values.size} numbers where {points * count * 2} are expected, so the file is cut")
    values = values.reshape(points, count, 2)
    complex_values = values[..., 0] + 1j * values[..., 1]
    return {name: complex_values[:, index] for index, name in enumerate(names)}


def _codes(codes, dice, banks):
    codes = np.asarray(codes, dtype=int)
    if codes.shape == (banks,):
        codes = np.tile(codes, (dice, 1))
    if codes.shape != (dice, banks) or np.any(codes < 0) or np.any(codes >= CODES):
        raise ValueError(f"codes must be {banks} codes 0 to 7, or one such row per die")
    return codes


def dice_deck(parameters, path, dice, codes, sweep, reflections, first=0):
    """Deck with every state of every die side by side, each with its own 50 Ohm ends.

    A die's state runs once driven at rf_in and, for S22, once more driven
    at rf_out, both in the one .ac.
    """
    lines = ["* CISTAP model dice", *corner_lines(parameters), *model_lines()]
    body, saves = [], []
    directions = ("f", "r") if reflections else ("f",)
    for index, factors in enumerate(dice):
        die = first + index
        lines.append(path_subckt(f"die{die}", parameters, path, factors))
        codes_text = " ".join(f"code{bank}={codes[index][bank]}" for bank in range(len(path.banks)))
        for state in range(path.states):
            for direction in directions:
                copy = f"d{die}s{state}{direction}"
                driven, loaded = ("in", "out") if direction == "f" else ("out", "in")
                body += [f"X{copy} {copy}_in {copy}_out 0 die{die} state={state} {codes_text}",
                         f"v{copy} {copy}_source 0 dc 0 ac 1", f"R{copy}s {copy}_source {copy}_{driven} 50",
                         f"R{copy}l {copy}_{loaded} 0 50"]
                saves += [f"v({copy}_in)", f"v({copy}_out)"]
    lines += body
    lines += [".save " + " ".join(saves[start:start + 20]) for start in range(0, len(saves), 20)]
    lines += [".control", *control_head(), "set filetype=binary", f"ac {sweep}", "write dice.raw",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def dice_sparams(parameters, dice, codes, frequencies, folder, reflections=True, dice_per_run=50, say=print,
                 bits=2):
    """S-parameters of every state of many model dice.

    parameters: Parameters from block_runs() at the corner in question.
    dice: list of dicts of multiplicative factors keyed by element (see
    element_keys(); a missing key means 1.0).
    codes: a code for each bank (code0 up), one row per die or one row for all.
    frequencies: rising frequencies in Hz.
    Returns "frequency" and the complex arrays "S21", "S11" and "S22" of
    shape (dice, states, frequencies); S22 only with reflections.
    The dice run side by side in one .ac a deck, dice_per_run dice a deck.
    """
    folder = Path(folder)
    dice = list(dice)
    if not dice:
        raise ValueError("no dice")
    path = read_path(bits)
    codes = _codes(codes, len(dice), len(path.banks))
    frequencies = np.asarray(frequencies, dtype=float)
    sweep, picked = even_grid(frequencies)
    for factors in dice:
        check_factors(path, factors)
    results = {"S21": [], "S11": [], "S22": []}
    for first in range(0, len(dice), dice_per_run):
        batch = dice[first:first + dice_per_run]
        run_folder = folder / f"dice_{first}"
        say(f"model dice {first} to {first + len(batch) - 1}, {len(frequencies)} frequencies")
        rfdeck.run(dice_deck(parameters, path, batch, codes[first:first + len(batch)], sweep, reflections, first),
                   run_folder, "dice")
        found = _read_points(run_folder / "dice.raw", picked, frequencies)
        for index in range(len(batch)):
            die = first + index
            s21, s11, s22 = [], [], []
            for state in range(path.states):
                copy = f"d{die}s{state}"
                s21.append(2 * found[f"v({copy}f_out)"])
                s11.append(2 * found[f"v({copy}f_in)"] - 1)
                if reflections:
                    s22.append(2 * found[f"v({copy}r_out)"] - 1)
            results["S21"].append(s21)
            results["S11"].append(s11)
            results["S22"].append(s22)
    found = {"frequency": frequencies, "S21": np.array(results["S21"]), "S11": np.array(results["S11"])}
    if reflections:
        found["S22"] = np.array(results["S22"])
    return found


def _read_points(path, picked, frequencies):
    """Vectors of a raw file at the asked frequencies of its grid."""
    vectors = read_raw(path)
    grid = vectors.get("frequency")
    if grid is None or grid.size <= max(picked) or np.max(np.abs(grid.real[picked] - frequencies)) > 1.0:
        raise ModelError(f"{path}: the run did not cover the frequencies asked for")
    found = {}
    for key, values in vectors.items():
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{path}: {key} is not finite")
        found[key] = values[picked]
    return found


def corner_lines(parameters):
    """Corner header that the block runs were made with, for the passive models."""
    if not parameters.header:
        raise ModelError("parameters carry no corner header")
    return list(parameters.header)
