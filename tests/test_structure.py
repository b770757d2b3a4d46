# ----------------------------------------------------------------------------
# test_structure.py    guard ring, dummy and centroid check
# ----------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from furl import kit
from furl.checks import structure
from furl.checks.structure import StructureError, Transistor, Unit

ROOT       = Path(__file__).resolve().parents[1]
CASES      = ROOT / "tests" / "cases"
GUARD_RING = CASES / "furl_guard_ring.json"
MIRROR     = CASES / "furl_mirror_cascode.json"
FOLD       = CASES / "furl_mirror_cascode_fold.json"
SPLIT      = CASES / "furl_mirror_cascode_split.json"
PAIR       = CASES / "furl_diffpair.json"
PAIR_P     = CASES / "furl_diffpair_p.json"
SWITCH_N   = CASES / "furl_switch_n.json"
SWITCH_P   = CASES / "furl_switch_p.json"
ARRAY      = CASES / "furl_cap_array.json"
CMFB       = CASES / "furl_cap_array_cmfb.json"
SWAP       = CASES / "layout" / "cap_array_swap.py"


def copy_case(case_path, built_gds, folder):
    """The built GDS of a case in a folder of its own, for editing."""
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{json.loads(case_path.read_text())['cell']}.gds"
    shutil.copy(built_gds(case_path), target)
    return target


def edit(path, change):
    layout = kdb.Layout()
    layout.read(str(path))
    change(layout, layout.top_cells()[0])
    layout.write(str(path))


def device(x, y, gate="a", source="s", drain="d", width=5.0, length=0.5, kind="nmos"):
    box = kdb.DBox(x - length / 2, y - width / 2, x + length / 2, y + width / 2)
    return Transistor(kind, gate, source, drain, width, length, box, box.enlarged(0.4, 0))


def dummy(x, y, **sizes):
    return device(x, y, gate="vss", source="vss", drain="vss", **sizes)


def ring_cut(side, step=0.005):
    """An edit that cuts a slot of one grid step through one side of the Activ ring."""
    def cut(layout, top):
        index = layout.find_layer(*kit.layer("Activ.drawing"))
        ring = kdb.Region(top.shapes(index)).merged()
        outer = ring.bbox().to_dtype(layout.dbu)
        middle = outer.center()
        slots = {
            "left":   kdb.DBox(outer.left - 0.1, middle.y, outer.left + 1.0, middle.y + step),
            "right":  kdb.DBox(outer.right - 1.0, middle.y, outer.right + 0.1, middle.y + step),
            "bottom": kdb.DBox(middle.x, outer.bottom - 0.1, middle.x + step, outer.bottom + 0.5),
            "top":    kdb.DBox(middle.x, outer.top - 0.5, middle.x + step, outer.top + 0.1),
        }
        slot = kdb.Region(slots[side].to_itype(layout.dbu))
        assert not (ring & slot).is_empty()
        cut_ring = ring - slot
        top.shapes(index).clear()
        top.shapes(index).insert(cut_ring)

    return cut


# ============================================================================
# Clean cells
# ============================================================================

@pytest.mark.parametrize("case_path", structure.layout_cases(), ids=lambda path: path.stem)
def test_clean_cell_passes(built_gds, tmp_path, case_path):
    gds = copy_case(case_path, built_gds, tmp_path)
    cell, misses, _ = structure.check_cell(case_path, gds.parent)
    assert misses == [], f"{cell}: {misses}"


def test_command_passes_clean_cells(built_gds, tmp_path, capsys):
    cases = structure.layout_cases()
    for case_path in cases:
        copy_case(case_path, built_gds, tmp_path)
    assert structure.main(["--gds", str(tmp_path)] + [str(path) for path in cases]) == 0
    assert f"{len(cases)} of {len(cases)} cells pass" in capsys.readouterr().out


# ============================================================================
# Guard ring
# ============================================================================

@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_ring_gap_of_one_grid_step(built_gds, tmp_path, capsys, side):
    gds = copy_case(GUARD_RING, built_gds, tmp_path)
    edit(gds, ring_cut(side))
    _, misses, _ = structure.check_cell(GUARD_RING, gds.parent)
    assert any("is not inside a closed p+ guard ring" in miss for miss in misses), misses
    assert structure.main(["--gds", str(gds.parent), str(GUARD_RING)]) == 1
    assert "not inside a closed p+ guard ring" in capsys.readouterr().out


@pytest.mark.parametrize("case_path, ring", [(SWITCH_N, "p"), (SWITCH_P, "n"), (PAIR_P, "n")],
                         ids=lambda value: getattr(value, "stem", value))
@pytest.mark.parametrize("side", ["left", "top"])
def test_ring_gap_of_one_grid_step_in_an_option(built_gds, tmp_path, case_path, ring, side):
    gds = copy_case(case_path, built_gds, tmp_path)
    edit(gds, ring_cut(side))
    _, misses, _ = structure.check_cell(case_path, gds.parent)
    assert misses and all(f"is not inside a closed {ring}+ guard ring" in miss for miss in misses), misses


def test_ring_of_wrong_kind(built_gds, tmp_path):
    gds = copy_case(GUARD_RING, built_gds, tmp_path)
    case = json.loads(GUARD_RING.read_text())
    case["structure"]["rings"]["nmos"] = "n"
    case_path = tmp_path / "furl_guard_ring.json"
    case_path.write_text(json.dumps(case))
    _, misses, _ = structure.check_cell(case_path, gds.parent)
    assert any("is not inside a closed n+ guard ring" in miss for miss in misses)


# ============================================================================
# Dummies
# ============================================================================

def end_dummy_removed(row, side):
    """An edit that deletes the end instance of the bottom or top row."""
    def remove(layout, top):
        instances = list(top.each_inst())
        level = min if row == "bottom" else max
        y = level(instance.dbbox().bottom for instance in instances)
        in_row = [instance for instance in instances if abs(instance.dbbox().bottom - y) < 1e-6]
        end = min if side == "left" else max
        end(in_row, key=lambda instance: instance.dbbox().left).delete()
    return remove


@pytest.mark.parametrize("case_path", [MIRROR, SPLIT], ids=lambda path: path.stem)
@pytest.mark.parametrize("row", ["bottom", "top"])
@pytest.mark.parametrize("side", ["left", "right"])
def test_row_without_dummy(built_gds, tmp_path, capsys, case_path, row, side):
    # the top row of the split case holds the gates of ca and cb, one matched group
    gds = copy_case(case_path, built_gds, tmp_path)

    edit(gds, end_dummy_removed(row, side))
    _, misses, _ = structure.check_cell(case_path, gds.parent)
    assert len(misses) == 1 and f"no dummy at its {side} end" in misses[0], misses
    assert structure.main(["--gds", str(gds.parent), str(case_path)]) == 1
    assert f"no dummy at its {side} end" in capsys.readouterr().out


@pytest.mark.parametrize("row", ["bottom", "top"])
@pytest.mark.parametrize("side", ["left", "right"])
def test_pmos_pair_row_without_dummy(built_gds, tmp_path, row, side):
    gds = copy_case(PAIR_P, built_gds, tmp_path)

    edit(gds, end_dummy_removed(row, side))
    _, misses, _ = structure.check_cell(PAIR_P, gds.parent)
    assert len(misses) == 1 and f"no dummy at its {side} end" in misses[0], misses


def test_rows_found_in_any_order():
    row = [dummy(0, 0), device(1, 0), device(2, 0), dummy(3, 0)]
    assert structure.check_rows(row, [["a"]]) == []
    assert structure.check_rows(list(reversed(row)), [["a"]]) == []


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_device_beyond_the_end_decides(order):
    # a dummy further out does not stand in for an active device next to the row
    row = [dummy(-1, 0), device(0, 0, gate="other"), device(1, 0), device(2, 0), dummy(3, 0)][::order]
    misses = structure.check_rows(row, [["a"]])
    assert len(misses) == 1 and "no dummy at its left end" in misses[0]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("width, passes", [(5.0 * 1.0099, True), (5.0 * 1.011, False)])
def test_dummy_size_limit(order, width, passes):
    row = [dummy(0, 0), device(1, 0), device(2, 0), dummy(3, 0, width=width)][::order]
    misses = structure.check_rows(row, [["a"]])
    assert (misses == []) == passes, misses
    if not passes:
        assert "right end" in misses[0] and "differs in size" in misses[0]


def test_row_of_unequal_devices():
    row = [dummy(0, 0), device(1, 0), device(2, 0, length=1.0), dummy(3, 0)]
    assert "unequal size" in structure.check_rows(row, [["a"]])[0]


def test_rows_split_by_height():
    rows = [dummy(0, 0), device(1, 0), dummy(2, 0),
            dummy(0, 10), device(1, 10), device(2, 10)]
    misses = structure.check_rows(rows, [["a"]])
    assert len(misses) == 1 and "y = 10.000" in misses[0] and "right end" in misses[0]


def test_matched_gate_net_absent():
    assert "no device has its gate on b" in structure.check_rows([device(0, 0)], [["b"]])[0]


# ============================================================================
# Centroids
# ============================================================================

@pytest.mark.parametrize("case_path, units", [(PAIR, 4), (PAIR_P, 2)],
                         ids=lambda value: getattr(value, "stem", value))
@pytest.mark.parametrize("steps, passes", [(0, True), (1, False), (-1, False)])
def test_pair_half_moved_by_grid_steps(built_gds, tmp_path, case_path, units, steps, passes):
    gds = copy_case(case_path, built_gds, tmp_path)

    def move(layout, top):
        transistors, _ = structure.extract(layout, top)
        centres = [transistor.box.center() for transistor in transistors if transistor.gate == "inp"]
        assert len(centres) == units
        shift = kdb.DTrans(kdb.DVector(steps * 0.005, 0))
        for instance in list(top.each_inst()):
            if any(instance.dbbox().contains(centre) for centre in centres):
                instance.transform(shift)

    edit(gds, move)
    _, misses, _ = structure.check_cell(case_path, gds.parent)
    if passes:
        assert misses == []
    else:
        assert len(misses) == 1 and "centroids of inp and inn lie 5 nm apart" in misses[0], misses


def move_half(case_path, built_gds, folder, chosen, steps):
    """A copy of a case's GDS with every chosen device moved by whole grid steps in x."""
    gds = copy_case(case_path, built_gds, folder)

    def move(layout, top):
        transistors, _ = structure.extract(layout, top)
        centres = [each.box.center() for each in transistors if chosen(each)]
        assert centres
        shift = kdb.DTrans(kdb.DVector(steps * 0.005, 0))
        for instance in list(top.each_inst()):
            if any(instance.dbbox().contains(centre) for centre in centres):
                instance.transform(shift)

    edit(gds, move)
    return gds


@pytest.mark.parametrize("case_path, chosen, message", [
    (FOLD,  lambda each: each.gate == "g" and "ma" in (each.source, each.drain),
     "centroids of ma and mb lie 5 nm apart"),
    (FOLD,  lambda each: each.gate == "vcas" and "db" in (each.source, each.drain),
     "centroids of da and db lie 5 nm apart"),
    (SPLIT, lambda each: each.gate == "g" and "mb" in (each.source, each.drain),
     "centroids of ma and mb lie 5 nm apart"),
    (SPLIT, lambda each: each.gate == "ca", "centroids of ca and cb lie 5 nm apart"),
], ids=["fold_sources", "fold_cascodes", "split_sources", "split_cascodes"])
@pytest.mark.parametrize("steps, passes", [(0, True), (1, False), (-1, False)])
def test_mirror_half_moved_by_grid_steps(built_gds, tmp_path, case_path, chosen, message, steps,
                                         passes):
    gds = move_half(case_path, built_gds, tmp_path, chosen, steps)
    _, misses, _ = structure.check_cell(case_path, gds.parent)
    if passes:
        assert misses == []
    else:
        assert misses == [f"{message}, one grid step is 5 nm"], misses


def shared_quad(offset_nm):
    """Four units on one gate, told apart by their drains."""
    shift = offset_nm / 1000
    return [device(0 + shift, 0, gate="g", drain="ma"), device(1, 0, gate="g", drain="mb"),
            device(1, 10, gate="g", source="ma", drain="s"), device(0, 10, gate="g", drain="mb")]


SHARED = {"gate": "g", "halves": ["ma", "mb"]}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("offset_nm, passes", [(0, True), (9.9, True), (10, False), (-10, False)])
def test_shared_gate_centroid_limit(order, offset_nm, passes):
    misses = structure.check_centroids(shared_quad(offset_nm)[::order], [SHARED])
    assert (misses == []) == passes, misses
    if not passes:
        assert misses == ["centroids of ma and mb lie 5 nm apart, one grid step is 5 nm"]


def test_shared_gate_halves_keep_to_their_gate():
    # a unit on another gate with a diffusion on ma belongs to neither half
    devices = shared_quad(0) + [device(5, 0, gate="vcas", source="ma", drain="da")]
    assert structure.check_centroids(devices, [SHARED]) == []


def test_shared_gate_half_missing():
    devices = [device(0, 0, gate="g", drain="ma"), device(1, 0, gate="other", drain="mb")]
    assert structure.check_centroids(devices, [SHARED]) == [
        "no device on gate g has a diffusion on mb"]


def quad(offset_nm):
    shift = offset_nm / 1000
    return [device(0 + shift, 0, gate="a"), device(1, 0, gate="b"),
            device(1, 10, gate="a"), device(0, 10, gate="b")]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("offset_nm, passes", [(0, True), (9.9, True), (10, False), (-10, False)])
def test_centroid_limit(order, offset_nm, passes):
    # one of two units moved, so the half's centroid moves by half the offset
    misses = structure.check_centroids(quad(offset_nm)[::order], [["a", "b"]])
    assert (misses == []) == passes, misses
    if not passes:
        assert "lie 5 nm apart" in misses[0]


def test_centroid_halves_of_unequal_area():
    devices = [device(0, 0, gate="a"), device(1, 0, gate="b", width=10.0)]
    assert "differ in gate area" in structure.check_centroids(devices, [["a", "b"]])[0]


def test_centroid_half_missing():
    assert "no device has its gate on b" in structure.check_centroids([device(0, 0)], [["a", "b"]])[0]


# ============================================================================
# Capacitor array
# ============================================================================

PITCH = 10.0
SIDE  = 9.0
CLEAN = ["......",
         ".abba.",
         ".baab.",
         "......"]


def unit(x, y, top="a_top", bottom="a_bot", width=SIDE, height=SIDE):
    return Unit(top, bottom, kdb.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2))


def floor(rows):
    """Units of a plan given bottom row first: "." a vss dummy, a letter a group, " " none."""
    units = []
    for row, line in enumerate(rows):
        for column, mark in enumerate(line):
            if mark == ".":
                units.append(unit(column * PITCH, row * PITCH, "vss", "vss"))
            elif mark != " ":
                units.append(unit(column * PITCH, row * PITCH, f"{mark}_top", f"{mark}_bot"))
    return units


def replace(units, column, row, **change):
    """The units with the one at (column, row) moved, resized or put on other nets."""
    found = []
    for each in units:
        if (each.x, each.y) == (column * PITCH, row * PITCH):
            fields = {"x": each.x, "y": each.y, "top": each.top, "bottom": each.bottom, **change}
            found.append(unit(**fields))
        else:
            found.append(each)
    return found


def remove_unit(column, row, lattice=(7, 6)):
    """An edit that deletes the cmim instance at a lattice position of the built array."""
    def remove(layout, top):
        instances = list(top.each_inst())
        columns = sorted({round(each.dbbox().center().x, 3) for each in instances})
        rows = sorted({round(each.dbbox().center().y, 3) for each in instances})
        target = [each for each in instances
                  if (round(each.dbbox().center().x, 3), round(each.dbbox().center().y, 3))
                  == (columns[column], rows[row])]
        assert (len(columns), len(rows)) == lattice and len(target) == 1
        target[0].delete()

    return remove


def swap(tmp_path_factory, run_klayout, case_path, column):
    """The array drawn from its own plan with two neighbouring units of row 0 swapped."""
    out = tmp_path_factory.mktemp("swapped") / f"{case_path.stem}.gds"
    done = run_klayout(SWAP, case=case_path, out=out, row=0, column=column)
    assert done.returncode == 0, done.stderr
    return out


@pytest.fixture(scope="session")
def swapped_gds(tmp_path_factory, run_klayout):
    return swap(tmp_path_factory, run_klayout, ARRAY, 0)


def test_array_plate_nets(built_gds, tmp_path):
    gds = copy_case(ARRAY, built_gds, tmp_path)
    _, misses, summary = structure.check_cell(ARRAY, gds.parent)
    assert misses == [] and summary == "42 units, 22 dummies on vss, 10 groups", (misses, summary)


@pytest.mark.parametrize("column, row, where", [
    (2, 0, "column 3 of the bottom edge"),
    (4, 5, "column 5 of the top edge"),
    (0, 2, "row 3 of the left edge"),
    (6, 3, "row 4 of the right edge"),
    (0, 0, "its bottom left corner"),
    (6, 5, "its top right corner"),
])
def test_array_edge_dummy_removed(built_gds, tmp_path, capsys, column, row, where):
    gds = copy_case(ARRAY, built_gds, tmp_path)
    edit(gds, remove_unit(column, row))
    _, misses, _ = structure.check_cell(ARRAY, gds.parent)
    assert misses == [f"array has no dummy at {where}"], misses
    assert structure.main(["--gds", str(gds.parent), str(ARRAY)]) == 1
    printed = capsys.readouterr().out
    assert f"structure: FAIL furl_cap_array: array has no dummy at {where}\n" in printed


def test_array_group_off_centre(swapped_gds, capsys):
    _, misses, _ = structure.check_cell(ARRAY, swapped_gds.parent)
    assert misses == [
        "centroid of the units on c1a_top and c1a_bot lies 9512.5 nm from the array centre "
        "(x +9512.5 nm, y 0 nm), one grid step is 5 nm",
        "centroid of the units on c2a_top and c2a_bot lies 9512.5 nm from the array centre "
        "(x -9512.5 nm, y 0 nm), one grid step is 5 nm",
    ], misses
    assert structure.main(["--gds", str(swapped_gds.parent), str(ARRAY)]) == 1
    assert "0 of 1 cells pass" in capsys.readouterr().out


def test_array_ring_gap(built_gds, tmp_path):
    gds = copy_case(ARRAY, built_gds, tmp_path)
    edit(gds, ring_cut("top"))
    _, misses, _ = structure.check_cell(ARRAY, gds.parent)
    assert len(misses) == 42 and all(
        miss.startswith("cmim 9.075 x 9.075 um at (") and miss.endswith(
            "is not inside a closed p+ guard ring") for miss in misses), misses


def test_cmfb_array_plate_nets(built_gds, tmp_path):
    gds = copy_case(CMFB, built_gds, tmp_path)
    _, misses, summary = structure.check_cell(CMFB, gds.parent)
    assert misses == [] and summary == "28 units, 18 dummies on vss, 3 groups", (misses, summary)


@pytest.mark.parametrize("column, row, where", [
    (3, 0, "column 4 of the bottom edge"),
    (6, 2, "row 3 of the right edge"),
    (0, 3, "its top left corner"),
])
def test_cmfb_array_edge_dummy_removed(built_gds, tmp_path, column, row, where):
    gds = copy_case(CMFB, built_gds, tmp_path)
    edit(gds, remove_unit(column, row, lattice=(7, 4)))
    _, misses, _ = structure.check_cell(CMFB, gds.parent)
    assert misses == [f"array has no dummy at {where}"], misses


def test_cmfb_array_groups_of_unequal_count_off_centre(tmp_path_factory, run_klayout):
    # sb trades its lower unit with the shift unit on its right
    gds = swap(tmp_path_factory, run_klayout, CMFB, 1)
    _, misses, _ = structure.check_cell(CMFB, gds.parent)
    assert [miss.split(" lies ")[0] for miss in misses] == [
        "centroid of the units on sb_top and sb_bot",
        "centroid of the units on shift_top and shift_bot"], misses


@pytest.mark.parametrize("order", [1, -1])
def test_array_plan_of_unequal_groups(order):
    rows = ["........", ".abccca.", ".acccba.", "........"]
    assert structure.check_array(floor(rows)[::order], "vss") == []
    rows[1] = ".acbcca."
    misses = structure.check_array(floor(rows)[::order], "vss")
    assert misses == [
        "centroid of the units on b_top and b_bot lies 5000 nm from the array centre "
        "(x +5000 nm, y 0 nm), one grid step is 5 nm",
        "centroid of the units on c_top and c_bot lies 1666.67 nm from the array centre "
        "(x -1666.67 nm, y 0 nm), one grid step is 5 nm",
    ], misses


@pytest.mark.parametrize("order", [1, -1])
def test_array_plan_passes(order):
    assert structure.check_array(floor(CLEAN)[::order], "vss") == []


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("column, row, where", [
    (2, 0, "column 3 of the bottom edge"),
    (3, 3, "column 4 of the top edge"),
    (0, 1, "row 2 of the left edge"),
    (5, 2, "row 3 of the right edge"),
    (0, 0, "its bottom left corner"),
    (5, 0, "its bottom right corner"),
    (0, 3, "its top left corner"),
    (5, 3, "its top right corner"),
])
def test_array_ring_position_empty(order, column, row, where):
    rows = [list(line) for line in CLEAN]
    rows[row][column] = " "
    misses = structure.check_array(floor(rows)[::order], "vss")
    assert misses == [f"array has no dummy at {where}"], misses


@pytest.mark.parametrize("order", [1, -1])
def test_array_active_unit_on_ring(order):
    rows = ["a.....", ".abba.", ".baab.", ".....a"]
    misses = structure.check_array(floor(rows)[::order], "vss")
    assert misses == [
        "array has no dummy at its bottom left corner (the unit there is on a_top and a_bot)",
        "array has no dummy at its top right corner (the unit there is on a_top and a_bot)",
    ], misses


def test_array_dummy_on_other_net():
    units = replace(floor(CLEAN), 3, 0, top="vdd", bottom="vdd")
    assert structure.check_array(units, "vss") == [
        "array has no dummy at column 4 of the bottom edge (both plates of the unit there "
        "are on vdd, not vss)"]
    units = replace(floor([".....", ".a.a.", "....."]), 2, 1, top="vdd", bottom="vdd")
    assert structure.check_array(units, "vss") == [
        "cmim 9 x 9 um at (20.000, 10.000) has both plates on vdd, dummies must be on vss"]


def test_array_group_missing_whole():
    # a group that is missing both halves still balances, so only the holes show
    rows = ["......", ". bcd.", ".dcb .", "......"]
    assert structure.check_array(floor(rows), "vss") == [
        "array has no unit at column 2, row 2", "array has no unit at column 5, row 3"]


def test_array_without_active_unit():
    units = floor(["...", "...", "..."])
    assert structure.check_array(units, "vss") == ["array holds no active unit"]


@pytest.mark.parametrize("order", [1, -1])
def test_array_group_off_by_one_column(order):
    rows = ["......", ".abab.", ".baab.", "......"]
    misses = structure.check_array(floor(rows)[::order], "vss")
    assert misses == [
        "centroid of the units on a_top and a_bot lies 2500 nm from the array centre "
        "(x -2500 nm, y 0 nm), one grid step is 5 nm",
        "centroid of the units on b_top and b_bot lies 2500 nm from the array centre "
        "(x +2500 nm, y 0 nm), one grid step is 5 nm",
    ], misses


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("offset_nm, passes", [(0, True), (9.9, True), (10, False), (-10, False)])
def test_array_centroid_limit(order, axis, offset_nm, passes):
    # one of two units moved, so the group's centroid moves by half the offset
    shift = offset_nm / 1000
    moved = unit(shift, 0) if axis == "x" else unit(0, shift)
    units = [moved, unit(PITCH, 0)][::order]
    misses = structure.check_groups(units, kdb.DPoint(PITCH / 2, 0))
    assert (misses == []) == passes, misses
    if not passes:
        half = f"{offset_nm / 2:+g}"
        where = f"(x {half} nm, y 0 nm)" if axis == "x" else f"(x 0 nm, y {half} nm)"
        assert misses == [f"centroid of the units on a_top and a_bot lies 5 nm from the array "
                          f"centre {where}, one grid step is 5 nm"], misses


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("change, size", [
    ({"width": SIDE + 0.001},  "9.001 x 9 um (1)"),
    ({"height": SIDE + 0.001}, "9 x 9.001 um (1)"),
])
def test_array_units_of_unequal_size(order, change, size):
    units = replace(floor(CLEAN), 2, 1, **change)[::order]
    misses = structure.check_array(units, "vss")
    assert len(misses) == 1 and misses[0].startswith("array holds units of 2 sizes: ") \
        and size in misses[0] and "9 x 9 um (23)" in misses[0], misses


def test_array_unit_not_a_rectangle():
    units = floor(CLEAN)
    units[7] = Unit(units[7].top, units[7].bottom, units[7].box, rectangle=False)
    assert structure.check_array(units, "vss") == [
        "array holds units of 2 sizes: 9 x 9 um (not a rectangle) (1), 9 x 9 um (23)"]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("axis, message", [
    ("x", "array columns are not evenly spaced (pitches of 10 and 10.001 um)"),
    ("y", "array rows are not evenly spaced (pitches of 10 and 10.001 um)"),
])
def test_array_lattice_one_nm_uneven(order, axis, message):
    # the last column or row as a whole, one nanometre out
    units = []
    for each in floor(CLEAN):
        if axis == "x":
            x, y = each.x + (0.001 if each.x == 5 * PITCH else 0.0), each.y
        else:
            x, y = each.x, each.y + (0.001 if each.y == 3 * PITCH else 0.0)
        units.append(unit(x, y, each.top, each.bottom))
    assert structure.check_array(units[::order], "vss") == [message]


def test_array_unit_off_lattice():
    units = replace(floor(CLEAN), 2, 1, x=2 * PITCH + 0.005)
    misses = structure.check_array(units, "vss")
    assert misses == ["array columns are not evenly spaced "
                      "(pitches of 0.005, 9.995 and 10 um)"], misses


# ============================================================================
# Inputs that cannot be checked
# ============================================================================

def test_missing_gds(tmp_path, capsys):
    with pytest.raises(StructureError, match="layout missing"):
        structure.check_cell(GUARD_RING, tmp_path)
    assert structure.main(["--gds", str(tmp_path), str(GUARD_RING)]) == 1
    assert "layout missing" in capsys.readouterr().out


def test_missing_array_gds(tmp_path, capsys):
    with pytest.raises(StructureError, match="layout missing"):
        structure.check_cell(ARRAY, tmp_path)
    assert structure.main(["--gds", str(tmp_path), str(ARRAY)]) == 1
    assert "structure: FAIL furl_cap_array.json: layout missing" in capsys.readouterr().out


def test_array_case_on_cell_without_units(built_gds, tmp_path):
    gds = copy_case(GUARD_RING, built_gds, tmp_path)
    case_path = tmp_path / "array.json"
    case_path.write_text(json.dumps({"cell": "furl_guard_ring",
                                     "structure": {"array": {"dummy_net": "vss", "ring": "p"}}}))
    with pytest.raises(StructureError, match="furl_guard_ring: no cmim unit"):
        structure.check_cell(case_path, gds.parent)


def test_garbled_gds(tmp_path):
    (tmp_path / "furl_guard_ring.gds").write_text("not a layout\n")
    with pytest.raises(StructureError, match="layout unreadable"):
        structure.check_cell(GUARD_RING, tmp_path)


def test_case_names_cell_not_in_gds(built_gds, tmp_path):
    gds = copy_case(MIRROR, built_gds, tmp_path)
    gds.rename(tmp_path / "furl_guard_ring.gds")
    with pytest.raises(StructureError, match="holds no cell furl_guard_ring"):
        structure.check_cell(GUARD_RING, tmp_path)


@pytest.mark.parametrize("text, message", [
    (None,                                                        "case file missing"),
    ('{"cell": "furl_guard_ring",',                               "case file garbled"),
    ('{"cell": "furl_guard_ring"}',                               "no structure section"),
    ('{"cell": "furl_guard_ring", "structure": {}}',              "names no guard rings"),
    ('{"cell": "x", "structure": {"rings": {"nmos": "q"}}}',      "is not nmos or pmos"),
    ('{"cell": "x", "structure": {"rings": {"nmos": "p"}, "matched": "a"}}', "list of net lists"),
    ('{"cell": "x", "structure": {"rings": {"nmos": "p"}, "centroid": [["a"]]}}', "two halves"),
    ('{"cell": "x", "structure": {"rings": {"nmos": "p"}, "centroid": ["a"]}}', "list of net lists"),
    ('{"cell": "x", "structure": {"rings": {"nmos": "p"}, "centroid": [{"halves": ["a", "b"]}]}}',
     "must give a gate net and the halves' diffusion nets"),
    ('{"cell": "x", "structure": {"rings": {"nmos": "p"}, '
     '"centroid": [{"gate": "g", "halves": "a"}]}}', "must give a gate net"),
    ('{"cell": "x", "structure": {"rings": {"nmos": "p"}, '
     '"centroid": [{"gate": "g", "halves": ["a"]}]}}', "two halves"),
    ('{"cell": "x", "structure": {"rings": {"nmos": "p"}, '
     '"centroid": [{"gate": "g", "halves": ["a", "b"], "rows": 2}]}}', "must give a gate net"),
    ('{"cell": "x", "structure": {"array": "vss"}}',                       "dummy net and a ring"),
    ('{"cell": "x", "structure": {"array": {"dummy_net": "vss"}}}',        "dummy net and a ring"),
    ('{"cell": "x", "structure": {"array": {"dummy_net": "", "ring": "p"}}}', "must name a dummy net"),
    ('{"cell": "x", "structure": {"array": {"dummy_net": 0, "ring": "p"}}}',  "must name a dummy net"),
    ('{"cell": "x", "structure": {"array": {"dummy_net": "v", "ring": "q"}}}', "ring of p or n"),
    ('{"cell": "x", "structure": {"array": {"dummy_net": "v", "ring": "p"}, "rings": {}}}',
     "names no guard rings"),
])
def test_bad_case(tmp_path, text, message):
    path = tmp_path / "case.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(StructureError, match=message):
        structure.load_case(path)


def test_no_cases(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(structure, "CASES", tmp_path)
    assert structure.main([]) == 1
    assert "no test cases found" in capsys.readouterr().err
