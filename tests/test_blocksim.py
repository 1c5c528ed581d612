# ----------------------------------------------------------------------------------------------
# test_blocksim.py: zero-delay simulation of the glue block
# ----------------------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from zupitch import blocksim
from zupitch.errors import InputError, ToolError

ROOT   = Path(__file__).resolve().parents[1]
FAULTS = Path(__file__).with_name("faults")
CASES  = Path(__file__).with_name("cases")
GLUE   = ROOT / "block" / "rtl" / "zu_glue.v"
ROLES  = ROOT / "block" / "rtl" / "roles.v"
MUX    = ROOT / "block" / "rtl" / "mux.v"
LATE   = CASES / "blocksim_late_enable.v"
SHORT  = 100           # cycles of the runs that test something other than the full count

PASSED = re.compile(r"zu_glue rtl: cycles 4000 writes [1-9]\d* reads 4000 mismatches 0")

PHYSICAL = """\
  wire tie_high;
  zu_end        tap ();
  sg13g2_fill_1 filler ();
  sg13g2_tiehi  tie (.L_HI(tie_high));
"""
UNKNOWN = "  sg13g2_nand2_9 ghost (.A(CLK), .B(WE), .Y());\n"


def _netlist(path, glue, extra=""):
    """A netlist of the glue as one file, with extra instances in the top module."""
    top = glue.read_text()
    assert top.count("endmodule") == 1
    path.write_text(top.replace("endmodule", f"{extra}endmodule") + ROLES.read_text() + MUX.read_text())
    return path


# ----------------------------------------------------------------------------------------------
# Passing runs
# ----------------------------------------------------------------------------------------------

def test_rtl_passes(tmp_path, capsys):
    assert blocksim.main(["rtl", "--out", str(tmp_path)]) == 0
    assert PASSED.fullmatch(capsys.readouterr().out.strip())


def test_fewest_cycles_pass(tmp_path, capsys):
    assert blocksim.main(["rtl", "--out", str(tmp_path), "--cycles", "20"]) == 0
    assert "cycles 20 " in capsys.readouterr().out


def test_netlist_with_physical_cells_passes(tmp_path, capsys):
    netlist = _netlist(tmp_path / "glue.v", GLUE, PHYSICAL)
    out_dir = tmp_path / "run"
    assert blocksim.main(["netlist", str(netlist), "--out", str(out_dir), "--cycles", str(SHORT)]) == 0
    assert capsys.readouterr().out.startswith(f"zu_glue {netlist}: cycles {SHORT} ")
    assert "module zu_end ();" in (out_dir / blocksim.PHYSICAL_MODELS).read_text()


def test_late_latch_enable_passes(tmp_path, capsys):
    netlist = _netlist(tmp_path / "late.v", LATE)
    assert blocksim.main(["netlist", str(netlist), "--out", str(tmp_path / "run"), "--cycles", str(SHORT)]) == 0
    assert f"cycles {SHORT} " in capsys.readouterr().out


def test_relative_paths_pass(tmp_path, monkeypatch, capsys):
    _netlist(tmp_path / "glue.v", GLUE)
    monkeypatch.chdir(tmp_path)
    assert blocksim.main(["netlist", "glue.v", "--out", "run", "--cycles", str(SHORT)]) == 0
    assert capsys.readouterr().out.startswith(f"zu_glue glue.v: cycles {SHORT} ")


# ----------------------------------------------------------------------------------------------
# Failing runs
# ----------------------------------------------------------------------------------------------

def _patched_glue(folder, fault):
    """A copy of the glue RTL with a planted fault of tests/faults applied."""
    patch = shutil.which("patch")
    assert patch, "patch not found on PATH"
    copy = folder / "block" / "rtl" / GLUE.name
    copy.parent.mkdir(parents=True)
    shutil.copy(GLUE, copy)
    text = (FAULTS / fault).read_text()
    assert text.startswith("deliberate test bug")
    subprocess.run([patch, "-p1", "--quiet"], cwd=folder, input=text, text=True, check=True, timeout=30)
    return copy


def test_missing_bypass_fails(tmp_path, capsys):
    glue = _patched_glue(tmp_path / "copy", "bypass_dropped.patch")
    netlist = _netlist(tmp_path / "no_bypass.v", glue)
    assert blocksim.main(["netlist", str(netlist), "--out", str(tmp_path / "run"), "--cycles", str(SHORT)]) == 1
    printed = capsys.readouterr()
    assert re.search(r"mismatches [1-9]", printed.out)
    assert "mismatch cycle 0 raddr 0 expected" in printed.err
    assert "reads mismatched" in printed.err


def test_late_latch_enable_races_on_the_kit_models(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(blocksim, "bench_models", lambda out_dir: blocksim.kit_models())
    netlist = _netlist(tmp_path / "late.v", LATE)
    assert blocksim.main(["netlist", str(netlist), "--out", str(tmp_path / "run"), "--cycles", str(SHORT)]) == 1
    assert "reads mismatched" in capsys.readouterr().err


def test_unknown_module_fails_to_compile(tmp_path, capsys):
    netlist = _netlist(tmp_path / "glue.v", GLUE, PHYSICAL + UNKNOWN)
    assert blocksim.main(["netlist", str(netlist), "--out", str(tmp_path / "run"), "--cycles", str(SHORT)]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "iverilog exited" in printed.err and "sg13g2_nand2_9" in printed.err
    assert "sorry: ifnone" not in printed.err


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert blocksim.main(["rtl", "--out", str(tmp_path / "run")]) == 1
    assert "not found on PATH" in capsys.readouterr().err


def test_time_out_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(blocksim, "RUN_TIMEOUT_S", 0.01)
    assert blocksim.main(["rtl", "--out", str(tmp_path)]) == 1
    assert "vvp timed out" in capsys.readouterr().err


@pytest.mark.parametrize("arguments", [
    ["netlist", "{tmp}/none.v", "--out", "{tmp}/run"],
    ["netlist", "{tmp}", "--out", "{tmp}/run"],
    ["rtl", "--out", "{tmp}/run", "--cycles", "19"],
    ["rtl", "--out", "{tmp}/run", "--cycles", "many"],
    ["rtl"],
    ["netlist", "--out", "{tmp}/run"],
    ["gates", "--out", "{tmp}/run"],
    [],
], ids=["missing_netlist", "folder_netlist", "too_few_cycles", "garbled_cycles", "no_out", "no_netlist",
        "unknown_source", "nothing"])
def test_bad_arguments_exit_2(arguments, tmp_path, capsys):
    assert blocksim.main([word.format(tmp=tmp_path) for word in arguments]) == 2
    assert capsys.readouterr().err.startswith("blocksim: ")


# ----------------------------------------------------------------------------------------------
# Planted fault
# ----------------------------------------------------------------------------------------------

def test_dropped_write_data_register_is_caught(tmp_path):
    patch = shutil.which("patch")
    assert patch, "patch not found on PATH"
    copy = tmp_path / "copy"
    for folder in ("block", "src/zupitch"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    for model in blocksim.CELL_MODELS:
        (copy / model.relative_to(ROOT)).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(model, copy / model.relative_to(ROOT))

    fault = (FAULTS / "wdata_register_dropped.patch").read_text()
    assert fault.startswith("deliberate test bug")
    for check in (["--dry-run"], []):
        subprocess.run([patch, "-p1", "--quiet", *check], cwd=copy, input=fault, text=True, check=True, timeout=30)

    result = subprocess.run([sys.executable, "-m", "zupitch.blocksim", "rtl", "--out", str(tmp_path / "run")],
                            cwd=copy, env=dict(os.environ, PYTHONPATH=str(copy / "src")), capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 1, result.stderr
    assert "mismatch cycle 18 raddr 3 expected a5 got 5a" in result.stderr
    assert "reads mismatched" in result.stderr


# ----------------------------------------------------------------------------------------------
# Kit models of the bench
# ----------------------------------------------------------------------------------------------

FLOP = """\
module sg13g2_dfrbp_1 (Q, Q_N, CLK, D, RESET_B);
\toutput Q, Q_N;
\tinput CLK, D, RESET_B;
\treg notifier;
\twire int_fwire_IQ, int_fwire_IQN, int_fwire_r, xcr_0;
\tnot (int_fwire_r, RESET_B);
\tbuf (xcr_0, 0);
\tihp_dff_r (int_fwire_IQ, notifier, CLK, D, int_fwire_r, xcr_0);
\tbuf (Q, int_fwire_IQ);
\tnot (int_fwire_IQN, int_fwire_IQ);
\tbuf (Q_N, int_fwire_IQN);
endmodule
"""
INVERTER = "module sg13g2_inv_1 (Y, A);\n\toutput Y;\n\tinput A;\n\tnot (Y, A);\nendmodule\n"
DELAYED  = f"buf #({blocksim.CLOCK_TO_Q}) ("


def test_flip_flop_outputs_delayed():
    text = blocksim.delayed_registers(INVERTER + FLOP, "kit.v")
    assert text.count(DELAYED) == 2
    assert f"{DELAYED}Q, int_fwire_IQ);" in text and f"{DELAYED}Q_N, int_fwire_IQN);" in text
    assert text.startswith(INVERTER)
    assert text.replace(DELAYED, "buf (") == INVERTER + FLOP


def test_kit_flip_flops_delayed(tmp_path):
    cells, primitives = blocksim.bench_models(tmp_path)
    kit, kit_primitives = blocksim.kit_models()
    text = cells.read_text()
    assert cells.parent == tmp_path and primitives == kit_primitives
    assert text.replace(DELAYED, "buf (") == kit.read_text()

    modules = {match.group(1): match.group(0) for match in blocksim._MODULE.finditer(text)}
    assert f"{DELAYED}Q, " in modules["sg13g2_dfrbpq_1"]
    assert f"{DELAYED}Q, " in modules["sg13g2_dfrbp_1"] and f"{DELAYED}Q_N, " in modules["sg13g2_dfrbp_1"]
    for name in ("sg13g2_dllrq_1", "sg13g2_dlhq_1", "sg13g2_lgcp_1", "sg13g2_inv_1", "sg13g2_buf_1"):
        assert DELAYED not in modules[name]


@pytest.mark.parametrize("text, message", [
    (INVERTER,                                            "no flip-flop"),
    ("",                                                  "no flip-flop"),
    (FLOP.replace("\tbuf (Q, int_fwire_IQ);\n", ""),      "drives Q from 0 buffers"),
    (FLOP.replace("\tbuf (Q, int_fwire_IQ);\n", "\tbuf (Q, int_fwire_IQ);\n" * 2), "drives Q from 2 buffers"),
    (FLOP.replace("\toutput Q, Q_N;\n", ""),              "declares no output"),
    (FLOP.replace("endmodule\n", "") + INVERTER,          "without endmodule"),
    (INVERTER + FLOP.replace("endmodule\n", ""),          "without endmodule"),
], ids=["inverter_only", "empty", "q_unbuffered", "q_twice", "no_output", "flop_unended", "last_unended"])
def test_bad_kit_models_fail(text, message):
    with pytest.raises(InputError, match=message):
        blocksim.delayed_registers(text, "kit.v")


def test_bad_kit_models_exit_2(tmp_path, monkeypatch, capsys):
    cells = tmp_path / "sg13g2_stdcell.v"
    cells.write_text(INVERTER)
    monkeypatch.setattr(blocksim, "kit_models", lambda: [cells, cells])
    assert blocksim.main(["rtl", "--out", str(tmp_path / "run")]) == 2
    error = capsys.readouterr().err
    assert error == f"blocksim: kit models {cells}: no flip-flop\n"


# ----------------------------------------------------------------------------------------------
# Summary parser
# ----------------------------------------------------------------------------------------------

CYCLES = 4000
SEED   = 20261220
LINE   = f"cycles {CYCLES} writes 2006 reads {CYCLES} mismatches 0 seed {SEED}"
MISSED = [f"mismatch cycle {cycle} raddr 3 expected a5 got 5a" for cycle in range(25)]


def _summary(lines):
    return blocksim.read_summary("".join(f"{line}\n" for line in lines), CYCLES, SEED)


def test_summary_parses():
    summary = _summary([LINE])
    assert (summary.cycles, summary.writes, summary.reads, summary.mismatches) == (CYCLES, 2006, CYCLES, 0)


@pytest.mark.parametrize("lines, mismatches", [
    (MISSED[:1] + [LINE.replace("mismatches 0", "mismatches 1")],       1),
    (MISSED[:20] + [LINE.replace("mismatches 0", "mismatches 20")],     20),
    (MISSED[:20] + [LINE.replace("mismatches 0", "mismatches 4000")],   4000),
    (["mismatch cycle 7 raddr 15 expected 0f got xx", LINE.replace("mismatches 0", "mismatches 1")], 1),
], ids=["one", "twenty", "all", "x"])
def test_summary_with_mismatches_parses(lines, mismatches):
    assert _summary(lines).mismatches == mismatches


def test_least_writes_and_reads_parse():
    assert _summary([f"cycles {CYCLES} writes 1 reads 1 mismatches 0 seed {SEED}"]).writes == 1


@pytest.mark.parametrize("lines, message", [
    ([],                                                              "no summary line"),
    (MISSED[:2],                                                      "no summary line"),
    ([LINE.replace("seed", "sead")],                                  "unparsed"),
    ([LINE + " extra"],                                               "unparsed"),
    ([LINE.replace("writes 2006", "writes many")],                    "unparsed"),
    (["", LINE],                                                      "unparsed"),
    (["bench: cycles 19, fewer than the 20 of the directed sequence"], "unparsed"),
    ([LINE, LINE],                                                    "after the summary"),
    ([LINE.replace(f"cycles {CYCLES}", f"cycles {CYCLES - 1}")],      "3999 cycles, 4000 were asked"),
    ([LINE.replace(f"cycles {CYCLES}", f"cycles {CYCLES + 1}")],      "4001 cycles, 4000 were asked"),
    ([LINE.replace(f"seed {SEED}", f"seed {SEED + 1}")],              "seed"),
    ([LINE.replace("writes 2006", "writes 0")],                       "above zero"),
    ([LINE.replace(f"reads {CYCLES}", "reads 0")],                    "above zero"),
    ([LINE.replace(f"reads {CYCLES}", f"reads {CYCLES + 1}")],        "inconsistent"),
    ([LINE.replace("writes 2006", f"writes {CYCLES + 1}")],           "inconsistent"),
    (MISSED[:20] + [LINE.replace("mismatches 0", f"mismatches {CYCLES + 1}")], "inconsistent"),
    (MISSED[:1] + [LINE],                                             "1 mismatch lines for 0"),
    (MISSED[:19] + [LINE.replace("mismatches 0", "mismatches 20")],   "19 mismatch lines for 20"),
    (MISSED[:21] + [LINE.replace("mismatches 0", "mismatches 21")],   "21 mismatch lines for 21"),
], ids=["empty", "mismatches_only", "garbled_word", "trailing_word", "garbled_count", "blank",
        "bench_error", "twice", "fewer_cycles", "more_cycles", "seed", "no_writes", "no_reads", "reads_over",
        "writes_over", "mismatches_over", "line_without_count", "lines_short", "lines_over"])
def test_bad_summary_fails(lines, message):
    with pytest.raises(ToolError, match=message):
        _summary(lines)
