# ----------------------------------------------------------------------------------------------
# test_widths.py: swept gate widths held to the kit's cells
# ----------------------------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import pytest

from zupitch import template, widths
from zupitch.errors import InputError

CASES  = Path(__file__).with_name("cases")
RSTARS = ("2k", "10k")

# Width in sites of the x1 kit cell of every gate, as in widths_kit.lef and the kit
AT_LIMIT = {"inv": 3, "nand2": 4, "nor2": 4, "aoi21": 5, "aoi22": 6, "oai21": 5, "oai22": 6}


# ----------------------------------------------------------------------------------------------
# Sweep and kit folders
# ----------------------------------------------------------------------------------------------

def gate_lef(gate, size, pin=(0.30, 0.60)):
    return (f"VERSION 5.8 ;\nMACRO {gate}\n  CLASS CORE ;\n  SIZE {size} BY 3.78 ;\n"
            f"  SITE CoreSite ;\n  PIN A\n    USE SIGNAL ;\n    PORT\n      LAYER Metal1 ;\n"
            f"        RECT 0.5 1.4 {0.5 + pin[0]:.4f} {1.4 + pin[1]:.4f} ;\n    END\n  END A\n"
            f"  PIN VDD\n    USE POWER ;\n    PORT\n      LAYER Metal1 ;\n        RECT 0 3.56 0.1 3.6 ;\n"
            f"    END\n  END VDD\nEND {gate}\n")


def write_gate(sweep, rstar, gate, sites, fold, pin=(0.30, 0.60)):
    folder = sweep / rstar / gate
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{gate}.lef").write_text(gate_lef(gate, f"{sites * 0.48:.2f}", pin))
    (folder / f"{gate}.stick.json").write_text(json.dumps({"cell": gate, "fold": fold}))
    return folder


@pytest.fixture
def sweep(tmp_path):
    """Every gate unfolded and exactly at its x1 kit width at both R* values."""
    root = tmp_path / "sweep"
    for rstar in RSTARS:
        for gate, sites in AT_LIMIT.items():
            write_gate(root, rstar, gate, sites, 1)
    return root


@pytest.fixture
def kit_lef(tmp_path, monkeypatch):
    """The small kit LEF in place under a PDK_ROOT of its own."""
    path = tmp_path / "pdk" / widths.KIT_LEF
    path.parent.mkdir(parents=True)
    shutil.copy(CASES / "widths_kit.lef", path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return path


def run(sweep, capsys, *extra):
    status = widths.main([str(sweep), "--rstars", ",".join(RSTARS), *extra])
    out, err = capsys.readouterr()
    return status, out, err.splitlines()


# ----------------------------------------------------------------------------------------------
# Kit widths
# ----------------------------------------------------------------------------------------------

def test_kit_widths_read_from_the_kit():
    kit = widths.Kit(template.pdk_root() / widths.KIT_LEF)
    assert kit.site == pytest.approx(0.48)
    assert kit.reference("inv", 1) == ("sg13g2_inv_1", 3)
    assert kit.reference("aoi22", 1) == ("sg13g2_a22oi_1", 6)


def test_oai22_held_to_its_dual():
    kit = widths.Kit(CASES / "widths_kit.lef")
    assert kit.reference("oai22", 1) == ("sg13g2_a22oi_1", 6)


# ----------------------------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------------------------

def test_every_gate_at_its_kit_width_passes(sweep, kit_lef, capsys):
    status, out, err = run(sweep, capsys)
    assert status == 0 and err == []
    assert "sg13g2_a21oi_1" in out


def test_unfolded_gate_one_site_wider_fails(sweep, kit_lef, capsys):
    write_gate(sweep, "10k", "aoi21", 6, 1)
    status, _, err = run(sweep, capsys)
    assert status == 1
    assert err == ["widths: over its limit: aoi21 at R* 10k, fold 1: 6 sites, 1 over sg13g2_a21oi_1 of 5"]


@pytest.mark.parametrize("gate, fold, sites", [("inv", 2, 4), ("nand2", 2, 6), ("nor2", 2, 6),
                                               ("aoi21", 2, 8)])
def test_folded_gate_at_its_x2_width_passes(sweep, kit_lef, capsys, gate, fold, sites):
    write_gate(sweep, "2k", gate, sites, fold)
    status, _, err = run(sweep, capsys)
    assert status == 0 and err == []


def test_folded_gate_one_site_wider_fails(sweep, kit_lef, capsys):
    write_gate(sweep, "2k", "nand2", 7, 2)
    status, _, err = run(sweep, capsys)
    assert status == 1
    assert err == ["widths: over its limit: nand2 at R* 2k, fold 2: 7 sites, 1 over sg13g2_nand2_2 of 6"]


def test_every_row_over_its_limit_is_named(sweep, kit_lef, capsys):
    write_gate(sweep, "2k", "inv", 4, 1)
    write_gate(sweep, "10k", "oai22", 8, 1)
    status, _, err = run(sweep, capsys)
    assert status == 1
    assert len(err) == 2
    assert "inv at R* 2k" in err[0] and "oai22 at R* 10k" in err[1]


@pytest.mark.parametrize("gate, fold", [("aoi22", 2), ("oai21", 2), ("nand2", 4)])
def test_fold_without_kit_cell_has_no_limit(sweep, kit_lef, capsys, gate, fold):
    write_gate(sweep, "2k", gate, 30, fold)
    status, out, err = run(sweep, capsys)
    assert status == 0 and err == []
    kit = widths.Kit(kit_lef)
    row = widths.read_row(sweep, "2k", gate, kit)
    assert (row.kit_cell, row.kit_sites, row.margin, row.over) == (None, None, None, False)
    assert widths.NO_KIT_CELL in out


# ----------------------------------------------------------------------------------------------
# Widest unfolded width per gate
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("2k", "10k"), ("10k", "2k")])
def test_widest_unfolded_either_order(order):
    rows = [widths.Row("aoi21", "2k", 1, 4, "sg13g2_a21oi_1", 5),
            widths.Row("aoi21", "10k", 1, 5, "sg13g2_a21oi_1", 5),
            widths.Row("aoi21", "40k", 2, 8, "sg13g2_a21oi_2", 8)]
    by_rstar = {row.rstar: row for row in rows}
    ordered = [by_rstar[rstar] for rstar in order] + [by_rstar["40k"]]
    widest = widths.widest_unfolded(ordered, "aoi21")
    assert (widest.rstar, widest.sites) == ("10k", 5)


def test_widest_unfolded_when_every_row_is_folded():
    rows = [widths.Row("inv", "2k", 2, 4, "sg13g2_inv_2", 4)]
    assert widths.widest_unfolded(rows, "inv") is None
    cells = widths.summary_cells(("inv", None, "sg13g2_inv_1", 3))
    assert cells == ("inv", "all folded", "", "sg13g2_inv_1", "3", "")


@pytest.mark.parametrize("first, second", [(6, 7), (7, 6)])
def test_summary_gives_widest_against_the_x1_cell(sweep, kit_lef, first, second):
    write_gate(sweep, "2k", "aoi22", first, 1)
    write_gate(sweep, "10k", "aoi22", second, 1)
    kit = widths.Kit(kit_lef)
    rows = widths.read_sweep(sweep, RSTARS, kit)
    entry = {gate: (widest, cell, sites) for gate, widest, cell, sites in widths.summary(rows, kit)}
    widest, cell, sites = entry["aoi22"]
    wider_at = "2k" if first > second else "10k"
    assert (widest.sites, widest.rstar, cell, sites) == (7, wider_at, "sg13g2_a22oi_1", 6)


# ----------------------------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------------------------

def test_rst_table_names_its_generator(sweep, kit_lef, capsys, tmp_path):
    write_gate(sweep, "2k", "oai21", 9, 2)
    target = tmp_path / "widths.rst"
    status, _, _ = run(sweep, capsys, "--rst", str(target))
    lines = target.read_text().splitlines()
    assert status == 0
    assert lines[0] == ".. generated by python -m zupitch.widths"
    assert lines.count(".. list-table:: Slice widths in 0.48 um sites") == 1
    assert widths.NOTES in lines
    assert "     - no kit cell" in lines


# ----------------------------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------------------------

GARBLED = {
    "no gate LEF":       ("inv/inv.lef",        None,                                    "No such file"),
    "no stick":          ("inv/inv.stick.json", None,                                    "No such file"),
    "LEF without SIZE":  ("inv/inv.lef",        "MACRO inv\n  CLASS CORE ;\nEND inv\n",  "inv has no SIZE"),
    "SIZE unreadable":   ("inv/inv.lef",        gate_lef("inv", "1.44mm"),               "unreadable SIZE"),
    "SIZE without BY":   ("inv/inv.lef",        "MACRO inv\n  SIZE 1.44 ;\nEND inv\n",   "unreadable SIZE"),
    "SIZE twice":        ("inv/inv.lef",        gate_lef("inv", "1.44 BY 1 ;\n SIZE 1"), "second SIZE"),
    "SIZE off the grid": ("inv/inv.lef",        gate_lef("inv", "1.50"),                 "not a whole number"),
    "SIZE of no width":  ("inv/inv.lef",        gate_lef("inv", "0"),                    "unreadable SIZE"),
    "other macro":       ("inv/inv.lef",        gate_lef("nand2", "1.44"),               "no MACRO inv"),
    "MACRO without END": ("inv/inv.lef",        "MACRO inv\n  SIZE 1.44 BY 3.78 ;\n",    "has no END"),
    "stick not JSON":    ("inv/inv.stick.json", '{"fold": 1',                            "not JSON"),
    "stick not a dict":  ("inv/inv.stick.json", "[1]",                                   "no whole fold"),
    "no fold":           ("inv/inv.stick.json", '{"cell": "inv"}',                       "no whole fold"),
    "fold as text":      ("inv/inv.stick.json", '{"fold": "1"}',                         "no whole fold"),
    "fold as float":     ("inv/inv.stick.json", '{"fold": 1.0}',                         "no whole fold"),
    "fold as bool":      ("inv/inv.stick.json", '{"fold": true}',                        "no whole fold"),
    "fold of zero":      ("inv/inv.stick.json", '{"fold": 0}',                           "no whole fold"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_sweep_fails_in_one_line(sweep, kit_lef, capsys, case):
    name, text, message = GARBLED[case]
    path = sweep / "10k" / name
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    status, out, err = run(sweep, capsys)
    assert status == 2 and out == ""
    assert len(err) == 1 and err[0].startswith("widths: ") and message in err[0]


def test_missing_kit_lef_fails(sweep, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    status, out, err = run(sweep, capsys)
    assert status == 2 and out == ""
    assert len(err) == 1 and "sg13g2_stdcell.lef: No such file" in err[0]


@pytest.mark.parametrize("cell, message", [("sg13g2_nor2_1", "no MACRO sg13g2_nor2_1"),
                                           ("CoreSite", "no SITE CoreSite")])
def test_kit_cell_absent_fails(sweep, kit_lef, capsys, cell, message):
    text = kit_lef.read_text()
    start = text.index(f"MACRO {cell}\n" if cell.startswith("sg13g2") else f"SITE  {cell}\n")
    end = text.index(f"END  {cell}\n" if cell == "CoreSite" else f"END {cell}\n") + len(f"END {cell}\n")
    kit_lef.write_text(text[:start] + text[end:])
    status, out, err = run(sweep, capsys)
    assert status == 2 and out == ""
    assert len(err) == 1 and message in err[0]


def test_missing_sweep_folder_fails(tmp_path, kit_lef, capsys):
    status, _, err = run(tmp_path / "nosweep", capsys)
    assert status == 2
    assert len(err) == 1 and "not a folder" in err[0]


def test_missing_rstar_folder_fails(sweep, kit_lef, capsys):
    status = widths.main([str(sweep), "--rstars", "2k,10k,40k"])
    err = capsys.readouterr().err.splitlines()
    assert status == 2
    assert len(err) == 1 and "40k/inv/inv.lef" in err[0]


@pytest.mark.parametrize("rstars, message", [("2k,,10k", "empty R*"), ("2k,ten", "not a number"),
                                             ("2k,0", "above zero"), ("2k,2k", "given twice")])
def test_bad_rstars_fail(sweep, kit_lef, capsys, rstars, message):
    status = widths.main([str(sweep), "--rstars", rstars])
    err = capsys.readouterr().err.splitlines()
    assert status == 2
    assert len(err) == 1 and message in err[0]


def test_missing_argument_fails_in_one_line(capsys):
    status = widths.main(["--rstars", "2k"])
    err = capsys.readouterr().err.splitlines()
    assert status == 2
    assert len(err) == 1 and "SWEEPDIR" in err[0]


def test_unwritable_rst_fails(sweep, kit_lef, capsys, tmp_path):
    status, _, err = run(sweep, capsys, "--rst", str(tmp_path / "nofolder" / "widths.rst"))
    assert status == 2
    assert len(err) == 1 and "--rst" in err[0]


def test_site_grid_tolerance():
    assert widths.sites_of(1.44, 0.48, "inv") == 3
    assert widths.sites_of(1.4404, 0.48, "inv") == 3
    with pytest.raises(InputError, match="not a whole number"):
        widths.sites_of(1.4406, 0.48, "inv")
    with pytest.raises(InputError, match="not a whole number"):
        widths.sites_of(0.2, 0.48, "inv")


# ----------------------------------------------------------------------------------------------
# Pin size
# ----------------------------------------------------------------------------------------------

# Every pin of the small kit LEF is 0.21 by 0.62 um
KIT_PIN = 0.21 * 0.62


@pytest.mark.parametrize("height, passes", [(KIT_PIN / 0.30, True), (KIT_PIN / 0.30 - 0.005, False)])
def test_pin_against_the_kits_smallest(sweep, kit_lef, capsys, height, passes):
    write_gate(sweep, "10k", "aoi21", 5, 1, pin=(0.30, round(height, 4) + (0.0001 if passes else 0)))
    status, _, err = run(sweep, capsys)
    assert (status == 0) == passes
    if not passes:
        assert len(err) == 1 and "aoi21 at R* 10k" in err[0] and "smallest pin" in err[0]


def _two_cells(tmp_path, first, second, width=2.4):
    macros = ""
    for name, area in (("sg13g2_one_1", first), ("sg13g2_two_1", second)):
        macros += (f"MACRO {name}\n  SIZE {width} BY 3.78 ;\n  PIN A\n    USE SIGNAL ;\n    PORT\n"
                   f"      LAYER Metal1 ;\n        RECT 0 0 1 {area} ;\n    END\n  END A\nEND {name}\n")
    path = tmp_path / "two.lef"
    path.write_text("SITE CoreSite\n  SIZE 0.48 BY 3.78 ;\nEND CoreSite\n" + macros)
    return widths.Kit(path)


@pytest.mark.parametrize("first, second", [(0.12, 0.15), (0.15, 0.12)])
def test_kit_smallest_pin_either_order(tmp_path, first, second):
    kit = _two_cells(tmp_path, first, second)
    assert kit.smallest_pin(5) == pytest.approx(0.12)


def test_kit_pin_of_the_nearest_narrower_width(tmp_path):
    kit = _two_cells(tmp_path, 0.12, 0.15)
    assert kit.smallest_pin(7) == pytest.approx(0.12)
    with pytest.raises(InputError, match="no cell of 4 sites or fewer"):
        kit.smallest_pin(4)


def test_gate_without_signal_pin_fails(sweep, kit_lef, capsys):
    (sweep / "10k" / "inv" / "inv.lef").write_text("MACRO inv\n  SIZE 1.44 BY 3.78 ;\nEND inv\n")
    status, _, err = run(sweep, capsys)
    assert status == 2
    assert len(err) == 1 and "no signal pin" in err[0]


def test_unreadable_pin_rectangle_fails(tmp_path):
    path = tmp_path / "bad.lef"
    path.write_text("MACRO x\n  PIN A\n    PORT\n      LAYER Metal1 ;\n        RECT 0 0 one 1 ;\n"
                    "    END\n  END A\nEND x\n")
    with pytest.raises(InputError, match="unreadable RECT"):
        widths.pin_areas(path)
