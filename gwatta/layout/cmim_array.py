# MIM capacitor array

from dataclasses import dataclass

from gwatta import kit as kitdata
from gwatta.layout.geometry import (DBU, Canvas, LayoutError, count, grid_nm, new_layout, on_grid, rule_nm,
                                    snap_down)

DEVICE = "cap_cmim"
TOP_METALS = ("TopMetal1", "TopMetal2")
BOTTOM_METALS = ("Metal5", "Metal4")
RIM_UM = 2.0

# TopMetal2 and Metal4 wider than 30 um need slits (Slt.c), so their straps stay at 20 um or under.
STRAP_NM = 20000
SPINE_NM = 10000


# sizes
@dataclass(frozen=True)
class Sizes:
    width: int
    length: int
    columns: int
    rows: int
    gap: int
    bar: int


def _gap(kit, top_metal, bottom_metal):
    """Space between units in nm: MIM.b, or what the plates of their own need."""
    gap = rule_nm(kit, "Mim_b")
    if top_metal == "TopMetal2":
        gap = max(gap, rule_nm(kit, "TM1_b") + 2 * _overhang(kit))
    if bottom_metal == "Metal4":
        gap = max(gap, 2 * _rim4(kit) + rule_nm(kit, "Mn_f"))
    step = grid_nm(kit)
    return -(-gap // step) * step


def _overhang(kit):
    """TopMetal1 beyond the MIM edge, where the Vmim cuts sit at MIM.d from it."""
    return max(0, rule_nm(kit, "TV1_d") - rule_nm(kit, "Mim_d"))


def _keepout(kit):
    """Via4 keeps MIM.c plus the Metal5 space off a MIM, 0.81 um as the kit's Magic rules ask."""
    return rule_nm(kit, "Mim_c") + rule_nm(kit, "Mn_b")


def _rim4(kit):
    return _keepout(kit) + rule_nm(kit, "Vn_a") + rule_nm(kit, "Vn_c1")


def _bar(kit, length, gap, rows):
    """Height of the TopMetal2 bar along a row, in nm."""
    wide_space, wide = rule_nm(kit, "TM2_bR"), rule_nm(kit, "TM2_bR_w")
    if rows == 1:
        bar = max(min(STRAP_NM, length + 2 * _overhang(kit)), rule_nm(kit, "TM2_a"))
    else:
        bar = min(STRAP_NM, length + gap - wide_space)
        if bar <= wide:
            bar = min(wide, length + gap - rule_nm(kit, "TM2_b"))
    return snap_down(bar, 2 * grid_nm(kit))


def check(width, length, columns, rows, top_metal="TopMetal1", bottom_metal="Metal5", kit=None):
    """Unit size in nm and the array's shape, refused where a MIM rule breaks."""
    kit = kit or kitdata.default()
    narrowest = kit.rule("Mim_a")
    width_nm = on_grid("unit width", width, kit, low=narrowest)
    length_nm = on_grid("unit length", length, kit, low=narrowest)
    area = width_nm * length_nm * DBU * DBU
    smallest, largest = kit.rule("Mim_f"), kit.rule("Mim_g")
    if area < smallest - 1e-9:
        raise LayoutError(f"unit area {width:g} x {length:g} = {area:g} um2 is under {smallest:g} um2 (MIM.f)")
    if area > largest + 1e-9:
        raise LayoutError(f"unit area {width:g} x {length:g} = {area:g} um2 is over {largest:g} um2 (MIM.g)")
    columns = count("columns", columns)
    rows = count("rows", rows)
    total, budget = area * columns * rows, kit.rule("Mim_gR")
    if total > budget + 1e-6:
        raise LayoutError(f"{columns} x {rows} units hold {total:g} um2 of MIM, over the {budget:g} um2 "
                          f"that the kit recommends for a whole chip (MIM.gR)")
    if top_metal not in TOP_METALS:
        raise LayoutError(f"top_metal = {top_metal!r}; it must be one of {', '.join(TOP_METALS)}")
    if bottom_metal not in BOTTOM_METALS:
        raise LayoutError(f"bottom_metal = {bottom_metal!r}; it must be one of {', '.join(BOTTOM_METALS)}")
    gap = _gap(kit, top_metal, bottom_metal)
    bar = 0
    if top_metal == "TopMetal2":
        landing = rule_nm(kit, "TV2_a") + 2 * rule_nm(kit, "TV2_c") - 2 * _overhang(kit)
        needed = max(rule_nm(kit, "TM2_a"), rule_nm(kit, "TV2_a") + 2 * rule_nm(kit, "TV2_d"))
        shortest = landing if rows == 1 else max(landing, needed + rule_nm(kit, "TM2_b") - gap)
        if width_nm < landing:
            raise LayoutError(f"unit width {width:g} um is under {landing * DBU:g} um, the narrowest "
                              f"whose TopMetal1 plate takes a TopVia2")
        if length_nm < shortest:
            raise LayoutError(f"unit length {length:g} um is under {shortest * DBU:g} um, the shortest "
                              f"that takes a TopMetal2 bar and its TopVia2 with {rows} row{'s' if rows > 1 else ''}")
        bar = _bar(kit, length_nm, gap, rows)
    return Sizes(width_nm, length_nm, columns, rows, gap, bar)


def capacitance(width, length, columns=1, rows=1, kit=None, corner="typ"):
    """Model capacitance of the array's units, in F, without wiring."""
    kit = kit or kitdata.default()
    return columns * rows * kit.cmim_model(corner).capacitance(width, length)


def draw(width=10.0, length=10.0, columns=2, rows=2, top_metal="TopMetal1", bottom_metal="Metal5", name=None,
         kit=None, layout=None, labels=True):
    """columns x rows cap_cmim units of width x length um, top plates strapped on top_metal, bottom plates on bottom_metal.

    TopMetal1 is one sheet over every unit and its Vmim cuts. With TopMetal2, each unit has its own
    TopMetal1 plate, and one TopMetal2 bar a row joins them into a spine at the right. Metal5 is one
    sheet under every unit with a rim around the array. With Metal4, each unit has its own Metal5
    plate, and Metal4 bars at both sides of every column join them into a bus below the array.
    """
    kit = kit or kitdata.default()
    sizes = check(width, length, columns, rows, top_metal, bottom_metal, kit)
    w, l, gap = sizes.width, sizes.length, sizes.gap
    layout = layout or new_layout()
    name = name or f"cmim_{columns}x{rows}_{w}n_{l}n"
    canvas = Canvas(layout, name, kit, labels)
    overhang = _overhang(kit)
    units = [(i * (w + gap), j * (l + gap)) for j in range(rows) for i in range(columns)]
    right, top = columns * w + (columns - 1) * gap, rows * l + (rows - 1) * gap

    # units and their Vmim cuts
    margin = rule_nm(kit, "Mim_d")
    cut, cut_space = rule_nm(kit, "TV1_a"), rule_nm(kit, "TV1_b")
    for x, y in units:
        canvas.box("MIM", x, y, x + w, y + l)
        canvas.cuts("Vmim", x + margin, y + margin, x + w - margin, y + l - margin, cut, cut_space)

    # top plates
    if top_metal == "TopMetal1":
        sheet = (-overhang, -overhang, right + overhang, top + overhang)
        canvas.box("TopMetal1", *sheet)
        canvas.port("top", "TopMetal1", *sheet)
    else:
        canvas.port("top", "TopMetal2", *_top_strap(canvas, kit, units, w, l, sizes.bar, right))

    # bottom plates
    if bottom_metal == "Metal5":
        rim = max(rule_nm(kit, "Mim_c"), round(RIM_UM / DBU))
        canvas.box("Metal5", -rim, -rim, right + rim, top + rim)
        canvas.port("bottom", "Metal5", -rim, -rim, right + rim, 0)
    else:
        canvas.port("bottom", "Metal4", *_bottom_strap(canvas, kit, units, w, l, right, top))

    lines = [f"XC{k + 1} top bottom {DEVICE} w={w * DBU:g}u l={l * DBU:g}u" for k in range(len(units))]
    spice = f".subckt {name} top bottom\n" + "\n".join(lines) + f"\n.ends {name}\n"
    return canvas.primitive(spice)


def _top_strap(canvas, kit, units, w, l, bar, right):
    """TopMetal1 plate on each unit, TopMetal2 bars along the rows into a spine; returns the spine's box."""
    step = grid_nm(kit)
    overhang = _overhang(kit)
    cut, cut_space = rule_nm(kit, "TV2_a"), rule_nm(kit, "TV2_b")
    under, over = rule_nm(kit, "TV2_c"), rule_nm(kit, "TV2_d")
    spine_left = right + overhang
    bars = []

    # plates, bars and TopVia2
    for x, y in units:
        plate = (x - overhang, y - overhang, x + w + overhang, y + l + overhang)
        canvas.box("TopMetal1", *plate)
        low = snap_down(y + l // 2 - bar // 2, step)
        if x == 0:
            canvas.box("TopMetal2", plate[0], low, spine_left + SPINE_NM, low + bar)
            bars.append(low)
        bottom, top = max(low + over, plate[1] + under), min(low + bar - over, plate[3] - under)
        canvas.cuts("TopVia2", plate[0] + under, bottom, plate[2] - under, top, cut, cut_space)

    # spine at the right
    spine = (spine_left, bars[0], spine_left + SPINE_NM, bars[-1] + bar)
    canvas.box("TopMetal2", *spine)
    return spine


def _bottom_strap(canvas, kit, units, w, l, right, top):
    """Metal5 plate on each unit, Via4 down at both sides, Metal4 bars beside every column into a bus below; returns the bus."""
    via, via_space, via_end = rule_nm(kit, "Vn_a"), rule_nm(kit, "Vn_b"), rule_nm(kit, "Vn_c1")
    keepout, rim = _keepout(kit), _rim4(kit)
    columns = sorted({x for x, _ in units})

    # plates and Via4 columns
    for x, y in units:
        canvas.box("Metal5", x - rim, y - rim, x + w + rim, y + l + rim)
        for side in (x - keepout - via, x + w + keepout):
            canvas.cuts("Via4", side, y - rim + via_end, side + via, y + l + rim - via_end, via, via_space)

    # bars and bus
    bus = (-rim - SPINE_NM, -rim - SPINE_NM, right + rim + SPINE_NM, -rim)
    lefts = [bus[0]] + [x + w + keepout - via_end for x in columns]
    rights = [x - keepout + via_end for x in columns] + [bus[2]]
    for left, right_edge in zip(lefts, rights):
        canvas.box("Metal4", left, bus[1], right_edge, top + rim)
    canvas.box("Metal4", *bus)
    return bus
