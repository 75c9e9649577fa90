# Row 6 study runs: peaks and rooms at the fast corners, abrupt turn-on and supply ramp

import re
from pathlib import Path

from gwatta import bench, design, measure, sizing
from gwatta.bench import PEAKS, ROOMS, RunError

FAST = ("ff_cold_high", "ff_hot_high")

# Abrupt start: full drive and the enable from the first instant. Early enable: the enable
# from the first instant while the drive ramps, so the chain starts with no drive. Supply ramp:
# the abrupt start with the power-stage supply rising from 0 over SUPPLY_RAMP_PERIODS.
FIRST_INSTANT = 1e-3
SUPPLY_RAMP_PERIODS = 10


def early_enable(deck):
    """The steady deck with the enable raised at the first instant, before any drive."""
    return design.deck_settings(deck, {"en_at": f"{FIRST_INSTANT:g}"})


def abrupt(deck):
    """The steady deck with the drive at full amplitude and the enable raised from the start."""
    return design.deck_settings(early_enable(deck), {"ramp": f"{FIRST_INSTANT:g}"})


def supply_ramp(deck):
    """The abrupt start with the power-stage supply ramped from 0."""
    deck = abrupt(deck)
    text, count = re.subn(r"^Vpa pa 0 \{vdd_pa\}$",
                          f"Vpa pa 0 pwl(0 0 {{{SUPPLY_RAMP_PERIODS}*period}} {{vdd_pa}})", deck, flags=re.MULTILINE)
    if count != 1:
        raise RunError("the deck has no line 'Vpa pa 0 {vdd_pa}' to ramp")
    return text


CASES = {"ramped drive": lambda deck: deck, "early enable": early_enable, "abrupt start": abrupt,
         "supply ramp": supply_ramp}


def _peaks(folder, knobs, corner, k_half, models, area, deck):
    cells, text = sizing.netlists(knobs, area, deck=deck)
    figures = sizing.check_idle(bench.simulate(folder, cells, text, corner, k_half, models))
    run, cells = (Path(folder) / "run.sp").read_text(), (Path(folder) / "cells.spice").read_text()
    steady = measure.peak_devices(Path(folder) / "steady.raw", run, cells, periods=measure.MEASURED)
    figures["steady"] = {figure: value for figure, (value, _, _) in steady.items()}
    return figures


def _job(arguments):
    folder, knobs, corner, k_half, models, area, case = arguments
    deck = Path(folder) / "deck.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(CASES[case](bench.STEADY.read_text()))
    return bench.job((folder, knobs, corner, k_half, models, area, deck), _peaks)


def run(knobs, jobs, work, k_halves=(-0.2, 0.0, 0.6), log=print):
    """Peaks and rooms of every case at both fast corners and every k_half; figures by (case, corner, k_half)."""
    table = bench.corners()
    models = bench.models_folder()
    area = design.array_area_per_um(sizing.MODEL)
    keys = [(case, corner, k_half) for case in CASES for corner in FAST for k_half in k_halves]
    arguments = [(Path(work) / f"{case.replace(' ', '_')}_{corner}_{k_half:+.1f}", knobs, table[corner], k_half,
                  models, area, case) for case, corner, k_half in keys]
    return bench.run_all(_job, keys, arguments, jobs, lambda key: f"{key[0]} at {key[1]}, k_half {key[2]}",
                         lambda key, figures: log(
                             f"  {key[0]:13s} {key[1]:13s} k_half {key[2]:+.1f}: "
                             f"vds {figures['vds_lv_peak_v']:.3f} V, vgd {figures['vgd_lv_peak_v']:.3f} V, "
                             f"least room {min(figures[room] for room in ROOMS):.3f} V, "
                             f"well over n-side {figures['well_over_nside_v']:.3f} V"))


def table(found, cases=tuple(CASES), steady=False):
    """Markdown table: the worst of each peak (largest) and room (least) over k_half, per case and
    fast corner. A room under its row's minimum or a peak over its maximum is set in bold.

    With `steady`, the peaks of the last measured periods in place of the whole run, and no rooms.
    """
    columns = [(case, corner) for case in cases for corner in FAST]
    lines = ["| Figure | Limit (V) | " + " | ".join(f"{case}, {corner}" for case, corner in columns) + " |",
             "|---|---|" + "---|" * len(columns)]
    for figure in PEAKS + ([] if steady else ROOMS):
        room = figure in ROOMS
        cells = []
        for case, corner in columns:
            values = [(figures["steady"] if steady else figures)[figure] for (c, k, _), figures in found.items()
                      if c == case and k == corner]
            if not values:
                raise RunError(f"no run of {case} at {corner}")
            value = min(values) if room else max(values)
            missed = value < bench.limit(figure) if room else value > bench.limit(figure)
            cells.append(f"**{value:.3f}**" if missed else f"{value:.3f}")
        lines.append(f"| {figure} | {'≥' if room else '≤'} {bench.limit(figure):g} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"
