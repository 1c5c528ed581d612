# ----------------------------------------------------------------------------------------------
# test_slices.py: drawn gate slices keep the row template
# ----------------------------------------------------------------------------------------------

import klayout.db as db
import pytest

from zupitch import cells, template

RSTARS = ("6k", "20k")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("slices")
    for rstar in RSTARS:
        for gate in cells.GATES:
            cells.build_cell(gate, rstar=cells.parse_value(rstar), out_dir=out / rstar)
    return out


def _layer(cell, layout, layer, datatype):
    return db.Region(cell.shapes(layout.layer(layer, datatype)))


@pytest.mark.parametrize("rstar", RSTARS)
@pytest.mark.parametrize("gate", sorted(cells.GATES))
def test_row_template(built, gate, rstar):
    rules = template.load_rules()
    layout = db.Layout()
    layout.read(str(built / rstar / gate / f"{gate}.gds"))
    cell = layout.cell(gate)
    dbu = layout.dbu
    frame = _layer(cell, layout, 189, 0).bbox()

    # Whole sites, one row tall
    assert frame.left == 0 and frame.bottom == 0
    assert round(frame.width() * dbu / template.ROW["site"], 6) % 1 == 0
    assert frame.height() * dbu == pytest.approx(template.ROW["height"])

    # Metal2 inset from both sides by half its spacing
    inset = rules["Mn_b"] / 2 / dbu
    metal2 = _layer(cell, layout, 10, 0).bbox()
    assert metal2.left >= frame.left + inset and metal2.right <= frame.right - inset

    # Activ kept clear of the sides
    activ = _layer(cell, layout, 1, 0).bbox()
    side = template.ROW["side"] / dbu
    assert activ.left >= side - 1 and activ.right <= frame.right - side + 1

    # Pins inside the cell and clear of its sides, the rails aside
    for shape in cell.shapes(layout.layer(8, 2)).each():
        box = shape.bbox()
        if box.bottom < 0 or box.top > frame.top:
            continue
        assert box.left > frame.left and box.right < frame.right
