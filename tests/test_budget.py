# Budget script

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def budget():
    spec = importlib.util.spec_from_file_location("budget", ROOT / "tools" / "budget.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_counts_an_extracted_netlist(budget):
    figures = budget.parse(CASES / "budget_netlist.spice")
    print(figures)
    assert figures["ports"] == ["d", "g", "s", "vss"]
    assert (figures["mos"], figures["fingers"], figures["resistors"], figures["capacitors"]) == (2, 3, 3, 1)
    assert figures["nodes"] == 9


def test_refuses_a_card_it_does_not_know(budget):
    with pytest.raises(SystemExit, match="unexpected card"):
        budget.parse(CASES / "budget_garbled.spice")


def test_refuses_a_missing_netlist(budget, tmp_path):
    with pytest.raises(FileNotFoundError):
        budget.parse(tmp_path / "missing.spice")


def test_finger_limit_by_hand(budget):
    # 30 s for 10 periods of 300 fingers is 10 ms a finger and period, so 24 periods in 90 s take 375 fingers.
    limit = budget.finger_limit(30.0, 300, 24, 90.0)
    print(f"limit {limit}")
    assert limit == 375
    per_finger = 30.0 / (300 * 10)
    assert 375 * 24 * per_finger <= 90.0 < 376 * 24 * per_finger


def test_finger_limit_refuses_a_zero_time(budget):
    with pytest.raises(SystemExit, match="no finger limit"):
        budget.finger_limit(0.0, 300, 24, 90.0)
