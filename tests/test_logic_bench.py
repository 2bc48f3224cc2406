import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "tb" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def reset_log(unknown="0", status="0000", finished=True):
    lines = ["edges checked: 1200, locked: 1, lanes_ready: 1, band: 2"]
    if unknown is not None:
        lines.append(f"unknown_outputs = {unknown}")
    if status is not None:
        lines.append(f"status_after_reset = 0x{status}")
    if finished:
        lines.append("reset test finished")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("unknown, status, expected", [
    ("0", "0000", (0, 0)),
    ("3", "0000", (3, 0)),
    ("0", "0200", (0, 1)),
    ("0", "03c1", (0, 1)),
    ("0", "01c1", (0, 0)),
    ("0", "xxxx", (0, 1)),
    ("0", "0x00", (0, 1)),
])
def test_reset_figures(unknown, status, expected):
    assert logic.reset_figures(reset_log(unknown, status), "reset_tb.log") == expected


@pytest.mark.parametrize("text", [
    reset_log(status=None),
    reset_log(unknown=None),
    reset_log(finished=False),
    reset_log() + "status_after_reset = 0x0000\n",
    "",
])
def test_reset_figures_garbled(text):
    with pytest.raises(RuntimeError):
        logic.reset_figures(text, "reset_tb.log")
