# Row 6 study runs: peaks and rooms of every start at the fast corners

from pathlib import Path

from gwatta import bench, design, measure, sizing
from gwatta.starts import CASES, STRESS_ONLY
from gwatta.bench import FAST, PEAKS, ROOMS, RunError
from gwatta.design import WELL_FORWARD_V


def _peaks(folder, knobs, corner, k_half, models, area, deck, schematic=bench.SCHEMATIC, keep=False,
           stress_only=False):
    cells, text = sizing.netlists(knobs, area, schematic=schematic, deck=deck)
    bench.run_deck(folder, cells, text, corner, k_half, models)
    raw = Path(folder) / "steady.raw"
    run, cells = (Path(folder) / "run.sp").read_text(), (Path(folder) / "cells.spice").read_text()
    if stress_only:
        figures, rooms = measure.stress_run(raw, run, cells)
    else:
        figures, rooms = measure.steady_run(raw, run, cells)
        sizing.check_idle(figures)
    steady = measure.peak_devices(raw, run, cells, periods=measure.MEASURED)
    figures["steady"] = {figure: value for figure, (value, _, _) in steady.items()}
    figures["devices"] = {figure: (room.device, room.instant) for figure, room in rooms.items()}
    missing = [figure for figure in PEAKS + ROOMS if figure not in figures]
    if missing:
        raise RunError(f"the run in {folder} gives no {', '.join(missing)}")

    # The longest starts write raw files of some 300 MB, so only their figures are kept.
    if not keep:
        raw.unlink()
    return figures


def _job(arguments):
    folder, knobs, corner, k_half, models, area, case, schematic, keep = arguments
    deck = Path(folder) / "deck.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(CASES[case](bench.STEADY.read_text()))
    return bench.job((folder, knobs, corner, k_half, models, area, deck, schematic, keep, case in STRESS_ONLY),
                     _peaks)


def run(knobs, jobs, work, k_halves=(-0.2, 0.0, 0.6), log=print, cases=tuple(CASES), corners=FAST,
        schematic=bench.SCHEMATIC, keep=False):
    """Peaks and rooms of each case at each corner and k_half; figures by (case, corner, k_half)."""
    table = bench.corners()
    models = bench.models_folder()
    area = design.array_area_per_um(sizing.MODEL)
    keys = [(case, corner, k_half) for case in cases for corner in corners for k_half in k_halves]
    arguments = [(Path(work) / f"{case.replace(' ', '_')}_{corner}_{k_half:+.1f}", knobs, table[corner], k_half,
                  models, area, case, schematic, keep) for case, corner, k_half in keys]
    return bench.run_all(_job, keys, arguments, jobs, lambda key: f"{key[0]} at {key[1]}, k_half {key[2]}",
                         lambda key, figures: log(
                             f"  {key[0]:15s} {key[1]:13s} k_half {key[2]:+.1f}: "
                             f"vds {figures['vds_lv_peak_v']:.3f} V, vgd {figures['vgd_lv_peak_v']:.3f} V, "
                             f"least room {min(figures[room] for room in ROOMS):.3f} V, "
                             f"well over n-side {figures['well_over_nside_v']:.3f} V"))


WELLS = ("xiso1_p", "xiso2_p", "xiso1_n", "xiso2_n")


def _runs(found, case, corner):
    runs = [(k_half, figures) for (c, k, k_half), figures in found.items() if c == case and k == corner]
    if not runs:
        raise RunError(f"no run of {case} at {corner}")
    return runs


def _value(figures, figure, case, corner):
    if figure not in figures:
        raise RunError(f"the run of {case} at {corner} gives no {figure}")
    return figures[figure]


def _cell(value, missed):
    return f"**{value:.3f}**" if missed else f"{value:.3f}"


def table(found, cases=tuple(CASES), corners=FAST):
    """Three Markdown tables, a row for each start and corner, each cell the worst over k_half:
    every lv peak, the room of each pair with the device that sets the least, and each well's
    peak over its n-side. A peak over its row's maximum, a room under 0 and a well over
    WELL_FORWARD_V are set in bold."""
    rows = [(case, corner) for case in cases for corner in corners]
    pairs = [figure.split("_")[0] for figure in PEAKS]

    # peaks
    lines = ["| Start | Corner | " + " | ".join(f"{pair} (≤ {bench.limit(figure):g} V)"
                                                 for pair, figure in zip(pairs, PEAKS)) + " |",
             "|---|---|" + "---|" * len(PEAKS)]
    for case, corner in rows:
        runs = _runs(found, case, corner)
        cells = []
        for figure in PEAKS:
            value = max(_value(figures, figure, case, corner) for _, figures in runs)
            cells.append(_cell(value, value > bench.limit(figure)))
        lines.append(f"| {case} | {corner} | " + " | ".join(cells) + " |")

    # rooms, and the device of the least
    lines += ["", "| Start | Corner | " + " | ".join(f"{pair} room" for pair in pairs) + " | Least room |",
              "|---|---|" + "---|" * (len(ROOMS) + 1)]
    for case, corner in rows:
        runs = _runs(found, case, corner)
        cells, least = [], None
        for figure in ROOMS:
            value, k_half, figures = min(((_value(figures, figure, case, corner), k_half, figures)
                                          for k_half, figures in runs), key=lambda item: item[0])
            cells.append(_cell(value, value < bench.limit(figure)))
            if least is None or value < least[0]:
                least = (value, figure, k_half, figures)
        value, figure, k_half, figures = least
        device, instant = _value(figures, "devices", case, corner).get(figure, ("?", float("nan")))
        cells.append(f"{device} {figure.split('_')[0]} at {instant * 1e9:.2f} ns, k_half {k_half:g}")
        lines.append(f"| {case} | {corner} | " + " | ".join(cells) + " |")

    # wells
    lines += ["", "| Start | Corner | " + " | ".join(WELLS) + " |", "|---|---|" + "---|" * len(WELLS)]
    for case, corner in rows:
        runs = _runs(found, case, corner)
        cells = []
        for well in WELLS:
            value = max(_value(figures, f"well_{well}_over_nside_v", case, corner) for _, figures in runs)
            cells.append(_cell(value, value > WELL_FORWARD_V))
        lines.append(f"| {case} | {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def steady_table(found, case="ramped drive", corners=FAST):
    """Markdown table of the lv peaks over the last measured periods of one start, worst over k_half."""
    lines = ["| Corner | " + " | ".join(PEAKS) + " |", "|---|" + "---|" * len(PEAKS)]
    for corner in corners:
        runs = _runs(found, case, corner)
        cells = []
        for figure in PEAKS:
            value = max(_value(figures, "steady", case, corner)[figure] for _, figures in runs)
            cells.append(_cell(value, value > bench.limit(figure)))
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"
