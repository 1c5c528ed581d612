# ----------------------------------------------------------------------------------------------
# test_compare.py: cell figures read from Liberty for the datasheet
# ----------------------------------------------------------------------------------------------

from pathlib import Path

import pytest

from zupitch import compare, liberty
from zupitch.errors import InputError

CASES = Path(__file__).with_name("cases")


@pytest.fixture(scope="module")
def library():
    return liberty.read(CASES / "compare_small.lib")


@pytest.mark.parametrize("cell", ["slow_a", "slow_b"])
def test_worst_arc_on_either_input(library, cell):
    # At the middle of the grid the slow arc gives 0.45 ns rise and 0.35 ns fall
    figures = compare.summary(library, cell, 0.15, 0.015)
    assert figures["delay_ps"] == pytest.approx(450.0)
    assert figures["slew_ps"] == pytest.approx(500.0)


def test_energy_leaves_out_conditional_tables(library):
    figures = compare.summary(library, "slow_a", 0.1, 0.01)
    assert figures["energy_fj"] == pytest.approx(2.0)
    assert figures["cap_ff"] == {"A": pytest.approx(2.0), "B": pytest.approx(3.0)}


def test_point_past_the_axis(library):
    with pytest.raises(InputError, match="outside index_2"):
        compare.summary(library, "slow_a", 0.15, 0.0201)


def test_missing_cell(library):
    with pytest.raises(InputError, match="0 groups cell \\(nokit_cell\\)"):
        compare.summary(library, "nokit_cell", 0.15, 0.015)
