# ----------------------------------------------------------------------------
# mirror_cascode.py    low-voltage cascode current mirror and its variants
# ----------------------------------------------------------------------------

import itertools
import math
from dataclasses import dataclass, field

import klayout.db as kdb

from furl import kit
from furl.layout import guard_ring, mos, route

WIRE     = 0.21
GAP      = 0.6
CHANNEL  = 2.0
REACH    = 0.3
RINGS    = {"sg13_lv_nmos": "p", "sg13_lv_pmos": "n"}
ROLES    = ("input", "output", "input_cascode", "output_cascode", "source_dummy", "cascode_dummy")
CASCODES = ("input_cascode", "output_cascode", "cascode_dummy")
GATES    = ("shared", "split")
GROUPS   = ("source", "cascode")
SPAN     = 36.0   # row or stack of rows, um: every unit within 20 um of a tap (LU.a, LU.b)
WIDEST   = 55.0   # longest folded row, um
PITCH    = 1.28   # unit pitch beyond L: contacted diffusion and the gap
RISE     = 2.6    # row height beyond W: gate line, channel and rail bar
FOOT     = 0.5    # pin length at a joiner's foot
STAGGER  = 1.0    # drop of every other joiner's foot, so that via stacks on them clear
APART    = 3      # tracks between the buses and joiners of two nets in folded rows, against coupling
SEARCH   = 9      # largest odd count per branch searched for a centred row


# ============================================================================
# Case
# ============================================================================

def ratio_of(case):
    ratio = case.get("ratio")
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
        raise ValueError(f"mirror ratio must be a whole number of 1 or more, got {ratio!r}")
    return ratio


def flag(case, key, default):
    value = case.get(key, default)
    if not isinstance(value, bool):
        raise ValueError(f"case entry '{key}' must be true or false, got {value!r}")
    return value


def options(case):
    """The cascode, diode and cascode_gates entries, each defaulting to the plain mirror."""
    cascode = flag(case, "cascode", True)
    diode = flag(case, "diode", True)
    gates = case.get("cascode_gates", "shared")
    if gates not in GATES:
        raise ValueError(f"case entry 'cascode_gates' must be shared or split, got {gates!r}")
    if gates == "split" and not cascode:
        raise ValueError("'cascode_gates': split needs 'cascode': true")
    if gates == "split" and diode:
        raise ValueError("'cascode_gates': split needs 'diode': false, because the diode side "
                         "copies its Vds to the output through one shared cascode gate")
    return cascode, diode, gates == "split"


def roles_of(case, cascode, diode):
    names = case.get("devices")
    if not isinstance(names, dict) or not all(isinstance(name, str) for name in names.values()):
        raise ValueError(f"case entry 'devices' must map roles to device names, got {names!r}")
    unknown = sorted(set(names) - set(ROLES))
    if unknown:
        raise ValueError(f"case entry 'devices' names unknown roles {', '.join(unknown)}, "
                         f"the roles are {', '.join(ROLES)}")

    named = [role for role in CASCODES if role in names]
    if not cascode and named:
        raise ValueError(f"the case says 'cascode': false but names {', '.join(named)}")
    two = "input" in names
    if diode and not two:
        raise ValueError("the case says 'diode': true but names no input device")
    if cascode:
        wanted = ["output_cascode", "cascode_dummy"] + (["input_cascode"] if two else [])
        missing = [role for role in wanted if role not in names]
        if missing:
            raise ValueError(f"the case says 'cascode': true but names no {', '.join(missing)}")
        if "input_cascode" in names and not two:
            raise ValueError("the case names an input_cascode but no input device")
    missing = [role for role in ("output", "source_dummy") if role not in names]
    if missing:
        raise ValueError(f"case entry 'devices' names no {', '.join(missing)}")
    return names


def order(inputs, outputs):
    """Input units spread evenly among the output units, as 'a' and 'b'.

    Each spot rounds toward the row centre, so the pattern is mirror-symmetric
    wherever the counts allow it (1:1 needs an even count per branch).
    """
    total = inputs + outputs
    middle = (total - 1) / 2
    spots = set()
    for index in range(inputs):
        spot = (index + 0.5) * total / inputs - 0.5
        spots.add(math.floor(spot + 0.5) if spot < middle else math.ceil(spot - 0.5))
    return ["a" if position in spots else "b" for position in range(total)]


def centred(inputs, outputs):
    """A row pattern whose branches share their centre: the mirror order, or a centre dummy.

    Equal odd counts cannot both average to the middle of an even number of
    places, so a dummy takes the middle and the input places are searched for
    the most even spread that balances about it.
    """
    if inputs != outputs or inputs % 2 == 0:
        return order(inputs, outputs)
    if inputs > SEARCH:
        raise ValueError(f"{inputs} units of each branch in one row is odd and above {SEARCH}, "
                         f"which no centred row is searched for")
    middle = inputs
    places = [place for place in range(2 * inputs + 1) if place != middle]
    best = None
    for chosen in itertools.combinations(places, inputs):
        if sum(chosen) != inputs * middle:
            continue
        pattern = ["a" if place in chosen else "b" for place in places]
        pattern.insert(middle, "dummy")
        lead, spread = 0, 0
        for role in pattern:
            lead += {"a": 1, "b": -1}.get(role, 0)
            spread = max(spread, abs(lead))
        if best is None or spread < best[0]:
            best = (spread, pattern)

    # one unit a branch has no centred place at all
    return best[1] if best is not None else order(inputs, outputs)


def fold(inputs, outputs, length, width, other=0.0, span=SPAN):
    """Rows for a group of units of gate length L and width W, and the dummy units they need.

    The fewest rows are taken whose pattern fits the widest span, and that
    keep either the row or the stack of rows within SPAN, so that no unit lies
    more than about half of it from the ring's taps. other is the height of
    the rows of another group inside the same ring. A place is estimated at
    L + PITCH wide and a row at W + RISE high.
    """
    if isinstance(inputs, bool) or isinstance(outputs, bool) or inputs < 0 or outputs < 1:
        raise ValueError(f"a group needs output units and no negative input count, got "
                         f"{inputs} and {outputs}")
    counts = [count for count in range(1, outputs + 1)
              if outputs % count == 0 and inputs % count == 0]
    for count in counts:
        try:
            pattern = ["dummy"] + centred(inputs // count, outputs // count) + ["dummy"]
        except ValueError:
            continue
        row = len(pattern) * (length + PITCH)
        height = other + count * (width + RISE)
        if (row <= WIDEST and min(row, height) <= span) or count == counts[-1]:
            return count, count * pattern.count("dummy")
    raise ValueError(f"no row count places {inputs} input and {outputs} output units")


def folds(case, mirror):
    """The column pattern of every row of each group, from the case's row counts."""
    counts = case["rows"]
    groups = [group for group in GROUPS if group in mirror.rows]
    if not isinstance(counts, dict) or sorted(counts) != sorted(groups):
        raise ValueError(f"case entry 'rows' must give a row count for {' and '.join(groups)}, "
                         f"got {counts!r}")
    plan = {}
    for group in groups:
        count = counts[group]
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"case entry 'rows' must give a whole number of 1 or more for "
                             f"{group}, got {count!r}")
        row = mirror.rows[group]
        inputs, outputs = len(row["a"]), len(row["b"])
        if inputs % count or outputs % count:
            raise ValueError(f"the {group} group's {inputs} input and {outputs} output units "
                             f"cannot be split evenly over {count} rows")
        pattern = ["dummy"] + centred(inputs // count, outputs // count) + ["dummy"]
        needed = count * pattern.count("dummy")
        if len(row["dummy"]) != needed:
            raise ValueError(f"the netlist holds {len(row['dummy'])} {group} dummy units, "
                             f"{count} rows of {len(pattern)} places need {needed}")
        plan[group] = [list(pattern) for _ in range(count)]
    return plan


def units(device, like=None):
    """The single-finger units of a device, checked against a reference unit."""
    unit = mos.unit(device)
    if like is not None and (unit.w_um, unit.l_um, unit.model) != (like.w_um, like.l_um, like.model):
        raise ValueError(f"{device.name}: unit {unit.w_um:g}/{unit.l_um:g} um {unit.model} differs "
                         f"from {like.name}, {like.w_um:g}/{like.l_um:g} um {like.model}")
    return [unit] * device.ng


# ============================================================================
# Devices
# ============================================================================

@dataclass
class Mirror:
    """Checked devices, unit rows and nets; branch a is the input, b the output."""
    cascode: bool
    diode: bool
    split: bool
    found: dict
    rows: dict
    rail: str
    gate: str
    drains: dict
    inner: dict = field(default_factory=dict)
    cascode_gates: dict = field(default_factory=dict)
    folds: dict = None

    @property
    def branches(self):
        return ("a", "b") if "input" in self.found else ("b",)

    @property
    def stack(self):
        """Cascode units stand one on one source unit, as the plain mirror draws them."""
        return (self.folds is None and self.cascode and self.diode
                and len(self.rows["source"]["a"]) == len(self.rows["cascode"]["a"]))


def devices(case, subcircuit):
    cascode, diode, split = options(case)
    names = roles_of(case, cascode, diode)
    found = {role: subcircuit.device(name) for role, name in names.items()}
    two = "input" in found
    if two:
        ratio = ratio_of(case)
    elif "ratio" in case:
        raise ValueError("a ratio needs an input device, the case names none")
    else:
        ratio = None

    # unit rows
    rows = {}
    groups = [("source", "input", "output", "source_dummy")]
    if cascode:
        groups.append(("cascode", "input_cascode", "output_cascode", "cascode_dummy"))
    for name, first, second, dummy in groups:
        reference = mos.unit(found[first] if two else found[second])
        rows[name] = {"a": units(found[first], reference) if two else [],
                      "b": units(found[second], reference),
                      "dummy": units(found[dummy], reference)}
    for name, row in rows.items():
        if ratio is not None and len(row["b"]) != ratio * len(row["a"]):
            raise ValueError(f"the {name} row of the netlist holds {len(row['b'])} output and "
                             f"{len(row['a'])} input units, which is not the ratio 1:{ratio} of "
                             f"the case")
        if "rows" not in case and len(row["dummy"]) % 2:
            raise ValueError(f"{len(row['dummy'])} dummy units cannot be split over both row ends")
    if cascode and rows["source"]["b"][0].model != rows["cascode"]["b"][0].model:
        raise ValueError("sources and cascodes must be of one device type")

    # source nets
    output = found["output"]
    _, gate, rail, bulk = output.nets
    if rail != bulk:
        raise ValueError(f"{output.name}: source {rail} and bulk {bulk} must both be the rail")
    sources = {"b": output}
    if two:
        sources["a"] = found["input"]
        if sources["a"].nets[1:] != [gate, rail, rail]:
            raise ValueError(f"{sources['a'].name} and {output.name} must share their gate, source "
                             f"and bulk nets, got {sources['a'].nets} and {output.nets}")
    for role in ("source_dummy", "cascode_dummy"):
        if role in found and set(found[role].nets) != {rail}:
            raise ValueError(f"{found[role].name} is no dummy: drain, gate, source and bulk must all "
                             f"be on {rail}, got {found[role].nets}")

    # cascode nets
    tops = dict(sources)
    inner, cascode_gates = {}, {}
    if cascode:
        for branch, role in (("a", "input_cascode"), ("b", "output_cascode")):
            if branch not in sources:
                continue
            device = found[role]
            if device.nets[2] != sources[branch].nets[0] or device.nets[3] != rail:
                raise ValueError(f"{device.name} must have its source on the drain of "
                                 f"{sources[branch].name} ({sources[branch].nets[0]}) and its bulk "
                                 f"on {rail}, got {device.nets}")
            tops[branch] = device
            inner[branch] = sources[branch].nets[0]
            cascode_gates[branch] = device.nets[1]
        if two:
            same = cascode_gates["a"] == cascode_gates["b"]
            if split and same:
                raise ValueError(f"the case says 'cascode_gates': split, but {tops['a'].name} and "
                                 f"{tops['b'].name} share their gate {cascode_gates['a']}")
            if not split and not same:
                raise ValueError(f"the case says 'cascode_gates': shared, but {tops['a'].name} has "
                                 f"its gate on {cascode_gates['a']} and {tops['b'].name} on "
                                 f"{cascode_gates['b']}")
        elif split:
            raise ValueError("'cascode_gates': split needs two branches, the case names no input")
    drains = {branch: device.nets[0] for branch, device in tops.items()}

    # diode side
    if diode and drains["a"] != gate:
        raise ValueError(f"the case says 'diode': true, but the input is not diode-connected: the "
                         f"drain of {tops['a'].name} is {drains['a']}, not the source gate {gate}")
    if not diode:
        tied = [device.name for device in list(sources.values()) + list(tops.values())
                if gate in (device.nets[0], device.nets[2])]
        if tied:
            raise ValueError(f"the case says 'diode': false, but the source gate {gate} is tied to "
                             f"the drain of {', '.join(sorted(set(tied)))}")

    # every node on a net of its own
    nodes = {"rail": rail, "source gate": gate}
    nodes.update({f"{branch} drain": net for branch, net in drains.items()
                  if not (diode and branch == "a")})
    nodes.update({f"{branch} inner node": net for branch, net in inner.items()})
    nodes.update({f"{branch} cascode gate": net for branch, net in cascode_gates.items()
                  if branch == "b" or split})
    if len(set(nodes.values())) != len(nodes):
        listed = ", ".join(f"{role} {net}" for role, net in nodes.items())
        raise ValueError(f"the mirror needs a net of its own for each node, got {listed}")
    mirror = Mirror(cascode, diode, split, found, rows, rail, gate, drains, inner, cascode_gates)
    if "rows" in case:
        mirror.folds = folds(case, mirror)
    return mirror


# ============================================================================
# Shared steps
# ============================================================================

class Pins:
    """Pin labels for the subcircuit's ports, each net labelled once."""

    def __init__(self, top, ports):
        self.top = top
        self.ports = list(ports)
        self.done = set()

    def add(self, metal, net, shape, length=None):
        """A pin at the left end of a horizontal shape, square unless a length is given."""
        if net not in self.ports or net in self.done:
            return
        right = shape.left + (length if length is not None else shape.height())
        route.pin(self.top, metal, net, shape.left, shape.bottom, right, shape.top)
        self.done.add(net)

    def missing(self):
        return [port for port in self.ports if port not in self.done]


def enclose(top, clear, mirror, ring_width):
    model = mirror.rows["source"]["b"][0].model
    return guard_ring.ring(top, clear, RINGS[model], mirror.rail, ring_width)


def rail_straps(top, row, columns, outer, ring_width):
    """Source strips, and every strip of a dummy, down to the ring's bottom side."""
    ring_middle_bottom = outer.bottom + ring_width / 2
    for index, placed in enumerate(row):
        strips = placed.strips if columns[index] == "dummy" else placed.strips[:1]
        for strip in strips:
            route.box(top, "Metal1.drawing", strip.left, ring_middle_bottom, strip.right, strip.bottom)


def side_straps(top, bars, left_end, outer, ring_width):
    for index, bar in bars.items():
        if index in left_end:
            route.box(top, "Metal1.drawing", outer.left + ring_width / 2, bar.bottom, bar.left, bar.top)
        else:
            route.box(top, "Metal1.drawing", bar.right, bar.bottom, outer.right - ring_width / 2, bar.top)


def draw(top, case, subcircuit):
    mirror = devices(case, subcircuit)
    pins = Pins(top, subcircuit.ports)
    if mirror.folds is not None:
        draw_folded(top, case, mirror, pins)
    elif mirror.stack:
        draw_stack(top, case, mirror, pins)
    else:
        draw_rows(top, case, mirror, pins)
    missing = [port for port in pins.missing() if port != mirror.rail]
    if missing:
        raise ValueError(f"ports {', '.join(missing)} are no net of the mirror")
    return top


# ============================================================================
# Stacked columns
# ============================================================================

def draw_stack(top, case, mirror, pins):
    """Sources in the bottom row, cascodes above, each column one stack."""
    layout = top.layout()
    gap = float(case.get("gap", GAP))
    channel = float(case.get("channel", CHANNEL))
    margin = float(case["clearance"])
    ring_width = float(case.get("ring_width", guard_ring.WIDTH))

    rows = mirror.rows
    iin = mirror.gate
    iout = mirror.drains["b"]
    vcas = mirror.cascode_gates["b"]
    inner_input, inner_output = mirror.inner["a"], mirror.inner["b"]

    pattern = order(len(rows["source"]["a"]), len(rows["source"]["b"]))
    ends = len(rows["source"]["dummy"]) // 2
    columns = ["dummy"] * ends + pattern + ["dummy"] * ends

    # source row, right strips are the inner nodes
    source_unit = rows["source"]["a"][0]
    cascode_unit = rows["cascode"]["a"][0]
    _, _, source_shape = mos.footprint(layout, source_unit)
    _, _, cascode_shape = mos.footprint(layout, cascode_unit)
    pitch = max(source_shape.active.width(), cascode_shape.active.width()) + gap
    source_anchor = source_shape.strips[-1].center().x
    cascode_anchor = cascode_shape.strips[-1].center().x
    cascode_y = route.snap(source_shape.active.height() + channel)

    sources, cascodes = [], []
    for index, role in enumerate(columns):
        x = route.snap(index * pitch)
        sources.append(mos.place(top, source_unit, x, 0.0))
        cascodes.append(mos.place(top, cascode_unit, route.snap(x + source_anchor - cascode_anchor),
                                  cascode_y))
    mos.merge_implants(top, sources)
    mos.merge_implants(top, cascodes)
    active = [index for index, role in enumerate(columns) if role != "dummy"]
    left_end, right_end = range(ends), range(len(columns) - ends, len(columns))

    # dummies tied beside their rows
    source_bars = [mos.tie(top, sources[index], "bottom") for index in (*left_end, *right_end)]
    cascode_bars = {index: mos.tie(top, cascodes[index], "bottom") for index in (*left_end, *right_end)}

    # gate lines
    source_pads = [mos.gate_contact(top, gate, "top") for index in active for gate in sources[index].gates]
    cascode_pads = [mos.gate_contact(top, gate, "top") for index in active for gate in cascodes[index].gates]
    input_columns = [index for index in active if columns[index] == "a"]
    output_columns = [index for index in active if columns[index] == "b"]
    input_drains = [cascodes[index].strips[0].center().x for index in input_columns]
    source_line = mos.gate_line(top, source_pads, input_drains)
    cascode_line = mos.gate_line(top, cascode_pads)

    # inner nodes, one Metal2 column per stack, the input's bus a track below the output's
    bus_y = route.snap((source_shape.active.top + cascode_y) / 2)
    inner_y = {inner_output: bus_y, inner_input: route.snap(bus_y - WIRE - kit.rule("Mn_b"))}
    inner_xs = {inner_input: [], inner_output: []}
    inner_shapes = {}
    for index in active:
        x = sources[index].strips[-1].center().x
        low = sources[index].strips[-1].center().y
        high = cascodes[index].strips[-1].center().y
        route.strip_via(top, x, low)
        route.strip_via(top, x, high)
        route.wire(top, "Metal2", [(x, low), (x, high)], WIRE)
        net = inner_input if columns[index] == "a" else inner_output
        inner_xs[net].append(x)
        inner_shapes[net] = ("Metal2", kdb.DBox(x - WIRE / 2, bus_y - WIRE / 2,
                                                x + WIRE / 2, bus_y + WIRE / 2))
    for net, xs in inner_xs.items():
        if len(xs) > 1:
            for x in xs:
                route.cut(top, x, inner_y[net], "Metal2")
            inner_shapes[net] = ("Metal3", route.bus(top, "Metal3", xs, inner_y[net], WIRE))

    # input cascode drains down to the source gate line
    line_y = source_line.center().y
    for index in input_columns:
        strip = cascodes[index].strips[0]
        x = strip.center().x
        route.strip_via(top, x, strip.center().y)
        route.wire(top, "Metal2", [(x, strip.center().y), (x, line_y)], WIRE)
        route.via_stack(top, x, line_y, "Metal1", "Metal2")

    # output cascode drains up to the output bus
    output_y = route.snap(cascode_line.top + 0.5)
    output_xs = []
    for index in output_columns:
        strip = cascodes[index].strips[0]
        x = strip.center().x
        route.strip_via(top, x, strip.center().y)
        route.wire(top, "Metal2", [(x, strip.center().y), (x, output_y)], WIRE)
        output_xs.append(x)
    output_bus = route.box(top, "Metal2.drawing", min(output_xs) - WIRE / 2, output_y - WIRE / 2,
                           max(output_xs) + WIRE / 2, output_y + WIRE / 2)

    # ring around both rows
    clear = kdb.DBox(sources[0].bbox)
    for placed in sources + cascodes:
        clear += placed.bbox
    for shape in source_bars + list(cascode_bars.values()) + [source_line, cascode_line, output_bus]:
        clear += shape
    clear = clear.enlarged(margin, margin)
    outer = enclose(top, clear, mirror, ring_width)

    # rail straps: source strips down, cascode dummy bars out to the ring
    rail_straps(top, sources, columns, outer, ring_width)
    side_straps(top, cascode_bars, left_end, outer, ring_width)

    # pins
    pins.add("Metal1", iin, source_line)
    pins.add("Metal1", vcas, cascode_line)
    pins.add("Metal2", iout, output_bus, 0.5)
    for net, (metal, shape) in inner_shapes.items():
        pins.add(metal, net, shape, min(0.5, shape.width()))


# ============================================================================
# Rows of their own
# ============================================================================

@dataclass
class Row:
    columns: list
    placed: list
    ends: int

    def active(self, branch=None):
        return [index for index, role in enumerate(self.columns)
                if role != "dummy" and branch in (None, role)]

    def sides(self):
        return range(self.ends), range(len(self.columns) - self.ends, len(self.columns))


def place_row(top, row, y, gap):
    """One row of units centred on x = 0, its own pattern and a dummy end each side."""
    unit = row["b"][0]
    ends = len(row["dummy"]) // 2
    columns = ["dummy"] * ends + order(len(row["a"]), len(row["b"])) + ["dummy"] * ends
    _, _, shape = mos.footprint(top.layout(), unit)
    pitch = route.snap(shape.active.width() + gap)
    start = route.snap(-(len(columns) * pitch - gap) / 2)
    placed = [mos.place(top, unit, route.snap(start + index * pitch), y) for index in range(len(columns))]
    mos.merge_implants(top, placed)
    return Row(columns, placed, ends)


def bus(top, xs, y):
    """A Metal3 bus through the points at height y, long enough for the Metal3 minimum area."""
    end = route.cut_reach()
    left, right = min(xs) - end, max(xs) + end
    shortest = route.snap_up(kit.rule("Mn_d") / WIRE) + route.GRID
    if right - left < shortest:
        right = left + shortest
    return route.box(top, "Metal3.drawing", left, y - WIRE / 2, right, y + WIRE / 2)


def riser(top, x, start, y):
    """A Metal2 wire from a transistor strip at (x, start) to a Metal3 bus at height y."""
    route.strip_via(top, x, start)
    reach = kit.rule("Vn_c1")
    route.wire(top, "Metal2", [(x, start), (x, y + (reach if y > start else -reach))], WIRE)
    route.cut(top, x, y, "Metal2")


def draw_rows(top, case, mirror, pins):
    """Source row at the bottom and cascode row above, each with its own pattern.

    The inner nodes run on Metal3 buses in the channel between the rows. With
    two branches the source side and the cascode side of each node have buses
    of their own, joined by a Metal2 wire beyond the row ends, so that no riser
    from below meets one from above.
    """
    layout = top.layout()
    gap = float(case.get("gap", GAP))
    margin = float(case["clearance"])
    ring_width = float(case.get("ring_width", guard_ring.WIDTH))
    track = route.snap_up(WIRE + kit.rule("Mn_b"))
    reach = kit.rule("Vn_c1")
    branches = mirror.branches
    shapes = []

    # source row, gates contacted above it
    source = place_row(top, mirror.rows["source"], 0.0, gap)
    source_bars = {index: mos.tie(top, source.placed[index], "bottom")
                   for side in source.sides() for index in side}
    source_pads = [mos.gate_contact(top, gate, "top", REACH)
                   for index in source.active() for gate in source.placed[index].gates]
    line_top = source_pads[0].top
    line_y = source_pads[0].center().y
    shapes += list(source_bars.values())

    # channel: inner buses, then the cascode row
    cascode = None
    inner_y = {}
    if mirror.cascode:
        first = route.snap(line_top + track)
        if len(branches) == 2:
            inner_y = {("source", "a"): first, ("source", "b"): first + track,
                       ("cascode", "a"): first + 3 * track, ("cascode", "b"): first + 4 * track}
        else:
            inner_y = {("source", "b"): first, ("cascode", "b"): first}
        _, _, cascode_shape = mos.footprint(layout, mirror.rows["cascode"]["b"][0])
        depth = (cascode_shape.active.bottom - cascode_shape.gates[0].bottom) + REACH + mos.pad_side()
        lowest = route.snap_up(max(inner_y.values()) + track + depth)
        source_top = source.placed[0].active.top
        channel = case.get("channel", lowest - source_top)
        if isinstance(channel, bool) or not isinstance(channel, (int, float)):
            raise ValueError(f"case entry 'channel' must be a length in um, got {channel!r}")
        if channel < lowest - source_top - 1e-9:
            raise ValueError(f"channel of {channel:g} um cannot hold the gate line and "
                             f"{len(set(inner_y.values()))} inner buses, at least "
                             f"{lowest - source_top:g} um is needed")
        cascode = place_row(top, mirror.rows["cascode"], route.snap_up(source_top + channel), gap)
        cascode_bars = {index: mos.tie(top, cascode.placed[index], "bottom")
                        for side in cascode.sides() for index in side}
        shapes += list(cascode_bars.values())

        # cascode gates above the row, split gates on two lines one above the other
        upper = REACH + mos.pad_side() + mos.line_space() if mirror.split else REACH
        cascode_pads = {"a": [], "b": []}
        for index in cascode.active():
            branch = cascode.columns[index]
            lift = upper if branch == "b" else REACH
            cascode_pads[branch] += [mos.gate_contact(top, gate, "top", lift)
                                     for gate in cascode.placed[index].gates]
        if mirror.split:
            cascode_lines = {branch: mos.gate_line(top, cascode_pads[branch]) for branch in branches}
        else:
            line = mos.gate_line(top, cascode_pads["a"] + cascode_pads["b"])
            cascode_lines = {branch: line for branch in branches}
        shapes += list(cascode_lines.values())
        drain_floor = max(line.top for line in cascode_lines.values())
        drain_row, drain_strip = cascode, 0
    else:
        drain_floor = line_top
        drain_row, drain_strip = source, -1

    # inner nodes: risers from both rows to their buses
    inner_xs = {key: [] for key in inner_y}
    if cascode is not None:
        for name, row, strip in (("source", source, -1), ("cascode", cascode, -1)):
            for index in row.active():
                key = (name, row.columns[index])
                spot = row.placed[index].strips[strip].center()
                riser(top, spot.x, spot.y, inner_y[key])
                inner_xs[key].append(spot.x)
    channel_xs = [x for xs in inner_xs.values() for x in xs]

    # drains: the diode side to the source gate line, the others to buses above
    diode_xs = []
    drain_y = {}
    level = route.snap(drain_floor + track)
    for branch in branches:
        if mirror.diode and branch == "a" and not mirror.cascode:
            continue
        drain_y[branch] = level
        level = route.snap(level + track)
    drain_xs = {branch: [] for branch in drain_y}
    for index in drain_row.active():
        branch = drain_row.columns[index]
        spot = drain_row.placed[index].strips[drain_strip].center()
        if branch in drain_y:
            riser(top, spot.x, spot.y, drain_y[branch])
            drain_xs[branch].append(spot.x)
        else:
            route.strip_via(top, spot.x, spot.y)
            route.wire(top, "Metal2", [(spot.x, spot.y), (spot.x, line_y)], WIRE)
            route.via_stack(top, spot.x, line_y, "Metal1", "Metal2")
            diode_xs.append(spot.x)

    # joiners of the inner buses, beyond the risers at each end
    rows = [source] + ([cascode] if cascode is not None else [])
    row_left = min(row.placed[0].active.left for row in rows)
    joiners = {}
    if len(inner_y) == 4:
        joiners = {"a": route.snap(min(channel_xs) - track), "b": route.snap(max(channel_xs) + track)}
        for branch, x in joiners.items():
            low, high = inner_y[("source", branch)], inner_y[("cascode", branch)]
            route.wire(top, "Metal2", [(x, low - reach), (x, high + reach)], WIRE)
            route.cut(top, x, low, "Metal2")
            route.cut(top, x, high, "Metal2")
            inner_xs[("source", branch)].append(x)
            inner_xs[("cascode", branch)].append(x)

    # a diode-connected input cascode drops to the source gate line left of both rows
    if mirror.diode and mirror.cascode:
        drop = route.snap(min([row_left] + list(joiners.values())) - track)
        top_y = drain_y["a"]
        route.wire(top, "Metal2", [(drop, line_y), (drop, top_y + reach)], WIRE)
        route.cut(top, drop, top_y, "Metal2")
        shapes += route.via_stack(top, drop, line_y, "Metal1", "Metal2")
        drain_xs["a"].append(drop)
        diode_xs.append(drop)
    source_line = mos.gate_line(top, source_pads, diode_xs)
    shapes.append(source_line)

    # buses, one per level of each inner node
    levels = {}
    for key, xs in inner_xs.items():
        levels.setdefault((key[1], inner_y[key]), []).extend(xs)
    inner_buses = {level: bus(top, xs, level[1]) for level, xs in levels.items()}
    drain_buses = {branch: bus(top, xs, drain_y[branch]) for branch, xs in drain_xs.items()}
    shapes += list(inner_buses.values()) + list(drain_buses.values())

    # ring around both rows
    clear = kdb.DBox(source.placed[0].bbox)
    for row in rows:
        for placed in row.placed:
            clear += placed.bbox
    for shape in shapes:
        clear += shape
    clear = clear.enlarged(margin, margin)
    outer = enclose(top, clear, mirror, ring_width)

    # rail straps
    rail_straps(top, source.placed, source.columns, outer, ring_width)
    if cascode is not None:
        side_straps(top, cascode_bars, cascode.sides()[0], outer, ring_width)

    # pins
    pins.add("Metal1", mirror.gate, source_line)
    if cascode is not None:
        for branch in branches:
            pins.add("Metal1", mirror.cascode_gates[branch], cascode_lines[branch])
        for (branch, _), shape in sorted(inner_buses.items()):
            pins.add("Metal3", mirror.inner[branch], shape, 0.5)
    for branch, shape in drain_buses.items():
        pins.add("Metal3", mirror.drains[branch], shape, 0.5)


# ============================================================================
# Folded rows
# ============================================================================

def place_columns(top, columns, unit, y, gap):
    """One row of units in the given column order, centred on x = 0."""
    _, _, shape = mos.footprint(top.layout(), unit)
    pitch = route.snap(shape.active.width() + gap)
    start = route.snap(-(len(columns) * pitch - gap) / 2)
    placed = [mos.place(top, unit, route.snap(start + index * pitch), y) for index in range(len(columns))]
    mos.merge_implants(top, placed)
    return Row(columns, placed, 1)


def row_nets(mirror, group, branch):
    """Nets of a unit's left and right strips; None where the strip goes to the rail."""
    if group == "source":
        right = mirror.inner[branch] if mirror.cascode else mirror.drains[branch]
        return None, right
    return mirror.drains[branch], mirror.inner[branch]


def draw_folded(top, case, mirror, pins):
    """Each group folded over rows of one pattern, every row with its own end dummies.

    Each row has a rail bar below it, its gate lines above it and a channel of
    Metal3 buses above those, one for each net that its units drain into.
    Metal2 joiners beyond the row ends tie each net's lines and buses of all
    rows together, and run on to the ports' pins, above the rows for a net of
    the cascode rows and below them for the others.
    """
    layout = top.layout()
    gap = float(case.get("gap", GAP))
    margin = float(case["clearance"])
    ring_width = float(case.get("ring_width", guard_ring.WIDTH))
    track = route.snap_up(WIRE + kit.rule("Mn_b"))
    reach = route.cut_reach()
    pad = mos.pad_side()
    shapes = []
    lines = {}
    buses = {}
    bars = []
    units = []
    raised = set()

    # rows, bottom up
    base = 0.0
    floor = None
    for group in GROUPS:
        if group not in mirror.folds:
            continue
        unit = mirror.rows[group]["b"][0]
        _, _, shape = mos.footprint(layout, unit)
        depth = (shape.active.bottom - shape.gates[0].bottom) + REACH + pad
        for columns in mirror.folds[group]:
            y = route.snap_up(base + depth)
            row = place_columns(top, columns, unit, y, gap)
            units += row.placed

            # rail bar under the row, dummies tied into it
            ties = [mos.tie(top, row.placed[index], "bottom", REACH)
                    for index, role in enumerate(columns) if role == "dummy"]
            bar = route.box(top, "Metal1.drawing", row.placed[0].strips[0].left, ties[0].bottom,
                            row.placed[-1].strips[-1].right, ties[0].top)
            bars.append(bar)
            floor = bar.bottom if floor is None else floor
            if group == "source":
                for index in row.active():
                    strip = row.placed[index].strips[0]
                    route.box(top, "Metal1.drawing", strip.left, bar.top, strip.right, strip.bottom)

            # gate lines, the output branch's a pad higher where the gates are split
            split = group == "cascode" and mirror.split
            upper = REACH + pad + mos.line_space() if split else REACH
            pads = {}
            for index in row.active():
                branch = columns[index]
                lift = upper if branch == "b" else REACH
                pads.setdefault(branch if split else "both", []).extend(
                    mos.gate_contact(top, gate, "top", lift) for gate in row.placed[index].gates)
            for key, found in pads.items():
                net = mirror.gate if group == "source" else mirror.cascode_gates[key if split else "b"]
                line = mos.gate_line(top, found)
                lines.setdefault(net, []).append(line)
                if group == "cascode":
                    raised.add(net)
                shapes.append(line)
            ceiling = max(line.top for line in shapes[-len(pads):])

            # channel buses, one per strip net of the row
            spots = {}
            for index in row.active():
                for strip, net in zip((row.placed[index].strips[0], row.placed[index].strips[-1]),
                                      row_nets(mirror, group, columns[index])):
                    if net is not None:
                        centre = strip.center()
                        spots.setdefault(net, []).append(kdb.DPoint(route.snap(centre.x),
                                                                    route.snap(centre.y)))
            level = route.snap(ceiling + track)
            for net in sorted(spots):
                for spot in spots[net]:
                    riser(top, spot.x, spot.y, level)
                buses.setdefault(net, []).append((level, [spot.x for spot in spots[net]]))
                if group == "cascode":
                    raised.add(net)
                level = route.snap(level + APART * track)
            base = max(level - (APART - 1) * track, ceiling + kit.rule("M1_b"))

    # joiners: input branch nets and the source gate on the left, the others on the right
    left_nets = [mirror.gate] + [mirror.inner.get("a"), mirror.drains.get("a"),
                                 mirror.cascode_gates.get("a") if mirror.split else None]
    nets = sorted(set(lines) | set(buses))
    row_left = min(bar.left for bar in bars)
    row_right = max(bar.right for bar in bars)
    sides = {"left": [], "right": []}
    for net in nets:
        sides["left" if net in left_nets else "right"].append(net)
    joiner_x = {}
    for side, members in sides.items():
        for number, net in enumerate(members):
            offset = (number * APART + 1) * track
            joiner_x[net] = route.snap(row_left - offset if side == "left" else row_right + offset)

    # lines and buses out to their joiners, joiners to two pin lines taken in turn: above
    # the rows for a net of the cascode rows, below them for a net of the source rows alone
    pin_y = {}
    for number, net in enumerate(sorted(nets, key=lambda each: joiner_x[each])):
        drop = track + (number % 2) * STAGGER
        pin_y[net] = route.snap(base + drop) if net in raised else route.snap(floor - drop)
    for net in nets:
        x = joiner_x[net]
        ys = []
        for line in lines.get(net, []):
            y = route.snap(line.center().y)
            shapes.append(route.box(top, "Metal1.drawing", min(line.left, x - reach), line.bottom,
                                    max(line.right, x + reach), line.top))
            route.cut(top, x, y, "Metal1")
            ys.append(y)
        for level, xs in buses.get(net, []):
            shapes.append(bus(top, xs + [x], level))
            route.cut(top, x, level, "Metal2")
            ys.append(level)
        low, high = min(ys + [pin_y[net]]) - reach, max(ys + [pin_y[net]]) + reach
        low, high = min(low, pin_y[net] - FOOT / 2), max(high, pin_y[net] + FOOT / 2)
        shapes.append(route.box(top, "Metal2.drawing", x - WIRE / 2, low, x + WIRE / 2, high))

    # ring around everything, rail bars out to both sides
    clear = kdb.DBox(bars[0])
    for shape in shapes + bars:
        clear += shape
    for placed in units:
        clear += placed.bbox
    clear = clear.enlarged(margin, margin)
    outer = enclose(top, clear, mirror, ring_width)
    for bar in bars:
        route.box(top, "Metal1.drawing", outer.left + ring_width / 2, bar.bottom,
                  outer.right - ring_width / 2, bar.top)

    # pins on the joiners' feet
    for net in nets:
        if net in pins.ports and net not in pins.done:
            x = joiner_x[net]
            route.pin(top, "Metal2", net, x - WIRE / 2, pin_y[net] - FOOT / 2, x + WIRE / 2,
                      pin_y[net] + FOOT / 2)
            pins.done.add(net)
