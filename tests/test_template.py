# ----------------------------------------------------------------------------------------------
# test_template.py: tap spacing from the latch-up rule
# ----------------------------------------------------------------------------------------------

import pytest

from zupitch import template
from zupitch.errors import InputError


def test_tap_spacing_by_hand():
    # 2 * 20 um of LU.a, less a 2-site zu_end and one 0.48 um site on each side
    assert template.tap_spacing({"LU_a": 20.0}, 2) == pytest.approx(38.08)


def test_tap_spacing_follows_the_rule_and_the_width():
    assert template.tap_spacing({"LU_a": 21.0}, 2) == pytest.approx(40.08)
    assert template.tap_spacing({"LU_a": 20.0}, 3) == pytest.approx(37.60)


def test_tap_spacing_of_the_kit():
    assert template.tap_spacing(template.load_rules(), 2) == pytest.approx(38.08)


def test_tap_of_no_site_fails():
    with pytest.raises(InputError):
        template.tap_spacing({"LU_a": 20.0}, 0)


def test_command_prints_the_spacing(capsys):
    assert template.main(["tap-spacing"]) == 0
    assert capsys.readouterr().out == "38.08\n"


@pytest.mark.parametrize("cell", ["zu_none", "inv"])
def test_command_without_a_tap_recipe_fails(capsys, cell):
    assert template.main(["tap-spacing", "--end", cell]) == 2
    assert capsys.readouterr().err.startswith("python -m zupitch.template: cell")


def test_command_with_an_unknown_figure_fails(capsys):
    assert template.main(["tap-pitch"]) == 2
    assert "invalid choice" in capsys.readouterr().err
