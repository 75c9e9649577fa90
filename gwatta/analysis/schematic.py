# Schematic-level figures of pa_core

import csv
import math
import tomllib
from pathlib import Path

from gwatta.analysis.closed_form import AnalysisError

CORNERS = ("tt", "ss_hot_low", "ff_cold_high", "ff_hot_high")
BENCHES = "steady gate"
COMMAND = "signoff sim signoff/pa_core.toml steady gate --schematic --corner {corner} --out build/schematic/{corner}"


def limits(path):
    """Rows of the specification by name: figure, min, max, unit, stretch."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AnalysisError(f"cannot read the specification {path}: {error}") from error
    return {row["name"]: row for row in data.get("spec", [])}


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
    for name, row in rows.items():
        bench = row["figure"].split(".")[0]
        if bench not in BENCHES.split():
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
        kind = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {name}{kind} | {row['figure']} {row.get('unit', '')} | {_bound(row)} | "
                     + " | ".join(cells) + f" | {least} | `{COMMAND.format(corner='NAME').replace(BENCHES, bench)}` |")

    say = ["## Schematic level\n",
           "Every steady and gate figure of the specification from signoff's own runs of the schematic, "
           "made by `make schematic` (one `signoff sim` per corner, NAME the corner's column). A corner's value "
           "is the worst over k_half = -0.2, 0 and 0.6 for the steady rows, and over the 20 mismatch samples "
           "for the duty rows. The margin is to the nearer bound, in the row's unit, "
           "negative where the row is missed.\n",
           "\n".join(lines) + "\n"]
    if sizing:
        say.append(sizing)
    return "\n".join(say)


# Fingers that doc/budgets.md took for pa_core before the reduced netlist.
FINGER_BUDGET = 760


def sizing_section(path):
    """Markdown section: the chosen point of design/pa_core.sizing.toml and its finger count."""
    try:
        data = tomllib.loads(Path(path).read_text())
        point, bench, fingers = data["point"], data["bench"], data["fingers"]["mos"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise AnalysisError(f"cannot read the sizing {path}: {error}") from error
    rows = [f"| {key} | {value:g} |" if isinstance(value, float) else f"| {key} | {value} |"
            for key, value in {**point, **bench}.items()]
    try:
        runs = ", ".join(f"{run['corner']} (k_half {run['k_half']:g})" for run in data["search"]["runs"])
    except (KeyError, TypeError) as error:
        raise AnalysisError(f"the sizing {path} names no search runs: {error}") from error
    return "\n".join(["### Chosen point\n",
                      f"From `design/{Path(path).name}`, which `make sizing` writes. The search judged each "
                      f"point on the worst of the steady bench at {runs} and the gate bench at ss_hot_low, and "
                      "the row 6 study (doc/row6_study.md, attempt 2) gives its targets. The "
                      f"switch is {point['lv_fingers']} fingers of 10 um sg13_lv_nmos under the hv ratio times as "
                      "many sg13_hv_nmos fingers, and the driver's last stage is `last_stage_um` of nmos with "
                      "`pn_ratio` times as much pmos, the earlier stages smaller by `taper` each.\n",
                      "| Knob | Value |", "|---|---|", *rows, "",
                      f"The schematic holds {fingers} MOS fingers, against the {FINGER_BUDGET} that doc/budgets.md "
                      "took for pa_core. The benches simulate the reduced netlist, whose size follows the gate "
                      "pieces and not the fingers, so the per-run limits of doc/budgets.md are checked on the first "
                      "layout, and Magic's extraction time grows with the finger count.\n"])
