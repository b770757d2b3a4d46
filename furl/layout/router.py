# ----------------------------------------------------------------------------
# router.py    maze routing of block nets on Metal4 and Metal5
# ----------------------------------------------------------------------------

import heapq
import math
from dataclasses import dataclass, field

import klayout.db as kdb

from furl import kit
from furl.layout import route

PITCH   = 0.56    # track pitch of both routing layers
WIDTH   = 0.2     # wire width, a via cut and its side enclosure
LAYERS  = ("Metal4", "Metal5")   # Metal4 runs vertically, Metal5 horizontally
STEP    = 1.0
BEND    = 2.0
VIA     = 6.0
REACH   = 2       # nodes searched around an access point, each way
FREE    = -1
BLOCKED = -2


class RoutingError(RuntimeError):
    pass


def space():
    return kit.rule("Mn_b")


def pad_half():
    """Half length of a via pad along its wire, kept above the minimum metal area."""
    return route.snap_up(max(kit.rule("Mn_d") / WIDTH, kit.rule("Vn_a") + 2 * kit.rule("Vn_c1")) / 2)


@dataclass
class Terminal:
    """A pin brought up to Metal4 and joined to a node of the grid."""
    net: str
    name: str
    node: tuple
    shapes: list = field(default_factory=list)     # Metal4 boxes of the access


class Grid:
    """Two routing layers of tracks over a box, with owners per node."""

    def __init__(self, area):
        # a column on x = 0, so that blocks mirrored about it meet the tracks alike
        self.x0 = route.snap(-math.ceil(-area.left / PITCH - 1e-9) * PITCH) if area.left < 0 \
            else route.snap(area.left)
        self.y0 = route.snap(area.bottom)
        self.columns = int((area.right - self.x0) // PITCH) + 1
        self.rows = int(area.height() // PITCH) + 1
        self.owner = {}
        self.nets = {}
        self.paths = {}
        self.accesses = []

    def x(self, column):
        return route.snap(self.x0 + column * PITCH)

    def y(self, row):
        return route.snap(self.y0 + row * PITCH)

    def inside(self, node):
        layer, column, row = node
        return 0 <= column < self.columns and 0 <= row < self.rows

    def save(self):
        return dict(self.owner), list(self.accesses)

    def restore(self, saved):
        self.owner = dict(saved[0])
        self.accesses = list(saved[1])

    def net_id(self, net):
        return self.nets.setdefault(net, len(self.nets))

    # ------------------------------------------------------------------ blocks

    def node_box(self, layer, column, row):
        """The most metal a node can carry: a via pad along its layer's direction."""
        x, y = self.x(column), self.y(row)
        half = pad_half()
        if layer == 0:
            return kdb.DBox(x - WIDTH / 2, y - half, x + WIDTH / 2, y + half)
        return kdb.DBox(x - half, y - WIDTH / 2, x + half, y + WIDTH / 2)

    def nodes_near(self, layer, box, clearance):
        """Nodes of a layer whose pad would come within clearance of box."""
        grown = box.enlarged(clearance + pad_half(), clearance + pad_half())
        first_column = max(0, math.floor((grown.left - self.x0) / PITCH))
        last_column = min(self.columns - 1, math.ceil((grown.right - self.x0) / PITCH))
        first_row = max(0, math.floor((grown.bottom - self.y0) / PITCH))
        last_row = min(self.rows - 1, math.ceil((grown.top - self.y0) / PITCH))
        for column in range(first_column, last_column + 1):
            for row in range(first_row, last_row + 1):
                pad = self.node_box(layer, column, row)
                if pad.enlarged(clearance - 1e-6, clearance - 1e-6).overlaps(box):
                    yield (layer, column, row)

    def block(self, box, layers=(0, 1)):
        """No net may use nodes whose metal would come near box."""
        for layer in layers:
            for node in self.nodes_near(layer, box, space()):
                self.owner[node] = BLOCKED

    # ---------------------------------------------------------------- terminals

    def terminal(self, net, name, x, y, pad):
        """One Metal4 block from an access pad at (x, y) over a free node, which takes the via.

        The block is a plain rectangle, so that pad, jog and node leave no notch
        between them, and no wire runs beside it on Metal4.
        """
        number = self.net_id(net)
        column = round((x - self.x0) / PITCH)
        row = round((y - self.y0) / PITCH)
        offsets = sorted(((dc, dr) for dc in range(-REACH, REACH + 1) for dr in range(-REACH, REACH + 1)),
                         key=lambda step: (abs(step[0]) + abs(step[1]), step))
        for dc, dr in offsets:
            node = (0, column + dc, row + dr)
            if not self.inside(node) or not self.usable(number, node) \
                    or not self.open_for(number, (1, node[1], node[2])):
                continue
            block = self.node_box(*node) + pad
            # no wire of any net, its own included, runs beside the block on Metal4
            if self.clear(block):
                self.block(block, (0,))
                self.accesses.append(block)
                self.owner[node] = number

                # the via's landing and the Metal5 beside it stay the net's own
                for step in (-1, 0, 1):
                    above = (1, node[1] + step, node[2])
                    if self.inside(above) and self.owner.get(above, FREE) == FREE:
                        self.owner[above] = number
                return Terminal(net, name, node, [block])
        owners = {number: net for net, number in self.nets.items()}
        held = sorted({owners.get(self.owner.get((0, column + dc, row + dr), FREE), "free")
                       for dc in (-1, 0, 1) for dr in (-1, 0, 1)})
        raise RoutingError(f"pin {name} of net {net} at ({x:.3f}, {y:.3f}) reaches no free track "
                           f"(nodes near it held by {', '.join(map(str, held))})")

    def port(self, net, name, node):
        """A port on the grid's edge: a node of the net, reached along its track."""
        if not self.inside(node) or self.owner.get(node, FREE) != FREE:
            raise RoutingError(f"port {name} of net {net}: node {node} is not free")
        self.owner[node] = self.net_id(net)
        return Terminal(net, name, node, [])

    def clear(self, block):
        """The block keeps the metal space from every access drawn so far."""
        gap = space() - 1e-6
        return not any(block.enlarged(gap, gap).overlaps(held) for held in self.accesses)

    def usable(self, number, node):
        return self.owner.get(node, FREE) in (FREE, number)

    # ------------------------------------------------------------------ routing

    def open_for(self, number, node):
        """Free or own, with no other net's metal next to it along its track."""
        if not self.inside(node) or not self.usable(number, node):
            return False
        layer, column, row = node
        for step in (-1, 1):
            beside = (layer, column, row + step) if layer == 0 else (layer, column + step, row)
            if self.owner.get(beside, FREE) not in (FREE, BLOCKED, number):
                return False
        return True

    def neighbours(self, node):
        layer, column, row = node
        if layer == 0:
            yield (0, column, row - 1), STEP
            yield (0, column, row + 1), STEP
        else:
            yield (1, column - 1, row), STEP
            yield (1, column + 1, row), STEP
        yield (1 - layer, column, row), VIA

    def search(self, number, tree, targets):
        """Cheapest path from any tree node to any target node."""
        goal = set(targets)
        tx = [node[1] for node in goal]
        ty = [node[2] for node in goal]

        def guess(node):
            dx = max(0, min(tx) - node[1], node[1] - max(tx))
            dy = max(0, min(ty) - node[2], node[2] - max(ty))
            return (dx + dy) * STEP

        frontier = [(guess(node), 0.0, node) for node in tree]
        heapq.heapify(frontier)
        cost = {node: 0.0 for node in tree}
        came = {}
        while frontier:
            _, spent, node = heapq.heappop(frontier)
            if spent > cost.get(node, math.inf):
                continue
            if node in goal:
                path = [node]
                while path[-1] in came:
                    path.append(came[path[-1]])
                return path[::-1]
            for neighbour, price in self.neighbours(node):
                if not self.open_for(number, neighbour):
                    continue
                previous = came.get(node)
                turn = BEND if previous is not None and previous[0] == node[0] == neighbour[0] \
                    and (previous[1] - node[1], previous[2] - node[2]) != (node[1] - neighbour[1],
                                                                            node[2] - neighbour[2]) else 0.0
                total = spent + price + turn
                if total < cost.get(neighbour, math.inf):
                    cost[neighbour] = total
                    came[neighbour] = node
                    heapq.heappush(frontier, (total + guess(neighbour), total, neighbour))
        return None

    def connect(self, net, terminals):
        """A tree over the terminals of one net, grown from its first terminal."""
        number = self.net_id(net)
        tree = {terminals[0].node}
        paths = []
        remaining = list(terminals[1:])
        while remaining:
            remaining.sort(key=lambda each: min(abs(each.node[1] - node[1]) + abs(each.node[2] - node[2])
                                                for node in tree))
            target = remaining.pop(0)
            if target.node in tree:
                continue
            path = self.search(number, tree, [target.node])
            if path is None:
                raise RoutingError(f"net {net}: no path to pin {target.name}")
            for node in path:
                self.owner[node] = number
            tree.update(path)
            paths.append(path)
        self.paths[net] = paths
        return paths

    def halo(self, net):
        """Keeps the tracks beside a routed net free of every other net."""
        number = self.net_id(net)
        for path in self.paths.get(net, []):
            for layer, column, row in path:
                for step in (-1, 1):
                    beside = (layer, column + step, row) if layer == 0 else (layer, column, row + step)
                    if self.inside(beside) and self.owner.get(beside, FREE) == FREE:
                        self.owner[beside] = BLOCKED

    # ------------------------------------------------------------------ drawing

    def draw(self, cell, terminals):
        """Wires, vias and pads of every routed path, and the Metal4 of each access."""
        for terminal in terminals:
            for shape in terminal.shapes:
                route.box(cell, "Metal4.drawing", shape.left, shape.bottom, shape.right, shape.top)
        half = pad_half()
        for net, paths in self.paths.items():
            for path in paths:
                for start, stop in zip(path, path[1:]):
                    if start[0] != stop[0]:
                        x, y = self.x(start[1]), self.y(start[2])
                        route.cut(cell, x, y, "Metal4")
                        route.box(cell, "Metal4.drawing", x - WIDTH / 2, y - half, x + WIDTH / 2, y + half)
                        route.box(cell, "Metal5.drawing", x - half, y - WIDTH / 2, x + half, y + WIDTH / 2)
                        continue
                    metal = LAYERS[start[0]]
                    xa, ya, xb, yb = self.x(start[1]), self.y(start[2]), self.x(stop[1]), self.y(stop[2])
                    route.box(cell, f"{metal}.drawing", min(xa, xb) - WIDTH / 2, min(ya, yb) - WIDTH / 2,
                              max(xa, xb) + WIDTH / 2, max(ya, yb) + WIDTH / 2)
