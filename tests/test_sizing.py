# ----------------------------------------------------------------------------------------------
# test_sizing.py: sizing modes, clamping and the worked examples
# ----------------------------------------------------------------------------------------------

import subprocess
import sys
from collections import namedtuple
from types import SimpleNamespace

import pytest

from zupitch import cli, logic, sizing, stick, template
from zupitch.errors import InputError

KIT = ["--rn0", "10k", "--rp0", "20k"]
Row = namedtuple("Row", "kind gate m z w_um clamped")


def _size(capsys, expression, *options):
    code = cli.main(["size", expression, *options])
    out, err = capsys.readouterr()
    assert (code, err) == (0, ""), err
    return out


def _table(out):
    """Device rows of a printed report by device name."""
    rows = {}
    for line in out.splitlines():
        fields = line.split()
        if fields and fields[0].startswith(("MN_", "MP_")):
            name, kind, gate, m, z, w_um = fields[:6]
            rows[name] = Row(kind, gate, int(m), float(z), float(w_um), line.endswith("clamped to W0"))
    return rows


def _line(out, start):
    found = [line for line in out.splitlines() if line.startswith(start)]
    assert len(found) == 1, out
    return found[0]


def _stage(text, **options):
    return sizing.size_stage(logic.core(text)[0], "Y", **options)


# ----------------------------------------------------------------------------------------------
# Worked examples
# ----------------------------------------------------------------------------------------------

def test_resistance_example(capsys):
    out = _size(capsys, "!(A*B+C)", *KIT, "--rstar", "10k")
    rows = _table(out)
    assert {row.z for row in rows.values() if row.kind == "nmos"} == {2.0}
    assert {row.z for row in rows.values() if row.kind == "pmos"} == {4.0}
    drains = _line(out, "output drains: 3 (nmos 2, pmos 1)")
    assert [name for name in drains.split(")")[1].split() if name.startswith("MP_")] == ["MP_C"]


def test_ratio_example(capsys):
    rows = _table(_size(capsys, "!(D+A*(B+C))", "--r", "2.42"))
    pull_up = {row.gate: row.z for row in rows.values() if row.kind == "pmos"}
    assert pull_up == {"D": 7.26, "A": 4.84, "B": 7.26, "C": 7.26}

    # Factors as published with the example
    published = {"D": 7.27, "A": 4.85, "B": 7.27, "C": 7.27}
    for gate, z in pull_up.items():
        assert abs(z - published[gate]) <= 0.02, (gate, z)


# ----------------------------------------------------------------------------------------------
# Design review
# ----------------------------------------------------------------------------------------------

def test_network_m_for_every_device(capsys):
    rows = _table(_size(capsys, "!(A*B+C)", *KIT, "--rstar", "10k"))
    assert (rows["MN_C"].m, rows["MN_C"].z) == (2, 2.0)


def test_each_gives_own_m(capsys):
    rows = _table(_size(capsys, "!(A*B+C)", *KIT, "--rstar", "10k", "--each"))
    assert (rows["MN_C"].m, rows["MN_C"].z) == (1, 1.0)
    assert (rows["MN_A"].m, rows["MN_A"].z) == (2, 2.0)


def test_clamp_just_above_rn0(capsys):
    out = _size(capsys, "!A", *KIT, "--rstar", "10.1k")
    assert _table(out)["MN_A"] == Row("nmos", "A", 1, 1.0, 0.30, True)
    assert _line(out, "worst path:").startswith("worst path: nmos 10.00k,")
    assert _line(out, "worst path:").endswith("(R* 10.10k)")


@pytest.mark.parametrize("expression, rn0, rstar", [
    ("!A",          "10k",    "10k"),
    ("!(A*B*C)",    "10k",    "30k"),
    ("!(A*B*C)",    "10.9k",  "32.7k"),
])
def test_no_clamp_at_z_of_one(capsys, expression, rn0, rstar):
    out = _size(capsys, expression, "--rn0", rn0, "--rp0", "20k", "--rstar", rstar)
    for name, row in _table(out).items():
        if row.kind == "nmos":
            assert (row.z, row.w_um, row.clamped) == (1.0, 0.30, False), \
                f"{expression} at Rn0 {rn0}, R* {rstar}: {name} printed as {row}"


@pytest.fixture(scope="module")
def sampled_report():
    # Run the sampled search once per module, as it takes tens of seconds
    expression = "!(A*B+C*D+E*F+G*H+A*C+B*D+E*G+F*H)"
    command = [sys.executable, "-m", "zupitch.cli", "size", expression, *KIT, "--rstar", "10k"]
    return subprocess.run(command, capture_output=True, text=True, timeout=600)


def test_sampled_search_is_reported(sampled_report):
    assert (sampled_report.returncode, sampled_report.stderr) == (0, "")
    assert "search: sampled (seed 1), 100000 of 10321920 orders" in sampled_report.stdout.splitlines()


@pytest.mark.parametrize("expression", ["!((A*B+C*D)*(E+F+G))", "!((E+F+G)*(A*B+C*D))"])
def test_two_output_drains_from_grouped_pull_down(capsys, expression):
    out = _size(capsys, expression, "--r", "2")
    assert "(nmos 2," in _line(out, "output drains:")


# ----------------------------------------------------------------------------------------------
# Modes
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("text", ["!(A*B*C+D)", "!(D+A*B*C)"])
def test_worst_path_with_longer_branch_either_side(text):
    stage = _stage(text, rn0=10e3, rp0=20e3, rstar=10e3)
    assert {device.m for device in stage.devices if device.kind == "nmos"} == {3}
    assert {device.m for device in stage.devices if device.kind == "pmos"} == {2}
    assert stage.worst_ohm == pytest.approx({"nmos": 10e3, "pmos": 10e3})


@pytest.mark.parametrize("text", ["!(A*B*C+D)", "!(D+A*B*C)"])
def test_ratio_mode_per_device(text):
    z = {device.name: device.z for device in _stage(text, ratio=2.0).devices}
    assert z == {"MN_A": 3.0, "MN_B": 3.0, "MN_C": 3.0, "MN_D": 1.0,
                 "MP_A": 4.0, "MP_B": 4.0, "MP_C": 4.0, "MP_D": 4.0}


def test_ratio_below_one_is_clamped():
    device = {device.name: device for device in _stage("!A", ratio=0.5).devices}["MP_A"]
    assert (device.z, device.w_um, device.clamped) == (1.0, 0.30, True)


def test_positive_function_takes_two_stages():
    report = sizing.size_expression("A*B", ratio=2.0)
    assert [stage.output for stage in report.stages] == ["YB", "Y"]
    assert report.stages[1].inputs == ["YB"]
    assert sorted(device.name for device in report.stages[1].devices) == ["MN_YB", "MP_YB"]


@pytest.mark.parametrize("options, mode", [
    (dict(rn0=10e3, rp0=20e3, rstar=10e3),              "resistance"),
    (dict(rn0=10e3, rp0=20e3, rstar=10e3, each=True),   "resistance, per device"),
    (dict(ratio=2.0),                                   "ratio"),
])
def test_mode_name(options, mode):
    report = sizing.size_expression("!(A*B)", **options)
    assert sizing.format_report(report).splitlines()[1] == f"mode: {mode}"


# ----------------------------------------------------------------------------------------------
# Stack depth
# ----------------------------------------------------------------------------------------------

class _Table:
    """R0(m) rising with depth in the pull-up and falling in the pull-down, as at tt."""

    corner = "tt"
    r0 = {"nmos": {1: 8000.0, 2: 7600.0, 3: 7500.0}, "pmos": {1: 15000.0, 2: 15500.0, 3: 16000.0}}

    def unit_ohm(self, kind, m):
        if m not in self.r0[kind]:
            raise InputError(f"no calibration at stack depth {m}")
        return self.r0[kind][m]


def test_network_sized_with_r0_of_its_depth():
    stage = _stage("!(A*B+C)", rstar=10e3, table=_Table())
    z = {device.name: device.z for device in stage.devices}
    assert z["MN_C"] == pytest.approx(2 * 7600 / 10e3)
    assert z["MP_C"] == pytest.approx(2 * 15500 / 10e3)


def test_predicted_path_takes_r0_of_each_depth():
    # C alone is one deep and A*B two deep, so they take different R0
    stage = _stage("!(A*B+C)", rn0=10e3, rp0=20e3, rstar=10e3, predict=_Table())
    widths = {device.name: device.w_um for device in stage.devices}
    single = 8000 * sizing.W0_UM / widths["MN_C"]
    stacked = 7600 * sizing.W0_UM * (1 / widths["MN_A"] + 1 / widths["MN_B"])
    assert stage.predicted_ohm["nmos"] == pytest.approx(max(single, stacked))
    assert stage.worst_ohm["nmos"] == pytest.approx(10e3)


def test_deeper_than_calibration_fails():
    with pytest.raises(InputError, match="stack depth 4"):
        _stage("!(A*B*C*D)", rstar=10e3, table=_Table())


def test_report_prints_prediction():
    report = sizing.size_expression("!(A*B)", rn0=10e3, rp0=20e3, rstar=10e3, predict=_Table())
    assert "predicted worst path at tt from R0(m): nmos 7.60k, pmos 7.50k" in sizing.format_report(report)


# ----------------------------------------------------------------------------------------------
# Widths and fingers
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("z, w_um", [
    (1.0,       0.30),
    (2.0,       0.60),
    (7.0,       2.10),
    (10 / 3,    1.00),
    (2.0001,    0.61),
    (7.001,     2.11),
    (1.98,      0.60),
])
def test_width_rounds_up_to_grid(z, w_um):
    assert sizing.width_um(z) == pytest.approx(w_um, abs=1e-9)


@pytest.fixture(scope="module")
def strip_rows():
    return template.rows(template.load_rules())


def _device(kind, w_um):
    name = ("MN_" if kind == "nmos" else "MP_") + ("W" if w_um > sizing.W0_UM else "N")
    return sizing.Sized(name, kind, "A", 1, w_um / sizing.W0_UM, w_um, False)


def _finger_max(rows, kind):
    return rows.nmos_finger_max if kind == "nmos" else rows.pmos_finger_max


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("above, fold", [(0.0, 1), (0.01, 2)])
def test_fold_count_at_finger_limit(strip_rows, kind, above, fold):
    wide = _device(kind, round(_finger_max(strip_rows, kind) + above, 2))
    narrow = _device("pmos" if kind == "nmos" else "nmos", sizing.W0_UM)
    assert stick.fold_count(SimpleNamespace(devices=[wide, narrow]), strip_rows) == fold
    assert stick.fold_count(SimpleNamespace(devices=[narrow, wide]), strip_rows) == fold


def test_nmos_limit_is_below_pmos_limit(strip_rows):
    # The same width folds in the pull-down strip and fits the pull-up strip
    width = strip_rows.pmos_finger_max
    assert stick.fold_count(SimpleNamespace(devices=[_device("pmos", width)]), strip_rows) == 1
    assert stick.fold_count(SimpleNamespace(devices=[_device("nmos", width)]), strip_rows) == 2


def test_finger_widths_split_equally(strip_rows):
    limit = strip_rows.nmos_finger_max
    wide, narrow = _device("nmos", round(2 * limit, 2)), _device("pmos", sizing.W0_UM)
    fingers = stick.finger_widths(SimpleNamespace(devices=[wide, narrow]), 2)
    assert fingers == {"MN_W": pytest.approx(limit), "MP_N": sizing.W0_UM}
