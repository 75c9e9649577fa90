# Corner runs of pa_core

import os
import re
import subprocess
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from gwatta import measure
from gwatta.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "design" / "pa_core.spice"
STEADY = ROOT / "benches" / "steady.sp"
GATE = ROOT / "benches" / "gate.sp"
LIMITS = ROOT / "signoff" / "pa_core.limits.toml"
SIZING = ROOT / "design" / "pa_core.sizing.toml"

# Row 6: the peak of every terminal pair of the lv devices, and the least room of every pair
PAIRS = ("ds", "gd", "gs", "gb", "db", "sb")
PEAKS = [f"v{pair}_lv_peak_v" for pair in PAIRS]
ROOMS = [f"v{pair}_room_v" for pair in PAIRS]

# The fast corners with +10 % supply, cold and hot, where row 6 peaks highest
FAST = ("ff_cold_high", "ff_hot_high")


class RunError(RuntimeError):
    """An input of a run is missing or wrong, or a run failed."""


# specification
def corners(path=LIMITS):
    """Corners of the locked specification, by name."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"cannot read the corners from {path}: {error}") from error
    found = {corner["name"]: corner for corner in data.get("corner", [])}
    if not found:
        raise RunError(f"{path} holds no [[corner]]")
    return found


def spec_bounds(path=LIMITS):
    """Every row of the locked specification: figure name (without its bench) to (min, max),
    None where the row has no such bound."""
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
        found = {row["figure"].split(".", 1)[1]: (row.get("min"), row.get("max")) for row in rows}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, IndexError, AttributeError) as error:
        raise RunError(f"cannot read the rows of {path}: {error}") from error
    return found


def peak_limits(path=LIMITS):
    """Row 6 peak limits of the locked specification: figure name (without steady.) to its maximum."""
    found = {name: high for name, (_, high) in spec_bounds(path).items() if name.endswith("_peak_v")}
    if not found or None in found.values():
        raise RunError(f"{path} holds no peak rows, or one without a maximum")
    return found


def limit(figure):
    """The specification's bound of a row 6 figure: the maximum of a peak, the minimum of a room."""
    try:
        low, high = spec_bounds()[figure]
    except KeyError as error:
        raise RunError(f"the specification has no row of {figure}") from error
    return low if figure.endswith("_room_v") else high


def origin(paths):
    """The commit of the repository and the paths among `paths` that differ from it or are
    not committed at all."""
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", *map(str, paths)],
                                 capture_output=True, text=True, check=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RunError(f"cannot read the commit of {ROOT}: {error}") from error
    return commit, [line[3:] for line in changed]


# runs
def header(corner, k_half, models, seed=None):
    """Model sections, temperature and parameters of one corner, as the first lines of a run.

    With a seed, the MOS, resistor and capacitor sections are the kit's mismatch sections of the
    corner and the run draws its mismatch from `.option seed`. The diode has no such section.
    """
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 0):
        raise RunError(f"seed {seed!r} is not a whole number of 0 or more")
    mismatch = "" if seed is None else "_mismatch"
    try:
        lines = [f"* {corner['name']}, k_half {k_half}" + ("" if seed is None else f", seed {seed}"),
                 f".lib {models}/cornerMOSlv.lib mos_{corner['process']}{mismatch}",
                 f".lib {models}/cornerMOShv.lib mos_{corner['process']}{mismatch}",
                 f".lib {models}/cornerRES.lib res_{corner['res']}{mismatch}",
                 f".lib {models}/cornerCAP.lib cap_{corner['cap']}{mismatch}",
                 f".lib {models}/cornerDIO.lib dio_{corner['process']}"]
        lines += [] if seed is None else [f".option seed={seed}"]
        lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
        lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    except KeyError as error:
        raise RunError(f"corner {corner.get('name', '?')} has no {error}") from error
    lines += [f".param k_half={k_half}", ".include cells.spice"]
    return "\n".join(lines) + "\n"


def models_folder():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise RunError(f"no ngspice models under {folder}")
    return folder


def ngspice(folder, text):
    """Run the deck text as run.sp in `folder` on one thread with the kit's own set-up; its log.

    The raw files that the deck writes are removed first, so a failed run never leaves an old one.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (folder / ".spiceinit").write_text((kit / ".spiceinit").read_text())
    for name in re.findall(r"^\s*write\s+(\S+)", text, re.IGNORECASE | re.MULTILINE):
        (folder / name).unlink(missing_ok=True)
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    try:
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    except OSError as error:
        raise RunError(f"ngspice did not finish in {folder}: {error}") from error
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    if run.returncode != 0 or re.search(r"^\s*error|fatal|timestep too small", log, re.IGNORECASE | re.MULTILINE):
        raise RunError(f"ngspice failed in {folder} (exit {run.returncode})")
    return log


def run_deck(folder, cells, deck, corner, k_half, models, seed=None):
    """One ngspice run of a deck (text) on a sized schematic (text) at a corner, with the mismatch
    of `seed` if one is given; its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    return ngspice(folder, header(corner, k_half, models, seed) + deck.split("\n", 1)[1])


def simulate(folder, cells, deck, corner, k_half, models, seed=None):
    """One steady run; its steady figures and its gate edge and duty."""
    folder = Path(folder)
    run_deck(folder, cells, deck, corner, k_half, models, seed)

    # measure with the benches' own code
    deck_run = (folder / "run.sp").read_text()
    figures = measure.steady_figures(folder / "steady.raw", deck_run, cells)
    figures.update(measure.gate_figures(folder / "steady.raw", deck_run, cells))
    return figures


def gate(folder, cells, deck, corner, k_half, models):
    """One gate-bench run; its edge and duty."""
    folder = Path(folder)
    run_deck(folder, cells, deck, corner, k_half, models)
    return measure.gate_figures(folder / "gate.raw", (folder / "run.sp").read_text(), cells)


# process pool
def job(arguments, run=simulate):
    """`run` on the arguments of one job: (figures, None), or (None, the error) when it fails."""
    try:
        return run(*arguments), None
    except (RunError, MeasureError, OSError, KeyError) as error:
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
                raise RunError(f"{describe(key)} failed: {error}")
            found[key] = figures
            report(key, figures)
    return found
