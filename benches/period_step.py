#!/usr/bin/env python3
"""The master loop on transistors in lock near the top of its loop gain, its reference period stepped a few
picoseconds longer and back, against the phase-domain model at the same lock point."""

import argparse
import os
import pathlib
import resource
import sys
import time

import numpy as np

import blocks
import loop
import measure
import spice

sys.path.insert(0, str(spice.ROOT))
from model import control, plant  # noqa: E402

# band 2 near 0.30 V, where the fast corner's tuning curve is steepest over a band's lock points
BAND = 2
LEVEL = 0.30
PERIOD_STEP = 6e-12
# the pump's staircase in the staircase's alternating order, out to where the steps take the error and a little more
CHARGE_ERRORS = [0.0, *(size * sign for size in (2e-12, 5e-12, 10e-12, 20e-12) for sign in (1, -1))]
# cycles in lock before the first step, and each step's response; at K = 0.3 a step settles to 1e-4 in 26 cycles
SETTLE_CYCLES = 12
RESPONSE_CYCLES = 26
# the settled level that closes each response, and the old level ahead of it
SETTLED_CYCLES = 5
STEADY_CYCLES = 4


def reference_periods(period):
    """The reference's cycles: in lock, then PERIOD_STEP longer, then back."""
    return [period] * SETTLE_CYCLES + [period + PERIOD_STEP] * RESPONSE_CYCLES + [period] * (RESPONSE_CYCLES + 1)


def step_starts():
    """Index of the first cycle of each step, long and then short."""
    return SETTLE_CYCLES, SETTLE_CYCLES + RESPONSE_CYCLES


def line_delays(line_in, line_out, rises):
    """Each line edge's delay, indexed by the reference edge that launched it; a reference edge that launched none
    reads nan. An input edge must follow its reference edge within half a period."""
    line_in, line_out = np.asarray(line_in, dtype=float), np.asarray(line_out, dtype=float)
    launched = np.searchsorted(rises, line_in) - 1
    first = np.min(np.diff(rises)) / 2
    if np.any(launched < 0) or np.any(line_in - rises[launched] > first):
        raise RuntimeError("a line input edge does not follow a reference edge within half a period")
    delays = np.full(len(rises), np.nan)
    count = min(line_in.size, line_out.size)
    delays[launched[:count]] = line_out[:count] - line_in[:count]
    return delays


def response_bandwidths(delays):
    """The bandwidth over the reference of the long step's response and of the short step's."""
    found = []
    for start in step_starts():
        window = delays[start - STEADY_CYCLES:start + RESPONSE_CYCLES]
        found.append(measure.step_bandwidth(window, STEADY_CYCLES, STEADY_CYCLES, SETTLED_CYCLES))
    return found


def model_delays(params, code, periods, vctrl):
    """The model's line delay on each cycle from vctrl, its reference stepping through periods."""
    model = plant.Plant(params, 1 / periods[0], vctrl=vctrl)
    delays = []
    for period in periods:
        model.set_fref(1 / period)
        delays.append(model.line_delay(BAND))
        model.cycle(BAND, code, False, True)
    return np.array(delays)


def model_level(params, period):
    """The model's lock level for period in BAND, from its tuning curve."""
    levels = np.linspace(params.vctrl[0], params.vctrl[-1], 4001)
    delays = np.array([params.line_delay(BAND, level) for level in levels])
    falling = np.flatnonzero((delays[:-1] >= period) & (delays[1:] < period))
    if not falling.size:
        raise RuntimeError(f"band {BAND} of the model never reaches {period * 1e12:.1f} ps")
    return float(levels[falling[0]])


def bench(folder, corner):
    code = control.pump_reset_table()[BAND]
    print(f"run: block measurements (band {BAND} tuning curve, pump staircase at {LEVEL} V, loads on vctrl, vbn and vbp)")
    levels, delays, vpreset = blocks.tuning_curve(folder, corner, BAND, "tuning")
    period = float(np.interp(LEVEL, levels, delays))
    charge_errors, charges = blocks.pump_charge(folder, corner, period, code, [LEVEL], "charge", BAND, CHARGE_ERRORS)
    loads = blocks.control_loads(folder, corner, vpreset, code)
    # the model's pump table wants two levels, and this run has one
    params = loop.one_band_parameters(corner, BAND, code, levels, delays, vpreset, loads["capacitance"],
                                      blocks.bias_time(loads), charge_errors, [LEVEL - 0.01, LEVEL + 0.01], charges * 2)
    params.save(folder / "period_step_parameters.json")

    periods = reference_periods(period)
    source, rises = blocks.period_clock("ref", "ref_in", periods, loop.REF_DELAY, "{vdd}")
    stop = rises[-1] + 0.5 * period
    top = loop.loop_top("reduced")
    print("run: divider from reset, clk_buffer and div4_tspc alone, read for the run's running start")
    divider = loop.divider_state(folder, corner, period)
    first_step = loop.COLD_STEP if corner.temp < 0 else loop.MAX_STEP
    print(f"run: in lock at {period * 1e12:.1f} ps, the period {PERIOD_STEP * 1e12:g} ps longer for {RESPONSE_CYCLES} "
          f"cycles and back, {top.about}, codes from dc sources")
    run, largest = spice.simulate_at_steps(
        lambda attempt: folder / f"step_{attempt}", corner,
        lambda step: loop.inlock_deck(corner, period, LEVEL, BAND, code, loop.tap_codes(), stop, step, top, divider,
                                      reference=source),
        loop.fallback_steps(first_step), top.parents, "period-step run")
    data = measure.read_wrdata(run.folder / "inlock.txt", top.saved)
    line_in = measure.crossings(data["time"], data["v(xtop.xmaster.line_in)"], corner.vdd / 2, "rise")
    line_out = measure.crossings(data["time"], data["v(xtop.xmaster.line_out)"], corner.vdd / 2, "rise")
    measured = line_delays(line_in, line_out, rises)
    start = step_starts()[0]
    lock_level = float(np.mean(np.interp(line_in[start - STEADY_CYCLES:start], data["time"], data["v(vctrl)"])))

    # the model from the run's own start, and its bandwidth figure at its own lock point for the period
    predicted = model_delays(params, code, periods, LEVEL)
    level = model_level(params, period)
    gain = params.loop_gain(BAND, level)
    figure = params.bandwidth_ratio(gain, period)

    for index, (delay, model) in enumerate(zip(measured, predicted)):
        print(f"cycle {index}: period {periods[index] * 1e12:.2f} ps, line delay {delay * 1e12:.2f} ps, "
              f"model {model * 1e12:.2f} ps")
    transistors = response_bandwidths(measured)
    simulated = response_bandwidths(predicted)
    print(f"band = {BAND}")
    print(f"pump_code = {code}")
    print(f"period_ps = {period * 1e12:.2f}")
    print(f"lock_vctrl_v = {lock_level:.4f}")
    print(f"model_lock_vctrl_v = {level:.4f}")
    print(f"model_gain = {gain:.4f}")
    print(f"bandwidth_long_ratio = {transistors[0]:.5f}")
    print(f"bandwidth_short_ratio = {transistors[1]:.5f}")
    print(f"bandwidth_ratio_max = {max(transistors):.5f}")
    print(f"model_response_long_ratio = {simulated[0]:.5f}")
    print(f"model_response_short_ratio = {simulated[1]:.5f}")
    print(f"model_bandwidth_ratio = {figure:.5f}")
    # Each step drives the error to its own side of the lock point, where the pump's charge bends differently, so the
    # two steps' bandwidths bracket the small-signal one that the model's figure gives.
    middle = float(np.mean(transistors))
    print(f"bandwidth_mean_ratio = {middle:.5f}")
    print(f"model_response_error_pct = {100 * abs(np.mean(simulated) - middle) / middle:.2f}")
    print(f"model_error_pct = {100 * abs(figure - middle) / middle:.2f}")
    print(f"step_max_step_ps = {largest * 1e12:g}")
    print(f"step_devices = {run.devices}")
    print(f"step_cpu_s = {run.cpu_seconds:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "fast"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    corner = spice.corner(args.corner)
    folder = pathlib.Path(args.folder or spice.ROOT / "build" / "period_step" / corner.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    started = time.time()
    bench(folder, corner)
    print(f"bench_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start_cpu:.1f}")
    print(f"bench_wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
