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
    cell:      str
    corner:    str
    vdd:       float
    header:    tuple
    ports:     tuple
    roles:     latchtime.Latch
    rstar_ohm: float

    def out_rail(self, data):
        """Output level for a data value, in V."""
        return self.vdd * (1 - data if self.roles.inverts else data)


@dataclass(frozen=True)
class Timeline:
    data:     tuple         # (50% time, ramp, new level) per edge, in ns
    enable:   tuple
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

def _points(start, edges):
    points = [(0.0, start)]
    level = start
    for at, span, new in edges:
        points += [(at - span / 2, level), (at + span / 2, new)]
        level = new
    for (before, _), (after, _) in zip(points, points[1:]):
        if after < before:
            raise InputError(f"edges overlap at {after:g} ns")
    return points


def _enable_points(timeline):
    """A high pulse narrower than its ramps turns at its middle, below the rail."""
    if timeline.width is None:
        return _points(timeline.start, timeline.enable)
    (rise, span, _), (fall, _, _) = timeline.enable[1:]
    if timeline.width >= span:
        return _points(timeline.start, timeline.enable)
    peak = 0.5 + timeline.width / span / 2
    return _points(timeline.start, timeline.enable[:1]) + [(rise - span / 2, 0), ((rise + fall) / 2, peak),
                                                          (fall + span / 2, 0)]


def pwl(points, vdd, invert=False):
    return " ".join(f"{time:.6f}n {(1 - level if invert else level) * vdd:.6g}" for time, level in points)


# ----------------------------------------------------------------------------------------------
# Timelines of the trials
# ----------------------------------------------------------------------------------------------

def setup_ends(data_slew, enable_slew):
    """Failing and working setup times in ns, data before the enable's 50% fall."""
    half = (char.ramp_ns(data_slew) + char.ramp_ns(enable_slew)) / 2
    return -(half + MISS_NS), half + REACH_NS


def hold_ends(data_slew, enable_slew):
    """Failing and working hold times in ns, data after the enable's 50% fall."""
    half = (char.ramp_ns(data_slew) + char.ramp_ns(enable_slew)) / 2
    return -(half + REACH_NS), half + MISS_NS


def width_ends(enable_slew):
    """Failing and working enable pulse widths in ns, 50% to 50%."""
    return LEAST_WIDTH, char.ramp_ns(enable_slew) + REACH_NS


def _settle(bench, load_pf):
    tau = char.PATH_MARGIN * bench.rstar_ohm * (load_pf + char.SELF_LOAD_PF) * 1e-3
    return SETTLE_NS + char.SETTLE_TAUS * tau


def setup_timeline(bench, direction, data_slew, enable_slew, setup_ns, reference_ns=0.0):
    failing, working = setup_ends(data_slew, enable_slew)
    if not failing <= setup_ns <= working:
        raise InputError(f"setup {setup_ns:g} ns: outside {failing:g} to {working:g} ns")
    data_ramp, enable_ramp = char.ramp_ns(data_slew), char.ramp_ns(enable_slew)
    close = START_NS + data_ramp / 2 + working
    moving = close - setup_ns
    last = max(close + enable_ramp / 2, moving + data_ramp / 2, moving + (1 + PUSHOUT) * reference_ns)
    return Timeline(data=((moving, data_ramp, direction.new),), enable=((close, enable_ramp, 0),), start=1,
                    data_at=direction.old, moving=moving, end_ns=last + _settle(bench, CHECK_LOAD_PF))


def hold_timeline(bench, direction, data_slew, enable_slew, hold_ns):
    failing, working = hold_ends(data_slew, enable_slew)
    if not failing <= hold_ns <= working:
        raise InputError(f"hold {hold_ns:g} ns: outside {failing:g} to {working:g} ns")
    data_ramp, enable_ramp = char.ramp_ns(data_slew), char.ramp_ns(enable_slew)
    close = START_NS + data_ramp / 2 - failing
    moving = close + hold_ns
    last = max(close + enable_ramp / 2, moving + data_ramp / 2)
    return Timeline(data=((moving, data_ramp, direction.new),), enable=((close, enable_ramp, 0),), start=1,
                    data_at=direction.old, moving=moving, end_ns=last + _settle(bench, CHECK_LOAD_PF))


def width_timeline(bench, direction, enable_slew, width_ns, reference_ns=0.0):
    failing, working = width_ends(enable_slew)
    if not failing <= width_ns <= working:
        raise InputError(f"pulse width {width_ns:g} ns: outside {failing:g} to {working:g} ns")
    data_ramp, enable_ramp = char.ramp_ns(DATA_SLEW_NS), char.ramp_ns(enable_slew)
    close = START_NS + enable_ramp / 2
    change = close + enable_ramp / 2 + GAP_NS + data_ramp / 2
    opens = change + data_ramp / 2 + GAP_NS + enable_ramp / 2
    last = max(opens + width_ns + enable_ramp / 2, opens + (1 + PUSHOUT) * reference_ns)
    return Timeline(data=((change, data_ramp, direction.new),),
                    enable=((close, enable_ramp, 0), (opens, enable_ramp, 1), (opens + width_ns, enable_ramp, 0)),
                    start=1, data_at=direction.old, moving=opens, end_ns=last + _settle(bench, CHECK_LOAD_PF),
                    width=width_ns)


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
    data = _points(timeline.data_at, timeline.data)
    vdd = bench.vdd
    return dict(data_wave=pwl(data, vdd), enable_wave=pwl(enable, vdd),
                complement_wave=pwl(enable, vdd, invert=True) if bench.roles.complement else None)


def _step_ps(bench, slews):
    tau = bench.rstar_ohm * (CHECK_LOAD_PF + char.SELF_LOAD_PF) * 1e-3
    shortest = min(char.ramp_ns(slew) for slew in slews)
    return min(MAX_STEP_PS, (shortest + 2.2 * tau) * 1e3 / char.EDGE_POINTS)


def check_deck(bench, label, timeline, slews, check_ns, reference=None):
    """One trial: the output is read at check_ns and watched until the end."""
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
        end_ns    = f"{timeline.end_ns:.6f}",
        stop_ns   = f"{timeline.end_ns + END_GAP_NS:.6f}",
        reference = reference,
        **_waves(bench, timeline),
    )


# ----------------------------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------------------------

CHECK_MEASURES = ("out_first", "out_check", "out_low", "out_high", "out_end")


def _near(value, rail, vdd):
    return abs(value - rail) <= BAND * vdd


def _started(values, bench, direction, log):
    old = bench.out_rail(direction.old)
    if not _near(values["out_first"], old, bench.vdd):
        raise ToolError(f"output at {values['out_first']:g} V before any edge, not at its old rail {old:g} V",
                        log=log)


def _ending(values, bench, direction, log):
    """The value, old or new, at whose rail the output ends. An end between the bands is undecided."""
    _started(values, bench, direction, log)
    end = values["out_end"]
    for name, data in (("old", direction.old), ("new", direction.new)):
        if _near(end, bench.out_rail(data), bench.vdd):
            return name
    raise ToolError(f"undecided, output ends at {end:g} V", log=log)


def pushout_verdict(values, bench, direction, log=None):
    """True when the output ends at the new value and has passed 50% by the check time, False when
    it ends at the old value or passes 50% later."""
    if _ending(values, bench, direction, log) == "old":
        return False
    half = bench.vdd / 2
    rises = bench.out_rail(direction.new) > bench.out_rail(direction.old)
    return values["out_check"] >= half if rises else values["out_check"] <= half


def hold_verdict(values, bench, direction, log=None):
    """True when the output never leaves the band of its old rail and ends there."""
    if _ending(values, bench, direction, log) == "new":
        return False
    old = bench.out_rail(direction.old)
    return _near(values["out_low"], old, bench.vdd) and _near(values["out_high"], old, bench.vdd)


# ----------------------------------------------------------------------------------------------
# Trials
# ----------------------------------------------------------------------------------------------

def _out_edge(bench, direction):
    return "rise" if bench.out_rail(direction.new) > bench.out_rail(direction.old) else "fall"


def _run_check(sim, run_dir, deck):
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
    reference = dict(trig, targ_edge=_out_edge(bench, direction))
    label = f"{kind} reference, data {direction.label}"
    deck = check_deck(bench, label, timeline, (data_slew, enable_slew), timeline.end_ns - END_GAP_NS,
                      reference)
    log = _run_check(sim, run_dir, deck)
    values = spice.read_measures(log, CHECK_MEASURES)
    _started(values, bench, direction, log)
    if not _near(values["out_end"], bench.out_rail(direction.new), bench.vdd):
        raise ToolError(f"{label}: output ends at {values['out_end']:g} V, not at the new value", log=log)
    delay = spice.read_measures(log, ("delay",))["delay"]
    if delay <= 0:
        raise ToolError(f"{label}: delay {delay:g} s is not above zero", log=log)
    return delay * 1e9


def trial(bench, sim, run_dir, kind, direction, data_slew, enable_slew, reference_ns=None):
    """One run per call: True when the latch works at the given setup, hold or width in ns."""
    def run(time_ns):
        if kind == "setup":
            timeline = setup_timeline(bench, direction, data_slew, enable_slew, time_ns, reference_ns)
        elif kind == "hold":
            timeline = hold_timeline(bench, direction, data_slew, enable_slew, time_ns)
        elif kind == "width":
            timeline = width_timeline(bench, direction, enable_slew, time_ns, reference_ns)
        else:
            raise InputError(f"constraint {kind!r}: not setup, hold or width")
        check_ns = timeline.moving + (1 + PUSHOUT) * reference_ns if reference_ns else timeline.end_ns - END_GAP_NS
        label = f"{kind} {time_ns * 1e3:.3f} ps, data {direction.label}, slews {data_slew:g} and {enable_slew:g} ns"
        log = _run_check(sim, run_dir, check_deck(bench, label, timeline, (data_slew, enable_slew), check_ns))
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


def constraint(bench, sim, run_dir, kind, direction, data_slew, enable_slew, steps=STEPS):
    """Bisected bound of one constraint at one grid point, in ns, from its own run folder."""
    run_dir = Path(run_dir)
    failing, working = ends(kind, data_slew, enable_slew)
    label = f"{bench.cell} {bench.corner} {kind}, data {direction.label}, slews {data_slew:g} and {enable_slew:g} ns"
    try:
        reference_ns = None
        if kind != "hold":
            reference_ns = reference_delay(bench, sim, run_dir / "reference", kind, direction, data_slew,
                                           enable_slew)
        return bisect(trial(bench, sim, run_dir, kind, direction, data_slew, enable_slew, reference_ns),
                      failing, working, steps)
    except ToolError as exc:
        raise ToolError(f"{label}: {exc.args[0]}", log=exc.log or run_dir / "char_check.log") from None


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
    settle = _settle(bench, load_pf)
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
    enable = _points(1, times["enable"])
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
        data_wave       = pwl(_points(1, times["data"]), vdd),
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

def leak_when(roles, state):
    """Liberty condition of a holding state, on the data, the enables and the output."""
    output = 1 - state.stored if roles.inverts else state.stored
    terms = [(roles.data, state.data), (roles.enable, 0)]
    if roles.complement:
        terms.append((roles.complement, 1))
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


def characterise(folder, cell, corner, pool, sim, work):
    """Tables and constraints of one latch at one corner. Every run goes to the pool in its own folder."""
    folder = Path(folder)
    bench = bench_of(folder, cell, corner)
    roles = bench.roles
    netlist = char.netlist_path(folder, cell)
    area = char.area_of(folder / "cells" / cell / f"{cell}.lef")
    work = Path(work) / cell / corner

    # Constraints first, as their bisections are the longest jobs
    checks = {}
    for kind in KINDS:
        for direction in latchtime.DIRECTIONS:
            for data, enable in grid_points(kind):
                data_slew = GRID_SLEWS_NS[data] if data is not None else DATA_SLEW_NS
                folder_name = f"{kind}_{direction.name}_d{data}_e{enable}"
                checks[kind, direction.name, data, enable] = pool.submit(
                    constraint, bench, sim, work / folder_name, kind, direction, data_slew,
                    GRID_SLEWS_NS[enable])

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
    for pin, sense, kind, points in ((roles.data, sense, "combinational", data_points),
                                     (roles.enable, "non_unate", "rising_edge", enable_points)):
        arc = char.Arc(pin, sense, kind)
        for edge in ("rise", "fall"):
            for key, store in (("delay", arc.delay), ("slew", arc.slew), ("energy", arc.energy)):
                store[edge] = [[getattr(points[s, load], key)[edge] for load in range(len(char.LOADS_PF))]
                               for s in range(len(char.SLEWS_NS))]
        result.arcs.append(arc)

    for kind in KINDS:
        for direction in latchtime.DIRECTIONS:
            values = {(data, enable): checks[kind, direction.name, data, enable].result().working
                      for data, enable in grid_points(kind)}
            if kind == "width":
                result.width.append([values[None, enable] for enable in range(len(GRID_SLEWS_NS))])
            else:
                getattr(result, kind)[direction.name] = [
                    [values[data, enable] for enable in range(len(GRID_SLEWS_NS))]
                    for data in range(len(GRID_SLEWS_NS))]
    result.width = worst_width(result.width)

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
    return dict(name=latch.name, area=f"{latch.area_um2:.6g}", tap=False, output=roles.output,
                leakage=f"{latch.leakage_pw:.6g}",
                states=[dict(when=when, value=f"{value:.6g}") for when, value in latch.leakage],
                function=latch.function, latch=dict(data=roles.data, enable=roles.enable),
                pins=pins, arcs=[char.arc_tables(arc) for arc in latch.arcs])
