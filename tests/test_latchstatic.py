# ----------------------------------------------------------------------------------------------
# test_latchstatic.py: static current and pin capacitance of the latches
# ----------------------------------------------------------------------------------------------

import re
import shutil

import pytest

from zupitch import calib, cells, latchstatic, spice
from zupitch.errors import ToolError

CASES     = cells.ROOT / "tests" / "cases"
CELL      = "zu_lat_x1"
SCHEMATIC = cells.ROOT / "cells" / CELL / f"{CELL}.spice"
VDD       = calib.CORNERS["tt"].vdd

# Gate stack of the tt models, as in tests/test_char.py: toxo (equal to toxovo), epsroxo, lov and
# lap of sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp
EPSILON_OX = 3.9 * 8.8541878e-12     # F/m
L_M        = 0.13e-6
OXIDE      = {                      # toxo m, lov m, lap m
    "nmos": (2.2404e-9, 2.9423e-8, 2.9423e-8),
    "pmos": (1.9704e-9, 2.5254e-8, 2.5254e-8),
}
PIN_AGREE  = 0.20
HOLD_AGREE = 0.02                   # operating point against a 100 us transient hold


# ----------------------------------------------------------------------------------------------
# Schematic at tt
# ----------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return latchstatic.measure(CELL, SCHEMATIC, "tt", tmp_path_factory.mktemp("latchstatic"))


def _width(gate, kind):
    """Width in m of the schematic's device of one type on one gate net."""
    found = [float(match[1]) * 1e-6 for line in SCHEMATIC.read_text().splitlines()
             if (match := re.match(rf"^X\S+\s+\S+\s+{gate}\s+\S+\s+\S+\s+sg13_lv_{kind}\s.*\bw=(\S+)u\b", line))]
    assert len(found) == 1, (gate, kind, found)
    return found[0]


def _hand_wl_pf():
    """WL rising with WLB falling while the latch holds 0 and D is low.

    The write gate's nMOS turns on over D and X at 0 V, so it takes its oxide over L - 2 LAP and both
    overlaps. The feedback's pMOS on WL sits between X and a node at its threshold and stays off, so
    it takes its two overlaps only.
    """
    toxo_n, lov_n, lap_n = OXIDE["nmos"]
    toxo_p, lov_p, _ = OXIDE["pmos"]
    nmos = _width("WL", "nmos") * EPSILON_OX / toxo_n * (L_M - 2 * lap_n + 2 * lov_n)
    pmos = _width("WL", "pmos") * EPSILON_OX / toxo_p * 2 * lov_p
    return (nmos + pmos) * 1e12


def test_hand_wl_capacitance():
    assert _hand_wl_pf() == pytest.approx(0.867e-3, rel=2e-3)


def test_wl_capacitance_by_hand(measured):
    case = next(case for case in latchstatic.pin_cases(CELL)
                if dict(case.pins).get("WL") == 0 and case.stored == 0)
    simulated = measured.charges[case.index, "WL"]["rise"] * 1e-3
    hand = _hand_wl_pf()
    assert abs(simulated - hand) <= PIN_AGREE * hand, (simulated, hand)


def test_static_current_against_transient_hold(measured, tmp_path):
    shutil.copyfile(SCHEMATIC, tmp_path / SCHEMATIC.name)
    log = spice.run(spice.simulator(), tmp_path, "latch_hold_tt.sp", (CASES / "latch_hold_tt.sp").read_text())
    names = [f"{kind}_{n}" for n in range(4) for kind in ("supply", "storage")]
    held = spice.read_measures(log, names)
    for n, state in enumerate(latchstatic.leak_states()):
        assert held[f"storage_{n}"] == pytest.approx(state.stored * VDD, abs=latchstatic.SETTLED * VDD)
        transient = -held[f"supply_{n}"] * 1e12
        assert abs(measured.currents[state] - transient) <= HOLD_AGREE * transient, (state.label, transient)

    # The stored values draw currents far enough apart that a swap of the states fails above
    stored = latchstatic.by_stored(measured.currents)
    assert abs(stored[0] - stored[1]) > 4 * HOLD_AGREE * max(stored.values()), stored


def test_figures_of_the_schematic(measured):
    lines = latchstatic.figures(measured)
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["static_stored0_pa", "static_stored1_pa", "static_pa", "cap_d_ff", "cap_d_held_ff",
                     "cap_wl_ff", "cap_wlb_ff"]
    values = {name: float(line.split(" = ")[1]) for name, line in zip(names, lines)}
    assert values["static_pa"] == max(values["static_stored0_pa"], values["static_stored1_pa"])

    # The open latch loads D with the storage node, the closed one with its write gate's drains only
    assert values["cap_d_ff"] > 3 * values["cap_d_held_ff"] > 0


# ----------------------------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------------------------

def test_leak_states():
    assert [(state.stored, state.data) for state in latchstatic.leak_states()] == [(0, 0), (0, 1), (1, 0), (1, 1)]


def test_pin_cases_of_both_latches():
    assert [(case.pins, case.stored, case.closed) for case in latchstatic.pin_cases(CELL)] == [
        ((("D", 1),), 0, False), ((("D", 1),), 0, True), ((("D", 0),), 1, True),
        ((("WL", 0), ("WLB", 1)), 0, False), ((("WL", 0), ("WLB", 1)), 1, False)]
    assert [case.pins for case in latchstatic.pin_cases("sg13g2_dlhq_1")][3:] == [(("GATE", 0),)] * 2


def test_deck_follows_port_order():
    deck = latchstatic.pin_deck(CELL, "tt", [], ["WLB", "D", "QN", "VSS", "WL", "VDD"], VDD)
    assert "Xc1 c1_WLB c1_D c1_out 0 c1_WL vddc1 zu_lat_x1" in deck
    assert "Vc1_WL c1_WL 0 PWL(0n 1.2 1n 1.2 1.29n 0)" in deck


# ----------------------------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------------------------

def _leak_values(**changes):
    values = {}
    for state in latchstatic.leak_states():
        values[f"supply_{state.index}"] = 1e-11 * (1 + int(state.index[1:]))
        values[f"storage_{state.index}"] = state.stored * VDD
        values[f"output_{state.index}"] = (1 - state.stored) * VDD
    values.update(changes)
    return values


def _log(tmp_path, values):
    log = tmp_path / "ngspice.log"
    log.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    return log


def test_currents_from_log(tmp_path):
    currents = latchstatic.leak_currents(_log(tmp_path, _leak_values()), CELL, VDD)
    assert [round(value, 6) for value in currents.values()] == [10.0, 20.0, 30.0, 40.0]
    assert latchstatic.by_stored(currents) == pytest.approx({0: 20.0, 1: 40.0})


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_larger_data_level_in_either_order(order):
    states = latchstatic.leak_states()[:2]
    currents = {state: 5.0 + 7.0 * rank for state, rank in zip(states, order)}
    currents.update({state: 1.0 for state in latchstatic.leak_states()[2:]})
    assert latchstatic.by_stored(currents)[0] == 12.0


def test_one_stored_value_only_fails():
    with pytest.raises(ToolError, match="both stored values"):
        latchstatic.by_stored({latchstatic.leak_states()[0]: 1.0})


@pytest.mark.parametrize("share, held", [(0.99, True), (1.01, False)])
def test_held_storage_limit(tmp_path, share, held):
    log = _log(tmp_path, _leak_values(storage_s2=VDD - share * latchstatic.SETTLED * VDD))
    if held:
        latchstatic.leak_currents(log, CELL, VDD)
    else:
        with pytest.raises(ToolError, match="holding 1, D at 0: storage node at"):
            latchstatic.leak_currents(log, CELL, VDD)


def test_kit_latch_output_follows_stored_value(tmp_path):
    # Q of the kit's latch is the stored value, not its complement
    values = _leak_values(**{f"output_s{n}": level * VDD for n, level in enumerate((0, 0, 1, 1))})
    latchstatic.leak_currents(_log(tmp_path, values), "sg13g2_dlhq_1", VDD)
    with pytest.raises(ToolError, match="output node"):
        latchstatic.leak_currents(_log(tmp_path, values), CELL, VDD)


def test_reverse_supply_current_fails(tmp_path):
    with pytest.raises(ToolError, match="flows into the supply"):
        latchstatic.leak_currents(_log(tmp_path, _leak_values(supply_s1=-2e-12)), CELL, VDD)


def test_garbled_leak_log_fails(tmp_path):
    with pytest.raises(ToolError, match="supply_s3 unparsed"):
        latchstatic.leak_currents(_log(tmp_path, _leak_values(supply_s3="4.0e-1l")), CELL, VDD)


def _pin_values(**changes):
    """Charges of a cell whose every pin draws 1 fF, and outputs where the latch leaves them."""
    spec = latchstatic.latch(CELL)
    values = {}
    for case in latchstatic.pin_cases(CELL):
        for pin, level in case.pins:
            charge = VDD * 1e-15
            first, second = (-charge, charge) if level else (charge, -charge)
            values[f"q_{case.index}_{pin}_first"] = first
            values[f"q_{case.index}_{pin}_second"] = second
        for edge, level in zip(("first", "second"), latchstatic._expected_outputs(spec, case)):
            values[f"out_{case.index}_{edge}"] = level * VDD
    values.update(changes)
    return values


def test_charges_from_log(tmp_path):
    values = _pin_values(q_c0_D_first=-2.4e-15, q_c4_WLB_second=1.8e-15)
    charges = latchstatic.pin_charges(_log(tmp_path, values), CELL, VDD)
    assert charges["c0", "D"] == pytest.approx({"rise": 2.0, "fall": 1.0})
    assert charges["c4", "WLB"] == pytest.approx({"rise": 1.0, "fall": 1.5})
    caps = latchstatic.capacitances(charges, CELL)
    assert caps == pytest.approx({"d": 1.5, "d_held": 1.0, "wl": 1.0, "wlb": 1.125})


def test_open_latch_output_follows_d(tmp_path):
    assert latchstatic._expected_outputs(latchstatic.latch(CELL), latchstatic.pin_cases(CELL)[0]) == (0, 1)
    with pytest.raises(ToolError, match="output at 0 V after the first edge, not at 1.2 V"):
        latchstatic.pin_charges(_log(tmp_path, _pin_values(out_c3_first=0.0)), CELL, VDD)


@pytest.mark.parametrize("share, settled", [(0.99, True), (1.01, False)])
def test_settled_output_limit(tmp_path, share, settled):
    # The open latch's QN after D has fallen back
    log = _log(tmp_path, _pin_values(out_c0_second=VDD - share * latchstatic.SETTLED * VDD))
    if settled:
        latchstatic.pin_charges(log, CELL, VDD)
    else:
        with pytest.raises(ToolError, match="after the second edge, not at 1.2 V"):
            latchstatic.pin_charges(log, CELL, VDD)


def test_charge_of_wrong_sign_fails(tmp_path):
    with pytest.raises(ToolError, match="WL rise draws -1 fF"):
        latchstatic.pin_charges(_log(tmp_path, _pin_values(q_c3_WL_second=VDD * 1e-15)), CELL, VDD)


def test_missing_charge_fails(tmp_path):
    values = _pin_values()
    del values["q_c2_D_second"]
    with pytest.raises(ToolError, match="q_c2_D_second missing"):
        latchstatic.pin_charges(_log(tmp_path, values), CELL, VDD)


# ----------------------------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("argv, message", [
    (["sg13g2_dlhq_2", "--corner", "tt", "--netlist", str(SCHEMATIC)], "cell sg13g2_dlhq_2: not a latch"),
    ([CELL, "--corner", "tt"],                                           "--netlist"),
    ([CELL, "--netlist", str(SCHEMATIC)],                                "--corner"),
    ([CELL, "--corner", "ff", "--netlist", str(SCHEMATIC)],              "invalid choice: 'ff'"),
    ([CELL, "--corner", "tt", "--netlist", "none.spice"],                "none.spice: no such file"),
    (["sg13g2_dlhq_1", "--corner", "tt", "--netlist", str(SCHEMATIC)],   "no .subckt sg13g2_dlhq_1"),
], ids=["cell", "no_netlist", "no_corner", "corner", "missing", "other_subckt"])
def test_bad_input(argv, message, capsys):
    assert latchstatic.main(argv) == 2
    out, err = capsys.readouterr()
    assert out == "" and len(err.splitlines()) == 1 and message in err


def test_netlist_with_other_ports(tmp_path, capsys):
    netlist = tmp_path / "latch.spice"
    netlist.write_text(SCHEMATIC.read_text().replace(".subckt zu_lat_x1 QN D WL WLB VDD VSS",
                                                     ".subckt zu_lat_x1 QN D WL VDD VSS"))
    assert latchstatic.main([CELL, "--corner", "tt", "--netlist", str(netlist)]) == 2
    assert "needs exactly D QN VDD VSS WL WLB" in capsys.readouterr().err


def test_unknown_kit(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert latchstatic.main([CELL, "--corner", "tt", "--netlist", str(SCHEMATIC), "--run-dir", str(tmp_path)]) == 2
    assert "nokit" in capsys.readouterr().err


def test_failing_ngspice(tmp_path, capsys, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'Error: simulation interrupted'\nexit 1\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", str(fake))
    run_dir = tmp_path / "run"
    code = latchstatic.main([CELL, "--corner", "tt", "--netlist", str(SCHEMATIC), "--run-dir", str(run_dir)])
    out, err = capsys.readouterr()
    assert code == 1 and out == ""
    assert "ngspice exited with 1" in err and str(run_dir / "leak" / "ngspice.log") in err
