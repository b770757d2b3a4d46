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
from furl.checks.structure import StructureError, Transistor

ROOT       = Path(__file__).resolve().parents[1]
CASES      = ROOT / "tests" / "cases"
GUARD_RING = CASES / "furl_guard_ring.json"
MIRROR     = CASES / "furl_mirror_cascode.json"
PAIR       = CASES / "furl_diffpair.json"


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
    step = 0.005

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

    edit(gds, cut)
    _, misses, _ = structure.check_cell(GUARD_RING, gds.parent)
    assert any("is not inside a closed p+ guard ring" in miss for miss in misses), misses
    assert structure.main(["--gds", str(gds.parent), str(GUARD_RING)]) == 1
    assert "not inside a closed p+ guard ring" in capsys.readouterr().out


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

@pytest.mark.parametrize("row", ["bottom", "top"])
@pytest.mark.parametrize("side", ["left", "right"])
def test_row_without_dummy(built_gds, tmp_path, capsys, row, side):
    gds = copy_case(MIRROR, built_gds, tmp_path)

    def remove(layout, top):
        instances = list(top.each_inst())
        level = min if row == "bottom" else max
        y = level(instance.dbbox().bottom for instance in instances)
        in_row = [instance for instance in instances if abs(instance.dbbox().bottom - y) < 1e-6]
        end = min if side == "left" else max
        end(in_row, key=lambda instance: instance.dbbox().left).delete()

    edit(gds, remove)
    _, misses, _ = structure.check_cell(MIRROR, gds.parent)
    assert len(misses) == 1 and f"no dummy at its {side} end" in misses[0], misses
    assert structure.main(["--gds", str(gds.parent), str(MIRROR)]) == 1
    assert f"no dummy at its {side} end" in capsys.readouterr().out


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

@pytest.mark.parametrize("steps, passes", [(0, True), (1, False), (-1, False)])
def test_pair_half_moved_by_grid_steps(built_gds, tmp_path, steps, passes):
    gds = copy_case(PAIR, built_gds, tmp_path)

    def move(layout, top):
        transistors, _ = structure.extract(layout, top)
        centres = [transistor.box.center() for transistor in transistors if transistor.gate == "inp"]
        assert len(centres) == 4
        shift = kdb.DTrans(kdb.DVector(steps * 0.005, 0))
        for instance in list(top.each_inst()):
            if any(instance.dbbox().contains(centre) for centre in centres):
                instance.transform(shift)

    edit(gds, move)
    _, misses, _ = structure.check_cell(PAIR, gds.parent)
    if passes:
        assert misses == []
    else:
        assert len(misses) == 1 and "centroids of inp and inn lie 5 nm apart" in misses[0], misses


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
# Inputs that cannot be checked
# ============================================================================

def test_missing_gds(tmp_path, capsys):
    with pytest.raises(StructureError, match="layout missing"):
        structure.check_cell(GUARD_RING, tmp_path)
    assert structure.main(["--gds", str(tmp_path), str(GUARD_RING)]) == 1
    assert "layout missing" in capsys.readouterr().out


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
