# Row 6 search over stack topologies

import json
import math
import random
import re
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from gwatta import bench, measure
from gwatta import kit as kitdata
from gwatta.bench import FAST, RunError
from gwatta.design import FINGER_UM, FINGERS, RIM_UM, WELL_FORWARD_V, array_area_per_um, well_side
from gwatta.kit import KitError
from gwatta.measure import MeasureError

DECK = bench.ROOT / "benches" / "bound.sp"
RON_DECK = bench.ROOT / "benches" / "bound_ron.sp"
CELL = "bound_stack"
INSTANCE = "xstack"
HALVES = ("p", "n")

# Bias resistor of a gate on its own node. It is far above the divider's reactance at 1.8 GHz,
# so the bias network takes no RF power, and no DC flows into the gate, so the gate's mean stays
# at its bias through the turn-on.
FOLLOW_OHM = 5e3

# Gate drive of the bench, 20-80 % edge at each corner, from the gate bench of attempt 2
# (design/row6/attempt2.sizing.toml: 25.8, 40.1, 19.7 and 23.4 ps).
EDGES_PS = {"tt": 26.0, "ss_hot_low": 40.0, "ff_cold_high": 20.0, "ff_hot_high": 24.0}

# Runs of a screened point: efficiency and power at 1.35 V, peaks where they are highest. Of 28
# random stacks run at all four corners and every k_half, ff_cold_high set the drain peak of
# all 28, and each k_half set it for some of them.
K_HALVES = (-0.2, 0.0, 0.6)
WEAK = "ss_hot_low"
SCREEN = tuple((corner, k_half) for corner in (WEAK, FAST[0]) for k_half in K_HALVES)
RON_CORNER = "tt"
ROUND_POINTS = 6
IDLE_LIMIT_A = 5e-3
WELL_GUESS_V = 0.5

# A reverse-biased isolation junction passes nanoamperes. A mean current above JUNCTION_LIMIT_A
# through one whose well stays below its n-side means that the simulator has left the
# junction's solution, and the run is refused.
JUNCTION_LIMIT_A = 1e-3
FORWARD_V = 0.3


@dataclass(frozen=True)
class Topology:
    name: str
    label: str
    upper: int
    isolated: bool
    model: str = "sg13_hv_nmos"

    @property
    def kind(self):
        return measure.MODELS[self.model]

    @property
    def length(self):
        return LENGTHS[self.kind]

    def capacity(self, limits):
        """Drain peak that the stack holds with every device at its own share."""
        if self.kind == "lv":
            share = min(limits["vds_lv_peak_v"], limits["vdb_lv_peak_v"])
        else:
            share = limits["vdb_hv_peak_v"] if self.isolated else limits["vds_hv_peak_v"]
        return limits["vds_lv_peak_v"] + self.upper * share

    def pairs(self, limits):
        """Row 6 figures that this topology can meet at all, of the device kinds it has. With the
        hv bulk on vss the hv drain sits at the supply over the substrate before any RF, so
        vdb_hv is left out."""
        kinds = {"lv", self.kind}
        return {name: limit for name, limit in limits.items()
                if name.split("_")[1] in kinds and (self.isolated or name != "vdb_hv_peak_v")}


# gate length of each kind, the kit's least
LENGTHS = {"lv": 0.13, "hv": 0.45}

TOPOLOGIES = {
    "vss": Topology("vss", "lv under hv, both bulks on vss", 1, False),
    "x": Topology("x", "lv under hv, hv bulk on x in an isolated p-well", 1, True),
    "two": Topology("two", "lv under two hv, each in its own isolated p-well", 2, True),
    "three": Topology("three", "lv under three hv, each in its own isolated p-well", 3, True),
    "lv_two": Topology("lv_two", "lv under two lv, each upper one in its own isolated p-well", 2, True,
                       "sg13_lv_nmos"),
    "lv_three": Topology("lv_three", "lv under three lv, each upper one in its own isolated p-well", 3, True,
                         "sg13_lv_nmos"),
}


@dataclass(frozen=True)
class Point:
    """One stack, feed and tuning. Voltages are nominal and scale with the corner's supply.

    Per upper device, bottom first: width over the lv width, the gate's bias, the fraction of
    the drain swing that its divider couples onto the gate (0 for a plain bias), the
    divider's total capacitance, and the net of its well's n-side ("cas" for the cascode
    bias, "drain" for its own drain, "top" for the stack's drain).
    """

    topology: str
    feed: str
    lv_um: float
    ratio: tuple
    bias: tuple
    follow: tuple
    follow_pf: tuple
    nside: tuple
    c_series_pf: float
    c_secondary_pf: float
    c_centre_pf: float
    c_shunt_pf: float

    def label(self):
        return ", ".join(f"{key} {value}" for key, value in asdict(self).items())


# netlist
def fingers(width):
    """Instances of FINGERS fingers that make up `width` um."""
    return max(1, round(width / (FINGER_UM * FINGERS)))


def check(point):
    """Refuse a point whose fields do not fit its topology."""
    topology = TOPOLOGIES.get(point.topology)
    if topology is None:
        raise RunError(f"unknown topology {point.topology!r}")
    count = topology.upper
    sizes = {"ratio": point.ratio, "bias": point.bias, "follow": point.follow, "follow_pf": point.follow_pf,
             "nside": point.nside}
    for name, values in sizes.items():
        if len(values) != count:
            raise RunError(f"{name} has {len(values)} values for {count} hv devices")
    if point.feed not in ("drain", "centre"):
        raise RunError(f"unknown feed {point.feed!r}")
    numbers = [point.lv_um, *point.ratio, *point.bias, *point.follow, *point.follow_pf, point.c_series_pf,
               point.c_secondary_pf, point.c_centre_pf, point.c_shunt_pf]
    if not all(math.isfinite(value) and value >= 0 for value in numbers):
        raise RunError(f"a size of the point is negative or not finite: {point.label()}")
    if any(not 0 <= value < 1 for value in point.follow):
        raise RunError(f"a divider fraction is outside 0 to 1: {point.follow}")
    for index, side in enumerate(point.nside):
        allowed = ("cas", "drain", "top") if index == 0 else ("drain", "top")
        if topology.isolated and side not in allowed:
            raise RunError(f"the well of hv device {index + 1} cannot have its n-side on {side!r}")
    return topology


def stack(point, area_per_um, junctions=True):
    """The stack subcircuit CELL: both halves of the stack, the feed and the tuning capacitors,
    and with `junctions` the isolation junctions of each well."""
    topology = check(point)
    lines = [f".subckt {CELL} drain_p drain_n out_p out_n ct g_p g_n vcas pa vss"]
    for half in HALVES:
        lines.append(f"* {half} half")
        nodes = [f"x1_{half}"] + [f"x{index + 2}_{half}" for index in range(topology.upper - 1)] + [f"drain_{half}"]
        lines.append(f"XMcs_{half} x1_{half} g_{half} vss vss sg13_lv_nmos w=40u l=0.13u ng=4 "
                     f"m={fingers(point.lv_um)}")
        for index in range(topology.upper):
            source, drain = nodes[index], nodes[index + 1]
            width = point.lv_um * point.ratio[index]
            count = fingers(width)
            bias = "vcas" if index == 0 else f"vb{index + 1}"
            own = index > 0 or point.follow[index] > 0
            gate = f"vg{index + 1}_{half}" if own else bias
            bulk = source if topology.isolated else "vss"
            lines.append(f"XMcg{index + 1}_{half} {drain} {gate} {source} {bulk} {topology.model} w=40u "
                         f"l={topology.length:g}u ng=4 m={count}")

            # isolation junctions of the well
            if topology.isolated and junctions:
                side = well_side(count * FINGERS * FINGER_UM, area_per_um)
                nside = {"cas": "vcas", "drain": drain, "top": f"drain_{half}"}[point.nside[index]]
                lines.append(f"Viso{index + 1}_{half} {source} iso{index + 1}_{half} 0")
                lines.append(f"Xiso{index + 1}_{half} iso{index + 1}_{half} {nside} vss isolbox w={side:.2f}u "
                             f"l={side:.2f}u")

            # gate on its own node: a capacitor to vss, and one from the drain where it follows it
            if own:
                total = point.follow_pf[index] * 1e-12
                if point.follow[index] > 0:
                    lines.append(f"Ctop{index + 1}_{half} drain_{half} {gate} {point.follow[index] * total:.4g}")
                lines.append(f"Cbot{index + 1}_{half} {gate} vss {(1 - point.follow[index]) * total:.4g}")
                lines.append(f"Rcg{index + 1}_{half} {bias} {gate} {FOLLOW_OHM:g}")
        if point.c_shunt_pf > 0:
            lines.append(f"Csh_{half} drain_{half} vss {point.c_shunt_pf:.4g}p")

    # biases of the upper gates
    for index in range(1, topology.upper):
        lines.append(f"Vb{index + 1} vb{index + 1} vss {{{point.bias[index]:.4g}*supply_scale}}")

    # feed and tuning
    if point.feed == "drain":
        for half in HALVES:
            lines += [f"Lpa_{half} pa pa_{half} {{l_bond}}", f"Rpa_{half} pa_{half} drain_{half} {{r_bond}}",
                      f"Cse_{half} drain_{half} out_{half} {point.c_series_pf:.4g}p"]
        lines.append("Rct ct vss 10meg")
    else:
        lines += ["Lpa pa pa_c {l_bond}", "Rpa pa_c ct {r_bond}"]
        lines += [f"Rwire_{half} drain_{half} out_{half} 1m" for half in HALVES]
    if point.c_centre_pf > 0:
        lines.append(f"Cct ct vss {point.c_centre_pf:.4g}p")
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


def wells(point):
    """(well, n-side) net pairs of the stack, inside the subcircuit."""
    topology = check(point)
    if not topology.isolated:
        return []
    found = []
    for half in HALVES:
        nodes = [f"x{index + 1}_{half}" for index in range(topology.upper)] + [f"drain_{half}"]
        for index in range(topology.upper):
            nside = {"cas": "vcas", "drain": nodes[index + 1], "top": f"drain_{half}"}[point.nside[index]]
            found.append((nodes[index], nside))
    return found


def nodesets(point):
    """A first guess for every well. At 80 C and above the isolbox's operating point can settle
    with the well some 8 V below its n-side, a state that breaks Kirchhoff's current law; a
    guess near the real value keeps it off that state."""
    return "".join(f".nodeset v({INSTANCE}.{well})={WELL_GUESS_V}\n" for well, _ in wells(point))


# runs
def header(corner, k_half, point, models):
    settings = {"vcas_nom": f"{point.bias[0]:.4g}", "c_sec": f"{point.c_secondary_pf:.4g}p",
                "edge": f"{EDGES_PS[corner['name']]:g}p"}
    return bench.header(corner, k_half, models) + "".join(f".param {name}={value}\n" for name, value in settings.items())


def simulate(folder, point, corner, k_half, models, area_per_um, keep=False):
    """One run of a point at a corner on the ideal-drive bench; its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = stack(point, area_per_um)
    (folder / "stack.spice").write_text(cells)
    body = DECK.read_text().split("\n", 1)[1]
    text = header(corner, k_half, point, models).replace(".include cells.spice\n", "") + nodesets(point) + body
    bench.ngspice(folder, text)
    figures = run_figures(folder / "bound.raw", text, cells, wells(point))
    if not keep:
        (folder / "bound.raw").unlink()
    return figures


def on_resistance(folder, point, corner, models, area_per_um):
    """On-resistance of one half of the stack, its gates at their DC levels, 0.1 V on the drain.

    The isolation junctions carry no DC in the on state and are left out, because the kit's
    isolbox can settle on an operating point that breaks Kirchhoff's current law.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stack.spice").write_text(stack(point, area_per_um, junctions=False))
    body = RON_DECK.read_text().split("\n", 1)[1]
    text = header(corner, 0.0, point, models).replace(".include cells.spice\n", "") + body
    log = bench.ngspice(folder, text)
    found = dict(re.findall(r"i\((vprobe|vvss)\)\[5\]\s*=\s*(\S+)", log))
    if set(found) != {"vprobe", "vvss"}:
        raise RunError(f"the on-resistance run in {folder} printed no currents")
    current, returned = -measure.number(found["vprobe"]), measure.number(found["vvss"])
    if not current > 0 or abs(returned - current) > 0.01 * current:
        raise RunError(f"the on-resistance run in {folder} drew {current} A into the drain and returned "
                       f"{returned} A through vss")
    return 0.1 / current


# figures
def run_figures(raw, deck, cells, well_pairs):
    """Figures of one run: power, efficiency, the drain's and every pair's peak over
    the whole run and over the last MEASURED periods, and the largest forward voltage of a well."""
    values = measure.parameters(deck)
    _, found = measure.devices(cells, CELL, set(measure.MODELS))

    def name(net):
        return f"v({INSTANCE}.{net})" if net not in OUTSIDE else f"v({OUTSIDE[net]})"

    nets = {net for device in found for net in (device.drain, device.gate, device.source, device.bulk)}
    nets |= {net for pair in well_pairs for net in pair} | {"vss", "drain_p", "drain_n"}
    junctions = [f"i(v.{INSTANCE}.viso{well[1:]})" for well, _ in well_pairs]
    wanted = sorted({name(net) for net in nets}) + ["v(load)", "i(vpa)"] + junctions
    waves = measure.read(raw, wanted)
    time = waves["time"]
    start, stop = measure.window(time, values["freq"], measure.MEASURED)
    last = time >= start

    # A run must start from the idle state. One operating point in a few hundred settled on a
    # solution that breaks Kirchhoff's current law at the isolation junctions.
    idle = abs(float(waves["i(vpa)"][0]))
    if idle > IDLE_LIMIT_A:
        raise MeasureError(f"the stage draws {1e3 * idle:.1f} mA before any drive, so the run did not start idle")

    # power and efficiency
    load = measure.harmonics(time, waves["v(load)"], values["freq"], start, measure.MEASURED, 1)
    p_out = measure.power(load[1], measure.LOAD_OHM)
    p_stage = -values["vdd_pa"] * measure.mean(time, waves["i(vpa)"], start, stop)
    if not p_stage > 0:
        raise MeasureError(f"DC power of the stage {p_stage} W is not positive")
    figures = {"pout_dbm": measure.dbm(p_out), "drain_eff_pct": 100 * p_out / p_stage, "pdc_stage_mw": 1e3 * p_stage}

    # peaks
    vss = waves[name("vss")]
    figures["drain_peak_v"] = max(float(np.max(waves[name(f"drain_{half}")] - vss)) for half in HALVES)
    figures["drain_steady_v"] = max(float(np.max((waves[name(f"drain_{half}")] - vss)[last])) for half in HALVES)
    for kind in ("lv", "hv"):
        group = [device for device in found if measure.MODELS[device.model] == kind]
        if not group:
            continue
        whole = measure.terminal_peaks(group, lambda net: waves[name(net)])
        steady = measure.terminal_peaks(group, lambda net: waves[name(net)][last])
        for pair in measure.PAIRS:
            figures[f"v{pair}_{kind}_peak_v"] = whole[pair][0]
            figures[f"v{pair}_{kind}_steady_v"] = steady[pair][0]
    if well_pairs:
        figures["well_forward_v"] = max(float(np.max(waves[name(well)] - waves[name(nside)]))
                                        for well, nside in well_pairs)
        currents = [measure.mean(time, waves[junction], start, stop) for junction in junctions]
        figures["junction_ma"] = 1e3 * max(abs(current) for current in currents)
        if figures["junction_ma"] > 1e3 * JUNCTION_LIMIT_A and figures["well_forward_v"] < FORWARD_V:
            raise MeasureError(f"an isolation junction carries {figures['junction_ma']:.2f} mA while reverse "
                               "biased, so the run left the junction's solution")
    return figures


# nets of the ideal-drive deck outside the stack
OUTSIDE = {"drain_p": "drain_p", "drain_n": "drain_n", "out_p": "out_p", "out_n": "out_n", "ct": "ct",
           "g_p": "g_p", "g_n": "g_n", "vcas": "vcas_i", "pa": "pa", "vss": "vss_i"}


# limits
def peak_limits(kit=None):
    """The maximum of every terminal pair of every device type in the stacks, from the kit's model
    cards, by figure name (vds_hv_peak_v for the vds of sg13_hv_nmos)."""
    kit = kit or kitdata.default()
    types = sorted({"sg13_lv_nmos"} | {topology.model for topology in TOPOLOGIES.values()})
    found = {}
    for model in types:
        try:
            maxima = kit.voltage_max(model)
        except KitError as error:
            raise RunError(f"device type {model} has no voltage maxima in the kit: {error}") from error
        for pair in measure.PAIRS:
            value = maxima.get(f"v{pair}")
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise RunError(f"the kit gives device type {model} a v{pair} maximum of {value!r}, "
                               "not a positive number")
            found[f"v{pair}_{measure.MODELS[model]}_peak_v"] = float(value)
    return found


def pout_floor(path=bench.LIMITS):
    low = bench.spec_bounds(path).get("pout_dbm", (None, None))[0]
    if low is None:
        raise RunError(f"{path} gives no lower limit of pout_dbm")
    return float(low)


def figure(figures, name):
    try:
        value = float(figures[name])
    except (KeyError, TypeError, ValueError) as error:
        raise RunError(f"a run has no figure {name}") from error
    if not math.isfinite(value):
        raise RunError(f"figure {name} of a run is {value}")
    return value


def excess(figures, topology, limits, ceiling, relaxed=False):
    """Volts by which a run passes the pairs that the topology can meet, the drain ceiling and
    its wells' n-sides; 0 where it holds them all. A `relaxed` run is held to the drain ceiling
    alone."""
    over = max(0.0, figure(figures, "drain_peak_v") - ceiling)
    if relaxed:
        return over
    over += sum(max(0.0, figure(figures, name) - limit) for name, limit in topology.pairs(limits).items())
    if topology.isolated:
        over += max(0.0, figure(figures, "well_forward_v") - WELL_FORWARD_V)
    return over


def merit(figures, topology, limits, ceiling, floor, relaxed=False):
    """Sort key of a run at a ceiling: a run that holds every limit and the power floor ranks
    by drain efficiency above every run that does not, which rank by their shortfall."""
    over = excess(figures, topology, limits, ceiling, relaxed)
    short = max(0.0, floor - figure(figures, "pout_dbm"))
    if over == 0 and short == 0:
        return (1, figure(figures, "drain_eff_pct"))
    return (0, -(10 * over + short))


def combine(runs, weak):
    """Worst figures of several runs: efficiency and power over the `weak` runs (lowest), every
    peak over all runs (highest), the on-resistance as given."""
    if not runs or not weak:
        raise RunError("no runs to combine")
    worst = {name: min(figure(run, name) for run in weak) for name in ("drain_eff_pct", "pout_dbm")}
    peaks = sorted({name for run in runs for name in run if name.endswith("_v")})
    for name in peaks:
        worst[name] = max(figure(run, name) for run in runs)
    worst["drain_eff_all_pct"] = min(figure(run, "drain_eff_pct") for run in runs)
    return worst


# draws
LOG_RANGES = {"lv_um": (600.0, 5000.0), "follow_pf": (2.0, 60.0), "c_series_pf": (4.0, 40.0),
              "c_secondary_pf": (0.5, 5.0), "c_centre_pf": (0.3, 10.0)}
RANGES = {"follow_first": (0.0, 0.35), "follow_upper": (0.0, 0.6), "c_shunt_pf": (0.0, 3.0)}

# Ranges of each kind of upper device. An lv gate must stay within 1.6 V of its source in the
# on state, so the first lv gate sits lower than a cascode hv gate.
KIND_RANGES = {"hv": {"ratio": (1.0, 7.0), "vcas": (1.3, 2.4), "bias": ((2.0, 3.6), (2.4, 4.6))},
               "lv": {"ratio": (0.5, 4.0), "vcas": (0.9, 1.45), "bias": ((1.0, 2.6), (1.0, 3.6))}}


def _log(generator, span):
    low, high = span
    return round(math.exp(generator.uniform(math.log(low), math.log(high))), 3)


def draw(generator, topology):
    """A random point of a topology inside the ranges."""
    count = topology.upper
    ranges = KIND_RANGES[topology.kind]
    follow = [round(generator.uniform(*RANGES["follow_first"]), 3) if generator.random() < 0.5 else 0.0]
    follow += [round(generator.uniform(*RANGES["follow_upper"]), 3) for _ in range(count - 1)]
    nside = [generator.choice(("cas", "drain", "top")) if topology.isolated else "cas"]
    nside += [generator.choice(("drain", "top")) for _ in range(count - 1)]
    bias = [round(generator.uniform(*ranges["vcas"]), 3)]
    bias += [round(generator.uniform(*ranges["bias"][index]), 3) for index in range(count - 1)]
    return Point(topology=topology.name, feed=generator.choice(("drain", "centre")),
                 lv_um=_log(generator, LOG_RANGES["lv_um"]),
                 ratio=tuple(round(generator.uniform(*ranges["ratio"]), 3) for _ in range(count)),
                 bias=tuple(bias), follow=tuple(follow),
                 follow_pf=tuple(_log(generator, LOG_RANGES["follow_pf"]) for _ in range(count)),
                 nside=tuple(nside), c_series_pf=_log(generator, LOG_RANGES["c_series_pf"]),
                 c_secondary_pf=_log(generator, LOG_RANGES["c_secondary_pf"]),
                 c_centre_pf=_log(generator, LOG_RANGES["c_centre_pf"]),
                 c_shunt_pf=round(generator.uniform(*RANGES["c_shunt_pf"]), 3) if generator.random() < 0.5 else 0.0)


# cap_cmim units of design/pa_core.spice: 60 um for the series capacitor, 30 um at the centre tap
UNIT_PF = {"series": 5.4, "centre": 1.35}


# The search starts from attempt 2 of the row 6 study, the chosen point when it was run.
START = bench.ROOT / "design" / "row6" / "attempt2.sizing.toml"
START_KNOBS = ("lv_fingers", "hv_ratio", "series_units", "c_secondary_pf", "vcas", "centre_units")


def recorded_start(path=START):
    """Knobs and the whole record of the sizing file that the search starts from."""
    try:
        data = tomllib.loads(Path(path).read_text())
        knobs = {name: data["point"][name] for name in START_KNOBS}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise RunError(f"cannot read the start point of {path}: {error}") from error
    return knobs, data


def start(topology, path=START):
    """The start point's switch and tuning in a topology: every upper device of the start's hv
    device's on-resistance, gates at the middle of their range, wells on the cascode bias and
    their own drains."""
    chosen, _ = recorded_start(path)
    count = topology.upper
    ranges = KIND_RANGES[topology.kind]
    ratio = chosen["hv_ratio"] * (RON_UM["lv"] / RON_UM["hv"] if topology.kind == "lv" else 1.0)
    vcas = min(max(chosen["vcas"], ranges["vcas"][0]), ranges["vcas"][1])
    bias = [vcas] + [round(sum(ranges["bias"][index]) / 2, 3) for index in range(count - 1)]
    return Point(topology=topology.name, feed="drain", lv_um=FINGER_UM * chosen["lv_fingers"],
                 ratio=(round(ratio, 3),) * count, bias=tuple(bias), follow=(0.0,) + (0.2,) * (count - 1),
                 follow_pf=(20.0,) * count, nside=("cas",) + ("drain",) * (count - 1),
                 c_series_pf=UNIT_PF["series"] * chosen["series_units"], c_secondary_pf=chosen["c_secondary_pf"],
                 c_centre_pf=UNIT_PF["centre"] * chosen["centre_units"], c_shunt_pf=0.0)


# on-resistance times width at tt (the architecture's device table: lv at 1.2 V, hv at 2.2 V)
RON_UM = {"lv": 621.0, "hv": 1892.0}


def step(point, generator, scale=0.1):
    """A point near `point`: each number moved by a normal step of `scale` times its range
    (in the logarithm for the LOG_RANGES), each choice changed with probability `scale`."""
    topology = TOPOLOGIES[point.topology]
    ranges = KIND_RANGES[topology.kind]

    def linear(value, span):
        low, high = span
        return round(min(high, max(low, value + generator.gauss(0.0, scale * (high - low)))), 3)

    def logarithmic(value, span):
        low, high = (math.log(end) for end in span)
        moved = math.log(max(value, span[0])) + generator.gauss(0.0, scale * (high - low))
        return round(math.exp(min(high, max(low, moved))), 3)

    def pick(value, choices):
        return generator.choice(choices) if generator.random() < scale else value

    bias = [linear(point.bias[0], ranges["vcas"])]
    bias += [linear(value, ranges["bias"][index]) for index, value in enumerate(point.bias[1:])]
    follow = [linear(point.follow[0], RANGES["follow_first"]) if point.follow[0] > 0 else 0.0]
    follow += [linear(value, RANGES["follow_upper"]) for value in point.follow[1:]]
    nside = [pick(point.nside[0], ("cas", "drain", "top")) if topology.isolated else "cas"]
    nside += [pick(value, ("drain", "top")) for value in point.nside[1:]]
    return replace(point, feed=pick(point.feed, ("drain", "centre")),
                   lv_um=logarithmic(point.lv_um, LOG_RANGES["lv_um"]),
                   ratio=tuple(linear(value, ranges["ratio"]) for value in point.ratio),
                   bias=tuple(bias), follow=tuple(follow),
                   follow_pf=tuple(logarithmic(value, LOG_RANGES["follow_pf"]) for value in point.follow_pf),
                   nside=tuple(nside), c_series_pf=logarithmic(point.c_series_pf, LOG_RANGES["c_series_pf"]),
                   c_secondary_pf=logarithmic(point.c_secondary_pf, LOG_RANGES["c_secondary_pf"]),
                   c_centre_pf=logarithmic(point.c_centre_pf, LOG_RANGES["c_centre_pf"]),
                   c_shunt_pf=linear(point.c_shunt_pf, RANGES["c_shunt_pf"]) if point.c_shunt_pf > 0 else 0.0)


# search
def _screen_job(arguments):
    folder, point, table, models, area = arguments
    try:
        runs = [simulate(Path(folder) / f"{name}_{k_half:+.1f}", point, table[name], k_half, models, area)
                for name, k_half in SCREEN]
        figures = combine(runs, [run for run, (name, _) in zip(runs, SCREEN) if name == WEAK])
        figures["ron_ohm"] = on_resistance(Path(folder) / "ron", point, table[RON_CORNER], models, area)
        return point, figures, None
    except (RunError, MeasureError, OSError) as error:
        return point, None, str(error)


def search(topology, draws, rounds, ceilings, seed, jobs, work, models, log=print):
    """Random draws of a topology, then for each ceiling `rounds` rounds of ROUND_POINTS steps
    around the best point at that ceiling; every screened (point, figures)."""
    table = bench.corners()
    limits = peak_limits()
    floor = pout_floor()
    area = array_area_per_um(topology.model)
    generator = random.Random(seed)
    results, failed = [], []

    def evaluate(candidates, pool, ceiling, relaxed=False):
        arguments = [(Path(work) / topology.name / f"point_{len(results) + len(failed) + index:04d}", point, table,
                      models, area) for index, point in enumerate(candidates)]
        for point, figures, error in pool.map(_screen_job, arguments):
            if error:
                failed.append((point, error))
                log(f"  {topology.name} point failed: {error}")
                continue
            results.append((point, figures))
            rank = merit(figures, topology, limits, ceiling, floor, relaxed)
            log(f"  {topology.name:5s} {len(results):4d}: drain efficiency {figures['drain_eff_pct']:5.1f} %, "
                f"{figures['pout_dbm']:5.2f} dBm, drain {figures['drain_peak_v']:.2f} V, "
                f"ron {figures['ron_ohm']:.2f} ohm, {'holds' if rank[0] else 'misses'} {ceiling:.2f} V"
                + (" on the drain alone" if relaxed else ""))

    with ProcessPoolExecutor(jobs) as pool:
        evaluate([start(topology)] + [draw(generator, topology) for _ in range(draws)], pool, max(ceilings))
        for ceiling in ceilings:
            for relaxed in (False, True):
                for _ in range(rounds):
                    if not results:
                        break
                    best = max(results, key=lambda item: merit(item[1], topology, limits, ceiling, floor,
                                                               relaxed))[0]
                    evaluate([step(best, generator) for _ in range(ROUND_POINTS)], pool, ceiling, relaxed)
    if not results:
        raise RunError(f"none of the {draws} draws of topology {topology.name} gave figures")
    return results, failed


def _confirm_job(arguments):
    folder, point, corner, k_half, models, area = arguments
    try:
        return simulate(folder, point, corner, k_half, models, area), None
    except (RunError, MeasureError, OSError) as error:
        return None, str(error)


def confirm(points, jobs, work, models, log=print):
    """Each point at the weak corner and both fast corners, every k_half; worst figures by point."""
    table = bench.corners()
    areas = {model: array_area_per_um(model) for model in {topology.model for topology in TOPOLOGIES.values()}}
    corners = (WEAK, *FAST)
    keys = [(index, corner, k_half) for index in range(len(points)) for corner in corners for k_half in K_HALVES]
    arguments = [(Path(work) / f"confirm_{index:03d}" / f"{corner}_{k_half:+.1f}", points[index], table[corner],
                  k_half, models, areas[TOPOLOGIES[points[index].topology].model]) for index, corner, k_half in keys]
    found = bench.run_all(_confirm_job, keys, arguments, jobs,
                          lambda key: f"confirming point {key[0]} at {key[1]}, k_half {key[2]:+.1f}",
                          lambda key, figures: None)
    result = []
    for index, point in enumerate(points):
        runs = [found[key] for key in keys if key[0] == index]
        weak = [found[key] for key in keys if key[0] == index and key[1] == WEAK]
        worst = combine(runs, weak)
        log(f"  confirmed {point.topology} {index}: drain efficiency {worst['drain_eff_pct']:.1f} %, "
            f"{worst['pout_dbm']:.2f} dBm, drain {worst['drain_peak_v']:.2f} V")
        result.append(worst)
    return result


# confirmation and curve
MARKED = (3.1, 4.5, 4.7, 6.3)
RON_BINS = (0.0, 0.6, 0.9, 1.3, 1.8, 2.5, 3.5, 5.0, math.inf)
CANDIDATES = 3


def ceilings(topology, limits):
    """Ceilings that the search steps toward and that are confirmed: the marked ones and a few
    between, up to the topology's own capacity, which is always among them."""
    capacity = round(topology.capacity(limits), 3)
    found = {value for value in (*MARKED, 3.5, 4.0, 5.5) if value < capacity}
    return tuple(sorted(found | {capacity}))


def envelope(results, topology, limits, floor, ceiling, relaxed=False):
    """The screened point of highest drain efficiency that holds `ceiling`, or None."""
    held = [(point, figures) for point, figures in results
            if merit(figures, topology, limits, ceiling, floor, relaxed)[0] == 1]
    return max(held, key=lambda item: figure(item[1], "drain_eff_pct"), default=None)


def confirm_best(topology, results, jobs, work, models, log=print):
    """The best screened point that still holds each of the topology's ceilings when confirmed,
    with every limit and on the drain alone: (ceiling, relaxed) to (point, screened figures,
    confirmed figures), or to None where none of the CANDIDATES best screened points holds it."""
    limits = peak_limits()
    floor = pout_floor()
    cache = {}
    found = {}
    for ceiling in ceilings(topology, limits):
        for relaxed in (False, True):
            ranked = sorted(((point, figures) for point, figures in results
                             if merit(figures, topology, limits, ceiling, floor, relaxed)[0] == 1),
                            key=lambda item: figure(item[1], "drain_eff_pct"), reverse=True)
            found[ceiling, relaxed] = None
            for point, screened in ranked[:CANDIDATES]:
                if point not in cache:
                    folder = Path(work) / topology.name / f"confirm_{len(cache):02d}"
                    cache[point] = confirm([point], jobs, folder, models, log)[0]
                if merit(cache[point], topology, limits, ceiling, floor, relaxed)[0] == 1:
                    found[ceiling, relaxed] = (point, screened, cache[point])
                    break
            entry = found[ceiling, relaxed]
            state = "no screened point holds it" if entry is None else \
                f"best confirmed {entry[2]['drain_eff_pct']:.1f} %"
            log(f"  {topology.name} at {ceiling:.2f} V{' on the drain alone' if relaxed else ''}: {state}")
    return found


def closest(results, topology, limits, floor):
    """The screened point with at least the power floor that misses the topology's own limits
    by the least at its capacity, the more efficient of equals, or None."""
    capacity = topology.capacity(limits)
    powered = [(point, figures) for point, figures in results if figure(figures, "pout_dbm") >= floor]
    return min(powered, key=lambda item: (excess(item[1], topology, limits, capacity),
                                          -figure(item[1], "drain_eff_pct")), default=None)


def ron_table(results, topology, limits, floor, relaxed=False):
    """Best screened drain efficiency in each on-resistance band, at the topology's capacity."""
    capacity = topology.capacity(limits)
    best = {}
    for point, figures in results:
        if merit(figures, topology, limits, capacity, floor, relaxed)[0] != 1:
            continue
        ron = figure(figures, "ron_ohm")
        index = next(index for index in range(len(RON_BINS) - 1) if RON_BINS[index] <= ron < RON_BINS[index + 1])
        if index not in best or figure(figures, "drain_eff_pct") > figure(best[index][1], "drain_eff_pct"):
            best[index] = (point, figures)
    return best


# report
def _knobs(point):
    topology = TOPOLOGIES[point.topology]
    parts = [f"{point.feed} feed", f"lv {point.lv_um:.0f} um",
             f"{topology.kind} " + " / ".join(f"{point.lv_um * ratio:.0f}" for ratio in point.ratio) + " um",
             "gates " + " / ".join(f"{bias:.2f} V" + (f" + {follow:.2f} of the drain" if follow else "")
                                   for bias, follow in zip(point.bias, point.follow))]
    if topology.isolated:
        parts.append("n-sides on " + " / ".join(point.nside))
    if point.feed == "drain":
        parts.append(f"series {point.c_series_pf:.1f} pF")
    parts += [f"secondary {point.c_secondary_pf:.2f} pF", f"centre {point.c_centre_pf:.2f} pF",
              f"shunt {point.c_shunt_pf:.2f} pF"]
    return ", ".join(parts)


def switch_area(point, areas):
    """Area of one half's switch devices in um2, each isolated device with its well's rim."""
    topology = TOPOLOGIES[point.topology]
    total = areas["sg13_lv_nmos"] * fingers(point.lv_um) * FINGERS * FINGER_UM
    for ratio in point.ratio:
        width = fingers(point.lv_um * ratio) * FINGERS * FINGER_UM
        if topology.isolated:
            total += well_side(width, areas[topology.model]) ** 2
        else:
            total += areas[topology.model] * width
    return total


def _binding(figures, topology, limits):
    """The pairs that a run misses, worst first, as 'name value (limit)'."""
    misses = [(figure(figures, name) - limit, name, limit) for name, limit in topology.pairs(limits).items()
              if figure(figures, name) > limit]
    if topology.isolated and figure(figures, "well_forward_v") > WELL_FORWARD_V:
        misses.append((figure(figures, "well_forward_v") - WELL_FORWARD_V, "well_forward_v", WELL_FORWARD_V))
    return ", ".join(f"{name.replace('_peak_v', '')} {figure(figures, name):.2f} V ({limit:g})"
                     for _, name, limit in sorted(misses, reverse=True)) or "none"


def _efficiency(entry):
    return "none" if entry is None else f"{entry[2]['drain_eff_pct']:.1f}"


def report(best, results, failed, command, origin, limits, floor, vdd, draws, rounds):
    """The Markdown report of the search that `command` ran with `draws` draws and `rounds` rounds."""
    lines = ["# Row 6 topology search", "",
             f"Generated by `{command}` on commit {origin[0]}"
             + (f", with {', '.join(origin[1])} not committed" if origin[1] else "") + ". Do not edit it by hand.", "",
             "Each point is a kit stack of `pa_core`'s devices in the stated output network, driven by ideal gate "
             "pulses (`benches/bound.sp`). Each topology was searched from the sized switch and tuning and "
             f"{draws} random draws, then {rounds} rounds of {ROUND_POINTS} steps around the best point at each "
             "ceiling, with every limit and again on the drain alone. A point is screened at ss_hot_low and "
             f"ff_cold_high with k_half −0.2, 0 and 0.6. Up to {CANDIDATES} of the best screened points at each "
             "ceiling are confirmed at ss_hot_low, ff_cold_high and ff_hot_high, each at every k_half, and the "
             "first that still holds the ceiling is taken.", "",
             "Every efficiency below is the best that this search reached. A longer search can find a better "
             "point, or a point where this one found none. The figure of a topology at a ceiling is the confirmed "
             f"drain efficiency, the lowest over k_half at ss_hot_low, of a point with at least {floor:g} dBm "
             "there whose whole-run peaks hold the drain ceiling, every row 6 pair that the topology can meet "
             f"and, in an isolated well, its n-side (the well at most {WELL_FORWARD_V:g} V above it). Each pair "
             "is held to the maximum that the kit's model card states for its own device type. On the drain "
             "alone, a point holds the drain ceiling and the power only. Every point that holds every limit "
             "also holds the drain alone, so the figure on the drain alone is usually the higher.", ""]
    columns = [name for name in TOPOLOGIES if name in best]

    # best found for every topology
    lines += ["## Best found for each topology", "",
              "| Topology | Holds (V) | Over the fast supply | Best found (%) | Best found on the drain alone (%) | "
              "Screened points, holding | Closest screened point: efficiency (%), pairs missed, screened |",
              "|---|---|---|---|---|---|---|"]
    for name in columns:
        topology = TOPOLOGIES[name]
        capacity = round(topology.capacity(limits), 3)
        held = sum(1 for _, figures in results[name]
                   if merit(figures, topology, limits, capacity, floor)[0] == 1)
        near = closest(results[name], topology, limits, floor)
        nearest = "" if near is None else \
            f"{near[1]['drain_eff_pct']:.1f}, {_binding(near[1], topology, limits)}"
        lines.append(f"| {topology.label} | {capacity:g} | {capacity / vdd:.2f} × VDD | "
                     f"{_efficiency(best[name].get((capacity, False)))} | "
                     f"{_efficiency(best[name].get((capacity, True)))} | {len(results[name])}, {held} | "
                     f"{nearest} |")
    lines.append("")

    # confirmed figures of each best point
    areas = {model: array_area_per_um(model) for model in {topology.model for topology in TOPOLOGIES.values()}
             | {"sg13_lv_nmos"}}
    lines += ["## Confirmed figures", "",
              "The switch area is that of one half's devices as `switch_array` draws them, with each isolated "
              "device's well and rim.", "",
              "| Topology | Ceiling (V) | Limits | Drain efficiency (%) | Every corner (%) | pout (dBm) | "
              "Drain peak (V) | On-resistance at tt (ohm) | Switch area (um2) | Pairs missed |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for name in columns:
        topology = TOPOLOGIES[name]
        for (ceiling, relaxed), entry in sorted(best[name].items()):
            if entry is None:
                continue
            _, screened, confirmed = entry
            lines.append(f"| {topology.label} | {ceiling:g} | {'drain alone' if relaxed else 'all'} | "
                         f"{confirmed['drain_eff_pct']:.1f} | {confirmed['drain_eff_all_pct']:.1f} | "
                         f"{confirmed['pout_dbm']:.2f} | {confirmed['drain_peak_v']:.2f} | "
                         f"{screened['ron_ohm']:.2f} | {switch_area(entry[0], areas):.0f} | "
                         f"{_binding(confirmed, topology, limits)} |")
    lines.append("")

    # curve
    lines += ["## Best found against the drain ceiling", "",
              "Confirmed drain efficiency (%) of the best point found at each ceiling of the whole-run drain peak "
              "over vss, with every limit and, after the slash, on the drain alone. A blank cell is above the "
              "topology's own capacity, and 'none' means that this search confirmed no point at that ceiling.", "",
              "| Ceiling (V) | " + " | ".join(TOPOLOGIES[name].label for name in columns) + " |",
              "|---|" + "---|" * len(columns)]
    for ceiling in sorted({value for name in columns for value, _ in best[name]}):
        cells = []
        for name in columns:
            if (ceiling, False) not in best[name]:
                cells.append("")
            else:
                cells.append(f"{_efficiency(best[name][ceiling, False])} / "
                             f"{_efficiency(best[name][ceiling, True])}")
        lines.append(f"| {ceiling:g} | " + " | ".join(cells) + " |")
    lines.append("")

    # on-resistance
    lines += ["## On-resistance", "",
              "Best screened drain efficiency (%) in each band of the stack's on-resistance (one half, tt, gates at "
              "their DC levels), of the points that hold the topology's capacity with every limit and, after the "
              "slash, on the drain alone.", "",
              "| On-resistance (ohm) | " + " | ".join(TOPOLOGIES[name].label for name in columns) + " |",
              "|---|" + "---|" * len(columns)]
    tables = {(name, relaxed): ron_table(results[name], TOPOLOGIES[name], limits, floor, relaxed)
              for name in columns for relaxed in (False, True)}
    for index in range(len(RON_BINS) - 1):
        low, high = RON_BINS[index], RON_BINS[index + 1]
        band = f"{low:g} to {high:g}" if math.isfinite(high) else f"{low:g} and more"
        cells = []
        for name in columns:
            values = [f"{tables[name, relaxed][index][1]['drain_eff_pct']:.1f}" if index in tables[name, relaxed]
                      else "" for relaxed in (False, True)]
            cells.append(" / ".join(values) if any(values) else "")
        lines.append(f"| {band} | " + " | ".join(cells) + " |")
    lines.append("")

    # points
    lines += ["## Points", "", "| Topology | Ceiling (V) | Limits | Point |", "|---|---|---|---|"]
    for name in columns:
        for (ceiling, relaxed), entry in sorted(best[name].items()):
            if entry is not None:
                lines.append(f"| {TOPOLOGIES[name].label} | {ceiling:g} | {'drain alone' if relaxed else 'all'} | "
                             f"{_knobs(entry[0])} |")
    lines.append("")
    lines += ["## Failed runs", ""]
    lines += [f"- {TOPOLOGIES[name].label}: {len(failed[name])} of {len(failed[name]) + len(results[name])} "
              "screened points did not run" + (f", for example: {failed[name][0][1]}" if failed[name] else "")
              for name in columns]
    lines.append("")
    return "\n".join(lines)


def plot(best, results, path, limits, floor, efficiency_floor):
    """Drain efficiency of the best confirmed point at each drain ceiling, with every limit and on the
    drain alone."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure_, axes = pyplot.subplots(figsize=(8.0, 6.4))
    for name, topology in TOPOLOGIES.items():
        if name not in best:
            continue
        color = None
        for relaxed, style in ((False, "o-"), (True, "s:")):
            points = sorted((ceiling, entry[2]["drain_eff_pct"]) for (ceiling, flag), entry in best[name].items()
                            if flag == relaxed and entry)
            if not points:
                continue
            label = topology.label + (", drain alone" if relaxed else "")
            line, = axes.plot(*zip(*points), style, color=color, label=label, markersize=4)
            color = line.get_color()
    for ceiling in MARKED:
        axes.axvline(ceiling, color="grey", linewidth=0.6)
        axes.text(ceiling, 1, f" {ceiling:g} V", rotation=90, va="bottom", fontsize=8, color="grey")
    axes.axhline(efficiency_floor, color="black", linewidth=0.8)
    axes.set_xlabel("Ceiling of the whole-run drain peak at the fast corners (V)")
    axes.set_ylabel("Drain efficiency at ss_hot_low, worst k_half (%)")
    axes.set_xlim(2.9, 6.5)
    axes.set_ylim(0, 60)
    axes.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.12), ncol=2, frameon=False)
    axes.set_title("Row 6 topology search: best point found at each ceiling, confirmed at every k_half",
                   fontsize=10)
    figure_.tight_layout()
    figure_.savefig(path, dpi=110)
    pyplot.close(figure_)


def save(path, results, failed):
    """Every screened point with its figures, and the failed ones with their errors, as JSON."""
    data = {"screened": [{"point": asdict(point), "figures": figures} for point, figures in results],
            "failed": [{"point": asdict(point), "error": error} for point, error in failed]}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(data, indent=1))


def run(topologies, draws, rounds, seed, jobs, work, report_path, plot_path, command, log=print):
    """Search, confirm and write the report and plot of each topology."""
    models = bench.models_folder()
    limits = peak_limits()
    floor = pout_floor()
    efficiency_floor = bench.spec_bounds()["drain_eff_pct"][0]
    vdd = max(corner["params"]["vdd_pa"] for corner in bench.corners().values())
    origin = bench.origin([DECK, RON_DECK, Path(__file__)])
    work = Path(work)
    results, failed, best = {}, {}, {}
    for offset, name in enumerate(topologies):
        topology = TOPOLOGIES[name]
        log(f"{topology.label}: search of {draws} random draws and {rounds} rounds of steps at each of "
            f"{', '.join(f'{value:g}' for value in ceilings(topology, limits))} V, seed {seed + offset}")
        results[name], failed[name] = search(topology, draws, rounds, ceilings(topology, limits), seed + offset,
                                             jobs, work, models, log)
        save(work / f"{name}.json", results[name], failed[name])
        best[name] = confirm_best(topology, results[name], jobs, work, models, log)
    text = report(best, results, failed, command, origin, limits, floor, vdd, draws, rounds)
    Path(report_path).parent.mkdir(parents=True, exist_ok=True)
    Path(report_path).write_text(text)
    plot(best, results, plot_path, limits, floor, efficiency_floor)
    log(f"search: wrote {report_path} and {plot_path}")
    return best, results
