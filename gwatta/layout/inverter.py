# Driver inverter

import math
from dataclasses import dataclass

from gwatta import kit as kitdata
from gwatta.layout import guard_ring, switch_array
from gwatta.layout.cascode_stack import CLEARANCE_NM, MAX_ROWS, Rows
from gwatta.layout.geometry import DBU, Canvas, LayoutError, count, grid_nm, new_layout, on_grid, rule_nm

# P/N of the last driver stage of pa_core (XMp4 over XMn4, 1760 um over 1200 um)
RATIO = 1760 / 1200
MIN_RATIO = 0.25
MAX_RATIO = 4.0
SPINE_UM = 1.0
# The output column spans two spines and both rings; at 3 um spines it stays under the
# 10 um above which Metal(n) wants the wider space of Mn.f.
MAX_SPINE_UM = 3.0
TAB_NM = 1000


@dataclass(frozen=True)
class Plan:
    nmos_fingers: int
    pmos_fingers: int
    rows: int
    width_nm: int
    length_nm: int
    spine_nm: int

    @property
    def ratio(self):
        """Drawn P/N: pmos gate width over nmos gate width."""
        return self.pmos_fingers / self.nmos_fingers


def min_spine(kit):
    """Narrowest spine that leaves the output column room for TopMetal2 and a TopVia2 between the supply plates."""
    enclosure = max(rule_nm(kit, "TV2_c"), rule_nm(kit, "TV2_d"))
    narrowest = max(rule_nm(kit, "TM2_a"), rule_nm(kit, "TV2_a") + 2 * enclosure)
    outside = 2 * (CLEARANCE_NM + round(guard_ring.RING_UM / DBU)) + rule_nm(kit, "NW_e") + rule_nm(kit, "NW_f")
    spines = narrowest + 2 * rule_nm(kit, "TM1_b") - 2 * rule_nm(kit, "Mn_e") - outside
    step = 2 * grid_nm(kit)
    return max(-(-spines // step) * step // 2, rule_nm(kit, "Mn_a")) * DBU


def plan(fingers, width, ratio, length, rows, spine, kit):
    """Finger counts and sizes, refused when a count, the ratio or a size is out of range."""

    # nmos fingers and rows
    if isinstance(fingers, int) and not isinstance(fingers, bool) and fingers < 1:
        raise LayoutError(f"fingers = {fingers}; at least one nmos finger is needed")
    count("fingers", fingers, 1, switch_array.MAX_FINGERS * MAX_ROWS)
    count("rows", rows, 1, MAX_ROWS)
    if fingers % rows:
        raise LayoutError(f"fingers = {fingers} do not split evenly into rows = {rows}")
    per_row = fingers // rows

    # ratio
    if isinstance(ratio, bool) or not isinstance(ratio, (int, float)):
        raise LayoutError(f"ratio = {ratio!r}; it must be a number, the pmos width over the nmos width")
    if not math.isfinite(ratio) or ratio <= 0:
        raise LayoutError(f"ratio = {ratio!r}; it must be a finite positive number, {MIN_RATIO:g} to {MAX_RATIO:g}")
    if ratio < MIN_RATIO or ratio > MAX_RATIO:
        raise LayoutError(f"ratio = {ratio:g}; it must be {MIN_RATIO:g} to {MAX_RATIO:g}")

    # Round each row's pmos count half up, so that every row keeps the same fingers.
    pmos_per_row = math.floor(per_row * ratio + 0.5)
    if pmos_per_row < 1:
        raise LayoutError(f"ratio = {ratio:g} gives no pmos finger beside a row of {per_row} nmos fingers; "
                          f"it must be at least {0.5 / per_row:g} there")

    # sizes
    if length is None:
        length = kit.rule(switch_array.DEVICES["sg13_lv_nmos"].min_length_rule)
    width_nm, length_nm = switch_array.check_sizes("sg13_lv_nmos", per_row, width, length, kit,
                                                   {"fingers": "fingers / rows"})
    switch_array.check_sizes("sg13_lv_pmos", pmos_per_row, width, length, kit,
                             {"fingers": "pmos fingers a row (fingers x ratio / rows)"})
    spine_nm = on_grid("spine", spine, kit, min_spine(kit), MAX_SPINE_UM)
    return Plan(per_row * rows, pmos_per_row * rows, rows, width_nm, length_nm, spine_nm)


def cut_box(canvas, name, box, size, space, margin):
    left, bottom, right, top = box
    return canvas.cuts(name, left + margin, bottom + margin, right - margin, top - margin, size, space)


def shifted(box, dx):
    return box[0] + dx, box[1], box[2] + dx, box[3]


def row_ports(placed, dx):
    """Source spine, drain spine and source plate (or None) of the first placed row, moved by dx."""
    array, _ = placed.placed[0]
    plated = array.ports["s"].layer == "TopMetal1"
    source = shifted(placed.port_box(0, "s_spine" if plated else "s"), dx)
    plate = shifted(placed.port_box(0, "s"), dx) if plated else None
    return source, shifted(placed.port_box(0, "d"), dx), plate


def draw(fingers=2, width=2.0, ratio=RATIO, length=None, rows=1, spine=SPINE_UM, name="inverter", kit=None,
         layout=None):
    """sg13_lv_nmos rows in a p+ ring beside sg13_lv_pmos rows in an n+ ring, drains toward the middle.

    Sources rise to a TopMetal1 plate over each row and also comb into the outer spines, which
    a vss column on the left and a vdd column on the right join to the ring beneath them.
    Drains comb into the inner spines and one output column between the rings. Each supply
    plate runs on into its column and up to TopMetal2, and the output column rises to a
    TopMetal2 stripe between them. The gate rings of every row land on a Metal2 bus under the
    output column, which leaves the cell at the bottom as the input.
    """
    kit = kit or kitdata.default()
    sizes = plan(fingers, width, ratio, length, rows, spine, kit)
    layout = layout or new_layout()
    canvas = Canvas(layout, name, kit)
    width_um, length_um, spine_um = sizes.width_nm * DBU, sizes.length_nm * DBU, sizes.spine_nm * DBU

    # rules
    via1, via1_space, via1_end = rule_nm(kit, "V1_a"), rule_nm(kit, "V1_b1"), rule_nm(kit, "V1_c1")
    via, via_space, via_end = rule_nm(kit, "Vn_a"), rule_nm(kit, "Vn_b1"), rule_nm(kit, "Vn_c1")
    top_via1, top_via1_space = rule_nm(kit, "TV1_a"), rule_nm(kit, "TV1_b")
    top_via1_inner, top_via1_outer = rule_nm(kit, "TV1_c"), rule_nm(kit, "TV1_d")
    top_via2, top_via2_space = rule_nm(kit, "TV2_a"), rule_nm(kit, "TV2_b")
    top_via2_enclosure = max(rule_nm(kit, "TV2_c"), rule_nm(kit, "TV2_d"))
    narrowest = max(rule_nm(kit, "TM2_a"), top_via2 + 2 * top_via2_enclosure)
    top_space = rule_nm(kit, "TM1_b")
    slit = rule_nm(kit, "Slt_c")
    ring = round(guard_ring.RING_UM / DBU)
    gap = rule_nm(kit, "NW_e") + rule_nm(kit, "NW_f")

    # one row of each device, sources outward
    rows_of = {}
    for label, model, fingers_row, source_left in (("nmos", "sg13_lv_nmos", sizes.nmos_fingers // rows, True),
                                                    ("pmos", "sg13_lv_pmos", sizes.pmos_fingers // rows, False)):
        # A plate's TopVia1 needs two fingers, so a row of one finger is combed only.
        plate = "s" if fingers_row >= 2 else None
        rows_of[label] = switch_array.draw(model, fingers_row, width_um, length_um, name=f"{name}_{label}_row",
                                           kit=kit, layout=layout, labels=False, spine=spine_um,
                                           source_left=source_left, plate=plate, comb=True)

    # rows in their rings, pmos group to the right
    groups = {}
    for label, kind in (("nmos", "p"), ("pmos", "n")):
        group = Canvas(layout, f"{name}_{label}", kit, labels=False)
        placed = Rows(group, kit)
        for _ in range(rows):
            placed.add(rows_of[label], label)
        outer = placed.build(kind=kind).cell.bbox(group.index("Activ"))
        groups[label] = (group, placed, outer)
    nmos_group, nmos_rows, nmos_outer = groups["nmos"]
    pmos_group, pmos_rows, pmos_outer = groups["pmos"]
    dx = nmos_outer.right + gap - pmos_outer.left
    canvas.place(nmos_group.cell)
    canvas.place(pmos_group.cell, dx)
    low = min(nmos_outer.bottom, pmos_outer.bottom)
    high = max(nmos_outer.top, pmos_outer.top)
    right = pmos_outer.right + dx

    # columns over the spines
    nmos_source, nmos_drain, nmos_plate = row_ports(nmos_rows, 0)
    pmos_source, pmos_drain, pmos_plate = row_ports(pmos_rows, dx)
    columns = {
        "vss": (nmos_outer.left, low, nmos_source[2], high),
        "out": (nmos_drain[0], low, pmos_drain[2], high),
        "vdd": (pmos_source[0], low, right, high),
    }
    for box in columns.values():
        for metal in (*switch_array.BAR_METALS, "Metal5"):
            canvas.box(metal, *box)
        cut_box(canvas, "Via4", box, via, via_space, via_end)

    # Via3 beside the rows only, clear of the cuts in the rows' bars
    clear = via_space - via_end
    beside = {
        "vss": (columns["vss"][0], low, nmos_source[0] - clear, high),
        "out": (nmos_drain[2] + clear, low, pmos_drain[0] - clear, high),
        "vdd": (pmos_source[2] + clear, low, columns["vdd"][2], high),
    }
    for box in beside.values():
        cut_box(canvas, "Via3", box, via, via_space, via_end)

    # ring ties under the supply columns
    for tie in ((nmos_outer.left, low, nmos_outer.left + ring, high), (right - ring, low, right, high)):
        canvas.box("Metal2", *tie)
        cut_box(canvas, "Via1", tie, via1, via1_space, via1_end)
        cut_box(canvas, "Via2", tie, via, via_space, via_end)

    # TopMetal1: supply plates over the rows, output between them
    first = {
        "vss": (columns["vss"][0], low, nmos_plate[2] if nmos_plate else columns["vss"][2], high),
        "vdd": (pmos_plate[0] if pmos_plate else columns["vdd"][0], low, columns["vdd"][2], high),
    }
    first["out"] = (max(columns["out"][0], first["vss"][2] + top_space), low,
                    min(columns["out"][2], first["vdd"][0] - top_space), high)

    # TopMetal2: the output stripe leaves each supply its narrowest width at least
    wide = any(box[2] - box[0] > rule_nm(kit, "TM2_bR_w") for box in first.values())
    if wide and high - low > rule_nm(kit, "TM2_bR_cr"):
        space = rule_nm(kit, "TM2_bR")
    else:
        space = rule_nm(kit, "TM2_b")
    second = {"out": (max(first["out"][0], first["vss"][0] + narrowest + space), low,
                      min(first["out"][2], first["vdd"][2] - narrowest - space), high)}
    second["vss"] = (first["vss"][0], low, min(first["vss"][2], second["out"][0] - space), high)
    second["vdd"] = (max(first["vdd"][0], second["out"][2] + space), low, first["vdd"][2], high)

    # widths the top metals allow
    for metal, boxes in (("TopMetal1", first), ("TopMetal2", second)):
        for net, box in boxes.items():
            if box[2] - box[0] < narrowest:
                raise LayoutError(
                    f"fingers = {fingers} in rows = {rows} leave {(box[2] - box[0]) * DBU:g} um of {metal} for "
                    f"{net}, under the {narrowest * DBU:g} um it needs; use fewer rows or a wider spine")
            if box[2] - box[0] > slit:
                raise LayoutError(
                    f"fingers = {fingers} in rows = {rows} make the {net} {metal} {(box[2] - box[0]) * DBU:g} um "
                    f"wide, over the {slit * DBU:g} um that needs no slit (Slt.c); use more rows")

    # vias up to TopMetal2
    for net, column in columns.items():
        canvas.box("TopMetal1", *first[net])
        canvas.box("TopMetal2", *second[net])
        inner = (max(column[0] + top_via1_inner, first[net][0] + top_via1_outer), low + top_via1_outer,
                 min(column[2] - top_via1_inner, first[net][2] - top_via1_outer), high - top_via1_outer)
        cut_box(canvas, "TopVia1", inner, top_via1, top_via1_space, 0)
        inner = (max(first[net][0], second[net][0]), low, min(first[net][2], second[net][2]), high)
        cut_box(canvas, "TopVia2", inner, top_via2, top_via2_space, top_via2_enclosure)

    # gate bus on Metal2 under the output column
    bus = (columns["out"][0], low - TAB_NM, columns["out"][2], high)
    canvas.box("Metal2", *bus)
    ring_side = switch_array.GATE_RING_NM
    for index in range(rows):
        for placed, shift in ((nmos_rows, 0), (pmos_rows, dx)):
            array, _ = placed.placed[index]
            left, bottom, right_edge, _ = shifted(placed.port_box(index, "g"), shift)
            top = bottom + array.cell.bbox(canvas.index("Metal1")).height()
            side = (right_edge - ring_side, bottom, right_edge, top) if placed is nmos_rows else \
                (left, bottom, left + ring_side, top)
            cut_box(canvas, "Via1", side, via1, via1_space, via1_end)

    # ports
    canvas.port("in", "Metal2", bus[0], bus[1], bus[2], low)
    for net in columns:
        canvas.port(net, "TopMetal2", *second[net])

    nmos_width = sizes.nmos_fingers * sizes.width_nm * DBU
    pmos_width = sizes.pmos_fingers * sizes.width_nm * DBU
    spice = (f".subckt {name} in out vdd vss\n"
             f"* drawn P/N {sizes.ratio:.4g}, {sizes.pmos_fingers} pmos over {sizes.nmos_fingers} nmos fingers\n"
             f"XMn out in vss vss sg13_lv_nmos w={nmos_width:g}u l={length_um:g}u ng={sizes.nmos_fingers}\n"
             f"XMp out in vdd vdd sg13_lv_pmos w={pmos_width:g}u l={length_um:g}u ng={sizes.pmos_fingers}\n"
             f".ends {name}\n")
    return canvas.primitive(spice)
