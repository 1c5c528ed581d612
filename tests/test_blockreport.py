# ----------------------------------------------------------------------------------------------
# test_blockreport.py: routing, time, cells and taps of block runs
# ----------------------------------------------------------------------------------------------

import copy
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from zupitch import blockreport
from zupitch.errors import ToolError

ROOT      = Path(__file__).resolve().parents[1]
CASES     = Path(__file__).with_name("cases")
FIXTURES  = Path(__file__).with_name("fixtures")
ROUTE     = FIXTURES / "blockreport_route.txt"
FINAL     = FIXTURES / "blockreport_final.json"
METRICS   = FIXTURES / "blockreport_5_2_route.json"
FLOW_LOG  = FIXTURES / "blockreport_6_report.txt"
ROWS_DEF  = CASES / "blockreport_rows.def.txt"
ROWS      = CASES / "blockreport_rows.json"
TIME      = CASES / "blockreport_time.txt"
FLOW_HOME = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
KIT_LEFS  = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lef"
SPACING   = 38.08                     # 2 LU.a of 20 um, less zu_end and a site on each side
END_WIDTH = 960


def _database(path=ROWS, edit=None):
    """The database report of a JSON file, edited as a dictionary first."""
    data = json.loads(path.read_text())
    if edit:
        edit(data)
    return blockreport.Database(data["dbu_per_micron"], data["die"]["area_um2"], data["core"]["area_um2"],
                                data["masters"], data["rows"], data["outside_rows"])


def _rows(*gaps_per_row):
    """A database of rows whose zu_end cells stand the given gaps apart, in DBU."""
    def edit(data):
        template = data["rows"][0]
        data["rows"] = []
        for index, gaps in enumerate(gaps_per_row):
            ends = [0]
            for gap in gaps:
                ends.append(ends[-1] + END_WIDTH + gap)
            row = dict(copy.deepcopy(template), name=f"row_{index}", ends=ends)
            row["first"]["x_min"], row["last"]["x_min"] = ends[0], ends[-1]
            data["rows"].append(row)
    return _database(edit=edit)


def _log(tmp_path, old=None, new="", text=None):
    """The real route log with one edit."""
    text = ROUTE.read_text() if text is None else text
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "5_2_route.log"
    path.write_text(text)
    return path


def _fail(route=None, database=None):
    route = route or blockreport.read_route(ROUTE)
    database = database or _database()
    return blockreport.failures_of(route, database, blockreport.row_ends(database), SPACING)


# ----------------------------------------------------------------------------------------------
# Route log
# ----------------------------------------------------------------------------------------------

def test_real_log_parsed():
    route = blockreport.read_route(ROUTE)
    assert [iteration.violations for iteration in route.iterations] == [39, 14, 15, 1, 1, 0]
    assert [iteration.kind for iteration in route.iterations][2:4] == ["optimization", "guides tiles"]
    assert route.runs == 1 and route.violations == 0
    assert route.wire.total == 3093
    assert route.wire.layers == {"Metal1": 0, "Metal2": 1744, "Metal3": 1324, "Metal4": 24, "Metal5": 0,
                                 "TopMetal1": 0, "TopMetal2": 0}


def test_wire_length_against_router_metrics():
    metrics = json.loads(METRICS.read_text())
    route = blockreport.read_route(ROUTE)
    assert route.wire.total == pytest.approx(metrics["detailedroute__route__wirelength"], abs=1)
    assert route.violations == metrics["detailedroute__route__drc_errors"]


def test_last_iteration_with_one_violation_fails(tmp_path):
    log = _log(tmp_path, "Number of violations = 0.", "Number of violations = 1.")
    assert "1 violations after the last iteration" in _fail(route=blockreport.read_route(log))


def test_clean_log_passes():
    assert _fail() == []


def test_second_router_run_counts(tmp_path):
    text = ROUTE.read_text()
    run = text[text.index("[INFO DRT-0194]"):text.index("[INFO DRT-0180]")]
    first = run.replace("Number of violations = 0.", "Number of violations = 2.")
    route = blockreport.read_route(_log(tmp_path, text=text.replace(run, first + run)))
    assert route.runs == 2 and len(route.iterations) == 12
    assert route.violations == 0
    route = blockreport.read_route(_log(tmp_path, text=text.replace(run, run + first)))
    assert route.violations == 2


@pytest.mark.parametrize("old, new, message", [
    ("[INFO DRT-0199]   Number of violations = 14.\n", "", "iteration 1 without its violation count"),
    ("Number of violations = 0.", "Number of violations = O.", "unparsed"),
    ("Total wire length on LAYER Metal3 = 1324 um.\nTotal wire length on LAYER Metal4 = 24 um.\n"
     "Total wire length on LAYER Metal5 = 0 um.\nTotal wire length on LAYER TopMetal1 = 0 um.\n"
     "Total wire length on LAYER TopMetal2 = 0 um.\nTotal number of vias = 926.\n\n[INFO DRT-0267]",
     "Total wire length on LAYER Metal3 = 1334 um.\nTotal wire length on LAYER Metal4 = 24 um.\n"
     "Total wire length on LAYER Metal5 = 0 um.\nTotal wire length on LAYER TopMetal1 = 0 um.\n"
     "Total wire length on LAYER TopMetal2 = 0 um.\nTotal number of vias = 926.\n\n[INFO DRT-0267]",
     "layers add up to 3102 um, the total is 3093 um"),
    ("Total wire length = 3119 um.", "Total wire length = 3119.5.5 um.", "unparsed"),
    ("Start 2nd optimization", "Start 3rd optimization", "iteration 3 after 2 iterations"),
    ("[INFO DRT-0195] Start 1st", "[INFO DRT-0195] Begin 1st", "unparsed"),
], ids=["no violation count", "garbled count", "layers off the total", "garbled length", "iteration skipped",
        "garbled iteration"])
def test_garbled_log_fails(tmp_path, old, new, message):
    with pytest.raises(ToolError, match=message):
        blockreport.read_route(_log(tmp_path, old, new))


def test_layer_without_total_fails(tmp_path):
    log = _log(tmp_path, "Total wire length = 3119 um.\n", "")
    with pytest.raises(ToolError, match="layer wire length without a total"):
        blockreport.read_route(log)


def test_log_without_iteration_fails(tmp_path):
    text = ROUTE.read_text()
    cut = text[:text.index("[INFO DRT-0195]")] + "[INFO DRT-0198] Complete detail routing.\n"
    with pytest.raises(ToolError, match="without an optimization iteration"):
        blockreport.read_route(_log(tmp_path, text=cut))


def test_log_cut_short_fails(tmp_path):
    text = ROUTE.read_text()
    with pytest.raises(ToolError, match="cut short"):
        blockreport.read_route(_log(tmp_path, text=text[:text.index("[INFO DRT-0198]")]))


def test_log_without_final_wire_length_fails(tmp_path):
    text = ROUTE.read_text()
    complete = "[INFO DRT-0198] Complete detail routing.\n"
    start = text.index(complete) + len(complete)
    end = text.index("Total number of vias", start)
    with pytest.raises(ToolError, match="no wire length after"):
        blockreport.read_route(_log(tmp_path, text=text[:start] + text[end:]))


def test_log_without_detail_routing_fails(tmp_path):
    with pytest.raises(ToolError, match="no detailed routing"):
        blockreport.read_route(_log(tmp_path, text="[INFO ORD-0030] Using 8 thread(s).\n"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(ToolError, match="route log .* missing"):
        blockreport.read_route(tmp_path / "5_2_route.log")


# ----------------------------------------------------------------------------------------------
# Times
# ----------------------------------------------------------------------------------------------

def _run_folder(tmp_path, name="block", time_text=None):
    run = tmp_path / name
    logs = run / blockreport.LOGS
    logs.mkdir(parents=True)
    (logs / blockreport.ROUTE_LOG).write_text(ROUTE.read_text())
    (logs / "6_report.log").write_text(FLOW_LOG.read_text())
    (run / blockreport.TIME_FILE).write_text(TIME.read_text() if time_text is None else time_text)
    (run / blockreport.FINAL_ODB).write_text("stands in for the database\n")
    return run


def test_times_read(tmp_path):
    times = blockreport.read_times(_run_folder(tmp_path))
    assert times.wall == 149
    assert times.stages == {"5_2_route": pytest.approx(57.46), "6_report": pytest.approx(3.53)}
    assert times.route == pytest.approx(57.46)
    assert times.total == pytest.approx(60.99)


def test_elapsed_in_hours(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("Elapsed time: 1:02:03[h:]min:sec. CPU time: user 1.00 sys 0.10 (1%).\n")
    assert blockreport.read_elapsed(log) == 3723


@pytest.mark.parametrize("text, message", [
    ("time block: 149\n", "not one line"),
    ("time block: 149 s\ntime block: 150 s\n", "not one line"),
    ("", "not one line"),
    ("time block-control: 149 s\n", "time of block-control, not of block"),
])
def test_garbled_time_file_fails(tmp_path, text, message):
    with pytest.raises(ToolError, match=message):
        blockreport.read_times(_run_folder(tmp_path, time_text=text))


def test_missing_time_file_fails(tmp_path):
    run = _run_folder(tmp_path)
    (run / blockreport.TIME_FILE).unlink()
    with pytest.raises(ToolError, match="time file .* missing"):
        blockreport.read_times(run)


@pytest.mark.parametrize("text, message", [
    ("[INFO ORD-0030] Using 8 thread(s).\n", "0 Elapsed time lines"),
    ("Elapsed time: 0:5x.46[h:]min:sec.\n", "unparsed"),
])
def test_stage_log_without_time_fails(tmp_path, text, message):
    run = _run_folder(tmp_path)
    (run / blockreport.LOGS / "4_1_cts.log").write_text(text)
    with pytest.raises(ToolError, match=message):
        blockreport.read_times(run)


def test_unfinished_stage_fails(tmp_path):
    run = _run_folder(tmp_path)
    (run / blockreport.LOGS / "5_3_fillcell.tmp.log").write_text("[INFO ORD-0030] Using 8 thread(s).\n")
    with pytest.raises(ToolError, match="did not finish"):
        blockreport.read_times(run)


# ----------------------------------------------------------------------------------------------
# Database report
# ----------------------------------------------------------------------------------------------

def test_final_block_against_flow_report():
    database = blockreport.read_database(FINAL)
    text = FLOW_LOG.read_text()
    area, percent = map(float, re.search(r"Design area (\d+) um\^2 (\d+)% utilization", text).groups())
    assert database.cell_area == pytest.approx(area, abs=0.5)
    assert 100 * database.utilisation == pytest.approx(percent, abs=0.5)
    assert database.instances == int(re.search(r"^  Total\s+(\d+)", text, re.MULTILINE).group(1))
    assert database.fill == int(re.search(r"^  Fill cell\s+(\d+)", text, re.MULTILINE).group(1))
    assert database.taps == int(re.search(r"^  Tap cell\s+(\d+)", text, re.MULTILINE).group(1))


def test_final_block_counts():
    database = blockreport.read_database(FINAL)
    assert (database.instances, database.fill, database.taps, database.ties) == (783, 506, 62, 25)
    assert database.logic == 783 - 506 - 62 - 25

    # 76 cells of 4 sites by one row
    assert database.masters["sg13g2_buf_1"]["area_um2"] == pytest.approx(76 * 1.92 * 3.78)
    assert database.core == pytest.approx(70.08 * 64.26)


def test_final_block_passes():
    database = blockreport.read_database(FINAL)
    ends = blockreport.row_ends(database)
    assert (ends.gap, ends.row, ends.filled, ends.open) == (36480, "ROW_1", 17, [])
    assert _fail(database=database) == []


@pytest.mark.parametrize("key", ["masters", "rows", "core", "dbu_per_micron", "instances", "end_master"])
def test_database_without_section_fails(tmp_path, key):
    data = json.loads(ROWS.read_text())
    del data[key]
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ToolError, match=f"section '{key}'"):
        blockreport.read_database(path)


@pytest.mark.parametrize("edit, message", [
    (lambda data: data.update(instances=10), "10 instances, the masters count 9"),
    (lambda data: data["rows"][0].update(ends=[1920, "15360"]), "not a position"),
    (lambda data: data["rows"][0].pop("last"), "without its first and last cell"),
    (lambda data: data["masters"]["zu_end"].update(count=None), "section 'count'"),
])
def test_inconsistent_database_fails(tmp_path, edit, message):
    data = json.loads(ROWS.read_text())
    edit(data)
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ToolError, match=message):
        blockreport.read_database(path)


def test_database_not_json_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(ROWS.read_text()[:200])
    with pytest.raises(ToolError, match="not JSON"):
        blockreport.read_database(path)


def test_missing_database_report_fails(tmp_path):
    with pytest.raises(ToolError, match="missing"):
        blockreport.read_database(tmp_path / "report.json")


# ----------------------------------------------------------------------------------------------
# Rows and taps
# ----------------------------------------------------------------------------------------------

def test_tap_spacing():
    assert blockreport.spacing() == pytest.approx(SPACING)


def test_gap_of_exactly_the_spacing_passes():
    assert _fail(database=_rows([38080])) == []


def test_gap_just_over_the_spacing_fails():
    failures = _fail(database=_rows([38090]))
    assert failures == [f"gap of 38.09 um between zu_end cells in row row_0, "
                        f"over the tap spacing of {SPACING} um"]


@pytest.mark.parametrize("gaps, row", [
    ([[12000, 20000], [15000]], "row_0"),
    ([[20000, 12000], [15000]], "row_0"),
    ([[15000], [12000, 20000]], "row_1"),
    ([[15000], [20000, 12000]], "row_1"),
])
def test_largest_gap_in_either_order(gaps, row):
    ends = blockreport.row_ends(_rows(*gaps))
    assert (ends.gap, ends.row) == (20000, row)


@pytest.mark.parametrize("side, verb", [("first", "starts"), ("last", "ends")])
def test_row_without_end_cell_fails(side, verb):
    database = _database(edit=lambda data: data["rows"][1][side].update(master="zu_rmux_x1"))
    assert _fail(database=database) == [f"row row_1 {verb} with zu_rmux_x1, not zu_end"]


def test_row_of_fill_needs_no_end_cell():
    ends = blockreport.row_ends(_database())
    assert (ends.filled, ends.open) == (2, [])
    assert (ends.gap, ends.row) == (26880, "row_1")


def test_rows_without_two_end_cells_fail():
    database = _database(edit=lambda data: [row.update(ends=row["ends"][:1]) for row in data["rows"]])
    assert "no row holds two zu_end, so no gap is measured" in _fail(database=database)


def test_cells_outside_rows_fail():
    database = _database(edit=lambda data: data.update(outside_rows=2))
    assert _fail(database=database) == ["2 cells outside every row"]


# ----------------------------------------------------------------------------------------------
# OpenROAD runs
# ----------------------------------------------------------------------------------------------

def _odb(tmp_path):
    """The rows case as a database, read with the kit's LEF and the project's cells."""
    script = tmp_path / "make_odb.tcl"
    odb = tmp_path / "blockreport_rows.odb"
    lefs = [KIT_LEFS / "sg13g2_tech.lef", KIT_LEFS / "sg13g2_stdcell.lef", ROOT / "lef" / "zu_end.lef",
            ROOT / "lef" / "zu_rmux_x1.lef"]
    script.write_text("".join(f"read_lef {{{lef}}}\n" for lef in lefs) +
                      f"read_def {{{ROWS_DEF}}}\nwrite_db {{{odb}}}\n")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return odb


def test_report_of_rows_case(tmp_path):
    report = blockreport.run_report(_odb(tmp_path), tmp_path, timeout=120)
    written = json.loads(report.read_text())
    expected = json.loads(ROWS.read_text())
    assert Path(written.pop("odb")).name == expected.pop("odb")
    assert written == expected

    database = blockreport.read_database(report)
    assert database.core == pytest.approx(28.8 * 11.34)
    assert (database.logic, database.fill, database.taps) == (1, 3, 5)
    assert database.cell_area == pytest.approx(1 * 2.88 * 3.78 + 5 * 0.96 * 3.78)


def test_report_of_missing_database_fails(tmp_path):
    with pytest.raises(ToolError, match="database .* missing"):
        blockreport.run_report(tmp_path / "6_final.odb", tmp_path)


def test_report_of_garbled_database_fails(tmp_path):
    odb = tmp_path / "6_final.odb"
    odb.write_text("not a database\n")
    with pytest.raises(ToolError, match="report.tcl: database .* unreadable"):
        blockreport.run_report(odb, tmp_path, timeout=120)


def test_report_script_without_variables_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("REPORT_")}
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(blockreport.SCRIPT)], env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "report.tcl: environment variable REPORT_ODB not set" in result.stdout


# ----------------------------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------------------------

def _fake_openroad(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "openroad"
    fake.write_text(f"#!/bin/sh\n{body}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def test_command_on_a_clean_run(tmp_path, monkeypatch, capsys):
    run = _run_folder(tmp_path)
    _fake_openroad(tmp_path, monkeypatch, f'cp "{FINAL}" "$REPORT_JSON"')
    rst = tmp_path / "report.rst"
    assert blockreport.main([str(run), "--rst", str(rst)]) == 0
    out = capsys.readouterr().out
    assert "6 iterations, 0 violations at the end, wire 3093 um" in out
    assert "largest zu_end gap 36.48 um in ROW_1, limit 38.08 um, 17 of 17 rows" in out
    text = rst.read_text()
    assert text.startswith(".. generated by python -m zupitch.blockreport from ")
    assert text.count(".. list-table::") == 8
    assert "   * - 2\n     - 15\n" in text


def test_command_with_a_violation_fails(tmp_path, monkeypatch, capsys):
    run = _run_folder(tmp_path)
    log = run / blockreport.LOGS / blockreport.ROUTE_LOG
    log.write_text(log.read_text().replace("Number of violations = 0.", "Number of violations = 1."))
    _fake_openroad(tmp_path, monkeypatch, f'cp "{FINAL}" "$REPORT_JSON"')
    assert blockreport.main([str(run), "--rst", str(tmp_path / "report.rst")]) == 1
    assert "1 violations after the last iteration" in capsys.readouterr().err


@pytest.mark.parametrize("body, message", [
    ("echo 'report.tcl: database x unreadable'; exit 1", "openroad exited with 1: report.tcl: database x unreadable"),
    ("kill -SEGV $$", "openroad exited with -11"),
    ("exit 0", "database report .* missing"),
], ids=["script failure", "crash", "no report"])
def test_command_tool_failure(tmp_path, monkeypatch, capsys, body, message):
    run = _run_folder(tmp_path)
    _fake_openroad(tmp_path, monkeypatch, body)
    rst = tmp_path / "report.rst"
    assert blockreport.main([str(run), "--rst", str(rst)]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not rst.exists()


def test_command_on_missing_run_fails(tmp_path, capsys):
    assert blockreport.main([str(tmp_path / "block"), "--rst", str(tmp_path / "report.rst")]) == 1
    assert "run folder" in capsys.readouterr().err


@pytest.mark.parametrize("arguments", [
    [],
    ["RUN"],
    ["RUN", "RUN", "--rst", "REPORT"],
    ["RUN", "--rst", "missing/report.rst"],
])
def test_bad_arguments(tmp_path, capsys, arguments):
    run = _run_folder(tmp_path)
    arguments = [str(run) if word == "RUN" else str(tmp_path / word) if word != "--rst" else word
                 for word in arguments]
    assert blockreport.main(arguments) == 2
    assert len(capsys.readouterr().err.splitlines()) == 1
