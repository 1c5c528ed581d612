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


def _broken(tmp_path, old, new, cell, source=LATCH):
    """The case library with one change, inside one cell or, without a cell, in the header."""
    text = source.read_text()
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
# Gates of the case library
# ----------------------------------------------------------------------------------------------

GATE      = CASES / "compare_gate.lib"
GATE_SLEW = 0.15                    # middle of the 2 x 2 grid of every case table
GATE_LOAD = 0.015


@pytest.fixture(scope="module")
def gates():
    return liberty.read(GATE)


def _gate_figures(found):
    return {key: found[key] for key in ("sites", "area_um2", "delay_rise_ps", "delay_fall_ps", "slew_rise_ps",
                                        "slew_fall_ps", "leakage_pw", "energy_fj")}


@pytest.mark.parametrize("cell", ["gate_a", "gate_b"])
def test_gate_worst_arc_on_either_input(gates, cell):
    # Means of four corners. gate_a rises slowest from A and falls slowest from B, gate_b the other way.
    #   output rising   0.45 ns against 0.25 ns, slew 0.35 ns against 0.25 ns
    #   output falling  0.35 ns against 0.25 ns, slew 0.35 ns against 0.20 ns
    #   energy          (0.001 + 0.003 + 0.002 + 0.006) / 4 = 0.003 pJ, the 9 pJ table with a condition left out
    found = compare.gate_summary(gates, cell, GATE_SLEW, GATE_LOAD)
    assert _gate_figures(found) == pytest.approx({
        "sites":         2,
        "area_um2":      3.6288,
        "delay_rise_ps": 450.0,
        "delay_fall_ps": 350.0,
        "slew_rise_ps":  350.0,
        "slew_fall_ps":  350.0,
        "leakage_pw":    20.0,
        "energy_fj":     3.0,
    })
    assert found["cap_ff"] == pytest.approx({"A": 2.0, "B": 3.0})


def test_gate_worst_arc_on_either_condition(gates):
    # A rises slowest on its arc with the condition B (0.55 against 0.25 ns, slew 0.45 against 0.25 ns)
    # and falls slowest on its plain arc (0.45 against 0.15 ns, slew 0.35 against 0.15 ns)
    found = compare.gate_summary(gates, "gate_when", GATE_SLEW, GATE_LOAD)
    assert _gate_figures(found) == pytest.approx({
        "sites":         3,
        "area_um2":      5.4432,
        "delay_rise_ps": 550.0,
        "delay_fall_ps": 450.0,
        "slew_rise_ps":  450.0,
        "slew_fall_ps":  350.0,
        "leakage_pw":    30.0,
        "energy_fj":     1.0,
    })


def test_gate_ratio_both_ways(gates):
    found = {cell: compare.gate_summary(gates, cell, GATE_SLEW, GATE_LOAD) for cell in ("gate_a", "gate_when")}
    forward = compare.gate_body("gate_a", "gate_when", [("tt", found["gate_a"], found["gate_when"])])
    backward = compare.gate_body("gate_when", "gate_a", [("tt", found["gate_when"], found["gate_a"])])
    rows = {line[0]: line[1:] for line in forward}
    assert rows["Width"] == ["2 sites", "3 sites", "0.67"]
    assert rows["Delay, output rising"] == ["450.0 ps", "550.0 ps", "0.82"]
    assert rows["Capacitance of B"] == ["3.00 fF", "5.00 fF", "0.60"]
    assert rows["Energy per transition"] == ["3.00 fJ", "1.00 fJ", "3.00"]
    rows = {line[0]: line[1:] for line in backward}
    assert rows["Width"] == ["3 sites", "2 sites", "1.50"]
    assert rows["Delay, output rising"] == ["550.0 ps", "450.0 ps", "1.22"]
    assert rows["Capacitance of B"] == ["5.00 fF", "3.00 fF", "1.67"]
    assert rows["Energy per transition"] == ["1.00 fJ", "3.00 fJ", "0.33"]


def test_gate_inputs_paired_by_name(gates):
    found = {cell: compare.gate_summary(gates, cell, GATE_SLEW, GATE_LOAD) for cell in ("gate_a", "inv_one")}
    with pytest.raises(InputError, match="tt: gate_a has inputs A, B and inv_one A, the comparison pairs"):
        compare.gate_body("gate_a", "inv_one", [("tt", found["gate_a"], found["inv_one"])])


@pytest.mark.parametrize("own, kit", [(0.0, 1.0), (1.0, 0.0), (-1.0, 2.0)])
def test_ratio_of_values_not_above_zero(own, kit):
    with pytest.raises(InputError, match="Energy at tt: .* a ratio needs two values above zero"):
        compare.ratio(own, kit, "Energy at tt")


def test_ratio_of_small_values():
    assert compare.ratio(1e-9, 4e-9, "Leakage at tt") == pytest.approx(0.25)


@pytest.mark.parametrize("area, sites", [("3.6305", 2), ("5.4432", 3)])
def test_area_inside_the_site_tolerance(tmp_path, area, sites):
    library = _broken(tmp_path, "area : 3.6288;", f"area : {area};", "gate_a", GATE)
    assert compare.gate_summary(library, "gate_a", GATE_SLEW, GATE_LOAD)["sites"] == sites


B_POWER = ('related_pin : "B";\n        rise_power (power_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); '
           'values ("0.002')


@pytest.mark.parametrize("old, new, cell, message", [
    ("area : 3.6288;", "area : 3.6307;", "gate_a", "area 3.6307 um2 is not a whole number of sites"),
    ("area : 3.6288;", "area : 1.2;", "gate_a", "area 1.2 um2 is not a whole number of sites"),
    ("area : 3.6288;", "", "gate_a", "cell gate_a: no area"),
    ('direction : "output";', 'direction : "input";', "gate_a", "0 output pins, a gate has exactly 1"),
    ('pin (B) { direction : "input";', 'pin (B) { direction : "output";', "gate_a",
     "2 output pins, a gate has exactly 1"),
    ('function : "!(A*B)";', "", "gate_a", "output Y has no function"),
    ('related_pin : "B";\n        timing_sense', 'related_pin : "C";\n        timing_sense', "gate_a",
     "pin Y: 0 combinational timing groups related to B, need at least 1"),
    ('related_pin : "B";\n        timing_sense : negative_unate;\n        timing_type : combinational;',
     'related_pin : "B";\n        timing_sense : negative_unate;\n        timing_type : rising_edge;', "gate_a",
     "pin Y: 0 combinational timing groups related to B"),
    ('cell_fall (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.20',
     'fall_limit (delay_2x2) { index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("0.20', "gate_a",
     "pin Y from B cell_fall: Liberty group timing \\(\\): 0 groups cell_fall"),
    (B_POWER, B_POWER.replace('"B";', '"B";\n        when : "A";'), "gate_a",
     "pin Y: 0 internal_power groups related to B without a condition"),
    ('values ("0.30, 0.40", "0.50, 0.60")', 'values ("0.30, 0.4O", "0.50, 0.60")', "gate_a",
     "pin Y from A cell_rise: Liberty table cell_rise"),
    ('values ("0.30, 0.40", "0.50, 0.60")', 'values ("0.30, 0.40")', "gate_a",
     "pin Y from A cell_rise: Liberty table cell_rise: 1 rows for 2 x 2"),
    ("capacitance : 0.003;", "capacitance : 0.0O3;", "gate_a", "pin B: capacitance '0.0O3' is not a number"),
    ("cell_leakage_power : 20;", "", "gate_a", "cell gate_a: no cell_leakage_power"),
    ("variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;",
     "variable_1 : total_output_net_capacitance;\n    variable_2 : input_transition_time;", None,
     "template power_2x2 has variables total_output_net_capacitance, input_transition_time"),
    ('leakage_power_unit : "1pW";', 'leakage_power_unit : "1nW";', None,
     "leakage_power_unit '1nW', the comparison reads 1pW"),
], ids=["area past a site", "area under a site", "no area", "no output", "two outputs", "no function",
        "no arc from B", "sequential arc from B", "no fall table", "conditional power of B", "garbled delay",
        "short delay table", "garbled capacitance", "no leakage", "swapped power template", "leakage unit"])
def test_broken_gate(tmp_path, old, new, cell, message):
    library = _broken(tmp_path, old, new, cell, GATE)
    with pytest.raises(InputError, match=message):
        compare.gate_summary(library, "gate_a", GATE_SLEW, GATE_LOAD)


def test_missing_gate(gates):
    with pytest.raises(InputError, match=r"0 groups cell \(nokit_gate\)"):
        compare.gate_summary(gates, "nokit_gate", GATE_SLEW, GATE_LOAD)


def test_latch_is_no_gate(latches):
    with pytest.raises(InputError, match="cell lat_rise: a sequential cell, not a gate"):
        compare.gate_summary(latches, "lat_rise", SLEW_NS, LOAD_PF)


@pytest.mark.parametrize("slew, load, message", [
    (0.2001, 0.015, "pin Y from A cell_rise: point 0.2001 outside index_1"),
    (0.0999, 0.015, "pin Y from A cell_rise: point 0.0999 outside index_1"),
    (0.15, 0.0201, "pin Y from A cell_rise: point 0.0201 outside index_2"),
], ids=["slew above", "slew below", "load above"])
def test_gate_point_past_the_axes(gates, slew, load, message):
    with pytest.raises(InputError, match=message):
        compare.gate_summary(gates, "gate_a", slew, load)


def test_gate_reports(gates):
    pairs = [("tt", compare.gate_summary(gates, "gate_a", GATE_SLEW, GATE_LOAD),
              compare.gate_summary(gates, "gate_when", GATE_SLEW, GATE_LOAD))]
    text = compare.gate_rst("gate_a", "gate_when", pairs, GATE_SLEW, GATE_LOAD,
                            {"gate_a": ["build/lib/zupitch_tt.lib"], "gate_when": ["sg13g2_stdcell_typ_1p20V_25C.lib"]})
    assert text.startswith(".. generated by python -m zupitch.compare --gate gate_a gate_when from "
                           "build/lib/zupitch_tt.lib, sg13g2_stdcell_typ_1p20V_25C.lib\n")
    assert ("The table below gives the figures of gate_a, read from build/lib/zupitch_tt.lib, and of gate_when, "
            "read from sg13g2_stdcell_typ_1p20V_25C.lib, at an input slew of 0.15 ns and a load of 0.015 pF.") in text
    assert "Each ratio is the figure of gate_a over that of gate_when at the same corner." in text
    lines = text.splitlines()
    assert lines[lines.index("   * - Figure") + 1:lines.index("   * - Figure") + 4] == [
        "     - gate_a tt", "     - gate_when tt", "     - Ratio tt"]
    start = lines.index("   * - Delay, output falling")
    assert lines[start + 1:start + 4] == ["     - 350.0 ps", "     - 450.0 ps", "     - 0.78"]

    printed = compare.gate_table("gate_a", "gate_when", pairs, GATE_SLEW, GATE_LOAD).splitlines()
    assert printed[0].endswith("ratio of gate_a over gate_when")
    assert printed[1].split() == ["Figure", "gate_a", "tt", "gate_when", "tt", "Ratio", "tt"]
    assert printed[-1].split() == ["Energy", "per", "transition", "3.00", "fJ", "1.00", "fJ", "3.00"]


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
    (["zu_rmux_x1", "sg13g2_a22oi_1", "--rst", "{tmp}/x.rst"],
     "--rst: only the latch, gate and clock gate comparisons"),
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


# Figures of the kit's sg13g2_inv_1 at tt, read by hand at the grid point (0.0966 ns, 0.0234 pF)
#   cell_rise 0.127379 ns, rise_power 0.00171085 pJ, fall_power 0.00175268 pJ, capacitance 0.00286745 pF
def test_gate_command(kit_as_own, capsys):
    report = kit_as_own / "gate.rst"
    code = compare.main(["--gate", "sg13g2_inv_1", "sg13g2_inv_1", "--corners", "tt",
                         "--lib-dir", str(kit_as_own), "--rst", str(report)])
    out, err = capsys.readouterr()
    assert (code, err) == (0, "")
    rows = {line[:24].strip(): line[24:].split() for line in out.splitlines()[2:]}
    assert rows["Delay, output rising"] == ["127.4", "ps", "127.4", "ps", "1.00"]
    assert rows["Capacitance of A"] == ["2.87", "fF", "2.87", "fF", "1.00"]
    assert rows["Energy per transition"] == ["1.73", "fJ", "1.73", "fJ", "1.00"]
    assert rows["Width"] == ["3", "sites", "3", "sites", "1.00"]
    text = report.read_text()
    assert text.startswith(f".. generated by python -m zupitch.compare --gate sg13g2_inv_1 sg13g2_inv_1 from "
                           f"{kit_as_own / 'zupitch_tt.lib'}, sg13g2_stdcell_typ_1p20V_25C.lib\n")
    assert ".. list-table:: sg13g2_inv_1 and sg13g2_inv_1 from Liberty" in text


@pytest.mark.parametrize("argv, message", [
    (["--gate", "--latch", "sg13g2_inv_1", "sg13g2_inv_1"], "not allowed with argument"),
    (["--gate", "nokit_gate", "sg13g2_inv_1"], "zupitch_tt.lib: Liberty group library"),
    (["--gate", "sg13g2_inv_1", "nokit_gate"], "sg13g2_stdcell_typ_1p20V_25C.lib: Liberty group library"),
    (["--gate", "sg13g2_dlhq_1", "sg13g2_dlhq_1"], "cell sg13g2_dlhq_1: a sequential cell, not a gate"),
    (["--gate", "sg13g2_inv_1", "sg13g2_nand2_1"], "sg13g2_inv_1 has inputs A and sg13g2_nand2_1 A, B"),
    (["--gate", "sg13g2_inv_1", "sg13g2_inv_1", "--rst", "{tmp}/none/x.rst"], "no folder"),
], ids=["both kinds", "own cell missing", "kit cell missing", "latch as gate", "other inputs", "rst folder"])
def test_gate_command_input(kit_as_own, capsys, argv, message):
    argv = [item.replace("{tmp}", str(kit_as_own)) for item in argv]
    assert compare.main(argv + ["--corners", "tt", "--lib-dir", str(kit_as_own)]) == 2
    out, err = capsys.readouterr()
    assert out == "" and len(err.splitlines()) == 1
    assert err.startswith("compare: ") and message in err


# ----------------------------------------------------------------------------------------------
# Clock gates of the case library
# ----------------------------------------------------------------------------------------------

CLOCKGATE = CASES / "compare_clockgate.lib"


@pytest.fixture(scope="module")
def clockgates():
    return liberty.read(CLOCKGATE)


def _clockgate_figures(found):
    return {key: found[key] for key in ("sites", "area_um2", "delay_rise_ps", "delay_fall_ps", "setup_rise_ps",
                                        "setup_fall_ps", "hold_rise_ps", "hold_fall_ps", "leakage_pw",
                                        "energy_fj")}


def test_clockgate_latch_group_figures(clockgates):
    # Every table at the middle of its first cell gives the mean of its four corners
    #   CLK to GCLK   rise (0.20 + 0.30 + 0.40 + 0.50) / 4 = 0.35 ns, fall 0.25 ns
    #   setup         rise (0.080 + 0.100 + 0.120 + 0.140) / 4 = 0.110 ns, fall 0.050 ns
    #   hold          rise (-0.100 - 0.060 - 0.080 - 0.040) / 4 = -0.070 ns, fall -0.015 ns
    #   low pulse     (0.100 + 0.200) / 2 = 0.150 ns, no high pulse
    #   energy        (0.006 + 0.002) / 2 = 0.004 pJ, the 9 pJ tables with a condition left out
    found = compare.clockgate_summary(clockgates, "cg_latch", SLEW_NS, LOAD_PF)
    assert _clockgate_figures(found) == pytest.approx({
        "sites":         10,
        "area_um2":      18.144,
        "delay_rise_ps": 350.0,
        "delay_fall_ps": 250.0,
        "setup_rise_ps": 110.0,
        "setup_fall_ps": 50.0,
        "hold_rise_ps":  -70.0,
        "hold_fall_ps":  -15.0,
        "leakage_pw":    100.0,
        "energy_fj":     4.0,
    })
    assert found["width_ps"] == pytest.approx({"low": 150.0})
    assert found["cap_ff"] == pytest.approx({"CLK": 2.0, "GATE": 3.0})
    assert found["pins"] == {"clock": "CLK", "enable": "GATE", "output": "GCLK"}


def test_clockgate_statetable_figures(clockgates):
    # The same means over the first cell of every table, the 4 x 4 constraints included
    #   CLK to GCLK   rise (0.15 + 0.25 + 0.25 + 0.35) / 4 = 0.25 ns, fall 0.20 ns
    #   setup         rise (0.060 + 0.080 + 0.100 + 0.120) / 4 = 0.090 ns, fall 0.060 ns
    #   hold          rise (-0.070 - 0.050 - 0.050 - 0.030) / 4 = -0.050 ns, fall -0.020 ns
    #   pulses        high (0.250 + 0.350) / 2 = 0.300 ns, low 0.200 ns
    #   energy        (0.008 + 0.004) / 2 = 0.006 pJ, the passive tables of the inputs left out
    found = compare.clockgate_summary(clockgates, "cg_table", SLEW_NS, LOAD_PF)
    assert _clockgate_figures(found) == pytest.approx({
        "sites":         15,
        "area_um2":      27.216,
        "delay_rise_ps": 250.0,
        "delay_fall_ps": 200.0,
        "setup_rise_ps": 90.0,
        "setup_fall_ps": 60.0,
        "hold_rise_ps":  -50.0,
        "hold_fall_ps":  -20.0,
        "leakage_pw":    400.0,
        "energy_fj":     6.0,
    })
    assert found["width_ps"] == pytest.approx({"high": 300.0, "low": 200.0})
    assert found["cap_ff"] == pytest.approx({"CLK": 5.0, "GATE": 2.3})
    assert found["pins"] == {"clock": "CLK", "enable": "GATE", "output": "GCLK"}


def _clockgate_rows(clockgates, cell, kit_cell):
    pairs = [("tt", compare.clockgate_summary(clockgates, cell, SLEW_NS, LOAD_PF),
              compare.clockgate_summary(clockgates, kit_cell, SLEW_NS, LOAD_PF))]
    return {line[0]: line[1:] for line in compare.clockgate_body(cell, kit_cell, pairs)}


def test_clockgate_ratio_both_ways(clockgates):
    rows = _clockgate_rows(clockgates, "cg_latch", "cg_table")
    assert rows["Width"] == ["10 sites", "15 sites", "0.67"]
    assert rows["Delay, GCLK rising"] == ["350.0 ps", "250.0 ps", "1.40"]
    assert rows["Delay, GCLK falling"] == ["250.0 ps", "200.0 ps", "1.25"]
    assert rows["Setup, GATE rising"] == ["110.0 ps", "90.0 ps", "+20.0 ps"]
    assert rows["Hold, GATE rising"] == ["-70.0 ps", "-50.0 ps", "-20.0 ps"]
    assert rows["Hold, GATE falling"] == ["-15.0 ps", "-20.0 ps", "+5.0 ps"]
    assert rows["Pulse width of CLK, low"] == ["150.0 ps", "200.0 ps", "0.75"]
    assert rows["Capacitance of CLK"] == ["2.00 fF", "5.00 fF", "0.40"]
    assert rows["Capacitance of GATE"] == ["3.00 fF", "2.30 fF", "1.30"]
    assert rows["Leakage"] == ["100.0 pW", "400.0 pW", "0.25"]
    assert rows["Energy per GCLK transition"] == ["4.00 fJ", "6.00 fJ", "0.67"]

    rows = _clockgate_rows(clockgates, "cg_table", "cg_latch")
    assert rows["Width"] == ["15 sites", "10 sites", "1.50"]
    assert rows["Delay, GCLK rising"] == ["250.0 ps", "350.0 ps", "0.71"]
    assert rows["Delay, GCLK falling"] == ["200.0 ps", "250.0 ps", "0.80"]
    assert rows["Setup, GATE rising"] == ["90.0 ps", "110.0 ps", "-20.0 ps"]
    assert rows["Hold, GATE rising"] == ["-50.0 ps", "-70.0 ps", "+20.0 ps"]
    assert rows["Hold, GATE falling"] == ["-20.0 ps", "-15.0 ps", "-5.0 ps"]
    assert rows["Pulse width of CLK, low"] == ["200.0 ps", "150.0 ps", "1.33"]
    assert rows["Capacitance of CLK"] == ["5.00 fF", "2.00 fF", "2.50"]
    assert rows["Capacitance of GATE"] == ["2.30 fF", "3.00 fF", "0.77"]
    assert rows["Leakage"] == ["400.0 pW", "100.0 pW", "4.00"]
    assert rows["Energy per GCLK transition"] == ["6.00 fJ", "4.00 fJ", "1.50"]


@pytest.mark.parametrize("cell, kit_cell", [("cg_latch", "cg_table"), ("cg_table", "cg_latch")])
def test_clockgate_low_pulse_only_where_one_cell_lacks_the_high(clockgates, cell, kit_cell):
    rows = _clockgate_rows(clockgates, cell, kit_cell)
    assert [label for label in rows if label.startswith("Pulse")] == ["Pulse width of CLK, low"]
    pairs = [("tt", compare.clockgate_summary(clockgates, cell, SLEW_NS, LOAD_PF),
              compare.clockgate_summary(clockgates, kit_cell, SLEW_NS, LOAD_PF))]
    text = compare.clockgate_rst(cell, kit_cell, pairs, SLEW_NS, LOAD_PF, {cell: ["a.lib"], kit_cell: ["b.lib"]})
    assert ("The pulse width is the shortest low pulse of CLK, the fall_constraint of its min_pulse_width group. "
            "cg_table also gives the high pulse, which cg_latch does not give and the table leaves out.") in text


def test_clockgate_both_pulses(clockgates):
    rows = _clockgate_rows(clockgates, "cg_table", "cg_table")
    assert rows["Pulse width of CLK, high"] == ["300.0 ps", "300.0 ps", "1.00"]
    assert rows["Pulse width of CLK, low"] == ["200.0 ps", "200.0 ps", "1.00"]
    assert rows["Hold, GATE rising"] == ["-50.0 ps", "-50.0 ps", "+0.0 ps"]


def _renamed(tmp_path, cell, old, new, source=CLOCKGATE):
    """The case library with every `old` inside one cell replaced."""
    text = source.read_text()
    start = text.index(f"cell ({cell})")
    end = text.index("cell (", start + 1)
    path = tmp_path / "renamed.lib"
    path.write_text(text[:start] + text[start:end].replace(old, new) + text[end:])
    return liberty.read(path)


@pytest.mark.parametrize("order", ["own first", "kit first"])
def test_clockgate_without_a_shared_pulse(tmp_path, clockgates, order):
    high = _broken(tmp_path, "fall_constraint (width_2)", "rise_constraint (width_2)", "cg_latch", CLOCKGATE)
    found = {"cg_high": compare.clockgate_summary(high, "cg_latch", SLEW_NS, LOAD_PF),
             "cg_latch": compare.clockgate_summary(clockgates, "cg_latch", SLEW_NS, LOAD_PF)}
    cells = ["cg_high", "cg_latch"] if order == "own first" else ["cg_latch", "cg_high"]
    given = {"cg_high": "high", "cg_latch": "low"}
    with pytest.raises(InputError, match=f"{cells[0]} gives the {given[cells[0]]} pulse of the clock and "
                                         f"{cells[1]} the {given[cells[1]]}, no pulse width that both give"):
        compare.clockgate_body(*cells, [("tt", found[cells[0]], found[cells[1]])])


def test_clockgate_pins_paired_by_name(tmp_path, clockgates):
    renamed = _renamed(tmp_path, "cg_latch", "GATE", "EN")
    own = compare.clockgate_summary(renamed, "cg_latch", SLEW_NS, LOAD_PF)
    assert own["cap_ff"] == pytest.approx({"CLK": 2.0, "EN": 3.0})
    kit = compare.clockgate_summary(clockgates, "cg_table", SLEW_NS, LOAD_PF)
    with pytest.raises(InputError, match="tt: cg_latch has clock CLK, enable EN, output GCLK and cg_table clock "
                                         "CLK, enable GATE, output GCLK, the comparison pairs pins by name"):
        compare.clockgate_body("cg_latch", "cg_table", [("tt", own, kit)])


LATCH_FORM = 'latch (IQ,IQN) {\n      data_in : "GATE";\n      enable : "!CLK";\n    }'
SCE_PIN    = 'pin (SCE) { direction : "input"; capacitance : 0.001; }\n    pin (GCLK) {'
OWN_POWER  = 'related_pin : "CLK";\n        rise_power'


@pytest.mark.parametrize("old, new, cell, message", [
    ('clock_gating_integrated_cell : "latch_posedge";', "", "cg_latch",
     "cell cg_latch: no clock_gating_integrated_cell, not a clock gate"),
    ('clock_gating_integrated_cell : "latch_posedge";', 'clock_gating_integrated_cell : "latch_negedge";',
     "cg_latch", "clock_gating_integrated_cell 'latch_negedge', the comparison reads latch_posedge"),
    ('enable : "!CLK";', 'enable : "CLK";', "cg_latch", "latch enable 'CLK', a clock gate has !CLK"),
    ('data_in : "GATE";', 'data_in : "CLK";', "cg_latch", "latch data_in 'CLK', a clock gate has GATE"),
    (LATCH_FORM, "", "cg_latch", "0 latch and 0 statetable groups, a clock gate has exactly 1 of either"),
    ('function : "CLK * IQ";', 'function : "CLK * IQN";', "cg_latch",
     r"GCLK function 'CLK \* IQN', a clock gate has CLK \* IQ"),
    ('function : "CLK * IQ";', "", "cg_latch", r"GCLK function None, a clock gate has CLK \* IQ"),
    ("clock_gate_enable_pin : true;", "", "cg_latch", "0 pins with clock_gate_enable_pin, a clock gate has exactly 1"),
    ('direction : "output";', 'direction : "input";', "cg_latch", "clock_gate_out_pin GCLK is 'input', not output"),
    ("pin (GCLK) {", SCE_PIN, "cg_latch", "input pins CLK, GATE, SCE, the comparison reads a clock gate with inputs "
                                          "CLK and GATE only"),
    ("cell_fall (delay_2x2)", "fall_limit (delay_2x2)", "cg_latch",
     r"pin GCLK from CLK cell_fall: Liberty group timing \(\): 0 groups cell_fall"),
    ("timing_type : setup_rising;", "timing_type : setup_falling;", "cg_latch",
     "pin GATE: 0 setup_rising timing groups related to CLK"),
    ("timing_type : hold_rising;", "timing_type : hold_falling;", "cg_latch",
     "pin GATE: 0 hold_rising timing groups related to CLK"),
    ("fall_constraint (constraint_2x2)", "fall_limit (constraint_2x2)", "cg_latch",
     r"pin GATE setup_rising fall_constraint: Liberty group timing \(\): 0 groups fall_constraint"),
    ("timing_type : min_pulse_width;", "timing_type : minimum_period;", "cg_latch",
     "pin CLK: 0 min_pulse_width timing groups related to CLK"),
    ("fall_constraint (width_2)", "fall_limit (width_2)", "cg_latch",
     "pin CLK min_pulse_width: neither rise_constraint nor fall_constraint"),
    ("fall_constraint (width_2)", "fall_constraint (width_9)", "cg_latch",
     "min_pulse_width fall_constraint: 0 templates named 'width_9'"),
    (OWN_POWER, 'related_pin : "CLK";\n        when : "!GATE";\n        rise_power', "cg_latch",
     "pin GCLK: 0 internal_power groups related to CLK without a condition"),
    ('values ("0.20, 0.30", "0.40, 0.50")', 'values ("0.20, 0.3O", "0.40, 0.50")', "cg_latch",
     "pin GCLK from CLK cell_rise: Liberty table cell_rise"),
    ("capacitance : 0.003;", "capacitance : 0.0O3;", "cg_latch", "pin GATE: capacitance '0.0O3' is not a number"),
    ("capacitance : 0.002;", "", "cg_latch", "pin CLK: no capacitance"),
    ("cell_leakage_power : 100;", "", "cg_latch", "cell cg_latch: no cell_leakage_power"),
    ("area : 18.144;", "area : 18.2;", "cg_latch", "area 18.2 um2 is not a whole number of sites"),
    ("variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
     "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;", None,
     "template constraint_2x2 has variables related_pin_transition, constrained_pin_transition"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', None, "time_unit '1ps', the comparison reads 1ns"),
], ids=["no clock gate", "negative edge", "latch enable", "latch data", "no latch group", "output function",
        "no output function", "no enable pin", "output as input", "third input", "no fall delay", "no setup",
        "no hold", "no setup fall table", "no pulse width", "no pulse table", "unknown width template",
        "conditional power", "garbled delay", "garbled capacitance", "no capacitance", "no leakage",
        "area past a site", "swapped template", "time unit"])
def test_broken_clockgate_latch_group(tmp_path, old, new, cell, message):
    library = _broken(tmp_path, old, new, cell, CLOCKGATE)
    with pytest.raises(InputError, match=message):
        compare.clockgate_summary(library, "cg_latch", SLEW_NS, LOAD_PF)


INTERNAL_PIN = 'pin (int_GATE) {\n      direction : "internal";\n      internal_node : "int_GATE";\n    }'


@pytest.mark.parametrize("old, new, cell, message", [
    (INTERNAL_PIN, "", "cg_table", "0 internal pins int_GATE for the statetable, need exactly 1"),
    ("H - : - : N", "H - : - : L", "cg_table", "are not a latch of GATE that is transparent while CLK is low"),
    ("L H : - : H", "L H : - : L", "cg_table", "are not a latch of GATE that is transparent while CLK is low"),
    ("L L : - : L", "L L : L", "cg_table", "statetable row 'L L : L' is not two inputs, a state and a next state"),
    ('statetable ("CLK GATE", "int_GATE")', 'statetable ("CLK D", "int_GATE")', "cg_table",
     r"statetable \(CLK D, int_GATE\), the comparison reads inputs CLK and GATE"),
    ('state_function : "CLK * int_GATE";', 'state_function : "int_GATE";', "cg_table",
     r"GCLK state_function 'int_GATE', a clock gate has CLK \* int_GATE"),
    ("pin (int_GATE) {", LATCH_FORM + "\n    pin (int_GATE) {", "cg_table",
     "1 latch and 1 statetable groups, a clock gate has exactly 1 of either"),
    ('values ("0.150, 0.250, 9, 9")', 'values ("0.150, 0.250, 9")', "cg_table",
     "min_pulse_width fall_constraint: Liberty table fall_constraint: 3 values in 1 rows for 4 points"),
    ('values ("-0.070, -0.050, 9, 9", "-0.050, -0.030, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9")',
     'values ("-0.070, -0.050, 9, 9", "-0.050, -0.030, 9, 9", "9, 9, 9, 9")', "cg_table",
     "hold_rising rise_constraint: Liberty table rise_constraint: 3 rows for 4 x 4"),
    ("lu_table_template (constraint_4x4) {\n    variable_1 : constrained_pin_transition;",
     "lu_table_template (constraint_4x4) {\n    variable_1 : input_net_transition;", None,
     "template constraint_4x4 has variables input_net_transition, related_pin_transition"),
], ids=["no internal pin", "closed latch follows", "open latch inverts", "garbled row", "other inputs",
        "output without clock", "latch and statetable", "short width table", "short hold table",
        "unknown constraint variable"])
def test_broken_clockgate_statetable(tmp_path, old, new, cell, message):
    library = _broken(tmp_path, old, new, cell, CLOCKGATE)
    with pytest.raises(InputError, match=message):
        compare.clockgate_summary(library, "cg_table", SLEW_NS, LOAD_PF)


def test_clockgate_with_the_low_pulse_only(tmp_path):
    library = _broken(tmp_path, "rise_constraint (width_4)", "rise_limit (width_4)", "cg_table", CLOCKGATE)
    found = compare.clockgate_summary(library, "cg_table", SLEW_NS, LOAD_PF)
    assert found["width_ps"] == pytest.approx({"low": 200.0})


def test_no_clockgate(clockgates):
    with pytest.raises(InputError, match="cell cg_none: no clock_gating_integrated_cell, not a clock gate"):
        compare.clockgate_summary(clockgates, "cg_none", SLEW_NS, LOAD_PF)


def test_missing_clockgate(clockgates):
    with pytest.raises(InputError, match=r"0 groups cell \(nokit_cg\)"):
        compare.clockgate_summary(clockgates, "nokit_cg", SLEW_NS, LOAD_PF)


@pytest.mark.parametrize("cell, slew, load, message", [
    ("cg_latch", 0.1747, 0.0234, "pin GCLK from CLK cell_rise: point 0.1747 outside index_1"),
    ("cg_latch", 0.0185, 0.0234, "pin GCLK from CLK cell_rise: point 0.0185 outside index_1"),
    ("cg_latch", 0.0966, 0.0459, "pin GCLK from CLK cell_rise: point 0.0459 outside index_2"),
    ("cg_table", 0.0966, 0.0009, "pin GCLK from CLK cell_rise: point 0.0009 outside index_2"),
], ids=["slew above", "slew below", "load above", "load below"])
def test_clockgate_point_past_the_axes(clockgates, cell, slew, load, message):
    with pytest.raises(InputError, match=message):
        compare.clockgate_summary(clockgates, cell, slew, load)


def test_clockgate_reports(clockgates):
    pairs = [("tt", compare.clockgate_summary(clockgates, "cg_latch", SLEW_NS, LOAD_PF),
              compare.clockgate_summary(clockgates, "cg_table", SLEW_NS, LOAD_PF))]
    text = compare.clockgate_rst("cg_latch", "cg_table", pairs, SLEW_NS, LOAD_PF,
                                 {"cg_latch": ["lib/zupitch_tt.lib"], "cg_table": ["sg13g2_stdcell_typ_1p20V_25C.lib"]})
    assert text.startswith(".. generated by python -m zupitch.compare --clockgate cg_latch cg_table from "
                           "lib/zupitch_tt.lib, sg13g2_stdcell_typ_1p20V_25C.lib\n")
    assert ("The table below gives the figures of cg_latch, read from lib/zupitch_tt.lib, and of cg_table, read "
            "from sg13g2_stdcell_typ_1p20V_25C.lib, at a slew of 0.0966 ns on CLK and GATE and a load of 0.0234 pF. "
            "The delays are those of the arc from CLK to a rising and a falling GCLK. Setup and hold of GATE are "
            "taken against the rising edge of CLK for each edge of GATE.") in text
    assert ("Setup and hold may be negative, and their rows give the difference of cg_latch less cg_table in "
            "place of a ratio.") in text
    lines = text.splitlines()
    start = lines.index("   * - Setup, GATE falling")
    assert lines[start + 1:start + 4] == ["     - 50.0 ps", "     - 60.0 ps", "     - -10.0 ps"]

    printed = compare.clockgate_table("cg_latch", "cg_table", pairs, SLEW_NS, LOAD_PF).splitlines()
    assert printed[0].endswith("difference of cg_latch less cg_table for setup and hold")
    assert printed[1].split() == ["Figure", "cg_latch", "tt", "cg_table", "tt", "Ratio", "tt"]
    assert printed[-1].split() == ["Energy", "per", "GCLK", "transition", "4.00", "fJ", "6.00", "fJ", "0.67"]


# ----------------------------------------------------------------------------------------------
# The kit's clock gate
# ----------------------------------------------------------------------------------------------

def test_kit_clockgate_at_tt():
    kit = liberty.read(compare.kit_liberty("tt"))
    found = compare.clockgate_summary(kit, "sg13g2_lgcp_1", SLEW_NS, LOAD_PF)

    # cell_rise at the grid point (0.0966 ns, 0.0234 pF) is 0.174607 ns
    assert found["delay_rise_ps"] == pytest.approx(174.607, abs=0.001)

    # setup_rising of GATE at 0.0966 ns on both axes 0.0186 and 0.51636, share s = 0.078 / 0.49776 = 0.156702
    #   rise  row 0.0186:  0.0745221 + (0.0464976 - 0.0745221) s = 0.0701307
    #         row 0.51636: 0.206635 + (0.150626 - 0.206635) s = 0.1978583
    #         0.0701307 + (0.1978583 - 0.0701307) s = 0.0901459 ns
    assert found["setup_rise_ps"] == pytest.approx(90.146, abs=0.002)

    # hold_rising, rise
    #   row 0.0186:  -0.0368317 + (-0.012929 + 0.0368317) s = -0.0330861
    #   row 0.51636: -0.150493 + (-0.102603 + 0.150493) s = -0.1429885
    #   -0.0330861 + (-0.1429885 + 0.0330861) s = -0.050308 ns
    assert found["hold_rise_ps"] == pytest.approx(-50.308, abs=0.002)

    # min_pulse_width of CLK
    #   high  0.230408 + (0.852051 - 0.230408) s = 0.327820 ns
    #   low   0.102234 + (0.852051 - 0.102234) s = 0.219732 ns
    assert found["width_ps"] == pytest.approx({"high": 327.820, "low": 219.732}, abs=0.002)


# ----------------------------------------------------------------------------------------------
# Clock gate command
# ----------------------------------------------------------------------------------------------

def test_clockgate_command(kit_as_own, capsys):
    report = kit_as_own / "wcg.rst"
    code = compare.main(["--clockgate", "sg13g2_lgcp_1", "sg13g2_lgcp_1", "--corners", "tt",
                         "--lib-dir", str(kit_as_own), "--rst", str(report)])
    out, err = capsys.readouterr()
    assert (code, err) == (0, "")
    rows = {line[:28].strip(): line[28:].split() for line in out.splitlines()[2:]}
    assert rows["Width"] == ["15", "sites", "15", "sites", "1.00"]
    assert rows["Delay, GCLK rising"] == ["174.6", "ps", "174.6", "ps", "1.00"]
    assert rows["Setup, GATE rising"] == ["90.1", "ps", "90.1", "ps", "+0.0", "ps"]
    assert rows["Pulse width of CLK, high"] == ["327.8", "ps", "327.8", "ps", "1.00"]
    assert rows["Pulse width of CLK, low"] == ["219.7", "ps", "219.7", "ps", "1.00"]
    text = report.read_text()
    assert text.startswith(f".. generated by python -m zupitch.compare --clockgate sg13g2_lgcp_1 sg13g2_lgcp_1 "
                           f"from {kit_as_own / 'zupitch_tt.lib'}, sg13g2_stdcell_typ_1p20V_25C.lib\n")
    assert "The pulse widths are the shortest high and low pulses of CLK." in text


@pytest.mark.parametrize("argv, message", [
    (["--clockgate", "--gate", "sg13g2_lgcp_1", "sg13g2_lgcp_1"], "not allowed with argument"),
    (["--clockgate", "sg13g2_dlhq_1", "sg13g2_lgcp_1"],
     "zupitch_tt.lib: cell sg13g2_dlhq_1: no clock_gating_integrated_cell, not a clock gate"),
    (["--clockgate", "sg13g2_lgcp_1", "sg13g2_inv_1"],
     "sg13g2_stdcell_typ_1p20V_25C.lib: cell sg13g2_inv_1: no clock_gating_integrated_cell"),
    (["--clockgate", "nokit_cg", "sg13g2_lgcp_1"], "zupitch_tt.lib: Liberty group library"),
    (["--clockgate", "sg13g2_lgcp_1", "sg13g2_lgcp_1", "--rst", "{tmp}/none/x.rst"], "no folder"),
], ids=["two kinds", "latch as clock gate", "kit inverter", "own cell missing", "rst folder"])
def test_clockgate_command_input(kit_as_own, capsys, argv, message):
    argv = [item.replace("{tmp}", str(kit_as_own)) for item in argv]
    assert compare.main(argv + ["--corners", "tt", "--lib-dir", str(kit_as_own)]) == 2
    out, err = capsys.readouterr()
    assert out == "" and len(err.splitlines()) == 1
    assert err.startswith("compare: ") and message in err
