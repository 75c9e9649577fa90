# Row 6 search over stack topologies

import math
import os
import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import run_ngspice
from gwatta import bench, measure
from gwatta import kit as kitdata
from gwatta.bench import RunError
from gwatta.kit import Kit, KitError
from gwatta.measure import MeasureError
from gwatta.studies import topologies

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
LIMITS = topologies.peak_limits()
FLOOR = topologies.pout_floor()
AREA = 1.0
COMMAND = "gwatta topologies --draws 200 --rounds 4 --seed 17 --jobs 7"

# a run that holds every limit of every topology at a 6.3 V ceiling
HELD = {name: 0.9 * limit for name, limit in LIMITS.items()}
HELD.update({"drain_eff_pct": 45.0, "pout_dbm": 18.0, "drain_peak_v": 4.0, "well_forward_v": -0.2})


def point(name, **changes):
    count = topologies.TOPOLOGIES[name].upper
    values = dict(topology=name, feed="drain", lv_um=2000.0, ratio=(3.0,) * count,
                  bias=(1.8, 2.8, 3.6)[:count], follow=(0.0, 0.2, 0.3)[:count], follow_pf=(20.0,) * count,
                  nside=("cas", "drain", "top")[:count], c_series_pf=16.0, c_secondary_pf=0.84, c_centre_pf=1.35,
                  c_shunt_pf=0.0)
    values.update(changes)
    return topologies.Point(**values)


# topologies
def test_capacity_of_each_topology_is_the_sum_of_its_shares():
    found = {name: round(topology.capacity(LIMITS), 3) for name, topology in topologies.TOPOLOGIES.items()}
    print(found)
    assert found == {"vss": 4.5, "x": 3.1, "two": 4.7, "three": 6.3, "lv_two": 4.5, "lv_three": 6.0}


def test_bulk_on_vss_leaves_out_vdb_hv_only():
    pairs = topologies.TOPOLOGIES["vss"].pairs(LIMITS)
    assert set(LIMITS) - set(pairs) == {"vdb_hv_peak_v"}
    assert topologies.TOPOLOGIES["two"].pairs(LIMITS) == LIMITS


def test_an_lv_stack_is_held_to_the_lv_pairs_alone():
    assert set(topologies.TOPOLOGIES["lv_three"].pairs(LIMITS)) == {name for name in LIMITS if "_lv_" in name}


def test_ceilings_stop_at_the_capacity():
    assert topologies.ceilings(topologies.TOPOLOGIES["x"], LIMITS) == (3.1,)
    assert topologies.ceilings(topologies.TOPOLOGIES["vss"], LIMITS) == (3.1, 3.5, 4.0, 4.5)
    assert topologies.ceilings(topologies.TOPOLOGIES["three"], LIMITS)[-1] == 6.3


# netlist
@pytest.mark.parametrize("name", list(topologies.TOPOLOGIES))
def test_stack_writes_every_device_with_its_bulk(name):
    topology = topologies.TOPOLOGIES[name]
    text = topologies.stack(point(name), AREA)
    print(text)
    _, found = measure.devices(text, topologies.CELL, set(measure.MODELS))
    assert len(found) == 2 * (1 + topology.upper)
    for device in found:
        if device.name.startswith("XMcs"):
            assert (device.model, device.source, device.bulk) == ("sg13_lv_nmos", "vss", "vss")
        else:
            assert device.model == topology.model
            assert device.bulk == (device.source if topology.isolated else "vss")
    assert text.count("isolbox") == (2 * topology.upper if topology.isolated else 0)
    assert text.count("Ctop") == 2 * (topology.upper - 1)
    upper = [line for line in text.splitlines() if line.startswith("XMcg")]
    assert all(f"{topology.model} w=40u l={topology.length:g}u" in line for line in upper)
    assert len(upper) == 2 * topology.upper


def test_stack_of_three_chains_its_nodes_to_the_drain():
    text = topologies.stack(point("three"), AREA)
    assert "XMcg1_p x2_p vcas x1_p x1_p " in text
    assert "XMcg2_p x3_p vg2_p x2_p x2_p " in text
    assert "XMcg3_p drain_p vg3_p x3_p x3_p " in text
    assert "Viso1_p x1_p iso1_p 0" in text and "Xiso1_p iso1_p vcas vss isolbox" in text
    assert "Xiso2_p iso2_p x3_p vss isolbox" in text
    assert "Xiso3_p iso3_p drain_p vss isolbox" in text
    assert topologies.wells(point("three"))[:3] == [("x1_p", "vcas"), ("x2_p", "x3_p"), ("x3_p", "drain_p")]


def test_centre_feed_has_no_series_capacitor_and_one_bond_wire():
    text = topologies.stack(point("vss", feed="centre"), AREA)
    assert "Cse_" not in text
    assert "Lpa pa pa_c {l_bond}" in text and "Rpa pa_c ct {r_bond}" in text
    assert "Rct" not in text


def test_well_follows_the_hv_width():
    text = topologies.stack(point("x", lv_um=1000.0, ratio=(4.0,)), 1.0)
    side = math.sqrt(4000.0) + 2 * topologies.RIM_UM
    assert f"isolbox w={side:.2f}u l={side:.2f}u" in text


@pytest.mark.parametrize("changes, words", [
    ({"topology": "nokit"}, "unknown topology"),
    ({"ratio": (3.0, 3.0, 3.0)}, "ratio has 3 values"),
    ({"lv_um": -1.0}, "negative or not finite"),
    ({"c_series_pf": math.nan}, "negative or not finite"),
    ({"follow": (0.0, 1.0)}, "outside 0 to 1"),
    ({"nside": ("cas", "cas")}, "cannot have its n-side on 'cas'"),
    ({"feed": "bond"}, "unknown feed"),
])
def test_a_point_that_does_not_fit_is_refused(changes, words):
    with pytest.raises(RunError, match=words):
        topologies.stack(point("two", **changes), AREA)


# limits from the kit
class Maxima:
    """A kit that states the given maxima of each device type, and none of any other."""

    def __init__(self, table):
        self.table = table

    def voltage_max(self, device):
        if device not in self.table:
            raise KitError(f"unknown device {device!r}")
        return self.table[device]


LV = dict(vds=1.5, vgs=1.6, vgd=1.6, vgb=1.6, vdb=1.6, vsb=1.6)
HV = dict(vds=3.0, vgs=3.0, vgd=3.0, vgb=3.0, vdb=1.6, vsb=1.6)
HV_CARDS = "libs.tech/ngspice/models/sg13g2_moshv_parm.lib"


def test_hv_pair_limits_are_the_kit_maxima_of_sg13_hv_nmos():
    maxima = kitdata.default().voltage_max("sg13_hv_nmos")
    print(f"  sg13_hv_nmos in the kit: {maxima}")
    assert (LIMITS["vds_hv_peak_v"], LIMITS["vdb_hv_peak_v"]) == (3.0, 1.6)
    assert {pair: LIMITS[f"v{pair}_hv_peak_v"] for pair in measure.PAIRS} == \
        {pair: maxima[f"v{pair}"] for pair in measure.PAIRS}
    assert sorted(LIMITS) == sorted(f"v{pair}_{kind}_peak_v" for kind in ("lv", "hv") for pair in measure.PAIRS)

    # other maxima in the kit move the limits, and the excess with them
    limits = topologies.peak_limits(Maxima({"sg13_lv_nmos": LV, "sg13_hv_nmos": dict(HV, vds=2.5)}))
    assert (limits["vds_hv_peak_v"], limits["vds_lv_peak_v"]) == (2.5, 1.5)
    run = dict(HELD, vds_hv_peak_v=2.6)
    assert topologies.excess(run, topologies.TOPOLOGIES["vss"], limits, 6.3) == pytest.approx(0.1)
    assert topologies.excess(run, topologies.TOPOLOGIES["vss"], LIMITS, 6.3) == 0


def test_a_type_whose_card_states_no_maximum_fails(tmp_path):
    # a copy of the kit's hv cards with the first VDB_MAX, that of sg13g2_hv_nmos_psp, taken out
    kit = kitdata.default()
    for rel in ("libs.tech/ngspice/models/sg13g2_moslv_parm.lib", HV_CARDS):
        (tmp_path / kit.name / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit.root / rel, tmp_path / kit.name / rel)
    cards = tmp_path / kit.name / HV_CARDS
    cards.write_text(re.sub(r"VDB_MAX\s*=\s*1\.6", "", cards.read_text(), count=1))
    with pytest.raises(RunError, match="device type sg13_hv_nmos has no voltage maxima in the kit: .*no maximum "
                                       "for vdb") as error:
        topologies.peak_limits(Kit(pdk_root=tmp_path))
    print(f"  {error.value}")


@pytest.mark.parametrize("table, words", [
    ({"sg13_lv_nmos": LV}, "device type sg13_hv_nmos has no voltage maxima"),
    ({"sg13_hv_nmos": HV}, "device type sg13_lv_nmos has no voltage maxima"),
    ({"sg13_lv_nmos": LV, "sg13_hv_nmos": {key: value for key, value in HV.items() if key != "vdb"}},
     "sg13_hv_nmos a vdb maximum of None"),
    ({"sg13_lv_nmos": dict(LV, vgs="1.6x"), "sg13_hv_nmos": HV}, "sg13_lv_nmos a vgs maximum of '1.6x'"),
    ({"sg13_lv_nmos": LV, "sg13_hv_nmos": dict(HV, vds=math.nan)}, "sg13_hv_nmos a vds maximum of nan"),
    ({"sg13_lv_nmos": dict(LV, vsb=0.0), "sg13_hv_nmos": HV}, "sg13_lv_nmos a vsb maximum of 0.0"),
])
def test_a_type_without_maxima_fails(table, words):
    with pytest.raises(RunError, match=words):
        topologies.peak_limits(Maxima(table))


# limits
def test_a_held_run_has_no_excess():
    for topology in topologies.TOPOLOGIES.values():
        assert topologies.excess(HELD, topology, LIMITS, 6.3) == 0


@pytest.mark.parametrize("name", sorted(LIMITS))
def test_a_peak_just_past_its_limit_is_excess(name):
    run = dict(HELD, **{name: LIMITS[name] + 0.001})
    over = topologies.excess(run, topologies.TOPOLOGIES["two"], LIMITS, 6.3)
    assert over == pytest.approx(0.001)
    assert topologies.excess(dict(HELD, **{name: LIMITS[name]}), topologies.TOPOLOGIES["two"], LIMITS, 6.3) == 0


def test_vdb_hv_binds_an_isolated_stack_only():
    run = dict(HELD, vdb_hv_peak_v=4.0)
    assert topologies.excess(run, topologies.TOPOLOGIES["vss"], LIMITS, 6.3) == 0
    assert topologies.excess(run, topologies.TOPOLOGIES["x"], LIMITS, 6.3) == pytest.approx(2.4)


def test_drain_ceiling_and_forward_well_are_excess():
    topology = topologies.TOPOLOGIES["x"]
    assert topologies.excess(dict(HELD, drain_peak_v=4.01), topology, LIMITS, 4.0) == pytest.approx(0.01)
    assert topologies.excess(dict(HELD, well_forward_v=0.101), topology, LIMITS, 6.3) == pytest.approx(0.001)
    assert topologies.excess(dict(HELD, well_forward_v=0.1), topology, LIMITS, 6.3) == 0


def test_missing_or_garbled_figures_fail():
    with pytest.raises(RunError, match="well_forward_v"):
        topologies.excess({key: value for key, value in HELD.items() if key != "well_forward_v"},
                          topologies.TOPOLOGIES["x"], LIMITS, 6.3)
    with pytest.raises(RunError, match="is nan"):
        topologies.excess(dict(HELD, vds_lv_peak_v=math.nan), topologies.TOPOLOGIES["x"], LIMITS, 6.3)


def test_a_held_run_ranks_above_a_better_one_that_misses():
    topology = topologies.TOPOLOGIES["vss"]
    held = topologies.merit(dict(HELD, drain_eff_pct=30.0), topology, LIMITS, 4.5, FLOOR)
    missed = topologies.merit(dict(HELD, drain_eff_pct=60.0, vds_hv_peak_v=3.01), topology, LIMITS, 4.5, FLOOR)
    short = topologies.merit(dict(HELD, drain_eff_pct=60.0, pout_dbm=FLOOR - 0.01), topology, LIMITS, 4.5, FLOOR)
    assert held > missed and held > short
    assert topologies.merit(dict(HELD, pout_dbm=FLOOR), topology, LIMITS, 4.5, FLOOR)[0] == 1


def test_combine_takes_the_worst_in_either_order():
    first = dict(HELD, drain_eff_pct=41.0, pout_dbm=17.0, drain_peak_v=4.2)
    second = dict(HELD, drain_eff_pct=39.0, pout_dbm=18.0, drain_peak_v=4.4)
    for runs in ([first, second], [second, first]):
        worst = topologies.combine(runs, runs)
        assert (worst["drain_eff_pct"], worst["pout_dbm"], worst["drain_peak_v"]) == (39.0, 17.0, 4.4)

    # efficiency from the weak runs only, peaks from every run
    worst = topologies.combine([first, second], [first])
    assert (worst["drain_eff_pct"], worst["drain_eff_all_pct"], worst["drain_peak_v"]) == (41.0, 39.0, 4.4)
    with pytest.raises(RunError):
        topologies.combine([], [])


# draws
@pytest.mark.parametrize("name", list(topologies.TOPOLOGIES))
def test_draws_and_steps_stay_in_range_and_fit_the_topology(name):
    generator = random.Random(3)
    topology = topologies.TOPOLOGIES[name]
    for _ in range(30):
        drawn = topologies.draw(generator, topology)
        for candidate in (drawn, topologies.step(drawn, generator, scale=0.5)):
            topologies.check(candidate)
            assert 600 <= candidate.lv_um <= 5000
            ranges = topologies.KIND_RANGES[topology.kind]
            assert all(ranges["ratio"][0] <= ratio <= ranges["ratio"][1] for ratio in candidate.ratio)
            assert ranges["vcas"][0] <= candidate.bias[0] <= ranges["vcas"][1]


def test_draws_repeat_with_the_seed():
    topology = topologies.TOPOLOGIES["three"]
    assert topologies.draw(random.Random(5), topology) == topologies.draw(random.Random(5), topology)


# figures, against a run with every figure known by hand
@pytest.fixture(scope="module")
def hand_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("run_figures")
    deck = (CASES / "bound_figures.sp").read_text()
    raw = run_ngspice(folder, deck, CASES / "bound_stack.spice", "bound.raw")
    return raw, deck, (CASES / "bound_stack.spice").read_text()


def test_run_figures_match_the_hand_values(hand_run):
    raw, deck, cells = hand_run
    figures = topologies.run_figures(raw, deck, cells, [("x1_p", "vcas"), ("x1_n", "vcas")])
    print({key: round(value, 4) for key, value in figures.items()})
    expected = {"pout_dbm": 10 * math.log10(40.0), "drain_eff_pct": 100 * 0.04 / 0.15, "pdc_stage_mw": 150.0,
                "drain_peak_v": 3.6, "drain_steady_v": 3.0, "vds_hv_peak_v": 2.4, "vds_hv_steady_v": 1.8,
                "vdb_hv_peak_v": 2.4, "vgd_hv_peak_v": 1.8, "vgd_hv_steady_v": 1.4, "vgs_hv_peak_v": 1.3,
                "vsb_hv_peak_v": 0.0, "vds_lv_peak_v": 1.2, "vgd_lv_peak_v": 1.2, "vgs_lv_peak_v": 1.2,
                "well_forward_v": -0.6}
    for key, value in expected.items():
        assert figures[key] == pytest.approx(value, abs=0.01, rel=0.003), key


def test_a_well_above_its_n_side_shows_forward(hand_run):
    raw, deck, cells = hand_run
    figures = topologies.run_figures(raw, deck, cells, [("x1_n", "vss"), ("x1_p", "vcas")])
    assert figures["well_forward_v"] == pytest.approx(0.5, abs=0.005)
    assert figures["junction_ma"] == pytest.approx(1.3e-3, rel=1e-3)


@pytest.mark.parametrize("resistance, fails", [(590, True), (610, False)])
def test_a_reverse_junction_that_carries_a_milliampere_fails(tmp_path, resistance, fails):
    # 0.6 V across the P junction: 1.02 mA through 590 ohm, 0.98 mA through 610 ohm
    deck = (CASES / "bound_figures.sp").read_text().replace("r_junction=1meg", f"r_junction={resistance}")
    raw = run_ngspice(tmp_path, deck, CASES / "bound_stack.spice", "bound.raw")
    cells = (CASES / "bound_stack.spice").read_text()
    wells = [("x1_p", "vcas"), ("x1_n", "vcas")]
    if fails:
        with pytest.raises(MeasureError, match="left the junction's solution"):
            topologies.run_figures(raw, deck, cells, wells)
    else:
        junction_ma = topologies.run_figures(raw, deck, cells, wells)["junction_ma"]
        assert junction_ma == pytest.approx(0.6 / resistance * 1e3, rel=1e-3)

    # a forward well may carry current; it counts as excess instead
    assert topologies.run_figures(raw, deck, cells, [("x1_p", "vss")])["well_forward_v"] == pytest.approx(1.2, abs=0.01)


def test_a_run_that_does_not_start_idle_fails(tmp_path):
    deck = (CASES / "bound_figures.sp").read_text().replace(".param i_idle=0", ".param i_idle=6m")
    raw = run_ngspice(tmp_path, deck, CASES / "bound_stack.spice", "bound.raw")
    with pytest.raises(MeasureError, match="did not start idle"):
        topologies.run_figures(raw, deck, (CASES / "bound_stack.spice").read_text(), [])
    held = (CASES / "bound_figures.sp").read_text().replace(".param i_idle=0", ".param i_idle=4.9m")
    raw = run_ngspice(tmp_path, held, CASES / "bound_stack.spice", "bound.raw")
    assert topologies.run_figures(raw, held, (CASES / "bound_stack.spice").read_text(), [])["pdc_stage_mw"] > 0


def test_run_figures_refuse_a_garbled_raw_file(hand_run, tmp_path):
    _, deck, cells = hand_run
    garbled = tmp_path / "bound.raw"
    garbled.write_bytes(b"Title: garbled\nNo. Variables: x\n")
    with pytest.raises(MeasureError):
        topologies.run_figures(garbled, deck, cells, [])
    with pytest.raises(MeasureError, match="does not exist"):
        topologies.run_figures(tmp_path / "none.raw", deck, cells, [])


# on-resistance, against the device table of the architecture at tt
def test_on_resistance_agrees_with_the_per_width_figures(tmp_path):
    if not bench.models_folder().is_dir():
        pytest.fail("no kit models")
    corner = bench.corners()["tt"]
    plain = point("vss", lv_um=1000.0, ratio=(2.0,), bias=(1.5,), follow=(0.0,))
    ron = topologies.on_resistance(tmp_path / "ron", plain, corner, bench.models_folder(), AREA)

    # 621 ohm um of lv at 1.2 V and 3104 ohm um of hv at 1.5 V; the hv source sits a little above
    # vss, so its gate drive and body effect add some
    expected = 621.0 / 1000 + 3104.0 / 2000
    print(f"  on-resistance {ron:.3f} ohm, {expected:.3f} ohm by hand")
    assert expected < ron < 1.2 * expected


def test_start_carries_the_recorded_switch_and_tuning():
    chosen, _ = topologies.recorded_start()
    for topology in topologies.TOPOLOGIES.values():
        first = topologies.start(topology)
        topologies.check(first)
        print(f"  {topology.name}: {first.label()}")
        assert first.lv_um == 10 * chosen["lv_fingers"]
        assert first.ratio[0] == pytest.approx(chosen["hv_ratio"] * (621 / 1892 if topology.kind == "lv" else 1),
                                               abs=1e-3)
        assert first.c_series_pf == pytest.approx(5.4 * chosen["series_units"])


@pytest.mark.parametrize("text", ["", "[point]\nlv_fingers = 200\n", "[point\n"])
def test_a_missing_or_garbled_start_record_fails(tmp_path, text):
    path = tmp_path / "start.toml"
    if text:
        path.write_text(text)
    with pytest.raises(RunError, match="start point"):
        topologies.recorded_start(path)


def test_on_resistance_stack_leaves_out_the_junctions():
    assert "isolbox" not in topologies.stack(point("three"), AREA, junctions=False)
    assert topologies.stack(point("three"), AREA, junctions=False).count("sg13_hv_nmos") == 6


def test_relaxed_excess_holds_the_drain_alone():
    topology = topologies.TOPOLOGIES["two"]
    run = dict(HELD, vds_lv_peak_v=2.0, well_forward_v=0.4, drain_peak_v=4.2)
    assert topologies.excess(run, topology, LIMITS, 4.5, relaxed=True) == 0
    assert topologies.excess(run, topology, LIMITS, 4.1, relaxed=True) == pytest.approx(0.1)
    assert topologies.excess(run, topology, LIMITS, 4.5) == pytest.approx(0.5 + 0.3)


def test_closest_picks_the_least_excess_with_power_in_either_order():
    topology = topologies.TOPOLOGIES["x"]
    near = (point("x"), dict(HELD, vds_hv_peak_v=3.0, vdb_hv_peak_v=1.7))
    far = (point("x", lv_um=1000.0), dict(HELD, vds_hv_peak_v=3.0, vdb_hv_peak_v=2.5))
    weak = (point("x", lv_um=900.0), dict(HELD, pout_dbm=FLOOR - 0.1))
    for results in ([near, far, weak], [weak, far, near]):
        assert topologies.closest(results, topology, LIMITS, FLOOR) == near
    assert topologies.closest([weak], topology, LIMITS, FLOOR) is None

    # of two that hold every limit, the more efficient
    low = (point("x", lv_um=800.0), dict(HELD, drain_eff_pct=30.0))
    high = (point("x", lv_um=700.0), dict(HELD, drain_eff_pct=35.0))
    for results in ([low, high], [high, low]):
        assert topologies.closest(results, topology, LIMITS, FLOOR) == high


def test_report_names_the_search_its_best_and_the_miss():
    topology = topologies.TOPOLOGIES["x"]
    screened = dict(HELD, ron_ohm=0.8, drain_eff_all_pct=44.0, vdb_hv_peak_v=2.0)
    best = {"x": {(3.1, False): None, (3.1, True): (point("x"), screened, screened)}}
    text = topologies.report(best, {"x": [(point("x"), screened)]}, {"x": []}, COMMAND, ("abc1234", []),
                             LIMITS, FLOOR, 1.65, 200, 4)
    print(text)
    row = next(line for line in text.splitlines() if line.startswith(f"| {topology.label} | 3.1 | 1.88 × VDD"))
    assert "| none | 45.0 | 1, 0 | 45.0, vdb_hv 2.00 V (1.6) |" in row
    assert "| 3.1 | none / 45.0 |" in text
    assert "on commit abc1234. Do not edit it by hand." in text
    assert "searched from the sized switch and tuning and 200 random draws, then 4 rounds of 6 steps" in text
    assert "confirmed at ss_hot_low, ff_cold_high and ff_hot_high, each at every k_half" in text
    assert "best that this search reached" in text

    # the word stays only in the bench's file name
    assert "bound" not in text.replace("benches/bound.sp", "").lower()


def test_screen_runs_every_k_half_where_efficiency_and_peaks_are_worst():
    assert set(topologies.SCREEN) == {(corner, k_half) for corner in ("ss_hot_low", "ff_cold_high")
                                 for k_half in (-0.2, 0.0, 0.6)}


def test_save_writes_points_and_failures(tmp_path):
    import json

    topologies.save(tmp_path / "x.json", [(point("x"), {"drain_eff_pct": 40.0})], [(point("x", lv_um=900.0), "failed")])
    data = json.loads((tmp_path / "x.json").read_text())
    assert data["screened"][0]["point"]["lv_um"] == 2000.0
    assert data["failed"][0]["error"] == "failed"


def test_the_forward_allowance_passes_nanoamperes(tmp_path):
    # the kit's isolbox, 150 um square, 125 C, at the allowance and at 0.3 V forward
    deck = ["* isolbox forward current", ".lib cornerDIO.lib dio_ff", ".temp 125", "Vw w 0 {forward}", "Vn n 0 0",
            "X1 w n 0 isolbox w=150u l=150u", ".control", "op", "print i(vw)", ".endc", ".end"]
    currents = {}
    for forward in (topologies.WELL_FORWARD_V, 0.3):
        folder = tmp_path / f"forward_{forward:g}"
        folder.mkdir()
        text = "\n".join(deck).replace("{forward}", f"{forward:g}") + "\n"
        (folder / "run.sp").write_text(text)
        shutil.copy(bench.models_folder().parent / ".spiceinit", folder / ".spiceinit")
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                             env=os.environ | {"PDK": "ihp-sg13g2"}, timeout=60)
        match = re.search(r"i\(vw\)\s*=\s*(\S+)", run.stdout)
        assert match, run.stdout + run.stderr
        currents[forward] = -float(match.group(1))
    print(f"  {currents}")
    assert 0 < currents[topologies.WELL_FORWARD_V] < 1e-8 < 1e-6 < currents[0.3]


def test_switch_area_adds_each_well():
    areas = {"sg13_lv_nmos": 0.6, "sg13_hv_nmos": 1.0}
    plain = topologies.switch_area(point("vss", lv_um=1000.0, ratio=(2.0,)), areas)
    isolated = topologies.switch_area(point("x", lv_um=1000.0, ratio=(2.0,)), areas)
    assert plain == pytest.approx(0.6 * 1000 + 1.0 * 2000)
    assert isolated == pytest.approx(0.6 * 1000 + (math.sqrt(2000) + 2 * topologies.RIM_UM) ** 2)


# the ideal-drive bench against the steady bench, on the recorded start's switch and tuning
@pytest.mark.parametrize("corner, k_half", [("ss_hot_low", -0.2), ("ff_cold_high", 0.6)])
def test_ideal_drive_bench_tracks_the_steady_bench_on_the_start_point(tmp_path, corner, k_half):
    _, data = topologies.recorded_start()
    steady = next(entry for entry in data["figures"] if entry["corner"] == corner and entry["k_half"] == k_half)
    topology = topologies.TOPOLOGIES["vss"]
    figures = topologies.simulate(tmp_path / corner, topologies.start(topology), bench.corners()[corner], k_half,
                                  bench.models_folder(), topologies.array_area_per_um(topology.model))
    print(f"  {corner}, k_half {k_half}: drain efficiency {figures['drain_eff_pct']:.2f} against "
          f"{steady['drain_eff_pct']:.2f} %, vds_hv {figures['vds_hv_peak_v']:.3f} against "
          f"{steady['vds_hv_peak_v']:.3f} V")

    # The ideal drive switches in the driver's edges with no driver behind it, so the
    # ideal-drive bench may be a little more efficient, never less.
    assert steady["drain_eff_pct"] - 0.5 < figures["drain_eff_pct"] < steady["drain_eff_pct"] + 2.0
    assert figures["vds_hv_peak_v"] == pytest.approx(steady["vds_hv_peak_v"], abs=0.3)


def test_ideal_drive_bench_is_optimistic_where_the_search_judges(tmp_path):
    # efficiency at ss_hot_low, k_half -0.2, and the whole-run hv peak at ff_cold_high, k_half 0.6
    _, data = topologies.recorded_start()
    steady = {(entry["corner"], entry["k_half"]): entry for entry in data["figures"]}
    topology = topologies.TOPOLOGIES["vss"]
    found = {}
    for corner, k_half in (("ss_hot_low", -0.2), ("ff_cold_high", 0.6)):
        found[corner] = topologies.simulate(tmp_path / corner, topologies.start(topology), bench.corners()[corner],
                                            k_half, bench.models_folder(),
                                            topologies.array_area_per_um(topology.model))
    print(f"  drain efficiency {found['ss_hot_low']['drain_eff_pct']:.2f} against "
          f"{steady['ss_hot_low', -0.2]['drain_eff_pct']:.2f} %, vds_hv {found['ff_cold_high']['vds_hv_peak_v']:.3f} "
          f"against {steady['ff_cold_high', 0.6]['vds_hv_peak_v']:.3f} V")
    assert found["ss_hot_low"]["drain_eff_pct"] >= steady["ss_hot_low", -0.2]["drain_eff_pct"]
    assert found["ff_cold_high"]["vds_hv_peak_v"] <= steady["ff_cold_high", 0.6]["vds_hv_peak_v"]
