# ----------------------------------------------------------------------------------------------
# test_liberty.py: Liberty reader and table look-up
# ----------------------------------------------------------------------------------------------

from pathlib import Path

import pytest

from zupitch import liberty
from zupitch.errors import InputError

SMALL = Path(__file__).with_name("cases") / "liberty_small.lib"


def _write(tmp_path, text):
    path = tmp_path / "library.lib"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------------------------

def test_small_library():
    library = liberty.read(SMALL)
    assert (library.kind, library.args) == ("library", ["small"])
    assert library.attrs["delay_model"] == "table_lookup"
    assert library.attrs["time_unit"] == "1ns"
    assert library.one("capacitive_load_unit").args == ["1", "pf"]

    # Comment dropped with the group inside it
    assert [cell.args for cell in library.find("cell")] == [["zu_nand2_x1"]]

    cell = library.one("cell", "zu_nand2_x1")
    assert cell.attrs["area"] == "5.4432"
    assert [pin.args[0] for pin in cell.find("pin")] == ["A", "B", "Y"]
    output = cell.one("pin", "Y")
    assert output.attrs["function"] == "!(A&B)"
    timing = output.one("timing")
    assert (timing.args, timing.attrs["related_pin"]) == ([], "A")

    # Rows joined across the continuation lines
    table = liberty.Table.of(timing.one("cell_rise"))
    assert table.index_1 == (0.0186, 0.0966, 0.174)
    assert table.index_2 == (0.001, 0.0234, 0.039)
    assert table.values == ((0.0105, 0.0301, 0.0452), (0.0198, 0.0412, 0.0566), (0.0263, 0.0497, 0.0658))


def test_file_ending_inside_a_group(tmp_path):
    text = SMALL.read_text()
    path = _write(tmp_path, text[:text.index("cell_fall")])
    with pytest.raises(InputError, match="ends inside a group"):
        liberty.read(path)


@pytest.mark.parametrize("text", ["", "cell (zu_nand2_x1) {\n  area : 5.4432;\n}\n"])
def test_file_without_a_library_group(tmp_path, text):
    with pytest.raises(InputError, match="no library group"):
        liberty.read(_write(tmp_path, text))


def test_missing_file(tmp_path):
    with pytest.raises(InputError, match="none.lib"):
        liberty.read(tmp_path / "none.lib")


def test_unterminated_string(tmp_path):
    with pytest.raises(InputError, match="unreadable text"):
        liberty.read(_write(tmp_path, 'library (small) {\n  time_unit : "1ns;\n}\n'))


# ----------------------------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------------------------

def test_table_rows_short_of_index_1(tmp_path):
    text = SMALL.read_text().replace('            "0.0263, 0.0497, 0.0658" \\\n', "")
    text = text.replace('"0.0198, 0.0412, 0.0566", \\', '"0.0198, 0.0412, 0.0566" \\')
    timing = liberty.read(_write(tmp_path, text)).one("cell", "zu_nand2_x1").one("pin", "Y").one("timing")
    assert liberty.Table.of(timing.one("cell_fall")).values[1][1] == 0.0357
    with pytest.raises(InputError, match="cell_rise: 2 rows for 3 x 3"):
        liberty.Table.of(timing.one("cell_rise"))


# An axis must rise strictly. A repeated value would divide by zero and a turning one bisect wrongly.
@pytest.mark.parametrize("index", ["0.0186, 0.174, 0.174", "0.0186, 0.174, 0.0966"])
def test_index_not_rising(tmp_path, index):
    text = SMALL.read_text().replace('index_1 ("0.0186, 0.0966, 0.174");', f'index_1 ("{index}");')
    timing = liberty.read(_write(tmp_path, text)).one("cell", "zu_nand2_x1").one("pin", "Y").one("timing")
    last = float(index.split(",")[-1])
    with pytest.raises(InputError, match="index_1"):
        liberty.Table.of(timing.one("cell_rise")).lookup(last, 0.0234)


def test_lookup_between_grid_points():
    table = liberty.Table((0.1, 0.3), (0.01, 0.03), ((1.0, 2.0), (3.0, 5.0)))

    # Halfway along index_1 and a quarter along index_2, so the corner weights are
    # 3/8, 1/8, 3/8 and 1/8, and 3/8 + 2/8 + 9/8 + 5/8 = 2.375
    assert table.lookup(0.2, 0.015) == pytest.approx(2.375, rel=1e-12)
    assert table.lookup(0.1, 0.01) == 1.0
