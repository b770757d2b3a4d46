# ----------------------------------------------------------------------------
# test_cap_array.py    capacitor array floor plan and limit cases
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb
import pytest

from furl.layout import cap_array

CASES = Path(__file__).resolve().parent / "cases" / "layout"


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
# Limit cases that still build
# ============================================================================

@pytest.mark.parametrize("name, width", [("array_channel_limit.json", 57.55),
                                         ("array_gap_limit.json", 68.88),
                                         ("array_small.json", 68.88),
                                         ("array_even.json", 84.16)])
def test_limit_case_builds(build_layout, tmp_path, name, width):
    out = tmp_path / "limit.gds"
    done = build_layout(CASES / name, out)
    assert done.returncode == 0, done.stderr
    layout = kdb.Layout()
    layout.read(str(out))
    assert layout.top_cell().dbbox().width() == pytest.approx(width, abs=0.01)
