# Transistor-level sizing of pa_core

import math
import random
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass, fields
from pathlib import Path

from gwatta import bench, design
from gwatta.bench import GATE, SCHEMATIC, SIZING, STEADY, RunError
from gwatta.design import FINGER_UM, FINGERS, WELL_FORWARD_V, array_area_per_um, well_side


@dataclass(frozen=True)
class Knobs:
    """The knobs of one pa_core design point; the defaults are the row 6 search's point for this stack."""

    lv_m: int = 16
    cg1_m: int = 36
    cg2_m: int = 37
    vcas: float = 1.768
    g1_ratio: float = 0.6165
    follow: float = 0.091
    follow_pf: float = 6.85
    c_sec_pf: float = 0.704
    centre_pf: float = 2.80
    stage4_n: int = 10
    en_um: float = 12.0


RANGES = {"lv_m": (12, 26), "cg1_m": (24, 64), "cg2_m": (24, 64), "vcas": (1.5, 2.4), "g1_ratio": (0.5, 0.75),
          "follow": (0.0, 0.2), "follow_pf": (3.0, 12.0), "c_sec_pf": (0.5, 1.0), "centre_pf": (1.4, 4.2),
          "stage4_n": (7, 16), "en_um": (3.0, 40.0)}

# Each point runs where efficiency and edge are worst, and at both fast corners and tt with the
# interleaved primary (k_half 0.6), where the turn-on peaks and the upper well's rise are highest;
# it is judged on the worst of the four.
SEARCH_RUNS = (("ss_hot_low", -0.2), ("ff_cold_high", 0.6), ("ff_hot_high", 0.6), ("tt", 0.6))
ROUND_POINTS = 6

# Design targets: the specification's rows with room left for wiring, extraction and mismatch.
# Every row 6 peak and room counts PEAK_WEIGHT misses for each volt inside the margin.
TARGETS = {"pout_dbm": 15.0, "drain_eff_pct": 42.0, "pae_pct": 27.0, "edge_ps": 40.0, "duty_low": 49.0,
           "duty_high": 51.0, "peak_margin_v": 0.03}
PEAK_WEIGHT = 10.0

# With the enable low the stack is parked off and draws microamperes. A run that draws more
# before any drive started from a false operating point of the isolbox (doc/row6_study.md,
# section "The isolation junction in ngspice"), and is refused.
IDLE_MA = 1.0

# driver stages 3 and 4 scale with the last stage's nmos, at the ratios of the first sizing
STAGE4_PN = 44 / 30
STAGE3_OF_STAGE4 = 12 / 30
STAGE3_PN = 14 / 12
FOOTER_OF_STAGE3 = 47 / 12

# The middle gates' divider XRg1a over XRg1b draws vcas over this total. With XCg1 it settles in
# about 3 ns, so the drop of the wells at turn-on has recovered before the steady bench measures.
G1_DIVIDER_OHM = 1e3

MODEL = "sg13_lv_nmos"


def check(knobs, ranges=RANGES):
    """Refuse knobs that are not finite or lie outside the ranges."""
    for name, (low, high) in ranges.items():
        value = getattr(knobs, name)
        if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value)
                                           and low <= value <= high):
            raise RunError(f"knob {name} = {value!r} is outside {low} to {high}")
        if isinstance(Knobs.__dataclass_fields__[name].default, int) and not isinstance(value, int):
            raise RunError(f"knob {name} = {value!r} is not a whole number of instances")


# netlists
def instance_sizes(knobs):
    """Parameters of each instance stem (both halves) for the knobs."""
    check(knobs, {name: (-math.inf, math.inf) for name in RANGES})
    top = knobs.follow * knobs.follow_pf * 1e-12
    bottom = (1 - knobs.follow) * knobs.follow_pf * 1e-12
    if top < design.cmim_farads(design.CMIM_SIDE_UM[0]):
        raise RunError(f"a follower of {knobs.follow} over {knobs.follow_pf} pF is below the smallest cap_cmim")
    side = design.cmim_side(top)
    bottom_units, bottom_side = design.cmim_plates(bottom)
    centre_units, centre_side = design.cmim_plates(knobs.centre_pf * 1e-12)
    stage3 = max(1, round(knobs.stage4_n * STAGE3_OF_STAGE4))
    return {"XMcs": {"m": str(knobs.lv_m)}, "XMcg1": {"m": str(knobs.cg1_m)}, "XMcg2": {"m": str(knobs.cg2_m)},
            "XCft": {"w": f"{side:g}u", "l": f"{side:g}u"},
            "XCfb": {"w": f"{bottom_side:g}u", "l": f"{bottom_side:g}u", "m": str(bottom_units)},
            "XCct": {"w": f"{centre_side:g}u", "l": f"{centre_side:g}u", "m": str(centre_units)},
            "XRg1a": {"l": f"{design.rppd_length((1 - knobs.g1_ratio) * G1_DIVIDER_OHM):g}u"},
            "XRg1b": {"l": f"{design.rppd_length(knobs.g1_ratio * G1_DIVIDER_OHM):g}u"},
            "XMn4": {"m": str(knobs.stage4_n)}, "XMp4": {"m": str(round(knobs.stage4_n * STAGE4_PN))},
            "XMn3": {"m": str(stage3)}, "XMp3": {"m": str(round(stage3 * STAGE3_PN))},
            "XMe3": {"m": str(round(stage3 * FOOTER_OF_STAGE3))}, "XRen": {"l": f"{knobs.en_um:g}u"}}


def bench_settings(knobs):
    return {"vcas_nom": f"{knobs.vcas:g}", "c_sec": f"{knobs.c_sec_pf:g}p"}


def well_sizes(knobs, area_per_um):
    """Side of each isolbox stand-in: the rows of its device with the rim of its rings."""
    return {stem: {"w": f"{side:.2f}u", "l": f"{side:.2f}u"} for stem, side in
            (("Xiso1", well_side(knobs.cg1_m * FINGERS * FINGER_UM, area_per_um)),
             ("Xiso2", well_side(knobs.cg2_m * FINGERS * FINGER_UM, area_per_um)))}


def netlists(knobs, area_per_um, schematic=SCHEMATIC, deck=STEADY):
    """The schematic sized for the knobs and the deck with their bias, secondary and wells, as texts."""
    cells = design.apply(Path(schematic).read_text(), instance_sizes(knobs))
    text = design.deck_settings(Path(deck).read_text(), bench_settings(knobs))
    return cells, design.apply(text, well_sizes(knobs, area_per_um))


# figures
def row6_rows(path=bench.LIMITS):
    """Row 6 of the specification: each lv peak with its maximum and each room with its minimum."""
    bounds = bench.spec_bounds(path)
    peaks = {name: high for name, (_, high) in bounds.items() if name.endswith("_peak_v")}
    rooms = {name: low for name, (low, _) in bounds.items() if name.endswith("_room_v")}
    if not peaks or not rooms or None in peaks.values() or None in rooms.values():
        raise RunError(f"{path} holds no peak rows with a maximum or no room rows with a minimum")
    return peaks, rooms


def combine(runs, peaks, rooms):
    """The worst figures of several runs: least power and efficiencies, slowest edge, duty farthest
    from 50 %, highest peak of each pair and of the wells over their n-sides, least room."""
    if not runs:
        raise RunError("no runs to combine")
    try:
        worst = {key: min(run[key] for run in runs) for key in ("pout_dbm", "drain_eff_pct", "pae_pct", *rooms)}
        for key in ("edge_ps", "well_over_nside_v", *peaks):
            worst[key] = max(run[key] for run in runs)
        for key in ("duty_p_pct", "duty_n_pct"):
            worst[key] = max((run[key] for run in runs), key=lambda value: abs(value - 50.0))
    except KeyError as error:
        raise RunError(f"a run has no figure {error}") from error
    return worst


def score(worst, peaks, rooms):
    """(misses, drain efficiency), larger is better: the design targets' misses first, each peak and
    room counting PEAK_WEIGHT misses for each volt inside its margin."""
    margin = TARGETS["peak_margin_v"]
    misses = max(0.0, TARGETS["pout_dbm"] - worst["pout_dbm"])
    misses += max(0.0, TARGETS["drain_eff_pct"] - worst["drain_eff_pct"])
    misses += max(0.0, TARGETS["pae_pct"] - worst["pae_pct"])
    misses += max(0.0, worst["edge_ps"] - TARGETS["edge_ps"]) / 5
    for key in ("duty_p_pct", "duty_n_pct"):
        misses += max(0.0, TARGETS["duty_low"] - worst[key], worst[key] - TARGETS["duty_high"])
    for key, limit in peaks.items():
        misses += PEAK_WEIGHT * max(0.0, worst[key] - (limit - margin))
    for key, least in rooms.items():
        misses += PEAK_WEIGHT * max(0.0, least + margin - worst[key])
    misses += PEAK_WEIGHT * max(0.0, worst["well_over_nside_v"] - WELL_FORWARD_V)
    return (-round(misses, 3), worst["drain_eff_pct"])


# runs
def simulate(folder, knobs, corner, k_half, models, area_per_um, deck=STEADY):
    """One steady run (figures with the gate edge and duty of the same run) or one gate run."""
    folder = Path(folder)
    cells, text = netlists(knobs, area_per_um, deck=deck)
    if Path(deck) == GATE:
        return bench.gate(folder, cells, text, corner, k_half, models)
    figures = check_idle(bench.simulate(folder, cells, text, corner, k_half, models))
    (folder / "steady.raw").unlink(missing_ok=True)
    return figures


def check_idle(figures):
    """The figures of a steady run, refused where the stage idles above IDLE_MA before any drive."""
    if not figures["idle_ma"] <= IDLE_MA:
        raise RunError(f"the stage draws {figures['idle_ma']:.4g} mA before any drive, above {IDLE_MA:g} mA: "
                       "a false operating point")
    return figures


def _point_job(arguments):
    folder, knobs, table, models, area = arguments
    runs = []
    for name, k_half in SEARCH_RUNS:
        figures, error = bench.job((Path(folder) / f"{name}_{k_half:+.1f}", knobs, table[name], k_half, models, area),
                                   simulate)
        if error:
            return knobs, None, f"{name}: {error}"
        runs.append(figures)
    return knobs, runs, None


def draw(generator, center, scale, ranges=RANGES):
    """Knobs near `center`: each moved by a normal step of `scale` times its range, kept inside."""
    values = asdict(center)
    for item in fields(Knobs):
        low, high = ranges[item.name]
        moved = min(high, max(low, values[item.name] + generator.gauss(0.0, scale * (high - low))))
        values[item.name] = round(moved) if isinstance(low, int) else round(moved, 3)
    return Knobs(**values)


def search(start, points, rounds, seed, jobs, work, ranges=RANGES, log=print):
    """Points drawn about `start`, then `rounds` rounds of ROUND_POINTS steps about the best so far;
    the best (knobs, worst figures) and every result."""
    check(start, ranges)
    table = bench.corners()
    models = bench.models_folder()
    area = array_area_per_um(MODEL)
    peaks, rooms = row6_rows()
    generator = random.Random(seed)
    results = []

    def evaluate(candidates, pool):
        arguments = [(Path(work) / f"point_{len(results) + index:03d}", knobs, table, models, area)
                     for index, knobs in enumerate(candidates)]
        for knobs, runs, error in pool.map(_point_job, arguments):
            if error:
                log(f"  point failed: {error}")
                continue
            worst = combine(runs, peaks, rooms)
            results.append((knobs, worst))
            log(f"  point {len(results) - 1:3d}: drain efficiency {worst['drain_eff_pct']:5.1f} %, "
                f"PAE {worst['pae_pct']:5.1f} %, {worst['pout_dbm']:5.2f} dBm, "
                f"least room {min(worst[key] for key in rooms):.3f} V, score {score(worst, peaks, rooms)[0]:.2f}")

    with ProcessPoolExecutor(jobs) as pool:
        evaluate([start] + [draw(generator, start, 0.15, ranges) for _ in range(points)], pool)
        for _ in range(rounds):
            if not results:
                break
            best = max(results, key=lambda item: score(item[1], peaks, rooms))[0]
            evaluate([draw(generator, best, 0.05, ranges) for _ in range(ROUND_POINTS)], pool)
    if not results:
        raise RunError(f"none of the {points} points and the start gave figures")
    return max(results, key=lambda item: score(item[1], peaks, rooms)), results


def _confirm_job(arguments):
    return bench.job(arguments, simulate)


def confirm(knobs, jobs, work, k_halves=(-0.2, 0.0, 0.6), log=print):
    """The knobs in the steady bench at every corner and k_half, and in the gate bench at every
    corner with k_half 0: figures by (bench, corner, k_half)."""
    table = bench.corners()
    models = bench.models_folder()
    area = array_area_per_um(MODEL)
    keys = [("steady", name, k_half) for name in table for k_half in k_halves]
    keys += [("gate", name, 0.0) for name in table]
    arguments = [(Path(work) / f"confirm_{kind}_{name}_{k_half:+.1f}", knobs, table[name], k_half, models, area,
                  STEADY if kind == "steady" else GATE) for kind, name, k_half in keys]
    return bench.run_all(_confirm_job, keys, arguments, jobs,
                         lambda key: f"{key[0]} run at {key[1]}, k_half {key[2]}",
                         lambda key, figures: log(f"  {key[0]:6s} {key[1]:13s} k_half {key[2]:+.1f}: "
                                                  + ", ".join(f"{name} {value:.4g}"
                                                              for name, value in figures.items())))


# sizing file
def _value(value):
    return f'"{value}"' if isinstance(value, str) else repr(value)


def _inline(values):
    return "{" + ", ".join(f"{key} = {_value(value)}" for key, value in values.items()) + "}"


def _setting(value):
    if isinstance(value, dict):
        return _inline(value)
    if isinstance(value, list):
        return "[" + ", ".join(_setting(item) for item in value) + "]"
    return _value(value)


def write(path, knobs, found, command, search_settings, area_per_um):
    """design/pa_core.sizing.toml: the search, the chosen knobs, the sizes they give and the figures
    of every confirming run."""
    lines = ["# pa_core sizing, generated by gwatta.sizing. Do not edit it by hand.",
             f"# Command: {command}",
             "# Figures of design/pa_core.spice in benches/steady.sp at every corner and k_half (gate edge and",
             "# duty from the same run), and [[gate]] of benches/gate.sp at k_half 0, each over the whole run.",
             "", "[search]"]
    lines += [f"{key} = {_setting(value)}" for key, value in search_settings.items()]
    lines += ["", "[knobs]"]
    lines += [f"{key} = {value!r}" for key, value in asdict(knobs).items()]
    lines += ["", "[bench]"]
    lines += [f'{key} = "{value}"' for key, value in bench_settings(knobs).items()]
    lines += [f"{stem} = {_inline(values)}" for stem, values in well_sizes(knobs, area_per_um).items()]
    lines += ["", "[instances]"]
    lines += [f"{stem} = {_inline(values)}" for stem, values in instance_sizes(knobs).items()]
    cells = design.apply(SCHEMATIC.read_text(), instance_sizes(knobs))
    lines += ["", "[fingers]", f"mos = {design.finger_count(cells)}"]
    for (kind, corner, k_half), figures in found.items():
        lines += ["", f"[[{kind}]]", f'corner = "{corner}"', f"k_half = {k_half}"]
        lines += [f"{key} = {value:.6g}" for key, value in figures.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def load(path=SIZING):
    """The knobs of a sizing file, with the file as data; fails on a missing or garbled file."""
    try:
        data = tomllib.loads(Path(path).read_text())
        missing = [item.name for item in fields(Knobs) if item.name not in data["knobs"]]
        knobs = Knobs(**data["knobs"])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise RunError(f"cannot read the knobs of {path}: {error}") from error
    if missing:
        raise RunError(f"cannot read the knobs of {path}: it has no {', '.join(missing)}")
    check(knobs)
    return knobs, data


def apply(knobs, area_per_um):
    """Write the knobs into design/pa_core.spice and both of its benches."""
    cells, _ = netlists(knobs, area_per_um)
    SCHEMATIC.write_text(cells)
    for path in (STEADY, GATE):
        text = design.deck_settings(path.read_text(), bench_settings(knobs))
        path.write_text(design.apply(text, well_sizes(knobs, area_per_um)))


def run(points, rounds, seed, jobs, work, output=SIZING, command="gwatta size", start=None, ranges=RANGES,
        log=print):
    """Search, confirm the best at every corner, write the sizing file and apply it to the schematic
    and its benches."""
    start = start or Knobs()
    area = array_area_per_um(MODEL)
    runs = " and ".join(f"{name} (k_half {k_half})" for name, k_half in SEARCH_RUNS)
    log(f"search at {runs}: {points} points and {rounds} rounds about the start, seed {seed}, {jobs} jobs")
    (best, _), _ = search(start, points, rounds, seed, jobs, work, ranges, log)
    log("chosen: " + ", ".join(f"{key} {value}" for key, value in asdict(best).items()))
    log("every corner and k_half:")
    found = confirm(best, jobs, Path(work) / "confirm", log=log)
    settings = {"seed": seed, "points": points, "rounds": rounds, "round_points": ROUND_POINTS,
                "runs": [{"corner": name, "k_half": k_half} for name, k_half in SEARCH_RUNS],
                "start": asdict(start), "ranges": {name: list(bounds) for name, bounds in ranges.items()}}
    write(output, best, found, command, settings, area)
    apply(best, area)
    log(f"size: wrote {output}, {SCHEMATIC.relative_to(bench.ROOT)} and its benches")
    return best, found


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
        if not found[name][0] <= found[name][1]:
            raise RunError(f"the range {change!r} is empty")
    return found


def with_values(knobs, changes):
    """The knobs with some set, from 'name=value' strings."""
    values = asdict(knobs)
    for change in changes:
        try:
            name, value = change.split("=")
            values[name] = type(values[name])(value)
        except (ValueError, KeyError) as error:
            raise RunError(f"cannot read the setting {change!r}: {error}") from error
    return Knobs(**values)
