# Row 6 trade: drain efficiency against drain peak

import json
import math
import random
import re
import shutil
from dataclasses import asdict, fields
from pathlib import Path

from gwatta import bench, design, measure, sizing
from gwatta.bench import PEAKS, RunError
from gwatta.design import Point
from gwatta.measure import MeasureError

# Draw ranges of the tuning and switch knobs. The driver knobs stay at the sizing file's
# point. A knob that Point does not have yet is left out of the draw.
RANGES = {"series_units": (1, 4), "c_secondary_pf": (0.70, 1.80), "centre_units": (1, 10), "vcas": (1.40, 1.95),
          "lv_fingers": (160, 280), "hv_ratio": (3.5, 6.0), "shunt_units": (0, 4)}

SWEEP_CORNERS = ("ss_hot_low", "ff_hot_high")
SWEEP_K_HALF = 0.0
K_HALVES = (-0.2, 0.0, 0.6)
WEAK = "ss_hot_low"
FAST = "ff_hot_high"
BIN_V = 0.25
DRAIN = "steady.vdb_hv_peak_v"
DRAIN_TARGET_V = 4.5

# A few runs in a hundred at ss_hot_low stop at the first time step ("timestep too small",
# node in_p) with the driver still idle, and a small change of any knob lets them pass. The
# sweep's copy of the steady bench raises abstol from 1 pA to 100 pA, which let every such
# run finish and moved no figure of six points that pass either way by more than 0.001
# points of efficiency or 1 mV of peak. The benches now carry the option themselves.
BENCH_OPTION = ".option abstol=1e-10"

# Figures of the worst-case table and the direction that is worse.
WORSE = {"pout_dbm": "low", "drain_eff_pct": "low", "pae_pct": "low", "von_drain_pct": "high",
         **{peak: "high" for peak in PEAKS}, **{f"steady.{peak}": "high" for peak in PEAKS}}
FLOORS = ("pout_dbm", "drain_eff_pct", "pae_pct")


def minima(path=bench.LIMITS):
    """Lower limits of the FLOORS figures in the locked specification."""
    bounds = bench.spec_bounds(path)
    found = {name: float(bounds[name][0]) for name in FLOORS if name in bounds and bounds[name][0] is not None}
    missing = [name for name in FLOORS if name not in found]
    if missing:
        raise RunError(f"{path} gives no lower limit of {', '.join(missing)}")
    return found


def knobs():
    """Knobs of the draw that Point has, in the order of RANGES."""
    names = {item.name for item in fields(Point)}
    return [name for name in RANGES if name in names]


def draw(generator, base):
    """A random point: the knobs drawn inside RANGES, every other field as in `base`."""
    values = asdict(base)
    for name in knobs():
        low, high = RANGES[name]
        if name == "lv_fingers":
            step = design.FINGERS_PER_INSTANCE
            values[name] = step * generator.randint(math.ceil(low / step), high // step)
        elif isinstance(low, int):
            values[name] = generator.randint(low, high)
        else:
            values[name] = round(generator.uniform(low, high), 3)
    return Point(**values)


# figures
def value(figures, name):
    """One figure of a run; a name 'steady.X' reads the peak of the last periods.

    A missing or non-finite figure fails, so that a broken run never reads as zero.
    """
    try:
        found = figures["steady"][name.split(".", 1)[1]] if name.startswith("steady.") else figures[name]
        number = float(found)
    except (KeyError, TypeError, ValueError) as error:
        raise RunError(f"the run holds no usable figure {name} ({type(error).__name__}: {error})") from error
    if not math.isfinite(number):
        raise RunError(f"figure {name} is {number}")
    return number


def steady_peaks(folder):
    """Peaks of the last measured periods of the run in `folder`."""
    folder = Path(folder)
    try:
        run, cells = (folder / "run.sp").read_text(), (folder / "cells.spice").read_text()
    except OSError as error:
        raise MeasureError(f"{folder} holds no complete run: {error}") from error
    found = measure.peak_devices(folder / "steady.raw", run, cells, periods=measure.MEASURED)
    return {figure: peak for figure, (peak, _, _) in found.items()}


def with_bench_option(deck):
    """The steady deck with BENCH_OPTION placed before its .control block, unless it has it."""
    if re.search(rf"^{re.escape(BENCH_OPTION)}$", deck, flags=re.MULTILINE):
        return deck
    text, count = re.subn(r"^\.control$", f"{BENCH_OPTION}\n.control", deck, flags=re.MULTILINE)
    if count != 1:
        raise RunError(f"the deck has {count} .control lines, not one")
    return text


def _peaks(folder, point, corner, k_half, models, schematic, deck):
    figures = bench.simulate(folder, *design.netlists(point, schematic, deck), corner, k_half, models)
    figures["steady"] = steady_peaks(folder)
    return figures


def _job(arguments):
    return bench.job(arguments, _peaks)


def _describe(figures):
    return (f"{value(figures, 'pout_dbm'):5.2f} dBm, drain efficiency {value(figures, 'drain_eff_pct'):5.1f} %, "
            f"drain peak {value(figures, DRAIN):.2f} V")


# runs
def sweep(points, jobs, work, models, table, sources=(bench.SCHEMATIC, bench.STEADY), log=print):
    """Every point at the sweep corners; per point, figures by corner."""
    keys = [(index, corner) for index in range(len(points)) for corner in SWEEP_CORNERS]
    arguments = [(Path(work) / f"draw_{index:03d}_{corner}", points[index], table[corner], SWEEP_K_HALF, models,
                  *sources) for index, corner in keys]
    found = bench.run_all(_job, keys, arguments, jobs, lambda key: f"draw {key[0]} at {key[1]}",
                          lambda key, figures: log(f"  draw {key[0]:3d} {key[1]:12s} {_describe(figures)}"))
    return [{corner: found[(index, corner)] for corner in SWEEP_CORNERS} for index in range(len(points))]


def confirm(points, jobs, work, models, table, sources=(bench.SCHEMATIC, bench.STEADY), log=print):
    """Every point at every corner and k_half; per point, figures by (corner, k_half)."""
    keys = [(rank, corner, k_half) for rank in range(len(points)) for corner in table for k_half in K_HALVES]
    arguments = [(Path(work) / f"front_{rank:02d}_{corner}_{k_half:+.1f}", points[rank], table[corner], k_half,
                  models, *sources) for rank, corner, k_half in keys]
    found = bench.run_all(_job, keys, arguments, jobs, lambda key: f"front point {key[0]} at {key[1]}, "
                          f"k_half {key[2]:+.1f}",
                          lambda key, figures: log(f"  front {key[0]:2d} {key[1]:12s} k_half {key[2]:+.1f} "
                                                   f"{_describe(figures)}"))
    return [{(corner, k_half): found[(rank, corner, k_half)] for corner in table for k_half in K_HALVES}
            for rank in range(len(points))]


# front and worst case
def bin_of(peak):
    """Index of the BIN_V bin that holds `peak`; a peak on an edge belongs to the bin above."""
    return math.floor(peak / BIN_V)


def min_pout():
    """The specification's floor of output power, which a front point must reach at WEAK."""
    return minima()["pout_dbm"]


def front(draws):
    """Indices of the front, by rising bin of the drain peak at FAST.

    Each bin keeps the draw of highest drain efficiency at WEAK among those that reach the
    output-power floor there. Of equal efficiencies the earlier draw is kept.
    """
    floor = min_pout()
    best = {}
    for index, runs in enumerate(draws):
        try:
            weak, fast = runs[WEAK], runs[FAST]
        except KeyError as error:
            raise RunError(f"draw {index} has no run at {error}") from error
        efficiency, drain = value(weak, "drain_eff_pct"), value(fast, DRAIN)
        if value(weak, "pout_dbm") < floor:
            continue
        key = bin_of(drain)
        if key not in best or efficiency > best[key][1]:
            best[key] = (index, efficiency)
    return [best[key][0] for key in sorted(best)]


def worst(runs):
    """Worst value of each WORSE figure over the runs: name to (value, corner, k_half).

    Of equal values the first run in order is named.
    """
    if not runs:
        raise RunError("no runs to take the worst of")
    found = {}
    for name, direction in WORSE.items():
        for (corner, k_half), figures in runs.items():
            number = value(figures, name)
            if name in found:
                held = found[name][0]
                if not (number < held if direction == "low" else number > held):
                    continue
            found[name] = (number, corner, k_half)
    return found


# output
def _knob(point, name):
    number = getattr(point, name)
    return f"{number:g}" if isinstance(number, int) else f"{number:.3f}"


def curve_table(points, draws, ranks):
    names = knobs()
    lines = ["| Front | Draw | Bin (V) | " + " | ".join(names) + " | " + " | ".join(
                 f"{label}, {corner}" for corner in SWEEP_CORNERS
                 for label in ("drain peak (V)", "drain efficiency (%)", "pout (dBm)")) + " |",
             "|---|---|---|" + "---|" * (len(names) + 3 * len(SWEEP_CORNERS))]
    for rank, index in enumerate(ranks):
        runs = draws[index]
        low = bin_of(value(runs[FAST], DRAIN)) * BIN_V
        cells = [str(rank), str(index), f"{low:.2f} to {low + BIN_V:.2f}"]
        cells += [_knob(points[index], name) for name in names]
        for corner in SWEEP_CORNERS:
            cells += [f"{value(runs[corner], DRAIN):.2f}", f"{value(runs[corner], 'drain_eff_pct'):.1f}",
                      f"{value(runs[corner], 'pout_dbm'):.2f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def _limit(name, floors):
    if name in floors:
        return f"≥ {floors[name]:g}"
    if name.split(".")[-1] in PEAKS:
        return f"≤ {bench.limit(name.split('.')[-1]):g}"
    return ""


def _missed(name, number, floors):
    if name in floors:
        return number < floors[name]
    if name.split(".")[-1] in PEAKS:
        return number > bench.limit(name.split(".")[-1])
    return False


def worst_table(confirmed):
    floors = minima()
    worsts = [worst(runs) for runs in confirmed]
    lines = ["| Figure | Limit | " + " | ".join(f"front {rank}" for rank in range(len(worsts))) + " |",
             "|---|---|" + "---|" * len(worsts)]
    for name in WORSE:
        cells = []
        for found in worsts:
            number, corner, k_half = found[name]
            text = f"{number:.2f}"
            cells.append(f"**{text}** ({corner}, {k_half:+.1f})" if _missed(name, number, floors)
                         else f"{text} ({corner}, {k_half:+.1f})")
        lines.append(f"| {name} | {_limit(name, floors)} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def report(points, draws, ranks, confirmed, seed, command, plot_path, base, origin):
    kept = sum(value(runs[WEAK], "pout_dbm") >= min_pout() for runs in draws)
    held = ", ".join(f"{name} {_knob(base, name)}" for name in asdict(base) if name not in knobs())
    commit, changed = origin
    state = f"commit {commit}" + (f" with uncommitted changes to {', '.join(changed)}" if changed else "")
    text = [
        "# Row 6 trade: drain efficiency against drain peak",
        "",
        f"Each of {len(draws)} random draws (seed {seed}) varies the knobs {', '.join(knobs())} of the sizing "
        "point and keeps its driver. It is run in the steady bench at "
        f"{' and '.join(SWEEP_CORNERS)}, k_half {SWEEP_K_HALF:g}. The drain peak is the peak of vdb_hv over the "
        f"last {measure.MEASURED} periods, which is the drain against vss because the hv bulk is vss. The draws "
        f"are binned by their drain peak at {FAST} in steps of {BIN_V:g} V. Each bin keeps the draw of highest "
        f"drain efficiency at {WEAK} among those with at least {min_pout():g} dBm there ({kept} of "
        f"{len(draws)} draws). The drain must stay below about {DRAIN_TARGET_V:g} V for vds_hv to meet 3.0 V.",
        "",
        f"The held knobs are {held}. The schematic, the steady bench and the sizing file are those of {state}, "
        "and every run of the sweep used the copies of the schematic and bench in its work folder. The copy "
        f"of the bench holds `{BENCH_OPTION}`, because with the default current tolerance a few runs in a hundred "
        f"at {WEAK} stop at the first time step. On six points that pass without it, the option moved no "
        "figure by more than 0.001 points of efficiency or 1 mV of peak.",
        "",
        "## Trade curve",
        "",
        "Front points are numbered from the lowest drain peak, at k_half 0.",
        "",
        curve_table(points, draws, ranks),
        "## Worst over every corner and k_half",
        "",
        f"Each front point was run at every corner and at k_half {', '.join(f'{k:g}' for k in K_HALVES)}. "
        "Each cell gives the worst value and its corner and k_half. Names that begin with `steady.` are peaks "
        f"of the last {measure.MEASURED} periods, the others are over the whole run. Bold values miss the limit.",
        "",
        worst_table(confirmed),
        "## Run",
        "",
        f"The tables and `{plot_path}` were made by:",
        "",
        "```",
        command,
        "```",
        ""]
    return "\n".join(text)


def plot(draws, ranks, path, command):
    """Drain efficiency and output power against the drain peak at FAST, every draw and the front."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    floors = minima()
    figure, axes = pyplot.subplots(1, 2, figsize=(11, 4.5), layout="constrained")
    colours = {WEAK: "tab:blue", FAST: "tab:red"}
    peaks = [value(runs[FAST], DRAIN) for runs in draws]
    for axis, (name, label) in zip(axes, [("drain_eff_pct", "drain efficiency (%)"),
                                          ("pout_dbm", "output power (dBm)")]):
        for corner, marker in zip(SWEEP_CORNERS, ("o", "^")):
            axis.scatter(peaks, [value(runs[corner], name) for runs in draws], s=9, color="0.65", marker=marker,
                         label=f"draws, {corner}")
            axis.plot([peaks[index] for index in ranks], [value(draws[index][corner], name) for index in ranks],
                      "-o", color=colours[corner], markersize=4, label=f"front, {corner}")
        axis.axvline(DRAIN_TARGET_V, color="0.3", linestyle="--", linewidth=0.8)
        axis.axhline(floors[name], color="0.3", linestyle=":", linewidth=0.8)
        axis.set_xlabel(f"steady drain peak over vss at {FAST} (V)")
        axis.set_ylabel(f"{label}, k_half {SWEEP_K_HALF:g}")
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Row 6 trade, generated by {command}", fontsize=9)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


def save(path, points, draws, ranks, confirmed):
    """Every figure of the sweep and the front as JSON, for later tables."""
    data = {"draws": [{"point": asdict(point), "runs": runs} for point, runs in zip(points, draws)],
            "front": [{"draw": index, "runs": [{"corner": corner, "k_half": k_half, "figures": figures}
                                               for (corner, k_half), figures in runs.items()]}
                      for index, runs in zip(ranks, confirmed)]}
    Path(path).write_text(json.dumps(data, indent=1))


def run(draws, seed, jobs, work, table_path, plot_path, command, log=print):
    """Sweep, pick the front, run it at every corner and write the table, plot and figures."""
    base, _ = sizing.load()
    table = bench.corners()
    origin = bench.origin([bench.SCHEMATIC, bench.STEADY, bench.SIZING])
    missing = [name for name in SWEEP_CORNERS if name not in table]
    if missing:
        raise RunError(f"the specification has no corner {', '.join(missing)}")
    models = bench.models_folder()
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)

    # Copy the schematic and bench first, so that an edit of design/ or benches/ during
    # the sweep cannot split its runs between two versions.
    sources = (work / bench.SCHEMATIC.name, work / bench.STEADY.name)
    shutil.copy(bench.SCHEMATIC, sources[0])
    sources[1].write_text(with_bench_option(bench.STEADY.read_text()))

    # draw and run the sweep
    generator = random.Random(seed)
    points = [draw(generator, base) for _ in range(draws)]
    log(f"sweep: {draws} draws of {', '.join(knobs())}, seed {seed}, at {' and '.join(SWEEP_CORNERS)}, "
        f"k_half {SWEEP_K_HALF:g}, {jobs} jobs")
    found = sweep(points, jobs, work, models, table, sources, log=log)

    # pick the front and run it everywhere
    ranks = front(found)
    if not ranks:
        raise RunError(f"no draw reaches {min_pout():g} dBm at {WEAK}")
    log(f"front: {len(ranks)} points, draws {', '.join(str(index) for index in ranks)}")
    confirmed = confirm([points[index] for index in ranks], jobs, work, models, table, sources, log=log)

    # write the results
    save(work / "figures.json", points, found, ranks, confirmed)
    text = report(points, found, ranks, confirmed, seed, command, plot_path, base, origin)
    Path(table_path).parent.mkdir(parents=True, exist_ok=True)
    Path(table_path).write_text(text)
    log(f"row6: wrote {table_path}")
    plot(found, ranks, plot_path, command)
    log(f"row6: wrote {plot_path}")
    return points, found, ranks, confirmed
