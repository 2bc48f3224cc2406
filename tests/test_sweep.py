import json

import pytest

from scripts import sweep

CORNERS = [{"name": "tt"}, {"name": "slow"}, {"name": "fast"}]
BENCHES = [{"name": "line"}, {"name": "pd"}, {"name": "div"}, {"name": "bias"}, {"name": "mux"}, {"name": "model"},
           {"name": "logic", "no_corners": "it simulates no transistor"}]
SOURCE = {"commit": "0123456789abcdef", "tree": "clean"}


def config(cells=None, benches=BENCHES):
    return {"corners": CORNERS, "rows": [], "benches": benches, "cells": cells or list(sweep.BLOCK_BENCHES)}


# plans

def test_wire2_plan_covers_every_bench_and_corner():
    jobs, extra, missing = sweep.plan_wire2(config(), [], [], "build/wire2")
    assert len(jobs) == 6 * 3 and not missing
    assert extra == {"left_out": {"logic": "it simulates no transistor"}}
    job = next(job for job in jobs if job["key"] == "div_tt")
    assert job["command"] == ["signoff", "sim", "signoff/dll.toml", "div", "--corner", "tt", "-j", "1",
                              "--at", "wire_scale=2", "--out", "build/wire2/div_tt"]


def test_wire2_plan_narrowed():
    jobs, _, _ = sweep.plan_wire2(config(), ["pd", "line"], ["tt"], "build/wire2")
    assert [job["key"] for job in jobs] == ["line_tt", "pd_tt"]


@pytest.mark.parametrize("benches, corners", [(["logic"], []), (["slave"], []), ([], ["typical"])])
def test_wire2_plan_refuses_what_it_cannot_run(benches, corners):
    with pytest.raises(sweep.SweepError):
        sweep.plan_wire2(config(), benches, corners, "build/wire2")


def test_crossing_plan():
    jobs, extra, missing = sweep.plan_crossings(config(), ["bias"], [], "build/crossings")
    assert [job["key"] for job in jobs] == [f"bias_{name}" for name in sweep.CROSSINGS]
    job = next(job for job in jobs if job["crossing"] == "fast_hot_low_supply")
    assert job["command"] == ["signoff", "sim", "signoff/dll.toml", "bias", "--corner", "fast", "-j", "1",
                              "--at", "vdd=0.665", "--at", "temp=125", "--out", "build/crossings/bias_fast_hot_low_supply"]
    assert not missing
    assert extra["missing_benches"] == {"slave": "there is no bench slave in signoff/dll.toml"}
    assert extra["blocks"]["dqs_buffer"] == "slave" and extra["row_benches"] == {"lock_range": "model"}


def test_crossing_plan_counts_a_missing_bench_it_was_asked_for():
    jobs, _, missing = sweep.plan_crossings(config(), [], ["slow_cold"], "build/crossings")
    assert sorted(job["bench"] for job in jobs) == ["bias", "div", "line", "model", "mux", "pd"]
    assert list(missing) == ["slave"]


def test_crossing_plan_fails_on_a_block_without_bench():
    with pytest.raises(sweep.SweepError, match="new_block"):
        sweep.plan_crossings(config(cells=["bias_gen", "new_block"]), [], [], "build/crossings")


def test_crossing_plan_refuses_a_bench_that_is_no_block_s():
    with pytest.raises(sweep.SweepError):
        sweep.plan_crossings(config(), ["loop"], [], "build/crossings")


# records

def job(tmp_path, key="div_tt"):
    return {"key": key, "bench": "div", "corner": "tt", "crossing": None, "at": ["wire_scale=2"],
            "out": str(tmp_path / key), "command": [str(tmp_path / "no_such_tool")]}


def test_record_of_a_finished_run(tmp_path):
    (tmp_path / "div_tt" / "spec").mkdir(parents=True)
    (tmp_path / "div_tt" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\ndivider_fmax,tt wire_scale=2.0,6.0,GHz,schematic\n")
    log = tmp_path / "div_tt.log"
    log.write_text("div tt wire_scale=2.0: fmax_ghz=6\n"
                   "row divider_fmax, met on the schematic: 6 GHz (at least 2.5) at tt wire_scale=2.0\n")
    record = sweep.collect(job(tmp_path), 0, log, SOURCE)
    assert record["status"] == "done" and record["reason"] == ""
    assert record["values"] == [{"row": "divider_fmax", "where": "tt wire_scale=2.0", "value": 6.0, "unit": "GHz",
                                 "netlist": "schematic"}]
    assert record["judgments"]["divider_fmax"]["status"] == "met on the schematic"
    assert record["commit"] == SOURCE["commit"]


def test_record_of_a_failed_run_keeps_its_log(tmp_path):
    log = tmp_path / "div_tt.log"
    log.write_text("".join(f"line {index}\n" for index in range(100)) + "ngspice aborted\n")
    record = sweep.collect(job(tmp_path), 1, log, SOURCE)
    assert record["status"] == "failed"
    assert record["reason"] == "signoff sim exited 1; no spec/values.csv"
    assert record["values"] == []
    assert len(record["log_tail"]) == sweep.TAIL_LINES and record["log_tail"][-1] == "ngspice aborted"


def test_record_of_a_run_that_could_not_start(tmp_path):
    record = sweep.run_job(dict(job(tmp_path), command=[str(tmp_path / "no_such_tool")]), str(tmp_path), SOURCE)
    assert record["status"] == "failed" and "could not start" in record["reason"]
    assert "could not start" in record["log_tail"][-1]


def test_record_of_an_empty_values_file_fails(tmp_path):
    (tmp_path / "div_tt" / "spec").mkdir(parents=True)
    (tmp_path / "div_tt" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    log = tmp_path / "div_tt.log"
    log.write_text("")
    record = sweep.collect(job(tmp_path), 0, log, SOURCE)
    assert record["status"] == "failed" and record["reason"] == "spec/values.csv holds no value"


# results file

def test_merge_keeps_other_runs(tmp_path):
    path = tmp_path / "results.json"
    sweep.merge(path, "wire2", [{"key": "div_tt", "status": "done"}, {"key": "pd_tt", "status": "failed"}],
                {"left_out": {"logic": "no transistor"}})
    sweep.merge(path, "wire2", [{"key": "div_tt", "status": "failed"}], {"left_out": {"logic": "no transistor"}})
    data = json.loads(path.read_text())
    assert data["runs"] == {"div_tt": {"key": "div_tt", "status": "failed"}, "pd_tt": {"key": "pd_tt", "status": "failed"}}
    assert data["left_out"] == {"logic": "no transistor"}


def test_merge_refuses_another_sweep_or_a_garbled_file(tmp_path):
    path = tmp_path / "results.json"
    sweep.merge(path, "crossings", [], {})
    with pytest.raises(sweep.SweepError):
        sweep.merge(path, "wire2", [], {})
    path.write_text("{ not json")
    with pytest.raises(json.JSONDecodeError):
        sweep.merge(path, "crossings", [], {})
    assert path.read_text() == "{ not json"


def test_project_configuration_assigns_every_block():
    jobs, extra, _ = sweep.plan_crossings(sweep.read_config(), [], [], "build/crossings")
    assert set(extra["blocks"]) == set(sweep.read_config()["cells"])
    assert jobs


def test_refused_run_is_a_failure_and_reads_no_earlier_values(tmp_path):
    script = tmp_path / "fake_sim"
    script.write_text("#!/bin/sh\necho 'SIGNOFF ERROR: the deck of bench bias never uses {cap_scale}'\nexit 2\n")
    script.chmod(0o755)
    (tmp_path / "div_tt" / "spec").mkdir(parents=True)
    (tmp_path / "div_tt" / "spec" / "values.csv").write_text("row,where,value\ndivider_fmax,tt,6.0\n")
    record = sweep.run_job(dict(job(tmp_path), command=[str(script), "res_scale=1.15", "cap_scale=1.15"]),
                           str(tmp_path), SOURCE)
    assert record["status"] == "failed" and record["exit_code"] == 2 and record["values"] == []
    assert record["reason"] == "signoff sim exited 2; no spec/values.csv"
    assert record["log_tail"] == [f"$ {script} res_scale=1.15 cap_scale=1.15",
                                  "SIGNOFF ERROR: the deck of bench bias never uses {cap_scale}"]


# runs by hand

LIMITS_CORNERS = [{"name": "tt", "process": "tt", "vdd": 0.7, "temp": 25,
                   "params": {"res_scale": 1.0, "cap_scale": 1.0, "wire_scale": 1.0}},
                  {"name": "fast", "process": "ff", "vdd": 0.735, "temp": -40,
                   "params": {"res_scale": 0.85, "cap_scale": 0.85, "wire_scale": 1.0}}]
HIGH_FAST = ["res_scale=1.15", "cap_scale=1.15"]
REFUSED = "SIGNOFF ERROR: the deck of bench bias never uses {cap_scale}, which this row or its corners set"


def hand_config(post=None):
    bias = {"name": "bias", "deck": "benches/bias.sp"}
    if post:
        bias["post"] = post
    rows = [{"name": "bias_startup", "figure": "bias.started", "min": 1, "unit": "flag"},
            {"name": "bias_temp_flat", "figure": "bias.temp_spread_pct", "max": 5, "unit": "%"},
            {"name": "band_span", "figure": "line.band_span_max", "max": 1.4},
            {"name": "band_span_wire2", "figure": "line.band_span_max", "max": 1.4, "at": {"wire_scale": 2.0}},
            {"name": "range_fast_end_cold", "figure": "line.delay_min_ps", "max": 400, "at": {"temp": -40}},
            {"name": "power", "figure": "line.power_mw", "max": 1, "corners": ["tt"]}]
    return {"corners": LIMITS_CORNERS, "rows": rows, "cells": list(sweep.BLOCK_BENCHES),
            "benches": [bias, {"name": "line", "deck": "benches/line.sp"}, {"name": "model", "command": "python3 x.py"}]}


def test_hand_header_replaces_the_passives_and_keeps_the_rest():
    corner = sweep.hand_corner(LIMITS_CORNERS[1], sweep.overrides_of(HIGH_FAST))
    assert (corner.process, corner.vdd, corner.temp) == ("ff", 0.735, -40)
    assert dict(corner.params) == {"res_scale": 1.15, "cap_scale": 1.15, "wire_scale": 1.0}
    deck, body = sweep.hand_deck("benches/bias.sp", corner, "fast cap_scale=1.15 res_scale=1.15", sweep.BLOCK_BENCHES)
    lines = deck.split("\n")
    assert lines[0].startswith("* bias at fast cap_scale=1.15 res_scale=1.15, by hand")
    assert lines[1].endswith("/7nm_FF.pm") and lines[3] == ".temp -40"
    assert lines[4] == ".param vdd=0.735 res_scale=1.15 cap_scale=1.15 wire_scale=1.0"
    assert ".option seed=1" in lines and ".include cells.spice" in lines
    # the deck's own defaults follow the header, so the corner's values come once more at the end
    assert lines.index(".param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1") > 4
    assert lines[-3:] == [".param vdd=0.735 res_scale=1.15 cap_scale=1.15 wire_scale=1.0", ".end", ""]
    assert "analog/" not in deck and deck.count("\n.end\n") == 1
    assert "Xbias nbias bias_vdd 0 bias_gen" in body


def test_hand_deck_keeps_a_parent_subcircuit_in_place():
    corner = sweep.hand_corner(LIMITS_CORNERS[0], {"wire_scale": 2.0})
    deck, _ = sweep.hand_deck("benches/line.sp", corner, "tt wire_scale=2.0", sweep.BLOCK_BENCHES)
    includes = [line for line in deck.split("\n") if line.startswith(".include")]
    assert ".subckt delay_line " in deck and includes[1:] == [".include cells.spice"]
    assert ".param vdd=0.7 res_scale=1.0 cap_scale=1.0 wire_scale=2.0\n.end\n" in deck


def test_hand_runs_follow_the_rows_and_the_crossing_replaces_their_setting():
    runs = sweep.hand_runs(hand_config(), "line", "fast", ["temp=125"] + HIGH_FAST)
    wheres = {sweep.where_text("fast", overrides): [row["name"] for row in rows] for overrides, rows in runs}
    assert wheres == {"fast cap_scale=1.15 res_scale=1.15 temp=125.0": ["band_span", "range_fast_end_cold"],
                      "fast cap_scale=1.15 res_scale=1.15 temp=125.0 wire_scale=2.0": ["band_span_wire2"]}


def test_figures_are_every_name_and_number():
    figures, unreadable = sweep.read_figures("tfirst              =  3.654281e-09\nfmax_ghz = 6\nfclk 6 GHz: fails\n"
                                             "tdel = 6e-09 targ= 7.5e-09 trig= 1.5e-09\nfmax_ghz = 5\n"
                                             "Doing analysis at TEMP = 25.000000\nspan = nan\n")
    assert figures == {"tfirst": [3.654281e-09], "fmax_ghz": [6.0, 5.0], "tdel": [6e-09]}
    assert unreadable == ["span = nan"]


def fake_tools(tmp_path, ngspice, signoff_exit=2, refusal=REFUSED):
    sim = tmp_path / "fake_sim"
    sim.write_text(f"#!/bin/sh\necho '{refusal}'\nexit {signoff_exit}\n")
    spice = tmp_path / "fake_ngspice"
    spice.write_text("#!/bin/sh\n" + ngspice)
    for path in (sim, spice):
        path.chmod(0o755)
    return sim, spice


def crossing_job(tmp_path, sim, crossing="passives_high_fast", at=HIGH_FAST, bench="bias"):
    key = f"{bench}_{crossing}"
    return {"key": key, "bench": bench, "corner": "fast", "crossing": crossing, "at": at,
            "out": str(tmp_path / key), "command": [str(sim)]}


RUNS = "for run in 1 2 3 4 5; do echo 'No. of Data Rows : 1'; done\n"


def test_refused_passives_run_is_made_by_hand_and_marked(tmp_path, monkeypatch):
    sim, spice = fake_tools(tmp_path, RUNS + "echo 'started = 1'\necho 'temp_spread_pct = 6.5'\n")
    monkeypatch.setattr(sweep, "NGSPICE", str(spice))
    record = sweep.run_job(crossing_job(tmp_path, sim), str(tmp_path), SOURCE, hand_config())
    assert record["judged"] == "by hand, not judged by signoff"
    assert record["refusal"] == REFUSED and record["exit_code"] == 2 and record["judgments"] == {}
    assert record["status"] == "done" and record["reason"] == ""
    where = "fast cap_scale=1.15 res_scale=1.15"
    assert record["values"] == [{"row": "bias_startup", "where": where, "value": 1.0, "unit": "flag", "netlist": "schematic"},
                                {"row": "bias_temp_flat", "where": where, "value": 6.5, "unit": "%", "netlist": "schematic"}]
    folder = tmp_path / "bias_passives_high_fast" / "by_hand" / "fast_cap_scale_1.15_res_scale_1.15"
    assert record["hand_runs"][0]["folder"] == str(folder)
    assert "res_scale=1.15 cap_scale=1.15 wire_scale=1.0" in (folder / "run.sp").read_text()
    assert (folder / ".spiceinit").read_text().startswith("set num_threads=1\nset ng_nomodcheck\nosdi ")
    assert ".subckt bias_gen" in (folder / "cells.spice").read_text()
    json.dumps(record)


def test_post_script_reads_the_run_folder_and_the_corner(tmp_path, monkeypatch):
    sim, spice = fake_tools(tmp_path, RUNS + "echo 'started = 1'\n")
    post = tmp_path / "post.sh"
    post.write_text("#!/bin/sh\necho \"dir $SIGNOFF_DIR vdd $SIGNOFF_VDD r $SIGNOFF_RES_SCALE c $SIGNOFF_CAP_SCALE "
                    "w $SIGNOFF_WIRE_SCALE\"\necho 'temp_spread_pct = 2'\n")
    post.chmod(0o755)
    monkeypatch.setattr(sweep, "NGSPICE", str(spice))
    record = sweep.run_job(crossing_job(tmp_path, sim), str(tmp_path), SOURCE, hand_config(post=str(post)))
    assert record["status"] == "done"
    folder = record["hand_runs"][0]["folder"]
    assert (tmp_path / folder / "post.log").read_text().startswith(f"dir {folder} vdd 0.735 r 1.15 c 1.15 w 1.0\n")
    assert record["hand_runs"][0]["figures"] == {"started": [1.0], "temp_spread_pct": [2.0]}


@pytest.mark.parametrize("ngspice, post, words", [
    ("echo 'started = 1'\necho 'temp_spread_pct = 1'\nexit 1\n", None, "ngspice exited 1"),
    (RUNS + "echo 'Error: measure  tx  when(WHEN) : out of interval'\n", None, "ngspice printed: Error: measure"),
    ("echo 'No. of Data Rows : 1'\necho 'started = 1'\necho 'temp_spread_pct = 1'\n", None, "1 of 5 analyses finished"),
    (RUNS + "echo 'started = 1'\n", None, "row bias_temp_flat gave no value"),
    (RUNS + "echo 'started = 1'\necho 'temp_spread_pct = nan'\n", None, "unreadable figure line"),
    (RUNS + "echo 'started = 1'\n", "echo 'temp_spread_pct = 1'; exit 3", "the post script exited 3"),
])
def test_failed_deck_or_post_is_a_failed_run(tmp_path, monkeypatch, ngspice, post, words):
    sim, spice = fake_tools(tmp_path, ngspice)
    monkeypatch.setattr(sweep, "NGSPICE", str(spice))
    record = sweep.run_job(crossing_job(tmp_path, sim), str(tmp_path), SOURCE, hand_config(post=post))
    assert record["status"] == "failed" and words in record["reason"]
    assert record["judged"] == "by hand, not judged by signoff" and record["refusal"] == REFUSED


def test_deck_failure_leaves_the_post_script_unrun(tmp_path, monkeypatch):
    sim, spice = fake_tools(tmp_path, "exit 1\n")
    monkeypatch.setattr(sweep, "NGSPICE", str(spice))
    record = sweep.run_job(crossing_job(tmp_path, sim), str(tmp_path), SOURCE, hand_config(post="echo 'started = 1'"))
    assert record["status"] == "failed" and "the post script was not run, because the deck failed" in record["reason"]
    assert not (tmp_path / record["hand_runs"][0]["folder"] / "post.log").exists()


@pytest.mark.parametrize("crossing, at, bench, exit_code, refusal", [
    ("slow_cold", ["temp=-40"], "bias", 2, REFUSED),
    ("passives_high_fast", HIGH_FAST, "model", 2, REFUSED.replace("bias", "model")),
    ("passives_high_fast", HIGH_FAST, "bias", 1, REFUSED),
    ("passives_high_fast", HIGH_FAST, "bias", 2, "SIGNOFF ERROR: no such corner"),
])
def test_other_failures_are_not_run_by_hand(tmp_path, monkeypatch, crossing, at, bench, exit_code, refusal):
    sim, spice = fake_tools(tmp_path, RUNS + "echo 'started = 1'\n", signoff_exit=exit_code, refusal=refusal)
    monkeypatch.setattr(sweep, "NGSPICE", str(spice))
    record = sweep.run_job(crossing_job(tmp_path, sim, crossing, at, bench), str(tmp_path), SOURCE, hand_config())
    assert record["status"] == "failed" and "judged" not in record and record["values"] == []
