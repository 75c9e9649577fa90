# Analysis against ngspice

import math
import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from spicelib import RawRead

from gwatta import bench, measure
from gwatta.analysis import closed_form, operating, stage
from gwatta.analysis.budget import bond_resistance
from gwatta.analysis.transformer import Transformer

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FREQUENCY = 1.8e9
OMEGA = 2 * math.pi * FREQUENCY
PERIOD = 1 / FREQUENCY
VDD = 1.5
PERIODS = 30
MEASURED = 10
SWEEP = (0.98, 1.00, 1.02)

# The closed forms assume a sinusoidal load current, so their stages carry a series
# resonator of loaded Q 100 and near-ideal switch and feed.
RESONATOR_Q = 100.0
R_ON_IDEAL = 0.01
R_FEED_IDEAL = 1e-3


class SimulationError(RuntimeError):
    """ngspice failed, or its raw file is missing, unreadable or incomplete."""


# ngspice and its raw files
def simulate(deck, params, folder):
    """Run a deck from tests/cases in `folder` with `params` as params.sp; return the raw file."""
    # copy the deck, write its parameters
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / deck, folder / "deck.sp")
    lines = "".join(f".param {name}={float(value):.17g}\n" for name, value in params.items())
    (folder / "params.sp").write_text(lines)

    # run ngspice, check its log
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                         env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    log = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(log)
    if run.returncode != 0 or re.search(r"error|timestep too small", log, re.IGNORECASE):
        raise SimulationError(f"ngspice failed on {deck} with exit {run.returncode}:\n{log[-3000:]}")
    return folder / "out.raw"


def read_raw(path, names):
    """Vectors `names` of a raw file as arrays, or SimulationError that says what is wrong."""
    if not path.is_file():
        raise SimulationError(f"{path} does not exist, so ngspice wrote no results")
    try:
        raw = RawRead(path, verbose=False)
        present = {name.lower(): name for name in raw.get_trace_names()}
    except Exception as error:
        raise SimulationError(f"{path} is not a readable raw file ({type(error).__name__}: {error})") from error
    if not present:
        raise SimulationError(f"{path} is not a readable raw file (it holds no vectors)")
    missing = [name for name in names if name.lower() not in present]
    if missing:
        raise SimulationError(f"{path.name} holds no vector {', '.join(missing)}; "
                              f"it holds {', '.join(present.values())}")
    return {name: np.asarray(raw.get_trace(present[name.lower()]).get_wave(0)) for name in names}


# comparison
def misses(figures, tolerance):
    """Messages for the figures (measured, expected) that deviate by more than `tolerance`, relative."""
    found = []
    for name, (measured, expected) in figures.items():
        deviation = abs(measured - expected) / abs(expected)
        print(f"  {name}: ngspice {measured:.6g}, expected {expected:.6g}, deviation {100 * deviation:.3f} %")
        if not deviation <= tolerance:
            found.append(f"{name} is off by {100 * deviation:.2f} % (limit {100 * tolerance:g} %)")
    return found


# steady-state figures of a transient
def mean(time, values, start, stop):
    return measure.mean(time, values.real, start, stop)


def fundamental(time, values, start, stop):
    """Complex amplitude of the fundamental over whole periods."""
    periods = round((stop - start) * FREQUENCY)
    return measure.harmonics(time, values.real, FREQUENCY, start, periods, 1)[1]


def closing(time, voltage, instant):
    """Voltage and slope per radian just before a switch closes at `instant`.

    A cubic is fitted to the last 15 ps before the instant. The sample at the instant
    itself already belongs to the on state, so it is left out.
    """
    near = (time > instant - 15e-12) & (time < instant - 0.6e-12)
    fit = np.polyfit((time[near] - instant) * OMEGA, voltage[near], 3)
    return fit[-1], fit[-2]


def drift(time, values):
    """Largest change from the first period to the last, over the largest value.

    The run starts from the solver's state at t = 0, so a drift shows that this state is
    not periodic in ngspice.
    """
    grid = np.linspace(0, PERIOD, 2001)
    first = np.interp(grid, time, values)
    last = np.interp(grid + (PERIODS - 1) * PERIOD, time, values)
    return np.abs(last - first).max() / np.abs(values).max()


def steady(time, voltage, instants):
    values = np.array([closing(time, voltage, instant) for instant in instants])
    return values[:, 0].mean(), values[:, 1].mean()


def last_periods():
    start, stop = (PERIODS - MEASURED) * PERIOD, PERIODS * PERIOD
    instants = [n * PERIOD for n in range(PERIODS - MEASURED + 1, PERIODS + 1)]
    return start, stop, instants


# single-ended stage
def single_ended_params(design, result):
    """Element values of a SingleEnded stage, built from its fields, with the solver's state at t = 0."""
    omega = 2 * math.pi * design.frequency
    r_feed = bond_resistance(design.feed, 50, design.frequency) if design.r_feed is None else design.r_feed
    resonator = 0.0 if design.resonator_q is None else design.resonator_q * design.r / omega
    elastance = 1 / design.dc_block + omega * max(-design.x, 0.0) + omega**2 * resonator
    solution = result.solution
    compiled, state = solution.compiled, solution.starts[0]
    return {"frequency": design.frequency, "periods": PERIODS, "vdd": design.vdd, "duty": design.duty,
            "r_on": design.r_on, "c_shunt": design.c_shunt, "l_feed": design.feed, "r_feed": r_feed,
            "l_load": max(design.x, 0.0) / omega + resonator, "c_load": 1 / elastance, "r_load": design.r,
            "i_feed": compiled.branch_current("feed") @ state, "v_drain": compiled.voltage("d") @ state,
            "i_load": compiled.branch_current("load") @ state, "v_load": compiled.capacitor_voltage("load") @ state}


def run_single_ended(design, folder):
    result = stage.solve(design)
    raw = simulate("analysis_single_ended.sp", single_ended_params(design, result), folder)
    vectors = read_raw(raw, ["time", "v(d)", "i(lfeed)", "i(lload)", "i(vsense)"])
    time = vectors["time"].real
    drain, feed, load = vectors["v(d)"].real, vectors["i(lfeed)"].real, vectors["i(lload)"].real
    switch = vectors["i(vsense)"].real
    start, stop, instants = last_periods()
    v_close, slope = steady(time, drain, instants)
    measured = {"v_close": v_close, "slope_close": slope,
                "p_load": mean(time, load**2, start, stop) * design.r,
                "p_out": 0.5 * abs(fundamental(time, load, start, stop)) ** 2 * design.r,
                "idc": mean(time, feed, start, stop),
                "peak": drain[time >= start].max(),
                "switch_peak": switch[time >= start].max(),
                "switch_rms": math.sqrt(mean(time, switch**2, start, stop)),
                "feed_rms": math.sqrt(mean(time, feed**2, start, stop)),
                "drift": max(drift(time, feed), drift(time, load))}
    return result, measured


def sweep_closed_form(design, folder):
    """Closing voltage in ngspice for the closed-form C scaled by each factor of SWEEP."""
    closings = {}
    for factor in SWEEP:
        scaled = replace(design, c_shunt=design.c_shunt * factor)
        result, measured = run_single_ended(scaled, folder / f"c{factor:.2f}")
        closings[factor] = measured
        print(f"  C x {factor:.2f}: v_close ngspice {measured['v_close']:+.4f} V, solver {result.v_close:+.4f} V, "
              f"slope ngspice {measured['slope_close']:+.4f} V/rad, solver {result.slope_close:+.4f} V/rad, "
              f"drift {100 * measured['drift']:.3f} %")
    return closings


def check_closed_form(closings, power, peak):
    nominal = closings[1.00]
    voltages = [float(closings[factor]["v_close"]) for factor in SWEEP]
    failures = misses({"power": (nominal["p_load"], power), "idc": (nominal["idc"], power / VDD)}, 0.03)
    failures += misses({"peak / VDD": (nominal["peak"] / VDD, peak / VDD)}, 0.02)
    failures += [f"C x {factor:.2f} drifts by {100 * closings[factor]['drift']:.2f} % over the run"
                 for factor in SWEEP if not closings[factor]["drift"] < 0.005]

    if voltages == sorted(voltages):
        print(f"  v_close crosses zero at {np.interp(0.0, voltages, SWEEP):.4f} of the closed-form C")

    # A sign change of v_close across 0.98 C to 1.02 C places the zero-voltage C within 2 % of the closed form.
    if not voltages[0] * voltages[2] < 0:
        failures.append(f"v_close keeps its sign from 0.98 C to 1.02 C: {', '.join(f'{v:+.4f}' for v in voltages)} V")
    if not abs(voltages[1]) < min(abs(voltages[0]), abs(voltages[2])):
        failures.append(f"v_close is not least at the closed-form C: {', '.join(f'{v:+.4f}' for v in voltages)} V")
    return failures


def test_rf_choke_closed_form(tmp_path):
    r = 10.0
    power = closed_form.RF_CHOKE_R * VDD**2 / r
    design = closed_form.rf_choke(VDD, power, FREQUENCY)
    print(f"RF choke: R {design['r']:.3f} ohm, X {design['x']:.3f} ohm, C {design['c'] * 1e12:.4f} pF, "
          f"P {power * 1e3:.2f} mW")
    choke = stage.SingleEnded(r=design["r"], x=design["x"], c_shunt=design["c"], vdd=VDD, frequency=FREQUENCY,
                              feed=2000 * r / OMEGA, r_feed=R_FEED_IDEAL, r_on=R_ON_IDEAL, resonator_q=RESONATOR_Q)
    closings = sweep_closed_form(choke, tmp_path)
    failures = check_closed_form(closings, power, design["peak"])
    assert not failures, failures


def test_parallel_circuit_closed_form(tmp_path):
    feed = 1e-9
    r = OMEGA * feed / closed_form.PARALLEL_L
    power = closed_form.PARALLEL_R * VDD**2 / r
    design = closed_form.parallel_circuit(VDD, power, FREQUENCY)
    assert design["l"] == pytest.approx(feed, rel=1e-12)

    # The parallel circuit's peak is that of the finite-feed point without excess reactance.
    point = min(closed_form.at_resistance(design["r"], FREQUENCY, feed), key=lambda p: abs(p.x_over_r))
    peak = point.scaled(VDD, FREQUENCY, feed)["peak"]
    print(f"parallel circuit: R {design['r']:.3f} ohm, C {design['c'] * 1e12:.4f} pF, P {power * 1e3:.2f} mW, "
          f"peak {peak / VDD:.4f} VDD")
    parallel = stage.SingleEnded(r=design["r"], x=0.0, c_shunt=design["c"], vdd=VDD, frequency=FREQUENCY, feed=feed,
                                 r_feed=R_FEED_IDEAL, r_on=R_ON_IDEAL, resonator_q=RESONATOR_Q)
    closings = sweep_closed_form(parallel, tmp_path)
    failures = check_closed_form(closings, power, peak)
    assert not failures, failures


# exact solver
def check_against_solver(result, measured, halves=1):
    print(f"  v_close ngspice {measured['v_close']:+.5f} V, solver {result.v_close:+.2e} V; "
          f"slope ngspice {measured['slope_close']:+.5f} V/rad, solver {result.slope_close:+.2e} V/rad; "
          f"drift {100 * measured['drift']:.4f} %")
    failures = misses({"p_out": (measured["p_out"], result.p_out), "p_load": (measured["p_load"], result.p_load),
                       "idc": (measured["idc"], result.idc_half * halves), "peak": (measured["peak"], result.peak)},
                      0.01)
    for name in ("v_close", "slope_close"):
        if not abs(measured[name]) < 0.02 * VDD:
            failures.append(f"{name} is {measured[name]:+.4f} in ngspice, above 2 % of VDD")
    if not measured["drift"] < 0.005:
        failures.append(f"the inductor currents drift by {100 * measured['drift']:.2f} % over the run")
    return failures


def test_bare_load_against_solver(tmp_path):
    r = 22.07
    base = stage.SingleEnded(r=r, x=0.0, c_shunt=3e-12, vdd=VDD, frequency=FREQUENCY, feed=1e-9, r_on=0.5)

    # Beyond the edge of the finite-feed family there is no closed-form start, so a grid is
    # searched and the solution of the highest drain efficiency is taken.
    starts = [{"c_shunt": c * 1e-12, "x": x} for c in (1, 3, 6) for x in (-10, 0, 5, 10)]
    tuning = stage.tune(base, (("c_shunt", "log"), ("x", "linear")), starts)
    assert tuning.found, tuning.route
    for found in tuning.found:
        print(f"bare load: R {r} ohm, solution C {found.stage.c_shunt * 1e12:.4f} pF, X {found.stage.x:+.4f} ohm, "
              f"P_out {found.p_out * 1e3:.2f} mW, drain efficiency {100 * found.drain_eff:.1f} %")
    design = max(tuning.found, key=lambda found: found.drain_eff).stage

    # simulate and compare
    result, measured = run_single_ended(design, tmp_path)
    failures = check_against_solver(result, measured)
    failures += misses({"switch_peak": (measured["switch_peak"], result.switch_peak),
                        "switch_rms": (measured["switch_rms"], result.switch_rms),
                        "feed_rms": (measured["feed_rms"], result.feed_rms)}, 0.01)
    assert not failures, failures


def push_pull_params(design, result):
    t = design.transformer
    solution = result.solution
    compiled, state = solution.compiled, solution.starts[0]

    # The solver may hold the two series capacitors as one state, so their total voltage is
    # split evenly over the two capacitors of the deck.
    series = sum(compiled.capacitor_voltage(name) @ state for name in ("half_p", "half_n")
                 if compiled.has_capacitor(name))
    return {"frequency": t.frequency, "periods": PERIODS, "vdd": design.vdd, "duty": design.duty,
            "r_on": design.r_on, "c_shunt": design.c_shunt, "l_bond": design.bond.inductance,
            "r_bond": bond_resistance(design.bond.inductance, design.bond.q, t.frequency),
            "r_half": t.r_primary / 2, "l_half": t.l_half, "c_series": design.c_series,
            "l_secondary": t.l_secondary, "r_secondary": t.r_secondary, "r_load": t.r_load,
            "c_secondary": design.c_secondary, "k_half": t.k_half, "k_half_secondary": t.k_half_secondary,
            "i_feed_p": compiled.branch_current("feed_p") @ state, "i_feed_n": compiled.branch_current("feed_n") @ state,
            "v_dp": compiled.voltage("dp") @ state, "v_dn": compiled.voltage("dn") @ state,
            "v_series": series / 2, "i_half_p": compiled.branch_current("half_p") @ state,
            "i_half_n": compiled.branch_current("half_n") @ state,
            "i_secondary": compiled.branch_current("secondary") @ state,
            "v_secondary": compiled.capacitor_voltage("secondary") @ state}


def test_transformer_load_against_solver(tmp_path):
    transformer = Transformer()
    x_secondary = transformer.secondary_reactance(0.7)
    z_half = transformer.z_half(x_secondary)
    base = stage.PushPull(c_shunt=3e-12, c_series=10e-12, c_secondary=-1 / (OMEGA * x_secondary), vdd=VDD,
                          r_on=0.5, transformer=transformer)

    # start from the finite-feed optima at R_TIN, the series capacitor taking up the rest of X_TIN
    starts = []
    for point in closed_form.at_resistance(z_half.real, FREQUENCY, 1e-9):
        figures = point.scaled(VDD, FREQUENCY, 1e-9)
        if z_half.imag > figures["x"]:
            starts.append({"c_shunt": figures["c"], "c_series": 1 / (OMEGA * (z_half.imag - figures["x"]))})
    tuning = stage.tune(base, (("c_shunt", "log"), ("c_series", "log")), starts)
    assert tuning.ok, tuning.route
    design = tuning.chosen.stage
    print(f"push-pull: secondary tuned to 0.7 w L_T2, tuned C {design.c_shunt * 1e12:.4f} pF, "
          f"C_series {design.c_series * 1e12:.4f} pF ({tuning.route})")

    # simulate and measure
    result = stage.solve(design)
    raw = simulate("analysis_push_pull.sp", push_pull_params(design, result), tmp_path)
    vectors = read_raw(raw, ["time", "v(dp)", "v(dn)", "i(lfeedp)", "i(lfeedn)", "i(lsec)"])
    time = vectors["time"].real
    drain, secondary = vectors["v(dp)"].real, vectors["i(lsec)"].real
    supply = vectors["i(lfeedp)"].real + vectors["i(lfeedn)"].real
    start, stop, instants = last_periods()
    v_close, slope = steady(time, drain, instants)
    r_load = design.transformer.r_load
    measured = {"v_close": v_close, "slope_close": slope,
                "p_load": mean(time, secondary**2, start, stop) * r_load,
                "p_out": 0.5 * abs(fundamental(time, secondary, start, stop)) ** 2 * r_load,
                "idc": mean(time, supply, start, stop),
                "peak": drain[time >= start].max(),
                "drift": max(drift(time, vectors[name].real) for name in ("i(lfeedp)", "i(lfeedn)", "i(lsec)"))}
    failures = check_against_solver(result, measured, halves=2)
    assert not failures, failures


# transformer
TABLE = {"untuned": (None, complex(5.36, 9.14), 0.538),
         "tuned to 0.7": (0.7, complex(16.1, 7.7), 0.704),
         "resonant": (1.0, complex(22.07, 16.96), 0.726)}


def transformer_params(transformer, fraction):
    # An untuned secondary gets a 1 F capacitor, which is a short at 1.8 GHz.
    c_secondary = 1.0 if fraction is None else -1 / (transformer.omega * transformer.secondary_reactance(fraction))
    return {"frequency": transformer.frequency, "r_half": transformer.r_primary / 2, "l_half": transformer.l_half,
            "l_secondary": transformer.l_secondary, "r_secondary": transformer.r_secondary,
            "r_load": transformer.r_load, "c_secondary": c_secondary, "k_half": transformer.k_half,
            "k_half_secondary": transformer.k_half_secondary}


@pytest.mark.parametrize("k_half", [0.0, 0.3], ids=["k_half 0", "k_half 0.3"])
@pytest.mark.parametrize("case", TABLE)
def test_transformer_impedance_and_efficiency(tmp_path, case, k_half):
    fraction, z_table, efficiency_table = TABLE[case]
    transformer = Transformer(k_half=k_half)
    x_secondary = transformer.secondary_reactance(fraction)
    raw = simulate("analysis_transformer.sp", transformer_params(transformer, fraction), tmp_path)
    vectors = read_raw(raw, ["v(dp)", "v(dn)", "v(ct)", "i(vp)", "i(vn)", "i(lsec)"])
    v_p, v_n, v_ct = vectors["v(dp)"][0], vectors["v(dn)"][0], vectors["v(ct)"][0]

    # ngspice counts source current from the plus node through the source
    i_p, i_n = -vectors["i(vp)"][0], -vectors["i(vn)"][0]
    z_half = (v_p - v_ct) / i_p
    p_in = 0.5 * (v_p * i_p.conjugate() + v_n * i_n.conjugate()).real
    p_load = 0.5 * abs(vectors["i(lsec)"][0]) ** 2 * transformer.r_load
    efficiency = p_load / p_in

    # compare with the relations and the table
    expected = transformer.z_half(x_secondary)
    print(f"{case}, k_half {k_half}: Z per half ngspice {z_half:.4f} ohm, analysis {expected:.4f} ohm; "
          f"efficiency ngspice {100 * efficiency:.2f} %, analysis {100 * transformer.efficiency(x_secondary):.2f} %")
    failures = misses({"R per half": (z_half.real, expected.real), "X per half": (z_half.imag, expected.imag),
                       "efficiency": (efficiency, transformer.efficiency(x_secondary))}, 0.01)
    failures += misses({"R per half, table": (z_half.real, z_table.real),
                        "X per half, table": (z_half.imag, z_table.imag),
                        "efficiency, table": (efficiency, efficiency_table)}, 0.01)
    assert not failures, failures


# drain charge of the chosen stack
def drain_charge(time, voltage, current, top):
    """Charge that the source current puts into the drain until the drain first reaches `top`."""
    reached = np.flatnonzero(voltage >= top - 1e-6)
    if not reached.size:
        raise SimulationError(f"the drain peaks at {np.max(voltage):.4g} V and never reaches {top:g} V")
    end = reached[0] + 1
    return -np.trapezoid(current[:end], time[:end])


def test_stack_drain_charge(tmp_path):
    cells = (CASES / "analysis_stack.spice").read_text()
    deck = (CASES / "analysis_stack_charge.sp").read_text()

    # check the cell against the chosen sizing and the steady bench's wells
    counts = {name: int(count) for name, count in re.findall(r"^(XM\w+) .* m=(\d+)$", cells, re.MULTILINE)}
    assert counts == operating.CHOSEN_INSTANCES
    steady = (ROOT / "benches" / "steady.sp").read_text()
    for well in ("Xiso1", "Xiso2"):
        side = re.search(rf"^{well} .* w=(\S+) ", cells, re.MULTILINE).group(1)
        assert re.search(rf"^{well}_p .* w={re.escape(side)} ", steady, re.MULTILINE), well

    # ramp the drain at tt, integrate its current
    top = float(re.search(r"top=(\S+)", deck).group(1))
    bench.run_deck(tmp_path, cells, deck, bench.corners()["tt"], 0.0, bench.models_folder())
    wave = read_raw(tmp_path / "out.raw", ["time", "v(drain)", "i(vdrain)"])
    charge = drain_charge(wave["time"].real, wave["v(drain)"].real, wave["i(vdrain)"].real, top)
    devices = operating.Devices()
    r_on = devices.on_resistance(operating.CHOSEN_INSTANCES["XMcs"] * 40.0)
    capacitance = charge / top * r_on
    print(f"{charge * 1e12:.3f} pC from 0 to {top:g} V at {r_on:.4f} ohm: {capacitance * 1e12:.3f} pF at 1 ohm, "
          f"against {devices.stack_cap * 1e12:g} pF")
    assert abs(capacitance - devices.stack_cap) <= 0.005 * devices.stack_cap


def test_drain_charge_of_a_capacitor_and_of_a_ramp_just_short():
    time = np.linspace(0.0, 1e-9, 1001)
    voltage = np.minimum(time / 0.5e-9, 1.0) * 4.1
    current = -np.where(time <= 0.5e-9, 2e-12 * 4.1 / 0.5e-9, 0.0)
    assert drain_charge(time, voltage, current, 4.1) == pytest.approx(2e-12 * 4.1, rel=1e-2)
    with pytest.raises(SimulationError, match="never reaches 4.1 V"):
        drain_charge(time, voltage * 0.9999, current, 4.1)


# bond wire
def bond_wire_misses(folder, r_bond):
    expected = bond_resistance(1e-9, 50, FREQUENCY)
    raw = simulate("analysis_bond_wire.sp", {"frequency": FREQUENCY, "l_bond": 1e-9, "r_bond": r_bond}, folder)
    vectors = read_raw(raw, ["v(in)", "i(vin)"])
    impedance = vectors["v(in)"][0] / -vectors["i(vin)"][0]
    print(f"bond wire with {r_bond:.4f} ohm: Z {impedance:.4f} ohm")
    return misses({"r_L": (impedance.real, expected), "Q": (impedance.imag / impedance.real, 50.0)}, 0.01)


def test_bond_wire_resistance(tmp_path):
    failures = bond_wire_misses(tmp_path, bond_resistance(1e-9, 50, FREQUENCY))
    assert not failures, failures


def test_comparison_catches_a_doubled_resistance(tmp_path):
    failures = bond_wire_misses(tmp_path, 2 * bond_resistance(1e-9, 50, FREQUENCY))
    print(failures)
    assert any(failure.startswith("r_L") for failure in failures)
    assert any(failure.startswith("Q") for failure in failures)


def test_raw_file_without_a_vector(tmp_path):
    raw = simulate("analysis_bond_wire.sp", {"frequency": FREQUENCY, "l_bond": 1e-9, "r_bond": 0.2}, tmp_path)
    with pytest.raises(SimulationError, match=r"holds no vector i\(lbond\)") as caught:
        read_raw(raw, ["v(in)", "i(lbond)"])
    print(caught.value)


def test_missing_and_garbled_raw_files(tmp_path):
    with pytest.raises(SimulationError, match="does not exist"):
        read_raw(tmp_path / "out.raw", ["time"])
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: nothing\nPlotname: \x00\xff\x13 and no header\n")
    with pytest.raises(SimulationError) as caught:
        read_raw(garbled, ["time"])
    print(caught.value)
