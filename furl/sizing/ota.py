# ----------------------------------------------------------------------------
# ota.py    boosted folded-cascode OTA sized from the gm/ID tables
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from furl import kit
from furl.sizing.devices import SizingError, Tables, thermal_voltage

# Equation numbers refer to "Systematic design of analog low-power circuits in
# CMOS using a capacitive sensor readout", section 5.3.4 and 5.4.2.


@dataclass
class Targets:
    vdd: float          = 1.2
    vcm: float          = 0.6
    full_scale: float   = 0.4       # R, differential
    swing: tuple        = (0.4, 0.8)
    fold_node: float    = 1.02      # held by the tracking replica at tt
    sink_drain: float   = 0.2       # headroom allowance for the sinks in check()
    sink_margin: float  = 0.06      # sink Vds above its saturation voltage at tt
    unit: float         = 250e-15
    load: float         = 1e-12     # specified load of each output
    wiring: float       = 80e-15
    cmfb_sense: float   = 100e-15   # sense capacitor on each output
    summing_wiring: float = 90e-15  # x2 summing node load of the extracted array
    tail_x2: float      = 15.5e-6
    tail_hold: float    = 2.9e-6
    booster_tail: float = 0.5e-6
    step: float         = 0.9       # of R
    settle_band: float  = 1e-3
    bits: int           = 9

    # flip-around hold, each side
    hold_comparators: float    = 40e-15    # two comparator inputs
    hold_wiring: float         = 150e-15   # array bottom plates (128 fF) and routing
    hold_switches: float       = 27e-15
    hold_summing: float        = 30e-15    # array top plate (21 fF) and routing
    hold_summing_switch: float = 9e-15     # the reset switch there, off
    hold_level: float          = 1.0       # held value and first residue, of R


# Channel length and gm/ID at tt of every OTA role; W follows from the current
ROLES = {
    #  role            kind    L     gm/ID  Vds at tt (V)
    "input":          ("nmos", 0.5,  24.0, 0.6),
    "tail":           ("nmos", 2.0,  12.0, 0.27),
    "fold":           ("pmos", 1.0,  16.0, 0.2),
    "pcascode":       ("pmos", 1.0,  22.0, 0.4),
    "ncascode":       ("nmos", 1.0,  22.0, 0.4),
    "sink":           ("nmos", 4.0,  18.0, 0.2),
    "booster_input":  ("pmos", 1.0,  16.0, 0.3),
    "booster_load":   ("nmos", 2.0,  12.0, 0.3),
    "booster_tail":   ("pmos", 2.0,  12.0, 0.3),
}
INPUT_UNIT = 5.0        # the furl_diffpair finger; each half has four fingers or a multiple
LEVELS = {"x2": "tail_x2", "hold": "tail_hold"}
REPLICA_CURRENT = 15.5e-6 / 32   # the x2 replica, one loop current
REPLICA_CURRENTS = {"x2": REPLICA_CURRENT, "hold": REPLICA_CURRENT / 3}   # both through one rppd
SINK_CURRENT    = 15.5e-6 / 32   # one loop current through rppd to VSS for the booster reference
HEADROOM = 0.1          # least Vds of any device in the output stacks

# The gm/ID tables were swept on 10 um devices, so no finger is wider
FINGER_MAX  = 10.0
FINGER_STEP = 0.05
PAIRS       = ("booster_input",)


@dataclass
class Sizes:
    widths: dict
    lengths: dict
    kinds: dict
    notes: list = field(default_factory=list)
    replica_resistance: float = 0.0
    reference_resistance: float = 0.0
    fingers: dict = field(default_factory=dict)
    reference_level: float = 0.0      # booster reference at tt, V

    def device(self, role):
        return self.kinds[role], self.widths[role], self.lengths[role]


# ============================================================================
# Sizing at tt
# ============================================================================

def check(targets):
    """Refuses levels that leave a device of the output stacks no headroom."""
    low, high = targets.swing
    stack = [("sink drain above VSS", targets.sink_drain),
             ("low swing edge above the sink drain", low - targets.sink_drain),
             ("folding node above the high swing edge", targets.fold_node - high),
             ("VDD above the folding node", targets.vdd - targets.fold_node)]
    for name, room in stack:
        if room < HEADROOM - 1e-9:
            raise SizingError(f"swing {low:g} to {high:g} V leaves {room * 1e3:.0f} mV for the "
                              f"{name}, at least {HEADROOM * 1e3:.0f} mV is needed")
    if not low < targets.vcm < high:
        raise SizingError(f"vcm {targets.vcm:g} V lies outside the swing {low:g} to {high:g} V")


def weakest(figures):
    """The corner with the smallest figure, as (corner, figure)."""
    if not figures:
        raise SizingError("no corner to judge")
    name = min(figures, key=lambda key: figures[key])
    return name, figures[name]


def slowest(figures):
    """The corner with the greatest figure, as (corner, figure)."""
    if not figures:
        raise SizingError("no corner to judge")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


def size(targets, tables, roles=None, level="x2"):
    """Every OTA device of one bias level at tt from its role's gm/ID and current."""
    if tables.corner != "tt":
        raise SizingError(f"the OTA is sized at tt, not at {tables.corner}")
    if level not in LEVELS:
        raise SizingError(f"level '{level}' is neither {' nor '.join(LEVELS)}")
    check(targets)
    tail = getattr(targets, LEVELS[level])
    currents = branch_currents(targets, tail)
    widths, lengths, kinds, fingers, notes = {}, {}, {}, {}, []
    for role, (kind, length, gm_id, vds) in (roles or ROLES).items():
        kinds[role], lengths[role] = kind, length
        if role == "input" and level == "x2":
            widths[role] = tables.width_for(kind, length, vds, gm_id, currents[role], 4 * INPUT_UNIT)
            fingers[role] = round(widths[role] / INPUT_UNIT)
        elif role == "input":
            wanted = tables.width_for(kind, length, vds, gm_id, currents[role], FINGER_STEP)
            unit = max(minimum_width(), FINGER_STEP * math.ceil(wanted / 4 / FINGER_STEP - 1e-9))
            widths[role], fingers[role] = round(4 * unit, 4), 4
        else:
            wanted = tables.width_for(kind, length, vds, gm_id, currents[role], FINGER_STEP)
            widths[role], fingers[role] = split(wanted, even=role in PAIRS)

    # replica: a diode copy of the PMOS cascode at its density, hung from rppd
    kinds["replica"], lengths["replica"] = "pmos", lengths["pcascode"]
    widths["replica"], fingers["replica"] = split(widths["pcascode"] * REPLICA_CURRENTS[level] / (tail / 2))

    # booster reference: a copy of the loop current through rppd to VSS, set at
    # tt to the sink's saturation voltage plus the margin
    sink = tables.point(kinds["sink"], widths["sink"], lengths["sink"], currents["sink"], 0.2)
    level_v = sink.vdsat + targets.sink_margin
    resistance = (targets.vdd - targets.fold_node) / sum(REPLICA_CURRENTS.values())
    reference = level_v / SINK_CURRENT
    notes.append(f"{level}: replica rppd {resistance / 1e3:.0f} kOhm drops {targets.vdd - targets.fold_node:.2f} V "
                 f"at tt for a folding node at {targets.fold_node} V")
    if level == "x2":
        notes.append(f"booster reference of both cells: {SINK_CURRENT * 1e6:g} uA of the loop through "
                     f"{reference / 1e3:.0f} kOhm of rppd to VSS, {level_v * 1e3:.0f} mV at tt, the sink's "
                     f"saturation voltage plus {targets.sink_margin * 1e3:.0f} mV")
    return Sizes(widths, lengths, kinds, notes, resistance, reference, fingers, level_v)


def split(width, even=False):
    """Fingers of at most FINGER_MAX, each on the FINGER_STEP grid, and their total.

    A pair role gets an even count, because furl_diffpair crosses its halves
    over two rows.
    """
    count = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    if even and count % 2:
        count += 1
    finger = max(minimum_width(), FINGER_STEP * math.ceil(width / count / FINGER_STEP - 1e-9))
    return round(finger * count, 4), count


def minimum_width():
    """The kit's least MOS width, which a finger never goes below."""
    return max(kit.length("nmos_minW"), kit.length("pmos_minW"))


def branch_currents(targets, tail, booster_tail=None):
    """Current of each role for one OTA with the given tail."""
    booster = booster_tail if booster_tail is not None else targets.booster_tail
    return {
        "input": tail / 2, "tail": tail, "fold": tail, "pcascode": tail / 2,
        "ncascode": tail / 2, "sink": tail / 2,
        "booster_input": booster / 2, "booster_load": booster / 2, "booster_tail": booster,
    }


# ============================================================================
# One OTA at one corner
# ============================================================================

@dataclass
class Corner:
    name: str
    tables: Tables
    scale: float        # bias current against tt
    cap_scale: float    # capacitor density against tt
    slope_ut: float     # loop rppd drop over ln(K), V
    reference: float    # the same at tt, V


def folding_node(targets, sizes, corner, currents):
    """Folding node level that the tracking replica sets at this corner.

    The replica drops a copy of the loop current across rppd from VDD, and a
    diode-connected copy of the PMOS cascode at its current density hangs from
    that node, so the cascode gates put the folding nodes at the same level.
    The drop is the loop's own rppd drop times a resistor ratio, so it rises
    with temperature as the folding source's saturation voltage does in weak
    inversion.
    """
    drop = (targets.vdd - targets.fold_node) * corner.slope_ut / corner.reference
    return targets.vdd - drop


def sink_drain(targets, sizes, corner, currents):
    """Booster reference: a copy of the loop current through rppd to VSS.

    The reference is the loop's own rppd drop times a resistor ratio, so it
    follows that drop from its tt level, the sink's saturation voltage plus the
    margin. The drop rises with temperature, as the saturation voltage of a
    sink in weak inversion does.
    """
    return sizes.reference_level * corner.slope_ut / corner.reference


def half_circuit(targets, sizes, corner, tail, output, pmos_from_nmos=False, cascode_length=None):
    """Small-signal figures of one side with its output at the given level."""
    tables = corner.tables
    currents = branch_currents(targets, tail * corner.scale, targets.booster_tail * corner.scale)
    fold = folding_node(targets, sizes, corner, currents)
    drain = sink_drain(targets, sizes, corner, currents)

    def point(role, vds, vsb=0.0, length=None):
        kind, width, base = sizes.device(role)
        return tables.point(kind, width, length or base, currents[role], vds, vsb,
                            weakest=length is not None)

    cascode_l = cascode_length
    tail_node = targets.vcm - point("input", 0.6).vgs
    devices = {
        "input": point("input", fold - tail_node, tail_node),
        "tail": point("tail", tail_node),
        "fold": point("fold", targets.vdd - fold),
        "pcascode": point("pcascode", fold - output, targets.vdd - fold, cascode_l),
        "ncascode": point("ncascode", output - drain, drain, cascode_l),
        "sink": point("sink", drain),
    }

    # booster: PMOS pair on the sink drain, NMOS mirror load, output on the cascode gate
    gate = drain + devices["ncascode"].vgs
    common = drain + point("booster_input", 0.3).vgs
    for _ in range(20):
        booster_input = point("booster_input", max(common - gate, 0.15), targets.vdd - common)
        moved, common = abs(drain + booster_input.vgs - common), drain + booster_input.vgs
        if moved < 1e-5:
            break
    booster_load = point("booster_load", gate)
    booster_tail = point("booster_tail", targets.vdd - common)

    gains = {role: item.gain for role, item in devices.items()}
    booster_gain = booster_input.gm / (booster_input.gds + booster_load.gds)
    if pmos_from_nmos:
        for role in ("fold", "pcascode"):
            item = devices[role]
            twin = tables.at("nmos", item.length, item.vds, item.gm_id)
            gains[role] = twin["gm_gds"]
        twin = tables.at("nmos", booster_input.length, booster_input.vds, booster_input.gm_id)
        booster_gain = twin["gm_gds"] * booster_input.gds / (booster_input.gds + booster_load.gds)

    # equation 5.89, the PMOS cascode unboosted
    ro = {role: gains[role] / devices[role].gm for role in devices}
    upper = gains["pcascode"] * parallel(ro["input"], ro["fold"])
    lower = booster_gain * gains["ncascode"] * ro["sink"]
    resistance = parallel(upper, lower)
    return {
        "devices": devices, "fold": fold, "tail_node": tail_node, "gate": gate, "common": common,
        "booster": (booster_input, booster_load, booster_tail), "booster_gain": booster_gain,
        "resistance": resistance, "gm": devices["input"].gm,
        "margin": common - booster_input.vdsat - gate,
    }


def parallel(first, second):
    return first * second / (first + second)


def gain_db(targets, sizes, corner, tail, differential, **options):
    """DC gain at a differential output, both half circuits averaged."""
    upper = half_circuit(targets, sizes, corner, tail, targets.vcm + differential / 2, **options)
    lower = half_circuit(targets, sizes, corner, tail, targets.vcm - differential / 2, **options)
    resistance = 0.5 * (upper["resistance"] + lower["resistance"])
    return 20 * math.log10(upper["gm"] * resistance)


def gains(targets, sizes, corner, tail, **options):
    """Gain at -R, -R/2, 0, +R/2 and +R, and the smallest over the middle three."""
    full = targets.full_scale
    levels = {"-R": -full, "-R/2": -full / 2, "0": 0.0, "+R/2": full / 2, "+R": full}
    table = {name: gain_db(targets, sizes, corner, tail, level, **options)
             for name, level in levels.items()}
    table["smallest"] = min(table["-R/2"], table["0"], table["+R/2"])
    return table


# ============================================================================
# Settling, noise and margins
# ============================================================================

def feedback(targets, sizes, corner):
    """Feedback factor and load of the x2 stage at this corner."""
    half = half_circuit(targets, sizes, corner, targets.tail_x2, targets.vcm)
    unit = targets.unit * corner.cap_scale
    inputs = half["devices"]["input"].cgg + targets.summing_wiring
    beta = unit / (4 * unit + inputs)
    load = targets.load + unit + unit * (1 - beta) + targets.cmfb_sense + targets.wiring
    return beta, load, half


def settling(targets, sizes, corner):
    """Slewing and linear settling of a 0.9 R differential step to 0.1 %."""
    beta, load, half = feedback(targets, sizes, corner)
    gm = half["gm"]
    tau = load / (beta * gm)
    rate = targets.tail_x2 * corner.scale / load
    step = targets.step * targets.full_scale
    linear_start = min(step, rate * tau)
    slewing = (step - linear_start) / rate
    linear = tau * math.log(linear_start / (targets.settle_band * step))
    return {"beta": beta, "load": load, "gm": gm, "tau": tau, "slew_rate": rate,
            "slewing": slewing, "linear": linear, "total": slewing + linear,
            "bandwidth": beta * gm / (2 * math.pi * load)}


def hold_feedback(targets, sizes, corner, tail):
    """Feedback factor and load of the flip-around hold at this corner."""
    half = half_circuit(targets, sizes, corner, tail, targets.vcm)
    unit = targets.unit * corner.cap_scale
    summing = half["devices"]["input"].cgg + targets.hold_summing + targets.hold_summing_switch
    beta = unit / (unit + summing)

    # the two x2 capacitors of the next cycle, comparators, wiring and switches
    external = 2 * unit + targets.hold_comparators + targets.hold_wiring + targets.hold_switches
    load = external + targets.cmfb_sense * corner.cap_scale + unit * (1 - beta)
    return beta, load, half


def hold_settling(targets, sizes, corner, tail):
    """Slewing and linear settling of the hold to 0.1 % of its held value.

    The output starts where the switched charge leaves it at the start of the
    hold. The sampling capacitor brings C_SH (1 - beta) of the held value with
    it, and in the inversion cycle the former x2 feedback capacitor joins at
    +r1/2 on the side that the hold drives to -r1/2, so the output first
    moves the wrong way.
    """
    beta, load, half = hold_feedback(targets, sizes, corner, tail)
    unit = targets.unit * corner.cap_scale
    gm = half["gm"]
    held = targets.hold_level * targets.full_scale
    if not (gm > 0 and tail > 0 and held > 0 and load > 0):
        raise SizingError(f"hold settling needs a positive gm, tail, held value and load, "
                          f"not {gm:g} S, {tail:g} A, {held:g} V and {load:g} F")
    tau = load / (beta * gm)
    rate = tail * corner.scale / load
    band = targets.settle_band * held
    figures = {"beta": beta, "load": load, "gm": gm, "tau": tau, "slew_rate": rate}

    # differential held value and the former feedback capacitor's residue
    for cycle, final, residue in (("first", held, 0.0), ("inverted", -held, held)):
        start = (unit * (1 - beta) * final + unit * residue) / load
        step = abs(final - start)
        linear_start = min(step, rate * tau)
        slewing = (step - linear_start) / rate
        linear = max(0.0, tau * math.log(linear_start / band))
        figures[cycle] = {"start": start, "step": step, "slewing": slewing, "linear": linear,
                          "total": slewing + linear}
    figures["total"] = max(figures["first"]["total"], figures["inverted"]["total"])
    return figures


def booster_figures(targets, sizes, corner, tail):
    """Booster margin, unity-gain frequency and the OTA's non-dominant pole."""
    half = half_circuit(targets, sizes, corner, tail, targets.swing[0])
    booster_input = half["booster"][0]
    gate_load = half["devices"]["ncascode"].cgg
    unity = booster_input.gm / (2 * math.pi * gate_load)
    cascode = half["devices"]["pcascode"]
    fold_cap = cascode.cgg + half["devices"]["fold"].cgd + half["devices"]["input"].cgd
    pole = cascode.gm / (2 * math.pi * fold_cap)
    return {"margin": half["margin"], "gate": half["gate"], "unity": unity, "pole": pole,
            "booster_gain": half["booster_gain"], "gate_load": gate_load}


def edge_reads(targets, sizes, corner, tail):
    """Devices read at the edge of the tables, at both swing edges and vcm."""
    notes = {}
    for output in (*targets.swing, targets.vcm):
        half = half_circuit(targets, sizes, corner, tail, output)
        items = dict(half["devices"])
        items["booster_input"], items["booster_load"], items["booster_tail"] = half["booster"]
        for role, item in items.items():
            if item.note:
                notes.setdefault(role, set()).add(item.note)
    return notes


def saturation(targets, sizes, corner, tail):
    """Vds minus the saturation voltage of every OTA device, at both swing edges."""
    table = {}
    for output in targets.swing:
        half = half_circuit(targets, sizes, corner, tail, output)
        items = dict(half["devices"])
        items["booster_input"], items["booster_load"], items["booster_tail"] = half["booster"]
        for role, item in items.items():
            margin = item.vds - item.vdsat
            table[role] = min(table.get(role, margin), margin)
    return table


def ktc_noise(targets, temp_c, unit):
    """Input-referred switch noise of the loop, equation 5.68 with C_SH = C, in V rms.

    The flip-around hold samples on the capacitor that it then closes around
    the amplifier, so of the two C_SH terms of the two-capacitor transfer only
    the sampling one is left.
    """
    kt = 1.380649e-23 * (temp_c + 273.15)
    cycles = targets.bits
    first = sum(4 ** index for index in range(1, cycles - 1)) * (4 + 2) * kt / unit
    second = sum(4 ** index for index in range(0, cycles)) * (4 + 4) * kt / unit
    return math.sqrt(first + second) / 2 ** (cycles - 1)


def amplifier_noise(targets, levels, corner, hold_tail=None):
    """Input-referred thermal noise of both OTAs over their noise bandwidths, V rms.

    Each OTA's input density follows equation 5.88 with the channel noise of
    equation 5.83; a single-pole loop has a noise bandwidth of beta gm / (4 C_L).
    """
    kt = 1.380649e-23 * (corner.tables.temp + 273.15)
    gamma = 2.0 / 3.0
    hold_tail = targets.tail_hold if hold_tail is None else hold_tail
    samples = {}
    for name, tail in (("x2", targets.tail_x2), ("hold", hold_tail)):
        sizes = levels[name]
        half = half_circuit(targets, sizes, corner, tail, targets.vcm)
        devices = half["devices"]
        slope = 1.0 / (thermal_voltage(corner.tables.temp) * corner.tables.limit(
            "nmos", devices["input"].length, 0.6))
        gm = devices["input"].gm
        density = 2 * 4 * kt * slope * gamma / gm * (
            1 + devices["fold"].gm / gm + devices["sink"].gm / gm)
        if name == "x2":
            beta, load, _ = feedback(targets, sizes, corner)
        else:
            beta, load, _ = hold_feedback(targets, sizes, corner, tail)
        samples[name] = density * gm / (4 * beta * load)
    cycles = targets.bits - 1
    variance = samples["hold"] + sum((4 * samples["hold"] + samples["x2"]) / 4 ** k
                                     for k in range(1, cycles + 1))
    return math.sqrt(variance), samples
