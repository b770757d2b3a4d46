# ----------------------------------------------------------------------------
# cap_array.py    cap_cmim unit array with a dummy ring and centroid order
# ----------------------------------------------------------------------------

# Every unit is the kit's cmim PCell with the same two straps: its top plate
# leaves on TopMetal1 into the channel on its left, its bottom plate on Metal5
# into the channel on its right. The active rows fall into classes of two rows
# that are images of each other about the centre (an odd grid's middle row is
# a class of its own). Each channel holds, from left to right, the Metal4
# bottom-plate tracks of every class and then their top-plate tracks, with a
# vss shield before every class and after the last, so that no track lies
# beside a track of another class. Bottom-plate tracks rise to Metal3 buses
# above the array, top-plate tracks fall to buses below it. Every track crosses
# its whole bus region and the buses of a set all end past the set's last
# drop, so the wiring of a capacitor does not depend on where its halves sit.

import math
from dataclasses import dataclass

import klayout.db as kdb

from furl import kit
from furl.layout import guard_ring, route

MODEL        = "cap_cmim"
PCELL        = "cmim"
GAP          = 1.0    # Metal5 plate to plate between rows
CHANNEL_STEP = 0.05   # the default channel is the tracks' need rounded up to this
TRACK        = 0.25   # Metal4 track width
TRACK_SPACE  = 0.25
STUB         = 0.3    # Metal5 strap and stub width
LEAD         = 0.4    # plate edge to the first track's centre
BUS          = 0.3    # Metal3 bus width
BUS_SPACE    = 0.3
BUS_GAP      = 1.0    # plate edge to the first bus's centre
CLEARANCE    = 1.0    # wiring to the guard ring
OVERLAP      = 0.5    # TopMetal1 strap into the top plate
BOTTOM_AT    = 0.3    # strap heights as fractions of the plate height
TOP_AT       = 0.7
TOP_ROOM     = 1      # empty track slots between a top-plate track and a shield
SHIELD       = "shield"


@dataclass
class Group:
    name: str
    top: str
    bottom: str
    devices: list


# ============================================================================
# Case and devices
# ============================================================================

def count(case, key):
    value = case.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ValueError(f"case entry '{key}' must be a whole number of at least 1, got {value!r}")
    return value


def length(case, key, default, minimum=0.0):
    value = case.get(key, default)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < minimum - 1e-9:
        raise ValueError(f"case entry '{key}' must be a length of at least {minimum:g} um, "
                         f"got {value!r}")
    return float(value)


def unit_size(devices):
    """Width and length of the one unit that every device must be, in um."""
    sizes = {(device.w_um, device.l_um) for device in devices}
    if len(sizes) != 1:
        raise ValueError(f"units of unequal size: {sorted(sizes)}; the array holds one unit")
    width, height = sizes.pop()
    minimum = kit.length("cmim_minLW")
    if min(width, height) < minimum - 1e-9:
        raise ValueError(f"unit {width:g} x {height:g} um is below the kit's minimum side of "
                         f"{minimum:g} um")
    return width, height


def groups(case, subcircuit):
    """The named groups in centroid order, each a capacitor drawn as half units."""
    entries = case.get("groups")
    if not isinstance(entries, list) or not entries:
        raise ValueError(f"case entry 'groups' must be a list of groups, got {entries!r}")
    found, nets, owner = [], set(), {}
    for entry in entries:
        if (not isinstance(entry, dict) or not isinstance(entry.get("name"), str)
                or not isinstance(entry.get("devices"), list) or not entry["devices"]):
            raise ValueError(f"group {entry!r} must have a name and a list of devices")
        if any(group.name == entry["name"] for group in found):
            raise ValueError(f"group name {entry['name']} is used twice")
        devices = [subcircuit.device(name) for name in entry["devices"]]
        for device in devices:
            if device.model != MODEL:
                raise ValueError(f"{device.name}: model {device.model}, the array holds {MODEL} only")

            # names with and without the X prefix find the same device
            if owner.get(device.name) == entry["name"]:
                raise ValueError(f"device {device.name} is listed twice in group {entry['name']}")
            if device.name in owner:
                raise ValueError(f"device {device.name} is listed in group {owner[device.name]} "
                                 f"and in group {entry['name']}")
            owner[device.name] = entry["name"]
        if len({tuple(device.nets) for device in devices}) != 1:
            raise ValueError(f"group {entry['name']}: its half units are not on the same two nets")
        top, bottom = devices[0].nets
        if top == bottom:
            raise ValueError(f"group {entry['name']}: both plates on {top}")
        if len(devices) % 2:
            raise ValueError(f"group {entry['name']} has {len(devices)} half units, an odd count "
                             f"cannot be placed in pairs about the array centre")
        if {top, bottom} & nets:
            raise ValueError(f"group {entry['name']}: net {top} or {bottom} is used by another group")
        nets |= {top, bottom}
        found.append(Group(entry["name"], top, bottom, devices))
    return found


def dummies(case, subcircuit, needed):
    """The netlist's dummy units, both plates on the dummy net, as many as drawn."""
    net = case.get("dummy_net")
    if not isinstance(net, str) or not net:
        raise ValueError(f"case entry 'dummy_net' must name a net, got {net!r}")
    found = [device for device in subcircuit.devices.values()
             if device.model == MODEL and set(device.nets) == {net}]
    if len(found) != needed:
        raise ValueError(f"the array draws {needed} dummy units, the netlist holds {len(found)} "
                         f"{MODEL} with both plates on {net}")
    return net, found


def bus_sets(case, found):
    """Groups whose buses lie side by side; a vss bus separates two sets."""
    by_name = {group.name: group for group in found}
    sets = case.get("bus_sets", [[group.name for group in found]])
    if (not isinstance(sets, list) or not sets
            or any(not isinstance(members, list) or not members for members in sets)):
        raise ValueError(f"case entry 'bus_sets' must be a list of group name lists, got {sets!r}")
    names = [name for members in sets for name in members]
    if sorted(map(str, names)) != sorted(by_name) or len(set(names)) != len(names):
        raise ValueError(f"case entry 'bus_sets' must name every group once, got {sets!r}")
    return [[by_name[name] for name in members] for members in sets]


def bus_room(case, found):
    """Empty bus slots between a group's buses and the shield buses beside them, by name."""
    room = case.get("bus_room", {})
    if not isinstance(room, dict):
        raise ValueError(f"case entry 'bus_room' must map group names to counts of empty bus "
                         f"slots, got {room!r}")
    names = {group.name for group in found}
    for name, slots in room.items():
        if name not in names:
            raise ValueError(f"case entry 'bus_room' names {name}, which is no group")
        if isinstance(slots, bool) or not isinstance(slots, int) or slots < 0:
            raise ValueError(f"case entry 'bus_room' must give {name} a whole number of empty "
                             f"bus slots, got {slots!r}")
    return room


# ============================================================================
# Floor plan
# ============================================================================

def capacity(columns, rows):
    """Half units that a grid places in pairs of images about its centre."""
    return 2 * (columns * rows // 2)


def grid(counts):
    """Columns, rows and dummy units of the array for groups of these half-unit counts.

    The grid is the one that draws the fewest units, dummy ring included. A tie
    goes to fewer rows, because every row class adds tracks to each channel.
    The dummies are the ring and any active position the groups leave empty.
    """
    if (not isinstance(counts, (list, tuple)) or not counts
            or any(isinstance(number, bool) or not isinstance(number, int) or number < 2
                   for number in counts)):
        raise ValueError(f"half-unit counts must be a list of whole numbers of at least 2, "
                         f"got {counts!r}")
    odd = [number for number in counts if number % 2]
    if odd:
        raise ValueError(f"a group of {odd[0]} half units cannot be placed in pairs about the "
                         f"array centre")
    total = sum(counts)
    best = None
    for rows in range(1, total + 1):
        columns = math.ceil(total / rows)
        while capacity(columns, rows) < total:
            columns += 1
        drawn = (columns + 2) * (rows + 2)
        if best is None or drawn < best[0]:
            best = (drawn, columns, rows)
    drawn, columns, rows = best
    return columns, rows, drawn - total


def grid_of(case, found):
    """The case's columns and rows, or the grid that the groups need when it gives neither."""
    given = [key for key in ("columns", "rows") if key in case]
    if not given:
        columns, rows, _ = grid([len(group.devices) for group in found])
        return columns, rows
    if len(given) == 1:
        raise ValueError(f"case entries 'columns' and 'rows' go together, the case gives only "
                         f"'{given[0]}'")
    return count(case, "columns"), count(case, "rows")


def plan(columns, rows, pairs):
    """Active positions by row (bottom first), each a group name or None.

    pairs is a list of (name, pair count) in centroid order. The positions of
    the first half under point symmetry are taken in reading order and given
    to the groups in turn; each position's image about the centre gets the
    same group. A centre position of an odd grid stays a dummy.
    """
    first_half = [(row, column) for row in range(rows) for column in range(columns)
                  if row * columns + column < (rows - 1 - row) * columns + (columns - 1 - column)]
    wanted = sum(number for _, number in pairs)
    if wanted > len(first_half):
        raise ValueError(f"a grid of {columns} x {rows} active units has room for {len(first_half)} "
                         f"of the {wanted} pairs of half units that the groups need")
    grid = [[None] * columns for _ in range(rows)]
    left = dict(pairs)
    order = [name for name, _ in pairs]
    positions = iter(first_half)
    while any(left.values()):
        for name in order:
            if left[name]:
                row, column = next(positions)
                grid[row][column] = name
                grid[rows - 1 - row][columns - 1 - column] = name
                left[name] -= 1
    return grid


def full_grid(grid):
    """The active plan inside a ring of dummies (None)."""
    columns = len(grid[0])
    return [[None] * (columns + 2)] + [[None] + row + [None] for row in grid] + [[None] * (columns + 2)]


# ============================================================================
# Channel and buses
# ============================================================================

def row_classes(rows):
    """Active rows in pairs of images about the centre, the outer pair first."""
    return [sorted({row, rows - 1 - row}) for row in range((rows + 1) // 2)]


def channel_slots(rows, top_room=TOP_ROOM):
    """Slot of every row's bottom and top track and the shield slots, from the left.

    A top-plate track keeps top_room empty slots from its shields.
    """
    bottom, top, shields, slot = {}, {}, [], 0
    for tracks, room in ((bottom, 0), (top, top_room)):
        for members in row_classes(rows):
            shields.append(slot)
            slot += room
            for row in members:
                slot += 1
                tracks[row] = slot
            slot += 1 + room
    shields.append(slot)
    return bottom, top, shields


def bus_order(sets, room):
    """Bus slots from the array outward: a group, SHIELD, or None for an empty slot.

    A vss shield bus goes before every set and after the last, and room gives
    the empty slots between a group's bus and a shield bus beside it.
    """
    order = [SHIELD]
    for members in sets:
        order += members + [SHIELD]
    slots = order[:1]
    for previous, entry in zip(order, order[1:]):
        if previous == SHIELD and entry != SHIELD:
            slots += [None] * room.get(entry.name, 0)
        elif entry == SHIELD and previous != SHIELD:
            slots += [None] * room.get(previous.name, 0)
        slots.append(entry)
    return slots


# ============================================================================
# Layout
# ============================================================================

def layer_box(cell, name):
    box = cell.dbbox_per_layer(route.layer_index(cell.layout(), name))
    if box.empty():
        raise ValueError(f"the kit's {PCELL} PCell drew nothing on {name}")
    return box


def arrangement(case, subcircuit):
    """The groups and their active plan, with the netlist's dummies and sizes checked."""
    found = groups(case, subcircuit)
    columns, rows = grid_of(case, found)
    active = plan(columns, rows, [(group.name, len(group.devices) // 2) for group in found])
    check_units(case, subcircuit, found, active)
    bus_sets(case, found)
    bus_room(case, found)
    return found, active


def check_units(case, subcircuit, found, active):
    """The dummy net and the unit size, with every drawn dummy in the netlist."""
    dummy_count = sum(name is None for row in full_grid(active) for name in row)
    net, spares = dummies(case, subcircuit, dummy_count)
    width, height = unit_size([device for group in found for device in group.devices] + spares)
    return net, width, height


def draw(top, case, subcircuit):
    found, active = arrangement(case, subcircuit)
    layout_array(top, case, subcircuit, found, active)


def layout_array(top, case, subcircuit, found, active):
    """Units, straps, tracks, buses, ring and pins for a given active plan."""
    layout = top.layout()
    rows, columns = len(active), len(active[0])
    full = full_grid(active)
    by_name = {group.name: group for group in found}
    net, width, height = check_units(case, subcircuit, found, active)

    gap = length(case, "gap", GAP, kit.rule("Mn_b"))
    enclosure = kit.rule("Mim_c")

    # channel content, from the left plate's edge
    track_pitch = TRACK + TRACK_SPACE
    bottom_slot, top_slot, shield_slots = channel_slots(rows)
    track_count = len(bottom_slot) + len(top_slot) + len(shield_slots)
    needed = LEAD + shield_slots[-1] * track_pitch + TRACK / 2 + kit.rule("Mn_b")
    rounded = route.snap(math.ceil(needed / CHANNEL_STEP - 1e-6) * CHANNEL_STEP)
    channel = length(case, "channel", rounded)
    if channel < needed - 1e-9:
        raise ValueError(f"channel of {channel:g} um cannot hold {track_count} tracks, "
                         f"at least {route.snap_up(needed):g} um is needed")

    def slot_x(slot):
        return LEAD + slot * track_pitch

    # the unit and its plates
    unit = kit.pcell(layout, PCELL, model=MODEL, w=f"{width}u", l=f"{height}u")
    mim = layer_box(unit, "MIM.drawing")
    plate = layer_box(unit, "Metal5.drawing")
    top_plate = layer_box(unit, "TopMetal1.drawing")
    inset = min(top_plate.left - mim.left, mim.right - top_plate.right,
                top_plate.bottom - mim.bottom, mim.top - top_plate.top)
    if abs(plate.left - (mim.left - enclosure)) > 1e-6:
        raise ValueError(f"the kit's {PCELL} PCell plate does not enclose its MIM by {enclosure} um")

    # both straps must land on their plates
    strap_half = kit.rule("TM1_a") / 2
    strap_y = plate.bottom + TOP_AT * plate.height()
    if strap_y - strap_half < top_plate.bottom - 1e-9 or strap_y + strap_half > top_plate.top + 1e-9:
        raise ValueError(f"unit of {width:g} x {height:g} um is too small for the "
                         f"{kit.rule('TM1_a'):g} um TopMetal1 strap on its top plate")

    # rows: top plates of two rows kept a TopMetal1 space apart
    row_space = kit.rule("TM1_b") - 2 * (enclosure + inset)
    if gap < row_space - 1e-9:
        raise ValueError(f"gap of {gap:g} um leaves the top plates closer than "
                         f"{kit.rule('TM1_b'):g} um, at least {route.snap_up(row_space):g} um is needed")
    pitch_x = route.snap(plate.width() + channel)
    pitch_y = route.snap(plate.height() + gap)

    # top plate pad at the channel's right end
    pad_half = kit.rule("TV1_a") / 2 + kit.rule("TV1_c")
    pad_x = route.snap(channel - kit.rule("Mn_b") - pad_half)
    strap_left = pad_x - kit.rule("TV1_a") / 2 - kit.rule("TV1_d")
    if strap_left + enclosure + inset < kit.rule("TM1_b") - 1e-9:
        raise ValueError(f"channel of {channel:g} um brings a top strap within "
                         f"{kit.rule('TM1_b'):g} um of the next top plate")

    def plate_box(row, column):
        x, y = column * pitch_x, row * pitch_y
        return kdb.DBox(x, y, x + plate.width(), y + plate.height())

    def channel_left(column):
        """Left edge of the channel right of column (column -1 is left of the array)."""
        return column * pitch_x + plate.width()

    # buses in sets between vss shield buses, top plates under the array
    bus_pitch = BUS + BUS_SPACE
    array_top = len(full) * pitch_y - gap
    sets = bus_sets(case, found)
    order = bus_order(sets, bus_room(case, found))
    low = [route.snap(-BUS_GAP - index * bus_pitch) for index in range(len(order))]
    high = [route.snap(array_top + BUS_GAP + index * bus_pitch) for index in range(len(order))]
    shields = [index for index, entry in enumerate(order) if entry == SHIELD]
    placed = [(index, entry) for index, entry in enumerate(order) if isinstance(entry, Group)]
    low_bus = {group.top: low[index] for index, group in placed}
    high_bus = {group.bottom: high[index] for index, group in placed}
    track_low = low[-1] - BUS / 2
    track_high = high[-1] + BUS / 2
    left_edge = channel_left(-1)
    right_edge = channel_left(len(full[0]) - 1) + channel

    # units and straps
    for row_index, row in enumerate(full):
        for column, name in enumerate(row):
            box = plate_box(row_index, column)
            # the PCell's origin is its MIM corner
            top.insert(kdb.DCellInstArray(unit.cell_index(), kdb.DTrans(
                box.left - plate.left, box.bottom - plate.bottom)))
            group = by_name.get(name)
            slot = row_index - 1

            # bottom plate: Metal5 strap right to its track, a dummy's to the first shield
            y = route.snap(box.bottom + BOTTOM_AT * plate.height())
            x = channel_left(column) + slot_x(bottom_slot[slot] if group else shield_slots[0])
            end = x + route.cut_reach()
            route.box(top, "Metal5.drawing", box.right - 0.1, y - STUB / 2, end, y + STUB / 2)
            route.cut(top, x, y, "Metal4")
            if group:
                track(top, x, y, track_high)

            # top plate: TopMetal1 strap left to a TopVia1, Metal5 stub to its track, a
            # dummy's to the last shield
            y = route.snap(box.bottom + TOP_AT * plate.height())
            base = channel_left(column - 1)
            via_x = base + pad_x
            plate_edge = box.left + (top_plate.left - plate.left)
            route.box(top, "TopMetal1.drawing", base + strap_left, y - strap_half,
                      plate_edge + OVERLAP, y + strap_half)
            size = kit.rule("TV1_a") / 2
            route.box(top, "TopVia1.drawing", via_x - size, y - size, via_x + size, y + size)
            route.box(top, "Metal5.drawing", via_x - pad_half, y - pad_half, via_x + pad_half,
                      y + pad_half)
            x = base + slot_x(top_slot[slot] if group else shield_slots[-1])
            end = x - route.cut_reach()
            route.box(top, "Metal5.drawing", end, y - STUB / 2, via_x, y + STUB / 2)
            route.cut(top, x, y, "Metal4")
            if group:
                track(top, x, y, track_low)

    # shields in every channel, from the lowest bus to the highest
    for column in range(-1, len(full[0])):
        for shield in shield_slots:
            x = channel_left(column) + slot_x(shield)
            route.box(top, "Metal4.drawing", x - TRACK / 2, track_low, x + TRACK / 2, track_high)
            for index in shields:
                route.cut(top, x, low[index], "Metal3")
                route.cut(top, x, high[index], "Metal3")

    # drops from the tracks onto their buses
    drops = {}
    for row_index, row in enumerate(full):
        for column, name in enumerate(row):
            group = by_name.get(name)
            if group:
                slot = row_index - 1
                bottom_x = channel_left(column) + slot_x(bottom_slot[slot])
                top_x = channel_left(column - 1) + slot_x(top_slot[slot])
                route.cut(top, bottom_x, high_bus[group.bottom], "Metal3")
                route.cut(top, top_x, low_bus[group.top], "Metal3")
                drops.setdefault(group.bottom, []).append(bottom_x)
                drops.setdefault(group.top, []).append(top_x)

    # buses from the left edge to just past the last drop of their set, a pin at
    # the left end of each
    bus_y = {**low_bus, **high_bus}
    pin_length = 2 * bus_pitch
    for members in sets:
        for nets in ([group.top for group in members], [group.bottom for group in members]):
            reach = [left_edge + route.cut_reach()] + [x for bus_net in nets for x in drops[bus_net]]
            for bus_net in nets:
                y = bus_y[bus_net]
                route.bus(top, "Metal3", reach, y, BUS)
                route.pin(top, "Metal3", bus_net, left_edge, y - BUS / 2, left_edge + pin_length,
                          y + BUS / 2)

    # guard ring around it all, tied to the dummy net from every vss bus
    clear = kdb.DBox(left_edge - CLEARANCE, track_low - CLEARANCE, right_edge + CLEARANCE,
                     track_high + CLEARANCE)
    ring_width = length(case, "ring_width", guard_ring.WIDTH)
    outer = guard_ring.ring(top, clear, "p", None, ring_width)
    ring_x = outer.left + ring_width / 2
    for y in [low[index] for index in shields] + [high[index] for index in shields]:
        route.box(top, "Metal3.drawing", ring_x - BUS / 2, y - BUS / 2, right_edge, y + BUS / 2)
        route.via_stack(top, ring_x, y, "Metal1", "Metal3")
    y = low[shields[0]]
    route.pin(top, "Metal3", net, left_edge, y - BUS / 2, left_edge + pin_length, y + BUS / 2)


def track(cell, x, y, end):
    """A Metal4 track from a strap's via at (x, y) to the far side of its bus region."""
    reach = route.cut_reach()
    low, high = (y - reach, end) if end > y else (end, y + reach)
    route.box(cell, "Metal4.drawing", x - TRACK / 2, low, x + TRACK / 2, high)
