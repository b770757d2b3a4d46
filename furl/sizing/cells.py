# ----------------------------------------------------------------------------
# cells.py    devices of furl_ota, furl_ota_hold and furl_bias around the roles
# ----------------------------------------------------------------------------

# The roles of ota.py are the devices that the gain and settling figures rest
# on. The schematics need more: the reference diodes and their current copies,
# the wake copies, the switches of the common-mode loop and of power-down, and
# the capacitors of the common-mode loop. This module sizes them from the roles
# and the bias loop, and the sizes file carries them, so that no size is typed
# into a schematic.
#
# Units. A diode one finger wide does not carry the current density of a
# device of wide fingers at the same gate voltage: the kit's narrow-width
# effects move it by up to 40 %, and by a different amount at each corner, and
# a stack of fingers in series differs from one finger by the short-channel
# effects of its greater length. Every current that a reference line sets is
# therefore made of one unit, one line current in one finger: each biased role
# of the OTA is P fingers of one width and its reference diode is one of those
# fingers. Each line is fed by one finger of the loop's devices, which are made
# of COPY_STACK fingers, so a line carries a third of the loop current. An NMOS
# finger of the loop copies the wide device, on its own share of the loop's
# rppd, so that its drain sits near the wide device's drain and the PMOS lines
# it feeds carry the same current as the NMOS lines.
#
# The sink reset line of each OTA is a replica of the folding node: two
# folding-source fingers feed it, a tail finger under an input-pair slice takes
# one line current away, and a PMOS cascode slice carries the rest, one line,
# into a sink finger connected as a diode. Whatever the folding source and tail lines give at a
# corner, the sink reset line sets the sinks to the current that the folding
# nodes leave them.

import math

from furl.sizing import bias, ota
from furl.sizing.devices import MODELS, SizingError

SWITCH       = (0.5, 0.13)   # W and L of the small switches: common-mode reset, logic
PULL         = (0.5, 0.13)   # W and L of every power-down pull device and output clamp
WAKE_SWITCH  = (0.5, 0.13)   # W and L of the wake joins and the copies' drain switches
WAKE_PULL    = (0.15, 1.0)   # weak, so that an overlap with the joins at the one-shot's end draws little
GRID         = 0.005         # kit grid, um
UNIT_MIN     = 0.3           # least finger width of a biased role, um (contacts need it)


def snap(width):
    return round(max(ota.minimum_width(), GRID * math.ceil(width / GRID - 1e-6)), 3)


def mos(kind, width, length, fingers=None):
    if fingers is None:
        count = max(1, math.ceil(width / ota.FINGER_MAX - 1e-9))
        width = snap(width / count) * count
        fingers = count
    return {"model": MODELS[kind], "w": round(width, 3), "l": length, "ng": fingers}


def cap(value, constants):
    """A square cap_cmim of the given value at tt, from its area and edge capacitance."""
    area, edge = constants          # F/um2 and F/um
    side = (-4 * edge + math.sqrt(16 * edge ** 2 + 4 * area * value)) / (2 * area)
    side = round(GRID * math.ceil(side / GRID), 3)
    return {"model": "cap_cmim", "w": side, "l": side, "farad": value}


def cap_units(unit, count):
    """A capacitor of count equal units of furl_cap_array, which places them in pairs."""
    return dict(unit, units=count, farad=unit["farad"] * count)


# ============================================================================
# Units of the biased roles
# ============================================================================

# Each line: the level it serves, the role whose devices it biases, and the
# line's name in the wake sizing
LINES = {
    "nbt_x2":   ("x2",   "tail",         "tail x2"),
    "pbf_x2":   ("x2",   "fold",         "folding sources x2"),
    "nbt_hold": ("hold", "tail",         "tail hold"),
    "pbf_hold": ("hold", "fold",         "folding sources hold"),
    "pbb":      ("x2",   "booster_tail", "booster tails"),
}


def line_counts(targets, level):
    """Line currents P of each biased role: an even number for the tail and the
    folding sources, which carry the same current, half of it for the sinks."""
    tail = getattr(targets, ota.LEVELS[level])
    pairs = max(1, round(tail / bias.REFERENCE / 2))
    return {"tail": 2 * pairs, "fold": 2 * pairs, "sink": pairs,
            "booster_tail": max(1, round(targets.booster_tail / bias.REFERENCE))}


def tail_current(targets, level):
    """The tail that the reference lines give one OTA at tt."""
    return line_counts(targets, level)["tail"] * bias.REFERENCE


def apply_units(targets, sizes, level):
    """One finger per line current for the biased roles, and cascode fingers, in place.

    A role whose fingers would be narrower than UNIT_MIN is widened to it. The
    PMOS cascode gets fingers whose current divides its replica's, so that the
    replica is a whole number of cascode fingers. Returns each role's P.
    """
    counts = line_counts(targets, level)
    for role, count in counts.items():
        unit = snap(max(sizes.widths[role] / count, UNIT_MIN))
        sizes.widths[role], sizes.fingers[role] = round(unit * count, 3), count
    half = counts["sink"]
    lines = round(ota.REPLICA_CURRENTS[level] / bias.REFERENCE)
    width = sizes.widths["pcascode"]
    for fingers in range(max(1, math.ceil(width / ota.FINGER_MAX - 1e-9)), half + 1):
        if (lines * fingers) % half == 0 and width / fingers >= UNIT_MIN - 1e-9:
            break
    else:
        raise SizingError(f"{level}: no PMOS cascode finger count makes the replica whole fingers")
    unit = snap(width / fingers)
    sizes.widths["pcascode"], sizes.fingers["pcascode"] = round(unit * fingers, 3), fingers
    replica = lines * fingers // half
    sizes.widths["replica"], sizes.fingers["replica"] = round(unit * replica, 3), replica
    return counts


def finger(sizes, role):
    kind, width, length = sizes.device(role)
    return mos(kind, width / sizes.fingers[role], length, 1)


# ============================================================================
# Reference lines
# ============================================================================

def loop_copies(core, count):
    """PMOS and NMOS loop copies of count line currents.

    The loop's PMOS are COPY_STACK fingers each, so a PMOS copy is count of
    those fingers. The wide NMOS is RATIO COPY_STACK fingers on the loop's
    rppd, so an NMOS copy is RATIO count of its fingers, on an rppd of
    COPY_STACK / count times the loop's, which drops what the loop's does.
    """
    pmos = core.pmos_width / bias.COPY_STACK
    nmos = core.nmos_width / bias.COPY_STACK
    return (mos("pmos", pmos * count, bias.CORE_LENGTH, count),
            mos("nmos", nmos * bias.RATIO * count, bias.CORE_LENGTH, bias.RATIO * count))


SWITCH_CURRENT = 0.5e-6   # A that one wake switch width carries


def wake_switches(current):
    """Drain switches of copies that carry current, widened so their drop stays small."""
    width, length = WAKE_SWITCH
    scale = max(1, round(current / SWITCH_CURRENT))
    return {"switch_n": mos("nmos", width * scale, length), "switch_p": mos("pmos", width * scale, length)}


def copies(item, count):
    """count fingers of a one-finger device, as one device."""
    return dict(item, w=round(item["w"] * count, 3), ng=item["ng"] * count)


def reference_lines(targets, levels, core, multiples, resistor):
    """Diode finger, loop copy and wake copies of every reference line.

    A line of multiple M carries M times its current during the one-shot: M - 1
    diode fingers join it through a drain switch, and M - 1 source units are
    gated from the wake loop, so the current density does not change.
    """
    lines = {}
    for name, (level, role, _) in LINES.items():
        sizes = levels[level]
        kind = sizes.kinds[role]
        number = multiples[name]
        pmos, nmos = loop_copies(core, 1)
        entry = {"kind": kind, "current": bias.REFERENCE, "multiple": number,
                 "units": sizes.fingers[role], "diode": finger(sizes, role),
                 "source": pmos if kind == "nmos" else nmos}
        if kind == "pmos":
            entry["source_rppd"] = resistor(core.resistance * bias.COPY_STACK)
        if number > 1:
            entry["diode_copies"] = copies(finger(sizes, role), number - 1)
            entry.update(wake_switches((number - 1) * bias.REFERENCE))
            pmos, nmos = loop_copies(core, number - 1)
            entry["source_copies"] = pmos if kind == "nmos" else nmos
            if kind == "pmos":
                entry["source_copies_rppd"] = resistor(core.resistance * bias.COPY_STACK / (number - 1))
        lines[name] = entry
    return lines


def sink_replicas(levels, core, multiples):
    """The sink reset line of each OTA, a replica of its folding node.

    Its wake copies are M - 1 copies of the whole replica, so that they carry
    the folding current less the tail current of the corner, as the replica does.
    """
    replicas = {}
    for level, sizes in levels.items():
        cascode = finger(sizes, "pcascode")
        per_finger = round(ota.REPLICA_CURRENTS[level] / bias.REFERENCE) / sizes.fingers["replica"]
        cascode["w"] = snap(cascode["w"] / per_finger)
        fold = finger(sizes, "fold")
        # an input-pair slice of one line current on the tail finger holds its
        # drain near the OTA's tail node, its gate on the PMOS cascode line
        _, width, length = sizes.device("input")
        current = ota.branch_currents(ota.Targets(), getattr(ota.Targets(), ota.LEVELS[level]))["input"]
        name = f"nbs_{level}"
        entry = {"fold": mos("pmos", 2 * fold["w"], fold["l"], 2), "tail": finger(sizes, "tail"),
                 "input": mos("nmos", snap(width * bias.REFERENCE / current), length, 1),
                 "cascode": cascode, "sink": finger(sizes, "sink"),
                 "multiple": multiples[name], "current": bias.REFERENCE}
        number = entry["multiple"]
        if number > 1:
            entry.update(wake_switches((number - 1) * bias.REFERENCE))
            entry["copies"] = {part: copies(entry[part], number - 1)
                               for part in ("fold", "tail", "input", "cascode", "sink")}
        replicas[name] = entry
    return replicas


def replica_lines(levels, core, multiples, resistor, targets):
    """PMOS cascode lines: a replica diode under the shared rppd, fed by NMOS copies."""
    lines = {}
    drop = targets.vdd - targets.fold_node
    for level, sizes in levels.items():
        kind, width, length = sizes.device("replica")
        count = round(ota.REPLICA_CURRENTS[level] / bias.REFERENCE)
        name = f"pbc_{level}"
        number = multiples[name]
        _, sink = loop_copies(core, count)
        entry = {"multiple": number, "current": ota.REPLICA_CURRENTS[level],
                 "diode": mos("pmos", width, length, sizes.fingers["replica"]), "source": sink,
                 "source_rppd": resistor(core.resistance * bias.COPY_STACK / count)}
        if number > 1:
            entry["diode_copies"] = copies(entry["diode"], number - 1)
            entry.update(wake_switches((number - 1) * ota.REPLICA_CURRENTS[level]))
            _, sinks = loop_copies(core, count * (number - 1))
            entry["source_copies"] = sinks
            entry["source_copies_rppd"] = resistor(core.resistance * bias.COPY_STACK / (count * (number - 1)))
            entry["rppd"] = resistor(drop / (ota.REPLICA_CURRENTS[level] * (number - 1)))
        lines[name] = entry
    return lines


def wake_loop(core, multiple, resistor):
    """The main loop's devices at multiple times their width, on multiple copies of its rppd.

    The rppd is repeated rather than shortened, because the kit's contact
    resistance of each rppd end does not scale with its length.
    """
    pmos = mos("pmos", core.pmos_width * multiple, bias.CORE_LENGTH, bias.COPY_STACK * multiple)
    nmos = mos("nmos", core.nmos_width * multiple, bias.CORE_LENGTH, bias.COPY_STACK * multiple)
    wide = mos("nmos", core.nmos_width * bias.RATIO * multiple, bias.CORE_LENGTH,
               bias.COPY_STACK * bias.RATIO * multiple)
    return {"multiple": multiple, "pmos": pmos, "nmos": nmos, "nmos_wide": wide,
            "rppd": resistor(core.resistance), **wake_switches(multiple * bias.CORE_CURRENT)}


# ============================================================================
# The three cells
# ============================================================================

def ota_cell(sink, constants):
    """Devices of one OTA cell beyond its roles: common-mode loop and power-down.

    sink is the gate capacitance of one sink at tt, F.
    """
    unit = cap(ota.Targets().cmfb_sense / 2, constants)
    return {
        # both sense capacitors load each output as the budget's cmfb_sense
        "sense": cap_units(unit, 2),
        # the level-shift capacitor equals the gate capacitance of both sinks, so
        # the sink gates take half of the sense node's movement
        "shift": cap_units(unit, 2 * max(1, round(sink / unit["farad"]))),
        "reset_n": mos("nmos", *SWITCH, 1),
        "reset_p": mos("pmos", *SWITCH, 1),
        "inverter_n": mos("nmos", *SWITCH, 1),
        "inverter_p": mos("pmos", *SWITCH, 1),
        "pull": mos("nmos", *PULL, 1),
    }


def bias_cell(targets, levels, core, multiples, resistor):
    """Every device of furl_bias, with the wake multiple of the loop and of each line."""
    x2 = levels["x2"]
    pmos, _ = loop_copies(core, bias.COPY_STACK)
    return {
        "core_pmos": mos("pmos", core.pmos_width, bias.CORE_LENGTH, bias.COPY_STACK),
        "core_nmos": mos("nmos", core.nmos_width, bias.CORE_LENGTH, bias.COPY_STACK),
        "wake_loop": wake_loop(core, multiples["loop"], resistor),
        "lines": reference_lines(targets, levels, core, multiples, resistor),
        "sink_replicas": sink_replicas(levels, core, multiples),
        "replicas": replica_lines(levels, core, multiples, resistor, targets),
        "replica_rppd": resistor(x2.replica_resistance),
        "booster_reference": {"current": ota.SINK_CURRENT, "source": pmos,
                              "rppd": resistor(x2.reference_resistance),
                              "level": round(x2.reference_level, 4)},
        "switch_n": mos("nmos", *SWITCH, 1),
        "switch_p": mos("pmos", *SWITCH, 1),
        "wake_n": mos("nmos", *WAKE_SWITCH, 1),
        "wake_p": mos("pmos", *WAKE_SWITCH, 1),
        "wake_pull_n": mos("nmos", *WAKE_PULL, 1),
        "wake_pull_p": mos("pmos", *WAKE_PULL, 1),
        "pull_n": mos("nmos", *PULL, 1),
        "pull_p": mos("pmos", *PULL, 1),
    }
