# ----------------------------------------------------------------------------------------------
# stages.py: multi-stage slices from a list of stages
# ----------------------------------------------------------------------------------------------

import itertools
import math
from dataclasses import asdict, dataclass, field

import klayout.db as db

from zupitch import euler, logic, maze, route, sizing, template
from zupitch.errors import InputError
from zupitch.route import Box

KINDS           = ("gate", "pass", "clocked")
GATE_ORDERS     = 4       # gate orders of one static stage offered to the placement
PLACEMENT_LIMIT = 24      # placements tried for a route
ROUTE_CALLS     = 60      # net routes tried for one placement, jog height and set of pads
JOG_STEPS       = (0, 2, -2, 4, -4, 6, -6, 8, -8)   # jog offsets from the channel middle, in grid points
PAD_CHOICES     = 6       # pin pads tried for each net on poly only
PAD_SPREAD      = 10      # least distance between two pads tried, in grid points
RAILS           = {"nmos": "VSS", "pmos": "VDD"}


@dataclass
class Transistor:
    name:  str
    kind:  str
    gate:  str
    drain: str
    source: str
    w_um:  float


@dataclass
class Segment:
    """Columns of one stage in gate order, and the nets of the gaps beside them in each strip."""
    columns: list        # (nMOS transistor, pMOS transistor) per gate column
    gaps:    list        # {"nmos": [nets], "pmos": [nets]}, one more than columns

    def flipped(self):
        return Segment(self.columns[::-1], [{kind: nets[::-1] for kind, nets in gap.items()}
                                            for gap in self.gaps[::-1]])


@dataclass
class Stage:
    kind:        str
    output:      str
    inputs:      list
    transistors: list = field(default_factory=list)
    segments:    list = field(default_factory=list)


# ----------------------------------------------------------------------------------------------
# Stages from a recipe
# ----------------------------------------------------------------------------------------------

class Names:
    """Unique device and internal net names across the stages of a cell."""

    def __init__(self):
        self.devices = set()
        self.count = {"n": 0, "p": 0}

    def device(self, name):
        unique, index = name, 1
        while unique in self.devices:
            index += 1
            unique = f"{name}_{index}"
        self.devices.add(unique)
        return unique

    def internal(self, kind):
        letter = "n" if kind == "nmos" else "p"
        self.count[letter] += 1
        return f"{letter}{self.count[letter]}"


def _field(cell, index, entry, key):
    value = entry.get(key)
    if not isinstance(value, str) or not value.strip():
        raise InputError(f"cell {cell}: stage {index + 1} has no {key}")
    return value.strip()


def _pass_stage(cell, index, entry, names):
    source, drain = _field(cell, index, entry, "from"), _field(cell, index, entry, "to")
    gate_n, gate_p = _field(cell, index, entry, "nmos"), _field(cell, index, entry, "pmos")
    n = Transistor(names.device(f"MN_{gate_n}"), "nmos", gate_n, drain, source, sizing.W0_UM)
    p = Transistor(names.device(f"MP_{gate_p}"), "pmos", gate_p, drain, source, sizing.W0_UM)
    segment = Segment([(n, p)], [{"nmos": [source], "pmos": [source]}, {"nmos": [drain], "pmos": [drain]}])
    return Stage("pass", drain, [source, gate_n, gate_p], [n, p], [segment, segment.flipped()])


def _clocked_stage(cell, index, entry, names):
    data, output = _field(cell, index, entry, "input"), _field(cell, index, entry, "output")
    enable_n, enable_p = _field(cell, index, entry, "nmos"), _field(cell, index, entry, "pmos")
    middle_n, middle_p = names.internal("nmos"), names.internal("pmos")

    # The clocked devices sit next to the output, the data devices next to the rails
    n_clock = Transistor(names.device(f"MN_{enable_n}"), "nmos", enable_n, output, middle_n, sizing.W0_UM)
    n_data = Transistor(names.device(f"MN_{data}"), "nmos", data, middle_n, "VSS", sizing.W0_UM)
    p_clock = Transistor(names.device(f"MP_{enable_p}"), "pmos", enable_p, output, middle_p, sizing.W0_UM)
    p_data = Transistor(names.device(f"MP_{data}"), "pmos", data, middle_p, "VDD", sizing.W0_UM)
    segment = Segment([(n_clock, p_clock), (n_data, p_data)],
                      [{"nmos": [output], "pmos": [output]}, {"nmos": [middle_n], "pmos": [middle_p]},
                       {"nmos": ["VSS"], "pmos": ["VDD"]}])
    return Stage("clocked", output, [data, enable_n, enable_p], [n_clock, n_data, p_clock, p_data],
                 [segment, segment.flipped()])


def _gate_stage(cell, index, entry, names, rstar, table):
    text, output = _field(cell, index, entry, "function"), _field(cell, index, entry, "output")
    function, count, _ = logic.core(text)
    if count != 1:
        raise InputError(f"cell {cell}: stage {index + 1} {text} is not one inverting stage")
    sized = sizing.size_stage(function, output, rstar=rstar, table=table)
    rename = {device.name: names.device(device.name) for device in sized.devices}
    internal = {}

    def net(name, kind):
        if name in (output, "VSS", "VDD") or name in sized.inputs:
            return name
        if name not in internal:
            internal[name] = names.internal(kind)
        return internal[name]

    transistors = []
    for device in sized.devices:
        network = sized.pdn if device.kind == "nmos" else sized.pun
        drain, source = network.edges[device.name]
        transistors.append(Transistor(rename[device.name], device.kind, device.gate,
                                      net(drain, device.kind), net(source, device.kind), device.w_um))
    by_name = {t.name: t for t in transistors}

    segments = []
    for placement in itertools.islice(euler.candidates(sized.pdn, sized.pun), GATE_ORDERS):
        if placement.nmos.breaks or placement.pmos.breaks:
            continue
        columns = [(by_name[rename[n]], by_name[rename[p]])
                   for n, p in zip(placement.nmos.devices, placement.pmos.devices)]
        gaps = [{"nmos": [net(a, "nmos") for a in gap_n], "pmos": [net(b, "pmos") for b in gap_p]}
                for gap_n, gap_p in zip(placement.nmos.gaps, placement.pmos.gaps)]
        segment = Segment(columns, gaps)
        segments += [segment, segment.flipped()]
    if not segments:
        raise InputError(f"cell {cell}: stage {index + 1} {text} has no order without a diffusion break")
    return Stage("gate", output, list(sized.inputs), transistors, segments)


def stages_of(cell, spec, rstar, table):
    entries = spec.get("stage")
    if not isinstance(entries, list) or not entries:
        raise InputError(f"cell {cell}: recipe lists no [[stage]]")
    names = Names()
    stages = []
    for index, entry in enumerate(entries):
        kind = entry.get("kind")
        if kind == "pass":
            stages.append(_pass_stage(cell, index, entry, names))
        elif kind == "clocked":
            stages.append(_clocked_stage(cell, index, entry, names))
        elif kind == "gate":
            stages.append(_gate_stage(cell, index, entry, names, rstar, table))
        else:
            raise InputError(f"cell {cell}: stage {index + 1} kind {kind!r} is not one of {' '.join(KINDS)}")
    return stages


def ports(stages, outputs):
    """Outputs first, then the inputs that no stage drives, then the rails."""
    driven = {stage.output for stage in stages}
    inputs = sorted({net for stage in stages for net in stage.inputs if net not in driven})
    missing = [net for net in outputs if net not in driven]
    if missing:
        raise InputError(f"output {missing[0]} is driven by no stage")
    return list(outputs) + inputs + ["VDD", "VSS"]


# ----------------------------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------------------------

@dataclass
class Placement:
    columns: list
    gaps:    list
    breaks:  int


def _join(left, right):
    gaps = left.gaps[:-1]
    middle, breaks = {}, 0
    for kind in ("nmos", "pmos"):
        a, b = left.gaps[-1][kind][0], right.gaps[0][kind][0]
        middle[kind] = [a] if a == b else [a, b]
        breaks += a != b
    return Segment(left.columns + right.columns, gaps + [middle] + right.gaps[1:]), breaks


def placements(stages):
    """Every order of the stages and of each stage's segments, fewest diffusion breaks first."""
    found = []
    for order in itertools.permutations(range(len(stages))):
        for choice in itertools.product(*(stages[index].segments for index in order)):
            joined, breaks = choice[0], 0
            for segment in choice[1:]:
                joined, extra = _join(joined, segment)
                breaks += extra
            found.append((breaks, len(found), Placement(joined.columns, joined.gaps, breaks)))
    found.sort(key=lambda item: item[:2])
    seen, unique = set(), []
    for _, _, placement in found:
        key = (tuple((n.name, p.name) for n, p in placement.columns),
               tuple((tuple(gap["nmos"]), tuple(gap["pmos"])) for gap in placement.gaps))
        if key not in seen:
            seen.add(key)
            unique.append(placement)
    return unique


def contacted(placement, pins):
    """Regions whose net reaches another region, a gate, a rail or a pin get a contact."""
    counts = {}
    for gap in placement.gaps:
        for kind in ("nmos", "pmos"):
            for net in gap[kind]:
                counts[net] = counts.get(net, 0) + 1
    gates = {t.gate for column in placement.columns for t in column}
    return [{kind: [{"net": net, "contact": counts[net] > 1 or net in gates or net in pins
                     or net in RAILS.values()} for net in gap[kind]]
             for kind in ("nmos", "pmos")} for gap in placement.gaps]


# ----------------------------------------------------------------------------------------------
# Fixed shapes
# ----------------------------------------------------------------------------------------------

def _frame_shapes(frame, width):
    rows, row, rules = frame.rows, frame.row, frame.rules
    height, half = row["height"], row["rail_half"]
    band = row["tie_reach"] + rules["pSD_c1"]
    return [
        Box("metal1", 0, -half, width, half, "VSS", True),
        Box("metal1", 0, height - half, width, height + half, "VDD", True),
        Box("nwell", -rows.nwell_side, rows.nwell_bottom, width + rows.nwell_side, rows.nwell_top),
        Box("psd", 0, rows.psd_bottom, width, rows.psd_top),
        Box("psd", 0, -band, width, band),
        Box("boundary", 0, 0, width, height),
    ]


def _activ(frame, kind, width):
    rows = frame.rows
    if kind == "nmos":
        return rows.nmos_bottom, round(rows.nmos_bottom + width, 4)
    return round(rows.pmos_top - width, 4), rows.pmos_top


def _poly(frame, placement, cols, jog_y):
    """Gate columns: whole, split with a pad for each half, or a crossed pair joined by a jog."""
    rows, rules = frame.rows, frame.rules
    low, high = rows.nmos_bottom - rules["Gat_c"], rows.pmos_top + rules["Gat_c"]
    half = frame.gate / 2
    keep = frame.poly_space + half
    shapes, done = [], set()
    count = len(placement.columns)
    for index, (n, p) in enumerate(placement.columns):
        if index in done:
            continue
        x = cols.gate_x[index]
        if n.gate == p.gate:
            shapes.append(Box("gatpoly", x - half, low, x + half, high, n.gate))
            continue
        crossed = (index + 1 < count and index + 1 not in done
                   and placement.columns[index + 1][0].gate == p.gate
                   and placement.columns[index + 1][1].gate == n.gate)
        if crossed:
            # The nMOS net of the left column climbs to the right column's pMOS half on poly; the
            # other net keeps two halves, clear of the jog, for a Metal1 bridge over it
            right = cols.gate_x[index + 1]
            shapes.append(Box("gatpoly", x - half, low, x + half, jog_y + half, n.gate))
            shapes.append(Box("gatpoly", x - half, jog_y - half, right + half, jog_y + half, n.gate))
            shapes.append(Box("gatpoly", right - half, jog_y - half, right + half, high, n.gate))
            shapes.append(Box("gatpoly", x - half, jog_y + keep + half, x + half, high, p.gate))
            shapes.append(Box("gatpoly", right - half, low, right + half, jog_y - keep - half, p.gate))
            done.add(index + 1)
            continue
        shapes.append(Box("gatpoly", x - half, low, x + half, jog_y - frame.poly_space / 2, n.gate))
        shapes.append(Box("gatpoly", x - half, jog_y + frame.poly_space / 2, x + half, high, p.gate))
    return [Box(s.layer, round(s.x1, 4), round(s.y1, 4), round(s.x2, 4), round(s.y2, 4), s.net) for s in shapes]


def _diffusion(frame, placement, gaps, cols):
    """Activ of the fingers and regions, and the contact columns with their Metal1."""
    shapes = []
    count = len(placement.columns)
    for index, column in enumerate(placement.columns):
        x = cols.gate_x[index]
        for transistor in column:
            y1, y2 = _activ(frame, transistor.kind, transistor.w_um)
            shapes.append(Box("activ", x - frame.gate / 2, y1, x + frame.gate / 2, y2))
    for index, gap in enumerate(gaps):
        for kind in ("nmos", "pmos"):
            regions = gap[kind]
            for side, region in enumerate(regions):
                x1, x2, xc = route.region_span(frame, cols, count, index, side, regions)
                left = right = None
                if index > 0 and (len(regions) == 1 or side == 0):
                    left = placement.columns[index - 1][kind == "pmos"].w_um
                if index < count and (len(regions) == 1 or side == 1):
                    right = placement.columns[index][kind == "pmos"].w_um
                beside = [w for w in (left, right) if w is not None]
                y1, y2 = _activ(frame, kind, min(beside))
                shapes.append(Box("activ", round(x1, 4), y1, round(x2, 4), y2, region["net"]))

                # Between fingers of two widths the wider Activ keeps its poly spacing from the
                # narrower finger's gate
                if len(beside) == 2 and left != right:
                    wide_x1 = x1 + frame.rules["Gat_d"] if left < right else x1
                    wide_x2 = x2 - frame.rules["Gat_d"] if right < left else x2
                    y1, y2 = _activ(frame, kind, max(beside))
                    shapes.append(Box("activ", round(wide_x1, 4), y1, round(wide_x2, 4), y2, region["net"]))
                if not region["contact"]:
                    continue
                fy1, fy2 = _activ(frame, kind, min(beside))
                starts = route._contacts(frame, fy1 + frame.rules["Cnt_c"], fy2 - frame.rules["Cnt_c"])
                xc = round(xc, 4)
                for y in starts:
                    shapes.append(Box("cont", xc - frame.cnt / 2, y, xc + frame.cnt / 2, y + frame.cnt,
                                      region["net"]))
                shapes.append(Box("metal1", round(xc - frame.wire / 2, 4), round(starts[0] - frame.end, 4),
                                  round(xc + frame.wire / 2, 4), round(starts[-1] + frame.cnt + frame.end, 4),
                                  region["net"]))
    return shapes


# ----------------------------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------------------------

def _components(shapes):
    """Groups of touching shapes on conducting layers, joined through their contacts."""
    items = [s for s in shapes if s.layer in ("metal1", "gatpoly", "cont") and s.net]
    parent = list(range(len(items)))

    def find(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    for a, b in itertools.combinations(range(len(items)), 2):
        if items[a].net != items[b].net or not route._touch(items[a], items[b]):
            continue
        layers = {items[a].layer, items[b].layer}
        if len(layers) == 1 or "cont" in layers:
            parent[find(a)] = find(b)
    groups = {}
    for k, item in enumerate(items):
        groups.setdefault(find(k), []).append(item)
    return list(groups.values())


def terminals(shapes, net):
    return [group for group in _components(shapes) if group[0].net == net]


def _route_nets(grid, rules, shapes, order):
    added = []
    for net in order:
        pieces = terminals(shapes + added, net)
        if len(pieces) < 2:
            continue
        wires = maze.route_net(grid, rules, shapes + added, net, pieces)
        if wires is None:
            return None, net
        added += wires
    return added, None


def _pin_box(rules, shapes, net, least_area, width):
    """A Metal1 pin on the net's own Metal1: a window of one of its boxes, as wide as a via
    pad across, grown along its length to the kit's least pin area. None where none fits."""
    own = sorted((s for s in shapes if s.layer == "metal1" and s.net == net),
                 key=lambda s: (-(s.x2 - s.x1) * (s.y2 - s.y1), s.x1, s.y1))
    others = [s for s in shapes if s.layer == "metal1" and s.net != net]
    across = rules.pad
    length = max(across, template.snap_up(least_area / across))
    best = None
    for box in own:
        for window in _windows(box, across, length):
            if not _legal(window, others, rules, width):
                continue
            grown = _grow(window, others, rules, width, least_area)
            area = (grown.x2 - grown.x1) * (grown.y2 - grown.y1)
            if best is None or area > best[0] + 1e-9:
                best = (area, grown)
        if best is not None and best[0] >= least_area - 1e-9:
            break
    return None if best is None else best[1]


def _windows(box, across, length):
    """Boxes of a pad's width across a shape and a pin's length along it, at every grid step."""
    step = maze.GRID
    tall = box.y2 - box.y1 >= box.x2 - box.x1
    low, high = (box.y1, box.y2) if tall else (box.x1, box.x2)
    side_low, side_high = (box.x1, box.x2) if tall else (box.y1, box.y2)
    middle = (side_low + side_high) / 2
    sides = [(middle - across / 2, middle + across / 2), (side_low, side_low + across),
             (side_high - across, side_high)]
    starts = [low + k * step for k in range(max(int((high - low - length) / step + 1e-6), 0) + 1)]
    for start in starts:
        for a, b in sides:
            a, b = template.snap(a), template.snap(b)
            if tall:
                yield Box("metal1", a, round(start, 4), b, round(start + length, 4), box.net, True)
            else:
                yield Box("metal1", round(start, 4), a, round(start + length, 4), b, box.net, True)


def _legal(box, others, rules, width):
    if box.x1 < rules.m1_edge - 1e-6 or box.x2 > width - rules.m1_edge + 1e-6:
        return False
    if box.y1 < 0.0 or box.y2 > template.ROW["height"]:
        return False
    return all(route._distance(box, other) >= rules.m1_space - 1e-6 and not route._touch(box, other)
               for other in others)


def _grow(box, others, rules, width, least_area):
    """Grow a box in steps of the grid, first along its length, while Metal1 keeps its spacing."""
    step = maze.GRID / 2

    current = Box("metal1", box.x1, box.y1, box.x2, box.y2, box.net, True)
    for _ in range(200):
        area = (current.x2 - current.x1) * (current.y2 - current.y1)
        if area >= least_area - 1e-9:
            break
        tall = current.y2 - current.y1 >= current.x2 - current.x1
        moves = [(0, 0, 0, step), (0, -step, 0, 0), (-step, 0, 0, 0), (0, 0, step, 0)]
        if not tall:
            moves = moves[2:] + moves[:2]
        for dx1, dy1, dx2, dy2 in moves:
            trial = Box("metal1", round(current.x1 + dx1, 4), round(current.y1 + dy1, 4),
                        round(current.x2 + dx2, 4), round(current.y2 + dy2, 4), box.net, True)
            if _legal(trial, others, rules, width):
                current = trial
                break
        else:
            break
    return current


def layout(frame, placement, pins, outputs, least_pin):
    """Shapes of one placement, or None when no jog height, pad and net order routes.

    least_pin gives the least pin area for a width in sites.
    """
    gaps = contacted(placement, pins)
    cols = route.columns(frame, gaps, len(placement.columns), {})
    rows = frame.rows
    rules = maze.Rules.from_kit(frame.rules)
    least = least_pin(cols.sites)
    middle = (rows.nmos_top_max + rows.pmos_bottom_min) / 2
    base = _frame_shapes(frame, cols.width) + _diffusion(frame, placement, gaps, cols)
    nets = sorted({t.gate for column in placement.columns for t in column}
                  | {region["net"] for gap in gaps for kind in gap.values() for region in kind
                     if region["contact"]} - set(RAILS.values()))
    stubs = [s for s in base if s.layer == "metal1" and s.net and not s.pin]
    grid = maze.Grid(cols.width, 0.0, rows.height,
                     xs=[(s.x1 + s.x2) / 2 for s in stubs] + list(cols.gate_x),
                     ys=[(s.y1 + s.y2) / 2 for s in stubs])
    for step in JOG_STEPS:
        jog = template.snap(middle + step * maze.GRID)
        shapes = base + _poly(frame, placement, cols, jog)
        rails, _ = _route_nets(grid, rules, shapes, ["VSS", "VDD"])
        if rails is None:
            continue
        shapes = shapes + rails

        # Pins of nets on poly only take their pad before any wire is laid
        bare = [net for net in pins if not any(s.layer == "metal1" and s.net == net for s in shapes)]
        for pads in _pad_choices(grid, rules, shapes, bare, least, cols.width):
            budget = [ROUTE_CALLS]
            pinned = [net for net in pins if net not in bare]
            for routed in _orders(grid, rules, shapes + pads, nets, budget, pinned, least, cols.width):
                if drawn_errors(frame, routed, cols.width):
                    continue
                return cols, routed, jog
    return None


def _orders(grid, rules, shapes, nets, budget, pins, least, width):
    """Routed shapes for the orders of the nets, depth first, so that an order whose first nets
    already fail is cut at the first failure. A pin net takes its pin as soon as it is routed,
    and the nets after it keep clear of the pin. budget holds the net routes still allowed."""
    if not nets:
        yield shapes
        return
    for index, net in enumerate(nets):
        pieces = terminals(shapes, net)
        wires = []
        if len(pieces) > 1:
            if budget[0] <= 0:
                return
            budget[0] -= 1
            wires = maze.route_net(grid, rules, shapes, net, pieces)
            if wires is None:
                continue
        if net in pins:
            pin = _pins(rules, shapes + wires, [net], least, width)
            if pin is None:
                continue
            wires = wires + pin
        yield from _orders(grid, rules, shapes + wires, nets[:index] + nets[index + 1:], budget,
                           pins, least, width)
        if len(pieces) < 2 and net not in pins:
            return


def _pad_choices(grid, rules, shapes, nets, least, width):
    """Sets of pin pads for nets on poly only: each net's free via spots, far apart, in turn."""
    options = []
    for net in nets:
        free = maze.masks(grid, rules, shapes, net)
        points = []
        for shape in shapes:
            if shape.layer == "gatpoly" and shape.net == net:
                i1, i2, j1, j2 = grid.inside(shape)
                points += [(i, j) for i in range(i1, i2) for j in range(j1, j2) if free.via[i, j]]
        others = [s for s in shapes if s.layer == "metal1" and s.net != net]

        # Spots with the most room to other nets' Metal1 first, then the nearest the middle
        def rank(point):
            pad = maze.via_shapes(rules, grid.xs[point[0]], grid.ys[point[1]], net)[2]
            room = min((route._distance(pad, other) for other in others), default=math.inf)
            return (-round(room, 2), abs(grid.ys[point[1]] - grid.ys[-1] / 2), point)

        spread = []
        for i, j in sorted(set(points), key=rank):
            if all(abs(i - a) + abs(j - b) >= PAD_SPREAD for a, b in spread):
                spread.append((i, j))
        choices = []
        for i, j in spread:
            via = maze.via_shapes(rules, grid.xs[i], grid.ys[j], net)
            pin = _grow(via[2], others, rules, width, least)
            if (pin.x2 - pin.x1) * (pin.y2 - pin.y1) >= least - 1e-9:
                choices.append(via[:2] + [pin])
            if len(choices) == PAD_CHOICES:
                break
        if not choices:
            return
        options.append(choices)
    for combination in itertools.product(*options):
        yield [shape for pad in combination for shape in pad]


def _pins(rules, shapes, pins, least_pin, width):
    added = []
    for net in pins:
        box = _pin_box(rules, shapes + added, net, least_pin, width)
        if box is None or (box.x2 - box.x1) * (box.y2 - box.y1) < least_pin - 1e-9:
            return None
        added.append(box)
        fillers = maze.notch_fillers(rules, shapes + added, net)
        if fillers is None:
            return None
        added += fillers
    return added


# ----------------------------------------------------------------------------------------------
# Self-check
# ----------------------------------------------------------------------------------------------

DBU = 0.001


def _region(shapes):
    region = db.Region()
    for shape in shapes:
        region.insert(db.Box(round(shape.x1 / DBU), round(shape.y1 / DBU), round(shape.x2 / DBU),
                             round(shape.y2 / DBU)))
    return region.merged()


def drawn_errors(frame, shapes, width):
    """Spacing, notch and width errors of the merged Metal1 and poly, shorts between nets, and
    shapes over the cell sides, as (layer, reason) pairs."""
    errors = []
    limits = {"metal1": (frame.rules["M1_a"], frame.rules["M1_b"], frame.edge_metal),
              "gatpoly": (frame.rules["Gat_a"], frame.rules["Gat_b"], frame.edge_poly)}
    for layer, (least_width, space, edge) in limits.items():
        drawn = [s for s in shapes if s.layer == layer]
        region = _region(drawn)
        if not region.space_check(round(space / DBU)).is_empty():
            errors.append((layer, "space"))
        if not region.width_check(round(least_width / DBU)).is_empty():
            errors.append((layer, "width"))
        nets = {}
        for shape in drawn:
            nets.setdefault(shape.net, []).append(shape)
        regions = {net: _region(group) for net, group in nets.items()}
        for a, b in itertools.combinations(sorted(regions), 2):
            if not (regions[a] & regions[b]).is_empty() or not regions[a].interacting(regions[b]).is_empty():
                errors.append((layer, f"short {a} {b}"))
        rails = {"VDD", "VSS"}
        inner = db.Region(db.Box(round(edge / DBU), round(-10 / DBU), round((width - edge) / DBU),
                                 round(10 / DBU)))
        body = _region([s for s in drawn if s.net not in rails])
        if not (body - inner).is_empty():
            errors.append((layer, "cell side"))
    return errors


# ----------------------------------------------------------------------------------------------
# Stick
# ----------------------------------------------------------------------------------------------

def build(name, stages, outputs, least_pin, rules=None, rules_path=None):
    rules = rules or template.load_rules(rules_path)
    rows = template.rows(rules)
    frame = route.Frame(rules, rows)
    pins = ports(stages, outputs)
    signal = [pin for pin in pins if pin not in RAILS.values()]
    tried = 0
    for placement in placements(stages)[:PLACEMENT_LIMIT]:
        tried += 1
        found = layout(frame, placement, signal, outputs, least_pin)
        if found is not None:
            break
    else:
        raise InputError(f"cell {name}: no placement of {tried} tried routes on poly and Metal1")
    cols, shapes, jog = found


    labels = []
    for shape in shapes:
        if shape.pin and shape.net in signal:
            labels.append({"net": shape.net, "x": round((shape.x1 + shape.x2) / 2, 4),
                           "y": round((shape.y1 + shape.y2) / 2, 4)})
    internal = sorted({t.drain for stage in stages for t in stage.transistors} - set(pins)
                      - {t.source for stage in stages for t in stage.transistors if t.source.startswith(("n", "p"))})
    for net in internal:
        boxes = [s for s in shapes if s.layer == "metal1" and s.net == net]
        if boxes:
            widest = max(boxes, key=lambda s: (s.x2 - s.x1) * (s.y2 - s.y1))
            labels.append({"net": net, "x": round((widest.x1 + widest.x2) / 2, 4),
                           "y": round((widest.y1 + widest.y2) / 2, 4)})
    transistors = [t for n_p in placement.columns for t in n_p]
    return {
        "cell": name,
        "kind": "gate",
        "rules": str(rules_path or template.rules_file()),
        "row": template.ROW,
        "rows": asdict(rows),
        "stages": [stage.kind for stage in stages],
        "columns": [[n.name, p.name] for n, p in placement.columns],
        "gaps": placement.gaps,
        "breaks": placement.breaks,
        "jog_y": jog,
        "placements_tried": tried,
        "pins": pins,
        "devices": [{"name": t.name, "kind": t.kind, "gate": t.gate, "drain": t.drain, "source": t.source,
                     "w_um": t.w_um} for t in transistors],
        "sites": cols.sites,
        "width": cols.width,
        "gate_x": cols.gate_x,
        "shapes": [shape.as_dict() for shape in shapes],
        "labels": labels,
    }
