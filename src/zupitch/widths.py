# ----------------------------------------------------------------------------------------------
# widths.py: swept gate widths against the kit's cells
# ----------------------------------------------------------------------------------------------

import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from zupitch import rst, template
from zupitch.errors import ArgumentParser, InputError
from zupitch.units import parse_value

KIT_LEF   = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_SITE  = "CoreSite"
GENERATOR = "python -m zupitch.widths"
GATES     = ("inv", "nand2", "nor2", "aoi21", "aoi22", "oai21", "oai22")

FAILED = 1

# Half the 1 nm LEF grid, for float quotients such as 1.44 / 0.48
GRID_TOLERANCE_UM = 0.0005
PIN_TOLERANCE_UM2 = 1e-6

# The kit has no OAI22, so oai22 is held to the width of its dual
KIT_FAMILY = {
    "inv":   "sg13g2_inv",
    "nand2": "sg13g2_nand2",
    "nor2":  "sg13g2_nor2",
    "aoi21": "sg13g2_a21oi",
    "oai21": "sg13g2_o21ai",
    "aoi22": "sg13g2_a22oi",
    "oai22": "sg13g2_a22oi",
}

NOTES = ("The margin is the kit cell's width less the slice's, in sites, and a negative margin is over "
         "the limit. The kit has no OAI22 cell. oai22 is held to the width of its dual, sg13g2_a22oi_1. "
         "The pin is the slice's smallest signal pin on Metal1, and the kit pin the smallest signal pin "
         "of the kit's cells of the same width, or of the nearest narrower width where the kit has none.")

_OPEN = re.compile(r"^\s*(MACRO|SITE)\s+(\S+)\s*$")
_SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$")


# ----------------------------------------------------------------------------------------------
# LEF and stick readers
# ----------------------------------------------------------------------------------------------

@dataclass
class Lef:
    path:   Path
    macros: dict
    sites:  dict

    def width(self, kind, name):
        """Width in um of one MACRO or SITE. An absent one or one without SIZE is refused."""
        store = self.macros if kind == "MACRO" else self.sites
        if name not in store:
            raise InputError(f"LEF {self.path}: no {kind} {name}")
        if store[name] is None:
            raise InputError(f"LEF {self.path}: {kind} {name} has no SIZE")
        return store[name]


def _size_width(line):
    """Width of a `SIZE w BY h ;` line, or None when either value is not a size."""
    size = _SIZE.match(line)
    if not size:
        return None
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        return None
    return width if width > 0 and height > 0 and math.isfinite(width + height) else None


def _lef_text(path):
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise InputError(f"LEF {path}: {getattr(exc, 'strerror', None) or exc}") from None


def read_lef(path):
    """Widths of the MACRO and SITE blocks of a LEF file, None for a block without SIZE."""
    path = Path(path)
    text = _lef_text(path)
    lef = Lef(path, {}, {})
    kind = name = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if kind is None:
            opened = _OPEN.match(line)
            if opened:
                kind, name = opened.groups()
                store = lef.macros if kind == "MACRO" else lef.sites
                if name in store:
                    raise InputError(f"LEF {path} line {number}: {kind} {name} given twice")
                store[name] = None
            continue

        # SIZE of the open block
        if words[:1] == ["SIZE"]:
            width = _size_width(line)
            if width is None:
                raise InputError(f"LEF {path} line {number}: unreadable SIZE {line.strip()!r}")
            if store[name] is not None:
                raise InputError(f"LEF {path} line {number}: second SIZE in {kind} {name}")
            store[name] = width

        elif words == ["END", name]:
            kind = name = None

    if kind is not None:
        raise InputError(f"LEF {path}: {kind} {name} has no END")
    return lef


def pin_areas(path):
    """Metal1 area of every signal pin of every MACRO, summed over its rectangles."""
    path = Path(path)
    text = _lef_text(path)
    macros = {}
    macro = pin = layer = None
    signal = True
    for number, line in enumerate(text.splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "MACRO" and len(words) == 2:
            macro, pin = words[1], None
            macros[macro] = {}
        elif macro and words[0] == "PIN" and len(words) == 2:
            pin, layer, signal = words[1], None, True
        elif pin and words[0] == "USE" and len(words) == 2:
            signal = words[1] not in ("POWER", "GROUND")
        elif pin and words[0] == "LAYER" and len(words) == 2:
            layer = words[1]
        elif pin and words[0] == "RECT":
            try:
                x1, y1, x2, y2 = (float(word) for word in words[1:5])
            except ValueError:
                raise InputError(f"LEF {path} line {number}: unreadable RECT {line.strip()!r}") from None
            if signal and layer == "Metal1":
                macros[macro][pin] = macros[macro].get(pin, 0.0) + abs(x2 - x1) * abs(y2 - y1)
        elif pin and words == ["END", pin]:
            if signal and pin not in macros[macro]:
                macros[macro][pin] = 0.0
            pin = None
        elif macro and words == ["END", macro]:
            macro = None
    return macros


def sites_of(width_um, site_um, label):
    """Whole sites in a width. A width off the site grid is refused."""
    sites = round(width_um / site_um)
    if sites < 1 or abs(width_um - sites * site_um) > GRID_TOLERANCE_UM:
        raise InputError(f"{label}: width {width_um:g} um is not a whole number of {site_um:g} um sites")
    return sites


def read_fold(path):
    """The finger count of every device of a gate, from its stick."""
    path = Path(path)
    try:
        stick = json.loads(path.read_text())
    except OSError as exc:
        raise InputError(f"stick {path}: {exc.strerror}") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise InputError(f"stick {path}: not JSON ({exc})") from None
    fold = stick.get("fold") if isinstance(stick, dict) else None

    # Refuse a bool, which Python counts as an int
    if not isinstance(fold, int) or isinstance(fold, bool) or fold < 1:
        raise InputError(f"stick {path}: no whole fold of one or more fingers (fold {fold!r})")
    return fold


# ----------------------------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------------------------

@dataclass
class Row:
    gate:      str
    rstar:     str
    fold:      int
    sites:     int
    kit_cell:  str | None
    kit_sites: int | None
    pin:       float = 0.0
    kit_pin:   float = 0.0

    @property
    def margin(self):
        return None if self.kit_sites is None else self.kit_sites - self.sites

    @property
    def small_pin(self):
        return self.pin < self.kit_pin - PIN_TOLERANCE_UM2

    @property
    def over(self):
        return (self.margin is not None and self.margin < 0) or self.small_pin


class Kit:
    """The kit's cells and site width, read from its LEF."""

    def __init__(self, path):
        self.lef  = read_lef(path)
        self.site = self.lef.width("SITE", KIT_SITE)
        self.pins = {}
        for name, pins in pin_areas(path).items():
            width = self.lef.macros.get(name)
            if width is None or not pins:
                continue
            sites = round(width / self.site)
            self.pins[sites] = min(min(pins.values()), self.pins.get(sites, math.inf))

    def smallest_pin(self, sites):
        """The smallest signal pin of the kit's cells of this width, or of the nearest narrower one."""
        widths = [width for width in self.pins if width <= sites]
        if not widths:
            raise InputError(f"kit LEF {self.lef.path}: no cell of {sites} sites or fewer has a signal pin")
        return self.pins[max(widths)]

    def reference(self, gate, fold):
        """The kit cell that bounds a gate of `fold` fingers and its sites, or (None, None).

        A gate folded into f fingers is held to the kit's cell of the same function with drive f,
        the x1 cell for an unfolded gate. Where the kit has no cell of that drive the row has no
        limit. Every x1 cell must be in the kit's LEF.
        """
        name = f"{KIT_FAMILY[gate]}_{fold}"
        if fold > 1 and name not in self.lef.macros:
            return None, None
        return name, sites_of(self.lef.width("MACRO", name), self.site, f"kit cell {name}")


def read_row(sweep, rstar, gate, kit):
    folder = Path(sweep) / rstar / gate
    lef    = read_lef(folder / f"{gate}.lef")
    sites  = sites_of(lef.width("MACRO", gate), kit.site, f"{gate} at {rstar}")
    fold   = read_fold(folder / f"{gate}.stick.json")
    pins   = pin_areas(folder / f"{gate}.lef").get(gate)
    if not pins:
        raise InputError(f"LEF {folder / gate}.lef: no signal pin on Metal1")
    return Row(gate, rstar, fold, sites, *kit.reference(gate, fold), min(pins.values()),
               kit.smallest_pin(sites))


def read_sweep(sweep, rstars, kit):
    if not Path(sweep).is_dir():
        raise InputError(f"sweep folder {sweep}: not a folder")
    return [read_row(sweep, rstar, gate, kit) for gate in GATES for rstar in rstars]


def widest_unfolded(rows, gate):
    """The widest unfolded row of a gate over the R* values, the first of equals, or None."""
    unfolded = [row for row in rows if row.gate == gate and row.fold == 1]
    return max(unfolded, key=lambda row: row.sites) if unfolded else None


def summary(rows, kit):
    """Rows of (gate, widest unfolded row or None, x1 kit cell, its sites) for every gate."""
    out = []
    for gate in dict.fromkeys(row.gate for row in rows):
        kit_cell, kit_sites = kit.reference(gate, 1)
        out.append((gate, widest_unfolded(rows, gate), kit_cell, kit_sites))
    return out


# ----------------------------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------------------------

ROW_HEAD     = ("gate", "R*", "fold", "sites", "kit cell", "kit sites", "margin", "pin um2", "kit pin um2")
SUMMARY_HEAD = ("gate", "R*", "sites", "kit cell", "kit sites", "margin")
TEXT_COLUMNS = ("gate", "R*", "kit cell")
NO_KIT_CELL  = "no kit cell"


def _blank(value):
    return "" if value is None else str(value)


def row_cells(row):
    return (row.gate, row.rstar, str(row.fold), str(row.sites), row.kit_cell or NO_KIT_CELL,
            _blank(row.kit_sites), _blank(row.margin), f"{row.pin:.3f}", f"{row.kit_pin:.3f}")


def summary_cells(entry):
    gate, widest, kit_cell, kit_sites = entry
    if widest is None:
        return (gate, "all folded", "", kit_cell, str(kit_sites), "")
    return (gate, widest.rstar, str(widest.sites), kit_cell, str(kit_sites), str(kit_sites - widest.sites))


def _columns(head, body):
    """Text columns, names to the left and numbers to the right."""
    widths = [max(len(line[index]) for line in (head, *body)) for index in range(len(head))]
    aligns = ["<" if name in TEXT_COLUMNS else ">" for name in head]
    lines = []
    for line in (head, *body):
        cells = [f"{cell:{align}{width}}" for cell, align, width in zip(line, aligns, widths)]
        lines.append("  ".join(cells).rstrip())
    return lines


def text_report(rows, entries, site_um):
    lines = [f"slice widths in {site_um:g} um sites against the kit's cells", ""]
    lines += _columns(ROW_HEAD, [row_cells(row) for row in rows])
    lines += ["", "widest unfolded slice per gate", ""]
    lines += _columns(SUMMARY_HEAD, [summary_cells(entry) for entry in entries])
    lines += ["", NOTES]
    return "\n".join(lines)


def rst_report(rows, entries, site_um):
    head = [cell[0].upper() + cell[1:] for cell in ROW_HEAD]
    summary_head = [cell[0].upper() + cell[1:] for cell in SUMMARY_HEAD]
    lines = [f".. generated by {GENERATOR}", ""]
    lines += rst.list_table(f"Slice widths in {site_um:g} um sites", head, [row_cells(row) for row in rows])
    lines += ["", NOTES, ""]
    lines += rst.list_table("Widest unfolded slice per gate", summary_head,
                         [summary_cells(entry) for entry in entries])
    return "\n".join(lines) + "\n"


def over_line(row):
    parts = []
    if row.margin is not None and row.margin < 0:
        parts.append(f"{row.sites} sites, {-row.margin} over {row.kit_cell} of {row.kit_sites}")
    if row.small_pin:
        parts.append(f"smallest pin {row.pin:.3f} um2 against the kit's {row.kit_pin:.3f} um2")
    return f"{row.gate} at R* {row.rstar}, fold {row.fold}: " + ", ".join(parts)


# ----------------------------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------------------------

def parse_rstars(text):
    """R* folder names in the given order. Each must read as a resistance above zero."""
    rstars = [item.strip() for item in text.split(",")]
    for rstar in rstars:
        if not rstar:
            raise InputError(f"--rstars {text!r}: empty R*")
        if parse_value(rstar, units=("ohm",)) <= 0:
            raise InputError(f"--rstars {text!r}: R* {rstar} must be above zero")
    if len(set(rstars)) != len(rstars):
        raise InputError(f"--rstars {text!r}: an R* given twice")
    return rstars


def main(argv=None):
    parser = ArgumentParser(prog=GENERATOR)
    parser.add_argument("sweep", metavar="SWEEPDIR", help="folder of RSTAR/GATE/GATE.lef and GATE.stick.json")
    parser.add_argument("--rstars", required=True, metavar="LIST", help="R* folders, such as 2k,10k,40k")
    parser.add_argument("--rst", metavar="FILE", help="also write the tables as reStructuredText")
    try:
        args    = parser.parse_args(argv)
        rstars  = parse_rstars(args.rstars)
        kit     = Kit(template.pdk_root() / KIT_LEF)
        rows    = read_sweep(args.sweep, rstars, kit)
        entries = summary(rows, kit)
        if args.rst:
            rst.write(args.rst, rst_report(rows, entries, kit.site))
    except InputError as exc:
        print(f"widths: {exc}", file=sys.stderr)
        return exc.exit_code

    print(text_report(rows, entries, kit.site))
    over = [row for row in rows if row.over]
    for row in over:
        print(f"widths: over its limit: {over_line(row)}", file=sys.stderr)
    return FAILED if over else 0


if __name__ == "__main__":
    sys.exit(main())
