# ----------------------------------------------------------------------------
# test_router.py    maze routing on Metal4 and Metal5
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from furl import kit
from furl.layout import route, router


def grid(width=20.0, height=20.0):
    return router.Grid(kdb.DBox(0, 0, width, height))


def cell():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("top")


def metal(top, name):
    index = top.layout().find_layer(*kit.layer(f"{name}.drawing"))
    return kdb.Region(top.shapes(index)).merged() if index is not None else kdb.Region()


def length(paths):
    return sum(len(path) - 1 for path in paths)


# ============================================================================
# Paths
# ============================================================================

def test_straight_path_on_one_track():
    found = grid()
    ends = [found.port("a", "low", (0, 5, 2)), found.port("a", "high", (0, 5, 20))]
    paths = found.connect("a", ends)
    assert length(paths) == 18
    assert all(node[0] == 0 and node[1] == 5 for node in paths[0])


def test_path_turns_through_metal5():
    found = grid()
    ends = [found.port("a", "low", (0, 3, 3)), found.port("a", "high", (0, 12, 9))]
    paths = found.connect("a", ends)
    layers = {node[0] for node in paths[0]}
    assert layers == {0, 1}
    assert length(paths) >= 9 + 6


def test_wall_with_a_gap_is_passed_through_the_gap():
    found = grid()
    for column in range(found.columns):
        if column != 30:
            for layer in (0, 1):
                found.owner[(layer, column, 15)] = router.BLOCKED
    ends = [found.port("a", "low", (0, 5, 5)), found.port("a", "high", (0, 5, 25))]
    path = found.connect("a", ends)[0]
    assert any(node[1] == 30 and node[2] == 15 for node in path)


def test_closed_wall_fails():
    found = grid()
    for column in range(found.columns):
        for layer in (0, 1):
            found.owner[(layer, column, 15)] = router.BLOCKED
    ends = [found.port("a", "low", (0, 5, 5)), found.port("a", "high", (0, 5, 25))]
    with pytest.raises(router.RoutingError, match="net a: no path to pin high"):
        found.connect("a", ends)


def test_second_net_keeps_a_free_node_from_the_first_along_a_track():
    found = grid()
    found.connect("a", [found.port("a", "a1", (0, 10, 2)), found.port("a", "a2", (0, 10, 30))])
    found.connect("b", [found.port("b", "b1", (0, 2, 16)), found.port("b", "b2", (0, 20, 16))])
    number = found.net_id("b")
    for node in (node for path in found.paths["b"] for node in path if node[0] == 0):
        for step in (-1, 1):
            assert found.owner.get((0, node[1], node[2] + step), router.FREE) in \
                (router.FREE, router.BLOCKED, number)


def test_port_on_a_taken_node_is_refused():
    found = grid()
    found.port("a", "a1", (0, 4, 4))
    with pytest.raises(router.RoutingError, match="port b1 of net b: node"):
        found.port("b", "b1", (0, 4, 4))


def test_halo_frees_no_track_beside_a_net():
    found = grid()
    found.connect("a", [found.port("a", "a1", (0, 10, 2)), found.port("a", "a2", (0, 10, 30))])
    found.halo("a")
    assert found.owner[(0, 9, 16)] == router.BLOCKED
    assert found.owner[(0, 11, 16)] == router.BLOCKED


# ============================================================================
# Terminals
# ============================================================================

def pad_at(x, y):
    half = router.pad_half()
    return kdb.DBox(x - router.WIDTH / 2, y - half, x + router.WIDTH / 2, y + half)


def test_terminal_joins_an_access_to_a_node():
    found = grid()
    x, y = 5.13, 7.07
    terminal = found.terminal("a", "pin", x, y, pad_at(x, y))
    block = terminal.shapes[0]
    assert block.contains(kdb.DPoint(x, y))
    assert block.contains(kdb.DPoint(found.x(terminal.node[1]), found.y(terminal.node[2])))
    assert found.owner[(1, terminal.node[1], terminal.node[2])] == found.net_id("a")


def test_terminals_keep_the_metal_space():
    found = grid()
    first = found.terminal("a", "one", 5.0, 7.0, pad_at(5.0, 7.0))
    second = found.terminal("b", "two", 5.5, 7.0, pad_at(5.5, 7.0))
    space = kit.rule("Mn_b") - 1e-6
    assert not first.shapes[0].enlarged(space, space).overlaps(second.shapes[0])


def test_terminal_without_room_fails():
    found = grid()
    for column in range(found.columns):
        for row in range(found.rows):
            found.owner[(0, column, row)] = router.BLOCKED
    with pytest.raises(router.RoutingError, match="pin boxed of net a at"):
        found.terminal("a", "boxed", 5.0, 7.0, pad_at(5.0, 7.0))


def test_save_and_restore():
    found = grid()
    saved = found.save()
    found.terminal("a", "pin", 5.0, 7.0, pad_at(5.0, 7.0))
    found.restore(saved)
    assert found.owner == {} and found.accesses == []


# ============================================================================
# Drawing
# ============================================================================

def test_drawn_nets_stay_apart():
    found = grid()
    nets = {"a": [(0, 5, 2), (0, 25, 30)], "b": [(0, 7, 30), (0, 25, 2)]}
    for net, nodes in nets.items():
        found.connect(net, [found.port(net, f"{net}{index}", node) for index, node in enumerate(nodes)])
    layout, top = cell()
    found.draw(top, [])
    space = kit.rule("Mn_b")
    for name in router.LAYERS:
        shapes = metal(top, name)
        assert not shapes.is_empty()
        assert shapes.space_check(round(space / top.layout().dbu)).is_empty(), name
    cuts = metal(top, "Via4")
    assert cuts.count() == sum(1 for net in found.paths.values() for path in net
                               for start, stop in zip(path, path[1:]) if start[0] != stop[0])
    assert route.snap(found.x(1) - found.x(0)) == router.PITCH
