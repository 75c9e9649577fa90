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


# garbled and out-of-range sizes
@pytest.mark.parametrize("arguments, words", [
    (dict(width=float("nan")), "width = nan; it must be a finite number"),
    (dict(width="2"), "width = '2'; it must be a number"),
    (dict(width=float("inf")), "width = inf; it must be a finite number"),
    (dict(length=1e9), "length = 1e\\+09 um is over 10 um, the sane maximum"),
    (dict(length=10.005), "length = 10.005 um is over 10 um"),
    (dict(length=None, fingers=2, model="sg13_hv_nmos", width=1.0, spine=0.0), "spine = 0 um; it must be at least 0.2"),
    (dict(fingers=3.0), "fingers = 3.0; it must be a whole number"),
    (dict(fingers=True), "fingers = True; it must be a whole number"),
    (dict(fingers=501), "fingers = 501; it must be at most 500"),
    (dict(spine=0.195), "spine = 0.195 um; it must be at least 0.2"),
    (dict(spine=50.005), "spine = 50.005 um; it must be at most 50"),
    (dict(spine="wide"), "spine = 'wide'; it must be a number"),
    (dict(length="short"), "length = 'short'; it must be a number"),
])
def test_switch_array_refuses_garbled_sizes(arguments, words):
    print(f"refuse {arguments}")
    with pytest.raises(LayoutError, match=words):
        switch_array.draw(**arguments)


def test_switch_array_takes_the_far_limits():
    print("draw 500 fingers, a 10 um gate, and spines of 0.2 um and 50 um")
    switch_array.draw("sg13_lv_nmos", 500, 1.0)
    switch_array.draw("sg13_lv_nmos", 1, 1.0, 10.0)
    switch_array.draw("sg13_lv_nmos", 1, 1.0, spine=0.2)
    switch_array.draw("sg13_lv_nmos", 1, 1.0, spine=50.0)


@pytest.mark.parametrize("arguments, words", [
    (dict(inner_width=float("nan"), inner_height=5.0), "inner_width = nan; it must be a finite number"),
    (dict(inner_width=5.0, inner_height="5"), "inner_height = '5'; it must be a number"),
    (dict(inner_width=0.0, inner_height=5.0), "inner_width = 0 um; it must be at least 0.005"),
    (dict(inner_width=5.0, inner_height=2000.005), "inner_height = 2000.* um; it must be at most 2000 um"),
    (dict(inner_width=5.0, inner_height=5.0, ring_width=10.005), "ring_width = 10.005 um; the ring width must be"),
    (dict(inner_width=5.0, inner_height=5.0, ring_width=float("nan")), "ring_width = nan"),
    (dict(inner_width=5.0, inner_height=5.0, rungs=None), "rungs = None; it must be a list"),
    (dict(inner_width=5.0, inner_height=5.0, rungs=[float("inf")]), "rungs = inf; it must be a finite number"),
])
def test_guard_ring_refuses_garbled_sizes(arguments, words):
    print(f"refuse {arguments}")
    with pytest.raises(LayoutError, match=words):
        guard_ring.draw(**arguments)


def test_guard_ring_takes_the_limits():
    print("draw rings of 0.005 um and 2000 um inside, 0.3 um and 10 um wide")
    guard_ring.draw(0.005, 5.0)
    guard_ring.draw(2000.0, 5.0)
    guard_ring.draw(5.0, 5.0, ring_width=0.3)
    guard_ring.draw(25.0, 25.0, ring_width=10.0)


@pytest.mark.parametrize("arguments, words", [
    (dict(lv_fingers=2.0), "lv_fingers = 2.0; it must be a whole number"),
    (dict(hv_fingers="4"), "hv_fingers = '4'; it must be a whole number"),
    (dict(lv_fingers=0), "lv_fingers = 0; it must be at least 1"),
    (dict(lv_rows=0), "lv_rows = 0; it must be at least 1"),
    (dict(lv_fingers=42, lv_rows=21), "lv_rows = 21; it must be at most 20"),
    (dict(hv_rows=1.5), "hv_rows = 1.5; it must be a whole number"),
    (dict(width=float("nan")), "width = nan; it must be a finite number"),
    (dict(width=10.005), "width = 10.005 um is over the model"),
    (dict(lv_length=1e9), "lv_length = 1e\\+09 um is over 10 um"),
    (dict(hv_length=0.445), "hv_length = 0.445 um is under 0.45"),
    (dict(spine=0.0), "spine = 0 um; it must be at least 0.2"),
    (dict(width=1.05), "width = 1.05 um gives hv drain plates 1.89 um high, under the 1.9 um"),
])
def test_cascode_stack_refuses_garbled_sizes(arguments, words):
    sizes = {**dict(lv_fingers=2, hv_fingers=2, width=2.0, lv_rows=1, hv_rows=1), **arguments}
    print(f"refuse {sizes}")
    with pytest.raises(LayoutError, match=words):
        cascode_stack.draw(**sizes)


def test_cascode_stack_takes_twenty_rows():
    print("draw 20 lv rows of two fingers over one hv row, and the narrowest fingers whose plates take a TopVia2")
    cascode_stack.draw(lv_fingers=40, hv_fingers=2, width=2.0, lv_rows=20, hv_rows=1, name="stack_rows")
    cascode_stack.draw(lv_fingers=2, hv_fingers=2, width=1.1, hv_rows=1, name="stack_narrow")


def test_plate_refuses_a_row_too_narrow_for_its_via():
    print("a plate over one finger is refused, over two it is drawn")
    with pytest.raises(LayoutError, match="fingers = 1 makes a row .* under the 1.26 um"):
        switch_array.draw("sg13_lv_nmos", 1, 2.0, plate="s")
    switch_array.draw("sg13_lv_nmos", 2, 2.0, plate="s")


@pytest.mark.parametrize("arguments, words", [
    (dict(fingers=3.0), "fingers = 3.0; it must be a whole number"),
    (dict(fingers=0), "fingers = 0; at least one finger"),
    (dict(width="2"), "width = '2'; it must be a number"),
    (dict(width=0.995), "width = 0.995 um is under 1 um"),
    (dict(length=float("nan")), "length = nan; it must be a finite number"),
    (dict(length=1e9), "length = 1e\\+09 um is over 10 um"),
])
def test_ringed_array_refuses_garbled_sizes(arguments, words):
    print(f"refuse {arguments}")
    with pytest.raises(LayoutError, match=words):
        cascode_stack.ringed_array(**arguments)


# each cut layer on its own rules
class WideUpperVias(kitdata.Kit):
    """The real kit, with Via2 to Via4 cuts of 0.21 um and a 0.28 um wide-metal threshold."""

    CHANGED = {"Vn_a": 0.21, "M1_e_w": 0.28}

    def rule(self, name):
        return self.CHANGED.get(name.replace(".", "_"), super().rule(name))


def test_each_via_takes_its_own_rules():
    kit = WideUpperVias()
    array = switch_array.draw("sg13_lv_nmos", 4, 4.0, 0.5, kit=kit, plate="s")
    sizes = {}
    for cut in ("Via1", "Via2", "Via3", "Via4"):
        shapes = list(region(array.cell, kit, cut).each())
        sizes[cut] = {(p.bbox().width(), p.bbox().height()) for p in shapes}
        print(f"{cut}: {len(shapes)} cuts of {sorted(sizes[cut])} nm")
    assert sizes["Via1"] == {(190, 190)}
    assert sizes["Via2"] == sizes["Via3"] == sizes["Via4"] == {(210, 210)}
    strips = {p.bbox().width() for p in region(array.cell, kit, "Metal2").each()}
    print(f"Metal2 strips {sorted(strips)} nm wide")
    assert strips == {280}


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


def test_combed_plate_keeps_both_spines(kit):
    array = switch_array.draw("sg13_lv_nmos", 6, 4.0, plate="s", comb=True)
    combs = list(region(array.cell, kit, "Metal3").each())
    raised = region(array.cell, kit, "Metal5")
    source = db.Box(*array.ports["s_spine"].box)
    drain = db.Box(*array.ports["d"].box)
    print(f"{len(combs)} Metal3 combs, source spine {source}, drain spine {drain}")
    assert len(combs) == 2
    source_comb = [c for c in combs if c.bbox().contains(source.center())][0]
    drain_comb = [c for c in combs if c.bbox().contains(drain.center())][0]
    assert source_comb is not drain_comb
    assert not raised.interacting(db.Region(source_comb)).is_empty()
    assert raised.interacting(db.Region(drain_comb)).is_empty()
    assert array.ports["s"].layer == "TopMetal1"
    assert not (region(array.cell, kit, "TopVia1") & region(array.cell, kit, "TopMetal1")).is_empty()


def test_refusal_names_the_value_given():
    print("refuse a ring inside just over 2000 um")
    with pytest.raises(LayoutError, match=r"inner_width = 2000\.005 um; it must be at most 2000 um"):
        guard_ring.draw(2000.005, 10.0)
