# Periodic steady state of a switched network

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm, solve_sylvester

from gwatta.analysis.closed_form import AnalysisError


@dataclass(frozen=True)
class Interval:
    start: float
    duration: float
    on: frozenset


def schedule(frequency, duty, phases):
    """Intervals of one period for switches that close at `phases` (fractions of the period).

    Each switch is on for `duty` of the period from its phase on.
    """
    if not 0 < duty < 1:
        raise AnalysisError(f"duty must lie strictly between 0 and 1, got {duty}")
    period = 1 / frequency
    edges = {0.0, 1.0}
    for phase in phases.values():
        edges |= {phase % 1.0, (phase + duty) % 1.0}
    edges = sorted(edges)
    intervals = []
    for left, right in zip(edges, edges[1:]):
        if right - left < 1e-12:
            continue
        middle = 0.5 * (left + right)
        on = frozenset(name for name, phase in phases.items() if (middle - phase) % 1.0 < duty)
        intervals.append(Interval(left * period, (right - left) * period, on))
    return intervals


class Solution:
    """Exact periodic steady state: boundary states, per-interval moments and samples."""

    def __init__(self, compiled, intervals):
        self.compiled = compiled
        self.intervals = intervals
        self.period = sum(interval.duration for interval in intervals)
        network = compiled.network
        n = compiled.size
        self.systems = [compiled.system(interval.on) for interval in intervals]

        # periodic boundary state
        transfer = np.eye(n + network.exo_size)
        steps = []
        for interval, system in zip(intervals, self.systems):
            step = expm(system * interval.duration)
            steps.append(step)
            transfer = step @ transfer
        exo0 = network.exo_at(0.0)
        balance = np.eye(n) - transfer[:n, :n]
        if not np.isfinite(balance).all() or np.linalg.cond(balance) > 1e12:
            raise AnalysisError("no unique periodic steady state: the network has an undamped mode")
        x0 = np.linalg.solve(balance, transfer[:n, n:] @ exo0)
        z = np.concatenate([x0, exo0])
        self.starts = []
        for step in steps:
            self.starts.append(z)
            z = step @ z
        self.end = z
        self._moments = None

    @property
    def moments(self):
        if self._moments is None:
            self._moments = [self._moment(system, start, interval)
                             for system, start, interval in zip(self.systems, self.starts, self.intervals)]
        return self._moments

    def _moment(self, system, start, interval):
        """Integral of z z^T over one interval, from the modes of the interval's system.

        The forced part is P e(t) with A P - P S = -B, and the free part a sum of modes
        exp(lambda t), so every product integrates in closed form. Integrating the
        Lyapunov equation instead loses all precision when the on-resistance makes the
        system stiff.
        """
        n = self.compiled.size
        a, b, s = system[:n, :n], system[:n, n:], system[n:, n:]
        tau = interval.duration
        forced = solve_sylvester(a, -s, -b)
        x0, e0 = start[:n], start[n:]
        free0 = x0 - forced @ e0
        rates, vectors = np.linalg.eig(a)
        if rates.real.max() >= -1e-12 * np.abs(rates).max():
            raise AnalysisError("the network has an undamped or growing mode")
        if np.linalg.cond(vectors) > 1e12:
            raise AnalysisError("the network has a nearly defective mode; its moments are not reliable")
        free = np.linalg.solve(vectors, free0)
        tones, basis = np.linalg.eig(s)
        exo = np.linalg.solve(basis, e0)

        def integral(first, second):
            total = first[:, None] + second[None, :]
            small = np.abs(total) * tau < 1e-9
            safe = np.where(small, 1.0, total)
            return np.where(small, tau * (1 + 0.5 * total * tau), np.expm1(safe * tau) / safe)

        left = vectors * free
        right = basis * exo
        w_hh = (left @ integral(rates, rates) @ left.T).real
        w_he = (left @ integral(rates, tones) @ right.T).real
        w_ee = (right @ integral(tones, tones) @ right.T).real
        w_xe = forced @ w_ee + w_he
        w_xx = forced @ w_ee @ forced.T + forced @ w_he.T + w_he @ forced.T + w_hh
        w_xx = 0.5 * (w_xx + w_xx.T)
        return np.block([[w_xx, w_xe], [w_xe.T, w_ee]])

    # averages over one period
    def mean(self, row):
        return self._integral(row, self.compiled.size) / self.period

    def mean_square(self, row):
        return sum(self._quadratic(row, k) for k in range(len(self.intervals))) / self.period

    def rms(self, row):
        return math.sqrt(max(self.mean_square(row), 0.0))

    def phasor(self, row, harmonic):
        """Complex amplitude X of Re(X exp(j n w t)) for the signal `row` z."""
        network = self.compiled.network
        size = self.compiled.size
        cos = self._integral(row, size + network.cos_index(harmonic))
        sin = self._integral(row, size + network.sin_index(harmonic))
        return 2 * complex(cos, -sin) / self.period

    def _integral(self, row, column):
        total = 0.0
        for k, moment in enumerate(self.moments):
            total += self._row(row, k) @ moment[:, column]
        return total

    def _quadratic(self, row, k):
        vector = self._row(row, k)
        return vector @ self.moments[k] @ vector

    def _row(self, row, k):
        return row(self.intervals[k].on) if callable(row) else row

    # waveforms
    def before(self, row, time):
        """Value and slope of the signal just before `time`, the end of an interval."""
        for k, interval in enumerate(self.intervals):
            if abs(interval.start + interval.duration - time) < 1e-6 * self.period:
                z = self.starts[k + 1] if k + 1 < len(self.starts) else self.end
                vector = self._row(row, k)
                return vector @ z, vector @ (self.systems[k] @ z)
        raise AnalysisError(f"no interval ends at {time:g} s")

    def samples(self, rows, per_period=2048):
        """Times and values of each signal on a uniform grid, interval ends included."""
        times, values = [], []
        for k, interval in enumerate(self.intervals):
            count = max(8, math.ceil(per_period * interval.duration / self.period))
            step = expm(self.systems[k] * interval.duration / count)
            z = self.starts[k]
            vectors = [self._row(row, k) for row in rows]
            for i in range(count + 1):
                times.append(interval.start + i * interval.duration / count)
                values.append([vector @ z for vector in vectors])
                z = step @ z
        return np.array(times), np.array(values)

    def peak(self, row, per_period=2048):
        """Largest value of the signal over the period, refined by a parabola."""
        times, values = self.samples([row], per_period)
        values = values[:, 0]
        i = int(np.argmax(values))
        best = values[i]
        if 0 < i < len(values) - 1 and times[i + 1] - times[i] > 0 and times[i] - times[i - 1] > 0:
            left, middle, right = values[i - 1], values[i], values[i + 1]
            curve = left - 2 * middle + right
            if curve < 0:
                best = max(best, middle - 0.125 * (right - left) ** 2 / curve)
        return float(best)
