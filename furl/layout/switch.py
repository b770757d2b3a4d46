# ----------------------------------------------------------------------------
# switch.py    CMOS transmission gate or single pass device
# ----------------------------------------------------------------------------

import klayout.db as kdb

from furl.layout import guard_ring, mos, route

WIRE   = 0.21
GAP    = 1.0
RISE   = 0.5     # active edge to the first strip bus
PITCH  = 0.45    # between the strip buses
CLEAR  = 0.5     # PMOS pass gate wire above the inverter's gate pad
KINDS  = {"tg": ("pass_n", "pass_p", "inverter_n", "inverter_p"), "n": ("pass_n",), "p": ("pass_p",)}
MODELS = {"pass_n": "sg13_lv_nmos", "inverter_n": "sg13_lv_nmos",
          "pass_p": "sg13_lv_pmos", "inverter_p": "sg13_lv_pmos"}
RINGS  = {"sg13_lv_nmos": "p", "sg13_lv_pmos": "n"}


# ============================================================================
# Case and devices
# ============================================================================

def nets(device):
    """Drain, gate, source and bulk of a netlist MOS."""
    if len(device.nets) != 4:
        raise ValueError(f"{device.name} has {len(device.nets)} nets, not 4")
    return device.nets


def kind_of(case):
    kind = case.get("kind", "tg")
    if not isinstance(kind, str) or kind not in KINDS:
        raise ValueError(f"case entry 'kind' must be one of {', '.join(KINDS)}, got {kind!r}")
    return kind


def devices(case, subcircuit):
    """The devices by role, checked against the kind, their models and their nets."""
    kind = kind_of(case)
    roles = KINDS[kind]
    names = case.get("devices")
    if not isinstance(names, dict) or any(not isinstance(name, str) for name in names.values()):
        raise ValueError(f"case entry 'devices' must map roles to device names, got {names!r}")
    extra = [role for role in names if role not in roles]
    if extra:
        raise ValueError(f"a switch of kind {kind} has no {', '.join(extra)}, it holds "
                         f"{', '.join(roles)} only")
    missing = [role for role in roles if role not in names]
    if missing:
        raise ValueError(f"a switch of kind {kind} needs {', '.join(missing)} in case entry "
                         f"'devices'")
    found = {role: subcircuit.device(names[role]) for role in roles}

    for role, device in found.items():
        if device.model != MODELS[role]:
            raise ValueError(f"{device.name}: model {device.model}, the {role} device is a "
                             f"{MODELS[role]}")
    for role in ("pass_n", "pass_p"):
        if role in found:
            drain, gate, source, bulk = nets(found[role])
            if bulk in (drain, gate, source) or bulk not in subcircuit.ports:
                raise ValueError(f"{found[role].name}: bulk {bulk} is not the rail of its ring, "
                                 f"which must be a port apart from {drain}, {gate} and {source}")
    if kind != "tg":
        return found

    # transmission gate and its inverter
    pass_n, pass_p = found["pass_n"], found["pass_p"]
    side_a, enable, side_b, vss = nets(pass_n)
    enable_bar, vdd = nets(pass_p)[1], nets(pass_p)[3]
    for inverter in (found["inverter_n"], found["inverter_p"]):
        if nets(inverter)[1] != enable or enable_bar not in (nets(inverter)[0], nets(inverter)[2]):
            raise ValueError(f"{inverter.name} does not drive the PMOS pass gate from the enable")
    for inverter, rail in ((found["inverter_n"], vss), (found["inverter_p"], vdd)):
        drain, _, source, bulk = nets(inverter)
        if {drain, source} != {enable_bar, rail} or bulk != rail:
            raise ValueError(f"{inverter.name}: source and bulk must be on {rail}, the rail of its "
                             f"ring, got {nets(inverter)}")
    if vss == vdd:
        raise ValueError(f"both rings of the switch are on {vss}")
    if {nets(pass_p)[0], nets(pass_p)[2]} != {side_a, side_b}:
        raise ValueError("pass devices do not share their channel nets")
    if pass_n.ng != pass_p.ng or pass_n.l_um != pass_p.l_um:
        raise ValueError("pass devices need equal fingers and lengths to share their strips")
    if found["inverter_n"].ng != 1 or found["inverter_p"].ng != 1:
        raise ValueError("the local inverter is drawn with single fingers")
    return found


# ============================================================================
# Layout
# ============================================================================

def draw(top, case, subcircuit):
    """A transmission gate, or one pass device in a ring of its own."""
    margin = float(case["clearance"])
    ring_width = float(case.get("ring_width", guard_ring.WIDTH))
    found = devices(case, subcircuit)
    if kind_of(case) == "tg":
        return draw_gate(top, case, found, margin, ring_width)
    return draw_single(top, next(iter(found.values())), margin, ring_width)


def draw_single(top, device, margin, ring_width):
    """Gate pads below the diffusion, strips up to one bus per channel net."""
    side_a, enable, side_b, rail = nets(device)
    placed = mos.place(top, device, 0.0, 0.0)
    pads = [mos.gate_contact(top, gate, "bottom") for gate in placed.gates]
    line = mos.gate_line(top, pads)

    # alternate strips to a and b
    heights = {side_a: route.snap(placed.active.top + RISE),
               side_b: route.snap(placed.active.top + RISE + PITCH)}
    columns = {side_a: [], side_b: []}
    reach = route.cut_reach()
    for index, strip in enumerate(placed.strips):
        name = side_a if index % 2 == 0 else side_b
        x = strip.center().x
        route.strip_via(top, x, strip.center().y)
        route.wire(top, "Metal2", [(x, strip.center().y), (x, heights[name] + reach - WIRE / 2)], WIRE)
        columns[name].append(x)
    buses = []
    for name, xs in columns.items():
        if len(xs) > 1:
            for x in xs:
                route.cut(top, x, heights[name], "Metal2")
            buses.append(route.bus(top, "Metal3", xs, heights[name], WIRE))

    # ring tied to the bulk
    clear = placed.bbox + line
    for shape in pads + buses:
        clear += shape
    clear += kdb.DPoint(placed.active.center().x, heights[side_b] + reach)
    clear = clear.enlarged(margin, margin)
    guard_ring.ring(top, clear, RINGS[device.model], rail, ring_width)

    # pins
    half = WIRE / 2
    route.pin(top, "Metal1", enable, line.left, line.bottom, line.left + line.height(), line.top)
    for name, xs in columns.items():
        y = heights[name] + reach
        route.pin(top, "Metal2", name, xs[0] - half, y - 0.5, xs[0] + half, y)
    return top


def draw_gate(top, case, found, margin, ring_width):
    """Pass pair left, inverter right; NMOS ringed below, PMOS in a well ring above."""
    spacing = float(case["column"])
    pass_n, pass_p = found["pass_n"], found["pass_p"]
    inverter_n, inverter_p = found["inverter_n"], found["inverter_p"]
    side_a, enable, side_b, vss = nets(pass_n)
    vdd = nets(pass_p)[3]

    # NMOS row
    n_pass = mos.place(top, pass_n, 0.0, 0.0)
    n_inverter = mos.place(top, inverter_n, n_pass.active.right + spacing, 0.0)
    n_pads = [mos.gate_contact(top, gate, "bottom") for gate in n_pass.gates + n_inverter.gates]
    enable_y = n_pads[0].center().y
    column_x = route.snap(n_inverter.active.right + spacing)
    route.wire(top, "Metal1", [(n_pads[0].center().x, enable_y), (column_x, enable_y)], WIRE)
    route.via_stack(top, column_x, enable_y, "Metal1", "Metal2")

    n_clear = n_pass.bbox + n_inverter.bbox
    for pad in n_pads:
        n_clear += pad
    n_clear += kdb.DPoint(column_x + 0.3, enable_y)
    n_clear = n_clear.enlarged(margin, margin)
    n_outer = guard_ring.ring(top, n_clear, "p", vss, ring_width)

    # PMOS row, placed above the well margin
    endcap = n_pass.active.bottom - n_pass.bbox.bottom
    well_margin = guard_ring.well_margin()
    p_base = route.snap_up(n_outer.top + GAP + well_margin + ring_width + margin + endcap)

    # a pass device no taller than the inverter is raised, so that its gate wire
    # passes the inverter's gate pad
    _, _, pass_shape = mos.footprint(top.layout(), pass_p)
    _, _, inverter_shape = mos.footprint(top.layout(), inverter_p)
    shortfall = inverter_shape.bbox.top + mos.pad_side() / 2 + CLEAR - pass_shape.bbox.top
    p_pass = mos.place(top, pass_p, 0.0, p_base + max(0.0, route.snap_up(shortfall)))
    p_inverter = mos.place(top, inverter_p, p_pass.active.right + spacing, p_base)
    p_pass_pads = [mos.gate_contact(top, gate, "top") for gate in p_pass.gates]
    p_inverter_pads = [mos.gate_contact(top, gate, "top") for gate in p_inverter.gates]

    # enable to the inverter PMOS gate, up the column
    inverter_gate_y = p_inverter_pads[0].center().y
    route.via_stack(top, column_x, inverter_gate_y, "Metal1", "Metal2")
    route.wire(top, "Metal2", [(column_x, enable_y), (column_x, inverter_gate_y)], WIRE)
    route.wire(top, "Metal1", [(p_inverter_pads[0].center().x, inverter_gate_y), (column_x, inverter_gate_y)], WIRE)

    # inverter output to the PMOS pass gates; a single finger is symmetric, so
    # the output takes the left strip whichever side the netlist names drain
    output_x = n_inverter.strips[0].center().x
    pass_gate_y = p_pass_pads[0].center().y
    if pass_gate_y < p_inverter_pads[0].top + CLEAR - 1e-9:
        raise ValueError("the PMOS pass device is too short to clear the inverter gate wire")
    route.strip_via(top, output_x, n_inverter.strips[0].center().y)
    route.strip_via(top, output_x, p_inverter.strips[0].center().y)
    route.via_stack(top, output_x, pass_gate_y, "Metal1", "Metal2")
    route.wire(top, "Metal2", [(output_x, n_inverter.strips[0].center().y), (output_x, pass_gate_y)], WIRE)
    route.wire(top, "Metal1", [(p_pass_pads[0].center().x, pass_gate_y), (output_x, pass_gate_y)], WIRE)

    # channel strips between the rows, alternate strips bussed on Metal3
    columns = {side_a: [], side_b: []}
    for index, (strip_n, strip_p) in enumerate(zip(n_pass.strips, p_pass.strips)):
        x = strip_n.center().x
        route.strip_via(top, x, strip_n.center().y)
        route.strip_via(top, x, strip_p.center().y)
        route.wire(top, "Metal2", [(x, strip_n.center().y), (x, strip_p.center().y)], WIRE)
        columns[side_a if index % 2 == 0 else side_b].append(x)

    p_clear = p_pass.bbox + p_inverter.bbox
    for pad in p_pass_pads + p_inverter_pads:
        p_clear += pad
    p_clear += kdb.DPoint(column_x + 0.3, inverter_gate_y)
    p_clear = p_clear.enlarged(margin, margin)
    p_clear.bottom = min(p_clear.bottom, p_base - margin - endcap)
    p_outer = guard_ring.ring(top, p_clear, "n", vdd, ring_width)
    if p_outer.bottom - well_margin < n_outer.top + GAP - 1e-6:
        raise RuntimeError("well ring too close to the substrate ring")

    gap_bottom = n_outer.top
    for row, name in enumerate((side_a, side_b)):
        if len(columns[name]) > 1:
            y = route.snap(gap_bottom + 0.3 + 0.45 * row)
            for x in columns[name]:
                route.cut(top, x, y, "Metal2")
            route.bus(top, "Metal3", columns[name], y, WIRE)

    # supply straps from the inverter sources to their rings
    for placed, outer in ((n_inverter, n_outer), (p_inverter, p_outer)):
        strip = placed.strips[-1]
        route.box(top, "Metal1.drawing", strip.left, strip.bottom, outer.right - ring_width / 2, strip.top)

    # pins
    half = WIRE / 2
    pad = n_pads[0]
    route.pin(top, "Metal1", enable, pad.left, pad.bottom, pad.right, pad.top)
    pin_y = route.snap(gap_bottom + GAP - 0.1)
    for name in (side_a, side_b):
        x = columns[name][0]
        route.pin(top, "Metal2", name, x - half, pin_y - 0.25, x + half, pin_y + 0.25)
    return top
