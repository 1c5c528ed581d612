# ----------------------------------------------------------------------------------------------
# test_holdsnm.py: hold static noise margin of the bit latch
# ----------------------------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from zupitch import calib, holdsnm, spice
from zupitch.errors import InputError, ToolError

VDD        = calib.CORNERS["tt"].vdd
CELL       = "zu_lat_x1"
CASES      = Path(__file__).with_name("cases")
SCHEMATIC  = holdsnm.ROOT / "cells" / CELL / f"{CELL}.spice"
SWAPPED    = CASES / "zu_lat_x1_feedback_swapped.spice"
FLAT       = CASES / "zu_lat_x1_flat.spice"
SEEVINCK   = CASES / "hold_snm_seevinck.sp"
SWEEP      = np.linspace(*holdsnm.sweep(VDD)[:2], holdsnm.STEPS + 1)
STEP       = SWEEP[1] - SWEEP[0]

# Seevinck's bisection of the noise voltage
BISECTIONS = 12
FREE_NS    = 10
AGREEMENT  = 0.05


def _step(threshold):
    """An ideal inverter on the sweep: the rail above or below its threshold."""
    return holdsnm.Curve(SWEEP, np.where(SWEEP < threshold, VDD, 0.0))


def _linear(gain):
    """A straight inverter of the given gain through VDD/2, clipped at the rails."""
    return holdsnm.Curve(SWEEP, np.clip(VDD / 2 - gain * (SWEEP - VDD / 2), 0.0, VDD))


def _data(tmp_path, name, forced, read, rows=None, header=None):
    """A wrdata file of one sweep with its forced node on the source and the read node falling."""
    if rows is None:
        rows = [(value, value, VDD - min(max(value, 0.0), VDD)) for value in SWEEP]
    header = header or f" v-sweep         v({forced})            v({read})"
    lines = [header] + [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------------------------
# Largest squares of known curves
# ----------------------------------------------------------------------------------------------

def test_ideal_inverters_give_half_vdd():
    result = holdsnm.butterfly(_step(VDD / 2), _step(VDD / 2))
    assert result.crossings == 3
    assert result.x_low == pytest.approx(VDD / 2, abs=STEP)
    assert result.x_high == pytest.approx(VDD / 2, abs=STEP)


@pytest.mark.parametrize("gain", [2.0, 4.0, 8.0])
def test_straight_inverters_by_hand(gain):
    # A lobe closes on the corners where each line leaves its rail, (VDD/2)(1 - 1/gain) apart
    result = holdsnm.butterfly(_linear(gain), _linear(gain))
    assert result.snm == pytest.approx(VDD / 2 * (1 - 1 / gain), abs=STEP)
    assert result.x_low == pytest.approx(result.x_high, abs=STEP)


@pytest.mark.parametrize("gain, crossings, snm", [
    (1.05, 3, VDD / 2 * (1 - 1 / 1.05)),
    (0.95, 1, 0.0),
])
def test_gain_either_side_of_one(gain, crossings, snm):
    result = holdsnm.butterfly(_linear(gain), _linear(gain))
    assert result.crossings == crossings
    assert result.snm == pytest.approx(snm, abs=STEP)


@pytest.mark.parametrize("forward, feedback, x_low, x_high", [
    (0.4, 0.6, 0.4, 0.6),
    (0.8, 0.6, 0.6, 0.4),
])
def test_smaller_lobe_in_either_order(forward, feedback, x_low, x_high):
    # The lobe with X low spans X from 0 to the forward threshold and QN from the feedback
    # threshold to VDD, so its square is the smaller of the two spans
    result = holdsnm.butterfly(_step(forward), _step(feedback))
    assert result.x_low == pytest.approx(x_low, abs=STEP)
    assert result.x_high == pytest.approx(x_high, abs=STEP)
    assert result.snm == pytest.approx(0.4, abs=STEP)


def test_single_crossing_fails_the_limit():
    # Feedback off, with X at 0.5 V for every QN
    result = holdsnm.butterfly(_step(VDD / 2), holdsnm.Curve(SWEEP, np.full_like(SWEEP, 0.5)))
    assert result.crossings == 1
    assert result.snm == 0.0
    assert not holdsnm.meets(result.snm / VDD)
    assert holdsnm.figures(result, VDD) == ["hold_snm_mv = 0.00", "hold_snm_vdd = 0.0000"]


def test_five_crossings_take_the_smallest_lobe():
    def stairs(values):
        return np.where(values < 0.4, VDD, np.where(values < 0.8, 0.6, 0.0))

    curve = holdsnm.Curve(SWEEP, stairs(SWEEP))
    result = holdsnm.butterfly(curve, curve)
    assert result.crossings == 5
    lobes = (result.x_low, result.x_high, result.inner)
    assert result.snm == min(lobes) < max(lobes)
    assert not holdsnm.meets(result.snm / VDD)


@pytest.mark.parametrize("share, met", [(0.2999, False), (0.3001, True)])
def test_limit_edges(share, met):
    assert holdsnm.meets(share) is met


@pytest.mark.parametrize("curve, reason", [
    (holdsnm.Curve(SWEEP, np.where(SWEEP > 0.7, np.nan, VDD)), "not finite"),
    (holdsnm.Curve(SWEEP, SWEEP[:-1]), "as many outputs"),
    (holdsnm.Curve(SWEEP[::-1], SWEEP), "does not rise"),
    (holdsnm.Curve(SWEEP, 2 * SWEEP), "not an inverting curve"),
    (holdsnm.Curve(np.array([]), np.array([])), "at least 3"),
])
def test_garbled_curve_fails(curve, reason):
    with pytest.raises(ToolError, match=reason):
        holdsnm.butterfly(curve, _step(VDD / 2))


def test_curves_apart_fail():
    high = holdsnm.Curve(SWEEP, np.full_like(SWEEP, 3 * VDD))
    with pytest.raises(ToolError, match="share no line"):
        holdsnm.butterfly(high, holdsnm.Curve(SWEEP, np.full_like(SWEEP, 0.5)))


# ----------------------------------------------------------------------------------------------
# Sweep data and log
# ----------------------------------------------------------------------------------------------

def test_curve_from_data(tmp_path):
    curve = holdsnm.read_curve(_data(tmp_path, "forward.dat", "x", "qn"), "x", "qn", VDD)
    assert curve.inputs == pytest.approx(SWEEP)
    assert curve.outputs[0] == VDD and curve.outputs[-1] == 0.0


def test_missing_data_fails(tmp_path):
    with pytest.raises(ToolError, match="forward.dat missing"):
        holdsnm.read_curve(tmp_path / "forward.dat", "x", "qn", VDD)


def test_swapped_columns_fail(tmp_path):
    path = _data(tmp_path, "forward.dat", "qn", "x")
    with pytest.raises(ToolError, match="header"):
        holdsnm.read_curve(path, "x", "qn", VDD)


def test_one_point_short_fails(tmp_path):
    rows = [(value, value, 0.0) for value in SWEEP[:-1]]
    with pytest.raises(ToolError, match=f"{holdsnm.STEPS} points, {holdsnm.STEPS + 1} expected"):
        holdsnm.read_curve(_data(tmp_path, "forward.dat", "x", "qn", rows), "x", "qn", VDD)


def test_garbled_line_fails(tmp_path):
    path = _data(tmp_path, "feedback.dat", "qn", "x")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "O", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ToolError, match="line 41 unparsed"):
        holdsnm.read_curve(path, "qn", "x", VDD)


def test_short_sweep_range_fails(tmp_path):
    rows = [(value / 2, value / 2, 0.0) for value in SWEEP]
    with pytest.raises(ToolError, match="runs from"):
        holdsnm.read_curve(_data(tmp_path, "forward.dat", "x", "qn", rows), "x", "qn", VDD)


@pytest.mark.parametrize("slack, forced", [(0.9, True), (1.1, False)])
def test_forcing_slack_edges(tmp_path, slack, forced):
    rows = [(value, value + slack * holdsnm.FORCE_SLACK, 0.0) for value in SWEEP]
    path = _data(tmp_path, "forward.dat", "x", "qn", rows)
    if forced:
        holdsnm.read_curve(path, "x", "qn", VDD)
    else:
        with pytest.raises(ToolError, match="not forced"):
            holdsnm.read_curve(path, "x", "qn", VDD)


def _log(tmp_path, text):
    log = tmp_path / "hold_snm.log"
    log.write_text(text)
    return log


def test_clean_log_passes(tmp_path):
    rows = f"No. of Data Rows : {holdsnm.STEPS + 1}\n"
    holdsnm.check_log(_log(tmp_path, "Circuit: * zupitch\n" + rows + rows + "ngspice-45 done\n"))


@pytest.mark.parametrize("text, reason", [
    ("Error: no such device or model name rforce_x\nNo. of Data Rows : 1201\nNo. of Data Rows : 1201\n",
     "no such device"),
    ("No. of Data Rows : 1201\ndoAnalyses: no such device\n\ndc simulation(s) aborted\n", "doAnalyses"),
    ("No. of Data Rows : 1201\n", "two sweeps"),
    ("No. of Data Rows : 1201\nNo. of Data Rows : 1200\n", "1201, 1200"),
    ("", "none"),
])
def test_log_with_abort_or_short_sweep_fails(tmp_path, text, reason):
    with pytest.raises(ToolError, match=re.escape(reason)):
        holdsnm.check_log(_log(tmp_path, text))


# ----------------------------------------------------------------------------------------------
# Netlist and deck
# ----------------------------------------------------------------------------------------------

def test_storage_node_added_to_ports(tmp_path):
    copy = tmp_path / "copy.spice"
    assert holdsnm.with_node(SCHEMATIC, CELL, "X", copy) == ["QN", "D", "WL", "WLB", "VDD", "VSS", "X"]
    assert ".subckt zu_lat_x1 QN D WL WLB VDD VSS X\n" in copy.read_text()


def test_storage_node_in_flat_form(tmp_path):
    copy = tmp_path / "copy.spice"
    assert holdsnm.with_node(FLAT, CELL, "X", copy) == ["QN", "D", "WL", "WLB", "VDD", "VSS", "X"]
    text = copy.read_text()
    assert ".subckt zu_lat_x1 QN D WL WLB VDD VSS X\n" in text and "\n+" not in text
    assert text.count("\n") == FLAT.read_text().count("\n") - 1


def test_node_before_parameters(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt zu_lat_x1 QN D WL WLB VDD VSS params: k=1\nM1 QN X VSS VSS n\n.ends\n")
    copy = tmp_path / "copy.spice"
    assert holdsnm.with_node(netlist, CELL, "X", copy)[-1] == "X"
    assert copy.read_text().startswith(".subckt zu_lat_x1 QN D WL WLB VDD VSS X params: k=1\n")


@pytest.mark.parametrize("text, reason", [
    (".subckt zu_lat_x1 QN D WL WLB VDD VSS\nXM1 QN XX VSS VSS n w=1u\n* X is here\n.ends\n",
     "has no net X"),
    (".subckt zu_lat_x1 QN D WL WLB VDD VSS\nXM1 QN X VSS VSS n\n", "has no .ends"),
    (".subckt zu_lat_x2 QN D WL WLB VDD VSS X\n.ends\n", "no .subckt zu_lat_x1"),
])
def test_netlist_without_storage_node_fails(tmp_path, text, reason):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(text)
    with pytest.raises(InputError, match=reason):
        holdsnm.with_node(netlist, CELL, "X", tmp_path / "copy.spice")


def test_unknown_port_fails():
    with pytest.raises(InputError, match="port GATE"):
        holdsnm.nodes(["QN", "D", "GATE", "VDD", "VSS", "X"])


def test_one_instance_for_both_curves():
    deck = holdsnm.render(CELL, "tt", VDD, [], ["QN", "D", "WL", "WLB", "VDD", "VSS", "X"])
    assert re.findall(rf"^X\w+ .* {CELL}$", deck, re.MULTILINE) == [f"Xdut qn d wl wlb vdd 0 x {CELL}"]
    control = deck[deck.index(".control"):deck.index(".endc")]
    assert [line.split()[:2] for line in control.splitlines() if line.startswith("dc ")] == \
        [["dc", "vforce_x"], ["dc", "vforce_qn"]]
    assert "dc vforce_x -0.12 1.32 0.0012\n" in control


# ----------------------------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------------------------

def test_missing_netlist(tmp_path, capsys):
    code = holdsnm.main([CELL, "--corner", "tt", "--netlist", str(tmp_path / "none.spice")])
    out, err = capsys.readouterr()
    assert (code, out) == (2, "")
    assert err.count("\n") == 1 and "none.spice: no such file" in err


def test_no_cell(capsys):
    code = holdsnm.main([])
    out, err = capsys.readouterr()
    assert (code, out) == (2, "")
    assert err.count("\n") == 1 and "cell" in err


def test_unknown_corner(capsys):
    code = holdsnm.main([CELL, "--corner", "nocorner", "--netlist", str(SCHEMATIC)])
    out, err = capsys.readouterr()
    assert (code, out) == (2, "")
    assert "corner 'nocorner': unknown" in err


def test_garbled_signoff_supply(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(SCHEMATIC))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", str(SCHEMATIC))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    code = holdsnm.main([CELL, "--run-dir", str(tmp_path)])
    out, err = capsys.readouterr()
    assert (code, out) == (2, "")
    assert "SIGNOFF_VDD '1.2V'" in err


@pytest.mark.parametrize("script, reason", [
    ("echo 'Error: simulation interrupted'\nexit 1\n", "ngspice exited with 1"),
    ("echo 'Error: no such device or model name rforce_x'\nexit 0\n", "no such device"),
    ("exit 0\n", "data rows none"),
])
def test_failing_ngspice(tmp_path, capsys, monkeypatch, script, reason):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\n" + script)
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", str(fake))
    code = holdsnm.main([CELL, "--corner", "tt", "--netlist", str(SCHEMATIC), "--run-dir", str(tmp_path / "run")])
    out, err = capsys.readouterr()
    assert (code, out) == (1, "")
    assert reason in err and str(tmp_path / "run" / "hold_snm.log") in err


# ----------------------------------------------------------------------------------------------
# Schematic in ngspice
# ----------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """The butterfly of the committed schematic at tt."""
    return holdsnm.measure(CELL, calib.bench_setup(SCHEMATIC, "tt"), tmp_path_factory.mktemp("holdsnm"))


def test_command_prints_figures(tmp_path, capsys, schematic):
    code = holdsnm.main([CELL, "--corner", "tt", "--netlist", str(SCHEMATIC), "--run-dir", str(tmp_path)])
    out, err = capsys.readouterr()
    assert code == 0, err
    assert out.splitlines() == holdsnm.figures(schematic, VDD)
    assert "limit 0.30 VDD met" in err


def test_flat_form_runs_unchanged(tmp_path, schematic):
    result = holdsnm.measure(CELL, calib.bench_setup(FLAT, "tt"), tmp_path)
    assert result.snm == pytest.approx(schematic.snm, abs=1e-4)


def test_swapped_feedback_fails_the_row(tmp_path):
    result = holdsnm.measure(CELL, calib.bench_setup(SWAPPED, "tt"), tmp_path)
    assert result.snm / VDD < 0.05, f"feedback swapped: {result.snm * 1e3:.1f} mV"
    assert not holdsnm.meets(result.snm / VDD)


@dataclass(frozen=True)
class _Row:
    name:  str
    noise: str
    x:     float
    qn:    float


def _cut_open(text):
    """The schematic with the loop opened at both inverter inputs by sources of the noise vn."""
    inputs = {"X": "XF", "QN": "QF"}
    opened = {"X": 0, "QN": 0}
    lines = []
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            lines += [f".subckt {CELL}_cut {' '.join(tokens[2:])} X vn=0",
                      "Vnoise_forward XF X {vn}",
                      "Vnoise_feedback QN QF {vn}"]
            continue
        if len(tokens) > 5 and tokens[0].upper().startswith("X") and tokens[2] in inputs:
            opened[tokens[2]] += 1
            tokens[2] = inputs[tokens[2]]
            line = " ".join(tokens)
        lines.append(line)
    assert opened == {"X": 2, "QN": 2}, "each inverter input must gate one nMOS and one pMOS"
    return "\n".join(lines) + "\n"


def _both_states_kept(run_dir, cut, plus, minus):
    """For each noise sign, whether both stored states outlast a free run."""
    rows = [_Row(f"{sign}{state}", f"{value:.6f}", x, qn)
            for sign, value in (("p", plus), ("m", -minus))
            for state, x, qn in (("low", 0, VDD), ("high", VDD, 0))]
    deck = spice.template(SEEVINCK).render(cell=f"{CELL}_cut", corner="tt", header=calib.model_header("tt", cut),
                                           vdd=f"{VDD:g}", rows=rows, stop_ns=FREE_NS)
    log = spice.run(spice.simulator(), run_dir, "seevinck.sp", deck)
    ends = spice.read_measures(log, [f"end_{row.name}" for row in rows])
    kept = {row.name: abs(ends[f"end_{row.name}"] - row.x) < VDD / 2 for row in rows}
    return kept["plow"] and kept["phigh"], kept["mlow"] and kept["mhigh"]


def test_butterfly_agrees_with_seevinck(tmp_path, schematic):
    cut = tmp_path / "cut.spice"
    cut.write_text(_cut_open(SCHEMATIC.read_text()))

    # Brackets
    assert _both_states_kept(tmp_path, cut, 0.0, 0.0) == (True, True)
    assert _both_states_kept(tmp_path, cut, VDD, VDD) == (False, False)

    # Bisection of both signs at once
    plus, minus = [0.0, VDD], [0.0, VDD]
    for _ in range(BISECTIONS):
        kept = _both_states_kept(tmp_path, cut, sum(plus) / 2, sum(minus) / 2)
        for bracket, held in zip((plus, minus), kept):
            bracket[0 if held else 1] = sum(bracket) / 2
    seevinck = min(sum(plus), sum(minus)) / 2

    message = (f"butterfly {schematic.snm * 1e3:.2f} mV ({schematic.x_low * 1e3:.2f} with X low, "
               f"{schematic.x_high * 1e3:.2f} with X high), Seevinck {seevinck * 1e3:.2f} mV "
               f"({sum(plus) / 2 * 1e3:.2f} positive, {sum(minus) / 2 * 1e3:.2f} negative)")
    assert abs(schematic.snm / seevinck - 1) <= AGREEMENT, message

    # A positive noise closes the lobe with X low
    assert schematic.x_low == pytest.approx(sum(plus) / 2, rel=0.01), message
    assert schematic.x_high == pytest.approx(sum(minus) / 2, rel=0.01), message
