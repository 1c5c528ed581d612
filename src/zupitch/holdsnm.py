# ----------------------------------------------------------------------------------------------
# holdsnm.py: hold static noise margin of the bit latch
# ----------------------------------------------------------------------------------------------

import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zupitch import calib, spice
from zupitch.errors import ArgumentParser, InputError, ToolError

ROOT          = Path(__file__).resolve().parents[2]
BENCH         = ROOT / "benches" / "hold_snm.sp"
STORAGE       = "X"
NODES         = {"QN": "qn", "D": "d", "WL": "wl", "WLB": "wlb", "VDD": "vdd", "VSS": "0", STORAGE: "x"}

# Sweeps reach past both rails, so that the two stable points are crossings inside the data
OVERDRIVE     = 0.10             # share of VDD beyond each rail
STEPS         = 1200             # intervals of one sweep
SHORT_OHM     = 1e-3
OPEN_OHM      = 1e12
FORCE_SLACK   = 1e-3             # V between a forced node and its source
LIMIT         = 0.30             # share of VDD

FORWARD       = ("forward.dat", "x", "qn")
FEEDBACK      = ("feedback.dat", "qn", "x")
SCALE         = "v-sweep"
ROWS          = re.compile(r"^\s*No\. of Data Rows\s*:\s*(\S+)", re.MULTILINE)


@dataclass(frozen=True)
class Curve:
    """Transfer curve as the forced node's voltage and the voltage read at the other node."""

    inputs:  np.ndarray
    outputs: np.ndarray


@dataclass(frozen=True)
class Butterfly:
    """Sides of the largest squares in the lobes of the state with X low and with X high."""

    crossings: int
    x_low:     float
    x_high:    float
    inner:     float = math.inf

    @property
    def snm(self):
        return min(self.x_low, self.x_high, self.inner)


# ----------------------------------------------------------------------------------------------
# Largest squares
# ----------------------------------------------------------------------------------------------

def _diagonal(curve, name):
    """The curve on the lines QN - X = v: v and QN + X at each point, in rising v."""
    inputs = np.asarray(curve.inputs, dtype=float)
    outputs = np.asarray(curve.outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape or len(inputs) < 3:
        raise ToolError(f"{name} curve: {inputs.size} inputs and {outputs.size} outputs, "
                        f"at least 3 of each and as many outputs as inputs are needed")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise ToolError(f"{name} curve: a value is not finite")
    if np.any(np.diff(inputs) <= 0):
        raise ToolError(f"{name} curve: the forced node does not rise at every step")

    # Each line meets a curve once only while its gain stays below +1
    rise = outputs - inputs
    bad = np.nonzero(np.diff(rise) >= 0)[0]
    if len(bad):
        raise ToolError(f"{name} curve: gain of +1 or more at {inputs[bad[0]]:.4f} V, not an inverting curve")

    # The forward curve is (X, QN) and the feedback curve (QN, X)
    total = inputs + outputs
    if name == "forward":
        return rise[::-1], total[::-1]
    return -rise, total


def butterfly(forward, feedback):
    """Largest square in each lobe between the forward curve QN(X) and the feedback curve X(QN).

    A square fits between two falling curves when its lower left and upper right corners do, so
    its side is half the distance in X + QN between the curves along a line QN - X = v.
    """
    v_forward, s_forward = _diagonal(forward, "forward")
    v_feedback, s_feedback = _diagonal(feedback, "feedback")

    # Common lines of both curves
    low = max(v_forward[0], v_feedback[0])
    high = min(v_forward[-1], v_feedback[-1])
    if low >= high:
        raise ToolError("the forward and feedback curves share no line QN - X = v")
    v = np.unique(np.concatenate([v_forward, v_feedback, [low, high]]))
    v = v[(v >= low) & (v <= high)]
    gap = np.interp(v, v_forward, s_forward) - np.interp(v, v_feedback, s_feedback)

    # Crossings split the lines into lobes
    signed = np.nonzero(gap)[0]
    changes = [index for index, following in zip(signed[:-1], signed[1:])
               if np.sign(gap[index]) != np.sign(gap[following])]
    crossings = len(changes)
    if crossings == 0:
        raise ToolError("the forward and feedback curves never cross")
    if crossings == 1:
        return Butterfly(1, 0.0, 0.0)

    # X is high where QN - X is low. A third stable point between the two adds lobes, and the
    # smallest of every lobe is the margin, so such a latch is judged by its weakest state
    lobes = [float(np.max(np.abs(gap[a + 1:b + 1])) / 2) for a, b in zip(changes, changes[1:])]
    inner = min(lobes[1:-1]) if len(lobes) > 2 else math.inf
    return Butterfly(crossings, lobes[-1], lobes[0], inner)


def meets(share):
    return share >= LIMIT


# ----------------------------------------------------------------------------------------------
# Netlist and deck
# ----------------------------------------------------------------------------------------------

def _logical_lines(text):
    """Lines with their continuations joined, each with the indices of its physical lines."""
    lines = []
    for index, line in enumerate(text.splitlines()):
        if line.startswith("+") and lines:
            lines[-1][1].append(index)
            lines[-1][0] += " " + line[1:]
        else:
            lines.append([line, [index]])
    return lines


def with_node(netlist, cell, node, out_path):
    """Copy a netlist with NODE added to the ports of CELL and return the new port list."""
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as exc:
        raise InputError(f"netlist {netlist}: {exc.strerror}") from None

    # Subcircuit of the cell
    logical = _logical_lines(text)
    start = next((position for position, (line, _) in enumerate(logical)
                  if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.IGNORECASE)), None)
    if start is None:
        raise InputError(f"netlist {netlist}: no .subckt {cell}")
    end = next((position for position in range(start + 1, len(logical))
                if re.match(r"\s*\.ends\b", logical[position][0], re.IGNORECASE)), None)
    if end is None:
        raise InputError(f"netlist {netlist}: .subckt {cell} has no .ends")

    header = logical[start][0].split()
    ports = [token for token in header[2:] if "=" not in token and token.lower() != "params:"]
    found = any(token.lower() == node.lower()
                for line, _ in logical[start + 1:end]
                if line.strip() and not line.lstrip().startswith(("*", "."))
                for token in line.split("$")[0].split()[1:])
    if not found:
        raise InputError(f"netlist {netlist}: .subckt {cell} has no net {node}")
    if any(port.lower() == node.lower() for port in ports):
        out_path.write_text(text)
        return ports

    # Port list with the node before any parameter
    first = next((position for position, token in enumerate(header)
                  if position > 1 and ("=" in token or token.lower() == "params:")), len(header))
    physical = text.splitlines()
    indices = logical[start][1]
    physical[indices[0]] = " ".join([*header[:first], node, *header[first:]])
    for index in reversed(indices[1:]):
        del physical[index]
    out_path.write_text("\n".join(physical) + "\n")
    return [*ports, node]


def nodes(names):
    """Deck nodes for the cell's ports in .subckt order."""
    missing = [name for name in names if name.upper() not in NODES]
    if missing:
        raise InputError(f"port {missing[0]}: not a port of the latch ({' '.join(NODES)})")
    return [NODES[name.upper()] for name in names]


def sweep(vdd):
    """Start, stop and step of both sweeps."""
    return -OVERDRIVE * vdd, (1 + OVERDRIVE) * vdd, (1 + 2 * OVERDRIVE) * vdd / STEPS


def render(cell, corner, vdd, header, names):
    start, stop, step = sweep(vdd)
    return spice.template(BENCH).render(
        cell       = cell,
        corner     = corner,
        header     = header,
        nodes      = nodes(names),
        vdd        = f"{vdd:g}",
        short_ohm  = f"{SHORT_OHM:g}",
        open_ohm   = f"{OPEN_OHM:g}",
        start      = f"{start:.6g}",
        stop       = f"{stop:.6g}",
        step       = f"{step:.6g}",
        forward    = FORWARD[0],
        feedback   = FEEDBACK[0],
    )


# ----------------------------------------------------------------------------------------------
# Sweep data
# ----------------------------------------------------------------------------------------------

def check_log(log):
    """Fail on any error or abort in the log and on a sweep that is missing or short."""
    text = Path(spice.check_log(log)).read_text(errors="replace")
    counts = ROWS.findall(text)
    if counts != [str(STEPS + 1)] * 2:
        raise ToolError(f"data rows {', '.join(counts) or 'none'} where two sweeps of {STEPS + 1} are expected",
                        log=log)


def read_curve(path, forced, read, vdd, log=None):
    """The curve in one wrdata file: the forced node's voltage and the node read."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ToolError(f"sweep data {path.name} missing", log=log) from None
    except (OSError, UnicodeDecodeError) as exc:
        raise ToolError(f"sweep data {path.name} unreadable: {exc}", log=log) from None

    expected = [SCALE, f"v({forced})", f"v({read})"]
    if not lines or lines[0].split() != expected:
        raise ToolError(f"sweep data {path.name}: header {lines[0].split() if lines else []}, "
                        f"expected {expected}", log=log)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(token) for token in line.split()]
        except ValueError:
            row = []
        if len(row) != 3 or not all(math.isfinite(value) for value in row):
            raise ToolError(f"sweep data {path.name} line {number} unparsed: {line.strip()!r}", log=log)
        rows.append(row)
    if len(rows) != STEPS + 1:
        raise ToolError(f"sweep data {path.name}: {len(rows)} points, {STEPS + 1} expected", log=log)

    # Sweep range and forcing
    data = np.array(rows)
    start, stop, step = sweep(vdd)
    if abs(data[0, 0] - start) > step / 2 or abs(data[-1, 0] - stop) > step / 2:
        raise ToolError(f"sweep data {path.name}: runs from {data[0, 0]:g} to {data[-1, 0]:g} V, "
                        f"not {start:g} to {stop:g} V", log=log)
    slack = np.max(np.abs(data[:, 1] - data[:, 0]))
    if slack > FORCE_SLACK:
        raise ToolError(f"sweep data {path.name}: {forced.upper()} departs {slack * 1e3:.3f} mV from its "
                        f"source, not forced", log=log)
    return Curve(data[:, 1], data[:, 2])


# ----------------------------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------------------------

def simulate(deck_text, run_dir):
    """Run the deck in run_dir and return its log. A failing run raises ToolError naming the log."""
    run_dir = Path(run_dir)
    for name in (FORWARD[0], FEEDBACK[0]):
        (run_dir / name).unlink(missing_ok=True)
    log = spice.run(spice.simulator(), run_dir, "hold_snm.sp", deck_text, log_name="hold_snm.log")
    check_log(log)
    return log


def measure(cell, setup, run_dir):
    """Butterfly of the cell in the netlist of a bench setup."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    copy = run_dir / f"{cell}.{STORAGE.lower()}.spice"
    names = with_node(setup.netlist, cell, STORAGE, copy)
    vdd = setup.vdd
    log = simulate(render(cell, setup.corner, vdd, setup.header(copy), names), run_dir)
    forward = read_curve(run_dir / FORWARD[0], FORWARD[1], FORWARD[2], vdd, log)
    feedback = read_curve(run_dir / FEEDBACK[0], FEEDBACK[1], FEEDBACK[2], vdd, log)
    try:
        return butterfly(forward, feedback)
    except ToolError as exc:
        raise ToolError(str(exc), log=log) from None


def figures(result, vdd):
    """Lines of `name = value` for the sign-off to read."""
    return [f"hold_snm_mv = {result.snm * 1e3:.2f}", f"hold_snm_vdd = {result.snm / vdd:.4f}"]


# ----------------------------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------------------------

def main(argv=None):
    parser = ArgumentParser(prog="python -m zupitch.holdsnm")
    parser.add_argument("cell")
    parser.add_argument("--netlist", help="default: the sign-off's $SIGNOFF_NETLIST")
    parser.add_argument("--corner", help="default: $SIGNOFF_CORNER")
    parser.add_argument("--run-dir", help="default: $SIGNOFF_DIR, else a new temporary folder")

    try:
        args = parser.parse_args(argv)
        setup = calib.bench_setup(args.netlist, args.corner)
        corner, vdd = setup.corner, setup.vdd
        run_dir = args.run_dir or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="zupitch-holdsnm-")
        result = measure(args.cell, setup, run_dir)
    except (InputError, ToolError) as exc:
        print(f"holdsnm: {exc}", file=sys.stderr)
        return exc.exit_code

    # Summary for the log
    share = result.snm / vdd
    if result.crossings == 1:
        line = f"{args.cell} {corner} hold SNM 0 mV: the curves cross once, so the latch holds one state only"
    else:
        line = (f"{args.cell} {corner} hold SNM {result.snm * 1e3:.1f} mV, {share:.3f} VDD "
                f"({result.x_low * 1e3:.1f} mV with X low, {result.x_high * 1e3:.1f} mV with X high)")
    verdict = "met" if meets(share) else "missed"
    print(f"{line}, limit {LIMIT:.2f} VDD {verdict}", file=sys.stderr)
    print("\n".join(figures(result, vdd)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
