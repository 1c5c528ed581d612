# ----------------------------------------------------------------------------------------------
# disturb.py: bit latch storage node under switching write bitlines
# ----------------------------------------------------------------------------------------------

import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from zupitch import calib, sizing, spice, worstpath
from zupitch.errors import ArgumentParser, InputError, ToolError
from zupitch.template import ROW, pdk_root

ROOT            = Path(__file__).resolve().parents[2]
BENCH           = ROOT / "benches" / "wbl_disturb.sp"
KIT_LEF         = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
WORD_LAYER      = "Metal3"

# Row of the macro
BITS            = 8
LATCH_SITES     = 6
READ_SITES      = 6
PITCH_UM        = round((LATCH_SITES + READ_SITES) * ROW["site"], 4)
PORTS           = ("QN", "D", "WL", "WLB", "VDD", "VSS")
STORAGE         = "X"

# Word-line driver, the generator's x1 inverter until zu_wld_x1 is drawn
DRIVER          = "!A"
DRIVER_RSTAR    = 10e3
DRIVER_CORNER   = "tt"

# Bitline edge and window
RAMP_PS         = calib.RAMP_PS            # 10 to 90%
FULL_RAMP_PS    = calib.FULL_RAMP_PS       # 0 to 100%
EDGE_START_NS   = 0.5
HELD_BEFORE_NS  = 0.01
WINDOW_NS       = 4.0
MAX_STEP_PS     = calib.MAX_STEP_PS
SETTLED         = calib.SETTLED_FRACTION   # share of VDD
LIMIT           = 0.10                     # share of VDD

MEASURES        = ("held", "high", "low", "endx", "endqn")


@dataclass(frozen=True)
class Row:
    index:     str
    stored:    int
    direction: str

    @property
    def label(self):
        return f"X holds {self.stored}, bitlines {'rising' if self.direction == 'rise' else 'falling'}"


@dataclass(frozen=True)
class Wire:
    ohm_per_um: float
    ff_per_um:  float
    width_um:   float
    source:     Path


@dataclass(frozen=True)
class Move:
    mv:    float
    row:   Row
    bit:   int


def rows():
    """Every stored value with every bitline direction, one row of latches each."""
    found = []
    for stored in (0, 1):
        for direction in ("rise", "fall"):
            found.append(Row(f"r{len(found)}", stored, direction))
    return found


# ----------------------------------------------------------------------------------------------
# Word line
# ----------------------------------------------------------------------------------------------

def _lef_number(block, key, path):
    pattern = r"\s+".join(re.escape(word) for word in key.split())
    match = re.search(rf"^\s*{pattern}\s+(\S+)\s*;", block, re.MULTILINE)
    if match is None:
        raise InputError(f"technology LEF {path}: layer {WORD_LAYER} has no {key}")
    try:
        return float(match.group(1))
    except ValueError:
        raise InputError(f"technology LEF {path}: {WORD_LAYER} value {match.group(1)!r} is not a number") from None


def word_wire(path=None):
    """R and C per um of the word-line layer at its least width, from the kit's technology LEF."""
    path = Path(path) if path else pdk_root() / KIT_LEF
    try:
        text = path.read_text()
    except OSError as exc:
        raise InputError(f"technology LEF {path}: {exc.strerror}") from None
    match = re.search(rf"^\s*LAYER\s+{WORD_LAYER}\s*$(.*?)^\s*END\s+{WORD_LAYER}\s*$", text,
                      re.MULTILINE | re.DOTALL)
    if match is None:
        raise InputError(f"technology LEF {path}: no LAYER {WORD_LAYER} block")
    block = match.group(1)

    # LEF units are Ohm per square, pF per um2 and pF per um of edge
    width  = _lef_number(block, "WIDTH", path)
    rpersq = _lef_number(block, "RESISTANCE RPERSQ", path)
    area   = _lef_number(block, "CAPACITANCE CPERSQDIST", path)
    edge   = _lef_number(block, "EDGECAPACITANCE", path)
    for name, value in (("WIDTH", width), ("RPERSQ", rpersq), ("CPERSQDIST", area), ("EDGECAPACITANCE", edge)):
        if not value > 0:
            raise InputError(f"technology LEF {path}: {WORD_LAYER} {name} {value:g} is not above zero")
    return Wire(rpersq / width, (area * width + 2 * edge) * 1e3, width, path)


def driver_widths():
    """nMOS and pMOS width in um of the x1 inverter, as the generator sizes it."""
    report = sizing.size_expression(DRIVER, rstar=DRIVER_RSTAR, table=calib.load(DRIVER_CORNER))
    widths = {device.kind: device.w_um for device in report.stages[0].devices}
    return widths["nmos"], widths["pmos"]


# ----------------------------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------------------------

def _nodes(row, bit, names):
    mapping = {"QN": f"{row.index}_qn{bit}", "D": f"{row.index}_d{bit}", "WL": f"{row.index}_wl{bit}",
               "WLB": f"{row.index}_wlb{bit}", "VDD": "vdd", "VSS": "0"}
    return [mapping[name] for name in names]


def check_ports(names, cell, netlist):
    if sorted(names) != sorted(PORTS):
        raise InputError(f"netlist {netlist}: .subckt {cell} has ports {' '.join(names)}, "
                         f"the bench needs exactly {' '.join(PORTS)}")


def render(cell, corner, vdd, header, names, ideal=False, wire=None, widths=None):
    """The deck of every row. Without ideal, wire and driver widths are needed."""
    stop_ns = EDGE_START_NS + FULL_RAMP_PS / 1000 + WINDOW_NS
    found = [dict(index=row.index, label=row.label, x=f"{row.stored * vdd:g}", qn=f"{(1 - row.stored) * vdd:g}",
                  start="0" if row.direction == "rise" else f"{vdd:g}",
                  end=f"{vdd:g}" if row.direction == "rise" else "0",
                  nodes=[_nodes(row, bit, names) for bit in range(1, BITS + 1)]) for row in rows()]
    options = {}
    if not ideal:
        options = dict(
            pitch_um    = f"{PITCH_UM:g}",
            section_ohm = f"{wire.ohm_per_um * PITCH_UM:.4g}",
            section_ff  = f"{wire.ff_per_um * PITCH_UM:.4g}",
            nmos        = calib.NMOS,
            pmos        = calib.PMOS,
            wn_um       = f"{widths[0]:.2f}",
            wp_um       = f"{widths[1]:.2f}",
            l_um        = f"{calib.L_UM:.2f}",
        )
    return spice.template(BENCH).render(
        cell          = cell,
        corner        = corner,
        header        = header,
        ideal         = ideal,
        bits          = BITS,
        rows          = found,
        storage       = STORAGE.lower(),
        vdd           = f"{vdd:g}",
        ramp_ps       = f"{RAMP_PS:g}",
        full_ramp_ps  = f"{FULL_RAMP_PS:g}",
        edge_start_ns = f"{EDGE_START_NS:g}",
        edge_end_ns   = f"{EDGE_START_NS + FULL_RAMP_PS / 1000:g}",
        held_ns       = f"{EDGE_START_NS - HELD_BEFORE_NS:g}",
        end_ns        = f"{stop_ns - HELD_BEFORE_NS:g}",
        stop_ns       = f"{stop_ns:g}",
        max_step_ps   = f"{MAX_STEP_PS:g}",
        **options,
    )


# ----------------------------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------------------------

def moves(log, vdd):
    """The move of every latch's storage node in mV. A flip, or a node off its rail, raises."""
    found = rows()
    names = [f"{kind}_{row.index}_{bit}" for row in found for bit in range(1, BITS + 1) for kind in MEASURES]
    values = spice.read_measures(log, names)
    result = []
    for row in found:
        for bit in range(1, BITS + 1):
            v = {kind: values[f"{kind}_{row.index}_{bit}"] for kind in MEASURES}
            where = f"{row.label}, bit {bit}"
            x_level, qn_level = row.stored * vdd, (1 - row.stored) * vdd

            # Held before the edge
            if abs(v["held"] - x_level) > SETTLED * vdd:
                raise ToolError(f"{where}: X at {v['held']:g} V before the edge, not holding {x_level:g} V",
                                log=log)

            # Stored value kept
            for node, level, end in (("X", x_level, v["endx"]), ("QN", qn_level, v["endqn"])):
                if abs(end - level) > abs(end - (vdd - level)):
                    raise ToolError(f"{where}: stored value flipped, {node} ends at {end:g} V against "
                                    f"{level:g} V held", log=log)
                if abs(end - level) > SETTLED * vdd:
                    raise ToolError(f"{where}: {node} ends at {end:g} V, not settled at {level:g} V", log=log)

            move = max(v["high"] - v["held"], v["held"] - v["low"])
            if move < 0:
                raise ToolError(f"{where}: X extremes {v['low']:g} to {v['high']:g} V lie on one side of its "
                                f"level {v['held']:g} V", log=log)
            result.append(Move(move * 1e3, row, bit))
    return result


def largest(found):
    """The largest move, the first of equal ones."""
    if not found:
        raise ToolError("no latch measured")
    return max(found, key=lambda move: move.mv)


def word_line_steps(log, vdd):
    """Far-end excursion in mV of WL from 0 V and of WLB from VDD, in the bitlines' direction, per row."""
    found = rows()
    names = [f"{kind}_{row.index}" for row in found for kind in ("wlhigh", "wllow", "wlbhigh", "wlblow")]
    values = spice.read_measures(log, names)
    result = {}
    for row in found:
        extreme = "high" if row.direction == "rise" else "low"
        result[row] = (values[f"wl{extreme}_{row.index}"] * 1e3, (values[f"wlb{extreme}_{row.index}"] - vdd) * 1e3)
    return result


def meets(share):
    return share <= LIMIT


def figures(move, vdd):
    """Lines of `name = value` for the sign-off to read."""
    return [f"wbl_disturb_mv = {move.mv:.4f}", f"wbl_disturb_vdd = {move.mv / 1e3 / vdd:.5f}"]


def measure(cell, netlist, header, corner, vdd, run_dir, ideal=False, lef=None):
    names = worstpath.ports(netlist, cell)
    check_ports(names, cell, netlist)
    wire = widths = None
    if not ideal:
        wire = word_wire(lef)
        widths = driver_widths()
    deck = render(cell, corner, vdd, header, names, ideal, wire, widths)
    log = spice.run(spice.simulator(), Path(run_dir), "wbl_disturb.sp", deck, log_name="wbl_disturb.log")
    spice.check_log(log)
    return log, moves(log, vdd), wire, widths


# ----------------------------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------------------------

def main(argv=None):
    parser = ArgumentParser(prog="python -m zupitch.disturb")
    parser.add_argument("cell")
    parser.add_argument("--netlist", help="default: the sign-off's $SIGNOFF_NETLIST")
    parser.add_argument("--corner", choices=sorted(calib.CORNERS), help="default: $SIGNOFF_CORNER")
    parser.add_argument("--run-dir", help="default: $SIGNOFF_DIR, else a new temporary folder")
    parser.add_argument("--ideal", action="store_true", help="ideal WL and WLB sources in place of the driver")

    try:
        args = parser.parse_args(argv)
        setup = calib.bench_setup(args.netlist, args.corner)
        netlist, header, corner, vdd = setup.netlist, setup.header(), setup.corner, setup.vdd
        run_dir = args.run_dir or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="zupitch-disturb-")
        log, found, wire, widths = measure(args.cell, netlist, header, corner, vdd, run_dir, args.ideal)
        worst = largest(found)
        steps = word_line_steps(log, vdd)
    except (InputError, ToolError) as exc:
        print(f"disturb: {exc}", file=sys.stderr)
        return exc.exit_code

    # Summary for the log
    if wire is not None:
        print(f"{WORD_LAYER} from {wire.source}: {wire.ohm_per_um:.4g} Ohm/um and {wire.ff_per_um:.4g} fF/um "
              f"at {wire.width_um:g} um; driver nMOS {widths[0]:.2f} um, pMOS {widths[1]:.2f} um", file=sys.stderr)
    for row in rows():
        own = largest([move for move in found if move.row == row])
        line = f"{args.cell} {corner} {row.label}: X moves {own.mv:.3f} mV at most (bit {own.bit})"
        if not args.ideal:
            wl, wlb = steps[row]
            line += f", far end WL {wl:+.2f} mV, WLB {wlb:+.2f} mV"
        print(line, file=sys.stderr)
    verdict = "met" if meets(worst.mv / 1e3 / vdd) else "missed"
    print(f"{args.cell} {corner} largest move {worst.mv:.3f} mV, {worst.mv / 1e3 / vdd:.4f} VDD, "
          f"limit {LIMIT:.2f} VDD {verdict}", file=sys.stderr)
    print("\n".join(figures(worst, vdd)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
