# ----------------------------------------------------------------------------------------------
# test_euler.py: gate order search, search limit and strip orientation
# ----------------------------------------------------------------------------------------------

import itertools
import math

import pytest

from zupitch import euler, logic, network


def _networks(text):
    return network.networks(logic.core(text)[0])


# ----------------------------------------------------------------------------------------------
# Order count and search limit
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("text, orders", [
    ("!A",                                        1),
    ("!(A*B+C*D)",                                8),
    ("!(A*B*C+D*(E+F))",                          48),
    ("!((A*B+C*D)*(E+F+G))",                      96),
    ("!(A*B+C*D+E*F+G*H+A*C+B*D+E*G+F*H)",        math.factorial(8) * 2 ** 8),
])
def test_order_count(text, orders):
    pdn, _ = _networks(text)
    assert euler.order_count(pdn.tree) == orders


def test_limit_equal_to_order_count_is_exhaustive():
    pdn, pun = _networks("!(A*B+C*D)")
    orders = euler.order_count(pdn.tree)
    placement = euler.place(pdn, pun, limit=orders, evaluation_limit=0)
    assert (placement.exhaustive, placement.tried, placement.orders) == (True, orders, orders)


def test_limit_one_below_order_count_is_sampled():
    pdn, pun = _networks("!(A*B+C*D)")
    orders = euler.order_count(pdn.tree)
    placement = euler.place(pdn, pun, limit=orders - 1, evaluation_limit=0)
    assert (placement.exhaustive, placement.tried, placement.orders) == (False, orders - 1, orders)


def test_sample_repeats_with_the_same_seed():
    first = euler.place(*_networks("!(A*B*C+D*(E+F))"), limit=5, seed=7, evaluation_limit=0)
    second = euler.place(*_networks("!(A*B*C+D*(E+F))"), limit=5, seed=7, evaluation_limit=0)
    assert first.leaves == second.leaves


# ----------------------------------------------------------------------------------------------
# One strip
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("names, starts", [
    (["MN_A", "MN_B"], ["Y", "n1"]),
    (["MN_B", "MN_A"], ["VSS", "n1"]),
])
def test_strip_turns_devices_to_share_diffusion(names, starts):
    pdn, _ = _networks("!(A*B)")
    strip = euler.strip(pdn, names, "Y")
    assert (strip.breaks, strip.starts) == (0, starts)
    assert [net for net, _ in strip.regions] == [starts[0], "n1", "VSS" if starts[0] == "Y" else "Y"]


@pytest.mark.parametrize("names", [["MP_A", "MP_B"], ["MP_B", "MP_A"]])
def test_strip_shares_one_output_region(names):
    _, pun = _networks("!(A*B)")
    strip = euler.strip(pun, names, "Y")
    assert (strip.breaks, strip.output_regions, strip.starts) == (0, 1, ["VDD", "Y"])


@pytest.mark.parametrize("names", [["MN_A", "MN_C", "MN_B", "MN_D"], ["MN_D", "MN_B", "MN_C", "MN_A"]])
def test_strip_counts_an_unavoidable_break(names):
    pdn, _ = _networks("!(A*B+C*D)")
    assert euler.strip(pdn, names, "Y").breaks == 1


def test_even_fold_starts_and_ends_on_one_net():
    pdn, _ = _networks("!(A*B)")
    strip = euler.strip(pdn, ["MN_A", "MN_B"], "Y", fold=2)
    assert strip.breaks == 0
    assert [net for net, _ in strip.regions] == ["n1", "Y", "n1", "VSS", "n1"]


# ----------------------------------------------------------------------------------------------
# Both strips
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("text", ["!(A*B+C)", "!(C+A*B)", "!((A+B)*C)", "!(C*(A+B))"])
def test_place_finds_the_unbroken_order(text):
    placement = euler.place(*_networks(text))
    assert placement.exhaustive
    assert placement.breaks == 0
    assert placement.nmos.output_regions + placement.pmos.output_regions == 2


def test_pull_up_follows_the_pull_down_order():
    pdn, pun = _networks("!(A*B*C+D*(E+F))")
    placement = euler.place(pdn, pun)
    nmos_gates = [pdn.gates[name] for name in placement.nmos.devices]
    pmos_gates = [pun.gates[name] for name in placement.pmos.devices]
    assert nmos_gates == pmos_gates
    assert sorted(nmos_gates) == ["A", "B", "C", "D", "E", "F"]


# ----------------------------------------------------------------------------------------------
# Fewest breaks against a brute-force count
# ----------------------------------------------------------------------------------------------

def _brute_force_breaks(text):
    """Least breaks over every device order and every series order of both networks."""
    pdn, pun = _networks(text)
    variants = []
    for net in (pdn, pun):
        variants.append([network.build_network(net.kind, tree, net.output, net.rail)
                         for tree in euler.series_orders(net.tree)])
    leaves = sorted(device.leaf for device in network.devices(pdn.tree))
    names_n = {device.leaf: device.name for device in network.devices(pdn.tree)}
    names_p = {device.leaf: device.name for device in network.devices(pun.tree)}
    best = None
    for order in itertools.permutations(leaves):
        breaks = (min(euler.strip(net, [names_n[leaf] for leaf in order], "Y").breaks for net in variants[0])
                  + min(euler.strip(net, [names_p[leaf] for leaf in order], "Y").breaks for net in variants[1]))
        best = breaks if best is None else min(best, breaks)
    return best


@pytest.mark.parametrize("text", [
    "!((A+B)*(C+D)+E*F)",
    "!((A*B+C*D)*(E+F))",
    "!(A*(B+C*(D+E)))",
    "!(A*(B+(C*(D+(E*F)))))",
    "!(A*B+C*D)",
    "!((A+B)*C+D)",
])
def test_fewest_breaks_of_every_order(text):
    placement = euler.place(*_networks(text))
    assert placement.breaks == _brute_force_breaks(text)


def test_series_orders_counted():
    pdn, pun = _networks("!(A*(B+C*(D+E)))")
    assert euler.series_order_count(pdn.tree) == len(list(euler.series_orders(pdn.tree))) == 4


@pytest.mark.parametrize("text", [
    "!(" + "*".join(f"A{index}" for index in range(count)) + ")" for count in (9, 10, 11, 12)
] + ["!(" + "+".join(f"A{index}" for index in range(12)) + ")"])
def test_sampled_search_tries_the_order_as_written(text):
    placement = euler.place(*_networks(text))
    assert not placement.exhaustive
    assert placement.breaks == 0


# ----------------------------------------------------------------------------------------------
# Ranked placements
# ----------------------------------------------------------------------------------------------

def _key(placement):
    return (placement.breaks, len(placement.pdn.output_devices()) + len(placement.pun.output_devices()),
            placement.nmos.output_regions + placement.pmos.output_regions)


@pytest.mark.parametrize("expression", ["!(A1*A2+B1*B2)", "!((A1+A2)*B1)"])
@pytest.mark.parametrize("fold", [1, 2])
def test_candidates_start_with_the_best_and_rise(expression, fold):
    pdn, pun = _networks(expression)
    found = list(euler.candidates(pdn, pun, fold=fold))
    best = euler.place(pdn, pun, fold=fold)
    assert found[0].leaves == best.leaves and found[0].nmos.gaps == best.nmos.gaps
    keys = [_key(placement) for placement in found[1:]]
    assert keys == sorted(keys)
    assert _key(found[0]) <= keys[0]
    shapes = {(euler._shape(p.pdn, p.nmos), euler._shape(p.pun, p.pmos)) for p in found}
    assert len(shapes) == len(found)


@pytest.mark.parametrize("limit, more", [(49152, True), (49151, False)])
def test_candidates_beyond_the_pair_limit_give_the_best_only(limit, more):
    pdn, pun = _networks("!(A1*A2+B1*B2)")
    assert euler.candidate_pairs(pdn, pun) == 49152
    found = list(itertools.islice(euler.candidates(pdn, pun, pairs_limit=limit), 2))
    assert len(found) == (2 if more else 1)
