# ----------------------------------------------------------------------------------------------
# test_compare.py: cell figures read from Liberty for the datasheet
# ----------------------------------------------------------------------------------------------

from pathlib import Path

import pytest

from zupitch import char, compare, latchtime, liberty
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


# ----------------------------------------------------------------------------------------------
# Latches of the case library
# ----------------------------------------------------------------------------------------------

LATCH   = CASES / "compare_latch.lib"
BIT     = latchtime.LATCHES["zu_lat_x1"]
KIT     = latchtime.LATCHES["sg13g2_dlhq_1"]
SLEW_NS = 0.0966                    # middle of 0.0186 and 0.1746, the first cell of every case grid
LOAD_PF = 0.0234                    # middle of 0.001 and 0.0458


@pytest.fixture(scope="module")
def latches():
    return liberty.read(LATCH)


def _figures(found):
    return {key: found[key] for key in ("area_um2", "data_ps", "enable_ps", "setup_ps", "hold_ps", "width_ps",
                                        "leakage_pw", "energy_fj")}


@pytest.mark.parametrize("cell", ["lat_rise", "lat_fall"])
def test_bit_latch_figures(latches, cell):
    # Every table at the middle of its first cell gives the mean of its four corners. The worse edge
    # is rise in lat_rise and fall in lat_fall.
    #   D to QN       (0.10 + 0.20 + 0.30 + 0.40) / 4 = 0.25 ns against 0.20 ns
    #   WL to QN      (0.12 + 0.22 + 0.32 + 0.42) / 4 = 0.27 ns against 0.23 ns
    #   setup         (0.040 + 0.060 + 0.080 + 0.100) / 4 = 0.070 ns against 0.050 ns
    #   hold          (-0.010 + 0.030 - 0.050 - 0.010) / 4 = -0.010 ns against -0.030 ns
    #   pulse width   (0.100 + 0.300) / 2 = 0.200 ns
    #   energy        (0.002 + 0.004 + 0.006 + 0.010) / 4 = 0.0055 pJ, the 9 pJ table with a condition left out
    found = compare.latch_summary(latches, cell, BIT, SLEW_NS, LOAD_PF)
    assert _figures(found) == pytest.approx({
        "area_um2":   10.8864,
        "data_ps":    250.0,
        "enable_ps":  270.0,
        "setup_ps":   70.0,
        "hold_ps":    -10.0,
        "width_ps":   200.0,
        "leakage_pw": 50.0,
        "energy_fj":  5.5,
    })
    assert found["cap_ff"] == pytest.approx({"D": 4.0, "WL": 1.5, "WLB": 1.6})


def test_kit_like_latch_figures(latches):
    # The same mean of four corners. Fall is the worse edge of D to Q and of the hold, rise of GATE
    # to Q and of the setup.
    #   D to Q        (0.24 + 0.34 + 0.44 + 0.54) / 4 = 0.39 ns against 0.35 ns
    #   GATE to Q     (0.16 + 0.26 + 0.36 + 0.46) / 4 = 0.31 ns against 0.29 ns
    #   setup         (0.100 + 0.080 + 0.200 + 0.180) / 4 = 0.140 ns against 0.035 ns
    #   hold          (-0.040 + 0.080 - 0.150 - 0.030) / 4 = -0.035 ns against -0.130 ns
    #   pulse width   (0.060 + 0.300) / 2 = 0.180 ns
    #   energy        (0.014 + 0.016 + 0.012 + 0.014) / 4 = 0.014 pJ, the 9 pJ tables of the inputs left out
    found = compare.latch_summary(latches, "lat_kit", KIT, SLEW_NS, LOAD_PF)
    assert _figures(found) == pytest.approx({
        "area_um2":   30.8448,
        "data_ps":    390.0,
        "enable_ps":  310.0,
        "setup_ps":   140.0,
        "hold_ps":    -35.0,
        "width_ps":   180.0,
        "leakage_pw": 370.0,
        "energy_fj":  14.0,
    })
    assert found["cap_ff"] == pytest.approx({"D": 2.3, "GATE": 2.5})


def test_data_and_clock_slews_on_their_own_axes(latches):
    # Data slew 0.0186 ns and clock slew 0.1746 ns, both grid points, at 0.001 pF. Swapped slews
    # would give 0.30 and 0.22 ns for the arcs, 0.080 ns for the setup, -0.050 ns for the hold and
    # 0.100 ns for the pulse width.
    found = compare.latch_summary(latches, "lat_rise", BIT, 0.0186, 0.001, clock_slew_ns=0.1746)
    assert found["data_ps"] == pytest.approx(100.0)
    assert found["enable_ps"] == pytest.approx(320.0)
    assert found["setup_ps"] == pytest.approx(60.0)
    assert found["hold_ps"] == pytest.approx(30.0)
    assert found["width_ps"] == pytest.approx(300.0)


def test_point_at_the_end_of_the_axes(latches):
    found = compare.latch_summary(latches, "lat_rise", BIT, 0.1746, 0.0458)
    assert found["data_ps"] == pytest.approx(400.0)


@pytest.mark.parametrize("slew, load, clock, message", [
    (0.1747, 0.0234, 0.0966, "pin QN combinational from D cell_rise: point 0.1747 outside index_1"),
    (0.0185, 0.0234, 0.0966, "pin QN combinational from D cell_rise: point 0.0185 outside index_1"),
    (0.0966, 0.0459, 0.0966, "pin QN combinational from D cell_rise: point 0.0459 outside index_2"),
    (0.0966, 0.0234, 0.1747, "pin QN rising_edge from WL cell_rise: point 0.1747 outside index_1"),
], ids=["data slew above", "data slew below", "load above", "clock slew above"])
def test_point_past_the_axes(latches, slew, load, clock, message):
    with pytest.raises(InputError, match=message):
        compare.latch_summary(latches, "lat_rise", BIT, slew, load, clock_slew_ns=clock)


def test_table_over_index_1():
    # Middle of the second interval: (0.300 + 3.000) / 2 = 1.650
    width = liberty.Profile((0.0186, 0.1746, 2.5074), (0.100, 0.300, 3.000))
    assert width.lookup(1.341) == pytest.approx(1.650)
    assert width.lookup(2.5074) == pytest.approx(3.000)
    for point in (2.5075, 0.0185):
        with pytest.raises(InputError, match=f"point {point:g} outside index_1 0.0186 to 2.5074"):
            width.lookup(point)


def _broken(tmp_path, old, new, cell):
    """The case library with one change, inside one cell or, without a cell, in the header."""
    text = LATCH.read_text()
    start = text.index(f"cell ({cell})") if cell else 0
    end = text.index("cell (", start + 1)
    part = text[start:end]
    assert old in part, old
    path = tmp_path / "broken.lib"
    path.write_text(text[:start] + part.replace(old, new, 1) + text[end:])
    return liberty.read(path)


LATCH_GROUP = 'latch (IQ,IQN) {\n      data_in : "D";\n      enable : "WL";\n    }'
WLB_PIN     = 'pin (WLB) {\n      direction : "input";\n      capacitance : 0.0016;\n    }'


@pytest.mark.parametrize("old, new, cell, message", [
    (LATCH_GROUP, "", "lat_rise", r"cell \(lat_rise\): 0 groups latch"),
    ('enable : "WL";', 'enable : "WLB";', "lat_rise", "latch enable 'WLB', the roles give WL"),
    ('function : "IQN";', 'function : "IQ";', "lat_rise", "with function 'IQ', the roles give an output with "
                                                          "function IQN"),
    ("setup_falling", "setup_rising", "lat_rise", "pin D: 0 setup_falling timing groups related to WL"),
    ("hold_falling", "hold_rising", "lat_rise", "pin D: 0 hold_falling timing groups related to WL"),
    ("min_pulse_width", "minimum_period", "lat_rise", "pin WL: 0 min_pulse_width timing groups related to WL"),
    ('related_pin : "WL";\n        timing_type : setup_falling;',
     'related_pin : "WLB";\n        timing_type : setup_falling;', "lat_rise",
     "pin D: 0 setup_falling timing groups related to WL"),
    ("fall_constraint (constraint_3x3)", "fall_limit (constraint_3x3)", "lat_rise",
     "pin D setup_falling fall_constraint: Liberty group timing \\(\\): 0 groups fall_constraint"),
    ('related_pin : "WL";\n        timing_sense : non_unate;\n        timing_type : rising_edge;',
     'related_pin : "D";\n        timing_sense : non_unate;\n        timing_type : combinational;', "lat_rise",
     "pin QN: 2 combinational timing groups related to D, need exactly 1"),
    ('related_pin : "WL";\n        rise_power', 'related_pin : "WL";\n        when : "D";\n        rise_power',
     "lat_rise", "pin QN: 0 internal_power groups related to WL without a condition"),
    (WLB_PIN, "", "lat_rise", "input pins D, WL, the roles give D, WL, WLB"),
    ("capacitance : 0.0016;", "", "lat_rise", "pin WLB: no capacitance"),
    ("capacitance : 0.0016;", "capacitance : 0.0O16;", "lat_rise", "pin WLB: capacitance '0.0O16' is not a number"),
    ("cell_leakage_power : 50;", "", "lat_rise", "cell lat_rise: no cell_leakage_power"),
    ('values ("0.10, 0.20", "0.30, 0.40")', 'values ("0.10, 0.2O", "0.30, 0.40")', "lat_rise",
     "combinational from D cell_rise: Liberty table cell_rise"),
    ('values ("0.100, 0.300, 3.000")', 'values ("0.100, 0.300")', "lat_rise",
     "min_pulse_width rise_constraint: Liberty table rise_constraint: 2 values in 1 rows for 3 points"),
    ("rise_constraint (width_3)", "rise_constraint (width_9)", "lat_rise",
     "min_pulse_width rise_constraint: 0 templates named 'width_9'"),
    ("variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
     "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;", None,
     "template constraint_3x3 has variables related_pin_transition, constrained_pin_transition"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', None, "time_unit '1ps', the comparison reads 1ns"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);", None, "capacitive_load_unit"),
], ids=["no latch group", "latch enable", "output sense", "no setup", "no hold", "no pulse width",
        "setup on the complement", "no fall constraint", "second data arc", "conditional enable power",
        "no complement pin", "no capacitance", "garbled capacitance", "no leakage", "garbled delay",
        "short width table", "unknown template", "swapped template", "time unit", "load unit"])
def test_broken_latch(tmp_path, old, new, cell, message):
    library = _broken(tmp_path, old, new, cell)
    with pytest.raises(InputError, match=message):
        compare.latch_summary(library, "lat_rise", BIT, SLEW_NS, LOAD_PF)


def test_missing_latch(latches):
    with pytest.raises(InputError, match=r"0 groups cell \(nokit_lat\)"):
        compare.latch_summary(latches, "nokit_lat", KIT, SLEW_NS, LOAD_PF)


def test_latch_reports(latches):
    rows = [("lat_rise", "tt", BIT, compare.latch_summary(latches, "lat_rise", BIT, SLEW_NS, LOAD_PF)),
            ("lat_kit", "tt", KIT, compare.latch_summary(latches, "lat_kit", KIT, SLEW_NS, LOAD_PF))]
    text = compare.latch_rst(rows, SLEW_NS, LOAD_PF, {"lat_rise": ["lib/zupitch_tt.lib"],
                                                      "lat_kit": ["sg13g2_stdcell_typ_1p20V_25C.lib"]})
    assert ("The table below gives the figures of lat_rise, read from lib/zupitch_tt.lib, and of lat_kit, read "
            "from sg13g2_stdcell_typ_1p20V_25C.lib, at a slew of 0.0966 ns on data and enable and a load of "
            "0.0234 pF. The pins of lat_rise are D for data, WL for enable, WLB for its complement and QN for "
            "the output. The pins of lat_kit are D for data, GATE for enable and Q for the output.") in text
    lines = text.splitlines()
    start = lines.index("   * - Capacitance of complement")
    assert lines[start + 1:start + 3] == ["     - 1.60 fF", "     - none"]
    start = lines.index("   * - Hold of data")
    assert lines[start + 1:start + 3] == ["     - -10.0 ps", "     - -35.0 ps"]

    printed = compare.latch_table(rows, SLEW_NS, LOAD_PF).splitlines()
    assert printed[1:3] == ["lat_rise: data D, enable WL, complement WLB, output QN",
                            "lat_kit: data D, enable GATE, output Q"]
    assert printed[5].split() == ["lat_kit", "tt", "30.8448", "2.300", "2.500", "none", "390.0", "310.0",
                                  "140.0", "-35.0", "180.0", "370.0", "14.00"]


# ----------------------------------------------------------------------------------------------
# The kit's latch
# ----------------------------------------------------------------------------------------------

def test_kit_latch_at_tt():
    kit = liberty.read(compare.kit_liberty("tt"))
    found = compare.latch_summary(kit, "sg13g2_dlhq_1", KIT, SLEW_NS, LOAD_PF)

    # setup_falling of D at 0.0966 ns on both axes 0.0186 and 0.51636, share s = 0.078 / 0.49776 = 0.156702
    #   rise  row 0.0186:  0.102698 + (0.0876004 - 0.102698) s = 0.100332
    #         row 0.51636: 0.214394 + (0.190985 - 0.214394) s = 0.210726
    #         0.100332 + (0.210726 - 0.100332) s = 0.117631 ns
    #   fall  row 0.0186:  0.0464586 + (-0.0721324 - 0.0464586) s = 0.027875
    #         row 0.51636: 0.154495 + (0.033104 - 0.154495) s = 0.135473
    #         0.027875 + (0.135473 - 0.027875) s = 0.044736 ns
    # The worse is the rise constraint, 117.63 ps.
    assert found["setup_ps"] == pytest.approx(117.631, abs=0.002)

    # min_pulse_width of GATE: 0.0798035 + (0.852051 - 0.0798035) s = 0.200816 ns
    assert found["width_ps"] == pytest.approx(200.816, abs=0.002)


# ----------------------------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------------------------

@pytest.fixture
def kit_as_own(tmp_path):
    """A Liberty folder whose zupitch_tt.lib is the kit's, so the kit's latch stands on both sides."""
    (tmp_path / f"{char.LIBRARY}_tt.lib").symlink_to(compare.kit_liberty("tt"))
    return tmp_path


def test_latch_command(kit_as_own, capsys):
    report = kit_as_own / "latch.rst"
    code = compare.main(["--latch", "sg13g2_dlhq_1", "sg13g2_dlhq_1", "--corners", "tt",
                         "--lib-dir", str(kit_as_own), "--rst", str(report)])
    out, err = capsys.readouterr()
    assert (code, err) == (0, "")
    rows = [line.split() for line in out.splitlines() if line.startswith("sg13g2_dlhq_1 ")]
    assert len(rows) == 2 and rows[0] == rows[1]
    assert rows[0][8:11] == ["117.6", "-35.6", "200.8"]
    text = report.read_text()
    assert (f"read from {kit_as_own / 'zupitch_tt.lib'} and sg13g2_stdcell_typ_1p20V_25C.lib, at a slew of "
            f"0.0966 ns on data and enable and a load of 0.0234 pF.") in text
    assert ".. list-table:: sg13g2_dlhq_1 from Liberty" in text


@pytest.mark.parametrize("argv, message", [
    (["--latch", "nokit_lat", "sg13g2_dlhq_1"], "cell nokit_lat: no pin roles of a latch"),
    (["--latch", "sg13g2_dlhq_1", "sg13g2_dlhq_1", "--corners", "ff"], "corner 'ff': no kit Liberty"),
    (["--latch", "zu_lat_x1", "sg13g2_dlhq_1", "--lib-dir", "{tmp}/none"], "zupitch_tt.lib: No such file"),
    (["--latch", "zu_lat_x1", "sg13g2_dlhq_1", "--corners", "tt"],
     "zupitch_tt.lib: Liberty group library (sg13g2_stdcell_typ_1p20V_25C): 0 groups cell (zu_lat_x1)"),
    (["zu_rmux_x1", "sg13g2_a22oi_1", "--rst", "{tmp}/x.rst"], "--rst: only the latch comparison"),
    (["--latch", "sg13g2_dlhq_1", "sg13g2_dlhq_1", "--rst", "{tmp}/none/x.rst"], "no folder"),
    (["--latch", "zu_lat_x1"], "the following arguments are required: kit_cell"),
], ids=["unknown latch", "unknown corner", "no own Liberty", "latch not in Liberty", "rst without latch",
        "rst folder", "no kit cell"])
def test_latch_command_input(kit_as_own, capsys, argv, message):
    argv = [item.replace("{tmp}", str(kit_as_own)) for item in argv]
    if "--lib-dir" not in argv:
        argv += ["--lib-dir", str(kit_as_own)]
    assert compare.main(argv) == 2
    out, err = capsys.readouterr()
    assert out == "" and len(err.splitlines()) == 1
    assert err.startswith("compare: ") and message in err


def test_latch_command_without_kit(kit_as_own, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert compare.main(["--latch", "sg13g2_dlhq_1", "sg13g2_dlhq_1", "--corners", "tt",
                         "--lib-dir", str(kit_as_own)]) == 2
    assert "nokit" in capsys.readouterr().err
