import dataclasses
import importlib.util
import json
import re
import shutil
from pathlib import Path

import pytest

from model import cases
from model.plant import Parameters

ROOT = Path(__file__).resolve().parent.parent
RECORDED = ROOT / "tests" / "cases" / "model_tt.json"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "tb" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


@pytest.fixture
def design(tmp_path):
    """A copy of the netlists and the register file, which the digest reads."""
    root = tmp_path / "design"
    shutil.copytree(ROOT / "analog", root / "analog")
    (root / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "dll_regs.sv", root / "rtl")
    return root


def record(folder, corner, digest):
    folder.mkdir(exist_ok=True)
    params = dataclasses.replace(Parameters.load(RECORDED), corner=corner, design_digest=digest)
    params.save(folder / f"model_{corner}.json")
    return folder / f"model_{corner}.json"


def edit_pump_table(registers):
    """The register file with band 7's reset code moved by one."""
    def moved(match):
        return f"PUMP_RESET = {{4'd{int(match.group(1)) % 15 + 1}"
    text, count = re.subn(r"PUMP_RESET = \{4'd(\d+)", moved, registers.read_text())
    assert count == 1
    registers.write_text(text)


# digest

def test_digest_of_the_tree_and_of_its_copy(design):
    digest = cases.design_digest()
    assert re.fullmatch(r"[0-9a-f]{64}", digest)
    assert cases.design_digest() == digest
    assert cases.design_digest(design) == digest


def test_digest_follows_each_netlist(design):
    before = cases.design_digest(design)
    seen = {before}
    for path in sorted((design / "analog").glob("*.sp")):
        text = path.read_text()
        path.write_text(text + "\n")
        seen.add(cases.design_digest(design))
        path.write_text(text)
    assert len(seen) == len(list((design / "analog").glob("*.sp"))) + 1
    assert cases.design_digest(design) == before


def test_digest_follows_names_and_added_files(design):
    before = cases.design_digest(design)
    (design / "analog" / "loop_cap.sp").rename(design / "analog" / "loop_cap2.sp")
    renamed = cases.design_digest(design)
    (design / "analog" / "loop_cap2.sp").rename(design / "analog" / "loop_cap.sp")
    (design / "analog" / "spare.sp").write_text(".subckt spare a\n.ends spare\n")
    added = cases.design_digest(design)
    assert len({before, renamed, added}) == 3


def test_digest_follows_the_pump_table_only(design):
    registers = design / "rtl" / "dll_regs.sv"
    text = registers.read_text()
    before = cases.design_digest(design)
    edit_pump_table(registers)
    assert cases.design_digest(design) != before

    # other lines of the register file are not part of the design that the model measures
    registers.write_text(text + "\n// spare\n")
    assert cases.design_digest(design) == before


def test_digest_without_netlists_fails(design):
    for path in (design / "analog").glob("*.sp"):
        path.unlink()
    (design / "analog" / "notes.txt").write_text("not a netlist\n")
    with pytest.raises(FileNotFoundError):
        cases.design_digest(design)
    shutil.rmtree(design / "analog")
    with pytest.raises(FileNotFoundError):
        cases.design_digest(design)


@pytest.mark.parametrize("change", ["none", "two", "no file"])
def test_digest_without_a_single_pump_table_fails(design, change):
    registers = design / "rtl" / "dll_regs.sv"
    lines = registers.read_text().splitlines(keepends=True)
    table = [line for line in lines if "PUMP_RESET =" in line]
    assert len(table) == 1
    if change == "none":
        registers.write_text("".join(line for line in lines if line not in table))
    elif change == "two":
        registers.write_text("".join(lines) + table[0])
    else:
        registers.unlink()
    with pytest.raises((ValueError, FileNotFoundError)):
        cases.design_digest(design)


# check of the case files

def test_cases_on_the_present_design_pass(tmp_path):
    folder = tmp_path / "cases"
    for corner in ("tt", "slow", "fast"):
        record(folder, corner, cases.design_digest())
    logic.check_cases(folder, cases.design_digest())
    assert Parameters.load(folder / "model_slow.json").design_digest == cases.design_digest()


def test_cases_on_a_changed_netlist_fail(tmp_path, design):
    folder = tmp_path / "cases"
    record(folder, "tt", cases.design_digest(design))
    netlist = design / "analog" / "loop_cap.sp"
    text, count = re.subn(r"\{(\d+)f\*cap_scale\}", r"{\g<1>0f*cap_scale}", netlist.read_text())
    assert count == 1
    netlist.write_text(text)
    with pytest.raises(RuntimeError, match=r"model_tt\.json was recorded on other netlists.*make cases"):
        logic.check_cases(folder, cases.design_digest(design))


def test_cases_on_a_changed_pump_table_fail(tmp_path, design):
    folder = tmp_path / "cases"
    record(folder, "tt", cases.design_digest(design))
    edit_pump_table(design / "rtl" / "dll_regs.sv")
    with pytest.raises(RuntimeError, match=r"model_tt\.json was recorded on .*another pump table"):
        logic.check_cases(folder, cases.design_digest(design))


def test_one_stale_file_of_three_fails_by_name(tmp_path):
    folder = tmp_path / "cases"
    record(folder, "tt", cases.design_digest())
    record(folder, "slow", "0" * 64)
    record(folder, "fast", cases.design_digest())
    with pytest.raises(RuntimeError) as raised:
        logic.check_cases(folder, cases.design_digest())
    assert "model_slow.json" in str(raised.value)
    assert "model_tt.json" not in str(raised.value) and "model_fast.json" not in str(raised.value)


def test_case_without_a_digest_fails(tmp_path):
    folder = tmp_path / "cases"
    folder.mkdir()
    values = json.loads(RECORDED.read_text())
    values.pop("design_digest", None)
    (folder / "model_tt.json").write_text(json.dumps(values))
    assert Parameters.load(folder / "model_tt.json").design_digest == ""
    with pytest.raises(RuntimeError, match=r"model_tt\.json carries no design digest.*make cases"):
        logic.check_cases(folder, cases.design_digest())


def test_garbled_case_fails(tmp_path):
    folder = tmp_path / "cases"
    record(folder, "tt", cases.design_digest())
    (folder / "model_tt.json").write_text('{"corner": "tt", "design_digest": ')
    with pytest.raises(RuntimeError, match=r"model_tt\.json does not load"):
        logic.check_cases(folder, cases.design_digest())


def test_no_case_file_fails(tmp_path):
    (tmp_path / "cases").mkdir()
    with pytest.raises(RuntimeError, match="no model parameters.*make cases"):
        logic.check_cases(tmp_path / "cases", cases.design_digest())
    with pytest.raises(RuntimeError, match="no model parameters"):
        logic.check_cases(tmp_path / "missing", cases.design_digest())


def test_bench_refuses_before_it_builds(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "cases"
    record(folder, "tt", "0" * 64)

    def built(_):
        raise AssertionError("the bench built on stale parameters")

    monkeypatch.setattr(logic, "CASES", folder)
    monkeypatch.setattr(logic, "cocotb_bench", built)
    monkeypatch.setattr(logic, "reset_test", built)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() == 1
    assert "model_tt.json" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()
