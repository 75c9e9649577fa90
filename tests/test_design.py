# pa_core schematic, its edits and its sizing

import re
from pathlib import Path

import pytest

from conftest import run_ngspice
from gwatta import bench, design, measure, sizing, starts
from gwatta.bench import RunError

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "design" / "pa_core.spice"
KIT = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd"}
PORTS = ["in_p", "in_n", "drain_p", "drain_n", "vdd", "vcas", "ct", "en", "vss"]

TEMPLATE = """* two halves
.subckt cell a b vss
XMcs_p x_p a vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=50
XMcs_n x_n b vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=50
XCdec a vss cap_cmim w=30u l=30u m=75
.ends cell
"""


def instances():
    text = SCHEMATIC.read_text()
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            nets = [word for word in words[1:] if "=" not in word]
            found[words[0]] = (nets[:-1], nets[-1], dict(re.findall(r"(\w+)=(\S+)", line)))
    return text, found


def test_ports_and_kit_devices_only():
    text, found = instances()
    heads = re.findall(r"^\.subckt (\S+) (.*)$", text, re.MULTILINE)
    assert heads == [("pa_core", " ".join(PORTS))]
    models = {model for _, model, _ in found.values()}
    print(f"  {len(found)} instances of {sorted(models)}")
    assert models <= KIT


def test_halves_are_equal():
    _, found = instances()
    for name, (nets, model, values) in found.items():
        if name.endswith("_p"):
            twin = found[name[:-2] + "_n"]
            assert twin[1] == model and twin[2] == values, name
            swapped = [net[:-2] + {"_p": "_n", "_n": "_p"}[net[-2:]] if net[-2:] in ("_p", "_n") else net
                       for net in nets]
            assert swapped == twin[0], name


def test_stack_of_three_lv_devices_a_half():
    _, found = instances()
    for half in "pn":
        lower, middle, upper = (found[f"{stem}_{half}"][0] for stem in ("XMcs", "XMcg1", "XMcg2"))
        print(f"  {half}: {lower}, {middle}, {upper}")
        assert lower == [f"x1_{half}", f"g_{half}", "vss", "vss"]
        assert middle == [f"x2_{half}", "vcg1", f"x1_{half}", f"x1_{half}"]
        assert upper == [f"drain_{half}", f"vcg2_{half}", f"x2_{half}", f"x2_{half}"]


def test_one_substrate_ground():
    _, found = instances()
    wells = {f"x{level}_{half}" for level in (1, 2) for half in "pn"}
    bulks = {nets[3] for nets, model, _ in found.values() if model == "sg13_lv_nmos"}
    substrate = {nets[2] for nets, model, _ in found.values() if model == "rppd"}
    print(f"  nmos bulks {sorted(bulks)}, rppd substrate {sorted(substrate)}")
    assert bulks == {"vss"} | wells and substrate == {"vss"}


def test_decoupling_at_least_100_pf():
    _, found = instances()
    total = 0.0
    for nets, model, values in found.values():
        if model == "cap_cmim" and set(nets) == {"vdd", "vss"}:
            side = measure.number(values["w"]) * 1e6
            assert values["l"] == values["w"]
            total += design.cmim_farads(side, int(values.get("m", 1)))
    print(f"  vdd to vss: {total * 1e12:.1f} pF")
    assert total >= 100e-12


def test_gate_biases_come_from_the_filtered_vcas():
    _, found = instances()
    resistor = [nets for nets, model, _ in found.values() if model == "rppd" and "vcas" in nets[:2]]
    assert len(resistor) == 1
    inner = [net for net in resistor[0][:2] if net != "vcas"][0]
    assert any(model == "cap_cmim" and set(nets) == {inner, "vss"} for nets, model, _ in found.values())
    feeds = {frozenset(nets[:2]) for nets, model, _ in found.values() if model == "rppd"}
    for half in "pn":
        assert frozenset({inner, f"vcg2_{half}"}) in feeds
    assert frozenset({inner, "vcg1"}) in feeds and frozenset({"vcg1", "vss"}) in feeds


def test_sizes_match_the_sizing_file():
    knobs, data = sizing.load()
    text = SCHEMATIC.read_text()
    written = design.read_sizes(text, set(data["instances"]))
    for stem, values in data["instances"].items():
        for key, value in values.items():
            assert written[stem][key] == value, f"{stem} {key}: schematic {written[stem][key]}, sizing {value}"
    assert design.apply(text, sizing.instance_sizes(knobs)) == text
    assert data["fingers"]["mos"] == design.finger_count(text)
    print(f"  {len(data['instances'])} instance stems, {data['fingers']['mos']} MOS fingers")


@pytest.mark.parametrize("deck", ["steady.sp", "gate.sp"])
def test_bench_settings_match_the_sizing_file(deck):
    _, data = sizing.load()
    text = (ROOT / "benches" / deck).read_text()
    values = measure.parameters(text)
    for key in ("vcas_nom", "c_sec"):
        assert values[key] == pytest.approx(measure.number(data["bench"][key]), rel=1e-9), key
    wells = design.read_sizes(text, {"Xiso1", "Xiso2"})
    for stem in ("Xiso1", "Xiso2"):
        assert wells[stem] == data["bench"][stem], stem


def test_the_schematic_and_benches_follow_the_knobs():
    knobs, _ = sizing.load()
    area = design.array_area_per_um(sizing.MODEL)
    cells, steady = sizing.netlists(knobs, area)
    assert cells == SCHEMATIC.read_text()
    assert steady == bench.STEADY.read_text()
    assert sizing.netlists(knobs, area, deck=bench.GATE)[1] == bench.GATE.read_text()


def test_sizing_figures_reproduce_at_tt(tmp_path):
    knobs, data = sizing.load()
    recorded = next(entry for entry in data["steady"] if entry["corner"] == "tt" and entry["k_half"] == 0.0)
    area = design.array_area_per_um(sizing.MODEL)
    figures = sizing.simulate(tmp_path, knobs, bench.corners()["tt"], 0.0, bench.models_folder(), area)
    for key in ("pout_dbm", "drain_eff_pct", "pae_pct", "vgs_lv_peak_v", "vgs_room_v", "edge_ps", "duty_p_pct"):
        print(f"  {key}: {figures[key]:.6g}, sizing file {recorded[key]:.6g}")
        assert figures[key] == pytest.approx(recorded[key], rel=1e-4), key


def operating_point(folder, corner, probes, en_level=None):
    """DC operating point of the steady bench with no drive, printing `probes`; en as the bench
    holds it at the start (low), or held at `en_level` times vdd."""
    knobs, _ = sizing.load()
    folder.mkdir(parents=True, exist_ok=True)
    deck = bench.STEADY.read_text()
    if en_level is not None:
        deck = starts.source(deck, "Ven", f"{{{en_level}*vdd}}")
    deck = re.sub(r"^\.control.*?^\.endc", f".control\nop\nprint {probes}\n.endc", deck,
                  flags=re.MULTILINE | re.DOTALL)
    (folder / "deck.sp").write_text(deck)
    cells, text = sizing.netlists(knobs, design.array_area_per_um(sizing.MODEL), deck=folder / "deck.sp")
    return bench.run_deck(folder, cells, text, bench.corners()[corner], 0.0, bench.models_folder())


def idle_run(folder, corner):
    """DC operating point of the steady bench, enable low and no drive."""
    return operating_point(folder, corner, "v(xdut.g_p) v(xdut.g_n) v(vss_i) v(xdut.vcas_f) v(ct) i(vpa) i(vvdd)")


@pytest.mark.parametrize("corner", ["tt", "ss_hot_low", "ff_cold_high", "ff_hot_high"])
def test_enable_low_parks_both_gates_at_vss(tmp_path, corner):
    log = idle_run(tmp_path, corner)
    values = dict(re.findall(r"^(\S+) = (\S+)$", log, re.MULTILINE))
    print(f"  {corner}: " + ", ".join(f"{key} {value}" for key, value in values.items()))
    gates = [float(values[f"v(xdut.g_{half})"]) - float(values["v(vss_i)"]) for half in "pn"]
    assert max(abs(gate) for gate in gates) < 0.01

    # The stack is off, so the supply carries only the top gates' dividers, which return current
    # from vcas_f through XRcg2 and XRfl into ct.
    sizes = design.read_sizes(bench.SCHEMATIC.read_text(), {"XRcg2", "XRfl"})
    ohms = sum(design.RPPD_OHM_PER_UM * float(sizes[stem]["l"].rstrip("u")) + design.RPPD_HEAD_OHM for stem in sizes)
    dividers = 2 * (float(values["v(xdut.vcas_f)"]) - float(values["v(ct)"])) / ohms
    print(f"  supply current {float(values['i(vpa)']) * 1e3:.4f} mA, the dividers' {dividers * 1e3:.4f} mA by hand")
    assert abs(float(values["i(vpa)"]) - dividers) < 1e-4


# enable network: each node's DC level with en low and with en high, no drive
ENABLE_NODES = ("en_q", "enb", "en_s", "en_t", "en_p", "en_f")
ENABLE_LEVELS = {0: {"en_q": 0, "enb": 1, "en_s": 0, "en_t": 1, "en_p": 1, "en_f": 0},
                 1: {"en_q": 1, "enb": 0, "en_s": 1, "en_t": 0, "en_p": 0, "en_f": 1}}


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("corner", ["ss_hot_low", "ff_cold_high"])
def test_enable_nodes_settle_at_the_rails(tmp_path, corner, level):
    probes = " ".join(f"v(xdut.{node})" for node in ENABLE_NODES)
    log = operating_point(tmp_path, corner, f"{probes} v(vss_i) v(vdd_i)", en_level=level)
    values = {key: float(value) for key, value in re.findall(r"^(\S+) = (\S+)$", log, re.MULTILINE)}
    vss, vdd = values["v(vss_i)"], values["v(vdd_i)"]
    found = {node: (values[f"v(xdut.{node})"] - vss) / (vdd - vss) for node in ENABLE_NODES}
    print(f"  {corner}, en {level}: " + ", ".join(f"{node} {value:.3f}" for node, value in found.items()))
    for node, wanted in ENABLE_LEVELS[level].items():
        assert abs(found[node] - wanted) < 0.05, node


# schematic sizes
def test_apply_changes_both_halves_and_nothing_else():
    text = design.apply(TEMPLATE, {"XMcs": {"m": "60"}, "XCdec": {"m": "80"}})
    print(text)
    assert "XMcs_p x_p a vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=60" in text
    assert "XMcs_n x_n b vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=60" in text
    assert "XCdec a vss cap_cmim w=30u l=30u m=80" in text
    assert design.read_sizes(text, {"XMcs"})["XMcs"]["m"] == "60"


@pytest.mark.parametrize("sizes", [{"XMsw": {"m": "4"}}, {"XMcs": {"b": "2"}}])
def test_apply_refuses_an_unknown_instance_or_parameter(sizes):
    with pytest.raises(RunError):
        design.apply(TEMPLATE, sizes)


def test_read_sizes_refuses_unequal_halves():
    text = TEMPLATE.replace("x_n b vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=50",
                            "x_n b vss vss sg13_lv_nmos w=40u l=0.13u ng=4 m=51")
    with pytest.raises(RunError, match="halves"):
        design.read_sizes(text, {"XMcs"})


def test_finger_count_by_hand():
    assert design.finger_count(TEMPLATE) == 400
    assert design.finger_count(TEMPLATE.replace("ng=4 m=50", "ng=2 m=3")) == 12


# bench settings
def test_deck_settings_replaces_each_once():
    deck = "* bench\n.param freq=1.8g vcas_nom=1.9 c_sec=0.8p\n.param p_in=3m\n"
    text = design.deck_settings(deck, {"vcas_nom": "2.000", "p_in": "1m"})
    assert ".param freq=1.8g vcas_nom=2.000 c_sec=0.8p" in text and ".param p_in=1m" in text
    with pytest.raises(RunError):
        design.deck_settings(deck, {"c_series": "1p"})


# passive sizes, by hand and against ngspice at the typical corner
def test_cmim_side_and_rppd_length_by_hand():
    # 1.5 fF/um2 and 40 aF/um: 1.5e-15 s^2 + 160e-18 s = 1.35e-12 gives s = 29.94 um
    assert design.cmim_side(1.35e-12) == pytest.approx(29.947, abs=0.005)
    assert design.cmim_plates(2.9e-12)[0] == 1 and design.cmim_plates(6.2e-12)[0] == 5
    assert design.rppd_length(6000.0) == pytest.approx((6000 - 70) / 256.9, abs=0.005)
    for farads in (1e-15, 1e-9):
        with pytest.raises(RunError, match="cap_cmim"):
            design.cmim_side(farads)
    with pytest.raises(RunError, match="shorter than 1 um"):
        design.rppd_length(300.0)


def test_cmim_and_rppd_sizes_against_ngspice(tmp_path):
    side = design.cmim_side(6.2e-12, 5)
    length = design.rppd_length(6165.0)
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
