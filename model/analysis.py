"""Loop figures of the model: gain at the lock points, bandwidth, lock from reset over the range."""

import numpy as np

from model import plant

# reference cycles that a lock from reset may take before it counts as not locked
LIMIT = 4000
# reference frequencies of the range in 2% steps
RANGE = [1.25e9 * 1.02 ** step for step in range(36)] + [2.5e9]


def lock_interval(params, band):
    """Control voltages of the lock points that the search and a hop leave in a band.

    The search keeps the first band whose line is late at vpreset, so a lock point lies from vpreset to where the
    line is as fast as the next faster band at vpreset (band 0: one step of the ladder at vpreset).
    """
    slow = params.line_delay(band, params.vpreset)
    if band > 0:
        fast = params.line_delay(band - 1, params.vpreset)
    else:
        fast = slow ** 2 / params.line_delay(1, params.vpreset)
    levels = np.linspace(params.vpreset, params.vctrl[-1], 400)
    delays = np.array([params.line_delay(band, level) for level in levels])
    reached = np.flatnonzero(delays <= fast)
    return params.vpreset, float(levels[reached[0]]) if reached.size else float(levels[-1]), slow, fast


def band_gains(params):
    """Loop gain at both ends of each band's lock interval, and its extremes inside it."""
    rows = []
    for band in range(plant.BANDS):
        low, high, slow, fast = lock_interval(params, band)
        gains = [params.loop_gain(band, level) for level in np.linspace(low, high, 25)]
        rows.append(dict(band=band, vctrl_low=low, vctrl_high=high, delay_slow=slow, delay_fast=fast,
                         gain_preset=gains[0], gain_fast=gains[-1], gain_min=min(gains), gain_max=max(gains)))
    return rows


def interval_points(params, shortest=400e-12, longest=800e-12):
    """(band, vctrl, period) at the lock points of every band whose period lies in the range."""
    points = []
    for band in range(plant.BANDS):
        low, high, _, _ = lock_interval(params, band)
        for level in np.linspace(low, high, 25):
            period = params.line_delay(band, level)
            if shortest <= period <= longest:
                points.append((band, level, period))
    return points


def interval_bandwidths(params, shortest=400e-12, longest=800e-12):
    """Bandwidth over the reference at the lock points of every band whose period lies in the range."""
    return [params.bandwidth_ratio(params.loop_gain(band, level), period)
            for band, level, period in interval_points(params, shortest, longest)]


def lock_from_reset(params, fref, controller, limit=LIMIT, ready=False):
    """Reference cycles from reset until the logic reports lock with the line within 5% of one period.

    Returns (cycles or None, band, vctrl), band and vctrl at lock. With ready the run goes on until the logic reports
    lanes_ready, and the reference cycles from reset to that (or None) come fourth. controller is a fresh
    model.control.DllControl; one of its clock cycles is four reference cycles.
    """
    from model import control

    loop = plant.Plant(params, fref)
    flags = (0, 0, 0)
    lock = ready_cycles = None
    for clock in range(limit // 4):
        controller.step(control.Inputs(rst_n=1, early=flags[0], in_window=flags[1], late=flags[2]))
        out = controller.outputs()
        if out["cal_fail"]:
            break
        if lock is None and out["locked"] and abs(loop.error) < 0.05 * loop.period:
            lock = 4 * clock, out["band"], loop.vctrl
        if ready_cycles is None and out["lanes_ready"]:
            ready_cycles = 4 * clock
        if lock is not None and (ready_cycles is not None or not ready):
            break
        for _ in range(4):
            loop.cycle(out["band"], out["pump_code"], out["preset_en"], out["line_en"])
        flags = loop.flags()
    if lock is None:
        lock = None, out["band"] if out["cal_fail"] else loop.band, loop.vctrl
    return (*lock, ready_cycles) if ready else lock


def sweep(params, controller_factory, frequencies=RANGE, limit=LIMIT):
    """Lock from reset at every frequency, and lanes_ready after it; one row a frequency."""
    rows = []
    for fref in frequencies:
        cycles, band, vctrl, ready_cycles = lock_from_reset(params, fref, controller_factory(), limit, ready=True)
        gain = params.loop_gain(band, vctrl) if cycles is not None else None
        rows.append(dict(fref=fref, cycles=cycles, band=band, vctrl=vctrl, gain=gain, ready_cycles=ready_cycles))
    return rows


def worst_cycles(rows, key="cycles", limit=LIMIT):
    """Largest of a sweep's cycle counts under key; a point that never got there reads as the sweep's limit."""
    if not rows:
        raise ValueError("no sweep rows")
    counts = [row[key] for row in rows]
    return limit if None in counts else max(counts)


def lock_point_bandwidths(params, rows):
    """Bandwidth over the reference at every lock point: the bands' lock intervals and the sweep's own locks."""
    return interval_bandwidths(params) + [params.bandwidth_ratio(row["gain"], 1 / row["fref"])
                                          for row in rows if row["cycles"] is not None]


def highest_bandwidth(params, rows):
    """Largest loop bandwidth in Hz over the lock points of lock_point_bandwidths."""
    found = [params.bandwidth_ratio(params.loop_gain(band, level), period) / period
             for band, level, period in interval_points(params)]
    found += [params.bandwidth_ratio(row["gain"], 1 / row["fref"]) * row["fref"] for row in rows if row["cycles"] is not None]
    if not found:
        raise ValueError("no lock point in the range")
    return max(found)
