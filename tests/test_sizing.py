# Sizing of pa_core

import math
import random
import re
from dataclasses import replace

import pytest

from gwatta import bench, sizing
from gwatta.bench import RunError
from gwatta.cli import main
from gwatta.sizing import Knobs

AREA = 0.6
PEAKS = {"vds_lv_peak_v": 1.5, "vgd_lv_peak_v": 1.6}
ROOMS = {"vds_room_v": 0.0, "vgs_room_v": 0.0}


# knobs
@pytest.mark.parametrize("name, value", [("lv_m", 11), ("lv_m", 27), ("vcas", 2.4001), ("follow", -0.001),
                                         ("c_sec_pf", math.nan), ("en_um", 40.001), ("en_um", math.inf)])
def test_knobs_just_outside_are_refused(name, value):
    with pytest.raises(RunError, match=name):
        sizing.check(replace(Knobs(), **{name: value}))


def test_knobs_at_the_ends_are_taken():
    sizing.check(Knobs(**{name: low for name, (low, _) in sizing.RANGES.items()} | {"follow": 0.2}))
    sizing.check(Knobs(**{name: high for name, (_, high) in sizing.RANGES.items()}))


# netlists
def test_instance_sizes_take_the_knobs():
    knobs = replace(Knobs(), lv_m=20, cg1_m=40, cg2_m=50, stage4_n=15, en_um=8.0, g1_ratio=0.6)
    cells, _ = sizing.netlists(knobs, AREA)
    for stem, m in (("XMcs", 20), ("XMcg1", 40), ("XMcg2", 50), ("XMn4", 15), ("XMp4", 22), ("XMn3", 6),
                    ("XMp3", 7)):
        for half in "pn":
            assert re.search(rf"^{stem}_{half} .* m={m}$", cells, re.MULTILINE), f"{stem}_{half} m={m}"
    assert re.search(r"^XMe3 .* m=24$", cells, re.MULTILINE)
    assert re.search(r"^XRen .* l=8u ", cells, re.MULTILINE)
    # 6 x 47 / 12 = 23.5, rounded to even; divider of 400 and 600 ohm: (400 - 70) / 256.9 and (600 - 70) / 256.9 um
    assert re.search(r"^XRg1a .* l=1.285u ", cells, re.MULTILINE)
    assert re.search(r"^XRg1b .* l=2.065u ", cells, re.MULTILINE)


def test_a_follower_below_the_smallest_plate_is_refused():
    with pytest.raises(RunError, match="smallest cap_cmim"):
        sizing.instance_sizes(replace(Knobs(), follow=0.005, follow_pf=3.0))


def test_instance_sizes_refuse_a_value_that_is_not_finite():
    with pytest.raises(RunError, match="follow_pf"):
        sizing.instance_sizes(replace(Knobs(), follow_pf=math.nan))


def test_deck_sizes_the_wells_with_the_devices():
    _, text = sizing.netlists(replace(Knobs(), cg1_m=25, cg2_m=64, vcas=1.9, c_sec_pf=0.8), AREA)
    # sqrt(0.6 um2/um x 25 x 40 um) + 2 x 2 um rim; with 64 x 40 um
    assert "Xiso1_p xdut.x1_p xdut.vcg1 vss_i isolbox w=28.49u l=28.49u" in text
    assert "Xiso2_n xdut.x2_n drain_n vss_i isolbox w=43.19u l=43.19u" in text
    assert "vcas_nom=1.9 c_sec=0.8p" in text


# figures
RUN_A = {"pout_dbm": 16.0, "drain_eff_pct": 44.0, "pae_pct": 30.0, "edge_ps": 20.0, "well_over_nside_v": 0.02,
         "duty_p_pct": 49.0, "duty_n_pct": 50.5, "vds_lv_peak_v": 1.40, "vgd_lv_peak_v": 1.20,
         "vds_room_v": 0.10, "vgs_room_v": 0.02}
RUN_B = {"pout_dbm": 17.0, "drain_eff_pct": 42.0, "pae_pct": 31.0, "edge_ps": 30.0, "well_over_nside_v": 0.05,
         "duty_p_pct": 51.5, "duty_n_pct": 50.2, "vds_lv_peak_v": 1.30, "vgd_lv_peak_v": 1.45,
         "vds_room_v": 0.04, "vgs_room_v": 0.08}


@pytest.mark.parametrize("runs", [(RUN_A, RUN_B), (RUN_B, RUN_A)])
def test_combine_takes_the_worst_in_either_order(runs):
    worst = sizing.combine(list(runs), PEAKS, ROOMS)
    assert worst == {"pout_dbm": 16.0, "drain_eff_pct": 42.0, "pae_pct": 30.0, "edge_ps": 30.0,
                     "well_over_nside_v": 0.05, "vds_lv_peak_v": 1.40, "vgd_lv_peak_v": 1.45,
                     "vds_room_v": 0.04, "vgs_room_v": 0.02, "duty_p_pct": 51.5, "duty_n_pct": 50.5}


def test_combine_refuses_no_runs_and_a_missing_figure():
    with pytest.raises(RunError):
        sizing.combine([], PEAKS, ROOMS)
    with pytest.raises(RunError, match="vgs_room_v"):
        sizing.combine([{key: value for key, value in RUN_A.items() if key != "vgs_room_v"}], PEAKS, ROOMS)


def test_score_counts_a_peak_a_room_or_a_well_just_past():
    worst = sizing.combine([RUN_A], PEAKS, ROOMS) | {"vgs_room_v": 0.05, "duty_p_pct": 50.0}
    assert sizing.score(worst, PEAKS, ROOMS) == (0.0, 44.0)
    margin = sizing.TARGETS["peak_margin_v"]
    past = worst | {"vds_lv_peak_v": 1.5 - margin + 0.01}
    assert sizing.score(past, PEAKS, ROOMS)[0] == pytest.approx(-0.1)
    tight = worst | {"vgs_room_v": margin - 0.01}
    assert sizing.score(tight, PEAKS, ROOMS)[0] == pytest.approx(-0.1)
    forward = worst | {"well_over_nside_v": 0.11}
    assert sizing.score(forward, PEAKS, ROOMS)[0] == pytest.approx(-0.1)


def test_score_prefers_efficiency_among_points_that_meet_the_targets():
    base = sizing.combine([RUN_A], PEAKS, ROOMS) | {"vgs_room_v": 0.05, "duty_p_pct": 50.0}
    first, second = base | {"drain_eff_pct": 43.0}, base | {"drain_eff_pct": 45.0}
    for pair in ([first, second], [second, first]):
        assert max(pair, key=lambda worst: sizing.score(worst, PEAKS, ROOMS)) is second


def test_row6_rows_of_the_specification():
    peaks, rooms = sizing.row6_rows()
    print(f"  peaks {peaks}, rooms {rooms}")
    assert peaks == {name: 1.5 if name == "vds_lv_peak_v" else 1.6 for name in bench.PEAKS}
    assert rooms == {name: 0 for name in bench.ROOMS}


def test_idle_just_at_and_just_past_a_milliampere():
    assert sizing.check_idle({"idle_ma": 1.0}) == {"idle_ma": 1.0}
    with pytest.raises(RunError, match="1.001 mA before any drive, above 1 mA"):
        sizing.check_idle({"idle_ma": 1.001})


def test_a_run_that_idles_above_a_milliampere_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "simulate", lambda *arguments: {"idle_ma": 4.2})
    with pytest.raises(RunError, match="4.2 mA before any drive"):
        sizing.simulate(tmp_path, Knobs(), {}, 0.0, None, AREA)
    monkeypatch.setattr(bench, "simulate", lambda *arguments: {"idle_ma": math.nan})
    with pytest.raises(RunError, match="before any drive"):
        sizing.simulate(tmp_path, Knobs(), {}, 0.0, None, AREA)


# steps
def test_draw_stays_inside_the_ranges_and_repeats_with_its_seed():
    first = [sizing.draw(random.Random(3), Knobs(), 2.0) for _ in range(20)]
    again = [sizing.draw(random.Random(3), Knobs(), 2.0) for _ in range(20)]
    assert first == again
    for moved in first:
        sizing.check(moved)


def test_ranges_and_settings_from_the_command_line():
    ranges = sizing.with_ranges(["lv_m=14,20", "vcas=1.6,1.9"])
    assert ranges["lv_m"] == (14, 20) and ranges["vcas"] == (1.6, 1.9)
    assert sizing.with_values(Knobs(), ["cg2_m=28"]).cg2_m == 28
    for bad in (["lv_m=20,14"], ["nothing=1,2"], ["vcas=1.5"]):
        with pytest.raises(RunError):
            sizing.with_ranges(bad)
    with pytest.raises(RunError):
        sizing.with_values(Knobs(), ["cg2_m=lots"])


# sizing file
def test_sizing_file_round_trip_and_garbled(tmp_path):
    path = tmp_path / "sizing.toml"
    knobs = replace(Knobs(), lv_m=18, vcas=1.9)
    settings = {"seed": 1, "points": 2, "start": {"lv_m": 16}}
    sizing.write(path, knobs, {("steady", "tt", 0.0): {"drain_eff_pct": 45.0}}, "gwatta size", settings, AREA)
    text = path.read_text()
    print(text)
    assert text.startswith("# pa_core sizing, generated by gwatta.sizing")
    loaded, data = sizing.load(path)
    assert loaded == knobs and data["steady"][0]["drain_eff_pct"] == 45.0
    assert data["instances"]["XMcs"] == {"m": "18"} and data["bench"]["vcas_nom"] == "1.9"
    path.write_text(text.replace("lv_m = 18", "lv_m = 40"))
    with pytest.raises(RunError, match="lv_m"):
        sizing.load(path)
    for garbled in ("[knobs]\nlv_m = \n", "[knobs\n", "[knobs]\nwidth = 3\n", ""):
        path.write_text(garbled)
        with pytest.raises(RunError, match="cannot read"):
            sizing.load(path)


def test_load_refuses_a_missing_knob_and_a_count_that_is_not_whole(tmp_path):
    path = tmp_path / "sizing.toml"
    sizing.write(path, Knobs(), {}, "gwatta size", {"seed": 1}, AREA)
    text = path.read_text()
    path.write_text(re.sub(r"^follow = .*\n", "", text, flags=re.MULTILINE))
    with pytest.raises(RunError, match="has no follow$"):
        sizing.load(path)
    path.write_text(text.replace("cg1_m = 36", "cg1_m = 35.5"))
    with pytest.raises(RunError, match="cg1_m = 35.5 is not a whole number"):
        sizing.load(path)
    path.write_text(text.replace("cg1_m = 36", "cg1_m = true"))
    with pytest.raises(RunError, match="cg1_m = True"):
        sizing.load(path)


def test_sizing_file_writes_the_search_runs_as_a_table():
    knobs, data = sizing.load()
    print(data["search"]["runs"])
    assert [(run["corner"], run["k_half"]) for run in data["search"]["runs"]] == list(sizing.SEARCH_RUNS)


def test_command_refuses_a_garbled_start(tmp_path, capsys):
    path = tmp_path / "garbled.toml"
    path.write_text("[knobs]\nwidth = 3\n")
    assert main(["size", "--start", str(path), "--work", str(tmp_path)]) == 2
    assert "cannot read the knobs" in capsys.readouterr().err
