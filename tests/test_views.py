# ----------------------------------------------------------------------------------------------
# test_views.py: schematic, Verilog model and LEF writer
# ----------------------------------------------------------------------------------------------

import itertools
import re

import klayout.db as db
import pytest

from zupitch import cells, logic, sizing, stick, views
from zupitch.errors import ToolError

# Write the functions out apart from the GATES table. A wrong entry there then fails.
FUNCTIONS = {
    "inv":   lambda values: not values["A"],
    "nand2": lambda values: not (values["A"] and values["B"]),
    "nor2":  lambda values: not (values["A"] or values["B"]),
    "aoi21": lambda values: not (values["A1"] and values["A2"] or values["B1"]),
    "aoi22": lambda values: not (values["A1"] and values["A2"] or values["B1"] and values["B2"]),
    "oai21": lambda values: not ((values["A1"] or values["A2"]) and values["B1"]),
    "oai22": lambda values: not ((values["A1"] or values["A2"]) and (values["B1"] or values["B2"])),
}

MODELS = {"nmos": ("sg13_lv_nmos", "VSS"), "pmos": ("sg13_lv_pmos", "VDD")}


def _sized(gate, rstar):
    function, _, _ = logic.core(cells.GATES[gate])
    stage = sizing.size_stage(function, "Y", rstar=rstar, table=cells.calibration("tt"))
    return stage, stick.build(gate, stage)


def _subckt_ports(spice):
    line = next(line for line in spice.splitlines() if line.startswith(".subckt "))
    return line.split()[2:]


def _lef_pins(lef):
    return re.findall(r"^  PIN (\S+)$", lef, flags=re.MULTILINE)


# ----------------------------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("rstar", [6e3, 20e3], ids=["6k", "20k"])
def test_aoi22_schematic(rstar):
    stage, plan = _sized("aoi22", rstar)
    fingers = {device["name"]: (device["finger_um"], device["fingers"])
               for device in plan["devices"]}
    spice = views.schematic("aoi22", plan["pins"], [stage], fingers)
    lines = spice.splitlines()

    assert lines[0].startswith("* ")
    assert _subckt_ports(spice) == plan["pins"]
    assert lines[-1] == ".ends"

    # Expected device lines
    expected = {}
    for network in (stage.pdn, stage.pun):
        model, bulk = MODELS[network.kind]
        for name, (drain, source) in network.edges.items():
            expected[name] = [drain, network.gates[name], source, bulk, model]

    devices = [line.split() for line in lines if line.startswith("X")]
    names = [fields[0][1:] for fields in devices]
    assert sorted(names) == sorted(expected)
    for fields in devices:
        name = fields[0][1:]
        assert fields[1:6] == expected[name], fields
        finger, count = fingers[name]
        assert fields[6] == f"w={round(finger * count, 4):g}u", fields
        assert fields[7:] == [f"l={sizing.L_UM:g}u", "ng=1", "m=1"], fields


# ----------------------------------------------------------------------------------------------
# Verilog model
# ----------------------------------------------------------------------------------------------

_VERILOG_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([~&|()]))")
_PYTHON_OPERATOR = {"~": " not ", "&": " and ", "|": " or ", "(": "(", ")": ")"}


def _python_expression(text):
    """Python text of a Verilog expression of names, ~, &, | and brackets."""
    parts, position = [], 0
    text = text.strip()
    while position < len(text):
        match = _VERILOG_TOKEN.match(text, position)
        assert match and match.end() > position, f"unexpected Verilog at {text[position:]!r}"
        name, operator = match.groups()
        parts.append(f"values[{name!r}]" if name else _PYTHON_OPERATOR[operator])
        position = match.end()
    return "".join(parts).strip()


@pytest.mark.parametrize("gate", list(cells.GATES))
def test_verilog_model_is_the_function(gate):
    text = views.verilog(gate, cells.GATES[gate])
    module = re.search(r"^module (\w+) \(([^)]*)\);$", text, flags=re.MULTILINE)
    inputs = re.search(r"^  input\s+(.+);$", text, flags=re.MULTILINE).group(1).split(", ")
    assign = re.search(r"^  assign Y = (.+);$", text, flags=re.MULTILINE).group(1)

    assert module.group(1) == gate
    assert module.group(2).split(", ") == ["Y"] + inputs
    assert "\n  output Y;\n" in text
    assert text.rstrip().endswith("endmodule")

    # Every input vector
    expression = compile(_python_expression(assign), gate, "eval")
    for bits in itertools.product((False, True), repeat=len(inputs)):
        values = dict(zip(inputs, bits))
        model = bool(eval(expression, {}, {"values": values}))
        assert model == FUNCTIONS[gate](values), f"{gate} at {values}: model gives {model}"


# ----------------------------------------------------------------------------------------------
# LEF pin order of a drawn cell
# ----------------------------------------------------------------------------------------------

def test_lef_pins_follow_subckt_ports(tmp_path):
    # Draw oai21 at 20k, whose gate order B1 A1 A2 is not the order of its ports
    written = cells.build_cell("oai21", rstar=20e3, out_dir=tmp_path)
    written = {path.suffix: path for path in written}
    ports = _subckt_ports(written[".spice"].read_text())
    assert ports == ["Y", "A1", "A2", "B1", "VDD", "VSS"]
    assert _lef_pins(written[".lef"].read_text()) == ports


# ----------------------------------------------------------------------------------------------
# LEF writer on small layouts
# ----------------------------------------------------------------------------------------------

CELL       = "zu_probe"
BOUNDARY   = db.Box(0, 0, 1440, 3780)
PIN_BOX    = db.Box(300, 1300, 630, 1580)
OTHER_BOX  = db.Box(900, 500, 1110, 1000)
INSIDE     = (465, 1440)
DIRECTIONS = {"A": ("INPUT", "SIGNAL"), "B": ("INPUT", "SIGNAL")}


def _layout(path, labels=(("A", INSIDE),), boundary=True, cell=CELL):
    """Probe cell: one pin box on Metal1 and its pin layer, one plain Metal1 box, some labels."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    if boundary:
        top.shapes(layout.layer(189, 0)).insert(BOUNDARY)
    top.shapes(layout.layer(8, 0)).insert(PIN_BOX)
    top.shapes(layout.layer(8, 2)).insert(PIN_BOX)
    top.shapes(layout.layer(8, 0)).insert(OTHER_BOX)
    for text, (x, y) in labels:
        top.shapes(layout.layer(8, 25)).insert(db.Text(text, db.Trans(x, y)))
    layout.write(str(path))
    return path


def test_lef_of_clean_layout(tmp_path):
    lef = views.lef(_layout(tmp_path / "clean.gds"), CELL, ["A"], DIRECTIONS)
    lines = lef.splitlines()

    assert "  SIZE 1.44 BY 3.78 ;" in lines
    start = lines.index("  PIN A")
    assert lines[start:start + 8] == [
        "  PIN A",
        "    DIRECTION INPUT ;",
        "    USE SIGNAL ;",
        "    PORT",
        "      LAYER Metal1 ;",
        "        RECT 0.3 1.3 0.63 1.58 ;",
        "    END",
        "  END A",
    ]

    # Plain box as obstruction
    start = lines.index("  OBS")
    assert lines[start:start + 4] == [
        "  OBS",
        "    LAYER Metal1 ;",
        "      RECT 0.9 0.5 1.11 1 ;",
        "  END",
    ]


def test_lef_label_on_pin_edge(tmp_path):
    gds = _layout(tmp_path / "edge.gds", labels=[("A", (PIN_BOX.left, PIN_BOX.bottom))])
    assert "  PIN A" in views.lef(gds, CELL, ["A"], DIRECTIONS).splitlines()


TWO_LABELS  = [("A", INSIDE), ("B", (400, 1400))]
BAD_LAYOUTS = {
    "no label":       (dict(labels=[]),                ["A"],       r"has labels \[\]"),
    "two labels":     (dict(labels=TWO_LABELS),        ["A", "B"],  r"has labels \['A', 'B'\]"),
    "unknown label":  (dict(labels=[("C", INSIDE)]),   ["A"],       r"has labels \['C'\]"),
    "missing pin":    (dict(),                         ["A", "B"],  r"no pin shape for B"),
    "no prBoundary":  (dict(boundary=False),           ["A"],       r"has no prBoundary"),
    "no cell":        (dict(cell="nokit"),             ["A"],       r"no cell zu_probe"),
}


@pytest.mark.parametrize("options, pins, message", list(BAD_LAYOUTS.values()),
                         ids=list(BAD_LAYOUTS))
def test_lef_refuses_bad_layout(tmp_path, options, pins, message):
    gds = _layout(tmp_path / "bad.gds", **options)
    with pytest.raises(ToolError, match=message):
        views.lef(gds, CELL, pins, DIRECTIONS)
