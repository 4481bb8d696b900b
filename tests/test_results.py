#-------------------------------------------------------------------------------
# test_results.py  Results tables from a signoff run's files
#-------------------------------------------------------------------------------
import importlib.util
import os
import json
import shutil
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
RUN   = CASES / "signoff_run"
LIMITS = CASES / "results_limits.toml"
CONFIG = CASES / "results_config.toml"
DRAWN  = CASES / "results_config_drawn.toml"
NAMED = "signoff run signoff/pll.toml (whole run of .ci/run on commit 0123abc)"

spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)


def copy_run(tmp_path):
    folder = tmp_path / "pll"
    shutil.copytree(RUN, folder)
    return folder


def edit_report(folder, change):
    path = folder / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report, indent=1) + "\n")


#-------------------------------------------------------------------------------
# table
#-------------------------------------------------------------------------------
def test_table_from_a_run():
    lines = results.table(RUN, NAMED, LIMITS, CONFIG).splitlines()
    run = NAMED
    assert lines[2:] == [
        f"| band_cover_low | <= 480 MHz | 452.7 | ff | {run}, bench dco | schematic | met |",
        f"| fine_dac_mismatch | <= 0.9 LSB | 0.9482 | tt sample 3 | {run}, bench dac | schematic | missed, pending |",
        f"| prescaler_high | >= 800 MHz | 1090 | ss temp=125 | {run}, bench prescaler | schematic | met |",
        f"| postdiv_ratio | <= 0 | 0 | ss | {run}, bench postdiv | schematic | met |",
        f"| loop_peaking | <= 1.5 dB | not measured |  | {run}, bench model | model | not measured, pending |",
        f"| jitter_stretch | <= 12 ps | not measured |  | {run}, bench model | model | not measured, stretch |",
    ]


def test_datasheet_table_holds_the_same_rows():
    lines = results.sheet_table(RUN, NAMED, LIMITS, CONFIG).splitlines()
    assert lines[:3] == [".. list-table:: Table 8. Results", "   :header-rows: 1", ""]
    rows = [lines[k:k + 8] for k in range(3, len(lines), 8)]
    assert [row[0] for row in rows] == ["   * - " + name for name in
                                        ("row", "band_cover_low", "fine_dac_mismatch", "prescaler_high",
                                         "postdiv_ratio", "loop_peaking", "jitter_stretch")]
    assert [value.strip("* -") for value in rows[2]][2:] == [
        "<= 0.9 LSB", "0.9482", "tt sample 3", f"{NAMED}, bench dac", "schematic", "missed, pending"]


def test_drawn_cell_is_named():
    # signoff calls a run with any cell from its schematic "schematic"
    lines = results.table(RUN, NAMED, LIMITS, DRAWN).splitlines()
    assert lines[2].endswith(f"bench dco | dco_core extracted, other cells schematic | met |")
    assert lines[5].endswith(f"bench postdiv | schematic | met |")
    assert lines[6].endswith(f"bench model | model | not measured, pending |")


def test_status_is_signoff_s_own(tmp_path):
    # a verdict that the limits alone would not give shows as signoff gave it
    folder = copy_run(tmp_path)

    def fail_cover(report):
        report["checks"]["spec"]["items"][0]["status"] = "fail"
    edit_report(folder, fail_cover)
    line = results.table(folder, NAMED, LIMITS, CONFIG).splitlines()[2]
    assert line.endswith("| 452.7 | ff | " + NAMED + ", bench dco | schematic | missed |")


def test_figure_is_the_report_s_worst(tmp_path):
    # the worst figure and its corner come from the report, not from a search of the values
    folder = copy_run(tmp_path)

    def other_worst(report):
        report["figures"]["spec.band_cover_low"] = 431.2
        report["checks"]["spec"]["items"][0]["text"] = "431.2 MHz (at most 480) at tt; 3 values from 405.3 to 452.7"
    edit_report(folder, other_worst)
    assert "| band_cover_low | <= 480 MHz | 431.2 | tt |" in results.table(folder, NAMED, LIMITS, CONFIG)


def test_extracted_netlist_is_stated(tmp_path):
    folder = copy_run(tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("band_cover_low,ff,452.7,MHz,schematic",
                                             "band_cover_low,ff,452.7,MHz,extracted"))
    assert results.table(folder, NAMED, LIMITS, CONFIG).splitlines()[2].endswith("| extracted | met |")


#-------------------------------------------------------------------------------
# files that can't be read
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("missing", ["report.json", "spec/values.csv"])
def test_missing_file_fails(tmp_path, missing):
    folder = copy_run(tmp_path)
    (folder / missing).unlink()
    with pytest.raises(results.ResultsError, match="missing"):
        results.table(folder, NAMED, LIMITS, CONFIG)


def test_row_missing_from_the_report_fails(tmp_path):
    folder = copy_run(tmp_path)

    def drop(report):
        del report["checks"]["spec"]["items"][2]
    edit_report(folder, drop)
    with pytest.raises(results.ResultsError, match="prescaler_high"):
        results.table(folder, NAMED, LIMITS, CONFIG)


def test_stretch_row_missing_from_the_notes_fails(tmp_path):
    folder = copy_run(tmp_path)

    def drop(report):
        report["checks"]["spec"]["notes"] = report["checks"]["spec"]["notes"][1:]
    edit_report(folder, drop)
    with pytest.raises(results.ResultsError, match="jitter_stretch"):
        results.table(folder, NAMED, LIMITS, CONFIG)


def test_spec_check_not_run_fails(tmp_path):
    folder = copy_run(tmp_path)

    def drop(report):
        del report["checks"]["spec"]
    edit_report(folder, drop)
    with pytest.raises(results.ResultsError, match="can't be read"):
        results.table(folder, NAMED, LIMITS, CONFIG)


@pytest.mark.parametrize("old, new", [
    ("band_cover_low,ff,452.7,MHz,schematic", "band_cover_low,ff,45x.7,MHz,schematic"),
    ("band_cover_low,ff,452.7,MHz,schematic", "band_cover_low,ff,nan,MHz,schematic"),
    ("band_cover_low,ff,452.7,MHz,schematic", "band_cover_low,ff,452.6,MHz,schematic"),
    ("prescaler_high,ss temp=125,1090.0", "prescaler_high,ss temp=-125,1090.0"),
    ("row,where,value,unit,netlist", "row,where,value,netlist"),
], ids=["not a number", "nan", "worst not among values", "corner not the report's", "columns"])
def test_garbled_values_fail(tmp_path, old, new):
    folder = copy_run(tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(results.ResultsError):
        results.table(folder, NAMED, LIMITS, CONFIG)


def test_garbled_report_fails(tmp_path):
    folder = copy_run(tmp_path)
    path = folder / "report.json"
    path.write_text(path.read_text()[:-40])
    with pytest.raises(results.ResultsError, match="can't be read"):
        results.table(folder, NAMED, LIMITS, CONFIG)


#-------------------------------------------------------------------------------
# README
#-------------------------------------------------------------------------------
def test_write_readme_between_the_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# Title\n\nbefore\n\n{results.BEGIN}\nold table\n{results.END}\n\nafter\n")
    results.write_readme(readme, "| new |")
    assert readme.read_text() == f"# Title\n\nbefore\n\n{results.BEGIN}\n| new |\n{results.END}\n\nafter\n"


def test_write_readme_needs_both_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# Title\n\n{results.BEGIN}\nold table\n")
    with pytest.raises(results.ResultsError, match="marker"):
        results.write_readme(readme, "| new |")
    assert readme.read_text() == f"# Title\n\n{results.BEGIN}\nold table\n"



#-------------------------------------------------------------------------------
# loop rows name their run
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("name, figure, source", [
    ("lock_settling", "settle.phase_pp_ps", "settling run: TDC schematic, DCO and divider behavioural"),
    ("lock_corners", "loop.phase_pp_ps", "transistor run, schematic"),
    ("model_agreement", "loop.model_error_pct", "transistor run, schematic"),
    ("lock_count", "loop.count_errors", "transistor run, schematic"),
    ("band_cover_low", "dco.cover_low_mhz", "schematic"),
])
def test_loop_rows_name_their_run(name, figure, source):
    row = {"name": name, "figure": figure, "max": 1}
    items = {name: {"status": "error", "text": ""}}
    assert results.row_fields(row, items, {}, {}, {}, NAMED)[5] == source


#-------------------------------------------------------------------------------
# bench times
#-------------------------------------------------------------------------------
def timed_run(folder, bench, corner, start, end):
    run = folder / "spec" / bench / corner
    run.mkdir(parents=True)
    for name, stamp in (("command.log.cmd", start), ("command.log", end)):
        (run / name).write_text("")
        os.utime(run / name, (stamp, stamp))


def test_times_table_gives_each_bench_from_the_first_start(tmp_path):
    timed_run(tmp_path, "loop", "tt", 1000, 1000 + 21 * 60)
    timed_run(tmp_path, "loop", "ff", 1000, 1000 + 29.4 * 60)
    timed_run(tmp_path, "vdco", "tt_sample_1", 1000 + 40 * 60, 1000 + 42 * 60)
    lines = results.times_table(tmp_path).splitlines()
    assert lines[2] == "| loop | 2 | 0.0 | 29.4 (ff) | 29.4 |"
    assert lines[3] == "| vdco | 1 | 40.0 | 2.0 (tt_sample_1) | 42.0 |"


def test_times_table_refuses_a_run_that_did_not_end(tmp_path):
    timed_run(tmp_path, "loop", "tt", 1000, 2000)
    (tmp_path / "spec" / "loop" / "tt" / "command.log").unlink()
    with pytest.raises(results.ResultsError):
        results.times_table(tmp_path)
    with pytest.raises(results.ResultsError):
        results.times_table(tmp_path / "empty")


#-------------------------------------------------------------------------------
# DCO range
#-------------------------------------------------------------------------------
def test_range_table_gives_each_corner_and_its_factor():
    lines = results.range_table(CASES / "range_extracted", "run x", CASES / "range_schematic", "run s").splitlines()
    assert lines[0] == "Extracted: run x. Schematic: run s."
    rows = [lines[k:k + 6] for k in range(5, len(lines), 6)]
    assert [row[0] for row in rows] == ["   * - corner", "   * - tt", "   * - ss", "   * - ff"]
    assert [value.strip("* -") for value in rows[1]] == [
        "tt", "324.6 to 896.8", "300.0 to 800.0", "0.924 and 0.892", "55.4", "50.0"]


def test_range_table_needs_every_corner(tmp_path):
    folder = tmp_path / "extracted"
    shutil.copytree(CASES / "range_extracted", folder)
    values = folder / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if ",ff," not in line) + "\n")
    with pytest.raises(results.ResultsError, match="0 values of band_cover_low at ff"):
        results.range_table(folder, "run x", CASES / "range_schematic", "run s")


def test_range_table_reads_a_cut_off_run_from_its_logs():
    # the schematic run's ff corner timed out, so signoff wrote no values at all
    lines = results.range_table(CASES / "range_extracted", "run x", CASES / "range_schematic_cut", "run s").splitlines()
    rows = [lines[k:k + 6] for k in range(5, len(lines), 6)]
    assert [value.strip("* -") for value in rows[1]] == [
        "tt", "324.6 to 896.8", "300.0 to 800.0", "0.924 and 0.892", "55.4", "50.0"]
    assert [value.strip("* -").strip() for value in rows[3]] == ["ff", "not measured", rows[3][2].strip("* -"), "",
                                                                 "not measured", rows[3][5].strip("* -")]
