# ----------------------------------------------------------------------------------------------
# test_glitch.py: glitch bench of the word clock gate
# ----------------------------------------------------------------------------------------------

import re
import shutil
import subprocess
import tomllib
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

from zupitch import calib, cells, char, glitch, spice, stages, views
from zupitch.errors import InputError, ToolError
from zupitch.units import parse_value

CELL      = "zu_wcg_x1"
CASES     = Path(__file__).with_name("cases")
SCHEMATIC = CASES / "zu_wcg_x1_schematic.spice"
SWAPPED   = CASES / "zu_wcg_x1_enables_swapped.spice"
VDD       = calib.CORNERS["tt"].vdd
PORTS     = ["GCLK", "CLK", "GATE", "VDD", "VSS"]
START, END = (ns * 1e-9 for ns in glitch.window())
TIMES     = np.arange(glitch.points()) * glitch.STEP_PS * 1e-12

# Separate run of one case, against the bench
AGREE_MV  = 2.0


def _wave(level, *bumps):
    """GCLK at a level with triangular bumps (centre in ns, height in V, half width in ps)."""
    wave = np.full_like(TIMES, level)
    for centre, height, half_ps in bumps:
        wave += height * np.clip(1 - np.abs(TIMES - centre * 1e-9) / (half_ps * 1e-12), 0, None)
    return wave


def _rise(wave):
    return glitch.rise(TIMES, wave, START, END, rails=(0.0, VDD))


# ----------------------------------------------------------------------------------------------
# Cases and timeline
# ----------------------------------------------------------------------------------------------

def test_sixteen_offsets_each_edge_around_the_fall():
    found = glitch.cases()
    assert len(found) == 32
    for edge in glitch.EDGES:
        offsets = [case.offset_ps for case in found if case.edge == edge]
        assert offsets == sorted(offsets) and len(set(offsets)) == 16
        assert sum(offset < 0 for offset in offsets) == sum(offset > 0 for offset in offsets) == 8
        assert min(abs(offset) for offset in offsets) <= 10 and max(abs(offset) for offset in offsets) >= 300


def test_window_from_the_high_phase_to_the_next_rising_edge():
    start, end = glitch.window()
    assert glitch.RISE_NS + glitch.RAMP_NS < start < glitch.FALL_NS - 0.3
    assert end == glitch.NEXT_NS == glitch.FALL_NS + glitch.PERIOD_NS / 2
    assert glitch.PERIOD_NS == 5.0


def test_fastest_edge_and_least_load_of_the_grid():
    assert glitch.SLEW_NS == char.SLEWS_NS[0] == min(char.SLEWS_NS)
    assert glitch.LOAD_PF == char.LOADS_PF[0] == min(char.LOADS_PF)


def test_grid_holds_the_whole_run():
    assert glitch.points() == round(glitch.stop_ns() * 1000 / glitch.STEP_PS) + 1
    assert glitch.stop_ns() > glitch.NEXT_NS + glitch.RAMP_NS


# ----------------------------------------------------------------------------------------------
# Rise of hand-made waveforms
# ----------------------------------------------------------------------------------------------

def test_clean_low_gives_zero():
    assert _rise(_wave(0.0)) == (0.0, pytest.approx(START))


@pytest.mark.parametrize("share, met", [(0.0999, True), (0.1001, False)])
def test_bump_either_side_of_the_limit(share, met):
    found, at = _rise(_wave(0.0, (3.05, share * VDD, 40)))
    assert found == pytest.approx(share * VDD, abs=1e-9)
    assert at == pytest.approx(3.05e-9)
    assert glitch.meets(found / VDD) is met


def test_dip_and_recovery_while_high():
    # A high GCLK that dips 50 mV and comes back rises 50 mV above its running minimum
    found, at = _rise(_wave(VDD, (3.05, -0.050, 30)))
    assert found == pytest.approx(0.050, abs=1e-9)
    assert at >= 3.08e-9


def test_fall_then_bounce():
    # An enabled GCLK falls with CLK, and a 30 mV bounce after that is a rise
    wave = np.where(TIMES < 3.03e-9, VDD, 0.0) + _wave(0.0, (3.3, 0.030, 40))
    assert _rise(wave)[0] == pytest.approx(0.030, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.020, 0.050), (0.050, 0.020)])
def test_largest_of_unequal_bumps_in_either_order(first, second):
    found, at = _rise(_wave(0.0, (3.05, first, 30), (4.0, second, 30)))
    assert found == pytest.approx(0.050, abs=1e-9)
    assert at == pytest.approx(3.05e-9 if first > second else 4.0e-9)


def test_bump_on_a_raised_floor():
    # A bump taken from a floor that has risen is measured from the lowest point before it
    wave = _wave(0.0, (3.5, 0.040, 30)) + np.where(TIMES > 3.2e-9, 0.010, 0.0)
    assert _rise(wave)[0] == pytest.approx(0.050, abs=1e-9)


def test_bumps_outside_the_window_are_left_out():
    # The rise at the next rising edge of CLK and a bump before the window do not count
    wave = _wave(0.0, (START * 1e9 - 0.1, 0.5, 30)) + np.where(TIMES > END + 20e-12, VDD, 0.0)
    assert _rise(wave)[0] == 0.0


def test_overshoot_beyond_the_rails_is_clipped():
    # A high GCLK lifted 130 mV above VDD by CLKB, and a low one pushed 10 mV below VSS
    high = _wave(VDD, (3.04, 0.130, 20))
    assert _rise(high)[0] == 0.0
    assert glitch.rise(TIMES, high, START, END)[0] == pytest.approx(0.130, abs=1e-9)
    low = _wave(0.0, (3.01, -0.010, 10), (3.04, 0.050, 20))
    assert _rise(low)[0] == pytest.approx(0.050, abs=1e-9)
    assert glitch.rise(TIMES, low, START, END)[0] == pytest.approx(0.060, abs=1e-9)


def test_largest_case():
    found = [glitch.Glitch(case, mv / 1e3, 3.0) for case, mv in zip(glitch.cases()[:3], (5.0, 9.0, 9.0))]
    assert glitch.largest(found) is found[1]
    with pytest.raises(ToolError, match="no case"):
        glitch.largest([])


def test_figures():
    found = [glitch.Glitch(glitch.cases()[0], 0.030, 3.04, 0.036), glitch.Glitch(glitch.cases()[20], 0.015, 3.05, 0.141)]
    assert glitch.figures(found, VDD) == ["glitch_mv = 30.000", "glitch_vdd = 0.02500", "glitch_rise_mv = 30.000",
                                          "glitch_fall_mv = 15.000", "glitch_unclipped_mv = 141.000"]


# ----------------------------------------------------------------------------------------------
# Waveform data and log
# ----------------------------------------------------------------------------------------------

ONE = [glitch.cases()[8]]


def _data(tmp_path, times=TIMES, values=None, header=None, found=ONE):
    values = np.zeros((len(times), len(found))) if values is None else values
    header = header or " ".join(["time"] + [case.column for case in found])
    lines = [header] + [" ".join(f"{value: .8e}" for value in (time, *row)) for time, row in zip(times, values)]
    path = tmp_path / glitch.DATA
    path.write_text("\n".join(lines) + "\n")
    return path


def test_data_read_in_full(tmp_path):
    times, waves = glitch.read_data(_data(tmp_path), ONE)
    assert times == pytest.approx(TIMES, abs=1e-18)
    assert list(waves) == [ONE[0].index] and len(waves[ONE[0].index]) == glitch.points()


def test_missing_data_fails(tmp_path):
    with pytest.raises(ToolError, match="glitch.dat missing"):
        glitch.read_data(tmp_path / glitch.DATA, ONE)


def test_garbled_line_fails(tmp_path):
    path = _data(tmp_path)
    lines = path.read_text().splitlines()
    lines[700] = lines[700].replace("e", "O", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ToolError, match="line 701 unparsed"):
        glitch.read_data(path, ONE)


def test_short_line_fails(tmp_path):
    path = _data(tmp_path)
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1].split()[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ToolError, match=f"line {glitch.points() + 1} unparsed"):
        glitch.read_data(path, ONE)


def test_one_point_short_fails(tmp_path):
    with pytest.raises(ToolError, match=f"{glitch.points() - 1} points, {glitch.points()} expected"):
        glitch.read_data(_data(tmp_path, TIMES[:-1]), ONE)


def test_short_span_fails(tmp_path):
    # The right count of points on a time axis that stops early, as padded data of an aborted run
    times = np.linspace(0, TIMES[-1] / 2, len(TIMES))
    with pytest.raises(ToolError, match="not 0 to"):
        glitch.read_data(_data(tmp_path, times), ONE)


def test_uneven_grid_fails(tmp_path):
    times = TIMES.copy()
    times[1000] += 0.5e-12
    with pytest.raises(ToolError, match="not on the 1 ps grid"):
        glitch.read_data(_data(tmp_path, times), ONE)


def test_other_columns_fail(tmp_path):
    with pytest.raises(ToolError, match="header"):
        glitch.read_data(_data(tmp_path, header="time v(r9_gclk)"), ONE)


@pytest.mark.parametrize("text", [
    "doAnalyses: TRAN:  Timestep too small; time = 3.0214e-09, timestep = 1.25e-22: trouble with node \"r8_gclk\"\n"
    "tran simulation(s) aborted\n",
    "Error: no such vector v(r8_gclk)\n",
])
def test_aborted_log_fails(tmp_path, text):
    log = tmp_path / glitch.LOG
    log.write_text("Circuit: * zupitch clock gate glitch\n" + text + "ngspice-45 done\n")
    with pytest.raises(ToolError, match="ngspice reported"):
        spice.check_log(log)


def test_gclk_off_its_level_fails(tmp_path):
    # A rising GATE follows a gated cycle, so GCLK high before GATE moves is no working clock gate
    found = [glitch.cases()[0]]
    wave = np.full_like(TIMES, VDD)
    with pytest.raises(ToolError, match="before GATE moves"):
        glitch.glitches(TIMES, {found[0].index: wave}, found, VDD)
    wave = np.zeros_like(TIMES)
    with pytest.raises(ToolError, match="at the end"):
        glitch.glitches(TIMES, {found[0].index: wave}, found, VDD)


# ----------------------------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------------------------

def test_deck_states_edges_load_and_grid():
    deck = glitch.render(CELL, "tt", VDD, [], PORTS, glitch.cases())
    assert deck.startswith("* zupitch clock gate glitch, zu_wcg_x1 at tt,")
    assert deck.splitlines()[1].startswith("* ----")
    assert "18.6 ps from 20 to 80% (31 ps rail to rail)" in deck and "1 fF" in deck
    assert "least slew and the least load of the characterisation grid" in deck
    assert len(re.findall(rf"^X\w+ .* {CELL}$", deck, re.MULTILINE)) == 32
    assert "Vr8_gate r8_gate 0 PWL(0 0 3.01n 0 3.041n 1.2)" in deck
    assert "Vf7_gate f7_gate 0 PWL(0 1.2 2.99n 1.2 3.021n 0)" in deck
    assert f"tran 1p {glitch.stop_ns():g}n 0 {glitch.MAX_STEP_PS:g}p\n" in deck
    assert "set num_threads=1" in deck


def test_instances_follow_port_order():
    deck = glitch.render(CELL, "tt", VDD, [], ["VSS", "GATE", "vdd", "CLK", "GCLK"], ONE)
    assert "Xr8 0 r8_gate vdd clk r8_gclk zu_wcg_x1" in deck


def test_ports_of_another_cell_fail():
    with pytest.raises(InputError, match="needs exactly GCLK CLK GATE VDD VSS"):
        glitch.check_ports(["QN", "D", "WL", "WLB", "VDD", "VSS"], CELL, SCHEMATIC)


# ----------------------------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("argv, message", [
    ([CELL, "--corner", "tt"],                                          "no netlist"),
    ([CELL, "--corner", "ff", "--netlist", str(SCHEMATIC)],             "invalid choice: 'ff'"),
    ([CELL, "--corner", "tt", "--netlist", "none.spice"],               "none.spice: no such file"),
    ([CELL, "--netlist", str(SCHEMATIC)],                               "no corner"),
    ([CELL, "--corner", "tt", "--netlist", str(SCHEMATIC), "--wide"],   "unrecognized arguments: --wide"),
    (["zu_lat_x1", "--corner", "tt", "--netlist", str(SCHEMATIC)],      "no .subckt zu_lat_x1"),
], ids=["no_netlist", "corner", "missing", "no_corner", "option", "cell"])
def test_bad_input(argv, message, capsys, monkeypatch):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert glitch.main(argv) == 2
    out, err = capsys.readouterr()
    assert out == "" and len(err.splitlines()) == 1 and message in err


def test_wrong_ports(tmp_path, capsys):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt zu_wcg_x1 GCLK CLK EN VDD VSS\n.ends\n")
    assert glitch.main([CELL, "--corner", "tt", "--netlist", str(netlist), "--run-dir", str(tmp_path)]) == 2
    assert "needs exactly GCLK CLK GATE VDD VSS" in capsys.readouterr().err


def test_signoff_with_garbled_supply(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(SCHEMATIC))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", str(SCHEMATIC))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    assert glitch.main([CELL, "--run-dir", str(tmp_path)]) == 2
    assert "SIGNOFF_VDD '1.2V': not a supply voltage" in capsys.readouterr().err


def test_missing_simulator(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert glitch.main([CELL, "--corner", "tt", "--netlist", str(SCHEMATIC), "--run-dir", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "ngspice not found" in err


@pytest.mark.parametrize("script, reason", [
    ("echo 'Error: simulation interrupted'\nexit 1\n", "ngspice exited with 1"),
    ("echo 'doAnalyses: TRAN:  Timestep too small'\necho 'tran simulation(s) aborted'\ncp {data} glitch.dat\n"
     "exit 0\n", "doAnalyses"),
    ("exit 0\n", "glitch.dat missing"),
], ids=["exit", "aborted_with_padded_data", "no_data"])
def test_failing_ngspice(tmp_path, capsys, monkeypatch, script, reason):
    # The aborted run leaves a data file of full length and span, which the log check still refuses
    padded = _data(tmp_path, found=[case for case in glitch.cases() if case.edge == "rise"])
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\n" + script.format(data=padded))
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:/usr/bin:/bin")
    code = glitch.main([CELL, "--corner", "tt", "--netlist", str(SCHEMATIC), "--run-dir", str(tmp_path / "run")])
    out, err = capsys.readouterr()
    assert (code, out) == (1, "")
    assert reason in err and "glitch.log" in err and str(tmp_path / "run") in err


# ----------------------------------------------------------------------------------------------
# Schematic in ngspice
# ----------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """Every case of the schematic at tt."""
    return glitch.measure(CELL, calib.bench_setup(SCHEMATIC, "tt"), tmp_path_factory.mktemp("glitch"))


# The bumps of a working clock gate all come as CLKB rises, just after the fall of CLK
FALL_WINDOW = (glitch.FALL_NS, glitch.FALL_NS + 0.3)


def test_schematic_under_the_limit(schematic):
    worst = glitch.largest(schematic)
    assert 0 < worst.rise / VDD < glitch.LIMIT, worst
    assert all(FALL_WINDOW[0] < found.at_ns < FALL_WINDOW[1] for found in schematic if found.rise > 0.005)


def test_command_prints_figures(tmp_path, capsys, schematic):
    code = glitch.main([CELL, "--corner", "tt", "--netlist", str(SCHEMATIC), "--run-dir", str(tmp_path)])
    out, err = capsys.readouterr()
    assert code == 0, err
    assert out.splitlines() == glitch.figures(schematic, VDD)
    assert len(err.splitlines()) == 1 and "limit 0.10 VDD met" in err
    assert (tmp_path / "rise" / glitch.DATA).is_file() and (tmp_path / "fall" / glitch.DATA).is_file()


def test_swapped_enables_fail_the_row(tmp_path, capsys):
    code = glitch.main([CELL, "--corner", "tt", "--netlist", str(SWAPPED), "--run-dir", str(tmp_path)])
    out, err = capsys.readouterr()
    assert code == 0, err
    share = float(re.search(r"^glitch_vdd = (\S+)$", out, re.MULTILINE).group(1))
    assert share > glitch.LIMIT and "missed" in err


def test_swapped_enables_rise_to_vdd(tmp_path):
    # With the latch open while CLK is high, GCLK = !ENN = GATE in the high phase, so a GATE that
    # rises 300 ps before the fall of CLK lifts GCLK from VSS to VDD, until CLK falls
    found = glitch.measure(CELL, calib.bench_setup(SWAPPED, "tt"), tmp_path, [glitch.cases()[0]])
    assert found[0].case.offset_ps == -300
    assert found[0].rise == pytest.approx(VDD, rel=0.05)
    assert glitch.FALL_NS - 0.3 < found[0].at_ns < glitch.FALL_NS + 0.05


def _patched_schematic(work):
    """The schematic of the fault's recipe: the patch applied to a copy, the stages written unrouted."""
    copy = work / "cells" / CELL
    copy.mkdir(parents=True)
    shutil.copy(cells.RECIPES / CELL / "recipe.toml", copy)
    patch = Path(__file__).with_name("faults") / "wcg_enables_swapped.patch"
    subprocess.run(["patch", "-p1", "--quiet"], input=patch.read_text(), text=True, cwd=work, check=True)
    spec = tomllib.loads((copy / "recipe.toml").read_text())
    built = stages.stages_of(CELL, spec, parse_value(spec["rstar"]), calib.load("tt", cells.CALIB_DIR))
    devices = [asdict(transistor) for stage in built for transistor in stage.transistors]
    netlist = work / f"{CELL}.spice"
    netlist.write_text(views.stage_schematic(CELL, stages.ports(built, [spec["output"]]), devices))
    return netlist


def test_fault_patch_fails_the_row(tmp_path):
    netlist = _patched_schematic(tmp_path)
    found = glitch.measure(CELL, calib.bench_setup(netlist, "tt"), tmp_path / "run", [glitch.cases()[0]])
    assert found[0].rise > glitch.LIMIT * VDD


# A separately written run of the gated cycle with GATE rising 10 ps after the fall of CLK: CLK and
# GATE from PULSE sources, GCLK's top by .meas over the same window, at a finer time step
CROSS = """* glitch cross-check, zu_wcg_x1 at tt, GATE rising 10 ps after the fall of CLK
.lib cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}
Vdd  vdd  0 1.2
Vclk clk  0 PULSE(0 1.2 0.5n 31p 31p 2.469n 5n)
Vg   gate 0 PULSE(0 1.2 3.01n 31p 31p 10n 20n)
Xdut gclk clk gate vdd 0 zu_wcg_x1
Cl   gclk 0 1f
.tran 1p 5.6n 0 1p
.meas tran top max v(gclk) from=2.5n to=5.5n
.control
set num_threads=1
run
quit
.endc
.end
"""


def test_bench_agrees_with_a_separate_run(tmp_path):
    case = next(case for case in glitch.cases() if case.edge == "rise" and case.offset_ps == 10)
    assert glitch.window() == pytest.approx((2.5, 5.5))
    found = glitch.measure(CELL, calib.bench_setup(SCHEMATIC, "tt"), tmp_path / "bench", [case])[0]
    log = spice.run(spice.simulator(), tmp_path / "cross", "cross.sp", CROSS.format(netlist=SCHEMATIC.resolve()))
    top = spice.read_measures(spice.check_log(log), ["top"])["top"]
    assert top > 0.02, "no bump to compare"
    assert abs(found.rise - top) * 1e3 <= AGREE_MV, (found.rise, top)
