# ----------------------------------------------------------------------------------------------
# test_cli.py: exit codes and messages of bad input
# ----------------------------------------------------------------------------------------------

import pytest

from zupitch import cli

KIT = ["--rn0", "10k", "--rp0", "20k", "--rstar", "10k"]


def _fails(capsys, argv):
    """Run one command that must fail on its input and return its single error line."""
    code = cli.main(argv)
    out, err = capsys.readouterr()
    assert code == 2, argv
    assert out == "", argv
    assert len(err.splitlines()) == 1 and err.endswith("\n"), err
    assert err.startswith("zupitch: "), err
    return err


# ----------------------------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("expression, message", [
    ("!(A*B",     "ends early"),
    ("A^B",       "unknown operator '^'"),
    ("",          "expression: empty"),
    ("!(A*0)",    "constant function"),
    ("!(A*1)",    "constant operand"),
    ("!(A*!B)",   "not unate"),
])
def test_bad_expression(capsys, expression, message):
    assert message in _fails(capsys, ["size", expression, *KIT])


def test_binate_constant_reported_as_constant(capsys):
    err = _fails(capsys, ["size", "A+!A", *KIT])
    assert "constant function" in err and "not unate" not in err


# ----------------------------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("options, message", [
    (["--rn0", "10k", "--rp0", "20k", "--rstar", "0"],          "must be above zero"),
    (["--rn0", "10k", "--rp0", "20k", "--rstar=-10k"],          "must be above zero"),
    (["--rn0", "10k", "--rp0", "20k", "--rstar", "-10000"],     "must be above zero"),
    (["--rn0", "10k", "--rp0", "20k", "--rstar", "ten"],        "not a number"),
    (["--rn0", "10k", "--rp0", "20k"],                          "resistance mode needs --rstar"),
    (["--rp0", "20k", "--rstar", "10k"],                        "resistance mode needs --rstar"),
    (["--rp0", "20k", "--rstar", "10k", "--corner", "tt"],      "give both --rn0 and --rp0"),
    (["--r", "2.42", "--corner", "tt"],                         "either --r or"),
    (["--rstar", "10k", "--corner", "nokit"],                   "nokit"),
    ([*KIT, "--r", "2.42"],                                     "either --r or"),
    (["--r", "0"],                                              "must be above zero"),
    (["--r", "2.42", "--each"],                                 "--each belongs to resistance mode"),
])
def test_bad_size_options(capsys, options, message):
    assert message in _fails(capsys, ["size", "!(A*B)", *options])


def test_size_without_expression(capsys):
    _fails(capsys, ["size"])


# ----------------------------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------------------------

def test_calib_unknown_corner(capsys):
    assert "nokit" in _fails(capsys, ["calib", "--corner", "nokit"])


def test_cell_unknown_corner(capsys, tmp_path):
    assert "nokit" in _fails(capsys, ["cell", "nand2", "--rstar", "10k", "--corner", "nokit",
                                      "-o", str(tmp_path)])
    assert list(tmp_path.iterdir()) == []


# ----------------------------------------------------------------------------------------------
# Good input
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("options", [KIT, [*KIT, "--each"], ["--r", "2.42"]])
def test_good_input_prints_report(capsys, options):
    assert cli.main(["size", "!(A*B+C)", *options]) == 0
    out, err = capsys.readouterr()
    assert err == ""
    assert out.splitlines()[0] == "function: !(A*B+C)"


@pytest.mark.parametrize("options, mode", [
    (["--rn0", "10k", "--rp0", "20k", "--rstar", "10k", "--corner", "ss"],  "resistance"),
    (["--rstar", "10k", "--corner", "ss"],                                  "resistance, R0(m) of ss"),
])
def test_corner_prints_prediction(capsys, options, mode):
    assert cli.main(["size", "!(A*B+C)", *options]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[1] == f"mode: {mode}"
    assert sum(line.startswith("predicted worst path at ss from R0(m): nmos ") for line in out) == 1
