# ----------------------------------------------------------------------------
# diffpair.py    common-centroid NMOS or PMOS pair with row-end dummies
# ----------------------------------------------------------------------------

import klayout.db as kdb

from furl import kit
from furl.layout import guard_ring, mos, route

MODELS  = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
RINGS   = {"nmos": "p", "pmos": "n"}
WIRE    = 0.21
GAP     = 0.6
CHANNEL = 2.0
SPREAD  = 0.4
REACH   = 0.3
TAIL    = 0.5
ROLES   = ("a", "b", "dummy")


# ============================================================================
# Case and devices
# ============================================================================

def length(case, key, default=None, minimum=0.0):
    value = case.get(key, default)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < minimum:
        raise ValueError(f"case entry '{key}' must be a length of at least {minimum:g} um, "
                         f"got {value!r}")
    return float(value)


def kind_of(case):
    kind = case.get("kind", "nmos")
    if not isinstance(kind, str) or kind not in MODELS:
        raise ValueError(f"case entry 'kind' must be one of {', '.join(MODELS)}, got {kind!r}")
    return kind


def clearance(kind="nmos"):
    """Least room inside the ring: Metal1 and Activ spacing, and the pSD space.

    The p+ ring's pSD grows inward over an NMOS row, and a PMOS row's own pSD
    grows outward toward the n+ ring.
    """
    if kind == "pmos":
        implant = kit.rule("pSD_c") + kit.rule("pSD_d1")
    else:
        implant = kit.rule("pSD_c1") + kit.rule("pSD_d")
    return max(kit.rule("M1_b"), kit.rule("Act_b"), implant)


def devices(case, subcircuit):
    """The two halves and the dummy from the netlist, checked for a centroid split."""
    kind = kind_of(case)
    model = MODELS[kind]
    names = case.get("devices")
    if not isinstance(names, dict) or any(not isinstance(names.get(role), str) for role in ROLES):
        raise ValueError(f"case entry 'devices' must name the devices {', '.join(ROLES)}, "
                         f"got {names!r}")
    found = {role: subcircuit.device(names[role]) for role in ROLES}
    a, b, dummy = found["a"], found["b"], found["dummy"]

    units = {role: mos.unit(device) for role, device in found.items()}
    for role, device in found.items():
        if device.model != model:
            raise ValueError(f"{device.name}: model {device.model}, a pair of kind {kind} is drawn "
                             f"in {model} only")
        size = (units[role].w_um, units[role].l_um)
        if size != (units["a"].w_um, units["a"].l_um):
            raise ValueError(f"{device.name}: unit {size[0]:g}/{size[1]:g} um differs from the "
                             f"{a.name} unit {units['a'].w_um:g}/{units['a'].l_um:g} um")

    # fingers
    if a.ng != b.ng:
        raise ValueError(f"{a.name} has {a.ng} fingers and {b.name} {b.ng}, a common centroid "
                         f"needs equal counts")
    if a.ng % 2:
        raise ValueError(f"{a.name} and {b.name} have {a.ng} fingers each, an odd count cannot be "
                         f"split over two crossed rows")
    if dummy.ng % 4:
        raise ValueError(f"{dummy.name} has {dummy.ng} fingers, which cannot be split over both "
                         f"ends of two rows")

    # nets
    drain_a, gate_a, source_a, bulk_a = a.nets
    drain_b, gate_b, source_b, bulk_b = b.nets
    if (source_a, bulk_a) != (source_b, bulk_b):
        raise ValueError(f"{a.name} and {b.name} must share their source and bulk nets")
    if len({drain_a, drain_b, gate_a, gate_b, source_a, bulk_a}) != 6:
        raise ValueError(f"{a.name} and {b.name} need six distinct nets (two drains, two gates, "
                         f"tail and bulk), got {a.nets} and {b.nets}")
    if set(dummy.nets) != {bulk_a}:
        raise ValueError(f"{dummy.name} is no dummy: drain, gate, source and bulk must all be on "
                         f"{bulk_a}, got {dummy.nets}")
    return found, units


def rows(fingers):
    """Row 1 in ABBA order, row 2 the same with A and B exchanged."""
    first = ["a" if "abba"[index % 4] == "a" else "b" for index in range(fingers)]
    second = ["b" if role == "a" else "a" for role in first]
    return first, second


# ============================================================================
# Layout
# ============================================================================

def draw(top, case, subcircuit):
    """Two crossed rows, point-symmetric about the array centre with A and B exchanged."""
    kind = kind_of(case)
    gap = length(case, "gap", GAP)
    channel = length(case, "channel", CHANNEL)
    margin = length(case, "clearance", None, clearance(kind))
    ring_width = length(case, "ring_width", guard_ring.WIDTH)

    found, units = devices(case, subcircuit)
    drain_a, gate_a, tail, bulk = found["a"].nets
    drain_b, gate_b = found["b"].nets[:2]
    ends = found["dummy"].ng // 4
    order = [["dummy"] * ends + row + ["dummy"] * ends for row in rows(found["a"].ng)]
    active = [index for index, role in enumerate(order[0]) if role != "dummy"]

    # placement, gaps wide enough for a Metal2 strap between two strip wires
    _, _, shape = mos.footprint(top.layout(), units["a"])
    inset = shape.strips[0].center().x - shape.active.left
    narrowest = route.snap_up(2 * (kit.rule("Mn_b") + WIRE - inset))
    if gap < narrowest - 1e-9:
        raise ValueError(f"gap of {gap:g} um is below the {narrowest:g} um that a strap between "
                         f"two units needs")
    pitch = route.snap(shape.active.width() + gap)
    lift = route.snap(shape.active.height() + channel)
    placed = [[mos.place(top, units[role], route.snap(index * pitch), route.snap(number * lift))
               for index, role in enumerate(row)] for number, row in enumerate(order)]
    lower, upper = placed

    # one pSD box per PMOS row, as the units' own implants leave slots below the pSD space
    for row in placed:
        mos.merge_implants(top, row)

    # gate pads: row 1 A and row 2 B toward the channel, the others outward
    pads = {"a_inner": [], "a_outer": [], "b_inner": [], "b_outer": []}
    for index in active:
        if order[0][index] == "a":
            pads["a_inner"].append(mos.gate_contact(top, lower[index].gates[0], "top", REACH))
            pads["b_inner"].append(mos.gate_contact(top, upper[index].gates[0], "bottom", REACH))
        else:
            pads["b_outer"].append(mos.gate_contact(top, lower[index].gates[0], "bottom", REACH))
            pads["a_outer"].append(mos.gate_contact(top, upper[index].gates[0], "top", REACH))
    space = pads["b_inner"][0].bottom - pads["a_inner"][0].top
    if space < kit.rule("M1_b") - 1e-9:
        needed = channel + kit.rule("M1_b") - space
        raise ValueError(f"channel of {channel:g} um leaves no room for two gate lines, "
                         f"at least {needed:.2f} um is needed")

    # dummies tied beside their rows
    left_end, right_end = range(ends), range(len(order[0]) - ends, len(order[0]))
    bars = [(index, mos.tie(top, row[index], side, REACH))
            for row, side in ((lower, "bottom"), (upper, "top"))
            for index in (*left_end, *right_end)]

    # gate lines, each reaching the gap of its strap
    def gap_x(column):
        return route.snap((lower[column - 1].active.right + lower[column].active.left) / 2)

    centre_column = active[0] + len(active) // 2
    minus_x, tail_x, plus_x = (gap_x(centre_column + step) for step in (-1, 0, 1))
    line_end = kit.rule("V1_a") / 2 + kit.rule("V1_c1")
    lines = {key: mos.gate_line(top, pads[key], (x - line_end, x + line_end)) for key, x in
             (("a_inner", plus_x), ("a_outer", plus_x), ("b_inner", minus_x), ("b_outer", minus_x))}

    # gate straps on Metal2, ends kept past each Via1
    strap_end = kit.rule("V1_c1")
    for x, low, high in ((plus_x, lines["a_inner"], lines["a_outer"]),
                         (minus_x, lines["b_outer"], lines["b_inner"])):
        low, high = low.center().y, high.center().y
        route.cut(top, x, low, "Metal1")
        route.cut(top, x, high, "Metal1")
        route.wire(top, "Metal2", [(x, low - strap_end), (x, high + strap_end)], WIRE)

    # drains on Metal2 to the dp and dn buses in the channel
    centre = (lower[0].active.top + upper[0].active.bottom) / 2
    buses = {drain_a: route.snap(centre - SPREAD), drain_b: route.snap(centre + SPREAD)}
    nets = {"a": drain_a, "b": drain_b}
    wire_end = kit.rule("Vn_c1")
    drains = []
    for number, row in enumerate(placed):
        for index in active:
            strip = row[index].strips[-1] if number == 0 else row[index].strips[0]
            y_bus = buses[nets[order[number][index]]]
            x, y = strip.center().x, strip.center().y
            route.strip_via(top, x, y)
            route.wire(top, "Metal2", [(x, y), (x, y_bus + (wire_end if number == 0 else -wire_end))],
                       WIRE)
            route.cut(top, x, y_bus, "Metal2")
            drains.append(x)
    drain_buses = {net: route.bus(top, "Metal3", drains, y, WIRE) for net, y in buses.items()}

    # sources outward to two tail buses, joined in the centre gap
    tail_low = route.snap(lines["b_outer"].bottom - TAIL)
    tail_high = route.snap(lines["a_outer"].top + TAIL)
    sources = []
    for number, row in enumerate(placed):
        for index in active:
            strip = row[index].strips[0] if number == 0 else row[index].strips[-1]
            x, y = strip.center().x, strip.center().y
            route.strip_via(top, x, y)
            route.wire(top, "Metal2", [(x, y), (x, tail_low if number == 0 else tail_high)], WIRE)
            sources.append(x)
    tail_buses = [route.box(top, "Metal2.drawing", min(sources) - WIRE / 2, y - WIRE / 2,
                            max(sources) + WIRE / 2, y + WIRE / 2) for y in (tail_low, tail_high)]
    route.wire(top, "Metal2", [(tail_x, tail_low), (tail_x, tail_high)], WIRE)

    # ring around both rows
    clear = kdb.DBox(lower[0].bbox)
    for unit in lower + upper:
        clear += unit.bbox
    for shape in [bar for _, bar in bars] + list(lines.values()) + tail_buses \
            + list(drain_buses.values()):
        clear += shape
    clear = clear.enlarged(margin, margin)
    outer = guard_ring.ring(top, clear, RINGS[kind], bulk, ring_width)

    # dummy bars out to the ring
    for index, bar in bars:
        if index in left_end:
            route.box(top, "Metal1.drawing", outer.left + ring_width / 2, bar.bottom, bar.left, bar.top)
        else:
            route.box(top, "Metal1.drawing", bar.right, bar.bottom, outer.right - ring_width / 2, bar.top)

    # pins
    for net, line in ((gate_a, lines["a_outer"]), (gate_b, lines["b_outer"])):
        route.pin(top, "Metal1", net, line.left, line.bottom, line.left + line.height(), line.top)
    for net, bus in drain_buses.items():
        route.pin(top, "Metal3", net, bus.left, bus.bottom, bus.left + 0.5, bus.top)
    route.pin(top, "Metal2", tail, tail_buses[0].left, tail_buses[0].bottom,
              tail_buses[0].left + 0.5, tail_buses[0].top)
    return top
