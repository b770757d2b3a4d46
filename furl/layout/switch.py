# ----------------------------------------------------------------------------
# switch.py    CMOS transmission gate with local inverter
# ----------------------------------------------------------------------------

import klayout.db as kdb

from furl.layout import guard_ring, mos, route

WIRE = 0.21
GAP = 1.0


def nets(device):
    """Drain, gate, source and bulk of a netlist MOS."""
    if len(device.nets) != 4:
        raise ValueError(f"{device.name} has {len(device.nets)} nets, not 4")
    return device.nets


def draw(top, case, subcircuit):
    """Pass pair left, inverter right; NMOS ringed below, PMOS in a well ring above."""
    margin = float(case["clearance"])
    spacing = float(case["column"])
    ring_width = float(case.get("ring_width", guard_ring.WIDTH))
    names = case["devices"]
    pass_n = subcircuit.device(names["pass_n"])
    pass_p = subcircuit.device(names["pass_p"])
    inverter_n = subcircuit.device(names["inverter_n"])
    inverter_p = subcircuit.device(names["inverter_p"])

    side_a, _, side_b, _ = nets(pass_n)
    enable = nets(pass_n)[1]
    enable_bar = nets(pass_p)[1]
    for inverter in (inverter_n, inverter_p):
        if nets(inverter)[1] != enable or enable_bar not in (nets(inverter)[0], nets(inverter)[2]):
            raise ValueError(f"{inverter.name} does not drive the PMOS pass gate from the enable")
    if {nets(pass_p)[0], nets(pass_p)[2]} != {side_a, side_b}:
        raise ValueError("pass devices do not share their channel nets")
    vss = nets(pass_n)[3]
    vdd = nets(pass_p)[3]

    if pass_n.ng != pass_p.ng or pass_n.l_um != pass_p.l_um:
        raise ValueError("pass devices need equal fingers and lengths to share their strips")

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
    p_pass = mos.place(top, pass_p, 0.0, p_base)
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
    if inverter_n.ng != 1 or inverter_p.ng != 1:
        raise ValueError("the local inverter is drawn with single fingers")
    output_x = n_inverter.strips[0].center().x
    pass_gate_y = p_pass_pads[0].center().y
    if pass_gate_y < p_inverter_pads[0].top + 0.5:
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
