# ----------------------------------------------------------------------------
# ota.py    furl_ota and furl_ota_hold from their primitive instances
# ----------------------------------------------------------------------------

import importlib
import json
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from furl import kit, schematic, spice
from furl.layout import route, router

ROOT    = Path(__file__).resolve().parents[2]
GAP     = 2.0     # between primitive rings
EDGE    = 2.5     # from the outermost ring to the cell edge, where the ports lie
METALS  = ("Metal1", "Metal2", "Metal3", "Metal4")
ARRAYS  = ("furl_cap_array",)
SEARCH  = 0.05    # step of the search for a via spot on a pin's metal

# Rows from the bottom up: the instance centred on the centre line, and the
# columns beside it. The right columns hold the mirror images of the left
# ones' counterparts. A column is stacked from the row's bottom, or from its
# top where the row's pins lie there. The folding sources are drawn upside
# down, so that their cascode rows and output pins face the pair and the sinks.
FLOOR = [
    ("XSHIFT", [["XRS", "XRG", "XQC"]], [], {}),
    ("XSINK", [["XBLA", "XBPA", "XBTA"], ["XQA", "XQN"]], [["XBLB", "XBPB", "XBTB"], ["XQB", "XQP"]],
     {"align": "top"}),
    ("XSENSE", [], [], {}),
    ("XTAIL", [], [], {}),
    ("XPAIR", [], [], {}),
    ("XFOLD", [], [], {"flip": True}),
]

# Cell edge of each port, beside the instance that it serves: the inputs on
# either side at the pair, the outputs at the sinks, the switch lines at the
# switch column and the bias lines along the top and bottom.
PORTS = {"inp": ("left", "XPAIR"), "inn": ("right", "XPAIR"),
         "outn": ("left", "XSINK"), "outp": ("right", "XSINK"),
         "vcm": ("left", "XRS"), "rst": ("left", "XRG"), "pd": ("left", "XQC"), "nbs": ("left", "XSHIFT"),
         "nbt": ("bottom", "XTAIL"), "vss": ("bottom", "XSHIFT"),
         "vdd": ("top", "XFOLD"), "pbf": ("top", "XFOLD"), "pbc": ("top", "XFOLD"),
         "pbb": ("top", "XBTA"), "vbr": ("top", "XBPB")}
SUMMING = ("inp", "inn")
APART   = 3       # tracks between ports on one edge


class FloorplanError(ValueError):
    pass


@dataclass
class Drawn:
    """A primitive cell drawn once, with its ports' pin shapes in its own coordinates."""
    cell: kdb.Cell
    pins: dict
    primitive: str


# ============================================================================
# Primitive cells
# ============================================================================

def case_of(model, known):
    """The drawing case and netlist of a primitive or of one of its variants."""
    if model in known:
        return known[model].case, None
    if model in schematic.PRIMITIVES:
        path = ROOT / "tests" / "cases" / f"{model}.json"
        if not path.is_file():
            raise FloorplanError(f"primitive {model} has no test case {path}")
        case = json.loads(path.read_text())
        return case, ROOT / case.get("netlist", f"cells/{model}.spice")
    raise FloorplanError(f"{model} is no primitive or variant of one that a generator can draw")


def take_pins(cell):
    """Removes the pin shapes and labels of a drawn primitive and returns them by port."""
    layout = cell.layout()
    pins = {}
    for metal in METALS:
        number, datatype = kit.layer(f"{metal}.pin")
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        shapes = cell.shapes(index)
        boxes = [shape.dbox for shape in shapes.each(kdb.Shapes.SBoxes)]
        for shape in shapes.each(kdb.Shapes.STexts):
            spot = kdb.DPoint(shape.dtext.x, shape.dtext.y)
            holder = [box for box in boxes if box.contains(spot)]
            if not holder:
                raise FloorplanError(f"{cell.name}: label {shape.dtext.string} lies off its pin")
            pins[shape.dtext.string] = (metal, holder[0])
        shapes.clear()
    return pins


def draw_primitive(layout, model, known, netlist):
    case, path = case_of(model, known)
    found = netlist if path is None else spice.subcircuits(path)
    if model not in found:
        raise FloorplanError(f"no subcircuit {model} in the netlist")
    generator = importlib.import_module(case["generator"])
    cell = layout.create_cell(model)
    generator.draw(cell, case, found[model])
    return Drawn(cell, take_pins(cell), model.split(schematic.SEPARATOR)[0])


# ============================================================================
# Placement
# ============================================================================

def instances_of(subcircuit):
    """The floorplan's instances of the netlist, refused where one is missing or left over."""
    placed = [name for centre, lefts, rights, _ in FLOOR
              for name in [centre] + [item for column in lefts + rights for item in column]]
    names = {name.upper(): device for name, device in subcircuit.devices.items()}
    missing = [name for name in placed if name not in names]
    if missing:
        raise FloorplanError(f"{subcircuit.name}: the netlist lacks {', '.join(missing)}, "
                             f"which the floorplan places")
    extra = sorted(set(names) - set(placed))
    if extra:
        raise FloorplanError(f"{subcircuit.name}: the floorplan has no place for {', '.join(extra)}")
    return names


def place(top, drawn, devices):
    """Every instance placed row by row; returns each one's transformation."""
    where = {}
    bottom = 0.0
    for centre, lefts, rights, options in FLOOR:
        middle = drawn[devices[centre].model].cell.dbbox()
        if options.get("flip"):
            where[centre] = kdb.DTrans(kdb.DTrans.M0, kdb.DVector(route.snap(-middle.center().x),
                                                                 route.snap(bottom + middle.top)))
        else:
            where[centre] = kdb.DTrans(route.snap(-middle.center().x), route.snap(bottom - middle.bottom))
        columns = [[drawn[devices[name].model].cell.dbbox() for name in column] for column in lefts]
        height = max([middle.height()] + [sum(box.height() for box in boxes) + GAP * (len(boxes) - 1)
                                          for boxes in columns])
        edge = route.snap(-middle.width() / 2)
        for number, (column, boxes) in enumerate(zip(lefts, columns)):
            right = route.snap(edge - GAP)
            level = bottom if options.get("align", "bottom") == "bottom" else bottom + height
            for index, (name, box) in enumerate(zip(column, boxes)):
                if options.get("align", "bottom") == "bottom":
                    y = route.snap(level - box.bottom)
                    level = route.snap(level + box.height() + GAP)
                else:
                    y = route.snap(level - box.top)
                    level = route.snap(level - box.height() - GAP)
                shift = kdb.DVector(route.snap(right - box.right), y)
                where[name] = kdb.DTrans(shift)
                if number < len(rights):
                    where[rights[number][index]] = kdb.DTrans(kdb.DTrans.M90, kdb.DVector(-shift.x, shift.y))
            edge = route.snap(right - max(box.width() for box in boxes))
        bottom = route.snap(bottom + height + GAP)
    for name, trans in where.items():
        top.insert(kdb.DCellInstArray(drawn[devices[name].model].cell.cell_index(), trans))
    return where


# ============================================================================
# Pin access
# ============================================================================

def regions(cell):
    found = {}
    for metal in METALS:
        index = cell.layout().find_layer(*kit.layer(f"{metal}.drawing"))
        found[metal] = kdb.Region(cell.begin_shapes_rec(index)) if index is not None else kdb.Region()
    return found


def stack_boxes(metal, x, y, along=False):
    """Cuts and pads of a via stack from a pin on metal up to Metal4 at (x, y).

    The pads below Metal4 lie along the pin's metal where along is set, so
    that they keep clear of wires beside it; the Metal4 pad lies along its track.
    """
    half = router.pad_half()
    size = kit.rule("V1_a")
    cuts, pads = [], []
    for level in range(METALS.index(metal), METALS.index("Metal4")):
        upper = METALS[level + 1]
        cuts.append((METALS[level], kdb.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)))
        if along and upper != "Metal4":
            pads.append((upper, kdb.DBox(x - half, y - router.WIDTH / 2, x + half, y + router.WIDTH / 2)))
        else:
            pads.append((upper, kdb.DBox(x - router.WIDTH / 2, y - half, x + router.WIDTH / 2, y + half)))
    return cuts, pads


def reach(drawn, port, shapes):
    """The pin's own metal and the metal above it joined by vias, as (metal, region) pairs."""
    metal, box = drawn.pins[port]
    dbu = drawn.cell.layout().dbu
    own = shapes[metal].merged().interacting(kdb.Region(box.to_itype(dbu)))
    if own.is_empty():
        raise FloorplanError(f"{drawn.cell.name}: pin {port} lies on no {metal}")
    found = [(metal, own)]
    level = METALS.index(metal)
    while level + 1 < METALS.index("Metal4"):
        index = drawn.cell.layout().find_layer(*kit.layer(f"{route.VIAS[METALS[level]]}.drawing"))
        if index is None:
            break
        cuts = kdb.Region(drawn.cell.begin_shapes_rec(index)) & found[-1][1]
        upper = shapes[METALS[level + 1]].merged().interacting(cuts)
        if cuts.is_empty() or upper.is_empty():
            break
        found.append((METALS[level + 1], upper))
        level += 1
    return found


def access(drawn, port, shapes, taken):
    """Spots where a via stack up to Metal4 clears the primitive's metal, nearest the pin first.

    The spots lie on the pin's whole shape and on the metal above it that vias
    join to it, so that a pin crowded by other wires can be reached elsewhere.
    """
    box = drawn.pins[port][1]
    dbu = drawn.cell.layout().dbu
    size = kit.rule("V1_a")
    clear = kit.rule("Mn_b")
    centre = box.center()
    for metal, own in reach(drawn, port, shapes):
        side = kit.rule("V1_c") if metal == "Metal1" else kit.rule("Vn_c")
        end = kit.rule("V1_c1") if metal == "Metal1" else kit.rule("Vn_c1")
        for polygon in own.each():
            outline = polygon.bbox().to_dtype(dbu)
            steps_x = int(outline.width() / SEARCH) + 1
            steps_y = int(outline.height() / SEARCH) + 1
            spots = [(route.snap(outline.left + i * SEARCH), route.snap(outline.bottom + j * SEARCH))
                     for i in range(steps_x) for j in range(steps_y)]
            spots.sort(key=lambda spot: abs(spot[0] - centre.x) + abs(spot[1] - centre.y))
            shape = kdb.Region(polygon)
            along = outline.width() > outline.height()
            for x, y in spots:
                cut = kdb.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)
                if all(not (kdb.Region(cut.enlarged(dx, dy).to_itype(dbu)) - shape).is_empty()
                       for dx, dy in ((side, end), (end, side))):
                    continue
                _, pads = stack_boxes(metal, x, y, along)
                if all((shapes[upper] + taken[upper]).interacting(
                        kdb.Region(pad.enlarged(clear, clear).to_itype(dbu))).is_empty()
                       for upper, pad in pads):
                    yield metal, x, y, along
    raise FloorplanError(f"{drawn.cell.name}: no spot on the metal of pin {port} takes a via "
                         f"stack to Metal4 and reaches a free track")


def pin_instance(grid, name, item, shapes, trans, pairs):
    """A via stack and grid terminal for every pin of one instance.

    The first spot of each pin may take the track that a later pin of a small
    primitive needs, so the pins are tried in every turn of their order, and
    the grid is restored between tries.
    """
    dbu = item.cell.layout().dbu
    failure = None
    for turn in range(len(pairs)):
        order = pairs[turn:] + pairs[:turn]
        saved = grid.save()
        taken = {metal: kdb.Region() for metal in METALS}
        done = []
        try:
            for port, net in order:
                for metal, x, y, along in access(item, port, shapes, taken):
                    cuts, pads = stack_boxes(metal, x, y, along)
                    spot = trans * kdb.DPoint(x, y)
                    try:
                        terminal = grid.terminal(net, f"{name}.{port}", spot.x, spot.y,
                                                 pads[-1][1].transformed(trans))
                    except router.RoutingError:
                        continue
                    break
                for upper, pad in pads:
                    taken[upper].insert(pad.to_itype(dbu))
                done.append((net, terminal, cuts, pads))
            return done
        except FloorplanError as error:
            failure = error
            grid.restore(saved)
    raise failure


# ============================================================================
# Cell
# ============================================================================

def draw(top, case, subcircuit):
    layout = top.layout()
    path = ROOT / case.get("netlist", f"cells/{top.name}.spice")
    netlist = spice.subcircuits(path)
    devices = instances_of(subcircuit)
    known = schematic.variants(schematic.load())

    # primitives, each drawn once by its own generator, after every one is known
    models = sorted({device.model for device in devices.values()})
    for model in models:
        case_of(model, known)
    drawn = {model: draw_primitive(layout, model, known, netlist) for model in models}
    where = place(top, drawn, devices)

    # grid over the placed rings; the capacitor arrays keep their own Metal4 and
    # Metal5, and no wire runs over their plates
    outline = kdb.DBox()
    for name, trans in where.items():
        outline += drawn[devices[name].model].cell.dbbox().transformed(trans)
    grid = router.Grid(outline.enlarged(EDGE, EDGE))
    for name, trans in where.items():
        model = devices[name].model
        if drawn[model].primitive not in ARRAYS:
            continue
        cell = drawn[model].cell
        for layer, metal in enumerate(router.LAYERS):
            index = layout.find_layer(*kit.layer(f"{metal}.drawing"))
            for polygon in kdb.Region(cell.begin_shapes_rec(index)).merged().each():
                grid.block(polygon.bbox().to_dtype(layout.dbu).transformed(trans), (layer,))
            if metal == "Metal5":
                plates = kdb.Region(cell.begin_shapes_rec(index)).bbox().to_dtype(layout.dbu)
                grid.block(plates.transformed(trans))

    # instance pins, each brought up to Metal4
    terminals = {}
    shapes = {model: regions(item.cell) for model, item in drawn.items()}
    for name in sorted(where):
        device = devices[name]
        ports = netlist[device.model].ports if device.model in netlist else \
            spice.subcircuits(case_of(device.model, known)[1])[device.model].ports
        if len(ports) != len(device.nets):
            raise FloorplanError(f"{name}: {len(device.nets)} nets for the {len(ports)} ports of "
                                 f"{device.model}")
        item = drawn[device.model]
        missing = [port for port in ports if port not in item.pins]
        if missing:
            raise FloorplanError(f"{device.model} draws no pin for its ports {', '.join(missing)}")
        trans = where[name]
        for net, terminal, cuts, pads in pin_instance(grid, name, item, shapes[device.model], trans,
                                                      list(zip(ports, device.nets))):
            terminals.setdefault(net, []).append(terminal)
            for metal, box in [(f"{route.VIAS[lower]}.drawing", cut) for lower, cut in cuts] \
                    + [(f"{upper}.drawing", pad) for upper, pad in pads]:
                placed = box.transformed(trans)
                route.box(top, metal, placed.left, placed.bottom, placed.right, placed.top)

    # ports on the cell edges, each beside its instance
    edge_nodes = {}
    used = set()
    for port in subcircuit.ports:
        if port not in PORTS:
            raise FloorplanError(f"no cell edge for port {port}")
        side, name = PORTS[port]
        centre = drawn[devices[name].model].cell.dbbox().transformed(where[name]).center()
        if side in ("left", "right"):
            column = 0 if side == "left" else grid.columns - 1
            along = round((centre.y - grid.y0) / router.PITCH)
            spot = lambda step: (0, column, along + step)
        else:
            row = 0 if side == "bottom" else grid.rows - 1
            along = round((centre.x - grid.x0) / router.PITCH)
            spot = lambda step: (0, along + step, row)
        step = 0
        while spot(step) in used or not grid.inside(spot(step)):
            step = -step + APART if step <= 0 else -step
            if abs(step) > max(grid.columns, grid.rows):
                raise FloorplanError(f"no room on the {side} edge for port {port}")
        node = spot(step)
        used.update(spot(step + offset) for offset in range(-APART + 1, APART))
        x, y = grid.x(node[1]), grid.y(node[2])
        pad = kdb.DBox(x - router.WIDTH / 2, y - router.pad_half(), x + router.WIDTH / 2, y + router.pad_half())
        terminals.setdefault(port, []).insert(0, grid.port(port, f"port {port}", node))
        edge_nodes[port] = pad

    # summing nodes first, with a free track kept on each side of them, then the
    # short nets, and the supplies last
    def span(net):
        nodes = [terminal.node for terminal in terminals[net]]
        return (max(node[1] for node in nodes) - min(node[1] for node in nodes)
                + max(node[2] for node in nodes) - min(node[2] for node in nodes))

    order = sorted(terminals, key=lambda each: (each not in SUMMING, each in ("vdd", "vss"), span(each), each))
    for net in order:
        if len(terminals[net]) > 1:
            grid.connect(net, terminals[net])
            if net in SUMMING:
                grid.halo(net)
    grid.draw(top, [terminal for items in terminals.values() for terminal in items])

    # port pins, and a name on every inner net for probes and the structure check
    for port, pad in edge_nodes.items():
        route.pin(top, "Metal4", port, pad.left, pad.bottom, pad.right, pad.top)
    for net, items in sorted(terminals.items()):
        if net not in edge_nodes:
            block = items[0].shapes[0]
            top.shapes(route.layer_index(layout, "Metal4.text")).insert(
                kdb.DText(net, kdb.DTrans(block.center().x, block.center().y)))
    return top
