import numpy as np
import pytest

import period_step
from model import plant

PERIOD = 456e-12


def first_order_delays(gain, periods, start):
    """D[n + 1] = D[n] + K (T[n] - D[n]) from D = start, one value a reference cycle."""
    delays = [start]
    for period in periods[:-1]:
        delays.append(delays[-1] + gain * (period - delays[-1]))
    return np.array(delays)


def test_reference_periods_step_long_and_back():
    periods = period_step.reference_periods(PERIOD)
    long, short = period_step.step_starts()
    assert periods[long - 1] == PERIOD and periods[long] == PERIOD + period_step.PERIOD_STEP
    assert periods[short - 1] == PERIOD + period_step.PERIOD_STEP and periods[short] == PERIOD
    assert len(periods) >= short + period_step.RESPONSE_CYCLES


@pytest.mark.parametrize("gain", [0.2, 0.4])
def test_both_steps_read_the_first_order_bandwidth(gain):
    periods = period_step.reference_periods(PERIOD)
    delays = first_order_delays(gain, periods, PERIOD - 2e-12)
    found = period_step.response_bandwidths(delays)
    # the short step starts 0.3% short of settled at K = 0.2, which moves its figure 0.7%
    assert found == pytest.approx([plant.bandwidth_ratio(gain)] * 2, rel=1e-2)


def test_line_delays_by_launching_edge():
    periods = period_step.reference_periods(PERIOD)
    rises = 100e-12 + np.concatenate([[0.0], np.cumsum(periods)[:-1]])
    delays = 450e-12 + 1e-12 * np.sin(np.arange(rises.size))
    line_in = rises + 20e-12
    line_out = line_in + delays
    np.testing.assert_allclose(period_step.line_delays(line_in, line_out, rises), delays)

    # the run ends before the last output edge, which reads nan
    found = period_step.line_delays(line_in, line_out[:-1], rises)
    assert np.isnan(found[-1]) and np.all(np.isfinite(found[:-1]))

    # an input edge far from any reference edge
    with pytest.raises(RuntimeError):
        period_step.line_delays(line_in + 0.6 * PERIOD, line_out, rises)
    with pytest.raises(RuntimeError):
        period_step.line_delays(line_in - 40e-12, line_out, rises)


def test_a_missing_edge_in_a_response_fails():
    periods = period_step.reference_periods(PERIOD)
    delays = first_order_delays(0.3, periods, PERIOD)
    delays[period_step.step_starts()[1] + 3] = np.nan
    with pytest.raises(ValueError):
        period_step.response_bandwidths(delays)
