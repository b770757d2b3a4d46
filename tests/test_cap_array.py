# ----------------------------------------------------------------------------
# test_cap_array.py    capacitor array floor plan and limit cases
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb
import pytest

from furl import kit, spice
from furl.layout import cap_array

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "layout"
ARRAY    = ROOT / "tests" / "cases" / "furl_cap_array.json"
VARIANTS = CASES / "ota_variants.spice"


def images(grid):
    rows, columns = len(grid), len(grid[0])
    return all(grid[row][column] == grid[rows - 1 - row][columns - 1 - column]
               for row in range(rows) for column in range(columns))


# ============================================================================
# Floor plan
# ============================================================================

def test_stage_plan_is_point_symmetric():
    names = [f"g{index}" for index in range(10)]
    grid = cap_array.plan(5, 4, [(name, 1) for name in names])
    assert images(grid)
    assert grid[0] == names[:5]
    assert grid[1] == names[5:]
    assert grid[3] == names[4::-1]
    assert all(name is not None for row in grid for name in row)


def test_groups_take_positions_in_turn():
    grid = cap_array.plan(4, 2, [("a", 2), ("b", 1), ("c", 1)])
    assert grid[0] == ["a", "b", "c", "a"]
    assert images(grid)


def test_odd_grid_keeps_its_centre_a_dummy():
    grid = cap_array.plan(3, 3, [("a", 2), ("b", 2)])
    assert grid[1][1] is None
    assert images(grid)


def test_spare_positions_stay_dummies():
    grid = cap_array.plan(4, 2, [("a", 1)])
    assert sum(name == "a" for row in grid for name in row) == 2
    assert sum(name is None for row in grid for name in row) == 6


@pytest.mark.parametrize("columns, rows, pairs", [(2, 2, 3), (3, 3, 5), (5, 4, 11)])
def test_grid_one_pair_short_fails(columns, rows, pairs):
    with pytest.raises(ValueError, match="has room for"):
        cap_array.plan(columns, rows, [("a", pairs)])


def test_grid_just_large_enough():
    assert images(cap_array.plan(5, 4, [("a", 10)]))


def test_full_grid_adds_a_ring():
    grid = cap_array.full_grid([["a", "b"], ["b", "a"]])
    assert len(grid) == 4 and all(len(row) == 4 for row in grid)
    assert grid[0] == [None] * 4 and grid[-1] == [None] * 4
    assert [row[0] for row in grid] == [None] * 4


# ============================================================================
# Grid for a set of groups
# ============================================================================

@pytest.mark.parametrize("counts, expected", [
    ([2] * 10,    (5, 4, 22)),
    ([2, 2, 26],  (6, 5, 26)),
    ([2, 2, 4],   (4, 2, 16)),
    ([2, 2, 6],   (5, 2, 18)),
    ([2, 2],      (2, 2, 12)),
    ([2],         (2, 1, 10)),
    ([4, 2, 18],  (6, 4, 24)),
])
def test_grid_of_counts(counts, expected):
    assert cap_array.grid(counts) == expected


@pytest.mark.parametrize("total", range(2, 62, 2))
def test_grid_draws_the_fewest_units(total):
    columns, rows, dummies = cap_array.grid([total])
    drawn = (columns + 2) * (rows + 2)
    assert cap_array.capacity(columns, rows) >= total
    assert dummies == drawn - total
    for other_rows in range(1, total + 1):
        for other_columns in range(1, total + 1):
            if cap_array.capacity(other_columns, other_rows) >= total:
                other = (other_columns + 2) * (other_rows + 2)
                assert other > drawn or (other == drawn and other_rows >= rows)


@pytest.mark.parametrize("counts", [[2, 2, 26], [2, 2, 4], [2, 2, 6], [6, 4, 2, 2]])
def test_grid_holds_every_group_about_the_centre(counts):
    columns, rows, dummies = cap_array.grid(counts)
    names = [f"g{index}" for index in range(len(counts))]
    active = cap_array.plan(columns, rows, [(name, number // 2) for name, number in zip(names, counts)])
    assert images(active)
    placed = [name for row in active for name in row]
    assert [placed.count(name) for name in names] == counts
    assert sum(name is None for row in cap_array.full_grid(active) for name in row) == dummies


@pytest.mark.parametrize("counts, message", [
    ([2, 3],     "a group of 3 half units cannot be placed in pairs"),
    ([1],        r"must be a list of whole numbers of at least 2, got \[1\]"),
    ([2, 0],     "must be a list of whole numbers of at least 2, got"),
    ([2, True],  "must be a list of whole numbers of at least 2, got"),
    ([2, 2.0],   "must be a list of whole numbers of at least 2, got"),
    ([],         "must be a list of whole numbers of at least 2, got"),
    ("2, 2",     "must be a list of whole numbers of at least 2, got"),
    (None,       "must be a list of whole numbers of at least 2, got"),
])
def test_grid_refused(counts, message):
    with pytest.raises(ValueError, match=message):
        cap_array.grid(counts)


def test_grid_of_case():
    found = groups("a", "b")
    found[0].devices, found[1].devices = [None] * 2, [None] * 6
    assert cap_array.grid_of({}, found) == (4, 2)
    assert cap_array.grid_of({"columns": 8, "rows": 1}, found) == (8, 1)
    with pytest.raises(ValueError, match="the case gives only 'columns'"):
        cap_array.grid_of({"columns": 8}, found)
    with pytest.raises(ValueError, match="'rows' must be a whole number of at least 1, got 0"):
        cap_array.grid_of({"columns": 8, "rows": 0}, found)


# ============================================================================
# The OTA's common-mode arrays
# ============================================================================

def ota_case(shift):
    return {"groups": [{"name": "sa", "devices": ["CSA_1", "CSA_2"]},
                       {"name": "sb", "devices": ["CSB_1", "CSB_2"]},
                       {"name": "shift", "devices": [f"CL_{index}" for index in range(1, shift + 1)]}],
            "dummy_net": "vss"}


@pytest.mark.parametrize("name, shift, size", [("furl_cap_array__x2_cmfb", 26, (6, 5)),
                                               ("furl_cap_array__hold_cmfb", 4, (4, 2))])
def test_ota_array_accepted(name, shift, size):
    subcircuit = spice.read(VARIANTS, name)
    found, active = cap_array.arrangement(ota_case(shift), subcircuit)
    assert [(group.name, group.top, group.bottom, len(group.devices)) for group in found] == [
        ("sa", "sa_top", "sa_bot", 2), ("sb", "sb_top", "sb_bot", 2),
        ("shift", "shift_top", "shift_bot", shift)]
    assert (len(active[0]), len(active)) == size
    assert images(active)
    dummies = [device for device in subcircuit.devices.values() if device.nets == ["vss", "vss"]]
    assert len(dummies) == cap_array.grid([2, 2, shift])[2]


def test_ota_array_one_dummy_short():
    subcircuit = spice.read(VARIANTS, "furl_cap_array__x2_cmfb")
    del subcircuit.devices["XCD26"]
    with pytest.raises(ValueError, match="the array draws 26 dummy units, the netlist holds 25"):
        cap_array.arrangement(ota_case(26), subcircuit)


def test_ota_array_odd_group():
    subcircuit = spice.read(VARIANTS, "furl_cap_array__x2_cmfb")
    case = ota_case(25)
    with pytest.raises(ValueError, match="group shift has 25 half units, an odd count"):
        cap_array.arrangement(case, subcircuit)


# ============================================================================
# Channel
# ============================================================================

def channel(rows, top_room=cap_array.TOP_ROOM):
    """The channel as a list of slot names from the left: S, bN, tN or _ for empty."""
    bottom, top, shields = cap_array.channel_slots(rows, top_room)
    slots = ["_"] * (shields[-1] + 1)
    for slot in shields:
        slots[slot] = "S"
    for prefix, tracks in (("b", bottom), ("t", top)):
        for row, slot in tracks.items():
            assert slots[slot] == "_"
            slots[slot] = f"{prefix}{row}"
    return slots


def test_row_classes_pair_images():
    assert cap_array.row_classes(4) == [[0, 3], [1, 2]]
    assert cap_array.row_classes(5) == [[0, 4], [1, 3], [2]]
    assert cap_array.row_classes(2) == [[0, 1]]
    assert cap_array.row_classes(1) == [[0]]


def test_stage_channel():
    assert channel(4) == ["S", "b0", "b3", "S", "b1", "b2", "S", "_", "t0", "t3", "_", "S",
                          "_", "t1", "t2", "_", "S"]
    assert channel(4, top_room=0) == ["S", "b0", "b3", "S", "b1", "b2", "S", "t0", "t3", "S",
                                      "t1", "t2", "S"]


def test_odd_grid_middle_row_is_a_class():
    assert channel(3) == ["S", "b0", "b2", "S", "b1", "S", "_", "t0", "t2", "_", "S",
                          "_", "t1", "_", "S"]


@pytest.mark.parametrize("rows", range(1, 8))
@pytest.mark.parametrize("top_room", [0, 1, 2])
def test_no_track_beside_another_class(rows, top_room):
    classes = {row: index for index, members in enumerate(cap_array.row_classes(rows))
               for row in members}
    tracks = [slot for slot in channel(rows, top_room) if slot != "_"]
    assert tracks[0] == "S" and tracks[-1] == "S"
    for left, right in zip(tracks, tracks[1:]):
        if "S" not in (left, right):
            assert left[0] == right[0] and classes[int(left[1:])] == classes[int(right[1:])]
    assert len(tracks) == 2 * rows + 2 * len(cap_array.row_classes(rows)) + 1


# ============================================================================
# Bus order
# ============================================================================

def groups(*names):
    return [cap_array.Group(name, f"{name}_top", f"{name}_bot", []) for name in names]


def names(order):
    return ["S" if entry == cap_array.SHIELD else entry.name if entry else "_" for entry in order]


def test_every_set_between_shields():
    a, b, c = groups("a", "b", "c")
    assert names(cap_array.bus_order([[a, b], [c]], {})) == ["S", "a", "b", "S", "c", "S"]


def test_room_between_a_bus_and_its_shields():
    a, b, c = groups("a", "b", "c")
    assert names(cap_array.bus_order([[a, b], [c]], {"c": 1})) == \
        ["S", "a", "b", "S", "_", "c", "_", "S"]
    assert names(cap_array.bus_order([[a, b], [c]], {"a": 2})) == \
        ["S", "_", "_", "a", "b", "S", "c", "S"]
    assert names(cap_array.bus_order([[a, b], [c]], {"b": 1, "c": 2})) == \
        ["S", "a", "b", "_", "S", "_", "_", "c", "_", "_", "S"]


@pytest.mark.parametrize("room", [{"a": 0}, {"a": 3, "b": 1}])
def test_room_read(room):
    assert cap_array.bus_room({"bus_room": room}, groups("a", "b")) == room


@pytest.mark.parametrize("room, message", [
    ({"a": -1},   "give a a whole number of empty bus slots, got -1"),
    ({"a": 1.5},  "give a a whole number of empty bus slots, got 1.5"),
    ({"a": True}, "give a a whole number of empty bus slots, got True"),
    ({"a": "1"},  "give a a whole number of empty bus slots, got '1'"),
    ({"c": 1},    "names c, which is no group"),
    (["a"],       "must map group names to counts of empty bus slots"),
    (None,        "must map group names to counts of empty bus slots"),
])
def test_room_refused(room, message):
    with pytest.raises(ValueError, match=message):
        cap_array.bus_room({"bus_room": room}, groups("a", "b"))


# ============================================================================
# Limit cases that still build
# ============================================================================

@pytest.mark.parametrize("name, width, height", [("array_channel_limit.json", 67.56, 52.78),
                                                 ("array_gap_limit.json", 67.63, 50.41),
                                                 ("array_small.json", 67.63, 52.78),
                                                 ("array_room.json", 67.63, 55.18),
                                                 ("array_even.json", 82.66, 52.78),
                                                 ("array_three_rows.json", 82.63, 64.06),
                                                 ("array_grid_chosen.json", 67.63, 52.78),
                                                 ("array_x2_cmfb.json", 164.05, 64.46),
                                                 ("array_hold_cmfb.json", 77.67, 40.64)])
def test_limit_case_builds(build_layout, tmp_path, name, width, height):
    out = tmp_path / "limit.gds"
    done = build_layout(CASES / name, out)
    assert done.returncode == 0, done.stderr
    layout = kdb.Layout()
    layout.read(str(out))
    assert layout.top_cell().dbbox().width() == pytest.approx(width, abs=0.01)
    assert layout.top_cell().dbbox().height() == pytest.approx(height, abs=0.01)


# ============================================================================
# Buses of the stage array
# ============================================================================

@pytest.fixture(scope="module")
def stage_buses(built_gds):
    """Metal3 buses under the stage array as {centre y: (pin name or None, right end)}."""
    layout = kdb.Layout()
    layout.read(str(built_gds(ARRAY)))
    top = layout.top_cell()
    metal = kdb.Region(top.shapes(layout.find_layer(*kit.layer("Metal3.drawing")))).merged()
    labels = {}
    for shape in top.shapes(layout.find_layer(*kit.layer("Metal3.pin"))).each(kdb.Shapes.STexts):
        labels[round(shape.text.y * layout.dbu, 3)] = shape.text.string
    found = {}
    for polygon in metal.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        if box.top < 0 and box.width() > 20:
            y = round(box.center().y, 3)
            found[y] = (labels.get(y), round(box.right, 3))
    return found


def test_hold_buses_have_room_and_a_shield_on_each_side(stage_buses):
    heights = sorted(stage_buses, reverse=True)
    pitch = cap_array.BUS + cap_array.BUS_SPACE
    for net in ("sha_top", "shb_top"):
        index = next(index for index, y in enumerate(heights) if stage_buses[y][0] == net)
        for neighbour in (heights[index - 1], heights[index + 1]):
            assert stage_buses[neighbour][0] in (None, "vss")
            assert abs(neighbour - heights[index]) == pytest.approx(2 * pitch)


def test_a_shield_before_every_set_and_after_the_last(stage_buses):
    heights = sorted(stage_buses, reverse=True)
    shields = [y for y in heights if stage_buses[y][0] in (None, "vss")]
    assert len(shields) == 5 and shields[0] == heights[0] and shields[-1] == heights[-1]


def test_buses_of_a_set_end_together(stage_buses):
    ends = {net: end for net, end in stage_buses.values() if net}
    assert len(ends) == 11
    for side in "ab":
        stage = {ends[f"c{index}{side}_top"] for index in range(1, 5)}
        assert len(stage) == 1
        assert ends[f"sh{side}_top"] < stage.pop() - 10
