# Class-E closed forms

from __future__ import annotations

import functools
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, minimize_scalar


class AnalysisError(ValueError):
    """An input is out of range or no solution exists; the message says which."""


# High Efficiency Switching CMOS Power Amplifiers for Wireless Communications (the thesis),
# section 2.3.2, eqs. 2.15 to 2.18 (RF choke)
RF_CHOKE_PHASE_DEG = math.degrees(math.atan(-2 / math.pi))
RF_CHOKE_R = 0.5768          # R = 0.5768 VDD^2 / P
RF_CHOKE_X = 1.1525          # excess series reactance X = 1.1525 R
RF_CHOKE_C = 0.1836          # C = 0.1836 / (omega R)
RF_CHOKE_PEAK = 3.562        # eq. 2.14 at the phase of eq. 2.15

# Thesis, section 4.2.1, eqs. 4.12 to 4.14 (parallel circuit)
PARALLEL_R = 1.365           # R = 1.365 VDD^2 / P
PARALLEL_L = 0.732           # L = 0.732 R / omega
PARALLEL_C = 0.685           # C = 0.685 / (omega R)

# Thesis, section 4.2.2, loss coefficients (P_loss = k r / R P)
PARALLEL_SWITCH_LOSS = 3.138   # eq. 4.19
RF_CHOKE_SWITCH_LOSS = 1.365   # eq. 4.20
PARALLEL_FEED_LOSS = 3.365     # eq. 4.21

_QUADRATURE = np.polynomial.legendre.leggauss(400)


def positive(name, value):
    """value as a finite float above zero, or AnalysisError."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise AnalysisError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise AnalysisError(f"{name} must be finite and above zero, got {value!r}")
    return number


def rf_choke(vdd, power, frequency):
    """Optimum class-E with an RF choke for output power `power` (eqs. 2.15 to 2.18)."""
    vdd, power, frequency = positive("vdd", vdd), positive("power", power), positive("frequency", frequency)
    omega = 2 * math.pi * frequency
    r = RF_CHOKE_R * vdd**2 / power
    return {"phase_deg": RF_CHOKE_PHASE_DEG, "r": r, "x": RF_CHOKE_X * r, "l_excess": RF_CHOKE_X * r / omega,
            "c": RF_CHOKE_C / (omega * r), "peak": RF_CHOKE_PEAK * vdd, "idc": power / vdd}


def parallel_circuit(vdd, power, frequency):
    """Optimum parallel-circuit class-E for output power `power` (eqs. 4.12 to 4.14)."""
    vdd, power, frequency = positive("vdd", vdd), positive("power", power), positive("frequency", frequency)
    omega = 2 * math.pi * frequency
    r = PARALLEL_R * vdd**2 / power
    return {"r": r, "l": PARALLEL_L * r / omega, "c": PARALLEL_C / (omega * r)}


@dataclass(frozen=True)
class FeedPoint:
    """One optimum of the finite-feed family, in ratios that hold at any scale.

    Currents are in units of VDD/(omega L). `k_power` is P R / VDD^2, `switch_loss` and
    `feed_loss` are the k of P_loss = k r / R P for the switch and the feed inductance.
    """

    q: float
    phase_deg: float
    p: float
    omega_l_over_r: float
    omega_c_r: float
    x_over_r: float
    k_power: float
    peak: float
    switch_loss: float
    feed_loss: float
    idc: float
    switch_peak: float

    def scaled(self, vdd, frequency, feed):
        """Element values and figures for a supply, frequency and feed inductance."""
        omega = 2 * math.pi * positive("frequency", frequency)
        feed = positive("feed", feed)
        vdd = positive("vdd", vdd)
        r = omega * feed / self.omega_l_over_r
        unit = vdd / (omega * feed)
        return {"q": self.q, "r": r, "x": self.x_over_r * r, "c": self.omega_c_r / (omega * r),
                "power": self.k_power * vdd**2 / r, "peak": self.peak * vdd, "idc": self.idc * unit,
                "switch_peak": self.switch_peak * unit, "switch_loss": self.switch_loss, "feed_loss": self.feed_loss}


def _waveform(q, phase, p):
    """Off-state drain voltage over VDD and its slope, as functions of theta in [pi, 2 pi].

    Eq. 4.10 of the thesis, with the load current I sin(theta + phase) leaving the drain
    node, so its phase is the thesis's plus pi.
    """
    a = q * q * p / (1 - q * q)
    c1 = -1 + a * math.cos(phase)
    c2 = (q * q * (2 * p * math.sin(phase) + math.pi) - a * math.sin(phase)) / q

    def v(theta):
        return 1 + a * np.cos(theta + phase) + c1 * np.cos(q * (theta - math.pi)) + c2 * np.sin(q * (theta - math.pi))

    def slope(theta):
        return (-a * np.sin(theta + phase) - q * c1 * np.sin(q * (theta - math.pi))
                + q * c2 * np.cos(q * (theta - math.pi)))

    return v, slope


def _closing(q, phase, p):
    v, slope = _waveform(q, phase, p)
    return np.array([v(2 * math.pi), slope(2 * math.pi)])


def _point(q, phase, p):
    v, slope = _waveform(q, phase, p)
    nodes, weights = _QUADRATURE
    on = 0.5 * math.pi * (nodes + 1)
    off = math.pi + on
    weights = 0.5 * math.pi * weights

    # fundamental of the drain voltage against the load current's phasor
    drain = v(off)
    a1 = (weights * drain * np.cos(off)).sum() / math.pi
    b1 = (weights * drain * np.sin(off)).sum() / math.pi
    impedance = complex(b1, a1) / (p * complex(math.cos(phase), math.sin(phase)))
    r, x = impedance.real, impedance.imag
    if r <= 0:
        return None
    power = 0.5 * p * p * r

    # currents: feed i_L and switch i_s = i_L - i_o (units VDD / omega L)
    feed_on = p * math.sin(phase) + on
    switch = feed_on - p * np.sin(on + phase)
    feed_off = p * np.sin(off + phase) + slope(off) / (q * q)
    switch_ms = (weights * switch**2).sum() / (2 * math.pi)
    feed_ms = ((weights * feed_on**2).sum() + (weights * feed_off**2).sum()) / (2 * math.pi)
    idc = ((weights * feed_on).sum() + (weights * feed_off).sum()) / (2 * math.pi)

    grid = np.linspace(math.pi, 2 * math.pi, 4001)
    return FeedPoint(q=q, phase_deg=math.degrees(phase), p=p, omega_l_over_r=1 / r, omega_c_r=r / (q * q),
                     x_over_r=x / r, k_power=power * r, peak=float(v(grid).max()),
                     switch_loss=switch_ms * r / power, feed_loss=feed_ms * r / power, idc=idc,
                     switch_peak=float(np.max(feed_on - p * np.sin(on + phase))))


def finite_feed(q):
    """Optimum class-E points with a finite feed at q = 1/(omega sqrt(L C)) (thesis, eqs. 4.1 to 4.11).

    The two switching conditions are linear in p for a fixed phase, so p is eliminated
    and the phase found as a root. Returns every point with positive R, usually one.
    """
    q = positive("q", q)
    if abs(q - 1) < 1e-6:
        raise AnalysisError("q = 1 is the resonance of eq. 4.10; take q just beside it")

    def split(phase):
        base = _closing(q, phase, 0.0)
        return base, _closing(q, phase, 1.0) - base

    def determinant(phase):
        base, per_p = split(phase)
        return base[0] * per_p[1] - base[1] * per_p[0]

    phases = np.linspace(-math.pi + 1e-4, math.pi - 1e-4, 721)
    values = [determinant(phase) for phase in phases]
    points = []
    for left, right, f_left, f_right in zip(phases, phases[1:], values, values[1:]):
        if f_left == 0 or np.sign(f_left) != np.sign(f_right):
            phase = brentq(determinant, left, right, xtol=1e-14)
            base, per_p = split(phase)
            p = -base[0] / per_p[0]
            if p > 0 and abs(base[1] + p * per_p[1]) < 1e-8 * max(1.0, abs(p)):
                point = _point(q, phase, p)
                if point is not None:
                    points.append(point)
    return points


def _ratio(q):
    points = finite_feed(q)
    return min(point.omega_l_over_r for point in points) if points else math.inf


@functools.cache
def family_edge():
    """The least omega L / R of the finite-feed family, and the q where it lies."""
    best = minimize_scalar(_ratio, bounds=(1.42, 1.65), method="bounded", options={"xatol": 1e-7})
    return best.fun, best.x


def edge_resistance(frequency, feed):
    """Largest R with an optimum finite-feed solution for feed inductance `feed`."""
    ratio, _ = family_edge()
    return 2 * math.pi * positive("frequency", frequency) * positive("feed", feed) / ratio


def at_resistance(r, frequency, feed):
    """Finite-feed optima for load resistance r with feed inductance `feed`.

    omega L / R falls from infinity at q = 0 to its least value near q = 1.53 and rises
    again, so a ratio above the least value has two optima (two branches, low q first).
    An empty list means that no optimum exists.
    """
    target = 2 * math.pi * positive("frequency", frequency) * positive("feed", feed) / positive("r", r)
    least, q_edge = family_edge()
    if target < least:
        return []

    def gap(q):
        return _ratio(q) - target

    branches = []
    low = 1e-3
    if gap(low) < 0:
        raise AnalysisError(f"omega L / R = {target:.4g} is beyond the RF-choke end of the family")
    branches.append(brentq(gap, low, q_edge, xtol=1e-12))
    high = q_edge
    for step in np.arange(q_edge + 0.01, 1.999, 0.01):
        if gap(step) > 0:
            high = step
            break
    if high > q_edge:
        branches.append(brentq(gap, q_edge, high, xtol=1e-12))
    return [min(finite_feed(q), key=lambda point: abs(point.omega_l_over_r - target)) for q in branches]
