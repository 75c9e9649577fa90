# Serpentine rppd resistor

import math
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from gwatta import kit as kitdata
from gwatta.kit import KitError
from gwatta.layout.geometry import (Canvas, LayoutError, count, grid_nm, new_layout, number, on_grid,
                                    rule_nm)

MODEL_FILE = "libs.tech/ngspice/models/resistors_mod.lib"
LEFF = "(b+1)*l+(2/kappa*weff+ps)*b"
TAP_NM = 300


@dataclass(frozen=True)
class Figures:
    """The rppd model's figures at the typical corner, in ohm and um."""
    sheet: float
    kappa: float
    width_offset: float
    card_offset: float
    head: float

    def resistance(self, width, leg, legs, space):
        """Model value in ohm of `legs` legs of `leg` um, `width` wide, `space` apart."""
        bends = legs - 1
        weff = width + self.width_offset
        length = legs * leg + (2 / self.kappa * weff + space) * bends
        return self.sheet * length / (weff + self.card_offset) + 2 * self.head / width

    def leg(self, resistance, width, legs, space):
        """Leg length in um that gives `resistance` with `legs` legs."""
        bends = legs - 1
        weff = width + self.width_offset
        squares = (resistance - 2 * self.head / width) * (weff + self.card_offset) / self.sheet
        return (squares - (2 / self.kappa * weff + space) * bends) / legs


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


# model reader
def _statements(text, start, path):
    """key -> (raw value, line) of the .param and + lines from line index `start` to the next other line."""
    found = {}
    lines = text.splitlines()
    for index in range(start, len(lines)):
        body = lines[index].strip()
        if index > start and not body.startswith("+"):
            break
        body = re.sub(r"^(\.param|\+)", "", body, flags=re.I)
        body = re.sub(r"(;|\$).*$", "", body)
        for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", body):
            if key.lower() in found:
                raise KitError(f"{path}:{index + 1}: {key} is given twice")
            found[key.lower()] = (value, index + 1)
    return found


def _figure(found, key, path, where):
    if key not in found:
        raise KitError(f"{path}: {where} states no {key}")
    raw, line = found[key]
    try:
        value = float(raw)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise KitError(f"{path}:{line}: {key} of {where} is {raw!r}, not a positive number")
    return value


def _line_of(text, pattern, path, what):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if re.match(pattern, line, re.I):
            return index
    raise KitError(f"{path}: no {what}")


def read_figures(model_text, corner_text, section, model_path="model file", corner_path="corner file"):
    """Figures of the subcircuit rppd, its card res_rppd and rsh_rppd of the corner section."""
    # subcircuit parameters
    start = _line_of(model_text, r"^\s*\.subckt\s+rppd\s", model_path, ".subckt rppd")
    found = _statements(model_text, start + 1, model_path)
    where = ".subckt rppd"
    if "leff" not in found or found["leff"][0].replace(" ", "") != LEFF:
        raise KitError(f"{model_path}: {where} gives leff as {found.get('leff', ('nothing',))[0]!r}, not {LEFF}")
    weff = found.get("weff", ("nothing", None))
    offset = re.fullmatch(r"w\+(.+)", weff[0])
    if not offset:
        raise KitError(f"{model_path}:{weff[1]}: {where} gives weff as {weff[0]!r}, not w plus a number")
    found["weff_offset"] = (offset[1], weff[1])
    kappa = _figure(found, "kappa", model_path, where)
    width_offset = _figure(found, "weff_offset", model_path, where) * 1e6
    head = _figure(found, "rzspec", model_path, where) * 1e6

    # card parameters
    card = _line_of(model_text, r"^\s*\.model\s+res_rppd\s", model_path, ".model res_rppd")
    found = _statements(model_text, card + 1, model_path)
    if found.get("rsh", ("",))[0].lower() != "rsh_rppd":
        raise KitError(f"{model_path}: .model res_rppd takes rsh from {found.get('rsh', ('nothing',))[0]!r}, not rsh_rppd")
    # The r3_cmc card applies xw in um: ngspice matched the formula at w = 0.5 and 2 um only so.
    card_offset = _figure(found, "xw", model_path, ".model res_rppd")

    # sheet resistance of the corner
    start = _line_of(corner_text, rf"^\s*\.lib\s+{re.escape(section)}\s*$", corner_path, f".LIB {section}")
    found = {}
    for index, line in enumerate(corner_text.splitlines()[start + 1:], start + 2):
        if re.match(r"^\s*\.endl", line, re.I):
            break
        match = re.match(r"^\s*\.param\s+rsh_rppd\s*=\s*(\S+)", line, re.I)
        if match:
            found["rsh_rppd"] = (match[1], index)
    sheet = _figure(found, "rsh_rppd", corner_path, f".LIB {section}")
    return Figures(sheet, kappa, width_offset, card_offset, head)


def figures(kit=None):
    kit = kit or kitdata.default()
    corner_path, section = kit.corner_lib("res", "typ")
    model_path = kit.root / MODEL_FILE
    texts = []
    for path in (model_path, Path(corner_path)):
        try:
            texts.append(path.read_text(encoding="utf-8"))
        except (OSError, UnicodeDecodeError) as err:
            raise KitError(f"kit file unreadable: {path}: {err}") from None
    return read_figures(*texts, section, model_path, corner_path)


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
    model = model or figures(kit)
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
