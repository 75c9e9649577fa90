# Via strap

import math
import re
from dataclasses import dataclass

import klayout.db as db

from gwatta import kit as kitdata
from gwatta.kit import KitError
from gwatta.layout.geometry import DBU, Canvas, LayoutError, grid_nm, new_layout, number, on_grid, rule_nm, snap_down

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
MIN_WIDTH = {"Metal1": "M1_a", "Metal2": "Mn_a", "Metal3": "Mn_a", "Metal4": "Mn_a", "Metal5": "Mn_a",
             "TopMetal1": "TM1_a", "TopMetal2": "TM2_a"}
MIN_AREA = {"Metal1": "M1_d", "Metal2": "Mn_d", "Metal3": "Mn_d", "Metal4": "Mn_d", "Metal5": "Mn_d"}
SLIT_RULE = "Slt_c"


@dataclass(frozen=True)
class Cut:
    name: str
    below: str
    above: str
    prefix: str
    below_enclosure: str
    above_enclosure: str
    array: bool


# The lower metal's endcap enclosure (c1) holds on every side, so no side of an array needs to
# be an end. The rule file has no Mn_c1 for the upper metal, and the shared landing gives it the
# same enclosure, which the Layout Rules set equal to Mn.c1.
CUTS = (
    Cut("Via1", "Metal1", "Metal2", "V1", "V1_c1", "Mn_c", True),
    Cut("Via2", "Metal2", "Metal3", "Vn", "Vn_c1", "Mn_c", True),
    Cut("Via3", "Metal3", "Metal4", "Vn", "Vn_c1", "Mn_c", True),
    Cut("Via4", "Metal4", "Metal5", "Vn", "Vn_c1", "Mn_c", True),
    Cut("TopVia1", "Metal5", "TopMetal1", "TV1", "TV1_c", "TV1_d", False),
    Cut("TopVia2", "TopMetal1", "TopMetal2", "TV2", "TV2_c", "TV2_d", False),
)
VIAS = {cut.name: cut for cut in CUTS}


def metal(name, what="layer"):
    if name not in METALS:
        raise LayoutError(f"{what} = {name!r}; it must be one of {', '.join(METALS)}")
    return name


def positive(name, value, unit):
    value = number(name, value, unit=unit)
    if value <= 0:
        raise LayoutError(f"{name} = {value:g} {unit}; it must be above 0 {unit}")
    return value


def limit_of(kit, layer, unit):
    """The kit's current limit of ``layer``, refused unless its figures are positive numbers in ``unit``."""
    limit = kit.current_limit(layer)

    def good(value):
        return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0

    source = getattr(limit, "source", "no source")
    if getattr(limit, "unit", None) != unit or not good(getattr(limit, "value", None)):
        raise KitError(f"{layer}: the kit's current limit reads {getattr(limit, 'value', None)!r} "
                       f"{getattr(limit, 'unit', None)!r} ({source}); a positive number in {unit} is needed")
    narrow = getattr(limit, "narrow_width", None)
    if narrow is not None:
        if not (good(getattr(limit, "narrow_ma", None)) and len(narrow) == 2 and all(good(w) for w in narrow)
                and narrow[0] < narrow[1]):
            raise KitError(f"{layer}: the kit's narrow-line limit reads {getattr(limit, 'narrow_ma', None)!r} mA "
                           f"for widths {narrow!r} um ({source}); a positive current and a width range are needed")
    return limit


def width_nm(layer, current_ma, kit):
    limit = limit_of(kit, layer, "mA/um")
    step = grid_nm(kit)
    minimum = rule_nm(kit, MIN_WIDTH[layer])

    # round the wide-line width up to the grid
    wide = math.ceil(current_ma / limit.value / DBU / step - 1e-9) * step
    choices = []
    if limit.narrow_width is not None:
        low, high = (round(w / DBU) for w in limit.narrow_width)
        if current_ma <= limit.narrow_ma * (1 + 1e-12):
            narrow = max(minimum, -(-low // step) * step)
            if narrow <= high:
                choices.append(narrow)
        # The wide-line figure holds only above the narrow range.
        wide = max(wide, snap_down(high, step) + step)
    choices.append(max(wide, minimum))
    return min(choices)


def width_for(layer, current_ma, kit=None):
    """Narrowest width in um, on the grid, at which metal ``layer`` carries ``current_ma`` mA.

    The limit is the SG13G2 Process Specification's (section 2.15), with the narrow-line current
    where the table gives one, and the width is never under the layer's minimum width rule.
    """
    kit = kit or kitdata.default()
    metal(layer)
    current = positive("current", current_ma, "mA")
    return width_nm(layer, current, kit) * DBU


def cuts_for(via, current_ma, kit=None):
    """Number of ``via`` cuts that carry ``current_ma`` mA at the per-cut limit of section 2.15."""
    kit = kit or kitdata.default()
    if via not in VIAS:
        raise LayoutError(f"via = {via!r}; it must be one of {', '.join(VIAS)}")
    current = positive("current", current_ma, "mA")
    limit = limit_of(kit, via, "mA/cut")
    return max(1, math.ceil(current / limit.value - 1e-9))


@dataclass(frozen=True)
class Array:
    cut: Cut
    count: int
    size: int
    space: int
    enclosure: int
    rows: int
    columns: int

    @property
    def side(self):
        """Edge of the square landing that holds the array within its enclosure, in nm."""
        span = max(self.rows, self.columns)
        return span * self.size + (span - 1) * self.space + 2 * self.enclosure


def array(cut, count, kit):
    """Near-square array of ``count`` cuts, with the wider array space when it is over the rule's rows and columns."""
    size, space = rule_nm(kit, f"{cut.prefix}_a"), rule_nm(kit, f"{cut.prefix}_b")
    enclosure = max(rule_nm(kit, cut.below_enclosure), rule_nm(kit, cut.above_enclosure))
    rows = math.isqrt(count - 1) + 1
    columns = -(-count // rows)
    if cut.array:
        limit = round(kit.rule(f"{cut.prefix}_b1_nr"))
        if rows > limit and columns > limit:
            space = rule_nm(kit, f"{cut.prefix}_b1")
    return Array(cut, count, size, space, enclosure, rows, columns)


@dataclass(frozen=True)
class Plan:
    metals: tuple
    widths: dict
    arrays: tuple
    landing: int


def plan(bottom, top, current_ma, max_width_nm, kit, room_name="max_width"):
    """Widths of every metal and cut arrays of every via of the stack, and the landing's edge, in nm."""
    metals = METALS[METALS.index(bottom):METALS.index(top) + 1]
    room = f"{max_width_nm * DBU:g} um ({room_name})"

    # widths of the metals
    widths = {}
    for layer in metals:
        widths[layer] = width_nm(layer, current_ma, kit)
        if widths[layer] > max_width_nm:
            limit = kit.current_limit(layer)
            raise LayoutError(f"{layer} needs {widths[layer] * DBU:g} um for {current_ma:g} mA "
                              f"({limit.value:g} {limit.unit}, {limit.source}); the strap has room for {room}")

    # cut arrays
    arrays = []
    for cut in CUTS[METALS.index(bottom):METALS.index(top)]:
        count = cuts_for(cut.name, current_ma, kit)
        arrays.append(array(cut, count, kit))
        if arrays[-1].side > max_width_nm:
            raise LayoutError(f"{cut.name} needs {count} cuts for {current_ma:g} mA, which take a "
                              f"{arrays[-1].side * DBU:g} um landing; the strap has room for {room}")

    # square landing, large enough for the widest metal and the area rules
    landing = max([*widths.values(), *(a.side for a in arrays)])
    for layer in metals:
        if layer in MIN_AREA:
            area = kit.rule(MIN_AREA[layer]) / DBU / DBU
            landing = max(landing, math.ceil(math.sqrt(area)))
    step = grid_nm(kit)
    landing = -(-landing // step) * step
    return Plan(metals, widths, tuple(arrays), landing)


def draw(bottom, top, current, length, max_width=None, net=None, name=None, kit=None, layout=None, labels=True):
    """Strap from metal ``bottom`` up to metal ``top``, sized to carry ``current`` mA.

    A run ``length`` um long on ``bottom`` ends in a square via landing where every metal and
    cut layer between the two is stacked, and a run of the same length on ``top`` leaves the
    landing on the far side. Port a is the free end of the lower run and b that of the upper.
    No metal may be wider than ``max_width`` um, which is at most the width above which a
    metal needs a slit (Slt.c). With ``net`` given, both ends are labelled with that one net
    and the subcircuit has that single port, because sign-off refuses a cell whose two ports
    are one net. The port records keep the names a and b either way.
    """
    kit = kit or kitdata.default()
    metal(bottom, "bottom")
    metal(top, "top")
    if METALS.index(bottom) >= METALS.index(top):
        raise LayoutError(f"bottom = {bottom!r} is not below top = {top!r}; the bottom metal must be the lower one")
    current = positive("current", current, "mA")
    positive("length", length, "um")
    length_nm = on_grid("length", length, kit)
    slit = kit.rule(SLIT_RULE)
    room_name = "max_width"
    if max_width is None:
        max_width, room_name = slit, "Slt.c, the widest metal without a slit"
    positive("max_width", max_width, "um")
    max_width_nm = on_grid("max_width", max_width, kit, high=slit)
    if net is not None and (not isinstance(net, str) or not re.fullmatch(r"[A-Za-z_]\w*", net)):
        raise LayoutError(f"net = {net!r}; it must be a plain net name such as 'a'")
    sizes = plan(bottom, top, current, max_width_nm, kit, room_name)
    step = grid_nm(kit)

    name = name or f"via_strap_{bottom}_{top}"
    layout = layout or new_layout()
    canvas = Canvas(layout, name, kit, labels)
    landing = sizes.landing
    left, right = length_nm, length_nm + landing
    end = right + length_nm

    # landing stack
    for layer in sizes.metals:
        canvas.box(layer, left, 0, right, landing)
    for placed in sizes.arrays:
        pitch = placed.size + placed.space
        width = placed.columns * pitch - placed.space
        height = placed.rows * pitch - placed.space
        x0 = left + snap_down((landing - width) // 2, step)
        y0 = snap_down((landing - height) // 2, step)
        for index in range(placed.count):
            x = x0 + (index % placed.columns) * pitch
            y = y0 + (index // placed.columns) * pitch
            canvas.box(placed.cut.name, x, y, x + placed.size, y + placed.size)

    # runs on the bottom and top metals
    runs = {}
    for layer, start, stop in ((bottom, 0, left), (top, right, end)):
        width = sizes.widths[layer]
        low = snap_down((landing - width) // 2, step)
        canvas.box(layer, start, low, stop, low + width)
        runs[layer] = (low, low + width)

    # ports at the free ends
    low, high = runs[bottom]
    ends = {"a": (bottom, 0, low, min(length_nm, high - low), high)}
    low, high = runs[top]
    ends["b"] = (top, end - min(length_nm, high - low), low, end, high)
    for port, (layer, *box) in ends.items():
        canvas.port(port, layer, *box, label=net is None)
        if net is not None and labels:
            canvas.box(layer, *box, purpose="pin")
            middle = db.Trans((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
            canvas.cell.shapes(canvas.index(layer, "text")).insert(db.Text(net, middle))

    spice = f".subckt {name} {net or 'a b'}\n.ends {name}\n"
    return canvas.primitive(spice)
