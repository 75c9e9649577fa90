# Schematic-level report of pa_core

import re
from pathlib import Path

import pytest

from gwatta.analysis import schematic
from gwatta.analysis.closed_form import AnalysisError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pa_core.limits.toml"
SIZING = ROOT / "design" / "pa_core.sizing.toml"
ROOMS = ("vds_room", "vgd_room", "vgs_room", "vgb_room", "vdb_room", "vsb_room")


# worst value and margin
def test_room_rows_are_read_as_minima():
    rows = schematic.limits(LIMITS)
    for name in ROOMS:
        print(name, rows[name])
        assert rows[name]["min"] == 0 and "max" not in rows[name]


def test_worst_picks_the_value_nearest_to_failing_in_either_order():
    rows = schematic.limits(LIMITS)
    for entries in ([("a", 41.0), ("b", 43.0)], [("b", 43.0), ("a", 41.0)]):
        assert schematic.worst(rows["drain_eff"], entries) == ("a", 41.0)
    for entries in ([("a", 1.49), ("b", 1.51)], [("b", 1.51), ("a", 1.49)]):
        assert schematic.worst(rows["vds_lv"], entries) == ("b", 1.51)
    for entries in ([("a", 52.5), ("b", 47.3)], [("b", 47.3), ("a", 52.5)]):
        assert schematic.worst(rows["duty_p"], entries) == ("b", 47.3)


@pytest.mark.parametrize("name", ROOMS)
def test_worst_room_is_the_least_in_either_order(name):
    rows = schematic.limits(LIMITS)
    for entries in ([("a", 0.02), ("b", 0.05)], [("b", 0.05), ("a", 0.02)]):
        assert schematic.worst(rows[name], entries) == ("a", 0.02)
    for entries in ([("a", -0.001), ("b", 0.001)], [("b", 0.001), ("a", -0.001)]):
        assert schematic.worst(rows[name], entries) == ("a", -0.001)


def test_margin_just_past_each_bound():
    rows = schematic.limits(LIMITS)
    assert schematic.margin(rows["drain_eff"], 39.9) == pytest.approx(-0.1)
    assert schematic.margin(rows["vds_lv"], 1.51) == pytest.approx(-0.01)
    assert schematic.margin(rows["duty_n"], 53.1) == pytest.approx(-0.1)
    assert schematic.margin(rows["duty_n"], 46.9) == pytest.approx(-0.1)
    assert schematic.margin(rows["h2"], -60.0) is None


@pytest.mark.parametrize("name", ROOMS)
def test_room_margin_just_either_side_of_zero(name):
    rows = schematic.limits(LIMITS)
    assert schematic.margin(rows[name], -0.001) == pytest.approx(-0.001)
    assert schematic.margin(rows[name], 0.001) == pytest.approx(0.001)


@pytest.mark.parametrize("text", ["", "kind = 'analog'\n", "[[spec]]\nname = 'pout'\n",
                                  "[[spec]]\nname = 'pout'\nfigure = 'steady.pout_dbm'\nmin = 'low'\n",
                                  "[[spec]]\nname = 'pout'\nfigure = 'steady.pout_dbm'\nmax = nan\n", "[[spec\n"])
def test_limits_refuse_a_garbled_specification(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(AnalysisError):
        schematic.limits(path)
    with pytest.raises(AnalysisError, match="cannot read"):
        schematic.limits(tmp_path / "missing.toml")


# the table of rows
def write_runs(folder, text):
    for corner in schematic.CORNERS:
        path = folder / corner / "spec" / "values.csv"
        path.parent.mkdir(parents=True)
        path.write_text(text)


def complete_runs(rooms):
    """A values.csv with every steady and gate row of the specification, the rooms as given."""
    lines = ["row,where,value,unit,netlist"]
    for name, row in schematic.limits(LIMITS).items():
        if row["figure"].split(".")[0] not in schematic.BENCHES.split():
            continue
        for k_half in (-0.2, 0.0, 0.6):
            value = rooms[k_half] if name in ROOMS else row.get("min", row.get("max", 1.0))
            lines.append(f"{name},tt k_half={k_half},{value},V,schematic")
    return "\n".join(lines) + "\n"


def test_section_takes_every_row_with_the_least_room(tmp_path):
    write_runs(tmp_path, complete_runs({-0.2: 0.05, 0.0: -0.002, 0.6: 0.03}))
    text = schematic.section(tmp_path, LIMITS)
    for name in schematic.limits(LIMITS):
        assert re.search(rf"^\| {name}( \(stretch\))? \|", text, re.MULTILINE), name
    for name in ROOMS:
        line = next(line for line in text.splitlines() if line.startswith(f"| {name} |"))
        print(line)
        assert "| >= 0 | -0.002 | -0.002 | -0.002 | -0.002 | -0.002 |" in line
    assert "| band (stretch) | band.drop_db dB | <= 1 | not run |" in text
    assert "measure band and area, so the table has no value" in text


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


def test_section_refuses_a_missing_room_row(tmp_path):
    text = complete_runs({-0.2: 0.05, 0.0: 0.04, 0.6: 0.03})
    write_runs(tmp_path, "".join(line + "\n" for line in text.splitlines() if not line.startswith("vsb_room,")))
    with pytest.raises(AnalysisError, match="vsb_room"):
        schematic.section(tmp_path, LIMITS)


# the chosen point
SEARCH = ('[search]\nseed = 5\npoints = 0\nrounds = 0\nround_points = 6\n'
          'runs = [{corner = "ss_hot_low", k_half = -0.2}, {corner = "ff_cold_high", k_half = 0.6}, '
          '{corner = "ff_hot_high", k_half = -0.2}, {corner = "tt", k_half = 0.0}]\n'
          'start = {KNOBS}\n')
KNOBS = {"lv_m": "15", "cg1_m": "35", "cg2_m": "24", "vcas": "1.842", "g1_ratio": "0.636", "follow": "0.131",
         "follow_pf": "9.821", "c_sec_pf": "0.692", "centre_pf": "2.466", "stage4_n": "9", "en_um": "17.985"}
REST = '[instances]\nXMp4 = {m = "13"}\n\n[fingers]\nmos = 1000\n'


def sizing_text(knobs=KNOBS, search=SEARCH, command="gwatta size --points 0 --rounds 0 --seed 5"):
    start = "{" + ", ".join(f"{name} = {value}" for name, value in KNOBS.items()) + "}"
    lines = [f"# Command: {command}" if command else "# no command", "", search.replace("{KNOBS}", start), "[knobs]"]
    lines += [f"{name} = {value}" for name, value in knobs.items()]
    return "\n".join(lines) + "\n\n" + REST


def test_sizing_section_describes_the_stack(tmp_path):
    path = tmp_path / "pa_core.sizing.toml"
    path.write_text(sizing_text())
    text = schematic.sizing_section(path)
    print(text.splitlines()[2])
    for needle in ("ss_hot_low (k_half -0.2)", "ff_cold_high (k_half 0.6)", "tt (k_half 0)", "| lv_m | 15 |",
                   "| cg1_m | 35 |", "1400 um", "| cg2_m | 24 |", "960 um", "| vcas | 1.842 V |", "1.17 V at tt",
                   "XCft 1.29 pF, XCfb 8.53 pF", "| centre_pf | 2.466 pF |", "XMp4 13 instances",
                   "chosen knobs are its start", "1000 MOS fingers", "`gwatta size --points 0 --rounds 0 --seed 5`"):
        assert needle in text, needle


def test_sizing_section_reads_the_chosen_sizing():
    text = schematic.sizing_section(SIZING)
    print(text.splitlines()[2])
    assert "| lv_m |" in text and "| cg2_m |" in text and "ss_hot_low (k_half -0.2)" in text


def test_sizing_section_names_a_searched_point(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text(sizing_text({**KNOBS, "lv_m": "16"}, SEARCH.replace("points = 0", "points = 30")))
    text = schematic.sizing_section(path)
    assert "drew 30 points about its start and ran 0 rounds of 6 points" in text
    assert "| lv_m | 16 |" in text


GARBLED = {
    "no knobs": SEARCH.replace("{KNOBS}", "{}") + "\n" + REST,
    "missing knob": sizing_text({name: value for name, value in KNOBS.items() if name != "follow"}),
    "unknown knob": sizing_text({**KNOBS, "hv_ratio": "5.0"}),
    "text knob": sizing_text({**KNOBS, "vcas": '"high"'}),
    "fractional count": sizing_text({**KNOBS, "cg1_m": "35.5"}),
    "zero count": sizing_text({**KNOBS, "lv_m": "0"}),
    "negative knob": sizing_text({**KNOBS, "c_sec_pf": "-0.7"}),
    "fraction above one": sizing_text({**KNOBS, "follow": "1.2"}),
    "infinite knob": sizing_text({**KNOBS, "en_um": "inf"}),
    "no search": sizing_text(search=""),
    "runs missing": sizing_text(search=SEARCH.replace("runs = [", "old = [")),
    "runs garbled": sizing_text(search=SEARCH.replace('k_half = 0.0}', 'k_half = "zero"}')),
    "runs a number": sizing_text(search=re.sub(r"runs = \[.*\]", "runs = 3", SEARCH)),
    "unknown corner": sizing_text(search=SEARCH.replace('"tt"', '"sf"')),
    "count missing": sizing_text(search=SEARCH.replace("rounds = 0\n", "")),
    "start missing": sizing_text(search=SEARCH.replace("start = {KNOBS}\n", "")),
    "no search but another point": sizing_text({**KNOBS, "lv_m": "16"}),
    "no command": sizing_text(command=""),
    "no fingers": sizing_text().replace("[fingers]\nmos = 1000\n", ""),
    "fingers not a count": sizing_text().replace("mos = 1000", 'mos = "many"'),
    "not toml": "[knobs\nlv_m = 15\n",
}


@pytest.mark.parametrize("case", GARBLED)
def test_sizing_section_refuses_a_garbled_file(tmp_path, case):
    path = tmp_path / "sizing.toml"
    path.write_text(GARBLED[case])
    with pytest.raises(AnalysisError) as error:
        schematic.sizing_section(path)
    print(error.value)


def test_sizing_section_refuses_a_missing_file(tmp_path):
    with pytest.raises(AnalysisError, match="cannot read"):
        schematic.sizing_section(tmp_path / "missing.toml")


def test_start_names_the_knobs_that_the_command_sets():
    from gwatta.analysis.schematic import _start
    text = _start("gwatta size --points 0 --start design/row6/attempt4.toml --set vcas=1.992 --set follow=0.155")
    print(text)
    assert "`design/row6/attempt4.toml`" in text and "`vcas=1.992`, `follow=0.155`" in text
    assert "with" not in _start("gwatta size --points 0 --start design/row6/attempt4.toml")
    assert _start("gwatta size --points 0") == ""
