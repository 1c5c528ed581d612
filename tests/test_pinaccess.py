# ----------------------------------------------------------------------------------------------
# test_pinaccess.py: router pin access at every track phase
# ----------------------------------------------------------------------------------------------

import os
import re
import shutil
from collections import Counter
from pathlib import Path

import pytest

from zupitch import pinaccess
from zupitch.errors import InputError, ToolError

CASES     = Path(__file__).with_name("cases")
WALLED    = CASES / "pinaccess_walled.lef"
FLOW_HOME = os.environ.get("FLOW_HOME") or "/opt/orfs/flow"
PLATFORM  = pinaccess.platform(FLOW_HOME)
ORIENTS   = ("N", "FS", "FN", "S")


def _placement(*lefs, **options):
    _, cells = pinaccess.cell_lefs(lefs, PLATFORM.kit)
    return pinaccess.place(cells, PLATFORM.kit, PLATFORM.site, PLATFORM.tracks, **options)


def _kit_cell(tmp_path, name):
    """A kit cell's LEF under a name of ours, as if the generator had drawn it."""
    own = name.replace("sg13g2_", "kit_")
    text = (PLATFORM.root / pinaccess.KIT_LEF).read_text()
    block = re.search(rf"^MACRO {name}\n.*?^END {name}\n", text, re.MULTILINE | re.DOTALL).group(0)
    folder = tmp_path / own
    folder.mkdir()
    header = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'
    (folder / f"{own}.lef").write_text(header + block.replace(name, own) + "\nEND LIBRARY\n")
    return folder


def _run(tmp_path, cells, keep):
    """One openroad run on the instances that KEEP selects, then the verdict."""
    lefs, macros = pinaccess.cell_lefs(cells, PLATFORM.kit)
    placement = pinaccess.place(macros, PLATFORM.kit, PLATFORM.site, PLATFORM.tracks)
    placement.instances = [instance for instance in placement.instances if keep(instance)]
    pinaccess.write_def(placement, tmp_path / "pin_access.def")
    log, report_path = pinaccess.run(PLATFORM, lefs, tmp_path / "pin_access.def", tmp_path, timeout=120)
    report = pinaccess.read_report(report_path)
    lines, failures = pinaccess.check(placement, report)
    return lines, failures, pinaccess.log_problems(log, report.missing), report


def _pin(name="u", pin="A", points=3, chosen=1, master="pa_walled", orient="R0"):
    return pinaccess.Pin(name, master, orient, pin, points, chosen)


# ----------------------------------------------------------------------------------------------
# LEF and platform readers
# ----------------------------------------------------------------------------------------------

def test_lef_macro():
    macros, _ = pinaccess.read_lef(WALLED)
    walled = macros["pa_walled"]
    assert (walled.width, walled.height, walled.site) == (1440, 3780, "CoreSite")
    assert walled.symmetry == {"X", "Y"}
    assert walled.pins == {"A": "SIGNAL", "Y": "SIGNAL", "VDD": "POWER", "VSS": "GROUND"}
    assert walled.signals == ["A", "Y"]


def test_kit_site_and_neighbours():
    assert PLATFORM.site == (480, 3780)
    assert all(name in PLATFORM.kit for name in pinaccess.NEIGHBOURS)


def test_lef_without_end_fails(tmp_path):
    lef = tmp_path / "cut.lef"
    lef.write_text(WALLED.read_text().replace("END pa_walled\n", ""))
    with pytest.raises(InputError, match="has no END"):
        pinaccess.read_lef(lef)


def test_platform_tracks_and_layers():
    assert PLATFORM.tracks["Metal2"][:2] == (0, 420)
    assert PLATFORM.tracks["Metal1"][2:] == (0, 480)
    assert PLATFORM.layers == "Metal2-Metal5"


def test_tracks_without_metal2_fail(tmp_path):
    tracks = tmp_path / "make_tracks.tcl"
    tracks.write_text("make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48\n")
    with pytest.raises(InputError, match="no Metal2 tracks"):
        pinaccess.read_tracks(tracks)


def test_config_without_layers_fails(tmp_path):
    config = tmp_path / "config.mk"
    config.write_text("export MIN_ROUTING_LAYER ?= Metal2\n")
    with pytest.raises(InputError, match="MAX_ROUTING_LAYER"):
        pinaccess.read_layers(config)


def test_kit_name_refused(tmp_path):
    lef = tmp_path / "clash.lef"
    lef.write_text(WALLED.read_text().replace("pa_walled", "sg13g2_inv_1"))
    with pytest.raises(InputError, match="also a kit cell"):
        pinaccess.cell_lefs([lef], PLATFORM.kit)


def test_cell_folder_without_lef_fails(tmp_path):
    (tmp_path / "nand2").mkdir()
    with pytest.raises(InputError, match="no LEF"):
        pinaccess.cell_lefs([tmp_path / "nand2"], PLATFORM.kit)


# ----------------------------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------------------------

def test_seven_phases_in_every_orientation():
    placement = _placement(WALLED)
    assert placement.phases == 7
    own = [instance for instance in placement.instances if instance.master == "pa_walled"]
    assert Counter((instance.orient, instance.phase) for instance in own) == {
        (orient, phase): 2 for orient in ORIENTS for phase in range(7)}
    for instance in own:
        assert instance.x % 480 == 0
        assert instance.x // 480 % 7 == instance.phase
    for orient in ORIENTS:
        assert len({instance.x % 420 for instance in own if instance.orient == orient}) == 7


def test_rows_alternate_flips():
    placement = _placement(WALLED)
    assert [(orient, y) for _, y, orient, _ in placement.rows] == [("N", 0), ("FS", 7620)]
    for instance in placement.instances:
        assert instance.orient in (("N", "FN") if instance.y == 0 else ("FS", "S"))


def test_every_row_phase():
    placement = _placement(WALLED, every_row_phase=True)
    assert placement.row_phases == 8
    for flip in ("N", "FS"):
        rows = [y for _, y, orient, _ in placement.rows if orient == flip]
        assert len({y % 480 for y in rows}) == 8


@pytest.mark.parametrize("symmetry, orients", [
    ("X Y", {"N", "FS", "FN", "S"}),
    ("X", {"N", "FS"}),
    ("Y", {"N", "FN"}),
])
def test_orientations_follow_symmetry(tmp_path, symmetry, orients):
    lef = tmp_path / "pa_walled.lef"
    lef.write_text(WALLED.read_text().replace("SYMMETRY X Y ;", f"SYMMETRY {symmetry} ;"))
    placement = _placement(lef)
    assert {instance.orient for instance in placement.instances if instance.master == "pa_walled"} == orients


def test_kit_groups_abut():
    placement = _placement(WALLED)
    by_name = {instance.name: instance for instance in placement.instances}
    for instance in placement.instances:
        if instance.context == "kit" and instance.master == "pa_walled":
            left = by_name[f"{instance.name}_left"]
            right = by_name[f"{instance.name}_right"]
            assert left.x + 1440 == instance.x
            assert instance.x + 1440 == right.x


def test_alone_cells_keep_a_gap():
    placement = _placement(WALLED)
    for row in (0, 1):
        spans = sorted((instance.x, instance.x + placement.masters[instance.master].width)
                       for instance in placement.instances if instance.row == row)
        for (_, end), (start, _) in zip(spans, spans[1:]):
            assert start == end or start - end >= pinaccess.GAP_SITES * 480


def test_every_pin_on_a_net():
    placement = _placement(WALLED)
    signal, supply = pinaccess.nets(placement)
    terms = Counter(term for net in signal for term in net)
    expected = {(instance.name, pin) for instance in placement.instances
                for pin in placement.masters[instance.master].signals}
    assert set(terms) == expected and set(terms.values()) == {1}
    assert min(len(net) for net in signal) >= 2
    assert len(supply["VDD"]) == len(supply["VSS"]) == len(placement.instances)


@pytest.mark.parametrize("old, new, message", [
    ("SIZE 1.44 BY 3.78", "SIZE 1.445 BY 3.78", "whole number"),
    ("SIZE 1.44 BY 3.78", "SIZE 1.44 BY 3.785", "whole number"),
    ("SITE CoreSite ;", "SITE OtherSite ;", "not CoreSite"),
    ("CLASS CORE ;", "CLASS BLOCK ;", "not CORE"),
])
def test_unplaceable_macro_refused(tmp_path, old, new, message):
    lef = tmp_path / "pa_walled.lef"
    lef.write_text(WALLED.read_text().replace(old, new))
    with pytest.raises(InputError, match=message):
        _placement(lef)


# ----------------------------------------------------------------------------------------------
# Report and log
# ----------------------------------------------------------------------------------------------

def test_report_read():
    report = pinaccess.read_report(CASES / "pinaccess_walled.rpt")
    assert report.clean and report.runs == 2 and report.instances == 2
    assert {(pin.pin, pin.points, pin.chosen) for pin in report.pins} == {("A", 0, 0), ("Y", 14, 1)}
    assert [entry[2] for entry in report.missing] == ["A", "A"]


def test_missing_report_fails(tmp_path):
    with pytest.raises(ToolError, match="missing"):
        pinaccess.read_report(tmp_path / "pin_access.rpt")


@pytest.mark.parametrize("old, new, message", [
    ("pin pa_walled_r0_p0_N_alone pa_walled R0 Y 14 1", "pin pa_walled_r0_p0_N_alone Y 14", "unparsed"),
    ("pin pa_walled_r0_p0_N_alone pa_walled R0 Y 14 1", "pin pa_walled_r0_p0_N_alone pa_walled R0 Y -1 1",
     "unparsed"),
    ("end instances 2 pins 4\n", "", "no end line"),
    ("end instances 2 pins 4", "end instances 2 pins 5", "end line says 5"),
    ("runs 2 clean 1\n", "", "no runs line"),
])
def test_garbled_report_fails(tmp_path, old, new, message):
    report = tmp_path / "pin_access.rpt"
    report.write_text((CASES / "pinaccess_walled.rpt").read_text().replace(old, new))
    with pytest.raises(ToolError, match=message):
        pinaccess.read_report(report)


def test_log_with_named_pins_is_clean():
    report = pinaccess.read_report(CASES / "pinaccess_walled.rpt")
    assert pinaccess.log_problems(CASES / "pinaccess_walled_log.txt", report.missing) == []


def test_log_with_unreported_pin_fails():
    problems = pinaccess.log_problems(CASES / "pinaccess_walled_log.txt")
    assert len(problems) == 2 and all("DRT-0073" in line for line in problems)


def test_log_with_lef_warning_fails():
    problems = pinaccess.log_problems(CASES / "pinaccess_lef_warning_log.txt")
    assert len(problems) == 2 and all("ODB-0220" in line for line in problems)


def test_log_without_completion_fails(tmp_path):
    text = (CASES / "pinaccess_lef_warning_log.txt").read_text()
    log = tmp_path / "pin_access.log"
    log.write_text(text[:text.index("[INFO DRT-0166]")])
    assert "no [INFO DRT-0166] Complete pin access" in pinaccess.log_problems(log)


def test_log_with_tcl_error_fails(tmp_path):
    log = tmp_path / "pin_access.log"
    log.write_text((CASES / "pinaccess_walled_log.txt").read_text() + "Error: pin_access.tcl, 30 ORD-0001\n")
    report = pinaccess.read_report(CASES / "pinaccess_walled.rpt")
    assert pinaccess.log_problems(log, report.missing) == ["Error: pin_access.tcl, 30 ORD-0001"]


# ----------------------------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("counts", [(3, 2), (2, 3)])
def test_least_in_either_order(counts):
    pins = [_pin(pin=f"A{index}", points=count) for index, count in enumerate(counts)]
    assert pinaccess.least(pins).points == 2


def test_least_of_nothing_fails():
    with pytest.raises(ToolError, match="no pin"):
        pinaccess.least([])


def _walled_report(points, chosen, clean=True):
    placement = _placement(WALLED)
    placement.instances = placement.instances[:1]
    name = placement.instances[0].name
    pins = [_pin(name, "A", points, chosen), _pin(name, "Y", 5, 1)]
    supplies = [(name, "pa_walled", "VDD", "VDD"), (name, "pa_walled", "VSS", "VSS")]
    return placement, pinaccess.Report([], 1, clean, pins, supplies, 1)


@pytest.mark.parametrize("points, chosen, passes", [
    (1, 1, True),
    (0, 0, False),
    (1, 0, False),
])
def test_one_access_point_is_enough(points, chosen, passes):
    lines, failures = pinaccess.check(*_walled_report(points, chosen))
    assert (failures == []) is passes
    if passes:
        assert "least 1 access points (A N p0" in lines[0]
    else:
        assert "no access for A everywhere" in lines[0]


def test_where_names_orientations_and_phases():
    placed = [instance for instance in _placement(WALLED).instances if instance.master == "pa_walled"]
    chosen = {("N", 4), ("N", 1), ("FS", 1)}
    blocked = [instance for instance in placed if (instance.orient, instance.phase) in chosen]
    assert pinaccess.where(blocked, placed) == "N p1 p4, FS p1"
    kit = [instance for instance in blocked if instance.context == "kit"]
    assert pinaccess.where(kit, placed) == "N p1 p4, FS p1 (beside kit cells only)"
    assert pinaccess.where(placed, placed) == "everywhere"


def test_round_limit_fails():
    _, failures = pinaccess.check(*_walled_report(3, 1, clean=False))
    assert failures == ["pin_access still stopped after 1 runs, the round limit"]


def test_report_without_a_pin_fails():
    placement, report = _walled_report(3, 1)
    report.pins.pop()
    with pytest.raises(ToolError, match="no line for pin .*/Y"):
        pinaccess.check(placement, report)


def test_report_of_another_orientation_fails():
    placement, report = _walled_report(3, 1)
    report.pins[0] = _pin(report.pins[0].instance, orient="MX")
    with pytest.raises(ToolError, match="not as placed"):
        pinaccess.check(placement, report)


# ----------------------------------------------------------------------------------------------
# Tool failures
# ----------------------------------------------------------------------------------------------

def _fake_openroad(tmp_path, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "openroad"
    fake.write_text(f"#!/bin/sh\n{body}\n")
    fake.chmod(0o755)
    return folder


@pytest.mark.parametrize("body, options, message", [
    (None, [], "openroad not found on PATH"),
    ("echo 'pin_access.tcl: pin u/A is on no net'; exit 1", [],
     "openroad exited with 1: pin_access.tcl: pin u/A is on no net"),
    ("kill -SEGV $$", [], "openroad exited with -11"),
    (f"exec {shutil.which('sleep')} 5", ["--timeout", "0.5"], "openroad timed out after 0.5 s"),
    ("exit 0", [], "pin_access.rpt missing"),
], ids=["no openroad", "script failure", "crash", "time-out", "no report"])
def test_tool_failure_is_one_line(tmp_path, monkeypatch, capsys, body, options, message):
    folder = _fake_openroad(tmp_path, body) if body else tmp_path
    monkeypatch.setenv("PATH", str(folder))
    status = pinaccess.main([str(WALLED), "--out", str(tmp_path / "out"), "--flow-home", FLOW_HOME, *options])
    err = capsys.readouterr().err.splitlines()
    assert status == 1
    assert len(err) == 1 and message in err[0]


def test_missing_lef_is_one_line(tmp_path, capsys):
    status = pinaccess.main([str(tmp_path / "nand2"), "--out", str(tmp_path / "out"), "--flow-home", FLOW_HOME])
    err = capsys.readouterr().err.splitlines()
    assert status == 1
    assert len(err) == 1 and "no LEF" in err[0]


def test_missing_platform_is_one_line(tmp_path, capsys):
    status = pinaccess.main([str(WALLED), "--out", str(tmp_path / "out"), "--flow-home", str(tmp_path)])
    err = capsys.readouterr().err.splitlines()
    assert status == 1
    assert len(err) == 1 and "no lef/sg13g2_tech.lef" in err[0]


# ----------------------------------------------------------------------------------------------
# OpenROAD runs
# ----------------------------------------------------------------------------------------------

def test_walled_pin_fails(tmp_path):
    lines, failures, problems, report = _run(
        tmp_path, [WALLED], lambda instance: instance.phase == 0 and instance.context == "alone")
    assert failures == ["pa_walled: 4 of 8 instance pins without access"]
    assert lines == ["pa_walled            4 instances, no access for A everywhere"]
    assert problems == []
    assert {pin.pin for pin in report.pins if pin.points} == {"Y"}


def test_pin_on_no_net_fails(tmp_path):
    lefs, macros = pinaccess.cell_lefs([WALLED], PLATFORM.kit)
    placement = pinaccess.place(macros, PLATFORM.kit, PLATFORM.site, PLATFORM.tracks)
    placement.instances = [instance for instance in placement.instances if instance.context == "alone"][:3]
    def_path = tmp_path / "pin_access.def"
    pinaccess.write_def(placement, def_path)
    name = placement.instances[0].name
    def_path.write_text(def_path.read_text().replace(f"( {name} A )", ""))
    with pytest.raises(ToolError, match=f"pin {name}/A is on no net"):
        pinaccess.run(PLATFORM, lefs, def_path, tmp_path, timeout=120)


def test_kit_cells_as_own_pass(tmp_path):
    cells = [_kit_cell(tmp_path, "sg13g2_a22oi_1"), _kit_cell(tmp_path, "sg13g2_inv_1")]
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    lines, failures, problems, report = _run(run_dir, cells,
                                             lambda instance: re.search("_p[04]_", instance.name))
    assert failures == [] and problems == []
    assert report.runs == 1
    assert all("least" in line for line in lines)
    assert min(pin.points for pin in report.pins) >= 1
