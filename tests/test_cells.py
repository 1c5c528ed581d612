# ----------------------------------------------------------------------------------------------
# test_cells.py: library cells built, compared and failed safely
# ----------------------------------------------------------------------------------------------

import re
import shutil

import pytest

from zupitch import cells
from zupitch.errors import InputError, ToolError

SITE_UM   = 0.48
HEIGHT_UM = 3.78
VIEWS     = {
    "zu_rmux_x1": {".gds", ".lef", ".spice", ".v"},
    "zu_end":     {".gds", ".lef", ".spice"},
}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Both library cells drawn once into one folder, as `make cells` does."""
    out_dir = tmp_path_factory.mktemp("cells")
    written = {name: cells.build_cell(name, out_dir=out_dir) for name in VIEWS}
    return out_dir, written


def _snapshot(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted(folder.rglob("*"))
            if path.is_file()}


def _entries(out_dir):
    return sorted(path.name for path in out_dir.iterdir()) if out_dir.exists() else []


def _size(lef):
    width, height = re.search(r"^  SIZE (\S+) BY (\S+) ;$", lef, flags=re.MULTILINE).groups()
    return float(width), float(height)


# ----------------------------------------------------------------------------------------------
# Built views
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(VIEWS))
def test_views_written(built, name):
    out_dir, written = built
    suffixes = {path.suffix for path in written[name]}
    assert VIEWS[name] <= suffixes
    assert ".log" not in suffixes
    for suffix in VIEWS[name]:
        path = out_dir / name / f"{name}{suffix}"
        assert path in written[name]
        assert path.stat().st_size > 0
    if name == "zu_end":
        assert ".v" not in suffixes


def test_no_work_folders_left(built):
    out_dir, _ = built
    assert _entries(out_dir) == sorted(VIEWS)


@pytest.mark.parametrize("name", list(VIEWS))
def test_lef_size_on_site_grid(built, name):
    out_dir, _ = built
    width, height = _size((out_dir / name / f"{name}.lef").read_text())
    sites = round(width / SITE_UM)
    assert sites >= 1 and width == pytest.approx(sites * SITE_UM, abs=1e-6), width
    assert height == pytest.approx(HEIGHT_UM, abs=1e-6)


@pytest.mark.parametrize("name, cell_class", [("zu_rmux_x1", "CORE"), ("zu_end", "CORE WELLTAP")])
def test_lef_class(built, name, cell_class):
    out_dir, _ = built
    assert f"\n  CLASS {cell_class} ;\n" in (out_dir / name / f"{name}.lef").read_text()


@pytest.mark.parametrize("name", list(VIEWS))
def test_lef_pins_follow_subckt_ports(built, name):
    out_dir, _ = built
    spice = (out_dir / name / f"{name}.spice").read_text()
    ports = next(line for line in spice.splitlines() if line.startswith(".subckt ")).split()[2:]
    lef = (out_dir / name / f"{name}.lef").read_text()
    assert re.findall(r"^  PIN (\S+)$", lef, flags=re.MULTILINE) == ports


@pytest.mark.parametrize("name", list(VIEWS))
def test_rebuilt_lef_equals_committed(built, name):
    out_dir, _ = built
    committed = cells.ROOT / "lef" / f"{name}.lef"
    assert (out_dir / name / f"{name}.lef").read_bytes() == committed.read_bytes()


# ----------------------------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(VIEWS))
def test_missing_klayout_keeps_previous_build(built, tmp_path, monkeypatch, name):
    # Copy the built folder. A faulty build then cannot spoil the shared one.
    source, _ = built
    out_dir = tmp_path / "cells"
    shutil.copytree(source / name, out_dir / name)
    before = _snapshot(out_dir / name)

    monkeypatch.setattr(cells.shutil, "which", lambda command: None)
    with pytest.raises(ToolError, match="klayout not found"):
        cells.build_cell(name, out_dir=out_dir)

    assert _snapshot(out_dir / name) == before
    assert _entries(out_dir) == [name]


def test_recipe_rstar_given_again_is_accepted(tmp_path, monkeypatch):
    # Stop the build at the drawing step, which comes after the R* check
    monkeypatch.setattr(cells.shutil, "which", lambda command: None)
    with pytest.raises(ToolError, match="klayout not found"):
        cells.build_cell("zu_rmux_x1", rstar=10e3, out_dir=tmp_path / "cells")


def test_unknown_cell(tmp_path):
    out_dir = tmp_path / "cells"
    with pytest.raises(InputError, match="cell nokit: no recipe"):
        cells.build_cell("nokit", rstar=6e3, out_dir=out_dir)
    assert _entries(out_dir) == []


def test_rstar_against_recipe(tmp_path):
    out_dir = tmp_path / "cells"
    with pytest.raises(InputError, match="recipe sets R\\* = 10k, not 20000"):
        cells.build_cell("zu_rmux_x1", rstar=20e3, out_dir=out_dir)
    assert _entries(out_dir) == []


@pytest.mark.parametrize("name, rstar", [("zu_rmux_x1", None), ("nand2", 6e3)])
def test_missing_calibration(tmp_path, monkeypatch, name, rstar):
    empty = tmp_path / "calib"
    empty.mkdir()
    monkeypatch.setattr(cells, "CALIB_DIR", empty)
    out_dir = tmp_path / "cells"
    with pytest.raises(InputError, match="calibration .*tt.toml"):
        cells.build_cell(name, rstar=rstar, out_dir=out_dir)
    assert _entries(out_dir) == []


def test_unknown_corner(tmp_path):
    out_dir = tmp_path / "cells"
    with pytest.raises(InputError, match="corner 'nokit': unknown"):
        cells.build_cell("nand2", rstar=6e3, out_dir=out_dir, corner="nokit")
    assert _entries(out_dir) == []


def test_corner_against_recipe(tmp_path):
    out_dir = tmp_path / "cells"
    with pytest.raises(InputError, match="recipe sizes at corner tt, not ss"):
        cells.build_cell("zu_rmux_x1", out_dir=out_dir, corner="ss")
    assert _entries(out_dir) == []
