# ----------------------------------------------------------------------------------------------
# test_route.py: pad row, strip buses and spacing of the Metal1 router
# ----------------------------------------------------------------------------------------------

import functools

import pytest

from zupitch import cells, logic, route, sizing, stick, template
from zupitch.errors import InputError


@functools.cache
def _frame():
    rules = template.load_rules()
    return route.Frame(rules, template.rows(rules))


def _box(x1, y1, x2, y2, net="a", layer="metal1"):
    return route.Box(layer, x1, y1, x2, y2, net)


# ----------------------------------------------------------------------------------------------
# Spacing self-check
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("gap, errors", [(0.18, 0), (0.175, 1)])
@pytest.mark.parametrize("order", ["left first", "right first"])
def test_spacing_at_the_rule(gap, errors, order):
    boxes = [_box(1.0, 1.0, 1.2, 1.5, "a"), _box(1.2 + gap, 1.0, 1.6, 1.5, "b")]
    if order == "right first":
        boxes.reverse()
    assert len(route.spacing_errors(boxes, "metal1", 0.18, 3.0, 0.09)) == errors


@pytest.mark.parametrize("step, errors", [(0.13, 0), (0.12, 1)])
def test_spacing_across_a_corner(step, errors):
    boxes = [_box(1.0, 1.0, 1.2, 1.2, "a"), _box(1.2 + step, 1.2 + step, 1.6, 1.6, "b")]
    assert len(route.spacing_errors(boxes, "metal1", 0.18, 3.0, 0.09)) == errors


@pytest.mark.parametrize("nets, errors", [(("a", "a"), 0), (("a", "b"), 1)])
def test_touching_boxes_short_only_across_nets(nets, errors):
    boxes = [_box(1.0, 1.0, 1.2, 1.5, nets[0]), _box(1.2, 1.0, 1.6, 1.5, nets[1])]
    assert len(route.spacing_errors(boxes, "metal1", 0.18, 3.0, 0.09)) == errors


@pytest.mark.parametrize("left, errors", [(0.09, 0), (0.085, 1)])
def test_metal_kept_from_the_cell_side(left, errors):
    boxes = [_box(left, 1.0, 0.4, 1.5)]
    assert len(route.spacing_errors(boxes, "metal1", 0.18, 3.0, 0.09)) == errors
    boxes = [_box(3.0 - 0.4, 1.0, 3.0 - left, 1.5)]
    assert len(route.spacing_errors(boxes, "metal1", 0.18, 3.0, 0.09)) == errors


def test_rails_run_to_the_cell_side():
    boxes = [_box(0.0, -0.22, 3.0, 0.22, "VSS")]
    assert route.spacing_errors(boxes, "metal1", 0.18, 3.0, 0.09, rails=("VSS",)) == []


# ----------------------------------------------------------------------------------------------
# Pad row
# ----------------------------------------------------------------------------------------------

def _cols(gate_x, width):
    return route.Columns(round(width / 0.48), width, gate_x, [], [])


def _groups(count):
    return [{"first": index, "count": 1, "pad": {"gate": index}} for index in range(count)]


def test_pads_stay_on_their_gates():
    frame = _frame()
    cols = _cols([0.6, 1.11, 1.62], 2.4)
    pads, bars = route.place_pads(frame, cols, _groups(3), set(), [1.0])
    assert pads == [0.6, 1.11, 1.62] and bars == []


def _four(pitch):
    """Four gates at contacted pitch, the middle gap `pitch` wide from gate to gate."""
    return _cols([0.6, 1.11, 1.11 + pitch, 1.62 + pitch], 2.88 + 0.48)


@pytest.mark.parametrize("pitch, fits", [(0.51, False), (0.68, False), (0.69, True)])
def test_crossing_needs_the_widened_gap(pitch, fits):
    frame = _frame()
    placed = route.place_pads(frame, _four(pitch), _groups(4), {2}, [1.11 + pitch / 2])
    assert (placed is not None) == fits
    if fits:
        pads, (bar,) = placed
        assert pads[1] + frame.bar_pitch - 1e-6 <= bar <= pads[2] - frame.bar_pitch + 1e-6


def test_crossing_at_the_cell_end():
    frame = _frame()
    cols = _cols([0.565], 1.44)
    pads, (bar,) = route.place_pads(frame, cols, _groups(1), {0}, [0.31])
    assert bar + frame.bar_pitch <= pads[0] + 1e-6
    assert bar - frame.bar_width / 2 >= frame.edge_metal - 1e-6


# ----------------------------------------------------------------------------------------------
# Strip buses
# ----------------------------------------------------------------------------------------------

def _slots(nets, width=0.74):
    return [route.Slot(index, 0, 0.3 + 0.51 * index, net, (0, 0), [width]) for index, net in enumerate(nets)]


@pytest.mark.parametrize("nets, levels", [
    (["n1", "VSS", "n1", "Y", "n1"], [("n1", "inner"), ("n1", "outer")]),
    (["n1", "Y", "n1", "VSS", "n1"], [("n1", "outer"), ("n1", "inner")]),
])
def test_bus_passes_a_rail_inside_and_the_output_outside(nets, levels):
    plans = list(route.strip_plans(_slots(nets), "Y", "VSS", []))
    assert len(plans) == 1
    spans = plans[0]["spans"]
    found = sorted([(net, "inner", low) for net, low, _ in spans["inner"]]
                   + [(net, "outer", low) for net, low, _ in spans["outer"]], key=lambda item: item[2])
    assert [(net, level) for net, level, _ in found] == levels


def test_bus_over_rail_and_output_at_once_has_no_plan():
    slots = _slots(["n1", "VSS", "Y", "n1"])
    assert list(route.strip_plans(slots, "Y", "VSS", [])) == []


def test_crossing_inside_an_inner_bus_has_no_plan():
    slots = _slots(["n1", "VSS", "n1", "Y"])
    assert list(route.strip_plans(slots, "Y", "VSS", [slots[1].x])) == []


@pytest.mark.parametrize("width, found", [(0.74, True), (0.385, False)])
def test_narrow_fingers_under_buses_on_both_levels(width, found):
    frame = _frame()
    levels = route.Levels(frame)
    slots = _slots(["n1", "Y", "n1", "VSS", "n1"], width)
    (plan,) = route.strip_plans(slots, "Y", "VSS", [])
    assert (route._offset(frame, levels, "nmos", slots, plan) is not None) == found


def test_narrow_fingers_with_the_inner_bus_out_of_the_strip():
    frame = _frame()
    levels = route.Levels(frame, lift_nmos=frame.wire)
    slots = _slots(["n1", "Y", "n1", "VSS", "n1"], 0.385)
    (plan,) = route.strip_plans(slots, "Y", "VSS", [])
    assert route._offset(frame, levels, "nmos", slots, plan) is not None


# ----------------------------------------------------------------------------------------------
# Whole gates
# ----------------------------------------------------------------------------------------------

def _stage(gate, rstar):
    function, _, _ = logic.core(cells.GATES[gate])
    return sizing.size_stage(function, "Y", rstar=rstar, table=cells.calibration("tt"))


def test_no_route_is_refused(monkeypatch):
    monkeypatch.setattr(route, "route", lambda plan, rules, rows: None)
    with pytest.raises(InputError, match="no gate order of .* routes on Metal1"):
        stick.build("aoi22", _stage("aoi22", 10e3))


@pytest.mark.parametrize("gate, sites", [("inv", 3), ("nand2", 4), ("nor2", 4), ("aoi21", 5),
                                          ("oai21", 5), ("aoi22", 6), ("oai22", 6)])
def test_unfolded_gate_at_the_kit_width(gate, sites):
    plan = stick.build(gate, _stage(gate, 20e3))
    assert plan["fold"] == 1
    assert plan["sites"] == sites


@pytest.mark.parametrize("gate, rstar, sites", [("inv", 3e3, 4), ("nand2", 4e3, 6), ("nor2", 6e3, 6),
                                                 ("aoi21", 6e3, 8)])
def test_folded_gate_at_the_kit_x2_width(gate, rstar, sites):
    plan = stick.build(gate, _stage(gate, rstar))
    assert plan["fold"] == 2
    assert plan["sites"] <= sites
