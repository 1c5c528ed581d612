# ----------------------------------------------------------------------------------------------
# test_icarus.py: zero-delay cell models against the kit's models
# ----------------------------------------------------------------------------------------------

import os
import random
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path
from typing import NamedTuple

import pytest

from zupitch import cells, views

ROOT       = Path(__file__).resolve().parents[1]
CASES      = Path(__file__).with_name("cases")
KIT_MODELS = (Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
              / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v")
KIT_UDPS   = KIT_MODELS.with_name("sg13g2_udp.v")
TOP        = "icarus_bench"
TIMEOUT    = 30

VECTOR = re.compile(r"vector ([01]+) own ([01xz]) kit ([01xz])")
COUNT  = re.compile(r"vectors (\d+)")

# Latch and clock gate sequences
SEED        = 1
STEPS       = 400
STEP_LINE   = re.compile(r"step (\d+) d ([01]) wl ([01]) own ([01xz]) kit ([01xz])")
GATE_LINE   = re.compile(r"step (\d+) clk ([01]) gate ([01]) own ([01xz]) kit ([01xz])")
STEP_COUNT  = re.compile(r"steps (\d+)")

# Load both clock gate latches with CLK low and GATE high for SETTLE steps and compare only the
# steps after them, since neither latch has a reset.
SETTLE      = 3


class Pair(NamedTuple):
    cell:   str
    kit:    str
    output: str
    inputs: tuple[str, ...]


PAIRS = [
    Pair("zu_rmux_x1", "sg13g2_a22oi_1", "Y", ("A1", "A2", "B1", "B2")),
    Pair("zu_inv_x1",  "sg13g2_inv_1",   "Y", ("A",)),
]
SWAPPED = Pair("icarus_aoi22_swapped", "sg13g2_a22oi_1", "Y", ("A1", "A2", "B1", "B2"))


class LatchPair(NamedTuple):
    cell: str
    kit:  str


# The own latch gives QN with WL and WLB, the kit's latch Q with GATE, so the bench compares QN
# with the complement of Q
LATCH         = LatchPair("zu_lat_x1", "sg13g2_dlhq_1")
LATCH_SWAPPED = LatchPair("icarus_lat_swapped", "sg13g2_dlhq_1")

CLOCK_GATE         = LatchPair("zu_wcg_x1", "sg13g2_lgcp_1")
CLOCK_GATE_SWAPPED = LatchPair("icarus_wcg_swapped", "sg13g2_lgcp_1")


class CompareError(Exception):
    pass


# ----------------------------------------------------------------------------------------------
# Bench, simulation and printout
# ----------------------------------------------------------------------------------------------

def _bench(pair):
    msb = len(pair.inputs) - 1
    inputs = ", ".join(f".{port}(vector[{msb - bit}])" for bit, port in enumerate(pair.inputs))
    return f"""`timescale 1ns/1ps
module {TOP};
  reg [{msb}:0] vector;
  wire own_out, kit_out;
  integer n;

  {pair.cell} own (.{pair.output}(own_out), {inputs});
  {pair.kit} kit (.{pair.output}(kit_out), {inputs});

  initial begin
    for (n = 0; n < {2 ** len(pair.inputs)}; n = n + 1) begin
      vector = n;
      #1 $display("vector %b own %b kit %b", vector, own_out, kit_out);
    end
    $display("vectors %0d", n);
    $finish(0);
  end
endmodule
"""


def _run(command, step, pair):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CompareError(f"{pair.cell}: {step} timed out after {TIMEOUT} s") from None
    if result.returncode:
        # Drop the "sorry: ifnone" notices from the message. Icarus prints one for every edge path
        # with ifnone in the kit's file, even without -gspecify.
        lines = [line for line in (result.stdout + result.stderr).splitlines() if "sorry: ifnone" not in line]
        raise CompareError(f"{pair.cell}: {step} failed with exit code {result.returncode}\n"
                           + "\n".join(lines))
    return result


def _simulate(model, pair, work, kit_models=KIT_MODELS):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not (iverilog and vvp):
        raise CompareError("iverilog or vvp not found on PATH")
    if not kit_models.is_file():
        raise CompareError(f"no kit models at {kit_models}")

    bench = work / f"{TOP}.v"
    image = work / f"{TOP}.vvp"
    bench.write_text(_bench(pair))

    # Read the kit's file as a library with -l. Only the cells of the bench are then elaborated,
    # and its flip-flops and latches need no UDP file.
    _run([iverilog, "-g2012", "-s", TOP, "-o", str(image), "-l", str(kit_models), str(model), str(bench)],
         "compile", pair)
    result = _run([vvp, "-n", str(image)], "run", pair)
    return _parse(result.stdout, pair)


def _parse(text, pair):
    count = 2 ** len(pair.inputs)
    rows, total = [], None
    for line in text.splitlines():
        if match := VECTOR.fullmatch(line):
            rows.append(match.groups())
        elif match := COUNT.fullmatch(line):
            total = int(match[1])
        else:
            raise CompareError(f"{pair.cell}: unparsed line {line!r}")

    # Completeness
    if total is None:
        raise CompareError(f"{pair.cell}: no count line")
    if len(rows) != count:
        raise CompareError(f"{pair.cell}: printed {len(rows)} of {count} vectors")
    if total != count:
        raise CompareError(f"{pair.cell}: count line gives {total} of {count} vectors")
    if [vector for vector, _, _ in rows] != [f"{n:0{len(pair.inputs)}b}" for n in range(count)]:
        raise CompareError(f"{pair.cell}: vectors out of order or repeated")

    # Known levels
    for vector, own, kit in rows:
        if own not in "01" or kit not in "01":
            raise CompareError(f"{pair.cell}: vector {vector} gives own {own} kit {kit}, not 0 or 1")
    return rows


def _differing(rows):
    return [vector for vector, own, kit in rows if own != kit]


def _own_model(pair):
    return ROOT / "cells" / pair.cell / f"{pair.cell}.v"


def _generated_model(pair, work):
    """The zero-delay model that `zupitch cell` writes from the recipe, for a cell not drawn yet."""
    spec = cells.recipe(pair.cell)
    names = [spec["output"], spec["clock"], spec["enable"], "VDD", "VSS"]
    path = work / f"{pair.cell}.v"
    path.write_text(views.stage_verilog(pair.cell, spec, names))
    return path


# ----------------------------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("pair", PAIRS, ids=lambda pair: pair.cell)
def test_own_model_matches_kit(pair, tmp_path):
    rows = _simulate(_own_model(pair), pair, tmp_path)
    assert _differing(rows) == [], f"{pair.cell} differs from {pair.kit} at {_differing(rows)}"


def test_model_with_specify_block_matches_kit(tmp_path):
    pair = PAIRS[0]
    text = _own_model(pair).read_text()
    assert text.count("endmodule") == 1
    paths = "".join(f"    ({port} => {pair.output}) = (0.05, 0.04);\n" for port in pair.inputs)
    model = tmp_path / "timed.v"
    model.write_text(text.replace("endmodule", f"  specify\n{paths}  endspecify\nendmodule"))
    assert _differing(_simulate(model, pair, tmp_path)) == []


def test_swapped_model_differs_from_kit(tmp_path):
    def aoi22(a1, a2, b1, b2):
        return 1 - (a1 & a2 | b1 & b2)

    bits = [tuple(n >> shift & 1 for shift in (3, 2, 1, 0)) for n in range(16)]
    expected = [f"{n:04b}" for n, (a1, a2, b1, b2) in enumerate(bits)
                if aoi22(a1, a2, b1, b2) != aoi22(a1, b1, a2, b2)]
    assert expected
    assert _differing(_simulate(CASES / "icarus_aoi22_swapped.v", SWAPPED, tmp_path)) == expected


# ----------------------------------------------------------------------------------------------
# Failures of the comparison
# ----------------------------------------------------------------------------------------------

def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CompareError, match="not found on PATH"):
        _simulate(_own_model(PAIRS[0]), PAIRS[0], tmp_path)


def test_missing_kit_models_fail(tmp_path):
    with pytest.raises(CompareError, match="no kit models"):
        _simulate(_own_model(PAIRS[0]), PAIRS[0], tmp_path, kit_models=tmp_path / "none.v")


def test_garbled_model_fails_to_compile(tmp_path):
    model = tmp_path / "garbled.v"
    model.write_text("module zu_rmux_x1 (Y, A1;\nendmodule\n")
    with pytest.raises(CompareError, match="compile failed"):
        _simulate(model, PAIRS[0], tmp_path)


def test_unknown_kit_cell_fails_to_compile(tmp_path):
    pair = PAIRS[0]._replace(kit="sg13g2_a22oi_9")
    with pytest.raises(CompareError, match="compile failed") as failure:
        _simulate(_own_model(pair), pair, tmp_path)
    assert "sg13g2_a22oi_9" in str(failure.value)


def test_simulator_error_fails_run(tmp_path):
    model = tmp_path / "fatal.v"
    model.write_text("module zu_rmux_x1 (Y, A1, A2, B1, B2);\n"
                     "  output Y;\n"
                     "  input  A1, A2, B1, B2;\n"
                     "  initial $fatal(1, \"planted run failure\");\n"
                     "endmodule\n")
    with pytest.raises(CompareError, match="run failed"):
        _simulate(model, PAIRS[0], tmp_path)


# ----------------------------------------------------------------------------------------------
# Printout parser
# ----------------------------------------------------------------------------------------------

FULL = [f"vector {n:04b} own 1 kit 1" for n in range(16)] + ["vectors 16"]


def _printout(lines):
    return "".join(f"{line}\n" for line in lines)


def test_full_printout_parses():
    assert len(_parse(_printout(FULL), PAIRS[0])) == 16


@pytest.mark.parametrize("lines, message", [
    (FULL[:15] + ["vectors 15"],                            "printed 15 of 16"),
    (FULL[:16] + [FULL[15], "vectors 17"],                  "printed 17 of 16"),
    (FULL[:16] + ["vectors 17"],                            "count line gives 17"),
    (FULL[:16],                                             "no count line"),
    ([],                                                    "no count line"),
    (FULL[1:2] + FULL[1:16] + ["vectors 16"],               "out of order or repeated"),
    (["vector 0000 own x kit 1"] + FULL[1:],                "not 0 or 1"),
    (FULL[:15] + ["vector 1111 own 0 kit z"] + FULL[16:],   "not 0 or 1"),
    (FULL[:8] + ["vector 1000 own 1"] + FULL[9:],           "unparsed line"),
    (FULL[:8] + [""] + FULL[8:],                            "unparsed line"),
], ids=["fifteen", "seventeen", "count", "no_count", "empty", "repeated", "x", "z", "garbled", "blank"])
def test_bad_printout_fails(lines, message):
    with pytest.raises(CompareError, match=message):
        _parse(_printout(lines), PAIRS[0])


def test_differences_found_in_both_senses():
    lines = FULL.copy()
    lines[3]  = "vector 0011 own 0 kit 1"
    lines[12] = "vector 1100 own 1 kit 0"
    assert _differing(_parse(_printout(lines), PAIRS[0])) == ["0011", "1100"]


# ----------------------------------------------------------------------------------------------
# Latch against the kit's latch
# ----------------------------------------------------------------------------------------------

def _sequence(seed=SEED, count=STEPS):
    """(D, WL) of every sample. Each step changes D or WL, never both, so that no edge races another."""
    generator = random.Random(seed)
    d, wl = 0, 0
    steps = []
    for _ in range(count):
        if generator.random() < 0.5:
            d ^= 1
        else:
            wl ^= 1
        steps.append((d, wl))
    return steps


def _latch_bench(pair, steps):
    lines = [f"    d = {d}; wl = {wl};\n"
             f"    #1 $display(\"step {n} d {d} wl {wl} own %b kit %b\", own_out, ~kit_q);\n"
             for n, (d, wl) in enumerate(steps)]
    return f"""`timescale 1ns/1ps
module {TOP};
  reg  d, wl;
  wire wlb = ~wl;
  wire own_out, kit_q;

  {pair.cell} own (.QN(own_out), .D(d), .WL(wl), .WLB(wlb));
  {pair.kit} kit (.Q(kit_q), .D(d), .GATE(wl));

  initial begin
    // Open the latch in both senses with D low, so that every model holds a known value
    d = 0; wl = 1;
    #1 wl = 0;
    #1
{"".join(lines)}    $display("steps {len(steps)}");
    $finish(0);
  end
endmodule
"""


def _simulate_with_udps(model, pair, work, text, kit_models, kit_udps):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not (iverilog and vvp):
        raise CompareError("iverilog or vvp not found on PATH")
    for path in (kit_models, kit_udps):
        if not path.is_file():
            raise CompareError(f"no kit models at {path}")

    bench = work / f"{TOP}.v"
    image = work / f"{TOP}.vvp"
    bench.write_text(text)

    # The kit's latches are built on a primitive of its UDP file, read as a library as well
    _run([iverilog, "-g2012", "-s", TOP, "-o", str(image), "-l", str(kit_models), "-l", str(kit_udps),
          str(model), str(bench)], "compile", pair)
    return _run([vvp, "-n", str(image)], "run", pair).stdout


def _simulate_latch(model, pair, work, steps, kit_models=KIT_MODELS, kit_udps=KIT_UDPS):
    text = _simulate_with_udps(model, pair, work, _latch_bench(pair, steps), kit_models, kit_udps)
    return _parse_latch(text, pair, steps)


def _parse_latch(text, pair, steps):
    return _parse_steps(text, pair, steps, STEP_LINE)


def _parse_steps(text, pair, steps, pattern):
    rows, total = [], None
    for line in text.splitlines():
        if match := pattern.fullmatch(line):
            rows.append(match.groups())
        elif match := STEP_COUNT.fullmatch(line):
            total = int(match[1])
        else:
            raise CompareError(f"{pair.cell}: unparsed line {line!r}")

    # Completeness
    if total is None:
        raise CompareError(f"{pair.cell}: no count line")
    if len(rows) != len(steps):
        raise CompareError(f"{pair.cell}: printed {len(rows)} of {len(steps)} steps")
    if total != len(steps):
        raise CompareError(f"{pair.cell}: count line gives {total} of {len(steps)} steps")
    expected = [(str(n), str(first), str(second)) for n, (first, second) in enumerate(steps)]
    if [row[:3] for row in rows] != expected:
        raise CompareError(f"{pair.cell}: steps out of order, repeated or not the sequence")

    # Known levels
    for n, _, _, own, kit in rows:
        if own not in "01" or kit not in "01":
            raise CompareError(f"{pair.cell}: step {n} gives own {own} kit {kit}, not 0 or 1")
    return [(int(n), own, kit) for n, _, _, own, kit in rows]


def _differing_steps(rows):
    return [n for n, own, kit in rows if own != kit]


def _reference(steps, open_level):
    """QN of a latch that is transparent while WL is at open_level, from the bench's opening."""
    stored = 0
    result = []
    for d, wl in steps:
        if wl == open_level:
            stored = d
        result.append(1 - stored)
    return result


def test_sequence_covers_every_latch_event():
    steps = _sequence()
    events, stored, previous = set(), 0, (0, 0)
    for d, wl in steps:
        if d != previous[0]:
            events.add(f"D {'rises' if d else 'falls'} while {'open' if wl else 'closed'}")
        elif wl:
            events.add(f"opens onto {'other' if d != stored else 'the same'} data")
        else:
            events.add("closes")
        if wl:
            stored = d
        previous = (d, wl)
    assert events == {"D rises while open", "D falls while open", "D rises while closed", "D falls while closed",
                      "opens onto other data", "opens onto the same data", "closes"}
    assert _sequence() == steps and _sequence(SEED + 1) != steps


def test_own_latch_matches_kit(tmp_path):
    steps = _sequence()
    rows = _simulate_latch(_own_model(LATCH), LATCH, tmp_path, steps)
    assert _differing_steps(rows) == [], f"{LATCH.cell} differs from {LATCH.kit} at steps {_differing_steps(rows)}"
    assert [int(own) for _, own, _ in rows] == _reference(steps, 1)


def test_swapped_latch_differs_from_kit(tmp_path):
    steps = _sequence()
    expected = [n for n, (own, kit) in enumerate(zip(_reference(steps, 0), _reference(steps, 1))) if own != kit]
    assert len(expected) > STEPS // 4
    rows = _simulate_latch(CASES / "icarus_lat_swapped.v", LATCH_SWAPPED, tmp_path, steps)
    assert _differing_steps(rows) == expected


def test_missing_kit_primitives_fail(tmp_path):
    with pytest.raises(CompareError, match="no kit models"):
        _simulate_latch(_own_model(LATCH), LATCH, tmp_path, _sequence(), kit_udps=tmp_path / "none.v")


def test_latch_without_kit_primitives_fails_to_compile(tmp_path):
    empty = tmp_path / "empty_udp.v"
    empty.write_text("")
    with pytest.raises(CompareError, match="compile failed") as failure:
        _simulate_latch(_own_model(LATCH), LATCH, tmp_path, _sequence(), kit_udps=empty)
    assert "ihp_latch" in str(failure.value)


LATCH_STEPS = [(1, 0), (1, 1), (0, 1), (0, 0)]
LATCH_FULL  = ["step 0 d 1 wl 0 own 1 kit 1", "step 1 d 1 wl 1 own 0 kit 0", "step 2 d 0 wl 1 own 1 kit 1",
               "step 3 d 0 wl 0 own 1 kit 1", "steps 4"]


def test_full_latch_printout_parses():
    assert [int(own) for _, own, _ in _parse_latch(_printout(LATCH_FULL), LATCH, LATCH_STEPS)] == \
        _reference(LATCH_STEPS, 1) == [1, 0, 1, 1]


@pytest.mark.parametrize("lines, message", [
    (LATCH_FULL[:3] + ["steps 3"],                                "printed 3 of 4"),
    (LATCH_FULL[:4] + ["steps 5"],                                "count line gives 5"),
    (LATCH_FULL[:4],                                              "no count line"),
    (LATCH_FULL[:1] + LATCH_FULL[:1] + LATCH_FULL[2:],            "out of order"),
    (["step 0 d 0 wl 0 own 0 kit 0"] + LATCH_FULL[1:],            "not the sequence"),
    (["step 0 d 1 wl 0 own x kit 0"] + LATCH_FULL[1:],            "not 0 or 1"),
    (LATCH_FULL[:3] + ["step 3 d 0 wl 0 own 1 kit z"] + LATCH_FULL[4:], "not 0 or 1"),
    (LATCH_FULL[:2] + ["step 2 d 0 wl 1 own 1"] + LATCH_FULL[3:], "unparsed line"),
], ids=["three", "count", "no_count", "repeated", "other_sequence", "x", "z", "garbled"])
def test_bad_latch_printout_fails(lines, message):
    with pytest.raises(CompareError, match=message):
        _parse_latch(_printout(lines), LATCH, LATCH_STEPS)


def test_latch_differences_found_in_both_senses():
    lines = LATCH_FULL.copy()
    lines[1] = "step 1 d 1 wl 1 own 1 kit 0"
    lines[3] = "step 3 d 0 wl 0 own 0 kit 1"
    assert _differing_steps(_parse_latch(_printout(lines), LATCH, LATCH_STEPS)) == [1, 3]


# ----------------------------------------------------------------------------------------------
# Word clock gate against the kit's clock gate
# ----------------------------------------------------------------------------------------------

def _gate_sequence(seed=SEED, count=STEPS):
    """(CLK, GATE) of every sample, the settling steps first. Each later step changes CLK or GATE, not both."""
    generator = random.Random(seed)
    clk, gate = 0, 1
    steps = [(clk, gate)] * SETTLE
    for _ in range(count):
        if generator.random() < 0.5:
            clk ^= 1
        else:
            gate ^= 1
        steps.append((clk, gate))
    return steps


def _gate_bench(pair, steps):
    lines = [f"    clk = {clk}; gate = {gate};\n"
             f"    #1 $display(\"step {n} clk {clk} gate {gate} own %b kit %b\", own_gclk, kit_gclk);\n"
             for n, (clk, gate) in enumerate(steps)]
    return f"""`timescale 1ns/1ps
module {TOP};
  reg  clk, gate;
  wire own_gclk, kit_gclk;

  {pair.cell} own (.GCLK(own_gclk), .CLK(clk), .GATE(gate));
  {pair.kit} kit (.GCLK(kit_gclk), .CLK(clk), .GATE(gate));

  initial begin
{"".join(lines)}    $display("steps {len(steps)}");
    $finish(0);
  end
endmodule
"""


def _simulate_gate(model, pair, work, steps, kit_models=KIT_MODELS, kit_udps=KIT_UDPS):
    text = _simulate_with_udps(model, pair, work, _gate_bench(pair, steps), kit_models, kit_udps)
    return _parse_gate(text, pair, steps)


def _parse_gate(text, pair, steps):
    return _parse_steps(text, pair, steps, GATE_LINE)[SETTLE:]


def _gclk_reference(steps, open_level):
    """GCLK of a gate whose latch is transparent while CLK is at open_level."""
    enabled = None
    result = []
    for clk, gate in steps:
        if clk == open_level:
            enabled = gate
        result.append(enabled if clk else 0)
    return result


def _gate_events(steps):
    events = Counter()
    for (clk, gate), (last_clk, last_gate) in zip(steps[SETTLE:], steps[SETTLE - 1:]):
        if gate != last_gate:
            events[f"GATE {'rises' if gate else 'falls'} while CLK is {'high' if clk else 'low'}"] += 1
        else:
            events[f"CLK {'rises' if clk else 'falls'} with GATE {'high' if gate else 'low'}"] += 1
    return events


def test_gate_sequence_covers_every_clock_gate_event():
    steps = _gate_sequence()
    events = _gate_events(steps)
    assert steps[:SETTLE] == [(0, 1)] * SETTLE and len(steps) == SETTLE + STEPS
    assert set(events) == {"GATE rises while CLK is low", "GATE falls while CLK is low",
                           "GATE rises while CLK is high", "GATE falls while CLK is high",
                           "CLK rises with GATE high", "CLK rises with GATE low",
                           "CLK falls with GATE high", "CLK falls with GATE low"}
    for level in ("high", "low"):
        assert events[f"GATE rises while CLK is {level}"] + events[f"GATE falls while CLK is {level}"] > STEPS // 8
    assert _gate_sequence() == steps and _gate_sequence(SEED + 1) != steps


def test_own_clock_gate_matches_kit(tmp_path):
    steps = _gate_sequence()
    rows = _simulate_gate(_generated_model(CLOCK_GATE, tmp_path), CLOCK_GATE, tmp_path, steps)
    assert len(rows) == STEPS
    assert _differing_steps(rows) == [], \
        f"{CLOCK_GATE.cell} differs from {CLOCK_GATE.kit} at steps {_differing_steps(rows)}"
    assert [int(own) for _, own, _ in rows] == _gclk_reference(steps, 0)[SETTLE:]


def test_swapped_clock_gate_differs_from_kit(tmp_path):
    steps = _gate_sequence()
    expected = [n for n, (own, kit) in enumerate(zip(_gclk_reference(steps, 1), _gclk_reference(steps, 0)))
                if n >= SETTLE and own != kit]
    assert len(expected) > STEPS // 8
    rows = _simulate_gate(CASES / "icarus_wcg_swapped.v", CLOCK_GATE_SWAPPED, tmp_path, steps)
    assert _differing_steps(rows) == expected


def test_clock_gate_without_kit_primitives_fails_to_compile(tmp_path):
    empty = tmp_path / "empty_udp.v"
    empty.write_text("")
    with pytest.raises(CompareError, match="compile failed") as failure:
        _simulate_gate(_generated_model(CLOCK_GATE, tmp_path), CLOCK_GATE, tmp_path, _gate_sequence(),
                       kit_udps=empty)
    assert "ihp_latch" in str(failure.value)


GATE_STEPS = [(0, 1)] * SETTLE + [(1, 1), (1, 0), (0, 0), (1, 0)]
GATE_GCLK  = [0] * SETTLE + [1, 1, 0, 0]
GATE_FULL  = [f"step {n} clk {clk} gate {gate} own {gclk} kit {gclk}"
              for n, ((clk, gate), gclk) in enumerate(zip(GATE_STEPS, GATE_GCLK))] + [f"steps {len(GATE_STEPS)}"]


def test_full_gate_printout_parses_after_settling():
    rows = _parse_gate(_printout(GATE_FULL), CLOCK_GATE, GATE_STEPS)
    assert [n for n, _, _ in rows] == list(range(SETTLE, len(GATE_STEPS)))
    assert [int(own) for _, own, _ in rows] == _gclk_reference(GATE_STEPS, 0)[SETTLE:] == GATE_GCLK[SETTLE:]
    assert _gclk_reference(GATE_STEPS, 1)[SETTLE:] == [1, 0, 0, 0]


@pytest.mark.parametrize("lines, message", [
    (GATE_FULL[:6] + ["steps 6"],                                  "printed 6 of 7"),
    (GATE_FULL[:7] + ["steps 8"],                                  "count line gives 8"),
    (GATE_FULL[:7],                                                "no count line"),
    (GATE_FULL[:3] + GATE_FULL[2:3] + GATE_FULL[4:],               "out of order"),
    (GATE_FULL[:4] + ["step 4 clk 1 gate 1 own 1 kit 1"] + GATE_FULL[5:], "not the sequence"),
    (["step 0 clk 0 gate 1 own 0 kit x"] + GATE_FULL[1:],          "not 0 or 1"),
    (GATE_FULL[:5] + ["step 5 clk 0 gate 0 own x kit 0"] + GATE_FULL[6:], "not 0 or 1"),
    (GATE_FULL[:6] + ["step 6 clk 1 gate 0 own z kit 0"] + GATE_FULL[7:], "not 0 or 1"),
    (GATE_FULL[:3] + ["step 3 d 1 wl 1 own 1 kit 1"] + GATE_FULL[4:],     "unparsed line"),
], ids=["six", "count", "no_count", "repeated", "other_sequence", "x_settling", "x", "z", "latch_line"])
def test_bad_gate_printout_fails(lines, message):
    with pytest.raises(CompareError, match=message):
        _parse_gate(_printout(lines), CLOCK_GATE, GATE_STEPS)


def test_gate_differences_found_in_both_senses():
    lines = GATE_FULL.copy()
    lines[3] = "step 3 clk 1 gate 1 own 0 kit 1"
    lines[5] = "step 5 clk 0 gate 0 own 1 kit 0"
    assert _differing_steps(_parse_gate(_printout(lines), CLOCK_GATE, GATE_STEPS)) == [3, 5]
