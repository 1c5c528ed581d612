# ----------------------------------------------------------------------------------------------
# test_char.py: arc tables, pin capacitance and limits of the characteriser
# ----------------------------------------------------------------------------------------------

import math
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from zupitch import calib, cells, char, liberty, logic, spice, worstpath
from zupitch.errors import InputError, ToolError

CASES     = Path(__file__).with_name("cases")
CELL      = "zu_rmux_x1"
SCHEMATIC = cells.ROOT / "cells" / CELL / f"{CELL}.spice"
VDD       = calib.CORNERS["tt"].vdd
AOI22     = logic.core(cells.GATES["aoi22"])[0]
WORKERS   = 4

# Point and input state of the hand deck
HAND_POINT = (3, 3)
HAND_SLEW  = 0.3294              # ns, 20 to 80%
HAND_LOAD  = 0.0648              # pF
HAND_HELD  = {"A2": "1.2", "B1": "0", "B2": "0"}
ARC_AGREE  = 0.02                # the decks differ in source form, time step and measures only

# Gate stack of the tt models, read from the kit's model parameters of sg13g2_lv_nmos_psp and
# sg13g2_lv_pmos_psp: toxo (and toxovo, equal to it), epsroxo, lov and lap, with the mos_tt
# factors on toxo and toxovo at 1
EPSILON_OX = 3.9 * 8.8541878e-12     # F/m, epsroxo times the vacuum permittivity
L_M        = 0.13e-6
A1_DEVICES = {                      # width m, toxo m, lov m, lap m
    "nmos": (0.46e-6, 2.2404e-9, 2.9423e-8, 2.9423e-8),
    "pmos": (0.91e-6, 1.9704e-9, 2.5254e-8, 2.5254e-8),
}
PIN_AGREE  = 0.20


def _within(value, reference, fraction):
    return abs(value - reference) <= fraction * abs(reference)


@pytest.fixture(scope="module")
def rmux(tmp_path_factory):
    """A folder with zu_rmux_x1 built and its schematic standing in for the extracted netlist."""
    folder = tmp_path_factory.mktemp("char")
    cells.build_cell(CELL, out_dir=folder / "cells")
    (folder / "extracted").mkdir()
    shutil.copyfile(SCHEMATIC, folder / "extracted" / f"{CELL}.spice")
    return folder


def _path_ohm(folder):
    predicted = worstpath.predict(folder / "cells" / CELL / f"{CELL}.stick.json", AOI22, calib.load("tt"))
    return max(predicted.values())


# ----------------------------------------------------------------------------------------------
# Arc against a hand deck
# ----------------------------------------------------------------------------------------------

def test_arc_against_hand_deck(rmux, tmp_path):
    slew_ns, load_pf = char.SLEWS_NS[HAND_POINT[0]], char.LOADS_PF[HAND_POINT[1]]
    assert (slew_ns, load_pf) == (HAND_SLEW, HAND_LOAD)
    case = next(case for case in worstpath.cases(AOI22, VDD)
                if case.pin == "A1" and dict(case.held) == HAND_HELD)
    sim = spice.simulator()

    # Hand deck
    hand_dir = tmp_path / "hand"
    hand_dir.mkdir()
    shutil.copyfile(SCHEMATIC, hand_dir / SCHEMATIC.name)
    log = spice.run(sim, hand_dir, "char_rmux_tt.sp", (CASES / "char_rmux_tt.sp").read_text())
    hand = {name: value * 1e9 for name, value in
            spice.read_measures(log, ("delay_rise", "delay_fall", "slew_rise", "slew_fall")).items()}

    # Characteriser's deck
    header = calib.model_header("tt", SCHEMATIC)
    path_ohm = _path_ohm(rmux)
    deck = char.arc_deck(CELL, "tt", header, worstpath.ports(SCHEMATIC, CELL), case, slew_ns, load_pf,
                         path_ohm, VDD)
    log = spice.run(sim, tmp_path / "arc", "deck.sp", deck)
    point = char.arc_point(log, case, slew_ns, load_pf, path_ohm, VDD)

    for edge in ("rise", "fall"):
        assert _within(point.delay[edge], hand[f"delay_{edge}"], ARC_AGREE), (edge, point.delay, hand)
        assert _within(point.slew[edge], hand[f"slew_{edge}"], ARC_AGREE), (edge, point.slew, hand)

    # Rise and fall far enough apart that a swap fails above
    for kind in ("delay", "slew"):
        rise, fall = hand[f"{kind}_rise"], hand[f"{kind}_fall"]
        assert abs(rise - fall) > 2 * ARC_AGREE * max(rise, fall), (kind, rise, fall)


# ----------------------------------------------------------------------------------------------
# Pin capacitance by hand
# ----------------------------------------------------------------------------------------------

def _hand_pin_pf():
    """Gate oxide and both overlaps of A1's two devices, (Wn + Wp)(L Cox + 2 Cov) by type."""
    farads = 0.0
    for width, toxo, lov, lap in A1_DEVICES.values():
        cox = EPSILON_OX / toxo
        # Take the channel as L - 2 LAP, because the model places the overlap LAP inside the drawn
        # length at each end. The drawn length would count the overlaps twice.
        farads += width * ((L_M - 2 * lap) * cox + 2 * lov * cox)
    return farads * 1e12


def test_pin_capacitance_by_hand(rmux, tmp_path, monkeypatch):
    # Trim the axes to the slews up to CAP_SLEW and the least load, the only points the pin charge reads
    monkeypatch.setattr(char, "SLEWS_NS", char.SLEWS_NS[:char.CAP_SLEW + 1])
    monkeypatch.setattr(char, "LOADS_PF", char.LOADS_PF[:1])
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        result = char.characterise(rmux, CELL, "tt", pool, spice.simulator(), tmp_path)

    # nMOS then pMOS, Cox 15.41 and 17.53 fF/um2 and Cov 0.453 and 0.443 fF/um give 0.922 + 2.073 fF
    hand = _hand_pin_pf()
    assert hand == pytest.approx(2.995e-3, rel=1e-3)

    # The simulated charge adds Miller charge on the drain overlap and lacks channel charge below threshold
    for edge, value in zip(("rise", "fall"), result.capacitance["A1"]):
        assert _within(value, hand, PIN_AGREE), (edge, value, hand)


# ----------------------------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------------------------

def _table():
    values = tuple(tuple(10.0 * i + j for j in range(len(char.LOADS_PF))) for i in range(len(char.SLEWS_NS)))
    return liberty.Table(char.SLEWS_NS, char.LOADS_PF, values)


def test_lookup_past_the_axes():
    table = _table()
    with pytest.raises(InputError, match="outside index_1"):
        table.lookup(math.nextafter(char.SLEWS_NS[-1], math.inf), char.LOADS_PF[3])
    with pytest.raises(InputError, match="outside index_2"):
        table.lookup(char.SLEWS_NS[3], math.nextafter(char.LOADS_PF[0], 0.0))


def test_lookup_on_the_last_grid_point():
    table = _table()
    assert table.lookup(char.SLEWS_NS[-1], char.LOADS_PF[-1]) == pytest.approx(table.values[-1][-1], rel=1e-12)


def test_missing_extracted_netlist(tmp_path, monkeypatch):
    cell_dir = tmp_path / "cells" / CELL
    cell_dir.mkdir(parents=True)
    (cell_dir / f"{CELL}.lef").write_text(f"MACRO {CELL}\n  SIZE 5.76 BY 3.78 ;\nEND {CELL}\n")

    # Fail the test if the run gets as far as the simulator
    def started():
        raise AssertionError("simulator started before the inputs were checked")

    monkeypatch.setattr(spice, "simulator", started)
    with pytest.raises(InputError, match=f"extracted/{CELL}.spice: missing"):
        char.run(tmp_path, ["tt"])
    assert not (tmp_path / "char").exists()


# ----------------------------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------------------------

CASE      = worstpath.cases(AOI22, VDD)[0]
LOG_POINT = (char.SLEWS_NS[3], char.LOADS_PF[3], 10e3)     # slew ns, load pF, path ohm

# A1 rising pulls the output down first, so the output sits at 0 V before the input falls
GOOD = {
    "d_first":  6.0e-10,  "d_second": 4.9e-10,  "s_first":  6.1e-10,  "s_second": 4.9e-10,
    "q_first": -5.0e-15,  "q_second": -8.0e-14, "i_before": -1.0e-11, "i_after": -1.0e-11,
    "p_first": -3.3e-15,  "p_second": 3.3e-15,  "v_before": 0.0,      "v_after":  VDD,
}


def _log(tmp_path, **changes):
    values = {**GOOD, **changes}
    assert set(values) == set(char.MEASURES)
    log = tmp_path / "ngspice.log"
    log.write_text("".join(f"{name}_0{' ' * (20 - len(name))}=  {value}\n" for name, value in values.items()))
    return log


def test_point_from_log(tmp_path):
    point = char.arc_point(_log(tmp_path), CASE, *LOG_POINT, VDD)
    assert point.delay == pytest.approx({"fall": 0.60, "rise": 0.49})
    assert point.slew == pytest.approx({"fall": 0.61, "rise": 0.49})
    assert point.charge == pytest.approx({"rise": 3.3e-15 / VDD * 1e12, "fall": 3.3e-15 / VDD * 1e12})


def test_garbled_number(tmp_path):
    with pytest.raises(ToolError, match="d_second_0 unparsed"):
        char.arc_point(_log(tmp_path, d_second="4.9O0e-10"), CASE, *LOG_POINT, VDD)


def test_failed_measure(tmp_path):
    with pytest.raises(ToolError, match="s_second_0 failed"):
        char.arc_point(_log(tmp_path, s_second="failed"), CASE, *LOG_POINT, VDD)


@pytest.mark.parametrize("offset, settled", [(0.99, True), (1.01, False)])
def test_settled_output_limit(tmp_path, offset, settled):
    log = _log(tmp_path, v_before=offset * char.SETTLED * VDD)
    if settled:
        char.arc_point(log, CASE, *LOG_POINT, VDD)
    else:
        with pytest.raises(ToolError, match="v_before, not settled"):
            char.arc_point(log, CASE, *LOG_POINT, VDD)


# ----------------------------------------------------------------------------------------------
# Slowest state and leakage states
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[0.41, 0.57], [0.57, 0.41]])
def test_slowest_in_either_order(values):
    assert char.slowest(values) == 0.57


def test_slowest_of_nothing():
    with pytest.raises(ToolError, match="no input state"):
        char.slowest([])


def test_leak_states_of_four_inputs():
    states = char.leak_states(["A1", "A2", "B1", "B2"])
    assert states == [
        {"A1": False, "A2": False, "B1": False, "B2": False},
        {"A1": True,  "A2": True,  "B1": True,  "B2": True},
        {"A1": True,  "A2": False, "B1": True,  "B2": False},
    ]


def test_leak_states_of_one_input():
    assert char.leak_states(["A"]) == [{"A": False}, {"A": True}]


# ----------------------------------------------------------------------------------------------
# Verilog delays
# ----------------------------------------------------------------------------------------------

def test_specify_delays_from_small_library():
    assert (char.SLEWS_NS[char.SPECIFY[0]], char.LOADS_PF[char.SPECIFY[1]]) == (0.0966, 0.0234)
    library = liberty.read(CASES / "liberty_small.lib")
    delays = char.specify_delays(library, "zu_nand2_x1")
    assert delays == {"A": pytest.approx((0.0412, 0.0357), rel=1e-12)}


def test_specify_delays_from_written_library(tmp_path):
    def table(base):
        return [[base + 0.1 * s + 0.01 * load for load in range(len(char.LOADS_PF))]
                for s in range(len(char.SLEWS_NS))]

    arc = char.Arc("A", "negative_unate", delay={"rise": table(1), "fall": table(2)},
                   slew={"rise": table(3), "fall": table(4)}, energy={"rise": table(5), "fall": table(6)})
    cell = char.Cell("zu_inv_x1", 3.0, function="!A", inputs=["A"], capacitance={"A": (0.002, 0.003)},
                     arcs=[arc], leakage=[("!A", 10.0), ("A", 20.0)])
    path = tmp_path / "zupitch_tt.lib"
    path.write_text(char.liberty_text("tt", [cell]))

    s, load = char.SPECIFY
    expected = (1 + 0.1 * s + 0.01 * load, 2 + 0.1 * s + 0.01 * load)
    assert char.specify_delays(liberty.read(path), "zu_inv_x1") == {"A": pytest.approx(expected, rel=1e-6)}
