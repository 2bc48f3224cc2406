import json

import pytest

from scripts import margin_tables
from scripts.margin_tables import Cell

CORNERS = [{"name": "tt", "process": "tt", "vdd": 0.7, "temp": 25, "params": {"res_scale": 1.0, "cap_scale": 1.0}},
           {"name": "slow", "process": "ss", "vdd": 0.665, "temp": 125, "params": {"res_scale": 1.15, "cap_scale": 1.15}}]
SPAN = {"name": "band_span", "figure": "line.band_span_max", "max": 1.4, "unit": "ratio"}
OVERLAP = {"name": "band_overlap", "figure": "line.band_overlap_min_pct", "min": 10, "unit": "%"}
SIGN = {"name": "correction_sign", "figure": "pd.wrong_sign_points", "max": 0, "unit": "count"}
POWER = {"name": "power", "figure": "loop.power_mw", "max": 2.5, "unit": "mW", "corners": ["tt"]}
JITTER = {"name": "jitter", "figure": "model.jitter_rms_ps", "max": 1.5, "unit": "ps"}
TAP = {"name": "quarter_tap_error", "figure": "slave.quarter_error_ps", "max": 15, "unit": "ps"}
LOGIC = {"name": "logic_bench", "figure": "logic.failures", "max": 0, "unit": "count", "corners": ["tt"]}
OVERLAP2 = {"name": "band_overlap_wire2", "figure": "line.band_overlap_min_pct", "min": 10, "unit": "%",
            "stretch": True, "at": {"wire_scale": 2.0}}
RIPPLE = {"name": "supply_jitter", "figure": "loop.supply_jitter_pp_ps", "max": 10, "unit": "ps", "stretch": True}
STARTED = {"name": "bias_startup", "figure": "bias.started", "min": 1, "unit": "flag"}
CONFIG = {"corners": CORNERS, "cells": ["bias_gen", "delay_cell"],
          "rows": [SPAN, OVERLAP, SIGN, POWER, JITTER, TAP, LOGIC, OVERLAP2, STARTED],
          "benches": [{"name": name} for name in ("line", "pd", "loop", "model", "bias")]
          + [{"name": "logic", "no_corners": "it simulates no transistor"}]}


def entry(row, where, value):
    return {"row": row, "where": where, "value": value, "unit": "", "netlist": "schematic"}


# margin arithmetic

def test_margin_of_a_max_row():
    share, kind = margin_tables.margin(1.3785, SPAN)
    assert kind == "share"
    assert share == pytest.approx((1.4 - 1.3785) / 1.4)


def test_margin_of_a_min_row():
    share, kind = margin_tables.margin(12.6446, OVERLAP)
    assert kind == "share"
    assert share == pytest.approx(0.26446)
    assert margin_tables.margin(8.7605, OVERLAP)[0] == pytest.approx(-0.12395)


def test_margin_of_a_zero_limit_is_a_difference():
    assert margin_tables.margin(0, SIGN) == (0, "difference")
    assert margin_tables.margin(3, SIGN) == (-3, "difference")
    assert margin_tables.margin_text(Cell(3, "tt", -3, "difference"), "count") == "-3 count (difference, limit 0)"


def test_margin_text_of_a_share():
    assert margin_tables.margin_text(Cell(1.3785, "fast", 0.015357, "share"), "ratio") == "+1.5%"
    assert margin_tables.margin_text(Cell(8.76, "slow", -0.124, "share"), "%") == "-12.4%"


def test_row_with_both_bounds_takes_the_nearer():
    row = {"name": "window", "figure": "pd.window_ps", "min": 5, "max": 20}
    assert margin_tables.margin(6, row)[0] == pytest.approx(0.2)
    assert margin_tables.margin(19, row)[0] == pytest.approx(0.05)


def test_margin_of_a_negative_limit_keeps_its_sign():
    row = {"name": "slack", "figure": "flow.slack_ns", "min": -0.5}
    assert margin_tables.margin(-0.4, row)[0] == pytest.approx(0.2)
    assert margin_tables.margin(-0.6, row)[0] == pytest.approx(-0.2)


def test_row_without_numeric_bound_is_refused():
    with pytest.raises(margin_tables.TableError):
        margin_tables.margin(1, {"name": "note", "figure": "line.x", "max": "1"})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_max_row_is_the_largest(order):
    entries = [entry("band_span", "slow", 1.3409), entry("band_span", "fast", 1.3785)][::order]
    cell = margin_tables.worst(entries, SPAN)
    assert (cell.value, cell.where) == (1.3785, "fast")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_min_row_is_the_smallest(order):
    entries = [entry("band_overlap", "slow", 12.6446), entry("band_overlap", "fast", 17.7598)][::order]
    cell = margin_tables.worst(entries, OVERLAP)
    assert (cell.value, cell.where) == (12.6446, "slow")


# a made-up sign-off run and sweep

def write_signoff_run(folder):
    spec = folder / "spec"
    for bench in ("line", "model", "loop"):
        (spec / bench).mkdir(parents=True)
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "band_span,tt,1.3751,ratio,schematic\n"
        "band_span,slow,1.3901,ratio,schematic\n"
        "band_overlap,tt,16.3385,%,schematic\n"
        "band_overlap,slow,12.6446,%,schematic\n"
        "band_overlap_wire2,tt wire_scale=2.0,11.6216,%,schematic\n"
        "band_overlap_wire2,slow wire_scale=2.0,8.7605,%,schematic\n")
    items = [{"name": "band_span", "status": "pass", "text": "1.3901 ratio (at most 1.4) at slow"},
             {"name": "jitter", "status": "fail", "text": "3 of 3 runs gave no value: at tt, no line was printed"},
             {"name": "quarter_tap_error", "status": "fail", "text": "there is no [[bench]] named slave yet"}]
    notes = ["stretch row supply_jitter, not measured: 3 of 3 runs gave no value: at tt fref=2500000000.0"]
    report = {"verdict": "OPEN", "figures": {"spec.band_span": 1.3901}, "checks": {"spec": {"items": items, "notes": notes}}}
    (folder / "report.json").write_text(json.dumps(report))
    return folder


def record(bench, corner, values, status="done", reason="", judgments=None, tail=(), crossing=None):
    return {"key": f"{bench}_{crossing or corner}", "bench": bench, "corner": corner, "crossing": crossing,
            "at": ["wire_scale=2"], "commit": "0123456789abcdef", "tree": "clean", "exit_code": 0 if status == "done" else 1,
            "status": status, "reason": reason, "values": values, "judgments": judgments or {}, "log_tail": list(tail)}


def wire2_results():
    runs = [record("line", "tt", [entry("band_span", "tt wire_scale=2.0", 1.371),
                                  entry("band_overlap", "tt wire_scale=2.0", 11.62)]),
            record("line", "slow", [entry("band_span", "slow wire_scale=2.0", 1.3393),
                                    entry("band_overlap", "slow wire_scale=2.0", 8.7605)]),
            record("pd", "tt", [entry("correction_sign", "tt wire_scale=2.0", 0.0)]),
            record("pd", "slow", [], status="failed", reason="signoff sim exited 1",
                   tail=["doAnalyses: TRAN:  Timestep too small", ""]),
            record("model", "tt", [], judgments={"jitter": {"status": "not measured", "text": "1 of 1 runs gave no value"}})]
    return {"sweep": "wire2", "left_out": {"logic": "it simulates no transistor"},
            "runs": {run["key"]: run for run in runs}}


def test_signoff_run_figures(tmp_path):
    run = margin_tables.read_signoff_run(write_signoff_run(tmp_path / "dll"))
    cell = margin_tables.signoff_cell(SPAN, run, CONFIG)
    assert (cell.value, cell.where) == (1.3901, "slow")
    assert cell.margin == pytest.approx((1.4 - 1.3901) / 1.4)
    cell = margin_tables.signoff_cell(OVERLAP2, run, CONFIG)
    assert (cell.value, cell.where) == (8.7605, "slow wire_scale=2.0")
    assert cell.margin < 0


def test_signoff_run_from_its_report_alone(tmp_path):
    folder = write_signoff_run(tmp_path / "dll")
    (folder / "spec" / "values.csv").unlink()
    run = margin_tables.read_signoff_run(folder / "report.json")
    cell = margin_tables.signoff_cell(SPAN, run, CONFIG)
    assert (cell.value, cell.where) == (1.3901, "slow")


def test_signoff_run_missing_figures_say_why(tmp_path):
    run = margin_tables.read_signoff_run(write_signoff_run(tmp_path / "dll"))
    jitter = margin_tables.signoff_cell(JITTER, run, CONFIG)
    assert jitter.value is None and jitter.problem.startswith("failed: 3 of 3 runs gave no value")
    ripple = margin_tables.signoff_cell(RIPPLE, run, CONFIG)
    assert ripple.value is None and ripple.problem == "failed: not measured: 3 of 3 runs gave no value: at tt fref=2500000000.0"
    tap = margin_tables.signoff_cell(TAP, run, CONFIG)
    assert tap.value is None and tap.problem.startswith("not run: there is no [[bench]] named slave")


def test_signoff_run_that_is_missing_fails(tmp_path):
    with pytest.raises(margin_tables.TableError):
        margin_tables.read_signoff_run(tmp_path / "nothing")
    (tmp_path / "empty").mkdir()
    with pytest.raises(margin_tables.TableError):
        margin_tables.read_signoff_run(tmp_path / "empty")


@pytest.mark.parametrize("text", ["row,where,value\nband_span,tt,about 1.3\n", "row,where,value\nband_span,tt,nan\n",
                                  "row,where,value\nband_span,tt,\n", "row,value\nband_span,1.3\n"])
def test_garbled_values_fail(tmp_path, text):
    folder = write_signoff_run(tmp_path / "dll")
    (folder / "spec" / "values.csv").write_text(text)
    with pytest.raises(ValueError):
        margin_tables.read_signoff_run(folder)


def test_wire2_worst_corner():
    cell = margin_tables.wire2_cell(OVERLAP, wire2_results(), CONFIG)
    assert (cell.value, cell.where, cell.problem) == (8.7605, "slow wire_scale=2.0", "")
    assert cell.margin == pytest.approx(-0.12395)


def test_wire2_row_at_its_own_corners_only():
    results = wire2_results()
    results["runs"]["loop_tt"] = record("loop", "tt", [entry("power", "tt fref=2500000000.0 wire_scale=2.0", 0.93)])
    results["runs"]["loop_slow"] = record("loop", "slow", [entry("power", "slow fref=2500000000.0 wire_scale=2.0", 3.1)])
    cell = margin_tables.wire2_cell(POWER, results, CONFIG)
    assert (cell.value, cell.where) == (0.93, "tt fref=2500000000.0 wire_scale=2.0")


def test_wire2_value_not_at_doubled_wire_is_refused():
    results = wire2_results()
    results["runs"]["line_slow"]["values"] = [entry("band_span", "slow", 1.3393)]
    cell = margin_tables.wire2_cell(SPAN, results, CONFIG)
    assert cell.value is None and cell.problem.startswith("failed at slow")


def test_wire2_failed_run_is_failed_never_zero():
    cell = margin_tables.wire2_cell(SIGN, wire2_results(), CONFIG)
    assert cell.value is None and cell.margin is None
    assert "failed at slow: signoff sim exited 1; its log ends: doAnalyses: TRAN: Timestep too small" in cell.problem
    assert "worst of the rest 0 at tt wire_scale=2.0" in cell.problem
    assert margin_tables.margin_text(cell, "count") == ""


def test_wire2_missing_runs_are_not_run():
    cell = margin_tables.wire2_cell(JITTER, wire2_results(), CONFIG)
    assert cell.problem == "failed at tt: not measured: 1 of 1 runs gave no value; not run at slow"
    tap = margin_tables.wire2_cell(TAP, wire2_results(), CONFIG)
    assert tap.problem == "not run: there is no bench slave in signoff/dll.toml"
    logic = margin_tables.wire2_cell(LOGIC, wire2_results(), CONFIG)
    assert logic.problem == "not run: bench logic is left out, because it simulates no transistor"
    results = wire2_results()
    del results["runs"]["line_slow"]
    assert margin_tables.wire2_cell(SPAN, results, CONFIG).problem == "not run at slow; worst of the rest 1.371 at tt wire_scale=2.0"


def test_margin_table_lines(tmp_path):
    run = margin_tables.read_signoff_run(write_signoff_run(tmp_path / "dll"))
    lines = margin_tables.margin_table(CONFIG, run, "AC: .ci/run", wire2_results(), "AD: make wire2")
    assert lines[0].startswith("| row | limit | wire_scale = 1, run AC |")
    assert len(lines) == 2 + len(CONFIG["rows"])
    rows = {line.split(" | ")[0][2:]: line for line in lines[2:]}
    assert rows["`band_span`"] == ("| `band_span` | at most 1.4 ratio | 1.3901 | slow | +0.7% | 1.371 | tt wire_scale=2.0 "
                                   "| +2.1% |")
    assert "(stretch)" in rows["`band_overlap_wire2` (stretch)"]
    assert "| `correction_sign` | at most 0 count | not run: no value in the run |  |  | failed at slow" in rows["`correction_sign`"]
    for name in ("`jitter`", "`quarter_tap_error`", "`logic_bench`"):
        cells = rows[name].split(" | ")
        assert cells[2].startswith(("failed", "not run")) and cells[5].startswith(("failed", "not run"))
        assert cells[4] == "" and cells[7].strip(" |") == ""


# crossings

def crossing_results():
    runs = [record("line", "slow", [entry("band_span", "slow temp=-40.0", 1.335), entry("band_overlap", "slow temp=-40.0", 9.8)],
                   crossing="slow_cold", judgments={"band_span": {"status": "met on the schematic", "text": ""},
                                                    "band_overlap": {"status": "missed on the schematic", "text": ""}}),
            record("line", "tt", [], status="failed", reason="signoff sim exited 1", crossing="passives_high_fast"),
            record("bias", "slow", [entry("bias_startup", "slow temp=-40.0", 1.0)], crossing="slow_cold",
                   judgments={"bias_startup": {"status": "met on the schematic", "text": ""}}),
            record("bias", "tt", [], status="failed", reason="signoff sim exited 2; no spec/values.csv",
                   crossing="passives_high_fast",
                   tail=["$ signoff sim", "SIGNOFF ERROR: the deck of bench bias never uses {cap_scale}"])]
    return {"sweep": "crossings", "blocks": {"bias_gen": "bias", "delay_cell": "line", "dqs_buffer": "slave"},
            "row_benches": {"lock_range": "model"}, "missing_benches": {"slave": "there is no bench slave"},
            "crossings": {"slow_cold": {"corner": "slow", "at": ["temp=-40"]},
                          "passives_high_fast": {"corner": "tt", "at": ["res_scale=1.15", "cap_scale=1.15"]}},
            "runs": {run["key"]: run for run in runs}}


def test_crossing_title():
    assert margin_tables.crossing_title({"corner": "slow", "at": ["temp=-40"]}, CONFIG) == "ss, 0.665 V, -40 C, passives 1.15"
    assert (margin_tables.crossing_title({"corner": "tt", "at": ["vdd=0.665", "temp=125", "res_scale=0.85"]}, CONFIG)
            == "tt, 0.665 V, 125 C, R 0.85, C 1")


def test_crossing_table_lines():
    lines = margin_tables.crossing_table(CONFIG, crossing_results())
    assert lines[0] == "| blocks | bench | row | limit | ss, 0.665 V, -40 C, passives 1.15 | tt, 0.7 V, 25 C, passives 1.15 |"
    text = "\n".join(lines)
    assert ("| bias_gen | bias | `bias_startup` | at least 1 flag | 1, met on the schematic | failed: signoff sim exited 2; "
            "no spec/values.csv; its log ends: SIGNOFF ERROR: the deck of bench bias never uses {cap_scale} |") in text
    assert "| delay_cell | line | `band_span` | at most 1.4 ratio | 1.335, met on the schematic | failed: signoff sim exited 1 |" in text
    assert "|  |  | `band_overlap` | at least 10 % | 9.8, missed on the schematic | failed: signoff sim exited 1 |" in text
    assert "| dqs_buffer | slave | `quarter_tap_error` | at most 15 ps | not run: there is no bench slave in signoff/dll.toml |" in text
    assert "| row `lock_range` | model | `jitter` | at most 1.5 ps | not run | not run |" in text
    assert "| dqs_buffer | slave |" in text and "mux" not in text


def test_crossing_results_without_blocks_fail():
    results = crossing_results()
    del results["blocks"]
    with pytest.raises(margin_tables.TableError):
        margin_tables.crossing_table(CONFIG, results)


# datasheet markers

def test_replace_between_markers():
    begin, end = margin_tables.MARGIN_BEGIN, margin_tables.MARGIN_END
    text = f"# sheet\n\n{begin} from old -->\n| old |\n{end}\n\nafter\n"
    new = margin_tables.replace_between(text, begin, end, f"{begin} from new -->", ["| new |"])
    assert new == f"# sheet\n\n{begin} from new -->\n| new |\n{end}\n\nafter\n"


@pytest.mark.parametrize("text", ["no markers\n", "{end}\n{begin} -->\n", "{begin} -->\n{begin} -->\n{end}\n"])
def test_missing_markers_fail(text):
    begin, end = margin_tables.MARGIN_BEGIN, margin_tables.MARGIN_END
    with pytest.raises(margin_tables.TableError):
        margin_tables.replace_between(text.format(begin=begin, end=end), begin, end, begin, [])


def test_results_of_another_sweep_fail(tmp_path):
    path = tmp_path / "results.json"
    path.write_text(json.dumps(crossing_results()))
    with pytest.raises(margin_tables.TableError):
        margin_tables.read_results(path, "wire2")
    with pytest.raises(margin_tables.TableError):
        margin_tables.read_results(tmp_path / "absent.json", "wire2")


# crossings run by hand

REFUSED = "SIGNOFF ERROR: the deck of bench bias never uses {cap_scale}, which this row or its corners set"
TEMP_FLAT = {"name": "bias_temp_flat", "figure": "bias.temp_spread_pct", "max": 5, "unit": "%"}


def hand_record(values, runs, status="done", reason=""):
    return dict(record("bias", "fast", values, status=status, reason=reason, crossing="passives_high_fast"),
                exit_code=2, judged="by hand, not judged by signoff", refusal=REFUSED, hand_runs=runs)


def hand_run(rows, status="done", reason=""):
    return {"where": "fast cap_scale=1.15 res_scale=1.15", "folder": "build/x", "rows": rows, "status": status,
            "reason": reason, "figures": {}}


def test_crossing_by_hand_is_read_against_the_limit_and_keeps_the_refusal():
    where = "fast cap_scale=1.15 res_scale=1.15"
    record_met = hand_record([entry("bias_startup", where, 1.0), entry("bias_temp_flat", where, 6.2)],
                             [hand_run(["bias_startup", "bias_temp_flat"])])
    met = margin_tables.hand_cell(STARTED, record_met)
    assert met == f"1 by hand, met against the limit, not judged by signoff, which refused the run: {REFUSED}"
    assert margin_tables.hand_cell(TEMP_FLAT, record_met).startswith("6.2 by hand, missed against the limit, not judged")


def test_crossing_by_hand_that_failed_is_failed():
    record_failed = hand_record([], [hand_run(["bias_startup"], "failed", "ngspice exited 1")], "failed",
                                "at fast cap_scale=1.15 res_scale=1.15: ngspice exited 1")
    cell = margin_tables.hand_cell(STARTED, record_failed)
    assert cell.startswith("failed by hand: at fast cap_scale=1.15 res_scale=1.15: ngspice exited 1; not judged by signoff")
    assert REFUSED in cell
    assert margin_tables.hand_cell(TEMP_FLAT, hand_record([], [])).startswith("failed by hand: no value")


def test_crossing_table_shows_the_runs_by_hand():
    results = crossing_results()
    where = "tt cap_scale=1.15 res_scale=1.15"
    results["runs"]["bias_passives_high_fast"] = dict(
        results["runs"]["bias_passives_high_fast"], status="done", reason="", judged="by hand, not judged by signoff",
        refusal=REFUSED, values=[entry("bias_startup", where, 1.0)], hand_runs=[hand_run(["bias_startup"])])
    text = "\n".join(margin_tables.crossing_table(CONFIG, results))
    assert (f"| bias_gen | bias | `bias_startup` | at least 1 flag | 1, met on the schematic | 1 by hand, met against the "
            f"limit, not judged by signoff, which refused the run: {REFUSED} |") in text


# a table whose sweep results are no longer at hand keeps its wire_scale = 2 columns

def present_table(rows):
    begin, end = margin_tables.MARGIN_BEGIN, margin_tables.MARGIN_END
    return "\n".join(["# sheet", f"{begin} from old/dll (run AC: .ci/run) and wire2.json (run AD: make wire2, runs at "
                      "commit 0123456); regenerate it rather than edit it -->",
                      "| row | limit | wire_scale = 1, run AC | where | margin | wire_scale = 2, run AD | where | margin |",
                      "|---|---|---|---|---|---|---|---|", *rows, end, "after"])


def old_line(label, two):
    return f"| {label} | limit | 1 | tt | +1% | {two} |"


def test_kept_wire2_columns_go_with_their_rows(tmp_path):
    labels = [f"`{row['name']}`" + (" (stretch)" if row.get("stretch") else "") for row in CONFIG["rows"]]
    # the old table lists its rows in the reverse order, and one cell holds an escaped pipe
    rows = [old_line(label, f"{index}.5 | slow wire_scale=2.0 (a \\| b) | -{index}.0%")
            for index, label in reversed(list(enumerate(labels)))]
    kept = margin_tables.kept_wire2(present_table(rows))
    assert kept[0] == "wire2.json (run AD: make wire2, runs at commit 0123456)" and kept[1] == "AD"
    run = margin_tables.read_signoff_run(write_signoff_run(tmp_path / "dll"))
    lines = margin_tables.margin_table_kept(CONFIG, run, "AJ: .ci/run", kept)
    assert lines[0].startswith("| row | limit | wire_scale = 1, run AJ |") and "wire_scale = 2, run AD |" in lines[0]
    table = {line.split(" | ")[0][2:]: line for line in lines[2:]}
    assert table["`band_span`"] == ("| `band_span` | at most 1.4 ratio | 1.3901 | slow | +0.7% | 0.5 | "
                                    "slow wire_scale=2.0 (a \\| b) | -0.0% |")
    index = labels.index("`band_overlap_wire2` (stretch)")
    assert table["`band_overlap_wire2` (stretch)"].endswith(f"| {index}.5 | slow wire_scale=2.0 (a \\| b) | -{index}.0% |")


def test_kept_wire2_comment_survives_a_second_keep(tmp_path):
    # main reads the project's own configuration
    rows = margin_tables.margin_rows(margin_tables.sweep.read_config())
    labels = [f"`{row['name']}`" + (" (stretch)" if row.get("stretch") else "") for row in rows]
    path = tmp_path / "datasheet.md"
    path.write_text(present_table([old_line(label, "1 | tt | +1%") for label in labels]))
    report = write_signoff_run(tmp_path / "dll")
    for _ in range(2):
        assert margin_tables.main(["--wire1-report", str(report), "--wire1", "AJ: .ci/run", "--keep-sweeps",
                                   "--datasheet", str(path)]) == 0
    header = path.read_text().split("\n")[1]
    assert header.count(margin_tables.KEPT_NOTE) == 1
    assert "(run AJ: .ci/run) and wire2.json (run AD: make wire2, runs at commit 0123456)" in header


def test_kept_wire2_row_missing_from_the_table_fails():
    labels = [f"`{row['name']}`" + (" (stretch)" if row.get("stretch") else "") for row in CONFIG["rows"]]
    kept = margin_tables.kept_wire2(present_table([old_line(label, "1 | tt | +1%") for label in labels[1:]]))
    with pytest.raises(margin_tables.TableError):
        margin_tables.margin_table_kept(CONFIG, {}, "AJ: .ci/run", kept)


@pytest.mark.parametrize("line", ["| `band_span` | limit | 1 | tt | +1% | 2 | tt |", "`band_span` | no pipes"])
def test_kept_wire2_garbled_line_fails(line):
    with pytest.raises(margin_tables.TableError):
        margin_tables.kept_wire2(present_table([line]))


def test_kept_wire2_needs_its_run_in_the_header():
    text = present_table([]).replace("wire_scale = 2, run AD", "wire_scale = 2")
    with pytest.raises(margin_tables.TableError):
        margin_tables.kept_wire2(text)


def test_keep_sweeps_goes_alone(tmp_path):
    with pytest.raises(SystemExit):
        margin_tables.main(["--wire1-report", "x", "--wire1", "AJ", "--keep-sweeps", "--wire2", "AF"])
    with pytest.raises(SystemExit):
        margin_tables.main(["--wire1-report", "x", "--wire1", "AJ", "--wire2", "AF"])
