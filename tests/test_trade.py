# Row 6 trade: front, worst case and broken runs

import random
import shutil
from dataclasses import asdict
from pathlib import Path

import pytest

from gwatta import bench, design, sizing
from gwatta.bench import RunError
from gwatta.measure import MeasureError
from gwatta.studies import trade

CASES = Path(__file__).resolve().parent / "cases"


def run(pout=18.0, efficiency=42.0, drain=4.3, pae=30.0, peak=1.0, von=100.0):
    """Synthetic figures of one run: every peak at `peak`, the steady drain peak at `drain`."""
    figures = {"pout_dbm": pout, "drain_eff_pct": efficiency, "pae_pct": pae, "von_drain_pct": von}
    figures.update({name: peak for name in bench.PEAKS})
    figures["steady"] = {name: peak for name in bench.PEAKS}
    figures["steady"]["vdb_hv_peak_v"] = drain
    return figures


def draw(efficiency=42.0, pout=18.0, drain=4.3):
    """Sweep figures of one draw: the weak corner sets pout and efficiency, the fast one the drain peak."""
    return {trade.WEAK: run(pout=pout, efficiency=efficiency, drain=3.0), trade.FAST: run(drain=drain)}


# draws
def test_draw_moves_only_the_tuning_and_switch_knobs():
    base, _ = sizing.load()
    generator = random.Random(3)
    points = [trade.draw(generator, base) for _ in range(50)]
    print(f"  knobs {trade.knobs()}, first draw {points[0]}")
    for point in points:
        assert point.lv_fingers % design.FINGERS_PER_INSTANCE == 0
        for name in trade.knobs():
            low, high = trade.RANGES[name]
            assert low <= getattr(point, name) <= high, name
        for name in set(asdict(base)) - set(trade.knobs()):
            assert getattr(point, name) == getattr(base, name), name
    assert trade.draw(random.Random(3), base) == points[0]


# bench copy
def test_bench_option_goes_before_the_control_block():
    deck = bench.STEADY.read_text().replace(trade.BENCH_OPTION + "\n", "")
    assert trade.with_bench_option(bench.STEADY.read_text()) == bench.STEADY.read_text()
    text = trade.with_bench_option(deck)
    lines = text.splitlines()
    print(f"  {lines[lines.index('.control') - 1]}")
    assert lines[lines.index(".control") - 1] == trade.BENCH_OPTION
    assert text.replace(trade.BENCH_OPTION + "\n", "") == deck
    with pytest.raises(RunError, match="0 .control lines"):
        trade.with_bench_option(deck.replace(".control", "* control"))


# front
def test_front_keeps_the_more_efficient_draw_in_either_order():
    low, high = draw(efficiency=41.0, drain=4.30), draw(efficiency=43.5, drain=4.40)
    print("  41.0 % then 43.5 % in the 4.25 V bin, then the reverse")
    assert trade.front([low, high]) == [1]
    assert trade.front([high, low]) == [0]


def test_front_needs_14_dbm_at_the_weak_corner():
    short = draw(efficiency=48.0, pout=13.99, drain=4.30)
    enough = draw(efficiency=41.0, pout=14.0, drain=4.35)
    print("  13.99 dBm at 48 % against 14.0 dBm at 41 %")
    assert trade.front([short, enough]) == [1]
    assert trade.front([enough, short]) == [0]
    assert trade.front([short]) == []


@pytest.mark.parametrize("peak, index", [(4.2499, 16), (4.25, 17), (4.4999, 17), (4.5, 18), (4.75, 19)])
def test_bin_edges(peak, index):
    print(f"  {peak} V in bin {trade.bin_of(peak)}")
    assert trade.bin_of(peak) == index


def test_front_splits_at_a_bin_edge_and_rises_by_drain_peak():
    draws = [draw(efficiency=40.0, drain=4.75), draw(efficiency=45.0, drain=4.4999), draw(efficiency=44.0, drain=4.5),
             draw(efficiency=46.0, drain=4.25)]
    ranks = trade.front(draws)
    print(f"  front {ranks}")
    assert ranks == [3, 2, 0]


def test_front_refuses_a_draw_without_its_drain_peak():
    broken = draw()
    del broken[trade.FAST]["steady"]
    with pytest.raises(RunError, match="vdb_hv_peak_v"):
        trade.front([draw(), broken])
    with pytest.raises(RunError, match="ff_hot_high"):
        trade.front([{trade.WEAK: run()}])


def test_front_refuses_a_figure_that_is_not_a_number():
    with pytest.raises(RunError, match="nan"):
        trade.front([draw(efficiency=float("nan"))])


# worst case
def test_worst_names_the_corner_in_either_order():
    weak = run(pout=15.0, efficiency=39.0, drain=3.1, peak=1.2, von=90.0)
    fast = run(pout=22.0, efficiency=44.0, drain=4.6, peak=1.4, von=150.0)
    keys = [("ss_hot_low", 0.0), ("ff_cold_high", 0.6)]
    for order in (keys, keys[::-1]):
        runs = {key: weak if key[0] == "ss_hot_low" else fast for key in order}
        found = trade.worst(runs)
        print(f"  order {[key[0] for key in order]}: pout {found['pout_dbm']}, drain {found['steady.vdb_hv_peak_v']}")
        assert found["pout_dbm"] == (15.0, "ss_hot_low", 0.0)
        assert found["drain_eff_pct"] == (39.0, "ss_hot_low", 0.0)
        assert found["von_drain_pct"] == (150.0, "ff_cold_high", 0.6)
        assert found["vds_hv_peak_v"] == (1.4, "ff_cold_high", 0.6)
        assert found["steady.vdb_hv_peak_v"] == (4.6, "ff_cold_high", 0.6)


def test_worst_refuses_a_run_without_a_figure():
    broken = run()
    del broken["pae_pct"]
    with pytest.raises(RunError, match="pae_pct"):
        trade.worst({("tt", 0.0): run(), ("tt", 0.6): broken})


def test_table_marks_misses():
    points = [sizing.load()[0]]
    confirmed = [{("ss_hot_low", 0.0): run(efficiency=39.5, peak=2.0), ("ff_hot_high", 0.0): run(peak=1.55)}]
    text = trade.curve_table(points, [draw(drain=4.4)], [0]) + trade.worst_table(confirmed)
    print(text)
    assert "| 0 | 0 | 4.25 to 4.50 |" in text
    assert "| drain_eff_pct | ≥ 40 | **39.50** (ss_hot_low, +0.0) |" in text
    assert "| vds_lv_peak_v | ≤ 1.5 | **2.00** (ss_hot_low, +0.0) |" in text
    assert "| vds_hv_peak_v | ≤ 3 | 2.00 (ss_hot_low, +0.0) |" in text


def test_lower_limits_come_from_the_specification(tmp_path):
    found = trade.minima()
    print(f"  {found}")
    assert found == {"pout_dbm": 14.0, "drain_eff_pct": 40.0, "pae_pct": 25.0}
    shutil.copy(CASES / "row6_limits.toml", tmp_path / "limits.toml")
    with pytest.raises(RunError, match="pae_pct"):
        trade.minima(tmp_path / "limits.toml")


# broken runs
def complete_run(folder):
    shutil.copy(CASES / "figures_steady.sp", folder / "run.sp")
    shutil.copy(CASES / "figures_cell.spice", folder / "cells.spice")


def test_a_run_without_its_raw_file_fails(tmp_path):
    complete_run(tmp_path)
    with pytest.raises(MeasureError, match="does not exist") as error:
        trade.steady_peaks(tmp_path)
    print(f"  {error.value}")


def test_a_garbled_raw_file_fails(tmp_path):
    complete_run(tmp_path)
    shutil.copy(CASES / "row6_garbled.raw", tmp_path / "steady.raw")
    with pytest.raises(MeasureError, match="not a readable raw file") as error:
        trade.steady_peaks(tmp_path)
    print(f"  {error.value}")


def test_a_run_without_its_deck_fails(tmp_path):
    with pytest.raises(MeasureError, match="no complete run"):
        trade.steady_peaks(tmp_path)


def test_the_job_reports_a_missing_raw_file_as_an_error(tmp_path, monkeypatch):
    def simulate(folder, *arguments, **options):
        complete_run(Path(folder))
        return run()

    monkeypatch.setattr(bench, "simulate", simulate)
    monkeypatch.setattr(design, "netlists", lambda *arguments: ("", ""))
    figures, error = trade._job((tmp_path, None, None, 0.0, None, None, None))
    print(f"  figures {figures}, error {error!r}")
    assert figures is None and "does not exist" in error


def test_a_failed_ngspice_run_stops_the_sweep(tmp_path):
    base, _ = sizing.load()
    with pytest.raises(RunError, match="draw 0 at ss_hot_low failed") as error:
        trade.sweep([base], 1, tmp_path, tmp_path / "no_models", bench.corners(), log=print)
    print(f"  {error.value}")
