# Layout geometry helpers

import math
from dataclasses import dataclass, field

import klayout.db as db

from gwatta import kit as kitdata

DBU = 0.001


class LayoutError(ValueError):
    pass


@dataclass
class Port:
    name: str
    layer: str
    x: float
    y: float
    box: tuple[int, int, int, int]


@dataclass
class Primitive:
    cell: db.Cell
    spice: str
    ports: dict[str, Port] = field(default_factory=dict)
    layout: db.Layout = None


def grid_nm(kit):
    return round(kit.grid / DBU)


def to_nm(value_um):
    return round(value_um / DBU)


def number(name, value, low=None, high=None, unit="um"):
    """value as a float, refused unless it is a finite real number within [low, high]."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LayoutError(f"{name} = {value!r}; it must be a number in {unit}")
    if not math.isfinite(value):
        raise LayoutError(f"{name} = {value!r}; it must be a finite number in {unit}")
    if low is not None and value < low - 1e-9:
        raise LayoutError(f"{name} = {value:.10g} {unit}; it must be at least {low:.10g} {unit}")
    if high is not None and value > high + 1e-9:
        raise LayoutError(f"{name} = {value:.10g} {unit}; it must be at most {high:.10g} {unit}")
    return float(value)


def count(name, value, low=1, high=None):
    """value as an int, refused unless it is a whole number within [low, high]."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise LayoutError(f"{name} = {value!r}; it must be a whole number of at least {low}")
    if value < low:
        raise LayoutError(f"{name} = {value}; it must be at least {low}")
    if high is not None and value > high:
        raise LayoutError(f"{name} = {value}; it must be at most {high}")
    return value


def on_grid(name, value_um, kit, low=None, high=None):
    """Size in µm as nm, refused unless it is a finite number within [low, high] on the manufacturing grid."""
    value_um = number(name, value_um, low, high)
    nm = value_um / DBU
    step = grid_nm(kit)
    if abs(nm - round(nm)) > 1e-6 or round(nm) % step:
        raise LayoutError(f"{name} = {value_um} um is off the {kit.grid} um grid")
    return round(nm)


def rule_nm(kit, name):
    return to_nm(kit.rule(name))


def snap_down(nm, step):
    return (nm // step) * step


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


class Canvas:
    """A cell with the kit's layers by name, drawn in nm."""

    def __init__(self, layout, name, kit=None, labels=True):
        self.kit = kit or kitdata.default()
        self.labels = labels
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.ports = {}

    def index(self, name, purpose="drawing"):
        number, datatype = self.kit.layer(name, purpose)
        return self.layout.layer(number, datatype)

    def box(self, name, left, bottom, right, top, purpose="drawing"):
        if right <= left or top <= bottom:
            raise LayoutError(f"empty {name} box ({left}, {bottom}, {right}, {top}) nm")
        box = db.Box(left, bottom, right, top)
        self.cell.shapes(self.index(name, purpose)).insert(box)
        return box

    def cuts(self, name, left, bottom, right, top, size, space):
        """Centred array of square cuts that fits in the box; returns the count."""
        columns = (right - left + space) // (size + space)
        rows = (top - bottom + space) // (size + space)
        if columns < 1 or rows < 1:
            raise LayoutError(f"no {name} cut fits in ({left}, {bottom}, {right}, {top}) nm")
        step = grid_nm(self.kit)
        x0 = left + snap_down((right - left - columns * size - (columns - 1) * space) // 2, step)
        y0 = bottom + snap_down((top - bottom - rows * size - (rows - 1) * space) // 2, step)
        shapes = self.cell.shapes(self.index(name))
        for i in range(columns):
            for j in range(rows):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                shapes.insert(db.Box(x, y, x + size, y + size))
        return columns * rows

    def port(self, name, metal, left, bottom, right, top, label=True):
        """Pin shape and label on a metal; a cell drawn for a parent, or label False, only records where it is."""
        x, y = (left + right) // 2, (bottom + top) // 2
        if self.labels and label:
            self.box(metal, left, bottom, right, top, purpose="pin")
            self.cell.shapes(self.index(metal, "text")).insert(db.Text(name, db.Trans(x, y)))
        self.ports[name] = Port(name, metal, x * DBU, y * DBU, (left, bottom, right, top))

    def place(self, child, dx=0, dy=0):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(dx, dy)))

    def primitive(self, spice):
        # Hold the layout too, because a cell dies with a layout that nothing else holds.
        return Primitive(self.cell, spice, self.ports, self.layout)
