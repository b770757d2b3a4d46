# ----------------------------------------------------------------------------
# mos.py    kit transistor placement and terminals
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as kdb

from furl import kit, spice
from furl.layout import route

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


@dataclass
class Placed:
    """A placed transistor: diffusion, gate fingers, source/drain strips and p+ implant."""
    active: kdb.DBox
    gates: list
    strips: list
    implant: kdb.DBox = None

    @property
    def bbox(self):
        box = self.active.dup()
        for gate in self.gates:
            box += gate
        return box


def shapes_of(cell, name):
    index = route.layer_index(cell.layout(), name)
    return [shape.dbox for shape in cell.each_shape(index) if shape.is_box() or shape.is_polygon()]


def check_size(device):
    """Raises on a finger narrower or shorter than the kit allows."""
    if device.model not in MODELS:
        raise ValueError(f"{device.name}: model {device.model} is not a low-voltage MOS")
    if device.ng < 1:
        raise ValueError(f"{device.name}: ng={device.ng}, at least one finger is needed")
    kind = MODELS[device.model]
    width = device.w_um / device.ng
    minimum_width = kit.length(f"{kind}_minW")
    minimum_length = kit.length(f"{kind}_minL")
    if width < minimum_width - 1e-9:
        raise ValueError(f"{device.name}: finger width {width:g} um is below the kit's minimum "
                         f"of {minimum_width:g} um")
    if device.l_um < minimum_length - 1e-9:
        raise ValueError(f"{device.name}: L = {device.l_um:g} um is below the kit's minimum "
                         f"of {minimum_length:g} um")


def unit(device, name=None):
    """One finger of a netlist device, as a single-finger device of its own."""
    check_size(device)
    params = {"w": f"{device.w_um / device.ng:g}u", "l": f"{device.l_um:g}u", "ng": "1"}
    return spice.Device(name or device.name, device.model, device.nets, params)


def footprint(layout, device):
    """The kit PCell of a device and its active, gates and strips, active corner at 0, 0."""
    check_size(device)
    if "m" in device.params and device.params["m"] not in ("1", "1.0"):
        raise ValueError(f"{device.name}: m={device.params['m']}, draw the devices instead")
    pcell = kit.pcell(layout, MODELS[device.model], model=device.model,
                      w=f"{device.w_um}u", l=f"{device.l_um}u", ng=str(device.ng))

    # PCell origin sits at the active corner
    actives = shapes_of(pcell, "Activ.drawing")
    active = actives[0]
    for shape in actives:
        active += shape
    shift = kdb.DVector(-active.left, -active.bottom)

    gates = sorted({(g.left, g.right): g for g in shapes_of(pcell, "GatPoly.drawing")}.values(),
                   key=lambda g: g.left)
    strips = []
    for strip in shapes_of(pcell, "Metal1.drawing"):
        if strip.height() >= active.height() - 1e-6 and all(strip != s for s in strips):
            strips.append(strip)

    # A finger narrower than a contact gets dog-bone ends, whose strips are shorter.
    if not strips:
        cuts = shapes_of(pcell, "Cont.drawing")
        strips = [strip for strip in shapes_of(pcell, "Metal1.drawing")
                  if any(strip.contains(cut.center()) for cut in cuts)]
    strips.sort(key=lambda s: s.left)
    if len(gates) != device.ng or len(strips) != device.ng + 1:
        raise RuntimeError(f"{device.name}: PCell drew {len(gates)} gates and {len(strips)} strips")
    implants = shapes_of(pcell, "pSD.drawing")
    implant = None
    for shape in implants:
        implant = shape.moved(shift) if implant is None else implant + shape.moved(shift)
    placed = Placed(active.moved(shift), [g.moved(shift) for g in gates],
                    [s.moved(shift) for s in strips], implant)
    return pcell, shift, placed


def place(top, device, x, y):
    """Places the kit PCell for a netlist device with its active corner at (x, y)."""
    pcell, shift, shape = footprint(top.layout(), device)
    offset = kdb.DVector(x, y)
    top.insert(kdb.DCellInstArray(pcell.cell_index(), kdb.DTrans(shift + offset)))
    return Placed(shape.active.moved(offset), [g.moved(offset) for g in shape.gates],
                  [s.moved(offset) for s in shape.strips],
                  shape.implant.moved(offset) if shape.implant is not None else None)


def pad_side():
    """Side of a gate pad, kept above the Metal1 minimum area, not just the contact enclosure."""
    return max(kit.rule("Cnt_a") + 2 * kit.rule("Cnt_d"), 0.32)


def line_space():
    """Metal1 space between two parallel gate lines.

    A line is as tall as its pads, so past 0.3 um it is a wide line, and two
    such lines keep the wide-line space of M1.e over their run, not M1.b.
    """
    if pad_side() > kit.rule("M1_e_w"):
        return max(kit.rule("M1_b"), kit.rule("M1_e"))
    return kit.rule("M1_b")


def gate_contact(top, gate, side="top", reach=0.3):
    """Extends a gate finger past the diffusion and lands it on a Metal1 pad."""
    pad = pad_side()
    centre = gate.center().x
    if side == "top":
        start, near = gate.top, gate.top + reach
        far = near + pad
    else:
        start, near = gate.bottom, gate.bottom - reach
        far = near - pad
    route.box(top, "GatPoly.drawing", gate.left, min(start, near), gate.right, max(start, near))
    poly_pad = route.box(top, "GatPoly.drawing", min(gate.left, centre - pad / 2), min(near, far),
                         max(gate.right, centre + pad / 2), max(near, far))
    route.contacts(top, poly_pad)
    return route.box(top, "Metal1.drawing", poly_pad.left, poly_pad.bottom, poly_pad.right, poly_pad.top)


def tie(top, placed, side="bottom", reach=0.3):
    """Gates and strips of a dummy joined on one Metal1 bar beside its diffusion."""
    pads = [gate_contact(top, gate, side, reach) for gate in placed.gates]
    bar = route.box(top, "Metal1.drawing", placed.strips[0].left, pads[0].bottom,
                    placed.strips[-1].right, pads[0].top)
    for strip in placed.strips:
        if side == "top":
            route.box(top, "Metal1.drawing", strip.left, strip.top, strip.right, bar.bottom)
        else:
            route.box(top, "Metal1.drawing", strip.left, bar.top, strip.right, strip.bottom)
    return bar


def gate_line(top, pads, extra=()):
    """A Metal1 line through gate pads of one height, stretched to reach extra x."""
    xs = [pad.center().x for pad in pads] + list(extra)
    bottom, height = pads[0].bottom, pads[0].height()
    if any(abs(pad.bottom - bottom) > 1e-6 or abs(pad.height() - height) > 1e-6 for pad in pads):
        raise ValueError("gate pads of one line must share their height")
    half = pads[0].width() / 2 if len(xs) == 1 else 0.0
    return route.box(top, "Metal1.drawing", min(xs) - half, bottom, max(xs) + half, bottom + height)


def merge_implants(top, row):
    """One pSD box over a row of PMOS units, so that no pSD slot is left between them."""
    implants = [placed.implant for placed in row if placed.implant is not None]
    if not implants:
        return None
    cover = implants[0]
    for implant in implants[1:]:
        cover = cover + implant
    return route.box(top, "pSD.drawing", cover.left, cover.bottom, cover.right, cover.top)
