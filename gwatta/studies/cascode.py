# Cascode-node variants of pa_core

import csv
import re
from dataclasses import dataclass, replace
from pathlib import Path
from typing import Callable

import numpy as np

from gwatta import bench, design, measure
from gwatta.bench import RunError
from gwatta.design import FOLLOW_TOP_UNITS
from gwatta.measure import MeasureError

K_HALVES = (-0.2, 0.0, 0.6)
SWITCH = re.compile(r"xmc[sg]_[pn]", re.IGNORECASE)


# variants set through the point
def cascode_bias(point, vcas):
    return replace(point, vcas=vcas)


# The sizing writes the follower from its own knob and takes out a divider that the knob does
# not ask for, so variant b is set through the point.
def follower_units(point, bottom):
    return replace(point, follow_units=bottom)


@dataclass(frozen=True)
class Variant:
    name: str
    folder: str
    sizes: tuple
    label: Callable
    schematic: Callable = lambda text, size: text
    point: Callable = lambda point, size: point


UNCHANGED = Variant("unchanged design", "unchanged", (None,), lambda size: "unchanged")
VARIANTS = (
    Variant("capacitor from x to vss", "hold_x", (1, 2, 4), lambda size: f"m={size}", schematic=design.hold_x),
    Variant(f"cascode gate following the drain (top m={FOLLOW_TOP_UNITS})", "follow_drain", (20, 28, 40),
            lambda size: f"bottom m={size}", point=follower_units),
    Variant("cascode bias", "vcas", (1.7, 1.8, 1.9), lambda size: f"vcas {size:.2f} V", point=cascode_bias),
)


# switch devices
def switches(found):
    """The lv switches XMcs_* and hv cascode devices XMcg_* of a device list."""
    chosen = [device for device in found if SWITCH.fullmatch(device.name)]
    kinds = {measure.MODELS.get(device.model) for device in chosen}
    if len(chosen) != 4 or kinds != {"lv", "hv"}:
        raise MeasureError(f"the device list holds {', '.join(device.name for device in chosen) or 'no'} "
                           "switch devices, not XMcs and XMcg of both halves")
    return chosen


PAIRS = {"lv": ("ds", "gd", "db"), "hv": ("sb", "ds", "gd")}
PEAKS = ["x_peak_v"] + [f"v{pair}_{kind}_peak_v" for kind, pairs in PAIRS.items() for pair in pairs]


def switch_peaks(raw, deck, schematic):
    """Peaks of the switch devices over the whole run and over the last measured periods.

    x_peak_v is the highest either cascode node rises over vss, the others are absolute
    terminal voltages as in measure.terminal_peaks.
    """
    found, name = measure.probes(deck, schematic)
    chosen = switches(found)
    nets = {net for device in chosen for net in (device.drain, device.gate, device.source, device.bulk)}
    nets.add(measure.VSS)
    waves = measure.with_ground(measure.read(raw, sorted({name(net) for net in nets} - {measure.GROUND})))
    time = waves["time"]
    start, _ = measure.window(time, measure.parameters(deck)["freq"], measure.MEASURED)
    nodes = [device.drain for device in chosen if measure.MODELS[device.model] == "lv"]

    result = {}
    for window, inside in (("whole", np.ones(time.size, dtype=bool)), ("last", time >= start)):
        def voltage(net):
            return waves[name(net)][inside]
        figures = {"x_peak_v": max(float(np.max(voltage(node) - voltage(measure.VSS))) for node in nodes)}
        for kind, pairs in PAIRS.items():
            peaks = measure.terminal_peaks([device for device in chosen if measure.MODELS[device.model] == kind],
                                           voltage)
            figures.update({f"v{pair}_{kind}_peak_v": peaks[pair][0] for pair in pairs})
        result[window] = figures
    return result


# runs
def _peaks(folder, point, corner, k_half, models, schematic, deck):
    figures = bench.simulate(folder, *design.netlists(point, schematic, deck), corner, k_half, models)
    folder = Path(folder)
    peaks = switch_peaks(folder / "steady.raw", (folder / "run.sp").read_text(), (folder / "cells.spice").read_text())
    return {**figures, "switch": peaks["whole"], "switch_last": peaks["last"]}


def _job(arguments):
    return bench.job(arguments, _peaks)


def run(point, jobs, work, variants=VARIANTS, k_halves=K_HALVES, log=print):
    """Every variant and size, and the unchanged design, at every corner and k_half.

    Figures by (variant folder, size, corner, k_half).
    """
    table = bench.corners()
    models = bench.models_folder()
    text = bench.SCHEMATIC.read_text()
    work = Path(work)

    # Copy the testbench once, so that an edit to it during the runs reaches none of them.
    work.mkdir(parents=True, exist_ok=True)
    deck = work / "steady.sp"
    deck.write_text(bench.STEADY.read_text())

    # write each variant's schematic
    keys, arguments = [], []
    for variant in (UNCHANGED, *variants):
        for size in variant.sizes:
            folder = work / (variant.folder if size is None else f"{variant.folder}_{size}")
            folder.mkdir(parents=True, exist_ok=True)
            schematic = folder / "pa_core.spice"
            schematic.write_text(variant.schematic(text, size))
            for corner in table:
                for k_half in k_halves:
                    keys.append((variant.folder, size, corner, k_half))
                    arguments.append((folder / f"{corner}_{k_half:+.1f}", variant.point(point, size), table[corner],
                                      k_half, models, schematic, deck))

    log(f"{len(keys)} runs on {jobs} processes")
    return bench.run_all(_job, keys, arguments, jobs,
                         lambda key: f"{key[0]} {key[1]} at {key[2]}, k_half {key[3]:+.1f}",
                         lambda key, figures: log(
                             f"  {key[0]:12s} {str(key[1] or ''):4s} {key[2]:13s} k_half {key[3]:+.1f}: "
                             f"x {figures['switch']['x_peak_v']:.3f} / {figures['switch_last']['x_peak_v']:.3f} V, "
                             f"hv vds {figures['switch_last']['vds_hv_peak_v']:.2f} V, "
                             f"drain efficiency {figures['drain_eff_pct']:5.1f} %"))


def write_figures(path, found):
    """Every figure of every run as CSV, the switch peaks prefixed by their window."""
    rows = []
    for (variant, size, corner, k_half), figures in found.items():
        row = {"variant": variant, "size": "" if size is None else size, "corner": corner, "k_half": k_half}
        for key, value in figures.items():
            if isinstance(value, dict):
                row.update({f"{key}.{name}": number for name, number in value.items()})
            else:
                row[key] = value
        rows.append(row)
    columns = list(dict.fromkeys(column for row in rows for column in row))
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, columns)
        writer.writeheader()
        writer.writerows(rows)


# table
def spec_limits(path=bench.LIMITS):
    """Lower limits of rows 1 to 3 by figure name."""
    names = ("pout_dbm", "drain_eff_pct", "pae_pct")
    bounds = bench.spec_bounds(path)
    found = {name: bounds[name][0] for name in names if name in bounds and bounds[name][0] is not None}
    if len(found) != 3:
        raise RunError(f"{path} gives {len(found)} of the limits of rows 1 to 3")
    return found


def peak_limit(figure):
    if figure == "x_peak_v":
        return min(bench.limit("vds_lv_peak_v"), bench.limit("vsb_hv_peak_v"))
    return bench.limit(figure)


def value(figures, key):
    """A figure of one run; `key` is a figure name or WINDOW.NAME for the switch peaks."""
    try:
        if "." in key:
            window, name = key.split(".")
            number = figures[window][name]
        else:
            number = figures[key]
    except (KeyError, TypeError) as error:
        raise RunError(f"a run has no figure {key}") from error
    if not np.isfinite(number):
        raise RunError(f"figure {key} of a run is {number}")
    return float(number)


def worst(runs, key, lower=False):
    """(value, corner, k_half) of the worst run: the largest, or with `lower` the smallest.

    `runs` maps (corner, k_half) to figures. Of equal values the first run wins.
    """
    if not runs:
        raise RunError(f"no runs to take the worst {key} of")
    pick = min if lower else max
    (corner, k_half), number = pick(((where, value(figures, key)) for where, figures in runs.items()),
                                    key=lambda item: item[1])
    return number, corner, k_half


def cell(number, corner, limit, lower=False, digits=3):
    """A table cell: the value in bold when it misses its limit, with its corner."""
    miss = number < limit if lower else number > limit
    text = f"{number:.{digits}f}"
    return f"**{text}** ({corner})" if miss else f"{text} ({corner})"


WINDOWS = {"switch": "whole run", "switch_last": f"last {measure.MEASURED} periods"}
NAMES = {"x_peak_v": "x over vss", "vds_lv_peak_v": "lv vds", "vgd_lv_peak_v": "lv vgd", "vdb_lv_peak_v": "lv vdb",
         "vsb_hv_peak_v": "hv vsb", "vds_hv_peak_v": "hv vds", "vgd_hv_peak_v": "hv vgd"}
RATINGS = {"pout_dbm": ("pout (dBm)", 2), "drain_eff_pct": ("drain efficiency (%)", 1), "pae_pct": ("PAE (%)", 1)}
COST_CORNER = "ss_hot_low"


def _runs(found, variant, size, corners):
    runs = {(corner, k_half): figures for (name, value_size, corner, k_half), figures in found.items()
            if name == variant and value_size == size}
    missing = sorted({corner for corner in corners} - {corner for corner, _ in runs})
    if missing or not runs:
        raise RunError(f"{variant} {size} has no run at {', '.join(missing) or 'any corner'}")
    return runs


def table(found, variant, corners, limits, baseline=UNCHANGED):
    """Markdown table of one variant: the worst over corners and k_half of each figure, for
    the unchanged design and every size."""
    columns = [(baseline, None)] + [(variant, size) for size in variant.sizes]
    runs = [_runs(found, item.folder, size, corners) for item, size in columns]
    base = runs[0]

    lines = ["| Figure | Limit | " + " | ".join(item.label(size) for item, size in columns) + " |",
             "|---|---|" + "---|" * len(columns)]
    for window, title in WINDOWS.items():
        for figure in PEAKS:
            limit = peak_limit(figure)
            cells = [cell(*worst(case, f"{window}.{figure}")[:2], limit) for case in runs]
            lines.append(f"| {NAMES[figure]}, {title} (V) | {limit:g} | " + " | ".join(cells) + " |")
    for figure, (title, digits) in RATINGS.items():
        cells = [cell(*worst(case, figure, lower=True)[:2], limits[figure], lower=True, digits=digits)
                 for case in runs]
        lines.append(f"| {title} | ≥ {limits[figure]:g} | " + " | ".join(cells) + " |")

    # drain efficiency lost against the unchanged design, run by run
    cells = []
    for case in runs:
        if set(case) != set(base):
            raise RunError(f"{variant.name} does not run at the corners and k_half of {baseline.name}")
        losses = {where: {"loss": value(base[where], "drain_eff_pct") - value(figures, "drain_eff_pct")}
                  for where, figures in case.items()}
        at_corner = {where: item for where, item in losses.items() if where[0] == COST_CORNER}
        number, corner, _ = worst(losses, "loss")
        cells.append(f"{number:.1f} ({corner}), {worst(at_corner, 'loss')[0]:.1f} at {COST_CORNER}")
    lines.append("| drain efficiency lost (points) | | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def report(found, command, variants=VARIANTS, corners=None):
    """The Markdown file: one table per variant and the command that made them."""
    corners = list(corners or bench.corners())
    limits = spec_limits()
    text = [f"Made by `{command}`. Each cell is the worst over {', '.join(corners)} and k_half "
            f"{', '.join(f'{k:g}' for k in K_HALVES)}, with its corner. Peaks are of XMcs and XMcg only, "
            "and bold values miss their limit.", ""]
    for variant in variants:
        text += [f"### {variant.name[0].upper()}{variant.name[1:]}", "", table(found, variant, corners, limits)]
    return "\n".join(text)
