"""Phase noise and jitter at tap 4 of a lane from impulse sensitivities and device noise, shaped by where each
source enters the loop. Densities are one-sided: A^2/Hz for currents, s^2/Hz for timing."""

import numpy as np

CELLS = 16
# dqs_out leaves through cells 0 to 4, so a move of every cell's delay moves it by five cells' worth
PATH_CELLS = 5


def loop_response(gain, frequency, fref):
    """H(z) = K / (z - 1 + K) on the unit circle at each frequency."""
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / fref)
    return gain / (z - 1 + gain)


def padded(times, values):
    """The samples with a zero one spacing before the first and after the last, where the node has settled."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise ValueError("need two or more sample times in rising order")
    first, last = 2 * times[0] - times[1], 2 * times[-1] - times[-2]
    zero = np.zeros((1, *values.shape[1:]))
    return np.concatenate([[first], times, [last]]), np.concatenate([zero, values, zero])


def transition_psd(times, sensitivities, white, flicker, fref):
    """Timing density of one node transition, once a reference cycle.

    sensitivities (s/C) and white (A^2/Hz) hold one value an instant, flicker one row an instant on a frequency grid.
    White current noise decorrelates within the edge, so each edge draws a variance of half the integral of
    sensitivity squared times density, spread flat up to fref / 2. Flicker holds still over the edge, so its
    density follows the integral of sensitivity times root density, squared.
    """
    sensitivities = np.asarray(sensitivities, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if not (sensitivities.shape == white.shape == flicker.shape[:1]) or flicker.ndim != 2:
        raise ValueError("one sensitivity, white density and flicker row an instant")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("noise densities must not be negative")
    span, weighted = padded(times, sensitivities ** 2 * white)
    variance = 0.5 * np.trapezoid(weighted, span)
    span, amplitude = padded(times, sensitivities[:, None] * np.sqrt(flicker))
    return 2 * variance / fref + np.trapezoid(amplitude, span, axis=0) ** 2


def pump_psd(white, flicker, current, on_time, fref):
    """Error at the detector from the pump's noise current, whose legs conduct for on_time a cycle: its charge over
    the pump's gain (A, charge per second of phase error)."""
    if not current > 0 or not 0 < on_time <= 1 / fref:
        raise ValueError("the pump needs a positive gain and an on-time within the cycle")
    return np.asarray(white) * on_time / (current ** 2 * fref) + np.asarray(flicker) * (on_time / current) ** 2


def through_loop(psd, response, lane_filter):
    """A move of the master line's delay, or an error at its detector, at tap 4: the loop's correction moves each
    cell by 1/16 of it, and reaches a lane through the lane's bias filter."""
    return (PATH_CELLS / CELLS) ** 2 * np.abs(response * lane_filter) ** 2 * np.asarray(psd)


def bias_psd(master_side, lane_side, response, lane_filter):
    """Tap 4 from the noise of vbn and vbp, as lane-path timing densities: master_side as if the lane saw the master's
    nodes, lane_side as it sees them behind its filter. The loop takes the master's part out below its bandwidth, and
    what the filter adds of its own (lane_side beyond the filtered master part) no loop sees."""
    filtered = np.abs(lane_filter) ** 2 * np.asarray(master_side)
    own = np.clip(np.asarray(lane_side) - filtered, 0, None)
    return np.abs(1 - response) ** 2 * filtered + own


def on_grid(frequency, density, grid):
    """A density at the grid's frequencies, linear in log-log between samples; the grid must lie inside them."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if grid.min() < frequency[0] * (1 - 1e-9) or grid.max() > frequency[-1] * (1 + 1e-9):
        raise ValueError("the grid reaches outside the sampled frequencies")
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, floor))))


def grid(low, high, points=400):
    return np.geomspace(low, high, points)


def rms(frequency, density):
    """Root of the density integrated over the frequencies given."""
    return float(np.sqrt(np.trapezoid(np.asarray(density, dtype=float), np.asarray(frequency, dtype=float))))


def phase_noise_dbc(density, carrier):
    """Single-sideband phase noise in dBc/Hz of a carrier from a timing density."""
    return 10 * np.log10((2 * np.pi * carrier) ** 2 * np.asarray(density, dtype=float) / 2)
