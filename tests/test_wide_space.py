# ----------------------------------------------------------------------------
# test_wide_space.py    wide-line metal spacing check
# ----------------------------------------------------------------------------

import shutil
import subprocess
import tempfile
from pathlib import Path

import klayout.db as kdb
import pytest

from furl import kit
from furl.checks import wide_space
from furl.checks.structure import StructureError

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
SPLIT   = CASES / "furl_mirror_cascode_split.json"
FOLDED  = CASES / "furl_mirror_cascode_folded.json"
FAULT   = ROOT / "tests" / "faults" / "gate_line_space.patch"
TIMEOUT = 120


def lines(*shapes, metal="Metal1"):
    """A layout of boxes (x1, y1, x2, y2 in um) on one metal."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lines")
    index = layout.layer(*kit.layer(f"{metal}.drawing"))
    for x1, y1, x2, y2 in shapes:
        top.shapes(index).insert(kdb.DBox(x1, y1, x2, y2))
    return layout, top


def pair(below, above, space, run, metal="Metal1", vertical=False):
    """Two parallel lines of the given widths, space apart, over a common run from x 0."""
    shapes = [(0.0, 0.0, run, below), (0.0, below + space, run, below + space + above)]
    if vertical:
        shapes = [(y1, x1, y2, x2) for x1, y1, x2, y2 in shapes]
    return lines(*shapes, metal=metal)


def rules_hit(layout, top):
    return [miss.split(":")[0] for miss in wide_space.check_layout(layout, top)]


# ============================================================================
# Limits
# ============================================================================

@pytest.mark.parametrize("vertical", [False, True])
@pytest.mark.parametrize("below, above, space, run, hit", [
    (0.32,  0.32,  0.215, 1.5,   ["M1.e"]),
    (0.32,  0.32,  0.22,  1.5,   []),
    (0.30,  0.30,  0.18,  1.5,   []),
    (0.305, 0.16,  0.18,  1.5,   ["M1.e"]),
    (0.16,  0.305, 0.18,  1.5,   ["M1.e"]),
    (0.32,  0.32,  0.18,  1.0,   []),
    (0.32,  0.32,  0.18,  1.005, ["M1.e"]),
])
def test_metal1_wide_line_limits(below, above, space, run, hit, vertical):
    assert rules_hit(*pair(below, above, space, run, vertical=vertical)) == hit


@pytest.mark.parametrize("metal, name", [("Metal2", "M2.e"), ("Metal5", "M5.e")])
@pytest.mark.parametrize("below, above, space, hit", [
    (0.395, 0.2,   0.235, True),
    (0.2,   0.395, 0.235, True),
    (0.395, 0.395, 0.24,  False),
    (0.39,  0.39,  0.21,  False),
])
def test_upper_metal_wide_line_limits(metal, name, below, above, space, hit):
    assert rules_hit(*pair(below, above, space, 1.5, metal=metal)) == ([name] if hit else [])


@pytest.mark.parametrize("metal, name", [("Metal3", "M3.f")])
@pytest.mark.parametrize("space, hit", [(0.595, True), (0.6, False)])
def test_upper_metal_very_wide_line_limits(metal, name, space, hit):
    found = rules_hit(*pair(10.005, 0.2, space, 10.005, metal=metal))
    assert found == ([name] if hit else [])


@pytest.mark.parametrize("below, above, space, run, hit", [
    (10.005, 0.16,   0.595, 10.005, ["M1.f"]),
    (0.16,   10.005, 0.595, 10.005, ["M1.f"]),
    (10.005, 0.16,   0.6,   10.005, []),
    (10.0,   0.16,   0.595, 10.005, []),
    (10.005, 0.16,   0.595, 10.0,   []),
])
def test_metal1_very_wide_line_limits(below, above, space, run, hit):
    assert rules_hit(*pair(below, above, space, run)) == hit


def test_marker_figures_against_the_drawn_pair():
    # lines of 0.32 um at y 8.6 and 9.1 over x -1.14..1.14 and -2.92..2.92:
    # space 9.1 - 8.92 = 0.18 um, common run 2.28 um, centre of the edges (0, 9.01)
    layout, top = lines((-1.14, 8.6, 1.14, 8.92), (-2.92, 9.1, 2.92, 9.42))
    assert wide_space.check_layout(layout, top) == [
        "M1.e: space 0.18 um under 0.22 um beside a wide line, over a run of 2.28 um, at (0, 9.01)"]


def test_markers_sorted_in_either_drawing_order():
    shapes = [(0, 0, 2, 0.32), (0, 0.5, 2, 0.82), (5, 0, 7, 0.32), (5, 0.5, 7, 0.82)]
    found = [wide_space.check_layout(*lines(*order)) for order in (shapes, shapes[::-1])]
    assert found[0] == found[1]
    assert [miss.rsplit("at ", 1)[1] for miss in found[0]] == ["(1, 0.41)", "(6, 0.41)"]


def test_notch_beside_a_wide_arm_fails():
    layout, top = lines((0, 0, 2, 0.32), (0, 0.5, 2, 0.66), (1.8, 0, 2, 0.66))
    assert rules_hit(layout, top) == ["M1.e"]


@pytest.mark.parametrize("shapes", [
    [(0, 0, 2, 0.32), (2, 0.08, 4, 0.24)],
    [(0, 0, 2, 0.32), (1.84, 0.32, 2, 3)],
    [(0, 0, 2, 0.32), (0, 0.32, 2, 0.64)],
])
def test_one_line_of_two_widths_passes(shapes):
    assert rules_hit(*lines(*shapes)) == []


# ============================================================================
# Built cells
# ============================================================================

@pytest.mark.parametrize("case_path", [SPLIT, FOLDED])
def test_split_gate_lines_keep_the_wide_space(built_gds, case_path):
    cell, misses = wide_space.check_cell(case_path, built_gds(case_path).parent)
    assert misses == [], misses


def test_planted_narrow_gate_line_space_fails(tmp_path):
    for tool in ("patch", "klayout"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found on PATH")
    assert FAULT.read_text().lower().startswith("deliberate test bug")
    shutil.copytree(ROOT / "furl", tmp_path / "furl", ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "furl_mirror_cascode_split.spice", tmp_path / "cells")
    run = subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULT)], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    environment = kit.klayout_environment()
    environment["PYTHONDONTWRITEBYTECODE"] = "1"
    with tempfile.TemporaryDirectory(prefix="furl_klayout_") as scratch:
        environment["TMPDIR"] = scratch
        out = tmp_path / "gds" / "furl_mirror_cascode_split.gds"
        done = subprocess.run([shutil.which("klayout"), "-zz", "-r", "furl/layout/build.py",
                               "-rd", f"case={SPLIT}", "-rd", f"out={out}"], cwd=tmp_path,
                              env=environment, capture_output=True, text=True, timeout=TIMEOUT)
    assert done.returncode == 0, done.stderr
    _, misses = wide_space.check_cell(SPLIT, out.parent)
    assert [miss.split(":")[0] for miss in misses] == ["M1.e"], misses
    assert "space 0.18 um" in misses[0]


# ============================================================================
# Inputs that cannot be checked
# ============================================================================

def test_missing_gds(tmp_path, capsys):
    with pytest.raises(StructureError, match="layout missing"):
        wide_space.check_cell(SPLIT, tmp_path)
    assert wide_space.main(["--gds", str(tmp_path), str(SPLIT)]) == 1
    assert "wide-space: FAIL furl_mirror_cascode_split.json: layout missing" in capsys.readouterr().out


def test_garbled_gds(tmp_path, capsys):
    (tmp_path / "furl_mirror_cascode_split.gds").write_text("not a layout\n")
    assert wide_space.main(["--gds", str(tmp_path), str(SPLIT)]) == 1
    assert "layout unreadable" in capsys.readouterr().out


def test_garbled_case(tmp_path, capsys):
    case_path = tmp_path / "furl_x.json"
    case_path.write_text('{"cell": "furl_x",')
    assert wide_space.main(["--gds", str(tmp_path), str(case_path)]) == 1
    assert "case file garbled" in capsys.readouterr().out


def test_rule_missing_from_the_kit(monkeypatch, built_gds, capsys):
    table = {key: value for key, value in kit.rules().items() if key != "Mn_e_w"}
    monkeypatch.setattr(kit, "rules", lambda kit=None: table)
    gds = built_gds(SPLIT)
    assert wide_space.main(["--gds", str(gds.parent), str(SPLIT)]) == 1
    assert "rule 'Mn_e_w' is not in the kit's technology file" in capsys.readouterr().out


def test_no_cases(monkeypatch, capsys):
    monkeypatch.setattr(wide_space, "layout_cases", lambda: [])
    assert wide_space.main([]) == 1
    assert "no test cases found" in capsys.readouterr().err


def test_command_passes_clean_cells(built_gds, capsys):
    gds = built_gds(SPLIT)
    built_gds(FOLDED)
    assert wide_space.main(["--gds", str(gds.parent), str(SPLIT), str(FOLDED)]) == 0
    assert "wide-space: 2 of 2 cells pass" in capsys.readouterr().out
