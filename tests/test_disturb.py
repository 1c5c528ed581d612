# ----------------------------------------------------------------------------------------------
# test_disturb.py: bitline disturb bench of the bit latch
# ----------------------------------------------------------------------------------------------

import re

import pytest

from zupitch import calib, cells, disturb, spice
from zupitch.errors import InputError, ToolError

CASES     = cells.ROOT / "tests" / "cases"
CELL      = "zu_lat_x1"
SCHEMATIC = cells.ROOT / "cells" / CELL / f"{CELL}.spice"
PLANTED   = CASES / "disturb_lat_pass_swapped.spice"
VDD       = calib.CORNERS["tt"].vdd

# Metal3 of the kit's technology LEF (libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef): RPERSQ in Ohm,
# CPERSQDIST in pF/um2, EDGECAPACITANCE in pF/um, least WIDTH in um
METAL3 = {"width": 0.20, "rpersq": 0.103, "area": 1.20e-5, "edge": 4.48e-5}

# Gate stack of the tt models, read from the kit's model parameters of sg13g2_lv_nmos_psp and
# sg13g2_lv_pmos_psp (toxo, equal to toxovo, epsroxo, lov and lap), as in the pin capacitance of
# tests/test_char.py
EPSILON_OX = 3.9 * 8.8541878e-12     # F/m
L_M        = 0.13e-6
OXIDE      = {                      # toxo m, lov m, lap m
    "nmos": (2.2404e-9, 2.9423e-8, 2.9423e-8),
    "pmos": (1.9704e-9, 2.5254e-8, 2.5254e-8),
}
DRIVER     = (0.30e-6, 0.45e-6)     # m, nMOS and pMOS of `zupitch size '!A' --rstar 10k --corner tt`
HAND_AGREE = 0.40                   # a factor of 2 either way falls outside
IDEAL_GAIN = 20                     # the driver's word line moves X at least this much more


# ----------------------------------------------------------------------------------------------
# Word line and driver
# ----------------------------------------------------------------------------------------------

def test_metal3_from_kit_lef():
    wire = disturb.word_wire()
    assert wire.width_um == METAL3["width"]
    assert wire.ohm_per_um == pytest.approx(METAL3["rpersq"] / METAL3["width"], rel=1e-12)
    pf_per_um = METAL3["area"] * METAL3["width"] + 2 * METAL3["edge"]
    assert wire.ff_per_um == pytest.approx(pf_per_um * 1e3, rel=1e-12)
    assert (wire.ohm_per_um, wire.ff_per_um) == pytest.approx((0.515, 0.0920), rel=1e-3)


LEF = """LAYER Metal2
  WIDTH 0.20 ;
  RESISTANCE RPERSQ 0.103 ;
END Metal2
LAYER Metal3
  TYPE ROUTING ;
  WIDTH 0.20 ;
  RESISTANCE RPERSQ 0.103 ;
  CAPACITANCE  CPERSQDIST 1.20E-05 ;
  EDGECAPACITANCE  4.48E-05 ;
END Metal3
"""


def test_metal3_from_small_lef(tmp_path):
    path = tmp_path / "tech.lef"
    path.write_text(LEF)
    assert disturb.word_wire(path).ff_per_um == pytest.approx(0.0920, rel=1e-12)


@pytest.mark.parametrize("old, new, message", [
    ("LAYER Metal3",                       "LAYER Metal9",                       "no LAYER Metal3 block"),
    ("  EDGECAPACITANCE  4.48E-05 ;\n",    "",                                   "has no EDGECAPACITANCE"),
    ("RPERSQ 0.103 ;\n  CAPACITANCE",      "RPERSQ O.103 ;\n  CAPACITANCE",      "'O.103' is not a number"),
    ("WIDTH 0.20 ;\n  RESISTANCE RPERSQ 0.103 ;\n  CAP", "WIDTH 0 ;\n  RESISTANCE RPERSQ 0.103 ;\n  CAP",
     "WIDTH 0 is not above zero"),
], ids=["no_layer", "no_edge", "garbled", "zero_width"])
def test_bad_lef_fails(tmp_path, old, new, message):
    assert old in LEF
    path = tmp_path / "tech.lef"
    path.write_text(LEF.replace(old, new, 1))
    with pytest.raises(InputError, match=re.escape(message)):
        disturb.word_wire(path)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(InputError, match="none.lef"):
        disturb.word_wire(tmp_path / "none.lef")


def test_driver_as_the_generator_sizes_it():
    assert disturb.driver_widths() == (0.30, 0.45)


def test_bit_pitch():
    assert disturb.PITCH_UM == 5.76


def test_every_stored_value_and_direction():
    assert [(row.stored, row.direction) for row in disturb.rows()] == \
        [(0, "rise"), (0, "fall"), (1, "rise"), (1, "fall")]


# ----------------------------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------------------------

def test_instances_follow_port_order():
    names = ["D", "QN", "VSS", "VDD", "WLB", "WL"]
    deck = disturb.render(CELL, "tt", VDD, [], names, ideal=True)
    assert "Xr2_8 r2_d8 r2_qn8 0 vdd r2_wlb8 r2_wl8 zu_lat_x1" in deck
    assert ".ic v(xr2_8.x)=1.2 v(r2_qn8)=0" in deck


def test_ports_of_another_cell_fail():
    with pytest.raises(InputError, match="needs exactly QN D WL WLB VDD VSS"):
        disturb.check_ports(["Q", "D", "GATE", "VDD", "VSS"], CELL, SCHEMATIC)


# ----------------------------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------------------------

def _values(**changes):
    """Measures of a quiet run, every storage node moving 10 mV up and 4 mV down."""
    values = {}
    for row in disturb.rows():
        x, qn = row.stored * VDD, (1 - row.stored) * VDD
        for bit in range(1, disturb.BITS + 1):
            values.update({f"held_{row.index}_{bit}": x, f"high_{row.index}_{bit}": x + 0.010,
                           f"low_{row.index}_{bit}": x - 0.004, f"endx_{row.index}_{bit}": x,
                           f"endqn_{row.index}_{bit}": qn})
        values.update({f"wlhigh_{row.index}": 0.1, f"wllow_{row.index}": -0.1,
                       f"wlbhigh_{row.index}": VDD + 0.09, f"wlblow_{row.index}": VDD - 0.09})
    values.update(changes)
    return values


def _log(tmp_path, values):
    log = tmp_path / "wbl_disturb.log"
    log.write_text("".join(f"{name:<20}=  {value}\n" for name, value in values.items()))
    return log


def test_moves_from_log(tmp_path):
    found = disturb.moves(_log(tmp_path, _values(high_r3_5=VDD + 0.030, low_r1_2=-0.041)), VDD)
    assert len(found) == 4 * disturb.BITS
    worst = disturb.largest(found)
    assert (worst.row.index, worst.bit, worst.mv) == ("r1", 2, pytest.approx(41.0))
    assert sorted({round(move.mv, 6) for move in found}) == [10.0, 30.0, 41.0]


def test_figures():
    assert disturb.figures(disturb.Move(50.0, disturb.rows()[3], 1), VDD) == \
        ["wbl_disturb_mv = 50.0000", "wbl_disturb_vdd = 0.04167"]


@pytest.mark.parametrize("moves", [(12.0, 30.0), (30.0, 12.0)])
def test_largest_in_either_order(moves):
    row = disturb.rows()[0]
    assert disturb.largest([disturb.Move(mv, row, bit) for bit, mv in enumerate(moves, 1)]).mv == 30.0


def test_largest_of_nothing():
    with pytest.raises(ToolError, match="no latch"):
        disturb.largest([])


def test_flipped_storage_node_fails(tmp_path):
    with pytest.raises(ToolError, match="bitlines rising, bit 4: stored value flipped, X ends at 1.1 V"):
        disturb.moves(_log(tmp_path, _values(endx_r0_4=1.1)), VDD)


def test_flipped_output_fails(tmp_path):
    with pytest.raises(ToolError, match="bitlines falling, bit 8: stored value flipped, QN ends at 0.55 V"):
        disturb.moves(_log(tmp_path, _values(endqn_r1_8=0.55)), VDD)


@pytest.mark.parametrize("share, settled", [(0.99, True), (1.01, False)])
def test_settled_end_limit(tmp_path, share, settled):
    log = _log(tmp_path, _values(endx_r2_3=VDD - share * disturb.SETTLED * VDD))
    if settled:
        disturb.moves(log, VDD)
    else:
        with pytest.raises(ToolError, match="X ends at .* not settled at 1.2 V"):
            disturb.moves(log, VDD)


@pytest.mark.parametrize("share, held", [(0.99, True), (1.01, False)])
def test_held_level_limit(tmp_path, share, held):
    log = _log(tmp_path, _values(held_r0_1=share * disturb.SETTLED * VDD))
    if held:
        disturb.moves(log, VDD)
    else:
        with pytest.raises(ToolError, match="before the edge, not holding 0 V"):
            disturb.moves(log, VDD)


def test_extremes_on_one_side_fail(tmp_path):
    with pytest.raises(ToolError, match="lie on one side"):
        disturb.moves(_log(tmp_path, _values(high_r0_1=-0.002, low_r0_1=0.001)), VDD)


def test_missing_measure_fails(tmp_path):
    values = _values()
    del values["low_r3_7"]
    with pytest.raises(ToolError, match="low_r3_7 missing"):
        disturb.moves(_log(tmp_path, values), VDD)


def test_garbled_measure_fails(tmp_path):
    with pytest.raises(ToolError, match="high_r2_2 unparsed"):
        disturb.moves(_log(tmp_path, _values(high_r2_2="1.2O5")), VDD)


def test_aborted_run_fails(tmp_path):
    log = tmp_path / "wbl_disturb.log"
    log.write_text("Error: measure  held_r0_1  failed!\n"
                   "doAnalyses: TRAN:  Timestep too small; trouble with node\n")
    with pytest.raises(ToolError, match="doAnalyses"):
        spice.check_log(log)


def test_word_line_steps_follow_the_bitlines(tmp_path):
    steps = disturb.word_line_steps(_log(tmp_path, _values()), VDD)
    assert [steps[row] for row in disturb.rows()] == [pytest.approx(pair) for pair in
                                                       [(100, 90), (-100, -90), (100, 90), (-100, -90)]]


@pytest.mark.parametrize("share, met", [(0.0999, True), (0.1001, False)])
def test_limit(share, met):
    assert disturb.meets(share) is met


# ----------------------------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("argv, message", [
    ([CELL, "--corner", "tt"],                                          "no netlist"),
    ([CELL, "--corner", "ff", "--netlist", str(SCHEMATIC)],             "invalid choice: 'ff'"),
    ([CELL, "--corner", "tt", "--netlist", "none.spice"],               "none.spice: no such file"),
    ([CELL, "--netlist", str(SCHEMATIC)],                               "no corner"),
    ([CELL, "--corner", "tt", "--netlist", str(SCHEMATIC), "--wide"],   "unrecognized arguments: --wide"),
    (["sg13g2_dlhq_1", "--corner", "tt", "--netlist", str(SCHEMATIC)],  "no .subckt sg13g2_dlhq_1"),
], ids=["no_netlist", "corner", "missing", "no_corner", "option", "cell"])
def test_bad_input(argv, message, capsys, monkeypatch):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert disturb.main(argv) == 2
    out, err = capsys.readouterr()
    assert out == "" and len(err.splitlines()) == 1 and message in err


def test_signoff_without_header(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(SCHEMATIC))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    assert disturb.main([CELL]) == 2
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_signoff_with_garbled_supply(tmp_path, capsys, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(SCHEMATIC))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_VDD", "1,2")
    assert disturb.main([CELL]) == 2
    assert "SIGNOFF_VDD '1,2': not a supply voltage" in capsys.readouterr().err


def test_unknown_kit(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert disturb.main([CELL, "--corner", "tt", "--netlist", str(SCHEMATIC), "--run-dir", str(tmp_path)]) == 2
    assert "nokit" in capsys.readouterr().err


def test_missing_simulator(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert disturb.main([CELL, "--corner", "tt", "--netlist", str(SCHEMATIC), "--run-dir", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "ngspice not found" in err


# ----------------------------------------------------------------------------------------------
# Schematic in ngspice
# ----------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def driven(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("driven")
    header = calib.model_header("tt", SCHEMATIC)
    log, found, _, _ = disturb.measure(CELL, SCHEMATIC, header, "tt", VDD, run_dir)
    return disturb.largest(found), disturb.word_line_steps(log, VDD)


def _widths():
    """Schematic device widths in m by role: the write gate, the feedback and the forward inverter."""
    roles = {("WL", "nmos"): "pass_n", ("WLB", "pmos"): "pass_p", ("WL", "pmos"): "feedback_p",
             ("WLB", "nmos"): "feedback_n", ("X", "nmos"): "forward_n", ("X", "pmos"): "forward_p"}
    found = {}
    for line in SCHEMATIC.read_text().splitlines():
        match = re.match(r"^X\S+\s+\S+\s+(\S+)\s+\S+\s+\S+\s+sg13_lv_(nmos|pmos)\s.*\bw=(\S+)u\b", line)
        if match and (match[1], match[2]) in roles:
            found[roles[match[1], match[2]]] = float(match[3]) * 1e-6
    assert len(found) == len(roles)
    return found


def _overlap(kind, width):
    toxo, lov, _ = OXIDE[kind]
    return EPSILON_OX / toxo * lov * width


def _gate(kind, width):
    toxo, _, lap = OXIDE[kind]
    return EPSILON_OX / toxo * (L_M - 2 * lap) * width + 2 * _overlap(kind, width)


def _hand_steps():
    """Coupled steps of WL, WLB and X in V, by charge sharing.

    The bitline edge (25 ps) is short against the word line's time constant, about 8 kOhm of the
    driver into 15 fF, so WL takes the charge of the eight write-gate overlaps on the D side, shared
    with the whole line. It holds every gate on WL at its oxide over L - 2 LAP and both overlaps, the
    Metal3 of eight bit pitches and the driver's two drain overlaps. WLB is found the same way. X then
    takes the share of both steps that its own overlaps to WL and WLB carry, against the overlaps and
    the forward inverter's gates. Junctions and the restoring by the driver and the feedback are left
    out, which raises the estimate, while the full gate capacitance of every device lowers it.
    """
    w = _widths()
    n_bits = disturb.BITS
    wire = n_bits * disturb.PITCH_UM * (METAL3["area"] * METAL3["width"] + 2 * METAL3["edge"]) * 1e-12
    driver = _overlap("nmos", DRIVER[0]) + _overlap("pmos", DRIVER[1])

    c_wl = n_bits * (_gate("nmos", w["pass_n"]) + _gate("pmos", w["feedback_p"])) + wire + driver
    c_wlb = n_bits * (_gate("pmos", w["pass_p"]) + _gate("nmos", w["feedback_n"])) + wire + driver
    wl = VDD * n_bits * _overlap("nmos", w["pass_n"]) / c_wl
    wlb = VDD * n_bits * _overlap("pmos", w["pass_p"]) / c_wlb

    to_wl = _overlap("nmos", w["pass_n"]) + _overlap("pmos", w["feedback_p"])
    to_wlb = _overlap("pmos", w["pass_p"]) + _overlap("nmos", w["feedback_n"])
    c_x = to_wl + to_wlb + _gate("nmos", w["forward_n"]) + _gate("pmos", w["forward_p"])
    return wl, wlb, (to_wl * wl + to_wlb * wlb) / c_x


def test_hand_steps():
    wl, wlb, x = _hand_steps()
    assert (wl * 1e3, wlb * 1e3, x * 1e3) == pytest.approx((87.9, 85.8, 21.6), abs=0.1)


def test_move_against_hand_estimate(driven):
    worst, _ = driven
    hand = _hand_steps()[2] * 1e3
    assert abs(worst.mv - hand) <= HAND_AGREE * hand, (worst.mv, hand)
    assert worst.row.stored == 1, worst


def test_word_line_steps_against_hand_estimate(driven):
    _, steps = driven
    hand_wl, hand_wlb, _ = (value * 1e3 for value in _hand_steps())
    for row, (wl, wlb) in steps.items():
        sense = 1 if row.direction == "rise" else -1
        assert abs(sense * wl - hand_wl) <= HAND_AGREE * hand_wl, (row.label, wl, hand_wl)
        assert abs(sense * wlb - hand_wlb) <= HAND_AGREE * hand_wlb, (row.label, wlb, hand_wlb)


def test_ideal_word_line_moves_x_far_less(driven, tmp_path):
    worst, _ = driven
    header = calib.model_header("tt", SCHEMATIC)
    _, found, wire, widths = disturb.measure(CELL, SCHEMATIC, header, "tt", VDD, tmp_path, ideal=True)
    assert (wire, widths) == (None, None)
    ideal = disturb.largest(found).mv
    assert 0 < ideal * IDEAL_GAIN < worst.mv, (ideal, worst.mv)


def test_flip_fails_the_bench(tmp_path, capsys):
    code = disturb.main([CELL, "--corner", "tt", "--netlist", str(PLANTED), "--run-dir", str(tmp_path)])
    out, err = capsys.readouterr()
    assert code == 1
    assert out == ""
    assert "stored value flipped" in err and "wbl_disturb.log" in err
