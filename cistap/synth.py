"""APN synthesis and bandwidth alignment"""

import argparse
import pathlib
import sys
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from cistap import design, networks

# Herrmann's equations are written here for the prototype, tau = 1 and
# R = 1 Ohm, with a 4th-order network made of two 2nd-order sections. A
# section is held as (w0, Q_pole), which is the conjugate pole pair
# -w0/(2 Q) +- j w0 sqrt(1 - 1/(4 Q^2)).


def section_poles(w0, q):
    """Pole pair of a 2nd-order all-pass section."""
    real = -w0 / (2.0 * q)
    imag = np.sqrt(complex(w0**2 - real**2))
    return np.array([real + 1j * imag, real - 1j * imag])


def phase_error(w, poles, tau, phi):
    """Phase error e(w) of eq. 8, ideal minus all-pass phase."""
    # Re p_k of eq. 8 is taken as its magnitude, since D(s) is Hurwitz.
    w = np.asarray(w, dtype=float)[..., None]
    turns = np.arctan((w - poles.imag) / -poles.real)
    return -(w[..., 0] * tau + phi) + 2.0 * np.real(turns.sum(axis=-1))


def allpass_response(w, poles):
    """H(jw) = D(-jw) / D(jw) of eq. 3."""
    s = 1j * np.asarray(w, dtype=float)[..., None]
    return np.prod((-s - poles) / (s - poles), axis=-1)


def _turn(w, w0, q):
    # 2 arg D(jw) of one section, continuous in w for every Q
    return 2.0 * np.arctan2(w * w0 / q, w0**2 - w**2)


def _turn_slope(w, w0, q):
    return 2.0 * (w0 / q) * (w0**2 + w**2) / ((w0**2 - w**2) ** 2 + (w * w0 / q) ** 2)


def _error(w, sections, phi):
    return -(w + phi) + sum(_turn(w, w0, q) for w0, q in sections)


def _error_slope(w, sections):
    return -1.0 + sum(_turn_slope(w, w0, q) for w0, q in sections)


@dataclass
class Approximation:
    """One solved network in prototype units (tau = 1)."""

    phi: float
    delta: float
    sections: tuple
    points: np.ndarray
    sign: float
    q_fixed: float = None

    @property
    def kind(self):
        return "I" if self.q_fixed is None else "II"

    @property
    def turning_points(self):
        return self.points[1:-1]

    @property
    def low_edge(self):
        # An odd error (phi = 0) solves with w_L mirrored below zero, and its
        # band then reaches DC.
        return max(self.points[0], 0.0)

    @property
    def high_edge(self):
        return self.points[-1]

    @property
    def centre(self):
        return np.sqrt(self.low_edge * self.high_edge)

    @property
    def ratio(self):
        return self.high_edge / self.low_edge if self.low_edge > 0 else np.inf

    def poles(self):
        return np.concatenate([section_poles(w0, q) for w0, q in self.sections])

    def error(self, w):
        return phase_error(w, self.poles(), 1.0, self.phi)


# unknowns: log w0 and log Q of both sections (log w0 only for a fixed
# Q_pole), then w_L, the turning points and w_H


def _unpack(x, q_fixed):
    if q_fixed is None:
        sections = ((np.exp(x[0]), np.exp(x[1])), (np.exp(x[2]), np.exp(x[3])))
        return sections, x[4:]
    sections = ((np.exp(x[0]), q_fixed), (np.exp(x[1]), np.exp(x[2])))
    return sections, x[3:]


def _pack(sections, points, q_fixed):
    if q_fixed is None:
        head = [sections[0][0], sections[0][1], sections[1][0], sections[1][1]]
    else:
        head = [sections[0][0], sections[1][0], sections[1][1]]
    return np.concatenate([np.log(head), points])


def _residual(x, phi, delta, sign, q_fixed):
    sections, points = _unpack(x, q_fixed)
    alternation = sign * (-1.0) ** np.arange(len(points)) * delta
    return np.concatenate(
        [
            _error(points, sections, phi) - alternation,  # eq. 12
            _error_slope(points[1:-1], sections),  # eq. 13
        ]
    )


def gauss_newton(fun, x, tol=1e-12, iterations=60):
    """Gauss-Newton with step halving and a central-difference Jacobian."""
    x = np.array(x, dtype=float)
    for _ in range(iterations):
        f = fun(x)
        norm = np.linalg.norm(f)
        if norm < tol:
            return x
        jac = np.empty((f.size, x.size))
        for j in range(x.size):
            step = 1e-7 * (1.0 + abs(x[j]))
            up, down = x.copy(), x.copy()
            up[j] += step
            down[j] -= step
            jac[:, j] = (fun(up) - fun(down)) / (2.0 * step)
        dx = np.linalg.lstsq(jac, -f, rcond=None)[0]
        # halve the step until the residual falls (a NaN counts as a rise)
        scale = 1.0
        while scale > 1e-6 and not np.linalg.norm(fun(x + scale * dx)) < norm:
            scale /= 2.0
        x = x + scale * dx
    raise RuntimeError(f"Gauss-Newton did not converge, residual {norm:.3g}")


def _least_squares_start(phi, q_fixed, ratio=2.5):
    """Equiripple-like start from a fixed-band fit with tau free."""
    grid = np.geomspace(ratio**-0.5, ratio**0.5, 400)
    if q_fixed is None:
        seed = np.log([1.0, 0.8, 1.7, 1.5])
    else:
        seed = np.log([0.5, 1.5, 1.3])

    def fit(p, power):
        sections, _ = _unpack(p[:-1], q_fixed)
        tau = np.exp(p[-1])
        e = _error(grid * tau, [(w0 * tau, q) for w0, q in sections], phi)
        return e ** power

    # least squares, then an L8 fit, which is close to minimax
    p = np.concatenate([seed, [1.5]])
    p = optimize.least_squares(fit, p, args=(1,)).x
    p = optimize.least_squares(fit, p, args=(4,), xtol=1e-15, ftol=1e-15).x

    # scale to tau = 1 and read the extremes of the error
    sections, _ = _unpack(p[:-1], q_fixed)
    tau = np.exp(p[-1])
    sections = tuple((w0 * tau, q) for w0, q in sections)
    dense = np.geomspace(ratio**-0.5, ratio**0.5, 4000) * tau
    e = _error(dense, sections, phi)
    inner = np.flatnonzero(np.diff(np.sign(np.diff(e)))) + 1
    points = np.concatenate([[dense[0]], dense[inner], [dense[-1]]])
    expected = 6 if q_fixed is None else 5
    if points.size != expected:
        raise RuntimeError(f"start has {points.size - 2} turning points, not {expected - 2}")
    ripple = np.mean(np.abs(_error(points, sections, phi)))
    return Approximation(phi, ripple, sections, points, np.sign(e[0]), q_fixed)


def herrmann(phi, delta, q_fixed=None, start=None, steps=8):
    """Solve eqs. 12 and 13 for one network.

    q_fixed None gives the Type I (EOT1) Chebyshev solution with four turning
    points. A Q_pole for the low-w0 section gives the quasi-Chebyshev Type II
    (EOT2) solution with three. The solve walks from start (or from a
    least-squares start) to the target phi, delta and Q_pole in steps.
    """
    if start is None:
        start = _least_squares_start(phi, q_fixed)
    if (start.q_fixed is None) != (q_fixed is None):
        raise ValueError("start and target are of different types")
    x = _pack(start.sections, start.points, start.q_fixed)
    for t in np.linspace(0.0, 1.0, steps + 1)[1:]:
        step_phi = start.phi + t * (phi - start.phi)
        step_delta = start.delta + t * (delta - start.delta)
        step_q = None if q_fixed is None else start.q_fixed + t * (q_fixed - start.q_fixed)
        x = gauss_newton(
            lambda v: _residual(v, step_phi, step_delta, start.sign, step_q), x
        )
    sections, points = _unpack(x, q_fixed)
    if np.any(np.diff(points) <= 0):
        raise RuntimeError("band edges and turning points out of order")
    return Approximation(phi, delta, sections, points, start.sign, q_fixed)


# bandwidth alignment

Q_MIN = np.sqrt((1.0 - design.K_MAX) / (1.0 + design.K_MAX))  # eq. 16
Q_STEP = 0.01
Q_LAST = 0.99
Q_SEED = 0.55
K_MARGIN = 1e-4  # keeps a root found to xtol on the right side of K_MAX


def sweep_q(phi, delta, start, target, q_from=Q_MIN):
    """Sweep Q_pole upward from q_from until target(solution) changes sign.

    target must rise with Q_pole. The sweep walks in steps of Q_STEP, each
    solve starting from the one before, and the crossing is then refined
    with Brent's method.
    """
    current = herrmann(phi, delta, q_from, start=start)
    if target(current) >= 0:
        raise RuntimeError(f"phi {np.degrees(phi):+.0f} deg: target already met at Q_pole {q_from:.4f}")
    q = q_from
    while q + Q_STEP <= Q_LAST:
        following = herrmann(phi, delta, q + Q_STEP, start=current, steps=2)
        if target(following) >= 0:
            solve = lambda value: target(herrmann(phi, delta, value, start=current, steps=2))
            q_aligned = optimize.brentq(solve, q, q + Q_STEP, xtol=1e-7)
            return herrmann(phi, delta, q_aligned, start=current, steps=2)
        current, q = following, q + Q_STEP
    raise RuntimeError(f"phi {np.degrees(phi):+.0f} deg: no Q_pole up to {Q_LAST} aligns")


def align(offsets, delta):
    """Type I reference and aligned Type II networks, keyed by offset.

    Matching the geometric centres of the bands, as in the paper's Section
    III-C, leaves the +90 deg network with a band ratio near 2.05 at
    delta = 0.015 rad, because a Type II band is much narrower than the
    Type I band it would be centred in. The networks are aligned on band
    edges instead. The +90 and +45 deg networks take the Q_pole at which
    their lower edge meets that of the reference, and so does the +135 deg
    network of the 180-degree stage against its own. The error of the 0 deg
    network is odd, so its band reaches DC, and it takes the lowest Q_pole
    at which its upper edge meets the lowest upper edge of the other two.
    The aligned band runs from the reference's lower edge to that edge.
    """
    solved = {}
    for offset in offsets:
        if offset < 0:
            solved[offset] = herrmann(np.radians(offset), delta)
    (reference,) = solved.values()

    # solve from +90 deg down, each network starting from the one before
    start = None
    for offset in sorted((o for o in offsets if o > 0), reverse=True):
        phi = np.radians(offset)
        if start is None:
            start = herrmann(phi, delta, Q_SEED)
        else:
            start = herrmann(phi, delta, start.q_fixed, start=start, steps=16)
        solved[offset] = sweep_q(phi, delta, start, lambda a: a.low_edge - reference.low_edge)
        start = solved[offset]

    if 0 in offsets:
        upper = min(solved[o].high_edge for o in offsets if o > 0)
        start = herrmann(0.0, delta, start.q_fixed, start=start, steps=16)
        solved[0] = sweep_q(0.0, delta, start, lambda a: a.high_edge - upper)

    low = max(a.low_edge for a in solved.values())
    high = min(a.high_edge for a in solved.values())
    return solved, (low, high)


def centre_match(offset, delta, reference, start):
    """Type II network whose band centre meets the reference's, or None."""
    phi = np.radians(offset)
    try:
        return sweep_q(phi, delta, start, lambda a: a.centre - reference.centre)
    except RuntimeError:
        return None


# element values and files

# The aligned band at 32 GHz is 20.6 to 49.8 GHz, about 15 % beyond both band
# edges, which is three times the shift of a cap corner.
CENTRE = 32e9
BAND = (design.F_LOW, design.F_HIGH)
CAP_CORNERS = (0.9, 1.1)
RIPPLE_MAX_DEG = 3.0


@dataclass(frozen=True)
class Family:
    """Networks aligned together, with their targets and banks."""

    label: str
    rows: tuple
    delta: float
    delta_max: float
    centre: float
    bank_cells: dict
    bank_code4: dict
    bank_offset: dict
    ratio_min: float = None
    centre_range: tuple = None
    band_margin: float = None


TWO_BIT = Family(
    "2-bit networks",
    design.NETWORKS,
    design.DELTA_RAD,
    design.DELTA_RAD,
    CENTRE,
    design.BANK_CELLS,
    design.BANK_CODE4_FF,
    design.BANK_OFFSET_FF,
    ratio_min=design.BAND_RATIO_MIN,
    centre_range=design.F_CENTRE_RANGE,
)

# The stage's pair is held to the band it must cover at the corners rather
# than to the 2-bit's ratio, since it has only one Type II network.
STAGE = Family(
    "180-degree stage",
    design.STAGE_NETWORKS,
    design.STAGE_DELTA_RAD,
    design.STAGE_DELTA_MAX,
    design.STAGE_CENTRE,
    design.STAGE_BANK_CELLS,
    design.STAGE_BANK_CODE4_FF,
    design.STAGE_BANK_OFFSET_FF,
    band_margin=design.STAGE_BAND_MARGIN,
)


def synthesise(delta=design.DELTA_RAD, centre=CENTRE, family=TWO_BIT):
    """Aligned networks scaled to Z0 and the common centre."""
    offsets = [offset for _, offset, _, _ in family.rows]
    solved, band = align(offsets, delta)
    omega_scale = 2 * np.pi * centre / np.sqrt(band[0] * band[1])
    rows = {offset: (name, kind, tap) for name, offset, kind, tap in family.rows}

    def build(offset, approximation):
        name, kind, tap = rows[offset]
        return networks.scale(name, offset, kind, tap, approximation.sections, omega_scale, centre)

    # A band that reaches DC leaves Q_pole free above its edge match. Raise
    # it until the drawn coil, which takes the tap wire into M1, is within
    # K_MAX.
    for offset, a in solved.items():
        if a.kind == "II" and a.low_edge == 0 and build(offset, a).k > design.K_MAX:
            solved[offset] = sweep_q(
                a.phi, delta, a, lambda b: design.K_MAX - K_MARGIN - build(offset, b).k, q_from=a.q_fixed
            )
    return solved, band, omega_scale, [build(offset, solved[offset]) for offset in rows]


def ripple_table(nets, points=386):
    freq = np.linspace(*BAND, points)
    table = {}
    for scale in (1.0,) + CAP_CORNERS:
        table[("ideal", scale)] = networks.relative_ripple(nets, freq, realised=False, cap_scale=scale)
        table[("realised", scale)] = networks.relative_ripple(nets, freq, realised=True, cap_scale=scale)
    return table


def report(delta, solved, band, omega_scale, nets, ripple, family=TWO_BIT):
    failures = []
    hz = omega_scale / (2 * np.pi)
    reference = next(a for a in solved.values() if a.kind == "I")

    print(f"== {family.label}")
    print(f"delta {delta:.4f} rad ({np.degrees(delta):.2f} deg), order {design.ORDER}")
    print(f"tau 1 in the prototype, {1e12 / omega_scale:.2f} ps scaled")
    print("")
    width = max(len(name) for name, *_ in family.rows) + 1
    print(f"{'network':{width}s} type  Q_pole   band (prototype)   centre  ratio  turning points")
    for name, offset, kind, _ in family.rows:
        a = solved[offset]
        q = "  -   " if a.q_fixed is None else f"{a.q_fixed:.4f}"
        turns = " ".join(f"{t:.3f}" for t in a.turning_points)
        if a.low_edge > 0:
            band_text = f"{a.low_edge:6.3f} to {a.high_edge:6.3f}  {a.centre:6.3f}  {a.ratio:5.3f}"
        else:
            band_text = f"{'DC':>6s} to {a.high_edge:6.3f}  {'-':>6s}  {'-':>5s}"
        print(f"{name:{width}s} {kind:4s}  {q}  {band_text}  {turns}")
    ratio = band[1] / band[0]
    centre = np.sqrt(band[0] * band[1]) * hz
    print("")
    print(
        f"aligned band {band[0]:.3f} to {band[1]:.3f}, ratio {ratio:.3f}, "
        f"{band[0] * hz / 1e9:.2f} to {band[1] * hz / 1e9:.2f} GHz, centre {centre / 1e9:.2f} GHz"
    )
    print(f"reference band ratio {reference.ratio:.3f}, centre {reference.centre:.3f}")
    for name, offset, kind, _ in family.rows:
        if kind == "II" and solved[offset].low_edge > 0:
            matched = centre_match(offset, delta, reference, solved[offset])
            if matched is not None:
                print(
                    f"{name}: centre matching would need Q_pole {matched.q_fixed:.4f} "
                    f"and leave a band ratio of {matched.ratio:.3f}"
                )

    print("")
    print(f"{'network':{width}s} section 1 f0 GHz  Q      k drawn  section 2 f0 GHz  Q")
    for net in nets:
        (w01, q1), (w02, q2) = net.sections
        print(
            f"{net.name:{width}s} {w01 / 2e9 / np.pi:16.2f}  {q1:.4f} {net.k:.4f}  "
            f"{w02 / 2e9 / np.pi:16.2f}  {q2:.4f}"
        )
    print("")
    print(f"{'network':{width}s} values   La1 pH  M1 pH   Ca1 fF  Cb1 fF  La2 pH  Lb2 pH  Ca2 fF  Cb2 fF")
    for net in nets:
        for label, v in (("synth", net.values), ("drawn", net.drawn())):
            print(
                f"{net.name:{width}s} {label:7s} {v['La1'] * 1e12:6.1f}  {v['M1'] * 1e12:6.1f}  "
                f"{v['Ca1'] * 1e15:6.1f}  {v['Cb1'] * 1e15:6.1f}  {v['La2'] * 1e12:6.1f}  "
                f"{v['Lb2'] * 1e12:6.1f}  {v['Ca2'] * 1e15:6.1f}  {v['Cb2'] * 1e15:6.1f}"
            )
    print("drawn values take the bank at code 4, the tap wire and the bleed")
    for name, cell in family.bank_cells.items():
        print(f"{name} takes {cell} at {family.bank_code4[name]:g} fF")
    for name, offset in family.bank_offset.items():
        print(f"{name} takes the bank {offset:g} fF below its code-4 value")

    print("")
    others = " ".join(str(state) for state in range(1, len(nets)))
    print(f"relative ripple {BAND[0] / 1e9:.2f} to {BAND[1] / 1e9:.2f} GHz, deg, states {others} against state 0")
    for (model, scale), values in ripple.items():
        print(f"  {model:8s} cap x{scale:.1f}  " + "  ".join(f"{v:.2f}" for v in values))

    if delta > family.delta_max:
        failures.append(f"delta {delta} above {family.delta_max}")
    if family.ratio_min is not None and ratio < family.ratio_min:
        failures.append(f"aligned band ratio {ratio:.3f} below {family.ratio_min}")
    if family.centre_range is not None and not family.centre_range[0] <= centre <= family.centre_range[1]:
        failures.append(f"centre {centre / 1e9:.2f} GHz outside the range")
    if family.band_margin is not None:
        low, high = band[0] * hz * family.band_margin, band[1] * hz / family.band_margin
        print(f"aligned band moved by the corners: {low / 1e9:.2f} to {high / 1e9:.2f} GHz")
        if low > BAND[0] or high < BAND[1]:
            failures.append(f"aligned band at the corners ({low / 1e9:.2f} to {high / 1e9:.2f} GHz) misses the band")
    for net in nets:
        if net.k > design.K_MAX:
            failures.append(f"{net.name}: k {net.k:.3f} above {design.K_MAX}")
    worst = max(max(v) for (model, scale), v in ripple.items() if model == "realised")
    if worst > RIPPLE_MAX_DEG:
        failures.append(f"{family.label}: realised ripple {worst:.2f} deg above {RIPPLE_MAX_DEG}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Synthesise and align the APNs of both families.")
    parser.add_argument("--out", type=pathlib.Path, required=True, help="folder for the subcircuits")
    parser.add_argument("--delta", type=float, default=TWO_BIT.delta, help="phase error bound, rad")
    parser.add_argument("--centre", type=float, default=TWO_BIT.centre, help="common centre frequency, Hz")
    parser.add_argument("--stage-delta", type=float, default=STAGE.delta, help="the stage's bound, rad")
    parser.add_argument("--stage-centre", type=float, default=STAGE.centre, help="the stage's centre, Hz")
    args = parser.parse_args(argv)

    # solve both families before writing anything
    runs = []
    failures = []
    try:
        for family, delta, centre in ((TWO_BIT, args.delta, args.centre), (STAGE, args.stage_delta, args.stage_centre)):
            solved, band, omega_scale, nets = synthesise(delta, centre, family)
            failures += report(delta, solved, band, omega_scale, nets, ripple_table(nets), family)
            runs.append(nets)
            print("")
    except (ValueError, RuntimeError) as error:
        print(f"FAIL {error}")
        return 1

    # write the subcircuits
    args.out.mkdir(parents=True, exist_ok=True)
    for nets in runs:
        for net in nets:
            path = args.out / f"{net.name}.spice"
            path.write_text(networks.netlist(net))
            print(f"wrote {path}")

    for failure in failures:
        print(f"FAIL {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
