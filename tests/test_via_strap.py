# Via strap sizing, drawn geometry and refused straps

import dataclasses
import math

import klayout.db as db
import pytest

from gwatta import build, kit as kitdata
from gwatta.kit import KitError
from gwatta.layout import via_strap
from gwatta.layout.geometry import LayoutError, new_layout


@pytest.fixture(scope="module")
def kit():
    return kitdata.default()


def drawn(tmp_path, bottom, top, current, length=3.0, **options):
    """Draw a strap, write it to GDS and read it back; the layout read."""
    layout = new_layout()
    via_strap.draw(bottom, top, current, length, name="strap", layout=layout, **options)
    path = tmp_path / f"strap_{bottom}_{top}_{current:g}.gds"
    layout.write(str(path))
    read = db.Layout()
    read.read(str(path))
    return read


def region(layout, kit, name, purpose="drawing"):
    index = layout.find_layer(*kit.layer(name, purpose))
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def narrowest(layout, kit, metal):
    """Narrowest width in um of the metal across the strap's axis, over every stretch along x."""
    shapes = region(layout, kit, metal)
    edges = sorted({point.x for polygon in shapes.each() for point in polygon.each_point_hull()})
    widths = []
    for left, right in zip(edges, edges[1:]):
        middle = (left + right) // 2
        piece = shapes & db.Region(db.Box(middle - 1, -10**7, middle + 1, 10**7))
        widths.append(piece.area() / 2)
    return min(widths) * 0.001


def cuts(layout, kit, via):
    return region(layout, kit, via).count()


# sizing steps, measured from the GDS
WIDTH_STEPS = [
    # bottom, top, metal, current just under, just over, width under, width over (um)
    ("Metal1", "Metal2", "Metal1", 0.359, 0.361, 0.16, 0.365),
    ("Metal1", "Metal2", "Metal1", 0.999, 1.001, 1.0, 1.005),
    ("Metal1", "Metal2", "Metal2", 0.599, 0.601, 0.2, 0.305),
    ("Metal2", "Metal3", "Metal3", 1.999, 2.001, 1.0, 1.005),
    ("TopMetal1", "TopMetal2", "TopMetal1", 29.999, 30.001, 2.0, 2.005),
    ("TopMetal1", "TopMetal2", "TopMetal2", 31.999, 32.001, 2.0, 2.005),
]


@pytest.mark.parametrize("bottom, top, metal, under, over, width_under, width_over", WIDTH_STEPS)
def test_width_step(tmp_path, kit, bottom, top, metal, under, over, width_under, width_over):
    limit = kit.current_limit(metal)
    for current, expected in ((under, width_under), (over, width_over)):
        strap = drawn(tmp_path, bottom, top, current)
        width = narrowest(strap, kit, metal)
        print(f"{bottom} to {top} at {current} mA: {metal} drawn {width:g} um, carries {limit.carried(width):g} mA")
        assert via_strap.width_for(metal, current) == pytest.approx(expected)
        assert width == pytest.approx(expected)
        assert limit.carried(width) >= current
        assert limit.carried(width - kit.grid) < current or width == kit.rule(via_strap.MIN_WIDTH[metal])


CUT_STEPS = [
    # bottom, top, via, current just under, just over, cuts under, cuts over
    ("Metal1", "Metal3", "Via1", 1.199, 1.201, 3, 4),
    ("Metal1", "Metal3", "Via2", 0.399, 0.401, 1, 2),
    ("Metal4", "TopMetal1", "Via4", 4.799, 4.801, 12, 13),
    ("Metal5", "TopMetal1", "TopVia1", 2.799, 2.801, 2, 3),
    ("TopMetal1", "TopMetal2", "TopVia2", 99.99, 100.01, 10, 11),
]


@pytest.mark.parametrize("bottom, top, via, under, over, count_under, count_over", CUT_STEPS)
def test_cut_step(tmp_path, kit, bottom, top, via, under, over, count_under, count_over):
    per_cut = kit.current_limit(via).value
    for current, expected in ((under, count_under), (over, count_over)):
        strap = drawn(tmp_path, bottom, top, current)
        count = cuts(strap, kit, via)
        print(f"{bottom} to {top} at {current} mA: {count} {via} cuts of {per_cut:g} mA")
        assert via_strap.cuts_for(via, current) == expected
        assert count == expected
        assert count * per_cut >= current > (count - 1) * per_cut


def test_every_metal_and_cut_of_the_stack(tmp_path, kit):
    current = 5.0
    strap = drawn(tmp_path, "Metal1", "TopMetal2", current)
    for metal in via_strap.METALS:
        width = narrowest(strap, kit, metal)
        print(f"{metal}: {width:g} um, needs {via_strap.width_for(metal, current):g} um")
        assert width >= via_strap.width_for(metal, current) - 1e-9
    for via in via_strap.VIAS:
        print(f"{via}: {cuts(strap, kit, via)} cuts")
        assert cuts(strap, kit, via) == via_strap.cuts_for(via, current)


def test_small_current_keeps_the_minimum_width(tmp_path, kit):
    strap = drawn(tmp_path, "Metal1", "TopMetal2", 0.001)
    for metal in via_strap.METALS:
        minimum = kit.rule(via_strap.MIN_WIDTH[metal])
        print(f"{metal}: {narrowest(strap, kit, metal):g} um, rule {minimum:g} um")
        assert narrowest(strap, kit, metal) >= minimum - 1e-9


def test_cut_arrays_keep_their_rules(tmp_path, kit):
    # 25 Via3 cuts make a 5 x 5 array, over the 3 x 3 where the wider space applies.
    strap = drawn(tmp_path, "Metal3", "Metal4", 10.0)
    vias = region(strap, kit, "Via3")
    space = round(kit.rule("Vn_b1") / 0.001)
    enclosure = round(kit.rule("Vn_c1") / 0.001)
    print(f"{vias.count()} Via3 cuts, space {space} nm, enclosure {enclosure} nm")
    assert vias.count() == 25
    assert vias.space_check(space).is_empty()
    assert not vias.space_check(space + 5).is_empty()
    for metal in ("Metal3", "Metal4"):
        assert (vias - region(strap, kit, metal)).is_empty()
        assert region(strap, kit, metal).enclosing_check(vias, enclosure).is_empty()


def test_one_net_from_a_to_b(tmp_path, kit):
    layout = drawn(tmp_path, "Metal1", "TopMetal2", 2.0)
    cell = layout.top_cell()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in via_strap.METALS + tuple(via_strap.VIAS):
        layers[name] = extractor.make_polygon_layer(layout.find_layer(*kit.layer(name)), name)
        extractor.connect(layers[name])
    for via in via_strap.CUTS:
        extractor.connect(layers[via.below], layers[via.name])
        extractor.connect(layers[via.name], layers[via.above])
    extractor.extract_netlist()
    nets = list(extractor.netlist().circuit_by_name(cell.name).each_net())
    print(f"{len(nets)} net(s) in the strap")
    assert len(nets) == 1
    for port, metal in (("a", "Metal1"), ("b", "TopMetal2")):
        labels = [shape for shape in cell.shapes(layout.find_layer(*kit.layer(metal, "text"))).each() if shape.is_text()]
        assert [label.text_string for label in labels] == [port]
        net = extractor.probe_net(layers[metal], labels[0].text_dpos)
        assert net is not None and net.cluster_id == nets[0].cluster_id


def test_ports_and_subcircuit(kit):
    strap = via_strap.draw("Metal2", "Metal4", 1.0, 4.0, name="strap")
    print(strap.spice)
    assert strap.spice == ".subckt strap a b\n.ends strap\n"
    assert (strap.ports["a"].layer, strap.ports["b"].layer) == ("Metal2", "Metal4")
    assert strap.ports["a"].x < strap.ports["b"].x
    joined = via_strap.draw("Metal2", "Metal4", 1.0, 4.0, net="w", name="joined")
    labels = {metal: [s.text_string for s in joined.cell.shapes(joined.layout.find_layer(*kit.layer(metal, "text"))).each()]
              for metal in ("Metal2", "Metal4")}
    print(joined.spice, labels)
    assert joined.spice == ".subckt joined w\n.ends joined\n"
    assert labels == {"Metal2": ["w"], "Metal4": ["w"]}
    assert set(joined.ports) == {"a", "b"}


# refused straps
@pytest.mark.parametrize("arguments, words", [
    (dict(bottom="Metal9", top="Metal3", current=1.0, length=3.0), "bottom = 'Metal9'; it must be one of Metal1"),
    (dict(bottom="Metal1", top="GatPoly", current=1.0, length=3.0), "top = 'GatPoly'"),
    (dict(bottom="Metal3", top="Metal1", current=1.0, length=3.0), "bottom = 'Metal3' is not below top = 'Metal1'"),
    (dict(bottom="Metal2", top="Metal2", current=1.0, length=3.0), "is not below"),
    (dict(bottom="Metal1", top="Metal2", current=0.0, length=3.0), "current = 0 mA; it must be above 0"),
    (dict(bottom="Metal1", top="Metal2", current=-1.0, length=3.0), "current = -1 mA"),
    (dict(bottom="Metal1", top="Metal2", current=math.nan, length=3.0), "current = nan; it must be a finite"),
    (dict(bottom="Metal1", top="Metal2", current=math.inf, length=3.0), "current = inf; it must be a finite"),
    (dict(bottom="Metal1", top="Metal2", current="1", length=3.0), "current = '1'; it must be a number"),
    (dict(bottom="Metal1", top="Metal2", current=1.0, length=0.0), "length = 0 um; it must be above 0"),
    (dict(bottom="Metal1", top="Metal2", current=1.0, length=-2.0), "length = -2 um"),
    (dict(bottom="Metal1", top="Metal2", current=1.0, length=math.inf), "length = inf"),
    (dict(bottom="Metal1", top="Metal2", current=1.0, length=3.002), "off the 0.005 um grid"),
    (dict(bottom="Metal1", top="Metal2", current=1.0, length=3.0, max_width=30.005), "max_width = 30.005 um; it must be at most 30"),
    (dict(bottom="Metal1", top="Metal2", current=1.0, length=3.0, max_width=0.0), "max_width = 0 um"),
    (dict(bottom="Metal1", top="Metal2", current=1.0, length=3.0, net="a b"), "net = 'a b'"),
    # over the room
    (dict(bottom="Metal1", top="Metal2", current=30.001, length=3.0),
     r"Metal1 needs 30.005 um for 30.001 mA \(1 mA/um, SG13G2 Process Specification, section 2.15 .*JMAXM1\); "
     r"the strap has room for 30 um \(Slt.c, the widest metal without a slit\)"),
    (dict(bottom="Metal1", top="Metal2", current=2.001, length=3.0, max_width=2.0),
     r"Metal1 needs 2.005 um for 2.001 mA .*room for 2 um"),
    (dict(bottom="Metal2", top="Metal3", current=1.601, length=3.0, max_width=1.0),
     r"Via2 needs 5 cuts for 1.601 mA, which take a 1.11 um landing; the strap has room for 1 um \(max_width\)"),
    (dict(bottom="TopMetal1", top="TopMetal2", current=10.001, length=3.0, max_width=3.0),
     r"TopVia2 needs 2 cuts for 10.001 mA, which take a 3.86 um landing; the strap has room for 3 um"),
])
def test_refused(arguments, words):
    print(f"refuse {arguments}")
    with pytest.raises(LayoutError, match=words) as caught:
        via_strap.draw(**arguments)
    print(f"  {caught.value}")


@pytest.mark.parametrize("arguments", [
    dict(bottom="Metal1", top="Metal2", current=30.0, length=3.0),
    dict(bottom="Metal1", top="Metal2", current=2.0, length=3.0, max_width=2.0),
    dict(bottom="TopMetal1", top="TopMetal2", current=10.0, length=3.0, max_width=3.0),
    dict(bottom="Metal2", top="Metal3", current=1.6, length=3.0, max_width=1.0),
    dict(bottom="Metal1", top="Metal2", current=1.0, length=0.005, max_width=30.0),
])
def test_room_just_inside(arguments):
    print(f"draw {arguments}")
    strap = via_strap.draw(**arguments)
    assert strap.cell.bbox().height() <= round(arguments.get("max_width", 30.0) / 0.001)


@pytest.mark.parametrize("call, words", [
    (lambda: via_strap.width_for("Via1", 1.0), "layer = 'Via1'"),
    (lambda: via_strap.width_for("Metal1", 0.0), "current = 0 mA"),
    (lambda: via_strap.cuts_for("Metal1", 1.0), "via = 'Metal1'"),
    (lambda: via_strap.cuts_for("Via1", -0.5), "current = -0.5 mA"),
])
def test_sizing_refused(call, words):
    with pytest.raises(LayoutError, match=words) as caught:
        call()
    print(caught.value)


# kit figures through a stand-in
class StandIn:
    """The real kit, but for one layer whose current limit is replaced."""

    def __init__(self, kit, layer, limit):
        self.kit, self.layer, self.limit = kit, layer, limit

    def current_limit(self, layer):
        if layer != self.layer:
            return self.kit.current_limit(layer)
        if isinstance(self.limit, Exception):
            raise self.limit
        return self.limit(self.kit.current_limit(layer))

    def __getattr__(self, name):
        return getattr(self.kit, name)


@pytest.mark.parametrize("layer, limit, words", [
    ("Via2", KitError("kit document missing: nokit/libs.doc/doc"), "kit document missing"),
    ("Via2", lambda real: dataclasses.replace(real, value=math.nan), r"Via2: the kit's current limit reads nan 'mA/cut'"),
    ("Via2", lambda real: dataclasses.replace(real, unit="mA/um2"), r"Via2: .*'mA/um2'.*a positive number in mA/cut"),
    ("Metal2", lambda real: dataclasses.replace(real, value=0.0), r"Metal2: the kit's current limit reads 0.0 'mA/um'"),
    ("Metal2", lambda real: dataclasses.replace(real, unit="mA/cut"), r"Metal2: .*a positive number in mA/um"),
    ("Metal1", lambda real: dataclasses.replace(real, narrow_ma=-0.36), r"Metal1: the kit's narrow-line limit reads -0.36 mA"),
    ("Metal1", lambda real: dataclasses.replace(real, narrow_width=(0.36, 0.16)), r"Metal1: the kit's narrow-line limit"),
])
def test_kit_figure_refused(kit, layer, limit, words):
    stand_in = StandIn(kit, layer, limit)
    with pytest.raises(KitError, match=words) as caught:
        via_strap.draw("Metal1", "Metal3", 1.0, 3.0, kit=stand_in)
    print(f"{layer}: {caught.value}")


# signed-off cells
@pytest.mark.parametrize("name, current, widths, counts", [
    ("strap_1ma", 1.0, {"Metal1": 1.0, "Metal2": 1.0, "Metal3": 0.5}, {"Via1": 3, "Via2": 3}),
    ("strap_100ma", 100.0, {"TopMetal1": 6.67, "TopMetal2": 6.25}, {"TopVia2": 10}),
])
def test_signed_off_straps(tmp_path, kit, name, current, widths, counts):
    path = build.write(name, build.PRIMITIVES[name], tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    print(f"{name}: {box.width():g} x {box.height():g} um, area {box.area():g} um2")
    for metal, width in widths.items():
        found = narrowest(layout, kit, metal)
        print(f"  {metal}: narrowest {found:g} um, needs {via_strap.width_for(metal, current):g} um")
        assert found == pytest.approx(width)
        assert found >= via_strap.width_for(metal, current) - 1e-9
    for via, count in counts.items():
        print(f"  {via}: {cuts(layout, kit, via)} cuts, needs {via_strap.cuts_for(via, current)}")
        assert cuts(layout, kit, via) == count == via_strap.cuts_for(via, current)
