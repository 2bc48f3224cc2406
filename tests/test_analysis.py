import pytest

from model import analysis
from test_model import parameters


class Scripted:
    """Logic held at preset in band 0 that reports lock, lanes_ready or cal_fail from given clock cycles on."""

    def __init__(self, locked=None, ready=None, failed=None):
        self.clock = -1
        self.events = dict(locked=locked, lanes_ready=ready, cal_fail=failed)

    def step(self, inputs):
        self.clock += 1

    def outputs(self):
        reached = {name: int(start is not None and self.clock >= start) for name, start in self.events.items()}
        return dict(band=0, pump_code=4, preset_en=1, line_en=0, **reached)


def on_preset():
    params = parameters()
    return params, 1 / params.line_delay(0, params.vpreset)


def test_lock_cycles_unchanged_by_ready():
    params, fref = on_preset()
    assert analysis.lock_from_reset(params, fref, Scripted(locked=30, ready=158)) == (120, 0, params.vpreset)
    assert analysis.lock_from_reset(params, fref, Scripted(locked=30, ready=158), ready=True) == \
        (120, 0, params.vpreset, 632)


def test_ready_never_reported():
    params, fref = on_preset()
    assert analysis.lock_from_reset(params, fref, Scripted(locked=30), limit=800, ready=True) == \
        (120, 0, params.vpreset, None)


def test_lock_needs_the_line_within_five_percent():
    params, fref = on_preset()
    cycles, _, _, ready = analysis.lock_from_reset(params, 0.9 * fref, Scripted(locked=30, ready=158), ready=True)
    assert cycles is None and ready == 632


def test_cal_fail_ends_the_run():
    params, fref = on_preset()
    assert analysis.lock_from_reset(params, fref, Scripted(locked=30, failed=40), ready=True) == \
        (120, 0, params.vpreset, None)
    assert analysis.lock_from_reset(params, fref, Scripted(failed=40), ready=True)[::3] == (None, None)


def test_worst_cycles():
    rows = [dict(cycles=500, ready_cycles=1100), dict(cycles=560, ready_cycles=1020)]
    assert analysis.worst_cycles(rows) == 560
    assert analysis.worst_cycles(rows, "ready_cycles") == 1100
    assert analysis.worst_cycles(rows[::-1]) == 560
    assert analysis.worst_cycles(rows[::-1], "ready_cycles") == 1100
    rows.append(dict(cycles=540, ready_cycles=None))
    assert analysis.worst_cycles(rows) == 560
    assert analysis.worst_cycles(rows, "ready_cycles") == analysis.LIMIT
    assert analysis.worst_cycles(rows, "ready_cycles", limit=3000) == 3000


def test_worst_cycles_rejects_missing_rows():
    with pytest.raises(ValueError):
        analysis.worst_cycles([])
    with pytest.raises(KeyError):
        analysis.worst_cycles([dict(cycles=500)], "ready_cycles")
