# ----------------------------------------------------------------------------------------------
# worstpath.py: simulated worst pull-down and pull-up path of a gate
# ----------------------------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from zupitch import calib, cells, logic, network, sizing, spice
from zupitch.errors import InputError, ToolError

# Load, edge and settling as in the calibration, so that a path compares with R0(m)
BENCH            = Path(__file__).resolve().parents[2] / "benches" / "worst_path.sp"
LOAD_FF          = calib.LOAD_FF
FULL_RAMP_PS     = calib.FULL_RAMP_PS
RISE_AT_NS       = calib.RISE_AT_NS
WIDTH_NS         = calib.WIDTH_NS    # five time constants of a 20 kOhm path into the load
MAX_STEP_PS      = calib.MAX_STEP_PS
SETTLED_FRACTION = calib.SETTLED_FRACTION
MAX_INPUTS       = 6
BAND             = (0.90, 1.10)      # measured over predicted worst path
SUPPLIES         = {"VDD": "vdd", "VSS": "0"}
OUTPUT           = "Y"


@dataclass(frozen=True)
class Case:
    index:  str
    pin:    str
    held:   tuple
    first:  str
    second: str

    @property
    def label(self):
        state = [f"{pin} {'high' if level != '0' else 'low'}" for pin, level in self.held]
        return ", ".join([f"{self.pin} switching", *state])


@dataclass(frozen=True)
class Measured:
    ohm:  float
    case: Case


# ----------------------------------------------------------------------------------------------
# Input states
# ----------------------------------------------------------------------------------------------

def cases(function, vdd):
    """One case per input and per state of the others under which the output follows it.

    The function is the pull-down's, so the output is its complement.
    """
    names = logic.inputs(function)
    if len(names) > MAX_INPUTS:
        raise InputError(f"function with {len(names)} inputs: the bench takes at most {MAX_INPUTS}")
    found = []
    for pin in names:
        others = [name for name in names if name != pin]
        for state in logic.vectors(others):
            low = not logic.evaluate(function, {**state, pin: False})
            high = not logic.evaluate(function, {**state, pin: True})
            if low == high:
                continue
            held = tuple((name, f"{vdd:g}" if state[name] else "0") for name in others)
            first, second = ("fall", "rise") if low else ("rise", "fall")
            found.append(Case(f"c{len(found)}", pin, held, first, second))
    if not found:
        raise InputError("function has no input that moves its output")
    return found


def in_band(ratio):
    return BAND[0] <= ratio <= BAND[1]


def worst(paths):
    """The slowest of several measured paths."""
    if not paths:
        raise ToolError("no path measured")
    return max(paths, key=lambda path: path.ohm)


# ----------------------------------------------------------------------------------------------
# Netlist and deck
# ----------------------------------------------------------------------------------------------

def ports(netlist, cell):
    """Port names of CELL's .subckt line, continuation lines included."""
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as exc:
        raise InputError(f"netlist {netlist}: {exc.strerror}") from None
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.IGNORECASE | re.MULTILINE)
    if match is None:
        raise InputError(f"netlist {netlist}: no .subckt {cell}")
    return [token for token in match.group(1).split() if "=" not in token]


def nodes(names, mapping):
    """Deck nodes for a cell's ports in .subckt order."""
    missing = [name for name in names if name not in mapping]
    if missing:
        raise InputError(f"port {missing[0]}: neither a supply, the output {OUTPUT} nor an input of the function")
    return [mapping[name] for name in names]


def _nodes(case, names):
    mapping = dict(SUPPLIES, **{OUTPUT: f"{case.index}_y", case.pin: f"{case.index}_in"})
    mapping.update({pin: f"{case.index}_{pin}" for pin, _ in case.held})
    return nodes(names, mapping)


def render(cell, corner, vdd, header, names, found):
    missing = [pin for pin in [OUTPUT, *SUPPLIES, found[0].pin, *dict(found[0].held)] if pin not in names]
    if missing:
        raise InputError(f"cell {cell}: ports {' '.join(missing)} missing from its .subckt line")
    template = spice.template(BENCH)
    fall_at_ns = RISE_AT_NS + FULL_RAMP_PS / 1000 + WIDTH_NS
    rows = [dict(index=case.index, label=case.label, held=case.held, first=case.first, second=case.second,
                 nodes=_nodes(case, names)) for case in found]
    return template.render(
        cell         = cell,
        corner       = corner,
        header       = header,
        cases        = rows,
        vdd          = f"{vdd:g}",
        half_vdd     = f"{vdd / 2:g}",
        load_ff      = f"{LOAD_FF:g}",
        full_ramp_ps = f"{FULL_RAMP_PS:g}",
        rise_at_ns   = f"{RISE_AT_NS:g}",
        width_ns     = f"{WIDTH_NS:g}",
        period_ns    = f"{4 * WIDTH_NS:g}",
        before_ns    = f"{fall_at_ns - 0.01:g}",
        after_ns     = f"{2 * fall_at_ns - 0.01:g}",
        stop_ns      = f"{2 * fall_at_ns:g}",
        max_step_ps  = f"{MAX_STEP_PS:g}",
    )


# ----------------------------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------------------------

def simulate(deck_text, run_dir):
    """Run one deck in run_dir and return its log. A failing run raises ToolError naming the log."""
    return spice.run(spice.simulator(), run_dir, "worst_path.sp", deck_text, log_name="worst_path.log")


def paths(log, found, vdd):
    """Pull-down and pull-up paths of every case, from the log's measures."""
    names = [f"{kind}_{case.index}" for case in found for kind in ("first", "second", "before", "after")]
    values = spice.read_measures(log, names)
    measured = {"nmos": [], "pmos": []}
    for case in found:
        start = 0.0 if case.first == "rise" else vdd
        for name, expected in ((f"before_{case.index}", vdd - start), (f"after_{case.index}", start)):
            if abs(values[name] - expected) > SETTLED_FRACTION * vdd:
                raise ToolError(f"{case.label}: output at {values[name]:g} V at {name}, not settled", log=log)
        for edge, name in ((case.first, f"first_{case.index}"), (case.second, f"second_{case.index}")):
            delay = values[name]
            if delay <= 0:
                raise ToolError(f"measure {name} = {delay:g} is not above zero", log=log)
            kind = "nmos" if edge == "fall" else "pmos"
            measured[kind].append(Measured(delay / (math.log(2) * LOAD_FF * 1e-15), case))
    return measured


def measure(cell, function, netlist, header, corner, vdd, run_dir):
    found = cases(function, vdd)
    names = ports(netlist, cell)
    deck = render(cell, corner, vdd, header, names, found)
    log = simulate(deck, Path(run_dir))
    measured = paths(log, found, vdd)
    return {kind: worst(items) for kind, items in measured.items()}


# ----------------------------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------------------------

def predict(stick_path, function, table):
    """Worst path of the drawn widths, each path with R0 of its depth from the calibration."""
    try:
        plan = json.loads(Path(stick_path).read_text())
        width_of = {device["name"]: device["finger_um"] * device["fingers"] for device in plan["devices"]}
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise InputError(f"stick {stick_path}: {exc}") from None
    pdn, pun = network.networks(function, OUTPUT)
    result = {}
    for net in (pdn, pun):
        missing = [device.name for device in network.devices(net.tree) if device.name not in width_of]
        if missing:
            raise InputError(f"stick {stick_path}: no width for {' '.join(missing)}")
        result[net.kind] = sizing.worst_path(net.tree, lambda m, kind=net.kind: table.unit_ohm(kind, m),
                                             width_of)
    return result


def figures(measured, predicted=None):
    """Lines of `name = value` for the sign-off to read."""
    lines = [f"pd_kohm = {measured['nmos'].ohm / 1e3:.4f}", f"pu_kohm = {measured['pmos'].ohm / 1e3:.4f}"]
    if predicted is not None:
        lines += [f"pd_predicted_kohm = {predicted['nmos'] / 1e3:.4f}",
                  f"pu_predicted_kohm = {predicted['pmos'] / 1e3:.4f}",
                  f"pd_ratio = {measured['nmos'].ohm / predicted['nmos']:.4f}",
                  f"pu_ratio = {measured['pmos'].ohm / predicted['pmos']:.4f}"]
    return lines


# ----------------------------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------------------------

def _function(cell, text):
    if text is not None:
        function, stages, _ = logic.core(text)
    else:
        function, stages, _ = logic.core(cells.GATES[cells.recipe(cell)["gate"]])
    if stages != 1:
        raise InputError(f"cell {cell}: the bench takes single-stage gates")
    return function


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zupitch.worstpath")
    parser.add_argument("cell")
    parser.add_argument("--netlist", help="default: the sign-off's $SIGNOFF_NETLIST")
    parser.add_argument("--corner", help="default: $SIGNOFF_CORNER")
    parser.add_argument("--function", help="default: the gate of the cell's recipe")
    parser.add_argument("--stick", help="default: build/cells/CELL/CELL.stick.json; 'none' skips the prediction")
    parser.add_argument("--run-dir", help="default: $SIGNOFF_DIR, else a new temporary folder")
    args = parser.parse_args(argv)

    try:
        setup = calib.bench_setup(args.netlist, args.corner)
        corner, netlist, header, vdd = setup.corner, setup.netlist, setup.header(), setup.vdd

        function = _function(args.cell, args.function)
        run_dir = args.run_dir or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="zupitch-worst-")
        measured = measure(args.cell, function, netlist, header, corner, vdd, run_dir)

        predicted = None
        if args.stick != "none":
            stick_path = args.stick or Path("build/cells") / args.cell / f"{args.cell}.stick.json"
            predicted = predict(stick_path, function, calib.load(corner))
    except (InputError, ToolError) as exc:
        print(f"worstpath: {exc}", file=sys.stderr)
        return exc.exit_code

    # Summary for the log
    for kind in ("nmos", "pmos"):
        path = measured[kind]
        line = f"{args.cell} {corner} {kind} worst path {path.ohm / 1e3:.3f} kOhm with {path.case.label}"
        if predicted is not None:
            ratio = path.ohm / predicted[kind]
            verdict = "inside" if in_band(ratio) else "outside"
            line += f", {ratio:.3f} of the prediction, {verdict} {BAND[0]:.2f} to {BAND[1]:.2f}"
        print(line, file=sys.stderr)
    print("\n".join(figures(measured, predicted)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
