# ----------------------------------------------------------------------------------------------
# latchstatic.py: static current and pin capacitance of a latch
# ----------------------------------------------------------------------------------------------

import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from zupitch import calib, char, latchtime, spice, worstpath
from zupitch.errors import ArgumentParser, InputError, ToolError

ROOT       = Path(__file__).resolve().parents[2]
LEAK_BENCH = ROOT / "benches" / "latch_leak.sp"
PIN_BENCH  = ROOT / "benches" / "latch_pins.sp"
DATA       = "D"

# Timeline of the pin deck
SLEW_NS    = char.SLEWS_NS[char.CAP_SLEW]                            # 20 to 80%, as the characteriser
RAMP_NS    = char.ramp_ns(SLEW_NS)                                  # 0 to 100%
CLOSE_NS   = 1.0
FIRST_NS   = 3.0
SECOND_NS  = 6.0
STOP_NS    = 9.0
STEP_PS    = 5.0
BEFORE_NS  = 0.01
SETTLED    = char.SETTLED                                            # share of VDD


@dataclass(frozen=True)
class Latch:
    output:    str
    inverting: bool
    storage:   str
    enables:   tuple          # (pin, level while open)
    data:      str = DATA
    gated:     bool = False   # output low while the latch is open, and the stored value while it holds

    @property
    def ports(self):
        return {self.output, self.data, *(pin for pin, _ in self.enables), "VDD", "VSS"}


# The node that an initial condition sets in each latch; the kit's cell keeps its own name
STORAGE = {"zu_lat_x1": "X", "sg13g2_dlhq_1": "qint"}


def _from_roles(name, roles):
    enables = ((roles.enable, 1),) + (((roles.complement, 0),) if roles.complement else ())
    return Latch(roles.output, roles.inverts, STORAGE[name], enables)


# Clock gates: a latch of the enable, open while the clock is low, and GCLK = CLK and the stored enable
CLOCK_GATES = {"zu_wcg_x1": Latch("GCLK", False, "X", (("CLK", 0),), data="GATE", gated=True)}

LATCHES = {**{name: _from_roles(name, roles) for name, roles in latchtime.LATCHES.items()}, **CLOCK_GATES}


@dataclass(frozen=True)
class State:
    index:  str
    stored: int
    data:   int

    @property
    def label(self):
        return f"holding {self.stored}, D at {self.data}"


@dataclass(frozen=True)
class Case:
    index:     str
    pins:      tuple        # switching pins and their levels after the first edge
    stored:    int
    closed:    bool
    data:      str = DATA

    @property
    def label(self):
        moved = " and ".join(f"{pin} {'rising' if level else 'falling'}" for pin, level in self.pins)
        if self.data not in dict(self.pins):
            return f"{moved} first, {self.data} at {self.stored}"
        return f"{moved} first, latch {f'closed holding {self.stored}' if self.closed else 'open'}"


def latch(cell):
    found = LATCHES.get(cell)
    if found is None:
        raise InputError(f"cell {cell}: not a latch of this bench, use {' or '.join(LATCHES)}")
    return found


def check_ports(names, cell, netlist):
    if set(names) != latch(cell).ports or len(names) != len(set(names)):
        raise InputError(f"netlist {netlist}: .subckt {cell} has ports {' '.join(names)}, the bench needs "
                         f"exactly {' '.join(sorted(latch(cell).ports))}")


def _closed(spec):
    """Enable levels that hold the latch closed."""
    return {pin: 1 - level for pin, level in spec.enables}


# ----------------------------------------------------------------------------------------------
# Static current
# ----------------------------------------------------------------------------------------------

def leak_states():
    """Both stored values with D at both levels, the latch closed."""
    return [State(f"s{2 * stored + data}", stored, data) for stored in (0, 1) for data in (0, 1)]


def _output_level(spec, stored):
    return 1 - stored if spec.inverting else stored


def leak_deck(cell, corner, header, names, vdd):
    spec = latch(cell)
    rows = []
    for state in leak_states():
        levels = dict(_closed(spec), **{spec.data: state.data})
        mapping = {"VDD": f"vdd{state.index}", "VSS": "0", spec.output: f"{state.index}_out"}
        mapping.update({pin: f"{state.index}_{pin}" for pin in levels})
        rows.append(dict(index=state.index, label=state.label, nodes=[mapping[name] for name in names],
                         levels=[(pin, f"{level * vdd:g}") for pin, level in levels.items()],
                         storage_level=f"{state.stored * vdd:g}"))
    return spice.template(LEAK_BENCH).render(cell=cell, corner=corner, header=header, states=rows,
                                             storage=spec.storage.lower(), vdd=f"{vdd:g}")


def leak_currents(log, cell, vdd):
    """Supply current in pA of every state. A state that lost its stored value raises."""
    spec = latch(cell)
    states = leak_states()
    names = [f"{kind}_{state.index}" for state in states for kind in ("supply", "storage", "output")]
    values = spice.read_measures(log, names)
    result = {}
    for state in states:
        for kind, level in (("storage", state.stored), ("output", _output_level(spec, state.stored))):
            value = values[f"{kind}_{state.index}"]
            if abs(value - level * vdd) > SETTLED * vdd:
                raise ToolError(f"{cell} {state.label}: {kind} node at {value:g} V, not at {level * vdd:g} V",
                                log=log)
        current = values[f"supply_{state.index}"]
        if current < 0:
            raise ToolError(f"{cell} {state.label}: supply current {current:g} A flows into the supply", log=log)
        result[state] = current * 1e12
    return result


def by_stored(currents):
    """The larger current of the two data levels for each stored value."""
    result = {}
    for state, value in currents.items():
        result[state.stored] = max(result.get(state.stored, value), value)
    if set(result) != {0, 1}:
        raise ToolError("static current not measured for both stored values")
    return result


# ----------------------------------------------------------------------------------------------
# Pin capacitance
# ----------------------------------------------------------------------------------------------

def pin_cases(cell):
    """The data pin of the open latch, then of the closed latch, and the enables from both stored values."""
    spec = latch(cell)
    found = [Case("c0", ((spec.data, 1),), 0, closed=False, data=spec.data)]
    for stored in (0, 1):
        found.append(Case(f"c{len(found)}", ((spec.data, 1 - stored),), stored, closed=True, data=spec.data))
    for stored in (0, 1):
        found.append(Case(f"c{len(found)}", tuple((pin, 1 - level) for pin, level in spec.enables), stored,
                          closed=False, data=spec.data))
    return found


def _wave(start, first, vdd):
    """PWL points of a pin that leaves start at FIRST_NS and returns at SECOND_NS."""
    points = [(0, start), (FIRST_NS, start), (FIRST_NS + RAMP_NS, first), (SECOND_NS, first),
              (SECOND_NS + RAMP_NS, start)]
    return " ".join(f"{time:.6g}n {level * vdd:g}" for time, level in points)


def _close_wave(open_level, vdd):
    """PWL points of an enable that closes the latch at CLOSE_NS."""
    points = [(0, open_level), (CLOSE_NS, open_level), (CLOSE_NS + RAMP_NS, 1 - open_level)]
    return " ".join(f"{time:.6g}n {level * vdd:g}" for time, level in points)


def _expected_outputs(spec, case):
    """Output levels after the first edge and after the return. The enables of an open case close
    the latch at the first edge and open it again at the return."""
    moving = dict(case.pins)
    if case.closed:
        level = _output_level(spec, case.stored)
        return level, level
    if spec.data not in moving:
        level = _output_level(spec, case.stored)
        return level, 0 if spec.gated else level
    if spec.gated:
        return 0, 0
    first = moving[spec.data]
    return _output_level(spec, first), _output_level(spec, 1 - first)


def pin_deck(cell, corner, header, names, vdd):
    spec = latch(cell)
    rows = []
    for case in pin_cases(cell):
        moving = dict(case.pins)
        waves = {}
        for pin, level in spec.enables:
            if pin in moving:
                waves[pin] = _wave(1 - moving[pin], moving[pin], vdd)
            elif case.closed:
                waves[pin] = _close_wave(level, vdd)
            else:
                waves[pin] = _wave(level, level, vdd)
        waves[spec.data] = _wave(case.stored, moving.get(spec.data, case.stored), vdd)

        mapping = {"VDD": f"vdd{case.index}", "VSS": "0", spec.output: f"{case.index}_out"}
        mapping.update({pin: f"{case.index}_{pin}" for pin in waves})
        rows.append(dict(index=case.index, label=case.label, waves=list(waves.items()),
                         switching=[pin for pin, _ in case.pins], nodes=[mapping[name] for name in names]))
    return spice.template(PIN_BENCH).render(
        cell          = cell,
        corner        = corner,
        header        = header,
        cases         = rows,
        vdd           = f"{vdd:g}",
        slew_ns       = f"{SLEW_NS:g}",
        close_ns      = f"{CLOSE_NS:g}",
        first_ns      = f"{FIRST_NS:g}",
        second_ns     = f"{SECOND_NS:g}",
        first_end_ns  = f"{SECOND_NS - BEFORE_NS:g}",
        second_end_ns = f"{STOP_NS - BEFORE_NS:g}",
        stop_ns       = f"{STOP_NS:g}",
        step_ps       = f"{STEP_PS:g}",
    )


def pin_charges(log, cell, vdd):
    """Capacitance in fF of every switching pin per case and edge, charge over the swing.

    Returns {(case index, pin): {"rise": fF, "fall": fF}}.
    """
    spec = latch(cell)
    cases = pin_cases(cell)
    names = [f"q_{case.index}_{pin}_{edge}" for case in cases for pin, _ in case.pins
             for edge in ("first", "second")]
    names += [f"out_{case.index}_{edge}" for case in cases for edge in ("first", "second")]
    values = spice.read_measures(log, names)
    result = {}
    for case in cases:
        for edge, level in zip(("first", "second"), _expected_outputs(spec, case)):
            value = values[f"out_{case.index}_{edge}"]
            if abs(value - level * vdd) > SETTLED * vdd:
                raise ToolError(f"{cell} {case.label}: output at {value:g} V after the {edge} edge, "
                                f"not at {level * vdd:g} V", log=log)

        # A source that charges its pin delivers current out of its positive node
        for pin, level in case.pins:
            first, second = values[f"q_{case.index}_{pin}_first"], values[f"q_{case.index}_{pin}_second"]
            rise, fall = (first, second) if level else (second, first)
            result[case.index, pin] = {"rise": -rise / vdd * 1e15, "fall": fall / vdd * 1e15}
            for edge, farads in result[case.index, pin].items():
                if farads <= 0:
                    raise ToolError(f"{cell} {case.label}: {pin} {edge} draws {farads:g} fF, not above zero",
                                    log=log)
    return result


def capacitances(charges, cell):
    """Mean of rise and fall over the cases of each figure, in fF."""
    spec = latch(cell)
    data = spec.data.lower()
    groups = {}
    for case in pin_cases(cell):
        for pin, _ in case.pins:
            name = pin.lower() if pin != spec.data else (f"{data}_held" if case.closed else data)
            groups.setdefault(name, []).extend(charges[case.index, pin].values())
    expected = {data, f"{data}_held", *(pin.lower() for pin, _ in spec.enables)}
    if set(groups) != expected:
        raise ToolError(f"{cell}: capacitance of {' '.join(sorted(groups))} where {' '.join(sorted(expected))} "
                        f"is expected")
    return {name: sum(values) / len(values) for name, values in groups.items()}


# ----------------------------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    currents: dict          # State -> pA
    charges:  dict          # (case index, pin) -> {"rise": fF, "fall": fF}
    caps:     dict          # figure name -> fF


def measure(cell, netlist, corner, run_dir):
    setup = calib.CORNERS.get(corner)
    if setup is None:
        raise InputError(f"corner {corner!r}: unknown, use {' or '.join(calib.CORNERS)}")
    latch(cell)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise InputError(f"netlist {netlist}: no such file")
    names = worstpath.ports(netlist, cell)
    check_ports(names, cell, netlist)
    vdd = setup.vdd
    header = calib.model_header(corner, netlist)
    sim = spice.simulator()
    run_dir = Path(run_dir)

    leak_deck_text = leak_deck(cell, corner, header, names, vdd)
    pin_deck_text = pin_deck(cell, corner, header, names, vdd)
    leak_log = spice.check_log(spice.run(sim, run_dir / "leak", "latch_leak.sp", leak_deck_text))
    pin_log = spice.check_log(spice.run(sim, run_dir / "pins", "latch_pins.sp", pin_deck_text))
    currents = leak_currents(leak_log, cell, vdd)
    charges = pin_charges(pin_log, cell, vdd)
    return Result(currents, charges, capacitances(charges, cell))


def figures(result):
    """Lines of `name = value` for the datasheet."""
    stored = by_stored(result.currents)
    lines = [f"static_stored0_pa = {stored[0]:.4g}", f"static_stored1_pa = {stored[1]:.4g}",
             f"static_pa = {max(stored.values()):.4g}"]
    lines += [f"cap_{name}_ff = {value:.4f}" for name, value in sorted(result.caps.items())]
    return lines


# ----------------------------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------------------------

def main(argv=None):
    parser = ArgumentParser(prog="python -m zupitch.latchstatic")
    parser.add_argument("cell", help=" or ".join(LATCHES))
    parser.add_argument("--netlist", required=True, help="extracted netlist of the cell")
    parser.add_argument("--corner", required=True, choices=sorted(calib.CORNERS))
    parser.add_argument("--run-dir", help="default: a new temporary folder")

    try:
        args = parser.parse_args(argv)
        run_dir = args.run_dir or tempfile.mkdtemp(prefix="zupitch-latchstatic-")
        result = measure(args.cell, args.netlist, args.corner, run_dir)
        lines = figures(result)
    except (InputError, ToolError) as exc:
        print(f"latchstatic: {exc}", file=sys.stderr)
        return exc.exit_code

    # Summary for the log
    for state, value in result.currents.items():
        print(f"{args.cell} {args.corner} {state.label}: {value:.4g} pA from VDD", file=sys.stderr)
    for case in pin_cases(args.cell):
        for pin, _ in case.pins:
            edges = result.charges[case.index, pin]
            print(f"{args.cell} {args.corner} {case.label}: {pin} {edges['rise']:.4f} fF rising, "
                  f"{edges['fall']:.4f} fF falling", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
