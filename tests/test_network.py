# ----------------------------------------------------------------------------------------------
# test_network.py: pull-down and pull-up trees, branch order and series counts
# ----------------------------------------------------------------------------------------------

import pytest

from zupitch import cells, logic, network
from zupitch.network import Device, Series

COURSE_EXAMPLE = "!(A*B*C+D*(E+F))"


def _shape(tree):
    """Nested tuples of ("series" | "parallel", ...) with gate names as leaves."""
    if isinstance(tree, Device):
        return tree.gate
    kind = "series" if isinstance(tree, Series) else "parallel"
    return (kind,) + tuple(_shape(child) for child in tree.children)


def _function(text):
    return logic.core(text)[0]


def _networks(text):
    return network.networks(_function(text))


# ----------------------------------------------------------------------------------------------
# Trees of the course example
# ----------------------------------------------------------------------------------------------

# The dual of S = ABC + D(E+F), from "Elementary CMOS gates", section "Example of application"

def test_course_example_pull_down():
    expected = ("parallel", ("series", "A", "B", "C"), ("series", "D", ("parallel", "E", "F")))
    assert _shape(network.pull_down(_function(COURSE_EXAMPLE))) == expected


def test_course_example_pull_up_is_the_dual():
    expected = ("series", ("parallel", "A", "B", "C"), ("parallel", "D", ("series", "E", "F")))
    assert _shape(network.pull_up(_function(COURSE_EXAMPLE))) == expected


def test_course_example_pull_up_is_not_the_mirror():
    function = _function(COURSE_EXAMPLE)
    assert _shape(network.pull_up(function)) != _shape(network.pull_down(function))


def test_nand2_edges():
    pdn, pun = _networks("!(A*B)")
    assert pdn.edges == {"MN_A": ("Y", "n1"), "MN_B": ("n1", "VSS")}
    assert pun.edges == {"MP_A": ("Y", "VDD"), "MP_B": ("Y", "VDD")}
    assert pdn.gates == {"MN_A": "A", "MN_B": "B"}


def test_repeated_input_gets_numbered_devices():
    pdn, pun = _networks("!(A*B+A*C)")
    assert sorted(pdn.edges) == ["MN_A_1", "MN_A_2", "MN_B", "MN_C"]
    assert sorted(pun.edges) == ["MP_A_1", "MP_A_2", "MP_B", "MP_C"]


# ----------------------------------------------------------------------------------------------
# Complementarity
# ----------------------------------------------------------------------------------------------

GATES = dict(cells.GATES)
GATES.update({
    "example_resistance": "!(A*B+C)",
    "example_ratio":      "!(D+A*(B+C))",
    "course_example":     COURSE_EXAMPLE,
    "two_level_groups":   "!((A*B+C*D)*(E+F+G))",
})


@pytest.mark.parametrize("text", GATES.values(), ids=GATES.keys())
def test_complementarity(text):
    function, stages, names = logic.core(text)
    assert stages == 1, text
    pdn, pun = network.networks(function)
    tree = logic.parse(text)
    for vector in logic.vectors(names):
        value = logic.evaluate(tree, vector)
        on_n, on_p = network.conducts(pdn, vector), network.conducts(pun, vector)
        inputs = " ".join(f"{name}={int(level)}" for name, level in vector.items())
        assert (on_n, on_p) == (not value, value), \
            f"{text} at {inputs}: output {int(value)}, pdn conducts {on_n}, pun conducts {on_p}"


# ----------------------------------------------------------------------------------------------
# Branch order
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("text, kind, on_output", [
    ("!(A*B+C)",                 "pmos", ["MP_C"]),
    ("!(C+A*B)",                 "pmos", ["MP_C"]),
    ("!((A+B)*C)",               "nmos", ["MN_C"]),
    ("!(C*(A+B))",               "nmos", ["MN_C"]),
    ("!((A*B+C*D)*(E+F+G))",     "nmos", ["MN_A", "MN_C"]),
    ("!((E+F+G)*(A*B+C*D))",     "nmos", ["MN_A", "MN_C"]),
])
def test_fewest_top_drains_next_to_output(text, kind, on_output):
    pdn, pun = _networks(text)
    assert (pdn if kind == "nmos" else pun).output_devices() == on_output


@pytest.mark.parametrize("text", ["!((A+B)*(C*D+E))", "!((C*D+E)*(A+B))"])
def test_device_count_breaks_a_drain_tie(text):
    pdn, _ = _networks(text)
    assert pdn.output_devices() == ["MN_A", "MN_B"]


@pytest.mark.parametrize("text, drains", [
    ("!A",                       1),
    ("!(A*B*C)",                 1),
    ("!(A+B+C)",                 3),
    ("!(A*B+C*D)",               2),
    ("!((A+B)*C)",               2),
])
def test_top_drains(text, drains):
    assert network.top_drains(network.pull_down(_function(text))) == drains


# ----------------------------------------------------------------------------------------------
# Series counts
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("text, nmos, pmos", [
    # Longer branch on either side
    ("!(A*B*C+D)",   {"MN_A": 3, "MN_B": 3, "MN_C": 3, "MN_D": 1}, {"MP_A": 2, "MP_B": 2, "MP_C": 2, "MP_D": 2}),
    ("!(D+A*B*C)",   {"MN_A": 3, "MN_B": 3, "MN_C": 3, "MN_D": 1}, {"MP_A": 2, "MP_B": 2, "MP_C": 2, "MP_D": 2}),
    # Through a series group, either order
    ("!((A+B*C)*D)", {"MN_A": 2, "MN_B": 3, "MN_C": 3, "MN_D": 3}, {"MP_A": 2, "MP_B": 2, "MP_C": 2, "MP_D": 1}),
    ("!(D*(A+B*C))", {"MN_A": 2, "MN_B": 3, "MN_C": 3, "MN_D": 3}, {"MP_A": 2, "MP_B": 2, "MP_C": 2, "MP_D": 1}),
])
def test_path_counts(text, nmos, pmos):
    pdn, pun = _networks(text)
    assert network.longest(pdn.tree) == max(nmos.values())
    assert network.path_counts(pdn.tree) == nmos
    assert network.longest(pun.tree) == max(pmos.values())
    assert network.path_counts(pun.tree) == pmos


def test_path_counts_of_the_ratio_example():
    _, pun = _networks("!(D+A*(B+C))")
    assert network.path_counts(pun.tree) == {"MP_D": 3, "MP_A": 2, "MP_B": 3, "MP_C": 3}
