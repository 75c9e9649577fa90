# Row 6 attempt 4: three thin-oxide devices a half, the upper two in isolated p-wells

import math
import random
import tomllib
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass, fields
from pathlib import Path

from gwatta import bench, design
from gwatta.bench import ROOT, RunError
from gwatta.design import FINGER_UM, FINGERS, WELL_FORWARD_V, array_area_per_um, well_side

SCHEMATIC = ROOT / "design" / "row6" / "attempt4.spice"
STEADY = ROOT / "design" / "row6" / "attempt4_steady.sp"
GATE = ROOT / "design" / "row6" / "attempt4_gate.sp"

# cap_cmim at the typical corner: CJ and CJSW of the kit's cmim_core card
CMIM_F_PER_UM2 = 1.5e-15
CMIM_F_PER_UM = 40e-18
CMIM_SIDE_UM = (7.0, 75.0)
GRID_UM = 0.005

# rppd of 1 um width at the typical corner, from an ngspice DC run of 10 and 20 um: 2639 and 5208 ohm
RPPD_OHM_PER_UM = 256.9
RPPD_HEAD_OHM = 70.0
G1_DIVIDER_OHM = 10e3

# driver stages 3 and 4 scale with the last stage's nmos, at design/pa_core.spice's ratios
STAGE4_PN = 44 / 30
STAGE3_OF_STAGE4 = 12 / 30
STAGE3_PN = 14 / 12
FOOTER_OF_STAGE3 = 47 / 12


@dataclass(frozen=True)
class Knobs:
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


# Search ranges around the bound's point
RANGES = {"lv_m": (12, 26), "cg1_m": (24, 64), "cg2_m": (24, 64), "vcas": (1.5, 2.1), "g1_ratio": (0.5, 0.75),
          "follow": (0.0, 0.2), "follow_pf": (3.0, 12.0), "c_sec_pf": (0.5, 1.0), "centre_pf": (1.4, 4.2),
          "stage4_n": (7, 16), "en_um": (3.0, 40.0)}

# Each point runs where efficiency and edge are worst, where the drain peaks highest, at the
# fast corner's lowest efficiency and at tt; it is judged on the worst of the four.
SEARCH_RUNS = (("ss_hot_low", -0.2), ("ff_cold_high", 0.6), ("ff_hot_high", -0.2), ("tt", 0.0))
ROUND_POINTS = 6

# Design targets: the specification's rows with room for the wiring, extraction and mismatch
TARGETS = {"pout_dbm": 15.0, "drain_eff_pct": 42.0, "pae_pct": 27.0, "edge_ps": 40.0, "duty_low": 49.0,
           "duty_high": 51.0, "peak_margin_v": 0.03}
PEAK_WEIGHT = 10.0

# With the enable low the stack is parked off and draws microamperes. A run that draws more
# before any drive started from a false operating point of the isolbox (doc/row6_study.md,
# section "The isolation junction in ngspice"), and is refused.
IDLE_MA = 1.0


def check(knobs):
    """Refuse knobs that are not finite or lie outside RANGES."""
    for name, (low, high) in RANGES.items():
        value = getattr(knobs, name)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and low <= value <= high):
            raise RunError(f"knob {name} = {value!r} is outside {low} to {high}")


# netlist
def cmim_side(farads, units=1):
    """Side in um of `units` square cap_cmim plates that make `farads` together at the typical corner."""
    each = farads / units
    side = (-4 * CMIM_F_PER_UM + math.sqrt(16 * CMIM_F_PER_UM ** 2 + 4 * CMIM_F_PER_UM2 * each)) / (2 * CMIM_F_PER_UM2)
    side = round(side / GRID_UM) * GRID_UM
    if not CMIM_SIDE_UM[0] <= side <= CMIM_SIDE_UM[1]:
        raise RunError(f"{farads * 1e12:.3g} pF in {units} cap_cmim plates needs a side of {side:.2f} um, "
                       f"outside {CMIM_SIDE_UM[0]} to {CMIM_SIDE_UM[1]} um")
    return side


def cmim_farads(side, units=1):
    return units * (CMIM_F_PER_UM2 * side * side + CMIM_F_PER_UM * 4 * side)


def rppd_length(ohms):
    """Length in um of a 1 um rppd of `ohms` at the typical corner."""
    length = round((ohms - RPPD_HEAD_OHM) / RPPD_OHM_PER_UM / GRID_UM) * GRID_UM
    if length < 1.0:
        raise RunError(f"an rppd of {ohms:.0f} ohm is shorter than 1 um")
    return length


def _split(farads):
    """Units and side of the plates of one capacitor: one plate up to 3 pF, else plates of about 1.3 pF."""
    units = max(1, math.ceil(farads / 1.35e-12)) if farads > 3e-12 else 1
    return units, cmim_side(farads, units)


def schematic(knobs, text=None):
    """The attempt-4 schematic with the knobs applied."""
    check(knobs)
    text = SCHEMATIC.read_text() if text is None else text
    top = knobs.follow * knobs.follow_pf * 1e-12
    bottom = (1 - knobs.follow) * knobs.follow_pf * 1e-12
    if top < cmim_farads(CMIM_SIDE_UM[0]):
        raise RunError(f"a follower of {knobs.follow} over {knobs.follow_pf} pF is below the smallest cap_cmim")
    side = cmim_side(top)
    bottom_units, bottom_side = _split(bottom)
    centre_units, centre_side = _split(knobs.centre_pf * 1e-12)
    stage3 = max(1, round(knobs.stage4_n * STAGE3_OF_STAGE4))
    sizes = {"XMcs": {"m": knobs.lv_m}, "XMcg1": {"m": knobs.cg1_m}, "XMcg2": {"m": knobs.cg2_m},
             "XCft": {"w": f"{side:g}u", "l": f"{side:g}u"},
             "XCfb": {"w": f"{bottom_side:g}u", "l": f"{bottom_side:g}u", "m": bottom_units},
             "XCct": {"w": f"{centre_side:g}u", "l": f"{centre_side:g}u", "m": centre_units},
             "XRg1a": {"l": f"{rppd_length((1 - knobs.g1_ratio) * G1_DIVIDER_OHM):g}u"},
             "XRg1b": {"l": f"{rppd_length(knobs.g1_ratio * G1_DIVIDER_OHM):g}u"},
             "XMn4": {"m": knobs.stage4_n}, "XMp4": {"m": round(knobs.stage4_n * STAGE4_PN)},
             "XMn3": {"m": stage3}, "XMp3": {"m": round(stage3 * STAGE3_PN)},
             "XMe3": {"m": round(stage3 * FOOTER_OF_STAGE3)}, "XRen": {"l": f"{knobs.en_um:g}u"}}
    return design.apply(text, sizes)


def deck(knobs, text, area_per_um):
    """An attempt-4 bench with the knobs' bias, secondary and isolation junctions."""
    check(knobs)
    text, count = re.subn(r"vcas_nom=\S+ c_sec=\S+", f"vcas_nom={knobs.vcas:g} c_sec={knobs.c_sec_pf:g}p", text)
    if count != 1:
        raise RunError("the bench has no single vcas_nom and c_sec")
    sides = {stem: f"{well_side(m * FINGERS * FINGER_UM, area_per_um):.2f}u"
             for stem, m in (("Xiso1", knobs.cg1_m), ("Xiso2", knobs.cg2_m))}
    return design.apply(text, {stem: {"w": side, "l": side} for stem, side in sides.items()})


# figures
def combine(runs, limits):
    """The worst figures of several steady runs: least power and efficiencies, slowest edge, duty
    farthest from 50 %, highest peak of each pair and of the wells over their n-sides."""
    if not runs:
        raise RunError("no runs to combine")
    worst = {key: min(run[key] for run in runs) for key in ("pout_dbm", "drain_eff_pct", "pae_pct")}
    for key in ("edge_ps", "well_over_nside_v", *limits):
        worst[key] = max(run[key] for run in runs)
    for key in ("duty_p_pct", "duty_n_pct"):
        worst[key] = max((run[key] for run in runs), key=lambda value: abs(value - 50.0))
    return worst


def score(worst, limits):
    """(misses, drain efficiency), larger is better: the design targets' misses first, each peak
    counting PEAK_WEIGHT misses for each volt above its limit less the margin."""
    misses = max(0.0, TARGETS["pout_dbm"] - worst["pout_dbm"])
    misses += max(0.0, TARGETS["drain_eff_pct"] - worst["drain_eff_pct"])
    misses += max(0.0, TARGETS["pae_pct"] - worst["pae_pct"])
    misses += max(0.0, worst["edge_ps"] - TARGETS["edge_ps"]) / 5
    for key in ("duty_p_pct", "duty_n_pct"):
        misses += max(0.0, TARGETS["duty_low"] - worst[key], worst[key] - TARGETS["duty_high"])
    for key, limit in limits.items():
        misses += PEAK_WEIGHT * max(0.0, worst[key] - (limit - TARGETS["peak_margin_v"]))
    misses += PEAK_WEIGHT * max(0.0, worst["well_over_nside_v"] - WELL_FORWARD_V)
    return (-round(misses, 3), worst["drain_eff_pct"])


def lv_limits():
    """The specification's limits of the lv pairs, the only pairs this stack has devices for."""
    return {name: limit for name, limit in bench.peak_limits().items() if name.endswith("_lv_peak_v")}


# runs
def simulate(folder, knobs, corner, k_half, models, area_per_um, bench_file=STEADY):
    folder = Path(folder)
    cells = schematic(knobs)
    text = deck(knobs, Path(bench_file).read_text(), area_per_um)
    if bench_file == GATE:
        return bench.gate(folder, cells, text, corner, k_half, models)
    figures = bench.simulate(folder, cells, text, corner, k_half, models)
    (folder / "steady.raw").unlink(missing_ok=True)
    if not figures["idle_ma"] <= IDLE_MA:
        raise RunError(f"the stage draws {figures['idle_ma']:.3g} mA before any drive, above {IDLE_MA} mA: "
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


def draw(generator, center, scale):
    """Knobs near `center`: each moved by a normal step of `scale` times its range, kept inside."""
    values = asdict(center)
    for item in fields(Knobs):
        low, high = RANGES[item.name]
        moved = min(high, max(low, values[item.name] + generator.gauss(0.0, scale * (high - low))))
        values[item.name] = round(moved) if isinstance(low, int) else round(moved, 3)
    return Knobs(**values)


def search(start, points, rounds, seed, jobs, work, log=print):
    """Points drawn about `start`, then `rounds` rounds of ROUND_POINTS steps about the best so far;
    the best (knobs, worst figures) and every result."""
    check(start)
    table = bench.corners()
    models = bench.models_folder()
    area = array_area_per_um("sg13_lv_nmos")
    limits = lv_limits()
    generator = random.Random(seed)
    results = []

    def evaluate(candidates, pool):
        arguments = [(Path(work) / f"point_{len(results) + index:03d}", knobs, table, models, area)
                     for index, knobs in enumerate(candidates)]
        for knobs, runs, error in pool.map(_point_job, arguments):
            if error:
                log(f"  point failed: {error}")
                continue
            worst = combine(runs, limits)
            results.append((knobs, worst))
            log(f"  point {len(results) - 1:3d}: drain efficiency {worst['drain_eff_pct']:5.1f} %, "
                f"PAE {worst['pae_pct']:5.1f} %, {worst['pout_dbm']:5.2f} dBm, "
                f"vds_lv {worst['vds_lv_peak_v']:.3f} V, vgd_lv {worst['vgd_lv_peak_v']:.3f} V, "
                f"score {score(worst, limits)[0]:.2f}")

    with ProcessPoolExecutor(jobs) as pool:
        evaluate([start] + [draw(generator, start, 0.15) for _ in range(points)], pool)
        for _ in range(rounds):
            if not results:
                break
            best = max(results, key=lambda item: score(item[1], limits))[0]
            evaluate([draw(generator, best, 0.05) for _ in range(ROUND_POINTS)], pool)
    if not results:
        raise RunError(f"none of the {points} points gave figures")
    return max(results, key=lambda item: score(item[1], limits)), results


def _confirm_job(arguments):
    return bench.job(arguments, simulate)


def confirm(knobs, jobs, work, k_halves=(-0.2, 0.0, 0.6), log=print):
    """The knobs in the steady bench at every corner and k_half, and in the gate bench at every
    corner with k_half 0: figures by (bench, corner, k_half)."""
    table = bench.corners()
    models = bench.models_folder()
    area = array_area_per_um("sg13_lv_nmos")
    keys = [("steady", name, k_half) for name in table for k_half in k_halves]
    keys += [("gate", name, 0.0) for name in table]
    arguments = [(Path(work) / f"confirm_{kind}_{name}_{k_half:+.1f}", knobs, table[name], k_half, models, area,
                  STEADY if kind == "steady" else GATE) for kind, name, k_half in keys]
    return bench.run_all(_confirm_job, keys, arguments, jobs,
                         lambda key: f"{key[0]} run at {key[1]}, k_half {key[2]}",
                         lambda key, figures: log(f"  {key[0]:6s} {key[1]:13s} k_half {key[2]:+.1f}: "
                                                  + ", ".join(f"{name} {value:.4g}"
                                                              for name, value in figures.items())))


# record
def write(path, knobs, found, command):
    """design/row6/attempt4.toml: the knobs and the figures of every confirming run."""
    lines = ["# Row 6 attempt 4, generated by gwatta.studies.attempt4. Do not edit it by hand.",
             f"# Command: {command}",
             "# Figures of design/row6/attempt4.spice in its steady bench at every corner and k_half,",
             "# and in its gate bench at k_half 0, each over the whole run.", "", "[knobs]"]
    lines += [f"{key} = {value!r}" for key, value in asdict(knobs).items()]
    for (kind, corner, k_half), figures in found.items():
        lines += ["", f"[[{kind}]]", f'corner = "{corner}"', f"k_half = {k_half}"]
        lines += [f"{key} = {value:.6g}" for key, value in figures.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def load(path):
    """Knobs of an attempt-4 record."""
    try:
        values = tomllib.loads(Path(path).read_text())["knobs"]
        knobs = Knobs(**values)
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise RunError(f"cannot read the knobs of {path}: {error}") from error
    check(knobs)
    return knobs


def apply(knobs, area_per_um=None):
    """Write the knobs into design/row6/attempt4.spice and both of its benches."""
    area = array_area_per_um("sg13_lv_nmos") if area_per_um is None else area_per_um
    SCHEMATIC.write_text(schematic(knobs))
    for path in (STEADY, GATE):
        path.write_text(deck(knobs, path.read_text(), area))


def run(points, rounds, seed, jobs, work, output, command, start=None, log=print):
    """Search, confirm the best at every corner, write the record and the schematic."""
    (best, worst), _ = search(start or Knobs(), points, rounds, seed, jobs, work, log)
    log("best: " + ", ".join(f"{key} {value}" for key, value in asdict(best).items()))
    found = confirm(best, jobs, Path(work) / "confirm", log=log)
    write(output, best, found, command)
    apply(best)
    log(f"attempt4: wrote {output}, {SCHEMATIC.relative_to(ROOT)} and its benches")
    return best, found
