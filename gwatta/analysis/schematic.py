# Schematic-level figures of pa_core

import csv
import math
import re
import tomllib
from dataclasses import asdict
from pathlib import Path

from gwatta import sizing
from gwatta.analysis.closed_form import AnalysisError
from gwatta.bench import RunError

CORNERS = ("tt", "ss_hot_low", "ff_cold_high", "ff_hot_high")
BENCHES = "steady gate"
COMMAND = "signoff sim signoff/pa_core.toml steady gate --schematic --corner {corner} --out build/schematic/{corner}"


def limits(path):
    """Rows of the specification by name: figure, min, max, unit, stretch."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise AnalysisError(f"cannot read the specification {path}: {error}") from error
    rows = data.get("spec")
    if not isinstance(rows, list) or not rows:
        raise AnalysisError(f"the specification {path} has no [[spec]] rows")
    found = {}
    for row in rows:
        name = row.get("name") if isinstance(row, dict) else None
        if not isinstance(name, str) or not isinstance(row.get("figure"), str) or "." not in row["figure"]:
            raise AnalysisError(f"the specification {path} has a row without a name or a bench.figure: {row!r}")
        for bound in ("min", "max"):
            value = row.get(bound, 0)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise AnalysisError(f"the specification {path} has row {name} with {bound} = {value!r}")
        found[name] = row
    return found


def values(path):
    """Values of one signoff sim run by row name, each a list of (where, value)."""
    found = {}
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise AnalysisError(f"{path} has no row, where and value columns")
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError) as error:
                    raise AnalysisError(f"{path}: row {line['row']} at {line['where']} has value "
                                        f"{line['value']!r}") from error
                if not math.isfinite(value):
                    raise AnalysisError(f"{path}: row {line['row']} at {line['where']} is {value}")
                found.setdefault(line["row"], []).append((line["where"], value))
    except OSError as error:
        raise AnalysisError(f"cannot read {path}: {error}") from error
    return found


def worst(row, entries):
    """The value that sits nearest to failing the row: least for a minimum, greatest for a maximum.

    A row with both bounds takes the value with the smaller margin; a row without a bound
    takes the greatest magnitude.
    """
    if not entries:
        raise AnalysisError(f"row {row['name']} has no values")
    if "min" in row and "max" in row:
        return min(entries, key=lambda entry: min(entry[1] - row["min"], row["max"] - entry[1]))
    if "min" in row:
        return min(entries, key=lambda entry: entry[1])
    if "max" in row:
        return max(entries, key=lambda entry: entry[1])
    return max(entries, key=lambda entry: abs(entry[1]))


def margin(row, value):
    """Distance to the nearer bound, negative when outside; None for a row without a bound."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins) if margins else None


def _bound(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f">= {row['min']:g}"
    if "max" in row:
        return f"<= {row['max']:g}"
    return "reported"


def section(folder, limits_path, sizing=None):
    """Markdown section: every row's worst value at each corner, with its margin and run."""
    rows = limits(limits_path)
    runs = {}
    for corner in CORNERS:
        path = Path(folder) / corner / "spec" / "values.csv"
        if not path.is_file():
            raise AnalysisError(f"no schematic run at {corner}: {path} is missing (make schematic)")
        runs[corner] = values(path)

    header = ["Row", "Figure", "Limit", *CORNERS, "Least margin", "Run"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    skipped = []
    for name, row in rows.items():
        bench = row["figure"].split(".")[0]
        kind = " (stretch)" if row.get("stretch") else ""
        if bench not in BENCHES.split():
            skipped.append(name)
            lines.append(f"| {name}{kind} | {row['figure']} {row.get('unit', '')} | {_bound(row)} | "
                         + " | ".join("not run" for _ in CORNERS) + " | | |")
            continue
        cells, margins = [], []
        for corner in CORNERS:
            entries = runs[corner].get(name)
            if not entries:
                raise AnalysisError(f"row {name} has no value at {corner}")
            where, value = worst(row, entries)
            cells.append(f"{value:.4g}")
            if margin(row, value) is not None:
                margins.append(margin(row, value))
        least = f"{min(margins):+.3g}" if margins else ""
        command = COMMAND.format(corner="NAME").replace(BENCHES, bench)
        lines.append(f"| {name}{kind} | {row['figure']} {row.get('unit', '')} | {_bound(row)} | "
                     + " | ".join(cells) + f" | {least} | `{command}` |")

    say = ["## Schematic level\n",
           "Every row of the specification, with the steady and gate figures from signoff's own runs of the "
           "schematic, made by `make schematic` (one `signoff sim` per corner, NAME the corner's column). A "
           "corner's value is the worst over k_half = -0.2, 0 and 0.6 for the steady rows, and over the 20 "
           "mismatch samples for the duty rows. The worst is the least value for a row with a minimum, such as "
           "the room rows of row 6, and the greatest for a row with a maximum. The margin is to the nearer "
           "bound, in the row's unit, negative where the row is missed.\n",
           "\n".join(lines) + "\n"]
    if skipped:
        names = skipped[0] if len(skipped) == 1 else ", ".join(skipped[:-1]) + f" and {skipped[-1]}"
        say.append(f"`make schematic` runs neither the benches nor the layout that measure {names}, so the "
                   "table has no value for them.\n")
    if sizing:
        say.append(sizing)
    return "\n".join(say)


# Fingers that doc/budgets.md took for pa_core before the reduced netlist.
FINGER_BUDGET = 760

INSTANCE_UM = 40.0   # four 10 um fingers

# knobs of the sizing file: unit and what each sets
KNOBS = {
    "lv_m": ("", "XMcs, the common-source device on vss, in instances of four 10 um fingers"),
    "cg1_m": ("", "XMcg1, the middle device in its own isolated p-well"),
    "cg2_m": ("", "XMcg2, the top device in its own isolated p-well"),
    "vcas": ("V", "cascode bias at tt, scaled by supply_scale at the other corners; the top gates take 0.7 of vcas_f and 0.3 of ct"),
    "g1_ratio": ("", "vcg1, the middle gates' bias and the n-side of their wells, over vcas_f"),
    "follow": ("", "share of the drain swing on the top gate, XCft over XCft and XCfb"),
    "follow_pf": ("pF", "XCft and XCfb together"),
    "c_sec_pf": ("pF", "secondary capacitor of the benches"),
    "centre_pf": ("pF", "XCct from the primary's centre tap to vss"),
    "stage4_n": ("", "XMn4, the nmos of the driver's last stage, in instances, which stage 3 and its "
                     "footer follow"),
    "en_um": ("um", "length of XRen, the rppd through which en_s rises, which sets the soft start"),
}


def _knobs(path):
    """The knobs of a sizing file, read and checked by the sizing module."""
    try:
        knobs, _ = sizing.load(path)
    except RunError as error:
        raise AnalysisError(str(error)) from error
    return asdict(knobs)


def _runs(search, path):
    """The search runs of a sizing file as (corner, k_half)."""
    runs = search.get("runs") if isinstance(search, dict) else None
    if not isinstance(runs, list) or not runs:
        raise AnalysisError(f"the sizing {path} names no search runs")
    found = []
    for run in runs:
        corner = run.get("corner") if isinstance(run, dict) else None
        k_half = run.get("k_half") if isinstance(run, dict) else None
        if corner not in CORNERS or isinstance(k_half, bool) or not isinstance(k_half, (int, float)) \
                or not math.isfinite(k_half):
            raise AnalysisError(f"the sizing {path} has the search run {run!r}, not a corner and a k_half")
        found.append((corner, float(k_half)))
    return found


def _search(search, path):
    if not isinstance(search, dict):
        raise AnalysisError(f"the sizing {path} has no [search]")
    try:
        settings = {key: search[key] for key in ("seed", "points", "rounds", "round_points")}
        start = search["start"]
    except (KeyError, TypeError) as error:
        raise AnalysisError(f"the sizing {path} has no search setting {error}") from error
    for key, value in settings.items():
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise AnalysisError(f"the sizing {path} has the search setting {key} = {value!r}, not a count")
    if not isinstance(start, dict):
        raise AnalysisError(f"the sizing {path} has the search start {start!r}, not a table")
    return settings, start


def _command(text, path):
    for line in text.splitlines():
        if line.startswith("# Command:") and line[len("# Command:"):].strip():
            return line[len("# Command:"):].strip()
    raise AnalysisError(f"the sizing {path} names no command in its '# Command:' line")


def _start(command):
    match = re.search(r"--start (\S+)", command)
    if not match:
        return ""
    note = ", a record of the row 6 study (design/row6/README.md)" if match.group(1).startswith("design/row6/") else ""
    changes = re.findall(r"--set (\S+)", command)
    changed = f", with {', '.join(f'`{change}`' for change in changes)}" if changes else ""
    return f", `{match.group(1)}`{note}{changed}"


def sizing_section(path):
    """Markdown section: the chosen point of design/pa_core.sizing.toml and its finger count."""
    try:
        text = Path(path).read_text()
        data = tomllib.loads(text)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise AnalysisError(f"cannot read the sizing {path}: {error}") from error
    knobs = _knobs(path)
    settings, start = _search(data.get("search"), path)
    runs = ", ".join(f"{corner} (k_half {k_half:g})" for corner, k_half in _runs(data["search"], path))
    command = _command(text, path)
    try:
        fingers = data["fingers"]["mos"]
        stage4_p = data["instances"]["XMp4"]["m"]
    except (KeyError, TypeError) as error:
        raise AnalysisError(f"the sizing {path} has no finger count or instance {error}") from error
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers <= 0:
        raise AnalysisError(f"the sizing {path} has mos = {fingers!r} fingers, not a count")

    # knob table, with the widths and biases that follow from each
    extra = {"lv_m": f"{knobs['lv_m'] * INSTANCE_UM:g} um", "cg1_m": f"{knobs['cg1_m'] * INSTANCE_UM:g} um",
             "cg2_m": f"{knobs['cg2_m'] * INSTANCE_UM:g} um",
             "g1_ratio": f"about {knobs['g1_ratio'] * knobs['vcas']:.3g} V at tt",
             "follow": f"XCft {knobs['follow'] * knobs['follow_pf']:.3g} pF, "
                       f"XCfb {(1 - knobs['follow']) * knobs['follow_pf']:.3g} pF",
             "stage4_n": f"{knobs['stage4_n'] * INSTANCE_UM:g} um of nmos, XMp4 {stage4_p} instances"}
    rows = [f"| {name} | {knobs[name]:g}{' ' + unit if unit else ''} | {about} | {extra.get(name, '')} |"
            for name, (unit, about) in KNOBS.items()]

    # how the search came to the point
    if settings["points"] or settings["rounds"]:
        searched = (f"The search drew {settings['points']} points about its start and ran {settings['rounds']} "
                    f"rounds of {settings['round_points']} points about the best so far (seed {settings['seed']}), "
                    f"each judged on the worst of the steady bench at {runs}.")
        if start == knobs:
            searched += " No point that it drew scored better than the start, which it keeps."
    elif start == knobs:
        searched = (f"The search drew no point, so the chosen knobs are its start{_start(command)}. A searched "
                    f"point would be judged on the worst of the steady bench at {runs}.")
    else:
        raise AnalysisError(f"the sizing {path} drew no search point, but its knobs are not its start")

    return "\n".join(["### Chosen point\n",
                      f"From `design/{Path(path).name}`, written by `{command}`. {searched} The chosen knobs "
                      "were run in the steady bench at every corner and k_half and in the gate bench at every "
                      "corner, and the file holds those figures. "
                      "Each half switches a stack of three sg13_lv_nmos (XMcs under XMcg1 and XMcg2), so the "
                      "knobs set the three devices' instance counts, the biases of the two upper gates, the "
                      "follower of the top gate, the secondary and centre-tap capacitors and the driver's last "
                      "stage.\n",
                      "| Knob | Value | Sets | Gives |", "|---|---|---|---|", *rows, "",
                      f"The schematic holds {fingers} MOS fingers, against the {FINGER_BUDGET} that doc/budgets.md "
                      "took for pa_core. The benches simulate the reduced netlist, whose size follows the gate "
                      "pieces and not the fingers, so the per-run limits of doc/budgets.md are checked on the first "
                      "layout, and Magic's extraction time grows with the finger count.\n"])
