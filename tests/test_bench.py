# Corner runs and the specification reader

import pytest

from gwatta import bench, sizing
from gwatta.bench import RunError


# corners
def test_header_of_a_corner():
    corner = bench.corners()["ss_hot_low"]
    text = bench.header(corner, -0.2, "/models")
    print(text)
    assert ".lib /models/cornerMOShv.lib mos_ss" in text and ".temp 125" in text
    assert ".param vdd_pa=1.35" in text and ".param k_half=-0.2" in text
    with pytest.raises(RunError):
        bench.header({"name": "broken", "process": "ss"}, 0.0, "/models")


def test_corners_refuse_a_garbled_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(RunError):
        bench.corners(path)


def test_peak_limits_are_the_six_lv_rows():
    limits = bench.peak_limits()
    print(limits)
    assert limits == {name: 1.5 if name == "vds_lv_peak_v" else 1.6 for name in bench.PEAKS}


def test_limit_of_a_peak_and_of_a_room():
    assert bench.limit("vgd_lv_peak_v") == 1.6 and bench.limit("vsb_room_v") == 0
    with pytest.raises(RunError, match="vds_hv_peak_v"):
        bench.limit("vds_hv_peak_v")


def test_peak_limits_refuse_a_garbled_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\n")
    with pytest.raises(RunError):
        bench.peak_limits(path)


# process pool
def _square(value):
    return (value * value, None) if value >= 0 else (None, "negative")


def test_run_all_keeps_keys_and_stops_on_a_failed_job():
    lines = []
    found = bench.run_all(_square, ["a", "b"], [2, 3], 2, str, lambda key, figures: lines.append(key))
    assert found == {"a": 4, "b": 9} and lines == ["a", "b"]
    with pytest.raises(RunError, match="b failed: negative"):
        bench.run_all(_square, ["a", "b"], [2, -3], 2, str, lambda key, figures: None)


def test_gate_run_without_models_fails(tmp_path):
    with pytest.raises(RunError):
        cells, deck = sizing.netlists(sizing.Knobs(), 0.6, deck=bench.GATE)
        bench.gate(tmp_path / "gate", cells, deck, bench.corners()["tt"], 0.0, tmp_path / "no_models")


def test_spec_bounds_of_the_locked_rows_and_a_garbled_file(tmp_path):
    bounds = bench.spec_bounds()
    assert bounds["drain_eff_pct"] == (40.0, None) and bounds["vds_lv_peak_v"] == (None, 1.5)
    assert bounds["vgs_room_v"] == (0, None)
    path = tmp_path / "limits.toml"
    for text in ("[[spec]\n", "[[spec]]\nmax = 1.0\n", "[[spec]]\nfigure = 'nodot'\nmax = 1.0\n"):
        path.write_text(text)
        with pytest.raises(RunError):
            bench.spec_bounds(path)


def test_ngspice_removes_the_raw_file_that_the_deck_writes(tmp_path):
    (tmp_path / "stale.raw").write_text("left from an earlier run")
    (tmp_path / "kept.raw").write_text("not the deck's")
    deck = "* empty deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nwrite stale.raw\n.endc\n.end\n"
    bench.ngspice(tmp_path, deck)
    assert (tmp_path / "stale.raw").read_bytes() != b"left from an earlier run"
    assert (tmp_path / "kept.raw").read_text() == "not the deck's"
    with pytest.raises(RunError, match="ngspice failed"):
        bench.ngspice(tmp_path / "bad", "* broken deck\nX1 a 0 absent_cell\n.control\nop\nwrite stale.raw\n.endc\n.end\n")
    assert not (tmp_path / "bad" / "stale.raw").exists()
