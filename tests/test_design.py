# pa_core schematic, its edits and its sizing

import re
from dataclasses import replace
from pathlib import Path

import pytest

from gwatta import bench, design, measure, sizing
from gwatta.bench import RunError

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "design" / "pa_core.spice"
KIT = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "cap_cmim", "rppd"}
PORTS = ["in_p", "in_n", "out_p", "out_n", "drain_p", "drain_n", "vdd", "vcas", "ct", "en", "vss"]
CMIM_F_PER_UM2 = 1.5e-15
CMIM_F_PER_UM = 40e-18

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


def test_one_substrate_ground():
    _, found = instances()
    bulks = {nets[3] for nets, model, _ in found.values() if model in ("sg13_lv_nmos", "sg13_hv_nmos")}
    substrate = {nets[2] for nets, model, _ in found.values() if model == "rppd"}
    assert bulks == {"vss"} and substrate == {"vss"}


def test_decoupling_at_least_100_pf():
    _, found = instances()
    total = 0.0
    for nets, model, values in found.values():
        if model == "cap_cmim" and set(nets) == {"vdd", "vss"}:
            w, l = measure.number(values["w"]) * 1e6, measure.number(values["l"]) * 1e6
            total += int(values.get("m", 1)) * (w * l * CMIM_F_PER_UM2 + 2 * (w + l) * CMIM_F_PER_UM)
    print(f"  vdd to vss: {total * 1e12:.1f} pF")
    assert total >= 100e-12


def test_cascode_bias_is_filtered():
    _, found = instances()
    resistor = [nets for nets, model, _ in found.values() if model == "rppd" and "vcas" in nets[:2]]
    assert len(resistor) == 1
    inner = [net for net in resistor[0][:2] if net != "vcas"][0]
    assert any(model == "cap_cmim" and set(nets) == {inner, "vss"} for nets, model, _ in found.values())
    gates = {nets[1] for nets, model, _ in found.values() if model == "sg13_hv_nmos"}
    assert gates == {inner}


def test_sizes_match_the_sizing_file():
    point, data = sizing.load()
    text = SCHEMATIC.read_text()
    written = design.read_sizes(text, set(data["instances"]))
    for stem, values in data["instances"].items():
        if stem in ("XCsh", "XCbot") and values["m"] == "0":
            assert stem not in written, f"the sizing has no {stem}, but the schematic has one"
            continue
        for key, value in values.items():
            assert written[stem][key] == value, f"{stem} {key}: schematic {written[stem][key]}, sizing {value}"
    assert design.apply(text, design.instance_sizes(point)) == text
    assert data["fingers"]["mos"] == design.finger_count(text)
    print(f"  {len(data['instances'])} instance stems, {data['fingers']['mos']} MOS fingers")


@pytest.mark.parametrize("deck", ["steady.sp", "gate.sp"])
def test_bench_settings_match_the_sizing_file(deck):
    _, data = sizing.load()
    values = measure.parameters((ROOT / "benches" / deck).read_text())
    for key, value in data["bench"].items():
        assert values[key] == pytest.approx(measure.number(value), rel=1e-9), key


def test_sizing_figures_reproduce_at_tt(tmp_path):
    point, data = sizing.load()
    recorded = next(entry for entry in data["figures"] if entry["corner"] == "tt" and entry["k_half"] == 0.0)
    figures = bench.simulate(tmp_path, *design.netlists(point), bench.corners()["tt"], 0.0, bench.models_folder())
    for key in ("pout_dbm", "drain_eff_pct", "pae_pct", "vds_hv_peak_v", "edge_ps", "duty_p_pct"):
        print(f"  {key}: {figures[key]:.6g}, sizing file {recorded[key]:.6g}")
        assert figures[key] == pytest.approx(recorded[key], rel=1e-4), key


def idle_run(folder, corner):
    """DC operating point of the steady bench, enable low and no drive."""
    point, _ = sizing.load()
    folder.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "benches" / "steady.sp").read_text()
    deck = re.sub(r"^\.control.*?^\.endc", ".control\nop\nprint v(xdut.g_p) v(xdut.g_n) v(vss_i) i(vpa) i(vvdd)\n.endc",
                  deck, flags=re.MULTILINE | re.DOTALL)
    (folder / "deck.sp").write_text(deck)
    return bench.run_deck(folder, *design.netlists(point, deck=folder / "deck.sp"), bench.corners()[corner], 0.0,
                          bench.models_folder())


@pytest.mark.parametrize("corner", ["tt", "ss_hot_low", "ff_cold_high", "ff_hot_high"])
def test_enable_low_parks_both_gates_at_vss(tmp_path, corner):
    log = idle_run(tmp_path, corner)
    values = dict(re.findall(r"^(\S+) = (\S+)$", log, re.MULTILINE))
    print(f"  {corner}: " + ", ".join(f"{key} {value}" for key, value in values.items()))
    gates = [float(values[f"v(xdut.g_{half})"]) - float(values["v(vss_i)"]) for half in "pn"]
    assert max(abs(gate) for gate in gates) < 0.01
    assert abs(float(values["i(vpa)"])) < 1e-4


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


def test_instance_sizes_round_to_four_finger_instances():
    point = replace(sizing.start_point(), lv_fingers=212, hv_ratio=4.6)
    sizes = design.instance_sizes(point)
    print(sizes["XMcs"], sizes["XMcg"])
    assert sizes["XMcs"] == {"w": "40u", "ng": "4", "m": "53"}
    assert sizes["XMcg"] == {"w": "40u", "ng": "4", "m": "244"}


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


# drain shunt
def test_shunt_is_written_beside_each_series_capacitor_or_left_out():
    text = "XCse_p drain_p out_p cap_cmim w=60u l=60u m=2\nXCse_n drain_n out_n cap_cmim w=60u l=60u m=2\n"
    with_shunt = design.shunt(text, 2).splitlines()
    assert with_shunt[1] == "XCsh_p drain_p vss cap_cmim w=30u l=30u m=2" and with_shunt[3].startswith("XCsh_n ")
    assert design.shunt("\n".join(with_shunt), 0) == text
    with pytest.raises(RunError):
        design.shunt("XCse_p drain_p out_p cap_cmim w=60u l=60u m=2\n", 1)


# cascode-gate follower
def test_follower_is_written_and_taken_out_again():
    text = (ROOT / "design" / "pa_core.spice").read_text()
    following = design.follower(text, 28)
    lines = following.splitlines()
    assert any(line.startswith("XCbot_p vcg_p vss cap_cmim") and line.endswith("m=28") for line in lines)
    assert any(line.startswith("XMcg_n drain_n vcg_n x_n ") for line in lines)
    assert design.follower(following, 0) == text
    assert design.follower(following, 40).count("m=40") == 2
