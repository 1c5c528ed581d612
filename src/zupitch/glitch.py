# ----------------------------------------------------------------------------------------------
# glitch.py: rise of the word clock gate's GCLK while GATE switches near the falling edge of CLK
# ----------------------------------------------------------------------------------------------

import math
import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zupitch import calib, char, spice, worstpath
from zupitch.errors import ArgumentParser, InputError, ToolError

ROOT          = Path(__file__).resolve().parents[2]
BENCH         = ROOT / "benches" / "glitch.sp"
PORTS         = ("GCLK", "CLK", "GATE", "VDD", "VSS")
DATA          = "glitch.dat"
LOG           = "glitch.log"

# Edges and load, the fastest of the characterisation grid
SLEW_NS       = char.SLEWS_NS[0]                 # 20 to 80%
RAMP_NS       = char.ramp_ns(SLEW_NS)            # 0 to 100%
LOAD_PF       = char.LOADS_PF[0]

# GATE edges from the start of the falling edge of CLK, both phases, dense near zero
OFFSETS_PS    = (-300, -200, -150, -100, -70, -40, -20, -10, 10, 20, 40, 70, 100, 150, 200, 300)
EDGES         = ("rise", "fall")

# Clock of the block, and the window in which GCLK must not rise
PERIOD_NS     = 5.0
RISE_NS       = 0.5                              # start of the rising edge that closes the latch
FALL_NS       = RISE_NS + PERIOD_NS / 2
NEXT_NS       = RISE_NS + PERIOD_NS
LEAD_NS       = 0.2                              # window start before the earliest GATE edge
SETTLE_NS     = 1.0                              # after the next rising edge, for a latch that opens only then
STEP_PS       = 1                                # grid of the written waveforms
MAX_STEP_PS   = 20                               # a 1 ps step moved no case of the schematic by over 0.6 mV
SETTLED       = char.SETTLED                     # share of VDD
LIMIT         = 0.10                             # share of VDD


@dataclass(frozen=True)
class Case:
    index:     str
    edge:      str
    offset_ps: int

    @property
    def label(self):
        return f"GATE {'rising' if self.edge == 'rise' else 'falling'} {self.offset_ps:+d} ps from the fall of CLK"

    @property
    def column(self):
        return f"v({self.index}_gclk)"

    @property
    def before(self):
        """GCLK in the high phase before GATE moves: low after a gated cycle, high after an enabled one."""
        return 0 if self.edge == "rise" else 1

    @property
    def after(self):
        """GCLK after the next rising edge of CLK, which has caught the new GATE."""
        return 1 - self.before


@dataclass(frozen=True)
class Glitch:
    case:      Case
    rise:      float        # V, GCLK clipped to the rails
    at_ns:     float
    unclipped: float = 0.0  # V, the same rise with GCLK beyond the rails


def cases():
    """Every GATE edge at every offset."""
    return [Case(f"{edge[0]}{number}", edge, offset) for edge in EDGES for number, offset in enumerate(OFFSETS_PS)]


# ----------------------------------------------------------------------------------------------
# Timeline
# ----------------------------------------------------------------------------------------------

def _ps(ns):
    return round(ns * 1000, 6)


def stop_ns():
    """End of the run, a whole number of grid steps after the next rising edge has settled."""
    return math.ceil(_ps(NEXT_NS + RAMP_NS + SETTLE_NS) / STEP_PS) * STEP_PS / 1000


def points():
    return round(_ps(stop_ns()) / STEP_PS) + 1


def window():
    """Start and end in ns of the window in which GCLK must not rise: from a time in the high phase
    before the earliest GATE edge to the next rising edge of CLK. Every case has the same window."""
    return FALL_NS + min(OFFSETS_PS) / 1000 - LEAD_NS, NEXT_NS


# ----------------------------------------------------------------------------------------------
# Rise of GCLK
# ----------------------------------------------------------------------------------------------

def rise(times, values, start, end, rails=None):
    """The largest upward move of a waveform above its running minimum from start to end, in s,
    and the time of its top. A wave that only falls gives 0 at the start. With rails (low, high)
    the wave is clipped to them first."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise ToolError(f"waveform of {times.size} times and {values.size} values")
    slack = 1e-6 * STEP_PS * 1e-12
    inside = (times >= start - slack) & (times <= end + slack)
    if not np.any(inside):
        raise ToolError(f"waveform holds no point from {start * 1e9:g} to {end * 1e9:g} ns")
    wave = values[inside]
    if not np.all(np.isfinite(wave)):
        raise ToolError("waveform: a value is not finite")
    if rails is not None:
        wave = np.clip(wave, *rails)
    moves = wave - np.minimum.accumulate(wave)
    top = int(np.argmax(moves))
    return float(moves[top]), float(times[inside][top])


def largest(found):
    """The largest rise, the first of equal ones."""
    if not found:
        raise ToolError("no case measured")
    return max(found, key=lambda glitch: glitch.rise)


def meets(share):
    return share <= LIMIT


# ----------------------------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------------------------

def check_ports(names, cell, netlist):
    if sorted(name.upper() for name in names) != sorted(PORTS):
        raise InputError(f"netlist {netlist}: .subckt {cell} has ports {' '.join(names)}, "
                         f"the bench needs exactly {' '.join(PORTS)}")


def _nodes(case, names):
    mapping = {"GCLK": f"{case.index}_gclk", "CLK": "clk", "GATE": f"{case.index}_gate", "VDD": "vdd",
               "VSS": "0"}
    return [mapping[name.upper()] for name in names]


def render(cell, corner, vdd, header, names, found):
    """The deck of the given cases, one clock gate each on one clock."""
    ramp = RAMP_NS
    rows = []
    for case in found:
        edge = FALL_NS + case.offset_ps / 1000
        start, end = (0, vdd) if case.edge == "rise" else (vdd, 0)
        rows.append(dict(index=case.index, label=case.label, nodes=_nodes(case, names), start=f"{start:g}",
                         end=f"{end:g}", edge_ns=f"{edge:.6g}", edge_end_ns=f"{edge + ramp:.6g}"))
    edges = sorted({case.edge for case in found}, key=EDGES.index)
    return spice.template(BENCH).render(
        cell         = cell,
        corner       = corner,
        header       = header,
        edges        = " and ".join("rising" if edge == "rise" else "falling" for edge in edges),
        cases        = rows,
        vdd          = f"{vdd:g}",
        period_ns    = f"{PERIOD_NS:g}",
        slew_ps      = f"{SLEW_NS * 1000:g}",
        ramp_ps      = f"{ramp * 1000:.6g}",
        load_ff      = f"{LOAD_PF * 1000:g}",
        rise_ns      = f"{RISE_NS:.6g}",
        rise_end_ns  = f"{RISE_NS + ramp:.6g}",
        fall_ns      = f"{FALL_NS:.6g}",
        fall_end_ns  = f"{FALL_NS + ramp:.6g}",
        next_ns      = f"{NEXT_NS:.6g}",
        next_end_ns  = f"{NEXT_NS + ramp:.6g}",
        stop_ns      = f"{stop_ns():.6g}",
        step_ps      = f"{STEP_PS:g}",
        max_step_ps  = f"{MAX_STEP_PS:g}",
        points       = points(),
        data         = DATA,
    )


# ----------------------------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------------------------

def read_data(path, found, log=None):
    """Time and every case's GCLK from a wrdata file, on the full grid of the run."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ToolError(f"waveform data {path.name} missing", log=log) from None
    except (OSError, UnicodeDecodeError) as exc:
        raise ToolError(f"waveform data {path.name} unreadable: {exc}", log=log) from None

    expected = ["time"] + [case.column for case in found]
    if not lines or lines[0].split() != expected:
        raise ToolError(f"waveform data {path.name}: header {lines[0].split() if lines else []}, "
                        f"expected {expected}", log=log)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(token) for token in line.split()]
        except ValueError:
            row = []
        if len(row) != len(expected) or not all(math.isfinite(value) for value in row):
            raise ToolError(f"waveform data {path.name} line {number} unparsed: {line.strip()!r}", log=log)
        rows.append(row)
    if len(rows) != points():
        raise ToolError(f"waveform data {path.name}: {len(rows)} points, {points()} expected", log=log)

    # Full span on an even grid
    data = np.array(rows)
    times = data[:, 0]
    step = STEP_PS * 1e-12
    stop = stop_ns() * 1e-9
    if abs(times[0]) > step / 100 or abs(times[-1] - stop) > step / 100:
        raise ToolError(f"waveform data {path.name}: runs from {times[0] * 1e9:g} to {times[-1] * 1e9:g} ns, "
                        f"not 0 to {stop_ns():g} ns", log=log)
    if np.max(np.abs(np.diff(times) - step)) > step / 100:
        raise ToolError(f"waveform data {path.name}: time steps not on the {STEP_PS:g} ps grid", log=log)
    return times, {case.index: data[:, column] for column, case in enumerate(found, start=1)}


# GCLK is clipped to the rails before its rise is taken. As CLK falls, CLKB couples through the
# output gate's devices into GCLK, and at the least load it lifts a high GCLK more than 0.1 V above
# VDD just before it falls and pushes a low GCLK up to some 13 mV below VSS. Neither is a move
# towards the other logic level, but a running minimum taken through them would count them as a
# rise, the overshoot of an enabled GCLK as 0.12 to 0.13 VDD. The unclipped rise is reported beside.
def glitches(times, waves, found, vdd, log=None):
    """The rise of every case's GCLK in the window. A GCLK off its level before GATE moves, or after
    the next rising edge of CLK, raises: the bench then does not see a working clock gate."""
    start, end = (ns * 1e-9 for ns in window())
    result = []
    for case in found:
        wave = waves[case.index]
        for when, level, at in (("before GATE moves", case.before, start), ("at the end", case.after, times[-1])):
            value = float(np.interp(at, times, wave))
            if abs(value - level * vdd) > SETTLED * vdd:
                raise ToolError(f"{case.label}: GCLK at {value:g} V {when} ({at * 1e9:g} ns), "
                                f"not at {level * vdd:g} V", log=log)
        clipped, at_s = rise(times, wave, start, end, rails=(0.0, vdd))
        result.append(Glitch(case, clipped, at_s * 1e9, rise(times, wave, start, end)[0]))
    return result


# ----------------------------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------------------------

def simulate(sim, deck_text, run_dir, found):
    """Run one deck in its own folder and return its waveforms. A failing run raises ToolError naming the log."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / DATA).unlink(missing_ok=True)
    log = spice.run(sim, run_dir, "glitch.sp", deck_text, log_name=LOG)
    spice.check_log(log)
    times, waves = read_data(run_dir / DATA, found, log)
    return log, times, waves


def measure(cell, setup, run_dir, found=None):
    """The rise of GCLK in every case, one run per GATE edge, each in a folder of its own."""
    found = cases() if found is None else found
    names = worstpath.ports(setup.netlist, cell)
    check_ports(names, cell, setup.netlist)
    sim = spice.simulator()
    header = setup.header()
    groups = {edge: [case for case in found if case.edge == edge] for edge in EDGES}
    groups = {edge: group for edge, group in groups.items() if group}

    def one(edge, group):
        deck = render(cell, setup.corner, setup.vdd, header, names, group)
        log, times, waves = simulate(sim, deck, Path(run_dir) / edge, group)
        return glitches(times, waves, group, setup.vdd, log)

    results = spice.run_all({edge: (one, edge, group) for edge, group in groups.items()}, len(groups))
    by_index = {glitch.case.index: glitch for edge in groups for glitch in results[edge]}
    return [by_index[case.index] for case in found]


def figures(found, vdd):
    """Lines of `name = value` for the sign-off to read."""
    worst = largest(found)
    lines = [f"glitch_mv = {worst.rise * 1e3:.3f}", f"glitch_vdd = {worst.rise / vdd:.5f}"]
    for edge in EDGES:
        own = [glitch for glitch in found if glitch.case.edge == edge]
        if own:
            lines.append(f"glitch_{edge}_mv = {largest(own).rise * 1e3:.3f}")
    lines.append(f"glitch_unclipped_mv = {max(glitch.unclipped for glitch in found) * 1e3:.3f}")
    return lines


# ----------------------------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------------------------

def main(argv=None):
    parser = ArgumentParser(prog="python -m zupitch.glitch")
    parser.add_argument("cell")
    parser.add_argument("--netlist", help="default: the sign-off's $SIGNOFF_NETLIST")
    parser.add_argument("--corner", choices=sorted(calib.CORNERS), help="default: $SIGNOFF_CORNER")
    parser.add_argument("--run-dir", help="default: $SIGNOFF_DIR, else a new temporary folder")

    try:
        args = parser.parse_args(argv)
        setup = calib.bench_setup(args.netlist, args.corner)
        corner, vdd = setup.corner, setup.vdd
        run_dir = args.run_dir or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="zupitch-glitch-")
        found = measure(args.cell, setup, run_dir)
        worst = largest(found)
    except (InputError, ToolError) as exc:
        print(f"glitch: {exc}", file=sys.stderr)
        return exc.exit_code

    # Summary for the log
    share = worst.rise / vdd
    per_edge = ", ".join(f"{largest([g for g in found if g.case.edge == edge]).rise * 1e3:.2f} mV with GATE "
                         f"{'rising' if edge == 'rise' else 'falling'}" for edge in EDGES)
    verdict = "met" if meets(share) else "missed"
    print(f"{args.cell} {corner} largest GCLK rise {worst.rise * 1e3:.2f} mV, {share:.4f} VDD, "
          f"{worst.case.label} at {worst.at_ns:.3f} ns ({per_edge}), limit {LIMIT:.2f} VDD {verdict}",
          file=sys.stderr)
    print("\n".join(figures(found, vdd)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
