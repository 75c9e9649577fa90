# Exact class-E stage solver

import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import root

from gwatta.analysis.budget import bond_resistance
from gwatta.analysis.closed_form import AnalysisError, positive
from gwatta.analysis.network import Network
from gwatta.analysis.periodic import Solution, schedule
from gwatta.analysis.transformer import Transformer

DC_BLOCK = 1e-6


@dataclass(frozen=True)
class BondWire:
    inductance: float = 1e-9
    q: float = 50.0

    def resistance(self, frequency):
        return bond_resistance(self.inductance, self.q, frequency)


@dataclass(frozen=True)
class SingleEnded:
    """One switch, a feed inductance from VDD and a load R + jX of real elements.

    X is built as a series inductor (X > 0) or capacitor (X < 0) with a large DC-blocking
    capacitor. `resonator_q` adds a series L0 C0 tuned to the fundamental with that loaded Q.
    """

    r: float
    x: float
    c_shunt: float
    vdd: float = 1.5
    frequency: float = 1.8e9
    feed: float = 1e-9
    r_feed: float | None = None
    r_on: float = 1.0
    duty: float = 0.5
    resonator_q: float | None = None
    dc_block: float = DC_BLOCK

    def network(self):
        omega = 2 * math.pi * positive("frequency", self.frequency)
        positive("r", self.r)
        positive("c_shunt", self.c_shunt)
        if not math.isfinite(self.x):
            raise AnalysisError(f"x must be finite, got {self.x}")
        r_feed = BondWire(self.feed).resistance(self.frequency) if self.r_feed is None else self.r_feed
        inductance = max(self.x, 0.0) / omega
        elastance = 1 / self.dc_block + omega * max(-self.x, 0.0)
        if self.resonator_q is not None:
            l0 = positive("resonator_q", self.resonator_q) * self.r / omega
            inductance += l0
            elastance += omega * omega * l0
        net = Network(self.frequency)
        net.branch("feed", "0", "d", r=r_feed, l=positive("feed", self.feed), emf=self.vdd)
        net.capacitor("d", "0", self.c_shunt)
        net.branch("load", "d", "0", r=self.r, l=inductance, c=1 / elastance)
        net.switch("s", "d", self.r_on)
        probes = Probes(drains=["d"], switches=["s"], supplies=["feed"], output=("load", self.r),
                        losses={"switch": [("s", self.r_on)], "feed": [("feed", r_feed)]},
                        generated=[("load", self.r)], r_gen=self.r, halves=1)
        return net, schedule(self.frequency, self.duty, {"s": 0.0}), probes


@dataclass(frozen=True)
class PushPull:
    """Two switches in antiphase on the centre-tapped transformer.

    feed "drain": a bond wire from VDD to each drain, optional series capacitors between
    each drain and the primary. feed "centre": one bond wire from VDD to the centre tap,
    so the primary halves are the feed. c_centre is a capacitor from the centre tap to
    ground (0 leaves the tap without one).
    """

    c_shunt: float
    feed: str = "drain"
    c_series: float | None = None
    c_secondary: float | None = None
    c_centre: float = 0.0
    vdd: float = 1.5
    r_on: float = 1.0
    duty: float = 0.5
    transformer: Transformer = field(default_factory=Transformer)
    bond: BondWire = field(default_factory=BondWire)

    @property
    def frequency(self):
        return self.transformer.frequency

    def network(self):
        t = self.transformer
        positive("c_shunt", self.c_shunt)
        r_bond = self.bond.resistance(t.frequency)
        net = Network(t.frequency)
        losses = {"switch": [("sp", self.r_on), ("sn", self.r_on)]}
        if self.feed == "drain":
            net.branch("feed_p", "0", "dp", r=r_bond, l=self.bond.inductance, emf=self.vdd)
            net.branch("feed_n", "0", "dn", r=r_bond, l=self.bond.inductance, emf=self.vdd)
            supplies = ["feed_p", "feed_n"]
            losses["feed"] = [("feed_p", r_bond), ("feed_n", r_bond)]
            series = self.c_series
        elif self.feed == "centre":
            if self.c_series is not None:
                raise AnalysisError("the centre-tap feed carries DC through the primary, so it takes no series capacitor")
            net.branch("feed", "0", "ct", r=r_bond, l=self.bond.inductance, emf=self.vdd)
            supplies = ["feed"]
            losses["feed"] = [("feed", r_bond)]
            series = None
        else:
            raise AnalysisError(f"feed must be 'drain' or 'centre', got {self.feed!r}")
        for node in ("dp", "dn"):
            net.capacitor(node, "0", self.c_shunt)
        if self.c_centre:
            net.capacitor("ct", "0", self.c_centre)
        half_r = t.r_primary / 2
        if series is not None and self.c_centre:
            raise AnalysisError("a centre-tap capacitor between two series capacitors leaves the tap without a DC path")

        # Series capacitors with a floating tap carry one current, so they are drawn as one
        # capacitor of half the value. Two would leave the tap's DC level undetermined.
        series_p = None if series is None else series / 2
        net.branch("half_p", "dp", "ct", r=half_r, l=t.l_half, c=series_p)
        net.branch("half_n", "ct", "dn", r=half_r, l=t.l_half)
        net.branch("secondary", "0", "0", r=t.r_secondary + t.r_load, l=t.l_secondary, c=self.c_secondary)
        net.couple("half_p", "half_n", t.k_half)
        net.couple("half_p", "secondary", t.k_half_secondary)
        net.couple("half_n", "secondary", t.k_half_secondary)
        net.switch("sp", "dp", self.r_on)
        net.switch("sn", "dn", self.r_on)
        losses["primary"] = [("half_p", half_r), ("half_n", half_r)]
        losses["secondary"] = [("secondary", t.r_secondary)]
        x_secondary = 0.0 if self.c_secondary is None else -1 / (t.omega * self.c_secondary)
        probes = Probes(drains=["dp", "dn"], switches=["sp", "sn"], supplies=supplies, output=("secondary", t.r_load),
                        losses=losses, generated=[("half_p", half_r), ("half_n", half_r),
                                                  ("secondary", t.r_secondary + t.r_load)],
                        r_gen=t.z_half(x_secondary).real, halves=2)
        return net, schedule(t.frequency, self.duty, {"sp": 0.0, "sn": 0.5}), probes


@dataclass
class Probes:
    drains: list
    switches: list
    supplies: list
    output: tuple
    losses: dict
    generated: list
    r_gen: float
    halves: int


@dataclass
class Result:
    """Figures of one exact periodic solution; powers in W, per half where named so."""

    stage: object
    v_close: float
    slope_close: float
    p_out: float
    p_load: float
    p_dc: float
    p_gen: float
    idc_half: float
    peak: float
    switch_peak: float
    switch_rms: float
    feed_rms: float
    losses: dict
    loss_coefficients: dict
    harmonics: dict
    solution: Solution = field(repr=False)

    @property
    def harmonic_share(self):
        return 1 - self.p_out / self.p_load

    @property
    def drain_eff(self):
        return self.p_out / self.p_dc

    @property
    def peak_ratio(self):
        return self.peak / self.stage.vdd

    @property
    def von_pct(self):
        return 100 * self.v_close / self.stage.vdd


def closing(stage):
    """Drain voltage and slope (per radian) of the first switch just before it closes."""
    net, intervals, probes = stage.network()
    compiled = net.compile()
    solution = Solution(compiled, intervals)
    v_close, slope = solution.before(compiled.voltage(probes.drains[0]), solution.period)
    return v_close, slope / (2 * math.pi * stage.frequency)


def solve(stage):
    """Exact periodic steady state of a stage, with its figures."""
    net, intervals, probes = stage.network()
    compiled = net.compile()
    solution = Solution(compiled, intervals)
    omega = 2 * math.pi * stage.frequency
    drain = compiled.voltage(probes.drains[0])
    v_close, slope = solution.before(drain, solution.period)

    name, r_out = probes.output
    output = compiled.branch_current(name)
    first = solution.phasor(output, 1)
    p_out = 0.5 * abs(first) ** 2 * r_out
    p_load = solution.mean_square(output) * r_out
    harmonics = {n: 0.5 * abs(solution.phasor(output, n)) ** 2 * r_out for n in range(1, net.harmonics + 1)}
    p_dc = stage.vdd * sum(solution.mean(compiled.branch_current(s)) for s in probes.supplies)

    def switch_row(switch):
        return lambda on: compiled.switch_current(switch, switch in on)

    losses = {}
    for kind, members in probes.losses.items():
        total = 0.0
        for member, resistance in members:
            row = switch_row(member) if member in probes.switches else compiled.branch_current(member)
            total += solution.mean_square(row) * resistance
        losses[kind] = total
    p_gen = sum(solution.mean_square(compiled.branch_current(b)) * r for b, r in probes.generated)
    per_half = p_gen / probes.halves
    coefficients = {}
    for kind, members in probes.losses.items():
        resistance = members[0][1]
        if kind in ("switch", "feed") and resistance > 0:
            coefficients[kind] = losses[kind] / probes.halves / per_half * probes.r_gen / resistance

    switch = switch_row(probes.switches[0])
    times, values = solution.samples([switch], 4096)
    feed_row = compiled.branch_current(probes.supplies[0])
    return Result(stage=stage, v_close=v_close, slope_close=slope / omega, p_out=p_out, p_load=p_load, p_dc=p_dc,
                  p_gen=p_gen, idc_half=p_dc / stage.vdd / probes.halves, peak=solution.peak(drain),
                  switch_peak=float(values.max()), switch_rms=solution.rms(switch), feed_rms=solution.rms(feed_row),
                  losses=losses, loss_coefficients=coefficients, harmonics=harmonics, solution=solution)


# Knobs: (field of the stage, "log" for a positive value searched in log, "linear" otherwise)
@dataclass
class Tuning:
    """Outcome of a search for the class-E switching conditions."""

    knobs: tuple
    conditions: tuple
    found: list
    chosen: Result | None
    route: str
    starts: int

    @property
    def ok(self):
        return self.chosen is not None


def _residual(stage, knobs, values, conditions, targets):
    try:
        changes = {}
        for (name, scale), value in zip(knobs, values):
            changes[name] = math.exp(value) if scale == "log" else value
        changed = replace(stage, **changes)
        with np.errstate(all="ignore"):
            voltage, slope = closing(changed)
    except (AnalysisError, np.linalg.LinAlgError, OverflowError, ValueError):
        return np.full(len(conditions), 1e3), None
    if not (math.isfinite(voltage) and math.isfinite(slope)):
        return np.full(len(conditions), 1e3), None
    figures = {"voltage": voltage / stage.vdd, "slope": slope / stage.vdd}
    return np.array([figures[c] - t for c, t in zip(conditions, targets)]), changed


def tune(stage, knobs, starts, conditions=("voltage", "slope"), targets=None, prefer=None, tolerance=1e-9):
    """Adjust `knobs` of `stage` until the drain voltage and slope at closing meet `targets`.

    Targets are over VDD (voltage) and over VDD per radian (slope), zero by default, which
    are the class-E switching conditions. Every start is tried and each distinct solution
    kept in `found`. The chosen one is the first found, or the one with the highest
    `prefer(result)` when that is given.
    """
    targets = tuple(targets) if targets is not None else (0.0,) * len(conditions)
    if len(knobs) != len(conditions) or len(targets) != len(conditions):
        raise AnalysisError(f"{len(knobs)} knobs and {len(targets)} targets for {len(conditions)} conditions")
    found, routes = [], []
    for number, start in enumerate(starts, 1):
        guess = [math.log(positive(name, start[name])) if scale == "log" else float(start[name])
                 for name, scale in knobs]
        for method, options in (("hybr", {"xtol": 1e-12, "maxfev": 400}), ("lm", {"xtol": 1e-12, "maxiter": 400})):
            with np.errstate(all="ignore"):
                answer = root(lambda u: _residual(stage, knobs, u, conditions, targets)[0], guess, method=method,
                              options=options)
            residual, changed = _residual(stage, knobs, answer.x, conditions, targets)
            if changed is not None and np.max(np.abs(residual)) <= tolerance:
                break
        else:
            continue
        values = tuple(getattr(changed, name) for name, _ in knobs)
        if any(all(abs(a - b) <= 1e-5 * max(abs(a), abs(b), 1e-15) for a, b in zip(values, other[0]))
               for other in found):
            continue
        try:
            result = solve(changed)
        except AnalysisError:
            continue
        found.append((values, result))
        routes.append(f"start {number} of {len(starts)}, {method}, {answer.nfev} evaluations, "
                      f"residual {np.max(np.abs(residual)):.1e}")
    results = [result for _, result in found]
    if not results:
        return Tuning(tuple(knobs), tuple(conditions), [], None, f"none of {len(starts)} starts converged",
                      len(starts))
    pick = max(range(len(results)), key=lambda i: prefer(results[i])) if prefer else 0
    if prefer is None or len(results) == 1:
        route = routes[pick] if len(results) > 1 or prefer is None else f"the only solution, {routes[pick]}"
    else:
        route = f"highest of {len(results)} solutions, {routes[pick]}"
    return Tuning(tuple(knobs), tuple(conditions), results, results[pick], route, len(starts))
