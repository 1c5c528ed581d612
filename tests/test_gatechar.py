# ----------------------------------------------------------------------------------------------
# test_gatechar.py: arcs, setup, hold and pulse width of the word clock gate
# ----------------------------------------------------------------------------------------------

import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import pytest

from zupitch import cells, char, gatechar, latchstatic, latchtime, liberty, seqchar, spice, stages, views
from zupitch.bisect import STEPS, Bound
from zupitch.errors import InputError, ToolError
from zupitch.units import parse_value

CASES      = Path(__file__).with_name("cases")
CELL       = "zu_wcg_x1"
MIDRAIL    = CASES / "zu_wcg_x1_midrail.spice"
HALF_SWING = CASES / "zu_wcg_x1_half_swing.spice"
VDD        = 1.2
BAND_V     = 0.12                 # 10% of VDD
NUDGE_V    = 1e-4
NUDGE_NS   = 1e-9
WORKERS    = 2
RISE, FALL = latchtime.DIRECTIONS

# Grid point of the plain sweeps, both slews at the least of the grid
SWEEP_SLEW_NS = 0.0186
SWEEP_STEP_PS = 1
SWEEP_POINTS  = 30


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """The schematic written from the recipe's stages, as `zupitch cell` writes it, without a drawing."""
    spec = cells.recipe(CELL)
    found = stages.stages_of(CELL, spec, parse_value(spec["rstar"]), cells.calibration("tt"))
    devices = [dict(name=device.name, kind=device.kind, drain=device.drain, gate=device.gate, source=device.source,
                    w_um=device.w_um) for stage in found for device in stage.transistors]
    path = tmp_path_factory.mktemp("schematic") / f"{CELL}.spice"
    path.write_text(views.stage_schematic(CELL, stages.ports(found, [spec["output"]]), devices))
    return path


def _bench(netlist=MIDRAIL):
    # The stand-in netlists carry the cell's ports, so the tests that run no simulation take one
    return gatechar.bench_for(CELL, "tt", netlist)


def _waves(deck):
    """PWL points in ns and V of the sources of a deck."""
    waves = {}
    for name, text in re.findall(r"^(V\w+)\s+\S+\s+0\s+PWL\((.*)\)$", deck, re.MULTILINE):
        tokens = text.split()
        waves[name] = [(float(tokens[i].rstrip("n")), float(tokens[i + 1])) for i in range(0, len(tokens), 2)]
    return waves


def _crossings(points, level):
    """Times at which a PWL wave crosses level, each with its sense."""
    found = []
    for (start, first), (end, last) in zip(points, points[1:]):
        if (first - level) * (last - level) < 0:
            found.append((start + (level - first) * (end - start) / (last - first),
                          "rise" if last > first else "fall"))
    return found


def _measure(deck, name):
    return re.search(rf"^\.meas tran {name}\s+(.*)$", deck, re.MULTILINE).group(1)


def test_roles_of_the_recipe():
    roles = gatechar.roles(CELL)
    assert (roles.enable, roles.data, roles.output, roles.complement, roles.inverts) == \
        ("CLK", "GATE", "GCLK", None, False)


# ----------------------------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------------------------

def _measured(first=0.0, check=VDD, low=0.0, high=VDD, end=VDD):
    """Measures of a trial in which GCLK starts low and rises unless given."""
    return {"out_first": first, "out_check": check, "out_low": low, "out_high": high, "out_end": end}


def _low(**given):
    return _measured(**{"check": 0.0, "low": 0.0, "high": 0.0, "end": 0.0, **given})


def _high(**given):
    return _measured(**{"check": VDD, "low": VDD, "high": VDD, "end": VDD, **given})


@pytest.mark.parametrize("end, works", [(VDD - BAND_V + NUDGE_V, True), (BAND_V - NUDGE_V, False)],
                         ids=["high", "low"])
def test_pushout_end_just_inside_a_band(end, works):
    assert gatechar.pushout_verdict(_measured(end=end), VDD) is works


@pytest.mark.parametrize("end", [VDD - BAND_V - NUDGE_V, BAND_V + NUDGE_V], ids=["high", "low"])
def test_pushout_end_just_past_a_band(end):
    with pytest.raises(ToolError, match=f"undecided, output ends at {end:g} V"):
        gatechar.pushout_verdict(_measured(end=end), VDD)


@pytest.mark.parametrize("check, works", [(0.6 + NUDGE_V, True), (0.6 - NUDGE_V, False)], ids=["past", "short"])
def test_pushout_half_vdd_at_the_check_time(check, works):
    assert gatechar.pushout_verdict(_measured(check=check), VDD) is works


@pytest.mark.parametrize("given, works", [
    ({"high": BAND_V - NUDGE_V}, True), ({"high": BAND_V + NUDGE_V}, False),
    ({"low": -BAND_V + NUDGE_V}, True), ({"low": -BAND_V - NUDGE_V}, False),
], ids=["glitch-inside", "glitch-past", "undershoot-inside", "undershoot-past"])
def test_low_band_excursion(given, works):
    assert gatechar.low_verdict(_low(**given), VDD) is works


@pytest.mark.parametrize("given, works", [
    ({"low": VDD - BAND_V + NUDGE_V}, True), ({"low": VDD - BAND_V - NUDGE_V}, False),
    ({"high": VDD + BAND_V - NUDGE_V}, True), ({"high": VDD + BAND_V + NUDGE_V}, False),
], ids=["dip-inside", "dip-past", "overshoot-inside", "overshoot-past"])
def test_high_band_excursion(given, works):
    assert gatechar.band_verdict(_high(**given), VDD) is works


@pytest.mark.parametrize("verdict, other", [(gatechar.low_verdict, VDD), (gatechar.band_verdict, 0.0)],
                         ids=["low", "band"])
@pytest.mark.parametrize("inside", [True, False], ids=["inside", "past"])
def test_end_at_the_other_band(verdict, other, inside):
    offset = BAND_V - NUDGE_V if inside else BAND_V + NUDGE_V
    end = other + offset if other == 0 else other - offset
    values = _measured(low=-1.0, high=2.0, end=end)
    if inside:
        assert verdict(values, VDD) is False
    else:
        with pytest.raises(ToolError, match="undecided"):
            verdict(values, VDD)


@pytest.mark.parametrize("verdict", [gatechar.pushout_verdict, gatechar.low_verdict, gatechar.band_verdict],
                         ids=["pushout", "low", "band"])
@pytest.mark.parametrize("inside", [True, False], ids=["inside", "past"])
def test_output_before_any_edge(verdict, inside):
    first = BAND_V - NUDGE_V if inside else BAND_V + NUDGE_V
    if inside:
        verdict(_measured(first=first), VDD)
    else:
        with pytest.raises(ToolError, match=f"output at {first:g} V before any edge, not at the low rail 0 V"):
            verdict(_measured(first=first), VDD)


def test_rules_of_each_trial():
    found = {key: (rule.verdict, rule.reference, rule.window) for key, rule in gatechar.RULES.items()}
    assert found == {
        ("setup", "rise"): (gatechar.pushout_verdict, 0.5, "run"),
        ("setup", "fall"): (gatechar.low_verdict, None, "run"),
        ("hold", "rise"):  (gatechar.low_verdict, None, "run"),
        ("hold", "fall"):  (gatechar.band_verdict, pytest.approx(0.9), "check"),
        ("width", "rise"): (gatechar.pushout_verdict, 0.5, "run"),
        ("width", "fall"): (gatechar.low_verdict, None, "close"),
    }
    with pytest.raises(InputError, match="constraint 'sutup'"):
        gatechar.rule_of("sutup", RISE)


# ----------------------------------------------------------------------------------------------
# Timelines
# ----------------------------------------------------------------------------------------------

ENABLE_SLEW_NS = 0.0186
CLOCK_SLEW_NS  = 0.3294
REFERENCE_NS   = 0.05

# Ends by hand. The ramps are 0.031 and 0.549 ns, and the ends lie 0.2 ns and 1.0 ns beyond half their
# sum of 0.58 ns, or beyond the clock ramp for the width.
HAND_ENDS      = {"setup": (-0.49, 1.29), "hold": (-1.29, 0.49), "width": (0.001, 1.549)}


def _deck(kind, direction, time_ns):
    """The trial deck that gatechar.trial renders, read back from a stand-in run."""
    rule = gatechar.rule_of(kind, direction)
    reference_ns = REFERENCE_NS if rule.reference is not None else None
    timeline = seqchar.timeline_of(kind, _bench(), direction, ENABLE_SLEW_NS, CLOCK_SLEW_NS, time_ns,
                                   reference_ns or 0.0)
    check_ns = seqchar.check_time(timeline, reference_ns)
    window_ns = {"run": None, "check": check_ns, "close": timeline.moving}[rule.window]
    deck = seqchar.check_deck(_bench(), "timeline", timeline, (ENABLE_SLEW_NS, CLOCK_SLEW_NS), check_ns,
                              window_ns=window_ns)
    waves = _waves(deck)
    return deck, waves, {name: _crossings(points, VDD / 2) for name, points in waves.items()}


@pytest.mark.parametrize("kind", seqchar.KINDS)
def test_ends_by_hand(kind):
    assert seqchar.ends(kind, ENABLE_SLEW_NS, CLOCK_SLEW_NS) == pytest.approx(HAND_ENDS[kind], abs=1e-12)


@pytest.mark.parametrize("kind", seqchar.KINDS)
@pytest.mark.parametrize("end", [0, 1], ids=["failing", "working"])
def test_time_just_past_an_end(kind, end):
    at = seqchar.ends(kind, ENABLE_SLEW_NS, CLOCK_SLEW_NS)[end]
    _deck(kind, RISE, at)
    with pytest.raises(InputError, match=f"outside {HAND_ENDS[kind][0]:g} to {HAND_ENDS[kind][1]:g} ns"):
        _deck(kind, RISE, at + (NUDGE_NS if end else -NUDGE_NS))


def test_setup_enable_edge_before_the_clock_rise():
    # CLK rises at 0.5 + 0.0155 + 1.29 ns, the rising GATE 0.05 ns earlier, and GCLK is read 10% beyond
    # the 0.05 ns reference after the CLK rise
    deck, waves, found = _deck("setup", RISE, 0.05)
    assert sorted(waves) == ["Vd", "Ven"]
    assert found["Ven"] == [(pytest.approx(1.8055, abs=1e-6), "rise")]
    assert found["Vd"] == [(pytest.approx(1.7555, abs=1e-6), "rise")]
    assert waves["Ven"][0] == (0.0, 0.0)
    assert _measure(deck, "out_check") == "find v(out) at=1.860500n"


def test_hold_window_opens_at_the_check_time():
    # The falling GATE 0.02 ns after the CLK rise, and GCLK watched from 10% beyond the reference
    deck, _, found = _deck("hold", FALL, 0.02)
    assert found["Ven"] == [(pytest.approx(1.8055, abs=1e-6), "rise")]
    assert found["Vd"] == [(pytest.approx(1.8255, abs=1e-6), "fall")]
    assert _measure(deck, "out_check") == "find v(out) at=1.860500n"
    assert _measure(deck, "out_low") == "min  v(out) from=1.860500n to=4.980000n"


def test_low_band_watched_over_the_whole_run():
    deck, _, _ = _deck("setup", FALL, 0.05)
    assert _measure(deck, "out_low") == "min  v(out) from=0.25n to=4.980000n"
    assert _measure(deck, "out_check") == "find v(out) at=4.979000n"


def test_low_pulse_narrower_than_its_ramp():
    # CLK rises at 0.7745 ns, GATE moves at 1.3645 ns and the low pulse starts at 1.9545 ns. A 0.2 ns pulse
    # on a 0.549 ns ramp falls 0.1 ns past 50% at 1.2 / 0.549 V/ns and turns at 1.2 - 0.818579 V. The
    # falling GATE's window opens at the closing rise.
    deck, waves, found = _deck("width", FALL, 0.2)
    assert found["Ven"] == [(pytest.approx(0.7745, abs=1e-6), "rise"), (pytest.approx(1.9545, abs=1e-6), "fall"),
                            (pytest.approx(2.1545, abs=1e-6), "rise")]
    assert found["Vd"] == [(pytest.approx(1.3645, abs=1e-6), "fall")]
    trough = min(waves["Ven"][2:], key=lambda point: point[1])
    assert trough == (pytest.approx(2.0545, abs=1e-6), pytest.approx(VDD - 0.818579, abs=1e-6))
    assert _measure(deck, "out_high") == "max  v(out) from=2.154500n to=5.329000n"


def test_pulse_check_follows_the_closing_rise():
    deck, waves, found = _deck("width", RISE, 0.8)
    assert [time for time, _ in found["Ven"]] == pytest.approx([0.7745, 1.9545, 2.7545], abs=1e-6)
    assert min(level for _, level in waves["Ven"][2:]) == 0.0
    assert _measure(deck, "out_check") == "find v(out) at=2.809500n"


def _reference_deck(monkeypatch, kind, direction):
    decks = []

    def run(sim, run_dir, deck_name, deck_text, log_name="ngspice.log"):
        decks.append(deck_text)
        raise ToolError("stand-in run")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(ToolError, match="stand-in run"):
        gatechar.reference_time(_bench(), None, Path("unused"), kind, direction, ENABLE_SLEW_NS, CLOCK_SLEW_NS)
    return decks[0]


@pytest.mark.parametrize("kind, direction, line", [
    ("setup", RISE, "trig v(en) val=0.6 rise=1 targ v(out) val=0.6 rise=1"),
    ("hold",  FALL, "trig v(en) val=0.6 rise=1 targ v(out) val=1.08 rise=1"),
    ("width", RISE, "trig v(en) val=0.6 rise=2 targ v(out) val=0.6 rise=1"),
], ids=["setup", "hold", "width"])
def test_reference_from_the_closing_rise(monkeypatch, kind, direction, line):
    assert _measure(_reference_deck(monkeypatch, kind, direction), "delay") == line


@pytest.mark.parametrize("kind, direction", [("setup", FALL), ("hold", RISE), ("width", FALL)])
def test_no_reference_where_the_output_stays_low(kind, direction):
    with pytest.raises(InputError, match="no reference run"):
        gatechar.reference_time(_bench(), None, Path("unused"), kind, direction, ENABLE_SLEW_NS, CLOCK_SLEW_NS)
    with pytest.raises(InputError, match="given without a reference run"):
        gatechar.trial(_bench(), None, Path("unused"), kind, direction, ENABLE_SLEW_NS, CLOCK_SLEW_NS, 0.05)


# ----------------------------------------------------------------------------------------------
# Trials from a log
# ----------------------------------------------------------------------------------------------

TRIAL_LOG = "out_first = 0\nout_check = 0\nout_low = -0.05\nout_high = 0.02\nout_end = 0\n"


def _logged(monkeypatch, text):
    def run(sim, run_dir, deck_name, deck_text, log_name="ngspice.log"):
        log = Path(run_dir) / log_name
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(text)
        return log

    monkeypatch.setattr(spice, "run", run)


def test_trial_from_a_log(tmp_path, monkeypatch):
    _logged(monkeypatch, TRIAL_LOG)
    assert gatechar.trial(_bench(), None, tmp_path, "hold", RISE, ENABLE_SLEW_NS, CLOCK_SLEW_NS)(0.0) is True
    trial = gatechar.trial(_bench(), None, tmp_path, "setup", RISE, ENABLE_SLEW_NS, CLOCK_SLEW_NS, REFERENCE_NS)
    assert trial(0.0) is False


@pytest.mark.parametrize("text, reason", [
    (TRIAL_LOG.replace("out_end = 0\n", ""), "measure out_end missing"),
    (TRIAL_LOG.replace("out_check = 0", "out_check = failed"), "measure out_check failed"),
    (TRIAL_LOG.replace("out_low = -0.05", "out_low = -O.05"), "measure out_low unparsed"),
    (TRIAL_LOG + "Error: no such vector out\n", "ngspice reported"),
    ("", "measure out_first missing"),
], ids=["missing", "failed", "garbled", "error", "empty"])
def test_trial_log_missing_or_garbled(tmp_path, monkeypatch, text, reason):
    _logged(monkeypatch, text)
    with pytest.raises(ToolError, match=reason):
        gatechar.trial(_bench(), None, tmp_path, "setup", FALL, ENABLE_SLEW_NS, CLOCK_SLEW_NS)(0.0)


def test_reference_that_ends_low(tmp_path, monkeypatch):
    _logged(monkeypatch, TRIAL_LOG + "delay = 5e-11\n")
    with pytest.raises(ToolError, match="setup reference, enable 0 to 1: output ends at 0 V, not high"):
        gatechar.reference_time(_bench(), None, tmp_path, "setup", RISE, ENABLE_SLEW_NS, CLOCK_SLEW_NS)


# ----------------------------------------------------------------------------------------------
# Bisection of a constraint
# ----------------------------------------------------------------------------------------------

def _threshold(monkeypatch, at):
    """A clock gate that works from a time on, with a fixed reference and no simulator."""
    monkeypatch.setattr(gatechar, "reference_time", lambda *args: REFERENCE_NS)
    monkeypatch.setattr(gatechar, "trial", lambda *args: lambda time: time >= at)


@pytest.mark.parametrize("kind", seqchar.KINDS)
@pytest.mark.parametrize("end", [0, 1], ids=["failing", "working"])
def test_threshold_just_inside_an_end(tmp_path, monkeypatch, kind, end):
    failing, working = seqchar.ends(kind, ENABLE_SLEW_NS, CLOCK_SLEW_NS)
    at = (failing + NUDGE_NS) if end == 0 else (working - NUDGE_NS)
    _threshold(monkeypatch, at)
    bound = gatechar.constraint(_bench(), None, tmp_path, kind, FALL, ENABLE_SLEW_NS, CLOCK_SLEW_NS)
    assert bound.failing < at <= bound.working
    assert bound.working - bound.failing == pytest.approx((working - failing) / 2 ** STEPS)


@pytest.mark.parametrize("kind", seqchar.KINDS)
@pytest.mark.parametrize("end, reason", [(0, "both ends work"), (1, "both ends fail")],
                         ids=["failing", "working"])
def test_threshold_just_past_an_end(tmp_path, monkeypatch, kind, end, reason):
    failing, working = seqchar.ends(kind, ENABLE_SLEW_NS, CLOCK_SLEW_NS)
    _threshold(monkeypatch, (failing - NUDGE_NS) if end == 0 else (working + NUDGE_NS))
    label = f"{CELL} tt {kind}, enable 1 to 0, slews {ENABLE_SLEW_NS:g} and {CLOCK_SLEW_NS:g} ns: {reason}"
    with pytest.raises(ToolError, match=re.escape(label)) as caught:
        gatechar.constraint(_bench(), None, tmp_path, kind, FALL, ENABLE_SLEW_NS, CLOCK_SLEW_NS)
    assert caught.value.log == tmp_path / "char_check.log"


# The mid-rail output fails its first run, the half swing ends between the bands once CLK has risen
@pytest.mark.parametrize("netlist, kind, direction, reason", [
    (MIDRAIL, "setup", RISE, "setup, enable 0 to 1, slews 0.0186 and 0.0186 ns: output at 0.6 V before any edge, "
                             "not at the low rail 0 V"),
    (MIDRAIL, "hold", RISE, "hold, enable 0 to 1, slews 0.0186 and 0.0186 ns: output at 0.6 V before any edge"),
    (HALF_SWING, "hold", FALL, "hold reference, enable 1 to 0: output ends at 0.6 V, not high"),
    (HALF_SWING, "setup", FALL, "setup, enable 1 to 0, slews 0.0186 and 0.0186 ns: undecided, output ends at 0.6 V"),
], ids=["midrail-setup", "midrail-hold", "half-swing-hold", "half-swing-setup"])
def test_bench_that_never_settles(tmp_path, netlist, kind, direction, reason):
    with pytest.raises(ToolError, match=re.escape(reason)) as caught:
        gatechar.constraint(_bench(netlist), spice.simulator(), tmp_path, kind, direction, SWEEP_SLEW_NS,
                            SWEEP_SLEW_NS)
    assert Path(caught.value.log).is_file()


@pytest.mark.parametrize("measure", ["high", "low"])
def test_arc_of_a_bench_that_never_settles(tmp_path, measure):
    bench = _bench(MIDRAIL)
    slew_ns, load_pf = char.SLEWS_NS[0], char.LOADS_PF[0]
    sim = spice.simulator()
    # GCLK sits at the delay threshold, so its crossings fail to measure before its levels are read
    with pytest.raises(ToolError, match="failed|not settled"):
        if measure == "high":
            case = gatechar.clock_case(bench)
            deck = char.arc_deck(CELL, "tt", list(bench.header), list(bench.ports), case, slew_ns, load_pf,
                                 bench.rstar_ohm, VDD, output="GCLK")
            char.arc_point(char.run_deck(sim, tmp_path / "high", deck), case, slew_ns, load_pf, bench.rstar_ohm, VDD)
        else:
            log = char.run_deck(sim, tmp_path / "low", gatechar.fall_deck(bench, slew_ns, load_pf))
            gatechar.fall_point(log, bench, slew_ns, load_pf)


def _finished(working):
    return SimpleNamespace(result=lambda: Bound(working - 0.001, working, STEPS + 2))


@pytest.mark.parametrize("rise, fall", [((0.07, 0.30, 0.50), (0.09, 0.20, 0.55)),
                                        ((0.09, 0.20, 0.55), (0.07, 0.30, 0.50))], ids=["rise-first", "fall-first"])
def test_tables_from_the_bisections(rise, fall):
    # Setup and hold rise by 10 ps per GATE slew and 1 ps per CLK slew; the width is the greater of both
    # GATE edges at each CLK slew
    checks = {(kind, edge, enable, clock): _finished(0.010 * enable + 0.001 * clock)
              for kind in ("setup", "hold") for edge in ("rise", "fall") for enable in range(3) for clock in range(3)}
    for edge, widths in (("rise", rise), ("fall", fall)):
        checks.update({("width", edge, None, clock): _finished(width) for clock, width in enumerate(widths)})
    gate = gatechar.Gate(CELL, 18.144, gatechar.roles(CELL), inputs=["CLK", "GATE"])
    seqchar.collect_constraints(checks, gate)
    assert gate.width == [0.09, 0.30, 0.55]
    assert gate.setup["fall"][2][1] == pytest.approx(0.021) and gate.hold["rise"][1][2] == pytest.approx(0.012)


# ----------------------------------------------------------------------------------------------
# Setup and hold against a plain sweep
# ----------------------------------------------------------------------------------------------

SWEPT = {"setup": RISE, "hold": FALL}


@pytest.fixture(scope="module")
def swept(schematic, tmp_path_factory):
    """Setup of a rising GATE and hold of a falling GATE on the schematic at tt, bisected and swept in 1 ps
    steps with the same deck and reference."""
    folder = tmp_path_factory.mktemp("gatechar")
    sim = spice.simulator()
    bench = _bench(schematic)
    slew = SWEEP_SLEW_NS

    def one(kind, time_ps, name, reference_ns):
        trial = gatechar.trial(bench, sim, folder / name, kind, SWEPT[kind], slew, slew, reference_ns)
        return trial(time_ps * 1e-3)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        bounds = {kind: pool.submit(gatechar.constraint, bench, sim, folder / kind, kind, direction, slew, slew)
                  for kind, direction in SWEPT.items()}
        references = {kind: pool.submit(gatechar.reference_time, bench, sim, folder / f"reference_{kind}", kind,
                                        direction, slew, slew)
                      for kind, direction in SWEPT.items()}
        bounds = {kind: job.result() for kind, job in bounds.items()}
        references = {kind: job.result() for kind, job in references.items()}

        times, jobs = {}, {}
        for kind in SWEPT:
            middle = round(bounds[kind].working * 1e3)
            times[kind] = [middle + SWEEP_STEP_PS * (step - SWEEP_POINTS // 2) for step in range(SWEEP_POINTS)]
            jobs[kind] = [pool.submit(one, kind, time_ps, f"{kind}_{index}", references[kind])
                          for index, time_ps in enumerate(times[kind])]
        verdicts = {kind: [job.result() for job in found] for kind, found in jobs.items()}
    return bounds, times, verdicts


@pytest.mark.parametrize("kind", SWEPT)
def test_bisection_in_twelve_steps(swept, kind):
    bounds = swept[0]
    failing, working = seqchar.ends(kind, SWEEP_SLEW_NS, SWEEP_SLEW_NS)
    assert bounds[kind].calls == STEPS + 2
    assert bounds[kind].width == pytest.approx((working - failing) / 2 ** STEPS)


@pytest.mark.parametrize("kind", SWEPT)
def test_sweep_changes_once_at_the_bisected_bound(swept, kind):
    bounds, times, verdicts = swept
    found = verdicts[kind]
    changes = [index for index in range(1, len(found)) if found[index] != found[index - 1]]
    assert len(changes) == 1 and found[0] is False and found[-1] is True, list(zip(times[kind], found))
    index = changes[0]
    transition = (times[kind][index - 1] + times[kind][index]) / 2
    assert abs(bounds[kind].working * 1e3 - transition) <= SWEEP_STEP_PS, (bounds[kind], transition)


# ----------------------------------------------------------------------------------------------
# Clock arc
# ----------------------------------------------------------------------------------------------

HAND_SLEW = 0.3294              # ns, 20 to 80%
HAND_LOAD = 0.0648              # pF
ARC_AGREE = 0.02                # the decks differ in source form, time step and measures only


def test_fall_timeline_by_hand():
    # Ramps 0.031 ns, settling 2 ns + 10 x 1.5 x 10 kOhm x 6 fF = 2.9 ns, gap 0.3 ns
    times = gatechar.fall_timeline(_bench(), 0.0186, 0.001)
    assert [at for at, _, _ in times["clock"]] == pytest.approx([0.5155, 3.4465])
    assert [level for _, _, level in times["clock"]] == [1, 0]
    assert times["enable"] == ((pytest.approx(0.8465), pytest.approx(0.031), 0),)
    assert (times["start"], times["stop"]) == pytest.approx((3.431, 6.362))


def test_fall_deck_measures_the_clock_fall():
    deck = gatechar.fall_deck(_bench(), 0.0186, 0.001)
    found = {name: _crossings(points, VDD / 2) for name, points in _waves(deck).items()}
    assert found == {"Vclk": [(pytest.approx(0.5155, abs=1e-6), "rise"), (pytest.approx(3.4465, abs=1e-6), "fall")],
                     "Vgate": [(pytest.approx(0.8465, abs=1e-6), "fall")]}
    assert re.search(r"^Xdut out clk gate vdd 0 zu_wcg_x1$", deck, re.MULTILINE)
    assert _measure(deck, "d_fall") == "trig v(clk) val=0.6 fall=1 targ v(out) val=0.6 fall=1"
    assert _measure(deck, "s_fall") == "trig v(out) val=0.96 fall=1 targ v(out) val=0.24 fall=1"


FALL_LOG = {"d_fall": 4.4e-11, "s_fall": 3.3e-11, "q_fall": -6.0e-15, "i_before": -1.0e-9, "i_after": -1.0e-9,
            "v_before": VDD, "v_after": 0.0}


def _fall_log(tmp_path, **changes):
    log = tmp_path / "ngspice.log"
    log.write_text("".join(f"{name:<20}=  {value}\n" for name, value in {**FALL_LOG, **changes}.items()))
    return log


def test_fall_point_by_hand(tmp_path):
    point = gatechar.fall_point(_fall_log(tmp_path), _bench(), 0.0186, 0.001)
    assert point.delay == pytest.approx({"fall": 0.044}) and point.slew == pytest.approx({"fall": 0.033})

    # 6 fJ from the supply, less 1 nA x 1.2 V over 2.931 ns, and no load charge on a fall
    assert point.energy == pytest.approx({"fall": (7.2e-15 - 3.5172e-18) * 1e12})


@pytest.mark.parametrize("share, settled", [(0.0099, True), (0.0101, False)])
def test_fall_output_settled_limit(tmp_path, share, settled):
    log = _fall_log(tmp_path, v_before=VDD - share * VDD)
    if settled:
        gatechar.fall_point(log, _bench(), 0.0186, 0.001)
    else:
        with pytest.raises(ToolError, match="at v_before, not settled"):
            gatechar.fall_point(log, _bench(), 0.0186, 0.001)


@pytest.mark.parametrize("change, reason", [
    ({"s_fall": "failed"}, "s_fall failed"),
    ({"d_fall": "4.4e-1l"}, "d_fall unparsed"),
    ({"d_fall": -1e-12}, "d_fall = -1e-12 is not above zero"),
])
def test_fall_log_garbled(tmp_path, change, reason):
    with pytest.raises(ToolError, match=reason):
        gatechar.fall_point(_fall_log(tmp_path, **change), _bench(), 0.0186, 0.001)


def _point(rise, fall, energy):
    return char.Point(delay={"rise": rise, "fall": fall}, slew={"rise": rise / 2, "fall": fall / 2},
                      energy={"rise": energy, "fall": energy}, charge={})


@pytest.mark.parametrize("high_fall, low_fall", [(0.08, 0.07), (0.07, 0.08)], ids=["high-slower", "low-slower"])
def test_slower_fall_in_either_order(high_fall, low_fall):
    high = _point(0.06, high_fall, 0.004)
    low = char.Point(delay={"fall": low_fall}, slew={"fall": low_fall / 2}, energy={"fall": 0.010}, charge={})
    point = gatechar.clock_point(high, low)
    assert point.delay == pytest.approx({"rise": 0.06, "fall": 0.08})
    assert point.slew == pytest.approx({"rise": 0.03, "fall": 0.04})
    assert point.energy == pytest.approx({"rise": 0.004, "fall": 0.007})


def test_arc_against_hand_deck(schematic, tmp_path):
    bench = _bench(schematic)
    sim = spice.simulator()

    # Hand deck
    hand_dir = tmp_path / "hand"
    hand_dir.mkdir()
    shutil.copyfile(schematic, hand_dir / schematic.name)
    log = spice.run(sim, hand_dir, "char_wcg_fall_tt.sp", (CASES / "char_wcg_fall_tt.sp").read_text())
    hand = {name: value * 1e9 for name, value in
            spice.read_measures(log, ("delay_rise", "delay_fall", "slew_fall")).items()}

    # Characteriser's deck of the fall with GATE low
    log = char.run_deck(sim, tmp_path / "low", gatechar.fall_deck(bench, HAND_SLEW, HAND_LOAD))
    point = gatechar.fall_point(log, bench, HAND_SLEW, HAND_LOAD)
    assert abs(point.delay["fall"] - hand["delay_fall"]) <= ARC_AGREE * hand["delay_fall"], (point, hand)
    assert abs(point.slew["fall"] - hand["slew_fall"]) <= ARC_AGREE * hand["slew_fall"], (point, hand)

    # Rise and fall far enough apart that a swapped edge fails above
    assert abs(hand["delay_rise"] - hand["delay_fall"]) > 2 * ARC_AGREE * hand["delay_rise"], hand


# ----------------------------------------------------------------------------------------------
# Leakage states and pin capacitance
# ----------------------------------------------------------------------------------------------

def test_leak_states_by_hand():
    # The latch holds while CLK is high, so GCLK is the stored value
    roles = gatechar.roles(CELL)
    found = {(state.stored, state.data): seqchar.leak_when(roles, state, closed=1)
             for state in latchstatic.leak_states()}
    assert found == {(0, 0): "!GATE&CLK&!GCLK", (0, 1): "GATE&CLK&!GCLK", (1, 0): "!GATE&CLK&GCLK",
                     (1, 1): "GATE&CLK&GCLK"}
    assert len(set(found.values())) == len(found)


def test_pin_cases_and_outputs_by_hand():
    # GCLK is low while the latch is open and the stored value once CLK has risen
    spec = latchstatic.latch(CELL)
    cases = {case.index: (case.closed, case.pins, latchstatic._expected_outputs(spec, case))
             for case in latchstatic.pin_cases(CELL)}
    assert cases == {"c0": (False, (("GATE", 1),), (0, 0)), "c1": (True, (("GATE", 1),), (0, 0)),
                     "c2": (True, (("GATE", 0),), (1, 1)), "c3": (False, (("CLK", 1),), (0, 0)),
                     "c4": (False, (("CLK", 1),), (1, 0))}


def test_capacitance_by_hand():
    # fF per case: GATE of the open latch counts, GATE of the closed latch does not, CLK is the mean
    charges = {("c0", "GATE"): {"rise": 3.0, "fall": 3.2}, ("c1", "GATE"): {"rise": 50.0, "fall": 60.0},
               ("c2", "GATE"): {"rise": 70.0, "fall": 80.0}, ("c3", "CLK"): {"rise": 2.0, "fall": 2.4},
               ("c4", "CLK"): {"rise": 3.0, "fall": 3.0}}
    found = seqchar.capacitance(charges, gatechar.roles(CELL))
    assert found == {"GATE": pytest.approx((0.0030, 0.0032)), "CLK": pytest.approx((0.0025, 0.0027))}


# ----------------------------------------------------------------------------------------------
# Liberty and Verilog
# ----------------------------------------------------------------------------------------------

GRID  = (0.0186, 0.3294, 2.5074)
SHARE = (0.0966 - 0.0186) / (0.3294 - 0.0186)        # of the first grid step at the specify slew


def _checks(base):
    """A 3 x 3 table that rises by 10 ps per GATE slew and by 1 ps per CLK slew, so a transposed one differs."""
    return [[base + 0.010 * enable + 0.001 * clock for clock in range(3)] for enable in range(3)]


def _arc_table(base):
    return [[base + 0.01 * slew + 0.001 * load for load in range(len(char.LOADS_PF))]
            for slew in range(len(char.SLEWS_NS))]


def _gate(setup_rise=None):
    arc = char.Arc("CLK", "positive_unate", delay={"rise": _arc_table(0.26), "fall": _arc_table(0.24)},
                   slew={"rise": _arc_table(0.25), "fall": _arc_table(0.19)},
                   energy={"rise": _arc_table(0.004), "fall": _arc_table(0.008)})
    return gatechar.Gate(CELL, 18.144, gatechar.roles(CELL), inputs=["CLK", "GATE"],
                         capacitance={"CLK": (0.0022, 0.0023), "GATE": (0.0033, 0.0034)}, arcs=[arc],
                         setup={"rise": setup_rise or _checks(0.050), "fall": _checks(0.030)},
                         hold={"rise": _checks(-0.040), "fall": _checks(-0.010)}, width=[0.100, 0.250, 0.550],
                         leakage=[("!GATE&CLK&!GCLK", 100.0), ("GATE&CLK&!GCLK", 110.0), ("!GATE&CLK&GCLK", 140.0),
                                  ("GATE&CLK&GCLK", 120.0)], function="CLK * IQ")


def _write(tmp_path, text):
    path = tmp_path / "zupitch_tt.lib"
    path.write_text(text)
    return path


@pytest.fixture
def library(tmp_path):
    return liberty.read(_write(tmp_path, char.liberty_text("tt", [_gate()])))


def _timing(pin, kind):
    return next(timing for timing in pin.find("timing") if timing.attrs.get("timing_type") == kind)


def _constraints_match(library, gate):
    """True when the setup and hold tables read back equal the gate's, row by GATE slew."""
    enable = library.one("cell", CELL).one("pin", "GATE")
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            table = liberty.Table.of(_timing(enable, f"{kind}_rising").one(f"{edge}_constraint"))
            expected = getattr(gate, kind)[edge]
            if any(abs(value - want) > 1e-9 for row, wanted in zip(table.values, expected)
                   for value, want in zip(row, wanted)):
                return False
    return True


def test_liberty_clock_gating_cell(library):
    cell = library.one("cell", CELL)
    assert cell.attrs["clock_gating_integrated_cell"] == "latch_posedge"
    group = cell.one("latch")
    assert group.args == ["IQ", "IQN"]
    assert (group.attrs["data_in"], group.attrs["enable"]) == ("GATE", "!CLK")
    output = cell.one("pin", "GCLK")
    assert (output.attrs["clock_gate_out_pin"], output.attrs["direction"], output.attrs["function"]) == \
        ("true", "output", "CLK * IQ")
    timing = output.one("timing")
    assert (timing.attrs["related_pin"], timing.attrs["timing_sense"], timing.attrs["timing_type"]) == \
        ("CLK", "positive_unate", "combinational")
    assert float(cell.attrs["cell_leakage_power"]) == 117.5
    assert [state.attrs["when"] for state in cell.find("leakage_power")] == \
        ["!GATE&CLK&!GCLK", "GATE&CLK&!GCLK", "!GATE&CLK&GCLK", "GATE&CLK&GCLK"]


def test_liberty_input_pins(library):
    cell = library.one("cell", CELL)
    clock, enable = cell.one("pin", "CLK"), cell.one("pin", "GATE")
    assert (clock.attrs["clock"], clock.attrs["clock_gate_clock_pin"]) == ("true", "true")
    assert enable.attrs["clock_gate_enable_pin"] == "true" and "clock" not in enable.attrs
    assert (float(enable.attrs["rise_capacitance"]), float(enable.attrs["fall_capacitance"])) == (0.0033, 0.0034)
    assert sorted(timing.attrs["timing_type"] for timing in enable.find("timing")) == ["hold_rising", "setup_rising"]
    assert all(timing.attrs["related_pin"] == "CLK" for timing in enable.find("timing"))


def test_liberty_constraints_read_back(library):
    assert _constraints_match(library, _gate())
    table = liberty.Table.of(_timing(library.one("cell", CELL).one("pin", "GATE"), "setup_rising")
                             .one("rise_constraint"))
    assert table.index_1 == GRID and table.index_2 == GRID
    assert table.lookup(GRID[2], GRID[0]) == pytest.approx(0.070)


@pytest.mark.parametrize("fault", ["swapped", "transposed"])
def test_liberty_read_back_catches_a_bad_table(tmp_path, fault):
    gate = _gate()
    if fault == "swapped":
        text = char.liberty_text("tt", [gate])
        text = text.replace("rise_constraint (CONSTRAINT", "@").replace("fall_constraint (CONSTRAINT",
                                                                       "rise_constraint (CONSTRAINT")
        text = text.replace("@", "fall_constraint (CONSTRAINT")
    else:
        text = char.liberty_text("tt", [_gate(setup_rise=[list(row) for row in zip(*_checks(0.050))])])
    assert not _constraints_match(liberty.read(_write(tmp_path, text)), gate)


def test_liberty_pulse_width(library):
    clock = library.one("cell", CELL).one("pin", "CLK")
    timing = clock.one("timing")
    assert (timing.attrs["timing_type"], timing.attrs["related_pin"]) == ("min_pulse_width", "CLK")
    assert timing.find("rise_constraint") == []
    profile = liberty.Profile.of(timing.one("fall_constraint"))
    assert profile.index_1 == GRID and profile.values == pytest.approx((0.100, 0.250, 0.550))


def _tool(command, tmp_path):
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def test_liberty_read_by_opensta_and_yosys(tmp_path):
    path = _write(tmp_path, char.liberty_text("tt", [_gate()]))
    (tmp_path / "read.tcl").write_text(f"read_liberty {path}\nexit\n")
    for command in (["sta", "-no_splash", "-exit", "read.tcl"], ["yosys", "-p", f"read_liberty -lib {path}"],
                    ["yosys", "-p", f"read_liberty {path}"]):
        code, text = _tool(command, tmp_path)
        assert code == 0 and not re.search(r"warning|error", text, re.IGNORECASE), (command, text)


# By hand at both slews 0.0966 ns, 0.078 / 0.3108 = 0.2509653 of the first grid step: 11 ps times that
# share over each base, and 150 ps times it over the first width
HAND_CHECKS = {("setup", "rise"): 0.050 + 0.011 * SHARE, ("setup", "fall"): 0.030 + 0.011 * SHARE,
               ("hold", "rise"): -0.040 + 0.011 * SHARE, ("hold", "fall"): -0.010 + 0.011 * SHARE,
               "width": 0.100 + 0.150 * SHARE}


def test_specify_values_by_hand(library):
    checks = char.specify_checks(library, CELL, "GATE", "CLK", closing="rising", pulse="fall")
    assert checks == {key: pytest.approx(value, abs=1e-9) for key, value in HAND_CHECKS.items()}
    assert char.specify_delays(library, CELL, "GCLK") == {"CLK": (pytest.approx(0.271), pytest.approx(0.251))}


def test_specify_refuses_the_latch_edge(library):
    with pytest.raises(InputError, match="GATE has a setup_rising check against 'CLK', not a check against the "
                                         "falling edge of CLK"):
        char.specify_checks(library, CELL, "GATE", "CLK")


def test_verilog_specify_lines(library, schematic):
    timing = dict(delays=char.specify_delays(library, CELL, "GCLK"),
                  checks=char.specify_checks(library, CELL, "GATE", "CLK", closing="rising", pulse="fall"))
    text = views.stage_verilog(CELL, cells.recipe(CELL), ["GCLK", "CLK", "GATE", "VDD", "VSS"], timing=timing,
                               source="lib/zupitch_tt.lib")
    lines = text.splitlines()
    start = lines.index("  specify")
    assert lines[start:lines.index("  endspecify") + 1] == [
        "  specify",
        "    (CLK => GCLK) = (0.2710, 0.2510);",
        "    $setuphold(posedge CLK, posedge GATE, 0.0528, -0.0372);",
        "    $setuphold(posedge CLK, negedge GATE, 0.0328, -0.0072);",
        "  endspecify",
    ]


# ----------------------------------------------------------------------------------------------
# Cells that the characteriser refuses
# ----------------------------------------------------------------------------------------------

GATE_RECIPE = """rstar  = "10k"
corner = "tt"
output = "{output}"
sites  = 10
model  = "{model}"
clock  = "CLK"
enable = "GATE"

[[stage]]
kind     = "gate"
function = "!(CLK*GATE)"
output   = "{output}"
"""


@pytest.mark.parametrize("name, model, output, reason", [
    ("zu_wcg_x1", "latch", "GCLK", "cell zu_wcg_x1: recipe model 'latch', not a clock gate ('clockgate')"),
    ("zu_wcg_x2", "clockgate", "GCLK", "cell zu_wcg_x2: no pin roles of a clock gate, use zu_wcg_x1"),
    ("zu_wcg_x1", "clockgate", "ECK", "cell zu_wcg_x1: recipe pins {'clock': 'CLK', 'enable': 'GATE', "
                                      "'output': 'ECK'}, the characteriser knows clock CLK, enable GATE, output GCLK"),
], ids=["latch", "unknown", "other-output"])
def test_recipe_refused(tmp_path, monkeypatch, name, model, output, reason):
    recipes = tmp_path / "recipes"
    (recipes / name).mkdir(parents=True)
    (recipes / name / "recipe.toml").write_text(GATE_RECIPE.format(model=model, output=output))
    monkeypatch.setattr(cells, "RECIPES", recipes)
    with pytest.raises(InputError, match=re.escape(reason)):
        gatechar.roles(name)


def test_non_clockgate_recipe_refused():
    with pytest.raises(InputError, match="cell zu_lat_x1: recipe model 'latch', not a clock gate"):
        gatechar.roles("zu_lat_x1")


def test_clock_gate_with_other_pins_refused_before_any_run(tmp_path, monkeypatch):
    recipes = tmp_path / "recipes"
    (recipes / CELL).mkdir(parents=True)
    (recipes / CELL / "recipe.toml").write_text(GATE_RECIPE.format(model="clockgate", output="ECK"))
    monkeypatch.setattr(cells, "RECIPES", recipes)

    def started():
        raise AssertionError("simulator started before the recipes were checked")

    monkeypatch.setattr(spice, "simulator", started)
    with pytest.raises(InputError, match="the characteriser knows clock CLK"):
        char.run(tmp_path / "build", ["tt"], names=[CELL])
    assert not (tmp_path / "build" / "char").exists()
