# ----------------------------------------------------------------------------
# guard_ring.py    substrate and well guard rings
# ----------------------------------------------------------------------------

import klayout.db as kdb

from furl import kit
from furl.layout import route

# Own tap ring, not the kit's ntap1 and ptap1: those carry nBuLay or the
# Substrate marker, which would make each corner a separate device.
WIDTH = 0.36
KINDS = ("p", "n")


def well_margin():
    return kit.rule("NW_c")


def ring(cell, clear, kind, net=None, width=WIDTH):
    """Closed tap ring around the clear region (a DBox); returns its outer box.

    kind "p" is a p+ tap in p-well (substrate), "n" an n+ tap in n-well, whose
    well also covers the clear region for the PMOS devices inside it.
    """
    if kind not in KINDS:
        raise ValueError(f"guard ring kind '{kind}' is neither p nor n")
    minimum = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
    if width < minimum:
        raise ValueError(f"guard ring width {width} um is below {minimum} um")

    outer = kdb.DBox(route.snap(clear.left - width), route.snap(clear.bottom - width),
                     route.snap(clear.right + width), route.snap(clear.top + width))
    route.ring(cell, "Activ.drawing", outer, width)
    route.ring(cell, "Metal1.drawing", outer, width)

    # implant and well
    if kind == "p":
        grow = kit.rule("pSD_c1")
        implant = outer.enlarged(grow, grow)
        route.ring(cell, "pSD.drawing", implant, width + 2 * grow)
    else:
        margin = well_margin()
        route.box(cell, "NWell.drawing", outer.left - margin, outer.bottom - margin,
                  outer.right + margin, outer.top + margin)

    # contacts, sides trimmed so corner cuts keep their spacing
    trim = kit.rule("Cnt_b") / 2
    sides = [
        kdb.DBox(outer.left, outer.bottom, outer.right, outer.bottom + width),
        kdb.DBox(outer.left, outer.top - width, outer.right, outer.top),
        kdb.DBox(outer.left, outer.bottom + width + trim, outer.left + width, outer.top - width - trim),
        kdb.DBox(outer.right - width, outer.bottom + width + trim, outer.right, outer.top - width - trim),
    ]
    for side in sides:
        if side.height() > 2 * kit.rule("Cnt_c") + kit.rule("Cnt_a"):
            route.contacts(cell, side)

    if net:
        route.pin(cell, "Metal1", net, outer.left, outer.bottom, outer.left + width, outer.bottom + width)
    return outer


# ============================================================================
# Test case
# ============================================================================

def draw(top, case, subcircuit):
    """One NMOS from the cell netlist, ringed and pinned."""
    from furl.layout import mos

    device = subcircuit.device(case["device"])
    placed = mos.place(top, device, 0.0, 0.0)
    gate_pad = mos.gate_contact(top, placed.gates[0], "top")

    drain_net, gate_net, source_net, bulk_net = device.nets
    source, drain = placed.strips[0], placed.strips[-1]
    route.pin(top, "Metal1", source_net, source.left, source.bottom, source.right, source.top)
    route.pin(top, "Metal1", drain_net, drain.left, drain.bottom, drain.right, drain.top)
    route.pin(top, "Metal1", gate_net, gate_pad.left, gate_pad.bottom, gate_pad.right, gate_pad.top)

    clear = placed.bbox + gate_pad
    margin = float(case["clearance"])
    clear = clear.enlarged(margin, margin)
    return ring(top, clear, case["ring"], bulk_net, float(case.get("width", WIDTH)))
