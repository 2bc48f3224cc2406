import argparse
import concurrent.futures
import csv
import fcntl
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/dll.toml"
TAIL_LINES = 40

# each block's shortest bench
BLOCK_BENCHES = {
    "bias_gen": "bias",
    "ctrl_bias": "line",
    "preset_replica": "line",
    "delay_cell": "line",
    "band_decoder": "line",
    "line_gate": "line",
    "phase_detector": "pd",
    "charge_pump": "pd",
    "loop_cap": "pd",
    "detector_input": "pd",
    "clk_buffer": "pd",
    "div4_tspc": "div",
    "tap_mux": "mux",
    "strobe_buffer": "mux",
    "dqs_buffer": "slave",
}

# rows that no block's bench prints
ROW_BENCHES = {"lock_range": "model"}

# corner and --at settings of each crossing of the specification's ranges
CROSSINGS = {
    "slow_cold": ("slow", ["temp=-40"]),
    "fast_hot_low_supply": ("fast", ["vdd=0.665", "temp=125"]),
    "passives_high_fast": ("fast", ["res_scale=1.15", "cap_scale=1.15"]),
    "passives_low_slow": ("slow", ["res_scale=0.85", "cap_scale=0.85"]),
}

JUDGMENT = re.compile(r"^row (\S+), ([^:]+): (.*)$")


class SweepError(Exception):
    pass


# configuration

def read_config(path=CONFIG):
    path = ROOT / path
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    config = {"corners": [], "rows": [], "benches": [], "cells": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        part = read_config(include)
        for key in config:
            config[key] += part[key]
    config["corners"] += data.get("corner", [])
    config["rows"] += data.get("spec", [])
    config["benches"] += data.get("bench", [])
    config["cells"] += data.get("library", {}).get("cells", [])
    return config


def names(text):
    return text.split() if text else []


def narrowed(asked, known, what):
    unknown = [name for name in asked if name not in known]
    if unknown:
        raise SweepError(f"unknown {what}: {', '.join(unknown)} (known: {', '.join(known)})")
    return [name for name in known if name in asked] if asked else list(known)


def command(bench, corner, at, out):
    # -j 1 keeps each signoff sim to one run at a time, so that JOBS bounds the ngspice runs
    line = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1"]
    for setting in at:
        line += ["--at", setting]
    return line + ["--out", out]


# plans

def plan_wire2(config, benches, corners, folder):
    left_out = {bench["name"]: bench["no_corners"] for bench in config["benches"] if "no_corners" in bench}
    runnable = [bench["name"] for bench in config["benches"] if "no_corners" not in bench]
    asked_left_out = [name for name in benches if name in left_out]
    if asked_left_out:
        raise SweepError("; ".join(f"bench {name} is left out: {left_out[name]}" for name in asked_left_out))
    selected = narrowed(benches, runnable, "bench")
    corner_names = narrowed(corners, [corner["name"] for corner in config["corners"]], "corner")
    jobs = []
    for bench in selected:
        for corner in corner_names:
            key = f"{bench}_{corner}"
            out = f"{folder}/{key}"
            jobs.append({"key": key, "bench": bench, "corner": corner, "crossing": None, "at": ["wire_scale=2"],
                         "out": out, "command": command(bench, corner, ["wire_scale=2"], out)})
    return jobs, {"left_out": left_out}, {}


def plan_crossings(config, benches, crossings, folder):
    unassigned = [cell for cell in config["cells"] if cell not in BLOCK_BENCHES]
    if unassigned:
        raise SweepError(f"no bench is assigned to block {', '.join(unassigned)}")
    blocks = {cell: BLOCK_BENCHES[cell] for cell in config["cells"]}
    assigned = list(dict.fromkeys(list(blocks.values()) + list(ROW_BENCHES.values())))
    defined = {bench["name"]: bench for bench in config["benches"]}
    missing = {bench: f"there is no bench {bench} in {CONFIG}" for bench in assigned if bench not in defined}
    for bench in assigned:
        if bench in defined and "no_corners" in defined[bench]:
            raise SweepError(f"bench {bench} simulates no corner: {defined[bench]['no_corners']}")
    selected = narrowed(benches, assigned, "bench")
    crossing_names = narrowed(crossings, list(CROSSINGS), "crossing")
    jobs = []
    for bench in selected:
        if bench in missing:
            continue
        for crossing in crossing_names:
            corner, at = CROSSINGS[crossing]
            key = f"{bench}_{crossing}"
            out = f"{folder}/{key}"
            jobs.append({"key": key, "bench": bench, "corner": corner, "crossing": crossing, "at": at,
                         "out": out, "command": command(bench, corner, at, out)})
    extra = {"blocks": blocks, "row_benches": dict(ROW_BENCHES), "missing_benches": missing,
             "crossings": {name: {"corner": corner, "at": at} for name, (corner, at) in CROSSINGS.items()}}
    return jobs, extra, {bench: reason for bench, reason in missing.items() if bench in selected}


# one run

def source_state():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, check=True, capture_output=True, text=True).stdout
    changed = git("status", "--porcelain", "--untracked-files=no").split("\n")
    changed = [line[3:] for line in changed if line.strip()]
    return {"commit": git("rev-parse", "HEAD").strip(), "tree": "modified: " + ", ".join(changed) if changed else "clean"}


def read_values(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or [])
        if missing:
            raise ValueError(f"{path} has no column {', '.join(sorted(missing))}")
        values = []
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise ValueError(f"{path}: unreadable value {line['value']!r} of row {line['row']}")
            values.append({"row": line["row"], "where": line["where"], "value": value,
                           "unit": line.get("unit", ""), "netlist": line.get("netlist", "")})
    return values


def read_judgments(lines):
    judgments = {}
    for line in lines:
        match = JUDGMENT.match(line.strip())
        if match:
            judgments[match.group(1)] = {"status": match.group(2), "text": match.group(3)}
    return judgments


def collect(job, exit_code, log, source):
    record = dict(job, **source, exit_code=exit_code, log=str(log), table=f"{job['out']}/spec/table.md")
    path = ROOT / log
    lines = path.read_text(errors="replace").splitlines() if path.exists() else []
    record["log_tail"] = lines[-TAIL_LINES:]
    record["judgments"] = read_judgments(lines)
    problems = []
    if exit_code != 0:
        problems.append("signoff sim could not start" if exit_code is None else f"signoff sim exited {exit_code}")
    try:
        record["values"] = read_values(ROOT / job["out"] / "spec" / "values.csv")
        if not record["values"]:
            problems.append("spec/values.csv holds no value")
    except FileNotFoundError:
        record["values"] = []
        problems.append("no spec/values.csv")
    except (OSError, ValueError) as error:
        record["values"] = []
        problems.append(f"no readable spec/values.csv ({error})")
    record["status"] = "failed" if problems else "done"
    record["reason"] = "; ".join(problems)
    return record


def run_job(job, folder, source):
    log = f"{folder}/{job['key']}.log"
    exit_code = None
    try:
        # a refused run may leave the last run's tables in place, so they go first
        shutil.rmtree(ROOT / job["out"], ignore_errors=True)
        with open(ROOT / log, "w") as handle:
            handle.write("$ " + " ".join(job["command"]) + "\n")
            handle.flush()
            exit_code = subprocess.run(job["command"], cwd=ROOT, stdin=subprocess.DEVNULL, stdout=handle,
                                       stderr=subprocess.STDOUT).returncode
    except OSError as error:
        with open(ROOT / log, "a") as handle:
            handle.write(f"could not start: {error}\n")
    try:
        return collect(job, exit_code, log, source)
    except Exception as error:
        return dict(job, **source, exit_code=exit_code, log=str(log), status="failed", values=[], judgments={},
                    log_tail=[], reason=f"the run's record could not be read: {error!r}")


# results

def merge(path, sweep, records, extra):
    path = pathlib.Path(path)
    with open(path.with_name(path.name + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.exists():
            data = json.loads(path.read_text())
            if data.get("sweep") != sweep:
                raise SweepError(f"{path} holds sweep {data.get('sweep')!r}, not {sweep!r}")
        else:
            data = {"sweep": sweep, "runs": {}}
        data.update(extra)
        data["runs"].update({record["key"]: record for record in records})
        data["runs"] = dict(sorted(data["runs"].items()))
        temporary = path.with_name(path.name + ".new")
        temporary.write_text(json.dumps(data, indent=1) + "\n")
        os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sweep.py")
    parser.add_argument("sweep", choices=["wire2", "crossings"])
    parser.add_argument("--benches", default="", help="bench names, with spaces between them (default: all)")
    parser.add_argument("--corners", default="", help="wire2 only: corner names (default: all)")
    parser.add_argument("--crossings", default="", help="crossings only: crossing names (default: all)")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--folder", help="default: build/SWEEP")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    folder = args.folder or f"build/{args.sweep}"
    config = read_config()
    try:
        if args.sweep == "wire2":
            if args.crossings:
                raise SweepError("--crossings belongs to the crossings sweep")
            jobs, extra, missing = plan_wire2(config, names(args.benches), names(args.corners), folder)
        else:
            if args.corners:
                raise SweepError("each crossing sets its own corner, so --corners belongs to wire2")
            jobs, extra, missing = plan_crossings(config, names(args.benches), names(args.crossings), folder)
    except SweepError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 2

    # longest benches first, so that no worker waits long at the end
    minutes = {bench["name"]: bench.get("minutes", 0) for bench in config["benches"]}
    jobs.sort(key=lambda job: -minutes.get(job["bench"], 0))

    for bench, reason in extra.get("left_out", {}).items():
        print(f"left out: bench {bench}, because {reason}")
    for bench, reason in missing.items():
        print(f"not run: bench {bench}, because {reason}")
    source = source_state()
    print(f"{len(jobs)} runs at commit {source['commit'][:12]} ({source['tree']}), at most {args.jobs} at once")
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    results = ROOT / folder / "results.json"
    merge(results, args.sweep, [], extra)

    failed = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = [pool.submit(run_job, job, folder, source) for job in jobs]
        for run in concurrent.futures.as_completed(runs):
            record = run.result()
            merge(results, args.sweep, [record], extra)
            if record["status"] != "done":
                failed.append(record["key"])
            ending = [line for line in record["log_tail"] if line.strip()][-1:]
            print(f"{record['key']}: {record['status']}"
                  + (f" ({record['reason']}; its log ends: {ending[0] if ending else 'nothing'})" if record["reason"] else ""),
                  flush=True)

    print(f"results in {folder}/results.json")
    if failed or missing:
        print(f"sweep {args.sweep}: {len(failed)} of {len(jobs)} runs failed"
              + (f", and {len(missing)} benches do not exist" if missing else ""))
        return 1
    print(f"sweep {args.sweep}: {len(jobs)} runs done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
