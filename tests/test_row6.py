# Row 6 trade: front, worst case and broken runs

import random
import shutil
from dataclasses import asdict
from pathlib import Path

import pytest

from gwatta import row6, sizing, study
from gwatta.measure import MeasureError
from gwatta.sizing import SizingError

CASES = Path(__file__).resolve().parent / "cases"


def run(pout=18.0, efficiency=42.0, drain=4.3, pae=30.0, peak=1.0, von=100.0):
    """Synthetic figures of one run: every peak at `peak`, the steady drain peak at `drain`."""
    figures = {"pout_dbm": pout, "drain_eff_pct": efficiency, "pae_pct": pae, "von_drain_pct": von}
    figures.update({name: peak for name in study.PEAKS})
    figures["steady"] = {name: peak for name in study.PEAKS}
    figures["steady"]["vdb_hv_peak_v"] = drain
    return figures


def draw(efficiency=42.0, pout=18.0, drain=4.3):
    """Sweep figures of one draw: the weak corner sets pout and efficiency, the fast one the drain peak."""
    return {row6.WEAK: run(pout=pout, efficiency=efficiency, drain=3.0), row6.FAST: run(drain=drain)}


# draws
def test_draw_moves_only_the_tuning_and_switch_knobs():
    base, _ = sizing.load()
    generator = random.Random(3)
    points = [row6.draw(generator, base) for _ in range(50)]
    print(f"  knobs {row6.knobs()}, first draw {points[0]}")
    for point in points:
        assert point.lv_fingers % sizing.FINGERS_PER_INSTANCE == 0
        for name in row6.knobs():
            low, high = row6.RANGES[name]
            assert low <= getattr(point, name) <= high, name
        for name in set(asdict(base)) - set(row6.knobs()):
            assert getattr(point, name) == getattr(base, name), name
    assert row6.draw(random.Random(3), base) == points[0]


# bench copy
def test_bench_option_goes_before_the_control_block():
    deck = sizing.STEADY.read_text().replace(row6.BENCH_OPTION + "\n", "")
    assert row6.bench(sizing.STEADY.read_text()) == sizing.STEADY.read_text()
    text = row6.bench(deck)
    lines = text.splitlines()
    print(f"  {lines[lines.index('.control') - 1]}")
    assert lines[lines.index(".control") - 1] == row6.BENCH_OPTION
    assert text.replace(row6.BENCH_OPTION + "\n", "") == deck
    with pytest.raises(SizingError, match="0 .control lines"):
        row6.bench(deck.replace(".control", "* control"))


# front
def test_front_keeps_the_more_efficient_draw_in_either_order():
    low, high = draw(efficiency=41.0, drain=4.30), draw(efficiency=43.5, drain=4.40)
    print("  41.0 % then 43.5 % in the 4.25 V bin, then the reverse")
    assert row6.front([low, high]) == [1]
    assert row6.front([high, low]) == [0]


def test_front_needs_14_dbm_at_the_weak_corner():
    short = draw(efficiency=48.0, pout=13.99, drain=4.30)
    enough = draw(efficiency=41.0, pout=14.0, drain=4.35)
    print("  13.99 dBm at 48 % against 14.0 dBm at 41 %")
    assert row6.front([short, enough]) == [1]
    assert row6.front([enough, short]) == [0]
    assert row6.front([short]) == []


@pytest.mark.parametrize("peak, index", [(4.2499, 16), (4.25, 17), (4.4999, 17), (4.5, 18), (4.75, 19)])
def test_bin_edges(peak, index):
    print(f"  {peak} V in bin {row6.bin_of(peak)}")
    assert row6.bin_of(peak) == index


def test_front_splits_at_a_bin_edge_and_rises_by_drain_peak():
    draws = [draw(efficiency=40.0, drain=4.75), draw(efficiency=45.0, drain=4.4999), draw(efficiency=44.0, drain=4.5),
             draw(efficiency=46.0, drain=4.25)]
    ranks = row6.front(draws)
    print(f"  front {ranks}")
    assert ranks == [3, 2, 0]


def test_front_refuses_a_draw_without_its_drain_peak():
    broken = draw()
    del broken[row6.FAST]["steady"]
    with pytest.raises(SizingError, match="vdb_hv_peak_v"):
        row6.front([draw(), broken])
    with pytest.raises(SizingError, match="ff_hot_high"):
        row6.front([{row6.WEAK: run()}])


def test_front_refuses_a_figure_that_is_not_a_number():
    with pytest.raises(SizingError, match="nan"):
        row6.front([draw(efficiency=float("nan"))])


# worst case
def test_worst_names_the_corner_in_either_order():
    weak = run(pout=15.0, efficiency=39.0, drain=3.1, peak=1.2, von=90.0)
    fast = run(pout=22.0, efficiency=44.0, drain=4.6, peak=1.4, von=150.0)
    keys = [("ss_hot_low", 0.0), ("ff_cold_high", 0.6)]
    for order in (keys, keys[::-1]):
        runs = {key: weak if key[0] == "ss_hot_low" else fast for key in order}
        found = row6.worst(runs)
        print(f"  order {[key[0] for key in order]}: pout {found['pout_dbm']}, drain {found['steady.vdb_hv_peak_v']}")
        assert found["pout_dbm"] == (15.0, "ss_hot_low", 0.0)
        assert found["drain_eff_pct"] == (39.0, "ss_hot_low", 0.0)
        assert found["von_drain_pct"] == (150.0, "ff_cold_high", 0.6)
        assert found["vds_hv_peak_v"] == (1.4, "ff_cold_high", 0.6)
        assert found["steady.vdb_hv_peak_v"] == (4.6, "ff_cold_high", 0.6)


def test_worst_refuses_a_run_without_a_figure():
    broken = run()
    del broken["pae_pct"]
    with pytest.raises(SizingError, match="pae_pct"):
        row6.worst({("tt", 0.0): run(), ("tt", 0.6): broken})


def test_table_marks_misses():
    points = [sizing.load()[0]]
    confirmed = [{("ss_hot_low", 0.0): run(efficiency=39.5, peak=2.0), ("ff_hot_high", 0.0): run(peak=1.55)}]
    text = row6.curve_table(points, [draw(drain=4.4)], [0]) + row6.worst_table(confirmed)
    print(text)
    assert "| 0 | 0 | 4.25 to 4.50 |" in text
    assert "| drain_eff_pct | ≥ 40 | **39.50** (ss_hot_low, +0.0) |" in text
    assert "| vds_lv_peak_v | ≤ 1.5 | **2.00** (ss_hot_low, +0.0) |" in text
    assert "| vds_hv_peak_v | ≤ 3 | 2.00 (ss_hot_low, +0.0) |" in text


def test_lower_limits_come_from_the_specification(tmp_path):
    found = row6.minima()
    print(f"  {found}")
    assert found == {"pout_dbm": 14.0, "drain_eff_pct": 40.0, "pae_pct": 25.0}
    shutil.copy(CASES / "row6_limits.toml", tmp_path / "limits.toml")
    with pytest.raises(SizingError, match="pae_pct"):
        row6.minima(tmp_path / "limits.toml")


# broken runs
def complete_run(folder):
    shutil.copy(CASES / "figures_steady.sp", folder / "run.sp")
    shutil.copy(CASES / "figures_cell.spice", folder / "cells.spice")


def test_a_run_without_its_raw_file_fails(tmp_path):
    complete_run(tmp_path)
    with pytest.raises(MeasureError, match="does not exist") as error:
        row6.steady_peaks(tmp_path)
    print(f"  {error.value}")


def test_a_garbled_raw_file_fails(tmp_path):
    complete_run(tmp_path)
    shutil.copy(CASES / "row6_garbled.raw", tmp_path / "steady.raw")
    with pytest.raises(MeasureError, match="not a readable raw file") as error:
        row6.steady_peaks(tmp_path)
    print(f"  {error.value}")


def test_a_run_without_its_deck_fails(tmp_path):
    with pytest.raises(MeasureError, match="no complete run"):
        row6.steady_peaks(tmp_path)


def test_the_job_reports_a_missing_raw_file_as_an_error(tmp_path, monkeypatch):
    def simulate(folder, *arguments, **options):
        complete_run(Path(folder))
        return run()

    monkeypatch.setattr(sizing, "simulate", simulate)
    figures, error = row6._job((tmp_path, None, None, 0.0, None, None, None))
    print(f"  figures {figures}, error {error!r}")
    assert figures is None and "does not exist" in error


def test_a_failed_ngspice_run_stops_the_sweep(tmp_path):
    base, _ = sizing.load()
    with pytest.raises(SizingError, match="draw 0 at ss_hot_low failed") as error:
        row6.sweep([base], 1, tmp_path, tmp_path / "no_models", sizing.corners(), log=print)
    print(f"  {error.value}")
