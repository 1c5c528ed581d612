# ----------------------------------------------------------------------------------------------
# char.py: timing and power tables of the library cells
# ----------------------------------------------------------------------------------------------

import os
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from zupitch import calib, cells, latchtime, liberty, logic, spice, views, worstpath
from zupitch.errors import InputError, ToolError

ROOT         = Path(__file__).resolve().parents[2]
ARC_BENCH    = ROOT / "benches" / "char_arc.sp"
LEAK_BENCH   = ROOT / "benches" / "char_leak.sp"
TEMPLATE     = ROOT / "templates" / "liberty.lib.j2"
LIBRARY      = "zupitch"
GENERATOR    = "zupitch char"

# Axes of the kit's 7 x 7 tables, which also hold the array's read-tree loads of a few fF
SLEWS_NS     = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF     = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# Thresholds of the kit's Liberty header, in percent of VDD
DELAY_PCT    = 50
SLEW_LOW     = 20
SLEW_HIGH    = 80

START_NS     = 1.0
SETTLE_TAUS  = 10                # time constants of the predicted path after each input edge
PATH_MARGIN  = 1.5               # on the predicted worst path, for the settling time
SELF_LOAD_PF = 0.005             # the cell's own output capacitance, for the settling time
EDGE_POINTS  = 100               # least time steps along an output edge
SETTLED      = 0.01              # share of VDD
CAP_SLEW     = 2                 # pin charge taken at this slew index and the least load
SPECIFY      = (1, 1)            # Verilog delays at this slew and load index
SPECIFY_LIB  = "tt"

KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C", "ss": "sg13g2_stdcell_slow_1p08V_125C"}


@dataclass
class Arc:
    pin:     str
    sense:   str
    kind:    str = "combinational"
    delay:   dict = field(default_factory=dict)      # edge -> 7 x 7 ns
    slew:    dict = field(default_factory=dict)
    energy:  dict = field(default_factory=dict)      # edge -> 7 x 7 pJ


@dataclass
class Cell:
    name:          str
    area_um2:      float
    function:      str = None
    inputs:        list = field(default_factory=list)
    capacitance:   dict = field(default_factory=dict)     # pin -> (rise pF, fall pF)
    arcs:          list = field(default_factory=list)
    leakage:       list = field(default_factory=list)     # (when, pW)
    tap:           bool = False

    @property
    def leakage_pw(self):
        return sum(value for _, value in self.leakage) / len(self.leakage) if self.leakage else 0.0


# ----------------------------------------------------------------------------------------------
# Inputs of a cell
# ----------------------------------------------------------------------------------------------

def area_of(lef_path):
    try:
        text = Path(lef_path).read_text()
    except OSError as exc:
        raise InputError(f"LEF {lef_path}: {exc.strerror}") from None
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.MULTILINE)
    if match is None:
        raise InputError(f"LEF {lef_path}: no SIZE line")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def netlist_path(folder, cell):
    path = Path(folder) / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise InputError(f"extracted netlist {path}: missing; run `signoff extract` first")
    return path


# ----------------------------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------------------------

def ramp_ns(slew_ns):
    """Rail-to-rail time of a straight edge whose 20 to 80% time is slew_ns."""
    return slew_ns / ((SLEW_HIGH - SLEW_LOW) / 100)


def _edges(slew_ns, load_pf, path_ohm):
    """Input edge times, and a time step fine enough for the output edge at this point."""
    ramp = ramp_ns(slew_ns)
    tau = PATH_MARGIN * path_ohm * (load_pf + SELF_LOAD_PF) * 1e-3
    settle = ramp + SETTLE_TAUS * tau
    rise_start = START_NS
    rise_end = rise_start + ramp
    fall_start = rise_end + settle
    fall_end = fall_start + ramp
    stop = fall_end + settle
    step = (ramp + 2.2 * tau) / EDGE_POINTS
    return dict(rise_start_ns=rise_start, rise_end_ns=rise_end, fall_start_ns=fall_start,
                fall_end_ns=fall_end, stop_ns=stop, before_ns=fall_start - step, after_ns=stop - step,
                step_ps=step * 1e3)


def arc_deck(cell, corner, header, names, case, slew_ns, load_pf, path_ohm, vdd, output=worstpath.OUTPUT):
    """One ngspice deck of one input state, one input slew and one load."""
    mapping = {"VDD": "vdd0", "VSS": "0", output: "y0", case.pin: "in0"}
    mapping.update({pin: f"held_{pin}" for pin, _ in case.held})
    loads = [dict(index=0, pf=f"{load_pf:g}", nodes=worstpath.nodes(names, mapping))]
    high, low = SLEW_HIGH / 100 * vdd, SLEW_LOW / 100 * vdd
    edges = {"rise": (f"{low:g}", f"{high:g}"), "fall": (f"{high:g}", f"{low:g}")}
    times = {key: f"{value:.6g}" for key, value in _edges(slew_ns, load_pf, path_ohm).items()}
    return spice.template(ARC_BENCH).render(
        cell        = cell,
        corner      = corner,
        label       = case.label,
        slew_ns     = f"{slew_ns:g}",
        header      = header,
        held        = case.held,
        loads       = loads,
        vdd         = f"{vdd:g}",
        half        = f"{DELAY_PCT / 100 * vdd:g}",
        first       = case.first,
        second      = case.second,
        first_from  = edges[case.first][0],
        first_to    = edges[case.first][1],
        second_from = edges[case.second][0],
        second_to   = edges[case.second][1],
        **times,
    )


def leak_states(inputs):
    """All inputs low, all high, and alternating from high."""
    states = [{pin: False for pin in inputs}, {pin: True for pin in inputs},
              {pin: index % 2 == 0 for index, pin in enumerate(inputs)}]
    return [state for index, state in enumerate(states) if state not in states[:index]]


def _when(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


def leak_deck(cell, corner, header, names, inputs, vdd):
    rows = []
    for index, state in enumerate(leak_states(inputs)):
        mapping = {"VDD": f"vdd{index}", "VSS": "0", worstpath.OUTPUT: f"y{index}"}
        mapping.update({pin: f"s{index}_{pin}" for pin in inputs})
        levels = [(pin, f"{vdd:g}" if value else "0") for pin, value in state.items()]
        rows.append(dict(index=index, when=_when(state), levels=levels, nodes=worstpath.nodes(names, mapping)))
    return spice.template(LEAK_BENCH).render(cell=cell, corner=corner, header=header, states=rows,
                                             vdd=f"{vdd:g}")


# ----------------------------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    delay:  dict      # edge -> ns
    slew:   dict      # edge -> ns
    energy: dict      # edge -> pJ
    charge: dict      # input edge -> pF, input charge over the swing


MEASURES = ("d_first", "d_second", "s_first", "s_second", "q_first", "q_second", "i_before", "i_after",
            "p_first", "p_second", "v_before", "v_after")


def arc_point(log, case, slew_ns, load_pf, path_ohm, vdd):
    """The figures of both output edges at one point. A missing, failed or odd measure raises."""
    values = spice.read_measures(log, [f"{name}_0" for name in MEASURES])
    v = {name: values[f"{name}_0"] for name in MEASURES}
    times = _edges(slew_ns, load_pf, path_ohm)
    first_window = times["fall_start_ns"] - times["rise_start_ns"]
    second_window = times["stop_ns"] - times["fall_start_ns"]
    start = 0.0 if case.first == "rise" else vdd

    # Settled outputs
    for name, expected in (("v_before", vdd - start), ("v_after", start)):
        if abs(v[name] - expected) > SETTLED * vdd:
            raise ToolError(f"{case.label}, slew {slew_ns:g} ns, load {load_pf:g} pF: output at {v[name]:g} V "
                            f"at {name}, not settled", log=log)
    check_positive(v, ("d_first", "d_second", "s_first", "s_second"), log)

    # Energy from the supply, less leakage and the load's charge
    energy = edge_energies(v, ((case.first, v["q_first"], first_window),
                               (case.second, v["q_second"], second_window)), vdd, load_pf)

    return Point(
        delay  = {case.first: v["d_first"] * 1e9, case.second: v["d_second"] * 1e9},
        slew   = {case.first: v["s_first"] * 1e9, case.second: v["s_second"] * 1e9},
        energy = energy,
        charge = {"rise": -v["p_first"] / vdd * 1e12, "fall": v["p_second"] / vdd * 1e12},
    )


def check_positive(values, names, log):
    for name in names:
        if values[name] <= 0:
            raise ToolError(f"measure {name} = {values[name]:g} is not above zero", log=log)


def edge_energies(values, windows, vdd, load_pf):
    """Energy in pJ of each output edge from (edge, supply charge, window in ns): the charge times VDD,
    less the leakage over the window and, for a rising output, the load's C·VDD²."""
    leak = -(values["i_before"] + values["i_after"]) / 2
    energy = {}
    for edge, charge, window_ns in windows:
        joules = -charge * vdd - leak * vdd * window_ns * 1e-9
        if edge == "rise":
            joules -= load_pf * 1e-12 * vdd ** 2
        energy[edge] = joules * 1e12
    return energy


def slowest(values):
    """The greatest of the input states' values at one point, as an arc without `when` needs."""
    if not values:
        raise ToolError("no input state measured")
    return max(values)


def leak_values(log, states, vdd):
    """Static power per state in pW, from the supply and from every input held high."""
    names = {index: [f"leak_{index}"] + [f"leak_{index}_{pin}" for pin, high in state.items() if high]
             for index, state in enumerate(states)}
    values = spice.read_measures(log, [name for group in names.values() for name in group])
    return [sum(values[name] for name in names[index]) * vdd * 1e12 for index in range(len(states))]


# ----------------------------------------------------------------------------------------------
# One cell at one corner
# ----------------------------------------------------------------------------------------------

def run_deck(sim, run_dir, deck_text):
    if run_dir.exists():
        shutil.rmtree(run_dir)
    return spice.run(sim, run_dir, "deck.sp", deck_text)


def characterise(folder, cell, corner, pool, sim, work):
    """Tables of one cell at one corner. The runs go to the pool, each in its own folder."""
    folder = Path(folder)
    spec = cells.recipe(cell)
    area = area_of(folder / "cells" / cell / f"{cell}.lef")
    if spec.get("tap"):
        return Cell(cell, area, tap=True)

    expression = cells.GATES[spec["gate"]]
    function, stages, _ = logic.core(expression)
    if stages != 1:
        raise InputError(f"cell {cell}: the characteriser takes single-stage gates")
    netlist = netlist_path(folder, cell)
    names = worstpath.ports(netlist, cell)
    vdd = calib.CORNERS[corner].vdd
    header = calib.model_header(corner, netlist)
    inputs = logic.inputs(function)
    found = worstpath.cases(function, vdd)

    # Arc runs
    predicted = worstpath.predict(folder / "cells" / cell / f"{cell}.stick.json", function,
                                  calib.load(corner))
    path_ohm = max(predicted.values())
    jobs = {}
    for case in found:
        for s, slew_ns in enumerate(SLEWS_NS):
            for load, load_pf in enumerate(LOADS_PF):
                deck = arc_deck(cell, corner, header, names, case, slew_ns, load_pf, path_ohm, vdd)
                run_dir = work / cell / corner / f"{case.index}_s{s}_l{load}"
                jobs[case.index, s, load] = pool.submit(run_deck, sim, run_dir, deck)
    leak_dir = work / cell / corner / "leak"
    leak_job = pool.submit(run_deck, sim, leak_dir, leak_deck(cell, corner, header, names, inputs, vdd))

    cases_by_index = {case.index: case for case in found}
    points = {}
    for (index, s, load), job in jobs.items():
        points[index, s, load] = arc_point(job.result(), cases_by_index[index], SLEWS_NS[s], LOADS_PF[load],
                                           path_ohm, vdd)

    # Tables, slowest input state at every point
    result = Cell(cell, area, function=expression, inputs=inputs)
    for pin in inputs:
        own = [case for case in found if case.pin == pin]
        sense = "negative_unate" if all(case.first == "fall" for case in own) else \
                "positive_unate" if all(case.first == "rise" for case in own) else "non_unate"
        arc = Arc(pin, sense)
        for edge in ("rise", "fall"):
            for key, store in (("delay", arc.delay), ("slew", arc.slew)):
                store[edge] = [[slowest([getattr(points[case.index, s, load], key)[edge] for case in own])
                                for load in range(len(LOADS_PF))] for s in range(len(SLEWS_NS))]
            arc.energy[edge] = [[sum(points[case.index, s, load].energy[edge] for case in own) / len(own)
                                 for load in range(len(LOADS_PF))] for s in range(len(SLEWS_NS))]
        result.arcs.append(arc)
        result.capacitance[pin] = tuple(
            sum(points[case.index, CAP_SLEW, 0].charge[edge] for case in own) / len(own)
            for edge in ("rise", "fall"))

    # Leakage
    states = leak_states(inputs)
    values = leak_values(leak_job.result(), states, vdd)
    result.leakage = [(_when(state), value) for state, value in zip(states, values)]
    return result


# ----------------------------------------------------------------------------------------------
# Liberty and Verilog
# ----------------------------------------------------------------------------------------------

def _row(values):
    return ", ".join(f"{value:.6g}" for value in values)


def table_rows(table):
    return [_row(row) for row in table]


def arc_tables(arc):
    return dict(pin=arc.pin, sense=arc.sense, kind=arc.kind,
                cell_rise=table_rows(arc.delay["rise"]), cell_fall=table_rows(arc.delay["fall"]),
                rise_transition=table_rows(arc.slew["rise"]), fall_transition=table_rows(arc.slew["fall"]),
                rise_power=table_rows(arc.energy["rise"]), fall_power=table_rows(arc.energy["fall"]))


def pin_entry(name, capacitance, clock=False, checks=(), role=None):
    """An input pin; role names a clock-gating attribute that the pin sets true."""
    rise, fall = capacitance
    return dict(name=name, rise=f"{rise:.6g}", fall=f"{fall:.6g}", capacitance=f"{(rise + fall) / 2:.6g}",
                clock=clock, role=role, checks=list(checks))


def _gate_entry(cell):
    return dict(name=cell.name, area=f"{cell.area_um2:.6g}", tap=cell.tap, gating=None, output=worstpath.OUTPUT,
                output_role=None, leakage=f"{cell.leakage_pw:.6g}",
                states=[dict(when=when, value=f"{value:.6g}") for when, value in cell.leakage],
                function=cell.function, latch=None,
                pins=[pin_entry(pin, cell.capacitance[pin]) for pin in cell.inputs],
                arcs=[arc_tables(arc) for arc in cell.arcs])


def _entry(cell):
    # Import the sequential characterisers here, because they read this module's axes as they load
    from zupitch import gatechar, seqchar

    if isinstance(cell, gatechar.Gate):
        return gatechar.liberty_entry(cell)
    if isinstance(cell, seqchar.Latch):
        return seqchar.liberty_entry(cell)
    return _gate_entry(cell)


def liberty_text(corner, characterised):
    # Import the latch characteriser here, because it reads this module's axes as it loads
    from zupitch import seqchar

    setup = calib.CORNERS[corner]
    name = f"{LIBRARY}_{corner}"
    cells_out = [_entry(cell) for cell in characterised]
    return spice.template(TEMPLATE).render(
        library   = name,
        generator = GENERATOR,
        corner    = corner,
        vdd       = f"{setup.vdd:g}",
        temp      = f"{setup.temp_c:g}",
        process   = 1,
        delay_pct = DELAY_PCT,
        slew_low  = SLEW_LOW,
        slew_high = SLEW_HIGH,
        slews     = _row(SLEWS_NS),
        loads     = _row(LOADS_PF),
        grid      = _row(seqchar.GRID_SLEWS_NS),
        max_load  = f"{LOADS_PF[-1]:g}",
        max_slew  = f"{SLEWS_NS[-1]:g}",
        cells     = cells_out,
    )


def specify_delays(library, cell, output=worstpath.OUTPUT):
    """Rise and fall delay of every arc to the output, read from the Liberty file at the stated point."""
    group = library.one("cell", cell)
    pin = group.one("pin", output)
    slew, load = SLEWS_NS[SPECIFY[0]], LOADS_PF[SPECIFY[1]]
    delays = {}
    for timing in pin.find("timing"):
        related = timing.attrs.get("related_pin", "").strip('"')
        rise = liberty.Table.of(timing.one("cell_rise")).lookup(slew, load)
        fall = liberty.Table.of(timing.one("cell_fall")).lookup(slew, load)
        delays[related] = (rise, fall)
    return delays


def specify_checks(library, cell, data, enable, closing="falling", pulse="rise"):
    """Setup and hold of each data edge against the enable's closing edge, and the enable's pulse
    width, read from the Liberty file with both slews at the stated point. pulse is the edge that
    starts the pulse: rise for the latch's high pulse, fall for a clock gate's low pulse of CLK."""
    group = library.one("cell", cell)
    slew = SLEWS_NS[SPECIFY[0]]
    checks = {}
    for timing in group.one("pin", data).find("timing"):
        kind, _, edge = timing.attrs.get("timing_type", "").partition("_")
        related = timing.attrs.get("related_pin", "").strip('"')
        if edge != closing or related != enable:
            raise InputError(f"Liberty cell {cell}: {data} has a {timing.attrs.get('timing_type')} check against "
                             f"{related!r}, not a check against the {closing} edge of {enable}")
        for edge in ("rise", "fall"):
            checks[kind, edge] = liberty.Table.of(timing.one(f"{edge}_constraint")).lookup(slew, slew)
    for timing in group.one("pin", enable).find("timing"):
        if timing.attrs.get("timing_type") == "min_pulse_width":
            checks["width"] = liberty.Profile.of(timing.one(f"{pulse}_constraint")).lookup(slew)
    expected = {(kind, edge) for kind in ("setup", "hold") for edge in ("rise", "fall")} | {"width"}
    if set(checks) != expected:
        raise InputError(f"Liberty cell {cell}: setup, hold and width groups {sorted(map(str, checks))}, "
                         f"not {sorted(map(str, expected))}")
    return checks


# ----------------------------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------------------------

def _write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.tmp")
    temporary.write_text(text)
    os.replace(temporary, path)
    return path


def run(folder, corners, names=None, workers=None):
    """Characterise every cell at every corner and write folder/lib and the Verilog models."""
    # Import the sequential characterisers here, because they read this module's axes as they load
    from zupitch import gatechar, seqchar

    folder = Path(folder)
    for corner in corners:
        if corner not in calib.CORNERS:
            raise InputError(f"corner {corner!r}: unknown, use {' or '.join(calib.CORNERS)}")
    cell_dir = folder / "cells"
    if names is None:
        if not cell_dir.is_dir():
            raise InputError(f"{cell_dir}: no built cells; run `zupitch cell` first")
        names = sorted(path.name for path in cell_dir.iterdir() if path.is_dir() and not path.name.startswith("."))
    if not names:
        raise InputError(f"{cell_dir}: no cells to characterise")
    latches, gates = set(), set()
    for name in names:
        spec = cells.recipe(name)
        if "stage" in spec:
            if spec.get("model") == "latch":
                latchtime.latch_roles(name)
                latches.add(name)
            elif spec.get("model") == gatechar.MODEL:
                gatechar.roles(name)
                gates.add(name)
            else:
                raise InputError(f"cell {name}: a multi-stage cell of model {spec.get('model')!r}; the "
                                 "characteriser takes gates, latches and clock gates")
        if not spec.get("tap"):
            netlist_path(folder, name)

    sim = spice.simulator()
    work = folder / "char"
    written = []
    with ThreadPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        try:
            for corner in corners:
                characterised = []
                for name in names:
                    start = time.monotonic()
                    measure = (seqchar.characterise if name in latches else
                               gatechar.characterise if name in gates else characterise)
                    characterised.append(measure(folder, name, corner, pool, sim, work))
                    print(f"char {name} {corner}: {time.monotonic() - start:.1f} s", flush=True)
                text = liberty_text(corner, characterised)
                written.append(_write(folder / "lib" / f"{LIBRARY}_{corner}.lib", text))
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    # Verilog models with path delays
    if SPECIFY_LIB in corners:
        library = liberty.read(folder / "lib" / f"{LIBRARY}_{SPECIFY_LIB}.lib")
        for name in names:
            spec = cells.recipe(name)
            if spec.get("tap"):
                continue
            source = f"lib/{LIBRARY}_{SPECIFY_LIB}.lib"
            if name in latches:
                roles = latchtime.latch_roles(name)
                ports = worstpath.ports(netlist_path(folder, name), name)
                timing = dict(delays=specify_delays(library, name, roles.output),
                              checks=specify_checks(library, name, roles.data, roles.enable))
                text = views.stage_verilog(name, spec, ports, timing=timing, source=source)
            elif name in gates:
                roles = gatechar.roles(name)
                ports = worstpath.ports(netlist_path(folder, name), name)
                timing = dict(delays=specify_delays(library, name, roles.output),
                              checks=specify_checks(library, name, roles.data, roles.enable, closing="rising",
                                                    pulse="fall"))
                text = views.stage_verilog(name, spec, ports, timing=timing, source=source)
            else:
                text = views.verilog(name, cells.GATES[spec["gate"]], delays=specify_delays(library, name),
                                     source=source)
            written.append(_write(cell_dir / name / f"{name}.v", text))
    return written
