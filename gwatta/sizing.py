# Transistor-level sizing of pa_core

import random
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, fields
from pathlib import Path

from gwatta import bench, design
from gwatta.bench import GATE, SCHEMATIC, SIZING, RunError
from gwatta.design import FINGERS_PER_INSTANCE, Point

# Design targets of the search: tighter than the specification, so margin is left for
# extraction (edge), mismatch (duty) and wiring loss (efficiency).
TARGETS = {"edge_ps": 40.0, "duty_low": 49.0, "duty_high": 51.0, "pout_dbm": 17.0, "drain_eff_pct": 42.0}

# Row 6 figures that the search lowers. Every peak of the specification's limits counts as a
# target at its limit, except the two that the drain peak sets, which the search lowers as far
# as the targets allow.
DRAIN_PEAKS = ("vds_hv_peak_v", "vgd_hv_peak_v")
PEAK_WEIGHT = 10.0

# Search ranges. The search of the first attempt (120 points over 160 to 240 lv fingers, hv
# ratio 4 to 6, 2 to 6 series units, 0.7 to 1.1 pF) found efficiency alone; this one trades it
# against the row 6 peaks, which fall as the secondary capacitor grows. A search of 120 points
# over wider ranges found that more than one centre-tap unit makes the efficiency swing with
# k_half (35.5 to 42.8 % at ff_hot_high) and that a drain shunt costs more efficiency than it
# takes off the peak, so both are held. The enable's NAND skews the gate duty, so the stage-3
# pull-down may be narrower than the stage's own width.
RANGES = {"lv_fingers": (180, 280), "hv_ratio": (4.0, 6.0), "series_units": (1, 3), "c_secondary_pf": (0.70, 1.40),
          "vcas": (1.45, 1.95), "centre_units": (1, 1), "last_stage_um": (1200.0, 1700.0), "pn_ratio": (1.1, 1.9),
          "taper": (2.9, 3.6), "shunt_units": (0, 0), "nand_scale": (0.6, 1.6), "follow_units": (0, 0)}
# Each search point runs where the gate edge and the drain efficiency are worst (ss_hot_low,
# k_half -0.2), where the drain peaks highest (ff_cold_high, k_half 0.6) and where the
# efficiency of the fast corners is lowest (ff_hot_high, k_half -0.2), and is judged on the worst.
SEARCH_RUNS = (("ss_hot_low", -0.2), ("ff_cold_high", 0.6), ("ff_hot_high", -0.2))
# The gate bench measures 6 periods after the drive ramp, before the enable's soft start and
# the driver's self-bias have quite settled, so its edge at ss_hot_low is judged too.
GATE_RUN = ("ss_hot_low", 0.0)
ROUND_POINTS = 6


# search figures
def stress(figures, limits):
    """The largest row 6 peak over its limit, as a ratio: 1.0 is at the limit."""
    try:
        return max(figures[name] / limit for name, limit in limits.items())
    except KeyError as error:
        raise RunError(f"the run has no figure {error}") from error


def combine(runs, limits, gates=()):
    """The worse figure of several steady runs and gate runs: least power and efficiency, slowest
    edge, duty farthest from 50 %, highest row 6 stress."""
    if not runs:
        raise RunError("no runs to combine")
    worst = {key: min(run[key] for run in runs) for key in ("drain_eff_pct", "pae_pct", "pout_dbm")}
    worst["edge_ps"] = max(run["edge_ps"] for run in [*runs, *gates])
    worst["stress"] = max(stress(run, limits) for run in runs)
    others = {name: limit for name, limit in limits.items() if name not in DRAIN_PEAKS}
    worst["peak_excess"] = max(max(0.0, stress(run, others) - 1.0) for run in runs)
    for key in ("duty_p_pct", "duty_n_pct"):
        worst[key] = max((run[key] for run in [*runs, *gates]), key=lambda value: abs(value - 50.0))
    return worst


def score(figures):
    """(misses of the design targets, row 6 stress, drain efficiency), larger is better: misses
    first, then the lower stress, then the efficiency. A peak other than the drain's counts one
    miss for each tenth over its limit."""
    misses = 0.0
    misses += max(0.0, figures["edge_ps"] - TARGETS["edge_ps"]) / 5
    for half in ("p", "n"):
        duty = figures[f"duty_{half}_pct"]
        misses += max(0.0, TARGETS["duty_low"] - duty, duty - TARGETS["duty_high"])
    misses += max(0.0, TARGETS["pout_dbm"] - figures["pout_dbm"])
    misses += max(0.0, TARGETS["drain_eff_pct"] - figures["drain_eff_pct"])
    misses += PEAK_WEIGHT * figures["peak_excess"]
    return (-misses, -round(figures["stress"], 2), figures["drain_eff_pct"])


def draw(generator, ranges=RANGES):
    """A random design point inside the ranges."""
    values = {}
    for item in fields(Point):
        low, high = ranges[item.name]
        if isinstance(low, int):
            values[item.name] = generator.randint(low, high)
        else:
            values[item.name] = round(generator.uniform(low, high), 3)
    values["lv_fingers"] = FINGERS_PER_INSTANCE * round(values["lv_fingers"] / FINGERS_PER_INSTANCE)
    return Point(**values)


def step(point, generator, scale=0.1, ranges=RANGES):
    """A point near `point`: each knob moved by a normal step of `scale` times its range, kept inside the ranges."""
    values = asdict(point)
    for name, value in values.items():
        low, high = ranges[name]
        moved = min(high, max(low, value + generator.gauss(0.0, scale * (high - low))))
        values[name] = round(moved) if isinstance(low, int) else round(moved, 3)
    values["lv_fingers"] = FINGERS_PER_INSTANCE * round(values["lv_fingers"] / FINGERS_PER_INSTANCE)
    return Point(**values)


# runs of one point
def _steady(folder, point, corner, k_half, models):
    return bench.simulate(folder, *design.netlists(point), corner, k_half, models)


def _gate(folder, point, corner, k_half, models):
    return bench.gate(folder, *design.netlists(point, deck=GATE), corner, k_half, models)


def _steady_job(arguments):
    return bench.job(arguments, _steady)


def _gate_job(arguments):
    return bench.job(arguments, _gate)


def _search_job(arguments):
    folder, point, table, models, limits = arguments
    runs = []
    for name, k_half in SEARCH_RUNS:
        figures, error = _steady_job((Path(folder) / f"{name}_{k_half:+.1f}", point, table[name], k_half, models))
        if error:
            return point, None, f"{name}: {error}"
        runs.append(figures)
    name, k_half = GATE_RUN
    edges, error = _gate_job((Path(folder) / f"gate_{name}_{k_half:+.1f}", point, table[name], k_half, models))
    if error:
        return point, None, f"gate bench at {name}: {error}"

    # drop the waveforms, which take some 35 MB a run
    for raw in Path(folder).glob("*/*.raw"):
        raw.unlink()
    return point, combine(runs, limits, [edges]), None


def search(points, seed, jobs, work, models, start=None, rounds=0, ranges=RANGES, log=print):
    """Random search at the search runs, then `rounds` rounds of ROUND_POINTS steps around the
    best point so far; the best point by score, with every result."""
    table = bench.corners()
    limits = bench.peak_limits()
    generator = random.Random(seed)
    results = []

    def evaluate(candidates, pool):
        arguments = [(Path(work) / f"search_{len(results) + index:03d}", point, table, models, limits)
                     for index, point in enumerate(candidates)]
        first = len(results)
        for index, (point, figures, error) in enumerate(pool.map(_search_job, arguments)):
            if error:
                log(f"  point {first + index:3d}: failed, {error}")
                continue
            results.append((point, figures))
            log(f"  point {first + index:3d}: drain efficiency {figures['drain_eff_pct']:5.1f} %, "
                f"{figures['pout_dbm']:5.2f} dBm, edge {figures['edge_ps']:5.1f} ps, "
                f"duty {figures['duty_p_pct']:4.1f}/{figures['duty_n_pct']:4.1f} %, stress {figures['stress']:.2f}")

    # draw at random, then step around the best
    with ProcessPoolExecutor(jobs) as pool:
        evaluate(([start] if start else []) + [draw(generator, ranges) for _ in range(points)], pool)
        for _ in range(rounds):
            if not results:
                break
            best = max(results, key=lambda item: score(item[1]))[0]
            evaluate([step(best, generator, ranges=ranges) for _ in range(ROUND_POINTS)], pool)
    if not results:
        raise RunError(f"none of the {points} search points gave figures")
    best = max(results, key=lambda item: score(item[1]))
    return best, results


def confirm_gate(point, jobs, work, models, log=print):
    """The gate bench of the point at every corner, k_half 0; figures by corner."""
    table = bench.corners()
    arguments = [(Path(work) / f"confirm_gate_{name}", point, table[name], 0.0, models) for name in table]
    return bench.run_all(_gate_job, list(table), arguments, jobs, lambda key: f"gate run at {key}",
                         lambda key, figures: log(f"  {key:13s} gate bench: edge {figures['edge_ps']:5.1f} ps, "
                                                  f"duty {figures['duty_p_pct']:5.2f}/{figures['duty_n_pct']:5.2f} %"))


def confirm(point, jobs, work, models, k_halves=(-0.2, 0.0, 0.6), log=print):
    """The point at every corner and k_half; figures by (corner, k_half)."""
    table = bench.corners()
    keys = [(name, k_half) for name in table for k_half in k_halves]
    arguments = [(Path(work) / f"confirm_{name}_{k_half:+.1f}", point, table[name], k_half, models)
                 for name, k_half in keys]
    return bench.run_all(_steady_job, keys, arguments, jobs, lambda key: f"run at {key[0]}, k_half {key[1]}",
                         lambda key, figures: log(
                             f"  {key[0]:13s} k_half {key[1]:+.1f}: "
                             f"drain efficiency {figures['drain_eff_pct']:5.1f} %, PAE {figures['pae_pct']:5.1f} %, "
                             f"{figures['pout_dbm']:5.2f} dBm, edge {figures['edge_ps']:5.1f} ps"))


# sizing file
def write(path, point, figures, command, seed, points, fingers, start, rounds=0, ranges=RANGES, gates=None):
    """design/pa_core.sizing.toml: the chosen knobs, the instance sizes and the figures of every corner."""
    lines = ["# pa_core sizing, generated by gwatta.sizing. Do not edit it by hand.",
             f"# Command: {command}",
             "# Figures are of the schematic in the steady bench (gate edge and duty from the same run),",
             "# one ngspice run per corner and k_half, and [[gate]] of the gate bench at k_half 0.",
             "",
             "[search]",
             f"seed = {seed}",
             f"points = {points}",
             f"rounds = {rounds}",
             f"round_points = {ROUND_POINTS}",
             "runs = [" + ", ".join(f'{{corner = "{name}", k_half = {k_half}}}' for name, k_half in SEARCH_RUNS) + "]",
             f"start = {_inline(asdict(start)) if start else '{}'}",
             "ranges = {" + ", ".join(f"{name} = [{low!r}, {high!r}]" for name, (low, high) in ranges.items()) + "}",
             "",
             "[point]"]
    lines += [f"{key} = {_value(value)}" for key, value in asdict(point).items()]
    lines += ["", "[bench]"]
    lines += [f'{key} = "{value}"' for key, value in design.bench_settings(point).items()]
    lines += ["", "[instances]"]
    lines += [f"{stem} = {_inline(values)}" for stem, values in design.instance_sizes(point).items()]
    lines += ["", "[fingers]", f"mos = {fingers}"]
    for (corner, k_half), values in figures.items():
        lines += ["", "[[figures]]", f'corner = "{corner}"', f"k_half = {k_half}"]
        lines += [f"{key} = {value:.6g}" for key, value in values.items()]
    for corner, values in (gates or {}).items():
        lines += ["", "[[gate]]", f'corner = "{corner}"', "k_half = 0.0"]
        lines += [f"{key} = {value:.6g}" for key, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def _value(value):
    return f'"{value}"' if isinstance(value, str) else repr(value)


def _inline(values):
    return "{" + ", ".join(f"{key} = {_value(value)}" for key, value in values.items()) + "}"


def load(path=SIZING):
    """The sizing file as data; fails on a missing or garbled file."""
    try:
        data = tomllib.loads(Path(path).read_text())
        point = Point(**data["point"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise RunError(f"cannot read the sizing from {path}: {error}") from error
    return point, data


def start_point():
    """The search's first point: the point of the first attempt (row 6 study), with the enable's
    stage-3 pull-down at its width. A wider pull-down lengthens the gate duty at ff_cold_high by
    about 3 points per unit of scale."""
    return Point(lv_fingers=200, hv_ratio=4.871, series_units=2, c_secondary_pf=0.752, vcas=1.611, centre_units=1,
                 last_stage_um=1471.778, pn_ratio=1.613, taper=3.16, shunt_units=0, nand_scale=1.0)


def run(points, seed, jobs, work, output=SIZING, command="gwatta size", rounds=0, ranges=RANGES, start=None,
        log=print):
    """Search, confirm at every corner, and write the sizing file."""
    models = bench.models_folder()
    start = start or start_point()
    runs = " and ".join(f"{name} (k_half {k_half})" for name, k_half in SEARCH_RUNS)
    log(f"search at {runs}: {points} points, {rounds} rounds and the start point, seed {seed}, {jobs} jobs")
    (point, _), _ = search(points, seed, jobs, work, models, start=start, rounds=rounds, ranges=ranges, log=log)
    log(f"chosen: {point}")
    log("every corner and k_half:")
    figures = confirm(point, jobs, work, models, log=log)
    gates = confirm_gate(point, jobs, work, models, log=log)
    fingers = design.finger_count(design.apply(SCHEMATIC.read_text(), design.instance_sizes(point)))
    write(output, point, figures, command, seed, points, fingers, start, rounds, ranges, gates)
    log(f"wrote {output}")
    return point, figures


def with_ranges(changes, ranges=RANGES):
    """RANGES with some knobs given other bounds, from 'name=low,high' strings."""
    found = dict(ranges)
    for change in changes:
        try:
            name, bounds = change.split("=")
            low, high = bounds.split(",")
            kind = type(ranges[name][0])
            found[name] = (kind(low), kind(high))
        except (ValueError, KeyError) as error:
            raise RunError(f"cannot read the range {change!r}: {error}") from error
        if found[name][0] > found[name][1]:
            raise RunError(f"the range {change!r} is empty")
    return found


def with_values(point, changes):
    """The point with some knobs set, from 'name=value' strings."""
    values = asdict(point)
    for change in changes:
        try:
            name, value = change.split("=")
            values[name] = type(values[name])(value)
        except (ValueError, KeyError) as error:
            raise RunError(f"cannot read the setting {change!r}: {error}") from error
    return Point(**values)
