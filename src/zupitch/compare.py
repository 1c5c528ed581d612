# ----------------------------------------------------------------------------------------------
# compare.py: a library cell beside the kit's cell in Liberty
# ----------------------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

from zupitch import char, latchtime, liberty, rst, template
from zupitch.errors import ArgumentParser, InputError

GENERATOR   = "python -m zupitch.compare"
KIT_LIB_DIR = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
OUTPUT      = "Y"

# Units the latch figures are read in
UNITS       = {"time_unit": "1ns", "leakage_power_unit": "1pW", "voltage_unit": "1V"}
LOAD_UNIT   = ["1", "pf"]

# Template variables of each kind of table, in index order
DELAY_AXES      = (("input_net_transition",), ("total_output_net_capacitance",))
POWER_AXES      = (("input_transition_time",), ("total_output_net_capacitance",))
CONSTRAINT_AXES = (("constrained_pin_transition",), ("related_pin_transition",))
WIDTH_AXES      = (("constrained_pin_transition", "related_pin_transition"),)

# Timing types of a latch transparent while its enable is high
OPENS       = "rising_edge"
SETUP       = "setup_falling"
HOLD        = "hold_falling"
WIDTH       = "min_pulse_width"


def kit_liberty(corner):
    pdk_root = template.pdk_root()
    if corner not in char.KIT_LIBERTY:
        raise InputError(f"corner {corner!r}: no kit Liberty of the same conditions")
    return pdk_root / KIT_LIB_DIR / f"{char.KIT_LIBERTY[corner]}.lib"


# ----------------------------------------------------------------------------------------------
# Combinational cells
# ----------------------------------------------------------------------------------------------

def summary(library, cell, slew_ns, load_pf):
    """Area, input capacitances, worst delay and slew, leakage and energy of one cell."""
    group = library.one("cell", cell)
    output = group.one("pin", OUTPUT)
    inputs = [pin for pin in group.find("pin") if pin.attrs.get("direction", "").strip('"') == "input"]
    if not inputs:
        raise InputError(f"cell {cell}: no input pin in Liberty")

    # Worst over every arc, conditional ones included
    delays, slews = [], []
    for timing in output.find("timing"):
        for name, store in (("cell_rise", delays), ("cell_fall", delays),
                            ("rise_transition", slews), ("fall_transition", slews)):
            store.append(liberty.Table.of(timing.one(name)).lookup(slew_ns, load_pf))
    if not delays:
        raise InputError(f"cell {cell}: no timing arc on {OUTPUT}")

    # Energy of one output transition, mean over the inputs' rise and fall tables
    energies = []
    for power in output.find("internal_power"):
        if "when" in power.attrs:
            continue
        for name in ("rise_power", "fall_power"):
            energies.append(liberty.Table.of(power.one(name)).lookup(slew_ns, load_pf))
    if not energies:
        raise InputError(f"cell {cell}: no internal power without a condition on {OUTPUT}")

    return {
        "area_um2":    float(group.attrs["area"]),
        "cap_ff":      {pin.args[0]: float(pin.attrs["capacitance"]) * 1e3 for pin in inputs},
        "delay_ps":    max(delays) * 1e3,
        "slew_ps":     max(slews) * 1e3,
        "leakage_pw":  float(group.attrs["cell_leakage_power"]),
        "energy_fj":   sum(energies) / len(energies) * 1e3,
    }


def table(rows, slew_ns, load_pf):
    """Printed rows of (label, corner, summary)."""
    pins = sorted({pin for _, _, figures in rows for pin in figures["cap_ff"]})
    head = f"{'cell':<16}{'corner':<8}{'area um2':>10}" + "".join(f"{f'C({pin}) fF':>11}" for pin in pins)
    head += f"{'delay ps':>10}{'slew ps':>10}{'leak pW':>10}{'energy fJ':>11}"
    lines = [f"worst delay and slew at input slew {slew_ns:g} ns and load {load_pf:g} pF", head]
    for label, corner, figures in rows:
        caps = "".join(f"{figures['cap_ff'].get(pin, float('nan')):>11.3f}" for pin in pins)
        lines.append(f"{label:<16}{corner:<8}{figures['area_um2']:>10.4f}{caps}{figures['delay_ps']:>10.1f}"
                     f"{figures['slew_ps']:>10.1f}{figures['leakage_pw']:>10.1f}{figures['energy_fj']:>11.3f}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------------------------
# Liberty tables
# ----------------------------------------------------------------------------------------------

def check_units(library):
    for name, unit in UNITS.items():
        if library.attrs.get(name) != unit:
            raise InputError(f"library {library.args[0]}: {name} {library.attrs.get(name)!r}, the comparison "
                             f"reads {unit}")
    loads = library.find("capacitive_load_unit")
    if len(loads) != 1 or [arg.lower() for arg in loads[0].args] != LOAD_UNIT:
        found = loads[0].args if len(loads) == 1 else f"{len(loads)} groups"
        raise InputError(f"library {library.args[0]}: capacitive_load_unit {found}, the comparison reads "
                         f"({', '.join(LOAD_UNIT)})")


def check_axes(library, group, axes):
    """Refuse a table whose template orders its variables otherwise."""
    name = group.args[0] if group.args else ""
    found = library.find("lu_table_template", name) + library.find("power_lut_template", name)
    if len(found) != 1:
        raise InputError(f"{len(found)} templates named {name!r}")
    variables = [found[0].attrs.get(f"variable_{index}") for index in range(1, 4)]
    variables = [variable for variable in variables if variable is not None]
    if len(variables) != len(axes) or any(variable not in accepted for variable, accepted in zip(variables, axes)):
        wanted = ", ".join(" or ".join(accepted) for accepted in axes)
        raise InputError(f"template {name} has variables {', '.join(variables) or 'none'}, the comparison "
                         f"reads {wanted}")


def table_value(library, parent, name, axes, where, *point):
    """Value of the table `name` of a group at a point, in the units of the library."""
    try:
        group = parent.one(name)
        check_axes(library, group, axes)
        found = liberty.Profile.of(group) if len(axes) == 1 else liberty.Table.of(group)
        return found.lookup(*point)
    except InputError as exc:
        raise InputError(f"{where} {name}: {exc}") from None


def timing_groups(pin, related, kind, where):
    """Every timing group of one kind related to one pin, conditional ones included."""
    found = [timing for timing in pin.find("timing")
             if timing.attrs.get("related_pin") == related
             and timing.attrs.get("timing_type", "combinational") == kind]
    if not found:
        raise InputError(f"{where}: 0 {kind} timing groups related to {related}, need at least 1")
    return found


def timing_group(pin, related, kind, where):
    found = timing_groups(pin, related, kind, where)
    if len(found) != 1:
        raise InputError(f"{where}: {len(found)} {kind} timing groups related to {related}, need exactly 1")
    return found[0]


def power_group(pin, related, where):
    found = [power for power in pin.find("internal_power")
             if power.attrs.get("related_pin") == related and "when" not in power.attrs]
    if len(found) != 1:
        raise InputError(f"{where}: {len(found)} internal_power groups related to {related} without a "
                         f"condition, need exactly 1")
    return found[0]


def number_of(group, name, where):
    if name not in group.attrs:
        raise InputError(f"{where}: no {name}")
    try:
        found = float(group.attrs[name])
    except ValueError:
        found = math.nan
    if not math.isfinite(found):
        raise InputError(f"{where}: {name} {group.attrs[name]!r} is not a number")
    return found


# ----------------------------------------------------------------------------------------------
# Latches
# ----------------------------------------------------------------------------------------------

def role_pins(roles):
    return [pin for pin in (roles.data, roles.enable, roles.complement) if pin]


def latch_summary(library, cell, roles, slew_ns, load_pf, clock_slew_ns=None):
    """Area, delays, setup, hold, pulse width, capacitances, leakage and energy of one latch.

    `roles` is the latch's entry of latchtime.LATCHES. Data arcs are read at `slew_ns` and enable
    arcs at `clock_slew_ns`, which is the same slew unless given.
    """
    clock_slew_ns = slew_ns if clock_slew_ns is None else clock_slew_ns
    check_units(library)
    group = library.one("cell", cell)
    data, enable, output = roles.data, roles.enable, roles.output

    # Latch group and output sense
    latch = group.one("latch")
    for name, pin in (("data_in", data), ("enable", enable)):
        if latch.attrs.get(name) != pin:
            raise InputError(f"cell {cell}: latch {name} {latch.attrs.get(name)!r}, the roles give {pin}")
    out = group.one("pin", output)
    function = "IQN" if roles.inverts else "IQ"
    if out.attrs.get("direction") != "output" or out.attrs.get("function") != function:
        raise InputError(f"cell {cell}: {output} is {out.attrs.get('direction')!r} with function "
                         f"{out.attrs.get('function')!r}, the roles give an output with function {function}")

    # Input pins
    inputs = {pin.args[0]: pin for pin in group.find("pin") if pin.attrs.get("direction") == "input"}
    if sorted(inputs) != sorted(role_pins(roles)):
        raise InputError(f"cell {cell}: input pins {', '.join(sorted(inputs)) or 'none'}, the roles give "
                         f"{', '.join(sorted(role_pins(roles)))}")
    cap_ff = {name: number_of(pin, "capacitance", f"cell {cell} pin {name}") * 1e3 for name, pin in inputs.items()}

    # Output arcs, the worse edge of each
    arcs = {}
    for key, related, kind, slew in (("data_ps", data, "combinational", slew_ns),
                                     ("enable_ps", enable, OPENS, clock_slew_ns)):
        timing = timing_group(out, related, kind, f"cell {cell} pin {output}")
        where = f"cell {cell} pin {output} {kind} from {related}"
        arcs[key] = max(table_value(library, timing, edge, DELAY_AXES, where, slew, load_pf)
                        for edge in ("cell_rise", "cell_fall")) * 1e3

    # Setup and hold against the closing edge, the worse edge of each
    constraints = {}
    for key, kind in (("setup_ps", SETUP), ("hold_ps", HOLD)):
        timing = timing_group(inputs[data], enable, kind, f"cell {cell} pin {data}")
        where = f"cell {cell} pin {data} {kind}"
        constraints[key] = max(table_value(library, timing, edge, CONSTRAINT_AXES, where, slew_ns, clock_slew_ns)
                               for edge in ("rise_constraint", "fall_constraint")) * 1e3

    # High pulse of the enable
    timing = timing_group(inputs[enable], enable, WIDTH, f"cell {cell} pin {enable}")
    where = f"cell {cell} pin {enable} {WIDTH}"
    width_ps = table_value(library, timing, "rise_constraint", WIDTH_AXES, where, clock_slew_ns) * 1e3

    # Energy of one output transition from data and from enable
    energies = []
    for related, slew in ((data, slew_ns), (enable, clock_slew_ns)):
        power = power_group(out, related, f"cell {cell} pin {output}")
        where = f"cell {cell} pin {output} internal_power from {related}"
        energies += [table_value(library, power, edge, POWER_AXES, where, slew, load_pf)
                     for edge in ("rise_power", "fall_power")]

    return {
        "area_um2":   number_of(group, "area", f"cell {cell}"),
        "cap_ff":     cap_ff,
        **arcs,
        **constraints,
        "width_ps":   width_ps,
        "leakage_pw": number_of(group, "cell_leakage_power", f"cell {cell}"),
        "energy_fj":  sum(energies) / len(energies) * 1e3,
    }


# ----------------------------------------------------------------------------------------------
# Latch reports
# ----------------------------------------------------------------------------------------------

# Figures of the latch report: label, key of the summary, format
LATCH_FIGURES = (
    ("Area",                            "area_um2",   "{:.4f} um2"),
    ("Delay from data to output",       "data_ps",    "{:.1f} ps"),
    ("Delay from enable to output",     "enable_ps",  "{:.1f} ps"),
    ("Setup of data",                   "setup_ps",   "{:.1f} ps"),
    ("Hold of data",                    "hold_ps",    "{:.1f} ps"),
    ("Pulse width of enable",           "width_ps",   "{:.1f} ps"),
    ("Capacitance of data",             "data",       "{:.2f} fF"),
    ("Capacitance of enable",           "enable",     "{:.2f} fF"),
    ("Capacitance of complement",       "complement", "{:.2f} fF"),
    ("Leakage",                         "leakage_pw", "{:.1f} pW"),
    ("Energy per transition",           "energy_fj",  "{:.2f} fJ"),
)
CAP_ROLES = ("data", "enable", "complement")


def _cap(figures, pin, width):
    return f"{figures['cap_ff'][pin]:>{width}.3f}" if pin else f"{'none':>{width}}"


def _series(names):
    names = list(dict.fromkeys(names))
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def _pins(cell, roles):
    named = [f"{roles.data} for data", f"{roles.enable} for enable"]
    if roles.complement:
        named.append(f"{roles.complement} for its complement")
    return f"The pins of {cell} are {_series(named + [f'{roles.output} for the output'])}."


def latch_table(rows, slew_ns, load_pf):
    """Printed rows of (cell, corner, roles, summary)."""
    lines = [f"latch figures at data and enable slew {slew_ns:g} ns and load {load_pf:g} pF, the worse edge of "
             f"each arc and constraint"]
    for cell, roles in dict.fromkeys((cell, roles) for cell, _, roles, _ in rows):
        complement = f", complement {roles.complement}" if roles.complement else ""
        lines.append(f"{cell}: data {roles.data}, enable {roles.enable}{complement}, output {roles.output}")
    lines.append(f"{'cell':<16}{'corner':<8}{'area um2':>10}{'C data fF':>11}{'C enable fF':>13}"
                 f"{'C complement fF':>17}{'data ps':>9}{'enable ps':>11}{'setup ps':>10}{'hold ps':>9}"
                 f"{'width ps':>10}{'leak pW':>10}{'energy fJ':>11}")
    for cell, corner, roles, figures in rows:
        lines.append(f"{cell:<16}{corner:<8}{figures['area_um2']:>10.4f}{_cap(figures, roles.data, 11)}"
                     f"{_cap(figures, roles.enable, 13)}{_cap(figures, roles.complement, 17)}"
                     f"{figures['data_ps']:>9.1f}{figures['enable_ps']:>11.1f}{figures['setup_ps']:>10.1f}"
                     f"{figures['hold_ps']:>9.1f}{figures['width_ps']:>10.1f}{figures['leakage_pw']:>10.1f}"
                     f"{figures['energy_fj']:>11.2f}")
    return "\n".join(lines)


def latch_rst(rows, slew_ns, load_pf, sources):
    """reStructuredText of (cell, corner, roles, summary) rows, one column each.

    `sources` maps each cell to the names of the Liberty files that it was read from.
    """
    body = []
    for label, key, form in LATCH_FIGURES:
        line = [label]
        for _, _, roles, figures in rows:
            if key in CAP_ROLES:
                pin = getattr(roles, key)
                line.append(form.format(figures["cap_ff"][pin]) if pin else "none")
            else:
                line.append(form.format(figures[key]))
        body.append(line)

    cells = list(sources)
    read = ", and ".join(f"of {cell}, read from {_series(files)}" for cell, files in sources.items())
    text = [
        f"The table below gives the figures {read}, at a slew of {slew_ns:g} ns on data and enable and a load "
        f"of {load_pf:g} pF.",
        *(_pins(cell, roles) for cell, roles in dict.fromkeys((cell, roles) for cell, _, roles, _ in rows)),
        "Each delay, setup and hold is the worse of the two edges. Setup and hold are taken against the "
        "falling edge of the enable, and the pulse width is the shortest high pulse of the enable. The energy "
        "is the mean of the rise and fall tables of the output's internal power from data and from enable "
        "without a condition.",
    ]
    files = dict.fromkeys(name for names in sources.values() for name in names)
    lines = [f".. generated by {GENERATOR} --latch from {', '.join(files)}", "", " ".join(text), ""]
    lines += rst.list_table(f"{_series(cells)} from Liberty",
                            ["Figure", *(f"{cell} {corner}" for cell, corner, _, _ in rows)], body)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------------------------

SITE_UM2       = template.ROW["height"] * template.ROW["site"]
SITE_TOLERANCE = 0.001               # of a site, for areas printed to six digits
EDGES          = ("rise", "fall")


def sites_of(area_um2, where):
    sites = area_um2 / SITE_UM2
    if round(sites) < 1 or abs(sites - round(sites)) > SITE_TOLERANCE:
        raise InputError(f"{where}: area {area_um2:g} um2 is not a whole number of sites of {SITE_UM2:g} um2")
    return round(sites)


def gate_summary(library, cell, slew_ns, load_pf):
    """Width, area, delay and slew of each output edge, capacitances, leakage and energy of one gate.

    Each delay and slew is the worst over the arcs of every input, conditional ones included.
    """
    check_units(library)
    group = library.one("cell", cell)
    if group.find("latch") or group.find("ff"):
        raise InputError(f"cell {cell}: a sequential cell, not a gate")

    # Output and inputs
    pins = group.find("pin")
    outputs = [pin for pin in pins if pin.attrs.get("direction") == "output"]
    if len(outputs) != 1:
        raise InputError(f"cell {cell}: {len(outputs)} output pins, a gate has exactly 1")
    out, output = outputs[0], outputs[0].args[0]
    if "function" not in out.attrs:
        raise InputError(f"cell {cell}: output {output} has no function")
    inputs = {pin.args[0]: pin for pin in pins if pin.attrs.get("direction") == "input"}
    if not inputs:
        raise InputError(f"cell {cell}: no input pin")
    cap_ff = {name: number_of(pin, "capacitance", f"cell {cell} pin {name}") * 1e3 for name, pin in inputs.items()}

    # Arcs and energy from every input
    found = {f"{kind}_{edge}_ps": [] for kind in ("delay", "slew") for edge in EDGES}
    energies = []
    for name in inputs:
        where = f"cell {cell} pin {output} from {name}"
        for timing in timing_groups(out, name, "combinational", f"cell {cell} pin {output}"):
            for edge in EDGES:
                for key, table in ((f"delay_{edge}_ps", f"cell_{edge}"), (f"slew_{edge}_ps", f"{edge}_transition")):
                    found[key].append(table_value(library, timing, table, DELAY_AXES, where, slew_ns, load_pf))
        power = power_group(out, name, f"cell {cell} pin {output}")
        energies += [table_value(library, power, f"{edge}_power", POWER_AXES, f"{where} internal_power", slew_ns,
                                 load_pf) for edge in EDGES]

    area = number_of(group, "area", f"cell {cell}")
    return {
        "sites":      sites_of(area, f"cell {cell}"),
        "area_um2":   area,
        "cap_ff":     cap_ff,
        **{key: max(values) * 1e3 for key, values in found.items()},
        "leakage_pw": number_of(group, "cell_leakage_power", f"cell {cell}"),
        "energy_fj":  sum(energies) / len(energies) * 1e3,
    }


def ratio(own, kit, where):
    if own <= 0 or kit <= 0:
        raise InputError(f"{where}: {own:g} against {kit:g}, a ratio needs two values above zero")
    return own / kit


# ----------------------------------------------------------------------------------------------
# Gate reports
# ----------------------------------------------------------------------------------------------

# Figures of the gate report: label, key of the summary, format; the capacitances follow the slews
GATE_FIGURES = (
    ("Width",                  "sites",          "{} sites"),
    ("Area",                   "area_um2",       "{:.4f} um2"),
    ("Delay, output rising",   "delay_rise_ps",  "{:.1f} ps"),
    ("Delay, output falling",  "delay_fall_ps",  "{:.1f} ps"),
    ("Slew, output rising",    "slew_rise_ps",   "{:.1f} ps"),
    ("Slew, output falling",   "slew_fall_ps",   "{:.1f} ps"),
    ("Leakage",                "leakage_pw",     "{:.1f} pW"),
    ("Energy per transition",  "energy_fj",      "{:.2f} fJ"),
)
CAP_FORM = "{:.2f} fF"


def gate_body(cell, kit_cell, pairs):
    """Rows of figures from (corner, own summary, kit summary), each corner with the ratio of own over kit."""
    pins = None
    for corner, own, kit in pairs:
        if sorted(own["cap_ff"]) != sorted(kit["cap_ff"]):
            raise InputError(f"{corner}: {cell} has inputs {', '.join(sorted(own['cap_ff']))} and {kit_cell} "
                             f"{', '.join(sorted(kit['cap_ff']))}, the comparison pairs inputs by name")
        pins = sorted(own["cap_ff"])

    entries = [(label, lambda figures, key=key: figures[key], form) for label, key, form in GATE_FIGURES]
    caps = [(f"Capacitance of {pin}", lambda figures, pin=pin: figures["cap_ff"][pin], CAP_FORM) for pin in pins]
    entries[-2:-2] = caps

    body = []
    for label, value, form in entries:
        line = [label]
        for corner, own, kit in pairs:
            line += [form.format(value(own)), form.format(value(kit)),
                     f"{ratio(value(own), value(kit), f'{label} at {corner}'):.2f}"]
        body.append(line)
    return body


def gate_head(cell, kit_cell, pairs):
    return ["Figure", *(name for corner, _, _ in pairs for name in (f"{cell} {corner}", f"{kit_cell} {corner}",
                                                                    f"Ratio {corner}"))]


def gate_table(cell, kit_cell, pairs, slew_ns, load_pf):
    """Printed figures of both cells and their ratio at every corner."""
    lines = [f"gate figures at input slew {slew_ns:g} ns and load {load_pf:g} pF, the worst arc of each output "
             f"edge, ratio of {cell} over {kit_cell}"]
    for line in [gate_head(cell, kit_cell, pairs)] + gate_body(cell, kit_cell, pairs):
        lines.append(f"{line[0]:<24}" + "".join(f"{item:>18}" for item in line[1:]))
    return "\n".join(lines)


def gate_rst(cell, kit_cell, pairs, slew_ns, load_pf, sources):
    """reStructuredText of (corner, own summary, kit summary) pairs.

    `sources` maps each cell to the names of the Liberty files that it was read from.
    """
    read = ", and ".join(f"of {name}, read from {_series(files)}" for name, files in sources.items())
    text = [
        f"The table below gives the figures {read}, at an input slew of {slew_ns:g} ns and a load of "
        f"{load_pf:g} pF.",
        "Each delay and slew is the worst over the arcs of every input for its edge of the output, arcs with a "
        "condition included. The energy is the mean of the rise and fall tables of the output's internal "
        "power from every input without a condition.",
        f"Each ratio is the figure of {cell} over that of {kit_cell} at the same corner.",
    ]
    files = dict.fromkeys(name for names in sources.values() for name in names)
    lines = [f".. generated by {GENERATOR} --gate {cell} {kit_cell} from {', '.join(files)}", "", " ".join(text),
             ""]
    lines += rst.list_table(f"{cell} and {kit_cell} from Liberty", gate_head(cell, kit_cell, pairs),
                            gate_body(cell, kit_cell, pairs))
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------------------------
# Clock gates
# ----------------------------------------------------------------------------------------------

CLOCK_GATE = "latch_posedge"
GATE_SETUP = "setup_rising"
GATE_HOLD  = "hold_rising"
PULSES     = (("high", "rise_constraint"), ("low", "fall_constraint"))

# Pin roles of a clock gate: attribute and direction
GATE_ROLES = (
    ("clock",  "clock_gate_clock_pin",  "input"),
    ("enable", "clock_gate_enable_pin", "input"),
    ("output", "clock_gate_out_pin",    "output"),
)


def clockgate_pins(group, cell):
    """Clock, enable and output pin of a clock gate, found by their clock_gate attributes."""
    pins = {}
    for role, flag, direction in GATE_ROLES:
        found = [pin for pin in group.find("pin") if pin.attrs.get(flag) == "true"]
        if len(found) != 1:
            raise InputError(f"cell {cell}: {len(found)} pins with {flag}, a clock gate has exactly 1")
        if found[0].attrs.get("direction") != direction:
            raise InputError(f"cell {cell}: {flag} {found[0].args[0]} is {found[0].attrs.get('direction')!r}, "
                             f"not {direction}")
        pins[role] = found[0]

    inputs = sorted(pin.args[0] for pin in group.find("pin") if pin.attrs.get("direction") == "input")
    wanted = sorted(pins[role].args[0] for role in ("clock", "enable"))
    if inputs != wanted:
        raise InputError(f"cell {cell}: input pins {', '.join(inputs)}, the comparison reads a clock gate with "
                         f"inputs {' and '.join(wanted)} only")
    return pins


def _open_while_clock_low(table, clock, enable, cell):
    """Refuse a statetable other than a latch of the enable that is transparent while the clock is low."""
    inputs = table.args[0].split()
    if sorted(inputs) != sorted([clock, enable]):
        raise InputError(f"cell {cell}: statetable ({', '.join(table.args)}), the comparison reads inputs "
                         f"{clock} and {enable}")
    rows = set()
    for row in table.attrs.get("table", "").split(","):
        parts = [part.split() for part in row.split(":")]
        if len(parts) != 3 or len(parts[0]) != 2 or len(parts[1]) != 1 or len(parts[2]) != 1:
            raise InputError(f"cell {cell}: statetable row {row.strip()!r} is not two inputs, a state and a "
                             f"next state")
        values = dict(zip(inputs, parts[0]))
        rows.add((values[clock], values[enable], parts[1][0], parts[2][0]))
    wanted = {("L", "L", "-", "L"), ("L", "H", "-", "H"), ("H", "-", "-", "N")}
    if rows != wanted:
        raise InputError(f"cell {cell}: statetable rows {table.attrs.get('table', '')!r} are not a latch of "
                         f"{enable} that is transparent while {clock} is low")


def check_clockgate_state(group, cell, pins):
    """Accept the state as a latch group or as a statetable with an internal pin."""
    clock, enable, output = (pins[role].args[0] for role in ("clock", "enable", "output"))
    latches, tables = group.find("latch"), group.find("statetable")
    if len(latches) + len(tables) != 1:
        raise InputError(f"cell {cell}: {len(latches)} latch and {len(tables)} statetable groups, a clock gate "
                         f"has exactly 1 of either")

    # Latch group
    if latches:
        latch = latches[0]
        node = latch.args[0] if latch.args else ""
        for name, wanted in (("data_in", enable), ("enable", f"!{clock}")):
            if latch.attrs.get(name) != wanted:
                raise InputError(f"cell {cell}: latch {name} {latch.attrs.get(name)!r}, a clock gate has {wanted}")
        function = "function"

    # Statetable with an internal pin
    else:
        node = tables[0].args[1] if len(tables[0].args) == 2 else ""
        internal = [pin for pin in group.find("pin", node) if pin.attrs.get("direction") == "internal"]
        if len(internal) != 1:
            raise InputError(f"cell {cell}: {len(internal)} internal pins {node or 'unnamed'} for the statetable, "
                             f"need exactly 1")
        _open_while_clock_low(tables[0], clock, enable, cell)
        function = "state_function"

    # Output as the clock and the node
    text = pins["output"].attrs.get(function)
    terms = sorted(term.strip() for term in (text or "").replace("&", "*").split("*"))
    if terms != sorted([clock, node]):
        raise InputError(f"cell {cell}: {output} {function} {text!r}, a clock gate has {clock} * {node}")


def clockgate_summary(library, cell, slew_ns, load_pf):
    """Width, area, delays, setup, hold, pulse widths, capacitances, leakage and energy of one clock gate.

    Every slew, of the clock and of the enable, is `slew_ns`.
    """
    check_units(library)
    group = library.one("cell", cell)
    gating = group.attrs.get("clock_gating_integrated_cell")
    if gating is None:
        raise InputError(f"cell {cell}: no clock_gating_integrated_cell, not a clock gate")
    if gating != CLOCK_GATE:
        raise InputError(f"cell {cell}: clock_gating_integrated_cell {gating!r}, the comparison reads "
                         f"{CLOCK_GATE}")
    pins = clockgate_pins(group, cell)
    check_clockgate_state(group, cell, pins)
    clock, enable, output = (pins[role].args[0] for role in ("clock", "enable", "output"))
    inputs = {name: pins[role] for role, name in (("clock", clock), ("enable", enable))}
    cap_ff = {name: number_of(pin, "capacitance", f"cell {cell} pin {name}") * 1e3 for name, pin in inputs.items()}

    # Clock to output, each edge
    timing = timing_group(pins["output"], clock, "combinational", f"cell {cell} pin {output}")
    where = f"cell {cell} pin {output} from {clock}"
    delays = {f"delay_{edge}_ps": table_value(library, timing, f"cell_{edge}", DELAY_AXES, where, slew_ns,
                                              load_pf) * 1e3 for edge in EDGES}

    # Setup and hold of each enable edge against the rising clock
    constraints = {}
    for name, kind in (("setup", GATE_SETUP), ("hold", GATE_HOLD)):
        timing = timing_group(pins["enable"], clock, kind, f"cell {cell} pin {enable}")
        where = f"cell {cell} pin {enable} {kind}"
        for edge in EDGES:
            constraints[f"{name}_{edge}_ps"] = table_value(library, timing, f"{edge}_constraint", CONSTRAINT_AXES,
                                                           where, slew_ns, slew_ns) * 1e3

    # Clock pulses, whichever the cell gives
    timing = timing_group(pins["clock"], clock, WIDTH, f"cell {cell} pin {clock}")
    where = f"cell {cell} pin {clock} {WIDTH}"
    widths = {pulse: table_value(library, timing, name, WIDTH_AXES, where, slew_ns) * 1e3
              for pulse, name in PULSES if timing.find(name)}
    if not widths:
        raise InputError(f"{where}: neither rise_constraint nor fall_constraint")

    # Energy of one output transition
    power = power_group(pins["output"], clock, f"cell {cell} pin {output}")
    where = f"cell {cell} pin {output} internal_power from {clock}"
    energies = [table_value(library, power, f"{edge}_power", POWER_AXES, where, slew_ns, load_pf) for edge in EDGES]

    area = number_of(group, "area", f"cell {cell}")
    return {
        "pins":       {"clock": clock, "enable": enable, "output": output},
        "sites":      sites_of(area, f"cell {cell}"),
        "area_um2":   area,
        "cap_ff":     cap_ff,
        **delays,
        **constraints,
        "width_ps":   widths,
        "leakage_pw": number_of(group, "cell_leakage_power", f"cell {cell}"),
        "energy_fj":  sum(energies) / len(energies) * 1e3,
    }


# ----------------------------------------------------------------------------------------------
# Clock gate reports
# ----------------------------------------------------------------------------------------------

# Figures of the clock gate report: label, key of the summary, format
CLOCKGATE_FIGURES = (
    ("Width",                          "sites",          "{} sites"),
    ("Area",                           "area_um2",       "{:.4f} um2"),
    ("Delay, {output} rising",         "delay_rise_ps",  "{:.1f} ps"),
    ("Delay, {output} falling",        "delay_fall_ps",  "{:.1f} ps"),
    ("Setup, {enable} rising",         "setup_rise_ps",  "{:.1f} ps"),
    ("Setup, {enable} falling",        "setup_fall_ps",  "{:.1f} ps"),
    ("Hold, {enable} rising",          "hold_rise_ps",   "{:.1f} ps"),
    ("Hold, {enable} falling",         "hold_fall_ps",   "{:.1f} ps"),
    ("Leakage",                        "leakage_pw",     "{:.1f} pW"),
    ("Energy per {output} transition", "energy_fj",      "{:.2f} fJ"),
)
SIGNED     = ("setup_rise_ps", "setup_fall_ps", "hold_rise_ps", "hold_fall_ps")
WIDTH_FORM = "{:.1f} ps"


def shared_pulses(cell, kit_cell, pairs):
    """Clock pulses that both cells give at every corner, in the order high, low."""
    shared = [pulse for pulse, _ in PULSES
              if all(pulse in own["width_ps"] and pulse in kit["width_ps"] for _, own, kit in pairs)]
    if not shared:
        own_given = sorted({pulse for _, own, _ in pairs for pulse in own["width_ps"]})
        kit_given = sorted({pulse for _, _, kit in pairs for pulse in kit["width_ps"]})
        raise InputError(f"{cell} gives the {' and '.join(own_given)} pulse of the clock and {kit_cell} the "
                         f"{' and '.join(kit_given)}, no pulse width that both give")
    return shared


def clockgate_body(cell, kit_cell, pairs):
    """Rows of figures from (corner, own summary, kit summary), each corner with the ratio of own over kit.

    Setup and hold may be zero or negative, so their rows give the difference of own less kit instead.
    """
    for corner, own, kit in pairs:
        if own["pins"] != kit["pins"]:
            named = {name: ", ".join(f"{role} {pin}" for role, pin in figures["pins"].items())
                     for name, figures in ((cell, own), (kit_cell, kit))}
            raise InputError(f"{corner}: {cell} has {named[cell]} and {kit_cell} {named[kit_cell]}, the "
                             f"comparison pairs pins by name")
    pins = pairs[0][1]["pins"]

    entries = [(label.format(**pins), key, lambda figures, key=key: figures[key], form)
               for label, key, form in CLOCKGATE_FIGURES]
    widths = [(f"Pulse width of {pins['clock']}, {pulse}", "width",
               lambda figures, pulse=pulse: figures["width_ps"][pulse], WIDTH_FORM)
              for pulse in shared_pulses(cell, kit_cell, pairs)]
    caps = [(f"Capacitance of {pin}", "cap", lambda figures, pin=pin: figures["cap_ff"][pin], CAP_FORM)
            for pin in (pins["clock"], pins["enable"])]
    entries[-2:-2] = widths + caps

    body = []
    for label, key, value, form in entries:
        line = [label]
        for corner, own, kit in pairs:
            if key in SIGNED:
                compared = f"{value(own) - value(kit):+.1f} ps"
            else:
                compared = f"{ratio(value(own), value(kit), f'{label} at {corner}'):.2f}"
            line += [form.format(value(own)), form.format(value(kit)), compared]
        body.append(line)
    return body


def clockgate_table(cell, kit_cell, pairs, slew_ns, load_pf):
    """Printed figures of both cells and their ratio or difference at every corner."""
    lines = [f"clock gate figures at clock and enable slew {slew_ns:g} ns and load {load_pf:g} pF, ratio of "
             f"{cell} over {kit_cell}, difference of {cell} less {kit_cell} for setup and hold"]
    for line in [gate_head(cell, kit_cell, pairs)] + clockgate_body(cell, kit_cell, pairs):
        lines.append(f"{line[0]:<28}" + "".join(f"{item:>18}" for item in line[1:]))
    return "\n".join(lines)


def _pulse_text(cell, kit_cell, pairs, clock):
    shared = shared_pulses(cell, kit_cell, pairs)
    tables = dict(PULSES)
    if len(shared) == 1:
        text = [f"The pulse width is the shortest {shared[0]} pulse of {clock}, the {tables[shared[0]]} of its "
                f"{WIDTH} group."]
    else:
        text = [f"The pulse widths are the shortest high and low pulses of {clock}."]
    for name, other, index in ((cell, kit_cell, 1), (kit_cell, cell, 2)):
        extra = [pulse for pulse, _ in PULSES
                 if pulse not in shared and any(pulse in pair[index]["width_ps"] for pair in pairs)]
        if extra:
            text.append(f"{name} also gives the {' and '.join(extra)} pulse, which {other} does not give and the "
                        f"table leaves out.")
    return text


def clockgate_rst(cell, kit_cell, pairs, slew_ns, load_pf, sources):
    """reStructuredText of (corner, own summary, kit summary) pairs.

    `sources` maps each cell to the names of the Liberty files that it was read from.
    """
    pins = pairs[0][1]["pins"]
    clock, enable, output = pins["clock"], pins["enable"], pins["output"]
    read = ", and ".join(f"of {name}, read from {_series(files)}" for name, files in sources.items())
    body = clockgate_body(cell, kit_cell, pairs)
    text = [
        f"The table below gives the figures {read}, at a slew of {slew_ns:g} ns on {clock} and {enable} and a "
        f"load of {load_pf:g} pF.",
        f"The delays are those of the arc from {clock} to a rising and a falling {output}. Setup and hold of "
        f"{enable} are taken against the rising edge of {clock} for each edge of {enable}.",
        *_pulse_text(cell, kit_cell, pairs, clock),
        f"The energy is the mean of the rise and fall tables of the internal power of {output} from {clock} "
        f"without a condition.",
        f"Each ratio is the figure of {cell} over that of {kit_cell} at the same corner. Setup and hold may be "
        f"negative, and their rows give the difference of {cell} less {kit_cell} in place of a ratio.",
    ]
    files = dict.fromkeys(name for names in sources.values() for name in names)
    lines = [f".. generated by {GENERATOR} --clockgate {cell} {kit_cell} from {', '.join(files)}", "",
             " ".join(text), ""]
    lines += rst.list_table(f"{cell} and {kit_cell} from Liberty", gate_head(cell, kit_cell, pairs), body)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------------------------

def _rows(args, measure):
    """(cell, corner, figures) of the cell and the kit cell at every corner, and the files each was read from."""
    rows, sources = [], {}
    for corner in args.corners.split(","):
        own_path, kit_path = Path(args.lib_dir) / f"{char.LIBRARY}_{corner}.lib", kit_liberty(corner)

        # Name kit files without their folder, because PDK_ROOT differs between machines
        for cell, path, label in ((args.cell, own_path, str(own_path)), (args.kit_cell, kit_path, kit_path.name)):
            library = liberty.read(path)
            try:
                figures = measure(library, cell)
            except InputError as exc:
                raise InputError(f"{label}: {exc}") from None
            rows.append((cell, corner, figures))
            sources.setdefault(cell, []).append(label)
    return rows, sources


def main(argv=None):
    parser = ArgumentParser(prog=GENERATOR)
    parser.add_argument("cell")
    parser.add_argument("kit_cell")
    parser.add_argument("--lib-dir", default="lib")
    parser.add_argument("--corners", default="tt,ss")
    kind = parser.add_mutually_exclusive_group()
    kind.add_argument("--latch", action="store_true", help=f"latches of {' or '.join(latchtime.LATCHES)}")
    kind.add_argument("--gate", action="store_true", help="combinational cells, with the ratio of cell over kit cell")
    kind.add_argument("--clockgate", action="store_true", help="clock gates of kind latch_posedge, with the ratio "
                                                               "of cell over kit cell")
    parser.add_argument("--rst", metavar="FILE", help="also write the latch, gate or clock gate table as "
                                                      "reStructuredText")
    slew_ns, load_pf = char.SLEWS_NS[char.SPECIFY[0]], char.LOADS_PF[char.SPECIFY[1]]
    try:
        args = parser.parse_args(argv)
        if args.rst and not (args.latch or args.gate or args.clockgate):
            raise InputError("--rst: only the latch, gate and clock gate comparisons (--latch, --gate, --clockgate) "
                             "write reStructuredText")
        if args.rst and not Path(args.rst).parent.is_dir():
            raise InputError(f"--rst {args.rst}: no folder {Path(args.rst).parent}")
        if args.latch:
            roles = {cell: latchtime.latch_roles(cell) for cell in (args.cell, args.kit_cell)}
            found, sources = _rows(args, lambda library, cell: latch_summary(library, cell, roles[cell], slew_ns,
                                                                             load_pf))
            rows = [(cell, corner, roles[cell], figures) for cell, corner, figures in found]
            if args.rst:
                rst.write(args.rst, latch_rst(rows, slew_ns, load_pf, sources))
            text = latch_table(rows, slew_ns, load_pf)
        elif args.gate:
            found, sources = _rows(args, lambda library, cell: gate_summary(library, cell, slew_ns, load_pf))
            pairs = [(own[1], own[2], kit[2]) for own, kit in zip(found[::2], found[1::2])]
            text = gate_table(args.cell, args.kit_cell, pairs, slew_ns, load_pf)
            if args.rst:
                rst.write(args.rst, gate_rst(args.cell, args.kit_cell, pairs, slew_ns, load_pf, sources))
        elif args.clockgate:
            found, sources = _rows(args, lambda library, cell: clockgate_summary(library, cell, slew_ns, load_pf))
            pairs = [(own[1], own[2], kit[2]) for own, kit in zip(found[::2], found[1::2])]
            text = clockgate_table(args.cell, args.kit_cell, pairs, slew_ns, load_pf)
            if args.rst:
                rst.write(args.rst, clockgate_rst(args.cell, args.kit_cell, pairs, slew_ns, load_pf, sources))
        else:
            rows = []
            for corner in args.corners.split(","):
                own = liberty.read(Path(args.lib_dir) / f"{char.LIBRARY}_{corner}.lib")
                kit = liberty.read(kit_liberty(corner))
                rows.append((args.cell, corner, summary(own, args.cell, slew_ns, load_pf)))
                rows.append((args.kit_cell, corner, summary(kit, args.kit_cell, slew_ns, load_pf)))
            text = table(rows, slew_ns, load_pf)
    except InputError as exc:
        print(f"compare: {exc}", file=sys.stderr)
        return exc.exit_code
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
