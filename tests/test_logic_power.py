import json
import shutil
from pathlib import Path

import pytest

import logic_power

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def tree(tmp_path):
    for path in logic_power.input_paths(ROOT):
        target = tmp_path / path.relative_to(ROOT)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(path, target)
    return tmp_path


def write_record(tree, power=0.283):
    record = {"generator": "make flow-record", "power_mw": power, "clock_mhz": 625, "corner": "typical",
              "activity": "0.1 transitions a cycle on every input", "run": "make flow-record at commit 0000000",
              "digest": logic_power.digest(tree)}
    path = tree / "logic_power.json"
    path.write_text(json.dumps(record))
    return path


def test_known_value_read_back(tree):
    record = logic_power.recorded(write_record(tree), tree)
    assert record["power_mw"] == 0.283
    assert record["clock_mhz"] == 625


def test_missing_file_fails(tree):
    with pytest.raises(RuntimeError, match="missing"):
        logic_power.recorded(tree / "logic_power.json", tree)


def test_garbled_file_fails(tree):
    path = write_record(tree)
    path.write_text(path.read_text()[:40])
    with pytest.raises(RuntimeError, match="does not parse"):
        logic_power.recorded(path, tree)


def test_changed_rtl_fails_the_digest(tree):
    path = write_record(tree)
    rtl = tree / "rtl" / "dll_regs.sv"
    rtl.write_text(rtl.read_text() + "\n")
    with pytest.raises(RuntimeError, match="flow-record again"):
        logic_power.recorded(path, tree)


def test_changed_constraint_fails_the_digest(tree):
    path = write_record(tree)
    sdc = tree / "flow" / "constraint.sdc"
    sdc.write_text(sdc.read_text().replace("-period 1600", "-period 1.6"))
    with pytest.raises(RuntimeError, match="flow-record again"):
        logic_power.recorded(path, tree)


def test_committed_record_matches_the_tree():
    record = logic_power.recorded()
    assert record["generator"] == "make flow-record"
    assert record["clock_mhz"] == 625
