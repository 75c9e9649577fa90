# Transistor-level sizing of pa_core

import os
import random
import re
import subprocess
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass, fields
from pathlib import Path

from gwatta import measure
from gwatta.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "design" / "pa_core.spice"
STEADY = ROOT / "benches" / "steady.sp"
GATE = ROOT / "benches" / "gate.sp"
LIMITS = ROOT / "signoff" / "pa_core.limits.toml"
SIZING = ROOT / "design" / "pa_core.sizing.toml"

# Width of one switch finger, the widest the model's range allows, and of one driver finger.
SWITCH_FINGER = 10.0
DRIVER_FINGER = 10.0
FINGERS_PER_INSTANCE = 4

# Stage 3 is a NAND with the enable. Its footer is shared by the halves, which pull down in
# turn, so it is sized against one half's nmos. The enable's pull-up only holds a4 at idle.
# Stages 1 and 2 and the cross-coupled inverters (80 um of nmos per half) share a second footer.
# A footer of 4 against 2 took 1.8 ps off the gate-bench edge at ss_hot_low, with the time
# constant of the soft start held.
FOOTER_RATIO = 4.0
ENABLE_PULLUP_UM = 40.0
CROSS_COUPLED_NMOS_UM = 80.0

# Shunt capacitor unit from each drain to vss
SHUNT_LINE = "XCsh_{half} drain_{half} vss cap_cmim w=30u l=30u m={units}"

# Design targets of the search: tighter than the specification, so margin is left for
# extraction (edge), mismatch (duty) and wiring loss (efficiency).
TARGETS = {"edge_ps": 40.0, "duty_low": 49.0, "duty_high": 51.0, "pout_dbm": 17.0, "drain_eff_pct": 42.0}

# Row 6 figures that the search lowers. vdb_hv is left out, because the hv drain sits at the
# supply over the substrate before any RF, and no sizing moves it. Every other peak counts as
# a target at its limit, except the two that the drain peak sets, which the search lowers as
# far as the targets allow.
STRESS_EXCLUDED = ("steady.vdb_hv_peak_v",)
DRAIN_PEAKS = ("vds_hv_peak_v", "vgd_hv_peak_v")
PEAK_WEIGHT = 10.0


class SizingError(RuntimeError):
    """A sizing input is missing or wrong, or a run failed."""


@dataclass(frozen=True)
class Point:
    """The knobs of one pa_core design point."""

    lv_fingers: int
    hv_ratio: float
    series_units: int
    c_secondary_pf: float
    vcas: float
    centre_units: int
    last_stage_um: float
    pn_ratio: float
    taper: float
    shunt_units: int = 0
    nand_scale: float = 1.5
    follow_units: int = 0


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


# corners
def corners(path=LIMITS):
    """Corners of the locked specification, by name."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the corners from {path}: {error}") from error
    found = {corner["name"]: corner for corner in data.get("corner", [])}
    if not found:
        raise SizingError(f"{path} holds no [[corner]]")
    return found


def spec_bounds(path=LIMITS):
    """Every row of the locked specification: figure name (without its bench) to (min, max),
    None where the row has no such bound."""
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
        found = {row["figure"].split(".", 1)[1]: (row.get("min"), row.get("max")) for row in rows}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, IndexError, AttributeError) as error:
        raise SizingError(f"cannot read the rows of {path}: {error}") from error
    return found


def peak_limits(path=LIMITS):
    """Row 6 limits of the locked specification: figure name (without steady.) to its maximum."""
    found = {name: high for name, (_, high) in spec_bounds(path).items()
             if name.endswith("_peak_v") and f"steady.{name}" not in STRESS_EXCLUDED}
    if not found or None in found.values():
        raise SizingError(f"{path} holds no peak rows, or one without a maximum")
    return found


def stress(figures, limits):
    """The largest row 6 peak over its limit, as a ratio: 1.0 is at the limit."""
    try:
        return max(figures[name] / limit for name, limit in limits.items())
    except KeyError as error:
        raise SizingError(f"the run has no figure {error}") from error


def header(corner, k_half, models):
    """Model sections, temperature and parameters of one corner, as the first lines of a run."""
    try:
        lines = [f"* {corner['name']}, k_half {k_half}",
                 f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
                 f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
                 f".lib {models}/cornerRES.lib res_{corner['res']}",
                 f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
                 f".temp {corner['temp']}",
                 f".param vdd={corner['vdd']}"]
        lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    except KeyError as error:
        raise SizingError(f"corner {corner.get('name', '?')} has no {error}") from error
    lines += [f".param k_half={k_half}", ".include cells.spice"]
    return "\n".join(lines) + "\n"


# schematic sizes
def instance_sizes(point):
    """Parameters of each instance stem (both halves) for a design point."""
    def fingers(width, finger):
        count = max(1, round(width / finger))
        if count >= FINGERS_PER_INSTANCE:
            return {"w": f"{FINGERS_PER_INSTANCE * finger:g}u", "ng": str(FINGERS_PER_INSTANCE),
                    "m": str(max(1, round(count / FINGERS_PER_INSTANCE)))}
        return {"w": f"{count * finger:g}u", "ng": str(count), "m": "1"}

    sizes = {"XMcs": fingers(SWITCH_FINGER * point.lv_fingers, SWITCH_FINGER),
             "XMcg": fingers(SWITCH_FINGER * point.lv_fingers * point.hv_ratio, SWITCH_FINGER),
             "XCse": {"m": str(point.series_units)},
             "XCct": {"m": str(point.centre_units)}}
    for stage in range(1, 5):
        width = max(2.0, point.last_stage_um / point.taper ** (4 - stage))
        pull_down = width * (point.nand_scale if stage == 3 else 1.0)
        sizes[f"XMn{stage}"] = fingers(pull_down, min(DRIVER_FINGER, pull_down))
        sizes[f"XMp{stage}"] = fingers(width * point.pn_ratio, min(DRIVER_FINGER, width * point.pn_ratio))
        if stage == 3:
            sizes["XMe3"] = fingers(pull_down * FOOTER_RATIO, DRIVER_FINGER)
    first_stages = sum(max(2.0, point.last_stage_um / point.taper ** (4 - stage)) for stage in (1, 2))
    sizes["XMe12"] = fingers(FOOTER_RATIO * (first_stages + CROSS_COUPLED_NMOS_UM), DRIVER_FINGER)
    sizes["XMpe3"] = fingers(ENABLE_PULLUP_UM, DRIVER_FINGER)
    sizes["XCsh"] = {"m": str(point.shunt_units)}
    sizes["XCbot"] = {"m": str(point.follow_units)}
    return sizes


def follower(text, bottom):
    """The schematic with each cascode gate following its drain through a divider of one
    cap_cmim unit over `bottom` units, or on vcas_f at 0."""
    from gwatta import cascode

    lines = [line for line in text.splitlines() if not re.match(r"X(Ctop|Cbot|Rcg)_[pn]\s", line)]
    lines = [re.sub(r"^(XMcg_([pn])\s+\S+\s+)vcg_\2(?=\s)", r"\g<1>vcas_f", line) for line in lines]
    text = "\n".join(lines) + "\n"
    return cascode.follow_drain(text, bottom) if bottom > 0 else text


def shunt(text, units):
    """The schematic with a shunt of `units` cap_cmim units from each drain to vss, or none at 0."""
    lines = [line for line in text.splitlines() if not line.startswith("XCsh_")]
    if units > 0:
        for half in ("p", "n"):
            anchor = next((index for index, line in enumerate(lines) if line.startswith(f"XCse_{half} ")), None)
            if anchor is None:
                raise SizingError(f"the schematic has no XCse_{half} to place the shunt beside")
            lines.insert(anchor + 1, SHUNT_LINE.format(half=half, units=units))
    return "\n".join(lines) + "\n"


def apply(text, sizes):
    """The schematic with the parameters of every named instance stem replaced.

    A stem names XMcs_p and XMcs_n together, or one shared instance such as XCdec. Every
    stem and parameter must already be in the schematic, except the drain shunt XCsh and the
    cascode-gate divider XCbot, which are written or left out by their unit counts.
    """
    sizes = dict(sizes)
    if "XCsh" in sizes:
        text = shunt(text, int(sizes.pop("XCsh")["m"]))
    if "XCbot" in sizes:
        text = follower(text, int(sizes.pop("XCbot")["m"]))
    seen = {stem: 0 for stem in sizes}
    lines = []
    for line in text.splitlines():
        match = re.match(r"(X\w+?)(?:_[pn])?\s", line)
        stem = match.group(1) if match else None
        if stem in sizes:
            seen[stem] += 1
            for key, value in sizes[stem].items():
                line, count = re.subn(rf"(?<=\s){key}=\S+", f"{key}={value}", line)
                if count != 1:
                    raise SizingError(f"{line.split()[0]} has no parameter {key}")
        lines.append(line)
    missing = [stem for stem, count in seen.items() if count == 0]
    if missing:
        raise SizingError(f"the schematic has no instance {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def read_sizes(text, stems):
    """Parameters of the given stems as written in the schematic; both halves must agree."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"(X\w+?)(?:_[pn])?\s", line)
        if not match or match.group(1) not in stems:
            continue
        values = dict(re.findall(r"(?<=\s)(\w+)=(\S+)", line))
        stem = match.group(1)
        if stem in found and found[stem] != values:
            raise SizingError(f"the halves of {stem} differ: {found[stem]} and {values}")
        found[stem] = values
    return found


def deck_settings(text, settings):
    """The deck with its bench settings (.param values such as vcas_nom) replaced."""
    for name, value in settings.items():
        text, count = re.subn(rf"(^\.param\b.*?\s){name}=\S+", rf"\g<1>{name}={value}", text, flags=re.MULTILINE)
        if count != 1:
            raise SizingError(f"the deck sets {name} {count} times, not once")
    return text


def bench_settings(point):
    return {"vcas_nom": f"{point.vcas:.3f}", "c_sec": f"{point.c_secondary_pf:.3f}p"}


def finger_count(text):
    """MOS fingers of the schematic: ng times m over every kit MOS instance."""
    total = 0
    for line in text.splitlines():
        if re.search(r"\ssg13_(lv|hv)_[np]mos\s", line):
            values = dict(re.findall(r"(?<=\s)(\w+)=(\S+)", line))
            total += int(values.get("ng", 1)) * int(values.get("m", 1))
    return total


# runs
def run_deck(folder, point, corner, k_half, models, schematic=SCHEMATIC, deck=STEADY):
    """One ngspice run of a deck on the sized schematic at a corner; its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = apply(Path(schematic).read_text(), instance_sizes(point))
    text = deck_settings(Path(deck).read_text(), bench_settings(point))
    body = text.split("\n", 1)[1]
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(header(corner, k_half, models) + body)

    # run ngspice on one thread with the kit's own set-up
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (folder / ".spiceinit").write_text((kit / ".spiceinit").read_text())
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    (folder / "steady.raw").unlink(missing_ok=True)
    try:
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    except OSError as error:
        raise SizingError(f"ngspice did not finish in {folder}: {error}") from error
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    if run.returncode != 0 or re.search(r"^\s*error|fatal|timestep too small", log, re.IGNORECASE | re.MULTILINE):
        raise SizingError(f"ngspice failed in {folder} (exit {run.returncode})")
    return log


def simulate(folder, point, corner, k_half, models, schematic=SCHEMATIC, deck=STEADY):
    """One steady run of a design point; its steady figures and its gate edge and duty."""
    folder = Path(folder)
    run_deck(folder, point, corner, k_half, models, schematic, deck)
    cells = (folder / "cells.spice").read_text()

    # measure with the benches' own code
    deck_run = (folder / "run.sp").read_text()
    figures = measure.steady_figures(folder / "steady.raw", deck_run, cells)
    figures.update(measure.gate_figures(folder / "steady.raw", deck_run, cells))
    return figures


def gate(folder, point, corner, k_half, models, schematic=SCHEMATIC):
    """One gate-bench run of a design point; its edge and duty."""
    folder = Path(folder)
    run_deck(folder, point, corner, k_half, models, schematic, GATE)
    return measure.gate_figures(folder / "gate.raw", (folder / "run.sp").read_text(),
                                (folder / "cells.spice").read_text())


def combine(runs, limits, gates=()):
    """The worse figure of several steady runs and gate runs: least power and efficiency, slowest
    edge, duty farthest from 50 %, highest row 6 stress."""
    if not runs:
        raise SizingError("no runs to combine")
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


def _job(arguments, run=None):
    folder, point, corner, k_half, models = arguments
    try:
        return (run or simulate)(folder, point, corner, k_half, models), None
    except (SizingError, MeasureError, OSError, KeyError) as error:
        return None, str(error)


def run_all(job, keys, arguments, jobs, describe, report):
    """Every job on `jobs` processes, results by key; the first failed job stops it.

    A job returns (figures, error). `describe(key)` names a run in the error, and
    `report(key, figures)` gives the progress line of each.
    """
    found = {}
    with ProcessPoolExecutor(jobs) as pool:
        for key, (figures, error) in zip(keys, pool.map(job, arguments)):
            if error:
                raise SizingError(f"{describe(key)} failed: {error}")
            found[key] = figures
            report(key, figures)
    return found


def _search_job(arguments):
    folder, point, table, models, limits = arguments
    runs = []
    for name, k_half in SEARCH_RUNS:
        figures, error = _job((Path(folder) / f"{name}_{k_half:+.1f}", point, table[name], k_half, models))
        if error:
            return point, None, f"{name}: {error}"
        runs.append(figures)
    name, k_half = GATE_RUN
    try:
        edges = gate(Path(folder) / f"gate_{name}_{k_half:+.1f}", point, table[name], k_half, models)
    except (SizingError, MeasureError, OSError, KeyError) as error:
        return point, None, f"gate bench at {name}: {error}"

    # drop the waveforms, which take some 35 MB a run
    for raw in Path(folder).glob("*/*.raw"):
        raw.unlink()
    return point, combine(runs, limits, [edges]), None


def search(points, seed, jobs, work, models, start=None, rounds=0, ranges=RANGES, log=print):
    """Random search at the search runs, then `rounds` rounds of ROUND_POINTS steps around the
    best point so far; the best point by score, with every result."""
    table = corners()
    limits = peak_limits()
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
        raise SizingError(f"none of the {points} search points gave figures")
    best = max(results, key=lambda item: score(item[1]))
    return best, results


def _gate_job(arguments):
    return _job(arguments, gate)


def confirm_gate(point, jobs, work, models, log=print):
    """The gate bench of the point at every corner, k_half 0; figures by corner."""
    table = corners()
    arguments = [(Path(work) / f"confirm_gate_{name}", point, table[name], 0.0, models) for name in table]
    return run_all(_gate_job, list(table), arguments, jobs, lambda key: f"gate run at {key}",
                   lambda key, figures: log(f"  {key:13s} gate bench: edge {figures['edge_ps']:5.1f} ps, "
                                            f"duty {figures['duty_p_pct']:5.2f}/{figures['duty_n_pct']:5.2f} %"))


def confirm(point, jobs, work, models, k_halves=(-0.2, 0.0, 0.6), log=print):
    """The point at every corner and k_half; figures by (corner, k_half)."""
    table = corners()
    keys = [(name, k_half) for name in table for k_half in k_halves]
    arguments = [(Path(work) / f"confirm_{name}_{k_half:+.1f}", point, table[name], k_half, models)
                 for name, k_half in keys]
    return run_all(_job, keys, arguments, jobs, lambda key: f"run at {key[0]}, k_half {key[1]}",
                   lambda key, figures: log(
                       f"  {key[0]:13s} k_half {key[1]:+.1f}: drain efficiency {figures['drain_eff_pct']:5.1f} %, "
                       f"PAE {figures['pae_pct']:5.1f} %, {figures['pout_dbm']:5.2f} dBm, "
                       f"edge {figures['edge_ps']:5.1f} ps"))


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
    lines += [f'{key} = "{value}"' for key, value in bench_settings(point).items()]
    lines += ["", "[instances]"]
    lines += [f"{stem} = {_inline(values)}" for stem, values in instance_sizes(point).items()]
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
        raise SizingError(f"cannot read the sizing from {path}: {error}") from error
    return point, data


def start_point():
    """The search's first point: the point of the first attempt (row 6 study), with the enable's
    stage-3 pull-down at its width. A wider pull-down lengthens the gate duty at ff_cold_high by
    about 3 points per unit of scale."""
    return Point(lv_fingers=200, hv_ratio=4.871, series_units=2, c_secondary_pf=0.752, vcas=1.611, centre_units=1,
                 last_stage_um=1471.778, pn_ratio=1.613, taper=3.16, shunt_units=0, nand_scale=1.0)


def models_folder():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise SizingError(f"no ngspice models under {folder}")
    return folder


def run(points, seed, jobs, work, output=SIZING, command="gwatta size", rounds=0, ranges=RANGES, start=None,
        log=print):
    """Search, confirm at every corner, and write the sizing file."""
    models = models_folder()
    start = start or start_point()
    runs = " and ".join(f"{name} (k_half {k_half})" for name, k_half in SEARCH_RUNS)
    log(f"search at {runs}: {points} points, {rounds} rounds and the start point, seed {seed}, {jobs} jobs")
    (point, _), _ = search(points, seed, jobs, work, models, start=start, rounds=rounds, ranges=ranges, log=log)
    log(f"chosen: {point}")
    log("every corner and k_half:")
    figures = confirm(point, jobs, work, models, log=log)
    gates = confirm_gate(point, jobs, work, models, log=log)
    fingers = finger_count(apply(SCHEMATIC.read_text(), instance_sizes(point)))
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
            raise SizingError(f"cannot read the range {change!r}: {error}") from error
        if found[name][0] > found[name][1]:
            raise SizingError(f"the range {change!r} is empty")
    return found


def with_values(point, changes):
    """The point with some knobs set, from 'name=value' strings."""
    values = asdict(point)
    for change in changes:
        try:
            name, value = change.split("=")
            values[name] = type(values[name])(value)
        except (ValueError, KeyError) as error:
            raise SizingError(f"cannot read the setting {change!r}: {error}") from error
    return Point(**values)
