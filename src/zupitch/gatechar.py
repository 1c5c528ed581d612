# ----------------------------------------------------------------------------------------------
# gatechar.py: arcs, setup, hold and pulse width of a clock gate
# ----------------------------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from zupitch import calib, cells, char, latchstatic, latchtime, seqchar, spice, worstpath
from zupitch.bisect import STEPS
from zupitch.errors import InputError, ToolError
from zupitch.units import parse_value

ROOT       = Path(__file__).resolve().parents[2]
FALL_BENCH = ROOT / "benches" / "char_gate_fall.sp"
MODEL      = "clockgate"
GATING     = "latch_posedge"
BAND       = seqchar.BAND                  # share of VDD around a rail


@dataclass
class Gate(seqchar.Latch):
    """Figures of a clock gate, held as a latch of GATE whose own enable is CLK, open while CLK is low."""


# ----------------------------------------------------------------------------------------------
# Pin roles
# ----------------------------------------------------------------------------------------------

def roles(cell):
    """Roles of a clock gate as a latch: GATE is the latch's data and CLK its enable."""
    spec = cells.recipe(cell)
    if spec.get("model") != MODEL:
        raise InputError(f"cell {cell}: recipe model {spec.get('model')!r}, not a clock gate ({MODEL!r})")
    gate = latchstatic.CLOCK_GATES.get(cell)
    if gate is None:
        raise InputError(f"cell {cell}: no pin roles of a clock gate, use {' or '.join(latchstatic.CLOCK_GATES)}")
    (clock, _), = gate.enables
    found = dict(clock=spec.get("clock"), enable=spec.get("enable"), output=spec.get("output"))
    known = dict(clock=clock, enable=gate.data, output=gate.output)
    if found != known:
        listed = ", ".join(f"{role} {pin}" for role, pin in known.items())
        raise InputError(f"cell {cell}: recipe pins {found}, the characteriser knows {listed}")
    return latchtime.Latch(cell, clock, None, gate.output, False, gate.storage, data=gate.data)


def bench_for(cell, corner, netlist):
    """The bench drives CLK with the latch's enable wave inverted, so the latch's timelines serve with CLK
    low as the open level."""
    spec = cells.recipe(cell)
    return seqchar.Bench(cell, corner, calib.CORNERS[corner].vdd, tuple(calib.model_header(corner, netlist)),
                         tuple(worstpath.ports(netlist, cell)), roles(cell), parse_value(spec["rstar"]),
                         open_level=0, from_close=True)


def bench_of(folder, cell, corner):
    return bench_for(cell, corner, char.netlist_path(folder, cell))


# ----------------------------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------------------------

def _ending(values, vdd, log):
    """The rail, low or high, at which GCLK ends. GCLK is low before any edge, as CLK is."""
    seqchar.check_start(values, 0.0, vdd, log, "the low rail")
    return seqchar.end_rail(values, (("low", 0.0), ("high", vdd)), vdd, log)


def pushout_verdict(values, vdd, log=None):
    """True when GCLK ends high and has passed 50% by the check time, False when it ends low or
    passes 50% later."""
    if _ending(values, vdd, log) == "low":
        return False
    return seqchar.passed_half(values["out_check"], 0.0, vdd, vdd)


def low_verdict(values, vdd, log=None):
    """True when GCLK keeps to the band of the low rail over the window and ends there."""
    if _ending(values, vdd, log) == "high":
        return False
    return seqchar.stayed(values, 0.0, vdd)


def band_verdict(values, vdd, log=None):
    """True when GCLK keeps to the band of the high rail over the window, which opens at the check
    time, and so has entered the band by then."""
    if _ending(values, vdd, log) == "low":
        return False
    return seqchar.stayed(values, vdd, vdd)


@dataclass(frozen=True)
class Rule:
    verdict:   object
    reference: float | None      # share of VDD that GCLK crosses in the reference run
    window:    str               # start of GCLK's extremes: the run, the check time or the closing edge


# A rising enable must let GCLK through, a falling one must keep it low. The hold of a falling
# enable is late when GCLK, once through, drops out of its high band.
RULES = {
    ("setup", "rise"): Rule(pushout_verdict, 0.5,      "run"),
    ("setup", "fall"): Rule(low_verdict,     None,     "run"),
    ("hold",  "rise"): Rule(low_verdict,     None,     "run"),
    ("hold",  "fall"): Rule(band_verdict,    1 - BAND, "check"),
    ("width", "rise"): Rule(pushout_verdict, 0.5,      "run"),
    ("width", "fall"): Rule(low_verdict,     None,     "close"),
}


def rule_of(kind, direction):
    found = RULES.get((kind, direction.name))
    if found is None:
        raise InputError(f"constraint {kind!r}: not setup, hold or width")
    return found


# ----------------------------------------------------------------------------------------------
# Trials
# ----------------------------------------------------------------------------------------------

def reference_time(bench, sim, run_dir, kind, direction, enable_slew, clock_slew):
    """Time from the closing CLK rise to GCLK's crossing of the rule's level at the working end, in ns."""
    rule = rule_of(kind, direction)
    if rule.reference is None:
        raise InputError(f"{kind} of enable {direction.label}: no reference run")
    working = seqchar.ends(kind, enable_slew, clock_slew)[1]
    timeline = seqchar.timeline_of(kind, bench, direction, enable_slew, clock_slew, working)

    # The closing edge is the last rise of CLK, the first in a setup or hold and the second in a pulse
    closing = sum(1 for _, _, level in timeline.enable if level == 0)
    reference = dict(trig="en", trig_edge="rise", count=closing, level=f"{rule.reference * bench.vdd:g}",
                     targ_edge="rise")
    label = f"{kind} reference, enable {direction.label}"
    deck = seqchar.check_deck(bench, label, timeline, (enable_slew, clock_slew),
                              timeline.end_ns - seqchar.END_GAP_NS, reference)
    log = seqchar.run_check(sim, run_dir, deck)
    values = spice.read_measures(log, seqchar.CHECK_MEASURES)
    seqchar.check_start(values, 0.0, bench.vdd, log, "the low rail")
    if not seqchar.near(values["out_end"], bench.vdd, bench.vdd):
        raise ToolError(f"{label}: output ends at {values['out_end']:g} V, not high", log=log)
    delay = spice.read_measures(log, ("delay",))["delay"]
    if delay <= 0:
        raise ToolError(f"{label}: delay {delay:g} s is not above zero", log=log)
    return delay * 1e9


def trial(bench, sim, run_dir, kind, direction, enable_slew, clock_slew, reference_ns=None):
    """One run per call: True when the clock gate works at the given setup, hold or width in ns."""
    rule = rule_of(kind, direction)
    if rule.reference is None and reference_ns is not None:
        raise InputError(f"{kind} of enable {direction.label}: a reference time given without a reference run")
    if rule.reference is not None and reference_ns is None:
        raise InputError(f"{kind} of enable {direction.label}: no reference time")

    def run(time_ns):
        timeline = seqchar.timeline_of(kind, bench, direction, enable_slew, clock_slew, time_ns,
                                       reference_ns or 0.0)
        check_ns = seqchar.check_time(timeline, reference_ns)
        window_ns = {"run": None, "check": check_ns, "close": timeline.moving}[rule.window]
        label = (f"{kind} {time_ns * 1e3:.3f} ps, enable {direction.label}, slews {enable_slew:g} and "
                 f"{clock_slew:g} ns")
        deck = seqchar.check_deck(bench, label, timeline, (enable_slew, clock_slew), check_ns, window_ns=window_ns)
        log = seqchar.run_check(sim, run_dir, deck)
        return rule.verdict(spice.read_measures(log, seqchar.CHECK_MEASURES), bench.vdd, log)
    return run


def constraint(bench, sim, run_dir, kind, direction, enable_slew, clock_slew, steps=STEPS):
    """Bisected bound of one constraint at one grid point, in ns, from its own run folder."""
    run_dir = Path(run_dir)
    rule = rule_of(kind, direction)
    label = (f"{bench.cell} {bench.corner} {kind}, enable {direction.label}, slews {enable_slew:g} and "
             f"{clock_slew:g} ns")
    reference = None
    if rule.reference is not None:
        def reference():
            return reference_time(bench, sim, run_dir / "reference", kind, direction, enable_slew, clock_slew)
    return seqchar.bisected(label, run_dir, seqchar.ends(kind, enable_slew, clock_slew), reference,
                            lambda reference_ns: trial(bench, sim, run_dir, kind, direction, enable_slew,
                                                       clock_slew, reference_ns), steps)


# ----------------------------------------------------------------------------------------------
# Clock arc
# ----------------------------------------------------------------------------------------------

def clock_case(bench):
    """CLK switching with GATE held high, so GCLK follows it both ways."""
    roles = bench.roles
    return worstpath.Case("clock", roles.enable, ((roles.data, f"{bench.vdd:g}"),), "rise", "fall")


def fall_timeline(bench, slew_ns, load_pf):
    """CLK rises with GATE high, GATE falls while CLK is high, and CLK falls."""
    clock_ramp, enable_ramp = char.ramp_ns(slew_ns), char.ramp_ns(seqchar.DATA_SLEW_NS)
    settle = seqchar.settle_ns(bench, load_pf)
    rise = seqchar.START_NS + clock_ramp / 2
    drop = rise + clock_ramp / 2 + seqchar.GAP_NS + enable_ramp / 2
    fall = rise + clock_ramp + settle
    stop = fall + clock_ramp / 2 + settle
    return dict(clock=((rise, clock_ramp, 1), (fall, clock_ramp, 0)), enable=((drop, enable_ramp, 0),),
                start=fall - clock_ramp / 2, stop=stop)


def fall_deck(bench, slew_ns, load_pf):
    times = fall_timeline(bench, slew_ns, load_pf)
    roles = bench.roles
    vdd = bench.vdd
    tau = char.PATH_MARGIN * bench.rstar_ohm * (load_pf + char.SELF_LOAD_PF) * 1e-3
    step = (char.ramp_ns(slew_ns) + 2.2 * tau) * 1e3 / char.EDGE_POINTS
    mapping = {"VDD": "vdd", "VSS": "0", roles.enable: "clk", roles.data: "gate", roles.output: "out"}
    return spice.template(FALL_BENCH).render(
        cell          = bench.cell,
        corner        = bench.corner,
        header        = list(bench.header),
        slew_ns       = f"{slew_ns:g}",
        load_pf       = f"{load_pf:g}",
        vdd           = f"{vdd:g}",
        half          = f"{vdd / 2:g}",
        nodes         = latchtime.connect(bench.cell, bench.ports, mapping),
        clock_wave    = seqchar.pwl(seqchar.points(0, times["clock"]), vdd),
        enable_wave   = seqchar.pwl(seqchar.points(1, times["enable"]), vdd),
        step_ps       = f"{step:.4g}",
        stop_ns       = f"{times['stop']:.6f}",
        fall_from     = f"{char.SLEW_HIGH / 100 * vdd:g}",
        fall_to       = f"{char.SLEW_LOW / 100 * vdd:g}",
        fall_start_ns = f"{times['start']:.6f}",
        before_ns     = f"{times['start'] - seqchar.END_GAP_NS:.6f}",
        after_ns      = f"{times['stop'] - seqchar.END_GAP_NS:.6f}",
    )


FALL_MEASURES = ("d_fall", "s_fall", "q_fall", "i_before", "i_after", "v_before", "v_after")


def fall_point(log, bench, slew_ns, load_pf):
    """Delay, slew and energy of GCLK's fall with GATE low. A missing or odd measure raises."""
    v = spice.read_measures(log, FALL_MEASURES)
    times = fall_timeline(bench, slew_ns, load_pf)
    vdd = bench.vdd

    # Settled outputs
    for name, level in (("v_before", 1), ("v_after", 0)):
        if abs(v[name] - level * vdd) > seqchar.SETTLED * vdd:
            raise ToolError(f"clock fall with the enable low, slew {slew_ns:g} ns, load {load_pf:g} pF: output "
                            f"at {v[name]:g} V at {name}, not settled", log=log)
    char.check_positive(v, ("d_fall", "s_fall"), log)

    # Energy from the supply, less leakage
    energy = char.edge_energies(v, (("fall", v["q_fall"], times["stop"] - times["start"]),), vdd, load_pf)
    return char.Point(delay={"fall": v["d_fall"] * 1e9}, slew={"fall": v["s_fall"] * 1e9}, energy=energy,
                      charge={})


def clock_point(high, low):
    """The rise with GATE high, and the slower fall of the two GATE levels with their mean energy."""
    return char.Point(
        delay  = {"rise": high.delay["rise"], "fall": char.slowest([high.delay["fall"], low.delay["fall"]])},
        slew   = {"rise": high.slew["rise"], "fall": char.slowest([high.slew["fall"], low.slew["fall"]])},
        energy = {"rise": high.energy["rise"], "fall": (high.energy["fall"] + low.energy["fall"]) / 2},
        charge = {},
    )


# ----------------------------------------------------------------------------------------------
# One clock gate at one corner
# ----------------------------------------------------------------------------------------------

def characterise(folder, cell, corner, pool, sim, work):
    """Tables and constraints of one clock gate at one corner. Every run goes to the pool in its own folder."""
    folder = Path(folder)
    bench = bench_of(folder, cell, corner)
    roles = bench.roles
    netlist = char.netlist_path(folder, cell)
    area = char.area_of(folder / "cells" / cell / f"{cell}.lef")
    work = Path(work) / cell / corner

    # Constraints first, as their bisections are the longest jobs
    checks = seqchar.submit_constraints(pool, constraint, bench, sim, work)

    # Clock arc with GATE high and with GATE low
    case = clock_case(bench)
    names = list(bench.ports)
    high_jobs, low_jobs = {}, {}
    for s, slew_ns in enumerate(char.SLEWS_NS):
        for load, load_pf in enumerate(char.LOADS_PF):
            deck = char.arc_deck(cell, corner, list(bench.header), names, case, slew_ns, load_pf,
                                 bench.rstar_ohm, bench.vdd, output=roles.output)
            high_jobs[s, load] = pool.submit(char.run_deck, sim, work / f"high_s{s}_l{load}", deck)
            low_jobs[s, load] = pool.submit(char.run_deck, sim, work / f"low_s{s}_l{load}",
                                            fall_deck(bench, slew_ns, load_pf))

    # Leakage and pin charge
    static = pool.submit(latchstatic.measure, cell, netlist, corner, work / "static")

    result = Gate(cell, area, roles, inputs=[roles.enable, roles.data], function=f"{roles.enable} * IQ")
    found = {}
    for s, slew_ns in enumerate(char.SLEWS_NS):
        for load, load_pf in enumerate(char.LOADS_PF):
            high = char.arc_point(high_jobs[s, load].result(), case, slew_ns, load_pf, bench.rstar_ohm, bench.vdd)
            low = fall_point(low_jobs[s, load].result(), bench, slew_ns, load_pf)
            found[s, load] = clock_point(high, low)
    arc = char.Arc(roles.enable, "positive_unate")
    for edge in ("rise", "fall"):
        for key, store in (("delay", arc.delay), ("slew", arc.slew), ("energy", arc.energy)):
            store[edge] = [[getattr(found[s, load], key)[edge] for load in range(len(char.LOADS_PF))]
                           for s in range(len(char.SLEWS_NS))]
    result.arcs.append(arc)

    seqchar.collect_constraints(checks, result)
    measured = static.result()
    result.capacitance = seqchar.capacitance(measured.charges, roles)
    result.leakage = [(seqchar.leak_when(roles, state, closed=1), current * bench.vdd)
                      for state, current in measured.currents.items()]
    return result


# ----------------------------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------------------------

def liberty_entry(gate):
    roles = gate.roles
    clock, enable = roles.enable, roles.data
    checks = [dict(related=clock, kind=f"{kind}_rising",
                   tables=[dict(name=f"{edge}_constraint", template="CONSTRAINT_3x3",
                                rows=char.table_rows(getattr(gate, kind)[edge])) for edge in ("rise", "fall")])
              for kind in ("setup", "hold")]
    width = dict(related=clock, kind="min_pulse_width",
                 tables=[dict(name="fall_constraint", template="WIDTH_3", rows=char.table_rows([gate.width]))])
    pins = [char.pin_entry(clock, gate.capacitance[clock], clock=True, checks=[width], role="clock_gate_clock_pin"),
            char.pin_entry(enable, gate.capacitance[enable], checks=checks, role="clock_gate_enable_pin")]
    return dict(name=gate.name, area=f"{gate.area_um2:.6g}", tap=False, gating=GATING, output=roles.output,
                output_role="clock_gate_out_pin", leakage=f"{gate.leakage_pw:.6g}",
                states=[dict(when=when, value=f"{value:.6g}") for when, value in gate.leakage],
                function=gate.function, latch=dict(data=enable, enable=f"!{clock}"),
                pins=pins, arcs=[char.arc_tables(arc) for arc in gate.arcs])
