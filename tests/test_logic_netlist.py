"""Logic netlist against the kit's cell SPICE"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT_SPICE = (
    Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
)
BUILD = ROOT / "build" / "logic"
CASES = ROOT / "tests" / "cases" / "logic_netlist"
WRITER = ROOT / "rtl" / "verilog_to_spice.py"

CTRL_PORTS = (
    "phase0 phase1 rst_n scan_clk scan_en scan_in scan_out sel0 sel1 sel2 sel3 "
    "trim0_0 trim0_1 trim0_2 trim1_0 trim1_1 trim1_2 trim2_0 trim2_1 trim2_2 "
    "trim3_0 trim3_1 trim3_2 vdd vss"
).split()
CTRL3_PORTS = (
    "phase0 phase1 phase2 rst_n scan_clk scan_en scan_in scan_out sel0 sel1 sel2 sel3 sel180_0 sel180_1 "
    "trim0_0 trim0_1 trim0_2 trim1_0 trim1_1 trim1_2 trim2_0 trim2_1 trim2_2 "
    "trim3_0 trim3_1 trim3_2 trim4_0 trim4_1 trim4_2 trim5_0 trim5_1 trim5_2 vdd vss"
).split()
MACROS = {"cistap_ctrl": ("cistap.spice", CTRL_PORTS), "cistap3_ctrl": ("cistap3.spice", CTRL3_PORTS)}


def kit_pins(path):
    pins = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    assert pins, f"{path}: no subcircuits"
    return pins


def node(net):
    net = net.strip().lstrip("\\").strip()
    bit = re.fullmatch(r"(\w+)\s*\[(\d+)\]", net)
    if not bit:
        return net.lower()
    base, index = bit.groups()
    joint = "_" if base[-1].isdigit() else ""
    return f"{base}{joint}{index}".lower()


def verilog_cells(path):
    text = Path(path).read_text()
    cells = {}
    for cell, name, body in re.findall(r"\b(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", text, flags=re.S):
        pins = dict(re.findall(r"\.(\w+)\s*\(([^()]*)\)", body))
        cells[name.lstrip("\\")] = (cell, pins)
    assert cells, f"{path}: no kit cells"
    return cells


def spice_cells(path):
    lines = Path(path).read_text().splitlines()
    ports, elements, inside = None, [], False
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            ports, inside = [field.lower() for field in fields[2:]], True
        elif keyword == ".ends":
            inside = False
        elif inside:
            elements.append(fields)
    assert ports is not None, f"{path}: no .subckt line"
    return ports, elements


def pin_problems(spice, verilog, kit):
    """Return every fault of a SPICE netlist against its gate-level Verilog."""
    problems = []
    _, elements = spice_cells(spice)
    cells = verilog_cells(verilog)
    seen = set()
    for fields in elements:
        name, nodes, cell = fields[0], [item.lower() for item in fields[1:-1]], fields[-1]
        if not name.upper().startswith("X"):
            problems.append(f"{name}: element is not a kit cell instance")
            continue
        if cell not in kit:
            problems.append(f"{name}: {cell} is not a kit cell")
            continue
        order = kit[cell]
        if len(nodes) != len(order):
            problems.append(f"{name}: {len(nodes)} pins, {cell} has {len(order)}")
            continue
        instance = name[1:]
        if instance not in cells:
            problems.append(f"{name}: no such instance in the Verilog")
            continue
        seen.add(instance)
        verilog_cell, connections = cells[instance]
        if verilog_cell != cell:
            problems.append(f"{name}: {cell} here, {verilog_cell} in the Verilog")
        for pin, actual in zip(order, nodes):
            if pin in ("VDD", "VSS"):
                expected = pin.lower()
            elif pin in connections:
                expected = node(connections[pin])
            else:
                continue
            if actual != expected:
                problems.append(f"{name}: pin {pin} on {actual}, expected {expected}")
    for instance in sorted(set(cells) - seen):
        problems.append(f"{instance}: missing from the SPICE netlist")
    return problems


@pytest.fixture(scope="module")
def kit():
    print(f"\nreading kit cells from {KIT_SPICE}")
    assert KIT_SPICE.is_file(), f"kit cell SPICE not found at {KIT_SPICE}"
    return kit_pins(KIT_SPICE)


def write_case(verilog, spice):
    return subprocess.run(
        [sys.executable, str(WRITER), str(verilog), str(spice), "--kit-spice", str(KIT_SPICE)],
        capture_output=True,
        text=True,
    )


def test_kit_pin_order_known(kit):
    print("checking known kit pin orders")
    assert kit["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert kit["sg13g2_mux2_1"] == ["X", "A0", "A1", "S", "VDD", "VSS"]
    assert kit["sg13g2_tiehi"] == ["L_HI", "VDD", "VSS"]


@pytest.mark.parametrize("top", sorted(MACROS))
def test_ctrl_netlist(kit, top):
    spice = BUILD / f"{top}.spice"
    verilog = BUILD / f"{top}.v"
    print(f"checking {spice} against {verilog}")
    assert spice.is_file() and verilog.is_file(), "run make logic first"
    assert "generated" in spice.read_text().lower()

    ports, elements = spice_cells(spice)
    assert ports == MACROS[top][1]
    assert "'b" not in verilog.read_text(), "constant left without a tie cell"
    problems = pin_problems(spice, verilog, kit)
    print(f"{len(elements)} cells, {len(problems)} problems")
    assert not problems, "\n".join(problems)
    assert len(elements) == len(verilog_cells(verilog))


def macro_instance(path, cell):
    """Nodes of the one instance of cell in a hand-written macro."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found = [line.split()[1:-1] for line in text.splitlines() if line.split() and line.split()[-1] == cell
             and line.split()[0].upper().startswith("X")]
    assert len(found) == 1, f"{path}: {len(found)} instances of {cell}"
    return found[0]


@pytest.mark.parametrize("top", sorted(MACROS))
def test_macro_connects_every_port_in_order(top):
    macro, ports = MACROS[top]
    print(f"checking the {top} instance in circuits/{macro}")
    nodes = macro_instance(ROOT / "circuits" / macro, top)
    assert len(nodes) == len(ports)
    for port, net in zip(ports, nodes):
        assert net == re.sub(r"^trim", "t", port), f"{top} port {port} on {net}"


def test_macro_order_check_catches_a_swap(tmp_path):
    print("checking a copy of cistap3.spice with sel180_0 and sel180_1 exchanged")
    text = (ROOT / "circuits" / "cistap3.spice").read_text()
    swapped = text.replace("sel180_0 sel180_1\n+ t0_0", "sel180_1 sel180_0\n+ t0_0", 1)
    assert swapped != text
    (tmp_path / "cistap3.spice").write_text(swapped)
    nodes = macro_instance(tmp_path / "cistap3.spice", "cistap3_ctrl")
    assert [net for port, net in zip(CTRL3_PORTS, nodes) if net != re.sub(r"^trim", "t", port)] == ["sel180_1", "sel180_0"]


def test_writer_on_case(kit, tmp_path):
    spice = tmp_path / "shift2.spice"
    print(f"writing {spice} from the shift2 case")
    result = write_case(CASES / "shift2.v", spice)
    assert result.returncode == 0, result.stderr
    assert not pin_problems(spice, CASES / "shift2.v", kit)

    ports, elements = spice_cells(spice)
    assert ports == ["d", "en", "clk", "rst_n", "q0", "q1", "vdd", "vss"]
    flop = [fields for fields in elements if fields[0] == "X_6_"]
    assert flop == [["X_6_", "q0", "clk", "_0_", "rst_n", "vdd", "vss", "sg13g2_dfrbpq_1"]]


def test_swapped_pins_fail(kit):
    print("checking the planted netlist with CLK and D swapped")
    problems = pin_problems(CASES / "shift2_swapped.spice", CASES / "shift2.v", kit)
    print("\n".join(problems))
    assert len(problems) == 2
    assert all(problem.startswith("X_6_") for problem in problems)


def test_garbled_netlists_fail(kit, tmp_path):
    good = tmp_path / "good.spice"
    assert write_case(CASES / "shift2.v", good).returncode == 0
    text = good.read_text()

    # drop a pin, rename a cell, add an ideal element, lose an instance
    variants = {
        "short": text.replace("X_4_ _1_ en q0 vdd", "X_4_ _1_ en vdd"),
        "cell": text.replace("sg13g2_nor2b_1", "sg13g2_nor2b_9"),
        "ideal": text.replace(".ends", "R1 q0 vdd 1k\n.ends"),
        "lost": "\n".join(line for line in text.splitlines() if not line.startswith("X_7_")),
    }
    for label, variant in variants.items():
        print(f"checking garbled variant {label}")
        path = tmp_path / f"{label}.spice"
        path.write_text(variant)
        assert pin_problems(path, CASES / "shift2.v", kit), label

    print("checking a missing netlist")
    with pytest.raises(FileNotFoundError):
        pin_problems(tmp_path / "absent.spice", CASES / "shift2.v", kit)


def test_writer_rejects_bad_verilog(tmp_path):
    source = (CASES / "shift2.v").read_text()
    variants = {
        "assign": source.replace("endmodule", "  assign q[1] = q[0];\nendmodule"),
        "constant": source.replace(".S(en)", ".S(1'b0)"),
        "unknown": source.replace("sg13g2_nor2b_1", "sg13g2_nor2b_9"),
        "unconnected": source.replace("    .RESET_B(rst_n)\n  );\n  sg13g2_dfrbpq_1", "  );\n  sg13g2_dfrbpq_1").replace(
            ".Q(q[0]),", ".Q(q[0])"
        ),
    }
    for label, variant in variants.items():
        print(f"writing from bad Verilog: {label}")
        path = tmp_path / f"{label}.v"
        path.write_text(variant)
        result = write_case(path, tmp_path / f"{label}.spice")
        assert result.returncode != 0, label
        assert "verilog_to_spice" in result.stderr
