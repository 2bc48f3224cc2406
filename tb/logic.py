#!/usr/bin/env python3
"""Logic bench: the cocotb cases on Verilator and the Icarus reset test, built in $SIGNOFF_DIR."""

import ast
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import cases  # noqa: E402
from model.plant import Parameters  # noqa: E402

TB = ROOT / "tb"
CASES = ROOT / "tests" / "cases"
MODULES = ["synchroniser", "reset_seq", "band_search", "lock_detect", "dll_regs", "dll_ctrl"]
SOURCES = [ROOT / "rtl" / f"{module}.sv" for module in MODULES]
BUILD_JOBS = 2


def case_names():
    tree = ast.parse((TB / "logic_cases.py").read_text())
    return [node.name for node in tree.body if isinstance(node, ast.AsyncFunctionDef)
            and any("cocotb.test" in ast.unparse(decorator) for decorator in node.decorator_list)]


def check_cases(folder, digest):
    """Raises unless every model_*.json in folder was recorded on the design of this digest."""
    paths = sorted(Path(folder).glob("model_*.json"))
    if not paths:
        raise RuntimeError(f"no model parameters in {folder}, run make cases")
    stale = []
    for path in paths:
        try:
            recorded = Parameters.load(path).design_digest
        except Exception as error:
            stale.append(f"{path} does not load ({error})")
            continue
        if not recorded:
            stale.append(f"{path} carries no design digest")
        elif recorded != digest:
            stale.append(f"{path} was recorded on other netlists or another pump table")
    if stale:
        raise RuntimeError("; ".join(stale) + ", run make cases")


def cocotb_bench(folder):
    """Failed checks and failed cases of the cocotb run; raises where the build or the simulation fails."""
    import cocotb_tools.runner as runner_module
    from cocotb_tools.check_results import get_results

    runner_module.MAX_PARALLEL_BUILD_JOBS = BUILD_JOBS
    runner = runner_module.get_runner("verilator")
    build = folder / "verilator"
    results = folder / "logic_results.jsonl"
    results.unlink(missing_ok=True)
    runner.build(sources=SOURCES, hdl_toplevel="dll_ctrl", build_dir=build, build_args=["-Wall"],
                 log_file=folder / "verilator_build.log")

    xml = folder / "results.xml"
    xml.unlink(missing_ok=True)
    # the runner hands its own sys.path to the simulator's Python
    sys.path[:0] = [str(ROOT), str(TB)]
    environment = {"LOGIC_RESULTS": str(results)}
    runner.test(test_module="logic_cases", hdl_toplevel="dll_ctrl", build_dir=build, test_dir=folder, seed=1,
                results_xml=str(xml), extra_env=environment, log_file=folder / "cocotb.log")
    if not xml.exists():
        raise RuntimeError(f"no results from the cocotb run, see {folder / 'cocotb.log'}")
    tests, failed_tests = get_results(xml)

    checks = [json.loads(line) for line in results.read_text().splitlines()] if results.exists() else []
    failed_checks = [check for check in checks if not check["passed"]]
    for check in failed_checks:
        print(f"failed: {check['case']} {check['check']} {check['detail']}")
    missing = len(case_names()) - tests
    print(f"logic bench: {len(checks)} checks, {len(failed_checks)} failed; {tests} cases run, "
          f"{failed_tests} ended in error, {max(missing, 0)} not run")
    return len(failed_checks) + failed_tests + max(missing, 0)


def reset_test(folder):
    """Outputs seen unknown in the Icarus reset test, and 1 where its first STATUS read is unknown or shows
    lanes_ready; raises where the build or the simulation fails."""
    image = folder / "reset_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(TB / "reset_tb.sv"), *map(str, SOURCES)],
                   check=True, cwd=folder)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, cwd=folder, capture_output=True, text=True)
    log = folder / "reset_tb.log"
    log.write_text(run.stdout + run.stderr)
    return reset_figures(run.stdout, log)


def reset_figures(text, log):
    found = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    status = re.findall(r"^status_after_reset = 0x(\S+)$", text, re.MULTILINE)
    if len(found) != 1 or len(status) != 1 or "reset test finished" not in text:
        raise RuntimeError(f"the reset test printed no single count and STATUS, see {log}")
    word = int(status[0], 16) if re.fullmatch(r"[0-9a-fA-F]{4}", status[0]) else None
    status_failed = word is None or word >> 9 & 1
    if status_failed:
        print(f"failed: reset_test status_after_reset 0x{status[0]}, lanes_ready must read 0")
    return int(found[0]), int(status_failed)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        check_cases(CASES, cases.design_digest())
    except Exception as error:
        print(f"logic bench refused its model parameters: {error}", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    status = 0
    failures = None
    try:
        failures = cocotb_bench(folder)
    except Exception as error:
        print(f"logic bench did not run: {error}", file=sys.stderr)
        status = 1

    # the reset test's STATUS read counts among the bench's checks, so failures waits for it
    try:
        unknown, status_failed = reset_test(folder)
        print(f"unknown_outputs = {unknown}")
    except Exception as error:
        print(f"reset test did not run: {error}", file=sys.stderr)
        status, failures = 1, None
    if failures is not None:
        print(f"failures = {failures + status_failed}")
    return status


if __name__ == "__main__":
    sys.exit(main())
