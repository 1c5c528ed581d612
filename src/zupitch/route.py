# ----------------------------------------------------------------------------------------------
# route.py: gate slice geometry on poly and Metal1
# ----------------------------------------------------------------------------------------------

import itertools
import math
from dataclasses import dataclass

from zupitch import template

EPS        = 1e-6
GRID       = 0.005
WIDEN_STEP = 0.01    # widening of a gap for an output crossing, per try
WIDEN_MAX  = 1.0     # most widening of one gap
BARS_MAX   = 2       # most output crossings of the pad band
WIDEN_TRIES = 4      # widening steps tried for a route once the pads fit
PAD_WIDEST = 0.50    # gate pads grow into free room up to this width
ASSIGN_MAX = 4096    # most bus level assignments tried in one strip


@dataclass
class Box:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float
    net: str = ""
    pin: bool = False

    def as_dict(self):
        box = [round(value, 4) for value in (self.x1, self.y1, self.x2, self.y2)]
        return {"layer": self.layer, "box": box, "net": self.net, "pin": self.pin}


class Frame:
    """Rule values and row heights that the router reads."""

    def __init__(self, rules, rows):
        self.rules = rules
        self.rows = rows
        self.row = template.ROW
        self.gate = rules["Gat_a"]
        self.cnt = rules["Cnt_a"]
        self.cnt_pitch = rules["Cnt_a"] + rules["Cnt_b"]
        self.ext_contact = rules["Cnt_c"] + rules["Cnt_a"] + rules["Cnt_f"]
        self.ext_plain = rules["Act_c"]
        self.shared_gap = 2 * rules["Cnt_f"] + rules["Cnt_a"]
        self.wire = rules["M1_a"]
        self.space = rules["M1_b"]
        self.end = rules["M1_c1"]
        self.head = rules["Cnt_a"] + 2 * rules["Cnt_d"]
        self.pad_width = self.head
        self.bar_width = rules["Cnt_a"] + 2 * rules["M1_c1"]
        self.poly_space = rules["Gat_b"]
        self.edge_metal = rules["M1_b"] / 2
        self.edge_poly = rules["Gat_b"] / 2
        self.pad_pitch = max(self.head + rules["Gat_b"], self.pad_width + rules["M1_b"])
        self.bar_pitch = self.pad_width / 2 + rules["M1_b"] + self.bar_width / 2


def snap(value):
    return template.snap(value, GRID)


# ----------------------------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------------------------

def _extent(frame, region):
    return frame.ext_contact if region["contact"] else frame.ext_plain


def _gap_width(frame, regions, end):
    if end:
        return _extent(frame, regions[0])
    if len(regions) == 1:
        return frame.shared_gap
    return _extent(frame, regions[0]) + frame.rules["Act_b"] + _extent(frame, regions[1])


@dataclass
class Columns:
    sites: int
    width: float
    gate_x: list
    gap_left: list
    gap_right: list


def columns(frame, gaps, gate_count, extra):
    widths = []
    for index, gap in enumerate(gaps):
        end = index in (0, gate_count)
        widths.append(max(_gap_width(frame, gap[kind], end) for kind in ("nmos", "pmos"))
                      + extra.get(index, 0.0))
    content = sum(widths) + gate_count * frame.gate
    site = frame.row["site"]
    sites = math.ceil((content + 2 * frame.row["gate_side"]) / site - EPS)
    width = round(sites * site, 4)
    x = snap((width - content) / 2)
    gate_x, gap_left, gap_right = [], [], []
    for index, w in enumerate(widths):
        gap_left.append(round(x, 4))
        gap_right.append(round(x + w, 4))
        x += w
        if index < gate_count:
            gate_x.append(round(x + frame.gate / 2, 4))
            x += frame.gate
    return Columns(sites, width, gate_x, gap_left, gap_right)


def region_span(frame, cols, gate_count, index, side, regions):
    """Activ x-range of a region and the x of its contact column."""
    left, right = cols.gap_left[index], cols.gap_right[index]
    half = frame.rules["Cnt_f"] + frame.cnt / 2
    if index == 0:
        return right - _extent(frame, regions[0]), right, right - half
    if index == gate_count:
        return left, left + _extent(frame, regions[0]), left + half
    if len(regions) == 1:
        return left, right, (left + right) / 2
    if side == 0:
        return left, left + _extent(frame, regions[0]), left + half
    return right - _extent(frame, regions[1]), right, right - half


# ----------------------------------------------------------------------------------------------
# Pad row
# ----------------------------------------------------------------------------------------------

def _pad_window(frame, cols, group):
    first = group["first"]
    last = first + group["count"] - 1
    reach = frame.gate / 2 + frame.poly_space + frame.head / 2
    low = max(frame.edge_poly + frame.head / 2, frame.edge_metal + frame.pad_width / 2)
    high = cols.width - low
    if first > 0:
        low = max(low, cols.gate_x[first - 1] + reach)
    if last < len(cols.gate_x) - 1:
        high = min(high, cols.gate_x[last + 1] - reach)
    pad = group["pad"]
    if "gate" in pad:
        preferred = cols.gate_x[pad["gate"]]
    else:
        preferred = (cols.gap_left[pad["gap"]] + cols.gap_right[pad["gap"]]) / 2
    return low, high, preferred


def _separation(frame, left, right):
    if left[0] == "pad" and right[0] == "pad":
        return frame.pad_pitch
    return frame.bar_pitch


def place_pads(frame, cols, groups, bar_slots, output_xs):
    """Pad and bar x in row order, or None when they do not fit."""
    items, windows = [], []
    bar_low = frame.edge_metal + frame.bar_width / 2
    for slot in range(len(groups) + 1):
        if slot in bar_slots:
            items.append(("bar", slot))
            windows.append([bar_low, cols.width - bar_low, None])
        if slot < len(groups):
            items.append(("pad", slot))
            windows.append(list(_pad_window(frame, cols, groups[slot])))

    # Least and greatest positions
    lows, highs = [], [0.0] * len(items)
    for index, (low, _, _) in enumerate(windows):
        if index:
            low = max(low, lows[-1] + _separation(frame, items[index - 1], items[index]))
        lows.append(low)
    for index in reversed(range(len(items))):
        high = windows[index][1]
        if index < len(items) - 1:
            high = min(high, highs[index + 1] - _separation(frame, items[index], items[index + 1]))
        highs[index] = high
    if any(low > high + EPS for low, high in zip(lows, highs)):
        return None

    # Preferred positions, bars on the nearest output column
    positions = []
    for index, (item, window) in enumerate(zip(items, windows)):
        low, high = lows[index], highs[index]
        if index:
            low = max(low, positions[-1] + _separation(frame, items[index - 1], item))
        preferred = window[2]
        if preferred is None:
            middle = (low + high) / 2
            preferred = min(output_xs, key=lambda x: (abs(x - middle), x))
        positions.append(snap(min(max(preferred, low), high)))
    if any(b - a < _separation(frame, items[k], items[k + 1]) - EPS
           for k, (a, b) in enumerate(zip(positions, positions[1:]))):
        return None
    pads = [x for (kind, _), x in zip(items, positions) if kind == "pad"]
    bars = [x for (kind, _), x in zip(items, positions) if kind == "bar"]
    return pads, bars


# ----------------------------------------------------------------------------------------------
# Strip buses
# ----------------------------------------------------------------------------------------------

@dataclass
class Slot:
    gap: int
    side: int
    x: float
    net: str
    activ: tuple      # x-range of the region's Activ
    widths: list      # finger widths beside the region


def _inside(x, low, high):
    return low + EPS < x < high - EPS


def strip_plans(slots, output, rail, bars):
    """Bus level assignments of one strip that keep its nets apart on Metal1."""
    nets = {}
    for index, slot in enumerate(slots):
        if slot.net not in (output, rail):
            nets.setdefault(slot.net, []).append(index)
    segments = [(net, a, b) for net, members in nets.items() for a, b in zip(members, members[1:])]
    if 2 ** len(segments) > ASSIGN_MAX:
        return
    points = sorted([slot.x for slot in slots if slot.net == output] + list(bars))
    for levels in itertools.product(("inner", "outer"), repeat=len(segments)):
        plan = _strip_plan(slots, output, rail, segments, levels, points)
        if plan is not None:
            yield plan


def _strip_plan(slots, output, rail, segments, levels, points):
    spans = {"inner": [], "outer": []}
    for (net, a, b), level in zip(segments, levels):
        low, high = slots[a].x, slots[b].x
        if level == "outer" and any(slot.net == rail and _inside(slot.x, low, high) for slot in slots):
            return None
        if level == "inner" and any(slot.net == output and _inside(slot.x, low, high) for slot in slots):
            return None
        for other, other_low, other_high in spans[level]:
            if other != net and low < other_high + EPS and other_low < high + EPS:
                return None
        spans[level].append((net, low, high))

    # Output pieces on the inner level, split by inner buses
    pieces = []
    for x in points:
        if any(low - EPS <= x <= high + EPS for _, low, high in spans["inner"]):
            return None
        if pieces and not any(pieces[-1][1] < low and high < x for _, low, high in spans["inner"]):
            pieces[-1][1] = x
        else:
            pieces.append([x, x])

    # Levels passed over each slot by other nets
    passes, reach = [], []
    for slot in slots:
        passed = set()
        for level in ("inner", "outer"):
            if any(net != slot.net and _inside(slot.x, low, high) for net, low, high in spans[level]):
                passed.add(level)
        if slot.net != output and any(_inside(slot.x, low, high) for low, high in pieces):
            passed.add("inner")
        own = set()
        if slot.net == rail:
            own.add("rail")
        elif slot.net == output:
            own.add("inner")
        else:
            own.update(level for level in ("inner", "outer")
                       for net, low, high in spans[level]
                       if net == slot.net and low - EPS <= slot.x <= high + EPS)
        if own & passed or ("rail" in own and "outer" in passed):
            return None
        passes.append(passed)
        reach.append(own)
    return {"spans": spans, "pieces": pieces, "passes": passes, "reach": reach}


def _connected(plans, bars, output_xs):
    """Output pieces of both strips joined through the bars."""
    nodes = [(kind, index) for kind in ("nmos", "pmos") for index in range(len(plans[kind]["pieces"]))]
    parent = {node: node for node in nodes}

    def find(node):
        while parent[node] != node:
            node = parent[node]
        return node

    for x in bars:
        ends = [(kind, index) for kind in ("nmos", "pmos")
                for index, (low, high) in enumerate(plans[kind]["pieces"]) if low - EPS <= x <= high + EPS]
        if len(ends) != 2:
            return False
        parent[find(ends[0])] = find(ends[1])
    needed = {find((kind, index)) for kind in ("nmos", "pmos")
              for index, (low, high) in enumerate(plans[kind]["pieces"])
              if any(low - EPS <= x <= high + EPS for x in output_xs[kind])}
    return len(needed) == 1


# ----------------------------------------------------------------------------------------------
# Contacts in the strips
# ----------------------------------------------------------------------------------------------

class Levels:
    """Bus levels of both strips: y of each level's lower and upper edge.

    An inner bus runs over the edge of its strip, or fully outside it in the pad band when the
    fingers are too narrow to hold a contact clear of buses on both levels; the pads are then
    shorter.
    """

    def __init__(self, frame, lift_nmos=0.0, lift_pmos=0.0):
        rows, row, rules = frame.rows, frame.row, frame.rules
        height, half = row["height"], row["rail_half"]
        wide = rules["M1_e"]
        n_top = rows.nmos_top_max + lift_nmos
        p_bottom = rows.pmos_bottom_min - lift_pmos
        self.nmos = {"outer": (half + wide, half + wide + frame.wire),
                     "inner": (n_top - frame.wire, n_top)}
        self.pmos = {"outer": (height - half - wide - frame.wire, height - half - wide),
                     "inner": (p_bottom, p_bottom + frame.wire)}
        self.pad = (n_top + frame.space, p_bottom - frame.space)

    def of(self, kind):
        return self.nmos if kind == "nmos" else self.pmos


def level_sets(frame):
    """Levels of the standard pad band first, then with one inner bus moved out of its strip."""
    return [Levels(frame), Levels(frame, lift_nmos=frame.wire), Levels(frame, lift_pmos=frame.wire)]


def _activ_band(frame, kind, offset, width):
    rows = frame.rows
    if kind == "nmos":
        return rows.nmos_bottom + offset, rows.nmos_bottom + offset + width
    return rows.pmos_top - offset - width, rows.pmos_top - offset


def _contact_window(frame, levels, kind, slot, passed, offset):
    low, high = _activ_band(frame, kind, offset, min(slot.widths))
    low += frame.rules["Cnt_c"]
    high -= frame.rules["Cnt_c"]
    keep = frame.space + frame.end
    level = levels.of(kind)
    if kind == "nmos":
        if "outer" in passed:
            low = max(low, level["outer"][1] + keep)
        if "inner" in passed:
            high = min(high, level["inner"][0] - keep)
    else:
        if "outer" in passed:
            high = min(high, level["outer"][0] - keep)
        if "inner" in passed:
            low = max(low, level["inner"][1] + keep)
    return low, high


def _offset(frame, levels, kind, slots, plan):
    """Least shift of the fingers away from the rail that gives every region a contact."""
    rows = frame.rows
    widest = max(max(slot.widths) for slot in slots) if slots else 0.0
    room = (rows.nmos_top_max - rows.nmos_bottom if kind == "nmos"
            else rows.pmos_top - rows.pmos_bottom_min) - widest
    steps = int(round(max(room, 0.0) / GRID))
    for step in range(steps + 1):
        offset = round(step * GRID, 4)
        windows = [_contact_window(frame, levels, kind, slot, passed, offset)
                   for slot, passed in zip(slots, plan["passes"])]
        if all(high - low >= frame.cnt - EPS for low, high in windows):
            return offset, windows
    return None


def _contacts(frame, low, high):
    count = max(int((high - low + frame.rules["Cnt_b"]) / frame.cnt_pitch + EPS), 1)
    used = count * frame.cnt + (count - 1) * frame.rules["Cnt_b"]
    start = snap(low + (high - low - used) / 2)
    if start < low - EPS:
        start = round(start + GRID, 4)
    return [round(start + k * frame.cnt_pitch, 4) for k in range(count)]


# ----------------------------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------------------------

def _shapes(frame, levels, stick, cols, pads, bars, strips):
    rows, row, rules = frame.rows, frame.row, frame.rules
    height, half = row["height"], row["rail_half"]
    width = cols.width
    shapes = []
    gates = stick["gates"]
    output = stick["output"]

    # Rails, well, implant and boundary
    shapes.append(Box("metal1", 0, -half, width, half, "VSS", True))
    shapes.append(Box("metal1", 0, height - half, width, height + half, "VDD", True))
    shapes.append(Box("nwell", -rows.nwell_side, rows.nwell_bottom, width + rows.nwell_side, rows.nwell_top))
    band = row["tie_reach"] + rules["pSD_c1"]
    shapes.append(Box("psd", 0, rows.psd_bottom, width, rows.psd_top))
    shapes.append(Box("psd", 0, -band, width, band))
    shapes.append(Box("boundary", 0, 0, width, height))

    # Gates and their fingers
    poly_low = rows.nmos_bottom - rules["Gat_c"]
    poly_high = rows.pmos_top + rules["Gat_c"]
    for index, gate in enumerate(gates):
        x = cols.gate_x[index]
        shapes.append(Box("gatpoly", x - frame.gate / 2, poly_low, x + frame.gate / 2, poly_high,
                          f"group {gate['group']}"))
        for kind, key in (("nmos", "wn"), ("pmos", "wp")):
            y1, y2 = _activ_band(frame, kind, strips[kind]["offset"], gate[key])
            shapes.append(Box("activ", x - frame.gate / 2, y1, x + frame.gate / 2, y2))

    # Regions, contacts and their columns
    for kind in ("nmos", "pmos"):
        strip = strips[kind]
        level = levels.of(kind)
        for slot in strip["regions"]:
            y1, y2 = _activ_band(frame, kind, strip["offset"], max(slot.widths))
            shapes.append(Box("activ", slot.activ[0], y1, slot.activ[1], y2))
        for slot, (low, high), reach in zip(strip["slots"], strip["windows"], strip["plan"]["reach"]):
            starts = _contacts(frame, low, high)
            for y in starts:
                shapes.append(Box("cont", slot.x - frame.cnt / 2, y, slot.x + frame.cnt / 2, y + frame.cnt))
            y1 = starts[0] - frame.end
            y2 = starts[-1] + frame.cnt + frame.end
            for name in reach:
                if name == "rail":
                    if kind == "nmos":
                        y1 = 0.0
                    else:
                        y2 = height
                else:
                    y1 = min(y1, level[name][0])
                    y2 = max(y2, level[name][1])
            shapes.append(Box("metal1", slot.x - frame.wire / 2, y1, slot.x + frame.wire / 2, y2, slot.net))

        # Buses of shared nets
        for name in ("inner", "outer"):
            for net, low, high in strip["plan"]["spans"][name]:
                shapes.append(Box("metal1", low - frame.wire / 2, level[name][0],
                                  high + frame.wire / 2, level[name][1], net))

        # Output pieces
        for low, high in strip["plan"]["pieces"]:
            grow_low = frame.bar_width / 2 if any(abs(low - x) < EPS for x in bars) else frame.wire / 2
            grow_high = frame.bar_width / 2 if any(abs(high - x) < EPS for x in bars) else frame.wire / 2
            shapes.append(Box("metal1", low - grow_low, level["inner"][0], high + grow_high,
                              level["inner"][1], output))

    # Output crossings of the pad band
    for x in bars:
        shapes.append(Box("metal1", x - frame.bar_width / 2, levels.nmos["inner"][0],
                          x + frame.bar_width / 2, levels.pmos["inner"][1], output, True))

    # Input pads
    pad_low, pad_high = levels.pad
    middle = snap((pad_low + pad_high) / 2)
    if pad_high - pad_low < frame.cnt + 2 * frame.end - EPS:
        return None
    for index, (group, x) in enumerate(zip(stick["groups"], pads)):
        first = cols.gate_x[group["first"]]
        last = cols.gate_x[group["first"] + group["count"] - 1]
        shapes.append(Box("gatpoly", min(first - frame.gate / 2, x - frame.head / 2), middle - frame.head / 2,
                          max(last + frame.gate / 2, x + frame.head / 2), middle + frame.head / 2,
                          f"group {index}"))
        shapes.append(Box("cont", x - frame.cnt / 2, middle - frame.cnt / 2, x + frame.cnt / 2,
                          middle + frame.cnt / 2))
    for group, (left, right) in zip(stick["groups"], grown_pads(frame, cols.width, pads, bars)):
        shapes.append(Box("metal1", left, pad_low, right, pad_high, group["input"], True))
    return shapes


def grown_pads(frame, width, pads, bars):
    """Pad edges grown into the free room of the pad row, at most PAD_WIDEST wide.

    Pads share the room between them, and a pad beside a crossing or a cell side takes all of it.
    """
    items = sorted([(x, True) for x in pads] + [(x, False) for x in bars])
    half = {True: frame.pad_width / 2, False: frame.bar_width / 2}
    grow = PAD_WIDEST / 2 - frame.pad_width / 2
    edges = {}
    for index, (x, is_pad) in enumerate(items):
        if not is_pad:
            continue
        sides = []
        for step in (-1, 1):
            other = index + step
            if 0 <= other < len(items):
                neighbour, other_pad = items[other]
                free = abs(neighbour - x) - half[True] - half[other_pad] - frame.space
                share = free / 2 if other_pad else free
            else:
                edge = 0.0 if step < 0 else width
                share = abs(edge - x) - half[True] - frame.edge_metal
            sides.append(max(0.0, min(grow, share)))
        left = x - half[True] - sides[0]
        right = x + half[True] + sides[1]
        edges[x] = (round(math.ceil(round(left / GRID, 6)) * GRID, 4),
                    round(math.floor(round(right / GRID, 6)) * GRID, 4))
    return [edges[x] for x in pads]


# ----------------------------------------------------------------------------------------------
# Spacing self-check
# ----------------------------------------------------------------------------------------------

def _distance(a, b):
    dx = max(a.x1 - b.x2, b.x1 - a.x2, 0.0)
    dy = max(a.y1 - b.y2, b.y1 - a.y2, 0.0)
    return math.hypot(dx, dy)


def _touch(a, b):
    return a.x1 <= b.x2 + EPS and b.x1 <= a.x2 + EPS and a.y1 <= b.y2 + EPS and b.y1 <= a.y2 + EPS


def spacing_errors(shapes, layer, space, width, edge, rails=()):
    """Pairs of shapes on one layer that short or sit closer than the spacing, and edge intrusions."""
    items = sorted((shape for shape in shapes if shape.layer == layer), key=lambda shape: shape.x1)
    errors = []
    for index, a in enumerate(items):
        if a.net not in rails and (a.x1 < edge - EPS or a.x2 > width - edge + EPS):
            errors.append((a, None))
        for b in items[index + 1:]:
            if b.x1 > a.x2 + space:
                break
            if _touch(a, b):
                if a.net != b.net:
                    errors.append((a, b))
            elif _distance(a, b) < space - EPS:
                errors.append((a, b))
    return errors


def check(frame, shapes, width):
    errors = spacing_errors(shapes, "metal1", frame.space, width, frame.edge_metal, rails=("VDD", "VSS"))
    errors += spacing_errors(shapes, "gatpoly", frame.poly_space, width, frame.edge_poly)
    return errors


# ----------------------------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------------------------

def _slots(frame, stick, cols, kind):
    gates = stick["gates"]
    key = "wn" if kind == "nmos" else "wp"
    regions, slots = [], []
    count = len(gates)
    for index, gap in enumerate(stick["gaps"]):
        entries = gap[kind]
        for side, region in enumerate(entries):
            x1, x2, xc = region_span(frame, cols, count, index, side, entries)
            left = gates[index - 1][key] if index > 0 else None
            right = gates[index][key] if index < count else None
            if len(entries) == 2:
                widths = [left] if side == 0 else [right]
            else:
                widths = [w for w in (left, right) if w is not None]
            slot = Slot(index, side, round(xc, 4), region["net"], (round(x1, 4), round(x2, 4)), widths)
            regions.append(slot)
            if region["contact"]:
                slots.append(slot)
    return regions, slots


def _try(frame, levels, stick, cols, bar_slots):
    output = stick["output"]
    regions, slots = {}, {}
    for kind in ("nmos", "pmos"):
        regions[kind], slots[kind] = _slots(frame, stick, cols, kind)
    output_xs = {kind: [slot.x for slot in slots[kind] if slot.net == output] for kind in slots}
    placed = place_pads(frame, cols, stick["groups"], bar_slots, output_xs["nmos"] + output_xs["pmos"])
    if placed is None:
        return None
    pads, bars = placed
    rails = {"nmos": "VSS", "pmos": "VDD"}
    options = {}
    for kind in ("nmos", "pmos"):
        options[kind] = []
        for plan in strip_plans(slots[kind], output, rails[kind], bars):
            found = _offset(frame, levels, kind, slots[kind], plan)
            if found is not None:
                options[kind].append((plan, found))
    for (plan_n, found_n), (plan_p, found_p) in itertools.product(options["nmos"], options["pmos"]):
        if not _connected({"nmos": plan_n, "pmos": plan_p}, bars, output_xs):
            continue
        strips = {
            "nmos": {"plan": plan_n, "offset": found_n[0], "windows": found_n[1],
                     "slots": slots["nmos"], "regions": regions["nmos"]},
            "pmos": {"plan": plan_p, "offset": found_p[0], "windows": found_p[1],
                     "slots": slots["pmos"], "regions": regions["pmos"]},
        }
        shapes = _shapes(frame, levels, stick, cols, pads, bars, strips)
        if shapes is not None and not check(frame, shapes, cols.width):
            return {"shapes": shapes, "pads": pads, "bars": bars, "strips": strips,
                    "pad_y": snap(sum(levels.pad) / 2)}
    return None


def _routable(frame, variants, stick, cols):
    """Both strips hold their shared nets apart under one set of levels, before any crossing."""
    output = stick["output"]
    for levels in variants:
        fits = True
        for kind, rail in (("nmos", "VSS"), ("pmos", "VDD")):
            _, slots = _slots(frame, stick, cols, kind)
            if not any(_offset(frame, levels, kind, slots, plan) is not None
                       for plan in strip_plans(slots, output, rail, [])):
                fits = False
                break
        if fits:
            return True
    return False


def route(stick, rules, rows):
    """Widths, pads, output crossings and Metal1 of the narrowest clean slice found, or None."""
    frame = Frame(rules, rows)
    variants = level_sets(frame)
    gate_count = len(stick["gates"])
    groups = stick["groups"]
    slot_gap = [group["first"] for group in groups] + [gate_count]
    narrowest = columns(frame, stick["gaps"], gate_count, {})
    if not _routable(frame, variants, stick, narrowest):
        return None
    steps = int(round(WIDEN_MAX / WIDEN_STEP))
    best = None
    for count in range(1, BARS_MAX + 1):
        if best is not None and best[0][0] == narrowest.sites:
            break
        for bar_slots in itertools.combinations(range(len(groups) + 1), count):
            fitted = None
            for step in range(steps + 1):
                widen = round(step * WIDEN_STEP, 4)
                extra = {slot_gap[slot]: widen for slot in bar_slots}
                cols = columns(frame, stick["gaps"], gate_count, extra)
                if best is not None and cols.sites > best[0][0]:
                    break
                if fitted is None:
                    if place_pads(frame, cols, groups, set(bar_slots), [cols.width / 2]) is None:
                        continue
                    fitted = step
                elif step > fitted + WIDEN_TRIES:
                    break
                found = None
                for variant, levels in enumerate(variants):
                    found = _try(frame, levels, stick, cols, set(bar_slots))
                    if found is not None:
                        break
                if found is None:
                    continue
                shift = sum(abs(x - _pad_window(frame, cols, group)[2]) for group, x in zip(groups, found["pads"]))
                score = (cols.sites, count, widen, variant, round(shift, 4))
                if best is None or score < best[0]:
                    best = (score, cols, found, extra)
                break
    if best is None:
        return None
    _, cols, found, extra = best
    return cols, found, extra
