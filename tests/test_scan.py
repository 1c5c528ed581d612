# ----------------------------------------------------------------------------------------------
# test_scan.py: the scan for shapes above Metal1
# ----------------------------------------------------------------------------------------------

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from zupitch import cells, scan
from zupitch.errors import InputError, ToolError

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
DBU   = 0.001

# GDS layers above Metal1, lowest first, as the kit's stream map and layer properties give them.
# They are typed apart from the scan's own table, which a wrong entry there then fails.
ABOVE_METAL1 = [
    ("Via1",       19),
    ("Metal2",     10),
    ("Via2",       29),
    ("Metal3",     30),
    ("Via3",       49),
    ("Metal4",     50),
    ("Via4",       66),
    ("Metal5",     67),
    ("MIM",        36),
    ("Vmim",      129),
    ("TopVia1",   125),
    ("TopMetal1", 126),
    ("TopVia2",   133),
    ("TopMetal2", 134),
]


@pytest.fixture(scope="module")
def layers():
    return scan.layers_above()


# ----------------------------------------------------------------------------------------------
# Layouts from the case files
# ----------------------------------------------------------------------------------------------

def _load(name):
    with open(CASES / name, "rb") as handle:
        return tomllib.load(handle)


def _box(layout, cell, layer, at):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(*at))


def _clean():
    """The clean slice and its strap subcell."""
    case = _load("scan_clean.toml")
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(case["top"])
    for box in case["box"]:
        _box(layout, top, box["layer"], box["at"])
    for text in case["text"]:
        top.shapes(layout.layer(*text["layer"])).insert(db.DText(text["string"], db.DTrans(*text["at"])))
    sub = layout.create_cell(case["sub"]["name"])
    for box in case["sub"]["box"]:
        _box(layout, sub, box["layer"], box["at"])
    for x, y in case["sub"]["at"]:
        top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(x, y)))
    return layout, top, sub


def _write(layout, path):
    layout.write(str(path))
    return path


def _line(path, layers):
    return scan.report(path.name, scan.scan(path, layers))


# ----------------------------------------------------------------------------------------------
# Layer table
# ----------------------------------------------------------------------------------------------

def test_stack_from_kit(layers):
    assert [(layer.name, layer.number) for layer in layers] == ABOVE_METAL1


def test_tech_without_metal2_symbol(tmp_path):
    text = (scan.template.pdk_root() / scan.TECH_PATH).read_text()
    broken = tmp_path / "broken.lyt"
    broken.write_text(text.replace("<symbols>Metal2=", "<symbols>Metal2x="))
    with pytest.raises(InputError, match="no GDS layer for Metal2"):
        scan.stack(broken)


def test_tech_garbled(tmp_path):
    garbled = tmp_path / "garbled.lyt"
    garbled.write_text("<technology><connectivity><connection>Metal1,Via1")
    with pytest.raises(InputError, match="garbled.lyt"):
        scan.stack(garbled)


def test_properties_without_mim(tmp_path):
    text = (scan.template.pdk_root() / scan.PROPERTY_PATH).read_text()
    broken = tmp_path / "broken.lyp"
    broken.write_text(text.replace("<name>MIM.drawing</name>", "<name>MIM.unknown</name>"))
    with pytest.raises(InputError, match="no drawing layer for MIM"):
        scan.drawing_layers(scan.CAPACITOR_LAYERS, broken)


def test_missing_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    path = _write(_clean()[0], tmp_path / "clean.gds")
    assert scan.main([str(path)]) == InputError.exit_code
    assert "nokit" in capsys.readouterr().err


# ----------------------------------------------------------------------------------------------
# Clean and planted slices
# ----------------------------------------------------------------------------------------------

def test_clean_slice(tmp_path, layers):
    path = _write(_clean()[0], tmp_path / "clean.gds")
    assert _line(path, layers) == "clean.gds: clean"


def test_planted(tmp_path, layers):
    case = _load("scan_planted.toml")
    layout, top, _ = _clean()
    for box in case["box"]:
        _box(layout, top, box["layer"], box["at"])
    path = _write(layout, tmp_path / "planted.gds")
    assert _line(path, layers) == f"planted.gds: {case['expect']['line']}"


@pytest.mark.parametrize("name, number", ABOVE_METAL1)
def test_every_layer_above(tmp_path, layers, name, number):
    layout, top, _ = _clean()
    _box(layout, top, (number, 0), (0.1, 0.2, 0.3, 0.4))
    path = _write(layout, tmp_path / "one.gds")
    assert _line(path, layers) == (f"one.gds: 1 shape above Metal1, "
                                   f"first {name} {number}/0 at (0.1, 0.2; 0.3, 0.4) um")


def test_metal2_in_subcell_only(tmp_path, layers):
    # The strap is placed at y = 0 and y = 3.56, so both copies are found in the top cell's frame
    layout, _, sub = _clean()
    _box(layout, sub, (10, 0), (0.1, 0.1, 0.2, 0.3))
    path = _write(layout, tmp_path / "sub.gds")
    findings = scan.scan(path, layers)
    assert [(finding.box.bottom, finding.box.top) for finding in findings] == [pytest.approx((0.1, 0.3)),
                                                                               pytest.approx((3.66, 3.86))]
    assert _line(path, layers) == ("sub.gds: 2 shapes above Metal1, "
                                   "first Metal2 10/0 at (0.1, 0.1; 0.2, 0.3) um")


def test_metal2_pin_datatype(tmp_path, layers):
    layout, top, _ = _clean()
    _box(layout, top, (10, 2), (0.5, 1.0, 0.7, 2.0))
    path = _write(layout, tmp_path / "pin.gds")
    assert _line(path, layers) == "pin.gds: 1 shape above Metal1, first Metal2 10/2 at (0.5, 1; 0.7, 2) um"


def test_metal2_label_counts(tmp_path, layers):
    layout, top, _ = _clean()
    top.shapes(layout.layer(10, 25)).insert(db.DText("A", db.DTrans(0.43, 1.9)))
    path = _write(layout, tmp_path / "label.gds")
    assert _line(path, layers) == ("label.gds: 1 shape above Metal1 (1 text), "
                                   "first Metal2 10/25 at (0.43, 1.9; 0.43, 1.9) um")


# ----------------------------------------------------------------------------------------------
# First finding
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_first_is_lowest_layer(tmp_path, layers, order):
    planted = [((10, 0), (0.1, 0.1, 0.2, 0.2)), ((19, 0), (0.5, 0.5, 0.6, 0.6))]
    layout, top, _ = _clean()
    for layer, at in planted[::1 if order == 0 else -1]:
        _box(layout, top, layer, at)
    path = _write(layout, tmp_path / "two.gds")
    assert _line(path, layers) == "two.gds: 2 shapes above Metal1, first Via1 19/0 at (0.5, 0.5; 0.6, 0.6) um"


@pytest.mark.parametrize("order", [0, 1])
def test_first_is_leftmost(tmp_path, layers, order):
    planted = [(0.6, 0.1, 0.7, 0.2), (0.5, 0.5, 0.6, 0.6)]
    layout, top, _ = _clean()
    for at in planted[::1 if order == 0 else -1]:
        _box(layout, top, (10, 0), at)
    path = _write(layout, tmp_path / "two.gds")
    assert _line(path, layers) == ("two.gds: 2 shapes above Metal1, "
                                   "first Metal2 10/0 at (0.5, 0.5; 0.6, 0.6) um")


# ----------------------------------------------------------------------------------------------
# Files that cannot be scanned
# ----------------------------------------------------------------------------------------------

def _truncated(path):
    whole = _write(_clean()[0], path.with_name("whole.gds")).read_bytes()
    path.write_bytes(whole[: len(whole) // 2])


@pytest.mark.parametrize("kind, message", [
    ("missing",   "missing"),
    ("folder",    "not a file"),
    ("empty",     "empty file"),
    ("garbage",   "unreadable"),
    ("truncated", "unreadable"),
])
def test_bad_file(tmp_path, layers, capsys, kind, message):
    path = tmp_path / "bad.gds"
    if kind == "folder":
        path.mkdir()
    elif kind == "empty":
        path.write_bytes(b"")
    elif kind == "garbage":
        path.write_text("not a stream\n" * 20)
    elif kind == "truncated":
        _truncated(path)
    with pytest.raises(ToolError, match=message):
        scan.scan(path, layers)
    assert scan.main([str(path)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and err.count("\n") == 1 and str(path) in err


def test_two_top_cells(tmp_path, layers):
    layout, _, _ = _clean()
    other = layout.create_cell("zu_other")
    _box(layout, other, (8, 0), (0, 0, 1, 1))
    path = _write(layout, tmp_path / "tops.gds")
    with pytest.raises(ToolError, match=r"2 top cells \(zu_clean zu_other\)"):
        scan.scan(path, layers)


def test_no_cell(tmp_path, layers):
    path = _write(db.Layout(), tmp_path / "none.gds")
    with pytest.raises(ToolError, match=r"0 top cells \(none\)"):
        scan.scan(path, layers)


def test_top_cell_without_shapes(tmp_path, layers):
    layout = db.Layout()
    layout.create_cell("zu_blank")
    path = _write(layout, tmp_path / "blank.gds")
    with pytest.raises(ToolError, match="zu_blank holds no shapes"):
        scan.scan(path, layers)


# ----------------------------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------------------------

def test_every_file_reported(tmp_path, capsys):
    layout, top, _ = _clean()
    clean = _write(layout, tmp_path / "clean.gds")
    _box(layout, top, (10, 0), (0.1, 0.2, 0.3, 0.4))
    dirty = _write(layout, tmp_path / "dirty.gds")
    missing = tmp_path / "missing.gds"
    assert scan.main([str(dirty), str(missing), str(clean)]) == 1
    out, err = capsys.readouterr()
    assert out.splitlines() == [
        f"{dirty}: 1 shape above Metal1, first Metal2 10/0 at (0.1, 0.2; 0.3, 0.4) um",
        f"{clean}: clean",
    ]
    assert err == f"scan: GDS {missing}: missing\n"


def test_module_runs(tmp_path):
    clean = _write(_clean()[0], tmp_path / "clean.gds")
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    result = subprocess.run([sys.executable, "-m", "zupitch.scan", str(clean), str(clean)], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert (result.returncode, result.stdout) == (0, f"{clean}: clean\n{clean}: clean\n")


def test_no_file_given(capsys):
    with pytest.raises(SystemExit) as exit_info:
        scan.main([])
    assert exit_info.value.code == 2


# ----------------------------------------------------------------------------------------------
# Built gate
# ----------------------------------------------------------------------------------------------

def test_built_inverter_clean(tmp_path, layers):
    written = cells.build_cell("inv", rstar=10e3, out_dir=tmp_path)
    gds = next(path for path in written if path.suffix == ".gds")
    assert scan.report(gds.name, scan.scan(gds, layers)) == "inv.gds: clean"
