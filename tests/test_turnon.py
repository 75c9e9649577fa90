# Turn-on cases: decks and table

from pathlib import Path

import pytest

from gwatta import bench, measure
from gwatta.bench import RunError
from gwatta.studies import turnon

ROOT = Path(__file__).resolve().parent.parent
DECK = (ROOT / "benches" / "steady.sp").read_text()


def test_abrupt_start_has_full_drive_and_the_enable_at_once():
    text = turnon.abrupt(DECK)
    assert measure.parameters(text)["ramp"] == pytest.approx(turnon.FIRST_INSTANT)
    assert measure.parameters(text)["en_at"] == pytest.approx(turnon.FIRST_INSTANT)
    assert measure.parameters(DECK)["ramp"] == 10 and measure.parameters(DECK)["en_at"] == 2.5


def test_early_enable_keeps_the_drive_ramp():
    values = measure.parameters(turnon.early_enable(DECK))
    assert values["en_at"] == pytest.approx(turnon.FIRST_INSTANT) and values["ramp"] == 10


def test_supply_ramp_ramps_only_the_power_stage_supply():
    text = turnon.supply_ramp(DECK)
    lines = [line for line in text.splitlines() if line.startswith("Vpa ")]
    print(lines)
    assert lines == [f"Vpa pa 0 pwl(0 0 {{{turnon.SUPPLY_RAMP_PERIODS}*period}} {{vdd_pa}})"]
    assert "Vvdd vdd 0 {vdd}" in text


def test_supply_ramp_refuses_a_deck_without_the_supply():
    with pytest.raises(RunError):
        turnon.supply_ramp(DECK.replace("Vpa pa 0 {vdd_pa}", "Vpa pa 0 1.5"))


def figures(value, room=0.05):
    return {name: value for name in bench.PEAKS} | {name: room for name in bench.ROOMS}


def test_table_takes_the_worst_over_k_half_and_marks_misses():
    found = {}
    for case in turnon.CASES:
        for corner in turnon.FAST:
            found[(case, corner, -0.2)] = figures(1.49, room=0.02)
            found[(case, corner, 0.6)] = figures(1.51, room=-0.01)
    text = turnon.table(found)
    print(text)
    row = next(line for line in text.splitlines() if line.startswith("| vds_lv_peak_v"))
    assert row.count("**1.510**") == 2 * len(turnon.CASES)
    row = next(line for line in text.splitlines() if line.startswith("| vgd_lv_peak_v"))
    assert "**" not in row and row.count("1.510") == 2 * len(turnon.CASES)
    row = next(line for line in text.splitlines() if line.startswith("| vsb_room_v"))
    assert row.count("**-0.010**") == 2 * len(turnon.CASES)

    # the same values in the other order
    found = {key: figures(1.49, room=0.02) if key[2] == 0.6 else figures(1.51, room=-0.01) for key in found}
    text = turnon.table(found)
    assert text.count("**1.510**") == 2 * len(turnon.CASES) and text.count("**-0.010**") == 12 * len(turnon.CASES)


def test_table_refuses_a_missing_case():
    found = {("ramped drive", "ff_cold_high", 0.0): figures(1.0)}
    with pytest.raises(RunError):
        turnon.table(found)


def test_table_of_the_steady_peaks_reads_their_own_values():
    found = {(case, corner, 0.0): {**figures(4.0), "steady": figures(1.0)}
             for case in turnon.CASES for corner in turnon.FAST}
    text = turnon.table(found, ("ramped drive",), steady=True)
    print(text)
    row = next(line for line in text.splitlines() if line.startswith("| vgd_lv_peak_v"))
    assert row.endswith("| 1.000 | 1.000 |") and "ramped drive, ff_hot_high" in text and "abrupt" not in text
    assert "room" not in text
