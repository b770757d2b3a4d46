# ----------------------------------------------------------------------------
# route.py    own placement and routing helpers
# ----------------------------------------------------------------------------

import math

import klayout.db as kdb

from furl import kit

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 4)


def layer_index(layout, name):
    number, datatype = kit.layer(name)
    return layout.layer(number, datatype)


# ============================================================================
# Shapes
# ============================================================================

def box(cell, name, x1, y1, x2, y2):
    layout = cell.layout()
    shape = kdb.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    if shape.width() <= 0 or shape.height() <= 0:
        raise ValueError(f"empty box on {name}: {x1}, {y1}, {x2}, {y2}")
    cell.shapes(layer_index(layout, name)).insert(shape)
    return shape


def ring(cell, name, outer, width):
    """A closed rectangular ring of the given width inside outer (a DBox)."""
    inner = outer.enlarged(-width, -width)
    if inner.width() <= 0 or inner.height() <= 0:
        raise ValueError(f"ring on {name} of width {width} does not fit {outer}")
    region = kdb.Region(outer.to_itype(cell.layout().dbu)) - kdb.Region(inner.to_itype(cell.layout().dbu))
    cell.shapes(layer_index(cell.layout(), name)).insert(region)
    return inner


def wire(cell, metal, points, width):
    """A Manhattan path of the given width; ends extend by half the width."""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"wire on {metal} is not Manhattan: {(xa, ya)} to {(xb, yb)}")
        half = width / 2
        box(cell, f"{metal}.drawing", min(xa, xb) - half, min(ya, yb) - half,
            max(xa, xb) + half, max(ya, yb) + half)


# ============================================================================
# Contacts and vias
# ============================================================================

def cut_array(cell, cut, area, size, space, enclosure):
    """Cuts of the given size centred in area, kept enclosure inside its edges."""
    columns = int((area.width() - 2 * enclosure + space) // (size + space) + 1e-9)
    rows = int((area.height() - 2 * enclosure + space) // (size + space) + 1e-9)
    if columns < 1 or rows < 1:
        raise ValueError(f"no {cut} cut fits {area}")
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    x0 = snap(area.left + (area.width() - span_x) / 2)
    y0 = snap(area.bottom + (area.height() - span_y) / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * (size + space)
            y = y0 + row * (size + space)
            box(cell, f"{cut}.drawing", x, y, x + size, y + size)
    return columns * rows


def contacts(cell, area):
    """Contacts to Metal1 over area, which already carries Activ or GatPoly."""
    size = kit.rule("Cnt_a")
    space = kit.rule("Cnt_b1")
    return cut_array(cell, "Cont", area, size, space, kit.rule("Cnt_c"))


def via_stack(cell, x, y, bottom, top, columns=1, rows=1):
    """Vias from bottom metal to top metal centred at (x, y), with square landing pads."""
    start, stop = METALS.index(bottom), METALS.index(top)
    if stop <= start:
        raise ValueError(f"via stack from {bottom} to {top}")
    size = kit.rule("V1_a")
    space = kit.rule("V1_b")
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    x0, y0 = snap(x - width / 2), snap(y - height / 2)
    for level in range(start, stop):
        cut = VIAS[METALS[level]]
        for column in range(columns):
            for row in range(rows):
                cx = x0 + column * (size + space)
                cy = y0 + row * (size + space)
                box(cell, f"{cut}.drawing", cx, cy, cx + size, cy + size)
    pads = []
    for metal in METALS[start:stop + 1]:
        half_x, half_y = pad_size(metal, width, height)
        pads.append(box(cell, f"{metal}.drawing", x - half_x, y - half_y, x + half_x, y + half_y))
    return pads


def pad_size(metal, width, height):
    """Half sizes of a via landing pad: end enclosure on every side, minimum area kept."""
    enclosure = kit.rule("V1_c1") if metal == "Metal1" else kit.rule("Vn_c1")
    area = kit.rule("M1_d") if metal == "Metal1" else kit.rule("Mn_d")
    side_x = width + 2 * enclosure
    side_y = height + 2 * enclosure
    if side_x * side_y < area:
        side_y = snap_up(area / side_x + 0.01)
    return snap_up(side_x / 2), snap_up(side_y / 2)


def strip_via(cell, x, y):
    """Via1 on a vertical Metal1 strip of a transistor, narrow across the strip."""
    size = kit.rule("V1_a")
    half_width = snap_up(size / 2 + kit.rule("V1_c"))
    half_height = snap_up(max(size / 2 + kit.rule("V1_c1"), kit.rule("M1_d") / (4 * half_width) + 0.005))
    box(cell, "Via1.drawing", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    box(cell, "Metal1.drawing", x - half_width, y - half_height, x + half_width, y + half_height)
    return box(cell, "Metal2.drawing", x - half_width, y - half_height, x + half_width, y + half_height)


def cut(cell, x, y, bottom):
    """A lone via cut from bottom metal to the next, for wires that already enclose it."""
    size = kit.rule("V1_a") if bottom == "Metal1" else kit.rule("Vn_a")
    return box(cell, f"{VIAS[bottom]}.drawing", x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cut_reach():
    """Metal from a lone cut's centre to the end that still encloses it."""
    return kit.rule("Vn_a") / 2 + kit.rule("Vn_c1")


def bus(cell, metal, xs, y, width):
    """A horizontal bus through the points at height y, ends kept past the cuts."""
    end = cut_reach()
    return box(cell, f"{metal}.drawing", min(xs) - end, y - width / 2, max(xs) + end, y + width / 2)


# ============================================================================
# Pins
# ============================================================================

def pin(cell, metal, name, x1, y1, x2, y2):
    """A labelled port on metal in the top cell: drawing, pin shape and text."""
    box(cell, f"{metal}.drawing", x1, y1, x2, y2)
    shape = box(cell, f"{metal}.pin", x1, y1, x2, y2)
    text = kdb.DText(name, kdb.DTrans(shape.center().x, shape.center().y))
    cell.shapes(layer_index(cell.layout(), f"{metal}.pin")).insert(text)
    return shape
