import pytest

import pd_post

VDD = 0.7
START = 165e-12


def record_line(frequency, phase, ratio, steps=None, finished=1, start=START):
    period = 1 / frequency
    if steps is None:
        steps = [5e-3 if ratio > 1 else -5e-3] * 3
    levels = [0.25]
    for step in steps:
        levels.append(levels[-1] + step)
    values = [frequency, phase, ratio, finished, START, start, start + 0.5 * period, start + ratio * period, 0.01] + levels
    return "point " + " ".join(f"{value:.8g}" for value in values)


def write_sweep(path, changes=None, skip=()):
    """A whole sweep of right corrections; changes maps (frequency, phase, ratio) to other steps or fields."""
    changes = changes or {}
    unknown = (set(changes) | set(skip)) - set(pd_post.POINTS)
    assert not unknown, f"not points of the sweep: {sorted(unknown)}"
    lines = []
    for frequency, phase, ratio in pd_post.POINTS:
        if (frequency, phase, ratio) in skip:
            continue
        lines.append(record_line(frequency, phase, ratio, **changes.get((frequency, phase, ratio), {})))
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep_figures(tmp_path, **kwargs):
    return pd_post.figures(pd_post.read_records(write_sweep(tmp_path / pd_post.RECORD, **kwargs)), VDD)


def test_known_sweep_has_no_wrong_points(tmp_path):
    assert sweep_figures(tmp_path) == {"wrong_sign_points": 0, "wrong_sign_points_search": 0, "missing_points": 0,
                                       "points": 28}


def test_wrong_sign_in_range_counts_in_both_rows(tmp_path):
    figures = sweep_figures(tmp_path, changes={(1.25e9, 0.0, 0.6): {"steps": [3e-3, 3e-3, 3e-3]}})
    assert figures["wrong_sign_points"] == 1
    assert figures["wrong_sign_points_search"] == 1


def test_late_wrong_step_counts_only_in_correction_sign(tmp_path):
    figures = sweep_figures(tmp_path, changes={(2.5e9, 0.0, 1.4): {"steps": [4e-3, 4e-3, -2e-3]}})
    assert figures["wrong_sign_points"] == 1
    assert figures["wrong_sign_points_search"] == 0


def test_search_end_counts_only_in_search_row(tmp_path):
    figures = sweep_figures(tmp_path, changes={(2.5e9, 0.5, 0.25): {"steps": [2e-3, -5e-3, -5e-3]}})
    assert figures["wrong_sign_points"] == 0
    assert figures["wrong_sign_points_search"] == 1


def test_too_small_step_is_wrong(tmp_path):
    figures = sweep_figures(tmp_path, changes={(1.25e9, 0.5, 1.05): {"steps": [0.5e-3, 5e-3, 5e-3]}})
    assert figures["wrong_sign_points"] == 1


def test_lock_allowance_takes_either_sign(tmp_path):
    # 0.98 and 1.02 periods at 2.5 GHz are 8 ps from lock
    changes = {(2.5e9, 0.5, 0.98): {"steps": [2e-3, 1.9e-3, 1.8e-3]},
               (2.5e9, 0.0, 1.02): {"steps": [-0.2e-3, -0.2e-3, -0.2e-3]}}
    assert sweep_figures(tmp_path, changes=changes)["wrong_sign_points"] == 0


def test_lock_allowance_catches_runaway(tmp_path):
    last = -(pd_post.ALLOWANCE_STEP + 1e-3)
    figures = sweep_figures(tmp_path, changes={(2.5e9, 0.0, 1.02): {"steps": [last / 3, 2 * last / 3, last]}})
    assert figures["wrong_sign_points"] == 1
    assert figures["wrong_sign_points_search"] == 1


def test_lock_allowance_catches_stuck_pump(tmp_path):
    figures = sweep_figures(tmp_path, changes={(2.5e9, 0.5, 0.98): {"steps": [-60e-3, -60e-3, -60e-3]}})
    assert figures["wrong_sign_points"] == 1


def test_allowance_is_in_time_not_ratio(tmp_path):
    # 0.98 periods at 1.25 GHz is 16 ps early, so its sign is judged
    figures = sweep_figures(tmp_path, changes={(1.25e9, 0.0, 0.98): {"steps": [2e-3, 1.9e-3, 1.8e-3]}})
    assert figures["wrong_sign_points"] == 1


def sweep_point(frequency, ratio):
    (point,) = [(f, p, r) for f, p, r in pd_post.POINTS if f == frequency and r == ratio]
    return point


# 0.97 and 1.03 periods are 12 ps from lock at 2.5 GHz and 24 ps at 1.25 GHz
NEAR_LOCK = [(1.25e9, 0.97), (1.25e9, 1.03), (2.5e9, 0.97), (2.5e9, 1.03)]


@pytest.mark.parametrize("frequency, ratio", NEAR_LOCK)
def test_near_lock_is_outside_allowance(frequency, ratio):
    assert not pd_post.in_lock_allowance({"frequency": frequency, "ratio": ratio})


@pytest.mark.parametrize("frequency, ratio", NEAR_LOCK)
def test_near_lock_reversed_correction_is_wrong(tmp_path, frequency, ratio):
    # the right correction 8 ps late at fast and 2.5 GHz, with its signs flipped
    right = [5.366e-3, 6.278e-3, 6.665e-3]
    reversed_steps = [-step if ratio > 1 else step for step in right]
    figures = sweep_figures(tmp_path, changes={sweep_point(frequency, ratio): {"steps": reversed_steps}})
    assert figures["wrong_sign_points"] == 1
    assert figures["wrong_sign_points_search"] == 1


@pytest.mark.parametrize("frequency, ratio", NEAR_LOCK)
@pytest.mark.parametrize("size", [0, 0.9 * pd_post.LEAST_STEP])
def test_near_lock_dead_pump_is_wrong(tmp_path, frequency, ratio, size):
    step = size if ratio > 1 else -size
    figures = sweep_figures(tmp_path, changes={sweep_point(frequency, ratio): {"steps": [step] * 3}})
    assert figures["wrong_sign_points"] == 1
    assert figures["wrong_sign_points_search"] == 1


def test_runaway_rule():
    step = pd_post.ALLOWANCE_STEP
    assert pd_post.runaway([0.4 * step, 0.8 * step, 1.2 * step])
    assert pd_post.runaway([-0.4 * step, -0.8 * step, -1.2 * step])
    assert not pd_post.runaway([1.2 * step, 0.8 * step, 0.4 * step])
    assert not pd_post.runaway([0.4 * step, -0.8 * step, 1.2 * step])
    assert not pd_post.runaway([1.02 * step, 1.02 * step + 0.01e-3, 1.02 * step + 0.02e-3])
    # a first step held back by the pump's start from preset, the rest a steady right correction
    assert not pd_post.runaway([-0.4e-3, -1.2e-3, -1.5e-3])
    # the first step also carries the start, so a large one alone is no runaway
    assert not pd_post.runaway([1.7 * step, step, step])
    assert pd_post.runaway([0, 0, 2.1 * step])
    assert pd_post.runaway([-2.3 * step, -2.3 * step, -2.3 * step])
    # a right correction 8 ps late at fast and 2.5 GHz, pump start and zero-error charge included (CI run of 61b42b3)
    assert not pd_post.runaway([5.366e-3, 6.278e-3, 6.665e-3])


def test_missing_point_counts_as_wrong(tmp_path):
    figures = sweep_figures(tmp_path, skip={(1.25e9, 0.0, 1.25)})
    assert figures == {"wrong_sign_points": 1, "wrong_sign_points_search": 1, "missing_points": 1, "points": 27}


def test_unfinished_transient_counts_as_wrong(tmp_path):
    figures = sweep_figures(tmp_path, changes={(2.5e9, 0.0, 0.55): {"finished": 0}})
    assert figures["wrong_sign_points"] == 1


def test_failed_measure_counts_as_wrong(tmp_path):
    # a failed edge measure leaves the deck's starting value of -1
    figures = sweep_figures(tmp_path, changes={(1.25e9, 0.5, 0.75): {"start": -1}})
    assert figures["wrong_sign_points"] == 1


def test_failed_level_counts_as_wrong(tmp_path):
    figures = sweep_figures(tmp_path, changes={(1.25e9, 0.0, 1.45): {"steps": [5e-3, 1e3, 5e-3]}})
    assert figures["wrong_sign_points"] == 1


def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError):
        pd_post.read_records(tmp_path / pd_post.RECORD)


@pytest.mark.parametrize("line", ["point 1.25e9 0 0.55 1", "point 1.25e9 0 0.55 1 a 2 3 4 5 6 7 8 9", "pt " + "1 " * 13,
                                  record_line(1.25e9, 0, 0.55) + " 0.3"])
def test_garbled_record_fails(tmp_path, line):
    path = write_sweep(tmp_path / pd_post.RECORD)
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(ValueError):
        pd_post.read_records(path)


def test_repeated_point_fails(tmp_path):
    path = write_sweep(tmp_path / pd_post.RECORD)
    path.write_text(path.read_text() + record_line(2.5e9, 0.0, 1.6) + "\n")
    with pytest.raises(ValueError):
        pd_post.read_records(path)


def test_point_off_the_sweep_fails(tmp_path):
    path = write_sweep(tmp_path / pd_post.RECORD)
    path.write_text(path.read_text() + record_line(2.5e9, 0.5, 1.0) + "\n")
    with pytest.raises(ValueError):
        pd_post.figures(pd_post.read_records(path), VDD)


def test_reset_width_picks_the_worse_in_both_orders():
    check = 1e-9
    assert pd_post.reset_width(check, 1.1e-9, 1.1e-9 + 30e-12, 1.1e-9, 1.1e-9 + 55e-12) == pytest.approx(55e-12)
    assert pd_post.reset_width(check, 1.1e-9, 1.1e-9 + 55e-12, 1.1e-9, 1.1e-9 + 30e-12) == pytest.approx(55e-12)
    assert pd_post.reset_width(check, 1.1e-9, 1.1e-9 + 22e-12, 1.1e-9, 1.1e-9 + 50e-12) == pytest.approx(22e-12)
    assert pd_post.reset_width(check, 1.1e-9, 1.1e-9 + 50e-12, 1.1e-9, 1.1e-9 + 22e-12) == pytest.approx(22e-12)


def test_reset_width_missing_edge():
    assert pd_post.reset_width(1e-9, -1, -1, 1.1e-9, 1.1e-9 + 40e-12) is None
    assert pd_post.reset_width(1e-9, 1.1e-9, 1.05e-9, 1.1e-9, 1.1e-9 + 40e-12) is None


def test_reset_record(tmp_path):
    path = tmp_path / pd_post.RESET_RECORD
    with pytest.raises(ValueError):
        pd_post.read_reset(path)
    path.write_text("reset 1e-9 1.1e-9 1.14e-9 1.1e-9\n")
    with pytest.raises(ValueError):
        pd_post.read_reset(path)
    path.write_text("reset 1e-9 1.1e-9 1.14e-9 1.1e-9 1.14e-9\n")
    assert pd_post.read_reset(path)[2] == pytest.approx(1.14e-9)
