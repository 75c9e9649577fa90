# Starts of the steady bench: decks and sign-off rows

import copy
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from gwatta import measure, starts
from gwatta.bench import RunError

ROOT = Path(__file__).resolve().parent.parent
DECK = (ROOT / "benches" / "steady.sp").read_text()
CONFIG = ROOT / "signoff" / "pa_core.toml"
LIMITS = ROOT / "signoff" / "pa_core.limits.toml"

PAIRS = ("ds", "gd", "gs", "gb", "db", "sb")
BENCHES = ("start_en", "start_en_quarter", "start_en_three_quarters", "start_rf", "stop_en")
# post script of each bench that does not share the steady bench's
POSTS = {"stop_en": "python3 benches/post.py stop"}
# rows of a bench beyond the twelve of row 6: name, figure and maximum
EXTRA = {"stop_en": [("stop_en_gate_end", "stop_en.gate_end_v", 0.1)]}
FAST = ["ff_cold_high", "ff_hot_high"]
K_HALF = [-0.2, 0.0, 0.6]


# lines a start may change
KINDS = {"settings", "Ven", "Vpa", "Vcas", "tran"}
EXPECTED = {
    "ramped drive": set(),
    "early enable": {"settings"},
    "abrupt start": {"settings"},
    "en under RF": {"settings"},
    "RF with en high": {"settings", "Ven"},
    "RF ramped with en high": {"Ven"},
    "supply ramp": {"settings", "Vpa"},
    "vcas on time": {"settings", "Vpa", "Vcas", "tran"},
    "vcas late": {"settings", "Vpa", "Vcas", "tran"},
    "vcas absent": {"settings", "Vpa", "Vcas", "tran"},
    "supply falls": {"Vpa", "tran"},
    "vcas falls": {"Vcas", "tran"},
    "en falls": {"Ven", "tran"},
    "long run": {"tran"},
    "power-up, vcas early": {"settings", "Ven", "Vpa", "tran"},
    "power-up, vcas late": {"settings", "Ven", "Vpa", "Vcas", "tran"},
    "power-down, vcas up": {"settings", "Ven", "Vpa", "tran"},
}


def kind(line):
    """The kind of a steady line that a start may change, or the line itself."""
    words = line.split()
    if line.startswith(".param") and re.search(r"\bramp=", line) and re.search(r"\ben_at=", line):
        return "settings"
    if words and words[0] in ("Ven", "Vpa", "Vcas", "tran"):
        return words[0]
    return line


def changed(deck, steady=DECK):
    """Kinds of the steady lines that differ in `deck`; the deck must keep the line count."""
    old, new = steady.splitlines(), deck.splitlines()
    if len(old) != len(new):
        raise AssertionError(f"the deck has {len(new)} lines, the steady bench {len(old)}")
    return {kind(before) for before, after in zip(old, new) if before != after}


def without(prefix, deck=DECK):
    return "\n".join(line for line in deck.splitlines() if not line.startswith(prefix)) + "\n"


def doubled(prefix, deck=DECK):
    lines = []
    for line in deck.splitlines():
        lines += [line, line] if line.startswith(prefix) else [line]
    return "\n".join(lines) + "\n"


def test_changed_lines_are_told_apart():
    assert changed(DECK) == set()
    assert changed(DECK.replace("Rload load 0 50", "Rload load 0 51")) == {"Rload load 0 50"}
    assert changed(DECK.replace("ramp=10", "ramp=11")) == {"settings"}
    with pytest.raises(AssertionError):
        changed(doubled("Rload"))


@pytest.mark.parametrize("case", list(starts.CASES))
def test_start_changes_only_its_own_lines(case):
    found = changed(starts.CASES[case](DECK))
    print(f"{case}: {sorted(found)}")
    assert found <= KINDS
    assert case in EXPECTED, f"no expected lines for the start {case}"
    assert found == EXPECTED[case]


def test_sign_off_starts_hold_their_settings():
    values = measure.parameters(starts.en_under_rf(DECK))
    assert values["ramp"] == pytest.approx(starts.FIRST_INSTANT) and values["en_at"] == starts.EN_UNDER_RF_PERIODS
    for name, periods in (("start_en_quarter", 5.25), ("start_en_three_quarters", 5.75)):
        text = starts.STARTS[name](DECK)
        values = measure.parameters(text)
        print(f"{name}: en_at {values['en_at']}")
        assert values["ramp"] == pytest.approx(starts.FIRST_INSTANT) and values["en_at"] == periods
        assert changed(text) == {"settings"}

    text = starts.rf_with_en_high(DECK)
    assert measure.parameters(text)["ramp"] == pytest.approx(starts.FIRST_INSTANT)
    assert [line for line in text.splitlines() if line.startswith("Ven ")] == ["Ven en 0 {vdd}"]

    text = starts.en_falls(DECK)
    assert [line for line in text.splitlines() if line.startswith("Ven ")] == [
        "Ven en 0 pwl(0 0 {en_at*period} 0 {en_at*period+50p} {vdd} {20*period} {vdd} {20*period+50p} 0)"]
    assert starts.EN_FALLS_PERIODS == 20 and starts.periods_run(text) == 20 + starts.STOP_PERIODS


# refusals
@pytest.mark.parametrize("name", ["Vpa", "Vcas", "Ven"])
def test_source_refuses_a_missing_or_doubled_line(name):
    assert starts.source(DECK, name, "0") != DECK
    with pytest.raises(RunError):
        starts.source(without(f"{name} "), name, "0")
    with pytest.raises(RunError):
        starts.source(doubled(f"{name} "), name, "0")


def test_extended_and_periods_run_refuse_a_missing_or_doubled_tran_line():
    assert starts.periods_run(starts.extended(DECK, 20)) == starts.periods_run(DECK) + 20
    for function in (lambda deck: starts.extended(deck, 20), starts.periods_run):
        with pytest.raises(RunError):
            function(without("tran "))
        with pytest.raises(RunError):
            function(doubled("tran "))


def test_settings_refuse_a_missing_or_doubled_parameter():
    with pytest.raises(RunError):
        starts.en_under_rf(DECK.replace(" en_at=2.5", ""))
    with pytest.raises(RunError):
        starts.rf_with_en_high(DECK.replace(" ramp=10", ""))
    with pytest.raises(RunError):
        starts.en_under_rf(doubled(".param vcas_nom"))


def test_ramp_and_fall_values():
    assert starts.ramp(0, 10, "vdd_pa") == "pwl(0 0 {10*period} {vdd_pa})"
    assert starts.ramp(20, 10, "vdd_pa") == "pwl(0 0 {20*period} 0 {30*period} {vdd_pa})"
    assert starts.fall(24, 10, "vdd_pa") == "pwl(0 {vdd_pa} {24*period} {vdd_pa} {34*period} 0)"


# ramp and fall take no deck, so the starts that place them are refused in their stead
@pytest.mark.parametrize("case, name", [("supply ramp", "Vpa"), ("vcas on time", "Vcas"), ("vcas late", "Vcas"),
                                        ("supply falls", "Vpa"), ("vcas falls", "Vcas"), ("en falls", "Ven")])
def test_ramped_and_falling_starts_refuse_a_missing_or_doubled_source(case, name):
    with pytest.raises(RunError):
        starts.CASES[case](without(f"{name} "))
    with pytest.raises(RunError):
        starts.CASES[case](doubled(f"{name} "))


# written decks
def test_write_decks_writes_every_start(tmp_path):
    paths = starts.write_decks(tmp_path / "benches")
    assert sorted(path.name for path in paths) == sorted(f"{name}.sp" for name in BENCHES)
    for name, start in starts.STARTS.items():
        lines = (tmp_path / "benches" / f"{name}.sp").read_text().splitlines()
        print(f"{name}: {lines[0]}")
        assert lines[0].startswith("* ") and name in lines[0]
        assert lines[1].startswith("* ") and "gwatta.starts" in lines[1] and "benches/steady.sp" in lines[1]
        assert "must not be edited" in lines[1]
        assert lines[2:] == start(DECK).splitlines()[1:]

    text = (tmp_path / "benches" / "start_en.sp").read_text()
    assert "ramp=0.001 en_at=5" in text and "Ven en 0 pwl(" in text
    text = (tmp_path / "benches" / "start_en_quarter.sp").read_text()
    assert "ramp=0.001 en_at=5.25" in text and "en raised 5.25 periods later" in text
    text = (tmp_path / "benches" / "start_en_three_quarters.sp").read_text()
    assert "ramp=0.001 en_at=5.75" in text and "en raised 5.75 periods later" in text
    text = (tmp_path / "benches" / "start_rf.sp").read_text()
    assert "ramp=0.001 en_at=2.5" in text and "\nVen en 0 {vdd}\n" in text
    text = (tmp_path / "benches" / "stop_en.sp").read_text()
    assert "ramp=10 en_at=2.5" in text and "{20*period+50p} 0)\n" in text and "\ntran 0.5p 5.11111e-08 " in text


def test_write_decks_refuses_a_file_and_a_garbled_bench(tmp_path):
    (tmp_path / "taken").write_text("")
    with pytest.raises(RunError):
        starts.write_decks(tmp_path / "taken")

    steady = tmp_path / "steady.sp"
    steady.write_text(without("Ven "))
    with pytest.raises(RunError):
        starts.write_decks(tmp_path / "benches", steady=steady)
    with pytest.raises(OSError):
        starts.write_decks(tmp_path / "benches", steady=tmp_path / "missing.sp")


def test_main_exits_2_on_a_missing_folder_argument_or_a_file(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        starts.main([])
    assert stop.value.code == 2

    (tmp_path / "taken").write_text("")
    assert starts.main([str(tmp_path / "taken")]) == 2
    assert "taken is a file" in capsys.readouterr().err

    assert starts.main([str(tmp_path / "benches")]) == 0
    assert (tmp_path / "benches" / "start_rf.sp").is_file()


def test_module_runs_from_the_command_line(tmp_path):
    command = [sys.executable, "-m", "gwatta.starts"]
    done = subprocess.run(command + [str(tmp_path / "benches")], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0 and (tmp_path / "benches" / "start_en.sp").is_file()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2 and "folder" in done.stderr


# sign-off rows
def row_faults(config, limits):
    """What is wrong with the start benches and rows of `config` against the locked `limits`, a line each."""
    faults = []
    locked = {row.get("name"): row for row in limits.get("spec", [])}
    rows = {row.get("name"): row for row in config.get("spec", [])}
    benches = {bench.get("name"): bench for bench in config.get("bench", [])}

    # benches
    steady_post = benches.get("steady", {}).get("post")
    if not steady_post:
        faults.append("the steady bench has no post script")
    for bench in BENCHES:
        entry = benches.get(bench)
        if entry is None:
            faults.append(f"no bench {bench}")
            continue
        if entry.get("deck") != f"build/benches/{bench}.sp":
            faults.append(f"bench {bench}: deck {entry.get('deck')!r}")
        post = POSTS.get(bench, steady_post)
        if entry.get("post") != post:
            faults.append(f"bench {bench}: post {entry.get('post')!r}, not {post!r}")

    # rows against the locked ones
    expected = set()
    for bench in BENCHES:
        for pair in PAIRS:
            for suffix, figure, bound in (("lv", f"v{pair}_lv_peak_v", "max"), ("room", f"v{pair}_room_v", "min")):
                name = f"{bench}_v{pair}_{suffix}"
                expected.add(name)
                reference, row = locked.get(f"v{pair}_{suffix}"), rows.get(name)
                if reference is None or bound not in reference:
                    faults.append(f"no locked row v{pair}_{suffix} with a {bound}")
                    continue
                if row is None:
                    faults.append(f"no row {name}")
                    continue
                wanted = {"figure": f"{bench}.{figure}", bound: reference[bound], "unit": "V",
                          "at": {"k_half": K_HALF}}
                for key, value in wanted.items():
                    if row.get(key) != value:
                        faults.append(f"{name}: {key} {row.get(key)!r}, not {value!r}")
                if sorted(row.get("corners") or []) != FAST:
                    faults.append(f"{name}: corners {row.get('corners')!r}, not {FAST!r}")
                if ("min" if bound == "max" else "max") in row or row.get("stretch"):
                    faults.append(f"{name}: a second bound or stretch")
                for key in ("reason", "about"):
                    if not str(row.get(key) or "").strip():
                        faults.append(f"{name}: no {key}")
    for bench, extra in EXTRA.items():
        for name, figure, bound in extra:
            expected.add(name)
            row = rows.get(name)
            if row is None:
                faults.append(f"no row {name}")
                continue
            for key, value in {"figure": figure, "max": bound, "unit": "V", "at": {"k_half": K_HALF}}.items():
                if row.get(key) != value:
                    faults.append(f"{name}: {key} {row.get(key)!r}, not {value!r}")
            if sorted(row.get("corners") or []) != FAST or "min" in row:
                faults.append(f"{name}: corners {row.get('corners')!r} or a second bound")
    for name in rows:
        if str(name).startswith(tuple(f"{bench}_" for bench in BENCHES)) and name not in expected:
            faults.append(f"row {name} is not one of the start rows")
    return faults


@pytest.fixture
def files():
    return tomllib.loads(CONFIG.read_text()), tomllib.loads(LIMITS.read_text())


def test_start_rows_hold_the_locked_maxima(files):
    config, limits = files
    faults = row_faults(config, limits)
    print(f"{sum(row['name'].startswith(BENCHES) for row in config['spec'])} start rows, faults {faults}")
    assert faults == []


def edited(files, name, key, value, source=0):
    """A copy of the files with `key` of row or bench `name` set to `value` (None removes it)."""
    found = copy.deepcopy(files)
    table = "bench" if name in BENCHES or name == "steady" else "spec"
    entry = next(item for item in found[source][table] if item["name"] == name)
    if value is None:
        entry.pop(key)
    else:
        entry[key] = value
    return found


@pytest.mark.parametrize("name, key, value, source", [
    ("start_en_vds_lv", "max", 1.6, 0),
    ("start_rf_vgd_lv", "max", 1.5, 0),
    ("start_rf_vsb_lv", "max", 1.6001, 0),
    ("start_en_vgs_room", "min", -0.001, 0),
    ("start_en_vdb_lv", "corners", ["ff_cold_high"], 0),
    ("start_rf_vds_room", "corners", ["ff_cold_high", "ff_hot_high", "tt"], 0),
    ("start_rf_vgb_lv", "at", {"k_half": [0.0, 0.6]}, 0),
    ("start_en_vsb_room", "figure", "steady.vsb_room_v", 0),
    ("start_en_vds_lv", "reason", None, 0),
    ("start_rf_vds_lv", "stretch", True, 0),
    ("start_rf", "post", "python3 benches/post.py gate", 0),
    ("steady", "post", "python3 benches/post.py steady --run x", 0),
    ("start_en", "deck", "benches/steady.sp", 0),
    ("start_en_quarter", "deck", "build/benches/start_en.sp", 0),
    ("start_en_three_quarters_vds_room", "figure", "start_en.vds_room_v", 0),
    ("start_en_quarter_vgd_lv", "at", {"k_half": [-0.2, 0.0]}, 0),
    ("stop_en", "post", "python3 benches/post.py steady", 0),
    ("stop_en_vds_lv", "max", 1.5001, 0),
    ("stop_en_vgd_room", "at", {"k_half": [0.0]}, 0),
    ("stop_en_gate_end", "max", 0.2, 0),
    ("stop_en_gate_end", "corners", ["ff_cold_high"], 0),
    ("vds_lv", "max", 1.4, 1),
    ("vgd_lv", "max", 1.7, 1),
])
def test_row_faults_catch_a_changed_copy(files, name, key, value, source):
    faults = row_faults(*edited(files, name, key, value, source))
    print(faults)
    assert faults


def test_row_faults_catch_missing_and_extra_rows(files):
    config, limits = copy.deepcopy(files)
    config["spec"] = [row for row in config["spec"] if row["name"] != "start_rf_vdb_room"]
    assert row_faults(config, limits) == ["no row start_rf_vdb_room"]

    config["spec"].append({"name": "start_rf_vdd_lv", "figure": "start_rf.vdd_lv_peak_v", "max": 9})
    assert "row start_rf_vdd_lv is not one of the start rows" in row_faults(config, limits)

    assert len(row_faults({}, limits)) == 1 + 5 + 60 + 1
    assert row_faults(files[0], {}) == ["no locked row v%s_%s with a %s" % (pair, suffix, bound)
                                        for bench in BENCHES for pair in PAIRS
                                        for suffix, bound in (("lv", "max"), ("room", "min"))]


def test_en_falls_refuses_an_enable_that_does_not_rise_to_vdd():
    for value in ("0", "{vdd}", "pwl(0 0 1n 1.2)"):
        with pytest.raises(RunError, match="rise to"):
            starts.en_falls(starts.source(DECK, "Ven", value))
