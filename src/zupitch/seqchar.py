# ----------------------------------------------------------------------------------------------
# seqchar.py: arcs, setup, hold and pulse width of a latch
# ----------------------------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

from zupitch import calib, cells, char, latchstatic, latchtime, spice, worstpath
from zupitch.bisect import STEPS, bisect
from zupitch.errors import InputError, ToolError
from zupitch.units import parse_value

ROOT          = Path(__file__).resolve().parents[2]
CHECK_BENCH   = ROOT / "benches" / "char_check.sp"
ENABLE_BENCH  = ROOT / "benches" / "char_enable.sp"

# Constraint grid: the least, middle and greatest slew of the delay tables, for data and enable
GRID_SLEWS_NS = (char.SLEWS_NS[0], char.SLEWS_NS[3], char.SLEWS_NS[6])
CHECK_LOAD_PF = char.LOADS_PF[0]
DATA_SLEW_NS  = char.SLEWS_NS[0]           # data edges of the enable arc and the pulse width

PUSHOUT       = 0.10                       # share of the reference delay
BAND          = latchtime.BAND             # share of VDD around a rail
SETTLED       = char.SETTLED

# Timeline, in ns
START_NS      = 0.5                        # first edge of any pin
GAP_NS        = 0.3                        # between edges of different pins
REACH_NS      = 1.0                        # of the long setup, hold and pulse beyond their ramps
MISS_NS       = 0.2                        # of the failing ends beyond their ramps
LEAST_WIDTH   = 0.001                      # failing end of the pulse width
SETTLE_NS     = 2.0                        # after the last edge, plus the output's time constants
END_GAP_NS    = 0.001                      # measures end before the run does
MAX_STEP_PS   = 5.0


@dataclass(frozen=True)
class Bench:
    cell:       str
    corner:     str
    vdd:        float
    header:     tuple
    ports:      tuple
    roles:      latchtime.Latch
    rstar_ohm:  float
    open_level: int = 1           # enable level that opens the latch
    from_close: bool = False      # check times follow the closing edge, as a clock gate's output does

    def out_rail(self, data):
        """Output level for a data value, in V."""
        return self.vdd * (1 - data if self.roles.inverts else data)


@dataclass(frozen=True)
class Timeline:
    data:     tuple         # (50% time, ramp, new level) per edge, in ns
    enable:   tuple         # the same, with level 1 for an open latch
    start:    int           # enable level at time 0
    data_at:  int           # data level at time 0
    moving:   float         # 50% time of the edge that the check follows
    end_ns:   float
    width:    float = None  # of a pulse that may turn below the rail


@dataclass
class Latch:
    name:        str
    area_um2:    float
    roles:       latchtime.Latch
    inputs:      list
    capacitance: dict = field(default_factory=dict)    # pin -> (rise pF, fall pF)
    arcs:        list = field(default_factory=list)
    setup:       dict = field(default_factory=dict)    # data edge -> 3 x 3 ns, data slew by enable slew
    hold:        dict = field(default_factory=dict)
    width:       list = field(default_factory=list)    # ns per enable slew
    leakage:     list = field(default_factory=list)    # (when, pW)
    function:    str = None

    @property
    def leakage_pw(self):
        if not self.leakage:
            raise ToolError(f"cell {self.name}: no leakage state measured")
        return sum(value for _, value in self.leakage) / len(self.leakage)


# ----------------------------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------------------------

def points(start, edges):
    found = [(0.0, start)]
    level = start
    for at, span, new in edges:
        found += [(at - span / 2, level), (at + span / 2, new)]
        level = new
    for (before, _), (after, _) in zip(found, found[1:]):
        if after < before:
            raise InputError(f"edges overlap at {after:g} ns")
    return found


def _enable_points(timeline):
    """A high pulse narrower than its ramps turns at its middle, below the rail."""
    if timeline.width is None:
        return points(timeline.start, timeline.enable)
    (rise, span, _), (fall, _, _) = timeline.enable[1:]
    if timeline.width >= span:
        return points(timeline.start, timeline.enable)
    peak = 0.5 + timeline.width / span / 2
    return points(timeline.start, timeline.enable[:1]) + [(rise - span / 2, 0), ((rise + fall) / 2, peak),
                                                         (fall + span / 2, 0)]


def pwl(wave, vdd, invert=False):
    return " ".join(f"{time:.6f}n {(1 - level if invert else level) * vdd:.6g}" for time, level in wave)


# ----------------------------------------------------------------------------------------------
# Timelines of the trials
# ----------------------------------------------------------------------------------------------

def setup_ends(data_slew, enable_slew):
    """Failing and working setup times in ns, data before the enable's closing 50% point."""
    half = (char.ramp_ns(data_slew) + char.ramp_ns(enable_slew)) / 2
    return -(half + MISS_NS), half + REACH_NS


def hold_ends(data_slew, enable_slew):
    """Failing and working hold times in ns, data after the enable's closing 50% point."""
    half = (char.ramp_ns(data_slew) + char.ramp_ns(enable_slew)) / 2
    return -(half + REACH_NS), half + MISS_NS


def width_ends(enable_slew):
    """Failing and working enable pulse widths in ns, 50% to 50%."""
    return LEAST_WIDTH, char.ramp_ns(enable_slew) + REACH_NS


def settle_ns(bench, load_pf):
    tau = char.PATH_MARGIN * bench.rstar_ohm * (load_pf + char.SELF_LOAD_PF) * 1e-3
    return SETTLE_NS + char.SETTLE_TAUS * tau


def setup_timeline(bench, direction, data_slew, enable_slew, setup_ns, reference_ns=0.0):
    failing, working = setup_ends(data_slew, enable_slew)
    if not failing <= setup_ns <= working:
        raise InputError(f"setup {setup_ns:g} ns: outside {failing:g} to {working:g} ns")
    data_ramp, enable_ramp = char.ramp_ns(data_slew), char.ramp_ns(enable_slew)
    close = START_NS + data_ramp / 2 + working
    moving = close - setup_ns
    anchor = close if bench.from_close else moving
    last = max(close + enable_ramp / 2, moving + data_ramp / 2, anchor + (1 + PUSHOUT) * reference_ns)
    return Timeline(data=((moving, data_ramp, direction.new),), enable=((close, enable_ramp, 0),), start=1,
                    data_at=direction.old, moving=anchor, end_ns=last + settle_ns(bench, CHECK_LOAD_PF))


def hold_timeline(bench, direction, data_slew, enable_slew, hold_ns, reference_ns=0.0):
    failing, working = hold_ends(data_slew, enable_slew)
    if not failing <= hold_ns <= working:
        raise InputError(f"hold {hold_ns:g} ns: outside {failing:g} to {working:g} ns")
    data_ramp, enable_ramp = char.ramp_ns(data_slew), char.ramp_ns(enable_slew)
    close = START_NS + data_ramp / 2 - failing
    moving = close + hold_ns
    anchor = close if bench.from_close else moving
    last = max(close + enable_ramp / 2, moving + data_ramp / 2, anchor + (1 + PUSHOUT) * reference_ns)
    return Timeline(data=((moving, data_ramp, direction.new),), enable=((close, enable_ramp, 0),), start=1,
                    data_at=direction.old, moving=anchor, end_ns=last + settle_ns(bench, CHECK_LOAD_PF))


def width_timeline(bench, direction, enable_slew, width_ns, reference_ns=0.0):
    failing, working = width_ends(enable_slew)
    if not failing <= width_ns <= working:
        raise InputError(f"pulse width {width_ns:g} ns: outside {failing:g} to {working:g} ns")
    data_ramp, enable_ramp = char.ramp_ns(DATA_SLEW_NS), char.ramp_ns(enable_slew)
    close = START_NS + enable_ramp / 2
    change = close + enable_ramp / 2 + GAP_NS + data_ramp / 2
    opens = change + data_ramp / 2 + GAP_NS + enable_ramp / 2
    anchor = opens + width_ns if bench.from_close else opens
    last = max(opens + width_ns + enable_ramp / 2, anchor + (1 + PUSHOUT) * reference_ns)
    return Timeline(data=((change, data_ramp, direction.new),),
                    enable=((close, enable_ramp, 0), (opens, enable_ramp, 1), (opens + width_ns, enable_ramp, 0)),
                    start=1, data_at=direction.old, moving=anchor, end_ns=last + settle_ns(bench, CHECK_LOAD_PF),
                    width=width_ns)


def timeline_of(kind, bench, direction, data_slew, enable_slew, time_ns, reference_ns=0.0):
    if kind == "setup":
        return setup_timeline(bench, direction, data_slew, enable_slew, time_ns, reference_ns)
    if kind == "hold":
        return hold_timeline(bench, direction, data_slew, enable_slew, time_ns, reference_ns)
    if kind == "width":
        return width_timeline(bench, direction, enable_slew, time_ns, reference_ns)
    raise InputError(f"constraint {kind!r}: not setup, hold or width")


def check_time(timeline, reference_ns):
    """10% beyond the reference delay after the edge that the check follows, else the end of the run."""
    if reference_ns:
        return timeline.moving + (1 + PUSHOUT) * reference_ns
    return timeline.end_ns - END_GAP_NS


# ----------------------------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------------------------

def _nodes(bench):
    roles = bench.roles
    mapping = {"VDD": "vdd", "VSS": "0", roles.data: "d", roles.enable: "en", roles.output: "out"}
    if roles.complement:
        mapping[roles.complement] = "enb"
    return latchtime.connect(bench.cell, bench.ports, mapping)


def _waves(bench, timeline):
    enable = _enable_points(timeline)
    data = points(timeline.data_at, timeline.data)
    vdd = bench.vdd
    inverted = bench.open_level == 0
    return dict(data_wave=pwl(data, vdd), enable_wave=pwl(enable, vdd, invert=inverted),
                complement_wave=pwl(enable, vdd, invert=not inverted) if bench.roles.complement else None)


def _step_ps(bench, slews):
    tau = bench.rstar_ohm * (CHECK_LOAD_PF + char.SELF_LOAD_PF) * 1e-3
    shortest = min(char.ramp_ns(slew) for slew in slews)
    return min(MAX_STEP_PS, (shortest + 2.2 * tau) * 1e3 / char.EDGE_POINTS)


def check_deck(bench, label, timeline, slews, check_ns, reference=None, window_ns=None):
    """One trial: the output is read at check_ns, and its extremes are taken from window_ns, by
    default the watch time, to the end."""
    return spice.template(CHECK_BENCH).render(
        cell      = bench.cell,
        corner    = bench.corner,
        label     = label,
        header    = list(bench.header),
        vdd       = f"{bench.vdd:g}",
        half      = f"{bench.vdd / 2:g}",
        nodes     = _nodes(bench),
        load_pf   = f"{CHECK_LOAD_PF:g}",
        step_ps   = f"{_step_ps(bench, slews):.4g}",
        check_ns  = f"{check_ns:.6f}",
        watch_ns  = f"{START_NS / 2:g}",
        window_ns = f"{START_NS / 2:g}" if window_ns is None else f"{window_ns:.6f}",
        end_ns    = f"{timeline.end_ns:.6f}",
        stop_ns   = f"{timeline.end_ns + END_GAP_NS:.6f}",
        reference = reference,
        **_waves(bench, timeline),
    )


# ----------------------------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------------------------

CHECK_MEASURES = ("out_first", "out_check", "out_low", "out_high", "out_end")


def near(value, rail, vdd):
    return abs(value - rail) <= BAND * vdd


def check_start(values, rail, vdd, log, name="its old rail"):
    if not near(values["out_first"], rail, vdd):
        raise ToolError(f"output at {values['out_first']:g} V before any edge, not at {name} {rail:g} V", log=log)


def end_rail(values, rails, vdd, log):
    """The name of the rail, of (name, V) pairs, at which the output ends. An end between the bands
    is undecided."""
    end = values["out_end"]
    for name, rail in rails:
        if near(end, rail, vdd):
            return name
    raise ToolError(f"undecided, output ends at {end:g} V", log=log)


def passed_half(value, old, new, vdd):
    return value >= vdd / 2 if new > old else value <= vdd / 2


def stayed(values, rail, vdd):
    """The output kept to the band of a rail over the measured window."""
    return near(values["out_low"], rail, vdd) and near(values["out_high"], rail, vdd)


def _ending(values, bench, direction, log):
    old, new = bench.out_rail(direction.old), bench.out_rail(direction.new)
    check_start(values, old, bench.vdd, log)
    return end_rail(values, (("old", old), ("new", new)), bench.vdd, log)


def pushout_verdict(values, bench, direction, log=None):
    """True when the output ends at the new value and has passed 50% by the check time, False when
    it ends at the old value or passes 50% later."""
    if _ending(values, bench, direction, log) == "old":
        return False
    return passed_half(values["out_check"], bench.out_rail(direction.old), bench.out_rail(direction.new),
                       bench.vdd)


def hold_verdict(values, bench, direction, log=None):
    """True when the output never leaves the band of its old rail and ends there."""
    if _ending(values, bench, direction, log) == "new":
        return False
    return stayed(values, bench.out_rail(direction.old), bench.vdd)


# ----------------------------------------------------------------------------------------------
# Trials
# ----------------------------------------------------------------------------------------------

def _out_edge(bench, direction):
    return "rise" if bench.out_rail(direction.new) > bench.out_rail(direction.old) else "fall"


def run_check(sim, run_dir, deck):
    return spice.check_log(spice.run(sim, run_dir, "char_check.sp", deck, log_name="char_check.log"))


def reference_delay(bench, sim, run_dir, kind, direction, data_slew, enable_slew):
    """Delay from the moving input to the output at a long setup or a long pulse, in ns."""
    if kind == "setup":
        working = setup_ends(data_slew, enable_slew)[1]
        timeline = setup_timeline(bench, direction, data_slew, enable_slew, working)
        trig = dict(trig="d", trig_edge="rise" if direction.new else "fall")
    elif kind == "width":
        working = width_ends(enable_slew)[1]
        timeline = width_timeline(bench, direction, enable_slew, working)
        trig = dict(trig="en", trig_edge="rise")
    else:
        raise InputError(f"constraint {kind!r}: only a setup or a width has a reference delay")
    reference = dict(trig, count=1, level=f"{bench.vdd / 2:g}", targ_edge=_out_edge(bench, direction))
    label = f"{kind} reference, data {direction.label}"
    deck = check_deck(bench, label, timeline, (data_slew, enable_slew), timeline.end_ns - END_GAP_NS,
                      reference)
    log = run_check(sim, run_dir, deck)
    values = spice.read_measures(log, CHECK_MEASURES)
    check_start(values, bench.out_rail(direction.old), bench.vdd, log)
    if not near(values["out_end"], bench.out_rail(direction.new), bench.vdd):
        raise ToolError(f"{label}: output ends at {values['out_end']:g} V, not at the new value", log=log)
    delay = spice.read_measures(log, ("delay",))["delay"]
    if delay <= 0:
        raise ToolError(f"{label}: delay {delay:g} s is not above zero", log=log)
    return delay * 1e9


def trial(bench, sim, run_dir, kind, direction, data_slew, enable_slew, reference_ns=None):
    """One run per call: True when the latch works at the given setup, hold or width in ns."""
    def run(time_ns):
        timeline = timeline_of(kind, bench, direction, data_slew, enable_slew, time_ns, reference_ns or 0.0)
        check_ns = check_time(timeline, reference_ns)
        label = f"{kind} {time_ns * 1e3:.3f} ps, data {direction.label}, slews {data_slew:g} and {enable_slew:g} ns"
        log = run_check(sim, run_dir, check_deck(bench, label, timeline, (data_slew, enable_slew), check_ns))
        values = spice.read_measures(log, CHECK_MEASURES)
        verdict = hold_verdict if kind == "hold" else pushout_verdict
        return verdict(values, bench, direction, log)
    return run


def ends(kind, data_slew, enable_slew):
    if kind == "setup":
        return setup_ends(data_slew, enable_slew)
    if kind == "hold":
        return hold_ends(data_slew, enable_slew)
    if kind == "width":
        return width_ends(enable_slew)
    raise InputError(f"constraint {kind!r}: not setup, hold or width")


def bisected(label, run_dir, bounds, reference, trial_of, steps):
    """Bisection of one constraint from its reference run, if any, with the label on every failure.
    reference gives the reference time in ns or is None, and trial_of makes the trial for that time."""
    try:
        reference_ns = reference() if reference is not None else None
        return bisect(trial_of(reference_ns), *bounds, steps)
    except ToolError as exc:
        raise ToolError(f"{label}: {exc.args[0]}", log=exc.log or run_dir / "char_check.log") from None


def constraint(bench, sim, run_dir, kind, direction, data_slew, enable_slew, steps=STEPS):
    """Bisected bound of one constraint at one grid point, in ns, from its own run folder."""
    run_dir = Path(run_dir)
    label = f"{bench.cell} {bench.corner} {kind}, data {direction.label}, slews {data_slew:g} and {enable_slew:g} ns"
    reference = None
    if kind != "hold":
        def reference():
            return reference_delay(bench, sim, run_dir / "reference", kind, direction, data_slew, enable_slew)
    return bisected(label, run_dir, ends(kind, data_slew, enable_slew), reference,
                    lambda reference_ns: trial(bench, sim, run_dir, kind, direction, data_slew, enable_slew,
                                               reference_ns), steps)


# ----------------------------------------------------------------------------------------------
# Output arcs
# ----------------------------------------------------------------------------------------------

def data_case(bench):
    """The data input switching while the latch is open."""
    roles = bench.roles
    held = [(roles.enable, f"{bench.vdd:g}")] + ([(roles.complement, "0")] if roles.complement else [])
    first, second = ("fall", "rise") if roles.inverts else ("rise", "fall")
    return worstpath.Case("data", roles.data, tuple(held), first, second)


def enable_timeline(bench, slew_ns, load_pf):
    """The latch holds the first value, opens onto the second, closes, and opens onto the first."""
    data_ramp, enable_ramp = char.ramp_ns(DATA_SLEW_NS), char.ramp_ns(slew_ns)
    settle = settle_ns(bench, load_pf)
    first_close = START_NS + enable_ramp / 2
    first_change = first_close + enable_ramp / 2 + GAP_NS + data_ramp / 2
    first_open = first_change + data_ramp / 2 + GAP_NS + enable_ramp / 2
    second_close = first_open + enable_ramp + settle
    second_change = second_close + enable_ramp / 2 + GAP_NS + data_ramp / 2
    second_open = second_change + data_ramp / 2 + GAP_NS + enable_ramp / 2
    stop = second_open + enable_ramp / 2 + settle
    return dict(data=((first_change, data_ramp, 0), (second_change, data_ramp, 1)),
                enable=((first_close, enable_ramp, 0), (first_open, enable_ramp, 1),
                        (second_close, enable_ramp, 0), (second_open, enable_ramp, 1)),
                first_start=first_open - enable_ramp / 2, first_stop=second_close - enable_ramp / 2,
                second_start=second_open - enable_ramp / 2, stop=stop)


def enable_deck(bench, slew_ns, load_pf):
    times = enable_timeline(bench, slew_ns, load_pf)
    vdd = bench.vdd
    enable = points(1, times["enable"])
    # Take the time step from the output's own edge. The output switches once the pass gate opens, in
    # a fraction of a slow enable ramp, and a step scaled by the ramp left its slew 3% long.
    tau = char.PATH_MARGIN * bench.rstar_ohm * (load_pf + char.SELF_LOAD_PF) * 1e-3
    step = 2.2 * tau * 1e3 / char.EDGE_POINTS
    first, second = ("rise", "fall") if bench.roles.inverts else ("fall", "rise")
    edges = {"rise": (f"{char.SLEW_LOW / 100 * vdd:g}", f"{char.SLEW_HIGH / 100 * vdd:g}"),
             "fall": (f"{char.SLEW_HIGH / 100 * vdd:g}", f"{char.SLEW_LOW / 100 * vdd:g}")}
    return spice.template(ENABLE_BENCH).render(
        cell            = bench.cell,
        corner          = bench.corner,
        header          = list(bench.header),
        slew_ns         = f"{slew_ns:g}",
        load_pf         = f"{load_pf:g}",
        vdd             = f"{vdd:g}",
        half            = f"{vdd / 2:g}",
        nodes           = _nodes(bench),
        data_wave       = pwl(points(1, times["data"]), vdd),
        enable_wave     = pwl(enable, vdd),
        complement_wave = pwl(enable, vdd, invert=True) if bench.roles.complement else None,
        step_ps         = f"{step:.4g}",
        stop_ns         = f"{times['stop']:.6f}",
        first           = first,
        second          = second,
        first_from      = edges[first][0],
        first_to        = edges[first][1],
        second_from     = edges[second][0],
        second_to       = edges[second][1],
        first_start_ns  = f"{times['first_start']:.6f}",
        first_stop_ns   = f"{times['first_stop']:.6f}",
        second_start_ns = f"{times['second_start']:.6f}",
        before_ns       = f"{times['first_stop'] - END_GAP_NS:.6f}",
        after_ns        = f"{times['stop'] - END_GAP_NS:.6f}",
    )


ENABLE_MEASURES = ("d_first", "d_second", "s_first", "s_second", "q_first", "q_second", "i_before", "i_after",
                   "v_before", "v_after")


def enable_point(log, bench, slew_ns, load_pf):
    """Delay, slew and energy of both output edges of the opening enable. A missing or odd measure raises."""
    v = spice.read_measures(log, ENABLE_MEASURES)
    times = enable_timeline(bench, slew_ns, load_pf)
    vdd = bench.vdd
    first, second = ("rise", "fall") if bench.roles.inverts else ("fall", "rise")

    # Settled outputs
    for name, level in (("v_before", 1 if first == "rise" else 0), ("v_after", 0 if first == "rise" else 1)):
        if abs(v[name] - level * vdd) > SETTLED * vdd:
            raise ToolError(f"enable slew {slew_ns:g} ns, load {load_pf:g} pF: output at {v[name]:g} V at "
                            f"{name}, not settled", log=log)
    char.check_positive(v, ("d_first", "d_second", "s_first", "s_second"), log)

    # Energy from the supply, less leakage and the load's charge
    energy = char.edge_energies(v, ((first, v["q_first"], times["first_stop"] - times["first_start"]),
                                    (second, v["q_second"], times["stop"] - times["second_start"])),
                                vdd, load_pf)
    return char.Point(delay={first: v["d_first"] * 1e9, second: v["d_second"] * 1e9},
                      slew={first: v["s_first"] * 1e9, second: v["s_second"] * 1e9},
                      energy=energy, charge={})


# ----------------------------------------------------------------------------------------------
# Leakage and pin capacitance
# ----------------------------------------------------------------------------------------------

def leak_when(roles, state, closed=0):
    """Liberty condition of a holding state, on the data, the enables and the output. closed is the
    enable level that holds the latch."""
    output = 1 - state.stored if roles.inverts else state.stored
    terms = [(roles.data, state.data), (roles.enable, closed)]
    if roles.complement:
        terms.append((roles.complement, 1 - closed))
    terms.append((roles.output, output))
    return "&".join(pin if level else f"!{pin}" for pin, level in terms)


def capacitance(charges, roles):
    """Rise and fall capacitance in pF of each input: the data pin of the open latch, and the enables
    as the mean over both stored values."""
    cases = {case.index: case for case in latchstatic.pin_cases(roles.name)}
    found = {}
    for (index, pin), edges in charges.items():
        case = cases.get(index)
        if case is None:
            raise ToolError(f"{roles.name}: pin charge of an unknown case {index!r}")
        if pin == roles.data and case.closed:
            continue
        found.setdefault(pin, []).append((edges["rise"] * 1e-3, edges["fall"] * 1e-3))
    pins = [roles.data, roles.enable] + ([roles.complement] if roles.complement else [])
    if sorted(found) != sorted(pins):
        raise ToolError(f"{roles.name}: capacitance of {' '.join(sorted(found))}, not of {' '.join(sorted(pins))}")
    return {pin: tuple(sum(edge[index] for edge in found[pin]) / len(found[pin]) for index in (0, 1))
            for pin in pins}


# ----------------------------------------------------------------------------------------------
# One latch at one corner
# ----------------------------------------------------------------------------------------------

KINDS = ("setup", "hold", "width")


def bench_of(folder, cell, corner):
    spec = cells.recipe(cell)
    netlist = char.netlist_path(folder, cell)
    return Bench(cell, corner, calib.CORNERS[corner].vdd, tuple(calib.model_header(corner, netlist)),
                 tuple(worstpath.ports(netlist, cell)), latchtime.latch_roles(cell), parse_value(spec["rstar"]))


def grid_points(kind):
    """(data slew index, enable slew index) of every grid point; the width has no data slew."""
    if kind == "width":
        return [(None, index) for index in range(len(GRID_SLEWS_NS))]
    return [(data, enable) for data in range(len(GRID_SLEWS_NS)) for enable in range(len(GRID_SLEWS_NS))]


def worst_width(per_direction):
    """The greater pulse width of the data directions at each enable slew."""
    if len(per_direction) != len(latchtime.DIRECTIONS) or any(len(row) != len(GRID_SLEWS_NS)
                                                               for row in per_direction):
        raise ToolError(f"pulse widths {per_direction!r}: not one per enable slew of each data direction")
    return [max(column) for column in zip(*per_direction)]


def submit_constraints(pool, measure, bench, sim, work):
    """Every constraint at every grid point, each bisection on the pool in its own folder."""
    checks = {}
    for kind in KINDS:
        for direction in latchtime.DIRECTIONS:
            for data, enable in grid_points(kind):
                data_slew = GRID_SLEWS_NS[data] if data is not None else DATA_SLEW_NS
                folder_name = f"{kind}_{direction.name}_d{data}_e{enable}"
                checks[kind, direction.name, data, enable] = pool.submit(
                    measure, bench, sim, work / folder_name, kind, direction, data_slew, GRID_SLEWS_NS[enable])
    return checks


def collect_constraints(checks, result):
    """Setup and hold tables of each data edge, by data slew and enable slew, and the greater pulse
    width of both, from the finished bisections."""
    widths = []
    for kind in KINDS:
        for direction in latchtime.DIRECTIONS:
            values = {(data, enable): checks[kind, direction.name, data, enable].result().working
                      for data, enable in grid_points(kind)}
            if kind == "width":
                widths.append([values[None, enable] for enable in range(len(GRID_SLEWS_NS))])
            else:
                getattr(result, kind)[direction.name] = [
                    [values[data, enable] for enable in range(len(GRID_SLEWS_NS))]
                    for data in range(len(GRID_SLEWS_NS))]
    result.width = worst_width(widths)


def characterise(folder, cell, corner, pool, sim, work):
    """Tables and constraints of one latch at one corner. Every run goes to the pool in its own folder."""
    folder = Path(folder)
    bench = bench_of(folder, cell, corner)
    roles = bench.roles
    netlist = char.netlist_path(folder, cell)
    area = char.area_of(folder / "cells" / cell / f"{cell}.lef")
    work = Path(work) / cell / corner

    # Constraints first, as their bisections are the longest jobs
    checks = submit_constraints(pool, constraint, bench, sim, work)

    # Output arcs
    case = data_case(bench)
    names = list(bench.ports)
    data_jobs, enable_jobs = {}, {}
    for s, slew_ns in enumerate(char.SLEWS_NS):
        for load, load_pf in enumerate(char.LOADS_PF):
            deck = char.arc_deck(cell, corner, list(bench.header), names, case, slew_ns, load_pf,
                                 bench.rstar_ohm, bench.vdd, output=roles.output)
            data_jobs[s, load] = pool.submit(char.run_deck, sim, work / f"data_s{s}_l{load}", deck)
            deck = enable_deck(bench, slew_ns, load_pf)
            enable_jobs[s, load] = pool.submit(char.run_deck, sim, work / f"enable_s{s}_l{load}", deck)

    # Leakage and pin charge
    static = pool.submit(latchstatic.measure, cell, netlist, corner, work / "static")

    result = Latch(cell, area, roles, inputs=[roles.data, roles.enable] + ([roles.complement] if roles.complement
                                                                           else []),
                   function="IQN" if roles.inverts else "IQ")
    grid = [(s, load) for s in range(len(char.SLEWS_NS)) for load in range(len(char.LOADS_PF))]
    data_points = {key: char.arc_point(data_jobs[key].result(), case, char.SLEWS_NS[key[0]],
                                       char.LOADS_PF[key[1]], bench.rstar_ohm, bench.vdd)
                   for key in grid}
    enable_points = {key: enable_point(enable_jobs[key].result(), bench, char.SLEWS_NS[key[0]],
                                       char.LOADS_PF[key[1]]) for key in grid}
    sense = "negative_unate" if roles.inverts else "positive_unate"
    for pin, sense, kind, found in ((roles.data, sense, "combinational", data_points),
                                    (roles.enable, "non_unate", "rising_edge", enable_points)):
        arc = char.Arc(pin, sense, kind)
        for edge in ("rise", "fall"):
            for key, store in (("delay", arc.delay), ("slew", arc.slew), ("energy", arc.energy)):
                store[edge] = [[getattr(found[s, load], key)[edge] for load in range(len(char.LOADS_PF))]
                               for s in range(len(char.SLEWS_NS))]
        result.arcs.append(arc)

    collect_constraints(checks, result)
    measured = static.result()
    result.capacitance = capacitance(measured.charges, roles)
    result.leakage = [(leak_when(roles, state), current * bench.vdd) for state, current in measured.currents.items()]
    return result


# ----------------------------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------------------------

def liberty_entry(latch):
    roles = latch.roles
    checks = [dict(related=roles.enable, kind=f"{kind}_falling",
                   tables=[dict(name=f"{edge}_constraint", template="CONSTRAINT_3x3",
                                rows=char.table_rows(getattr(latch, kind)[edge])) for edge in ("rise", "fall")])
              for kind in ("setup", "hold")]
    width = dict(related=roles.enable, kind="min_pulse_width",
                 tables=[dict(name="rise_constraint", template="WIDTH_3", rows=[char.table_rows([latch.width])[0]])])
    pins = [char.pin_entry(roles.data, latch.capacitance[roles.data], checks=checks),
            char.pin_entry(roles.enable, latch.capacitance[roles.enable], clock=True, checks=[width])]
    if roles.complement:
        pins.append(char.pin_entry(roles.complement, latch.capacitance[roles.complement]))
    return dict(name=latch.name, area=f"{latch.area_um2:.6g}", tap=False, gating=None, output=roles.output,
                output_role=None, leakage=f"{latch.leakage_pw:.6g}",
                states=[dict(when=when, value=f"{value:.6g}") for when, value in latch.leakage],
                function=latch.function, latch=dict(data=roles.data, enable=roles.enable),
                pins=pins, arcs=[char.arc_tables(arc) for arc in latch.arcs])
