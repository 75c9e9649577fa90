# Primitive geometry and refused sizes

import re
from pathlib import Path

import klayout.db as db
import pytest

from gwatta import build, kit as kitdata
from gwatta.layout import cascode_stack, guard_ring, switch_array
from gwatta.layout.geometry import LayoutError, new_layout

ROOT = Path(__file__).resolve().parent.parent
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


@pytest.fixture(scope="module")
def kit():
    return kitdata.default()


def region(cell, kit, name, purpose="drawing"):
    layout = cell.layout()
    index = layout.find_layer(*kit.layer(name, purpose))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def texts(cell, kit, metal):
    layout = cell.layout()
    index = layout.find_layer(*kit.layer(metal, "text"))
    if index is None:
        return {}
    return {shape.text_string: shape.text_pos for shape in cell.shapes(index).each() if shape.is_text()}


def gates(cell, kit):
    return list((region(cell, kit, "GatPoly") & region(cell, kit, "Activ")).each())


# refused sizes
@pytest.mark.parametrize("arguments, words", [
    (dict(model="sg13_lv_nmos", fingers=2, width=10.005), "over the model"),
    (dict(model="sg13_lv_nmos", fingers=2, width=2.003), "off the"),
    (dict(model="sg13_lv_nmos", fingers=0, width=2.0), "at least one finger"),
    (dict(model="sg13_lv_nmos", fingers=2, width=2.0, length=0.125), "under 0.13"),
    (dict(model="sg13_hv_nmos", fingers=2, width=2.0, length=0.44), "under 0.45"),
    (dict(model="sg13_lv_nmos", fingers=2, width=0.995), "two strap bars"),
    (dict(model="sg13_lv_nmos", fingers=2, width=2.0, length=0.1301), "off the"),
    (dict(model="nokit_nmos", fingers=2, width=2.0), "unknown device"),
])
def test_switch_array_refuses(arguments, words):
    print(f"refuse {arguments}")
    with pytest.raises(LayoutError, match=words):
        switch_array.draw(**arguments)


def test_switch_array_takes_the_limits():
    print("draw at the largest finger and the shortest gates")
    switch_array.draw("sg13_lv_nmos", 1, 10.0, 0.13)
    switch_array.draw("sg13_hv_nmos", 1, 1.0, 0.45)


@pytest.mark.parametrize("arguments, words", [
    (dict(inner_width=5.0, inner_height=5.0, ring_width=0.295), "ring width"),
    (dict(inner_width=5.0, inner_height=5.0, kind="x"), "kind"),
    (dict(inner_width=5.002, inner_height=5.0), "off the"),
    (dict(inner_width=5.0, inner_height=5.0, rungs=[4.8]), "no room"),
])
def test_guard_ring_refuses(arguments, words):
    print(f"refuse {arguments}")
    with pytest.raises(LayoutError, match=words):
        guard_ring.draw(**arguments)


def test_cascode_stack_refuses_uneven_rows():
    with pytest.raises(LayoutError, match="split evenly"):
        cascode_stack.draw(lv_fingers=3, hv_fingers=4, width=2.0, lv_rows=2, hv_rows=2)


# gate straps at both ends
@pytest.mark.parametrize("model, length", [("sg13_lv_nmos", 0.13), ("sg13_hv_nmos", 0.45)])
def test_every_finger_strapped_at_both_ends(kit, model, length):
    array = switch_array.draw(model, 5, 2.0, length)
    active = region(array.cell, kit, "Activ")
    poly = region(array.cell, kit, "GatPoly")
    contacts = region(array.cell, kit, "Cont")
    metal = region(array.cell, kit, "Metal1")
    box = active.bbox()
    found = gates(array.cell, kit)
    print(f"{model}: {len(found)} gates")
    assert len(found) == 5
    for gate in found:
        gate_box = gate.bbox()
        for side in ("top", "bottom"):
            if side == "top":
                probe = db.Box(gate_box.left, box.top, gate_box.right, box.top + 1000)
            else:
                probe = db.Box(gate_box.left, box.bottom - 1000, gate_box.right, box.bottom)
            strap = [p for p in poly.each() if p.bbox().overlaps(probe)]
            assert strap, f"gate at {gate_box} has no poly beyond the {side} of Activ"
            beyond = db.Region(strap) - active
            landed = contacts & beyond
            assert not landed.is_empty(), f"gate at {gate_box} has no contact at its {side} end"
            assert (landed - metal).is_empty(), f"{side} gate contacts of {gate_box} are not under Metal1"


def test_both_gate_straps_on_one_metal_net(kit):
    array = switch_array.draw("sg13_lv_nmos", 3, 2.0)
    metal = region(array.cell, kit, "Metal1")
    active = region(array.cell, kit, "Activ").bbox()
    straps = [p for p in metal.each() if p.bbox().top > active.top and p.bbox().bottom < active.bottom]
    print(f"{len(straps)} Metal1 pieces span both gate straps")
    assert len(straps) == 1


# closed rings
@pytest.mark.parametrize("kind", ["p", "n"])
def test_guard_ring_closed_and_contacted(kit, kind):
    ring = guard_ring.draw(6.0, 4.0, kind)
    active = region(ring.cell, kit, "Activ")
    metal = region(ring.cell, kit, "Metal1")
    contacts = region(ring.cell, kit, "Cont")
    pieces = list(active.each())
    print(f"ring {kind}: {len(pieces)} Activ pieces, {pieces[0].holes()} holes, {contacts.count()} contacts")
    assert len(pieces) == 1 and pieces[0].holes() == 1
    assert len(list(metal.each())) == 1 and next(metal.each()).holes() == 1
    assert (contacts - active).is_empty()
    box = active.bbox()
    for side in (db.Box(box.left, box.bottom, box.right, box.bottom + 600),
                 db.Box(box.left, box.top - 600, box.right, box.top),
                 db.Box(box.left, box.bottom + 600, box.left + 600, box.top - 600),
                 db.Box(box.right - 600, box.bottom + 600, box.right, box.top - 600)):
        assert not (contacts & db.Region(side)).is_empty(), f"no contact on side {side}"
    implant = region(ring.cell, kit, "pSD")
    well = region(ring.cell, kit, "NWell")
    if kind == "p":
        assert (active - implant).is_empty() and well.is_empty()
    else:
        assert implant.is_empty() and (active - well).is_empty()


def test_guard_ring_contacts_leave_no_long_gap(kit):
    # The rule file holds LU.d only; the deck checks LU.d1 for substrate ties with the same 6 um.
    limit = round(kit.rule("LU_d") / 0.001)
    ring = guard_ring.draw(30.0, 12.0, "p")
    contacts = list(region(ring.cell, kit, "Cont").each())
    active = region(ring.cell, kit, "Activ").bbox()
    bottom = sorted(c.bbox().left for c in contacts if c.bbox().top < active.bottom + 600)
    gaps = [b - a for a, b in zip(bottom, bottom[1:])]
    print(f"bottom side: {len(bottom)} contacts, widest gap {max(gaps)} nm")
    assert max(gaps) < limit


# thick oxide
def test_thick_oxide_only_over_hv(kit):
    layout = new_layout()
    stack = cascode_stack.draw(8, 8, 2.0, lv_rows=2, hv_rows=2, name="stack_small", layout=layout)
    oxide = region(stack.cell, kit, "ThickGateOx")
    found = gates(stack.cell, kit)
    hv = [g for g in found if g.bbox().width() == 450]
    lv = [g for g in found if g.bbox().width() == 130]
    print(f"{len(hv)} hv gates, {len(lv)} lv gates")
    assert len(hv) == 8 and len(lv) == 8 and len(found) == 16
    for gate in hv:
        assert (db.Region(gate) - oxide).is_empty(), f"hv gate {gate.bbox()} not under ThickGateOx"
    for gate in lv:
        assert (db.Region(gate) & oxide).is_empty(), f"lv gate {gate.bbox()} under ThickGateOx"


# netlists and labels
def device_lines(text):
    lines = [line.split() for line in text.splitlines() if line[:1].upper() == "X"]
    return sorted((words[5], *sorted(words[6:])) for words in lines)


@pytest.mark.parametrize("name", sorted(build.PRIMITIVES))
def test_schematic_matches_primitive(name):
    layout = new_layout()
    primitive = build.PRIMITIVES[name](layout)
    written = (ROOT / "design" / f"{name}.spice").read_text()
    print(f"{name}: {device_lines(primitive.spice)}")
    assert device_lines(written) == device_lines(primitive.spice)
    header = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", written, re.M | re.I)
    drawn = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", primitive.spice, re.M | re.I)
    assert header.group(1) == drawn.group(1) == name
    assert header.group(2).split() == drawn.group(2).split()


@pytest.mark.parametrize("name", sorted(build.PRIMITIVES))
def test_every_port_labelled_in_top_cell(kit, name):
    layout = new_layout()
    primitive = build.PRIMITIVES[name](layout)
    ports = primitive.spice.splitlines()[0].split()[2:]
    labels = {}
    for metal in METALS:
        labels.update(texts(primitive.cell, kit, metal))
    print(f"{name}: ports {ports}, labels {sorted(labels)}")
    assert sorted(labels) == sorted(ports)
    for child in primitive.cell.each_child_cell():
        child_cell = layout.cell(child)
        for metal in METALS:
            assert not texts(child_cell, kit, metal), f"label in subcell {child_cell.name}"


# plate strapping
@pytest.mark.parametrize("plate", ["s", "d"])
def test_plate_takes_exactly_its_net(kit, plate):
    array = switch_array.draw("sg13_lv_nmos", 6, 4.0, plate=plate)
    active = region(array.cell, kit, "Activ")
    contacts = region(array.cell, kit, "Cont") & active
    columns = sorted({c.bbox().center().x for c in contacts.each()})
    sources = set(columns[0::2])
    raised = region(array.cell, kit, "Metal5")
    under, beside = 0, 0
    for cut in region(array.cell, kit, "Via2").each():
        x = cut.bbox().center().x
        if raised.interacting(db.Region(cut)).is_empty():
            beside += 1
            assert (x in sources) == (plate == "d"), f"Via2 at {x} joins the wrong net to the spines"
        else:
            under += 1
            assert (x in sources) == (plate == "s"), f"Via2 at {x} joins the wrong net to the plate"
    print(f"plate {plate}: {under} Via2 under the plate net, {beside} to the spines")
    assert under and beside
    plate_metal = region(array.cell, kit, "TopMetal1")
    assert not (region(array.cell, kit, "TopVia1") & plate_metal).is_empty()


def test_plate_refuses_gate():
    with pytest.raises(LayoutError, match="plate"):
        switch_array.draw("sg13_lv_nmos", 2, 2.0, plate="g")


def test_stack_drains_join_on_top_metal(kit):
    stack = cascode_stack.draw(8, 16, 2.0, lv_rows=2, hv_rows=4, name="stack_plates")
    first_top = region(stack.cell, kit, "TopMetal1")
    second_top = region(stack.cell, kit, "TopMetal2")
    top_vias = region(stack.cell, kit, "TopVia2")
    plates = list(first_top.each())
    print(f"{len(plates)} TopMetal1 plates, {second_top.count()} TopMetal2 stripes")
    assert len(plates) == 3
    landed = [p for p in plates if not (db.Region(p) & top_vias).is_empty()]
    assert len(landed) == 2, "both hv plates and only they take TopVia2"
    source = [p for p in plates if p not in landed][0]
    lv = [g for g in gates(stack.cell, kit) if g.bbox().width() == 130]
    assert all(source.bbox().contains(g.bbox().center()) for g in lv)
