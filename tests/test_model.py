import math

import numpy as np
import pytest

from model import plant

PERIOD = 400e-12


def parameters(**changes):
    vctrl = np.linspace(0, 0.7, 15)
    # band b: 1.17^b times a line that falls linearly from 460 ps to 340 ps
    delay = [(460e-12 - 120e-12 * vctrl / 0.7) * 1.17 ** band for band in range(8)]
    errors = np.array([-80, -20, -5, -2, 2, 5, 20, 80]) * 1e-12
    charge = [errors * 1e-6 * scale for scale in (1.0, 0.9)]
    values = dict(corner="tt", run="made up for the test", vctrl=vctrl.tolist(), delay=[list(row) for row in delay],
                  vpreset=0.25, cap=200e-15, charge_error=errors.tolist(), charge_vctrl=[0.15, 0.5],
                  charge=[list(row) for row in charge], window=[-15e-12, 11e-12], pump_table=[4] * 8)
    values.update(changes)
    return plant.Parameters(**values)


def test_bandwidth_of_known_gains():
    assert plant.bandwidth_ratio(0.52) == pytest.approx(0.1225, abs=5e-4)
    assert plant.bandwidth_ratio(0.40) == pytest.approx(1 / 12, abs=5e-4)
    assert plant.bandwidth_ratio(0.061) == pytest.approx(0.01, abs=2e-4)


def test_bandwidth_rejects_unstable_gain():
    with pytest.raises(ValueError):
        plant.bandwidth_ratio(-0.1)
    with pytest.raises(ValueError):
        plant.bandwidth_ratio(2.5)


def test_loop_gain_from_charge_and_slope():
    params = parameters()
    # 1 uA a unit at 0.15 V, 0.9 uA at 0.5 V; slope 120 ps / 0.7 V in band 0; code 4; 200 fF
    expected = 4 * 1e-6 * (120e-12 / 0.7) / 200e-15
    assert params.loop_gain(0, 0.15) == pytest.approx(expected, rel=1e-6)
    assert params.loop_gain(0, 0.5) == pytest.approx(0.9 * expected, rel=1e-6)
    assert params.loop_gain(2, 0.15) == pytest.approx(1.17 ** 2 * expected, rel=1e-6)


def test_lock_slope_at_the_crossing_of_a_compressive_row():
    errors = np.array([-40, -10, -2, 0, 2, 10, 40]) * 1e-12
    # steep near zero and flatter beyond, crossing zero at -1 ps, as a pump's charge does
    charges = np.array([-0.30, -0.10, -0.010, 0.010, 0.026, 0.080, 0.25]) * 1e-15
    assert plant.lock_slope(errors, charges) == pytest.approx(0.020e-15 / 2e-12)
    # the same row shifted so that it crosses on a table point: the mean of the segments either side
    shifted = charges - 0.010e-15
    assert plant.lock_slope(errors, shifted) == pytest.approx((0.020e-15 / 2e-12 + 0.016e-15 / 2e-12) / 2)


def test_lock_slope_reads_the_crossing_nearest_zero_error():
    errors = np.array([-60, -40, -5, 5, 40]) * 1e-12
    charges = np.array([-1.0, 1.0, -1.0, 3.0, 4.0]) * 1e-17
    assert plant.lock_slope(errors, charges) == pytest.approx(4e-17 / 10e-12)


def test_lock_slope_rejects_a_row_without_a_rising_crossing():
    errors = np.array([-20, 0, 20]) * 1e-12
    with pytest.raises(ValueError):
        plant.lock_slope(errors, np.array([0.1, 0.2, 0.3]) * 1e-15)
    with pytest.raises(ValueError):
        plant.lock_slope(errors, np.array([0.3, 0.0, -0.3]) * 1e-15)
    with pytest.raises(ValueError):
        plant.lock_slope(errors, np.array([-0.1, np.nan, 0.3]) * 1e-15)


def test_loop_gain_takes_the_slope_at_the_crossing_not_a_fit():
    errors = np.array([-40, -10, -2, 0, 2, 10, 40]) * 1e-12
    charges = np.array([-0.30, -0.10, -0.010, 0.010, 0.026, 0.080, 0.25]) * 1e-15
    params = parameters(charge_error=errors.tolist(), charge=[charges.tolist()] * 2)
    slope = 0.020e-15 / 2e-12
    assert params.charge_gain(0.3, 4) == pytest.approx(4 * slope)
    assert params.loop_gain(0, 0.3) == pytest.approx(4 * slope * (120e-12 / 0.7) / 200e-15, rel=1e-6)


def test_pump_charge_sign_and_extrapolation():
    params = parameters()
    assert params.pump_charge(20e-12, 0.15, 1) == pytest.approx(20e-18)
    assert params.pump_charge(-160e-12, 0.15, 2) == pytest.approx(-320e-18)


def test_plant_settles_geometrically():
    params = parameters()
    gain = params.loop_gain(1, 0.3)
    start = 0.3
    target = params.line_delay(1, start) - 8e-12
    loop = plant.Plant(params, 1 / target, vctrl=start)
    errors = []
    for _ in range(12):
        loop.cycle(1, 4, False, True)
        errors.append(loop.error)
    ratios = np.array(errors[3:8]) / np.array(errors[2:7])
    np.testing.assert_allclose(ratios, 1 - gain, rtol=0.05)


def test_plant_flags():
    params = parameters()
    loop = plant.Plant(params, 1 / (params.line_delay(0, 0.25) - 3e-12))
    loop.cycle(0, 4, True, False)
    assert loop.flags() == (0, 0, 0)
    loop.cycle(0, 4, True, True)
    assert loop.flags() == (0, 1, 0)
    loop.set_fref(1 / (params.line_delay(0, 0.25) + 30e-12))
    loop.cycle(0, 4, True, True)
    assert loop.flags() == (1, 0, 0)
    loop.set_fref(1 / (params.line_delay(0, 0.25) - 30e-12))
    loop.cycle(0, 4, True, True)
    assert loop.flags() == (0, 0, 1)
    # a line shorter than half a period reads as late, as the samplers see it
    loop.set_fref(1 / (2.2 * params.line_delay(0, 0.25)))
    loop.cycle(0, 4, True, True)
    assert loop.flags()[0] == 0


@pytest.mark.parametrize("change", [dict(delay=[[1e-10] * 15] * 7), dict(cap=0), dict(window=[5e-12, 10e-12]),
                                    dict(pump_table=[4] * 7), dict(charge_error=[0, 1, 2]),
                                    dict(delay=[[math.nan] * 15] * 8)])
def test_parameters_garbled(change):
    with pytest.raises(ValueError):
        parameters(**change)


def test_parameters_round_trip(tmp_path):
    params = parameters()
    params.save(tmp_path / "p.json")
    again = plant.Parameters.load(tmp_path / "p.json")
    assert again.loop_gain(3, 0.4) == pytest.approx(params.loop_gain(3, 0.4))


def test_model_step_lands_on_the_edge_that_the_late_reference_launches():
    import loop

    params = parameters()
    vctrl = 0.3
    fref = 1 / params.line_delay(0, vctrl)
    steady = loop.model_errors(params, 0, 4, fref, vctrl, 12, 4, 0.0)
    stepped = loop.model_errors(params, 0, 4, fref, vctrl, 12, 4, 60e-12)
    moved = np.flatnonzero(np.abs(np.array(stepped) - np.array(steady)) > 1e-15)
    # the late edge meets line edge 3 at the detector, so edge 4 is the first to carry the correction
    assert moved[0] == 4
    assert stepped[4] - steady[4] == pytest.approx(
        -params.pump_charge(-60e-12, vctrl, 4) / params.cap * -params.line_slope(0, vctrl), rel=0.05)


def test_step_fit_leaves_out_the_start_up():
    import loop

    # a start-up that decays slowly from a larger error, then a step that decays with K = 0.25
    start_up = [40e-12 * 0.97 ** n for n in range(4)]
    step = [20e-12 * 0.75 ** n - 2e-12 for n in range(60)]
    assert loop.step_time_constant(start_up + step, 4) == pytest.approx(-1 / math.log(0.75), rel=0.02)


def test_pump_rows_are_read_at_the_requested_errors():
    import blocks

    seen = np.array([-86e-12, -9e-12, 1e-12, 12e-12, 83e-12])
    charges = 5e-6 * seen + 1e-16
    wanted = np.array([-90e-12, -10e-12, 0.0, 10e-12, 90e-12])
    np.testing.assert_allclose(blocks.resample(seen, charges, wanted), 5e-6 * wanted + 1e-16, rtol=1e-9)
    with pytest.raises(RuntimeError):
        blocks.resample(seen[::-1], charges, wanted)


def test_bias_lag_shares():
    params = parameters(bias_time=100e-12)
    share, remaining = params.bias_lag(400e-12, 400e-12)
    assert share == pytest.approx(0.25 * (1 - math.exp(-4)))
    assert remaining == pytest.approx(math.exp(-4))
    assert parameters().bias_lag(400e-12, 400e-12) == (0.0, 0.0)
    with pytest.raises(ValueError):
        parameters(bias_time=-1e-12)


def test_bandwidth_with_no_lag_is_the_closed_form():
    for gain in (0.061, 0.2, 0.4):
        assert plant.bandwidth_ratio(gain, 1e-12, 0.0) == pytest.approx(plant.bandwidth_ratio(gain), rel=2e-3)


def test_bandwidth_with_lag_from_the_response():
    gain, share, remaining = 0.3, 0.25, 0.02
    ratio = plant.bandwidth_ratio(gain, share, remaining)
    z = np.exp(2j * np.pi * ratio)
    lag = 1 - share + share * (1 - remaining) / (z - remaining)
    assert abs(gain * lag / (z - 1 + gain * lag)) == pytest.approx(2 ** -0.5, rel=1e-6)
    # the lag is a delay in the loop, which peaks the response and moves its -3 dB point up
    assert plant.bandwidth_ratio(gain) < ratio < 1.2 * plant.bandwidth_ratio(gain)


def test_plant_edge_after_a_step_sees_the_lagged_share():
    params = parameters(bias_time=100e-12)
    period = params.line_delay(0, 0.3)
    loop = plant.Plant(params, 1 / period, vctrl=0.3)
    assert loop.line_delay(0) == pytest.approx(period)
    # a control step: the next edge sees the share left by the lag, the one after nearly all of it
    loop.vctrl = 0.35
    share, remaining = params.bias_lag(params.line_delay(0, 0.35), period)
    assert loop.line_delay(0) == pytest.approx(params.line_delay(0, 0.35 - 0.05 * share))
    loop.cycle(0, 0, False, False)
    assert loop.bias == pytest.approx(0.35 - 0.05 * remaining)
    share, _ = params.bias_lag(params.line_delay(0, 0.35), period)
    assert loop.line_delay(0) == pytest.approx(params.line_delay(0, 0.35 - 0.05 * remaining * share))
