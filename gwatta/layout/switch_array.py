# Multi-finger MOS switch array

from dataclasses import dataclass

from gwatta import kit as kitdata
from gwatta.layout.geometry import (DBU, Canvas, LayoutError, count, new_layout, on_grid, rule_nm,
                                    snap_down, grid_nm)

MAX_FINGER_UM = 10.0
MIN_FINGER_UM = 1.0
MAX_FINGERS = 500
# The model card states no longest gate, so the array stops at 10 um, the longest gate measured
# in the SG13G2 Process Specification, section 4 (Attachment A, A.g2).
MAX_LENGTH_UM = 10.0
MAX_SPINE_UM = 50.0
BAR_TARGET_NM = 1400
SPINE_UM = 1.0
GATE_RING_NM = 300
BAR_METALS = ("Metal3", "Metal4")


@dataclass(frozen=True)
class Device:
    model: str
    thick: bool
    pmos: bool
    min_length_rule: str


DEVICES = {
    "sg13_lv_nmos": Device("sg13_lv_nmos", False, False, "Gat_a1"),
    "sg13_lv_pmos": Device("sg13_lv_pmos", False, True, "Gat_a2"),
    "sg13_hv_nmos": Device("sg13_hv_nmos", True, False, "Gat_a3"),
}


def device(model):
    if model not in DEVICES:
        raise LayoutError(f"unknown device {model!r}; switch_array draws {', '.join(DEVICES)}")
    return DEVICES[model]


def check_sizes(model, fingers, width, length, kit, names=None):
    """Width and length as nm, refused when a rule or the model range breaks; names renames the arguments."""
    spec = device(model)
    names = {"fingers": "fingers", "width": "width", "length": "length", **(names or {})}

    # finger count
    if isinstance(fingers, int) and not isinstance(fingers, bool) and fingers < 1:
        raise LayoutError(f"{names['fingers']} = {fingers}; at least one finger is needed")
    count(names["fingers"], fingers, 1, MAX_FINGERS)

    # finger width
    width_nm = on_grid(names["width"], width, kit)
    if width > MAX_FINGER_UM + 1e-9:
        raise LayoutError(f"{names['width']} = {width:g} um is over the model's {MAX_FINGER_UM:g} um finger; "
                          f"it must be {MIN_FINGER_UM:g} to {MAX_FINGER_UM:g} um")
    if width < MIN_FINGER_UM - 1e-9:
        raise LayoutError(f"{names['width']} = {width:g} um is under {MIN_FINGER_UM:g} um, "
                          f"the narrowest that takes two strap bars; it must be {MIN_FINGER_UM:g} to {MAX_FINGER_UM:g} um")

    # gate length
    length_nm = on_grid(names["length"], length, kit)
    minimum = kit.rule(spec.min_length_rule)
    if length < minimum - 1e-9:
        raise LayoutError(f"{names['length']} = {length:g} um is under {minimum:g} um for {model} "
                          f"({spec.min_length_rule}); it must be {minimum:g} to {MAX_LENGTH_UM:g} um")
    if length > MAX_LENGTH_UM + 1e-9:
        raise LayoutError(f"{names['length']} = {length:g} um is over {MAX_LENGTH_UM:g} um, the sane maximum that this "
                          f"array draws (the model states no longest gate); it must be {minimum:g} to {MAX_LENGTH_UM:g} um")
    return width_nm, length_nm


def draw(model="sg13_lv_nmos", fingers=4, width=2.0, length=None, name=None, source_left=True,
         kit=None, layout=None, labels=True, spine=SPINE_UM, plate=None, comb=False):
    """Fingers side by side on one Activ, source and drain straps on Metal3 and Metal4 bars.

    The gate is strapped on Metal1 at both ends of every finger and the two straps are joined
    at both sides into one ring. Sources are even diffusion columns, drains odd ones. With no
    plate, source and drain bars comb into spines on opposite sides. With plate "s" or "d",
    that net's bars rise through Metal5 to a TopMetal1 plate over the row, and the other
    net's bars run into spines on both sides. With a plate and comb, both nets comb into their
    spines as with no plate, and the plate net rises to its plate as well.
    """
    kit = kit or kitdata.default()
    spec = device(model)
    if length is None:
        length = kit.rule(spec.min_length_rule)
    width_nm, length_nm = check_sizes(model, fingers, width, length, kit)
    spine_nm = on_grid("spine", spine, kit, kit.rule("Mn_a"), MAX_SPINE_UM)
    if plate not in (None, "s", "d"):
        raise LayoutError(f"plate = {plate!r}; the plate carries 's' or 'd'")
    layout = layout or new_layout()
    name = name or f"{model}_{fingers}x{width_nm}n_{length_nm}n"
    canvas = Canvas(layout, name, kit, labels)
    step = grid_nm(kit)

    # rules
    cont, cont_space = rule_nm(kit, "Cnt_a"), rule_nm(kit, "Cnt_b")
    cont_active, cont_poly = rule_nm(kit, "Cnt_c"), rule_nm(kit, "Cnt_d")
    cont_gate = rule_nm(kit, "Cnt_f")
    endcap = rule_nm(kit, "Gat_c")
    via1, via1_space, via1_end = rule_nm(kit, "V1_a"), rule_nm(kit, "V1_b"), rule_nm(kit, "V1_c1")
    via, via_space, via_end = rule_nm(kit, "Vn_a"), rule_nm(kit, "Vn_b"), rule_nm(kit, "Vn_c1")
    metal_space_wide = rule_nm(kit, "Mn_e")
    m1_space_wide = rule_nm(kit, "M1_e")

    # finger pitch
    outer = cont_active + cont + cont_gate
    inner = cont + 2 * cont_gate
    pitch = length_nm + inner
    active_right = 2 * outer + fingers * length_nm + (fingers - 1) * inner
    gates = [outer + i * pitch for i in range(fingers)]
    columns = [cont_active + cont // 2] + [g + length_nm + cont_gate + cont // 2 for g in gates]
    # Strips stay at the wide-metal threshold or under, where the plain metal space applies between them.
    strap = snap_down(min(rule_nm(kit, "M1_e_w"), pitch - m1_space_wide), 2 * step)

    # active and gates
    canvas.box("Activ", 0, 0, active_right, width_nm)
    poly_pad = max(0, (cont + 2 * cont_poly - length_nm + 1) // 2)
    poly_pad = -(-poly_pad // step) * step

    # The gate straps sit 70 nm beyond the end cap, so their Metal1 clears the strips by the wide space.
    gate_reach = endcap + 70
    bar = cont + 2 * cont_poly
    for g in gates:
        canvas.box("GatPoly", g, -gate_reach, g + length_nm, width_nm + gate_reach)
    poly_left, poly_right = gates[0] - poly_pad, gates[-1] + length_nm + poly_pad
    for bottom in (-gate_reach - bar, width_nm + gate_reach):
        canvas.box("GatPoly", poly_left, bottom, poly_right, bottom + bar)
        canvas.cuts("Cont", poly_left + cont_poly, bottom + cont_poly, poly_right - cont_poly, bottom + cont_poly + cont,
                    cont, cont_space)

    # source and drain columns
    for x in columns:
        canvas.cuts("Cont", x - cont // 2, cont_active, x + cont // 2, width_nm - cont_active, cont, cont_space)
        left, right = x - strap // 2, x + strap // 2
        canvas.box("Metal1", left, 0, right, width_nm)
        canvas.box("Metal2", left, 0, right, width_nm)
        canvas.cuts("Via1", x - via1 // 2, via1_end, x + via1 // 2, width_nm - via1_end, via1, via1_space)

    # gate ring on Metal1
    ring = GATE_RING_NM
    ring_left = columns[0] - strap // 2 - m1_space_wide - ring
    ring_right = columns[-1] + strap // 2 + m1_space_wide + ring
    low, high = -gate_reach - bar, width_nm + gate_reach + bar
    canvas.box("Metal1", ring_left, low, ring_right, -gate_reach)
    canvas.box("Metal1", ring_left, width_nm + gate_reach, ring_right, high)
    canvas.box("Metal1", ring_left, low, ring_left + ring, high)
    canvas.box("Metal1", ring_right - ring, low, ring_right, high)

    # strap bars on Metal3 and Metal4
    gap = metal_space_wide
    bars = max(2, round((width_nm + gap) / (BAR_TARGET_NM + gap)))
    bars += bars % 2
    bar_height = snap_down((width_nm + gap) // bars - gap, step)
    if bar_height < via + 2 * via_end:
        raise LayoutError(f"finger width {width} um leaves {bar_height} nm strap bars, under a via's {via + 2 * via_end} nm")
    strip_left, strip_right = columns[0] - strap // 2, columns[-1] + strap // 2
    top_via, top_space, top_enclosure = rule_nm(kit, "TV1_a"), rule_nm(kit, "TV1_b"), rule_nm(kit, "TV1_d")
    if plate and strip_right - strip_left < top_via + 2 * top_enclosure:
        raise LayoutError(f"fingers = {fingers} makes a row {(strip_right - strip_left) * DBU:g} um wide, under the "
                          f"{(top_via + 2 * top_enclosure) * DBU:g} um that a plate's TopVia1 needs; use more fingers")
    left_spine = (strip_left - gap - spine_nm, strip_left - gap)
    right_spine = (strip_right + gap, strip_right + gap + spine_nm)
    first, second = (left_spine, right_spine) if source_left else (right_spine, left_spine)
    span = (bars - 1) * (bar_height + gap) + bar_height
    offset = snap_down((width_nm - span) // 2, step)
    for j in range(bars):
        bottom = offset + j * (bar_height + gap)
        top = bottom + bar_height
        net = "s" if j % 2 == 0 else "d"
        rise = (strip_left, bottom, strip_right, top)
        if plate == net and not comb:
            bar = rise
        elif plate and not comb:
            bar = (left_spine[0], bottom, right_spine[1], top)
        elif (first if net == "s" else second) is left_spine:
            bar = (left_spine[0], bottom, strip_right, top)
        else:
            bar = (strip_left, bottom, right_spine[1], top)
        for metal in BAR_METALS:
            canvas.box(metal, *bar)
        canvas.cuts("Via3", bar[0] + via_end, bottom + via_end, bar[2] - via_end, top - via_end, via, via_space)
        for k, x in enumerate(columns):
            if (k % 2 == 0) == (net == "s"):
                canvas.cuts("Via2", x - via // 2, bottom + via_end, x + via // 2, top - via_end, via, via_space)
        if plate == net:
            middle = snap_down((bottom + top) // 2, step)
            canvas.box("Metal5", *rise)
            canvas.cuts("Via4", rise[0] + via_end, bottom + via_end, rise[2] - via_end, top - via_end, via, via_space)
            canvas.cuts("TopVia1", rise[0] + top_enclosure, middle - top_via // 2, rise[2] - top_enclosure,
                        middle + top_via // 2, top_via, top_space)
    for spine in (left_spine, right_spine):
        for metal in BAR_METALS:
            canvas.box(metal, spine[0], offset, spine[1], offset + span)
    if plate:
        plate_box = (strip_left, offset - top_enclosure, strip_right, offset + span + top_enclosure)
        canvas.box("TopMetal1", *plate_box)

    # thick oxide and pmos implants
    if spec.thick:
        extension = max(rule_nm(kit, "TGO_a"), rule_nm(kit, "TGO_c"))
        canvas.box("ThickGateOx", min(0, poly_left) - extension, low - extension,
                   max(active_right, poly_right) + extension, high + extension)
    if spec.pmos:
        implant = max(rule_nm(kit, "pSD_i"), rule_nm(kit, "pSD_c"))
        canvas.box("pSD", -implant, -implant, active_right + implant, width_nm + implant)
        well = max(rule_nm(kit, "NW_c"), implant) + 200
        canvas.box("NWell", -well, -well, active_right + well, width_nm + well)

    # ports
    canvas.port("g", "Metal1", ring_left, low, ring_right, -gate_reach)
    if plate and not comb:
        other = "d" if plate == "s" else "s"
        canvas.port(plate, "TopMetal1", *plate_box)
        canvas.port(other, "Metal3", right_spine[0], offset, right_spine[1], offset + span)
        canvas.port(f"{other}_left", "Metal3", left_spine[0], offset, left_spine[1], offset + span, label=False)
    else:
        for net, spine in (("s", first), ("d", second)):
            if net == plate:
                canvas.port(plate, "TopMetal1", *plate_box)
                canvas.port(f"{net}_spine", "Metal3", spine[0], offset, spine[1], offset + span, label=False)
            else:
                canvas.port(net, "Metal3", spine[0], offset, spine[1], offset + span)

    total = fingers * width_nm / 1000
    spice = (f".subckt {name} d g s b\n"
             f"XM1 d g s b {model} w={total:g}u l={length_nm / 1000:g}u ng={fingers}\n"
             f".ends {name}\n")
    return canvas.primitive(spice)
