import math

import numpy as np
import pytest

import line_post
import loop

VDD = 0.7


def edge_file(path, rise_in, rise_out, vctrl=0.3, stop=2e-9, end=2e-9):
    """A wrdata file of line.sp with one input and one output ramp of 10 ps, crossing vdd/2 at the given times."""
    times = np.arange(0, end + 0.5e-12, 1e-12)

    def ramp(center):
        return np.clip((times - center) / 10e-12 + 0.5, 0, 1) * VDD

    lines = ["time v(line_in) v(line_out) v(vctrl) stop_time"]
    lines += [f"{t:.6e} {a:.6e} {b:.6e} {vctrl:.6e} {stop:.6e}" for t, a, b in zip(times, ramp(rise_in), ramp(rise_out))]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_line_delay_known(tmp_path):
    path = edge_file(tmp_path / "line_000_0.3.txt", 100e-12, 512e-12)
    assert line_post.line_delay(path, VDD) == pytest.approx(412e-12, abs=0.1e-12)


def test_line_delay_no_output_edge(tmp_path):
    path = edge_file(tmp_path / "line_000_0.3.txt", 100e-12, 5e-9)
    with pytest.raises(ValueError):
        line_post.line_delay(path, VDD)


def test_line_delay_output_before_input(tmp_path):
    path = edge_file(tmp_path / "line_000_0.3.txt", 600e-12, 300e-12)
    with pytest.raises(ValueError):
        line_post.line_delay(path, VDD)


def test_line_delay_short_transient(tmp_path):
    # the previous point's plot, written under the next point's stop
    path = edge_file(tmp_path / "line_000_0.3.txt", 100e-12, 512e-12, stop=1.0001e-9, end=1e-9)
    with pytest.raises(ValueError, match="did not finish"):
        line_post.line_delay(path, VDD)


def test_line_delay_missing_file(tmp_path):
    with pytest.raises(ValueError):
        line_post.line_delay(tmp_path / "line_000_0.3.txt", VDD)


LEVELS = {"0": 0.0, "0.1": 0.1, "0.15": 0.15, "0.175": 0.175, "0.2": 0.2, "0.225": 0.225, "0.25": 0.25, "0.275": 0.275,
          "0.3": 0.3, "0.325": 0.325, "0.35": 0.35, "0.375": 0.375, "0.4": 0.4, "0.45": 0.45, "0.5": 0.5, "0.6": 0.6,
          "preset": 0.2445, "top": 0.7}


def full_table(folder, delay):
    for band in range(8):
        for tag, vctrl in LEVELS.items():
            edge_file(folder / f"line_{band:03b}_{tag}.txt", 100e-12, 100e-12 + delay(band, vctrl), vctrl=vctrl)


def test_tags_match_grid():
    assert list(LEVELS) == line_post.TAGS


def test_delay_table_orders_bands_by_code(tmp_path):
    full_table(tmp_path, lambda band, vctrl: (300 + 40 * band - 100 * vctrl) * 1e-12)
    table = line_post.delay_table(tmp_path, VDD)
    assert sorted(table) == list(range(8))
    assert table[5]["0"][1] == pytest.approx(500e-12, abs=0.1e-12)
    assert table[0]["top"] == pytest.approx((0.7, 230e-12), abs=0.1e-12)
    assert table[2]["preset"][0] == pytest.approx(0.2445)


def test_delay_table_missing_point(tmp_path):
    full_table(tmp_path, lambda band, vctrl: (300 + 40 * band) * 1e-12)
    (tmp_path / "line_011_0.45.txt").unlink()
    with pytest.raises(ValueError, match="band 3 0.45"):
        line_post.delay_table(tmp_path, VDD)


def test_delay_table_stray_file(tmp_path):
    full_table(tmp_path, lambda band, vctrl: (300 + 40 * band) * 1e-12)
    (tmp_path / "line_3_0.4.txt").write_text("time v(line_in) v(line_out)\n")
    with pytest.raises(ValueError):
        line_post.delay_table(tmp_path, VDD)


def test_lock_region_slopes(tmp_path):
    # delay 500 ps less 400 ps/V above 0.2 V, flat below: 400 ps/V at vpreset and one step faster
    full_table(tmp_path, lambda band, vctrl: (500 - 400 * max(vctrl - 0.2, 0)) * 1e-12)
    table = line_post.delay_table(tmp_path, VDD)
    at_preset, step_level, at_step = line_post.lock_region(table[0])
    preset_delay = 500 - 400 * 0.0445
    assert step_level == pytest.approx(0.2 + (500 - preset_delay / 1.17) / 400, abs=1e-4)
    assert at_preset * 1e12 == pytest.approx(400, rel=0.01)
    assert at_step * 1e12 == pytest.approx(400, rel=0.01)


def test_lock_region_flat_below_knee(tmp_path):
    # slope 800 ps/V above 0.3 V only: vpreset sits on the flat part, the step point on the steep one
    full_table(tmp_path, lambda band, vctrl: (500 - 800 * max(vctrl - 0.3, 0)) * 1e-12)
    table = line_post.delay_table(tmp_path, VDD)
    at_preset, step_level, at_step = line_post.lock_region(table[0])
    assert at_preset * 1e12 < 1
    assert at_step * 1e12 == pytest.approx(800, rel=0.01)


def test_settling_budget_lowest_gain():
    # (1 - 0.061)^n takes 15% down to 0.2% in 69 cycles
    assert loop.settling_budget(0.15) == 69
    assert loop.settling_budget(-0.15) == 69
    assert loop.settling_budget(0.03) < loop.settling_budget(0.15)
    assert loop.settling_budget(0.0) == 0


def test_cell_delay_known():
    times = np.arange(0, 2e-9, 1e-12)
    period, delay = 400e-12, 27e-12
    phase = (times % period) / period
    data = {"time": times,
            "in": np.where(phase < 0.5, VDD, 0.0),
            "out": np.where(((times - delay) % period) / period < 0.5, 0.0, VDD)}
    data["in"] = np.convolve(data["in"], np.ones(5) / 5, mode="same")
    data["out"] = np.convolve(data["out"], np.ones(5) / 5, mode="same")
    assert loop.cell_delay(data, ("in", "out"), VDD, 300e-12) == pytest.approx(delay, abs=0.5e-12)


def test_cell_delay_swapped_edges_fail():
    times = np.arange(0, 1e-9, 1e-12)
    data = {"time": times, "in": np.zeros_like(times), "out": np.full_like(times, VDD)}
    with pytest.raises(RuntimeError):
        loop.cell_delay(data, ("in", "out"), VDD, 0)
