"""DC path of every subcircuit node"""

import pathlib
import re
from dataclasses import dataclass

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).resolve().parent / "cases"

# netlists that other make targets write must be there, or the check fails
REQUIRED = [
    "build/xschem/sp4t.spice",
    "build/xschem/trim_bank.spice",
    "build/xschem/trim_bank_fine.spice",
    "build/xschem/gate_driver.spice",
    "build/xschem/gate_driver_stage.spice",
    "build/xschem/spdt.spice",
    "build/logic/cistap_ctrl.spice",
    "models/passives.spice",
]
GROUND = {"0", "gnd"}

# kit devices: which pins conduct at DC
OPEN = {"cap_cmim", "cap_rfcmim", "cparasitic"}
RESISTORS = {"rhigh", "rppd", "rsil"}
MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")
CELL = re.compile(r"sg13g2_")


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list


def logical_lines(path):
    """Lines of a netlist with continuations joined and comments removed."""
    lines = []
    for raw in path.read_text().splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line).lower() for line in lines]


def read_netlist(path, library, seen=None):
    """Add the subcircuits of path, and of what it includes, to library."""
    seen = set() if seen is None else seen
    path = path.resolve()
    if path in seen:
        return []
    seen.add(path)
    names = []
    current = None
    for line in logical_lines(path):
        tokens = line.split()
        if tokens[0] == ".include":
            target = (path.parent / tokens[1].strip("'\"")).resolve()
            if target.exists():
                read_netlist(target, library, seen)
        elif tokens[0] == ".subckt":
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            current = Subckt(tokens[1], ports, [])
        elif tokens[0] == ".ends":
            library[current.name] = current
            names.append(current.name)
            current = None
        elif current is not None and not tokens[0].startswith("."):
            current.devices.append(tokens)
    return names


class Nodes:
    """Union-find over the nodes of one subcircuit."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, *nodes):
        for node in nodes[1:]:
            self.parent[self.find(node)] = self.find(nodes[0])


NODE_COUNT = {"r": 2, "l": 2, "c": 2, "v": 2, "i": 2, "d": 2, "b": 2, "e": 4, "g": 4, "f": 2, "h": 2, "m": 4, "k": 0}


def pins_of(device):
    """Nodes of one device line, without its model, value or parameters."""
    kind = device[0][0]
    if kind == "x":
        return [t for t in device[1:] if "=" not in t][:-1]
    if kind not in NODE_COUNT:
        raise ValueError(f"{device[0]}: element type not known to the check")
    return device[1 : 1 + NODE_COUNT[kind]]


def conducting_groups(device, library, partitions):
    """Groups of device pins that a DC current can flow between."""
    name, pins, kind = device[0], pins_of(device), device[0][0]
    if kind in "rlveh":
        return [pins[:2]]
    if kind in "cigfkd":
        return []
    if kind == "b":
        return [pins] if any(t.startswith("v=") for t in device) else []
    if kind == "m":
        return [[pins[0], pins[2], pins[3]]]

    model = [t for t in device[1:] if "=" not in t][-1]
    if model in OPEN:
        return []
    if model in RESISTORS:
        return [pins[:2]]
    if MOS.match(model):
        return [[pins[0], pins[2], pins[3]]]
    if CELL.match(model):
        return [pins]
    if model == "coil":
        return [pins[:2]]
    if model == "coil_pair":
        return [pins[0:2], pins[2:4]]
    if model in ("tap_wire", "rf_line"):
        return [pins[:2]]
    if model not in library:
        raise ValueError(f"{name}: subcircuit {model} is not defined")
    groups, grounded = partition(library[model], library, partitions)
    if len(pins) != len(library[model].ports):
        raise ValueError(f"{name}: {len(pins)} pins on {model}, which has {len(library[model].ports)}")
    out = [[pins[i] for i in group] for group in groups]
    out += [[pins[i], "0"] for i in grounded]
    return out


def partition(subckt, library, partitions):
    """Ports of subckt joined by DC paths inside it, and ports tied to ground."""
    if subckt.name in partitions:
        if partitions[subckt.name] is None:
            raise ValueError(f"{subckt.name} instantiates itself")
        return partitions[subckt.name]
    partitions[subckt.name] = None
    nodes = connect(subckt, library, partitions)
    by_root = {}
    for index, port in enumerate(subckt.ports):
        by_root.setdefault(nodes.find(port), []).append(index)
    ground_roots = {nodes.find(g) for g in GROUND - set(subckt.ports) if g in nodes.parent}
    groups = [group for group in by_root.values() if len(group) > 1]
    grounded = [i for i, port in enumerate(subckt.ports) if nodes.find(port) in ground_roots]
    partitions[subckt.name] = (groups, grounded)
    return groups, grounded


def connect(subckt, library, partitions):
    nodes = Nodes()
    for port in subckt.ports:
        nodes.find(port)
    for device in subckt.devices:
        for pin in pins_of(device):
            nodes.find(pin)
        for group in conducting_groups(device, library, partitions):
            nodes.join(*group)
    return nodes


def floating_nodes(subckt, library):
    """Nodes of subckt with no DC path to a port or to ground."""
    nodes = connect(subckt, library, {})
    anchors = {nodes.find(node) for node in subckt.ports}
    anchors |= {nodes.find(node) for node in GROUND if node in nodes.parent}
    return sorted(node for node in nodes.parent if nodes.find(node) not in anchors)


def sources():
    found = sorted((ROOT / "circuits").glob("*.spice")) + sorted((ROOT / "build" / "xschem").glob("*.spice"))
    found += [ROOT / p for p in REQUIRED]
    unique = []
    for path in found:
        if path not in unique:
            unique.append(path)
    return unique


@pytest.fixture(scope="module")
def library():
    pool = {}
    for path in sources():
        if path.exists():
            read_netlist(path, pool)
    return pool


@pytest.mark.parametrize("path", sources(), ids=lambda p: str(p.relative_to(ROOT)))
def test_dc_path(path, library, say):
    assert path.exists(), f"{path.relative_to(ROOT)} missing, build it first (make netlists, make logic)"
    names = read_netlist(path, {})
    assert names, f"{path.relative_to(ROOT)} defines no subcircuit"
    for name in names:
        floating = floating_nodes(library[name], library)
        assert floating == [], f"{name}: no DC path from {', '.join(floating)}"
        say(f"{path.relative_to(ROOT)}: {name}, {len(library[name].devices)} devices, every node has a DC path")


def test_planted_floating_t_centre(say):
    # a capacitor-T section without its bleed must be caught
    pool = {}
    read_netlist(CASES / "floating_t_centre.spice", pool)
    read_netlist(ROOT / "models" / "passives.spice", pool)
    floating = floating_nodes(pool["apn_no_bleed"], pool)
    say(f"planted case: floating nodes {floating}")
    assert floating == ["b2", "c2"]

    # the same section with the bleed passes
    bled = pool["apn_no_bleed"]
    bled.devices.append(["xr1", "b2", "vss", "vss", "rhigh", "w=0.5u", "l=30.8u"])
    assert floating_nodes(bled, pool) == []

    # a device the check cannot judge fails it
    bled.devices.append(["xq1", "c2", "vss", "mystery_device"])
    with pytest.raises(ValueError):
        floating_nodes(bled, pool)
