#!/usr/bin/env python3
"""The phase-domain model from the blocks measured at one corner: tuning curves, pump staircases and the loads on
vctrl, vbn and vbp, then the model's loop figures over the range."""

import argparse
import concurrent.futures
import dataclasses
import os
import pathlib
import resource
import sys
import time

import numpy as np

import blocks
import charge
import jitter
import spice

sys.path.insert(0, str(spice.ROOT))
from model import analysis, cases, control, plant  # noqa: E402

# pump staircase across the control window, at a reference code and at half of it
CHARGE_LEVELS = [0.15, 0.33, 0.5]
CHARGE_CODE = 8
# The rows at 0.15 and 0.5 V leave out these errors (either sign), read from their neighbours: no lock figure of the
# model moves with them (CI run of fb602f4, below 0.03%).
SIDE_LEFT_OUT = (2e-12, 60e-12)
# The half code's run keeps the rising coarse order of the staircase it replaces, whose early cycles move the pump's
# dummy node; its slope is read on the coarse segment that holds the crossing.
HALF_ERRORS = [-84e-12, -60e-12, -40e-12, -20e-12, 0.0, 20e-12]
# One ngspice run a worker. The fault stage runs two corners at once and then the third, with cores to spare, and
# the spec stage's eight cores are busy whatever this bench starts, so it takes eight.
WORKERS = 8
# The window staircases' errors, 6 to 28 ps either side of zero in rising order, one staircase a side: every corner's
# edges lie 9.2 to 19.0 ps out in the model records of tests/cases. Until commit c7d828d the middle level's staircase
# carried these steps, placed from level 0's flags, which kept the two staircases in a chain; as one staircase of both
# sides, at 77 s of CPU at tt, it was the block runs' longest.
WINDOW_SIDES = {"window_early": [index * charge.WINDOW_STEP for index in range(-14, -2)],
                "window_late": [index * charge.WINDOW_STEP for index in range(3, 15)]}


def window_staircase(folder, corner, period, tag):
    """One side of the middle level's in_window edges, from a staircase of its own on a fixed grid of 2 ps steps, so
    that it runs beside the charge staircases and waits on none of them; window_edges reads the two sides' runs.

    It keeps the 2 ps step, since the window's edges are a timing read. At 5 ps the errors at the detector's pins
    strayed up to 0.6 ps from the requested ones at tt, where the late edge read 0.7 ps early, and at slow the edges
    were not resolved to 2 ps. An edge outside the grid, or inside 6 ps of zero, leaves an edge unresolved and stops
    the bench.
    """
    _, run = blocks.staircase(folder, corner, period, CHARGE_CODE, CHARGE_LEVELS[1], WINDOW_SIDES[tag], tag, fine=True)
    return run, WINDOW_SIDES[tag]


def bench_model(folder, corner):
    # taken before any run, so that the parameters name the design they were measured on
    digest = cases.design_digest()
    table = control.pump_reset_table()
    period = 1 / 2.5e9
    default = charge.default_errors(period)
    side = [error for error in default if not any(abs(abs(error) - left) < 1e-15 for left in SIDE_LEFT_OUT)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        bounds, vpreset = blocks.slowest_bounds(folder, corner, pool)

        # longest first, so that no worker waits long at the end
        jobs = {tag: pool.submit(window_staircase, folder, corner, period, tag) for tag in WINDOW_SIDES}
        jobs.update({
                # Levels 0 and 1 keep the 2 ps step: at 5 ps both stopped on one time point at tt and ran again at
                # 2 ps, which cost more than 2 ps alone (a model-bench run at tt on commit b217892 with this change).
                "charge_1": pool.submit(blocks.staircase, folder, corner, period, CHARGE_CODE, CHARGE_LEVELS[1], default,
                                        "charge_1", fine=True),
                "charge_0": pool.submit(blocks.staircase, folder, corner, period, CHARGE_CODE, CHARGE_LEVELS[0], side,
                                        "charge_0", fine=True),
                "charge_2": pool.submit(blocks.staircase, folder, corner, period, CHARGE_CODE, CHARGE_LEVELS[2], side, "charge_2")})
        for band in reversed(range(plant.BANDS)):
            jobs[band] = pool.submit(blocks.tuning_curve, folder, corner, band, f"line_band{band}", blocks.MODEL_POINTS,
                                     bounds[band], vpreset, blocks.MODEL_SETTLE, blocks.MODEL_EDGES, blocks.MODEL_MARGIN)
            if band == plant.BANDS - 2:
                jobs["half"] = pool.submit(blocks.staircase, folder, corner, period, CHARGE_CODE // 2, CHARGE_LEVELS[1],
                                           HALF_ERRORS, "charge_half")
        jobs["loads"] = pool.submit(blocks.control_loads, folder, corner, vpreset, CHARGE_CODE)
        window = charge.window_edges([jobs[tag].result() for tag in WINDOW_SIDES], period, corner.vdd)
        low, _ = jobs["charge_0"].result()
        middle_values, _ = jobs["charge_1"].result()
        curves = [jobs[band].result() for band in range(plant.BANDS)]
        high, _ = jobs["charge_2"].result()
        half, _ = jobs["half"].result()
        loads = jobs["loads"].result()
    capacitance = loads["capacitance"]

    levels = curves[0][0]
    if any(not np.array_equal(curve[0], levels) for curve in curves):
        raise RuntimeError("the bands' tuning curves were stepped through different levels")
    delays = np.array([curve[1] for curve in curves])

    # each row is read at the default errors from its own errors at the pins
    charge_errors = sorted(default)
    charges = []
    for values, requested, run in [(low, side, "charge_0"), (middle_values, default, "charge_1"), (high, side, "charge_2")]:
        charges.append(blocks.staircase_row(folder / run, period, requested, values, charge_errors, corner.vdd))
    coarse = [error for error in charge_errors if abs(error) >= 20e-12 or error == 0]
    params = plant.Parameters(corner=corner.name, run=os.environ.get("MODEL_RUN", "model bench"), vctrl=list(levels),
                              delay=delays.tolist(), vpreset=vpreset, cap=capacitance, charge_error=charge_errors,
                              charge_vctrl=CHARGE_LEVELS, charge=charges, window=window, pump_table=table,
                              vctrl_max=corner.vdd, bias_time=blocks.bias_time(loads), design_digest=digest)
    params.save(folder / f"model_{corner.name}.json")

    # both codes' gains from the same errors, so that their slopes at the crossing come from the same segments
    full = [charges[1][charge_errors.index(error)] for error in coarse]
    gain_full = dataclasses.replace(params, charge_error=coarse, charge_vctrl=CHARGE_LEVELS[1:2],
                                    charge=[full]).charge_gain(CHARGE_LEVELS[1], CHARGE_CODE)
    gain_half = dataclasses.replace(params, charge_error=HALF_ERRORS, charge_vctrl=CHARGE_LEVELS[1:2],
                                    charge=[half.tolist()]).charge_gain(CHARGE_LEVELS[1], CHARGE_CODE // 2)
    print(f"vpreset_v = {vpreset:.4f}")
    print(f"vctrl_capacitance_ff = {capacitance * 1e15:.2f}")
    for level in CHARGE_LEVELS:
        print(f"pump_gain_ua_{level:g}v = {params.charge_gain(level, 1) * 1e6:.4f}")
    print(f"pump_code_scaling = {gain_full / gain_half / 2:.4f}")
    print(f"window_early_ps = {window[0] * 1e12:.2f}")
    print(f"window_late_ps = {window[1] * 1e12:.2f}")
    for row in analysis.band_gains(params):
        band = row["band"]
        print(f"band{band}_pump_code = {table[band]}")
        print(f"band{band}_gain_preset = {row['gain_preset']:.4f}")
        print(f"band{band}_gain_fast = {row['gain_fast']:.4f}")
        print(f"band{band}_gain_min = {row['gain_min']:.4f}")
        print(f"band{band}_gain_max = {row['gain_max']:.4f}")

    rows = analysis.sweep(params, control.DllControl)
    ratios = analysis.lock_point_bandwidths(params, rows)
    for row in rows:
        state = f"locked in {row['cycles']} cycles, band {row['band']}, vctrl {row['vctrl']:.3f} V, K {row['gain']:.3f}" \
            if row["cycles"] is not None else f"not locked, band {row['band']}"
        print(f"model at {row['fref'] / 1e9:.4f} GHz: {state}")
    locked = [row["cycles"] for row in rows if row["cycles"] is not None]
    print(f"unlocked_points = {len(rows) - len(locked)}")
    print(f"bw_ratio_min = {min(ratios):.5f}")
    print(f"bw_ratio_max = {max(ratios):.5f}")
    highest = analysis.highest_bandwidth(params, rows)
    pole = min(loads["vbn_pole"], loads["vbp_pole"])
    print(f"bias_pole_vbn_ghz = {loads['vbn_pole'] / 1e9:.4f}")
    print(f"bias_pole_vbp_ghz = {loads['vbp_pole'] / 1e9:.4f}")
    print(f"bias_time_ps = {params.bias_time * 1e12:.1f}")
    print(f"bandwidth_max_mhz = {highest / 1e6:.2f}")
    print(f"bias_pole_ratio = {pole / highest:.3f}")
    # a point that never locked reads as the length of the sweep
    print(f"lock_cycles = {analysis.worst_cycles(rows)}")
    print(f"lanes_ready_cycles = {analysis.worst_cycles(rows, 'ready_cycles')}")

    # random jitter at the model's own lock point at 2.5 GHz
    top = [row for row in rows if row["fref"] == 2.5e9]
    if len(top) != 1 or top[0]["cycles"] is None:
        raise RuntimeError("the model does not lock 2.5 GHz, so the jitter estimate has no bias point")
    print(f"jitter_band = {top[0]['band']}")
    print(f"jitter_vctrl_v = {top[0]['vctrl']:.4f}")
    jitter.estimate(folder, corner, params, top[0]["band"], top[0]["vctrl"], top[0]["gain"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    corner = spice.corner(args.corner)
    folder = pathlib.Path(args.folder or spice.ROOT / "build" / "model" / corner.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    started = time.time()
    bench_model(folder, corner)
    print(f"bench_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start_cpu:.1f}")
    print(f"bench_wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
