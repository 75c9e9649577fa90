# Kit data tests

import math
import re
import shutil
from pathlib import Path

import pytest

from gwatta import kit as kitdata
from gwatta.kit import Kit, KitError, default

LYP = "libs.tech/klayout/tech/sg13g2.lyp"
MAP = "libs.tech/klayout/tech/sg13g2.map"
RULES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LV = "libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
HV = "libs.tech/ngspice/models/sg13g2_moshv_parm.lib"
CORNERS = [f"libs.tech/ngspice/models/corner{g}.lib" for g in ("MOSlv", "MOShv", "RES", "CAP")]
SPEC = "libs.doc/doc/SG13G2_os_process_spec.pdf"
CASES = Path(__file__).resolve().parent / "cases"
CURRENTS = kitdata._KITS["ihp-sg13g2"]["currents"]


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture
def copy(tmp_path, kit):
    """A kit copy in tmp_path holding only the files Kit reads; returns (pdk_root, kit root)."""
    for rel in (LYP, RULES, LEF, LV, HV, SPEC, *CORNERS):
        (tmp_path / kit.name / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit.root / rel, tmp_path / kit.name / rel)
    return tmp_path, tmp_path / kit.name


def garble(path, old, new):
    """Replace the first `old` in `path` by `new`."""
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_layer(kit):
    assert kit.layer("Activ") == (1, 0)
    assert kit.layer("Metal1", "pin") == (8, 2)
    # Second way: the Innovus stream map agrees on every metal and via.
    for name, kind, num, dtype in re.findall(r"^(\w+)\s+(\S+)\s+(\d+)\s+(\d+)\s*$", (kit.root / MAP).read_text(), re.M):
        purpose = {"NET,SPNET,PIN,LEFPIN,VIA": "drawing", "PIN,LEFPIN": "pin", "VIA": "drawing"}.get(kind)
        if purpose:
            assert kit.layer(name, purpose) == (int(num), int(dtype)), (name, kind)


def test_rule(kit):
    text = (kit.root / RULES).read_text()
    assert kit.rule("Cnt.a") == kit.rule("Cnt_a") == float(re.search(r'"Cnt_a":\s*([\d.]+)', text)[1])
    assert kit.grid == 0.005


def test_current_density(kit):
    assert kit.current_density("Metal1") == 1.0  # mA/um
    assert kit.current_density("Via1") == 0.4  # mA per cut


# Maxima of row 6, typed here: the LV card states 1.5 V drain-source in its header and 1.6 V
# in its SOA parameters, and the lower stands.
MAXIMA = {
    "sg13_lv_nmos": dict(vds=1.5, vgs=1.6, vgd=1.6, vgb=1.6, vdb=1.6, vsb=1.6),
    "sg13_lv_pmos": dict(vds=1.5, vgs=1.6, vgd=1.6, vgb=1.6, vdb=1.6, vsb=1.6),
    "sg13_hv_nmos": dict(vds=3.0, vgs=3.0, vgd=3.0, vgb=3.0, vdb=1.6, vsb=1.6),
}
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "pa_core.limits.toml"


@pytest.mark.parametrize("device", MAXIMA)
def test_voltage_max(kit, device):
    found = kit.voltage_max(device)
    print(f"  {device}: {found}")
    assert found == MAXIMA[device]


def test_voltage_max_matches_the_specification_table():
    # read the table of the row 6 comment: | Type | Vds | Vgd, Vgs, Vgb | Vdb, Vsb |
    rows = re.findall(r"^# \| ([\w, ]+) \| ([\d.]+) V \| ([\d.]+) V \| ([\d.]+) V \|$", LIMITS.read_text(), re.M)
    table = {}
    for types, vds, gate, bulk in rows:
        for device in types.split(", "):
            table[device] = dict(vds=float(vds), vgs=float(gate), vgd=float(gate), vgb=float(gate),
                                 vdb=float(bulk), vsb=float(bulk))
    print(f"  {len(rows)} rows: {', '.join(table)}")
    assert table == MAXIMA


def test_header_belongs_to_its_own_card(copy):
    # Lower the lv nmos header: the lv pmos card further down must not take it.
    pdk_root, root = copy
    garble(root / LV, "Maximum drain-source voltage:         1.5", "Maximum drain-source voltage:         1.2")
    kit = Kit(pdk_root=pdk_root)
    assert kit.voltage_max("sg13_lv_nmos")["vds"] == 1.2
    assert kit.voltage_max("sg13_lv_pmos")["vds"] == 1.5


def test_corner_lib(kit):
    path, section = kit.corner_lib("mos_lv", "tt")
    assert (path, section) == (kit.root / CORNERS[0], "mos_tt")
    assert re.search(r"^\.LIB mos_tt\s*$", path.read_text(), re.M)
    assert kit.corner_lib("res", "wcs")[1] == "res_wcs"
    with pytest.raises(KitError, match="res_tt"):
        kit.corner_lib("res", "tt")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit()


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_garbled_rule(copy):
    pdk_root, root = copy
    garble(root / RULES, '"Cnt_a": 0.16', '"Cnt_a": "0.1x6"')
    with pytest.raises(KitError, match=rf"{re.escape(str(root / RULES))}.*Cnt_a.*not a number"):
        Kit(pdk_root=pdk_root).rule("Cnt.a")
    garble(root / RULES, '"Cnt_a": "0.1x6"', '"Cnt_a": 0.1x6')  # not even JSON any more
    with pytest.raises(KitError, match=rf"{re.escape(str(root / RULES))}:\d+: .*Cnt_a"):
        Kit(pdk_root=pdk_root).rule("Cnt.b")


def test_garbled_density(copy):
    pdk_root, root = copy
    garble(root / LEF, "DCCURRENTDENSITY AVERAGE 1 ;", "DCCURRENTDENSITY AVERAGE 1,0 ;")
    kit = Kit(pdk_root=pdk_root)
    with pytest.raises(KitError, match=rf"{re.escape(str(root / LEF))}:\d+: LAYER Metal1"):
        kit.current_density("Metal1")
    assert kit.current_density("Metal2") == 2.0


def test_garbled_soa(copy):
    pdk_root, root = copy
    garble(root / HV, "VDB_MAX = 1.6", "VDB_MAX = 1..6")
    with pytest.raises(KitError, match=rf"{re.escape(str(root / HV))}:\d+: SOA parameter VDB_MAX .*sg13g2_hv_nmos_psp"):
        Kit(pdk_root=pdk_root).voltage_max("sg13_hv_nmos")


def test_missing_file(copy):
    pdk_root, root = copy
    (root / LEF).unlink()
    kit = Kit(pdk_root=pdk_root)
    with pytest.raises(KitError, match=f"missing: {re.escape(str(root / LEF))}"):
        kit.current_density("Metal1")
    assert kit.layer("Activ") == (1, 0)


def test_files_read_once(copy):
    pdk_root, root = copy
    kit = Kit(pdk_root=pdk_root)
    kit.rule("Cnt.a")
    (root / RULES).unlink()
    assert kit.rule("Cnt.b") > 0


def test_unknown_layer_and_rule(kit):
    with pytest.raises(KitError, match="Metal9"):
        kit.layer("Metal9")
    with pytest.raises(KitError, match="Metal1.pins"):
        kit.layer("Metal1", "pins")
    with pytest.raises(KitError, match="Cnt_z"):
        kit.rule("Cnt.z")


def test_default():
    assert default() is default()


# current limits of the SG13G2 Process Specification, section 2.15
TABLE = {
    # layer: (limit, unit, parameter, narrow mA, narrow widths um, LEF figure)
    "Metal1": (1.0, "mA/um", "JMAXM1", 0.36, (0.16, 0.36), 1.0),
    "Metal2": (2.0, "mA/um", "JMAXM2", 0.6, (0.2, 0.3), 2.0),
    "Metal3": (2.0, "mA/um", "JMAXM3", 0.6, (0.2, 0.3), 2.0),
    "Metal4": (2.0, "mA/um", "JMAXM4", 0.6, (0.2, 0.3), 2.0),
    "Metal5": (2.0, "mA/um", "JMAXM5", 0.6, (0.2, 0.3), 2.0),
    "TopMetal1": (15.0, "mA/um", "JMAXM6", None, None, 15.0),
    "TopMetal2": (16.0, "mA/um", "JMAXM7", None, None, 16.0),
    "Cont": (0.3, "mA/cut", "JMAXCNT", None, None, None),
    "Via1": (0.4, "mA/cut", "JMAXVIA1", None, None, 0.4),
    "Via2": (0.4, "mA/cut", "JMAXVIA2", None, None, 0.4),
    "Via3": (0.4, "mA/cut", "JMAXVIA3", None, None, 0.4),
    "Via4": (0.4, "mA/cut", "JMAXVIA4", None, None, 0.4),
    "TopVia1": (1.4, "mA/cut", "JMAXTVIA1", None, None, 1.4),
    "TopVia2": (10.0, "mA/cut", "JMAXTVIA2", None, None, 10.0),
}


@pytest.mark.parametrize("layer", TABLE)
def test_current_limit(kit, layer):
    value, unit, parameter, narrow_ma, narrow_width, lef = TABLE[layer]
    limit = kit.current_limit(layer)
    print(f"{layer}: {limit.value:g} {limit.unit}, narrow {limit.narrow_ma} mA over {limit.narrow_width} um, "
          f"LEF {limit.lef}; {limit.source}")
    assert (limit.value, limit.unit, limit.parameter) == (value, unit, parameter)
    assert (limit.narrow_ma, limit.narrow_width) == (narrow_ma, narrow_width)
    assert limit.lef == lef
    assert limit.source.startswith("SG13G2 Process Specification, section 2.15 Maximum Current Densities, ")
    assert limit.source.endswith(parameter)


def test_metal_carries_narrow_then_wide(kit):
    metal1 = kit.current_limit("Metal1")
    for width, current in ((0.16, 0.36), (0.36, 0.36), (0.365, 0.365), (2.0, 2.0)):
        print(f"Metal1 {width} um carries {metal1.carried(width):g} mA")
        assert metal1.carried(width) == pytest.approx(current)
    with pytest.raises(KitError, match="cut layer"):
        kit.current_limit("Via1").carried(1.0)


def test_lef_cut_figures_are_per_cut(kit):
    # Read per um2 of its 0.9 um cut, the LEF's 10 would give 8.1 mA a cut against the specification's 10 mA/Via.
    limit = kit.current_limit("TopVia2")
    side = kit.rule("TV2_a")
    per_area = limit.lef * side * side
    print(f"TopVia2: specification {limit.value:g} {limit.unit}, LEF {limit.lef:g}; per um2 it would be {per_area:g} mA a cut")
    assert (limit.value, limit.unit, limit.lef) == (10.0, "mA/cut", 10.0)
    assert per_area == pytest.approx(8.1)
    assert not math.isclose(per_area, limit.value)


def test_section_read_from_the_pdf(kit):
    text = kitdata.pdf_text(kit.root / SPEC)
    section = kitdata.current_section(text, CURRENTS, "spec")
    rows = [line for line in section if re.match(r"^\w+ [IJ]MAX", line)]
    print(f"section 2.15: {len(section)} lines, {len(rows)} rows")
    assert len(rows) == 19
    assert rows[0].split()[:2] == ["Metal1", "IMAXM1"] and rows[-1].split()[:2] == ["TopVia2", "JMAXTVIA2"]


def case_section(name):
    path = CASES / name
    return kitdata.current_section(path.read_text(encoding="utf-8"), CURRENTS, path), path


@pytest.mark.parametrize("layer", ["Metal1", "TopMetal1", "Cont", "Via2", "TopVia2"])
def test_table_case_good_rows(layer):
    section, path = case_section("current_limits_garbled.txt")
    label, kind = CURRENTS["rows"][layer]
    limit = kitdata.parse_current_limit(section, layer, label, kind, CURRENTS, path)
    print(f"{layer}: {limit.value:g} {limit.unit}")
    assert limit.value == TABLE[layer][0] and limit.unit == TABLE[layer][1]


@pytest.mark.parametrize("layer, words", [
    ("Via1", r"row Via1 JMAXVIA1: '0,4' is not a positive number"),
    ("TopMetal2", r"row TopMetal2 JMAXM7: '-16' is not a positive number"),
    ("TopVia1", r"row TopVia1 is unparsed"),
    ("Via3", r"row Via3 \(for Via3\) is missing"),
    ("Metal2", r"row Metal2 IMAXM2: no width range"),
    ("Metal3", r"row Metal3 JMAXM3 starts at w > 0.36 um, not at the 0.3 um where IMAXM3 ends"),
    ("Metal5", r"row Metal5 is given 3 times"),
])
def test_table_case_refused(layer, words):
    section, path = case_section("current_limits_garbled.txt")
    label, kind = CURRENTS["rows"][layer]
    with pytest.raises(KitError) as caught:
        kitdata.parse_current_limit(section, layer, label, kind, CURRENTS, path)
    print(f"{layer}: {caught.value}")
    where = f"{path}: SG13G2 Process Specification, section 2.15 Maximum Current Densities: "
    assert str(caught.value).startswith(where)
    assert re.search(words, str(caught.value))


def test_unit_neither_per_um_nor_per_cut():
    section, path = case_section("current_limits_garbled.txt")
    limit = kitdata.parse_current_limit(section, "Metal4", "Metal4", "metal", CURRENTS, path)
    with pytest.raises(KitError) as caught:
        kitdata.settle(limit, "metal", 2.0, "sg13g2_tech.lef:222")
    print(caught.value)
    assert re.search(r"Metal4: the specification states 2 mA/µm² \(.*JMAXM4\), which is not per um of width", str(caught.value))
    assert "sg13g2_tech.lef:222 gives DCCURRENTDENSITY AVERAGE 2" in str(caught.value)
    via1 = kitdata.CurrentLimit("Via1", 0.4, "mA/um", "SG13G2 Process Specification", "2.15", "JMAXVIA1")
    with pytest.raises(KitError, match=r"not per cut .*the LEF gives no figure"):
        kitdata.settle(via1, "cut", None, None)


@pytest.mark.parametrize("case, words", [
    ("current_limits_no_section.txt", "section 2.15 Maximum Current Densities: no such section heading"),
    ("current_limits_other_document.txt", "not the SG13G2 Process Specification; its first line reads 'SG13G2 Layout Rules"),
])
def test_table_case_without_section(case, words):
    path = CASES / case
    with pytest.raises(KitError) as caught:
        kitdata.current_section(path.read_text(encoding="utf-8"), CURRENTS, path)
    print(caught.value)
    assert str(caught.value).startswith(f"{path}: ") and words in str(caught.value)


def test_missing_document(copy):
    pdk_root, root = copy
    (root / SPEC).unlink()
    with pytest.raises(KitError, match=f"kit document missing: {re.escape(str(root / SPEC))}"):
        Kit(pdk_root=pdk_root).current_limit("Via1")


def test_garbled_document(copy):
    pdk_root, root = copy
    (root / SPEC).write_bytes(b"%PDF-1.4\nnot a document\n")
    with pytest.raises(KitError, match=f"kit document unreadable: {re.escape(str(root / SPEC))}") as caught:
        Kit(pdk_root=pdk_root).current_limit("Via1")
    print(caught.value)


def test_lef_disagrees(copy):
    # 12.35 is what the LEF would hold if it gave 10 mA a cut per um2 of the 0.81 um2 cut.
    pdk_root, root = copy
    garble(root / LEF, "DCCURRENTDENSITY AVERAGE 10 ;", "DCCURRENTDENSITY AVERAGE 12.35 ;")
    kit = Kit(pdk_root=pdk_root)
    with pytest.raises(KitError) as caught:
        kit.current_limit("TopVia2")
    print(caught.value)
    assert re.search(r"TopVia2: the specification states 10 mA/cut \(SG13G2 Process Specification, section 2.15 "
                     r"Maximum Current Densities, JMAXTVIA2, in .*\.pdf\), but .*sg13g2_tech.lef:\d+ gives DCCURRENTDENSITY "
                     r"AVERAGE 12.35", str(caught.value))
    assert kit.current_limit("TopVia1").value == 1.4


def test_unknown_current_layer(kit):
    with pytest.raises(KitError, match="no current limit for layer 'Metal9'"):
        kit.current_limit("Metal9")
