# ----------------------------------------------------------------------------
# mos.py    kit transistor placement and terminals
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as kdb

from furl import kit
from furl.layout import route

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


@dataclass
class Placed:
    """A placed transistor: diffusion, gate fingers and source/drain strips."""
    active: kdb.DBox
    gates: list
    strips: list

    @property
    def bbox(self):
        box = self.active.dup()
        for gate in self.gates:
            box += gate
        return box


def shapes_of(cell, name):
    index = route.layer_index(cell.layout(), name)
    return [shape.dbox for shape in cell.each_shape(index) if shape.is_box() or shape.is_polygon()]


def place(top, device, x, y):
    """Places the kit PCell for a netlist device with its active corner at (x, y)."""
    if device.model not in MODELS:
        raise ValueError(f"{device.name}: model {device.model} is not a low-voltage MOS")
    if "m" in device.params and device.params["m"] not in ("1", "1.0"):
        raise ValueError(f"{device.name}: m={device.params['m']}, draw the devices instead")
    pcell = kit.pcell(top.layout(), MODELS[device.model], model=device.model,
                      w=f"{device.w_um}u", l=f"{device.l_um}u", ng=str(device.ng))

    # PCell origin sits at the active corner
    actives = shapes_of(pcell, "Activ.drawing")
    active = actives[0]
    for shape in actives:
        active += shape
    shift = kdb.DVector(x - active.left, y - active.bottom)
    top.insert(kdb.DCellInstArray(pcell.cell_index(), kdb.DTrans(shift)))

    gates = sorted({(g.left, g.right): g for g in shapes_of(pcell, "GatPoly.drawing")}.values(),
                   key=lambda g: g.left)
    strips = []
    for strip in shapes_of(pcell, "Metal1.drawing"):
        if strip.height() >= active.height() - 1e-6 and all(strip != s for s in strips):
            strips.append(strip)
    strips.sort(key=lambda s: s.left)
    if len(gates) != device.ng or len(strips) != device.ng + 1:
        raise RuntimeError(f"{device.name}: PCell drew {len(gates)} gates and {len(strips)} strips")
    return Placed(active.moved(shift), [g.moved(shift) for g in gates], [s.moved(shift) for s in strips])


def gate_contact(top, gate, side="top", reach=0.3):
    """Extends a gate finger past the diffusion and lands it on a Metal1 pad."""
    # pad kept above the Metal1 minimum area, not just the contact enclosure
    pad = max(kit.rule("Cnt_a") + 2 * kit.rule("Cnt_d"), 0.32)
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
