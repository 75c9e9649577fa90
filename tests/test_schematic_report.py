# Schematic-level report of pa_core

from pathlib import Path

import pytest

from gwatta.analysis import schematic
from gwatta.analysis.closed_form import AnalysisError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pa_core.limits.toml"


def test_worst_picks_the_value_nearest_to_failing_in_either_order():
    rows = schematic.limits(LIMITS)
    for entries in ([("a", 41.0), ("b", 43.0)], [("b", 43.0), ("a", 41.0)]):
        assert schematic.worst(rows["drain_eff"], entries) == ("a", 41.0)
    for entries in ([("a", 1.49), ("b", 1.51)], [("b", 1.51), ("a", 1.49)]):
        assert schematic.worst(rows["vds_lv"], entries) == ("b", 1.51)
    for entries in ([("a", 52.5), ("b", 47.3)], [("b", 47.3), ("a", 52.5)]):
        assert schematic.worst(rows["duty_p"], entries) == ("b", 47.3)


def test_margin_just_past_each_bound():
    rows = schematic.limits(LIMITS)
    assert schematic.margin(rows["drain_eff"], 39.9) == pytest.approx(-0.1)
    assert schematic.margin(rows["vds_lv"], 1.51) == pytest.approx(-0.01)
    assert schematic.margin(rows["duty_n"], 53.1) == pytest.approx(-0.1)
    assert schematic.margin(rows["duty_n"], 46.9) == pytest.approx(-0.1)
    assert schematic.margin(rows["h2"], -60.0) is None


def write_runs(folder, text):
    for corner in schematic.CORNERS:
        path = folder / corner / "spec" / "values.csv"
        path.parent.mkdir(parents=True)
        path.write_text(text)


def test_section_refuses_a_missing_corner(tmp_path):
    with pytest.raises(AnalysisError, match="missing"):
        schematic.section(tmp_path, LIMITS)


@pytest.mark.parametrize("text", ["row,where,value,unit,netlist\npout,tt k_half=0.0,fast,dBm,schematic\n",
                                  "name,value\npout,1\n",
                                  "row,where,value,unit,netlist\npout,tt k_half=0.0,nan,dBm,schematic\n"])
def test_section_refuses_garbled_values(tmp_path, text):
    write_runs(tmp_path, text)
    with pytest.raises(AnalysisError):
        schematic.section(tmp_path, LIMITS)


def test_section_refuses_a_row_without_values(tmp_path):
    write_runs(tmp_path, "row,where,value,unit,netlist\npout,tt k_half=0.0,20,dBm,schematic\n")
    with pytest.raises(AnalysisError, match="drain_eff"):
        schematic.section(tmp_path, LIMITS)


def test_sizing_section_names_the_search_runs():
    root = Path(__file__).resolve().parent.parent
    text = schematic.sizing_section(root / "design" / "pa_core.sizing.toml")
    print(text.splitlines()[2])
    assert "ss_hot_low (k_half -0.2)" in text and "ff_cold_high (k_half 0.6)" in text


@pytest.mark.parametrize("search", ["", "[search]\nseed = 1\n", "[search]\nruns = 3\n"])
def test_sizing_section_refuses_a_file_without_search_runs(tmp_path, search):
    path = tmp_path / "sizing.toml"
    path.write_text(search + "[point]\nlv_fingers = 200\n[bench]\nc_sec = \"1p\"\n[fingers]\nmos = 10\n")
    with pytest.raises(AnalysisError):
        schematic.sizing_section(path)
