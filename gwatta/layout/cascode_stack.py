# Cascode stack in its guard ring

from gwatta import kit as kitdata
from gwatta.layout import guard_ring, switch_array
from gwatta.layout.geometry import DBU, Canvas, LayoutError, count, grid_nm, new_layout, rule_nm, snap_down

CLEARANCE_NM = 700
MAX_ROWS = 20

# TopMetal2 needs a slit above 30 um, and wide lines want 5 um apart.
STRIPE_NM = 20000
STRIPE_GAP_NM = 5000


def split(fingers, rows, what):
    """Fingers per row, refused unless both counts are whole and the fingers split evenly."""
    count(f"{what}_fingers", fingers, 1, switch_array.MAX_FINGERS * MAX_ROWS)
    count(f"{what}_rows", rows, 1, MAX_ROWS)
    if fingers % rows:
        raise LayoutError(f"{what}_fingers = {fingers} do not split evenly into {what}_rows = {rows} rows")
    return fingers // rows


class Rows:
    """Switch arrays stacked bottom to top, right edges aligned, inside one p+ ring with a rung between rows."""

    def __init__(self, canvas, kit):
        self.canvas, self.kit = canvas, kit
        self.placed = []

    def add(self, array, group):
        self.placed.append((array, group))

    def build(self, ring_width=guard_ring.RING_UM, kind="p"):
        canvas, kit = self.canvas, self.kit
        ring = round(ring_width / DBU)
        width = max(array.cell.bbox().width() for array, _ in self.placed)
        self.offsets, rungs, y = [], [], 0
        for index, (array, group) in enumerate(self.placed):
            box = array.cell.bbox()
            if index:
                rungs.append(y + CLEARANCE_NM)
                y += 2 * CLEARANCE_NM + ring
            else:
                y += CLEARANCE_NM
            dx = CLEARANCE_NM + width - box.right
            dy = y - box.bottom
            canvas.place(array.cell, dx, dy)
            self.offsets.append((dx, dy))
            y += box.height()
        inner_width = width + 2 * CLEARANCE_NM
        inner_height = y + CLEARANCE_NM
        ring_cell = guard_ring.draw(inner_width * DBU, inner_height * DBU, kind, ring_width,
                                    [r * DBU for r in rungs], name=f"{canvas.cell.name}_ring", kit=kit,
                                    layout=canvas.layout, labels=False)
        canvas.place(ring_cell.cell)
        return ring_cell

    def port_box(self, index, name):
        array, _ = self.placed[index]
        dx, dy = self.offsets[index]
        left, bottom, right, top = array.ports[name].box
        return left + dx, bottom + dy, right + dx, top + dy

    def join_gates(self, indices, label):
        """Metal2 bar over the left side of each row's gate ring, with Via1 where it lands."""
        kit, canvas = self.kit, self.canvas
        via, via_space, via_end = rule_nm(kit, "V1_a"), rule_nm(kit, "V1_b"), rule_nm(kit, "V1_c1")
        rings = []
        for i in indices:
            array, _ = self.placed[i]
            dx, dy = self.offsets[i]
            left, bottom, right, top = array.ports["g"].box
            rings.append((left + dx, bottom + dy, top + dy, array.cell.bbox(canvas.index("Metal1")).top + dy))
        left, width = rings[0][0], switch_array.GATE_RING_NM
        if len(rings) > 1:
            canvas.box("Metal2", left, rings[0][1], left + width, rings[-1][3])
            for ring_left, bottom, _, top in rings:
                canvas.cuts("Via1", ring_left, bottom + via_end, ring_left + width, top - via_end, via, via_space)
        array, _ = self.placed[indices[-1]]
        dx, dy = self.offsets[indices[-1]]
        left, bottom, right, top = array.ports["g"].box
        canvas.port(label, "Metal1", left + dx, bottom + dy, right + dx, top + dy)


def draw(lv_fingers=100, hv_fingers=200, width=10.0, lv_length=None, hv_length=None, lv_rows=1, hv_rows=2,
         spine=switch_array.SPINE_UM, name="cascode_stack", kit=None, layout=None):
    """sg13_lv_nmos common-source rows between sg13_hv_nmos common-gate rows, sharing the node x.

    The lv rows sit in the middle so that x runs at most half the stack. Sources rise to a
    TopMetal1 plate over the lv rows, drains to TopMetal1 plates over the hv rows joined on
    TopMetal2, and x stays on Metal3 and Metal4 spines at both sides of every row.
    """
    kit = kit or kitdata.default()
    layout = layout or new_layout()
    lv_length = lv_length if lv_length is not None else kit.rule("Gat_a1")
    hv_length = hv_length if hv_length is not None else kit.rule("Gat_a3")
    lv_row = split(lv_fingers, lv_rows, "lv")
    hv_row = split(hv_fingers, hv_rows, "hv")
    switch_array.check_sizes("sg13_lv_nmos", lv_row, width, lv_length, kit,
                             {"fingers": "lv_fingers per row", "length": "lv_length"})
    switch_array.check_sizes("sg13_hv_nmos", hv_row, width, hv_length, kit,
                             {"fingers": "hv_fingers per row", "length": "hv_length"})
    canvas = Canvas(layout, name, kit)

    # rows
    lv = switch_array.draw("sg13_lv_nmos", lv_row, width, lv_length, name=f"{name}_lv", kit=kit, layout=layout,
                           labels=False, spine=spine, plate="s")
    hv = switch_array.draw("sg13_hv_nmos", hv_row, width, hv_length, name=f"{name}_hv", kit=kit, layout=layout,
                           labels=False, spine=spine, plate="d")
    top_via, top_space, top_enclosure = rule_nm(kit, "TV2_a"), rule_nm(kit, "TV2_b"), rule_nm(kit, "TV2_c")
    left, bottom, right, top = hv.ports["d"].box
    if top - bottom < top_via + 2 * top_enclosure:
        raise LayoutError(f"width = {width:g} um gives hv drain plates {(top - bottom) * DBU:g} um high, under the "
                          f"{(top_via + 2 * top_enclosure) * DBU:g} um that a TopVia2 needs")
    below = hv_rows // 2
    order = [hv] * below + [lv] * lv_rows + [hv] * (hv_rows - below)
    rows = Rows(canvas, kit)
    for array in order:
        rows.add(array, "lv" if array is lv else "hv")
    ring = rows.build()
    lv_index = [i for i, array in enumerate(order) if array is lv]
    hv_index = [i for i, array in enumerate(order) if array is hv]
    groups = [[i for i in hv_index if i < lv_index[0]], [i for i in hv_index if i > lv_index[-1]]]
    groups = [group for group in groups if group]

    # x on both sides
    x_net = {"lv": "d", "hv": "s"}
    x_port = None
    for side in ("", "_left"):
        boxes = [rows.port_box(i, x_net[rows.placed[i][1]] + side) for i in range(len(order))]
        left = min(box[0] for box in boxes)
        right = max(box[2] for box in boxes)
        column = (left, left + (boxes[0][2] - boxes[0][0])) if side else (right - (boxes[0][2] - boxes[0][0]), right)
        for metal in switch_array.BAR_METALS:
            canvas.box(metal, column[0], boxes[0][1], column[1], boxes[-1][3])
            for box in boxes:
                canvas.box(metal, min(box[0], column[0]), box[1], max(box[2], column[1]), box[3])
        if not side:
            x_port = (column[0], boxes[lv_index[0]][1], column[1], boxes[lv_index[0]][3])
    canvas.port("x", "Metal3", *x_port)

    # source plate
    plates = [rows.port_box(i, "s") for i in lv_index]
    source = (min(b[0] for b in plates), plates[0][1], max(b[2] for b in plates), plates[-1][3])
    canvas.box("TopMetal1", *source)
    canvas.port("s", "TopMetal1", *source)

    # drain plates joined by TopMetal2 stripes
    drains = []
    for group in groups:
        plates = [rows.port_box(i, "d") for i in group]
        box = (min(b[0] for b in plates), plates[0][1], max(b[2] for b in plates), plates[-1][3])
        canvas.box("TopMetal1", *box)
        drains.append(box)
    left, right = min(b[0] for b in drains), max(b[2] for b in drains)
    count = -(-(right - left + STRIPE_GAP_NM) // (STRIPE_NM + STRIPE_GAP_NM))
    stripe = snap_down((right - left - (count - 1) * STRIPE_GAP_NM) // count, grid_nm(kit))
    for k in range(count):
        x0 = left + k * (stripe + STRIPE_GAP_NM)
        canvas.box("TopMetal2", x0, drains[0][1], x0 + stripe, drains[-1][3])
        for box in drains:
            canvas.cuts("TopVia2", max(x0, box[0]) + top_enclosure, box[1] + top_enclosure,
                        min(x0 + stripe, box[2]) - top_enclosure, box[3] - top_enclosure, top_via, top_space)
    canvas.port("d", "TopMetal2", left, drains[0][1], left + stripe, drains[-1][3])

    # gates and ring
    rows.join_gates(lv_index, "g_cs")
    rows.join_gates(hv_index, "g_cg")
    canvas.port("vss", "Metal1", *ring.ports["vss"].box)

    spice = (f".subckt {name} d g_cg x g_cs s vss\n"
             f"XM1 x g_cs s vss sg13_lv_nmos w={lv_fingers * width:g}u l={lv_length:g}u ng={lv_fingers}\n"
             f"XM2 d g_cg x vss sg13_hv_nmos w={hv_fingers * width:g}u l={hv_length:g}u ng={hv_fingers}\n"
             f".ends {name}\n")
    return canvas.primitive(spice)


def ringed_array(model="sg13_lv_nmos", fingers=4, width=2.0, length=None, name=None, kit=None, layout=None):
    """One switch array alone in a guard ring, its body on the ring: p+ to vss for nmos, n+ to vdd for pmos."""
    kit = kit or kitdata.default()
    layout = layout or new_layout()
    array = switch_array.draw(model, fingers, width, length, name=f"{name}_array" if name else None, kit=kit,
                              layout=layout, labels=False)
    canvas = Canvas(layout, name or f"{array.cell.name}_ringed", kit)
    rows = Rows(canvas, kit)
    rows.add(array, "only")
    kind = "n" if switch_array.device(model).pmos else "p"
    ring = rows.build(kind=kind)
    body = "vdd" if kind == "n" else "vss"
    for port in ("d", "g", "s"):
        canvas.port(port, array.ports[port].layer, *rows.port_box(0, port))
    canvas.port(body, "Metal1", *ring.ports[body].box)
    device = array.spice.splitlines()[1].split(None, 1)[1].replace(" b ", f" {body} ", 1)
    spice = f".subckt {canvas.cell.name} d g s {body}\nXM1 {device}\n.ends {canvas.cell.name}\n"
    return canvas.primitive(spice)
