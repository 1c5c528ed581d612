# ----------------------------------------------------------------------------------------------
# test_latchtime.py: write pulse and skewed hold of the bit latch
# ----------------------------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from zupitch import calib, latchtime, template, worstpath
from zupitch.bisect import Bound
from zupitch.errors import InputError, ToolError

ROOT      = Path(__file__).resolve().parents[1]
CASES     = Path(__file__).with_name("cases")
SCHEMATIC = ROOT / "cells" / "zu_lat_x1" / "zu_lat_x1.spice"
FLAT      = CASES / "zu_lat_x1_flat.spice"
KIT_SPICE = template.pdk_root() / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
AT_TT     = ["--corner", "tt", "--netlist", str(SCHEMATIC)]
VDD       = 1.2
WORKERS   = 2
RISE, FALL = latchtime.DIRECTIONS

# Plain sweeps at tt on the schematic, each fine enough to tell the two directions apart
WIDTHS_PS = [45.0, 57.5, 70.0]
DELAYS_PS = [-50.0, -30.0, 20.0, 30.0]


def _setup(netlist=SCHEMATIC, corner="tt"):
    ports = tuple(worstpath.ports(netlist, "zu_lat_x1"))
    header = tuple(calib.model_header(corner, netlist))
    vdd = calib.CORNERS[corner].vdd
    return latchtime.Setup(latchtime.LATCHES["zu_lat_x1"], corner, vdd, header, ports, ports)


def _crossings(text, level):
    """Times in ps at which a PWL text crosses level, by straight interpolation."""
    tokens = text.split()
    points = [(float(tokens[i].rstrip("p")), float(tokens[i + 1])) for i in range(0, len(tokens), 2)]
    found = []
    for (start, first), (end, last) in zip(points, points[1:]):
        if (first - level) * (last - level) < 0:
            found.append(start + (level - first) * (end - start) / (last - first))
    return found, points


# ----------------------------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------------------------

def test_pulses_cross_half_vdd_at_their_times():
    text = latchtime.pulses(VDD, 50.0, [(200.0, 1200.0), (4000.0, 4080.0)])
    found, points = _crossings(text, VDD / 2)
    assert found == pytest.approx([200.0, 1200.0, 4000.0, 4080.0])
    assert max(level for _, level in points) == VDD


def test_narrow_pulse_turns_below_vdd():
    # 30 ps wide with 50 ps edges, so the ramp of 0.024 V/ps climbs for 15 ps past 50%
    text = latchtime.pulses(VDD, 50.0, [(4000.0, 4030.0)])
    found, points = _crossings(text, VDD / 2)
    assert found == pytest.approx([4000.0, 4030.0])
    assert max(level for _, level in points) == pytest.approx(0.6 + 0.024 * 15)


def test_complement_pulse():
    text = latchtime.pulses(VDD, 50.0, [(200.0, 1200.0)], invert=True)
    found, points = _crossings(text, VDD / 2)
    assert found == pytest.approx([200.0, 1200.0])
    assert points[0] == (0.0, VDD) and points[-1] == (1225.0, VDD)


def test_step_crosses_at_its_time():
    found, points = _crossings(latchtime.step(50.0, 2580.0, VDD, 0.0), VDD / 2)
    assert found == pytest.approx([2580.0])
    assert points[-1] == (2605.0, 0.0)


# ----------------------------------------------------------------------------------------------
# Write verdict
# ----------------------------------------------------------------------------------------------

def _written(direction, qn=None, x=None, wbl=None, qn_old=None, x_old=None):
    """Measures of a zu_lat_x1 write run, every probe at its new rail unless given."""
    new_x, old_x = direction.new * VDD, direction.old * VDD
    qn = VDD - new_x if qn is None else qn
    x = new_x if x is None else x
    return {"wbl_start": new_x if wbl is None else wbl,
            "qn_old": VDD - old_x if qn_old is None else qn_old, "x_old": old_x if x_old is None else x_old,
            "qn_low": qn, "qn_high": qn, "x_low": x, "x_high": x}


def _probes():
    return latchtime.probes(latchtime.LATCHES["zu_lat_x1"])


@pytest.mark.parametrize("direction", latchtime.DIRECTIONS, ids=["rise", "fall"])
def test_write_settled_at_the_new_value(direction):
    assert latchtime.write_verdict(_written(direction), _probes(), direction, VDD) is True


@pytest.mark.parametrize("direction", latchtime.DIRECTIONS, ids=["rise", "fall"])
def test_write_kept_the_old_value(direction):
    values = _written(direction, qn=VDD * direction.new, x=VDD * direction.old)
    assert latchtime.write_verdict(values, _probes(), direction, VDD) is False


@pytest.mark.parametrize("direction", latchtime.DIRECTIONS, ids=["rise", "fall"])
@pytest.mark.parametrize("off, works", [(0.119, True), (0.121, False)])
def test_write_band_edge(direction, off, works):
    # QN 0.119 V or 0.121 V away from its new rail, on the side of the old one
    rail = VDD * (1 - direction.new)
    qn = rail + off if rail == 0 else rail - off
    values = _written(direction, qn=qn)
    if works:
        assert latchtime.write_verdict(values, _probes(), direction, VDD) is True
    else:
        with pytest.raises(ToolError, match="undecided"):
            latchtime.write_verdict(values, _probes(), direction, VDD)


@pytest.mark.parametrize("off, settled", [(0.0119, True), (0.0121, False)])
def test_bitline_settled_before_the_pulse(off, settled):
    values = _written(RISE, wbl=VDD - off)
    if settled:
        assert latchtime.write_verdict(values, _probes(), RISE, VDD) is True
    else:
        with pytest.raises(ToolError, match="bitline at 1.1879 V"):
            latchtime.write_verdict(values, _probes(), RISE, VDD)


def test_old_value_not_held():
    with pytest.raises(ToolError, match="x at 0.6 V before the pulse"):
        latchtime.write_verdict(_written(FALL, x_old=0.6), _probes(), FALL, VDD)


def test_probes_that_disagree_are_undecided():
    values = _written(RISE, x=0.0)
    with pytest.raises(ToolError, match="undecided, qn 0 to 0 V, x 0 to 0 V after settling"):
        latchtime.write_verdict(values, _probes(), RISE, VDD)


# ----------------------------------------------------------------------------------------------
# Hold verdict
# ----------------------------------------------------------------------------------------------

def _held(direction, low=None, high=None, end=None, first=None):
    old = VDD * (1 - direction.old)
    return {"qn_first": old if first is None else first, "qn_low": old if low is None else low,
            "qn_high": old if high is None else high, "qn_end": old if end is None else end}


@pytest.mark.parametrize("direction", latchtime.DIRECTIONS, ids=["rise", "fall"])
@pytest.mark.parametrize("move, works", [(0.119, True), (0.121, False)])
def test_hold_excursion_edge(direction, move, works):
    # QN moves toward its new rail by 0.119 V or 0.121 V and comes back
    old = VDD * (1 - direction.old)
    values = _held(direction, low=old - move) if old else _held(direction, high=move)
    assert latchtime.hold_verdict(values, direction, VDD) is works


@pytest.mark.parametrize("direction", latchtime.DIRECTIONS, ids=["rise", "fall"])
def test_hold_lost(direction):
    new = VDD * (1 - direction.new)
    values = _held(direction, low=0.0, high=VDD, end=new)
    assert latchtime.hold_verdict(values, direction, VDD) is False


@pytest.mark.parametrize("end", [0.2, 0.6, 1.0])
def test_hold_ending_between_rails_is_undecided(end):
    with pytest.raises(ToolError, match="undecided"):
        latchtime.hold_verdict(_held(RISE, low=0.2, end=end), RISE, VDD)


def test_hold_from_a_wrong_start():
    with pytest.raises(ToolError, match="before D moves"):
        latchtime.hold_verdict(_held(FALL, first=0.9), FALL, VDD)


# ----------------------------------------------------------------------------------------------
# Worst direction
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("widths", [(64.0, 50.0), (50.0, 64.0)])
def test_worst_direction_in_either_order(widths):
    bounds = {direction: Bound(width - 0.2, width, 14)
              for direction, width in zip(latchtime.DIRECTIONS, widths)}
    direction, bound = latchtime.worst(bounds)
    assert bound.working == 64.0
    assert direction == latchtime.DIRECTIONS[widths.index(64.0)]


def test_failed_bisection_names_its_direction_and_log(tmp_path):
    log = tmp_path / "write_rise" / "write_pulse.log"
    with pytest.raises(ToolError, match="write 0 to 1: both ends fail") as caught:
        latchtime.bisect_direction("write 0 to 1", lambda width: False, 5.0, 1000.0, 12, log)
    assert caught.value.log == log


def test_undecided_run_keeps_its_own_log(tmp_path):
    def trial(width):
        raise ToolError("undecided, qn ends at 0.6 V", log=tmp_path / "own.log")

    with pytest.raises(ToolError, match="write 0 to 1: undecided, qn ends at 0.6 V") as caught:
        latchtime.bisect_direction("write 0 to 1", trial, 5.0, 1000.0, 12, tmp_path / "other.log")
    assert caught.value.log == tmp_path / "own.log"


def test_worst_of_nothing():
    with pytest.raises(ToolError, match="no direction"):
        latchtime.worst({})


# ----------------------------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------------------------

def _log(tmp_path, values, drop=None, replace=None):
    lines = [f"{name:<20}= {value:e}" for name, value in values.items() if name != drop]
    if replace:
        lines.append(replace)
    log = tmp_path / "run.log"
    log.write_text("  Measurements for Transient Analysis\n\n" + "\n".join(lines) + "\n")
    return log


def test_write_from_a_log(tmp_path):
    log = _log(tmp_path, _written(FALL))
    assert latchtime.write_result(log, latchtime.LATCHES["zu_lat_x1"], FALL, VDD) is True


@pytest.mark.parametrize("drop, replace, reason", [
    ("x_high", None, "measure x_high missing"),
    ("qn_low", "qn_low              = 1.2O0e-06", "measure qn_low unparsed"),
    ("wbl_start", "wbl_start           =  failed", "measure wbl_start failed"),
])
def test_write_log_missing_or_garbled(tmp_path, drop, replace, reason):
    log = _log(tmp_path, _written(FALL), drop=drop, replace=replace)
    with pytest.raises(ToolError, match=reason):
        latchtime.write_result(log, latchtime.LATCHES["zu_lat_x1"], FALL, VDD)


@pytest.mark.parametrize("drop, replace, reason", [
    ("qn_end", None, "measure qn_end missing"),
    ("qn_first", "qn_first            = nan", "measure qn_first not finite"),
    ("qn_high", "\x00\x17 segmentation fault", "measure qn_high missing"),
])
def test_hold_log_missing_or_garbled(tmp_path, drop, replace, reason):
    log = _log(tmp_path, _held(RISE), drop=drop, replace=replace)
    with pytest.raises(ToolError, match=reason):
        latchtime.hold_result(log, RISE, VDD)


def test_empty_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("")
    with pytest.raises(ToolError, match="missing"):
        latchtime.hold_result(log, RISE, VDD)


# ----------------------------------------------------------------------------------------------
# Netlists and decks
# ----------------------------------------------------------------------------------------------

def test_flat_netlist_ports():
    assert worstpath.ports(FLAT, "zu_lat_x1") == ["QN", "D", "WL", "WLB", "VDD", "VSS"]


def test_ports_in_another_order():
    nodes = latchtime.connect("zu_lat_x1", ["VSS", "D", "QN", "WLB", "WL", "VDD"],
                              {"VDD": "vdd", "VSS": "0", "D": "d", "WL": "wl", "WLB": "wlb", "QN": "qn"})
    assert nodes == ["0", "d", "qn", "wlb", "wl", "vdd"]


def test_port_missing():
    with pytest.raises(InputError, match="port WLB missing"):
        latchtime.connect("zu_lat_x1", ["QN", "D", "WL", "VDD", "VSS"],
                          {"VDD": "vdd", "VSS": "0", "D": "d", "WL": "wl", "WLB": "wlb", "QN": "qn"})


def test_port_unknown():
    with pytest.raises(InputError, match="port RESET_B is neither"):
        latchtime.connect("sg13g2_dlhq_1", ["Q", "D", "GATE", "RESET_B", "VDD", "VSS"],
                          {"VDD": "vdd", "VSS": "0", "D": "d", "GATE": "wl", "Q": "q"})


def test_kit_latch_deck_has_no_complement():
    driver_ports = ("QN", "D", "WL", "WLB", "VDD", "VSS")
    setup = latchtime.Setup(latchtime.LATCHES["sg13g2_dlhq_1"], "tt", VDD, (), ("Q", "D", "GATE", "VDD", "VSS"),
                            driver_ports)
    deck = latchtime.render_write(setup, RISE, 100.0)
    assert "\nXdut q wbl16 wl vdd 0 sg13g2_dlhq_1\n" in deck
    assert "\nVwlb" not in deck and "xdut.x" not in deck
    assert deck.count(" zu_lat_x1\n") == 16
    with pytest.raises(InputError, match="complement enable"):
        latchtime.render_hold(setup, RISE, 80.0, 0.0)


def test_write_deck_loads_the_bitline():
    deck = latchtime.render_write(_setup(), FALL, 70.0)
    assert deck.splitlines()[0].startswith("* zupitch write pulse, zu_lat_x1 at tt")
    assert "\nXdriver wbl0 data vdd 0 vdd 0 zu_lat_x1\n" in deck
    assert "\nXhold15 held15 wbl15 0 vdd vdd 0 zu_lat_x1\n" in deck and "Xhold16" not in deck
    assert "\nXdut qn wbl16 wl wlb vdd 0 zu_lat_x1\n" in deck
    assert deck.count("\nRwbl") == 16 and ".param r_row    = {r_per_um * 3.78}" in deck


@pytest.mark.parametrize("delay", [-500.1, 580.1])
def test_hold_delay_outside_its_ends(delay):
    with pytest.raises(InputError, match="outside -500 to 580"):
        latchtime.render_hold(_setup(), RISE, 80.0, delay)


def test_negative_width():
    with pytest.raises(InputError, match="pulse width -0.01 ps"):
        latchtime.render_write(_setup(), RISE, -0.01)


# ----------------------------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------------------------

def _run(argv, capsys):
    code = latchtime.main(argv)
    out, err = capsys.readouterr()
    return code, out, err


@pytest.mark.parametrize("argv, reason", [
    (["write-pulse", "--corner", "tt", "--netlist", "none.spice"], "netlist none.spice: no such file"),
    (["write-pulse", "--corner", "tt", "--netlist", str(CASES / "cli_cases.toml")], "no .subckt zu_lat_x1"),
    (["write-pulse", "--corner", "ff", "--netlist", str(SCHEMATIC)], "corner 'ff': unknown"),
    (["write-pulse", "--netlist", str(SCHEMATIC)], "no corner"),
    (["write-pulse", "--cell", "nokit_dlhq_1", *AT_TT], "cell nokit_dlhq_1: no pin roles of a latch"),
    (["skew-hold", "--cell", "sg13g2_dlhq_1", *AT_TT], "needs a cell with"),
    (["write-pulse", "--cell", "sg13g2_dlhq_1", "--corner", "tt", "--netlist", str(KIT_SPICE),
      "--driver-netlist", "none.spice"], "driver netlist none.spice: no such file"),
    (["skew-hold", *AT_TT, "--skew-ps", "nan"], "--skew-ps nan: outside"),
    (["skew-hold", *AT_TT, "--skew-ps", "1000.1"], "outside -1000 to 1000"),
    (["skew-hold", *AT_TT, "--skew-ps=-1000.1"], "outside -1000 to 1000"),
    (["write-pulse", *AT_TT, "--skew-ps", "80"], "only skew-hold"),
    (["write-pulse", *AT_TT, "--workers", "0"], "--workers 0"),
    (["read-pulse", "--corner", "tt"], "invalid choice"),
])
def test_bad_input(argv, reason, capsys, monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    code, out, err = _run(argv, capsys)
    assert code == 2 and out == ""
    assert len(err.splitlines()) == 1 and reason in err, err


def test_sign_off_header_missing(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(SCHEMATIC))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    code, out, err = _run(["write-pulse"], capsys)
    assert code == 2 and "SIGNOFF_HEADER" in err and "no such file" in err


def test_kit_missing(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    code, out, err = _run(["skew-hold", *AT_TT, "--run-dir", str(tmp_path / "run")], capsys)
    assert code == 2 and out == "" and "no ihp-sg13g2 ngspice setup" in err


def test_ngspice_missing(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    code, out, err = _run(["skew-hold", *AT_TT, "--run-dir", str(tmp_path / "run")], capsys)
    assert code == 1 and out == "" and "ngspice not found on PATH" in err


def test_failing_ngspice(tmp_path, capsys, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'Error: simulation interrupted'\nexit 1\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", str(fake))
    code, out, err = _run(["write-pulse", *AT_TT, "--workers", "1", "--run-dir", str(tmp_path / "run")], capsys)
    assert code == 1 and out == ""
    assert "ngspice exited with 1" in err and "write_pulse.log" in err


# ----------------------------------------------------------------------------------------------
# Simulated at tt on the schematic
# ----------------------------------------------------------------------------------------------

def _parallel(runs):
    """Call every (trial, point) pair on the pool."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda run: run[0](run[1]), runs))


def _sweep(make_trial, points, folder):
    """One run per point through the bench's own deck, each in its own folder."""
    return _parallel([(make_trial(folder / f"point{index}"), point) for index, point in enumerate(points)])


def _bracket(points, verdicts):
    """Last failing and first working point of a sweep that works from some point on."""
    assert not verdicts[0] and verdicts[-1], verdicts
    first = verdicts.index(True)
    assert all(verdicts[first:]), verdicts
    return points[first - 1], points[first]


@pytest.fixture(scope="module")
def write_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("write_tt")
    return folder, latchtime.write_pulse(_setup(), folder, WORKERS)


@pytest.fixture(scope="module")
def hold_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hold_tt")
    return folder, latchtime.skew_hold(_setup(), (0.0, latchtime.SKEW_PS), folder, WORKERS)


def test_write_bisection_in_twelve_steps(write_tt):
    _, bounds = write_tt
    widths = [bound.width for bound in bounds.values()]
    assert [bound.calls for bound in bounds.values()] == [14, 14]
    assert widths == pytest.approx([995.0 / 4096] * 2)


def test_write_just_shorter_fails_just_longer_works(write_tt):
    folder, bounds = write_tt
    direction, bound = latchtime.worst(bounds)
    runs = [(latchtime.write_trial(_setup(), direction, folder / "short"), bound.failing - 0.5),
            (latchtime.write_trial(_setup(), direction, folder / "long"), bound.working + 0.5)]
    assert _parallel(runs) == [False, True]


@pytest.mark.parametrize("direction", latchtime.DIRECTIONS, ids=["rise", "fall"])
def test_write_sweep_brackets_the_bisection(write_tt, direction):
    folder, bounds = write_tt
    verdicts = _sweep(lambda run_dir: latchtime.write_trial(_setup(), direction, run_dir), WIDTHS_PS,
                      folder / f"sweep_{direction.name}")
    failing, working = _bracket(WIDTHS_PS, verdicts)
    assert failing < bounds[direction].working <= working, (verdicts, bounds[direction])


@pytest.mark.parametrize("skew", [0.0, latchtime.SKEW_PS])
@pytest.mark.parametrize("direction", latchtime.DIRECTIONS, ids=["rise", "fall"])
def test_hold_sweep_brackets_the_bisection(hold_tt, direction, skew):
    folder, bounds = hold_tt
    bound = bounds[skew, direction]
    assert bound.calls == 14
    verdicts = _sweep(lambda run_dir: latchtime.hold_trial(_setup(), direction, skew, run_dir), DELAYS_PS,
                      folder / f"sweep_{direction.name}_{skew:g}")
    failing, working = _bracket(DELAYS_PS, verdicts)
    assert failing < bound.working <= working, (verdicts, bound)


def test_late_wlb_adds_to_the_hold_of_a_rising_d(hold_tt):
    # The pMOS of the gate stays on while WLB is low, so a rising D gains about one for one
    _, bounds = hold_tt
    gained = bounds[latchtime.SKEW_PS, RISE].working - bounds[0.0, RISE].working
    assert 0.5 * latchtime.SKEW_PS < gained < 1.1 * latchtime.SKEW_PS


def test_flat_netlist_runs_unchanged(tmp_path):
    setup = _setup(FLAT)
    runs = [(latchtime.write_trial(setup, RISE, tmp_path / "write"), 200.0),
            (latchtime.hold_trial(setup, FALL, 80.0, tmp_path / "hold"), 300.0)]
    assert _parallel(runs) == [True, True]
