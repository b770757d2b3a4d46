# ----------------------------------------------------------------------------
# mirror_cascode.py    low-voltage cascode current mirror, ratio 1:N
# ----------------------------------------------------------------------------

import klayout.db as kdb

from furl.layout import guard_ring, mos, route

WIRE    = 0.21
GAP     = 0.6
CHANNEL = 2.0
RINGS   = {"sg13_lv_nmos": "p", "sg13_lv_pmos": "n"}


def ratio_of(case):
    ratio = case.get("ratio")
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
        raise ValueError(f"mirror ratio must be a whole number of 1 or more, got {ratio!r}")
    return ratio


def order(inputs, outputs):
    """Input units spread evenly among the output units, as 'a' and 'b'."""
    total = inputs + outputs
    spots = {int((index + 0.5) * total / inputs) for index in range(inputs)}
    return ["a" if position in spots else "b" for position in range(total)]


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

def devices(case, subcircuit):
    names = case["devices"]
    ratio = ratio_of(case)
    found = {role: subcircuit.device(names[role]) for role in
             ("input", "output", "input_cascode", "output_cascode", "source_dummy", "cascode_dummy")}

    source = mos.unit(found["input"])
    cascode = mos.unit(found["input_cascode"])
    rows = {
        "source": {"a": units(found["input"]), "b": units(found["output"], source),
                   "dummy": units(found["source_dummy"], source)},
        "cascode": {"a": units(found["input_cascode"]), "b": units(found["output_cascode"], cascode),
                    "dummy": units(found["cascode_dummy"], cascode)},
    }
    for row in rows.values():
        if len(row["b"]) != ratio * len(row["a"]):
            raise ValueError(f"the netlist holds {len(row['b'])} output and {len(row['a'])} input "
                             f"units, which is not the ratio 1:{ratio} of the case")
        if len(row["dummy"]) % 2:
            raise ValueError(f"{len(row['dummy'])} dummy units cannot be split over both row ends")
    if len(rows["source"]["a"]) != len(rows["cascode"]["a"]):
        raise ValueError("input source and input cascode need the same number of units")
    if source.model != cascode.model:
        raise ValueError("sources and cascodes must be of one device type")
    return found, rows


# ============================================================================
# Layout
# ============================================================================

def draw(top, case, subcircuit):
    """Sources in the bottom row, cascodes above, each column one stack."""
    layout = top.layout()
    gap = float(case.get("gap", GAP))
    channel = float(case.get("channel", CHANNEL))
    margin = float(case["clearance"])
    ring_width = float(case.get("ring_width", guard_ring.WIDTH))

    found, rows = devices(case, subcircuit)
    rail = found["input"].nets[3]
    iin = found["input"].nets[1]
    iout = found["output_cascode"].nets[0]
    vcas = found["input_cascode"].nets[1]
    inner_input, inner_output = found["input"].nets[0], found["output"].nets[0]
    if found["input_cascode"].nets[0] != iin:
        raise ValueError("the input cascode drain must be the mirror input (the sources' gate)")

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

    # inner nodes, one Metal2 column per stack
    bus_y = route.snap((source_shape.active.top + cascode_y) / 2)
    inner_xs = {inner_input: [], inner_output: []}
    for index in active:
        x = sources[index].strips[-1].center().x
        low = sources[index].strips[-1].center().y
        high = cascodes[index].strips[-1].center().y
        route.strip_via(top, x, low)
        route.strip_via(top, x, high)
        route.wire(top, "Metal2", [(x, low), (x, high)], WIRE)
        inner_xs[inner_input if columns[index] == "a" else inner_output].append(x)
    for xs in inner_xs.values():
        if len(xs) > 1:
            for x in xs:
                route.cut(top, x, bus_y, "Metal2")
            route.bus(top, "Metal3", xs, bus_y, WIRE)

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
    outer = guard_ring.ring(top, clear, RINGS[source_unit.model], rail, ring_width)

    # rail straps: source strips down, cascode dummy bars out to the ring
    ring_middle_bottom = outer.bottom + ring_width / 2
    for index, placed in enumerate(sources):
        strips = placed.strips if columns[index] == "dummy" else placed.strips[:1]
        for strip in strips:
            route.box(top, "Metal1.drawing", strip.left, ring_middle_bottom, strip.right, strip.bottom)
    for index, bar in cascode_bars.items():
        if index in left_end:
            route.box(top, "Metal1.drawing", outer.left + ring_width / 2, bar.bottom, bar.left, bar.top)
        else:
            route.box(top, "Metal1.drawing", bar.right, bar.bottom, outer.right - ring_width / 2, bar.top)

    # pins
    route.pin(top, "Metal1", iin, source_line.left, source_line.bottom,
              source_line.left + source_line.height(), source_line.top)
    route.pin(top, "Metal1", vcas, cascode_line.left, cascode_line.bottom,
              cascode_line.left + cascode_line.height(), cascode_line.top)
    route.pin(top, "Metal2", iout, output_bus.left, output_bus.bottom,
              output_bus.left + 0.5, output_bus.top)
    return top
