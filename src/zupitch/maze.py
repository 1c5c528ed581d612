# ----------------------------------------------------------------------------------------------
# maze.py: grid router on poly and Metal1 for multi-stage slices
# ----------------------------------------------------------------------------------------------

import heapq
import itertools
import math
from dataclasses import dataclass

import numpy

from zupitch.route import Box

GRID       = 0.02    # centre-line pitch of routed wires
STEP_COST  = {"metal1": 1.0, "gatpoly": 3.0}
BEND_COST  = 4.0
VIA_COST   = 12.0
STATE_MAX  = 400_000 # most search states expanded for one connection
HEURISTIC  = 2.0     # weight of the distance estimate: paths come out at most this much dearer, found faster

LAYERS = ("metal1", "gatpoly")
MOVES  = ((1, 0), (-1, 0), (0, 1), (0, -1))


@dataclass(frozen=True)
class Rules:
    """Widths and spacings that the router keeps, read from the kit's rule values."""
    m1_wire:    float
    m1_space:   float
    m1_edge:    float
    poly_wire:  float
    poly_space: float
    poly_edge:  float
    poly_activ: float
    cont:       float
    head:       float
    pad:        float
    cont_activ: float

    @classmethod
    def from_kit(cls, rules):
        return cls(
            m1_wire=rules["M1_a"],
            m1_space=rules["M1_b"],
            m1_edge=rules["M1_b"] / 2,
            poly_wire=rules["Gat_a"],
            poly_space=rules["Gat_b"],
            poly_edge=rules["Gat_b"] / 2,
            poly_activ=rules["Gat_d"],
            cont=rules["Cnt_a"],
            head=rules["Cnt_a"] + 2 * rules["Cnt_d"],
            pad=rules["Cnt_a"] + 2 * rules["M1_c1"],
            cont_activ=rules["Cnt_e"],
        )

    def wire(self, layer):
        return self.m1_wire if layer == "metal1" else self.poly_wire

    def space(self, layer):
        return self.m1_space if layer == "metal1" else self.poly_space

    def edge(self, layer):
        return self.m1_edge if layer == "metal1" else self.poly_edge


# ----------------------------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------------------------

def _axis(points, extra):
    """Grid points with the centre lines of the fixed shapes added, so that a wire can meet them
    square on; a point of the grid closer than half a step to one of them gives way."""
    extra = sorted({round(value, 4) for value in extra})
    kept = [value for value in points if all(abs(value - other) >= GRID / 2 - 1e-9 for other in extra)]
    return numpy.array(sorted({round(value, 4) for value in kept} | set(extra)))


class Grid:
    """Centre-line points of the cell on GRID, and the masks of one net's free points."""

    def __init__(self, width, y_low, y_high, xs=(), ys=()):
        self.width = width
        self.xs = _axis(numpy.arange(0.0, width + 1e-9, GRID), xs)
        self.ys = _axis(numpy.arange(y_low, y_high + 1e-9, GRID), ys)
        self.shape = (len(self.xs), len(self.ys))

    def span(self, low, high, axis):
        """Index range of points strictly inside (low, high) along an axis."""
        values = self.xs if axis == 0 else self.ys
        first = int(numpy.searchsorted(values, low + 1e-6, side="left"))
        last = int(numpy.searchsorted(values, high - 1e-6, side="right"))
        return first, last

    def block(self, mask, box, grow_x, grow_y):
        i1, i2 = self.span(box.x1 - grow_x, box.x2 + grow_x, 0)
        j1, j2 = self.span(box.y1 - grow_y, box.y2 + grow_y, 1)
        if i1 < i2 and j1 < j2:
            mask[i1:i2, j1:j2] = False

    def inside(self, box):
        i1, i2 = self.span(box.x1 - 1e-6, box.x2 + 1e-6, 0)
        j1, j2 = self.span(box.y1 - 1e-6, box.y2 + 1e-6, 1)
        return i1, i2, j1, j2


def _free(grid, rules, shapes, net, layer, half_x, half_y, activ_keep=None):
    """Points where a box of half sizes (half_x, half_y) of `net` keeps its spacing on `layer`."""
    mask = numpy.ones(grid.shape, dtype=bool)
    edge = rules.edge(layer)
    low = edge + half_x
    mask[grid.xs < low - 1e-6, :] = False
    mask[grid.xs > grid.width - low + 1e-6, :] = False
    space = rules.space(layer)
    for shape in shapes:
        if shape.layer == layer and shape.net != net:
            grid.block(mask, shape, space + half_x, space + half_y)
        elif shape.layer == "activ" and activ_keep is not None:
            grid.block(mask, shape, activ_keep + half_x, activ_keep + half_y)
    return mask


@dataclass
class Masks:
    wire: dict
    via:  numpy.ndarray


def masks(grid, rules, shapes, net):
    wire = {
        "metal1": _free(grid, rules, shapes, net, "metal1", rules.m1_wire / 2, rules.m1_wire / 2),
        "gatpoly": _free(grid, rules, shapes, net, "gatpoly", rules.poly_wire / 2, rules.poly_wire / 2,
                         activ_keep=rules.poly_activ),
    }
    keep = max(rules.poly_activ + rules.head / 2, rules.cont_activ + rules.cont / 2) - rules.head / 2
    via = (_free(grid, rules, shapes, net, "gatpoly", rules.head / 2, rules.head / 2, activ_keep=keep)
           & _free(grid, rules, shapes, net, "metal1", rules.pad / 2, rules.pad / 2))
    return Masks(wire, via)


def _own_points(grid, rules, shapes, net, layer, free):
    """Points inside the net's shapes, each with the headings on which a wire meets them square:
    'v' where the wire's width lies inside the shape across x, 'h' across y."""
    half = rules.wire(layer) / 2
    points = {}
    for shape in shapes:
        if shape.layer != layer or shape.net != net:
            continue
        i1, i2, j1, j2 = grid.inside(shape)
        for i in range(i1, i2):
            x = grid.xs[i]
            across_x = shape.x1 - 1e-6 <= x - half and x + half <= shape.x2 + 1e-6
            for j in range(j1, j2):
                if not free[i, j]:
                    continue
                y = grid.ys[j]
                across_y = shape.y1 - 1e-6 <= y - half and y + half <= shape.y2 + 1e-6
                ways = points.setdefault((layer, i, j), set())
                if across_x:
                    ways.add("v")
                if across_y:
                    ways.add("h")
    return points


def _way(move):
    return "v" if move[0] == 0 else "h"


# ----------------------------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------------------------

def reachable(grid, free, sources, targets):
    """True when some target can be reached from the sources at all, by a flood fill."""
    reach = {layer: numpy.zeros(grid.shape, dtype=bool) for layer in LAYERS}
    goal = {layer: numpy.zeros(grid.shape, dtype=bool) for layer in LAYERS}
    for layer, i, j in sources:
        reach[layer][i, j] = True
    for layer, i, j in targets:
        goal[layer][i, j] = True
    while True:
        for layer in LAYERS:
            if (reach[layer] & goal[layer]).any():
                return True
        grown = {}
        for layer in LAYERS:
            r = reach[layer]
            g = r.copy()
            g[1:, :] |= r[:-1, :]
            g[:-1, :] |= r[1:, :]
            g[:, 1:] |= r[:, :-1]
            g[:, :-1] |= r[:, 1:]
            grown[layer] = g & free.wire[layer]
        joined = (grown["metal1"] | grown["gatpoly"]) & free.via
        grown = {layer: grown[layer] | joined | reach[layer] for layer in LAYERS}
        if all((grown[layer] == reach[layer]).all() for layer in LAYERS):
            return False
        reach = grown


def connect(grid, free, sources, targets):
    """Least-cost path of (layer, i, j) points from any source to any target, or None."""
    if not sources or not targets or not reachable(grid, free, sources, targets):
        return None
    tx = [i for _, i, _ in targets]
    ty = [j for _, _, j in targets]
    box = (min(tx), max(tx), min(ty), max(ty))

    def estimate(i, j):
        dx = max(box[0] - i, 0, i - box[1])
        dy = max(box[2] - j, 0, j - box[3])
        return HEURISTIC * (dx + dy)

    heap, best, parent = [], {}, {}
    tie = itertools.count()
    for point in sorted(sources):
        state = (point, None)
        best[state] = 0.0
        parent[state] = None
        heapq.heappush(heap, (estimate(point[1], point[2]), 0.0, next(tie), point, None))
    expanded = 0
    while heap:
        _, cost, _, point, heading = heapq.heappop(heap)
        state = (point, heading)
        if cost > best.get(state, math.inf) + 1e-9:
            continue
        if point in targets and (heading in (None, "via") or _way(heading) in targets[point]):
            path = []
            while state is not None:
                path.append(state[0])
                state = parent[state]
            return path[::-1]
        expanded += 1
        if expanded > STATE_MAX:
            return None
        layer, i, j = point
        steps = []
        for move in MOVES:
            ni, nj = i + move[0], j + move[1]
            if heading is None and point in sources and _way(move) not in sources[point]:
                continue
            if 0 <= ni < grid.shape[0] and 0 <= nj < grid.shape[1] and free.wire[layer][ni, nj]:
                extra = BEND_COST if heading not in (None, "via", move) else 0.0
                steps.append(((layer, ni, nj), move, STEP_COST[layer] + extra))
        other = "gatpoly" if layer == "metal1" else "metal1"
        if free.via[i, j] and heading != "via":
            steps.append(((other, i, j), "via", VIA_COST))
        for nxt, move, step in steps:
            new = cost + step
            nstate = (nxt, move)
            if new < best.get(nstate, math.inf) - 1e-9:
                best[nstate] = new
                parent[nstate] = state
                heapq.heappush(heap, (new + estimate(nxt[1], nxt[2]), new, next(tie), nxt, move))
    return None


def path_shapes(grid, rules, path, net):
    """Wires of a path, joined runs on each layer, with a contact, head and pad at each via."""
    shapes = []
    run = [path[0]]

    def flush(run):
        layer = run[0][0]
        half = rules.wire(layer) / 2
        xs = [grid.xs[i] for _, i, _ in run]
        ys = [grid.ys[j] for _, _, j in run]
        shapes.append(Box(layer, round(min(xs) - half, 4), round(min(ys) - half, 4),
                          round(max(xs) + half, 4), round(max(ys) + half, 4), net))

    for point in path[1:]:
        last = run[-1]
        if point[0] != last[0]:
            flush(run)
            x, y = grid.xs[point[1]], grid.ys[point[2]]
            shapes.extend(via_shapes(rules, x, y, net))
            run = [point]
            continue
        straight = len(run) < 2 or (
            (point[1] - last[1], point[2] - last[2]) == (last[1] - run[-2][1], last[2] - run[-2][2]))
        if straight:
            run.append(point)
        else:
            flush(run)
            run = [last, point]
    flush(run)
    return shapes


def via_shapes(rules, x, y, net):
    half_c, half_h, half_p = rules.cont / 2, rules.head / 2, rules.pad / 2
    return [
        Box("gatpoly", round(x - half_h, 4), round(y - half_h, 4), round(x + half_h, 4), round(y + half_h, 4), net),
        Box("cont", round(x - half_c, 4), round(y - half_c, 4), round(x + half_c, 4), round(y + half_c, 4), net),
        Box("metal1", round(x - half_p, 4), round(y - half_p, 4), round(x + half_p, 4), round(y + half_p, 4), net),
    ]


# ----------------------------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------------------------

def route_net(grid, rules, shapes, net, terminals):
    """Join the terminals of one net, each a list of its own shapes, or return None.

    The first terminal seeds the tree, and the whole tree is joined to whichever of the others it
    reaches first, in turn.
    """
    free = masks(grid, rules, shapes, net)
    tree = list(terminals[0])
    left = [list(terminal) for terminal in terminals[1:]]
    added = []
    while left:
        sources, targets, owner = {}, {}, {}
        for layer in LAYERS:
            sources.update(_own_points(grid, rules, tree, net, layer, free.wire[layer]))
        for index, terminal in enumerate(left):
            for layer in LAYERS:
                found = _own_points(grid, rules, terminal, net, layer, free.wire[layer])
                targets.update(found)
                owner.update({point: index for point in found})
        path = connect(grid, free, sources, targets)
        if path is None:
            return None
        if len(path) > 1:
            wires = path_shapes(grid, rules, path, net)
            added.extend(wires)
            tree.extend(wires)
        tree.extend(left.pop(owner[path[-1]]))
    fillers = notch_fillers(rules, shapes + added, net)
    if fillers is None:
        return None
    return added + fillers


def notch_fillers(rules, shapes, net):
    """Boxes that fill the gaps narrower than the spacing between shapes of one net, or None
    where a filler would come too close to another net."""
    fillers = []
    for layer in LAYERS:
        own = [s for s in shapes if s.layer == layer and s.net == net]
        others = [s for s in shapes if s.layer == layer and s.net != net]
        space = rules.space(layer)
        for a, b in itertools.combinations(own, 2):
            gap = _gap(a, b)
            if gap is None or _distance(a, b) >= space - 1e-6:
                continue
            filler = Box(layer, *gap, net)
            if any(_distance(filler, other) < space - 1e-6 for other in others):
                return None
            fillers.append(filler)
    return fillers


def _distance(a, b):
    dx = max(a.x1 - b.x2, b.x1 - a.x2, 0.0)
    dy = max(a.y1 - b.y2, b.y1 - a.y2, 0.0)
    return math.hypot(dx, dy)


def _gap(a, b):
    """The rectangle between two boxes that do not touch, or None where they touch."""
    if a.x1 <= b.x2 + 1e-9 and b.x1 <= a.x2 + 1e-9 and a.y1 <= b.y2 + 1e-9 and b.y1 <= a.y2 + 1e-9:
        return None
    xs = (max(a.x1, b.x1), min(a.x2, b.x2)) if a.x1 < b.x2 and b.x1 < a.x2 else \
        (min(a.x2, b.x2), max(a.x1, b.x1))
    ys = (max(a.y1, b.y1), min(a.y2, b.y2)) if a.y1 < b.y2 and b.y1 < a.y2 else \
        (min(a.y2, b.y2), max(a.y1, b.y1))
    return round(xs[0], 4), round(ys[0], 4), round(xs[1], 4), round(ys[1], 4)
