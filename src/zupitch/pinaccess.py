# ----------------------------------------------------------------------------------------------
# pinaccess.py: router pin access of cells at every track phase
# ----------------------------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from zupitch import files
from zupitch.errors import InputError, ToolError

ROOT         = Path(__file__).resolve().parents[2]
SCRIPT       = ROOT / "block" / "pin_access" / "pin_access.tcl"
PLATFORM     = Path("platforms") / "ihp-sg13g2"
TECH_LEF     = Path("lef") / "sg13g2_tech.lef"
KIT_LEF      = Path("lef") / "sg13g2_stdcell.lef"
TRACKS       = "make_tracks.tcl"
CONFIG       = "config.mk"
SITE         = "CoreSite"
SITE_LAYER   = "Metal2"                              # vertical tracks across the sites
ROW_LAYER    = "Metal1"                              # horizontal tracks across the rows
NEIGHBOURS   = ("sg13g2_inv_1", "sg13g2_a22oi_1")    # left and right of a cell in a kit group
GAP_SITES    = 2
DBU          = 1000
THREADS      = 2
ROUNDS       = 16
TIMEOUT_S    = 1800
SHOWN        = 5                                     # log problems printed

# Every failure leaves with 1, bad input too. The check has one failing code.
FAILED = 1

ODB_ORIENT = {"N": "R0", "FS": "MX", "FN": "MY", "S": "R180"}
SUPPLY     = {"POWER": "VDD", "GROUND": "VSS"}

# Warnings of the kit's own files, the same in every run
KNOWN_WARNINGS = {
    "DRT-0349": "LEF58_ENCLOSURE with no CUTCLASS is not supported",
}

_MESSAGE   = re.compile(r"^\[(INFO|WARNING|ERROR|CRITICAL) ([A-Z]+-\d+)\]\s*(.*)$")
_NO_ACCESS = re.compile(r"^No access point for (\S+) \(\S+\)\.$")
_TRACK     = re.compile(r"^\s*make_tracks\s+(\S+)\s+-x_offset\s+(\S+)\s+-x_pitch\s+(\S+)"
                        r"\s+-y_offset\s+(\S+)\s+-y_pitch\s+(\S+)\s*$")
_LAYER     = re.compile(r"^\s*export\s+(MIN|MAX)_ROUTING_LAYER\s*\??=\s*(\S+)\s*$")


@dataclass(frozen=True)
class Macro:
    name:       str
    cell_class: str
    width:      int
    height:     int
    symmetry:   frozenset
    site:       str
    pins:       dict

    @property
    def signals(self):
        return [pin for pin, use in self.pins.items() if use not in SUPPLY]


@dataclass(frozen=True)
class Platform:
    root:      Path
    site:      tuple
    tracks:    dict
    layers:    str
    kit:       dict


@dataclass(frozen=True)
class Instance:
    name:      str
    master:    str
    orient:    str
    x:         int
    y:         int
    row:       int
    phase:     int
    row_phase: int
    context:   str


@dataclass
class Placement:
    instances:  list
    rows:       list
    die:        tuple
    site_width: int
    phases:     int
    row_phases: int
    masters:    dict


@dataclass(frozen=True)
class Pin:
    instance: str
    master:   str
    orient:   str
    pin:      str
    points:   int
    chosen:   int


@dataclass
class Report:
    missing:   list
    runs:      int
    clean:     bool
    pins:      list
    supplies:  list
    instances: int


# ----------------------------------------------------------------------------------------------
# LEF and platform readers
# ----------------------------------------------------------------------------------------------

def _dbu(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"LEF {path} line {number}: {text!r} is not a number") from None
    return round(value * DBU)


def read_lef(path):
    """Macros and sites of a LEF file: macros by name, sites as (width, height) in DBU."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise InputError(f"LEF {path}: {getattr(exc, 'strerror', None) or exc}") from None

    macros, sites = {}, {}
    macro = site = pin = None
    for number, line in enumerate(lines, 1):
        words = line.split("#")[0].replace(";", " ; ").split()
        if not words:
            continue

        # Top level
        if macro is None and site is None:
            if words[0] == "MACRO" and len(words) == 2:
                macro = dict(name=words[1], cell_class=None, size=None, symmetry=frozenset(), site=None,
                             pins={})
            elif words[0] == "SITE" and len(words) == 2:
                site, site_size = words[1], None
            continue

        # Site block
        if site is not None:
            if words[0] == "SIZE" and len(words) >= 4 and words[2] == "BY":
                site_size = (_dbu(words[1], path, number), _dbu(words[3], path, number))
            elif words == ["END", site]:
                if site_size is None:
                    raise InputError(f"LEF {path}: SITE {site} has no SIZE")
                sites[site] = site_size
                site = None
            continue

        # Pin block
        if pin is not None:
            if words[0] == "USE" and len(words) >= 2:
                use = words[1]
            elif words == ["END", pin]:
                macro["pins"][pin] = use
                pin = None
            continue

        # Macro block
        statement = [word for word in words[1:] if word != ";"]
        if words[0] == "PIN" and len(words) == 2:
            pin, use = words[1], "SIGNAL"
        elif words[0] == "CLASS":
            macro["cell_class"] = " ".join(statement)
        elif words[0] == "SIZE" and len(statement) == 3 and statement[1] == "BY":
            macro["size"] = (_dbu(statement[0], path, number), _dbu(statement[2], path, number))
        elif words[0] == "SYMMETRY":
            macro["symmetry"] = frozenset(statement)
        elif words[0] == "SITE" and statement:
            macro["site"] = statement[0]
        elif words == ["END", macro["name"]]:
            if macro["size"] is None:
                raise InputError(f"LEF {path}: MACRO {macro['name']} has no SIZE")
            if macro["name"] in macros:
                raise InputError(f"LEF {path}: MACRO {macro['name']} given twice")
            macros[macro["name"]] = Macro(macro["name"], macro["cell_class"] or "", macro["size"][0],
                                          macro["size"][1], macro["symmetry"], macro["site"] or "",
                                          macro["pins"])
            macro = None

    if macro is not None:
        raise InputError(f"LEF {path}: MACRO {macro['name']} has no END")
    if site is not None:
        raise InputError(f"LEF {path}: SITE {site} has no END")
    return macros, sites


def read_tracks(path):
    """Track offsets and pitches of make_tracks.tcl in DBU, by layer."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise InputError(f"tracks {path}: {exc.strerror}") from None
    tracks = {}
    for line in text.splitlines():
        match = _TRACK.match(line)
        if match:
            layer, *values = match.groups()
            try:
                tracks[layer] = tuple(round(float(value) * DBU) for value in values)
            except ValueError:
                raise InputError(f"tracks {path}: unreadable line {line.strip()!r}") from None
    for layer in (SITE_LAYER, ROW_LAYER):
        if layer not in tracks or min(tracks[layer][1], tracks[layer][3]) <= 0:
            raise InputError(f"tracks {path}: no {layer} tracks")
    return tracks


def read_layers(path):
    """Signal routing layers of the platform's config.mk, as `bottom-top`."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise InputError(f"platform config {path}: {exc.strerror}") from None
    found = dict(match.groups() for match in map(_LAYER.match, text.splitlines()) if match)
    if set(found) != {"MIN", "MAX"}:
        raise InputError(f"platform config {path}: no MIN_ROUTING_LAYER and MAX_ROUTING_LAYER")
    return f"{found['MIN']}-{found['MAX']}"


def platform(flow_home):
    """The ORFS platform's files, tracks, routing layers and kit cells."""
    if not flow_home:
        raise InputError("no ORFS flow: set FLOW_HOME or give --flow-home")
    root = Path(flow_home) / PLATFORM
    for path in (root / TECH_LEF, root / KIT_LEF, root / TRACKS, root / CONFIG):
        if not path.is_file():
            raise InputError(f"platform {root}: no {path.relative_to(root)}")
    kit, sites = read_lef(root / KIT_LEF)
    if SITE not in sites:
        raise InputError(f"LEF {root / KIT_LEF}: no SITE {SITE}")
    missing = [name for name in NEIGHBOURS if name not in kit]
    if missing:
        raise InputError(f"LEF {root / KIT_LEF}: no MACRO {missing[0]}")
    return Platform(root, sites[SITE], read_tracks(root / TRACKS), read_layers(root / CONFIG), kit)


def cell_lefs(paths, kit):
    """LEF files of the cells and their macros. A folder holds NAME/NAME.lef."""
    lefs, macros = [], {}
    for path in map(Path, paths):
        lef = path / f"{path.name}.lef" if path.is_dir() else path
        if not lef.is_file():
            raise InputError(f"cell {path}: no LEF {lef}")
        found, _ = read_lef(lef)
        if not found:
            raise InputError(f"LEF {lef}: no MACRO")
        for name in found:
            if name in kit:
                raise InputError(f"LEF {lef}: MACRO {name} is also a kit cell")
            if name in macros:
                raise InputError(f"LEF {lef}: MACRO {name} given by another LEF too")
        lefs.append(lef.resolve())
        macros.update(found)
    return lefs, macros


# ----------------------------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------------------------

def orientations(macro, row_orient):
    """Orientations of a macro in a row of N or FS, as its SYMMETRY allows."""
    if row_orient == "N":
        return ["N", "FN"] if "Y" in macro.symmetry else ["N"]
    if "X" not in macro.symmetry:
        return []
    return ["FS", "S"] if "Y" in macro.symmetry else ["FS"]


def place(cells, kit, site, tracks, every_row_phase=False):
    """Every cell at every site phase, in every orientation, alone and between kit cells.

    A site phase is the site index modulo the sites in one period of the site and track pitches,
    a row phase likewise for the row height and the row tracks. One row of each flip is placed, or
    one for each row phase. Rows stand apart by whole pitches of the row tracks, so that each row
    meets its tracks as the next row of an abutted stack would.
    """
    site_width, row_height = site
    for macro in cells.values():
        if macro.site != SITE:
            raise InputError(f"MACRO {macro.name}: SITE {macro.site or 'missing'}, not {SITE}")
        if macro.height != row_height or macro.width % site_width:
            raise InputError(f"MACRO {macro.name}: not a whole number of {SITE} sites "
                             f"({macro.width / DBU:g} by {macro.height / DBU:g} um)")
        if not macro.cell_class.startswith("CORE"):
            raise InputError(f"MACRO {macro.name}: CLASS {macro.cell_class or 'missing'}, not CORE")

    track_pitch = tracks[SITE_LAYER][1]
    row_pitch = tracks[ROW_LAYER][3]
    phases = math.lcm(site_width, track_pitch) // site_width
    row_phases = math.lcm(row_height, row_pitch) // row_height
    rows_per_flip = row_phases if every_row_phase else 1
    row_step = row_height + math.ceil(row_height / row_pitch) * row_pitch
    left, right = (kit[name] for name in NEIGHBOURS)
    masters = dict(cells, **{name: kit[name] for name in NEIGHBOURS})

    instances, rows, width = [], [], 0

    def put(macro, site_index, orient, name, context, row):
        instances.append(Instance(name, macro.name, orient, site_index * site_width, row * row_step, row,
                                  site_index % phases, row % row_phases, context))
        return site_index + macro.width // site_width

    def start(after, phase):
        return after + (phase - after) % phases

    for row in range(2 * rows_per_flip):
        row_orient = "N" if row < rows_per_flip else "FS"
        cursor = 0
        for macro in cells.values():
            for phase in range(phases):
                for orient in orientations(macro, row_orient):
                    name = f"{macro.name}_r{row}_p{phase}_{orient}"
                    cursor = put(macro, start(cursor + GAP_SITES, phase), orient, f"{name}_alone", "alone", row)

                    left_sites = left.width // site_width
                    index = start(cursor + GAP_SITES + left_sites, phase) - left_sites
                    index = put(left, index, row_orient, f"{name}_kit_left", "kit", row)
                    index = put(macro, index, orient, f"{name}_kit", "kit", row)
                    cursor = put(right, index, row_orient, f"{name}_kit_right", "kit", row)

        rows.append((f"row_{row}", row * row_step, row_orient, cursor + GAP_SITES))
        width = max(width, cursor + GAP_SITES)

    die = (width * site_width, 2 * rows_per_flip * row_step)
    return Placement(instances, rows, die, site_width, phases, rows_per_flip, masters)


def nets(placement):
    """Signal nets of two pins each, paired across the placement, and the two supply nets."""
    terms = [(instance.name, pin) for instance in placement.instances
             for pin in placement.masters[instance.master].signals]
    half = (len(terms) + 1) // 2
    signal = [[terms[index]] + ([terms[index + half]] if index + half < len(terms) else [])
              for index in range(half)]
    if len(signal) > 1 and len(signal[-1]) == 1:
        signal[0] += signal.pop()

    supply = {net: [] for net in SUPPLY.values()}
    for instance in placement.instances:
        for pin, use in placement.masters[instance.master].pins.items():
            if use in SUPPLY:
                supply[SUPPLY[use]].append((instance.name, pin))
    return signal, supply


def write_def(placement, path):
    signal, supply = nets(placement)
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN pin_access ;",
             f"UNITS DISTANCE MICRONS {DBU} ;",
             f"DIEAREA ( 0 0 ) ( {placement.die[0]} {placement.die[1]} ) ;"]
    for name, y, orient, sites in placement.rows:
        lines.append(f"ROW {name} {SITE} 0 {y} {orient} DO {sites} BY 1 STEP {placement.site_width} 0 ;")

    lines.append(f"COMPONENTS {len(placement.instances)} ;")
    for instance in placement.instances:
        lines.append(f"- {instance.name} {instance.master} "
                     f"+ PLACED ( {instance.x} {instance.y} ) {instance.orient} ;")
    lines.append("END COMPONENTS")

    lines.append(f"SPECIALNETS {len(supply)} ;")
    for net, terms in supply.items():
        use = "POWER" if net == "VDD" else "GROUND"
        lines.append(f"- {net} " + " ".join(f"( {name} {pin} )" for name, pin in terms) + f" + USE {use} ;")
    lines.append("END SPECIALNETS")

    lines.append(f"NETS {len(signal)} ;")
    for index, terms in enumerate(signal):
        lines.append(f"- net_{index} " + " ".join(f"( {name} {pin} )" for name, pin in terms) + " ;")
    lines += ["END NETS", "END DESIGN", ""]
    Path(path).write_text("\n".join(lines))


# ----------------------------------------------------------------------------------------------
# OpenROAD run
# ----------------------------------------------------------------------------------------------

def run(platform_files, lefs, def_path, out_dir, threads=THREADS, timeout=TIMEOUT_S, rounds=ROUNDS):
    """Run pin_access.tcl on the placement and return its log and report."""
    openroad = shutil.which("openroad")
    if openroad is None:
        raise ToolError("openroad not found on PATH")
    if not SCRIPT.is_file():
        raise ToolError(f"script {SCRIPT} missing")

    log = out_dir / "pin_access.log"
    report = out_dir / "pin_access.rpt"
    report.unlink(missing_ok=True)
    env = dict(os.environ,
               PA_PLATFORM = str(platform_files.root),
               PA_LEFS     = " ".join(f"{{{lef}}}" for lef in lefs),
               PA_DEF      = str(Path(def_path).resolve()),
               PA_REPORT   = str(report.resolve()),
               PA_LAYERS   = platform_files.layers,
               PA_ROUNDS   = str(rounds))
    command = [openroad, "-no_init", "-no_splash", "-exit", "-threads", str(threads), str(SCRIPT)]
    result = files.run_logged("openroad", command, out_dir, env, log, timeout)
    if result.returncode != 0:
        raise ToolError(f"openroad exited with {result.returncode}: {_last_error(log)}", log=log)
    return log, report


def _last_error(log):
    lines = log.read_text(errors="replace").splitlines()
    for line in reversed(lines):
        if line.startswith(("pin_access.tcl:", "Error:", "[ERROR", "[CRITICAL")):
            return line.strip()
    return lines[-1].strip() if lines else "empty log"


# ----------------------------------------------------------------------------------------------
# Log and report
# ----------------------------------------------------------------------------------------------

def log_problems(log, missing=()):
    """Error and warning lines of the log, less the known warnings of the kit's own files.

    DRT-0073 lines of pins that the report gives as missing are left out as well.
    """
    try:
        lines = Path(log).read_text(errors="replace").splitlines()
    except OSError as exc:
        raise ToolError(f"openroad log unreadable: {exc.strerror}", log=log) from None
    named = {f"{instance}/{pin}" for _, instance, pin in missing}
    problems, finished = [], False
    for line in lines:
        if line.startswith(("Error:", "Warning:")):
            problems.append(line.strip())
            continue
        match = _MESSAGE.match(line)
        if match is None:
            continue
        level, code, text = match.groups()
        if code == "DRT-0166":
            finished = True
        if level == "INFO" or (level == "WARNING" and KNOWN_WARNINGS.get(code, "\0") in text):
            continue
        pin = _NO_ACCESS.match(text)
        if code == "DRT-0073" and pin and pin.group(1) in named:
            continue
        problems.append(line.strip())
    if not finished:
        problems.append("no [INFO DRT-0166] Complete pin access")
    return problems


_REPORT = {
    "comment": re.compile(r"^#"),
    "missing": re.compile(r"^missing (\d+) (\S+) (\S+)$"),
    "runs":    re.compile(r"^runs (\d+) clean ([01])$"),
    "pin":     re.compile(r"^pin (\S+) (\S+) (R0|R90|R180|R270|MX|MY|MXR90|MYR90) (\S+) (\d+) (\d+)$"),
    "supply":  re.compile(r"^supply (\S+) (\S+) (\S+) (\S+)$"),
    "end":     re.compile(r"^end instances (\d+) pins (\d+)$"),
}


def read_report(path):
    """The report of pin_access.tcl. A missing, cut or unparsed report raises ToolError."""
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"report {path} missing")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise ToolError(f"report {path} unreadable: {getattr(exc, 'strerror', None) or exc}") from None

    report = Report([], None, None, [], [], None)
    for number, line in enumerate(lines, 1):
        if report.instances is not None:
            raise ToolError(f"report {path} line {number}: text after the end line")
        kind, match = next(((kind, pattern.match(line)) for kind, pattern in _REPORT.items()
                            if pattern.match(line)), (None, None))
        if kind is None:
            raise ToolError(f"report {path} line {number} unparsed: {line.strip()!r}")
        if kind == "missing":
            report.missing.append((int(match.group(1)), match.group(2), match.group(3)))
        elif kind == "runs":
            report.runs, report.clean = int(match.group(1)), match.group(2) == "1"
        elif kind == "pin":
            name, master, orient, pin, points, chosen = match.groups()
            report.pins.append(Pin(name, master, orient, pin, int(points), int(chosen)))
        elif kind == "supply":
            report.supplies.append(match.groups())
        elif kind == "end":
            report.instances = int(match.group(1))
            if int(match.group(2)) != len(report.pins):
                raise ToolError(f"report {path}: {len(report.pins)} pin lines, the end line says "
                                f"{match.group(2)}")
    if report.instances is None:
        raise ToolError(f"report {path}: no end line")
    if report.runs is None:
        raise ToolError(f"report {path}: no runs line")
    return report


# ----------------------------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------------------------

def least(pins):
    """The pin with the fewest access points, the first in report order on a tie."""
    if not pins:
        raise ToolError("no pin to rank")
    return min(pins, key=lambda pin: pin.points)


def where(instances, placed):
    """Orientations and site phases of some of the placed instances, as `N p1 p4, FS p1`."""
    if {(instance.orient, instance.phase) for instance in instances} == {
            (instance.orient, instance.phase) for instance in placed}:
        return "everywhere"
    by_orient = {}
    for instance in sorted(instances, key=lambda instance: instance.phase):
        phases = by_orient.setdefault(instance.orient, [])
        if f"p{instance.phase}" not in phases:
            phases.append(f"p{instance.phase}")
    text = ", ".join(f"{orient} {' '.join(by_orient[orient])}" for orient in ODB_ORIENT if orient in by_orient)
    if all(instance.context == "kit" for instance in instances):
        text += " (beside kit cells only)"
    return text


def consistent(placement, report):
    """Refuse a report that does not cover the placement pin for pin."""
    placed = {instance.name: instance for instance in placement.instances}
    if report.instances != len(placed):
        raise ToolError(f"report has {report.instances} instances, the placement {len(placed)}")
    seen = set()
    for pin in report.pins:
        instance = placed.get(pin.instance)
        if instance is None or instance.master != pin.master or ODB_ORIENT[instance.orient] != pin.orient:
            raise ToolError(f"report pin {pin.instance}/{pin.pin}: not as placed")
        if (pin.instance, pin.pin) in seen:
            raise ToolError(f"report pin {pin.instance}/{pin.pin} given twice")
        seen.add((pin.instance, pin.pin))
    supplies = {(name, pin) for name, _, pin, _ in report.supplies}
    for instance in placement.instances:
        for name, use in placement.masters[instance.master].pins.items():
            if (instance.name, name) not in (supplies if use in SUPPLY else seen):
                raise ToolError(f"report has no line for pin {instance.name}/{name}")
    return placed


def check(placement, report):
    """One line per master and the list of failures."""
    placed = consistent(placement, report)
    lines, failures = [], []
    if not report.clean:
        failures.append(f"pin_access still stopped after {report.runs} runs, the round limit")

    for master in placement.masters.values():
        own = [instance for instance in placement.instances if instance.master == master.name]
        if not own:
            continue
        pins = [pin for pin in report.pins if pin.master == master.name]
        label = f"{master.name:<16} {len(own):5d} instances"
        if not master.signals:
            lines.append(f"{label}, power pins only")
            continue

        blocked = [pin for pin in pins if pin.points == 0 or pin.chosen == 0]
        if blocked:
            names = sorted({pin.pin for pin in blocked})
            parts = [f"{name} {where([placed[pin.instance] for pin in blocked if pin.pin == name], own)}"
                     for name in names]
            lines.append(f"{label}, no access for {'; '.join(parts)}")
            failures.append(f"{master.name}: {len(blocked)} of {len(pins)} instance pins without access")
            continue

        fewest = least(pins)
        spot = placed[fewest.instance]
        lines.append(f"{label}, least {fewest.points} access points ({fewest.pin} {spot.orient} "
                     f"p{spot.phase}, row phase {spot.row_phase})")
    return lines, failures


# ----------------------------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zupitch.pinaccess")
    parser.add_argument("cells", nargs="+", metavar="CELLDIR", help="folder NAME holding NAME.lef, or a LEF")
    parser.add_argument("--out", required=True, help="folder for the placement, log and report")
    parser.add_argument("--flow-home", default=os.environ.get("FLOW_HOME"), help="default: $FLOW_HOME")
    parser.add_argument("--every-row-phase", action="store_true",
                        help="one row of each flip for each phase of the row tracks")
    parser.add_argument("--threads", type=int, default=THREADS)
    parser.add_argument("--rounds", type=int, default=ROUNDS, help="failing pin_access runs at most")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="seconds")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        out_dir = files.output_folder(args.out)
        platform_files = platform(args.flow_home)
        lefs, cells = cell_lefs(args.cells, platform_files.kit)
        placement = place(cells, platform_files.kit, platform_files.site, platform_files.tracks,
                          args.every_row_phase)
        def_path = out_dir / "pin_access.def"
        write_def(placement, def_path)

        log, report_path = run(platform_files, lefs, def_path, out_dir, args.threads, args.timeout, args.rounds)
        report = read_report(report_path)
        lines, failures = check(placement, report)
        problems = log_problems(log, report.missing)
    except (InputError, ToolError) as exc:
        print(f"pinaccess: {exc}", file=sys.stderr)
        return FAILED

    print("\n".join(lines))
    if problems:
        shown = problems[:SHOWN]
        more = f" and {len(problems) - len(shown)} more" if len(problems) > len(shown) else ""
        failures.append(f"log {log}: {' | '.join(shown)}{more}")
    if failures:
        for failure in failures:
            print(f"pinaccess: {failure}", file=sys.stderr)
        return FAILED
    rows = f"{placement.row_phases} row-track phase{'s' if placement.row_phases > 1 else ''}"
    print(f"every pin reached at {placement.phases} site phases in every orientation and at {rows}, "
          f"{report.runs} pin_access runs in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
