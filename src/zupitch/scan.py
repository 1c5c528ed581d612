# ----------------------------------------------------------------------------------------------
# scan.py: shapes above Metal1 in built slices
# ----------------------------------------------------------------------------------------------

import argparse
import re
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from zupitch import template
from zupitch.errors import InputError, ToolError

TECH_PATH     = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyt"
PROPERTY_PATH = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
LOWEST        = "Metal1"

# The MIM plate and its via lie on Metal5 and reach TopMetal1, but the kit's connectivity leaves
# them out. They are looked up by name in the layer properties and placed after Metal5.
CAPACITOR_LAYERS = ("MIM", "Vmim")
CAPACITOR_ON     = "Metal5"

_SOURCE = re.compile(r"^\s*(\d+)/(\d+)")
_SYMBOL = re.compile(r"^\s*(\w+)\s*=\s*'([^']*)'\s*$")


@dataclass(frozen=True)
class Layer:
    name:   str
    number: int


@dataclass(frozen=True)
class Finding:
    layer:    Layer
    datatype: int
    box:      db.DBox
    is_text:  bool


# ----------------------------------------------------------------------------------------------
# Layers from the kit
# ----------------------------------------------------------------------------------------------

def _xml_root(path):
    try:
        return ElementTree.parse(path).getroot()
    except OSError as exc:
        raise InputError(f"kit file {path}: {exc.strerror}") from None
    except ElementTree.ParseError as exc:
        raise InputError(f"kit file {path}: {exc}") from None


def stack(tech=None, lowest=LOWEST):
    """Cuts and metals above the lowest metal, in order, from the technology's connectivity."""
    path = Path(tech) if tech else template.pdk_root() / TECH_PATH
    root = _xml_root(path)
    connectivity = root.find("connectivity")
    if connectivity is None:
        raise InputError(f"kit file {path}: no connectivity section")

    # Connections and symbols
    upward = {}
    for element in connectivity.findall("connection"):
        parts = [part.strip() for part in (element.text or "").split(",")]
        if len(parts) != 3 or not all(parts):
            raise InputError(f"kit file {path}: connection {element.text!r} is not lower,cut,upper")
        if parts[0] in upward and upward[parts[0]] != parts[1:]:
            raise InputError(f"kit file {path}: {parts[0]} connects upward twice")
        upward[parts[0]] = parts[1:]
    numbers = {}
    for element in connectivity.findall("symbols"):
        match = _SYMBOL.match(element.text or "")
        if match is None:
            raise InputError(f"kit file {path}: symbol {element.text!r} unparsed")
        source = _SOURCE.match(match.group(2))
        if source is not None:
            numbers[match.group(1)] = int(source.group(1))

    # Walk up from the lowest metal
    layers, current = [], lowest
    while current in upward:
        for name in upward[current]:
            if name not in numbers:
                raise InputError(f"kit file {path}: no GDS layer for {name}")
            if any(layer.name == name for layer in layers):
                raise InputError(f"kit file {path}: {name} is reached twice going up")
            layers.append(Layer(name, numbers[name]))
        current = upward[current][1]
    if not layers:
        raise InputError(f"kit file {path}: nothing connects above {lowest}")
    return layers


def drawing_layers(names, properties=None):
    """GDS layer numbers of the named layers' drawing purpose in the kit's layer properties."""
    path = Path(properties) if properties else template.pdk_root() / PROPERTY_PATH
    root = _xml_root(path)
    found = {}
    for element in root.iter("properties"):
        name, _, purpose = (element.findtext("name") or "").partition(".")
        if name in names and purpose == "drawing":
            source = _SOURCE.match(element.findtext("source") or "")
            if source is None:
                raise InputError(f"kit file {path}: {name}.drawing has no GDS layer")
            found[name] = int(source.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise InputError(f"kit file {path}: no drawing layer for {' '.join(missing)}")
    return [Layer(name, found[name]) for name in names]


def layers_above(tech=None, properties=None):
    """Every layer a slice must leave empty, lowest first."""
    layers = stack(tech)
    names = [layer.name for layer in layers]
    if CAPACITOR_ON not in names:
        raise InputError(f"kit connectivity: no {CAPACITOR_ON} above {LOWEST}")
    at = names.index(CAPACITOR_ON) + 1
    return layers[:at] + drawing_layers(CAPACITOR_LAYERS, properties) + layers[at:]


# ----------------------------------------------------------------------------------------------
# Scan
# ----------------------------------------------------------------------------------------------

def top_cell(path):
    """The layout and its single top cell. Every reading failure names the file."""
    path = Path(path)
    if not path.exists():
        raise ToolError(f"GDS {path}: missing")
    if not path.is_file():
        raise ToolError(f"GDS {path}: not a file")
    if path.stat().st_size == 0:
        raise ToolError(f"GDS {path}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise ToolError(f"GDS {path}: unreadable, {str(exc).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = " ".join(sorted(cell.name for cell in tops)) or "none"
        raise ToolError(f"GDS {path}: {len(tops)} top cells ({names}), a slice has one")
    return layout, tops[0]


def scan(path, layers):
    """Shapes of the whole hierarchy on the given layers, any datatype, lowest layer first."""
    layout, top = top_cell(path)
    if all(layout.begin_shapes(top, index).at_end() for index in layout.layer_indexes()):
        raise ToolError(f"GDS {path}: top cell {top.name} holds no shapes")

    rank = {layer.number: position for position, layer in enumerate(layers)}
    by_number = {layer.number: layer for layer in layers}
    findings = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in by_number:
            continue
        iterator = layout.begin_shapes(top, index)
        while not iterator.at_end():
            shape = iterator.shape()
            box = shape.bbox().transformed(iterator.trans()).to_dtype(layout.dbu)
            findings.append(Finding(by_number[info.layer], info.datatype, box, shape.is_text()))
            iterator.next()

    return sorted(findings, key=lambda finding: (rank[finding.layer.number], finding.datatype,
                                                 finding.box.left, finding.box.bottom,
                                                 finding.box.right, finding.box.top))


def _um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def report(name, findings):
    """One line: clean, or the count and the first finding."""
    if not findings:
        return f"{name}: clean"
    first = findings[0]
    texts = sum(finding.is_text for finding in findings)
    count = f"{len(findings)} shape{'s' if len(findings) != 1 else ''} above {LOWEST}"
    if texts:
        count += f" ({texts} text{'s' if texts != 1 else ''})"
    box = first.box
    return (f"{name}: {count}, first {first.layer.name} {first.layer.number}/{first.datatype} "
            f"at ({_um(box.left)}, {_um(box.bottom)}; {_um(box.right)}, {_um(box.top)}) um")


# ----------------------------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zupitch.scan",
                                     description=f"Fail on any shape above {LOWEST} in slice GDS files.")
    parser.add_argument("gds", nargs="+", type=Path)
    args = parser.parse_args(argv)
    try:
        layers = layers_above()
    except InputError as exc:
        print(f"scan: {exc}", file=sys.stderr)
        return exc.exit_code

    # Every file is reported before the exit status is set
    failed = False
    for path in args.gds:
        try:
            findings = scan(path, layers)
        except ToolError as exc:
            print(f"scan: {exc}", file=sys.stderr)
            failed = True
            continue
        print(report(path, findings))
        failed = failed or bool(findings)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
