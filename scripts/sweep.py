import argparse
import concurrent.futures
import csv
import fcntl
import itertools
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
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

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

# runs by hand
BY_HAND = "by hand, not judged by signoff"
PASSIVES = {"res_scale", "cap_scale"}
REFUSAL = re.compile(r"SIGNOFF ERROR: the deck of bench (\S+) never uses \{(res_scale|cap_scale)\}")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
INCLUDE = re.compile(r"(?i)^\s*\.include\s+(\S+)\s*$")
NGSPICE = "ngspice"
# signoff's header seeds every run without samples with 1
SEED = 1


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


def bench_entry(config, name):
    found = [bench for bench in config["benches"] if bench["name"] == name]
    if not found:
        raise SweepError(f"there is no bench {name} in {CONFIG}")
    return found[0]


def corner_entry(config, name):
    found = [corner for corner in config["corners"] if corner["name"] == name]
    if not found:
        raise SweepError(f"there is no corner {name} in {CONFIG}")
    return found[0]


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


def run_job(job, folder, source, config=None):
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
        record = collect(job, exit_code, log, source)
    except Exception as error:
        return dict(job, **source, exit_code=exit_code, log=str(log), status="failed", values=[], judgments={},
                    log_tail=[], reason=f"the run's record could not be read: {error!r}")
    line = refusal(record, config)
    return by_hand(record, line, config) if line else record


# runs by hand, where signoff refuses a passives crossing of a deck bench

def refusal(record, config):
    """signoff's refusal line, where it refused a passives crossing of a deck bench for not naming the parameter."""
    if config is None or record["exit_code"] != 2 or not record.get("crossing"):
        return ""
    decks = [bench["name"] for bench in config["benches"] if "deck" in bench]
    if not PASSIVES & set(overrides_of(record["at"])) or record["bench"] not in decks:
        return ""
    for line in record["log_tail"]:
        match = REFUSAL.search(line)
        if match and match.group(1) == record["bench"]:
            return line.strip()
    return ""


def overrides_of(at):
    return {key: float(value) for key, value in (setting.split("=", 1) for setting in at)}


def where_text(corner, overrides):
    return " ".join([corner] + [f"{key}={value}" for key, value in sorted(overrides.items())])


def hand_runs(config, bench, corner, at):
    """The runs that signoff makes of a bench at a corner with --at, each as (overrides, rows). A row's own at
    gives a run of its own, and the crossing replaces the row's setting of the same parameter."""
    crossing = overrides_of(at)
    runs = {}
    for row in config["rows"]:
        if row["figure"].split(".")[0] != bench or corner not in row.get("corners", [corner]):
            continue
        own = row.get("at", {})
        choices = [value if isinstance(value, list) else [value] for value in own.values()]
        for values in itertools.product(*choices):
            overrides = dict(zip(own, map(float, values)))
            overrides.update(crossing)
            runs.setdefault(tuple(sorted(overrides.items())), []).append(row)
    return [(dict(key), rows) for key, rows in runs.items()]


def hand_corner(entry, overrides):
    params = dict(entry.get("params", {}))
    params.update({key: value for key, value in overrides.items() if key not in ("vdd", "temp")})
    return spice.Corner(entry["name"], entry["process"], overrides.get("vdd", entry["vdd"]),
                        overrides.get("temp", entry["temp"]), tuple(params.items()))


def expanded(lines, folder, cells):
    """Deck lines without the leaf cells that the run's own netlist supplies, and with every other include in place."""
    kept = []
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            kept.append(line)
            continue
        path = (folder / match.group(1).strip("'\"")).resolve()
        if path.parent == ROOT / "analog" and path.stem in cells:
            continue
        if ROOT not in path.parents:
            raise SweepError(f"the deck includes {path}, which is no file of the project")
        kept += expanded(path.read_text().split("\n"), path.parent, cells)
    return kept


def hand_deck(deck, corner, where, cells):
    """A deck laid out as signoff lays it out: its header, the cells, the deck's body, and the corner's parameters
    again at the end. The deck's own .param line with its defaults follows the header, so the corner's values must
    be stated once more after it to hold. Returns the deck and its body."""
    path = ROOT / deck
    lines = path.read_text().rstrip().split("\n")
    if lines[-1].strip().lower() != ".end":
        raise SweepError(f"{deck} does not end with .end")
    body = "\n".join(expanded(lines[1:-1], path.parent, cells))
    header = spice.header(corner)
    params = [line for line in header.split("\n") if line.startswith(".param")]
    title = f"* {path.stem} at {where}, by hand, written by scripts/sweep.py and not judged by signoff"
    text = "\n".join([title, header.rstrip("\n"), f".option seed={SEED}", ".include cells.spice", body, *params, ".end", ""])
    return text, body


def read_figures(text):
    """Every value printed as "name = number", and the lines of that form whose value reads as no finite number."""
    figures, unreadable = {}, []
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if math.isfinite(value):
            figures.setdefault(match.group(1), []).append(value)
        else:
            unreadable.append(line.strip())
    return figures, unreadable


def post_environment(folder, corner):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner.name, SIGNOFF_PROCESS=corner.process,
                       SIGNOFF_VDD=str(corner.vdd), SIGNOFF_TEMP=str(corner.temp), SIGNOFF_SEED=str(SEED))
    environment.update({f"SIGNOFF_{name.upper()}": str(value) for name, value in corner.params})
    return environment


def simulate_by_hand(bench, corner, where, folder, cells):
    """One run of a deck and its post script in a fresh folder: (figures, problems)."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    deck, body = hand_deck(bench["deck"], corner, where, cells)
    spice.own_netlist(folder, body)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spice.spiceinit())
    done = subprocess.run([NGSPICE, "-b", "run.sp"], cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)

    problems = []
    if done.returncode != 0:
        problems.append(f"ngspice exited {done.returncode}")
    failure = spice.FAILED.search(log)
    if failure:
        problems.append("ngspice printed: " + log[log.rfind("\n", 0, failure.start()) + 1:].split("\n")[0].strip())
    started, finished = spice.analyses(body), len(re.findall(r"No\. of Data Rows", log))
    if finished < started:
        problems.append(f"{finished} of {started} analyses finished")
    output = log
    if bench.get("post"):
        if problems:
            problems.append("the post script was not run, because the deck failed")
        else:
            post = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", bench["post"]], cwd=ROOT,
                                  env=post_environment(folder, corner), stdin=subprocess.DEVNULL,
                                  capture_output=True, text=True)
            (folder / "post.log").write_text(post.stdout + post.stderr)
            output += "\n" + post.stdout
            if post.returncode != 0:
                ending = [line for line in (post.stdout + post.stderr).split("\n") if line.strip()][-1:]
                problems.append(f"the post script exited {post.returncode}" + (f": {ending[0].strip()}" if ending else ""))

    figures, unreadable = read_figures(output)
    problems += [f"unreadable figure line {line!r}" for line in unreadable]
    if not figures:
        problems.append("no figure was printed")
    return figures, problems


def by_hand(record, refused, config):
    """The record of a run by hand that stands in for a run that signoff refused."""
    record = dict(record, judged=BY_HAND, refusal=refused, judgments={}, table=None, hand_runs=[], values=[])
    problems = []
    try:
        bench = bench_entry(config, record["bench"])
        entry = corner_entry(config, record["corner"])
        runs = hand_runs(config, bench["name"], entry["name"], record["at"])
        if not runs:
            problems.append(f"no row reads a figure of bench {bench['name']} at {entry['name']}")
        for overrides, rows in runs:
            where = where_text(entry["name"], overrides)
            folder = pathlib.Path(record["out"]) / "by_hand" / where.replace(" ", "_").replace("=", "_")
            corner = hand_corner(entry, overrides)
            try:
                figures, run_problems = simulate_by_hand(bench, corner, where, ROOT / folder, config["cells"])
            except (OSError, SweepError) as error:
                figures, run_problems = {}, [f"could not run: {error}"]
            for row in rows:
                name = row["figure"].split(".", 1)[1]
                if name not in figures:
                    run_problems.append(f"row {row['name']} gave no value ({name} was not printed)")
                record["values"] += [{"row": row["name"], "where": where, "value": value, "unit": row.get("unit", ""),
                                      "netlist": "schematic"} for value in figures.get(name, [])]
            record["hand_runs"].append({"where": where, "folder": str(folder), "rows": [row["name"] for row in rows],
                                        "status": "failed" if run_problems else "done",
                                        "reason": "; ".join(run_problems), "figures": figures})
            problems += [f"at {where}: {problem}" for problem in run_problems]
    except Exception as error:
        problems.append(f"the run by hand could not be made: {error!r}")
    record["status"] = "failed" if problems else "done"
    record["reason"] = "; ".join(problems)
    return record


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


def plan_hand(config, benches, corners, at, folder):
    defined = [bench["name"] for bench in config["benches"] if "deck" in bench]
    selected = narrowed(benches, defined, "deck bench")
    corner_names = narrowed(corners, [corner["name"] for corner in config["corners"]], "corner")
    jobs = []
    for bench in selected:
        for corner in corner_names:
            key = "_".join([bench, corner] + [setting.replace("=", "_") for setting in at])
            jobs.append({"key": key, "bench": bench, "corner": corner, "crossing": None, "at": list(at),
                         "out": f"{folder}/{key}", "command": None})
    return jobs


def run_hand(job, source, config):
    record = dict(job, **source, exit_code=None, log=None, log_tail=[])
    return by_hand(record, "", config)


def report(record):
    ending = [line for line in record["log_tail"] if line.strip()][-1:]
    words = f"{record['key']}: {record['status']}"
    if record.get("judged"):
        words += f", {record['judged']}" + (f", because signoff refused it: {record['refusal']}" if record["refusal"] else "")
        for run in record["hand_runs"]:
            figures = ", ".join(f"{name}={'/'.join(f'{value:.6g}' for value in values)}" for name, values in run["figures"].items())
            words += f"\n  {run['where']}: {run['status']}" + (f" ({run['reason']})" if run["reason"] else "") + f"; {figures}"
    elif record["reason"]:
        words += f" ({record['reason']}; its log ends: {ending[0] if ending else 'nothing'})"
    return words


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sweep.py")
    parser.add_argument("sweep", choices=["wire2", "crossings", "hand"])
    parser.add_argument("--benches", default="", help="bench names, with spaces between them (default: all)")
    parser.add_argument("--corners", default="", help="wire2 and hand: corner names (default: all)")
    parser.add_argument("--crossings", default="", help="crossings only: crossing names (default: all)")
    parser.add_argument("--at", action="append", default=[], help="hand only: a setting NAME=VALUE, repeated")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--folder", help="default: build/SWEEP")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    folder = args.folder or f"build/{args.sweep}"
    config = read_config()
    extra, missing = {}, {}
    try:
        if args.at and args.sweep != "hand":
            raise SweepError("--at belongs to the runs by hand")
        if args.sweep == "wire2":
            if args.crossings:
                raise SweepError("--crossings belongs to the crossings sweep")
            jobs, extra, missing = plan_wire2(config, names(args.benches), names(args.corners), folder)
        elif args.sweep == "crossings":
            if args.corners:
                raise SweepError("each crossing sets its own corner, so --corners belongs to wire2")
            jobs, extra, missing = plan_crossings(config, names(args.benches), names(args.crossings), folder)
        else:
            if args.crossings:
                raise SweepError("--crossings belongs to the crossings sweep")
            overrides_of(args.at)
            jobs = plan_hand(config, names(args.benches), names(args.corners), args.at, folder)
    except (SweepError, ValueError) as error:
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

    failed, hand = [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        if args.sweep == "hand":
            runs = [pool.submit(run_hand, job, source, config) for job in jobs]
        else:
            runs = [pool.submit(run_job, job, folder, source, config) for job in jobs]
        for run in concurrent.futures.as_completed(runs):
            record = run.result()
            merge(results, args.sweep, [record], extra)
            if record["status"] != "done":
                failed.append(record["key"])
            elif record.get("judged") and args.sweep != "hand":
                hand.append(record["key"])
            print(report(record), flush=True)

    print(f"results in {folder}/results.json")
    if failed or missing or hand:
        words = [f"{len(failed)} of {len(jobs)} runs failed"]
        if hand:
            words.append(f"{len(hand)} ran by hand and are not judged by signoff")
        if missing:
            words.append(f"{len(missing)} benches do not exist")
        print(f"sweep {args.sweep}: " + ", ".join(words))
        return 1
    print(f"sweep {args.sweep}: {len(jobs)} runs done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
