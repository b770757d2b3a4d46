# ----------------------------------------------------------------------------
# wake.py    bias loop and line wake-up after pd release
# ----------------------------------------------------------------------------

# While the one-shot lasts, a line runs at M times its current: it slews on M
# line currents and settles with its own time constant over M. When the
# one-shot ends the copies leave, their switches and the copies themselves
# leave a charge on the line, and the error decays with the line's own C / gm.
# The common-mode node of an OTA hangs on its sink reset line until the OTA's
# first reset ends, and both PMOS cascode lines hang on the shared replica rppd.

import math
import re
from dataclasses import dataclass
from pathlib import Path

from furl.sizing import cells, ota
from furl.sizing.devices import MODELS, SizingError

BAND       = 2e-3        # V from its level at which a node counts as settled
SAMPLING   = 440e-9      # stage phases after pd release
GAP        = 20e-9
HOLD       = 520e-9
RESET_ENDS = {"hold": SAMPLING, "x2": SAMPLING + GAP + HOLD}   # end of each OTA's first reset
TOLERANCE  = 0.30        # the slowest line against the ota_wake bench at tt
STEPS      = 40          # gm/ID steps of a gate charge
LOOP_VDS   = 0.3
KINDS      = {model: kind for kind, model in MODELS.items()}

SINKS    = {"nbs_x2": "x2", "nbs_hold": "hold"}
CASCODES = {"pbc_x2": "x2", "pbc_hold": "hold"}
SHIFTS   = {"x2": "furl_ota", "hold": "furl_ota_hold"}

# Transmission gates that open on each line at the one-shot's end are counted
# where furl/schematic.py places them: the drain switches of the source and
# diode copies (sized with their current), the gate switches of the sink
# replica copies on the folding, tail and PMOS cascode lines, the sink copies'
# drain switch, and on a PMOS cascode line the gate switch of its replica
# copies and the drain switch of their sources.
GATES_OF_COPIES = 2

# ota_wake figures that belong to each line; a common-mode node counts with
# its sink reset line
BENCH_NODES = {
    "loop":     ("time_loop_nmos_ns", "time_loop_pmos_ns"),
    "nbt_x2":   ("time_tail_x2_ns",),
    "pbf_x2":   ("time_fold_x2_ns",),
    "pbc_x2":   ("time_cascode_x2_ns",),
    "nbs_x2":   ("time_sink_x2_ns", "time_cm_x2_ns"),
    "nbt_hold": ("time_tail_hold_ns",),
    "pbf_hold": ("time_fold_hold_ns",),
    "pbc_hold": ("time_cascode_hold_ns",),
    "nbs_hold": ("time_sink_hold_ns", "time_cm_hold_ns"),
    "pbb":      ("time_booster_tail_ns",),
}


# ============================================================================
# Sizes file entries
# ============================================================================

def need(data, *keys):
    node = data
    for key in keys:
        if not isinstance(node, dict) or key not in node:
            raise SizingError(f"sizes file lacks {'.'.join(keys)}")
        node = node[key]
    return node


def whole(value, name):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizingError(f"sizes file: {name} is no whole number of 1 or more")
    return value


def entries(data):
    """One-shot and wake multiples of a sizes file, refused if missing or at odds with the cells."""
    one_shot = need(data, "bias", "wake", "one_shot")
    if isinstance(one_shot, bool) or not isinstance(one_shot, (int, float)) or not one_shot > 0:
        raise SizingError("sizes file: bias.wake.one_shot is no positive time")
    need(data, "bias", "wake", "multiples")
    groups = [(("wake_loop",), ("loop",)), (("lines",), tuple(cells.LINES)),
              (("sink_replicas",), tuple(SINKS)), (("replicas",), tuple(CASCODES))]
    multiples = {}
    for group, names in groups:
        for name in names:
            keys = ("cells", "furl_bias") + group + (() if group == ("wake_loop",) else (name,))
            count = whole(need(data, *keys, "multiple"), ".".join(keys) + ".multiple")
            listed = whole(need(data, "bias", "wake", "multiples", name), f"bias.wake.multiples.{name}")
            if count != listed:
                raise SizingError(f"sizes file: {'.'.join(keys)} has multiple {count}, "
                                  f"bias.wake lists {listed}")
            multiples[name] = count
    return one_shot, multiples


# ============================================================================
# Gates
# ============================================================================

@dataclass
class Gate:
    item: dict            # a device of the sizes file
    current: float        # A at the corner
    vds: float
    count: int = 1
    leaves: str = ""      # "one_shot" or "reset" when it leaves the line, "" when it stays


def kind_of(item):
    model = item.get("model") if isinstance(item, dict) else None
    if model not in KINDS:
        raise SizingError(f"sizes file: a wake device has model {model!r}, not one of {', '.join(KINDS)}")
    return KINDS[model]


def point(tables, item, current, vds):
    kind = kind_of(item)
    for key in ("w", "l"):
        value = item.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise SizingError(f"sizes file: a wake device of model {item['model']} has no positive {key}")
    return tables.point(kind, item["w"], item["l"], current, vds)


def gate_charge(tables, found, swing=None):
    """Charge a gate takes from its rail to its level, by the table from its gm/ID down.

    Below the table's weakest row the gate keeps that row's capacitance, and a
    swing beyond the device's own gate voltage is taken at it too.
    """
    table = tables.tables[found.kind]
    vds = tables.clamp_vds(found.vds, found.kind)
    top = tables.limit(found.kind, found.length, found.vds) - 1e-6
    values = [found.gm_id + (top - found.gm_id) * step / STEPS for step in range(STEPS + 1)]
    rows = [table.at(found.length, vds, value) for value in values]
    per_width = sum(0.5 * (upper["cgg_w"] + lower["cgg_w"]) * (upper["vgs"] - lower["vgs"])
                    for upper, lower in zip(rows, rows[1:]))
    weakest = rows[-1]["cgg_w"]
    per_width += weakest * max(rows[-1]["vgs"], 0.0)
    if swing is None:
        return per_width * found.width
    if swing < found.vgs:
        return found.cgg * swing
    return (per_width + weakest * (swing - found.vgs)) * found.width


def strongest(tables, kind, length):
    """Table row of the strongest inversion at L and the least Vds, for switches and pulls."""
    table = tables.tables[kind]
    vds = table.drains[0]
    return table.at(length, vds, table.floor(length, vds))


def switch_charge(tables, switches, level, vdd, toward_vss):
    """Half the channel charge of one transmission gate at the line level, toward the rail.

    switches is the gate's NMOS and PMOS device of the sizes file.

    The NMOS half injects electrons and the PMOS half holes, so on a line at
    VSS in power-down the NMOS half pushes toward the rail and the PMOS half
    away from it, and the reverse on a line at VDD. Their overlap charges cancel.
    """
    charges = {}
    for kind, item, overdrive in (("nmos", switches[0], lambda row: vdd - level - row["vth"]),
                                  ("pmos", switches[1], lambda row: level - row["vth"])):
        row = strongest(tables, kind, item["l"])
        charges[kind] = 0.5 * row["cgg_w"] * item["w"] * max(overdrive(row), 0.0)
    return charges["nmos"] - charges["pmos"] if toward_vss else charges["pmos"] - charges["nmos"]


def gate_switch(own):
    return own["wake_n"], own["wake_p"]


def drain_switch(item):
    return need(item, "switch_n"), need(item, "switch_p")


def pull_current(tables, item, vdd):
    """Saturation current of a pull with its gate at the far rail, square law from the table."""
    kind = kind_of(item)
    row = strongest(tables, kind, item["l"])
    return row["id_w"] * item["w"] * ((vdd - row["vth"]) / (row["vgs"] - row["vth"])) ** 2


# ============================================================================
# Loop
# ============================================================================

@dataclass
class Loop:
    start: float          # s from pd release to the end of slewing
    tau: float            # s, slowest pole of the joined loop
    gm_id: float          # 1/V of the loop's NMOS diode
    charges: tuple        # C on the NMOS and PMOS gate nodes
    capacitances: tuple   # F on the same nodes
    gain: float           # small-signal loop gain

    @property
    def time(self):
        return self.start + self.tau * max(math.log(1 / (self.gm_id * BAND)), 0.0)


def loop_gates(data, scale):
    """Gates on the NMOS and PMOS gate nodes of the joined loop, with the currents they carry."""
    own = need(data, "cells", "furl_bias")
    copy = need(own, "wake_loop")
    multiple = copy["multiple"]
    core = need(data, "bias", "core_current") * scale
    unit = need(data, "bias", "reference") * scale
    ratio = need(data, "bias", "ratio")
    narrow = need(own, "core_nmos")
    wide = dict(narrow, w=narrow["w"] * ratio, ng=narrow["ng"] * ratio)
    sense = need(data, "bias", "startup", "sense")
    nmos = [Gate(narrow, core, LOOP_VDS), Gate(wide, core, LOOP_VDS),
            Gate(copy["nmos"], multiple * core, LOOP_VDS), Gate(copy["nmos_wide"], multiple * core, LOOP_VDS),
            Gate(sense, core * sense["w"] / narrow["w"], LOOP_VDS)]
    pmos = [Gate(own["core_pmos"], core, LOOP_VDS, 2), Gate(copy["pmos"], multiple * core, LOOP_VDS, 2),
            Gate(own["booster_reference"]["source"], own["booster_reference"]["current"] * scale, LOOP_VDS)]
    for name in cells.LINES:
        item = own["lines"][name]
        side = pmos if item["kind"] == "nmos" else nmos
        side.append(Gate(item["source"], unit, LOOP_VDS))
        if item["multiple"] > 1:
            side.append(Gate(item["source_copies"], (item["multiple"] - 1) * unit, LOOP_VDS))
    for name in CASCODES:
        item = own["replicas"][name]
        current = item["current"] * scale
        nmos.append(Gate(item["source"], current, LOOP_VDS))
        if item["multiple"] > 1:
            nmos.append(Gate(item["source_copies"], (item["multiple"] - 1) * current, LOOP_VDS))
    return nmos, pmos, multiple, core, narrow, wide


def loop_wake(data, corner):
    """Start and settling of the main loop joined to the wake loop.

    Each gate node is charged by its own branch at the joined loop's current,
    both at once. The loop then settles on two poles, each node's capacitance
    on its diode, closed by the loop gain of the degenerated wide NMOS.
    """
    tables = corner.tables
    nmos, pmos, multiple, core, narrow, wide = loop_gates(data, corner.scale)
    joined = (1 + multiple) * core
    charges, capacitances = [], []
    for side in (nmos, pmos):
        found = [(gate, point(tables, gate.item, gate.current, gate.vds)) for gate in side]
        charges.append(sum(gate.count * gate_charge(tables, item) for gate, item in found))
        capacitances.append(sum(gate.count * item.cgg for gate, item in found))
    diode = point(tables, narrow, core, LOOP_VDS)
    mirror = point(tables, need(data, "cells", "furl_bias", "core_pmos"), core, LOOP_VDS)
    degenerated = point(tables, wide, core, LOOP_VDS)
    resistance = corner.slope_ut * math.log(need(data, "bias", "ratio")) / core / (1 + multiple)
    gm_n, gm_p = diode.gm_id * joined, mirror.gm_id * joined
    gm_w = degenerated.gm_id * joined
    gain = gm_w / (1 + gm_w * resistance) / gm_n
    tau_n, tau_p = capacitances[0] / gm_n, capacitances[1] / gm_p
    if not 0 <= gain < 1:
        raise SizingError(f"bias loop at {corner.name}: small-signal loop gain {gain:.2f} is not below 1")
    pole = (-(tau_n + tau_p) + math.sqrt((tau_n + tau_p) ** 2 - 4 * tau_n * tau_p * (1 - gain))) \
        / (2 * tau_n * tau_p)
    start = max(charges[0], charges[1]) / joined
    return Loop(start, -1 / pole, diode.gm_id, tuple(charges), tuple(capacitances), gain)


# ============================================================================
# Lines
# ============================================================================

@dataclass
class Line:
    name: str
    toward_vss: bool      # an NMOS line, at VSS in power-down
    level: float          # V
    swing: float          # V from the power-down rail
    current: float        # A, one line current at the corner
    multiple: int
    gm_id: float          # 1/V of the line's diode
    charge: float         # C from the rail to the level, every gate of the one-shot on
    during: float         # F while the one-shot lasts
    after: float          # F after it
    kick: float = 0.0     # C the switches and copies leave at the one-shot's end, toward the rail
    start: float = 0.0    # s from pd release until the line can move
    reset: float = 0.0    # F that leaves when the OTA's reset ends
    reset_end: float = math.inf

    def one_shot(self, end):
        """Error toward the rail at the one-shot's end, and the time the line came within BAND."""
        drive = self.multiple * self.current
        edge = self.start + max(self.charge - self.during / self.gm_id, 0.0) / drive
        if edge >= end:
            moved = drive * max(end - self.start, 0.0)
            return (self.charge - moved) / self.during, None
        tau = self.during / (self.gm_id * drive)
        error = math.exp(-(end - edge) / tau) / self.gm_id
        inside = edge + tau * max(math.log(1 / (self.gm_id * BAND)), 0.0)
        return error, inside if inside <= end else None


def decay(error, start, segments, conductance, current):
    """Time at which an error toward the rail has fallen within BAND.

    The error first slews on the line current down to 1 / (gm/ID), then decays
    exponentially. segments holds (until, capacitance, series resistance), the
    last until being infinite.
    """
    linear = current / conductance
    time = start
    if error > linear:
        time += segments[0][1] * (error - linear) / current
        error = linear
    for until, capacitance, resistance in segments:
        if time >= until:
            continue
        tau = capacitance * (1 / conductance + resistance)
        needed = tau * math.log(error / BAND) if error > BAND else 0.0
        if time + needed <= until:
            return time + needed
        error *= math.exp(-(until - time) / tau)
        time = until
    return time


def line(tables, name, gates, diode, current, multiple, vdd, swing=None, capacitors=()):
    """A line of the given gates and (farad, leaves) capacitors, its level and swing from its diode."""
    found = point(tables, diode.item, diode.current, diode.vds)
    swing = found.vgs if swing is None else swing
    level = swing if found.kind == "nmos" else vdd - swing
    during = after = reset = charge = 0.0
    loads = []
    for gate in gates:
        item = point(tables, gate.item, gate.current, gate.vds)
        loads.append((gate.count * item.cgg, gate.count * gate_charge(tables, item, swing), gate.leaves))
    loads += [(farad, farad * swing, leaves) for farad, leaves in capacitors]
    for capacitance, taken, leaves in loads:
        charge += taken
        during += capacitance
        if leaves != "one_shot":
            after += capacitance
        if leaves == "reset":
            reset += capacitance
    return Line(name, found.kind == "nmos", level, swing, current, multiple, found.gm_id, charge, during, after,
                reset=reset)


def ota_device(data, level, role):
    return need(data, "ota", level, "devices", role)


def ota_currents(data, targets, level, scale):
    tail = need(data, "ota", level, "tail")
    return ota.branch_currents(targets, tail * scale, need(data, "ota", "booster_tail") * scale)


def reference_lines(data, corner, targets, unit):
    """Tail, folding-source and booster-tail lines: OTA gates, diode and its copies."""
    tables = corner.tables
    own = need(data, "cells", "furl_bias")
    found = {}
    for name, (level, role, _) in cells.LINES.items():
        item = own["lines"][name]
        multiple = item["multiple"]
        vds = ota.ROLES[role][3]
        diode = Gate(item["diode"], unit, vds)
        gates = [diode]
        if role == "booster_tail":
            for served in SHIFTS:
                gates.append(Gate(ota_device(data, served, role),
                                  ota_currents(data, targets, served, corner.scale)[role], vds, 2))
        else:
            gates.append(Gate(ota_device(data, level, role), ota_currents(data, targets, level,
                                                                         corner.scale)[role], vds,
                              2 if role == "fold" else 1))
        switches = []
        if multiple > 1:
            gates.append(Gate(item["diode_copies"], (multiple - 1) * unit, vds))
            switches += GATES_OF_COPIES * [drain_switch(item)]
        sink = f"nbs_{level}"
        if role in ("tail", "fold"):
            replica = own["sink_replicas"][sink]
            units = replica[role]["ng"]
            gates.append(Gate(replica[role], units * unit, vds))
            if replica["multiple"] > 1:
                gates.append(Gate(replica["copies"][role], (replica["multiple"] - 1) * units * unit, vds,
                                  leaves="one_shot"))
                switches.append(gate_switch(own))
        result = line(tables, name, gates, diode, unit, multiple, targets.vdd)
        kick = sum(switch_charge(tables, switch, result.level, targets.vdd, result.toward_vss)
                   for switch in switches)
        if multiple > 1:
            copies = point(tables, item["diode_copies"], (multiple - 1) * unit, vds)
            kick += copies.cgg / copies.gm_id
        result.kick = kick
        found[name] = result
    return found


def sink_lines(data, corner, targets, unit):
    """Sink reset lines: OTA sinks and level-shift capacitor in reset, replica sink and its copies."""
    tables = corner.tables
    own = need(data, "cells", "furl_bias")
    found = {}
    for name, level in SINKS.items():
        replica = own["sink_replicas"][name]
        multiple = replica["multiple"]
        vds = ota.ROLES["sink"][3]
        diode = Gate(replica["sink"], unit, vds)
        shift = need(data, "cells", SHIFTS[level], "shift", "farad")
        gates = [diode,
                 Gate(ota_device(data, level, "sink"), ota_currents(data, targets, level, corner.scale)["sink"],
                      vds, 2, "reset")]
        if multiple > 1:
            gates.append(Gate(replica["copies"]["sink"], (multiple - 1) * unit, vds))
        result = line(tables, name, gates, diode, unit, multiple, targets.vdd,
                      capacitors=[(shift * corner.cap_scale, "reset")])
        if multiple > 1:
            copies = point(tables, replica["copies"]["sink"], (multiple - 1) * unit, vds)
            result.kick = (switch_charge(tables, drain_switch(replica), result.level, targets.vdd, True)
                           + copies.cgg / copies.gm_id)
        result.reset_end = RESET_ENDS[level]
        found[name] = result
    return found


def cascode_lines(data, corner, targets, unit, drop):
    """PMOS cascode lines: OTA cascodes, replica diode and copies, sink replica slices.

    The sources of the cascodes and slices follow the line, so part of their
    gate capacitance is bootstrapped. It is counted in full here, which makes
    these lines slower than they are.
    """
    tables = corner.tables
    own = need(data, "cells", "furl_bias")
    pull = pull_current(tables, own["pull_p"], targets.vdd)
    found = {}
    for name, level in CASCODES.items():
        item = own["replicas"][name]
        multiple = item["multiple"]
        current = item["current"] * corner.scale
        vds = ota.ROLES["pcascode"][3]
        diode = Gate(item["diode"], current, vds)
        sink = own["sink_replicas"][f"nbs_{level}"]
        slices = sink["multiple"] - 1
        gates = [diode,
                 Gate(ota_device(data, level, "pcascode"),
                      ota_currents(data, targets, level, corner.scale)["pcascode"], vds, 2),
                 Gate(sink["cascode"], unit, vds), Gate(sink["input"], unit, ota.ROLES["input"][3])]
        if slices:
            gates += [Gate(sink["copies"]["cascode"], slices * unit, vds, leaves="one_shot"),
                      Gate(sink["copies"]["input"], slices * unit, ota.ROLES["input"][3], leaves="one_shot")]
        if multiple > 1:
            gates.append(Gate(item["diode_copies"], (multiple - 1) * current, vds, leaves="one_shot"))
        diode_point = point(tables, item["diode"], current, vds)
        result = line(tables, name, gates, diode, current, multiple, targets.vdd, drop + diode_point.vgs)
        if multiple > 1:
            # The copies keep sourcing their current into the line until the
            # pull has raised their gates by their rppd's drop and one n UT, their
            # current falling about linearly meanwhile.
            copies = point(tables, item["diode_copies"], (multiple - 1) * current, vds)
            release = copies.cgg * (drop + 1 / copies.gm_id) / pull
            switches = [gate_switch(own), drain_switch(item)] + [gate_switch(own)] * (slices > 0)
            result.kick = (sum(switch_charge(tables, switch, result.level, targets.vdd, False)
                               for switch in switches)
                           + 0.5 * (multiple - 1) * current * release)
        found[name] = result
    return found


# ============================================================================
# Estimate
# ============================================================================

@dataclass
class Estimate:
    corner: str
    loop: Loop
    lines: dict           # name: Line
    times: dict           # name: s from pd release to within BAND, the loop as "loop"
    errors: dict          # name: V toward the rail at the one-shot's end
    kicks: dict           # name: V toward the rail that the one-shot's end adds


def estimate(data, corner, targets):
    """Time from pd release until the loop and every line stay within BAND, at one corner."""
    one_shot, _ = entries(data)
    unit = need(data, "bias", "reference") * corner.scale
    drop = targets.vdd - ota.folding_node(targets, None, corner, None)
    loop = loop_wake(data, corner)
    found = {**reference_lines(data, corner, targets, unit), **cascode_lines(data, corner, targets, unit, drop),
             **sink_lines(data, corner, targets, unit)}
    lines = {name: found[name] for name in BENCH_NODES if name in found}
    for item in lines.values():
        item.start = loop.start

    # a sink replica carries current once its folding, tail and cascode lines have slewed
    for name, level in SINKS.items():
        feeds = [lines[f"{prefix}_{level}"] for prefix in ("pbf", "nbt", "pbc")]
        lines[name].start = max(feed.start + max(feed.charge - feed.during / feed.gm_id, 0.0)
                                / (feed.multiple * feed.current) for feed in feeds)

    times, errors, kicks, inside = {"loop": loop.time}, {}, {}, {}
    for name, item in lines.items():
        errors[name], inside[name] = item.one_shot(one_shot)

    # both PMOS cascode lines share the replica rppd, so their charge decays through it together
    pair = [lines[name] for name in CASCODES]
    held = sum(item.after for item in pair)
    common = sum(errors[item.name] * item.after + item.kick for item in pair) / held
    conductance = sum(item.gm_id * item.current for item in pair)
    replicas = sum(item.current for item in pair)
    resistance = drop / replicas
    for item in pair:
        kicks[item.name] = common - errors[item.name]
        times[item.name] = settled(common, inside[item.name], one_shot,
                                   [(math.inf, held, resistance)], conductance, replicas)

    for name, item in lines.items():
        if name in CASCODES:
            continue
        kicks[name] = item.kick / item.after
        segments = [(item.reset_end, item.after, 0.0), (math.inf, item.after - item.reset, 0.0)]
        times[name] = settled(errors[name] + kicks[name], inside[name], one_shot, segments,
                              item.gm_id * item.current, item.current)
    times = {name: times[name] if name == "loop" else max(times[name], loop.time) for name in BENCH_NODES}
    return Estimate(corner.name, loop, lines, times, errors, kicks)


def settled(error, inside, end, segments, conductance, current):
    """Time within BAND: inside the one-shot if the error after it stays within, else by decay."""
    if abs(error) <= BAND and inside is not None:
        return inside
    return decay(abs(error), end, segments, conductance, current)


def slowest(times):
    """The line with the greatest time, as (name, time); the loop is not a line."""
    lines = {name: value for name, value in times.items() if name != "loop"}
    if not lines:
        raise SizingError("no line to judge")
    name = max(lines, key=lambda key: lines[key])
    return name, lines[name]


# ============================================================================
# Wake charge
# ============================================================================

def charge(data, scale):
    """Charge of the wake loop and every copy over the one-shot.

    The wake loop carries its multiple of both loop branches, each line's
    copies M - 1 line currents, and each sink replica copy two folding units.
    """
    one_shot, multiples = entries(data)
    unit = need(data, "bias", "reference") * scale
    core = need(data, "bias", "core_current") * scale
    current = 2 * multiples["loop"] * core
    current += sum((multiples[name] - 1) * unit for name in cells.LINES)
    current += sum((multiples[name] - 1) * need(data, "ota", "replica_currents", level) * scale
                   for name, level in CASCODES.items())
    current += sum((multiples[name] - 1) * 2 * unit for name in SINKS)
    return current * one_shot


# ============================================================================
# ota_wake bench
# ============================================================================

def bench_times(path):
    """The node times of one ota_wake run, s, from a file of name=value figures."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"ota_wake figures missing: {path}")
    figures = {}
    for number, text in enumerate(path.read_text().splitlines(), 1):
        if text.lstrip().startswith("#") or not text.strip():
            continue
        for word in text.split():
            found = re.fullmatch(r"([a-z0-9_]+)=(\S+)", word)
            if not found:
                raise SizingError(f"{path}:{number}: {word!r} is no name=value figure")
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError as error:
                raise SizingError(f"{path}:{number}: {word!r} has no number") from error
    times = {}
    for name, nodes in BENCH_NODES.items():
        missing = [node for node in nodes if node not in figures]
        if missing:
            raise SizingError(f"{path}: no {', '.join(missing)}")
        values = [figures[node] for node in nodes]
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise SizingError(f"{path}: {name} has a time that is no positive number")
        times[name] = max(values) * 1e-9
    return times


def compare(estimated, bench, tolerance=TOLERANCE):
    """The estimate's slowest line against the bench's, within the tolerance of the bench's."""
    line, value = slowest(estimated)
    node, simulated = slowest(bench)
    if abs(value / simulated - 1) > tolerance:
        return [f"slowest line {line} {value * 1e9:.0f} ns estimated against {node} "
                f"{simulated * 1e9:.0f} ns on the bench"]
    return []
