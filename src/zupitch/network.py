# ----------------------------------------------------------------------------------------------
# network.py: series-parallel pull-down and pull-up networks
# ----------------------------------------------------------------------------------------------

from collections import Counter
from dataclasses import dataclass, field

import networkx as nx

from zupitch import logic


@dataclass
class Device:
    gate: str
    leaf: int
    name: str = ""


@dataclass
class Series:
    children: list = field(default_factory=list)


@dataclass
class Parallel:
    children: list = field(default_factory=list)


# ----------------------------------------------------------------------------------------------
# Trees from a function
# ----------------------------------------------------------------------------------------------

def _tree(node, series_kind, parallel_kind, counter):
    if isinstance(node, logic.Var):
        counter[0] += 1
        return Device(node.name, counter[0] - 1)
    kind = series_kind if isinstance(node, logic.And) else parallel_kind
    children = []
    for child in node.children:
        built = _tree(child, series_kind, parallel_kind, counter)
        children.extend(built.children if type(built) is kind else [built])
    return kind(children)


def pull_down(function):
    """PDN of a positive function: AND in series, OR in parallel."""
    return _tree(function, Series, Parallel, [0])


def pull_up(function):
    """PUN as the dual of the function's tree: AND in parallel, OR in series."""
    return _tree(function, Parallel, Series, [0])


def devices(tree):
    if isinstance(tree, Device):
        return [tree]
    return [device for child in tree.children for device in devices(child)]


def name_devices(tree, prefix):
    """MN_A, MP_B; a gate that drives several devices gets MN_A_1, MN_A_2."""
    leaves = devices(tree)
    counts = Counter(device.gate for device in leaves)
    seen = Counter()
    for device in sorted(leaves, key=lambda item: item.leaf):
        seen[device.gate] += 1
        suffix = f"_{seen[device.gate]}" if counts[device.gate] > 1 else ""
        device.name = f"{prefix}_{device.gate}{suffix}"
    return tree


# ----------------------------------------------------------------------------------------------
# Branch order
# ----------------------------------------------------------------------------------------------

def top_drains(tree):
    """Devices that put a drain on the tree's top node."""
    if isinstance(tree, Device):
        return 1
    if isinstance(tree, Series):
        return top_drains(tree.children[0])
    return sum(top_drains(child) for child in tree.children)


def order_branches(tree):
    """Put the series child with the fewest top drains next to the output, recursively."""
    if isinstance(tree, Device):
        return tree
    for child in tree.children:
        order_branches(child)
    if isinstance(tree, Series):
        tree.children.sort(key=lambda child: (top_drains(child), len(devices(child))))
    return tree


# ----------------------------------------------------------------------------------------------
# Series counts
# ----------------------------------------------------------------------------------------------

def longest(tree):
    """Devices on the longest series path across the tree."""
    if isinstance(tree, Device):
        return 1
    lengths = [longest(child) for child in tree.children]
    return sum(lengths) if isinstance(tree, Series) else max(lengths)


def paths(tree):
    """Every series path across the tree, as lists of devices from the top node down."""
    if isinstance(tree, Device):
        return [[tree]]
    if isinstance(tree, Parallel):
        return [path for child in tree.children for path in paths(child)]
    found = [[]]
    for child in tree.children:
        found = [head + tail for head in found for tail in paths(child)]
    return found


def path_counts(tree, outside=0, result=None):
    """Per device, the devices on the longest series path from output to rail through it."""
    result = {} if result is None else result
    if isinstance(tree, Device):
        result[tree.name] = outside + 1
        return result
    if isinstance(tree, Series):
        lengths = [longest(child) for child in tree.children]
        total = sum(lengths)
        for child, length in zip(tree.children, lengths):
            path_counts(child, outside + total - length, result)
    else:
        for child in tree.children:
            path_counts(child, outside, result)
    return result


# ----------------------------------------------------------------------------------------------
# Diffusion graphs
# ----------------------------------------------------------------------------------------------

@dataclass
class Network:
    kind: str
    tree: object
    output: str
    rail: str
    edges: dict = field(default_factory=dict)
    gates: dict = field(default_factory=dict)

    def graph(self):
        graph = nx.MultiGraph()
        for name, (drain, source) in self.edges.items():
            graph.add_edge(drain, source, key=name)
        return graph

    def output_devices(self):
        return sorted(name for name, ends in self.edges.items() if self.output in ends)


def _connect(tree, top, bottom, edges, nets):
    if isinstance(tree, Device):
        edges[tree.name] = (top, bottom)
        nets[2][tree.name] = tree.gate
    elif isinstance(tree, Parallel):
        for child in tree.children:
            _connect(child, top, bottom, edges, nets)
    else:
        upper = top
        for position, child in enumerate(tree.children):
            if position == len(tree.children) - 1:
                lower = bottom
            else:
                nets[0] += 1
                lower = f"{nets[1]}{nets[0]}"
            _connect(child, upper, lower, edges, nets)
            upper = lower


def build_network(kind, tree, output, rail):
    network = Network(kind, tree, output, rail)
    _connect(tree, output, rail, network.edges, [0, "n" if kind == "nmos" else "p", network.gates])
    return network


def networks(function, output="Y"):
    """Ordered, named PDN and PUN of one stage whose pull-down function is given."""
    pdn = order_branches(name_devices(pull_down(function), "MN"))
    pun = order_branches(name_devices(pull_up(function), "MP"))
    return build_network("nmos", pdn, output, "VSS"), build_network("pmos", pun, output, "VDD")


def conducts(network, values):
    """True when the network joins its output to its rail for these gate values."""
    on_level = network.kind == "nmos"
    graph = nx.Graph()
    graph.add_nodes_from([network.output, network.rail])
    for name, (drain, source) in network.edges.items():
        if bool(values[network.gates[name]]) == on_level:
            graph.add_edge(drain, source)
    return nx.has_path(graph, network.output, network.rail)
