# ----------------------------------------------------------------------------------------------
# euler.py: one gate order for both diffusion strips
# ----------------------------------------------------------------------------------------------

import itertools
import math
from dataclasses import dataclass

import numpy

from zupitch.network import Device, Parallel, Series, build_network, devices

ORDER_LIMIT      = 100_000
SEED             = 1
EVALUATION_LIMIT = 1_000_000     # strip costs for the search over every device and series order


@dataclass
class Strip:
    """Devices of one network in gate order.

    Each device is drawn as `fold` fingers side by side. starts[k] is the net left of its first
    finger, and the fingers then alternate between its two nets, so an even fold starts and ends on
    the same net.
    """
    devices: list
    starts: list
    regions: list
    gaps: list
    breaks: int
    output_regions: int


@dataclass
class Placement:
    leaves: list
    nmos: Strip
    pmos: Strip
    orders: int
    tried: int
    exhaustive: bool
    fold: int = 1
    seed: int = SEED
    pdn: object = None
    pun: object = None

    @property
    def breaks(self):
        return self.nmos.breaks + self.pmos.breaks


# ----------------------------------------------------------------------------------------------
# Orders of the tree
# ----------------------------------------------------------------------------------------------

def compositions(tree):
    if isinstance(tree, Device):
        return []
    found = [tree]
    for child in tree.children:
        found.extend(compositions(child))
    return found


def order_count(tree):
    return math.prod(math.factorial(len(node.children)) for node in compositions(tree))


def _leaf_order(tree, choice):
    if isinstance(tree, Device):
        return [tree.leaf]
    permutation = choice[id(tree)]
    return [leaf for index in permutation for leaf in _leaf_order(tree.children[index], choice)]


def _written(node):
    """Children in the order of the expression, by their first leaf."""
    first = [min(device.leaf for device in devices(child)) for child in node.children]
    return sorted(range(len(node.children)), key=first.__getitem__)


def _choices(tree, exhaustive, seed, limit):
    nodes = compositions(tree)
    if exhaustive:
        spaces = [list(itertools.permutations(range(len(node.children)))) for node in nodes]
        for combination in itertools.product(*spaces):
            yield {id(node): perm for node, perm in zip(nodes, combination)}
        return

    # The order as written comes first, then the seeded sample
    yield {id(node): _written(node) for node in nodes}
    rng = numpy.random.default_rng(seed)
    draws = [numpy.argsort(rng.random((limit - 1, len(node.children))), axis=1).tolist() for node in nodes]
    for index in range(limit - 1):
        yield {id(node): draw[index] for node, draw in zip(nodes, draws)}


def series_orders(tree):
    """Copies of the tree with every order of the children of each series node."""
    if isinstance(tree, Device):
        yield tree
        return
    children = [list(series_orders(child)) for child in tree.children]
    for variant in itertools.product(*children):
        if isinstance(tree, Series):
            for order in itertools.permutations(variant):
                yield Series(list(order))
        else:
            yield Parallel(list(variant))


def series_order_count(tree):
    if isinstance(tree, Device):
        return 1
    count = math.prod(series_order_count(child) for child in tree.children)
    return count * (math.factorial(len(tree.children)) if isinstance(tree, Series) else 1)


# ----------------------------------------------------------------------------------------------
# Shared diffusion
# ----------------------------------------------------------------------------------------------

def finger_nets(start, other, fold):
    nets = [start]
    for _ in range(fold):
        nets.append(other if nets[-1] == start else start)
    return nets


def strip(network, names, output, fold=1):
    """Least diffusion breaks, then fewest output regions, for devices in this order.

    regions lists the diffusion regions left to right as (net, devices beside it), and gaps lists the
    nets of each gap between gates and at both ends; a break puts two regions into one gap.
    """
    options = []
    for name in names:
        drain, source = network.edges[name]
        pair = [(drain, source), (source, drain)] if drain != source else [(drain, source)]
        options.append([(start, other, finger_nets(start, other, fold)) for start, other in pair])

    best = {}
    for start, other, nets in options[0]:
        cost = (0, sum(net == output for net in nets))
        if nets[-1] not in best or cost < best[nets[-1]][0]:
            best[nets[-1]] = (cost, [start])
    for choices in options[1:]:
        step = {}
        for right_net, (cost, starts) in best.items():
            for start, other, nets in choices:
                inner = sum(net == output for net in nets[1:])
                if nets[0] == right_net:
                    new = (cost[0], cost[1] + inner)
                else:
                    new = (cost[0] + 1, cost[1] + inner + (nets[0] == output))
                if nets[-1] not in step or new < step[nets[-1]][0]:
                    step[nets[-1]] = (new, starts + [start])
        best = step
    cost, starts = min(best.values(), key=lambda item: item[0])
    return layout(network, names, starts, fold, cost)


def layout(network, names, starts, fold, cost=None):
    """Regions and gaps of the devices in this order, each starting on the given net."""
    regions, gaps = [], []
    breaks = 0
    for name, start in zip(names, starts):
        drain, source = network.edges[name]
        nets = finger_nets(start, source if start == drain else drain, fold)
        if regions and regions[-1][0] == nets[0]:
            regions[-1][1].append(name)
        else:
            regions.append((nets[0], [name]))
            if gaps:
                gaps[-1].append(nets[0])
                breaks += 1
            else:
                gaps.append([nets[0]])
        for net in nets[1:]:
            regions.append((net, [name]))
            gaps.append([net])
    if cost is None:
        cost = (breaks, sum(net == network.output for net, _ in regions))
    return Strip(list(names), list(starts), regions, gaps, cost[0], cost[1])


# Costs are kept as one integer, breaks first, so that the search compares plain numbers.
_BREAK = 1 << 20


def _options(network, fold):
    """Per device, its (left net, right net, output regions inside and at the right) choices."""
    options = {}
    for name, (drain, source) in network.edges.items():
        pair = [(drain, source), (source, drain)] if drain != source else [(drain, source)]
        choices = []
        for start, other in pair:
            nets = finger_nets(start, other, fold)
            inner = sum(net == network.output for net in nets[1:])
            choices.append((nets[0], nets[-1], inner, inner + (nets[0] == network.output) + _BREAK))
        options[name] = choices
    return options


def _cost(options, names):
    """Breaks and output regions of the best orientation, without keeping the orientation."""
    best = {}
    for left, right, inner, broken in options[names[0]]:
        cost = broken - _BREAK
        if best.get(right, cost + 1) > cost:
            best[right] = cost
    for name in names[1:]:
        step = {}
        choices = options[name]
        for right_net, cost in best.items():
            for left, right, inner, broken in choices:
                new = cost + (inner if left == right_net else broken)
                if step.get(right, new + 1) > new:
                    step[right] = new
        best = step
    total = min(best.values())
    return total // _BREAK, total % _BREAK


def _best_variant(variants, names, fold):
    """The series order with the fewest breaks, then output drains, then output regions.

    Ties keep the earliest variant, and the first is the order that ranks by output drains.
    """
    best = None
    for index, (network, options, drains) in enumerate(variants):
        breaks, regions = _cost(options, names)
        key = (breaks, drains, regions, index, network)
        if best is None or key[:4] < best[:4]:
            best = key
    return best


def _every_order(pdn, pun, fold):
    """Every device order against every series order of both networks."""
    variants = []
    for network in (pdn, pun):
        found = []
        for tree in series_orders(network.tree):
            built = build_network(network.kind, tree, network.output, network.rail)
            found.append((built, _options(built, fold), len(built.output_devices())))
        variants.append(found)
    leaves = sorted(device.leaf for device in devices(pdn.tree))
    name_n = {device.leaf: device.name for device in devices(pdn.tree)}
    name_p = {device.leaf: device.name for device in devices(pun.tree)}
    best, best_key, tried = None, None, 0
    for order in itertools.permutations(leaves):
        tried += 1
        cost_n = _best_variant(variants[0], [name_n[leaf] for leaf in order], fold)
        if best_key is not None and cost_n[0] > best_key[0]:
            continue
        cost_p = _best_variant(variants[1], [name_p[leaf] for leaf in order], fold)
        key = tuple(a + b for a, b in zip(cost_n[:4], cost_p[:4]))
        if best_key is None or key < best_key:
            best, best_key = (list(order), cost_n[4], cost_p[4]), key
    return best, tried


def place(pdn, pun, fold=1, limit=ORDER_LIMIT, seed=SEED, evaluation_limit=EVALUATION_LIMIT):
    """Search gate orders for both strips; the PUN is the PDN's dual, so its leaves follow.

    Small gates try every device order with every series order of both networks. Larger ones try
    the orders of children inside each composition of the PDN tree as given, exhaustively up to
    `limit` orders and as a seeded sample beyond.
    """
    count = len(devices(pdn.tree))
    every = math.factorial(count) * series_order_count(pdn.tree) * series_order_count(pun.tree)
    evaluations = math.factorial(count) * (series_order_count(pdn.tree) + series_order_count(pun.tree))
    if evaluations <= evaluation_limit:
        (best, pdn, pun), _ = _every_order(pdn, pun, fold)
        total, tried, exhaustive = every, every, True
    else:
        total = order_count(pdn.tree)
        exhaustive = total <= limit
        by_leaf_n = {device.leaf: device.name for device in devices(pdn.tree)}
        by_leaf_p = {device.leaf: device.name for device in devices(pun.tree)}
        options_n, options_p = _options(pdn, fold), _options(pun, fold)
        best, best_key, tried = None, None, 0
        for choice in _choices(pdn.tree, exhaustive, seed, limit):
            tried += 1
            leaves = _leaf_order(pdn.tree, choice)
            cost_n = _cost(options_n, [by_leaf_n[leaf] for leaf in leaves])
            if best_key is not None and cost_n[0] > best_key[0]:
                continue
            cost_p = _cost(options_p, [by_leaf_p[leaf] for leaf in leaves])
            key = (cost_n[0] + cost_p[0], cost_n[1] + cost_p[1])
            if best_key is None or key < best_key:
                best, best_key = leaves, key

    by_leaf_n = {device.leaf: device.name for device in devices(pdn.tree)}
    by_leaf_p = {device.leaf: device.name for device in devices(pun.tree)}
    nmos = strip(pdn, [by_leaf_n[leaf] for leaf in best], pdn.output, fold)
    pmos = strip(pun, [by_leaf_p[leaf] for leaf in best], pun.output, fold)
    return Placement(best, nmos, pmos, total, tried, exhaustive, fold, seed, pdn, pun)


# ----------------------------------------------------------------------------------------------
# Ranked placements
# ----------------------------------------------------------------------------------------------

CANDIDATE_PAIRS = 200_000    # most strip pairs ranked beyond the best placement


def _orientations(network, names, fold):
    """Every start net of every device, as strips with their costs."""
    pairs = []
    for name in names:
        drain, source = network.edges[name]
        pairs.append([drain, source] if drain != source else [drain])
    return [layout(network, names, starts, fold) for starts in itertools.product(*pairs)]


def candidate_pairs(pdn, pun):
    """Strip pairs that the ranking would hold, counting two start nets for every device."""
    count = len(devices(pdn.tree))
    return (math.factorial(count) * series_order_count(pdn.tree) * series_order_count(pun.tree)
            * 4 ** count)


def candidates(pdn, pun, fold=1, limit=ORDER_LIMIT, seed=SEED, evaluation_limit=EVALUATION_LIMIT,
               pairs_limit=CANDIDATE_PAIRS):
    """Placements from the best of `place` on, then every order, series order and orientation
    in rising breaks, output drains and output regions, where they are at most `pairs_limit`.

    Two candidates with the same nets in every gap of both strips are given once.
    """
    first = place(pdn, pun, fold, limit, seed, evaluation_limit)
    yield first
    if not first.exhaustive or candidate_pairs(pdn, pun) > pairs_limit:
        return
    leaves = sorted(device.leaf for device in devices(pdn.tree))
    variants = []
    for network in (pdn, pun):
        found = []
        for tree in series_orders(network.tree):
            built = build_network(network.kind, tree, network.output, network.rail)
            by_leaf = {device.leaf: device.name for device in devices(built.tree)}
            found.append((built, by_leaf, len(built.output_devices())))
        variants.append(found)

    ranked = []
    for order in itertools.permutations(leaves):
        strips = [[(network, _orientations(network, [by_leaf[leaf] for leaf in order], fold), drains)
                   for network, by_leaf, drains in found] for found in variants]
        for network_n, strips_n, drains_n in strips[0]:
            for network_p, strips_p, drains_p in strips[1]:
                for strip_n in strips_n:
                    for strip_p in strips_p:
                        key = (strip_n.breaks + strip_p.breaks, drains_n + drains_p,
                               strip_n.output_regions + strip_p.output_regions)
                        ranked.append((key, len(ranked), order, network_n, network_p, strip_n, strip_p))
    ranked.sort(key=lambda item: item[:2])
    seen = {(_shape(first.pdn, first.nmos), _shape(first.pun, first.pmos))}
    for _, _, order, network_n, network_p, strip_n, strip_p in ranked:
        shape = (_shape(network_n, strip_n), _shape(network_p, strip_p))
        if shape in seen:
            continue
        seen.add(shape)
        yield Placement(list(order), strip_n, strip_p, first.orders, first.tried, True, fold, seed,
                        network_n, network_p)


def _shape(network, strip):
    return tuple(tuple(gap) for gap in strip.gaps), tuple(network.gates[name] for name in strip.devices)
