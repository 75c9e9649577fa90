# Cascode-node variants

import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import run_ngspice
from gwatta import bench, design, measure, sizing
from gwatta.bench import RunError
from gwatta.measure import MeasureError
from gwatta.studies import cascode

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
SCHEMATIC = (CASES / "cascode_schematic.spice").read_text()
CELL = CASES / "cascode_cell.spice"
DECK = CASES / "cascode_steady.sp"

# Peaks of tests/cases/cascode_steady.sp by hand. x_p reaches 1.55 V early and holds 1.2 V,
# x_n holds 1.3 V, drain_p pulses to 4.0 V with 4.5 V before the last 4 periods, and
# vcas_f is 1.8 V. The driver XMn4_p sets 1.9 V of lv vgd, which the switch figures skip.
WHOLE = {"x_peak_v": 1.55, "vds_lv_peak_v": 1.55, "vgd_lv_peak_v": 1.55, "vdb_lv_peak_v": 1.55,
         "vsb_hv_peak_v": 1.55, "vds_hv_peak_v": 4.5 - 1.2, "vgd_hv_peak_v": 4.5 - 1.8}
LAST = {"x_peak_v": 1.3, "vds_lv_peak_v": 1.3, "vgd_lv_peak_v": 1.2, "vdb_lv_peak_v": 1.3,
        "vsb_hv_peak_v": 1.3, "vds_hv_peak_v": 4.0 - 1.2, "vgd_hv_peak_v": 4.0 - 1.8}


def added(before, after):
    """Lines of `after` that `before` lacks, and lines of `before` that `after` lacks."""
    old, new = before.splitlines(), after.splitlines()
    return [line for line in new if line not in old], [line for line in old if line not in new]


# transforms
def test_hold_x_adds_one_capacitor_per_half():
    text = design.hold_x(SCHEMATIC, 3)
    new, gone = added(SCHEMATIC, text)
    print("\n".join(new))
    assert new == ["XCx_p x_p vss cap_cmim w=30u l=30u m=3", "XCx_n x_n vss cap_cmim w=30u l=30u m=3"]
    assert gone == []
    lines = text.splitlines()
    assert lines[lines.index("XCx_p x_p vss cap_cmim w=30u l=30u m=3") - 1].startswith("XMcg_p ")


def test_follow_drain_moves_each_gate_to_its_divider():
    text = design.follow_drain(SCHEMATIC, 20)
    new, gone = added(SCHEMATIC, text)
    print("\n".join(new))
    assert gone == ["XMcg_p drain_p vcas_f x_p vss sg13_hv_nmos w=40u l=0.45u ng=4 m=244",
                    "XMcg_n drain_n vcas_f x_n vss sg13_hv_nmos w=40u l=0.45u ng=4 m=244"]
    for half in ("p", "n"):
        assert f"XMcg_{half} drain_{half} vcg_{half} x_{half} vss sg13_hv_nmos w=40u l=0.45u ng=4 m=244" in new
        assert f"XCtop_{half} drain_{half} vcg_{half} cap_cmim w=30u l=30u m=1" in new
        assert f"XCbot_{half} vcg_{half} vss cap_cmim w=30u l=30u m=20" in new
        assert f"XRcg_{half} vcg_{half} vcas_f vss rppd w=10u l=1.8u b=0" in new
    assert len(new) == 8
    tops = [line for line in design.follow_drain(SCHEMATIC, 20, top=2).splitlines() if line.startswith("XCtop_")]
    assert [line.split()[-1] for line in tops] == ["m=2", "m=2"]


def test_cascode_bias_changes_only_vcas():
    point = sizing.start_point()
    changed = cascode.cascode_bias(point, 1.8)
    print(changed)
    assert changed == replace(point, vcas=1.8)


@pytest.mark.parametrize("transform", [design.hold_x, design.follow_drain])
def test_transforms_apply_to_the_committed_schematic(transform):
    point, _ = sizing.load()
    text = design.apply(transform(bench.SCHEMATIC.read_text(), 4), design.instance_sizes(point))
    _, found = measure.devices(text, "pa_core", set(measure.MODELS))
    chosen = cascode.switches(found)
    print([(device.name, device.gate, device.source) for device in chosen])
    assert {device.name for device in chosen} == {"XMcs_p", "XMcs_n", "XMcg_p", "XMcg_n"}


@pytest.mark.parametrize("broken", [
    pytest.param(lambda text: re.sub(r"^XMcg_n .*\n", "", text, flags=re.MULTILINE), id="no XMcg_n"),
    pytest.param(lambda text: re.sub(r"^XMcs_p .*\n", "", text, flags=re.MULTILINE), id="no XMcs_p"),
    pytest.param(lambda text: text.replace("vcas_f x_p vss", "vcas_f y_p vss"), id="x nets differ"),
    pytest.param(lambda text: text.replace("x_n vss sg13_hv_nmos", "x_n vss sg13_hv_pmos"), id="not hv nmos"),
    pytest.param(lambda text: text + "XMcg_p drain_p vcas_f x_p vss sg13_hv_nmos w=40u l=0.45u ng=4 m=1\n",
                 id="two XMcg_p"),
])
@pytest.mark.parametrize("transform", [design.hold_x, design.follow_drain])
def test_transforms_refuse_a_schematic_without_their_lines(transform, broken):
    with pytest.raises(RunError) as error:
        transform(broken(SCHEMATIC), 4)
    print(f"  {error.value}")


def test_transforms_refuse_a_taken_name_a_moved_gate_and_no_units():
    with pytest.raises(RunError, match="XCx_p"):
        design.hold_x(SCHEMATIC + "XCx_p x_p vss cap_cmim w=30u l=30u m=1\n", 2)
    with pytest.raises(RunError, match="vcas_f"):
        design.follow_drain(SCHEMATIC.replace("drain_n vcas_f x_n", "drain_n vcg_n x_n"), 20)
    for units in (0, 2.5):
        with pytest.raises(RunError):
            design.hold_x(SCHEMATIC, units)


# switch devices
def test_switches_keep_only_the_cascode_devices():
    _, found = measure.devices(CELL.read_text(), "pa_core", set(measure.MODELS))
    chosen = cascode.switches(found)
    print([device.name for device in found], "->", [device.name for device in chosen])
    assert [device.name for device in chosen] == ["XMcs_p", "XMcg_p", "XMcs_n", "XMcg_n"]
    with pytest.raises(MeasureError):
        cascode.switches([device for device in found if device.name != "XMcg_n"])


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    return run_ngspice(tmp_path_factory.mktemp("cascode"), DECK.read_text(), CELL, "steady.raw")


def test_switch_peaks_by_hand(run):
    peaks = cascode.switch_peaks(run, DECK.read_text(), CELL.read_text())
    for window, expected in (("whole", WHOLE), ("last", LAST)):
        for figure, value in expected.items():
            print(f"  {window:5s} {figure:14s} {peaks[window][figure]:.4f}, by hand {value:.4f}")
    assert peaks["whole"] == pytest.approx(WHOLE, abs=0.005)
    assert peaks["last"] == pytest.approx(LAST, abs=0.005)

    # every device, driver included, gives more
    everything = measure.peak_devices(run, DECK.read_text(), CELL.read_text())
    print(f"  every device: lv vgd {everything['vgd_lv_peak_v'][0]:.3f} V by {everything['vgd_lv_peak_v'][1]}")
    assert everything["vgd_lv_peak_v"][:2] == (pytest.approx(1.9, abs=0.005), "XMn4_p")


# failed runs
def test_a_missing_or_garbled_raw_file_fails(tmp_path):
    for raw in (tmp_path / "steady.raw", CASES / "cascode_garbled.raw"):
        with pytest.raises(MeasureError) as error:
            cascode.switch_peaks(raw, DECK.read_text(), CELL.read_text())
        print(f"  {raw.name}: {error.value}")


def test_a_failed_run_stops_every_run(tmp_path):
    corner = bench.corners()["tt"]
    arguments = (tmp_path / "run", sizing.start_point(), corner, 0.0, tmp_path, tmp_path / "absent.spice",
                 bench.STEADY)
    figures, error = cascode._job(arguments)
    print(f"  {error}")
    assert figures is None and "absent.spice" in error
    with pytest.raises(RunError, match="hold_x 2 at tt"):
        bench.run_all(cascode._job, [("hold_x", 2, "tt", 0.0)], [arguments], 1,
                       lambda key: f"{key[0]} {key[1]} at {key[2]}", lambda key, figures: None)


# worst case and limits
def figures(x=1.0, drain_eff=45.0):
    peaks = {name: x for name in cascode.PEAKS}
    return {"pout_dbm": 20.0, "drain_eff_pct": drain_eff, "pae_pct": 35.0, "switch": peaks, "switch_last": peaks}


def test_worst_picks_the_largest_or_smallest_in_either_order():
    runs = {("tt", 0.0): figures(1.2, 44.0), ("ff_hot_high", 0.6): figures(1.4, 41.0)}
    backward = dict(reversed(list(runs.items())))
    for case in (runs, backward):
        assert cascode.worst(case, "switch.x_peak_v") == (1.4, "ff_hot_high", 0.6)
        assert cascode.worst(case, "drain_eff_pct", lower=True) == (41.0, "ff_hot_high", 0.6)
        assert cascode.worst(case, "switch_last.vds_hv_peak_v") == (1.4, "ff_hot_high", 0.6)
    print(f"  {cascode.worst(backward, 'switch.x_peak_v')}")


@pytest.mark.parametrize("broken, key", [({}, "switch.x_peak_v"), ({"switch": {}}, "switch.x_peak_v"),
                                         ({"drain_eff_pct": math.nan}, "drain_eff_pct")])
def test_worst_refuses_a_missing_or_bad_figure(broken, key):
    runs = {("tt", 0.0): figures(), ("ss_hot_low", 0.0): {**figures(), **broken} if broken else {}}
    with pytest.raises(RunError) as error:
        cascode.worst(runs, key, lower=key == "drain_eff_pct")
    print(f"  {error.value}")


@pytest.mark.parametrize("figure", cascode.PEAKS)
def test_a_peak_just_past_its_limit_misses(figure):
    limit = cascode.peak_limit(figure)
    past, at = cascode.cell(limit + 0.001, "ff_hot_high", limit), cascode.cell(limit, "ff_hot_high", limit)
    print(f"  {figure}: limit {limit}, {past}, {at}")
    assert past == f"**{limit + 0.001:.3f}** (ff_hot_high)" and at == f"{limit:.3f} (ff_hot_high)"


def test_ratings_below_their_limit_miss():
    limits = cascode.spec_limits()
    print(f"  {limits}")
    assert limits == {"pout_dbm": 14, "drain_eff_pct": 40, "pae_pct": 25}
    assert cascode.cell(39.95, "ss_hot_low", 40, lower=True, digits=1) == "**40.0** (ss_hot_low)"
    assert cascode.cell(40.0, "ss_hot_low", 40, lower=True, digits=1) == "40.0 (ss_hot_low)"
    assert cascode.peak_limit("x_peak_v") == 1.5 and cascode.peak_limit("vsb_hv_peak_v") == 1.6


# table
CORNERS = ("tt", "ss_hot_low")


def found_runs(x_hold):
    found = {}
    for corner in CORNERS:
        for k_half in cascode.K_HALVES:
            found[("unchanged", None, corner, k_half)] = figures(1.2, 44.0)
            for size in cascode.VARIANTS[0].sizes:
                found[("hold_x", size, corner, k_half)] = figures(1.2, 44.0)
    found[("hold_x", 2, "ss_hot_low", 0.6)] = figures(x_hold, 41.5)
    return found


def test_table_marks_the_worst_run_and_the_efficiency_lost():
    text = cascode.table(found_runs(1.501), cascode.VARIANTS[0], CORNERS, cascode.spec_limits())
    print(text)
    row = next(line for line in text.splitlines() if line.startswith("| x over vss, whole run"))
    assert row.split(" | ")[2:] == ["1.200 (tt)", "1.200 (tt)", "**1.501** (ss_hot_low)", "1.200 (tt) |"]
    row = next(line for line in text.splitlines() if line.startswith("| drain efficiency lost"))
    assert "2.5 (ss_hot_low), 2.5 at ss_hot_low" in row and row.count("0.0 (tt), 0.0 at ss_hot_low") == 3
    text = cascode.table(found_runs(1.5), cascode.VARIANTS[0], CORNERS, cascode.spec_limits())
    assert "**" not in text


def test_table_refuses_a_missing_run():
    found = found_runs(1.2)
    del found[("hold_x", 4, "ss_hot_low", 0.0)]
    del found[("hold_x", 4, "ss_hot_low", -0.2)]
    del found[("hold_x", 4, "ss_hot_low", 0.6)]
    with pytest.raises(RunError, match="ss_hot_low"):
        cascode.table(found, cascode.VARIANTS[0], CORNERS, cascode.spec_limits())
    found = found_runs(1.2)
    del found[("hold_x", 4, "ss_hot_low", 0.0)]
    with pytest.raises(RunError) as error:
        cascode.table(found, cascode.VARIANTS[0], CORNERS, cascode.spec_limits())
    print(f"  {error.value}")


def test_report_names_its_command_and_every_variant():
    found = found_runs(1.2)
    for variant in cascode.VARIANTS[1:]:
        for size in variant.sizes:
            for corner in CORNERS:
                for k_half in cascode.K_HALVES:
                    found[(variant.folder, size, corner, k_half)] = figures()
    text = cascode.report(found, "gwatta cascode --jobs 2", corners=CORNERS)
    print(text)
    assert text.startswith("Made by `gwatta cascode --jobs 2`.")
    assert text.count("| Figure | Limit | unchanged |") == 3
    assert "bottom m=40" in text and "vcas 1.90 V" in text


def test_follower_variant_survives_the_sizing():
    variant = cascode.VARIANTS[1]
    point = variant.point(sizing.start_point(), 28)
    schematic = (Path(__file__).resolve().parent.parent / "design" / "pa_core.spice").read_text()
    text = design.apply(variant.schematic(schematic, 28), design.instance_sizes(point))
    lines = [line for line in text.splitlines() if line.startswith(("XCbot_", "XMcg_"))]
    print(lines)
    assert sum(line.startswith("XCbot_") and line.endswith("m=28") for line in lines) == 2
    assert all(" vcg_" in line for line in lines if line.startswith("XMcg_"))
