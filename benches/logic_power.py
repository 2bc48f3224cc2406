#!/usr/bin/env python3
"""Power of dll_ctrl from the routed logic, as recorded by make flow-record."""

import argparse
import hashlib
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "tests" / "cases" / "logic_power.json"
GENERATOR = "make flow-record"
FLOW_INPUTS = ["flow/flow.py", "flow/config.mk", "flow/constraint.sdc", "flow/report.tcl"]


def input_paths(root=ROOT):
    return sorted(root.glob("rtl/*.sv")) + [root / name for name in FLOW_INPUTS]


def digest(root=ROOT):
    """sha256 over the names and contents of the flow's inputs."""
    root = Path(root)
    hasher = hashlib.sha256()
    for path in input_paths(root):
        hasher.update(path.relative_to(root).as_posix().encode() + b"\0")
        hasher.update(path.read_bytes() + b"\0")
    return hasher.hexdigest()


def recorded(path=RECORD, root=ROOT):
    """The recorded power of the logic; raises RuntimeError where the record is missing, unreadable or stale."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
        power = float(record["power_mw"])
        stored = record["digest"]
        if not isinstance(record["corner"], str) or not isinstance(record["activity"], str):
            raise ValueError("corner and activity must be text")
    except FileNotFoundError:
        raise RuntimeError(f"{path} is missing, run make flow-record") from None
    except (ValueError, KeyError, TypeError) as error:
        raise RuntimeError(f"{path} does not parse ({error}), run make flow-record again") from None
    if not power > 0:
        raise RuntimeError(f"{path} holds a power of {power} mW, run make flow-record again")
    if stored != digest(root):
        raise RuntimeError(f"{path} was recorded on other RTL or flow inputs, run make flow-record again")
    return record


def write(figures_path, path=RECORD, root=ROOT):
    """Writes the record from the figures of a flow run, made on the inputs as committed."""
    figures = json.loads(Path(figures_path).read_text())
    current = digest(root)
    if figures["digest"] != current:
        raise RuntimeError("the flow inputs changed during the run")
    names = [str(name) for name in input_paths(root)]
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", *names], cwd=root)
    if changed.returncode != 0:
        raise RuntimeError("the flow inputs differ from the last commit, commit them before make flow-record")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                            capture_output=True, text=True).stdout.strip()
    record = {
        "generator": GENERATOR,
        "power_mw": figures["power_mw"],
        "clock_mhz": figures["clock_mhz"],
        "corner": figures["power_corner"],
        "activity": figures["activity"],
        "run": f"make flow-record at commit {commit}",
        "digest": current,
    }
    Path(path).write_text(json.dumps(record, indent=2) + "\n")
    return record


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("figures", help="figures.json of a flow run")
    arguments = parser.parse_args()
    try:
        record = write(arguments.figures)
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"logic power not recorded: {error}", file=sys.stderr)
        return 1
    print(json.dumps(record, indent=2))
    return 0


if __name__ == "__main__":
    sys.exit(main())
