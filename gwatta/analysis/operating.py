# Operating-point candidates

import math
from dataclasses import dataclass, field, fields, replace

from gwatta.analysis import closed_form
from gwatta.analysis.budget import chain_loads, driver_power, efficiency, loss_budget
from gwatta.analysis.stage import BondWire, PushPull, solve, tune
from gwatta.analysis.transformer import Transformer

STACK_LIMIT = 4.5           # V, three lv devices of Vds 1.5 V each
HIGH_SUPPLY = 1.65          # V, fast corners with +10 % supply
LOW_SUPPLY = 1.35           # V, ss_hot_low
SHUNT_STEPS = (1.1, 1.25)   # sub-optimum shunt over the optimum
VON_TARGETS = (0.1, 0.25)   # sub-optimum drain voltage at closing over VDD
HARMONIC_RESONANCE = 0.5    # harmonic share of load power that marks a branch as resonant at a harmonic

# chosen sizing, instances of four 10 um fingers a half (design/pa_core.sizing.toml)
CHOSEN_INSTANCES = {"XMcs": 15, "XMcg1": 35, "XMcg2": 24}


@dataclass(frozen=True)
class Devices:
    """Device figures at tt that turn an on-resistance into widths and capacitances.

    Each half switches XMcs under XMcg1 and XMcg2, three sg13_lv_nmos in series, and every one
    of them takes the lv figure. The upper widths are ratios of the XMcs width. These are inputs
    of the hand analysis. The transistor-level sizing replaces them with kit runs at every corner.
    """

    ron_lv: float = 621.0        # ohm um, sg13_lv_nmos, L 0.13 um, Vgs 1.2 V
    cg1_ratio: float = CHOSEN_INSTANCES["XMcg1"] / CHOSEN_INSTANCES["XMcs"]
    cg2_ratio: float = CHOSEN_INSTANCES["XMcg2"] / CHOSEN_INSTANCES["XMcs"]
    gate_cap: float = 1.6e-15    # F/um of XMcs width
    stack_cap: float = 4.01e-12  # F, drain charge of the chosen stack from 0 to 4.1 V over 4.1 V, at 1 ohm
    taper: float = 3.0
    stages: int = 3
    self_load: float = 0.5
    driver_vdd: float = 1.2
    p_in: float = 1e-3           # W, available power of the source

    def __post_init__(self):
        for item in fields(self):
            if item.name != "self_load":
                closed_form.positive(item.name, getattr(self, item.name))
        chain_loads(1.0, self.taper, self.stages, self.self_load)

    def stack_ron_width(self):
        """On-resistance of the stack times the XMcs width, in ohm um."""
        return self.ron_lv * (1 + 1 / self.cg1_ratio + 1 / self.cg2_ratio)

    def widths(self, r_on):
        """Widths of XMcs, XMcg1 and XMcg2 in um for a stack of r_on."""
        common = self.stack_ron_width() / closed_form.positive("r_on", r_on)
        return common, self.cg1_ratio * common, self.cg2_ratio * common

    def on_resistance(self, common_width):
        """On-resistance of the stack whose XMcs is common_width um wide."""
        return self.stack_ron_width() / closed_form.positive("common_width", common_width)

    def stack_capacitance(self, r_on):
        return self.stack_cap / closed_form.positive("r_on", r_on)

    def driver_power(self, r_on, frequency, halves=2):
        loads = chain_loads(self.gate_cap * self.widths(r_on)[0], self.taper, self.stages, self.self_load)
        return halves * driver_power(loads, self.driver_vdd, frequency)


@dataclass
class Row:
    """One solution of one candidate."""

    label: str
    branch: int
    result: object
    tuning_value: float
    kind: str
    closed: dict | None = None
    peaks_k_half: dict = field(default_factory=dict)


@dataclass
class Candidate:
    """One feed and tuning; rows[0] is its principal solution, the highest drain efficiency."""

    label: str
    feed: str
    tuning: str
    knob: str
    route: str
    rows: list


def _efficiency(result):
    return result.drain_eff


def _transformer_starts(z_half, frequency, vdd, feed):
    """Closed-form seeds for (shunt, series capacitor) at the load z_half."""
    omega = 2 * math.pi * frequency
    seeds = []
    for point in closed_form.at_resistance(z_half.real, frequency, feed):
        scaled = point.scaled(vdd, frequency, feed)
        series = scaled["x"] - z_half.imag
        if series < 0:
            seeds.append({"c_shunt": scaled["c"], "c_series": -1 / (omega * series)})
    return seeds


def _grid(first, second, first_values, second_values):
    return [{first: a * 1e-12, second: b * 1e-12} for a in first_values for b in second_values]


def _closed_for(z_half, frequency, vdd, feed):
    points = closed_form.at_resistance(z_half.real, frequency, feed)
    return points[0] if points else None


def candidates(vdd=1.5, r_on=1.0, k_half=0.0, transformer=None):
    """Every feed and tuning of the stated network, tuned to the class-E conditions."""
    transformer = transformer or Transformer(k_half=k_half)
    frequency = transformer.frequency
    omega = transformer.omega
    bond = BondWire()
    out = []

    # drain feed, secondary fixed, series capacitors tuned
    for fraction, name in ((None, "none"), (0.7, "0.7 wL_T2"), (1.0, "resonant")):
        x_secondary = transformer.secondary_reactance(fraction)
        c_secondary = None if fraction is None else -1 / (omega * x_secondary)
        z_half = transformer.z_half(x_secondary)
        stage = PushPull(c_shunt=1e-12, c_series=1e-12, c_secondary=c_secondary, vdd=vdd, r_on=r_on,
                         transformer=transformer, bond=bond)
        starts = _transformer_starts(z_half, frequency, vdd, bond.inductance)
        starts += _grid("c_shunt", "c_series", (0.7, 2, 5), (2, 5, 12, 30))
        tuning = tune(stage, (("c_shunt", "log"), ("c_series", "log")), starts, prefer=_efficiency)
        closed = _closed_for(z_half, frequency, vdd, bond.inductance)
        out.append(_candidate(f"drain feed, secondary {name}, series C", "drain", f"secondary {name}",
                              "c_series", tuning, closed, z_half, vdd))

    # drain feed, no series capacitor, secondary tuned
    z_open = transformer.z_half(0.0)
    stage = PushPull(c_shunt=1e-12, c_secondary=1e-12, vdd=vdd, r_on=r_on, transformer=transformer, bond=bond)
    starts = _grid("c_shunt", "c_secondary", (0.7, 2, 5), (0.6, 0.8, 1.2, 2, 4))
    tuning = tune(stage, (("c_shunt", "log"), ("c_secondary", "log")), starts, prefer=_efficiency)
    out.append(_candidate("drain feed, secondary C tuned", "drain", "secondary tuned", "c_secondary", tuning,
                          None, z_open, vdd))

    # centre-tap feed, secondary tuned
    for c_centre in (0.0, 0.55e-12):
        stage = PushPull(c_shunt=1e-12, feed="centre", c_secondary=1e-12, c_centre=c_centre, vdd=vdd, r_on=r_on,
                         transformer=transformer, bond=bond)
        starts = _grid("c_shunt", "c_secondary", (0.5, 1.5, 4), (0.5, 0.8, 1.5, 3))
        tuning = tune(stage, (("c_shunt", "log"), ("c_secondary", "log")), starts, prefer=_efficiency)
        tap = "no tap capacitor" if not c_centre else f"{c_centre * 1e12:.2f} pF tap capacitor"
        out.append(_candidate(f"centre-tap feed, {tap}, secondary C tuned", "centre", "secondary tuned",
                              "c_secondary", tuning, None, None, vdd))
    return out


def _candidate(label, feed, tuning_name, knob, tuning, closed, z_half, vdd):
    ordered = sorted(tuning.found, key=lambda result: result is not tuning.chosen)
    rows = [Row(label=label, branch=number, result=result, tuning_value=getattr(result.stage, knob),
                kind="optimum" if result.harmonic_share < HARMONIC_RESONANCE else "optimum, harmonic resonance",
                closed=_closed_figures(closed, z_half, result, vdd))
            for number, result in enumerate(ordered, 1)]
    return Candidate(label=label, feed=feed, tuning=tuning_name, knob=knob, route=tuning.route, rows=rows)


def _closed_figures(point, z_half, result, vdd):
    """Closed-form power, peak and drain efficiency for the same load, where the family has a point."""
    if point is None or z_half is None:
        return None
    stage = result.stage
    t = stage.transformer
    scaled = point.scaled(vdd, t.frequency, stage.bond.inductance)
    x_secondary = 0.0 if stage.c_secondary is None else -1 / (t.omega * stage.c_secondary)
    budget = loss_budget(scaled["power"], z_half.real, stage.r_on, stage.bond.resistance(t.frequency), t,
                         x_secondary=x_secondary, switch_loss=point.switch_loss, feed_loss=point.feed_loss)
    return {"q": point.q, "power": 2 * scaled["power"], "peak_ratio": point.peak, "c": scaled["c"],
            "drain_eff": budget["drain_eff"], "switch_loss": point.switch_loss, "feed_loss": point.feed_loss,
            "idc": scaled["idc"]}


def sub_optimum(row, steps=SHUNT_STEPS, targets=VON_TARGETS):
    """Sub-optimum rows of a principal solution.

    More shunt capacitance by each of `steps` with the tuning capacitor retuned for zero
    slope alone, and a drain voltage at closing of each of `targets` (over VDD) with zero
    slope, both capacitors retuned.
    """
    out = []
    stage = row.result.stage
    knob = "c_series" if stage.c_series is not None else "c_secondary"
    value = getattr(stage, knob)
    for step in steps:
        trial = replace(stage, c_shunt=stage.c_shunt * step)
        tuning = tune(trial, ((knob, "log"),), [{knob: value * s} for s in (1.0, 0.7, 1.4, 0.5, 2.0)],
                      conditions=("slope",))
        if tuning.ok:
            result = tuning.chosen
            out.append(Row(label=row.label, branch=row.branch, result=result,
                           tuning_value=getattr(result.stage, knob), kind=f"shunt x{step:g}, zero slope"))
    for target in targets:
        starts = [{"c_shunt": stage.c_shunt * a, knob: value * b} for a in (1.0, 1.2, 0.85) for b in (1.0, 0.7, 1.3)]
        tuning = tune(stage, (("c_shunt", "log"), (knob, "log")), starts, targets=(target, 0.0))
        if tuning.ok:
            result = tuning.chosen
            out.append(Row(label=row.label, branch=row.branch, result=result,
                           tuning_value=getattr(result.stage, knob), kind=f"v_on {100 * target:g} %, zero slope"))
    return out


def k_half_peaks(row, values=(-0.2, 0.0, 0.6)):
    """Drain peak over VDD with the same capacitors at each k_half."""
    stage = row.result.stage
    peaks = {}
    for k_half in values:
        changed = replace(stage, transformer=replace(stage.transformer, k_half=k_half))
        peaks[k_half] = solve(changed).peak_ratio
    return peaks


def figures(row, devices=Devices()):
    """Predicted figures of one row for the report."""
    result = row.result
    stage = result.stage
    p_driver = devices.driver_power(stage.r_on, stage.frequency)
    budget = efficiency(p_out=result.p_out, p_in=devices.p_in, pdc_driver=p_driver, pdc_stage=result.p_dc)
    worst = max(row.peaks_k_half.values()) if row.peaks_k_half else result.peak_ratio
    return {
        "shunt_pf": stage.c_shunt * 1e12,
        "tuning_pf": row.tuning_value * 1e12,
        "p_out_mw": result.p_out * 1e3,
        "p_out_low_mw": result.p_out * (LOW_SUPPLY / stage.vdd) ** 2 * 1e3,
        "p_gen_half_mw": result.p_gen / 2 * 1e3,
        "idc_half_ma": result.idc_half * 1e3,
        "switch_peak_ma": result.switch_peak * 1e3,
        "peak_ratio": result.peak_ratio,
        "peak_worst": worst,
        "harmonic_pct": 100 * result.harmonic_share,
        "von_pct": result.von_pct,
        "drain_eff_pct": 100 * budget.drain_eff,
        "pae_pct": 100 * budget.pae,
        "p_driver_mw": p_driver * 1e3,
        "stack_pf": devices.stack_capacitance(stage.r_on) * 1e12,
        "row6": worst * HIGH_SUPPLY <= STACK_LIMIT,
        "shunt_ok": stage.c_shunt >= devices.stack_capacitance(stage.r_on),
    }
