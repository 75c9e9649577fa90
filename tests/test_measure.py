# Bench measurements

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gwatta import measure
from gwatta.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = 1.8e9
PERIOD = 1 / FREQUENCY


# ngspice
def simulate(folder, format):
    """Run tests/cases/measure_sine.sp in `folder`; return its raw file, written in `format`."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the sine deck cannot run")
    shutil.copy(CASES / "measure_sine.sp", folder / "measure_sine.sp")
    name = f"sine_{format}.raw"

    # run it, check its log
    settings = {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1", "raw_name": name, "raw_format": format}
    run = subprocess.run(["ngspice", "-b", "measure_sine.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=60, env=os.environ | settings)
    log = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(log)
    if run.returncode != 0 or re.search(r"error", log, re.IGNORECASE):
        pytest.fail(f"ngspice failed on measure_sine.sp with exit {run.returncode}:\n{log[-3000:]}")
    print(f"  ngspice wrote {name}, {(folder / name).stat().st_size} bytes")
    return folder / name


def edit_point(source, target, point, row, text):
    """Copy an ASCII raw file, with row `row` (0 is time) of point `point` replaced by `text`."""
    lines = source.read_text().splitlines(keepends=True)
    first = next(index for index, line in enumerate(lines) if line.startswith(f" {point}\t"))
    if row == 0:
        lines[first] = f" {point}\t{text}\n"
    else:
        lines[first + row] = f"\t{text}\n"
    target.write_text("".join(lines))
    return target


# waveforms
def grid(periods, smallest, largest, seed=1):
    """Time points over `periods` periods with steps drawn between `smallest` and `largest`."""
    steps = np.random.default_rng(seed).uniform(smallest, largest, int(periods * PERIOD / smallest) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < periods * PERIOD]
    return np.append(time, periods * PERIOD)


def trapezoid(time, rise, fall, duty, high=1.2):
    """Pulse from 0 to `high`, rising at every period start, with `duty` measured at half height."""
    width = duty * PERIOD - (rise + fall) / 2
    corners = [0.0, rise, rise + width, rise + width + fall, PERIOD]
    return np.interp(np.mod(time, PERIOD), corners, [0.0, high, high, 0.0, 0.0])


# sine from ngspice
def test_sine_power_and_harmonic(tmp_path):
    raw = simulate(tmp_path, "binary")
    vectors = measure.read(raw, ["V(OUT)"])
    time, load = vectors["time"], vectors["V(OUT)"]
    print(f"  {time.size} points over {time[-1] * FREQUENCY:.4f} periods")

    # take the last 4 periods
    start, stop = measure.window(time, FREQUENCY, 4)
    amplitudes = measure.harmonics(time, load, FREQUENCY, start, 4, 3)
    fundamental, second = measure.power(amplitudes[1], 50), measure.power(amplitudes[2], 50)
    level, spur = measure.dbm(fundamental), measure.dbc(second, fundamental)
    print(f"  fundamental {1e3 * fundamental:.5f} mW = {level:.4f} dBm, h2 {spur:.4f} dBc, "
          f"mean {abs(amplitudes[0]):.2e} V")

    assert abs(level - 10.0) <= 0.01
    assert abs(spur + 20.0) <= 0.02


# spectrum and mean
def test_harmonics_of_a_cosine_with_phase():
    time = grid(8, 0.2e-12, 3e-12)
    omega = 2 * math.pi * FREQUENCY
    values = 0.3 + 0.8 * np.cos(omega * time + 0.7) + 0.05 * np.cos(3 * omega * time - 1.2)
    print(f"  {time.size} points, steps {1e12 * np.diff(time).min():.2f} to {1e12 * np.diff(time).max():.2f} ps")

    # check every harmonic, window off t = 0
    start, _ = measure.window(time, FREQUENCY, 5)
    amplitudes = measure.harmonics(time, values, FREQUENCY, start, 5, 4)
    expected = [0.3, 0.8 * np.exp(0.7j), 0, 0.05 * np.exp(-1.2j), 0]
    for order, (found, wanted) in enumerate(zip(amplitudes, expected)):
        print(f"  h{order}: |a| {abs(found):.6f}, phase {np.angle(found):+.5f} rad")
        assert abs(found - wanted) <= 1e-4


def test_mean_of_known_waveforms():
    time = grid(6, 0.5e-12, 1.5e-12)
    sine = 0.5 + np.sin(2 * math.pi * FREQUENCY * time)
    whole = measure.mean(time, sine, PERIOD, 5 * PERIOD)

    # A ramp is exact under the trapezoid rule, so this checks the interpolated end points.
    start, stop = 0.37 * PERIOD, 4.81 * PERIOD
    ramp = measure.mean(time, time, start, stop)
    print(f"  sine over 4 periods {whole:.7f}, ramp {ramp:.6e} s against {(start + stop) / 2:.6e} s")

    assert abs(whole - 0.5) <= 1e-5
    assert ramp == pytest.approx((start + stop) / 2, rel=1e-12)


def test_window_at_the_run_length():
    time = grid(10, 0.5e-12, 1.5e-12)
    start, stop = measure.window(time, FREQUENCY, 10)
    print(f"  10 of 10 periods: {start:.3e} s to {stop:.6e} s")
    assert start == time[0] and stop == time[-1]

    # shorten the run by 1 fs
    short = np.append(time[:-1], time[-1] - 1e-15)
    with pytest.raises(MeasureError, match="shorter"):
        measure.window(short, FREQUENCY, 10)
    start, _ = measure.window(short, FREQUENCY, 9)
    assert start == pytest.approx(PERIOD, rel=1e-5)


# largest and peak
@pytest.mark.parametrize("figures, name", [({"a": 1.49, "b": 1.51}, "b"), ({"b": 1.51, "a": 1.49}, "b"),
                                           ({"a": 1.5, "b": 1.5}, "a"), ({"b": 1.5, "a": 1.5}, "b")])
def test_largest(figures, name):
    found = measure.largest(figures)
    print(f"  {figures} -> {found}")
    assert found == (name, figures[name])


@pytest.mark.parametrize("figures, name", [({"a": 0.01, "b": -0.001}, "b"), ({"b": -0.001, "a": 0.01}, "b"),
                                           ({"a": 0.1, "b": 0.1}, "a"), ({"b": 0.1, "a": 0.1}, "b")])
def test_least(figures, name):
    found = measure.least(figures)
    print(f"  {figures} -> {found}")
    assert found == (name, figures[name])


@pytest.mark.parametrize("values, expected", [([0.2, 1.49, 1.51], 1.51), ([1.51, 1.49, 0.2], 1.51),
                                              ([0.3, -1.7, 1.2], 1.7), (np.array([-0.2, 0.1]), 0.2)])
def test_peak(values, expected):
    found = measure.peak(values)
    print(f"  {list(values)} -> {found}")
    assert found == expected


# edges and duty
@pytest.mark.parametrize("rise, fall", [(30e-12, 45e-12), (45e-12, 30e-12)])
def test_edges_of_a_trapezoid(rise, fall):
    time = grid(14, 0.5e-12, 1.5e-12)
    pulse = trapezoid(time, rise, fall, 0.5)
    start, stop = measure.window(time, FREQUENCY, 8)
    rises, falls = measure.edges(time, pulse, 0.24, 0.96, start, stop)
    print(f"  {len(rises)} rises of {1e12 * min(rises):.4f} to {1e12 * max(rises):.4f} ps, "
          f"{len(falls)} falls of {1e12 * min(falls):.4f} to {1e12 * max(falls):.4f} ps")

    assert len(rises) == len(falls) == 8
    assert np.all(np.abs(np.array(rises) - 0.6 * rise) <= 0.1e-12)
    assert np.all(np.abs(np.array(falls) - 0.6 * fall) <= 0.1e-12)


def test_edges_leave_out_a_cut_transition():
    time = grid(4, 0.5e-12, 1.5e-12)
    pulse = trapezoid(time, 30e-12, 45e-12, 0.5)

    # start the window inside the second rise
    rises, falls = measure.edges(time, pulse, 0.24, 0.96, PERIOD + 15e-12, 4 * PERIOD)
    print(f"  {len(rises)} rises, {len(falls)} falls")
    assert (len(rises), len(falls)) == (2, 3)


@pytest.mark.parametrize("inverted, expected", [(False, 0.4), (True, 0.6)])
def test_duty_of_both_polarities(inverted, expected):
    time = grid(12, 3e-12, 9e-12)
    pulse = trapezoid(time, 30e-12, 45e-12, 0.4)
    if inverted:
        pulse = 1.2 - pulse
    start, stop = measure.window(time, FREQUENCY, 8)
    found = measure.duty(time, pulse, 0.6, start, stop)
    print(f"  duty {100 * found:.4f} % on {time.size} points")
    assert abs(found - expected) <= 0.0005


def test_drain_at_switch_on():
    time = grid(6, 0.5e-12, 1.5e-12)
    gate = trapezoid(time, 30e-12, 45e-12, 0.5)
    drain = np.sin(2 * math.pi * FREQUENCY * time)

    # expect switch-on 15 ps into every period
    instants = measure.crossings(time, gate, 0.6, True)
    found = measure.at(time, drain, instants)
    print(f"  {instants.size} switch-on instants, drain {found.min():.5f} to {found.max():.5f} V")
    assert instants == pytest.approx(15e-12 + PERIOD * np.arange(6), abs=1e-16)
    assert found == pytest.approx(np.sin(2 * math.pi * FREQUENCY * 15e-12), abs=1e-4)


# bad inputs
def test_refuses_a_missing_vector(tmp_path):
    raw = simulate(tmp_path, "binary")
    with pytest.raises(MeasureError, match=r"no vector v\(nowhere\).*v\(out\)") as error:
        measure.read(raw, ["v(out)", "v(nowhere)"])
    print(f"  {error.value}")


@pytest.mark.parametrize("token", ["1.2.3e", "nan"])
def test_refuses_a_garbled_value(tmp_path, token):
    raw = simulate(tmp_path, "ascii")
    assert measure.read(raw, ["v(out)"])["time"].size > 1000
    garbled = edit_point(raw, tmp_path / "garbled.raw", 500, 1, token)
    with pytest.raises(MeasureError, match="garbled.raw") as error:
        measure.read(garbled, ["v(out)"])
    print(f"  {error.value}")


def test_reads_a_flipped_time_sign(tmp_path):
    raw = simulate(tmp_path, "ascii")
    time = measure.read(raw, [])["time"]
    flipped = edit_point(raw, tmp_path / "flipped.raw", 500, 0, f"{-time[500]:.15e}")
    again = measure.read(flipped, [])["time"]
    print(f"  point 500 reads {again[500]:.6e} s")
    assert np.array_equal(again, time)


def test_refuses_time_out_of_order(tmp_path):
    raw = simulate(tmp_path, "ascii")
    time = measure.read(raw, [])["time"]
    swapped = edit_point(raw, tmp_path / "swapped.raw", 500, 0, f"{time[502]:.15e}")
    with pytest.raises(MeasureError, match="does not increase at point 501") as error:
        measure.read(swapped, [])
    print(f"  {error.value}")


def test_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing.raw does not exist"):
        measure.read(tmp_path / "missing.raw", ["v(out)"])


def test_refuses_a_file_that_is_not_raw(tmp_path):
    text = tmp_path / "text.raw"
    text.write_text("this is not a raw file\n")
    with pytest.raises(MeasureError, match="text.raw") as error:
        measure.read(text, ["v(out)"])
    print(f"  {error.value}")


SHORT = grid(3, 0.5e-12, 1.5e-12)
FLAT = np.zeros_like(SHORT)
REFUSED = {
    "window longer than the run": lambda: measure.window(SHORT, FREQUENCY, 4),
    "window of no periods": lambda: measure.window(SHORT, FREQUENCY, 0),
    "window of part periods": lambda: measure.window(SHORT, FREQUENCY, 1.5),
    "mean past the data": lambda: measure.mean(SHORT, FLAT, PERIOD, 4 * PERIOD),
    "harmonics past the data": lambda: measure.harmonics(SHORT, FLAT, FREQUENCY, PERIOD, 3, 2),
    "harmonic at Nyquist": lambda: measure.harmonics(SHORT, FLAT, FREQUENCY, 0.0, 2, 256),
    "dbm of zero": lambda: measure.dbm(0),
    "dbm of nan": lambda: measure.dbm(math.nan),
    "dbc of zero": lambda: measure.dbc(0, 1e-3),
    "power into zero ohm": lambda: measure.power(1.0, 0),
    "peak of nothing": lambda: measure.peak([]),
    "largest of nothing": lambda: measure.largest({}),
    "largest with nan": lambda: measure.largest({"a": 1.0, "b": math.nan}),
    "least of nothing": lambda: measure.least({}),
    "least with nan": lambda: measure.least({"a": 1.0, "b": math.nan}),
    "edges of a flat line": lambda: measure.edges(SHORT, FLAT, 0.24, 0.96, 0.0, 3 * PERIOD),
    "value past the data": lambda: measure.at(SHORT, FLAT, [4 * PERIOD]),
}


@pytest.mark.parametrize("case", REFUSED)
def test_refuses(case):
    with pytest.raises(MeasureError) as error:
        REFUSED[case]()
    print(f"  {error.value}")


# MOS picks
PICK = CASES / "room" / "room_pick.spice"


def test_every_mos_is_picked():
    ports, found = measure.devices(PICK.read_text(), "pa_core")
    for device in found:
        print(f"  {device}")

    # nested devices carry their instance path, their ports the outer nets
    assert ports == ["in", "out", "vdd", "vss"]
    assert [(device.name, device.model, device.drain, device.gate, device.source, device.bulk)
            for device in found] == [("Xfirst.XMn", "sg13_lv_nmos", "mid", "in", "Xfirst.tail", "vss"),
                                     ("Xfirst.XMp", "sg13_hv_pmos", "mid", "in", "vdd", "vdd"),
                                     ("XMs", "sg13_lv_nmos", "out", "mid", "vss", "vss"),
                                     ("Mlone", "sg13g2_lv_nmos_psp", "out", "mid", "vss", "vss")]


def test_a_model_list_picks_its_own_models():
    _, found = measure.devices(PICK.read_text(), "pa_core", set(measure.MODELS))
    print(f"  {', '.join(device.name for device in found)}")
    assert [device.name for device in found] == ["Xfirst.XMn", "XMs"]


def test_an_element_without_maxima_fails():
    _, found = measure.devices(PICK.read_text(), "pa_core")
    print(f"  {measure.maxima(found[1])}")
    assert measure.maxima(found[1]) == dict(vds=3.0, vgs=3.0, vgd=3.0, vgb=3.0, vdb=1.6, vsb=1.6)
    with pytest.raises(MeasureError, match="Mlone is a sg13g2_lv_nmos_psp, which has no voltage maxima") as error:
        measure.maxima(found[3])
    print(f"  {error.value}")


def edit_pick(old, new):
    text = PICK.read_text()
    assert text.count(old) == 1, old
    return text.replace(old, new)


PICKS_REFUSED = {
    "a clamp of two terminals": (edit_pick("XCc mid vss", "XMcl mid vss nmoscl_2\nXCc mid vss"),
                                 "XMcl of model nmoscl_2 has 2 terminals, not 4"),
    "a name given twice": (edit_pick("Mlone out", "XMs out"), "XMs is instantiated twice"),
    "a subcircuit that holds itself": (edit_pick("XRt tail", "Xagain in out vdd vss stage\nXRt tail"),
                                       "subcircuit stage holds itself"),
    "a subcircuit with a net too few": (edit_pick("Xfirst in mid vdd vss stage", "Xfirst in mid vdd stage"),
                                        "Xfirst of stage has 3 nets, stage has 4 ports"),
    "a cell without MOS": (edit_pick("Xfirst in mid vdd vss stage\nXMs out mid vss vss sg13_lv_nmos w=1u l=0.13u\n"
                                     "+ ng=1\nMlone out mid vss vss sg13g2_lv_nmos_psp w=1u l=0.13u\n", ""),
                           "subcircuit pa_core holds no MOS"),
    "no such cell": (edit_pick(".subckt pa_core", ".subckt pa_driver"), "no subcircuit pa_core"),
}


@pytest.mark.parametrize("case", PICKS_REFUSED)
def test_pick_refuses(case):
    text, message = PICKS_REFUSED[case]
    with pytest.raises(MeasureError, match=re.escape(message)) as error:
        measure.devices(text, "pa_core")
    print(f"  {error.value}")


# wells
WELLS = [("Xiso1_p", "a", "n"), ("Xiso2_p", "b", "n")]


@pytest.mark.parametrize("order", [WELLS, WELLS[::-1]])
def test_each_well_over_its_n_side(order):
    waves = {"v(a)": np.array([0.0, 0.2, 0.05]), "v(b)": np.array([0.0, 0.1, 0.3]), "v(n)": np.zeros(3)}
    found = measure.well_figures(waves, order)
    print(f"  {found}")
    assert found == pytest.approx({"well_over_nside_v": 0.3, "well_xiso1_p_over_nside_v": 0.2,
                                   "well_xiso2_p_over_nside_v": 0.3})
    assert measure.well_figures(waves, []) == {}


@pytest.mark.parametrize("wells, message", [(WELLS + [("XISO1_P", "a", "n")], "instantiated twice"),
                                            ([("Xiso.1", "a", "n")], "no name")])
def test_well_figures_refuse(wells, message):
    waves = {"v(a)": np.zeros(3), "v(n)": np.zeros(3), "v(b)": np.zeros(3)}
    with pytest.raises(MeasureError, match=message) as error:
        measure.well_figures(waves, wells)
    print(f"  {error.value}")
