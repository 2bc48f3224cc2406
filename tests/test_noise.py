import functools
import math

import numpy as np
import pytest

from model import noise

# absolute tolerance off, since the figures here are far below pytest's default of 1e-12
approx = functools.partial(pytest.approx, rel=1e-6, abs=0)

FREF = 2.5e9


def test_white_density_integrates_to_its_rms():
    grid = noise.grid(10e3, FREF / 2)
    density = np.full(grid.size, 1e-30)
    assert noise.rms(grid, density) == approx(math.sqrt(1e-30 * (FREF / 2 - 10e3)), rel=1e-9)


def test_edge_variance_returns_over_half_the_reference():
    # a flat sensitivity over three instants 1 ps apart, padded to zero 1 ps either side: 3 ps of weight
    times = [0.0, 1e-12, 2e-12]
    gamma, white = 2e4, 4e-24
    density = noise.transition_psd(times, [gamma] * 3, [white] * 3, np.zeros((3, 1)), FREF)
    variance = 0.5 * 3e-12 * gamma ** 2 * white
    assert density[0] == approx(2 * variance / FREF, rel=1e-12)
    assert noise.rms(np.array([0.0, FREF / 2]), np.full(2, density[0])) == approx(math.sqrt(variance), rel=1e-12)


def test_flicker_adds_coherently_over_the_edge():
    times = [0.0, 1e-12, 2e-12]
    flicker = np.array([[1e-20, 1e-22]] * 3)
    density = noise.transition_psd(times, [1e4, 1e4, 1e4], [0.0] * 3, flicker, FREF)
    assert density == approx((3e-12 * 1e4 * np.sqrt([1e-20, 1e-22])) ** 2, rel=1e-12)
    # opposite signs over one edge cancel
    assert noise.transition_psd(times, [1e4, 0.0, -1e4], [0.0] * 3, flicker, FREF) == approx([0, 0], abs=1e-60)


def test_transition_refuses_bad_input():
    with pytest.raises(ValueError):
        noise.transition_psd([0.0, 1e-12], [1.0, 1.0], [1.0, -1.0], np.zeros((2, 1)), FREF)
    with pytest.raises(ValueError):
        noise.transition_psd([1e-12, 0.0], [1.0, 1.0], [1.0, 1.0], np.zeros((2, 1)), FREF)
    with pytest.raises(ValueError):
        noise.transition_psd([0.0, 1e-12], [1.0, 1.0, 1.0], [1.0, 1.0], np.zeros((2, 1)), FREF)


def test_loop_response_at_a_quarter_of_the_reference():
    # z = j at fref / 4
    response = noise.loop_response(0.2, [FREF / 4], FREF)[0]
    assert abs(response) == approx(0.2 / math.sqrt(0.8 ** 2 + 1), rel=1e-12)
    assert abs(1 - response) == approx(math.sqrt(2) / math.sqrt(0.8 ** 2 + 1), rel=1e-12)
    low = noise.loop_response(0.2, [1e3], FREF)[0]
    assert abs(low) == approx(1, abs=1e-6)
    assert abs(1 - low) == approx(2 * math.pi * 1e3 / FREF / 0.2, rel=1e-3)


def test_master_and_pump_reach_tap4_as_five_sixteenths_through_h():
    grid = np.array([1e5, FREF / 4])
    response = noise.loop_response(0.2, grid, FREF)
    shaped = noise.through_loop(np.ones(2), response, np.ones(2))
    assert shaped == approx((5 / 16) ** 2 * np.abs(response) ** 2, rel=1e-12)
    assert shaped[0] == approx(0.09765625, rel=1e-5)
    half = noise.through_loop(np.ones(2), response, np.full(2, 0.5))
    assert half == approx(shaped / 4, rel=1e-12)


def test_biases_reach_tap4_through_one_minus_h_and_the_filter_adds_its_own():
    grid = np.array([1e5, FREF / 4])
    response = noise.loop_response(0.2, grid, FREF)
    master = np.array([1e-30, 1e-30])
    shaped = noise.bias_psd(master, master, response, np.ones(2))
    assert shaped == approx(np.abs(1 - response) ** 2 * master, rel=1e-12)
    assert shaped[0] < 1e-3 * master[0] < shaped[1]
    # the lane's own part beyond the filtered master part is not shaped by the loop
    own = noise.bias_psd(master, master + 2e-30, response, np.ones(2))
    assert own == approx(shaped + 2e-30, rel=1e-12)


def test_pump_error_from_its_charge():
    white, current, on_time = 1e-22, 60e-6, 40e-12
    density = noise.pump_psd(white, 0.0, current, on_time, FREF)
    assert density == approx(white * on_time / (current ** 2 * FREF), rel=1e-12)
    # a leg that conducts the whole cycle gives the slow and the white forms alike
    full = 1 / FREF
    assert noise.pump_psd(white, 0.0, current, full, FREF) == approx(noise.pump_psd(0.0, white, current, full, FREF))
    with pytest.raises(ValueError):
        noise.pump_psd(white, 0.0, current, 2 / FREF, FREF)


def test_phase_noise_of_a_known_density():
    assert noise.phase_noise_dbc(1e-30, FREF) == approx(10 * math.log10((2 * math.pi * FREF) ** 2 * 1e-30 / 2))
    assert noise.phase_noise_dbc(1e-30, FREF) == approx(-99.087, abs=1e-3)


def test_grid_interpolation_is_log_log_and_stays_inside():
    frequency = np.array([1e4, 1e6])
    density = np.array([1e-20, 1e-22])
    assert noise.on_grid(frequency, density, [1e5])[0] == approx(1e-21, rel=1e-9)
    with pytest.raises(ValueError):
        noise.on_grid(frequency, density, [2e6])
