# Row 6 margins over mismatch

import math
import statistics
from pathlib import Path

from gwatta import bench, design, measure, sizing
from gwatta.bench import FAST, ROOMS, RunError
from gwatta.design import WELL_FORWARD_V

WELL = "well_over_nside_v"
FIGURES = (*ROOMS, WELL)


def label(seed):
    return "nominal" if seed is None else f"seed {seed}"


def collect(rooms, figures):
    """The six rooms (Room) and the well figures of one steady run, refused where one is missing
    or not a finite number."""
    missing = [figure for figure in ROOMS if figure not in rooms] + ([WELL] if WELL not in figures else [])
    if missing:
        raise RunError(f"the run has no {', '.join(missing)}")
    wells = {name: figures[name] for name in figures if name.startswith("well_") and name.endswith("_over_nside_v")}
    values = {figure: rooms[figure].value for figure in ROOMS} | wells
    garbled = [name for name, value in values.items() if not math.isfinite(value)]
    if garbled:
        raise RunError(f"the run gives no finite {', '.join(garbled)}")
    return {"rooms": {figure: rooms[figure] for figure in ROOMS}, "wells": wells}


def _measure(folder, knobs, corner, k_half, models, area, seed, keep=True):
    folder = Path(folder)
    cells, text = sizing.netlists(knobs, area, deck=bench.STEADY)
    figures = sizing.check_idle(bench.simulate(folder, cells, text, corner, k_half, models, seed))
    raw = folder / "steady.raw"
    found = collect(measure.room_devices(raw, (folder / "run.sp").read_text(), cells), figures)

    # Remove the raw file only on request, because it is the only record of the waves.
    if not keep:
        raw.unlink()
    return found


def _job(arguments):
    return bench.job(arguments, _measure)


def _progress(key, found):
    figure = min(ROOMS, key=lambda name: found["rooms"][name].value)
    room = found["rooms"][figure]
    return (f"  {key[0]:13s} {label(key[1]):9s}: least room {room.value:.4f} V ({figure} of {room.device} "
            f"at {room.instant * 1e9:.2f} ns), well over n-side {found['wells'][WELL]:.4f} V")


def run(knobs, samples, seed, jobs, work, corners=FAST, k_half=0.6, log=print, keep=True):
    """Rooms and well figures of the steady bench at each corner, nominal and on `samples` mismatch
    draws with the seeds seed, seed + 1, ...; each run's figures by (corner, seed), seed None
    for the nominal run."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise RunError(f"samples {samples!r} is not a whole number of 1 or more")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise RunError(f"seed {seed!r} is not a whole number of 0 or more")
    table = bench.corners()
    unknown = [corner for corner in corners if corner not in table]
    if unknown:
        raise RunError(f"the specification has no corner {', '.join(unknown)}")
    models = bench.models_folder()
    area = design.array_area_per_um(sizing.MODEL)

    # run each corner nominal first, then its draws
    seeds = [None] + [seed + index for index in range(samples)]
    keys = [(corner, each) for corner in corners for each in seeds]
    arguments = [(Path(work) / f"{corner}_{label(each).replace(' ', '_')}", knobs, table[corner], k_half, models,
                  area, each, keep) for corner, each in keys]
    return bench.run_all(_job, keys, arguments, jobs, lambda key: f"the run at {key[0]}, {label(key[1])}",
                         lambda key, found: log(_progress(key, found)))


def _value(found, figure, corner, seed):
    try:
        return found["rooms"][figure].value if figure in ROOMS else found["wells"][figure]
    except (KeyError, TypeError, AttributeError) as error:
        raise RunError(f"the run at {corner}, {label(seed)} has no {figure}") from error


def _where(found, figure):
    """Device and instant (ns) that set a figure of one run; for the well, its isolbox instance."""
    if figure in ROOMS:
        room = found["rooms"][figure]
        return room.device, f"{room.instant * 1e9:.2f}"
    wells = {name: value for name, value in found["wells"].items() if name != WELL}
    if not wells:
        return "", ""
    name = max(wells, key=wells.get)
    return name.removeprefix("well_").removesuffix("_over_nside_v"), ""


def _cell(value, missed):
    return f"**{value:.4f}**" if missed else f"{value:.4f}"


def table(found):
    """Markdown table, one row per corner and figure: the nominal value, the worst over the samples
    (least room, largest well over its n-side) with its device and seed, and the median over the
    samples. A room under its row's minimum or a well over WELL_FORWARD_V is set in bold."""
    corners = list(dict.fromkeys(corner for corner, _ in found))
    if not corners:
        raise RunError("no runs to tabulate")
    samples = {corner: sorted(seed for each, seed in found if each == corner and seed is not None)
               for corner in corners}
    counts = sorted({len(seeds) for seeds in samples.values()})
    lines = [f"| Corner | Figure | Limit (V) | Nominal (V) | Worst of {'/'.join(map(str, counts))} samples (V) "
             "| Device | Seed | At (ns) | Median (V) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        if (corner, None) not in found:
            raise RunError(f"no nominal run at {corner}")
        if not samples[corner]:
            raise RunError(f"no sampled run at {corner}")

        # pick the worst and the median of each figure over the draws
        for figure in FIGURES:
            room = figure in ROOMS
            bound = bench.limit(figure) if room else WELL_FORWARD_V

            def missed(value):
                return value < bound if room else value > bound

            nominal = _value(found[(corner, None)], figure, corner, None)
            values = {seed: _value(found[(corner, seed)], figure, corner, seed) for seed in samples[corner]}
            worst = (min if room else max)(values, key=values.get)
            device, instant = _where(found[(corner, worst)], figure)
            median = statistics.median(values.values())
            lines.append(f"| {corner} | {figure} | {'≥' if room else '≤'} {bound:g} | "
                         f"{_cell(nominal, missed(nominal))} | {_cell(values[worst], missed(values[worst]))} | "
                         f"{device} | {worst} | {instant} | {_cell(median, missed(median))} |")
    return "\n".join(lines) + "\n"
