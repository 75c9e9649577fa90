# Row 6 attempt 4

import math
import re
from dataclasses import replace

import pytest

from conftest import run_ngspice
from gwatta import bench
from gwatta.bench import RunError
from gwatta.cli import main
from gwatta.studies import attempt4
from gwatta.studies.attempt4 import Knobs

AREA = 0.6


# knobs
@pytest.mark.parametrize("name, value", [("lv_m", 11), ("lv_m", 27), ("vcas", 2.1001), ("follow", -0.001),
                                         ("c_sec_pf", math.nan), ("en_um", 40.001), ("en_um", math.inf)])
def test_knobs_just_outside_are_refused(name, value):
    with pytest.raises(RunError, match=name):
        attempt4.check(replace(Knobs(), **{name: value}))


def test_knobs_at_the_ends_are_taken():
    attempt4.check(Knobs(**{name: low for name, (low, _) in attempt4.RANGES.items()} | {"follow": 0.2}))
    attempt4.check(Knobs(**{name: high for name, (_, high) in attempt4.RANGES.items()}))


# netlists
def test_schematic_takes_the_knobs():
    knobs = replace(Knobs(), lv_m=20, cg1_m=40, cg2_m=50, stage4_n=15, en_um=8.0, g1_ratio=0.6)
    text = attempt4.schematic(knobs)
    for stem, m in (("XMcs", 20), ("XMcg1", 40), ("XMcg2", 50), ("XMn4", 15), ("XMp4", 22), ("XMn3", 6),
                    ("XMp3", 7)):
        for half in "pn":
            assert re.search(rf"^{stem}_{half} .* m={m}$", text, re.MULTILINE), f"{stem}_{half} m={m}"
    assert re.search(r"^XMe3 .* m=24$", text, re.MULTILINE)
    assert re.search(r"^XRen .* l=8u ", text, re.MULTILINE)
    # 6 x 47 / 12 = 23.5, rounded to even; divider of 4 and 6 kohm: (4000 - 70) / 256.9 and (6000 - 70) / 256.9 um
    assert re.search(r"^XRg1a .* l=15.3u ", text, re.MULTILINE)
    assert re.search(r"^XRg1b .* l=23.085u ", text, re.MULTILINE)
    # the schematic is its own template: the default knobs leave it as it is
    assert attempt4.schematic(Knobs(), attempt4.schematic(Knobs())) == attempt4.schematic(Knobs())


def test_a_missing_instance_is_refused():
    text = "\n".join(line for line in attempt4.SCHEMATIC.read_text().splitlines() if not line.startswith("XRen"))
    with pytest.raises(RunError, match="XRen"):
        attempt4.schematic(Knobs(), text)


def test_a_follower_below_the_smallest_plate_is_refused():
    with pytest.raises(RunError, match="smallest cap_cmim"):
        attempt4.schematic(replace(Knobs(), follow=0.005, follow_pf=3.0))


def test_deck_sizes_the_wells_with_the_devices():
    text = attempt4.deck(replace(Knobs(), cg1_m=25, cg2_m=64, vcas=1.9, c_sec_pf=0.8),
                         attempt4.STEADY.read_text(), AREA)
    # sqrt(0.6 um2/um x 25 x 40 um) + 2 x 2 um rim; with 64 x 40 um
    assert "Xiso1_p xdut.x1_p xdut.vcg1 vss_i isolbox w=28.49u l=28.49u" in text
    assert "Xiso2_n xdut.x2_n drain_n vss_i isolbox w=43.19u l=43.19u" in text
    assert "vcas_nom=1.9 c_sec=0.8p" in text


# hand values against ngspice at the typical corner
def test_cmim_and_rppd_sizes_against_ngspice(tmp_path):
    side = attempt4.cmim_side(6.2e-12, 5)
    length = attempt4.rppd_length(6165.0)
    models = bench.models_folder()
    deck = (f"* cmim and rppd sizes\n.lib {models}/cornerCAP.lib cap_typ\n.lib {models}/cornerRES.lib res_typ\n"
            f".temp 27\nVc c 0 dc 0 ac 1\nXC c 0 cap_cmim w={side}u l={side}u m=5\n"
            f"Vr r 0 dc 1\nXR r 0 0 rppd w=1u l={length}u b=0\n"
            ".control\nac lin 1 1.8g 1.8g\nlet cap = mag(i(vc))/(2*pi*1.8g)\nop\nlet ohm = -1/i(vr)\n"
            "echo \"cap = $&ac1.cap\"\necho \"ohm = $&op1.ohm\"\nwrite sizes.raw\n.endc\n.end\n")
    cell = tmp_path / "cell" / "empty.spice"
    cell.parent.mkdir()
    cell.write_text("* no cell\n")
    run_ngspice(tmp_path, deck, cell, "sizes.raw")
    log = (tmp_path / "ngspice.log").read_text()
    cap = float(re.search(r"^cap = (\S+)", log, re.MULTILINE).group(1))
    ohm = float(re.search(r"^ohm = (\S+)", log, re.MULTILINE).group(1))
    print(f"  5 plates of {side} um: {cap * 1e12:.4f} pF (6.2 by hand); rppd of {length} um: {ohm:.1f} ohm (6165)")
    assert cap == pytest.approx(6.2e-12, rel=0.01)
    assert ohm == pytest.approx(6165.0, rel=0.01)


# figures
RUN_A = {"pout_dbm": 16.0, "drain_eff_pct": 44.0, "pae_pct": 30.0, "edge_ps": 20.0, "well_over_nside_v": 0.02,
         "duty_p_pct": 49.0, "duty_n_pct": 50.5, "vds_lv_peak_v": 1.40, "vgd_lv_peak_v": 1.20}
RUN_B = {"pout_dbm": 17.0, "drain_eff_pct": 42.0, "pae_pct": 31.0, "edge_ps": 30.0, "well_over_nside_v": 0.05,
         "duty_p_pct": 51.5, "duty_n_pct": 50.2, "vds_lv_peak_v": 1.30, "vgd_lv_peak_v": 1.45}
LIMITS = {"vds_lv_peak_v": 1.5, "vgd_lv_peak_v": 1.6}


@pytest.mark.parametrize("runs", [(RUN_A, RUN_B), (RUN_B, RUN_A)])
def test_combine_takes_the_worst_in_either_order(runs):
    worst = attempt4.combine(list(runs), LIMITS)
    assert worst == {"pout_dbm": 16.0, "drain_eff_pct": 42.0, "pae_pct": 30.0, "edge_ps": 30.0,
                     "well_over_nside_v": 0.05, "vds_lv_peak_v": 1.40, "vgd_lv_peak_v": 1.45,
                     "duty_p_pct": 51.5, "duty_n_pct": 50.5}


def test_combine_refuses_no_runs_and_a_missing_figure():
    with pytest.raises(RunError):
        attempt4.combine([], LIMITS)
    with pytest.raises(KeyError):
        attempt4.combine([{key: value for key, value in RUN_A.items() if key != "vgd_lv_peak_v"}], LIMITS)


def test_score_counts_a_peak_or_a_well_just_past():
    worst = attempt4.combine([RUN_A], LIMITS) | {"pout_dbm": 16.0, "drain_eff_pct": 44.0, "pae_pct": 30.0,
                                                 "duty_p_pct": 50.0}
    assert attempt4.score(worst, LIMITS) == (0.0, 44.0)
    past = worst | {"vds_lv_peak_v": 1.5 - attempt4.TARGETS["peak_margin_v"] + 0.01}
    assert attempt4.score(past, LIMITS)[0] == pytest.approx(-0.1)
    forward = worst | {"well_over_nside_v": 0.11}
    assert attempt4.score(forward, LIMITS)[0] == pytest.approx(-0.1)


def test_a_run_that_idles_above_a_milliampere_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "simulate", lambda *arguments: {"idle_ma": 4.2})
    with pytest.raises(RunError, match="4.2 mA before any drive"):
        attempt4.simulate(tmp_path, Knobs(), {}, 0.0, None, AREA)
    monkeypatch.setattr(bench, "simulate", lambda *arguments: {"idle_ma": math.nan})
    with pytest.raises(RunError, match="before any drive"):
        attempt4.simulate(tmp_path, Knobs(), {}, 0.0, None, AREA)


# record
def test_record_round_trip_and_garbled(tmp_path):
    path = tmp_path / "attempt4.toml"
    knobs = replace(Knobs(), lv_m=18, vcas=1.9)
    attempt4.write(path, knobs, {("steady", "tt", 0.0): {"drain_eff_pct": 45.0}}, "gwatta attempt4")
    assert attempt4.load(path) == knobs
    path.write_text(path.read_text().replace("lv_m = 18", "lv_m = 40"))
    with pytest.raises(RunError, match="lv_m"):
        attempt4.load(path)
    path.write_text("[knobs]\nlv_m = \n")
    with pytest.raises(RunError, match="cannot read"):
        attempt4.load(path)


def test_command_refuses_a_garbled_start(tmp_path, capsys):
    path = tmp_path / "garbled.toml"
    path.write_text("[knobs]\nwidth = 3\n")
    assert main(["attempt4", "--knobs", str(path), "--work", str(tmp_path)]) == 2
    assert "cannot read the knobs" in capsys.readouterr().err


def test_the_schematic_and_benches_follow_the_record():
    knobs = attempt4.load(attempt4.SCHEMATIC.with_suffix(".toml"))
    assert attempt4.schematic(knobs) == attempt4.SCHEMATIC.read_text()
    area = attempt4.array_area_per_um("sg13_lv_nmos")
    for path in (attempt4.STEADY, attempt4.GATE):
        assert attempt4.deck(knobs, path.read_text(), area) == path.read_text(), path.name
