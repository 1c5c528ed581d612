# ----------------------------------------------------------------------------------------------
# test_worstpath.py: worst-path bench of a gate
# ----------------------------------------------------------------------------------------------

import json
import math

import pytest

from zupitch import calib, cells, logic, worstpath
from zupitch.errors import InputError, ToolError

VDD   = 1.2
AOI22 = logic.core(cells.GATES["aoi22"])[0]
NAND2 = logic.core(cells.GATES["nand2"])[0]
TAU   = math.log(2) * worstpath.LOAD_FF * 1e-15


def _log(tmp_path, delays, before=0.0, after=VDD, failed=None):
    """An ngspice log of the nand2 deck: (fall, rise) delay of each case."""
    lines = []
    for index, (fall, rise) in enumerate(delays):
        lines += [f"first_c{index}  = {fall:e}", f"second_c{index} = {rise:e}",
                  f"before_c{index} = {before:e}", f"after_c{index} = {after:e}"]
    if failed:
        lines = [line for line in lines if not line.startswith(failed)]
        lines.append(f"{failed}             =  failed")
    log = tmp_path / "worst_path.log"
    log.write_text("\n".join(lines) + "\n")
    return log


# ----------------------------------------------------------------------------------------------
# Input states
# ----------------------------------------------------------------------------------------------

def test_aoi22_cases():
    found = worstpath.cases(AOI22, VDD)
    assert len(found) == 12
    assert {case.pin for case in found} == {"A1", "A2", "B1", "B2"}
    assert all(sum(case.pin == pin for case in found) == 3 for pin in ("A1", "A2", "B1", "B2"))
    assert {(case.first, case.second) for case in found} == {("fall", "rise")}


def test_nand2_side_input_high():
    found = worstpath.cases(NAND2, VDD)
    assert [(case.pin, case.held) for case in found] == [("A", (("B", "1.2"),)), ("B", (("A", "1.2"),))]


def test_too_many_inputs():
    function = logic.core("!(A*B*C*D*E*F*G)")[0]
    with pytest.raises(InputError, match="at most 6"):
        worstpath.cases(function, VDD)


@pytest.mark.parametrize("ohms", [(5e3, 7e3), (7e3, 5e3)])
def test_worst_picks_slowest_in_either_order(ohms):
    found = worstpath.cases(NAND2, VDD)
    paths = [worstpath.Measured(ohm, case) for ohm, case in zip(ohms, found)]
    assert worstpath.worst(paths).ohm == 7e3


def test_worst_of_nothing_fails():
    with pytest.raises(ToolError, match="no path"):
        worstpath.worst([])


@pytest.mark.parametrize("ratio, inside", [
    (0.8999, False),
    (0.9001, True),
    (1.0999, True),
    (1.1001, False),
])
def test_band_edges(ratio, inside):
    assert worstpath.in_band(ratio) is inside


# ----------------------------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------------------------

def test_ports_with_continuation(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* title\n.SUBCKT gate Y A\n+ B VDD VSS\nM1 Y A n1 VSS nmos\n.ends\n")
    assert worstpath.ports(netlist, "gate") == ["Y", "A", "B", "VDD", "VSS"]


def test_ports_of_missing_subckt(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt other Y A VDD VSS\n.ends\n")
    with pytest.raises(InputError, match="no .subckt gate"):
        worstpath.ports(netlist, "gate")


def test_port_missing_from_subckt():
    found = worstpath.cases(NAND2, VDD)
    with pytest.raises(InputError, match="ports B missing"):
        worstpath.render("gate", "tt", VDD, [], ["Y", "A", "VDD", "VSS"], found)


# ----------------------------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------------------------

def test_paths_from_log(tmp_path):
    found = worstpath.cases(NAND2, VDD)
    measured = worstpath.paths(_log(tmp_path, [(400e-12, 600e-12), (500e-12, 300e-12)]), found, VDD)
    assert [path.ohm for path in measured["nmos"]] == pytest.approx([400e-12 / TAU, 500e-12 / TAU])
    assert [path.ohm for path in measured["pmos"]] == pytest.approx([600e-12 / TAU, 300e-12 / TAU])


def test_failed_measure_fails(tmp_path):
    found = worstpath.cases(NAND2, VDD)
    log = _log(tmp_path, [(400e-12, 600e-12), (500e-12, 300e-12)], failed="second_c1")
    with pytest.raises(ToolError, match="second_c1 failed"):
        worstpath.paths(log, found, VDD)


def test_garbled_log_fails(tmp_path):
    found = worstpath.cases(NAND2, VDD)
    log = tmp_path / "worst_path.log"
    log.write_text("first_c0 = 4.0O0e-10\n\x00\x17 segmentation fault\n")
    with pytest.raises(ToolError):
        worstpath.paths(log, found, VDD)


def test_unsettled_output_fails(tmp_path):
    found = worstpath.cases(NAND2, VDD)
    log = _log(tmp_path, [(400e-12, 600e-12), (500e-12, 300e-12)], before=0.02 * VDD)
    with pytest.raises(ToolError, match="not settled"):
        worstpath.paths(log, found, VDD)


# ----------------------------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------------------------

def test_prediction_by_hand(tmp_path):
    stick_path = tmp_path / "gate.stick.json"
    stick_path.write_text(json.dumps({"devices": [
        {"name": "MN_A", "finger_um": 0.30, "fingers": 2},
        {"name": "MN_B", "finger_um": 0.60, "fingers": 1},
        {"name": "MP_A", "finger_um": 0.60, "fingers": 1},
        {"name": "MP_B", "finger_um": 0.40, "fingers": 3},
    ]}))
    table = calib.load("tt")
    predicted = worstpath.predict(stick_path, NAND2, table)

    # Two 0.60 um nMOS in series, one pMOS of each width alone
    assert predicted["nmos"] == pytest.approx(2 * table.unit_ohm("nmos", 2) * 0.30 / 0.60)
    assert predicted["pmos"] == pytest.approx(table.unit_ohm("pmos", 1) * 0.30 / 0.60)


def test_prediction_without_a_device(tmp_path):
    stick_path = tmp_path / "gate.stick.json"
    stick_path.write_text(json.dumps({"devices": [{"name": "MN_A", "finger_um": 0.3, "fingers": 1}]}))
    with pytest.raises(InputError, match="no width for MN_B"):
        worstpath.predict(stick_path, NAND2, calib.load("tt"))


# ----------------------------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------------------------

def test_missing_netlist(tmp_path, capsys):
    code = worstpath.main(["zu_rmux_x1", "--corner", "tt", "--netlist", str(tmp_path / "none.spice")])
    out, err = capsys.readouterr()
    assert code == 2
    assert out == ""
    assert "none.spice: no such file" in err


def test_failing_ngspice(tmp_path, capsys, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'Error: simulation interrupted'\nexit 1\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", str(fake))
    netlist = cells.ROOT / "cells" / "zu_rmux_x1" / "zu_rmux_x1.spice"
    code = worstpath.main(["zu_rmux_x1", "--corner", "tt", "--netlist", str(netlist), "--stick", "none",
                           "--run-dir", str(tmp_path / "run")])
    out, err = capsys.readouterr()
    assert code == 1
    assert out == ""
    assert "ngspice exited with 1" in err and (tmp_path / "run" / "worst_path.log").exists()


# ----------------------------------------------------------------------------------------------
# Sized AOI22 in ngspice
# ----------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def rmux(tmp_path_factory):
    """zu_rmux_x1 built and its schematic simulated at tt."""
    out_dir = tmp_path_factory.mktemp("cells")
    cells.build_cell("zu_rmux_x1", out_dir=out_dir)
    folder = out_dir / "zu_rmux_x1"
    header = calib.model_header("tt", folder / "zu_rmux_x1.spice")
    measured = worstpath.measure("zu_rmux_x1", AOI22, folder / "zu_rmux_x1.spice", header, "tt", VDD,
                                 out_dir / "run")
    predicted = worstpath.predict(folder / "zu_rmux_x1.stick.json", AOI22, calib.load("tt"))
    return measured, predicted


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_sized_aoi22_on_prediction(rmux, kind):
    measured, predicted = rmux
    ratio = measured[kind].ohm / predicted[kind]
    assert worstpath.in_band(ratio), (kind, measured[kind].ohm, predicted[kind])

