# Testbench figures

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import run_ngspice
from gwatta import measure
from gwatta.measure import MeasureError

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
CELL = CASES / "figures_cell.spice"
STEADY_DECK = CASES / "figures_steady.sp"
GATE_DECK = CASES / "figures_gate.sp"
POST = REPO / "benches" / "post.py"
FREQUENCY = 1.8e9

# Device nets against vss: out_p -0.4 V, ct -0.3 V, well 1.0 V, and out_n 0, then -0.8 V
# from 1.1 to 1.3 ns, then 0.5 V. The gates pulse from 0 to 1.2 V from period 4 on.
# drain_p pulses from 0 to 1.5 V with 0.5 V more from 2.6 to 4.2 ns, drain_n from 0 to
# 1.5 V with 0.12 V more in period 9. XMd shares gate, source and bulk with XMc and stays
# below it on ds, gd and db (2.02, 1.12 and 1.62 V), so XMc sets every hv peak.
STEADY = {
    # 2 V into 50 ohm is 40 mW; 0.1 V against 2 V at 3.6 GHz
    "pout_dbm": (10 * math.log10(40), 0.02),
    "h2_dbc": (20 * math.log10(0.1 / 2), 0.02),
    # 1.2 V x 20 mA, plus 0.9 x 2.0 V x 15 mA of cascode bias
    "pdc_driver_mw": (51.0, 0.005 * 51),
    # 1.5 V x (15 + 25) mA
    "pdc_stage_mw": (60.0, 0.005 * 60),
    # 15 mA before the 25 mA step
    "idle_ma": (15.0, 0.005 * 15),
    # 40 / 60 and (40 - 3) / (51 + 60)
    "drain_eff_pct": (100 * 40 / 60, 0.005 * 100 * 40 / 60),
    "pae_pct": (100 * 37 / 111, 0.005 * 100 * 37 / 111),
    # XMb out_n - ct = 0.5 + 0.3; its early -0.8 V gives only 0.5
    "vds_lv_peak_v": (0.8, 0.005),
    # XMa g_p - out_p = 1.2 + 0.4
    "vgd_lv_peak_v": (1.6, 0.005),
    # XMb g_n - ct = 1.2 + 0.3
    "vgs_lv_peak_v": (1.5, 0.005),
    # XMa g_p - vss; XMb g_n - well reaches 1.0 only
    "vgb_lv_peak_v": (1.2, 0.005),
    # XMb out_n - well = -0.8 - 1.0, early in the run
    "vdb_lv_peak_v": (1.8, 0.005),
    # XMb ct - well = -0.3 - 1.0
    "vsb_lv_peak_v": (1.3, 0.005),
    # XMc drain_p - out_p = 1.5 + 0.5 + 0.4, before the measured periods
    "vds_hv_peak_v": (2.4, 0.005),
    # XMc out_n - drain_p = 0.5 - 2.0
    "vgd_hv_peak_v": (1.5, 0.005),
    # XMc out_n - out_p = 0.5 + 0.4; the early -0.8 V gives only 0.4
    "vgs_hv_peak_v": (0.9, 0.005),
    # XMc out_n - vss, early
    "vgb_hv_peak_v": (0.8, 0.005),
    # XMc drain_p - vss = 1.5 + 0.5
    "vdb_hv_peak_v": (2.0, 0.005),
    # XMc out_p - vss
    "vsb_hv_peak_v": (0.4, 0.005),
    # rooms, each the least of the type's maximum less the peak: XMc 3.0 - 2.4 against XMb 1.5 - 0.8
    "vds_room_v": (0.6, 0.005),
    # XMa 1.6 - 1.6
    "vgd_room_v": (0.0, 0.005),
    # XMb 1.6 - 1.5
    "vgs_room_v": (0.1, 0.005),
    # XMa 1.6 - 1.2
    "vgb_room_v": (0.4, 0.005),
    # XMc 1.6 - 2.0 against XMb 1.6 - 1.8
    "vdb_room_v": (-0.4, 0.005),
    # XMb 1.6 - 1.3
    "vsb_room_v": (0.3, 0.005),
    # drain_n is 1.5 x 20/100 = 0.3 V at every switch-on and 0.42 V in period 9, of 1.5 V
    "von_drain_pct": (100 * 0.42 / 1.5, 0.1),
    # 40 mV sine; the 150 mV lift comes before the window
    "vss_bounce_mv": (80.0, 0.5),
}
LV_WINNERS = {"ds": "XMb", "gd": "XMa", "gs": "XMb", "gb": "XMa", "db": "XMb", "sb": "XMb"}


@dataclass(frozen=True)
class Run:
    folder: Path
    raw: Path
    deck: str
    cell: str


# decks and ngspice
def edit(text, changes):
    """`text` with every old string replaced by its new one; each old string occurs once."""
    for old, new in changes.items():
        assert text.count(old) == 1, f"{old!r} occurs {text.count(old)} times"
        text = text.replace(old, new)
    return text


def drop(text, *starts):
    """`text` without the lines that begin with any of `starts`."""
    kept = [line for line in text.splitlines(keepends=True) if not line.startswith(starts)]
    assert len(kept) < len(text.splitlines()), f"no line begins with {starts}"
    return "".join(kept)


def simulate(folder, deck, raw):
    """Run the deck text `deck` as run.sp in `folder` next to the figure cell; return the raw file."""
    return run_ngspice(folder, deck, CELL, raw)


def post(*options, cwd, environment=None, bench="steady"):
    """Run benches/post.py `bench` with `options` in `cwd`."""
    run = subprocess.run([sys.executable, str(POST), bench, *map(str, options)], cwd=cwd, capture_output=True,
                         text=True, timeout=60, env=environment or os.environ)
    print(f"  post.py exit {run.returncode}, {len(run.stdout.splitlines())} lines out, stderr {run.stderr.strip()!r}")
    return run


def misses(figures, expected):
    """Lines for the expected figures that are absent or off by more than their tolerance."""
    found = []
    for name, (value, tolerance) in expected.items():
        if name not in figures:
            found.append(f"{name} missing")
        elif not abs(figures[name] - value) <= tolerance:
            found.append(f"{name} = {figures[name]:.6g}, by hand {value:.6g} +- {tolerance:.3g}")
    return found


@pytest.fixture(scope="module")
def steady(tmp_path_factory):
    folder = tmp_path_factory.mktemp("steady")
    deck = STEADY_DECK.read_text()
    return Run(folder, simulate(folder, deck, "steady.raw"), deck, CELL.read_text())


@pytest.fixture(scope="module")
def figures(steady):
    return measure.steady_figures(steady.raw, steady.deck, steady.cell)


# parsing of the case texts
def test_deck_parameters_and_instance():
    deck = STEADY_DECK.read_text()
    values = measure.parameters(deck)
    nets, cell = measure.instance(deck, "Xdut")
    print(f"  parameters {values}")
    print(f"  Xdut {' '.join(nets)} {cell}")

    # period is an expression, so it is kept as None and refused when read
    plain = {key: value for key, value in values.items() if value is not None}
    assert plain == pytest.approx({"vdd": 1.2, "vdd_pa": 1.5, "supply_scale": 0.9, "k_half": 0.0,
                                   "freq": 1.8e9, "vcas_nom": 2.0, "p_in": 3e-3}, rel=1e-12)
    with pytest.raises(MeasureError, match="period"):
        values["period"]
    assert nets == ["in_p", "in_n", "out_p", "out_n", "drain_p", "drain_n", "vdd_i", "vcas_i", "ct", "vss_i"]
    assert cell == "pa_core"


def test_cell_devices_and_probes():
    ports, found = measure.devices(CELL.read_text(), "pa_core", set(measure.MODELS))
    _, name = measure.probes(STEADY_DECK.read_text(), CELL.read_text())
    for device in found:
        print(f"  {device}")

    assert ports == ["in_p", "in_n", "out_p", "out_n", "drain_p", "drain_n", "vdd", "vcas", "ct", "vss"]
    assert [(device.name, device.model, device.drain, device.gate, device.source, device.bulk)
            for device in found] == [("XMa", "sg13_lv_nmos", "out_p", "g_p", "vss", "vss"),
                                     ("XMb", "sg13_lv_pmos", "out_n", "g_n", "ct", "well"),
                                     ("XMc", "sg13_hv_nmos", "drain_p", "out_n", "out_p", "vss"),
                                     ("XMd", "sg13_hv_nmos", "drain_n", "out_n", "out_p", "vss")]

    # ports take the deck's net, internal nets the instance path
    assert [name(net) for net in ("vss", "drain_n", "g_p", "well")] == \
        ["v(vss_i)", "v(drain_n)", "v(xdut.g_p)", "v(xdut.well)"]


# steady case
def test_steady_figures_are_the_known_set(figures):
    print(f"  {len(figures)} figures: {', '.join(figures)}")
    assert sorted(figures) == sorted(STEADY)


@pytest.mark.parametrize("name", STEADY)
def test_steady_figure(figures, name):
    value, tolerance = STEADY[name]
    print(f"  {name} = {figures[name]:.6g}, by hand {value:.6g} +- {tolerance:.3g}")
    assert abs(figures[name] - value) <= tolerance


@pytest.mark.parametrize("order", ["XMa first", "XMb first"])
def test_larger_lv_device_wins_in_either_order(steady, order):
    cell = steady.cell
    if order == "XMb first":
        lines = cell.splitlines(keepends=True)
        first, second = (next(index for index, line in enumerate(lines) if line.startswith(name))
                         for name in ("XMa ", "XMb "))
        lines[first], lines[second] = lines[second], lines[first]
        cell = "".join(lines)
    found, name = measure.probes(steady.deck, cell)
    lv = [device for device in found if measure.MODELS[device.model] == "lv"]
    assert [device.name for device in lv] == (["XMa", "XMb"] if order == "XMa first" else ["XMb", "XMa"])

    # take the lv peaks with the device that sets each
    nets = {getattr(device, terminal) for device in lv for terminal in ("drain", "gate", "source", "bulk")}
    waves = measure.read(steady.raw, [name(net) for net in nets])
    peaks = measure.terminal_peaks(lv, lambda net: waves[name(net)])
    print("  " + ", ".join(f"{pair} {value:.4f} V ({device})" for pair, (value, device) in peaks.items()))
    assert {pair: device for pair, (_, device) in peaks.items()} == LV_WINNERS

    # check the figures read from the reordered cell
    figures = measure.steady_figures(steady.raw, steady.deck, cell)
    assert not misses(figures, STEADY)


def test_drain_at_switch_on(steady):
    waves = measure.read(steady.raw, ["v(vss_i)", "v(xdut.g_p)", "v(xdut.g_n)", "v(drain_p)", "v(drain_n)"])
    time, vss = waves["time"], waves["v(vss_i)"]
    start, stop = measure.window(time, FREQUENCY, 4)

    # p half over the whole run: 0 V in period 4, 0.8 V on the bump, then 0.3 V
    whole = measure.switch_on(time, waves["v(xdut.g_p)"] - vss, waves["v(drain_p)"] - vss, 0.6, time[0], stop)
    print(f"  drain_p at switch-on, whole run: {', '.join(f'{value:.4f}' for value in whole)} V")
    assert whole == pytest.approx([0.0, 0.8, 0.8, 0.8, 0.3, 0.3, 0.3, 0.3], abs=1e-3)

    # n half over the measured periods: 0.42 V in period 9
    last = measure.switch_on(time, waves["v(xdut.g_n)"] - vss, waves["v(drain_n)"] - vss, 0.6, start, stop)
    print(f"  drain_n at switch-on, last 4 periods: {', '.join(f'{value:.4f}' for value in last)} V")
    assert last == pytest.approx([0.3, 0.42, 0.3, 0.3], abs=1e-3)


# gate case
# An exact complement turns every rise of one gate into a fall of the other, so the last
# two variants give g_n its own slow edge.
GATES = {
    # 20-80 % of the 45 ps fall
    "as written": ({}, 0.6 * 45, 40.0, 60.0),
    "rise and fall swapped": ({"t_rise=30p t_fall=45p": "t_rise=45p t_fall=30p"}, 0.6 * 45, 40.0, 60.0),
    "polarities swapped": ({"Vin_p in_p": "Vin_p in_n", "Vin_n in_n": "Vin_n in_p"}, 0.6 * 45, 60.0, 40.0),
    "g_n falls in 60 ps": ({"t_fall_n={t_rise}": "t_fall_n=60p"}, 0.6 * 60, 40.0, 60.0),
    "g_n rises in 60 ps": ({"t_rise_n={t_fall}": "t_rise_n=60p"}, 0.6 * 60, 40.0, 60.0),
}


@pytest.mark.parametrize("variant", GATES)
def test_gate_figures(tmp_path, variant):
    changes, edge, duty_p, duty_n = GATES[variant]
    deck = edit(GATE_DECK.read_text(), changes)
    raw = simulate(tmp_path, deck, "gate.raw")
    figures = measure.gate_figures(raw, deck, CELL.read_text())
    print(f"  edge {figures['edge_ps']:.3f} ps (by hand {edge:.1f}), duty p {figures['duty_p_pct']:.3f} % "
          f"(by hand {duty_p:.0f}), duty n {figures['duty_n_pct']:.3f} % (by hand {duty_n:.0f})")

    assert sorted(figures) == ["duty_n_pct", "duty_p_pct", "edge_ps"]
    assert abs(figures["edge_ps"] - edge) <= 0.1
    assert abs(figures["duty_p_pct"] - duty_p) <= 0.1
    assert abs(figures["duty_n_pct"] - duty_n) <= 0.1


# refusals
BROKEN = {
    "deck without Xdut": lambda deck, cell: (drop(deck, "Xdut "), cell),
    "Xdut of another cell": lambda deck, cell: (edit(deck, {"vss_i pa_core": "vss_i pa_driver"}), cell),
    "Xdut with 9 nets": lambda deck, cell: (edit(deck, {" ct vss_i pa_core": " vss_i pa_core"}), cell),
    "schematic without pa_core": lambda deck, cell: (deck, edit(cell, {".subckt pa_core": ".subckt pa_driver",
                                                                       ".ends pa_core": ".ends pa_driver"})),
    "schematic without MOS": lambda deck, cell: (deck, drop(cell, "XM")),
    "isolbox with two terminals": lambda deck, cell: (deck + "Xiso xdut.well ct isolbox w=1u l=1u\n", cell),
    "isolbox on a net the run lacks": lambda deck, cell: (deck + "Xiso xdut.nowell ct vss_i isolbox w=1u l=1u\n",
                                                          cell),
}


@pytest.mark.parametrize("case", BROKEN)
def test_steady_figures_refuse(steady, case):
    deck, cell = BROKEN[case](steady.deck, steady.cell)
    with pytest.raises(MeasureError) as error:
        measure.steady_figures(steady.raw, deck, cell)
    print(f"  {error.value}")


def test_steady_figures_refuse_a_gate_run(tmp_path):
    deck = GATE_DECK.read_text()
    raw = simulate(tmp_path, deck, "gate.raw")
    with pytest.raises(MeasureError, match=r"no vector v\(load\)") as error:
        measure.steady_figures(raw, deck, CELL.read_text())
    print(f"  {error.value}")


def test_gate_figures_refuse_a_short_run(tmp_path):
    # stop after 3.5 periods
    deck = edit(GATE_DECK.read_text(), {"tran 1p 4.44444n": "tran 1p 1.94444n"})
    raw = simulate(tmp_path, deck, "gate.raw")
    with pytest.raises(MeasureError, match="shorter than the 4 periods") as error:
        measure.gate_figures(raw, deck, CELL.read_text())
    print(f"  {error.value}")


def test_deck_without_p_in(steady, tmp_path):
    deck = edit(steady.deck, {" p_in=3m": ""})

    with pytest.raises(MeasureError, match="p_in") as error:
        measure.steady_figures(steady.raw, deck, steady.cell)
    print(f"  {type(error.value).__name__}: {error.value}")

    # check that post.py stops too
    (tmp_path / "run.sp").write_text(deck)
    shutil.copy(steady.raw, tmp_path / "steady.raw")
    run = post("--run", tmp_path, "--schematic", CELL, cwd=tmp_path)
    assert run.returncode != 0 and "p_in" in run.stderr and not run.stdout


@pytest.mark.parametrize("text", ["1.2.3u", "1..2", "u1", "", "1.8 g", "--1", "1e-"])
def test_number_refuses_garbled_text(text):
    with pytest.raises(MeasureError) as error:
        measure.number(text)
    print(f"  {error.value}")


@pytest.mark.parametrize("text, value", [("1.8g", 1.8e9), ("1.8GHz", 1.8e9), ("10meg", 1e7), ("3m", 3e-3),
                                         ("2.25n", 2.25e-9), (".5u", 5e-7), ("-0.4", -0.4), ("1e-3", 1e-3)])
def test_number(text, value):
    found = measure.number(text)
    print(f"  {text!r} -> {found:.6g}")
    assert found == pytest.approx(value, rel=1e-12)


# post.py
def test_post_prints_every_figure(steady, figures):
    run = post("--run", steady.folder, "--schematic", CELL, cwd=steady.folder)
    assert run.returncode == 0 and not run.stderr
    printed = {}
    for line in run.stdout.splitlines():
        if line.startswith("# "):
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"post.py printed {line!r}"
        printed[match.group(1)] = float(match.group(2))
    print(f"  {len(printed)} figures printed")
    assert sorted(printed) == sorted(STEADY)
    for name, value in printed.items():
        assert value == pytest.approx(figures[name], rel=1e-5)


def test_post_fails_without_a_raw_file(steady, tmp_path):
    (tmp_path / "run.sp").write_text(steady.deck)
    run = post("--run", tmp_path, "--schematic", CELL, cwd=tmp_path)
    assert run.returncode != 0
    assert "steady.raw does not exist" in run.stderr and not run.stdout


# cases that first failed, mended in gwatta.measure and benches/post.py
def test_steady_figures_read_the_switch_nets_themselves(steady):
    # Drop XMd, which leaves drain_n on no device. Every figure keeps its hand value.
    figures = measure.steady_figures(steady.raw, steady.deck, drop(steady.cell, "XMd "))
    assert not misses(figures, STEADY)


def test_steady_figures_with_vss_on_ground(tmp_path):
    # Tie vss to ground. Every net keeps its voltage against vss, so only the bounce changes.
    deck = drop(STEADY_DECK.read_text(), "Vbounce ", "Vlift ").replace("vss_i", "0")
    raw = simulate(tmp_path, deck, "steady.raw")
    figures = measure.steady_figures(raw, deck, CELL.read_text())
    assert not misses(figures, STEADY | {"vss_bounce_mv": (0.0, 0.5)})


def test_model_names_in_any_case():
    # ngspice reads model names in any case, so XMb still runs as an lv pmos.
    cell = edit(CELL.read_text(), {"sg13_lv_pmos": "SG13_LV_PMOS"})
    _, found = measure.devices(cell, "pa_core", set(measure.MODELS))
    print(f"  devices found: {', '.join(device.name for device in found)}")
    assert [device.name for device in found] == ["XMa", "XMb", "XMc", "XMd"]


def test_post_without_a_run_folder(steady):
    # Run in a finished run folder with neither --run nor SIGNOFF_DIR.
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    run = post("--schematic", CELL, cwd=steady.folder, environment=environment)
    assert run.returncode == 2 and "no run folder" in run.stderr


def test_a_later_expression_hides_an_earlier_number():
    values = measure.parameters(".param p_in=3m\n.param p_in={2*x}\n.param vdd=1.2 vdd=1.2.3\n")
    for key in ("p_in", "vdd"):
        with pytest.raises(MeasureError, match=key):
            values[key]


@pytest.mark.parametrize("text, value", [("1mil", 25.4e-6), ("2a", 2e-18), ("3meg", 3e6), ("4m", 4e-3)])
def test_number_scales(text, value):
    assert measure.number(text) == pytest.approx(value, rel=1e-12)


def test_peak_devices_name_the_device_and_keep_the_window(steady):
    whole = measure.peak_devices(steady.raw, steady.deck, steady.cell)
    last = measure.peak_devices(steady.raw, steady.deck, steady.cell, periods=4)
    for figure, (value, device, instant) in whole.items():
        print(f"  {figure}: {value:.3f} V by {device} at {instant * 1e9:.3f} ns; last 4 periods {last[figure][0]:.3f} V")
        assert value == pytest.approx(STEADY[figure][0], abs=STEADY[figure][1])
        assert last[figure][0] <= value + 1e-12
    # XMb's -0.8 V out_n comes early, so the last periods give out_n - ct = 0.5 + 0.3 again
    assert whole["vdb_lv_peak_v"][1] == "XMb" and whole["vdb_lv_peak_v"][2] < 1.4e-9
    assert last["vdb_lv_peak_v"][0] < whole["vdb_lv_peak_v"][0]


# a stack with no hv device, and isolated wells
def test_a_cell_without_hv_devices_gives_no_hv_figure(steady):
    # A cell of lv devices only prints no hv peak; every lv figure keeps its hand value, and the
    # rooms that XMc set fall to XMb: 1.5 - 0.8 of Vds and 1.6 - 1.8 of Vdb.
    figures = measure.steady_figures(steady.raw, steady.deck, drop(steady.cell, "XMc ", "XMd "))
    hv = [name for name in STEADY if name.endswith("_hv_peak_v")]
    assert not [name for name in hv if name in figures]
    expected = {name: value for name, value in STEADY.items() if name not in hv}
    expected |= {"vds_room_v": (0.7, 0.005), "vdb_room_v": (-0.2, 0.005)}
    assert not misses(figures, expected)
    assert "vds_hv_peak_v" not in measure.peak_devices(steady.raw, steady.deck, drop(steady.cell, "XMc ", "XMd "))


WELLS = {
    # well - ct = 1.0 + 0.3 V throughout
    "Xiso_a": "Xiso_a xdut.well ct vss_i isolbox w=10u l=10u",
    # out_n - ct reaches 0.5 + 0.3 V after 1.4 ns
    "Xiso_b": "Xiso_b out_n ct vss_i isolbox w=10u l=10u",
}


@pytest.mark.parametrize("order", [("Xiso_a", "Xiso_b"), ("Xiso_b", "Xiso_a")])
def test_highest_well_over_its_n_side_in_either_order(steady, order):
    deck = steady.deck + "".join(WELLS[name] + "\n" for name in order)
    assert [name for name, _, _ in measure.isolations(deck)] == list(order)
    figures = measure.steady_figures(steady.raw, deck, steady.cell)
    print(f"  well over its n-side {figures['well_over_nside_v']:.4f} V, by hand 1.3 V")
    assert figures["well_over_nside_v"] == pytest.approx(1.3, abs=0.005)

    # the lower well alone
    figures = measure.steady_figures(steady.raw, steady.deck + WELLS["Xiso_b"] + "\n", steady.cell)
    assert figures["well_over_nside_v"] == pytest.approx(0.8, abs=0.005)


def test_no_well_figure_without_isolbox(figures):
    assert "well_over_nside_v" not in figures


# the turn-off: switch gates at the end of the run
# Both gates pulse from 0 to vdd (1.2 V) against vss_i through the last periods.
GATE_HIGH = {"p": "Vin_p in_p vss_i pulse(0 {vdd} {4*period+80p}", "n": "Vin_n in_n vss_i pulse(0 {vdd} {4*period+80p+period/2}"}


def test_gate_end_by_hand(steady):
    found = measure.gate_end(steady.raw, steady.deck, steady.cell)
    print(f"  gate_end_v {found['gate_end_v']:.6g} V, by hand 1.2 V")
    assert sorted(found) == ["gate_end_v"] and found["gate_end_v"] == pytest.approx(1.2, abs=1e-3)


@pytest.mark.parametrize("low", ["p", "n"])
def test_gate_end_takes_the_higher_gate_in_either_order(tmp_path, low):
    deck = edit(STEADY_DECK.read_text(), {GATE_HIGH[low]: GATE_HIGH[low].replace("pulse(0 {vdd}", "pulse(0 0.9")})
    raw = simulate(tmp_path, deck, "steady.raw")
    found = measure.gate_end(raw, deck, CELL.read_text())["gate_end_v"]
    print(f"  {low} gate to 0.9 V: gate_end_v {found:.6g} V, by hand 1.2 V")
    assert found == pytest.approx(1.2, abs=1e-3)


def test_gate_end_of_parked_gates_and_one_late_pulse(tmp_path):
    # both gates held at 50 mV: parked
    deck = edit(STEADY_DECK.read_text(), {GATE_HIGH["p"]: "Vin_p in_p vss_i 50m\n*", GATE_HIGH["n"]: "Vin_n in_n vss_i 50m\n*"})
    (tmp_path / "parked").mkdir()
    raw = simulate(tmp_path / "parked", deck, "steady.raw")
    parked = measure.gate_end(raw, deck, CELL.read_text())["gate_end_v"]
    # one pulse of the n gate to 0.15 V in the last period only
    late = edit(deck, {"Vin_n in_n vss_i 50m": "Vin_n in_n vss_i pwl(0 50m 6.3n 50m 6.35n 150m 6.45n 150m 6.5n 50m)"})
    (tmp_path / "late").mkdir()
    raw = simulate(tmp_path / "late", late, "steady.raw")
    pulse = measure.gate_end(raw, late, CELL.read_text())["gate_end_v"]
    print(f"  parked {parked:.6g} V (by hand 0.05), late pulse {pulse:.6g} V (by hand 0.15)")
    assert parked == pytest.approx(0.05, abs=1e-3) and pulse == pytest.approx(0.15, abs=1e-3)


def test_gate_end_refuses_a_short_run_and_a_deck_without_the_block(tmp_path, steady):
    deck = edit(STEADY_DECK.read_text(), {"tran 1p 6.66667n": "tran 1p 1.94444n"})
    raw = simulate(tmp_path, deck, "steady.raw")
    with pytest.raises(MeasureError, match="shorter than the 4 periods"):
        measure.gate_end(raw, deck, CELL.read_text())
    with pytest.raises(MeasureError):
        measure.gate_end(steady.raw, drop(steady.deck, "Xdut "), steady.cell)


def test_post_stop_prints_the_row_6_figures_and_the_gates_at_the_end(steady, figures):
    run = post("--run", steady.folder, "--schematic", CELL, cwd=steady.folder, bench="stop")
    assert run.returncode == 0 and not run.stderr
    printed = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in run.stdout.splitlines()
                   if not line.startswith("# "))
    print(f"  {sorted(printed)}")
    assert "gate_end_v" in printed and "pout_dbm" not in printed and "drain_eff_pct" not in printed
    for name in ("vds_lv_peak_v", "vgd_room_v", "vds_hv_peak_v", "vdb_room_v"):
        assert float(printed[name]) == pytest.approx(figures[name], rel=1e-5)


def test_post_stop_fails_without_a_raw_file(steady, tmp_path):
    (tmp_path / "run.sp").write_text(steady.deck)
    run = post("--run", tmp_path, "--schematic", CELL, cwd=tmp_path, bench="stop")
    assert run.returncode != 0 and "steady.raw does not exist" in run.stderr and not run.stdout
