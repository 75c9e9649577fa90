# Hand analysis

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from gwatta import cli
from gwatta.analysis import closed_form as cf
from gwatta.analysis import operating, report
from gwatta.analysis.budget import bond_resistance, chain_loads, driver_power, efficiency, loss_budget
from gwatta.analysis.closed_form import AnalysisError
from gwatta.analysis.network import Network
from gwatta.analysis.periodic import Solution, schedule
from gwatta.analysis.stage import PushPull, SingleEnded, solve, tune
from gwatta.analysis.transformer import Transformer

ROOT = Path(__file__).resolve().parent.parent
F = 1.8e9
W = 2 * math.pi * F


def near(value, expected, relative):
    return abs(value - expected) <= relative * abs(expected)


# closed forms by hand
def test_rf_choke_by_hand():
    # 100 mW at 1.5 V: R = 0.5768 * 2.25 / 0.1 = 12.978 ohm
    d = cf.rf_choke(1.5, 0.1, F)
    print(d)
    assert near(d["r"], 12.978, 1e-4)
    assert near(d["l_excess"], 1.1525 * 12.978 / W, 1e-4)
    assert near(d["c"], 0.1836 / (W * 12.978), 1e-4)
    assert near(d["phase_deg"], -32.48, 1e-3)
    assert near(d["peak"], 3.562 * 1.5, 1e-4)


def test_parallel_circuit_by_hand():
    # 100 mW at 1.5 V: R = 1.365 * 2.25 / 0.1 = 30.71 ohm
    d = cf.parallel_circuit(1.5, 0.1, F)
    print(d)
    assert near(d["r"], 30.7125, 1e-4)
    assert near(d["l"], 0.732 * 30.7125 / W, 1e-4)
    assert near(d["c"], 0.685 / (W * 30.7125), 1e-4)


def test_family_reaches_the_rf_choke_form():
    point = cf.finite_feed(0.01)[0]
    print(point)
    assert near(point.k_power, cf.RF_CHOKE_R, 2e-3)
    assert near(point.x_over_r, cf.RF_CHOKE_X, 2e-3)
    assert near(point.omega_c_r, cf.RF_CHOKE_C, 2e-3)
    assert near(point.peak, cf.RF_CHOKE_PEAK, 2e-3)
    assert near(point.switch_loss, cf.RF_CHOKE_SWITCH_LOSS, 2e-3)
    assert near(180 - point.phase_deg, -cf.RF_CHOKE_PHASE_DEG, 2e-3)


def test_family_reaches_the_parallel_circuit():
    r = W * 1e-9 / cf.PARALLEL_L
    point = cf.at_resistance(r, F, 1e-9)[0]
    print(point)
    assert abs(point.x_over_r) < 5e-3
    assert near(point.k_power, cf.PARALLEL_R, 3e-3)
    assert near(point.omega_c_r, cf.PARALLEL_C, 3e-3)
    assert near(point.switch_loss, cf.PARALLEL_SWITCH_LOSS, 3e-3)
    assert near(point.feed_loss, cf.PARALLEL_FEED_LOSS, 3e-3)


def test_family_edge_with_one_nanohenry():
    edge = cf.edge_resistance(F, 1e-9)
    ratio, q = cf.family_edge()
    print(f"edge {edge:.3f} ohm, w L / R {ratio:.4f}, q {q:.4f}")
    assert 17.6 < edge < 18.0
    assert 1.5 < q < 1.56
    assert len(cf.at_resistance(edge - 0.05, F, 1e-9)) == 2
    assert cf.at_resistance(edge + 0.05, F, 1e-9) == []
    assert cf.at_resistance(22.07, F, 1e-9) == []


def test_family_branches_in_both_orders():
    low, high = cf.at_resistance(16.1, F, 1e-9)
    print(low.q, high.q)
    assert low.q < 1.532 < high.q
    assert near(low.omega_l_over_r, high.omega_l_over_r, 1e-6)


@pytest.mark.parametrize("call", [
    lambda: cf.finite_feed(1.0),
    lambda: cf.finite_feed(0.0),
    lambda: cf.finite_feed("abc"),
    lambda: cf.rf_choke(1.5, -0.1, F),
    lambda: cf.rf_choke(1.5, float("nan"), F),
    lambda: cf.at_resistance(0, F, 1e-9),
    lambda: cf.parallel_circuit(None, 0.1, F),
])
def test_closed_forms_refuse_bad_input(call):
    with pytest.raises(AnalysisError):
        call()


# transformer
@pytest.mark.parametrize("fraction, z, eta", [
    (None, complex(5.36, 9.14), 53.8),
    (0.7, complex(16.1, 7.7), 70.4),
    (1.0, complex(22.07, 16.96), 72.6),
])
def test_transformer_table(fraction, z, eta):
    for k_half in (-0.2, 0.0, 0.6):
        t = Transformer(k_half=k_half)
        x = t.secondary_reactance(fraction)
        half = t.z_half(x)
        print(fraction, k_half, half, t.efficiency(x))
        assert near(half.real, z.real, 5e-3) and near(half.imag, z.imag, 5e-3)
        assert abs(100 * t.efficiency(x) - eta) < 0.1


def test_thesis_forms_match_the_general_form():
    t = Transformer()
    assert abs(t.thesis_z_in() - t.z_in()) < 1e-9 * abs(t.z_in())
    assert near(t.thesis_efficiency(), t.efficiency(), 1e-9)
    # eq. 4.15 gives n times the secondary loop current
    secondary = complex(t.r_secondary + t.r_load, W * t.l_secondary)
    assert abs(t.thesis_current_ratio() - t.n * 1j * W * t.mutual / secondary) < 1e-12


def test_tuned_maximum():
    t = Transformer()
    print(t.maximum_efficiency(), t.optimum_primary())
    assert abs(100 * t.maximum_efficiency() - 76.7) < 0.05
    assert near(t.optimum_primary(), 1.46e-9, 5e-3)
    assert near(t.resonant_capacitance(), 1 / (W * W * 12e-9), 1e-12)
    losses = t.tuned_losses(r_ds=1.0, r_l=0.2)
    assert near(1 / (1 + losses["primary"] + losses["secondary"]), t.maximum_efficiency(), 1e-9)


def test_resonant_secondary_at_the_optimum_primary_reaches_the_maximum():
    t = Transformer(l_primary=Transformer().optimum_primary(), l_secondary=4 * Transformer().optimum_primary())
    # Q held: the series resistances follow the inductances
    assert near(t.efficiency(t.secondary_reactance(1.0)), t.maximum_efficiency(), 0.05)


@pytest.mark.parametrize("change", [{"k": 1.0}, {"k": 1.0001}, {"k": 0.0}, {"q_primary": 0.0}, {"q_secondary": -1},
                                    {"k_half": 1.0}, {"k_half": -1.0}, {"r_load": "fifty"}])
def test_transformer_refuses_values_past_its_limits(change):
    with pytest.raises(AnalysisError):
        Transformer(**change)


def test_transformer_just_inside_its_limits():
    Transformer(k=0.9999)
    Transformer(q_primary=1e-3)


# budget
def test_bond_resistance_by_hand():
    assert near(bond_resistance(1e-9, 50, F), W * 1e-9 / 50, 1e-12)
    assert abs(bond_resistance(1e-9, 50, F) - 0.2262) < 1e-4
    with pytest.raises(AnalysisError):
        bond_resistance(1e-9, 0, F)


def test_loss_budget_by_hand():
    t = Transformer()
    budget = loss_budget(0.1, 10.0, 1.0, 0.2262, t)
    shares = t.losses()
    print(budget)
    assert near(budget["losses"]["switch"], 3.138 * 1.0 / 10 * 0.1, 1e-9)
    assert near(budget["losses"]["feed"], 3.365 * 0.2262 / 10 * 0.1, 1e-9)
    assert near(budget["p_load"], shares["load"] * 0.1, 1e-9)
    assert near(budget["drain_eff"], budget["p_load"] / budget["p_dc"], 1e-12)
    choke = loss_budget(0.1, 10.0, 1.0, 0.2262, t, switch_loss=cf.RF_CHOKE_SWITCH_LOSS)
    assert choke["drain_eff"] > budget["drain_eff"]


def test_driver_power_by_hand():
    assert near(driver_power([1e-12], 1.2, F), 1e-12 * 1.44 * 1.8e9, 1e-12)
    loads = chain_loads(9e-12, 3.0, 2, 0.5)
    assert np.allclose(loads, [9e-12 + 0.5 * 3e-12, 3e-12 + 0.5 * 1e-12])
    with pytest.raises(AnalysisError):
        driver_power([], 1.2, F)
    with pytest.raises(AnalysisError):
        chain_loads(1e-12, 3.0, 0, 0.5)


def test_driver_and_stage_powers_stay_apart():
    right = efficiency(p_out=0.025, p_in=0.001, pdc_driver=0.02, pdc_stage=0.05)
    swapped = efficiency(p_out=0.025, p_in=0.001, pdc_driver=0.05, pdc_stage=0.02)
    print(right.drain_eff, right.pae, swapped.drain_eff)
    assert near(right.drain_eff, 0.5, 1e-12)
    assert near(right.pae, 0.024 / 0.07, 1e-12)
    assert not near(swapped.drain_eff, right.drain_eff, 0.1)
    with pytest.raises(TypeError):
        efficiency(0.025, 0.001, 0.02, 0.05)
    with pytest.raises(AnalysisError):
        efficiency(p_out=0.025, p_in=-0.001, pdc_driver=0.02, pdc_stage=0.05)


# switched-network engine
def small_network():
    net = Network(F, harmonics=3)
    net.branch("feed", "0", "d", r=0.2, l=1e-9, emf=1.5)
    net.capacitor("d", "0", 3e-12)
    net.branch("load", "d", "0", r=10.0, l=2e-9, c=20e-12)
    net.switch("s", "d", 0.5)
    return net


def test_moments_match_samples():
    net = small_network()
    compiled = net.compile()
    solution = Solution(compiled, schedule(F, 0.5, {"s": 0.0}))
    rows = [compiled.voltage("d"), compiled.branch_current("load"), compiled.branch_current("feed")]
    times, values = solution.samples(rows, 40000)
    for column, row in enumerate(rows):
        sampled_mean = np.trapezoid(values[:, column], times) / solution.period
        sampled_square = np.trapezoid(values[:, column] ** 2, times) / solution.period
        print(column, sampled_mean, solution.mean(row), sampled_square, solution.mean_square(row))
        assert abs(sampled_mean - solution.mean(row)) < 1e-5 * max(1.0, abs(sampled_mean))
        assert near(solution.mean_square(row), sampled_square, 1e-5)
    phasor = solution.phasor(rows[1], 1)
    sampled = 2 * np.trapezoid(values[:, 1] * np.exp(-1j * W * times), times) / solution.period
    assert abs(phasor - sampled) < 1e-5 * abs(phasor)


def test_state_is_periodic():
    compiled = small_network().compile()
    solution = Solution(compiled, schedule(F, 0.5, {"s": 0.0}))
    assert np.allclose(solution.end, solution.starts[0], atol=1e-9)


def test_schedule_of_two_switches():
    intervals = schedule(F, 0.4, {"a": 0.0, "b": 0.5})
    assert [sorted(i.on) for i in intervals] == [["a"], [], ["b"], []]
    assert near(sum(i.duration for i in intervals), 1 / F, 1e-12)
    with pytest.raises(AnalysisError):
        schedule(F, 1.0, {"a": 0.0})


@pytest.mark.parametrize("build, message", [
    (lambda n: n.couple("feed", "load", 1.0), "strictly between"),
    (lambda n: n.branch("short", "d", "0"), "neither resistance nor inductance"),
    (lambda n: n.capacitor("d", "0", -1e-12), "not negative"),
    (lambda n: n.switch("s2", "d", 0.0), "above zero"),
    (lambda n: n.branch("feed", "0", "d", r=1.0), "defined twice"),
])
def test_network_refuses_bad_elements(build, message):
    with pytest.raises(AnalysisError, match=message):
        build(small_network())


def test_switch_on_a_node_without_capacitance_fails():
    net = Network(F)
    net.branch("a", "0", "x", r=1.0, l=1e-9, emf=1.0)
    net.branch("b", "x", "0", r=1.0, l=1e-9)
    net.switch("s", "x", 1.0)
    with pytest.raises(AnalysisError, match="no capacitance"):
        net.compile()


# exact solver
def test_exact_solver_reproduces_the_rf_choke_form():
    d = cf.rf_choke(1.5, cf.RF_CHOKE_R * 2.25 / 10.0, F)
    stage = SingleEnded(r=10.0, x=d["x"], c_shunt=d["c"], feed=2000 * 10 / W, r_feed=1e-4, r_on=1e-3,
                        resonator_q=1000)
    tuning = tune(stage, (("c_shunt", "log"), ("x", "linear")), [{"c_shunt": d["c"], "x": d["x"]}])
    result = tuning.chosen
    print(tuning.route, result.stage.c_shunt / d["c"], result.stage.x / d["x"], result.p_out, result.peak_ratio)
    assert near(result.stage.c_shunt, d["c"], 5e-3)
    assert near(result.stage.x, d["x"], 5e-3)
    assert near(result.p_out, cf.RF_CHOKE_R * 2.25 / 10.0, 5e-3)
    assert near(result.peak_ratio, cf.RF_CHOKE_PEAK, 2e-3)
    assert near(result.loss_coefficients["switch"], cf.RF_CHOKE_SWITCH_LOSS, 1e-2)
    assert result.harmonic_share < 1e-3


def test_exact_solver_beyond_the_family_edge():
    # finite feed, no resonator: solutions exist above 17.9 ohm and the parallel-circuit ratio wants an inductive X
    starts = [{"c_shunt": c * 1e-12, "x": x} for c in (2, 5) for x in (0.0, 8.0)]
    above = tune(SingleEnded(r=22.07, x=0.0, c_shunt=1e-12, r_on=0.01), (("c_shunt", "log"), ("x", "linear")),
                 starts, prefer=lambda result: result.p_out)
    parallel = tune(SingleEnded(r=W * 1e-9 / 0.732, x=0.0, c_shunt=1e-12, r_on=0.01),
                    (("c_shunt", "log"), ("x", "linear")), starts, prefer=lambda result: result.p_out)
    print(above.route, parallel.route, parallel.chosen.stage.x, parallel.chosen.harmonic_share)
    assert above.ok
    assert parallel.chosen.stage.x > 0
    assert 0.15 < parallel.chosen.harmonic_share < 0.19


def test_closed_form_in_the_exact_network_loses_zero_voltage_switching():
    point = cf.at_resistance(W * 1e-9 / 0.732, F, 1e-9)[0].scaled(1.5, F, 1e-9)
    result = solve(SingleEnded(r=point["r"], x=point["x"], c_shunt=point["c"], r_on=0.01))
    print(result.v_close / 1.5)
    assert 0.7 < result.v_close / 1.5 < 0.85


def test_tuning_that_finds_nothing_says_so():
    tuning = tune(SingleEnded(r=10.0, x=0.0, c_shunt=1e-12), (("c_shunt", "log"),), [{"c_shunt": 1e-12}],
                  conditions=("voltage",), targets=(5.0,))
    assert not tuning.ok and tuning.chosen is None
    assert "none of 1 starts converged" in tuning.route


def test_tuning_lists_every_branch_and_its_route():
    starts = [{"c_shunt": c * 1e-12, "x": x} for c in (1, 3, 6) for x in (-20, 5, 10)]
    tuning = tune(SingleEnded(r=10.0, x=0.0, c_shunt=1e-12, r_on=0.01), (("c_shunt", "log"), ("x", "linear")),
                  starts, prefer=lambda result: result.p_out)
    powers = [result.p_out for result in tuning.found]
    print(tuning.route, powers)
    assert len(tuning.found) >= 2
    assert tuning.chosen.p_out == max(powers)
    assert tuning.route.startswith(f"highest of {len(tuning.found)} solutions, start ")


def test_drain_feed_does_not_depend_on_k_half():
    peaks = []
    for k_half in (-0.2, 0.6):
        result = solve(PushPull(c_shunt=4e-12, c_series=20e-12, transformer=Transformer(k_half=k_half)))
        peaks.append((result.peak, result.p_out))
    assert np.allclose(peaks[0], peaks[1], rtol=1e-9)


def test_centre_feed_depends_on_k_half():
    peaks = [solve(PushPull(c_shunt=0.9e-12, feed="centre", c_secondary=0.6e-12, c_centre=0.55e-12,
                            transformer=Transformer(k_half=k_half))).peak for k_half in (-0.2, 0.6)]
    print(peaks)
    assert not near(peaks[0], peaks[1], 1e-3)


@pytest.mark.parametrize("stage, message", [
    (PushPull(c_shunt=1e-12, feed="centre", c_series=1e-12), "no series capacitor"),
    (PushPull(c_shunt=1e-12, c_series=1e-12, c_centre=1e-12), "without a DC path"),
    (PushPull(c_shunt=1e-12, feed="tap"), "feed must be"),
    (PushPull(c_shunt=0.0), "c_shunt"),
])
def test_push_pull_refuses_bad_stages(stage, message):
    with pytest.raises(AnalysisError, match=message):
        solve(stage)


def test_power_scales_with_supply_squared():
    low = solve(PushPull(c_shunt=4e-12, c_series=20e-12, vdd=1.35))
    high = solve(PushPull(c_shunt=4e-12, c_series=20e-12, vdd=1.5))
    assert near(low.p_out / high.p_out, (1.35 / 1.5) ** 2, 1e-9)
    assert near(low.peak_ratio, high.peak_ratio, 1e-9)


# report and command line
def test_report_sections_name_their_equations():
    text = report.closed_form_section() + report.transformer_section()
    for needle in ("eq. 2.16", "eq. 4.12", "eq. 4.19", "eq. 4.25", "76.7 %", "5.36 +9.14j", "16.14 +7.71j"):
        assert needle in text, needle


def test_analyse_writes_its_report(tmp_path, capsys):
    path = tmp_path / "analysis.md"
    assert cli.main(["analyse", "--r-on", "2", "--report", str(path)]) == 0
    text = path.read_text()
    print(capsys.readouterr().out[-400:])
    assert text.startswith("# Class-E hand analysis")
    assert "Generated by `gwatta analyse --report doc/analysis.md`" in text
    assert "## Candidates at r_on = 2 ohm per half" in text


def test_analyse_refuses_a_bad_supply(capsys):
    assert cli.main(["analyse", "--vdd", "-1", "--r-on", "2"]) == 2
    assert "vdd" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        cli.main(["analyse", "--vdd", "one"])


# device figures of the stack
def test_stack_on_resistance_by_hand():
    # 600, 1400 and 960 um of lv in series: 621/600 + 621/1400 + 621/960 = 2.1254 ohm
    devices = operating.Devices()
    by_hand = 621 / 600 + 621 / 1400 + 621 / 960
    print(f"{devices.on_resistance(600):.4f} ohm against {by_hand:.4f} by hand")
    assert near(devices.on_resistance(600), by_hand, 1e-12)
    common, middle, top = devices.widths(by_hand)
    assert near(common, 600, 1e-12) and near(middle, 1400, 1e-12) and near(top, 960, 1e-12)


def test_devices_scale_with_on_resistance():
    devices = operating.Devices()
    assert near(devices.widths(1.0)[0], 621 * (1 + 15 / 35 + 15 / 24), 1e-12)
    assert near(devices.widths(2.0)[2], devices.widths(1.0)[2] / 2, 1e-12)
    assert near(devices.stack_capacitance(2.0), devices.stack_cap / 2, 1e-12)
    assert near(devices.driver_power(2.0, F), devices.driver_power(1.0, F) / 2, 1e-12)


def test_driver_loads_the_common_source_gate_only():
    # 3 stages tapered by 3 from the XMcs gate, each with half its input as its own drain
    devices = operating.Devices()
    gate = 1.6e-15 * devices.widths(1.0)[0]
    loads = [gate + 0.5 * gate / 3, gate / 3 + 0.5 * gate / 9, gate / 9 + 0.5 * gate / 27]
    assert near(devices.driver_power(1.0, F), 2 * sum(loads) * 1.2 ** 2 * F, 1e-9)


def test_device_ratios_are_those_of_the_chosen_sizing():
    knobs = tomllib.loads((ROOT / "design" / "pa_core.sizing.toml").read_text())["knobs"]
    counts = {"XMcs": knobs["lv_m"], "XMcg1": knobs["cg1_m"], "XMcg2": knobs["cg2_m"]}
    print(counts, operating.CHOSEN_INSTANCES)
    assert counts == operating.CHOSEN_INSTANCES
    devices = operating.Devices()
    assert near(devices.cg1_ratio, knobs["cg1_m"] / knobs["lv_m"], 1e-12)
    assert near(devices.cg2_ratio, knobs["cg2_m"] / knobs["lv_m"], 1e-12)


@pytest.mark.parametrize("change", [{"cg1_ratio": 0.0}, {"cg2_ratio": float("nan")}, {"ron_lv": "abc"},
                                    {"stack_cap": -4e-12}, {"gate_cap": float("inf")}])
def test_devices_refuse_bad_figures(change):
    with pytest.raises(AnalysisError, match=next(iter(change))):
        operating.Devices(**change)


@pytest.mark.parametrize("call", [lambda d: d.widths(0.0), lambda d: d.on_resistance(-600),
                                  lambda d: d.stack_capacitance(float("nan"))])
def test_devices_refuse_a_bad_size(call):
    with pytest.raises(AnalysisError):
        call(operating.Devices())


def test_a_floating_capacitor_cutset_has_no_periodic_state():
    # two series capacitors around a node without capacitance hold a charge that nothing sets
    net = Network(F)
    net.branch("feed", "0", "d", r=0.2, l=1e-9, emf=1.5)
    net.capacitor("d", "0", 3e-12)
    net.branch("first", "d", "x", r=1.0, l=1e-9, c=5e-12)
    net.branch("second", "x", "0", r=1.0, l=1e-9, c=5e-12)
    net.branch("load", "d", "0", r=10.0, l=2e-9, c=20e-12)
    net.switch("s", "d", 0.5)
    with pytest.raises(AnalysisError, match="undamped"):
        solution = Solution(net.compile(), schedule(F, 0.5, {"s": 0.0}))
        solution.mean(solution.compiled.voltage("d"))
