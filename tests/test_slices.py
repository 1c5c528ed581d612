# ----------------------------------------------------------------------------------------------
# test_slices.py: drawn gate slices keep the row template
# ----------------------------------------------------------------------------------------------

import klayout.db as db
import pytest

from zupitch import cells, template, widths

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

    # Metal1 kept half its spacing from the sides, the rails aside
    inset = rules["M1_b"] / 2 / dbu
    rail = template.ROW["rail_half"] / dbu
    for shape in _layer(cell, layout, 8, 0).merged().each():
        box = shape.bbox()
        if box.bottom < rail or box.top > frame.top - rail:
            continue
        assert box.left >= frame.left + inset and box.right <= frame.right - inset

    # Activ kept clear of the sides
    activ = _layer(cell, layout, 1, 0).bbox()
    side = template.ROW["gate_side"] / dbu
    assert activ.left >= side - 1 and activ.right <= frame.right - side + 1

    # Pins inside the cell and clear of its sides, the rails aside
    for shape in cell.shapes(layout.layer(8, 2)).each():
        box = shape.bbox()
        if box.bottom < 0 or box.top > frame.top:
            continue
        assert box.left > frame.left and box.right < frame.right


# ----------------------------------------------------------------------------------------------
# Pin size against the kit
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("rstar", RSTARS)
@pytest.mark.parametrize("gate", sorted(cells.GATES))
def test_pins_no_smaller_than_the_kits(built, gate, rstar):
    kit = widths.Kit(template.pdk_root() / widths.KIT_LEF)
    row = widths.read_row(built, rstar, gate, kit)
    assert not row.small_pin, (row.pin, row.kit_pin)
