# Start study: runs and tables

import pytest

from gwatta import bench, sizing
from gwatta.bench import RunError
from gwatta.studies import turnon

CASES = ("ramped drive", "supply falls")


def figures(peak, room=0.05, well=0.05, device="XMcg2_p"):
    found = {name: peak for name in bench.PEAKS} | {name: room for name in bench.ROOMS}
    found |= {f"well_{well_name}_over_nside_v": well for well_name in turnon.WELLS}
    found["devices"] = {name: (device, 1e-9) for name in bench.ROOMS}
    found["steady"] = {name: peak - 0.1 for name in bench.PEAKS}
    return found


def found_runs(first, second):
    """Two k_half values of every case and fast corner, the first and second figures."""
    found = {}
    for case in CASES:
        for corner in turnon.FAST:
            found[(case, corner, -0.2)] = first
            found[(case, corner, 0.6)] = second
    return found


def row(text, start, corner, table=0):
    block = text.split("\n\n")[table]
    return next(line for line in block.splitlines() if line.startswith(f"| {start} | {corner} |"))


def test_table_takes_the_worst_over_k_half_in_both_orders():
    low, high = figures(1.49, room=0.02, well=0.09, device="XMn1_p"), figures(1.51, room=-0.01, well=0.11)
    for found, worst in ((found_runs(low, high), "k_half 0.6"), (found_runs(high, low), "k_half -0.2")):
        text = turnon.table(found, CASES)
        print(text)
        peaks = row(text, "ramped drive", "ff_cold_high")
        assert peaks.count("**1.510**") == 1 and peaks.count("1.510") == len(bench.PEAKS)
        rooms = row(text, "supply falls", "ff_hot_high", 1)
        assert rooms.count("**-0.010**") == len(bench.ROOMS) and "XMcg2_p" in rooms and worst in rooms
        wells = row(text, "ramped drive", "ff_hot_high", 2)
        assert wells.count("**0.110**") == len(turnon.WELLS)


def test_table_marks_only_what_passes_a_limit():
    for peak, room, well, bold in ((1.5, 0.0, 0.1, 0), (1.501, -0.001, 0.101, 1)):
        text = turnon.table(found_runs(figures(peak, room, well), figures(peak, room, well)), CASES)
        print(text)
        assert row(text, "ramped drive", "ff_cold_high").count("**") == 2 * bold
        assert row(text, "ramped drive", "ff_cold_high", 1).count("**") == 2 * bold * len(bench.ROOMS)
        assert row(text, "ramped drive", "ff_cold_high", 2).count("**") == 2 * bold * len(turnon.WELLS)


def test_table_refuses_a_missing_case_or_figure():
    with pytest.raises(RunError, match="no run of"):
        turnon.table({("ramped drive", "ff_cold_high", 0.0): figures(1.0)}, CASES)
    broken = figures(1.0)
    del broken["vgd_room_v"]
    with pytest.raises(RunError, match="vgd_room_v"):
        turnon.table(found_runs(figures(1.0), broken), CASES)


def test_steady_table_reads_the_last_periods():
    text = turnon.steady_table(found_runs(figures(1.4), figures(1.45)), "ramped drive")
    print(text)
    assert "| ff_cold_high | 1.350 |" in text and "1.300" not in text


def fake_run(result):
    def run_deck(folder, cells, deck, corner, k_half, models):
        if isinstance(result, Exception):
            raise result
        (folder / "run.sp").write_text(deck)
        (folder / "cells.spice").write_text(cells)
        return ""
    return run_deck


@pytest.mark.parametrize("result, message", [
    (RunError("ngspice failed in run (exit 1)"), "ngspice failed"),
    ({name: 1.0 for name in bench.PEAKS} | {"idle_ma": 0.0}, "gives no vds_room_v"),
])
def test_a_start_that_fails_or_prints_no_room_fails(tmp_path, monkeypatch, result, message):
    monkeypatch.setattr(bench, "run_deck", fake_run(result))
    figures = {} if isinstance(result, Exception) else dict(result)
    monkeypatch.setattr(turnon.measure, "steady_run", lambda *args, **kwargs: (dict(figures), {}))
    monkeypatch.setattr(turnon.measure, "peak_devices", lambda *args, **kwargs: {})
    knobs, _ = sizing.load()
    print(f"start with {message!r} expected")
    with pytest.raises(RunError, match=message):
        turnon.run(knobs, 1, tmp_path, k_halves=(0.0,), cases=("ramped drive",), corners=("ff_cold_high",))
