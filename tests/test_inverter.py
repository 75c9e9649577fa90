# Inverter geometry, refused sizes and subcircuit

import math

import klayout.db as db
import pytest

from gwatta import kit as kitdata
from gwatta.layout import inverter
from gwatta.layout.geometry import LayoutError, new_layout

PORTS = {"in": "Metal2", "out": "TopMetal2", "vdd": "TopMetal2", "vss": "TopMetal2"}


@pytest.fixture(scope="module")
def kit():
    return kitdata.default()


@pytest.fixture(scope="module")
def small():
    return inverter.draw(2, 2.0, name="inv_small")


@pytest.fixture(scope="module")
def last():
    return inverter.draw(120, 10.0, rows=4, spine=3.0, name="inv_last")


def region(cell, kit, name, purpose="drawing"):
    index = cell.layout().find_layer(*kit.layer(name, purpose))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def gates(cell, kit):
    """nmos and pmos gate regions: GatPoly over Activ, outside and inside NWell."""
    channel = region(cell, kit, "GatPoly") & region(cell, kit, "Activ")
    well = region(cell, kit, "NWell")
    return channel - well, channel & well


def gate_width(found):
    return sum(polygon.bbox().height() for polygon in found.each())


# drawn P/N and finger counts
@pytest.mark.parametrize("which, nmos_fingers, pmos_fingers", [("small", 2, 3), ("last", 120, 176)])
def test_drawn_ratio_and_fingers(kit, small, last, which, nmos_fingers, pmos_fingers):
    cell = {"small": small, "last": last}[which].cell
    nmos, pmos = gates(cell, kit)
    ratio = gate_width(pmos) / gate_width(nmos)
    print(f"{which}: {nmos.count()} nmos and {pmos.count()} pmos gates, drawn P/N {ratio:.4f}")
    assert nmos.count() == nmos_fingers and pmos.count() == pmos_fingers
    assert math.isclose(ratio, pmos_fingers / nmos_fingers, rel_tol=1e-9)


def test_plan_rounds_the_pmos_fingers(kit):
    for fingers, ratio, rows, expected in ((2, inverter.RATIO, 1, 3), (120, inverter.RATIO, 4, 176),
                                           (4, 1.6, 2, 6), (2, 0.25, 1, 1), (6, 1.25, 2, 8)):
        sizes = inverter.plan(fingers, 2.0, ratio, None, rows, 1.0, kit)
        print(f"{fingers} nmos fingers at P/N {ratio:.4f} in {rows} rows: {sizes.pmos_fingers} pmos fingers, "
              f"drawn P/N {sizes.ratio:.4f}")
        assert sizes.pmos_fingers == expected


# guard rings
def rings(cell, kit):
    """Closed tap rings: Activ pieces with a hole and no gate on them, as (polygon, p+)."""
    active = region(cell, kit, "Activ")
    taps = active.not_interacting(region(cell, kit, "GatPoly"))
    implant = region(cell, kit, "pSD")
    found = []
    for polygon in taps.each():
        if polygon.holes():
            piece = db.Region(polygon)
            found.append((polygon, not (piece & implant).is_empty()))
    return found


def enclosed(polygon, gate):
    """Gate lies inside one hole of the ring, clear of the ring itself."""
    centre = gate.bbox().center()
    holes = [db.Polygon(list(polygon.each_point_hole(h))) for h in range(polygon.holes())]
    return any(hole.inside(centre) for hole in holes) and (db.Region(polygon) & db.Region(gate)).is_empty()


@pytest.mark.parametrize("which", ["small", "last"])
def test_nmos_in_p_ring_and_pmos_in_n_ring(kit, small, last, which):
    cell = {"small": small, "last": last}[which].cell
    nmos, pmos = gates(cell, kit)
    found = rings(cell, kit)
    well = region(cell, kit, "NWell")
    p_rings = [polygon for polygon, p_plus in found if p_plus]
    n_rings = [polygon for polygon, p_plus in found if not p_plus]
    print(f"{which}: {len(p_rings)} p+ ring, {len(n_rings)} n+ ring, holes "
          f"{[p.holes() for p in p_rings]} and {[p.holes() for p in n_rings]}")
    assert len(p_rings) == 1 and len(n_rings) == 1
    assert all(enclosed(p_rings[0], gate) for gate in nmos.each())
    assert all(enclosed(n_rings[0], gate) for gate in pmos.each())
    assert (db.Region(p_rings[0]) & well).is_empty(), "the p+ ring touches the n-well"
    assert (db.Region(n_rings[0]) - well).is_empty(), "the n+ ring is not in the n-well"
    hull = db.Region(db.Polygon(list(n_rings[0].each_point_hull())))
    assert (pmos - well).is_empty() and (nmos & well).is_empty()
    assert (pmos - hull).is_empty()


# ports
@pytest.mark.parametrize("which", ["small", "last"])
def test_ports_labelled_on_metal(kit, small, last, which):
    primitive = {"small": small, "last": last}[which]
    cell = primitive.cell
    layout = cell.layout()
    for name, metal in PORTS.items():
        index = layout.find_layer(*kit.layer(metal, "text"))
        labels = [shape for shape in cell.shapes(index).each() if shape.is_text() and shape.text_string == name]
        assert len(labels) == 1, f"{name} is not labelled once on {metal}"
        spot = labels[0].text_pos
        probe = db.Region(db.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1))
        pin = region(cell, kit, metal, "pin")
        drawn = region(cell, kit, metal)
        print(f"{which}: {name} at ({spot.x}, {spot.y}) on {metal}")
        assert not (probe & pin).is_empty(), f"{name} label is off its pin shape"
        assert (probe - drawn).is_empty(), f"{name} label is off drawn {metal}"
        assert primitive.ports[name].layer == metal


def test_gate_bus_reaches_every_gate_ring(kit, small):
    cell = small.cell
    bus = region(cell, kit, "Metal2").interacting(region(cell, kit, "Metal2", "pin"))
    landed = region(cell, kit, "Via1") & bus
    rings = region(cell, kit, "Metal1").interacting(region(cell, kit, "GatPoly"))
    print(f"{landed.count()} Via1 from the input bus, onto {rings.interacting(landed).count()} gate rings")
    assert rings.interacting(landed).count() == 2


# refused sizes, each limit with a case just inside and just outside
@pytest.mark.parametrize("arguments, words", [
    (dict(fingers=0), "fingers = 0; at least one nmos finger"),
    (dict(fingers=2.5), "fingers = 2.5; it must be a whole number"),
    (dict(fingers=2.0), "fingers = 2.0; it must be a whole number"),
    (dict(fingers="2"), "fingers = '2'; it must be a whole number"),
    (dict(fingers=10001, rows=1), "fingers = 10001; it must be at most 10000"),
    (dict(fingers=4, rows=0), "rows = 0; it must be at least 1"),
    (dict(fingers=42, rows=21), "rows = 21; it must be at most 20"),
    (dict(fingers=3, rows=2), "fingers = 3 do not split evenly into rows = 2"),
    (dict(ratio=float("nan")), "ratio = nan; it must be a finite positive number"),
    (dict(ratio=float("inf")), "ratio = inf; it must be a finite positive number"),
    (dict(ratio=0.0), "ratio = 0.0; it must be a finite positive number"),
    (dict(ratio=-1.5), "ratio = -1.5; it must be a finite positive number"),
    (dict(ratio="1.5"), "ratio = '1.5'; it must be a number"),
    (dict(ratio=0.245), "ratio = 0.245; it must be 0.25 to 4"),
    (dict(ratio=4.005), "ratio = 4.005; it must be 0.25 to 4"),
    (dict(fingers=1, ratio=0.25), "gives no pmos finger beside a row of 1 nmos fingers"),
    (dict(width=2.003), "width = 2.003 um is off the 0.005 um grid"),
    (dict(width=0.995), "width = 0.995 um is under 1 um"),
    (dict(width=10.005), "width = 10.005 um is over the model"),
    (dict(width=float("nan")), "width = nan; it must be a finite number"),
    (dict(length=0.125), "length = 0.125 um is under 0.13 um"),
    (dict(length=10.005), "length = 10.005 um is over 10 um"),
    (dict(length=0.1302), "length = 0.1302 um is off the 0.005 um grid"),
    (dict(spine=0.855), "spine = 0.855 um; it must be at least 0.86"),
    (dict(spine=3.005), "spine = 3.005 um; it must be at most 3"),
    (dict(fingers=54, ratio=1.0), "make the vss TopMetal1 30.37 um wide, over the 30 um"),
])
def test_refused_sizes(arguments, words):
    print(f"refuse {arguments}")
    with pytest.raises(LayoutError, match=words):
        inverter.draw(**arguments)


@pytest.mark.parametrize("arguments", [
    dict(fingers=1),
    dict(fingers=20, rows=20),
    dict(fingers=2, ratio=0.25),
    dict(fingers=4, ratio=4.0),
    dict(width=1.0),
    dict(width=10.0),
    dict(fingers=1, ratio=1.0, length=10.0),
    dict(length=0.13),
    dict(spine=0.86),
    dict(spine=3.0),
    dict(fingers=53, ratio=1.0),
])
def test_sizes_just_inside_are_drawn(kit, arguments):
    print(f"draw {arguments}")
    primitive = inverter.draw(**arguments)
    nmos, pmos = gates(primitive.cell, kit)
    assert nmos.count() == arguments.get("fingers", 2)
    assert pmos.count() >= 1


def test_finger_count_limit_is_the_plan_limit(kit):
    print("10000 fingers in 20 rows pass the count, the widest plate refuses them")
    sizes = inverter.plan(10000, 1.0, 1.0, None, 20, 1.0, kit)
    assert sizes.nmos_fingers == 10000
    with pytest.raises(LayoutError, match="Slt.c"):
        inverter.draw(10000, 1.0, 1.0, rows=20)


# subcircuit
def test_subcircuit_text(small, last):
    print(small.spice)
    assert small.spice == (".subckt inv_small in out vdd vss\n"
                           "* drawn P/N 1.5, 3 pmos over 2 nmos fingers\n"
                           "XMn out in vss vss sg13_lv_nmos w=4u l=0.13u ng=2\n"
                           "XMp out in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3\n"
                           ".ends inv_small\n")
    assert last.spice.splitlines()[2:4] == ["XMn out in vss vss sg13_lv_nmos w=1200u l=0.13u ng=120",
                                            "XMp out in vdd vdd sg13_lv_pmos w=1760u l=0.13u ng=176"]


def test_draws_into_a_given_layout():
    layout = new_layout()
    first = inverter.draw(2, 2.0, name="inv_a", layout=layout)
    second = inverter.draw(4, 2.0, name="inv_b", layout=layout)
    names = sorted(cell.name for cell in layout.each_cell() if cell.is_top())
    print(f"top cells {names}")
    assert first.layout is second.layout is layout
    assert names == ["inv_a", "inv_b"]
