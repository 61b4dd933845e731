"""APN element values, AC model and netlists"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cistap import design

PASSIVES = Path(__file__).resolve().parent.parent / "models" / "passives.spice"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", word.lower())
    if not match:
        raise ValueError(f"{word!r} is not a SPICE number")
    return float(match[1]) * SCALES.get(match[2] or "", 1.0)


def passive_defaults(name, path=PASSIVES):
    """Default parameters of one subcircuit of the passive models."""
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", Path(path).read_text())
    if not match:
        raise ValueError(f"{path}: no .subckt {name}")
    return {key.lower(): spice_number(value) for key, value in re.findall(r"(\w+)=(\S+)", match[1])}

# cap_cmim of the kit, w and l in um
CMIM_AREA = 1.5e-15
CMIM_EDGE = 40e-18
CMIM_SERIES = 55e-3
CMIM_GRID = 0.01
CMIM_MIN_UM = 1.14

# tap_wire and coils as the generated netlists instantiate them, so the
# absorption follows any change of the models' defaults
_WIRE = passive_defaults("tap_wire")
WIRE_L, WIRE_R, WIRE_C = _WIRE["lpu"], _WIRE["rpu"], _WIRE["cpu"]
_COIL = passive_defaults("coil")
if {key: _COIL[key] for key in ("q", "fq")} != {key: passive_defaults("coil_pair")[key] for key in ("q", "fq")}:
    raise ValueError(f"{PASSIVES}: coil and coil_pair differ in q or fq")
COIL_Q, COIL_Q_FREQ = _COIL["q"], _COIL["fq"]

# rhigh bleed, 100 kOhm and 1.5 fF at res_typ, 10 to 40 GHz (measured in
# ngspice, w = 0.5 um)
BLEED_W_UM = 0.5
BLEED_L_UM = 30.8
BLEED_OHM = 100e3
BLEED_C = 1.5e-15



def coupled_section(w0, q, r):
    """Section with Q_pole < 1: centre-tapped coil, bridging Ca, shunt Cb.

    With each half La and mutual M, the T equivalent has series arms La + M
    and a shunt arm -M + 1/(s Cb). The even half is s (La - M) + 2/(s Cb),
    the odd half s (La + M) in parallel with 1/(2 s Ca). Their product equals
    R^2 at every frequency when (La - M) Cb = 4 (La + M) Ca, and the even
    reflection is then the all-pass D(-s)/D(s).
    """
    if not 0.0 < q < 1.0:
        raise ValueError(f"coupled-coil section needs 0 < Q_pole < 1, got {q:.4f}")
    l_minus = r * q / w0
    l_plus = r / (w0 * q)
    return {
        "La1": (l_plus + l_minus) / 2.0,
        "M1": (l_plus - l_minus) / 2.0,
        "Ca1": q / (2.0 * r * w0),
        "Cb1": 2.0 / (w0 * r * q),
    }


def capacitor_t_section(w0, q, r):
    """Section with Q_pole > 1: series pair Ca, bridging La, shunt Lb with Cb.

    The even half is 1/(s Ca) + 2 s Lb + 2/(s Cb), the odd half s La / 2 in
    parallel with 1/(s Ca). Constant resistance needs 4 Lb Cb = La (Cb + 2 Ca)
    and R^2 = La Lb w0^2.
    """
    if q <= 1.0:
        raise ValueError(f"capacitor-T section needs Q_pole > 1, got {q:.4f}")
    return {
        "La2": 2.0 * r / (q * w0),
        "Lb2": r * q / (2.0 * w0),
        "Ca2": q / (r * w0),
        "Cb2": 2.0 * q / (r * w0 * (q**2 - 1.0)),
    }


def cmim_value(w_um, l_um):
    return CMIM_AREA * w_um * l_um + CMIM_EDGE * 2.0 * (w_um + l_um)


def cmim_size(c):
    """w and l on the grid, near square, whose kit value is closest to c."""
    side = (-4 * CMIM_EDGE + np.sqrt(16 * CMIM_EDGE**2 + 4 * CMIM_AREA * c)) / (2 * CMIM_AREA)
    w = max(round(side / CMIM_GRID) * CMIM_GRID, CMIM_MIN_UM)
    l_exact = (c - 2 * CMIM_EDGE * w) / (CMIM_AREA * w + 2 * CMIM_EDGE)
    l = max(round(l_exact / CMIM_GRID) * CMIM_GRID, CMIM_MIN_UM)
    return round(w, 2), round(l, 2), cmim_value(w, l)


@dataclass
class Network:
    """One APN scaled to its impedance and frequency."""

    name: str
    offset: float
    kind: str
    tap: str
    sections: tuple
    values: dict
    centre: float

    def tap_name(self):
        return "Cb1" if self.tap == "cb1" else "Cb2"

    def bank(self):
        """Bank capacitance that the tap capacitor gives up."""
        code4 = {**design.BANK_CODE4_FF, **design.STAGE_BANK_CODE4_FF}
        offset = {**design.BANK_OFFSET_FF, **design.STAGE_BANK_OFFSET_FF}
        return (code4[self.name] - offset.get(self.name, 0.0)) * 1e-15

    def nodes(self):
        """Top nodes of Cb1 and Cb2, and the node where the tap wire starts.

        The tap capacitor sits at the bank's end of the wire, so the wire
        is in series with the whole shunt capacitance and adds to the coil
        of that branch.
        """
        if self.tap == "cb1":
            return "tap", "b2", "ct"
        return "ct", "tap", "b2"

    def drawn(self, bank=None):
        """Element values of the netlist.

        The tap capacitor gives up the bank (at reset code, or below it for
        a network in design.BANK_OFFSET_FF) and the wire's capacitance, and Cb2 the
        bleed's. The wire's inductance comes off Lb2, or for a bank on Cb1 it
        moves from the winding halves into the mutual inductance, so the T
        equivalent of the coil keeps its arms and its shunt branch stays
        -M1 + 1/(s Cb1).
        """
        bank = self.bank() if bank is None else bank
        wire_l = WIRE_L * design.TAP_WIRE_UM
        v = dict(self.values)
        v[self.tap_name()] -= bank + WIRE_C * design.TAP_WIRE_UM
        v["Cb2"] -= BLEED_C
        if self.tap == "cb1":
            v["La1"] -= wire_l
            v["M1"] += wire_l
        else:
            v["Lb2"] -= wire_l
        for name, value in v.items():
            if value <= 0:
                raise ValueError(f"{self.name}: bank, wire and bleed leave {name} at {value:.3g}")
        return v

    @property
    def k(self):
        """Coupling of the drawn coil."""
        v = self.drawn()
        return v["M1"] / v["La1"]


def scale(name, offset, kind, tap, sections, omega_scale, centre, r=design.Z0):
    """Prototype sections (tau = 1, 1 Ohm) to element values."""
    real = tuple((w0 * omega_scale, q) for w0, q in sections)
    values = coupled_section(*real[0], r)
    values.update(capacitor_t_section(*real[1], r))
    return Network(name, offset, kind, tap, real, values, centre)


# AC model. Every element is a branch between two nodes; a coupled pair is
# two branches with a 2x2 impedance block. Node "vss" is the reference.


def branches(net, realised=True, cap_scale=1.0, coil_q=COIL_Q, bank=None):
    """Branch list of one network.

    Ideal gives the synthesised values. Realised gives what the netlist
    holds: grid-sized cap_cmim with series resistance, the tap capacitor at
    the end of tap_wire with the bank, the bleed and coil loss.
    """
    bank = net.bank() if bank is None else bank
    if realised:
        v = net.drawn(bank)
        cb1_node, cb2_node, wire_from = net.nodes()
    else:
        v = net.values
        cb1_node, cb2_node = "ct", "b2"
    loss = realised and coil_q
    out = []

    def cap(a, b, c):
        if realised:
            out.append(("rc", (a, b), (CMIM_SERIES, cmim_size(c)[2] * cap_scale)))
        else:
            out.append(("rc", (a, b), (0.0, c * cap_scale)))

    def coil_r(l):
        return 2 * np.pi * COIL_Q_FREQ * l / coil_q if loss else 0.0

    # section 1
    out.append(("pair", (("in", "ct"), ("ct", "mid")), (coil_r(v["La1"]), v["La1"], v["M1"])))
    cap("in", "mid", v["Ca1"])
    cap(cb1_node, "vss", v["Cb1"])

    # section 2
    out.append(("rl", ("mid", "out"), (coil_r(v["La2"]), v["La2"])))
    cap("mid", "c2", v["Ca2"])
    cap("c2", "out", v["Ca2"])
    out.append(("rl", ("c2", "b2"), (coil_r(v["Lb2"]), v["Lb2"])))
    cap(cb2_node, "vss", v["Cb2"])

    # tap wire, bank and bleed
    if realised:
        half = WIRE_C * design.TAP_WIRE_UM / 2 * cap_scale
        out.append(("rc", (wire_from, "vss"), (0.0, half)))
        out.append(("rl", (wire_from, "tap"), (WIRE_R * design.TAP_WIRE_UM, WIRE_L * design.TAP_WIRE_UM)))
        out.append(("rc", ("tap", "vss"), (0.0, half)))
        out.append(("rc", ("tap", "vss"), (0.0, bank * cap_scale)))
        out.append(("r", (cb2_node, "vss"), (BLEED_OHM,)))
        out.append(("rc", (cb2_node, "vss"), (0.0, BLEED_C)))
    return out


def sparams(branch_list, freq, z0=design.Z0):
    """S11, S21 and S22 of a branch list between nodes in and out."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    omega = 2 * np.pi * freq
    nodes = ["in", "out"]
    for _, terminals, _ in branch_list:
        pairs = terminals if isinstance(terminals[0], tuple) else (terminals,)
        for a, b in pairs:
            for node in (a, b):
                if node != "vss" and node not in nodes:
                    nodes.append(node)
    index = {n: i for i, n in enumerate(nodes)}
    y = np.zeros((freq.size, len(nodes), len(nodes)), dtype=complex)

    def stamp(a, b, c, d, adm):
        # current into branch (a, b) driven by the voltage of branch (c, d)
        for row, rs in ((a, 1), (b, -1)):
            for col, cs in ((c, 1), (d, -1)):
                if row != "vss" and col != "vss":
                    y[:, index[row], index[col]] += rs * cs * adm

    for kind, terminals, values in branch_list:
        if kind == "rc":
            r, c = values
            adm = 1j * omega * c / (1.0 + 1j * omega * c * r)
            stamp(*terminals, *terminals, adm)
        elif kind == "rl":
            r, l = values
            adm = 1.0 / (r + 1j * omega * l)
            stamp(*terminals, *terminals, adm)
        elif kind == "r":
            stamp(*terminals, *terminals, np.full(freq.size, 1.0 / values[0]))
        elif kind == "pair":
            r, l, m = values
            zs = r + 1j * omega * l
            zm = 1j * omega * m
            det = zs * zs - zm * zm
            blocks = ((zs / det, -zm / det), (-zm / det, zs / det))
            for i, first in enumerate(terminals):
                for j, second in enumerate(terminals):
                    stamp(*first, *second, blocks[i][j])
        else:
            raise ValueError(kind)

    for port in ("in", "out"):
        y[:, index[port], index[port]] += 1.0 / z0
    s = {}
    for port, other in (("in", "out"), ("out", "in")):
        current = np.zeros((freq.size, len(nodes)), dtype=complex)
        current[:, index[port]] = 2.0 / z0
        volts = np.linalg.solve(y, current[..., None])[..., 0]
        s[port] = (volts[:, index[port]] - 1.0, volts[:, index[other]])
    return {"S11": s["in"][0], "S21": s["in"][1], "S12": s["out"][1], "S22": s["out"][0]}


def ripple_deg(reference, states):
    """Relative ripple of each state against reference, deg.

    The ripple of a state is half the peak-to-peak, over the sweep, of the
    phase of its S21 relative to S21 of the reference. A constant offset does
    not count, because trim takes it out.
    """
    reference = np.asarray(reference)
    ripple = []
    for state in states:
        state = np.asarray(state)
        if state.shape != reference.shape or reference.size < 2:
            raise ValueError("state and reference sweeps differ or are empty")
        if not np.all(np.isfinite(state)) or not np.all(np.isfinite(reference)):
            raise ValueError("sweep holds a value that is not finite")
        relative = np.unwrap(np.angle(state / reference))
        ripple.append(np.degrees(relative.max() - relative.min()) / 2.0)
    return ripple


def relative_ripple(nets, freq, **model):
    """Ripple of states 1 to 3 against the +90 deg network (state 0)."""
    s21 = [sparams(branches(net, **model), freq)["S21"] for net in nets]
    return ripple_deg(s21[0], s21[1:])


def netlist(net, generator="cistap/synth.py"):
    """Subcircuit text of one network."""
    synthesised = net.values
    v = net.drawn()
    cb1_node, cb2_node, wire_from = net.nodes()
    tap = net.tap_name()
    wire = f"{WIRE_L * design.TAP_WIRE_UM * 1e12:g} pH of wire"
    title = f"* {net.name}: {net.offset:+.0f} deg all-pass network (Type {net.kind})"
    lines = [
        title.replace("+0 deg", "0 deg"),
        f"* Generated by `make synth` from {generator}. Do not edit.",
        "",
        f".subckt {net.name} in out tap vss",
    ]

    def cap(label, a, b, name):
        w, l, real = cmim_size(v[name])
        taken = []
        if name == tap:
            taken.append(f"bank ({net.bank() * 1e15:.1f} fF) and wire")
        if name == "Cb2":
            taken.append("bleed")
        note = f", synthesised {synthesised[name] * 1e15:.1f} fF less {' and '.join(taken)}" if taken else ""
        lines.append(f"X{label} {a} {b} cap_cmim w={w:.2f}u l={l:.2f}u $ {real * 1e15:.1f} fF{note}")

    # section 1
    (w01, q1), (w02, q2) = net.sections
    lines.append(f"* section 1, f0 {w01 / 2e9 / np.pi:.2f} GHz, Q_pole {q1:.4f}")
    coil = (
        f"XLa1 in ct ct mid coil_pair l={v['La1'] * 1e12:.2f}p k={v['M1'] / v['La1']:.4f}"
        f" $ M1 {v['M1'] * 1e12:.2f} pH"
    )
    if tap == "Cb1":
        coil += (
            f", synthesised {synthesised['La1'] * 1e12:.2f} and {synthesised['M1'] * 1e12:.2f} pH"
            f" with {wire} moved into M1"
        )
    lines.append(coil)
    cap("Ca1", "in", "mid", "Ca1")
    cap("Cb1", cb1_node, "vss", "Cb1")

    # section 2
    lines.append("")
    lines.append(f"* section 2, f0 {w02 / 2e9 / np.pi:.2f} GHz, Q_pole {q2:.4f}")
    lines.append(f"XLa2 mid out coil l={v['La2'] * 1e12:.2f}p")
    cap("Ca2a", "mid", "c2", "Ca2")
    cap("Ca2b", "c2", "out", "Ca2")
    coil = f"XLb2 c2 b2 coil l={v['Lb2'] * 1e12:.2f}p"
    if tap == "Cb2":
        coil += f" $ synthesised {synthesised['Lb2'] * 1e12:.2f} pH less {wire}"
    lines.append(coil)
    cap("Cb2", cb2_node, "vss", "Cb2")

    # tap and bleed
    lines.append("")
    lines.append(f"* Connect the trim bank. {tap} sits at the bank's end of the wire, so")
    lines.append("* the wire only adds to the series inductance of the shunt branch.")
    lines.append(f"XW1 {wire_from} tap vss tap_wire len={design.TAP_WIRE_UM:g}")
    lines.append("")
    island = "the Lb2 node and the tap" if tap == "Cb2" else "and the Lb2 node"
    lines.append(f"* Bleed the capacitor-T centre{',' if tap == 'Cb2' else ''} {island} to vss, as they")
    lines.append("* have no other DC path. One resistor holds them all through Lb2.")
    lines.append(f"XR1 {cb2_node} vss vss rhigh w={BLEED_W_UM}u l={BLEED_L_UM}u")
    lines.append(f".ends {net.name}")
    return "\n".join(lines) + "\n"
