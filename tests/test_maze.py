# ----------------------------------------------------------------------------------------------
# test_maze.py: grid router on poly and Metal1
# ----------------------------------------------------------------------------------------------

import pytest

from zupitch import maze, template
from zupitch.route import Box, _distance

WIDTH = 2.88
RULES = maze.Rules.from_kit(template.load_rules())


def grid(xs=(), ys=()):
    return maze.Grid(WIDTH, 0.0, 3.78, xs=xs, ys=ys)


def stub(net, x, y1, y2, layer="metal1"):
    half = RULES.wire(layer) / 2
    return Box(layer, round(x - half, 4), y1, round(x + half, 4), y2, net)


# ----------------------------------------------------------------------------------------------
# Rules and grid
# ----------------------------------------------------------------------------------------------

def test_rules_are_the_kits():
    assert (RULES.m1_wire, RULES.m1_space, RULES.poly_wire, RULES.poly_space) == (0.16, 0.18, 0.13, 0.18)
    assert RULES.head == pytest.approx(0.30)
    assert RULES.pad == pytest.approx(0.26)


def test_axis_takes_the_centre_lines_of_fixed_shapes():
    g = grid(xs=[0.675, 0.93])
    assert 0.675 in g.xs and 0.93 in g.xs
    assert 0.68 not in g.xs and 0.92 in g.xs


# ----------------------------------------------------------------------------------------------
# One net
# ----------------------------------------------------------------------------------------------

def test_two_stubs_joined_on_metal1():
    shapes = [stub("A", 0.60, 0.5, 0.76), stub("A", 2.00, 3.0, 3.26)]
    wires = maze.route_net(grid(xs=[0.60, 2.00]), RULES, shapes, "A", [[shapes[0]], [shapes[1]]])
    assert wires
    assert {wire.net for wire in wires} == {"A"}
    assert {wire.layer for wire in wires} == {"metal1"}


def test_route_keeps_the_spacing_to_another_net():
    a1, a2 = stub("A", 0.60, 1.0, 1.26), stub("A", 2.00, 1.0, 1.26)
    wall = Box("metal1", 1.20, 0.30, 1.36, 3.00, "B")
    wires = maze.route_net(grid(xs=[0.60, 2.00]), RULES, [a1, a2, wall], "A", [[a1], [a2]])
    assert wires
    assert min(_distance(wire, wall) for wire in wires if wire.layer == "metal1") >= RULES.m1_space - 1e-6


def test_a_wall_across_the_cell_leaves_no_route():
    a1, a2 = stub("A", 0.60, 1.0, 1.26), stub("A", 2.00, 1.0, 1.26)
    wall = Box("metal1", 1.20, -0.30, 1.36, 4.10, "B")
    poly = Box("activ", 1.00, -0.30, 1.60, 4.10, "")
    assert maze.route_net(grid(xs=[0.60, 2.00]), RULES, [a1, a2, wall, poly], "A", [[a1], [a2]]) is None


def test_a_wall_of_metal1_is_crossed_on_poly():
    a1, a2 = stub("A", 0.60, 1.6, 1.86), stub("A", 2.00, 1.6, 1.86)
    wall = Box("metal1", 1.20, -0.30, 1.36, 4.10, "B")
    wires = maze.route_net(grid(xs=[0.60, 2.00]), RULES, [a1, a2, wall], "A", [[a1], [a2]])
    assert wires
    assert any(wire.layer == "cont" for wire in wires)
    assert any(wire.layer == "gatpoly" for wire in wires)


def test_poly_keeps_off_activ():
    a1, a2 = stub("A", 0.60, 1.6, 1.86), stub("A", 2.00, 1.6, 1.86)
    wall = Box("metal1", 1.20, -0.30, 1.36, 4.10, "B")
    activ = Box("activ", 1.00, -0.30, 1.60, 4.10, "")
    assert maze.route_net(grid(xs=[0.60, 2.00]), RULES, [a1, a2, wall, activ], "A", [[a1], [a2]]) is None


# ----------------------------------------------------------------------------------------------
# Search pieces
# ----------------------------------------------------------------------------------------------

def test_reachable_in_both_orders():
    g = grid()
    free = maze.masks(g, RULES, [], "A")
    a, b = ("metal1", 10, 10), ("metal1", 100, 150)
    assert maze.reachable(g, free, {a}, {b})
    assert maze.reachable(g, free, {b}, {a})


def test_unreachable_behind_a_wall_in_both_orders():
    g = grid()
    shapes = [Box("metal1", 1.20, -0.30, 1.36, 4.10, "B"), Box("activ", 1.00, -0.30, 1.60, 4.10, "")]
    free = maze.masks(g, RULES, shapes, "A")
    a, b = ("metal1", 10, 10), ("metal1", 120, 150)
    assert not maze.reachable(g, free, {a}, {b})
    assert not maze.reachable(g, free, {b}, {a})


def test_a_stub_is_met_square_on():
    g = grid(xs=[0.93])
    points = maze._own_points(g, RULES, [stub("A", 0.93, 3.02, 3.28)], "A", "metal1",
                              maze.masks(g, RULES, [], "A").wire["metal1"])
    centre = list(g.xs).index(0.93)
    assert all("v" in ways for (_, i, _), ways in points.items() if i == centre)
    assert not any("v" in ways for (_, i, _), ways in points.items() if i != centre)


def test_connect_with_no_target_is_none():
    g = grid()
    free = maze.masks(g, RULES, [], "A")
    assert maze.connect(g, free, {("metal1", 10, 10): {"h", "v"}}, {}) is None


# ----------------------------------------------------------------------------------------------
# Notches
# ----------------------------------------------------------------------------------------------

def test_notch_just_under_the_spacing_is_filled():
    a = Box("metal1", 0.5, 1.0, 0.66, 2.0, "A")
    b = Box("metal1", 0.83, 1.0, 0.99, 2.0, "A")
    fillers = maze.notch_fillers(RULES, [a, b], "A")
    assert len(fillers) == 1
    assert (fillers[0].x1, fillers[0].x2) == (0.66, 0.83)


def test_gap_at_the_spacing_is_left():
    a = Box("metal1", 0.5, 1.0, 0.66, 2.0, "A")
    b = Box("metal1", 0.84, 1.0, 1.0, 2.0, "A")
    assert maze.notch_fillers(RULES, [a, b], "A") == []


def test_filler_too_close_to_another_net_fails():
    a = Box("metal1", 0.5, 1.0, 0.66, 2.0, "A")
    b = Box("metal1", 0.83, 1.0, 0.99, 2.0, "A")
    c = Box("metal1", 0.5, 2.1, 0.99, 2.3, "C")
    assert maze.notch_fillers(RULES, [a, b, c], "A") is None
