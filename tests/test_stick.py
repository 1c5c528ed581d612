# ----------------------------------------------------------------------------------------------
# test_stick.py: columns, pads, trunks and fingers of gate sticks
# ----------------------------------------------------------------------------------------------

import functools
from collections import Counter

import pytest

from zupitch import cells, logic, sizing, stick, template
from zupitch.errors import InputError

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
# Metal2 trunks
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("strip", ["nmos", "pmos"])
@pytest.mark.parametrize("gate, rstar", CASES, ids=IDS)
def test_shared_nets_have_trunks(gate, rstar, strip):
    plan = _stick(gate, rstar)
    regions = _regions(plan, strip)
    counts = Counter(region["net"] for _, _, region in regions)
    trunks = {trunk["net"]: trunk for trunk in plan["trunks"] if trunk["strip"] == strip}

    for net, count in counts.items():
        contacted = [[gap, side] for gap, side, region in regions
                     if region["net"] == net and region["contact"]]
        if net == RAIL[strip] or count < 2 or not contacted:
            continue
        assert net in trunks, f"{gate} at {rstar}: {strip} net {net} in {count} regions, no trunk"
        assert trunks[net]["slots"] == contacted


@pytest.mark.parametrize("gate, rstar", CASES, ids=IDS)
def test_output_trunk_in_both_strips(gate, rstar):
    plan = _stick(gate, rstar)
    outputs = [trunk for trunk in plan["trunks"] if trunk["net"] == plan["output"]]
    assert sorted(trunk["strip"] for trunk in outputs) == ["nmos", "pmos"]
    for trunk in outputs:
        assert trunk["track"] == 0
        assert trunk["link_gap"] == plan["link"]["gap"]


@pytest.mark.parametrize("gate, rstar", CASES, ids=IDS)
def test_trunks_on_one_track_do_not_overlap(gate, rstar):
    plan = _stick(gate, rstar)
    tracks = {"nmos": plan["rows"]["nmos_tracks"], "pmos": plan["rows"]["pmos_tracks"]}
    spans = {}
    for trunk in plan["trunks"]:
        assert trunk["y"] == tracks[trunk["strip"]][trunk["track"]]
        slots = [tuple(slot) for slot in trunk["slots"]]
        spans.setdefault((trunk["strip"], trunk["track"]), []).append(
            (min(slots), max(slots), trunk["net"]))

    for (strip, track), members in spans.items():
        members.sort()
        for left, right in zip(members, members[1:]):
            assert left[1] < right[0], f"{gate} at {rstar}, {strip} track {track}: {left}, {right}"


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


# ----------------------------------------------------------------------------------------------
# Track limit
# ----------------------------------------------------------------------------------------------

def _plan(nets, rail):
    """Strip plan of one region per gap, contact flags as the stick builder sets them."""
    return stick._regions([[net] for net in nets], "Y", rail)


def _interleaved(count, rail):
    """Output, then `count` internal nets twice over, so every internal net overlaps the others."""
    inner = [f"x{index}" for index in range(count)]
    return _plan([rail, "Y"] + inner + [rail] + inner, rail)


@pytest.mark.parametrize("strip", ["nmos", "pmos"])
def test_plan_filling_every_track_passes(strip):
    tracks = getattr(template.rows(_rules()), f"{strip}_tracks")
    plan = _interleaved(len(tracks) - 1, RAIL[strip])
    trunks = stick._assign_tracks(plan, strip, "Y", RAIL[strip], tracks, 0)

    assert sorted(trunk["track"] for trunk in trunks) == list(range(len(tracks)))
    assert [trunk["track"] for trunk in trunks if trunk["net"] == "Y"] == [0]


@pytest.mark.parametrize("strip", ["nmos", "pmos"])
def test_plan_one_track_over_raises(strip):
    tracks = getattr(template.rows(_rules()), f"{strip}_tracks")
    plan = _interleaved(len(tracks), RAIL[strip])
    message = f"{strip} strip needs more than {len(tracks)} Metal2 tracks"
    with pytest.raises(InputError, match=message):
        stick._assign_tracks(plan, strip, "Y", RAIL[strip], tracks, 0)


def test_nets_in_turn_share_a_track():
    tracks = template.rows(_rules()).nmos_tracks
    plan = _plan(["Y", "a", "VSS", "a", "b", "VSS", "b", "c", "c"], "VSS")
    trunks = stick._assign_tracks(plan, "nmos", "Y", "VSS", tracks, 0)
    assert {trunk["net"]: trunk["track"] for trunk in trunks} == {"Y": 0, "a": 1, "b": 1, "c": 1}


# ----------------------------------------------------------------------------------------------
# Output link
# ----------------------------------------------------------------------------------------------

def _groups(*pads):
    return [{"pad": pad} for pad in pads]


def _outputs_at(gaps, gate_count):
    """Both strips with the output in the given gaps and internal nets elsewhere."""
    plan = [[{"net": "Y" if gap in gaps else "n1"}] for gap in range(gate_count + 1)]
    return {"nmos": plan, "pmos": plan}


@pytest.mark.parametrize("order", ["left first", "right first"])
@pytest.mark.parametrize("output_gap", [1, 3])
def test_link_between_pads(order, output_gap):
    # Pads on gates 0 and 3 leave gap 2 the only gap two half-pitches clear
    pads = [{"gate": 0}, {"gate": 3}]
    if order == "right first":
        pads.reverse()
    plans = _outputs_at({output_gap}, 4)
    assert stick._link_gap(plans, _groups(*pads), 4, "Y") == 2


@pytest.mark.parametrize("pad, output_gaps, link", [
    ({"gate": 0},   {2},      2),
    ({"gate": 3},   {2},      2),
    ({"gate": 0},   {0},      2),
    ({"gate": 3},   {4},      2),
    ({"gap": 1},    {1, 2},   2),
    ({"gap": 3},    {2, 3},   2),
])
def test_link_nearest_output_once_clear(pad, output_gaps, link):
    # Clearance is capped at two half-pitches. Beyond that the gap nearest the outputs wins.
    plans = _outputs_at(output_gaps, 4)
    assert stick._link_gap(plans, _groups(pad), 4, "Y") == link


@pytest.mark.parametrize("gate, rstar", CASES, ids=IDS)
def test_built_link_has_best_clearance(gate, rstar):
    plan = _stick(gate, rstar)
    pads = stick._pad_positions(plan["groups"])

    def clearance(gap):
        return min(min(abs(2 * gap - pad) for pad in pads), 2)

    best = max(clearance(gap) for gap in range(len(plan["gates"]) + 1))
    assert clearance(plan["link"]["gap"]) == best
