# Lumped switched network

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import null_space

from gwatta.analysis.closed_form import AnalysisError

GROUND = "0"


@dataclass
class Branch:
    """Series R, L, C and DC source from node a to node b; current flows a to b.

    The branch law is v(a) - v(b) + emf = r i + L di/dt + v_c.
    """

    name: str
    a: str
    b: str
    r: float = 0.0
    l: float = 0.0
    c: float | None = None
    emf: float = 0.0


@dataclass
class Network:
    """Nodes with capacitance, R-L-C branches with mutual coupling, switches to ground.

    The DC sources and the harmonics up to `harmonics` are held in the exosystem
    e = [1, cos wt, sin wt, cos 2wt, ...], so DC and Fourier integrals stay inside one
    linear system.
    """

    frequency: float
    harmonics: int = 7
    branches: list[Branch] = field(default_factory=list)
    node_caps: dict[tuple[str, str], float] = field(default_factory=dict)
    couplings: dict[tuple[str, str], float] = field(default_factory=dict)
    switches: dict[str, tuple[str, float]] = field(default_factory=dict)

    # building
    def branch(self, name, a, b, r=0.0, l=0.0, c=None, emf=0.0):
        if any(existing.name == name for existing in self.branches):
            raise AnalysisError(f"branch {name} is defined twice")
        for label, value in (("r", r), ("l", l), ("emf", emf)):
            if not math.isfinite(value):
                raise AnalysisError(f"branch {name}: {label} = {value} is not finite")
        if r < 0 or l < 0:
            raise AnalysisError(f"branch {name}: r and l must not be negative (r {r}, l {l})")
        if c is not None and not (math.isfinite(c) and c > 0):
            raise AnalysisError(f"branch {name}: series capacitance must be above zero, got {c}")
        if l == 0 and r == 0:
            raise AnalysisError(f"branch {name} has neither resistance nor inductance")
        self.branches.append(Branch(name, a, b, float(r), float(l), c, float(emf)))
        return self

    def capacitor(self, a, b, c):
        if not (math.isfinite(c) and c >= 0):
            raise AnalysisError(f"capacitor {a}-{b}: capacitance must be finite and not negative, got {c}")
        if a == b:
            raise AnalysisError(f"capacitor {a}-{b} is shorted")
        key = tuple(sorted((a, b)))
        self.node_caps[key] = self.node_caps.get(key, 0.0) + float(c)
        return self

    def couple(self, first, second, k):
        if not (math.isfinite(k) and -1 < k < 1):
            raise AnalysisError(f"coupling {first}-{second}: k must lie strictly between -1 and 1, got {k}")
        self.couplings[tuple(sorted((first, second)))] = float(k)
        return self

    def switch(self, name, node, r_on):
        if not (math.isfinite(r_on) and r_on > 0):
            raise AnalysisError(f"switch {name}: on-resistance must be above zero, got {r_on}")
        self.switches[name] = (node, float(r_on))
        return self

    # exosystem
    @property
    def exo_size(self):
        return 1 + 2 * self.harmonics

    def exo_matrix(self):
        omega = 2 * math.pi * self.frequency
        matrix = np.zeros((self.exo_size, self.exo_size))
        for n in range(1, self.harmonics + 1):
            cos, sin = 2 * n - 1, 2 * n
            matrix[cos, sin] = -n * omega
            matrix[sin, cos] = n * omega
        return matrix

    def exo_at(self, time):
        omega = 2 * math.pi * self.frequency
        values = [1.0]
        for n in range(1, self.harmonics + 1):
            values += [math.cos(n * omega * time), math.sin(n * omega * time)]
        return np.array(values)

    @staticmethod
    def cos_index(n):
        return 2 * n - 1

    @staticmethod
    def sin_index(n):
        return 2 * n

    # state space
    def compile(self):
        return Compiled(self)


class Compiled:
    """State x = [capacitive node voltages, independent inductor currents, series-capacitor voltages]."""

    def __init__(self, network: Network):
        self.network = network
        branches = network.branches
        if not branches:
            raise AnalysisError("the network has no branch")
        names = [branch.name for branch in branches]
        nodes = sorted({n for branch in branches for n in (branch.a, branch.b)}
                       | {n for key in network.node_caps for n in key}
                       | {node for node, _ in network.switches.values()})
        nodes = [node for node in nodes if node != GROUND]

        cap = np.zeros((len(nodes), len(nodes)))
        index = {node: i for i, node in enumerate(nodes)}
        for (a, b), value in network.node_caps.items():
            for node in (a, b):
                if node != GROUND:
                    cap[index[node], index[node]] += value
            if GROUND not in (a, b):
                cap[index[a], index[b]] -= value
                cap[index[b], index[a]] -= value
        capacitive = [node for node in nodes if cap[index[node], index[node]] > 0]
        capless = [node for node in nodes if cap[index[node], index[node]] == 0]

        inductive = [i for i, branch in enumerate(branches) if branch.l > 0]
        resistive = [i for i, branch in enumerate(branches) if branch.l == 0]
        for key in network.couplings:
            for name in key:
                if name not in names:
                    raise AnalysisError(f"coupling names the unknown branch {name}")
                if branches[names.index(name)].l == 0:
                    raise AnalysisError(f"coupling names {name}, which has no inductance")

        incidence = np.zeros((len(nodes), len(branches)))
        for j, branch in enumerate(branches):
            if branch.a == branch.b:
                if branch.a != GROUND:
                    raise AnalysisError(f"branch {branch.name} starts and ends on node {branch.a}")
                continue
            if branch.a != GROUND:
                incidence[index[branch.a], j] += 1
            if branch.b != GROUND:
                incidence[index[branch.b], j] -= 1

        for node in capless:
            row = incidence[index[node]]
            if any(row[j] != 0 for j in resistive):
                raise AnalysisError(f"node {node} has no capacitance but meets a branch without inductance")
            if any(n == node for n, _ in network.switches.values()):
                raise AnalysisError(f"node {node} has no capacitance but holds a switch")
            if not row.any():
                raise AnalysisError(f"node {node} is connected to nothing")

        # inductor currents that keep KCL at the nodes without capacitance
        constraint = incidence[[index[n] for n in capless]][:, inductive]
        basis = null_space(constraint) if capless else np.eye(len(inductive))
        inductance = np.zeros((len(inductive), len(inductive)))
        for row, i in enumerate(inductive):
            inductance[row, row] = branches[i].l
        for (first, second), k in network.couplings.items():
            a, b = inductive.index(names.index(first)), inductive.index(names.index(second))
            mutual = k * math.sqrt(branches[inductive[a]].l * branches[inductive[b]].l)
            inductance[a, b] = inductance[b, a] = mutual
        reduced = basis.T @ inductance @ basis
        eigen = np.linalg.eigvalsh(reduced) if reduced.size else np.ones(1)
        if eigen.min() <= 1e-9 * eigen.max():
            raise AnalysisError("the inductance matrix is singular (a coupling of 1 or an inductor loop)")

        sub = capacitive
        cap_sub = cap[np.ix_([index[n] for n in sub], [index[n] for n in sub])]
        try:
            np.linalg.cholesky(cap_sub)
        except np.linalg.LinAlgError:
            raise AnalysisError("the node capacitance matrix is singular") from None

        series = [i for i, branch in enumerate(branches) if branch.c is not None]
        self.nodes, self.capacitive, self.capless = nodes, sub, capless
        self.inductive, self.resistive, self.series = inductive, resistive, series
        self.basis = basis
        n_v, n_j, n_c = len(sub), basis.shape[1], len(series)
        self.size = n_v + n_j + n_c
        self._v = {node: i for i, node in enumerate(sub)}
        self._c = {branches[i].name: n_v + n_j + row for row, i in enumerate(series)}
        self.names = names

        a_sub = incidence[[index[n] for n in sub]]
        exo = network.exo_size
        size = self.size

        # branch currents as rows over z = [x, e]
        current = np.zeros((len(branches), size + exo))
        for row, i in enumerate(inductive):
            current[i, n_v:n_v + n_j] = basis[row]
        for i in resistive:
            branch = branches[i]
            current[i, :n_v] = a_sub[:, i] / branch.r
            if branch.c is not None:
                current[i, self._c[branch.name]] -= 1 / branch.r
            current[i, size] += branch.emf / branch.r
        self.current = current

        # node and branch laws without switches
        base = np.zeros((size, size + exo))
        cap_inverse = np.linalg.inv(cap_sub)
        kcl = -a_sub @ current
        base[:n_v] = cap_inverse @ kcl

        drive = np.zeros((len(inductive), size + exo))
        for row, i in enumerate(inductive):
            branch = branches[i]
            drive[row, :n_v] = a_sub[:, i]
            drive[row] -= branch.r * current[i]
            if branch.c is not None:
                drive[row, self._c[branch.name]] -= 1
            drive[row, size] += branch.emf
        base[n_v:n_v + n_j] = np.linalg.solve(reduced, basis.T @ drive)

        for i in series:
            base[self._c[branches[i].name]] = current[i] / branches[i].c
        self.base = base
        self._cap_inverse = cap_inverse

    def _state(self, index):
        row = np.zeros(self.size + self.network.exo_size)
        row[index] = 1
        return row

    def voltage(self, node):
        """Row over z that gives the voltage of `node`."""
        if node not in self._v:
            raise AnalysisError(f"node {node} is not a capacitive node of the network")
        return self._state(self._v[node])

    def capacitor_voltage(self, name):
        """Row over z that gives the voltage on the series capacitor of branch `name`."""
        if name not in self._c:
            raise AnalysisError(f"branch {name} has no series capacitor")
        return self._state(self._c[name])

    def has_capacitor(self, name):
        return name in self._c

    def branch_current(self, name):
        if name not in self.names:
            raise AnalysisError(f"unknown branch {name}")
        return self.current[self.names.index(name)].copy()

    def switch_current(self, name, on):
        node, r_on = self.network.switches[name]
        return self.voltage(node) / r_on if on else np.zeros(self.size + self.network.exo_size)

    def system(self, on):
        """z' = F z for the switches in `on`; z = [x, e]."""
        unknown = set(on) - set(self.network.switches)
        if unknown:
            raise AnalysisError(f"unknown switches {sorted(unknown)}")
        exo = self.network.exo_size
        full = np.zeros((self.size + exo, self.size + exo))
        full[:self.size] = self.base
        n_v = len(self.capacitive)
        for name in on:
            node, r_on = self.network.switches[name]
            full[:n_v, self._v[node]] -= self._cap_inverse[:, self._v[node]] / r_on
        full[self.size:, self.size:] = self.network.exo_matrix()
        return full
