# ----------------------------------------------------------------------------------------------
# blockreport.py: routing, time, cells and taps of block runs
# ----------------------------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

from zupitch import files, rst, template
from zupitch.errors import ArgumentParser, InputError, ToolError

ROOT      = Path(__file__).resolve().parents[2]
SCRIPT    = ROOT / "block" / "report.tcl"
GENERATOR = "python -m zupitch.blockreport"
LOGS      = Path("logs") / "ihp-sg13g2" / "zu_glue" / "base"
ROUTE_LOG = "5_2_route.log"
FINAL_ODB = "6_final.odb"
TIME_FILE = "time.txt"
JSON_FILE = "blockreport.json"
TCL_LOG   = "blockreport.log"
END       = "zu_end"
TIMEOUT_S = 600

FAILED = 1

# The kit's tie cells are of class CORE, like the logic
TIE_CELLS = ("sg13g2_tiehi", "sg13g2_tielo")
FILL_TYPE = "CORE_SPACER"
TAP_TYPE  = "CORE_WELLTAP"

_BEGIN      = "[INFO DRT-0194] Start detail routing."
_COMPLETE   = "[INFO DRT-0198] Complete detail routing."
_ITERATION  = re.compile(r"^\[INFO DRT-0195\] Start (\d+)(?:st|nd|rd|th) ([a-z ]+) iteration\.$")
_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
_TOTAL      = re.compile(r"^Total wire length = (\d+(?:\.\d+)?) um\.$")
_LAYER      = re.compile(r"^Total wire length on LAYER (\S+) = (\d+(?:\.\d+)?) um\.$")
_ELAPSED    = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d\d(?:\.\d+)?)\[h:\]min:sec\.")
_TIME       = re.compile(r"^time (\S+): (\d+) s$")


@dataclass
class Wire:
    total:  float
    layers: dict = field(default_factory=dict)


@dataclass
class Iteration:
    index:      int
    kind:       str
    violations: int | None = None


@dataclass
class Route:
    iterations: list
    runs:       int
    wire:       Wire

    @property
    def violations(self):
        return self.iterations[-1].violations


@dataclass
class Times:
    wall:   int
    stages: dict

    @property
    def route(self):
        return self.stages[Path(ROUTE_LOG).stem]

    @property
    def total(self):
        return sum(self.stages.values())


@dataclass
class Database:
    dbu:     int
    die:     float
    core:    float
    masters: dict
    rows:    list
    outside: int

    def count(self, keep):
        return sum(master["count"] for name, master in self.masters.items() if keep(name, master))

    @property
    def instances(self):
        return self.count(lambda name, master: True)

    @property
    def logic(self):
        return self.count(lambda name, master: master["type"] == "CORE" and name not in TIE_CELLS)

    @property
    def fill(self):
        return self.count(lambda name, master: master["type"] == FILL_TYPE)

    @property
    def taps(self):
        return self.count(lambda name, master: master["type"] == TAP_TYPE)

    @property
    def ties(self):
        return self.count(lambda name, master: name in TIE_CELLS)

    @property
    def cell_area(self):
        """Area of every instance but fill, as the flow's design area."""
        return sum(master["area_um2"] for master in self.masters.values() if master["type"] != FILL_TYPE)

    @property
    def utilisation(self):
        return self.cell_area / self.core


@dataclass
class Ends:
    gap:    int | None
    row:    str | None
    filled: int
    open:   list


@dataclass
class Run:
    path:     Path
    route:    Route
    times:    Times
    database: Database
    ends:     Ends
    limit:    float
    failures: list


# ----------------------------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------------------------

def _lines(path, label):
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"{label} {path} missing")
    try:
        return path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise ToolError(f"{label} {path} unreadable: {getattr(exc, 'strerror', None) or exc}") from None


def _close_wire(wire, path):
    """Refuse a wire-length block without layers or whose layers miss its total."""
    if wire is None:
        return
    if not wire.layers:
        raise ToolError(f"route log {path}: total wire length {wire.total:g} um without its layers")

    # Each figure is rounded to 1 um in the log
    summed = sum(wire.layers.values())
    if abs(summed - wire.total) > 0.5 * (len(wire.layers) + 1):
        raise ToolError(f"route log {path}: layers add up to {summed:g} um, the total is {wire.total:g} um")


def read_route(path):
    """Iterations, violation counts and final wire length of a detailed-routing log.

    Antenna repair may run the router again, and each run starts with DRT-0194. The wire length
    is the one that DRT-0198 prints after the last run's last iteration.
    """
    lines = _lines(path, "route log")
    runs, wire, last_wire = [], None, False

    for number, line in enumerate(lines, 1):
        where = f"route log {path} line {number}"
        total, layer = _TOTAL.match(line), _LAYER.match(line)

        # Wire-length blocks
        if layer:
            if not last_wire:
                raise ToolError(f"{where}: layer wire length without a total")
            if layer.group(1) in wire.layers:
                raise ToolError(f"{where}: layer {layer.group(1)} given twice")
            wire.layers[layer.group(1)] = float(layer.group(2))
            continue
        if line.startswith("Total wire length"):
            if not total:
                raise ToolError(f"{where} unparsed: {line.strip()!r}")
            _close_wire(wire, path)
            wire, last_wire = Wire(float(total.group(1))), True
            if runs and runs[-1]["complete"] and runs[-1]["wire"] is None:
                runs[-1]["wire"] = wire
            continue
        if last_wire:
            _close_wire(wire, path)
            last_wire = False

        # Runs and iterations
        if line.strip() == _BEGIN:
            runs.append({"iterations": [], "complete": False, "wire": None})
        elif line.startswith("[INFO DRT-0195]"):
            match = _ITERATION.match(line.strip())
            if not match:
                raise ToolError(f"{where} unparsed: {line.strip()!r}")
            if not runs or runs[-1]["complete"]:
                raise ToolError(f"{where}: iteration outside a detailed_route run")
            iterations = runs[-1]["iterations"]
            if iterations and iterations[-1].violations is None:
                raise ToolError(f"{where}: iteration {iterations[-1].index} without its violation count")
            if int(match.group(1)) != len(iterations):
                raise ToolError(f"{where}: iteration {match.group(1)} after {len(iterations)} iterations")
            iterations.append(Iteration(int(match.group(1)), match.group(2)))
        elif line.startswith("[INFO DRT-0199]"):
            match = _VIOLATIONS.match(line.strip())
            if not match:
                raise ToolError(f"{where} unparsed: {line.strip()!r}")
            iterations = runs[-1]["iterations"] if runs else []
            if not iterations or iterations[-1].violations is not None or runs[-1]["complete"]:
                raise ToolError(f"{where}: violation count outside an iteration")
            iterations[-1].violations = int(match.group(1))
        elif line.strip() == _COMPLETE:
            if not runs or runs[-1]["complete"]:
                raise ToolError(f"{where}: completion outside a detailed_route run")
            runs[-1]["complete"] = True
    _close_wire(wire if last_wire else None, path)

    # Every run whole
    if not runs:
        raise ToolError(f"route log {path}: no detailed routing ({_BEGIN})")
    for run in runs:
        iterations = run["iterations"]
        if not iterations:
            raise ToolError(f"route log {path}: detailed routing without an optimization iteration")
        if iterations[-1].violations is None:
            raise ToolError(f"route log {path}: iteration {iterations[-1].index} without its violation count")
        if not run["complete"]:
            raise ToolError(f"route log {path}: no {_COMPLETE!r}, the log is cut short")
        if run["wire"] is None:
            raise ToolError(f"route log {path}: no wire length after {_COMPLETE!r}")
    return Route([iteration for run in runs for iteration in run["iterations"]], len(runs), runs[-1]["wire"])


def read_elapsed(path):
    """Seconds of the one `Elapsed time:` line of a stage log."""
    found = []
    for number, line in enumerate(_lines(path, "stage log"), 1):
        if not line.startswith("Elapsed time:"):
            continue
        match = _ELAPSED.match(line)
        if not match:
            raise ToolError(f"stage log {path} line {number} unparsed: {line.strip()!r}")
        hours, minutes, seconds = match.groups()
        found.append(int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds))
    if len(found) != 1:
        raise ToolError(f"stage log {path}: {len(found)} Elapsed time lines, not one")
    return found[0]


def read_times(run):
    """Wall time of time.txt and the elapsed time of every stage log of a run."""
    lines = [line for line in _lines(run / TIME_FILE, "time file") if line.strip()]
    match = _TIME.match(lines[0].strip()) if len(lines) == 1 else None
    if not match:
        raise ToolError(f"time file {run / TIME_FILE}: not one line `time NAME: N s`")
    if match.group(1) != run.name:
        raise ToolError(f"time file {run / TIME_FILE}: time of {match.group(1)}, not of {run.name}")

    logs = run / LOGS
    if not logs.is_dir():
        raise ToolError(f"log folder {logs} missing")
    unfinished = sorted(logs.glob("*.tmp.log"))
    if unfinished:
        raise ToolError(f"stage log {unfinished[0]}: the stage did not finish")
    stages = {path.stem: read_elapsed(path) for path in sorted(logs.glob("*.log"))}
    if Path(ROUTE_LOG).stem not in stages:
        raise ToolError(f"stage log {logs / ROUTE_LOG} missing")
    return Times(int(match.group(2)), stages)


# ----------------------------------------------------------------------------------------------
# Database
# ----------------------------------------------------------------------------------------------

def run_report(odb, out_dir, timeout=TIMEOUT_S):
    """Run report.tcl on a database and return the path of its JSON."""
    odb, out_dir = Path(odb), Path(out_dir)
    if not odb.is_file():
        raise ToolError(f"database {odb} missing")
    openroad = shutil.which("openroad")
    if openroad is None:
        raise ToolError("openroad not found on PATH")
    if not SCRIPT.is_file():
        raise ToolError(f"script {SCRIPT} missing")

    report = out_dir / JSON_FILE
    log = out_dir / TCL_LOG
    report.unlink(missing_ok=True)
    env = dict(os.environ, REPORT_ODB=str(odb.resolve()), REPORT_JSON=str(report.resolve()))
    command = [openroad, "-no_init", "-no_splash", "-exit", str(SCRIPT)]
    result = files.run_logged("openroad", command, out_dir, env, log, timeout)
    if result.returncode != 0:
        raise ToolError(f"openroad exited with {result.returncode}: {_last_line(log)}", log=log)
    return report


def _last_line(log):
    lines = Path(log).read_text(errors="replace").splitlines()
    for line in reversed(lines):
        if line.startswith(("report.tcl:", "Error:", "[ERROR")):
            return line.strip()
    return lines[-1].strip() if lines else "empty log"


def _section(data, key, kind, path):
    value = data.get(key) if isinstance(data, dict) else None
    if kind is int:
        good = isinstance(value, int) and not isinstance(value, bool)
    elif kind is float:
        good = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
    else:
        good = isinstance(value, kind)
    if not good:
        raise ToolError(f"database report {path}: no {kind.__name__} section {key!r}")
    return value


def _cell(data, path):
    if data is not None:
        _section(data, "master", str, path)
        for key in ("x_min", "x_max"):
            _section(data, key, int, path)


def read_database(path):
    """The JSON of report.tcl. A missing section or one of the wrong kind raises ToolError."""
    lines = _lines(path, "database report")
    try:
        data = json.loads("\n".join(lines))
    except json.JSONDecodeError as exc:
        raise ToolError(f"database report {path}: not JSON ({exc})") from None

    if _section(data, "end_master", str, path) != END:
        raise ToolError(f"database report {path}: row ends of {data['end_master']}, not of {END}")
    dbu = _section(data, "dbu_per_micron", int, path)
    if dbu <= 0:
        raise ToolError(f"database report {path}: {dbu} DBU per micron")
    die = _section(_section(data, "die", dict, path), "area_um2", float, path)
    core = _section(_section(data, "core", dict, path), "area_um2", float, path)
    if core <= 0 or die < core:
        raise ToolError(f"database report {path}: core area {core:g} um2 in a die of {die:g} um2")

    masters = _section(data, "masters", dict, path)
    if not masters:
        raise ToolError(f"database report {path}: no master")
    for master in masters.values():
        _section(master, "type", str, path)
        for key in ("width", "height", "count"):
            _section(master, key, int, path)
        _section(master, "area_um2", float, path)
    instances = _section(data, "instances", int, path)
    if instances != sum(master["count"] for master in masters.values()):
        raise ToolError(f"database report {path}: {instances} instances, the masters count "
                        f"{sum(master['count'] for master in masters.values())}")

    rows = _section(data, "rows", list, path)
    if not rows:
        raise ToolError(f"database report {path}: no row")
    for row in rows:
        _section(row, "name", str, path)
        for key in ("x_min", "x_max", "cells"):
            _section(row, key, int, path)
        ends = _section(row, "ends", list, path)
        if not all(isinstance(end, int) and not isinstance(end, bool) for end in ends):
            raise ToolError(f"database report {path}: row {row['name']} has an end that is not a position")
        if "first" not in row or "last" not in row:
            raise ToolError(f"database report {path}: row {row['name']} without its first and last cell")
        _cell(row["first"], path)
        _cell(row["last"], path)
    if END not in masters and any(row["ends"] for row in rows):
        raise ToolError(f"database report {path}: rows hold {END} but the masters do not")
    outside = _section(data, "outside_rows", int, path)
    return Database(dbu, die, core, masters, rows, outside)


# ----------------------------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------------------------

def row_ends(database, end=END):
    """The largest gap between neighbouring end cells in any row, the first row on a tie, and
    every end of a row with cells that holds another cell."""
    width = database.masters.get(end, {}).get("width", 0)
    gap, where, filled, open_ends = None, None, 0, []
    for row in database.rows:
        ends = sorted(row["ends"])
        for left, right in zip(ends, ends[1:]):
            if gap is None or right - (left + width) > gap:
                gap, where = right - (left + width), row["name"]

        # Both ends of a row with cells
        if not row["cells"]:
            continue
        filled += 1
        for side, verb in (("first", "starts"), ("last", "ends")):
            master = (row[side] or {}).get("master")
            if master != end:
                open_ends.append((row["name"], verb, master or "no cell"))
    return Ends(gap, where, filled, open_ends)


def spacing():
    """The tap spacing in um for the sites of zu_end."""
    try:
        return template.end_spacing(END)
    except InputError as exc:
        raise ToolError(f"tap spacing: {exc}") from None


def failures_of(route, database, ends, limit):
    failures = []
    if route.violations != 0:
        failures.append(f"{route.violations} violations after the last iteration")
    if database.outside:
        failures.append(f"{database.outside} cells outside every row")
    if ends.gap is None:
        failures.append(f"no row holds two {END}, so no gap is measured")
    elif ends.gap > round(limit * database.dbu):
        failures.append(f"gap of {ends.gap / database.dbu:.2f} um between {END} cells in row {ends.row}, "
                        f"over the tap spacing of {limit:.2f} um")
    failures += [f"row {row} {verb} with {master}, not {END}" for row, verb, master in ends.open]
    return failures


def read_run(path, limit, timeout=TIMEOUT_S):
    path = Path(path)
    if not path.is_dir():
        raise ToolError(f"run folder {path} missing")
    route = read_route(path / LOGS / ROUTE_LOG)
    times = read_times(path)
    database = read_database(run_report(path / FINAL_ODB, path, timeout))
    ends = row_ends(database)
    return Run(path, route, times, database, ends, limit, failures_of(route, database, ends, limit))


# ----------------------------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------------------------

def _um(value):
    return f"{value:.0f}" if value == int(value) else f"{value:.1f}"


def _open_rows(ends):
    return {row for row, _, _ in ends.open}


def text_block(run):
    route, times, database, ends = run.route, run.times, run.database, run.ends
    layers = ", ".join(f"{name} {_um(value)}" for name, value in route.wire.layers.items() if value)
    repeats = f" in {route.runs} runs" if route.runs > 1 else ""
    gap = "no gap" if ends.gap is None else f"{ends.gap / database.dbu:.2f} um in {ends.row}"
    lines = [
        f"{run.path}",
        f"  routing  {len(route.iterations)} iterations{repeats}, {route.violations} violations at the end, "
        f"wire {_um(route.wire.total)} um ({layers})",
        f"  time     flow {times.wall} s, stages {times.total:.1f} s, detailed routing {times.route:.1f} s",
        f"  cells    {database.instances} instances, {database.logic} logic cells, {database.fill} fill, "
        f"{database.taps} tap, {database.ties} tie",
        f"  area     cells {database.cell_area:.1f} um2 in a core of {database.core:.1f} um2, "
        f"utilisation {100 * database.utilisation:.1f} %, die {database.die:.1f} um2",
        f"  taps     largest {END} gap {gap}, limit {run.limit:.2f} um, "
        f"{ends.filled - len(_open_rows(ends))} of {ends.filled} rows with cells end in {END}",
    ]
    return "\n".join(lines)


def _section_text(sentence, title, head, body):
    return [sentence, ""] + rst.list_table(title, head, body) + [""]


def rst_report(runs):
    names = [str(run.path) for run in runs]
    lines = [f".. generated by {GENERATOR} from {', '.join(names)}", ""]

    lines += _section_text(
        "The detailed router ran the iterations below, and the violations are those of the last one.",
        "Detailed routing", ("Run", "Iterations", "Violations", "Wire length um"),
        [(str(run.path), str(len(run.route.iterations)), str(run.route.violations), _um(run.route.wire.total))
         for run in runs])

    depth = max(len(run.route.iterations) for run in runs)
    lines += _section_text(
        "The violations left after each iteration of the detailed router are given for each run.",
        "Violations per iteration", ("Iteration", *names),
        [(str(index), *(str(run.route.iterations[index].violations)
                        if index < len(run.route.iterations) else "" for run in runs))
         for index in range(depth)])

    layers = list(dict.fromkeys(layer for run in runs for layer in run.route.wire.layers))
    lines += _section_text(
        "The wire length of each layer is given in um after the last iteration.",
        "Wire length per layer", ("Layer", *names),
        [(layer, *(_um(run.route.wire.layers[layer]) if layer in run.route.wire.layers else ""
                   for run in runs)) for layer in layers])

    lines += _section_text(
        "The flow time is the wall time of the make target, and the stage time is the sum of the "
        "elapsed times of the stage logs.",
        "Run times", ("Run", "Flow s", "Stages s", "Detailed routing s"),
        [(str(run.path), str(run.times.wall), f"{run.times.total:.1f}", f"{run.times.route:.1f}")
         for run in runs])

    stages = list(dict.fromkeys(stage for run in runs for stage in run.times.stages))
    lines += _section_text(
        "The elapsed time of every stage log is given in seconds.",
        "Stage times", ("Stage", *names),
        [(stage, *(f"{run.times.stages[stage]:.2f}" if stage in run.times.stages else "" for run in runs))
         for stage in stages])

    lines += _section_text(
        "Logic cells are the instances of class CORE other than the tie cells. Fill, tap and tie cells "
        "are counted apart. The cell area is that of every instance but fill, as in the flow's design area.",
        "Cells and area", ("Run", "Instances", "Logic", "Fill", "Tap", "Tie", "Cell area um2",
                           "Core area um2", "Utilisation %", "Die area um2"),
        [(str(run.path), str(run.database.instances), str(run.database.logic), str(run.database.fill),
          str(run.database.taps), str(run.database.ties), f"{run.database.cell_area:.1f}",
          f"{run.database.core:.1f}", f"{100 * run.database.utilisation:.1f}", f"{run.database.die:.1f}")
         for run in runs])

    lines += _section_text(
        f"The gap runs from the right edge of one {END} to the left edge of the next in the same row, "
        f"and the limit is the tap spacing.",
        f"Rows and {END}", ("Run", "Largest gap um", "Row", "Limit um", "Rows with cells", f"Ending in {END}"),
        [(str(run.path), "" if run.ends.gap is None else f"{run.ends.gap / run.database.dbu:.2f}",
          run.ends.row or "", f"{run.limit:.2f}", str(run.ends.filled),
          str(run.ends.filled - len(_open_rows(run.ends))))
         for run in runs])

    masters = sorted({name for run in runs for name in run.database.masters})
    head = ["Master", "Type"]
    for name in names:
        head += [f"{name} count", f"{name} um2"]
    body = []
    for master in masters:
        kind = next(run.database.masters[master]["type"] for run in runs if master in run.database.masters)
        line = [master, kind]
        for run in runs:
            entry = run.database.masters.get(master)
            line += [str(entry["count"]), f"{entry['area_um2']:.1f}"] if entry else ["", ""]
        body.append(line)
    lines += _section_text("The count and area of every master are given for each run.",
                           "Cells of each master", head, body)
    return "\n".join(lines).rstrip() + "\n"


# ----------------------------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------------------------

def main(argv=None):
    parser = ArgumentParser(prog=GENERATOR)
    parser.add_argument("runs", nargs="+", metavar="RUN", help="run folder of make block, such as build/block")
    parser.add_argument("--rst", required=True, metavar="FILE", help="reStructuredText tables")
    try:
        args = parser.parse_args(argv)
        if len(set(map(os.path.realpath, args.runs))) != len(args.runs):
            raise InputError("a RUN given twice")
        rst_folder = Path(args.rst).parent
        if not rst_folder.is_dir():
            raise InputError(f"--rst {args.rst}: no folder {rst_folder}")
    except InputError as exc:
        print(f"blockreport: {exc}", file=sys.stderr)
        return exc.exit_code

    runs, status = [], 0
    try:
        limit = spacing()
    except ToolError as exc:
        print(f"blockreport: {exc}", file=sys.stderr)
        return FAILED
    for path in args.runs:
        try:
            run = read_run(path, limit)
        except ToolError as exc:
            print(f"blockreport: {path}: {exc}", file=sys.stderr)
            status = FAILED
            continue
        runs.append(run)
        print(text_block(run))
        for failure in run.failures:
            print(f"blockreport: {path}: {failure}", file=sys.stderr)
            status = FAILED

    if len(runs) == len(args.runs):
        try:
            rst.write(args.rst, rst_report(runs))
        except InputError as exc:
            print(f"blockreport: {exc}", file=sys.stderr)
            return exc.exit_code
    return status


if __name__ == "__main__":
    sys.exit(main())
