# Guard ring

from gwatta import kit as kitdata
from gwatta.layout.geometry import DBU, Canvas, LayoutError, new_layout, on_grid, rule_nm

RING_UM = 0.6
MAX_RING_UM = 10.0
MAX_INNER_UM = 2000.0


def segments(inner_width, inner_height, ring, rungs):
    """Activ pieces of the ring in nm: bottom, top, left, right, then one rung per entry."""
    pieces = [(-ring, -ring, inner_width + ring, 0),
              (-ring, inner_height, inner_width + ring, inner_height + ring),
              (-ring, 0, 0, inner_height),
              (inner_width, 0, inner_width + ring, inner_height)]
    for bottom in rungs:
        if bottom < ring or bottom + ring > inner_height - ring:
            raise LayoutError(f"rung at {bottom} nm leaves no room inside a {inner_height} nm ring")
        pieces.append((0, bottom, inner_width, bottom + ring))
    return pieces


def draw(inner_width, inner_height, kind="p", ring_width=RING_UM, rungs=(), name=None, kit=None,
         layout=None, net=None, labels=True):
    """Closed tap ring around the box (0, 0, inner_width, inner_height), contacted all round.

    kind "p" is a p+ substrate ring for nmos groups, "n" an n+ ring in an n-well that also
    covers the inside, for pmos groups. Each rung is a tap bar across the inside at the
    given height in µm.
    """
    kit = kit or kitdata.default()
    if kind not in ("p", "n"):
        raise LayoutError(f"guard ring kind {kind!r}; use 'p' (substrate) or 'n' (n-well)")
    width_nm = on_grid("inner_width", inner_width, kit, kit.grid, MAX_INNER_UM)
    height_nm = on_grid("inner_height", inner_height, kit, kit.grid, MAX_INNER_UM)
    cont, cont_space, cont_active = rule_nm(kit, "Cnt_a"), rule_nm(kit, "Cnt_b"), rule_nm(kit, "Cnt_c")
    narrowest = (cont + 2 * cont_active) * DBU
    ring = on_grid("ring_width", ring_width, kit)
    if ring_width < narrowest - 1e-9 or ring_width > MAX_RING_UM + 1e-9:
        raise LayoutError(f"ring_width = {ring_width:g} um; the ring width must be {narrowest:g} um (one contact "
                          f"and its enclosure) to {MAX_RING_UM:g} um")
    if isinstance(rungs, (str, bytes)) or not hasattr(rungs, "__iter__"):
        raise LayoutError(f"rungs = {rungs!r}; it must be a list of heights in um")
    rung_nm = [on_grid("rungs", y, kit) for y in rungs]
    net = net or ("vss" if kind == "p" else "vdd")
    layout = layout or new_layout()
    canvas = Canvas(layout, name or f"guard_ring_{kind}_{width_nm}x{height_nm}", kit, labels)
    pieces = segments(width_nm, height_nm, ring, rung_nm)

    # taps and contacts
    for index, (left, bottom, right, top) in enumerate(pieces):
        canvas.box("Activ", left, bottom, right, top)
        canvas.box("Metal1", left, bottom, right, top)
        if index < 2:
            canvas.cuts("Cont", left + cont_active, bottom + cont_active, right - cont_active, top - cont_active,
                        cont, cont_space)
        elif index < 4:
            canvas.cuts("Cont", left + cont_active, bottom + cont_space, right - cont_active, top - cont_space,
                        cont, cont_space)
        else:
            canvas.cuts("Cont", left + cont_space, bottom + cont_active, right - cont_space, top - cont_active,
                        cont, cont_space)

    # implants and wells
    outer = (-ring, -ring, width_nm + ring, height_nm + ring)
    if kind == "p":
        implant = rule_nm(kit, "pSD_c1")
        for left, bottom, right, top in pieces:
            canvas.box("pSD", left - implant, bottom - implant, right + implant, top + implant)
            canvas.box("Substrate", left, bottom, right, top)
    else:
        well = rule_nm(kit, "NW_e")
        canvas.box("NWell", outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well)

    # port on the bottom side
    canvas.port(net, "Metal1", -ring, -ring, width_nm + ring, 0)
    spice = f".subckt {canvas.cell.name} {net}\n.ends {canvas.cell.name}\n"
    return canvas.primitive(spice)
