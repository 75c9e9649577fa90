# Serpentine rppd resistor

import math
from dataclasses import dataclass

import klayout.db as db

from gwatta import kit as kitdata
from gwatta.layout.geometry import (Canvas, LayoutError, count, grid_nm, new_layout, number, on_grid,
                                    rule_nm)

TAP_NM = 300


@dataclass(frozen=True)
class Serpentine:
    width: float
    legs: int
    leg: float
    space: float
    value: float

    @property
    def bends(self):
        return self.legs - 1


# sizing
def leg_space(kit, legs):
    """Space between legs in nm. From three legs on, a bend's SalBlock passes beside a head."""
    if legs < 3:
        return rule_nm(kit, "Gat_b")
    return rule_nm(kit, "Sal_c") + rule_nm(kit, "Sal_d")


def outline(kit, width_nm, leg_nm, legs):
    """Width and height of the poly in nm."""
    head = rule_nm(kit, "Rppd_c") + rule_nm(kit, "Cnt_a") + rule_nm(kit, "Cnt_d")
    space = leg_space(kit, legs)
    bends = legs - 1
    below = max(head, width_nm if bends > 1 else 0)
    above = max(head if legs % 2 else 0, width_nm if bends else 0)
    return legs * width_nm + bends * space, leg_nm + below + above


def plan(resistance, width, legs=None, max_leg=None, kit=None, model=None):
    """Leg count and leg length for `resistance` ohm, `width` um wide.

    With `legs` given, that many legs are drawn. With `max_leg`, the fewest legs that keep
    each leg at or under it. With neither, the leg count whose outline is closest to square.
    """
    kit = kit or kitdata.default()
    model = model or kit.rppd_figures()
    resistance = number("resistance", resistance, unit="ohm")
    if resistance <= 0:
        raise LayoutError(f"resistance = {resistance:g} ohm; it must be positive")
    width_nm = on_grid("width", width, kit, low=kit.rule("Rppd_a"))
    width = width_nm / 1000
    step = grid_nm(kit)
    shortest = rule_nm(kit, "Rppd_e")
    if legs is not None and max_leg is not None:
        raise LayoutError("give legs or max_leg, not both")

    def leg_nm(drawn):
        exact = model.leg(resistance, width, drawn, leg_space(kit, drawn) / 1000)
        return round(exact * 1000 / step) * step

    least = model.resistance(width, shortest / 1000, 1, 0)
    if leg_nm(1) < shortest:
        raise LayoutError(f"resistance = {resistance:g} ohm; it must be at least {least:.1f} ohm, "
                          f"one {shortest / 1000:g} um leg {width:g} um wide with its heads")

    if legs is not None:
        legs = count("legs", legs)
        if leg_nm(legs) < shortest:
            raise LayoutError(f"legs = {legs}; {resistance:g} ohm in {legs} legs leaves legs under "
                              f"{shortest / 1000:g} um (Rppd.e), so it must be fewer")
    elif max_leg is not None:
        longest = on_grid("max_leg", max_leg, kit, low=shortest / 1000)
        legs = 1
        while leg_nm(legs) > longest:
            legs += 1
            if leg_nm(legs) < shortest:
                raise LayoutError(f"max_leg = {max_leg:g} um; no leg count fits {resistance:g} ohm "
                                  f"between {shortest / 1000:g} um and it")
    else:
        choices = []
        legs = 1
        while leg_nm(legs) >= shortest:
            across, up = outline(kit, width_nm, leg_nm(legs), legs)
            choices.append((abs(math.log(up / across)), legs))
            if up < across:
                break
            legs += 1
        legs = min(choices)[1]

    leg = leg_nm(legs) / 1000
    space = leg_space(kit, legs) / 1000
    return Serpentine(width, legs, leg, space, model.resistance(width, leg, legs, space))


# drawing
def draw(resistance, width, legs=None, max_leg=None, name=None, kit=None, layout=None, labels=True):
    """Legs side by side, joined by bends at alternate ends, with a contacted head at each free end.

    The body carries GatPoly, PolyRes, SalBlock, pSD and EXTBlock. A p+ substrate strip on
    the left ties the resistor's third terminal to vss.
    """
    kit = kit or kitdata.default()
    serpentine = plan(resistance, width, legs, max_leg, kit)
    width_nm = round(serpentine.width * 1000)
    leg_nm = round(serpentine.leg * 1000)
    space = round(serpentine.space * 1000)
    legs, bends = serpentine.legs, serpentine.bends
    layout = layout or new_layout()
    name = name or f"rppd_{width_nm}n_{legs}x{leg_nm}n"
    canvas = Canvas(layout, name, kit, labels)

    # rules
    cont, cont_space, cont_poly = rule_nm(kit, "Cnt_a"), rule_nm(kit, "Cnt_b"), rule_nm(kit, "Cnt_d")
    metal_end = rule_nm(kit, "M1_c1")
    salblock_cont = rule_nm(kit, "Rppd_c")
    salblock_over = rule_nm(kit, "Sal_c")
    implant = max(rule_nm(kit, "Rppd_b"), rule_nm(kit, "Rppd_d"))
    head = salblock_cont + cont + cont_poly

    # legs and bends
    pitch = width_nm + space
    body = db.Region()
    for index in range(legs):
        left = index * pitch
        body.insert(db.Box(left, 0, left + width_nm, leg_nm))
    for index in range(bends):
        left = index * pitch
        if index % 2 == 0:
            body.insert(db.Box(left, leg_nm, left + 2 * width_nm + space, leg_nm + width_nm))
        else:
            body.insert(db.Box(left, -width_nm, left + 2 * width_nm + space, 0))
    body.merge()

    # heads at the free ends
    last = (legs - 1) * pitch
    ends = [(0, -1), (last, 1 if legs % 2 else -1)]
    heads = []
    for left, side in ends:
        edge = 0 if side < 0 else leg_nm
        near, far = edge, edge + side * head
        heads.append((left, min(near, far), left + width_nm, max(near, far), side, edge))

    # poly, marker and salicide block
    poly = body + db.Region([db.Box(*box[:4]) for box in heads])
    poly.merge()
    for polygon in poly.each():
        canvas.cell.shapes(canvas.index("GatPoly")).insert(polygon)
    for polygon in body.each():
        canvas.cell.shapes(canvas.index("PolyRes")).insert(polygon)
    salblock = body.sized(salblock_over)
    for left, bottom, right, top, side, edge in heads:
        reach = 2 * salblock_over + width_nm
        if side < 0:
            salblock -= db.Region(db.Box(left - salblock_over, edge - reach, right + salblock_over, edge))
        else:
            salblock -= db.Region(db.Box(left - salblock_over, edge, right + salblock_over, edge + reach))
    for polygon in salblock.merged().each():
        canvas.cell.shapes(canvas.index("SalBlock")).insert(polygon)
    frame = poly.bbox().enlarged(implant, implant)
    canvas.box("pSD", frame.left, frame.bottom, frame.right, frame.top)
    canvas.box("EXTBlock", frame.left, frame.bottom, frame.right, frame.top)

    # contacts and terminals
    for (left, bottom, right, top, side, edge), port in zip(heads, ("plus", "minus")):
        row = edge + side * salblock_cont
        low, high = sorted((row, row + side * cont))
        canvas.cuts("Cont", left + cont_poly, low, right - cont_poly, high, cont, cont_space)
        pad = (left + cont_poly - metal_end, low - metal_end, right - cont_poly + metal_end, high + metal_end)
        canvas.box("Metal1", *pad)
        canvas.port(port, "Metal1", *pad)

    # substrate tie
    gap = rule_nm(kit, "EXTB_c")
    tap_implant = rule_nm(kit, "pSD_c1")
    right = frame.left - gap - tap_implant
    left = right - TAP_NM
    bottom, top = frame.bottom + tap_implant, frame.top - tap_implant
    inset = rule_nm(kit, "Cnt_c")
    canvas.box("Activ", left, bottom, right, top)
    canvas.box("pSD", left - tap_implant, bottom - tap_implant, right + tap_implant, top + tap_implant)
    canvas.cuts("Cont", left + inset, bottom + inset, right - inset, top - inset, cont, cont_space)
    canvas.box("Metal1", left, bottom, right, top)
    canvas.port("vss", "Metal1", left, bottom, right, top)

    # subcircuit
    sizes = f"w={width_nm / 1000:g}u l={leg_nm / 1000:g}u b={bends}"
    if bends:
        sizes += f" ps={space / 1000:g}u"
    spice = (f".subckt {name} plus minus vss\n"
             f"* {legs} legs of {leg_nm / 1000:g} um, {serpentine.value:.1f} ohm by the model at tt\n"
             f"XR1 plus minus vss rppd {sizes}\n"
             f".ends {name}\n")
    return canvas.primitive(spice)
