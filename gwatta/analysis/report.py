# Analysis report

import math
import subprocess
from pathlib import Path

from gwatta.analysis import closed_form, operating
from gwatta.analysis.budget import bond_resistance
from gwatta.analysis.stage import SingleEnded, solve, tune
from gwatta.analysis.transformer import Transformer

FREQUENCY = 1.8e9
FEED = 1e-9
INSTANCE_UM = 40.0   # four 10 um fingers
BARE_POINTS = (10.0, 15.45, 17.8, 22.07, 30.0)
TUNINGS = ((None, "none"), (0.7, "0.7 wL_T2"), (1.0, "resonant"))


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def _commit(root):
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "gwatta", "design", "benches", "signoff"],
                               cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git work tree)"
    return f"{head} with uncommitted changes under gwatta, design, benches or signoff" if dirty else head


def closed_form_section():
    say = []
    choke = closed_form.finite_feed(0.01)[0]
    edge_ratio, edge_q = closed_form.family_edge()
    parallel = closed_form.at_resistance(2 * math.pi * FREQUENCY * FEED / closed_form.PARALLEL_L, FREQUENCY, FEED)[0]
    say.append("## Closed forms\n")
    say.append("These hold under the sinusoidal-current assumption of the thesis (a high-Q resonator in the load "
               "branch). The family column is computed from eq. 4.10 and the two switching conditions, at "
               "q = 0.01 for the RF choke and at zero excess reactance for the parallel circuit.\n")
    rows = [
        ["RF choke, R P / VDD^2 (eq. 2.16)", closed_form.RF_CHOKE_R, f"{choke.k_power:.4f}"],
        ["RF choke, X / R (eq. 2.17)", closed_form.RF_CHOKE_X, f"{choke.x_over_r:.4f}"],
        ["RF choke, w C R (eq. 2.18)", closed_form.RF_CHOKE_C, f"{choke.omega_c_r:.4f}"],
        ["RF choke, peak / VDD (eqs. 2.14, 2.15)", closed_form.RF_CHOKE_PEAK, f"{choke.peak:.4f}"],
        ["RF choke, switch loss k (eq. 4.20)", closed_form.RF_CHOKE_SWITCH_LOSS, f"{choke.switch_loss:.4f}"],
        ["parallel circuit, R P / VDD^2 (eq. 4.12)", closed_form.PARALLEL_R, f"{parallel.k_power:.4f}"],
        ["parallel circuit, w L / R (eq. 4.13)", closed_form.PARALLEL_L, f"{parallel.omega_l_over_r:.4f}"],
        ["parallel circuit, w C R (eq. 4.14)", closed_form.PARALLEL_C, f"{parallel.omega_c_r:.4f}"],
        ["parallel circuit, switch loss k (eq. 4.19)", closed_form.PARALLEL_SWITCH_LOSS, f"{parallel.switch_loss:.4f}"],
        ["parallel circuit, feed loss k (eq. 4.21)", closed_form.PARALLEL_FEED_LOSS, f"{parallel.feed_loss:.4f}"],
    ]
    say.append(_table(["Figure", "Thesis", "Family"], rows) + "\n")
    say.append(f"The finite-feed family ends at w L / R = {edge_ratio:.4f} (q = {edge_q:.4f}). With a 1 nH feed at "
               f"1.8 GHz no optimum exists above R = {closed_form.edge_resistance(FREQUENCY, FEED):.2f} ohm. Below "
               "that edge each R has two optima, one on each side of the edge's q.\n")
    return "\n".join(say)


def transformer_section():
    say = ["## Transformer\n"]
    rows = []
    for fraction, name in TUNINGS:
        for k_half in (-0.2, 0.0, 0.6):
            t = Transformer(k_half=k_half)
            x = t.secondary_reactance(fraction)
            z = t.z_half(x)
            rows.append([name, f"{k_half:+.1f}", f"{z.real:.2f} {z.imag:+.2f}j", f"{100 * t.efficiency(x):.1f}",
                         f"{t.l_half * 1e9:.3f}", f"{t.k_half_secondary:.3f}"])
    say.append("Per half, to the primary centre (eqs. 4.16 to 4.18 with a secondary series reactance), and the "
               "transformer efficiency of eq. 4.25. The differential impedance does not depend on k_half.\n")
    say.append(_table(["Secondary tuning", "k_half", "Z_TIN per half (ohm)", "Efficiency (%)", "L_half (nH)",
                       "k half-secondary"], rows) + "\n")
    t = Transformer()
    say.append(f"The tuned maximum (eqs. 4.27 to 4.29) is {100 * t.maximum_efficiency():.1f} % at "
               f"L_T1 = {t.optimum_primary() * 1e9:.2f} nH, with C_S = {t.resonant_capacitance() * 1e12:.3f} pF. "
               f"The bond wire's r_L = w L / Q is {bond_resistance(FEED, 50, FREQUENCY):.4f} ohm.\n")
    return "\n".join(say)


def bare_section():
    say = ["## Bare R + jX load\n"]
    say.append("The exact solver with a 1 nH feed (r_L of the bond wire), a 0.01 ohm switch and a load of R and X as "
               "real elements behind a 1 uF DC block, tuned for zero voltage and slope at closing, next to the "
               "closed form at the same R. The last column places the closed-form C and X into the exact network "
               "and gives its drain voltage at closing.\n")
    rows = []
    for r in BARE_POINTS:
        points = closed_form.at_resistance(r, FREQUENCY, FEED)
        starts = [{"c_shunt": p.scaled(1.5, FREQUENCY, FEED)["c"], "x": p.scaled(1.5, FREQUENCY, FEED)["x"]}
                  for p in points]
        starts += [{"c_shunt": c * 1e-12, "x": x} for c in (1, 3, 6) for x in (-20, -5, 5, 10)]
        tuning = tune(SingleEnded(r=r, x=0.0, c_shunt=1e-12, r_on=0.01), (("c_shunt", "log"), ("x", "linear")),
                      starts, prefer=lambda result: result.p_out)
        closed = points[0].scaled(1.5, FREQUENCY, FEED) if points else None
        placed = (solve(SingleEnded(r=r, x=closed["x"], c_shunt=closed["c"], r_on=0.01)).v_close / 1.5
                  if closed else None)
        for number, result in enumerate(sorted(tuning.found, key=lambda x: -x.p_out), 1):
            rows.append([f"{r:g}", number, f"{result.stage.c_shunt * 1e12:.3f}", f"{result.stage.x:+.2f}",
                         f"{result.p_out * 1e3:.1f}", f"{result.peak_ratio:.3f}",
                         f"{100 * result.harmonic_share:.1f}",
                         f"{closed['c'] * 1e12:.3f}, {closed['x']:+.2f}, {closed['power'] * 1e3:.1f}, "
                         f"{closed['peak'] / 1.5:.3f}" if closed and number == 1 else ("none" if number == 1 else ""),
                         f"{placed:.3f}" if placed is not None and number == 1 else ""])
        if not tuning.found:
            rows.append([f"{r:g}", "-", "no solution", "", "", "", "", "none" if not closed else "", ""])
    say.append(_table(["R (ohm)", "Branch", "C (pF)", "X (ohm)", "P (mW)", "Peak / VDD", "Harmonics (%)",
                       "Closed form: C, X, P, peak", "v_close / VDD, closed form placed"], rows) + "\n")
    say.append("Branches are ordered by output power. VDD is 1.5 V.\n")
    return "\n".join(say)


def candidate_section(vdd, r_on, devices):
    say = [f"## Candidates at r_on = {r_on:g} ohm per half\n"]
    header = ["Candidate", "Branch", "Kind", "Shunt (pF)", "Tuning C (pF)", "P_out (mW)", "P_out at 1.35 V (mW)",
              "P_gen per half (mW)", "I_DC per half (mA)", "Switch peak (mA)", "Peak / VDD", "Peak / VDD, k_half "
              "-0.2..0.6", "Harmonics (%)", "v_on (%)", "Drain eff. (%)", "PAE (%)", "Row 6 at 1.65 V",
              "Shunt >= stack"]
    rows, closed_rows, notes, meeting = [], [], [], []
    for candidate in operating.candidates(vdd=vdd, r_on=r_on):
        if not candidate.rows:
            rows.append([candidate.label, "-", "no solution"] + [""] * (len(header) - 3))
            notes.append(f"{candidate.label}: {candidate.route}.")
            continue
        notes.append(f"{candidate.label}: principal solution, {candidate.route}.")
        for row in candidate.rows:
            extra = [row] + (operating.sub_optimum(row) if row.branch == 1 else [])
            for item in extra:
                item.peaks_k_half = operating.k_half_peaks(item)
                f = operating.figures(item, devices)
                rows.append([candidate.label if item is extra[0] and row.branch == 1 else "", row.branch, item.kind,
                             f"{f['shunt_pf']:.3f}", f"{f['tuning_pf']:.3f}", f"{f['p_out_mw']:.1f}",
                             f"{f['p_out_low_mw']:.1f}", f"{f['p_gen_half_mw']:.1f}", f"{f['idc_half_ma']:.1f}",
                             f"{f['switch_peak_ma']:.0f}", f"{f['peak_ratio']:.3f}", f"{f['peak_worst']:.3f}",
                             f"{f['harmonic_pct']:.1f}", f"{f['von_pct']:.1f}", f"{f['drain_eff_pct']:.1f}",
                             f"{f['pae_pct']:.1f}", "meets" if f["row6"] else "fails",
                             "yes" if f["shunt_ok"] else "no"])
                if f["row6"]:
                    meeting.append((candidate.label, row.branch, item.kind, f["drain_eff_pct"], f["p_out_low_mw"],
                                    f["von_pct"]))
            if row.branch == 1 and row.closed:
                c = row.closed
                coefficients = row.result.loss_coefficients
                closed_rows.append([candidate.label, f"{c['q']:.3f}", f"{c['power'] * 1e3:.1f}",
                                    f"{row.result.p_gen * 1e3:.1f}", f"{c['peak_ratio']:.3f}",
                                    f"{row.result.peak_ratio:.3f}", f"{100 * c['drain_eff']:.1f}",
                                    f"{100 * row.result.drain_eff:.1f}", f"{c['switch_loss']:.3f}",
                                    f"{coefficients['switch']:.3f}", f"{c['feed_loss']:.3f}",
                                    f"{coefficients['feed']:.3f}"])
    say.append(_table(header, rows) + "\n")
    say.append("\n".join(f"- {note}" for note in notes) + "\n")
    if meeting:
        say.append("Rows that meet row 6 at 1.65 V with this switch:\n")
        say.append("\n".join(f"- {label}, branch {branch}, {kind}: drain efficiency {eff:.1f} %, "
                             f"{p_low:.1f} mW at 1.35 V, v_on {von:.1f} %" for label, branch, kind, eff, p_low, von
                             in meeting) + "\n")
    else:
        say.append("No row meets row 6 at 1.65 V with this switch.\n")
    if closed_rows:
        say.append("Exact solution against the closed form at the same R_TIN per half (principal rows with a "
                   "closed-form point). Powers are for both halves, k is the loss coefficient of P = k r / R P_gen "
                   "per half.\n")
        say.append(_table(["Candidate", "q", "Closed P_gen (mW)", "Exact P_gen (mW)", "Closed peak / VDD",
                           "Exact peak / VDD", "Closed drain eff. (%)", "Exact drain eff. (%)",
                           "Closed switch k", "Exact switch k", "Closed feed k", "Exact feed k"], closed_rows) + "\n")
    return "\n".join(say)


def devices_section(devices):
    instances = operating.CHOSEN_INSTANCES
    rows = [["lv on-resistance times width (L 0.13 um, Vgs 1.2 V), each device", f"{devices.ron_lv:g} ohm um"],
            ["XMcg1 width over XMcs width", f"{devices.cg1_ratio:.4g}"],
            ["XMcg2 width over XMcs width", f"{devices.cg2_ratio:.4g}"],
            ["stack on-resistance times XMcs width", f"{devices.stack_ron_width():.0f} ohm um"],
            ["lv gate capacitance, XMcs only", f"{devices.gate_cap * 1e15:g} fF/um"],
            ["average drain capacitance of a 1 ohm stack with its wells, 0 to 4.1 V",
             f"{devices.stack_cap * 1e12:g} pF"],
            ["driver taper, stages, drain over input capacitance", f"{devices.taper:g}, {devices.stages}, "
                                                                    f"{devices.self_load:g}"],
            ["driver supply", f"{devices.driver_vdd:g} V"],
            ["available input power", f"{devices.p_in * 1e3:g} mW"]]
    chosen = devices.on_resistance(instances["XMcs"] * INSTANCE_UM)
    sizes = "; ".join(f"{r_on:g} ohm needs " + ", ".join(f"{width:.0f}" for width in devices.widths(r_on)) + " um"
                      for r_on in (1.0, 2.0))
    return "\n".join([
        "## Device inputs\n",
        "Each half switches a stack of three sg13_lv_nmos in series: XMcs on vss, under XMcg1 and XMcg2. The hand "
        "analysis gives every device of the stack the lv on-resistance, so the stack's on-resistance is the lv "
        "figure over each width, summed. The lv figure agrees with the bare lv share that the on-resistance bench "
        "of `doc/primitives.md` measured, 0.611 ohm for 1000 um at tt. The upper widths are fixed ratios of the "
        f"XMcs width, taken from the chosen sizing of `design/pa_core.sizing.toml`: {instances['XMcs']}, "
        f"{instances['XMcg1']} and "
        f"{instances['XMcg2']} instances of four 10 um fingers a half "
        f"({', '.join(f'{count * INSTANCE_UM:.0f}' for count in instances.values())} um), which is "
        f"{chosen:.2f} ohm a half by these figures. At the same ratios, {sizes} (XMcs, XMcg1, XMcg2). "
        "The upper gates sit on their own biases rather than at 1.2 V, so for them the figure is a first "
        "estimate.\n",
        "The driver loads only the XMcs gate, because the upper gates are held by their biases. The drain "
        "capacitance is the charge that the drain of the chosen half takes from 0 to 4.1 V in half a period, with "
        "the gates of XMcg1 and XMcg2 at their tt biases and the kit's isolbox junctions of both wells, divided "
        "by 4.1 V and scaled to 1 ohm by the stack's on-resistance. It comes from one ngspice run at tt "
        "(`tests/test_analysis_spice.py`, `test_stack_drain_charge`) and leaves out the follower capacitors of "
        "the top gate.\n",
        "The predicted PAE and the stack capacitance use these figures at tt. The transistor-level sizing "
        "replaces them with kit runs at every corner. The driver power is C V^2 f of every stage of a tapered "
        "chain per half.\n",
        _table(["Figure", "Value"], rows) + "\n"])


def build(vdd=1.5, r_ons=(1.0, 2.0), devices=operating.Devices(), root=Path("."), schematic_runs=None):
    command = "gwatta analyse --report doc/analysis.md"
    if schematic_runs is not None:
        command = f"make analysis` (`make schematic`, then `{command} --schematic {schematic_runs}"
    parts = ["# Class-E hand analysis\n",
             f"Generated by `{command}`) from the source at commit {_commit(root)}. Do not edit it by hand.\n"
             if schematic_runs is not None else
             f"Generated by `{command}` from the source at commit {_commit(root)}. Do not edit it by hand.\n",
             "The stage is solved with an ideal switch of fixed on-resistance at 50 % duty and the stated output "
             f"network (1:2 transformer, L_T1 3 nH, k 0.75, Q 10, 50 ohm, 1 nH bond wires with Q 50) at "
             f"VDD = {vdd:g} V and 1.8 GHz. The exact solver finds the periodic steady state of the whole "
             "network, so harmonic currents in the load are included. Relations are cited from High Efficiency "
             "Switching CMOS Power Amplifiers for Wireless Communications (the thesis), and PAE from Study of the "
             "Inter-Stage Capacitor Effects of a RF CMOS Power Amplifier to Enhance Its Efficiency, eq. 1.\n",
             "Row 6 is met here when the drain peak over VDD, at the worst k_half, times 1.65 V stays within the "
             f"{operating.STACK_LIMIT:g} V of the stack's three lv devices, 1.5 V of Vds each. An ideal switch "
             "scales every voltage and current with VDD, so output power at 1.35 V is the 1.5 V figure times "
             "(1.35/1.5)^2. `Shunt >= stack` tells whether the shunt capacitance that the solution needs can hold "
             "the stack's own drain capacitance.\n",
             closed_form_section(), transformer_section(), bare_section()]
    for r_on in r_ons:
        parts.append(candidate_section(vdd, r_on, devices))
    parts.append(devices_section(devices))
    if schematic_runs is not None:
        from gwatta.analysis import schematic
        parts.append(schematic.section(schematic_runs, root / "signoff" / "pa_core.limits.toml",
                                       schematic.sizing_section(root / "design" / "pa_core.sizing.toml")))
    parts.append("## Not covered here\n\nThe ideal-switch analysis does not model the stack's inner nodes, the "
                 "driver's edges or the kit devices' nonlinear capacitance. The transistor-level runs of the "
                 "sizing and of the schematic section decide the operating point from its candidates. Neither "
                 "covers the layout's wiring, which the extracted netlist adds.\n")
    return "\n".join(parts)
