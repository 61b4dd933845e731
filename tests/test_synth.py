"""APN synthesis tests"""

import pathlib
import re

import numpy as np
import pytest

from cistap import design, networks, synth

ROOT = pathlib.Path(__file__).resolve().parents[1]

# "A 14-50 GHz Phase Shifter With All Pass Networks for 5G Mobile
# Applications", Table II (30 GHz, 50 Ohm), in pH and fF
TABLE_II = {
    90: {"La1": 614.58, "Cb1": 760.98, "Ca2": 90.88},
    45: {"La1": 437.88, "Cb1": 538.15, "Ca2": 86.88},
    0: {"La1": 282.84, "Cb1": 353.88, "Ca2": 74.39},
    -45: {"La1": 245.14, "Cb1": 227.04, "Ca2": 88.23},
}
# The paper's Section IV-A gives n = 4, tau = 1, delta = 0.01 rad and
# Q_pole 0.55, 0.55 and 0.60. The centre of the band common to all four is
# scaled to 30 GHz.
PAPER_DELTA = 0.01
PAPER_Q = {90: 0.55, 45: 0.55, 0: 0.60}

# The solver lands within 11 % of these values. Table II's own Q_pole row
# does not agree with its element values (its +90 and 0 deg coils give
# Q_pole 0.54 and 0.53), so a tighter tolerance would test the table.
# 20 % still fails a factor of 2 and a swap of the two sections.
TABLE_TOLERANCE = 0.20


@pytest.fixture(scope="module")
def design_run():
    return synth.synthesise()


def paper_networks():
    reference = synth.herrmann(np.radians(-45), PAPER_DELTA)
    plus90 = synth.herrmann(np.radians(90), PAPER_DELTA, PAPER_Q[90])
    plus45 = synth.herrmann(np.radians(45), PAPER_DELTA, PAPER_Q[45], start=plus90, steps=16)
    zero = synth.herrmann(0.0, PAPER_DELTA, PAPER_Q[0], start=plus45, steps=16)
    solved = {90: plus90, 45: plus45, 0: zero, -45: reference}
    low = max(a.low_edge for a in solved.values())
    high = min(a.high_edge for a in solved.values())
    omega_scale = 2 * np.pi * 30e9 / np.sqrt(low * high)
    return {
        offset: networks.scale(f"apn_{offset}", offset, a.kind, "cb1", a.sections, omega_scale, 30e9)
        for offset, a in solved.items()
    }


def in_table_units(net):
    return {
        name: net.values[name] * (1e12 if name.startswith("L") else 1e15) for name in ("La1", "Cb1", "Ca2")
    }


def table_misfits(values):
    misfits = []
    for offset, row in TABLE_II.items():
        for name, expected in row.items():
            error = values[offset][name] / expected - 1.0
            if abs(error) > TABLE_TOLERANCE:
                misfits.append((offset, name, error))
    return misfits


@pytest.fixture(scope="module")
def stage_run():
    return synth.synthesise(design.STAGE_DELTA_RAD, design.STAGE_CENTRE, synth.STAGE)


def test_unit_magnitude(design_run, say):
    unit_magnitude(design_run, say)


def unit_magnitude(run, say):
    solved, _, omega_scale, nets = run
    for net in nets:
        approximation = solved[net.offset]
        w = np.linspace(0.2, 12.0, 400)
        response = synth.allpass_response(w, approximation.poles())
        assert np.max(np.abs(np.abs(response) - 1.0)) < 1e-12

        # ideal elements against the poles
        s = networks.sparams(networks.branches(net, realised=False), w * omega_scale / (2 * np.pi))
        assert np.max(np.abs(np.abs(s["S21"]) - 1.0)) < 1e-9
        assert np.max(np.abs(s["S11"])) < 1e-9
        assert np.max(np.abs(s["S22"])) < 1e-9
        deviation = np.degrees(np.abs(np.angle(s["S21"] / response)))
        assert deviation.max() < 0.01
        say(f"{net.name}: |S21| = 1, S11 = 0, pole phase within {deviation.max():.1e} deg")


def test_equiripple(design_run, say):
    equiripple(design_run, say)


def equiripple(run, say):
    solved, _, _, _ = run
    for offset, a in solved.items():
        expected = design.ORDER if a.kind == "I" else design.ORDER - 1
        assert a.turning_points.size == expected

        # eq. 12 at band edges and turning points, eq. 13 at turning points
        alternation = a.sign * (-1.0) ** np.arange(a.points.size) * a.delta
        assert np.allclose(a.error(a.points), alternation, atol=1e-9, rtol=0)
        step = 1e-6
        slope = (a.error(a.turning_points + step) - a.error(a.turning_points - step)) / (2 * step)
        assert np.max(np.abs(slope)) < 1e-6

        # bounded by delta over the band, with exactly the expected extremes
        # that reach it (a band from DC may hold a shallow dip near zero)
        w = np.linspace(a.low_edge, a.high_edge, 20001)
        e = a.error(w)
        assert np.max(np.abs(e)) <= a.delta * (1 + 1e-6)
        inner = np.flatnonzero(np.diff(np.sign(np.diff(e)))) + 1
        assert np.count_nonzero(np.abs(e[inner]) > a.delta / 2) == expected
        say(f"{offset:+4.0f} deg: Type {a.kind}, {expected} turning points, |e| <= {a.delta} rad")


def test_alignment_targets(design_run, say):
    solved, band, omega_scale, nets = design_run
    ratio = band[1] / band[0]
    centre = np.sqrt(band[0] * band[1]) * omega_scale / (2 * np.pi)
    assert ratio >= design.BAND_RATIO_MIN
    assert design.F_CENTRE_RANGE[0] <= centre <= design.F_CENTRE_RANGE[1]
    for a in solved.values():
        assert a.delta <= design.DELTA_RAD
        assert a.low_edge <= band[0] * (1 + 1e-9) and a.high_edge >= band[1] * (1 - 1e-9)
        if a.kind == "II":
            assert a.q_fixed >= synth.Q_MIN
    for net in nets:
        assert 0 < net.k <= design.K_MAX
    say(f"aligned ratio {ratio:.3f}, centre {centre / 1e9:.2f} GHz, k <= {max(n.k for n in nets):.3f}")


def test_table_ii(say):
    values = {offset: in_table_units(net) for offset, net in paper_networks().items()}
    for offset, row in TABLE_II.items():
        text = ", ".join(f"{name} {values[offset][name]:.1f}/{row[name]}" for name in row)
        say(f"{offset:+4d} deg: {text}")
    assert table_misfits(values) == []

    # the tolerance catches a factor of 2 and swapped sections
    doubled = {o: {n: 2 * v for n, v in row.items()} for o, row in values.items()}
    halved = {o: {n: v / 2 for n, v in row.items()} for o, row in values.items()}
    assert len(table_misfits(doubled)) == 12
    assert len(table_misfits(halved)) == 12
    swapped = {}
    for offset, net in paper_networks().items():
        v = net.values
        swapped[offset] = {"La1": v["La2"] * 1e12, "Cb1": v["Cb2"] * 1e15, "Ca2": v["Ca1"] * 1e15}
    assert {offset for offset, _, _ in table_misfits(swapped)} == set(TABLE_II)


def test_section_limits():
    with pytest.raises(ValueError):
        networks.coupled_section(1e11, 1.2, 50.0)
    with pytest.raises(ValueError):
        networks.capacitor_t_section(1e11, 0.9, 50.0)
    start = synth.herrmann(np.radians(-45), 0.015)
    with pytest.raises(ValueError):
        synth.herrmann(np.radians(90), 0.015, 0.6, start=start)


def test_ripple_measure(say):
    freq = np.linspace(24e9, 44e9, 801)
    tau = 25e-12
    wobble = np.sin(2 * np.pi * (freq - freq[0]) / 5e9)
    reference = np.exp(-2j * np.pi * freq * tau)
    for amplitudes in ((1.0, 2.5, 0.4), (0.4, 2.5, 1.0)):
        states = [
            reference * np.exp(-1j * (np.radians(45 * (k + 1) + 134) + np.radians(a) * wobble))
            for k, a in enumerate(amplitudes)
        ]
        measured = networks.ripple_deg(reference, states)
        assert np.allclose(measured, amplitudes, atol=1e-3)
        say(f"planted {amplitudes} deg, measured {np.round(measured, 3).tolist()}")

    # a short or garbled sweep must not pass as a flat one
    with pytest.raises(ValueError):
        networks.ripple_deg(reference, [reference[:-1]])
    with pytest.raises(ValueError):
        networks.ripple_deg(reference, [np.where(freq > 30e9, np.nan, reference)])


def test_ripple_cap_corners(design_run, say):
    _, _, _, nets = design_run
    freq = np.linspace(design.F_LOW, design.F_HIGH, 386)
    for scale in synth.CAP_CORNERS:
        ripple = networks.relative_ripple(nets, freq, realised=True, cap_scale=scale)
        say(f"cap x{scale}: realised relative ripple {np.round(ripple, 2).tolist()} deg")
        assert max(ripple) <= synth.RIPPLE_MAX_DEG


def test_cmim_size():
    assert networks.cmim_value(10.0, 10.0) == pytest.approx(151.6e-15)
    for target in (22e-15, 60e-15, 208e-15, 790e-15):
        w, l, value = networks.cmim_size(target)
        assert abs(value - target) < 0.1e-15
        assert round(w * 100) == w * 100 and round(l * 100) == l * 100


def test_tap_absorbed(design_run, say):
    # R6: with lossless coils, the drawn network with wire and bank tracks
    # the synthesis over the band
    _, _, _, nets = design_run
    freq = np.linspace(design.F_LOW, design.F_HIGH, 78)
    for net in nets:
        ideal = networks.sparams(networks.branches(net, realised=False), freq)
        drawn = networks.sparams(networks.branches(net, realised=True, coil_q=None), freq)
        shift = np.degrees(np.max(np.abs(np.angle(drawn["S21"] / ideal["S21"]))))
        match = 20 * np.log10(np.max(np.abs(drawn["S11"])))
        say(f"{net.name}: bank on {net.tap_name()} through the wire, {shift:.2f} deg from ideal, S11 {match:.1f} dB")
        assert shift < 0.5
        assert match < -20.0

    # the same check fails when the bank is left out of the drawn values
    net = nets[-1]
    bare = networks.sparams(networks.branches(net, realised=True, coil_q=None, bank=0.0), freq)
    loaded = networks.branches(net, realised=True, coil_q=None, bank=0.0)
    loaded.append(("rc", ("tap", "vss"), (0.0, design.BANK_CODE4_FF[net.name] * 1e-15)))
    wrong = networks.sparams(loaded, freq)
    assert np.degrees(np.max(np.abs(np.angle(wrong["S21"] / bare["S21"])))) > 5.0


def parse_subckt(text):
    lines = [line.split(" $ ")[0] for line in text.splitlines()]
    devices = [line.split() for line in lines if line and line[0] in "XR"]
    header = next(line.split() for line in lines if line.lower().startswith(".subckt"))
    return header, devices


def test_generated_subcircuits(design_run, say):
    generated_subcircuits(design_run, say)


def generated_subcircuits(run, say):
    _, _, _, nets = run
    for net in nets:
        path = ROOT / "circuits" / f"{net.name}.spice"
        assert path.exists(), f"{path} missing, run make synth"
        text = path.read_text()
        first, second = text.splitlines()[:2]
        assert first.startswith("* ") and net.name in first
        assert "make synth" in second and "cistap/synth.py" in second and "not edit" in second
        assert ".include" not in text.lower()
        assert text == networks.netlist(net), f"{path} is stale, run make synth"

        header, devices = parse_subckt(text)
        assert header == [".subckt", net.name, "in", "out", "tap", "vss"]
        by_name = {d[0]: d for d in devices}

        # R6: the named capacitor at the tap, the wire from its section's node
        assert by_name["X" + net.tap_name()][1:3] == ["tap", "vss"]
        start = "ct" if net.tap == "cb1" else "b2"
        wires = [d for d in devices if "tap_wire" in d]
        assert len(wires) == 1
        assert wires[0][1:4] == [start, "tap", "vss"]
        assert f"len={design.TAP_WIRE_UM:g}" in wires[0]

        # R2: bleed on the Cb2 node, which holds the capacitor-T island
        cb2_node = by_name["XCb2"][1]
        bleeds = [d for d in devices if "rhigh" in d]
        assert len(bleeds) == 1 and bleeds[0][1:4] == [cb2_node, "vss", "vss"]
        say(f"{net.name}: {net.tap_name()} at the tap, tap_wire from {start}, bleed on {cb2_node}, up to date")


def test_bench_tap_load(say):
    text = (ROOT / "benches" / "apn.sp").read_text()
    loads = re.findall(r"^XB(\d)\s+tap(\d)\s+0\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", text, re.M)
    assert len(loads) == 4
    for load, tap, w, l in loads:
        assert load == tap
        name = design.NETWORKS[int(tap)][0]
        value = networks.cmim_value(float(w), float(l)) * 1e15
        assert abs(value - design.BANK_CODE4_FF[name]) < 0.5, f"tap{tap} of {name} loads {value:.1f} fF"
        say(f"bench tap{tap} loads {value:.1f} fF, {name} absorbs {design.BANK_CODE4_FF[name]:g} fF")
    for name, _, _, _ in design.NETWORKS:
        assert f".include ../circuits/{name}.spice" in text


def test_bank_cells_on_taps(say):
    # the RF path must place on each tap the bank cell that synthesis absorbed
    text = (ROOT / "circuits" / "cistap_rf.spice").read_text()
    placed = dict(re.findall(r"^Xbank(\d) tap\1 (?:\S+ ){5}(\w+)$", text, re.M))
    assert len(placed) == 4, f"banks found: {placed}"
    for index, (name, _, _, _) in enumerate(design.NETWORKS):
        assert placed[str(index)] == design.BANK_CELLS[name], f"tap{index} of {name} holds {placed[str(index)]}"
        say(f"tap{index} of {name} holds {placed[str(index)]}")

    # a swapped bank cell must be caught
    swapped = text.replace("tap3 t3_0 t3_1 t3_2 vdd vss trim_bank_fine", "tap3 t3_0 t3_1 t3_2 vdd vss trim_bank")
    assert dict(re.findall(r"^Xbank(\d) tap\1 (?:\S+ ){5}(\w+)$", swapped, re.M))["3"] != design.BANK_CELLS["apn_m45"]


# 180-degree stage


def test_stage_unit_magnitude(stage_run, say):
    unit_magnitude(stage_run, say)


def test_stage_equiripple(stage_run, say):
    equiripple(stage_run, say)


def edges_meet(reference, network):
    return abs(network.low_edge / reference.low_edge - 1.0) < 1e-6


def test_stage_band_edges(stage_run, say):
    solved, band, omega_scale, nets = stage_run
    reference, network = solved[-45.0], solved[135.0]
    assert reference.kind == "I" and network.kind == "II"
    assert edges_meet(reference, network)
    assert network.high_edge < reference.high_edge
    assert band == pytest.approx((reference.low_edge, network.high_edge))
    hz = omega_scale / (2 * np.pi)
    say(
        f"lower edges {reference.low_edge:.4f} and {network.low_edge:.4f}, "
        f"band {band[0] * hz / 1e9:.2f} to {band[1] * hz / 1e9:.2f} GHz, Q_pole {network.q_fixed:.4f}"
    )

    # targets of the pair
    assert max(a.delta for a in solved.values()) <= design.STAGE_DELTA_MAX
    assert network.q_fixed >= synth.Q_MIN
    for net in nets:
        assert 0 < net.k <= design.K_MAX
    assert band[0] * hz * design.STAGE_BAND_MARGIN <= design.F_LOW
    assert band[1] * hz / design.STAGE_BAND_MARGIN >= design.F_HIGH

    # a Q_pole off by 0.02 either way moves the lower edge off the reference's
    for q in (network.q_fixed - 0.02, network.q_fixed + 0.02):
        moved = synth.herrmann(network.phi, network.delta, q, start=network, steps=2)
        assert not edges_meet(reference, moved)
        say(f"Q_pole {q:.4f}: lower edge {moved.low_edge:.4f}, caught")


def test_stage_ripple_cap_corners(stage_run, say):
    _, _, _, nets = stage_run
    assert [net.name for net in nets] == [name for name, *_ in design.STAGE_NETWORKS]
    freq = np.linspace(design.F_LOW, design.F_HIGH, 386)
    for scale in synth.CAP_CORNERS:
        ripple = networks.relative_ripple(nets, freq, realised=True, cap_scale=scale)
        say(f"cap x{scale}: realised ripple of apn180_ref against apn180_p135 {ripple[0]:.2f} deg")
        assert len(ripple) == 1 and ripple[0] <= synth.RIPPLE_MAX_DEG

    # the two paths are 180 deg apart at the band centre
    s21 = [networks.sparams(networks.branches(net), [design.STAGE_CENTRE])["S21"][0] for net in nets]
    step = np.degrees(np.angle(s21[1] / s21[0]))
    say(f"apn180_ref against apn180_p135 at {design.STAGE_CENTRE / 1e9:g} GHz: {step:.1f} deg")
    assert abs(abs(step) - 180.0) < 5.0


def test_stage_generated_subcircuits(stage_run, say):
    generated_subcircuits(stage_run, say)


def test_stage_bank_cells_on_taps(say):
    text = (ROOT / "circuits" / "stage180_rf.spice").read_text()
    placed = dict(re.findall(r"^Xbank(\d) tap\1 (?:\S+ ){5}(\w+)$", text, re.M))
    networks_placed = dict(re.findall(r"^Xapn(\d) \S+ \S+ tap\1 \S+ (\w+)$", text, re.M))
    assert len(placed) == 2 and len(networks_placed) == 2, f"banks {placed}, networks {networks_placed}"
    for index, (name, *_) in enumerate(design.STAGE_NETWORKS):
        assert networks_placed[str(index)] == name, f"path {index} holds {networks_placed[str(index)]}"
        assert placed[str(index)] == design.STAGE_BANK_CELLS[name], f"tap{index} of {name} holds {placed[str(index)]}"
        say(f"path {index}: {name}, tap{index} holds {placed[str(index)]}")

    # swapped bank cells must be caught
    swapped = text.replace("vss trim_bank_fine", "vss trim_bank_x").replace("vss trim_bank\n", "vss trim_bank_fine\n")
    swapped = swapped.replace("trim_bank_x", "trim_bank")
    found = dict(re.findall(r"^Xbank(\d) tap\1 (?:\S+ ){5}(\w+)$", swapped, re.M))
    assert found != placed
