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
