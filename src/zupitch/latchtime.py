# ----------------------------------------------------------------------------------------------
# latchtime.py: write pulse and skewed hold of the bit latch
# ----------------------------------------------------------------------------------------------

import math
import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from zupitch import calib, spice, template, worstpath
from zupitch.bisect import STEPS, bisect
from zupitch.errors import ArgumentParser, InputError, ToolError

ROOT          = Path(__file__).resolve().parents[2]
WRITE_BENCH   = ROOT / "benches" / "write_pulse.sp"
HOLD_BENCH    = ROOT / "benches" / "skew_hold.sp"
EXTRACTED     = ROOT / "build" / "extracted"
GENERATOR     = "python -m zupitch.latchtime"
DRIVER        = "zu_lat_x1"
SUPPLIES      = {"VDD": "vdd", "VSS": "0"}

ROWS          = 16
ROW_UM        = template.ROW["height"]     # one word per row
EDGE_PS       = 50.0                       # WL, WLB and D, rail to rail
BAND          = 0.10                       # share of VDD around a rail
BITLINE_BAND  = 0.01                       # share of VDD, bitline when the pulse starts

# Limit the time step of the write to 10 ps, because a write run holds 17 latches. After WL falls,
# X of a write near its limit lingers at its trip point, and the step decides the outcome. At 20 ps
# the extracted latch at ss wrote, failed and wrote again as the pulse grew. The hold bench holds
# one latch and takes 2 ps. End every measure 1 ps before the run, because ngspice may stop just
# short of its end and a measure there fails.
WRITE_STEP_PS = 10.0
HOLD_STEP_PS  = 2.0
END_GAP_PS    = 1.0

# Write pulse, times in ps
INIT_RISE_PS  = 200.0
INIT_WIDTH_PS = 600.0
DATA_AT_PS    = 1000.0
PULSE_AT_PS   = 3000.0                     # the extracted bitline settles to 1% in 1.3 ns at ss
SETTLE_PS     = 1500.0                     # from the 50% fall of WL, about 3 times a write at its limit
WINDOW_PS     = 300.0
PULSE_ENDS_PS = (5.0, 1000.0)              # failing and working widths

# Skewed hold, times in ps
SKEW_PS       = 80.0
SKEW_RANGE_PS = 1000.0
HOLD_REACH_PS = 500.0                      # ends of the D delay beyond WL's fall and WLB's rise
LEAD_PS       = 1000.0                     # earliest start of the D edge


@dataclass(frozen=True)
class Latch:
    name:       str
    enable:     str
    complement: str | None
    output:     str
    inverts:    bool
    storage:    str | None
    data:       str = "D"


LATCHES = {
    "zu_lat_x1":     Latch("zu_lat_x1", "WL", "WLB", "QN", True, "X"),
    "sg13g2_dlhq_1": Latch("sg13g2_dlhq_1", "GATE", None, "Q", False, None),
}


@dataclass(frozen=True)
class Direction:
    name: str
    old:  int
    new:  int

    @property
    def label(self):
        return f"{self.old} to {self.new}"


DIRECTIONS = (Direction("rise", 0, 1), Direction("fall", 1, 0))


@dataclass(frozen=True)
class Probe:
    name:    str
    node:    str
    inverts: bool

    def rail(self, data, vdd):
        return vdd * (1 - data if self.inverts else data)


@dataclass(frozen=True)
class Setup:
    latch:        Latch
    corner:       str
    vdd:          float
    header:       tuple
    dut_ports:    tuple
    driver_ports: tuple


# ----------------------------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------------------------

def _pwl(points):
    return " ".join(f"{time:.4f}p {level:.6g}" for time, level in points)


def pulses(vdd, edge_ps, crossings, invert=False):
    """PWL text of positive pulses, each given by its 50% rise and fall times in ps.

    A pulse narrower than one edge turns at its middle, below VDD.
    """
    slope = vdd / edge_ps
    points = [(0.0, 0.0)]
    for rise, fall in crossings:
        if fall - rise >= edge_ps:
            points += [(rise - edge_ps / 2, 0.0), (rise + edge_ps / 2, vdd),
                       (fall - edge_ps / 2, vdd), (fall + edge_ps / 2, 0.0)]
        else:
            points += [(rise - edge_ps / 2, 0.0), ((rise + fall) / 2, vdd / 2 + slope * (fall - rise) / 2),
                       (fall + edge_ps / 2, 0.0)]
    if invert:
        points = [(time, vdd - level) for time, level in points]
    return _pwl(points)


def step(edge_ps, at_ps, start, end):
    """PWL text of one straight edge from start to end through its middle at at_ps."""
    return _pwl([(0.0, start), (at_ps - edge_ps / 2, start), (at_ps + edge_ps / 2, end)])


# ----------------------------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------------------------

def latch_roles(name):
    found = LATCHES.get(name)
    if found is None:
        raise InputError(f"cell {name}: no pin roles of a latch, use {' or '.join(LATCHES)}")
    return found


def connect(cell, names, mapping):
    """Deck nodes for a cell's ports in .subckt order."""
    extra = [name for name in names if name not in mapping]
    if extra:
        raise InputError(f"cell {cell}: port {extra[0]} is neither a supply nor a pin of the bench")
    missing = [name for name in mapping if name not in names]
    if missing:
        raise InputError(f"cell {cell}: port {missing[0]} missing from its .subckt line")
    return [mapping[name] for name in names]


def _latch_nodes(ports, data, enable, complement, output):
    driver = LATCHES[DRIVER]
    mapping = dict(SUPPLIES, **{driver.data: data, driver.enable: enable, driver.complement: complement,
                                driver.output: output})
    return connect(DRIVER, ports, mapping)


def _dut_nodes(setup, data):
    latch = setup.latch
    mapping = dict(SUPPLIES, **{latch.data: data, latch.enable: "wl", latch.output: latch.output.lower()})
    if latch.complement:
        mapping[latch.complement] = "wlb"
    return connect(latch.name, setup.dut_ports, mapping)


def probes(latch):
    """Nodes that must end at the written value, the output first."""
    found = [Probe(latch.output.lower(), latch.output.lower(), latch.inverts)]
    if latch.storage:
        found.append(Probe(latch.storage.lower(), f"xdut.{latch.storage.lower()}", False))
    return found


# ----------------------------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------------------------

def _near(value, rail, vdd, band=BAND):
    return abs(value - rail) <= band * vdd


def write_verdict(values, found, direction, vdd, log=None):
    """True when every probe settled at the new value, False when every one kept the old value."""
    bitline = direction.new * vdd
    if not _near(values["wbl_start"], bitline, vdd, BITLINE_BAND):
        raise ToolError(f"bitline at {values['wbl_start']:g} V when the pulse starts, not settled at "
                        f"{bitline:g} V", log=log)
    for probe in found:
        old = values[f"{probe.name}_old"]
        if not _near(old, probe.rail(direction.old, vdd), vdd):
            raise ToolError(f"{probe.name} at {old:g} V before the pulse, the old value was not held",
                            log=log)

    def settled_at(data):
        return all(_near(values[f"{probe.name}_{kind}"], probe.rail(data, vdd), vdd)
                   for probe in found for kind in ("low", "high"))

    if settled_at(direction.new):
        return True
    if settled_at(direction.old):
        return False
    spread = ", ".join(f"{probe.name} {values[f'{probe.name}_low']:g} to {values[f'{probe.name}_high']:g} V"
                       for probe in found)
    raise ToolError(f"undecided, {spread} after settling", log=log)


def hold_verdict(values, direction, vdd, log=None):
    """True when QN never left its old rail by more than the band and ends there."""
    old = (1 - direction.old) * vdd
    new = (1 - direction.new) * vdd
    if not _near(values["qn_first"], old, vdd):
        raise ToolError(f"qn at {values['qn_first']:g} V before D moves, not at its old rail {old:g} V",
                        log=log)
    end = values["qn_end"]
    if _near(end, new, vdd):
        return False
    if not _near(end, old, vdd):
        raise ToolError(f"undecided, qn ends at {end:g} V", log=log)
    return _near(values["qn_low"], old, vdd) and _near(values["qn_high"], old, vdd)


def worst(bounds):
    """The direction whose working bound is the latest."""
    if not bounds:
        raise ToolError("no direction measured")
    return max(bounds.items(), key=lambda item: item[1].working)


# ----------------------------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------------------------

def _common(setup):
    return dict(cell=setup.latch.name, corner=setup.corner, header=list(setup.header), vdd=f"{setup.vdd:g}",
                edge_ps=f"{EDGE_PS:g}", band_pct=f"{100 * BAND:g}")


def render_write(setup, direction, width_ps):
    if not (math.isfinite(width_ps) and width_ps >= 0):
        raise InputError(f"pulse width {width_ps:g} ps: need a finite width of at least 0")
    vdd = setup.vdd
    fall_ps = PULSE_AT_PS + width_ps
    settled_ps = fall_ps + SETTLE_PS
    stop_ps = settled_ps + WINDOW_PS

    rows = []
    for index in range(1, ROWS + 1):
        holding = index < ROWS
        nodes = _latch_nodes(setup.driver_ports, f"wbl{index}", "0", "vdd", f"held{index}") if holding else None
        rows.append(dict(index=index, holding=holding, nodes=nodes))

    crossings = [(INIT_RISE_PS, INIT_RISE_PS + INIT_WIDTH_PS), (PULSE_AT_PS, fall_ps)]
    wlb_wave = pulses(vdd, EDGE_PS, crossings, invert=True) if setup.latch.complement else None
    return spice.template(WRITE_BENCH).render(
        **_common(setup),
        new           = direction.new,
        old           = direction.old,
        width_ps      = f"{width_ps:.4f}",
        data_at_ps    = f"{DATA_AT_PS:g}",
        data_wave     = step(EDGE_PS, DATA_AT_PS, (1 - direction.old) * vdd, (1 - direction.new) * vdd),
        driver_nodes  = _latch_nodes(setup.driver_ports, "data", "vdd", "0", "wbl0"),
        rows          = rows,
        row_um        = f"{ROW_UM:g}",
        init_width_ps = f"{INIT_WIDTH_PS:g}",
        enable        = setup.latch.enable,
        wl_wave       = pulses(vdd, EDGE_PS, crossings),
        wlb_wave      = wlb_wave,
        dut_nodes     = _dut_nodes(setup, f"wbl{ROWS}"),
        probes        = probes(setup.latch),
        settle_ps     = f"{SETTLE_PS:g}",
        start_ps      = f"{PULSE_AT_PS - EDGE_PS / 2:.4f}",
        max_step_ps   = f"{WRITE_STEP_PS:g}",
        settled_ps    = f"{settled_ps:.4f}",
        end_ps        = f"{stop_ps - END_GAP_PS:.4f}",
        stop_ps       = f"{stop_ps:.4f}",
    )


def hold_ends(skew_ps):
    """Failing and working D delays from WL's 50% fall, in ps."""
    return min(0.0, skew_ps) - HOLD_REACH_PS, max(0.0, skew_ps) + HOLD_REACH_PS


def render_hold(setup, direction, skew_ps, delay_ps):
    if not setup.latch.complement:
        raise InputError(f"cell {setup.latch.name}: the skewed hold needs a complement enable")
    vdd = setup.vdd
    failing, working = hold_ends(skew_ps)
    if not failing <= delay_ps <= working:
        raise InputError(f"D delay {delay_ps:g} ps: outside {failing:g} to {working:g} ps")
    close_ps = LEAD_PS + EDGE_PS / 2 - failing
    stop_ps = close_ps + working + EDGE_PS / 2 + SETTLE_PS
    return spice.template(HOLD_BENCH).render(
        **_common(setup),
        sense       = "rising" if direction.new else "falling",
        delay_ps    = f"{delay_ps:.4f}",
        skew_ps     = f"{skew_ps:g}",
        close_ps    = f"{close_ps:g}",
        wl_wave     = step(EDGE_PS, close_ps, vdd, 0.0),
        wlb_wave    = step(EDGE_PS, close_ps + skew_ps, 0.0, vdd),
        d_wave      = step(EDGE_PS, close_ps + delay_ps, direction.old * vdd, direction.new * vdd),
        dut_nodes   = _dut_nodes(setup, "d"),
        watch_ps    = f"{LEAD_PS / 2:g}",
        max_step_ps = f"{HOLD_STEP_PS:g}",
        end_ps      = f"{stop_ps - END_GAP_PS:.4f}",
        stop_ps     = f"{stop_ps:.4f}",
    )


# ----------------------------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------------------------

def write_result(log, latch, direction, vdd):
    """Verdict of one write run from its log."""
    found = probes(latch)
    names = ["wbl_start"] + [f"{probe.name}_{kind}" for probe in found for kind in ("old", "low", "high")]
    return write_verdict(spice.read_measures(log, names), found, direction, vdd, log)


def hold_result(log, direction, vdd):
    """Verdict of one hold run from its log."""
    names = ["qn_first", "qn_low", "qn_high", "qn_end"]
    return hold_verdict(spice.read_measures(log, names), direction, vdd, log)


def write_trial(setup, direction, run_dir, sim=None):
    """One write run per call, in its own folder: True when the pulse writes."""
    sim = sim or spice.simulator()

    def trial(width_ps):
        deck = render_write(setup, direction, width_ps)
        log = spice.run(sim, run_dir, "write_pulse.sp", deck, log_name="write_pulse.log")
        return write_result(log, setup.latch, direction, setup.vdd)

    return trial


def hold_trial(setup, direction, skew_ps, run_dir, sim=None):
    """One hold run per call, in its own folder: True when QN keeps its old value."""
    sim = sim or spice.simulator()

    def trial(delay_ps):
        deck = render_hold(setup, direction, skew_ps, delay_ps)
        log = spice.run(sim, run_dir, "skew_hold.sp", deck, log_name="skew_hold.log")
        return hold_result(log, direction, setup.vdd)

    return trial


def bisect_direction(label, trial, failing, working, steps, log):
    """Bisection of one direction. A failure names the direction and the log of the last run."""
    try:
        return bisect(trial, failing, working, steps)
    except ToolError as exc:
        raise ToolError(f"{label}: {exc.args[0]}", log=exc.log or log) from None


def write_pulse(setup, run_dir, workers=1, steps=STEPS):
    """Bisected shortest pulse of each direction."""
    sim = spice.simulator()
    failing, working = PULSE_ENDS_PS
    jobs = {}
    for direction in DIRECTIONS:
        folder = Path(run_dir) / f"write_{direction.name}"
        trial = write_trial(setup, direction, folder, sim)
        jobs[direction] = (bisect_direction, f"write {direction.label}", trial, failing, working, steps,
                           folder / "write_pulse.log")
    return spice.run_all(jobs, workers)


def skew_hold(setup, skews_ps, run_dir, workers=1, steps=STEPS):
    """Bisected hold of each direction at each skew."""
    sim = spice.simulator()
    jobs = {}
    for skew_ps in skews_ps:
        failing, working = hold_ends(skew_ps)
        for direction in DIRECTIONS:
            folder = Path(run_dir) / f"hold_{direction.name}_skew{skew_ps:g}"
            trial = hold_trial(setup, direction, skew_ps, folder, sim)
            label = f"hold of D {direction.label}, WLB {skew_ps:g} ps late"
            jobs[skew_ps, direction] = (bisect_direction, label, trial, failing, working, steps,
                                        folder / "skew_hold.log")
    return spice.run_all(jobs, workers)


# ----------------------------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------------------------

def _arguments(argv):
    parser = ArgumentParser(prog=GENERATOR)
    parser.add_argument("figure", choices=("write-pulse", "skew-hold"))
    parser.add_argument("--cell", default=DRIVER, help=f"{' or '.join(LATCHES)}")
    parser.add_argument("--netlist", help="default: the sign-off's $SIGNOFF_NETLIST")
    parser.add_argument("--corner", help="default: $SIGNOFF_CORNER")
    parser.add_argument("--driver-netlist", help=f"{DRIVER} of the bitline's driver and load; default: the "
                                                 f"netlist under test for {DRIVER}, else "
                                                 f"build/extracted/{DRIVER}.spice")
    parser.add_argument("--skew-ps", type=float, help=f"lag of WLB for skew-hold, default {SKEW_PS:g}")
    parser.add_argument("--run-dir", help="default: $SIGNOFF_DIR, else a new temporary folder")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)

    if args.workers < 1:
        raise InputError(f"--workers {args.workers}: need at least 1")
    if args.skew_ps is not None and args.figure != "skew-hold":
        raise InputError("--skew-ps: only skew-hold takes a skew")
    if args.skew_ps is None:
        args.skew_ps = SKEW_PS
    if not (math.isfinite(args.skew_ps) and abs(args.skew_ps) <= SKEW_RANGE_PS):
        raise InputError(f"--skew-ps {args.skew_ps:g}: outside -{SKEW_RANGE_PS:g} to {SKEW_RANGE_PS:g}")
    return args


def prepare(args):
    cell = latch_roles(args.cell)
    if args.figure == "skew-hold" and not cell.complement:
        raise InputError(f"cell {cell.name}: skew-hold needs a cell with {LATCHES[DRIVER].enable} and "
                         f"{LATCHES[DRIVER].complement}")
    setup = calib.bench_setup(args.netlist, args.corner)
    corner, vdd, header, netlist = setup.corner, setup.vdd, setup.header(), setup.netlist
    dut_ports = worstpath.ports(netlist, cell.name)
    if cell.name == DRIVER:
        driver_ports = dut_ports
    else:
        driver = Path(args.driver_netlist) if args.driver_netlist else EXTRACTED / f"{DRIVER}.spice"
        if not driver.is_file():
            raise InputError(f"driver netlist {driver}: no such file")
        header = [*header, f".include {driver.resolve()}"]
        driver_ports = worstpath.ports(driver, DRIVER)
    return Setup(cell, corner, vdd, tuple(header), tuple(dut_ports), tuple(driver_ports))


def main(argv=None):
    try:
        args = _arguments(argv)
        found = prepare(args)
        run_dir = args.run_dir or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="zupitch-latch-")
        name = found.latch.name

        if args.figure == "write-pulse":
            bounds = write_pulse(found, run_dir, args.workers)
            summary = [f"{name} {found.corner} write {direction.label}: works at {bound.working:.1f} ps, "
                       f"fails at {bound.failing:.1f} ps, {bound.calls} runs"
                       for direction, bound in bounds.items()]
            figures = [f"write_pulse_ps = {worst(bounds)[1].working:.1f}"]
        else:
            skews = sorted({0.0, args.skew_ps})
            bounds = skew_hold(found, skews, run_dir, args.workers)
            summary = [f"{name} {found.corner} hold of D {direction.label}, WLB {skew:g} ps late: works at "
                       f"{bound.working:.1f} ps, fails at {bound.failing:.1f} ps, {bound.calls} runs"
                       for (skew, direction), bound in bounds.items()]
            figures = []
            for label, skew in (("hold_ps", 0.0), ("skew_hold_ps", args.skew_ps)):
                held = {direction: bounds[skew, direction] for direction in DIRECTIONS}
                figures.append(f"{label} = {worst(held)[1].working:.1f}")
    except (InputError, ToolError) as exc:
        print(f"latchtime: {exc}", file=sys.stderr)
        return exc.exit_code

    for line in sorted(summary):
        print(line, file=sys.stderr)
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
