# Serpentine rppd resistor

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
from spicelib import RawRead

from conftest import PDK_ROOT, run_ngspice
from gwatta import build, kit as kitdata
from gwatta.kit import KitError
from gwatta.layout import rppd
from gwatta.layout.geometry import LayoutError

ROOT = Path(__file__).resolve().parent.parent
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


@pytest.fixture(scope="module")
def kit():
    return kitdata.default()


@pytest.fixture(scope="module")
def model(kit):
    return kit.rppd_figures()


def written(tmp_path, primitive):
    """The layout as read back from a GDS file, and its cell."""
    path = tmp_path / f"{primitive.cell.name}.gds"
    primitive.layout.write(str(path))
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(primitive.cell.name)


def region(cell, kit, name):
    index = cell.layout().find_layer(*kit.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def legs_and_bends(body):
    """Legs: most pieces that a horizontal line crosses. Bends: pieces outside the span of all legs."""
    heights = sorted({point.y for polygon in body.each() for point in polygon.each_point_hull()})
    box = body.bbox()
    crossings = []
    for low, high in zip(heights, heights[1:]):
        middle = (low + high) // 2
        band = db.Region(db.Box(box.left, middle, box.right, middle + 1))
        crossings.append((len(list((body & band).each())), low, high))
    legs = max(found for found, _, _ in crossings)
    spans = [(low, high) for found, low, high in crossings if found == legs]
    shared = db.Region(db.Box(box.left, spans[0][0], box.right, spans[-1][1]))
    return legs, len(list((body - shared).each()))


# legs and bends as drawn
@pytest.mark.parametrize("resistance, width, legs", [
    (300.0, 2.0, 1), (1500.0, 0.5, 2), (2000.0, 2.0, 3), (5000.0, 1.0, 4), (2000.0, 2.0, 5), (20000.0, 0.5, 7),
])
def test_legs_and_bends_as_drawn(tmp_path, kit, resistance, width, legs):
    primitive = rppd.draw(resistance, width, legs=legs, name=f"rppd_{legs}")
    layout, cell = written(tmp_path, primitive)
    body = region(cell, kit, "PolyRes")
    found_legs, found_bends = legs_and_bends(body)
    print(f"{resistance:g} ohm, {width:g} um, {legs} legs asked: {found_legs} legs and {found_bends} bends in the GDS")
    assert len(list(body.each())) == 1, "the body is not one piece"
    assert (found_legs, found_bends) == (legs, legs - 1)
    assert f"b={legs - 1}" in primitive.spice


def test_rppd_2k_as_built(tmp_path, kit, model):
    build.write("rppd_2k", build.PRIMITIVES["rppd_2k"], tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "rppd_2k.gds"))
    cell = layout.cell("rppd_2k")
    serpentine = rppd.plan(2000.0, 2.0)
    legs, bends = legs_and_bends(region(cell, kit, "PolyRes"))
    print(f"rppd_2k: {legs} legs, {bends} bends, legs of {serpentine.leg} um, {serpentine.value:.2f} ohm")
    assert (legs, bends) == (serpentine.legs, serpentine.bends) == (3, 2)
    box = cell.bbox()
    assert 0.8 < box.width() / box.height() < 1.25, "rppd_2k is not near square"


# implants and blocks over the body
@pytest.mark.parametrize("width, legs", [(0.5, 2), (2.0, 3), (1.0, 4)])
def test_blocks_cover_the_body(tmp_path, kit, width, legs):
    layout, cell = written(tmp_path, rppd.draw(4000.0, width, legs=legs, name=f"rppd_blocks_{legs}"))
    body = region(cell, kit, "PolyRes")
    poly = region(cell, kit, "GatPoly")
    salblock = region(cell, kit, "SalBlock")
    extblock = region(cell, kit, "EXTBlock")
    implant = region(cell, kit, "pSD")
    contacts = region(cell, kit, "Cont")
    over = round(kit.rule("Rppd_d") / 0.001)
    reach = round(kit.rule("Rppd_c") / 0.001)
    print(f"{width} um in {legs} legs: body {body.area() / 1e6:.2f} um2, SalBlock {salblock.area() / 1e6:.2f} um2")
    assert (body - poly).is_empty(), "body off GatPoly"
    assert (body - salblock).is_empty(), "body outside SalBlock"
    assert (poly.sized(over) - extblock).is_empty(), "GatPoly not enclosed by EXTBlock"
    assert (poly - implant).is_empty(), "GatPoly outside pSD"
    heads = contacts & poly
    assert len(list(heads.each())) >= 2
    assert (heads & salblock).is_empty(), "a head contact under SalBlock"
    assert not (heads.sized(reach + 5) & salblock).is_empty(), "head contacts far from SalBlock"
    assert (heads.sized(reach - 5) & salblock).is_empty(), "a head contact nearer SalBlock than Rppd.c"


# leg count at a step
def test_one_more_leg_past_the_step(model):
    step = model.resistance(2.0, 5.0, 1, 0.0)
    below = rppd.plan(step - 1.0, 2.0, max_leg=5.0)
    above = rppd.plan(step + 1.0, 2.0, max_leg=5.0)
    print(f"step at {step:.2f} ohm: below it {below.legs} x {below.leg} um, above it {above.legs} x {above.leg} um")
    assert below.legs == 1 and below.leg <= 5.0
    assert above.legs == 2 and above.leg <= 5.0
    for serpentine, value in ((below, step - 1.0), (above, step + 1.0)):
        exact = model.leg(value, 2.0, serpentine.legs, serpentine.space)
        assert abs(serpentine.leg - exact) <= 0.0025 + 1e-9
        assert abs(serpentine.value - value) < 0.01 * value


# refused sizes, each with a case just inside
def test_refusals_have_cases_just_inside(model):
    least = model.resistance(2.0, 0.5, 1, 0.0)
    print(f"least value at 2 um: {least:.2f} ohm")
    for arguments in (dict(resistance=2000.0, width=0.5), dict(resistance=least + 2.0, width=2.0),
                      dict(resistance=2000.0, width=2.0, legs=5), dict(resistance=2000.0, width=2.0, legs=1),
                      dict(resistance=least, width=2.0, max_leg=0.5)):
        serpentine = rppd.plan(**arguments)
        print(f"take {arguments}: {serpentine.legs} x {serpentine.leg} um")
        assert serpentine.leg >= 0.5


@pytest.mark.parametrize("arguments, words", [
    (dict(resistance=2000.0, width=0.495), "at least 0.5"),
    (dict(resistance=2000.0, width=2.003), "off the"),
    (dict(resistance=2000.0, width=float("nan")), "finite"),
    (dict(resistance=float("nan"), width=2.0), "finite"),
    (dict(resistance=float("inf"), width=2.0), "finite"),
    (dict(resistance=0.0, width=2.0), "positive"),
    (dict(resistance=-2000.0, width=2.0), "positive"),
    (dict(resistance="2k", width=2.0), "number"),
    (dict(resistance=True, width=2.0), "number"),
    (dict(resistance=97.0, width=2.0), "at least 99"),
    (dict(resistance=2000.0, width=2.0, legs=6), "fewer"),
    (dict(resistance=2000.0, width=2.0, legs=0), "at least 1"),
    (dict(resistance=2000.0, width=2.0, legs=3.0), "whole number"),
    (dict(resistance=2000.0, width=2.0, legs=2.5), "whole number"),
    (dict(resistance=2000.0, width=2.0, legs="3"), "whole number"),
    (dict(resistance=2000.0, width=2.0, legs=True), "whole number"),
    (dict(resistance=2000.0, width=2.0, max_leg=0.495), "at least 0.5"),
    (dict(resistance=2000.0, width=2.0, max_leg=float("inf")), "finite"),
    (dict(resistance=2000.0, width=2.0, max_leg=0.6), "no leg count"),
    (dict(resistance=2000.0, width=2.0, legs=3, max_leg=5.0), "not both"),
])
def test_refused(arguments, words):
    print(f"refuse {arguments}")
    with pytest.raises(LayoutError, match=words):
        rppd.draw(**arguments)


# model figures
def garbled_kit(tmp_path, name, anchor, old, new):
    """A kit folder holding the two model files, with `old` after `anchor` in `name` written as `new`."""
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True)
    for file in ("resistors_mod.lib", "cornerRES.lib"):
        text = (MODELS / file).read_text()
        if file == name:
            start = text.index(anchor)
            assert old in text[start:], f"{old!r} is not in {file} after {anchor!r}"
            text = text[:start] + text[start:].replace(old, new, 1)
        (folder / file).write_text(text)
    return kitdata.Kit("ihp-sg13g2", pdk_root=tmp_path)


@pytest.mark.parametrize("name, anchor, old, new, words", [
    ("resistors_mod.lib", ".subckt rppd", "kappa=1.85", "kappa=1.8.5", "kappa .* not a positive number"),
    ("resistors_mod.lib", ".subckt rppd", "+rzspec=35e-6\n", "", "states no rzspec"),
    ("resistors_mod.lib", ".subckt rppd", "+leff=(b+1)*l", "+leff=(b+2)*l", "gives leff"),
    ("resistors_mod.lib", ".subckt rppd", "+weff=w+0.006e-6", "+weff=w*1.01", "gives weff"),
    ("resistors_mod.lib", ".model res_rppd", "+xw=0.006", "+xw=-0.006", "xw .* not a positive number"),
    ("resistors_mod.lib", ".model res_rppd", "+rsh=rsh_rppd", "+rsh=rsh_rhigh", "not rsh_rppd"),
    ("cornerRES.lib", ".LIB res_typ", "rsh_rppd  = 260.0", "rsh_rppd  = 26O.0", "rsh_rppd .* not a positive number"),
    ("cornerRES.lib", ".LIB res_typ", "  .param rsh_rppd  = 260.0\n", "", "states no rsh_rppd"),
    ("resistors_mod.lib", ".subckt rppd", ".subckt rppd", ".subckt rppd_old", "no .subckt rppd"),
])
def test_garbled_model_fails(tmp_path, name, anchor, old, new, words):
    kit = garbled_kit(tmp_path, name, anchor, old, new)
    with pytest.raises(KitError, match=words) as caught:
        kit.rppd_figures()
    print(f"{name}: {old.strip()!r} as {new.strip()!r}: {caught.value}")


def test_plain_copy_reads(tmp_path, model):
    kit = garbled_kit(tmp_path, "cornerRES.lib", ".LIB res_typ", "rsh_rppd", "rsh_rppd")
    print(f"figures of an unchanged copy: {kit.rppd_figures()}")
    assert kit.rppd_figures() == model


# hand value against ngspice
def measure(folder, netlist):
    deck = (f"* {netlist.stem} at 10 uA\n"
            ".lib cornerRES.lib res_typ\n"
            f".include {netlist.name}\n"
            ".temp 27\n"
            "Xdut plus 0 0 rppd_2k\n"
            "Iforce 0 plus 10u\n"
            ".control\nop\nwrite rdc.raw\n.endc\n.end\n")
    raw = run_ngspice(folder, deck, netlist, "rdc.raw")
    return RawRead(str(raw)).get_trace("v(plus)").get_wave()[0] / 10e-6


def hand_value(model):
    serpentine = rppd.plan(2000.0, 2.0)
    weff = serpentine.width + model.width_offset
    length = serpentine.legs * serpentine.leg + (2 / model.kappa * weff + serpentine.space) * serpentine.bends
    value = model.sheet * length / (weff + model.card_offset) + 2 * model.head / serpentine.width
    print(f"hand: {model.sheet:g} ohm/sq x {length:.5f} um / {weff + model.card_offset:.3f} um "
          f"+ 2 x {model.head:g} ohm um / {serpentine.width:g} um = {value:.2f} ohm")
    assert math.isclose(value, serpentine.value, rel_tol=1e-12)
    return value


def test_extracted_rppd_2k_at_tt(tmp_path, model):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    hand = hand_value(model)

    # build and extract on a private configuration
    build.write("rppd_2k", build.PRIMITIVES["rppd_2k"], tmp_path)
    config = (ROOT / "signoff" / "primitives.toml").read_text()
    config = config[:config.index("[library]")]
    config += (f'[library]\ncells = ["rppd_2k"]\nlayout = "{tmp_path}/{{cell}}.gds"\n'
               f'schematic = "{ROOT}/design/{{cell}}.spice"\nparasitics = "c"\n')
    (tmp_path / "rppd_test.toml").write_text(config)
    print(f"signoff extract {tmp_path / 'rppd_test.toml'} rppd_2k")
    path = str(Path(sys.executable).parent) + os.pathsep + os.environ.get("PATH", "")
    run = subprocess.run(["signoff", "extract", str(tmp_path / "rppd_test.toml"), "rppd_2k"], cwd=ROOT,
                         capture_output=True, text=True, timeout=300, env=os.environ | {"PATH": path})
    print(run.stdout[-2000:], run.stderr[-2000:])
    assert run.returncode == 0, "signoff extract failed"
    extracted = ROOT / "build" / "extracted" / "rppd_2k.spice"
    print(extracted.read_text())

    # simulate both netlists
    (tmp_path / "extracted").mkdir()
    (tmp_path / "schematic").mkdir()
    drawn = measure(tmp_path / "extracted", extracted)
    written_value = measure(tmp_path / "schematic", ROOT / "design" / "rppd_2k.spice")
    print(f"extracted {drawn:.2f} ohm, schematic {written_value:.2f} ohm, hand {hand:.2f} ohm")
    assert abs(drawn / hand - 1) < 0.02
    assert abs(written_value / hand - 1) < 0.02
