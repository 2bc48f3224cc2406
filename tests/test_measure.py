import math

import numpy as np
import pytest

import measure

PERIOD = 400e-12


def write(path, text):
    path.write_text(text)
    return path


# wrdata reader

def test_read_wrdata_ngspice_layout(tmp_path):
    path = write(tmp_path / "out.txt",
                 " time            v(a)            v(b)            i(vdd)         \n"
                 " 0.00000000e+00  0.00000000e+00  1.00000000e-01 -7.00000000e-04 \n"
                 " 1.00000000e-14  7.00000000e-04  2.00000000e-01 -6.00000000e-04 \n"
                 " 2.00000000e-14  1.40000000e-03  3.00000000e-01 -5.00000000e-04 \n")
    data = measure.read_wrdata(path, ["v(b)", "i(vdd)"])
    assert sorted(data) == ["i(vdd)", "time", "v(b)"]
    np.testing.assert_allclose(data["time"], [0, 1e-14, 2e-14])
    np.testing.assert_allclose(data["v(b)"], [0.1, 0.2, 0.3])
    np.testing.assert_allclose(data["i(vdd)"], [-7e-4, -6e-4, -5e-4])


def test_read_wrdata_skips_blank_lines(tmp_path):
    path = write(tmp_path / "out.txt", "time v(a)\n0 1\n\n1 2\n\n")
    np.testing.assert_allclose(measure.read_wrdata(path, ["v(a)"])["v(a)"], [1, 2])


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n",
    "time v(a)\n0 1\n",
    "v(a) v(b)\n0 1\n1 2\n",
    "time v(a)\n0 1\n1 2 3\n",
    "time v(a)\n0 1\n1\n",
    "time v(a)\n0 1\n1 high\n",
    "time v(a)\n0 1\n1 nan\n",
    "time v(a)\n0 1\n1 inf\n",
    "time v(a)\n0 1\n0 2\n",
    "time v(a)\n0 1\n1 2\n0.5 3\n",
], ids=["empty", "header only", "one row", "no time", "long row", "short row", "text field",
        "nan", "inf", "repeated time", "time backwards"])
def test_read_wrdata_garbled(tmp_path, text):
    path = write(tmp_path / "out.txt", text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["v(a)"])


def test_read_wrdata_missing_column(tmp_path):
    path = write(tmp_path / "out.txt", "time v(a)\n0 1\n1 2\n")
    with pytest.raises(ValueError, match="v\\(b\\)"):
        measure.read_wrdata(path, ["v(a)", "v(b)"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


# crossings

def test_crossings_sine():
    frequency = 2.5e9
    time = np.linspace(0, 3 / frequency, 30001)
    values = np.sin(2 * np.pi * frequency * time)
    period = 1 / frequency
    rise = measure.crossings(time, values, 0.5, "rise")
    fall = measure.crossings(time, values, 0.5, "fall")
    np.testing.assert_allclose(rise, (np.arange(3) + 1 / 12) * period, atol=1e-15)
    np.testing.assert_allclose(fall, (np.arange(3) + 5 / 12) * period, atol=1e-15)


def test_crossings_interpolate_between_samples():
    time = [0.0, 1.0, 2.0, 3.0]
    np.testing.assert_allclose(measure.crossings(time, [0.0, 0.2, 0.6, 1.0], 0.5, "rise"), [1.75])
    np.testing.assert_allclose(measure.crossings(time, [1.0, 0.6, 0.2, 0.0], 0.5, "fall"), [1.25])


def test_crossings_edge_sense():
    time = [0.0, 1.0, 2.0]
    assert measure.crossings(time, [1.0, 0.5, 0.0], 0.25, "rise").size == 0
    assert measure.crossings(time, [0.0, 0.5, 1.0], 0.25, "fall").size == 0


def test_crossings_touch_is_no_edge():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [1.0, 0.5, 1.0, 0.0]
    assert measure.crossings(time, values, 0.5, "rise").size == 0
    np.testing.assert_allclose(measure.crossings(time, values, 0.5, "fall"), [2.5])


def test_crossings_bad_arguments():
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, 1], 0.5, "rise")


# phase error

def clock(time, first_edge, count, width=PERIOD / 2, slope=15e-12):
    """Return a clock of count trapezoid pulses, low before first_edge."""
    values = np.zeros_like(time)
    for k in range(count):
        start = first_edge + k * PERIOD
        up = np.clip((time - start) / slope, 0, 1)
        down = np.clip((time - start - width) / slope, 0, 1)
        values += 0.7 * (up - down)
    return values


@pytest.mark.parametrize("offset", [35e-12, -20e-12])
def test_phase_errors_delayed_line(offset):
    time = np.arange(0, 12e-9, 0.5e-12)
    line_in = measure.crossings(time, clock(time, 1e-9, 20), 0.35, "rise")
    line_out = measure.crossings(time, clock(time, 1e-9 + PERIOD + offset, 18), 0.35, "rise")
    errors = measure.phase_errors(line_in, line_out, PERIOD)
    assert errors.size == 18
    np.testing.assert_allclose(errors, offset, atol=1e-15)


def test_phase_errors_pair_by_index():
    errors = measure.phase_errors([0.0, 1.0, 2.0], [1.5, 2.5], 1.0)
    np.testing.assert_allclose(errors, [0.5, 0.5])


@pytest.mark.parametrize("line_in, line_out, period", [
    ([0.0, 1.0], [1.1, 2.1], 0.0),
    ([0.0, 1.0], [1.1, 2.1], -1.0),
    ([0.0, 1.0], [1.1, 2.1], math.nan),
    ([], [1.1, 2.1], 1.0),
    ([0.0, 1.0], [], 1.0),
    ([0.0, 1.0], [2.1, 1.1], 1.0),
    ([0.0, 1.0], [1.1, 1.1], 1.0),
])
def test_phase_errors_bad_input(line_in, line_out, period):
    with pytest.raises(ValueError):
        measure.phase_errors(line_in, line_out, period)


def test_static_phase_error_uses_last():
    errors = [50e-12] * 5 + [2e-12] * 5 + [-3e-12] * 10
    assert measure.static_phase_error(errors) == pytest.approx(-3e-12)
    assert measure.static_phase_error(errors, count=20) == pytest.approx((250 + 10 - 30) * 1e-12 / 20)
    with pytest.raises(ValueError):
        measure.static_phase_error(errors, count=21)
    with pytest.raises(ValueError):
        measure.static_phase_error([])


def test_is_locked():
    settled = [100e-12] * 10 + [5e-12] * 20
    assert measure.is_locked(settled, PERIOD)
    assert not measure.is_locked(settled[:19] + [5e-12] * 5, PERIOD)
    assert not measure.is_locked([5e-12] * 19, PERIOD)
    assert not measure.is_locked(settled[:-1] + [-30e-12], PERIOD)
    assert not measure.is_locked([0.05 * PERIOD] * 20, PERIOD)
    assert measure.is_locked([0.05 * PERIOD] * 20, PERIOD, tolerance=0.06)
    assert not measure.is_locked(settled, PERIOD, steady=25)


def test_settling_cycles_to_final_value():
    steady = [0.021] * 10
    assert measure.settling_cycles([0.3, 0.2, -0.1, 0.04, 0.025] + steady, 1.0, 0.01) == 4
    assert measure.settling_cycles([0.3, 0.02, 0.02, -0.2, 0.02] + steady, 1.0, 0.01) == 4
    assert measure.settling_cycles(steady + [0.3] + steady, 1.0, 0.01) == 11
    assert measure.settling_cycles(steady, 1.0, 0.01) == 0
    # a static offset larger than the tolerance still settles
    assert measure.settling_cycles([0.5, 0.2] + [0.1] * 10, 1.0, 0.01) == 2
    assert measure.settling_cycles([0.2, 0.2] + [0.1] * 10, 2.0, 0.06) == 0


@pytest.mark.parametrize("errors", [[], [0.1] * 9])
def test_settling_cycles_too_few(errors):
    with pytest.raises(ValueError):
        measure.settling_cycles(errors, 1.0, 0.01)


def test_nearest_offsets_both_signs():
    reference = np.array([1.0, 2.0, 3.0])
    np.testing.assert_allclose(measure.nearest_offsets(reference, [1.1, 1.9, 3.3]), [0.1, -0.1, 0.3])
    np.testing.assert_allclose(measure.nearest_offsets(reference, [0.6, 2.45, 5.0]), [-0.4, 0.45, -0.55])


def test_nearest_offsets_empty():
    with pytest.raises(ValueError):
        measure.nearest_offsets([1.0], [])


def test_pulse_widths_known():
    time = np.arange(0, 2e-9, 1e-12)
    values = clock(time, 100e-12, 4, width=40e-12)
    widths = measure.pulse_widths(time, values, 0.35, 0, 2e-9)
    np.testing.assert_allclose(widths, [40e-12] * 4, atol=0.2e-12)
    assert measure.pulse_widths(time, values, 0.35, 450e-12, 2e-9).size == 3


def test_pulse_widths_none():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        measure.pulse_widths(time, np.zeros_like(time), 0.35, 0, 1e-9)


# band table

def ps(*values):
    return [value * 1e-12 for value in values]


def test_band_table_figures():
    table = {0: ps(200, 100, 150), 1: ps(300, 180), 2: ps(420, 280, 350)}
    figures = measure.band_table_figures(table)
    assert figures["band_span_max"] == pytest.approx(2.0)
    assert figures["band_overlap_min_pct"] == pytest.approx(100 * (300 / 280 - 1))
    assert figures["delay_min_ps"] == pytest.approx(100)
    assert figures["delay_max_ps"] == pytest.approx(420)
    assert figures["band_step_min"] == pytest.approx(280 / 180)
    assert figures["band_step_max"] == pytest.approx(1.8)


def test_band_table_figures_reversed_order():
    table = {0: ps(100, 150), 1: ps(140, 280), 2: ps(250, 600)}
    figures = measure.band_table_figures(table)
    assert figures["band_span_max"] == pytest.approx(2.4)
    assert figures["band_overlap_min_pct"] == pytest.approx(100 * (150 / 140 - 1))
    assert figures["band_step_min"] == pytest.approx(1.4)
    assert figures["band_step_max"] == pytest.approx(250 / 140)
    assert figures["delay_min_ps"] == pytest.approx(100)
    assert figures["delay_max_ps"] == pytest.approx(600)


def test_band_table_figures_gap_between_bands():
    figures = measure.band_table_figures({0: ps(100, 150), 1: ps(160, 240)})
    assert figures["band_overlap_min_pct"] == pytest.approx(100 * (150 / 160 - 1))
    assert figures["band_overlap_min_pct"] < 0


def test_band_table_figures_keys_in_any_order():
    forward = measure.band_table_figures({0: ps(100, 200), 1: ps(180, 300)})
    backward = measure.band_table_figures({1: ps(300, 180), 0: ps(200, 100)})
    assert forward == backward


@pytest.mark.parametrize("table", [
    {},
    {0: ps(100, 200)},
    {0: ps(100, 200), 1: []},
    {0: ps(100, 200), 2: ps(180, 300)},
    {1: ps(100, 200), 2: ps(180, 300)},
    {0: ps(100, 200), 1: ps(180, 0)},
    {0: ps(100, 200), 1: ps(180, -300)},
    {0: ps(100, 200), 1: [180e-12, math.nan]},
    {0: ps(100, 200), 1: [180e-12, math.inf]},
    {0: ps(100, 200), 1: [180e-12, "slow"]},
], ids=["empty", "one band", "empty band", "gap", "not from 0", "zero", "negative", "nan", "inf", "text"])
def test_band_table_figures_bad_table(table):
    with pytest.raises(ValueError):
        measure.band_table_figures(table)


# supply power

def test_average_power_constant_current():
    time = np.linspace(0, 10e-9, 11)
    assert measure.average_power_mw(time, np.full(11, -1e-3), 0.7, 1e-9, 9e-9) == pytest.approx(0.7)
    assert measure.average_power_mw(time, np.full(11, 1e-3), 0.7, 1e-9, 9e-9) == pytest.approx(-0.7)


def test_average_power_window_between_samples():
    time = np.array([0.0, 3e-9, 10e-9])
    current = -1e-3 * time / 10e-9
    assert measure.average_power_mw(time, current, 0.7, 2.5e-9, 7.5e-9) == pytest.approx(0.35)


def test_average_power_step():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    current = np.array([0.0, 0.0, -2.0, -2.0, -2.0]) * 1e-3
    assert measure.average_power_mw(time, current, 0.7, 2e-9, 4e-9) == pytest.approx(1.4)
    assert measure.average_power_mw(time, current, 0.7, 0.0, 4e-9) == pytest.approx(0.7 * 1.25)
    assert measure.average_power_mw(time, current, 0.7, 0.0, 1e-9) == pytest.approx(0.0)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (1e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9)])
def test_average_power_bad_window(start, stop):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        measure.average_power_mw(time, np.full(11, -1e-3), 0.7, start, stop)


def test_average_power_unequal_lengths():
    with pytest.raises(ValueError):
        measure.average_power_mw(np.linspace(0, 1, 5), np.zeros(4), 0.7, 0.2, 0.8)


# worst value

def test_worst_abs_keeps_sign():
    assert measure.worst_abs([-3.0, 1.0, 2.0]) == -3.0
    assert measure.worst_abs([1.0, 2.0, -3.0]) == -3.0
    assert measure.worst_abs([3.0, -1.0, -2.0]) == 3.0
    assert measure.worst_abs([-1.0, -2.0, 3.0]) == 3.0


def test_worst_abs_empty():
    with pytest.raises(ValueError):
        measure.worst_abs([])


def first_order_step(gain, before=6, after=40, old=460e-12, step=6e-12):
    """Line delays of a first-order loop D[n + 1] = D[n] + K (T - D[n]) whose period steps at sample before."""
    delays = [old] * (before + 1)
    for _ in range(after - 1):
        delays.append(delays[-1] + gain * (old + step - delays[-1]))
    return np.array(delays)


def test_step_bandwidth_of_first_order_loops():
    from model import plant
    for gain in (0.15, 0.3, 0.45):
        assert measure.step_bandwidth(first_order_step(gain), 6) == pytest.approx(plant.bandwidth_ratio(gain), rel=2e-3)
    # halving the gain roughly halves the bandwidth, which the figure must show
    assert measure.step_bandwidth(first_order_step(0.15), 6) < 0.6 * measure.step_bandwidth(first_order_step(0.3), 6)


def test_step_bandwidth_either_sign_and_any_start():
    up = measure.step_bandwidth(first_order_step(0.3, step=6e-12), 6)
    down = measure.step_bandwidth(first_order_step(0.3, step=-6e-12), 6)
    assert down == pytest.approx(up, rel=1e-9)
    # a start one sample earlier reads the same
    assert measure.step_bandwidth(first_order_step(0.3), 5) == pytest.approx(up, rel=1e-9)


def test_step_bandwidth_rejects_bad_responses():
    good = first_order_step(0.3)
    with pytest.raises(ValueError):
        measure.step_bandwidth(np.where(np.arange(good.size) == 20, np.nan, good), 6)
    with pytest.raises(ValueError):
        measure.step_bandwidth(np.full(40, 460e-12), 6)
    # cut off before it settles
    with pytest.raises(ValueError):
        measure.step_bandwidth(first_order_step(0.05, after=20), 6)
    # moving before the step
    with pytest.raises(ValueError):
        measure.step_bandwidth(good[::-1], good.size - 8)
    with pytest.raises(ValueError):
        measure.step_bandwidth(good[:8], 6)
