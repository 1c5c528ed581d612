# ----------------------------------------------------------------------------------------------
# test_stick.py: columns, pads, Metal1 nets and fingers of gate sticks
# ----------------------------------------------------------------------------------------------

import functools
from collections import Counter

import pytest

from zupitch import cells, logic, sizing, stick, template

RSTARS = {"6k": 6e3, "20k": 20e3}
RAIL   = {"nmos": "VSS", "pmos": "VDD"}
CASES  = [(gate, rstar) for rstar in RSTARS for gate in cells.GATES]
IDS    = [f"{gate}-{rstar}" for gate, rstar in CASES]


@functools.cache
def _rules():
    return template.load_rules()


@functools.cache
def _stage(gate, rstar):
    function, _, _ = logic.core(cells.GATES[gate])
    return sizing.size_stage(function, "Y", rstar=RSTARS[rstar], table=cells.calibration("tt"))


@functools.cache
def _stick(gate, rstar):
    return stick.build(gate, _stage(gate, rstar), rules=_rules())


def _regions(plan, strip):
    """(gap, side, region) of one strip, left to right."""
    return [(gap, side, region) for gap, column in enumerate(plan["gaps"])
            for side, region in enumerate(column[strip])]


# ----------------------------------------------------------------------------------------------
# Gate columns and pads
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("gate, rstar", CASES, ids=IDS)
def test_every_column_has_its_group(gate, rstar):
    plan = _stick(gate, rstar)
    stage = _stage(gate, rstar)
    assert len(plan["gates"]) == plan["fold"] * len(stage.pdn.edges)

    for column, entry in enumerate(plan["gates"]):
        owners = [index for index, group in enumerate(plan["groups"])
                  if group["first"] <= column < group["first"] + group["count"]]
        assert owners == [entry["group"]], f"{gate} at {rstar}: column {column} in groups {owners}"
        assert plan["groups"][entry["group"]]["input"] == entry["input"]
        assert stage.pdn.gates[entry["nmos"]] == entry["input"]
        assert stage.pun.gates[entry["pmos"]] == entry["input"]


@pytest.mark.parametrize("gate, rstar", CASES, ids=IDS)
def test_every_input_has_one_pad(gate, rstar):
    plan = _stick(gate, rstar)
    inputs = Counter(group["input"] for group in plan["groups"])
    assert inputs == Counter(_stage(gate, rstar).inputs)

    # Pad within its group
    for group in plan["groups"]:
        first, last = group["first"], group["first"] + group["count"] - 1
        assert len(group["pad"]) == 1, group
        if "gate" in group["pad"]:
            assert first <= group["pad"]["gate"] <= last, group
        else:
            assert first < group["pad"]["gap"] <= last, group


# ----------------------------------------------------------------------------------------------
# Metal1 nets
# ----------------------------------------------------------------------------------------------

def _metal1(plan):
    return [shape for shape in plan["shapes"] if shape["layer"] == "metal1"]


def _touch(a, b):
    (ax1, ay1, ax2, ay2), (bx1, by1, bx2, by2) = a["box"], b["box"]
    return ax1 <= bx2 and bx1 <= ax2 and ay1 <= by2 and by1 <= ay2


def _islands(shapes):
    """Touching Metal1 boxes grouped, each group as the set of its nets."""
    parent = list(range(len(shapes)))

    def find(index):
        while parent[index] != index:
            index = parent[index]
        return index

    for i, a in enumerate(shapes):
        for j in range(i + 1, len(shapes)):
            if _touch(a, shapes[j]):
                parent[find(i)] = find(j)
    islands = {}
    for index, shape in enumerate(shapes):
        islands.setdefault(find(index), set()).add(shape["net"])
    return list(islands.values())


@pytest.mark.parametrize("gate, rstar", CASES, ids=IDS)
def test_metal1_islands_hold_one_net_each(gate, rstar):
    islands = _islands(_metal1(_stick(gate, rstar)))
    assert all(len(nets) == 1 for nets in islands), islands


@pytest.mark.parametrize("gate, rstar", CASES, ids=IDS)
def test_every_net_is_one_island(gate, rstar):
    plan = _stick(gate, rstar)
    islands = _islands(_metal1(plan))
    nets = Counter(next(iter(nets)) for nets in islands)
    assert all(count == 1 for count in nets.values()), nets
    assert set(plan["pins"]) <= set(nets)


@pytest.mark.parametrize("gate, rstar", CASES, ids=IDS)
def test_every_contacted_region_reaches_its_net(gate, rstar):
    plan = _stick(gate, rstar)
    contacts = [shape for shape in plan["shapes"] if shape["layer"] == "cont"]
    metal = _metal1(plan)
    for contact in contacts:
        owners = {shape["net"] for shape in metal if _touch(contact, shape)}
        assert len(owners) == 1, (contact, owners)


@pytest.mark.parametrize("gate, rstar", CASES, ids=IDS)
def test_pins_on_metal1_only(gate, rstar):
    plan = _stick(gate, rstar)
    layers = {shape["layer"] for shape in plan["shapes"]}
    assert layers <= {"activ", "gatpoly", "cont", "metal1", "psd", "nwell", "boundary"}
    pins = Counter(shape["net"] for shape in plan["shapes"] if shape["pin"])
    for pin in plan["pins"]:
        assert pins[pin] >= 1, pin
    for group in plan["groups"]:
        assert pins[group["input"]] == 1


# ----------------------------------------------------------------------------------------------
# Finger widths
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("gate, rstar", CASES, ids=IDS)
def test_fingers_cover_sized_width(gate, rstar):
    plan = _stick(gate, rstar)
    rows = template.rows(_rules())
    limit = {"nmos": rows.nmos_finger_max, "pmos": rows.pmos_finger_max}

    for device in plan["devices"]:
        assert device["fingers"] == plan["fold"]
        assert device["finger_um"] * device["fingers"] >= device["w_um"] - 1e-9, device
        assert device["finger_um"] >= sizing.W0_UM, device
        assert device["finger_um"] <= limit[device["kind"]], device

    fingers = {device["name"]: device["finger_um"] for device in plan["devices"]}
    for entry in plan["gates"]:
        assert (entry["wn"], entry["wp"]) == (fingers[entry["nmos"]], fingers[entry["pmos"]])
