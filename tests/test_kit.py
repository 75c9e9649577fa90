# Kit data tests

import re
import shutil

import pytest

from gwatta.kit import Kit, KitError, default

LYP = "libs.tech/klayout/tech/sg13g2.lyp"
MAP = "libs.tech/klayout/tech/sg13g2.map"
RULES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LV = "libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
HV = "libs.tech/ngspice/models/sg13g2_moshv_parm.lib"
CORNERS = [f"libs.tech/ngspice/models/corner{g}.lib" for g in ("MOSlv", "MOShv", "RES", "CAP")]


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture
def copy(tmp_path, kit):
    """A kit copy in tmp_path holding only the files Kit reads; returns (pdk_root, kit root)."""
    for rel in (LYP, RULES, LEF, LV, HV, *CORNERS):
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


def test_voltage_max(kit):
    assert kit.voltage_max("sg13_lv_nmos") == dict(vds=1.5, vgs=1.6, vgd=1.6, vgb=1.6, vdb=1.6, vsb=1.6)
    assert kit.voltage_max("sg13_hv_nmos") == dict(vds=3.0, vgs=3.0, vgd=3.0, vgb=3.0, vdb=1.6, vsb=1.6)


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
