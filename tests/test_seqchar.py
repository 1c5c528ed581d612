# ----------------------------------------------------------------------------------------------
# test_seqchar.py: arcs, setup, hold and pulse width of the bit latch
# ----------------------------------------------------------------------------------------------

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from zupitch import calib, cells, char, latchstatic, latchtime, liberty, seqchar, spice, views, worstpath
from zupitch.bisect import STEPS
from zupitch.errors import InputError, ToolError

CASES      = Path(__file__).with_name("cases")
CELL       = "zu_lat_x1"
SCHEMATIC  = cells.ROOT / "cells" / CELL / f"{CELL}.spice"
MIDRAIL    = CASES / "zu_lat_x1_midrail.spice"
HALF_SWING = CASES / "zu_lat_x1_half_swing.spice"
ROLES      = latchtime.LATCHES[CELL]
KIT_ROLES  = latchtime.LATCHES["sg13g2_dlhq_1"]
VDD        = 1.2
BAND_V     = 0.12                 # 10% of VDD
NUDGE_V    = 1e-4
NUDGE_NS   = 1e-9
RSTAR_OHM  = 10e3
WORKERS    = 2
RISE, FALL = latchtime.DIRECTIONS

# Grid point of the plain sweeps, both slews at the least of the grid
SWEEP_SLEW_NS = 0.0186
SWEEP_STEP_PS = 1
SWEEP_POINTS  = 30


def _bench(netlist=SCHEMATIC, roles=ROLES):
    return seqchar.Bench(CELL, "tt", calib.CORNERS["tt"].vdd, tuple(calib.model_header("tt", netlist)),
                         tuple(worstpath.ports(netlist, CELL)), roles, RSTAR_OHM)


def _waves(deck):
    """PWL points in ns and V of the data, enable and complement sources of a deck."""
    waves = {}
    for name, text in re.findall(r"^(Vd|Ven|Venb)\s+\S+\s+0\s+PWL\((.*)\)$", deck, re.MULTILINE):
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


def test_bench_output_rails():
    # QN is high while D is low
    assert _bench().out_rail(0) == VDD and _bench().out_rail(1) == 0.0
    kit = _bench(roles=KIT_ROLES)
    assert kit.out_rail(0) == 0.0 and kit.out_rail(1) == VDD


# ----------------------------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------------------------

def _measured(direction, first=None, check=None, low=None, high=None, end=None):
    """Measures of a trial in which QN of zu_lat_x1 moves from its old to its new rail unless given."""
    old, new = VDD * (1 - direction.old), VDD * (1 - direction.new)
    return {"out_first": old if first is None else first, "out_check": new if check is None else check,
            "out_low": min(old, new) if low is None else low, "out_high": max(old, new) if high is None else high,
            "out_end": new if end is None else end}


def _held(direction, **given):
    old = VDD * (1 - direction.old)
    return _measured(direction, **{"check": old, "low": old, "high": old, "end": old, **given})


# Ends of QN by hand: a rising D takes QN from 1.2 V to 0 V, a falling D from 0 V to 1.2 V
@pytest.mark.parametrize("direction, end, works", [
    (RISE, BAND_V - NUDGE_V, True),          # inside the band of the new rail
    (RISE, VDD - BAND_V + NUDGE_V, False),   # inside the band of the old rail
    (FALL, VDD - BAND_V + NUDGE_V, True),
    (FALL, BAND_V - NUDGE_V, False),
], ids=["rise-new", "rise-old", "fall-new", "fall-old"])
def test_pushout_end_just_inside_a_band(direction, end, works):
    values = _measured(direction, end=end, check=0.0 if direction is RISE else VDD)
    assert seqchar.pushout_verdict(values, _bench(), direction) is works


@pytest.mark.parametrize("direction, end", [
    (RISE, BAND_V + NUDGE_V), (RISE, VDD - BAND_V - NUDGE_V),
    (FALL, VDD - BAND_V - NUDGE_V), (FALL, BAND_V + NUDGE_V),
], ids=["rise-new", "rise-old", "fall-new", "fall-old"])
def test_pushout_end_just_past_a_band(direction, end):
    with pytest.raises(ToolError, match=f"undecided, output ends at {end:g} V"):
        seqchar.pushout_verdict(_measured(direction, end=end), _bench(), direction)


@pytest.mark.parametrize("direction, check, works", [
    (RISE, 0.6 - NUDGE_V, True), (RISE, 0.6 + NUDGE_V, False),
    (FALL, 0.6 + NUDGE_V, True), (FALL, 0.6 - NUDGE_V, False),
], ids=["rise-past", "rise-short", "fall-past", "fall-short"])
def test_pushout_half_vdd_at_the_check_time(direction, check, works):
    assert seqchar.pushout_verdict(_measured(direction, check=check), _bench(), direction) is works


@pytest.mark.parametrize("direction", latchtime.DIRECTIONS, ids=["rise", "fall"])
@pytest.mark.parametrize("move, works", [(BAND_V - NUDGE_V, True), (BAND_V + NUDGE_V, False)],
                         ids=["inside", "past"])
def test_hold_excursion_at_the_band(direction, move, works):
    # QN moves toward its new rail and comes back
    old = VDD * (1 - direction.old)
    values = _held(direction, low=old - move) if old else _held(direction, high=move)
    assert seqchar.hold_verdict(values, _bench(), direction) is works


@pytest.mark.parametrize("direction", latchtime.DIRECTIONS, ids=["rise", "fall"])
@pytest.mark.parametrize("inside", [True, False], ids=["inside", "past"])
def test_hold_end_at_the_new_band(direction, inside):
    new = VDD * (1 - direction.new)
    offset = BAND_V - NUDGE_V if inside else BAND_V + NUDGE_V
    end = new + offset if new == 0 else new - offset
    values = _held(direction, low=0.0, high=VDD, end=end)
    if inside:
        assert seqchar.hold_verdict(values, _bench(), direction) is False
    else:
        with pytest.raises(ToolError, match="undecided"):
            seqchar.hold_verdict(values, _bench(), direction)


@pytest.mark.parametrize("verdict", [seqchar.pushout_verdict, seqchar.hold_verdict], ids=["pushout", "hold"])
@pytest.mark.parametrize("direction", latchtime.DIRECTIONS, ids=["rise", "fall"])
def test_output_ending_between_the_bands(verdict, direction):
    with pytest.raises(ToolError, match="undecided, output ends at 0.6 V"):
        verdict(_measured(direction, end=0.6), _bench(), direction)


@pytest.mark.parametrize("verdict", [seqchar.pushout_verdict, seqchar.hold_verdict], ids=["pushout", "hold"])
@pytest.mark.parametrize("direction", latchtime.DIRECTIONS, ids=["rise", "fall"])
@pytest.mark.parametrize("inside", [True, False], ids=["inside", "past"])
def test_output_before_any_edge(verdict, direction, inside):
    old = VDD * (1 - direction.old)
    offset = BAND_V - NUDGE_V if inside else BAND_V + NUDGE_V
    first = old + offset if old == 0 else old - offset
    values = _measured(direction, first=first)
    if inside:
        verdict(values, _bench(), direction)
    else:
        with pytest.raises(ToolError, match=f"output at {first:g} V before any edge, not at its old rail "
                                            f"{old:g} V"):
            verdict(values, _bench(), direction)


def test_kit_latch_reads_the_same_output_the_other_way():
    # The QN waveform of a rising D starts at the wrong rail for a latch with a true output
    values = _measured(RISE)
    assert seqchar.pushout_verdict(values, _bench(), RISE) is True
    with pytest.raises(ToolError, match="not at its old rail 0 V"):
        seqchar.pushout_verdict(values, _bench(roles=KIT_ROLES), RISE)


# ----------------------------------------------------------------------------------------------
# Timelines
# ----------------------------------------------------------------------------------------------

DATA_SLEW_NS   = 0.0186
ENABLE_SLEW_NS = 0.3294

# Ends by hand. The ramps are 0.031 and 0.549 ns, and the ends lie 0.2 ns and 1.0 ns beyond half their
# sum of 0.58 ns, or beyond the enable ramp for the width.
HAND_ENDS      = {"setup": (-0.49, 1.29), "hold": (-1.29, 0.49), "width": (0.001, 1.549)}


def _timeline(kind, time_ns):
    if kind == "setup":
        return seqchar.setup_timeline(_bench(), RISE, DATA_SLEW_NS, ENABLE_SLEW_NS, time_ns, reference_ns=0.05)
    if kind == "hold":
        return seqchar.hold_timeline(_bench(), FALL, DATA_SLEW_NS, ENABLE_SLEW_NS, time_ns)
    return seqchar.width_timeline(_bench(), RISE, ENABLE_SLEW_NS, time_ns, reference_ns=0.05)


@pytest.mark.parametrize("kind", seqchar.KINDS)
def test_ends_by_hand(kind):
    assert seqchar.ends(kind, DATA_SLEW_NS, ENABLE_SLEW_NS) == pytest.approx(HAND_ENDS[kind], abs=1e-12)


@pytest.mark.parametrize("kind", seqchar.KINDS)
@pytest.mark.parametrize("end", [0, 1], ids=["failing", "working"])
def test_time_just_past_an_end(kind, end):
    at = seqchar.ends(kind, DATA_SLEW_NS, ENABLE_SLEW_NS)[end]
    _timeline(kind, at)
    with pytest.raises(InputError, match=f"outside {HAND_ENDS[kind][0]:g} to {HAND_ENDS[kind][1]:g} ns"):
        _timeline(kind, at + (NUDGE_NS if end else -NUDGE_NS))


def _deck_crossings(timeline):
    deck = seqchar.check_deck(_bench(), "timeline", timeline, (DATA_SLEW_NS, ENABLE_SLEW_NS), timeline.end_ns - 0.01)
    waves = _waves(deck)
    return {name: _crossings(points, VDD / 2) for name, points in waves.items()}, waves


def test_setup_data_edge_before_the_enable_fall():
    # The enable falls at 0.5 + 0.0155 + 1.29 ns, the rising D 0.05 ns earlier
    found, _ = _deck_crossings(_timeline("setup", 0.05))
    assert found["Ven"] == [(pytest.approx(1.8055, abs=1e-6), "fall")]
    assert found["Venb"] == [(pytest.approx(1.8055, abs=1e-6), "rise")]
    assert found["Vd"] == [(pytest.approx(1.7555, abs=1e-6), "rise")]


def test_hold_data_edge_after_the_enable_fall():
    # The enable falls at 0.5 + 0.0155 + 1.29 ns, the falling D 0.02 ns later
    found, _ = _deck_crossings(_timeline("hold", 0.02))
    assert found["Ven"] == [(pytest.approx(1.8055, abs=1e-6), "fall")]
    assert found["Vd"] == [(pytest.approx(1.8255, abs=1e-6), "fall")]


def test_pulse_narrower_than_its_ramp():
    # The enable closes at 0.7745 ns, D moves at 1.3645 ns and the pulse opens at 1.9545 ns. A 0.2 ns
    # pulse on a 0.549 ns ramp climbs 0.1 ns past 50% at 1.2 / 0.549 V/ns and turns at 0.818579 V.
    found, waves = _deck_crossings(_timeline("width", 0.2))
    assert found["Ven"] == [(pytest.approx(0.7745, abs=1e-6), "fall"), (pytest.approx(1.9545, abs=1e-6), "rise"),
                            (pytest.approx(2.1545, abs=1e-6), "fall")]
    assert [time for time, _ in found["Venb"]] == [time for time, _ in found["Ven"]]
    peak = max(waves["Ven"][2:], key=lambda point: point[1])
    assert peak == (pytest.approx(2.0545, abs=1e-6), pytest.approx(0.818579, abs=1e-6))
    assert min(level for _, level in waves["Venb"][2:]) == pytest.approx(VDD - 0.818579, abs=1e-6)


def test_pulse_wider_than_its_ramp_reaches_vdd():
    found, waves = _deck_crossings(_timeline("width", 0.8))
    assert [time for time, _ in found["Ven"]] == pytest.approx([0.7745, 1.9545, 2.7545], abs=1e-6)
    assert max(level for _, level in waves["Ven"][2:]) == VDD


@pytest.mark.parametrize("second_at, overlaps", [(1.3, True), (1.4, False)])
def test_overlapping_edges(second_at, overlaps):
    # Two 0.4 ns edges 0.3 ns apart share 0.1 ns, 0.4 ns apart they touch
    timeline = seqchar.Timeline(data=((1.0, 0.4, 1), (second_at, 0.4, 0)), enable=((3.0, 0.4, 0),), start=1,
                                data_at=0, moving=1.0, end_ns=5.0)
    if overlaps:
        with pytest.raises(InputError, match="edges overlap at 1.1 ns"):
            seqchar.check_deck(_bench(), "overlap", timeline, (DATA_SLEW_NS, ENABLE_SLEW_NS), 4.0)
    else:
        seqchar.check_deck(_bench(), "overlap", timeline, (DATA_SLEW_NS, ENABLE_SLEW_NS), 4.0)


def test_edge_before_the_run_starts():
    with pytest.raises(InputError, match="edges overlap"):
        seqchar.points(0, ((0.1, 0.4, 1),))


def test_enable_timeline_by_hand():
    # Ramps 0.031 ns, settling 2 ns + 10 x 1.5 x 10 kOhm x 6 fF = 2.9 ns, gaps 0.3 ns
    times = seqchar.enable_timeline(_bench(), 0.0186, 0.001)
    assert [at for at, _, _ in times["enable"]] == pytest.approx([0.5155, 1.1775, 4.1085, 4.7705])
    assert [level for _, _, level in times["enable"]] == [0, 1, 0, 1]
    assert times["data"] == ((pytest.approx(0.8465), pytest.approx(0.031), 0),
                             (pytest.approx(4.4395), pytest.approx(0.031), 1))
    assert (times["first_start"], times["first_stop"], times["second_start"], times["stop"]) == \
        pytest.approx((1.162, 4.093, 4.755, 7.686))


def test_enable_deck_opens_onto_a_low_d_first():
    deck = seqchar.enable_deck(_bench(), 0.0186, 0.001)
    found = {name: _crossings(points, VDD / 2) for name, points in _waves(deck).items()}
    assert found["Ven"] == [(pytest.approx(time, abs=1e-6), edge) for time, edge in
                            ((0.5155, "fall"), (1.1775, "rise"), (4.1085, "fall"), (4.7705, "rise"))]
    assert found["Vd"] == [(pytest.approx(0.8465, abs=1e-6), "fall"), (pytest.approx(4.4395, abs=1e-6), "rise")]

    # QN rises at the first opening and falls at the second
    assert re.search(r"^\.meas tran d_first\s+trig v\(en\) val=0\.6 rise=1 targ v\(out\) val=0\.6 rise=1$", deck,
                     re.MULTILINE)
    assert re.search(r"^\.meas tran d_second\s+trig v\(en\) val=0\.6 rise=2 targ v\(out\) val=0\.6 fall=1$", deck,
                     re.MULTILINE)


# ----------------------------------------------------------------------------------------------
# Enable arc from a log
# ----------------------------------------------------------------------------------------------

ENABLE_LOG = {
    "d_first":  6.1e-11,  "d_second": 4.4e-11,  "s_first":  5.2e-11,  "s_second": 3.3e-11,
    "q_first": -2.0e-14,  "q_second": -5.0e-15, "i_before": -1.0e-9,  "i_after":  -1.0e-9,
    "v_before": VDD,      "v_after":  0.0,
}


def _enable_log(tmp_path, **changes):
    log = tmp_path / "ngspice.log"
    log.write_text("".join(f"{name:<20}=  {value}\n" for name, value in {**ENABLE_LOG, **changes}.items()))
    return log


def test_enable_point_by_hand(tmp_path):
    point = seqchar.enable_point(_enable_log(tmp_path), _bench(), 0.0186, 0.001)
    assert point.delay == pytest.approx({"rise": 0.061, "fall": 0.044})
    assert point.slew == pytest.approx({"rise": 0.052, "fall": 0.033})

    # 24 fJ and 6 fJ from the supply, less 1 nA x 1.2 V over 2.931 ns and 1 fF x 1.44 V2 on the rise
    assert point.energy == pytest.approx({"rise": (24e-15 - 3.5172e-18 - 1.44e-15) * 1e12,
                                          "fall": (6e-15 - 3.5172e-18) * 1e12})


@pytest.mark.parametrize("share, settled", [(0.0099, True), (0.0101, False)])
def test_enable_output_settled_limit(tmp_path, share, settled):
    log = _enable_log(tmp_path, v_after=share * VDD)
    if settled:
        seqchar.enable_point(log, _bench(), 0.0186, 0.001)
    else:
        with pytest.raises(ToolError, match="at v_after, not settled"):
            seqchar.enable_point(log, _bench(), 0.0186, 0.001)


@pytest.mark.parametrize("change, reason", [
    ({"s_second": "failed"}, "s_second failed"),
    ({"d_first": "6.1e-1l"}, "d_first unparsed"),
    ({"d_second": -1e-12}, "d_second = -1e-12 is not above zero"),
])
def test_enable_log_garbled(tmp_path, change, reason):
    with pytest.raises(ToolError, match=reason):
        seqchar.enable_point(_enable_log(tmp_path, **change), _bench(), 0.0186, 0.001)


# ----------------------------------------------------------------------------------------------
# Trials from a log
# ----------------------------------------------------------------------------------------------

TRIAL_LOG = "out_first = 0\nout_check = 1.2\nout_low = 0\nout_high = 1.2\nout_end = 1.2\n"


def _logged(monkeypatch, text):
    def run(sim, run_dir, deck_name, deck_text, log_name="ngspice.log"):
        log = Path(run_dir) / log_name
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(text)
        return log

    monkeypatch.setattr(spice, "run", run)


def test_trial_from_a_log(tmp_path, monkeypatch):
    # A falling D takes QN from 0 V to 1.2 V
    _logged(monkeypatch, TRIAL_LOG)
    trial = seqchar.trial(_bench(), None, tmp_path, "hold", FALL, DATA_SLEW_NS, ENABLE_SLEW_NS)
    assert trial(0.0) is False
    trial = seqchar.trial(_bench(), None, tmp_path, "setup", FALL, DATA_SLEW_NS, ENABLE_SLEW_NS, reference_ns=0.05)
    assert trial(0.0) is True


@pytest.mark.parametrize("text, reason", [
    (TRIAL_LOG.replace("out_end = 1.2\n", ""), "measure out_end missing"),
    (TRIAL_LOG.replace("out_check = 1.2", "out_check = failed"), "measure out_check failed"),
    (TRIAL_LOG.replace("out_low = 0", "out_low = O"), "measure out_low unparsed"),
    (TRIAL_LOG + "Error: no such vector out\n", "ngspice reported"),
    ("", "measure out_first missing"),
], ids=["missing", "failed", "garbled", "error", "empty"])
def test_trial_log_missing_or_garbled(tmp_path, monkeypatch, text, reason):
    _logged(monkeypatch, text)
    with pytest.raises(ToolError, match=reason):
        seqchar.trial(_bench(), None, tmp_path, "hold", FALL, DATA_SLEW_NS, ENABLE_SLEW_NS)(0.0)


def test_reference_delay_not_above_zero(tmp_path, monkeypatch):
    _logged(monkeypatch, TRIAL_LOG + "delay = -2e-12\n")
    with pytest.raises(ToolError, match="setup reference, data 1 to 0: delay -2e-12 s is not above zero"):
        seqchar.reference_delay(_bench(), None, tmp_path, "setup", FALL, DATA_SLEW_NS, ENABLE_SLEW_NS)


def test_unknown_constraint_refused_before_any_run(tmp_path, monkeypatch):
    started = []

    def run(*args, **kwargs):
        started.append(args)
        raise AssertionError(f"ngspice run {len(started)} started for an unknown constraint")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(InputError, match="constraint 'sutup'"):
        seqchar.constraint(_bench(), None, tmp_path, "sutup", RISE, DATA_SLEW_NS, ENABLE_SLEW_NS)
    assert started == []


# ----------------------------------------------------------------------------------------------
# Bisection of a constraint
# ----------------------------------------------------------------------------------------------

def _threshold(monkeypatch, at):
    """A cell that works from a time on, with a fixed reference delay and no simulator."""
    monkeypatch.setattr(seqchar, "reference_delay", lambda *args: 0.05)
    monkeypatch.setattr(seqchar, "trial", lambda *args: lambda time: time >= at)


@pytest.mark.parametrize("kind", seqchar.KINDS)
@pytest.mark.parametrize("end", [0, 1], ids=["failing", "working"])
def test_threshold_just_inside_an_end(tmp_path, monkeypatch, kind, end):
    failing, working = seqchar.ends(kind, DATA_SLEW_NS, ENABLE_SLEW_NS)
    assert failing < working
    at = (failing + NUDGE_NS) if end == 0 else (working - NUDGE_NS)
    _threshold(monkeypatch, at)
    bound = seqchar.constraint(_bench(), None, tmp_path, kind, RISE, DATA_SLEW_NS, ENABLE_SLEW_NS)
    assert bound.failing < at <= bound.working
    assert bound.working - bound.failing == pytest.approx((working - failing) / 2 ** STEPS)


@pytest.mark.parametrize("kind", seqchar.KINDS)
@pytest.mark.parametrize("end, reason", [(0, "both ends work"), (1, "both ends fail")],
                         ids=["failing", "working"])
def test_threshold_just_past_an_end(tmp_path, monkeypatch, kind, end, reason):
    failing, working = seqchar.ends(kind, DATA_SLEW_NS, ENABLE_SLEW_NS)
    _threshold(monkeypatch, (failing - NUDGE_NS) if end == 0 else (working + NUDGE_NS))
    label = f"{CELL} tt {kind}, data 0 to 1, slews {DATA_SLEW_NS:g} and {ENABLE_SLEW_NS:g} ns: {reason}"
    with pytest.raises(ToolError, match=re.escape(label)) as caught:
        seqchar.constraint(_bench(), None, tmp_path, kind, RISE, DATA_SLEW_NS, ENABLE_SLEW_NS)
    assert caught.value.log == tmp_path / "char_check.log"


# The mid-rail output fails its first run, the half swing ends its first hold run between the bands
@pytest.mark.parametrize("netlist, kind, direction, reason", [
    (MIDRAIL, "setup", RISE, "output at 0.6 V before any edge, not at its old rail 1.2 V"),
    (MIDRAIL, "hold", FALL, "hold, data 1 to 0, slews 0.0186 and 0.0186 ns: output at 0.6 V before any edge"),
    (HALF_SWING, "setup", FALL, "setup reference, data 1 to 0: output ends at 0.6 V, not at the new value"),
    (HALF_SWING, "hold", FALL, "hold, data 1 to 0, slews 0.0186 and 0.0186 ns: undecided, output ends at 0.6 V"),
], ids=["midrail-setup", "midrail-hold", "half-swing-setup", "half-swing-hold"])
def test_bench_that_never_settles(tmp_path, netlist, kind, direction, reason):
    with pytest.raises(ToolError, match=re.escape(reason)) as caught:
        seqchar.constraint(_bench(netlist), spice.simulator(), tmp_path, kind, direction, SWEEP_SLEW_NS,
                           SWEEP_SLEW_NS)
    assert Path(caught.value.log).is_file()


# ----------------------------------------------------------------------------------------------
# Setup and hold against a plain sweep
# ----------------------------------------------------------------------------------------------

SWEPT = {"setup": RISE, "hold": FALL}
OTHER = {RISE: FALL, FALL: RISE}


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    """Setup of a rising D and hold of a falling D on the schematic at tt, bisected and swept in 1 ps steps,
    and the other data edge at the last failing time of each sweep."""
    folder = tmp_path_factory.mktemp("seqchar")
    sim = spice.simulator()
    bench = _bench()
    slew = SWEEP_SLEW_NS

    def one(kind, direction, time_ps, name, reference_ns):
        trial = seqchar.trial(bench, sim, folder / name, kind, direction, slew, slew, reference_ns)
        return trial(time_ps * 1e-3)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # Bisections and setup references
        bounds = {kind: pool.submit(seqchar.constraint, bench, sim, folder / kind, kind, direction, slew, slew)
                  for kind, direction in SWEPT.items()}
        references = {direction.name: pool.submit(seqchar.reference_delay, bench, sim,
                                                  folder / f"reference_{direction.name}", "setup", direction,
                                                  slew, slew)
                      for direction in latchtime.DIRECTIONS}
        bounds = {kind: job.result() for kind, job in bounds.items()}
        references = {name: job.result() for name, job in references.items()}

        # Sweeps
        times, jobs = {}, {}
        for kind, direction in SWEPT.items():
            middle = round(bounds[kind].working * 1e3)
            times[kind] = [middle + SWEEP_STEP_PS * (step - SWEEP_POINTS // 2) for step in range(SWEEP_POINTS)]
            reference_ns = references[direction.name] if kind == "setup" else None
            jobs[kind] = [pool.submit(one, kind, direction, time_ps, f"{kind}_{index}", reference_ns)
                          for index, time_ps in enumerate(times[kind])]
        verdicts = {kind: [job.result() for job in found] for kind, found in jobs.items()}

        # Other data edge at the last failing time
        other = {}
        for kind, direction in SWEPT.items():
            last = max((time_ps for time_ps, works in zip(times[kind], verdicts[kind]) if not works), default=None)
            if last is not None:
                reference_ns = references[OTHER[direction].name] if kind == "setup" else None
                other[kind] = (last, pool.submit(one, kind, OTHER[direction], last, f"{kind}_other", reference_ns))
        other = {kind: (last, job.result()) for kind, (last, job) in other.items()}
    return bounds, times, verdicts, other


@pytest.mark.parametrize("kind", SWEPT)
def test_bisection_in_twelve_steps(swept, kind):
    bounds = swept[0]
    failing, working = seqchar.ends(kind, SWEEP_SLEW_NS, SWEEP_SLEW_NS)
    assert bounds[kind].calls == STEPS + 2
    assert bounds[kind].width == pytest.approx((working - failing) / 2 ** STEPS)


@pytest.mark.parametrize("kind", SWEPT)
def test_sweep_changes_once_at_the_bisected_bound(swept, kind):
    bounds, times, verdicts, _ = swept
    found = verdicts[kind]
    changes = [index for index in range(1, len(found)) if found[index] != found[index - 1]]
    assert len(changes) == 1 and found[0] is False and found[-1] is True, list(zip(times[kind], found))
    index = changes[0]
    transition = (times[kind][index - 1] + times[kind][index]) / 2
    assert abs(bounds[kind].working * 1e3 - transition) <= SWEEP_STEP_PS, (bounds[kind], transition)


@pytest.mark.parametrize("kind", SWEPT)
def test_other_data_edge_differs(swept, kind):
    # At the last time at which the swept data edge fails, the other edge already works
    _, _, _, other = swept
    assert kind in other
    last, works = other[kind]
    assert works is True, (kind, last)


# ----------------------------------------------------------------------------------------------
# Pulse width, leakage states and pin capacitance
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("rows", [([0.09, 0.2, 0.45], [0.08, 0.24, 0.41]), ([0.08, 0.24, 0.41], [0.09, 0.2, 0.45])],
                         ids=["rise-first", "fall-first"])
def test_worst_width_in_either_order(rows):
    assert seqchar.worst_width(list(rows)) == [0.09, 0.24, 0.45]


@pytest.mark.parametrize("rows", [[], [[0.09, 0.2]], [[0.09, 0.2, 0.45], [0.08, 0.24]], [[]],
                                  [[0.09, 0.2, 0.45]]],
                         ids=["empty", "short", "one-short", "empty-row", "one-direction"])
def test_worst_width_garbled(rows):
    with pytest.raises(ToolError, match="not one per enable slew"):
        seqchar.worst_width(rows)


def test_leak_states_by_hand():
    # QN is the complement of the stored value, and WL is low and WLB high while the latch holds
    found = {(state.stored, state.data): seqchar.leak_when(ROLES, state) for state in latchstatic.leak_states()}
    assert found == {(0, 0): "!D&!WL&WLB&QN", (0, 1): "D&!WL&WLB&QN", (1, 0): "!D&!WL&WLB&!QN",
                     (1, 1): "D&!WL&WLB&!QN"}


# fF per case of latchstatic.pin_cases: c0 D of the open latch, c1 and c2 D of the closed latch, c3
# and c4 the enables from both stored values
CHARGES = {
    ("c0", "D"):   {"rise": 1.0,  "fall": 1.2},
    ("c1", "D"):   {"rise": 50.0, "fall": 60.0},
    ("c2", "D"):   {"rise": 70.0, "fall": 80.0},
    ("c3", "WL"):  {"rise": 2.0,  "fall": 2.4},
    ("c4", "WL"):  {"rise": 3.0,  "fall": 3.0},
    ("c3", "WLB"): {"rise": 4.0,  "fall": 5.0},
    ("c4", "WLB"): {"rise": 6.0,  "fall": 7.0},
}


def test_pin_cases_of_the_charges():
    cases = {case.index: (case.closed, tuple(pin for pin, _ in case.pins)) for case in latchstatic.pin_cases(CELL)}
    assert cases == {"c0": (False, ("D",)), "c1": (True, ("D",)), "c2": (True, ("D",)),
                     "c3": (False, ("WL", "WLB")), "c4": (False, ("WL", "WLB"))}


def test_capacitance_by_hand():
    found = seqchar.capacitance(CHARGES, ROLES)
    assert found == {"D": pytest.approx((0.0010, 0.0012)), "WL": pytest.approx((0.0025, 0.0027)),
                     "WLB": pytest.approx((0.0050, 0.0060))}


@pytest.mark.parametrize("dropped, reason", [
    ((("c3", "WLB"), ("c4", "WLB")), "capacitance of D WL, not of D WL WLB"),
    ((("c0", "D"),), "capacitance of WL WLB, not of D WL WLB"),
], ids=["wlb", "open-d"])
def test_capacitance_pin_missing(dropped, reason):
    charges = {key: value for key, value in CHARGES.items() if key not in dropped}
    with pytest.raises(ToolError, match=reason):
        seqchar.capacitance(charges, ROLES)


# ----------------------------------------------------------------------------------------------
# Liberty and Verilog
# ----------------------------------------------------------------------------------------------

GRID  = (0.0186, 0.3294, 2.5074)
SHARE = (0.0966 - 0.0186) / (0.3294 - 0.0186)        # of the first grid step at the specify slew


def _checks(base):
    """A 3 x 3 table that rises by 10 ps per data slew and by 1 ps per enable slew."""
    return [[base + 0.010 * data + 0.001 * enable for enable in range(3)] for data in range(3)]


def _arc_table(base):
    return [[base + 0.01 * slew + 0.001 * load for load in range(len(char.LOADS_PF))]
            for slew in range(len(char.SLEWS_NS))]


def _latch():
    arcs = []
    for pin, sense, kind, base in (("D", "negative_unate", "combinational", 0.030),
                                   ("WL", "non_unate", "rising_edge", 0.050)):
        arcs.append(char.Arc(pin, sense, kind, delay={"rise": _arc_table(base + 0.01), "fall": _arc_table(base)},
                             slew={"rise": _arc_table(0.2), "fall": _arc_table(0.3)},
                             energy={"rise": _arc_table(0.4), "fall": _arc_table(0.5)}))
    return seqchar.Latch(CELL, 4.536, ROLES, inputs=["D", "WL", "WLB"],
                         capacitance={"D": (0.0011, 0.0012), "WL": (0.0021, 0.0022), "WLB": (0.0031, 0.0032)},
                         arcs=arcs, setup={"rise": _checks(0.040), "fall": _checks(0.030)},
                         hold={"rise": _checks(-0.030), "fall": _checks(-0.020)}, width=[0.060, 0.090, 0.200],
                         leakage=[("!D&!WL&QN", 10.0), ("D&!WL&QN", 20.0), ("!D&!WL&!QN", 30.0),
                                  ("D&!WL&!QN", 40.0)], function="IQN")


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "zupitch_tt.lib"
    path.write_text(char.liberty_text("tt", [_latch()]))
    return liberty.read(path)


def _timing(pin, kind):
    return next(timing for timing in pin.find("timing") if timing.attrs.get("timing_type") == kind)


def test_liberty_latch_group(library):
    cell = library.one("cell", CELL)
    group = cell.one("latch")
    assert group.args == ["IQ", "IQN"]
    assert (group.attrs["data_in"], group.attrs["enable"]) == ("D", "WL")
    output = cell.one("pin", "QN")
    assert output.attrs["function"] == "IQN"
    senses = {timing.attrs["related_pin"]: (timing.attrs["timing_type"], timing.attrs["timing_sense"])
              for timing in output.find("timing")}
    assert senses == {"D": ("combinational", "negative_unate"), "WL": ("rising_edge", "non_unate")}
    assert float(cell.attrs["cell_leakage_power"]) == 25.0


def test_liberty_constraint_axes(library):
    template = library.one("lu_table_template", "CONSTRAINT_3x3")
    assert template.attrs["variable_1"] == "constrained_pin_transition"
    assert template.attrs["variable_2"] == "related_pin_transition"


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_liberty_setup_and_hold(library, kind):
    latch = _latch()
    data = library.one("cell", CELL).one("pin", "D")
    assert len(data.find("timing")) == 2
    timing = _timing(data, f"{kind}_falling")
    assert timing.attrs["related_pin"] == "WL"
    for edge in ("rise", "fall"):
        group = timing.one(f"{edge}_constraint")
        assert group.args == ["CONSTRAINT_3x3"]
        table = liberty.Table.of(group)
        assert table.index_1 == GRID and table.index_2 == GRID

        # Rows by data slew
        expected = getattr(latch, kind)[edge]
        assert [list(row) for row in table.values] == [pytest.approx(row, abs=1e-9) for row in expected]
        assert table.lookup(GRID[2], GRID[0]) == pytest.approx(expected[2][0])


def test_liberty_pulse_width(library):
    enable = library.one("cell", CELL).one("pin", "WL")
    assert enable.attrs["clock"] == "true"
    assert len(enable.find("timing")) == 1
    timing = _timing(enable, "min_pulse_width")
    assert timing.attrs["related_pin"] == "WL"
    assert timing.find("fall_constraint") == []
    group = timing.one("rise_constraint")
    assert group.args == ["WIDTH_3"]
    profile = liberty.Profile.of(group)
    assert profile.index_1 == GRID and profile.values == pytest.approx((0.060, 0.090, 0.200))


def test_liberty_complement_pin(library):
    complement = library.one("cell", CELL).one("pin", "WLB")
    assert complement.attrs["direction"] == "input"
    assert float(complement.attrs["capacitance"]) == pytest.approx(0.00315)
    assert (float(complement.attrs["rise_capacitance"]), float(complement.attrs["fall_capacitance"])) == \
        pytest.approx((0.0031, 0.0032))
    assert "clock" not in complement.attrs and complement.find("timing") == []


# By hand at both slews 0.0966 ns, 0.078 / 0.3108 = 0.2509653 of the first grid step: 11 ps times that
# share over each base
HAND_CHECKS = {("setup", "rise"): 0.040 + 0.011 * SHARE, ("setup", "fall"): 0.030 + 0.011 * SHARE,
               ("hold", "rise"): -0.030 + 0.011 * SHARE, ("hold", "fall"): -0.020 + 0.011 * SHARE,
               "width": 0.060 + 0.030 * SHARE}

# At slew index 1 and load index 1, on the grid: 11 ps over each base
HAND_DELAYS = {"D": (0.051, 0.041), "WL": (0.071, 0.061)}


def test_specify_values_by_hand(library):
    assert SHARE == pytest.approx(0.2509653, rel=1e-6)
    checks = char.specify_checks(library, CELL, "D", "WL")
    assert checks == {key: pytest.approx(value, abs=1e-9) for key, value in HAND_CHECKS.items()}
    delays = char.specify_delays(library, CELL, "QN")
    assert delays == {pin: pytest.approx(value, abs=1e-9) for pin, value in HAND_DELAYS.items()}


def test_verilog_specify_lines(library):
    timing = dict(delays=char.specify_delays(library, CELL, "QN"), checks=char.specify_checks(library, CELL, "D", "WL"))
    text = views.stage_verilog(CELL, cells.recipe(CELL), worstpath.ports(SCHEMATIC, CELL), timing=timing,
                               source="lib/zupitch_tt.lib")
    lines = text.splitlines()
    start = lines.index("  specify")
    assert lines[start:lines.index("  endspecify") + 1] == [
        "  specify",
        "    (D => QN) = (0.0510, 0.0410);",
        "    (posedge WL => (QN : D)) = (0.0710, 0.0610);",
        "    $setuphold(negedge WL, posedge D, 0.0428, -0.0272);",
        "    $setuphold(negedge WL, negedge D, 0.0328, -0.0172);",
        "    $width(posedge WL, 0.0675);",
        "  endspecify",
    ]


# ----------------------------------------------------------------------------------------------
# Cells that the characteriser refuses
# ----------------------------------------------------------------------------------------------

STAGE_RECIPE = """rstar  = "10k"
corner = "tt"
output = "QN"
sites  = 6
{model}
[[stage]]
kind     = "gate"
function = "!D"
output   = "QN"
"""


@pytest.mark.parametrize("name, model, reason", [
    ("zu_twin_x1", 'model = "mux"', "cell zu_twin_x1: a multi-stage cell of model 'mux'"),
    ("zu_twin_x1", "", "cell zu_twin_x1: a multi-stage cell of model None"),
    ("zu_twin_x1", 'model = "latch"', "cell zu_twin_x1: no pin roles of a latch"),
], ids=["mux", "no-model", "latch-without-roles"])
def test_multi_stage_cell_refused(tmp_path, monkeypatch, name, model, reason):
    # Point cells.RECIPES at a temporary folder, as cells.recipe takes no folder of its own
    recipes = tmp_path / "recipes"
    (recipes / name).mkdir(parents=True)
    (recipes / name / "recipe.toml").write_text(STAGE_RECIPE.format(model=model))
    monkeypatch.setattr(cells, "RECIPES", recipes)

    def started():
        raise AssertionError("simulator started before the recipes were checked")

    monkeypatch.setattr(spice, "simulator", started)
    with pytest.raises(InputError, match=re.escape(reason)):
        char.run(tmp_path / "build", ["tt"], names=[name])
    assert not (tmp_path / "build" / "char").exists()
