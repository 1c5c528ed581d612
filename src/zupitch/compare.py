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
# Latch tables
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


def timing_group(pin, related, kind, where):
    found = [timing for timing in pin.find("timing")
             if timing.attrs.get("related_pin") == related
             and timing.attrs.get("timing_type", "combinational") == kind]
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
# Command
# ----------------------------------------------------------------------------------------------

def _latch_rows(args, slew_ns, load_pf):
    rows, sources = [], {}
    for corner in args.corners.split(","):
        own_path, kit_path = Path(args.lib_dir) / f"{char.LIBRARY}_{corner}.lib", kit_liberty(corner)

        # Name kit files without their folder, because PDK_ROOT differs between machines
        for cell, path, label in ((args.cell, own_path, str(own_path)), (args.kit_cell, kit_path, kit_path.name)):
            roles, library = latchtime.latch_roles(cell), liberty.read(path)
            try:
                figures = latch_summary(library, cell, roles, slew_ns, load_pf)
            except InputError as exc:
                raise InputError(f"{label}: {exc}") from None
            rows.append((cell, corner, roles, figures))
            sources.setdefault(cell, []).append(label)
    return rows, sources


def main(argv=None):
    parser = ArgumentParser(prog=GENERATOR)
    parser.add_argument("cell")
    parser.add_argument("kit_cell")
    parser.add_argument("--lib-dir", default="lib")
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--latch", action="store_true", help=f"latches of {' or '.join(latchtime.LATCHES)}")
    parser.add_argument("--rst", metavar="FILE", help="also write the latch table as reStructuredText")
    slew_ns, load_pf = char.SLEWS_NS[char.SPECIFY[0]], char.LOADS_PF[char.SPECIFY[1]]
    try:
        args = parser.parse_args(argv)
        if args.rst and not args.latch:
            raise InputError("--rst: only the latch comparison (--latch) writes reStructuredText")
        if args.rst and not Path(args.rst).parent.is_dir():
            raise InputError(f"--rst {args.rst}: no folder {Path(args.rst).parent}")
        if args.latch:
            rows, sources = _latch_rows(args, slew_ns, load_pf)
            if args.rst:
                rst.write(args.rst, latch_rst(rows, slew_ns, load_pf, sources))
            text = latch_table(rows, slew_ns, load_pf)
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
