# ----------------------------------------------------------------------------------------------
# test_stages.py: multi-stage slices from their stage lists
# ----------------------------------------------------------------------------------------------

import json
import tomllib
from pathlib import Path

import pytest

from zupitch import cells, route, scan, stages, template, widths
from zupitch.errors import InputError
from zupitch.route import Box

ROOT   = Path(__file__).resolve().parents[1]
RULES  = template.load_rules()
FRAME  = route.Frame(RULES, template.rows(RULES))
TABLE  = cells.calibration("tt")
LATCH  = tomllib.loads((ROOT / "cells" / "zu_lat_x1" / "recipe.toml").read_text())


def latch_stages(spec=LATCH):
    return stages.stages_of("zu_lat_x1", spec, 10e3, TABLE)


# ----------------------------------------------------------------------------------------------
# Stages from a recipe
# ----------------------------------------------------------------------------------------------

def test_latch_devices_as_the_plan_lists_them():
    found = {t.name: t for stage in latch_stages() for t in stage.transistors}
    assert len(found) == 8
    assert (found["MN_WL"].gate, found["MP_WLB"].gate) == ("WL", "WLB")
    assert found["MN_WLB"].drain == "X" and found["MP_WL"].drain == "X"
    assert found["MN_QN"].source == "VSS" and found["MP_QN"].source == "VDD"
    assert all(t.w_um == 0.30 for name, t in found.items() if name not in ("MN_X", "MP_X"))
    assert found["MP_X"].w_um > found["MN_X"].w_um


def test_clocked_devices_sit_next_to_the_output():
    clocked = latch_stages()[2]
    for segment in clocked.segments:
        ends = (segment.gaps[0]["nmos"], segment.gaps[-1]["nmos"])
        column = segment.columns[0] if ends[0] == ["X"] else segment.columns[-1]
        assert {t.gate for t in column} == {"WL", "WLB"}


@pytest.mark.parametrize("entry, reason", [
    ({"kind": "pass", "from": "D", "to": "X", "nmos": "WL"}, "no pmos"),
    ({"kind": "clocked", "input": "QN", "nmos": "WLB", "pmos": "WL"}, "no output"),
    ({"kind": "buffer", "input": "A", "output": "Y"}, "is not one of"),
    ({"kind": "gate", "function": "A*B", "output": "Y"}, "not one inverting stage"),
    ({"kind": "gate", "function": "", "output": "Y"}, "no function"),
])
def test_bad_stage_is_refused(entry, reason):
    with pytest.raises(InputError, match=reason):
        stages.stages_of("bad", {"stage": [entry]}, 10e3, TABLE)


def test_recipe_without_stages_is_refused():
    with pytest.raises(InputError, match="no \\[\\[stage\\]\\]"):
        stages.stages_of("bad", {"stage": []}, 10e3, TABLE)


def test_ports_put_outputs_first_and_rails_last():
    assert stages.ports(latch_stages(), ["QN"]) == ["QN", "D", "WL", "WLB", "VDD", "VSS"]


def test_an_output_that_no_stage_drives_is_refused():
    with pytest.raises(InputError, match="driven by no stage"):
        stages.ports(latch_stages(), ["Q"])


# ----------------------------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------------------------

def test_latch_placement_shares_every_diffusion():
    first = stages.placements(latch_stages())[0]
    assert first.breaks == 0
    assert len(first.columns) == 4
    gates = [(n.gate, p.gate) for n, p in first.columns]
    index = gates.index(("WL", "WLB"))
    assert gates[index + 1] == ("WLB", "WL") or gates[index - 1] == ("WLB", "WL")


def test_placements_rank_breaks_first_in_either_stage_order():
    spec = {"stage": [
        {"kind": "gate", "function": "!A", "output": "B"},
        {"kind": "gate", "function": "!B", "output": "C"},
    ]}
    for entries in (spec["stage"], spec["stage"][::-1]):
        found = stages.placements(stages.stages_of("chain", {"stage": entries}, 10e3, TABLE))
        assert [p.breaks for p in found] == sorted(p.breaks for p in found)
        assert found[0].breaks == 0


def test_only_shared_and_driven_regions_get_contacts():
    placement = stages.placements(latch_stages())[0]
    gaps = stages.contacted(placement, ["QN", "D", "WL", "WLB"])
    contact = {region["net"]: region["contact"] for gap in gaps for kind in gap.values() for region in kind}
    assert contact["X"] and contact["D"] and contact["QN"] and contact["VSS"] and contact["VDD"]
    assert not contact["n1"] and not contact["p1"]


def test_crossed_columns_join_on_a_poly_jog():
    placement = stages.placements(latch_stages())[0]
    gaps = stages.contacted(placement, ["QN", "D", "WL", "WLB"])
    cols = route.columns(FRAME, gaps, len(placement.columns), {})
    jog = 1.70
    poly = stages._poly(FRAME, placement, cols, jog)
    nets = {}
    for shape in poly:
        nets.setdefault(shape.net, []).append(shape)
    jogs = [s for s in poly if s.y2 - s.y1 < 0.2]
    assert len(jogs) == 1
    climbing = jogs[0].net
    assert all(route._distance(s, jogs[0]) >= RULES["Gat_b"] - 1e-6
               for s in poly if s.net != climbing)
    assert len(stages.terminals(poly, climbing)) == 1
    other = ({"WL", "WLB"} - {climbing}).pop()
    assert len(stages.terminals(poly, other)) == 2


# ----------------------------------------------------------------------------------------------
# Self-check
# ----------------------------------------------------------------------------------------------

def boxes(*items):
    return [Box("metal1", *item) for item in items]


def test_metal1_at_the_spacing_passes():
    assert stages.drawn_errors(FRAME, boxes((0.5, 1, 0.66, 2, "A"), (0.84, 1, 1.0, 2, "B")), 2.88) == []


def test_metal1_just_under_the_spacing_fails():
    errors = stages.drawn_errors(FRAME, boxes((0.5, 1, 0.66, 2, "A"), (0.835, 1, 0.995, 2, "B")), 2.88)
    assert ("metal1", "space") in errors


def test_a_notch_of_one_net_fails():
    errors = stages.drawn_errors(FRAME, boxes((0.5, 1, 0.66, 2, "A"), (0.8, 1, 0.96, 2, "A"),
                                              (0.5, 1.8, 0.96, 2, "A")), 2.88)
    assert ("metal1", "space") in errors


def test_a_narrow_wire_fails():
    assert ("metal1", "width") in stages.drawn_errors(FRAME, boxes((0.5, 1, 0.655, 2, "A")), 2.88)


def test_touching_nets_are_a_short_in_either_order():
    for pair in (("A", "B"), ("B", "A")):
        errors = stages.drawn_errors(FRAME, boxes((0.5, 1, 0.7, 2, pair[0]), (0.7, 1, 0.9, 2, pair[1])), 2.88)
        assert ("metal1", "short A B") in errors


def test_metal1_over_the_cell_side_fails():
    assert ("metal1", "cell side") in stages.drawn_errors(FRAME, boxes((0.05, 1, 0.25, 2, "A")), 2.88)
    assert stages.drawn_errors(FRAME, boxes((0.09, 1, 0.25, 2, "A")), 2.88) == []


# ----------------------------------------------------------------------------------------------
# The bit latch
# ----------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def latch(tmp_path_factory):
    out = tmp_path_factory.mktemp("latch")
    cells.build_cell("zu_lat_x1", out_dir=out)
    return out / "zu_lat_x1"


def test_latch_fits_six_sites(latch):
    plan = json.loads((latch / "zu_lat_x1.stick.json").read_text())
    assert plan["sites"] <= 6 == LATCH["sites"]
    assert plan["breaks"] == 0


def test_latch_is_poly_and_metal1_only(latch):
    assert scan.scan(latch / "zu_lat_x1.gds", scan.layers_above()) == []


def test_latch_pins_are_no_smaller_than_the_kits(latch):
    kit = widths.Kit(template.pdk_root() / widths.KIT_LEF)
    pins = widths.pin_areas(latch / "zu_lat_x1.lef")["zu_lat_x1"]
    assert set(pins) == {"QN", "D", "WL", "WLB"}
    least = kit.smallest_pin(6)
    assert min(pins.values()) >= least, f"{pins} against the kit's {least:.4f} um2"


def test_latch_schematic_is_the_committed_one(latch):
    built = (latch / "zu_lat_x1.spice").read_text()
    assert built == (ROOT / "cells" / "zu_lat_x1" / "zu_lat_x1.spice").read_text()
