import numpy as np


def read_wrdata(path, names):
    """Read the named columns and time from an ngspice wrdata file with a header line."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    if not lines:
        raise ValueError(f"{path}: empty file")

    header, rows = lines[0], lines[1:]
    if "time" not in header:
        raise ValueError(f"{path}: no time column in header")
    for name in names:
        if name not in header:
            raise ValueError(f"{path}: no column {name}")
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than 2 rows")

    for number, row in enumerate(rows, start=1):
        if len(row) != len(header):
            raise ValueError(f"{path}: row {number} has {len(row)} fields, expected {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: non-numeric field ({error})") from error
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")

    columns = {name: data[:, header.index(name)] for name in ["time", *names]}
    if np.any(np.diff(columns["time"]) <= 0):
        raise ValueError(f"{path}: time not strictly increasing")
    return columns


def crossings(time, values, level, edge):
    """Return the linearly interpolated times where values cross level on a rise or a fall."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise ValueError("time and values must be 1-d arrays of equal length")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")

    # a sample exactly at level counts as above, so touching the level is no crossing
    above = values >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_errors(line_in, line_out, period):
    """Return out[k] - in[k] - period for each edge pair, matched by index."""
    line_in = np.asarray(line_in, dtype=float)
    line_out = np.asarray(line_out, dtype=float)
    if not period > 0:
        raise ValueError(f"period must be positive, not {period}")
    if line_in.size == 0 or line_out.size == 0:
        raise ValueError("no edges on the line input or output")
    if np.any(np.diff(line_out) <= 0):
        raise ValueError("line output edges not increasing")

    count = min(line_in.size, line_out.size)
    return line_out[:count] - line_in[:count] - period


def static_phase_error(errors, count=10):
    """Return the mean of the last count phase errors."""
    errors = np.asarray(errors, dtype=float)
    if count < 1 or errors.size < count:
        raise ValueError(f"need {count} errors, have {errors.size}")
    return float(np.mean(errors[-count:]))


def is_locked(errors, period, tolerance=0.05, steady=20):
    """Return True if each of the last steady phase errors is within tolerance of the period."""
    errors = np.asarray(errors, dtype=float)
    if steady < 1:
        raise ValueError(f"steady must be at least 1, not {steady}")
    if errors.size < steady:
        return False
    return bool(np.all(np.abs(errors[-steady:]) < tolerance * period))


def settling_cycles(errors, period, tolerance, final_count=10):
    """Return the index from which every phase error stays within tolerance of the period around its final value.

    The final value is the mean of the last final_count errors, so a loop that settles to a static offset is read as
    settled once it stops moving.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < final_count or final_count < 1:
        raise ValueError(f"need at least {final_count} phase errors, have {errors.size}")
    final = np.mean(errors[-final_count:])
    outside = np.flatnonzero(~(np.abs(errors - final) < tolerance * period))
    return int(outside[-1] + 1) if outside.size else 0


def nearest_offsets(reference, edges):
    """Return edges[k] - reference[k] for each reference edge, with edges[k] the edge nearest to it."""
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if reference.size == 0 or edges.size == 0:
        raise ValueError("no edges to pair")
    index = np.clip(np.searchsorted(edges, reference), 1, max(edges.size - 1, 1))
    before = edges[index - 1]
    after = edges[np.minimum(index, edges.size - 1)]
    nearest = np.where(np.abs(after - reference) < np.abs(before - reference), after, before)
    return nearest - reference


def pulse_widths(time, values, level, start, stop):
    """Widths of the high pulses that rise between start and stop and fall before the data ends."""
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    widths = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise ValueError(f"no pulse rises between {start:.4e} and {stop:.4e} s")
    return np.array(widths)


def band_table_figures(table):
    """Return the span, overlap, step and range figures of a band to line delay table."""
    if not table:
        raise ValueError("empty band table")
    if sorted(table) != list(range(len(table))):
        raise ValueError(f"bands must run from 0 without gaps, got {sorted(table)}")
    if len(table) < 2:
        raise ValueError("overlap and step need at least two bands")

    delays = []
    for band in range(len(table)):
        values = np.asarray(table[band], dtype=float)
        if values.size == 0:
            raise ValueError(f"band {band} has no delay")
        if not np.all(np.isfinite(values) & (values > 0)):
            raise ValueError(f"band {band} has a non-positive or non-finite delay")
        delays.append(values)

    low = np.array([values.min() for values in delays])
    high = np.array([values.max() for values in delays])
    overlap = 100 * (high[:-1] / low[1:] - 1)
    step = low[1:] / low[:-1]
    return {
        "band_span_max": float(np.max(high / low)),
        "band_overlap_min_pct": float(overlap.min()),
        "delay_min_ps": float(low.min() * 1e12),
        "delay_max_ps": float(high.max() * 1e12),
        "band_step_min": float(step.min()),
        "band_step_max": float(step.max()),
    }


def average_power_mw(time, supply_current, vdd, start, stop):
    """Return the average power in mW delivered by a supply over the window from start to stop."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(supply_current, dtype=float)
    if time.shape != current.shape or time.ndim != 1:
        raise ValueError("time and current must be 1-d arrays of equal length")
    if not stop > start:
        raise ValueError(f"stop {stop} must be after start {start}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start} to {stop} outside data {time[0]} to {time[-1]}")

    inside = (time > start) & (time < stop)
    window = np.concatenate(([start], time[inside], [stop]))
    sample = np.interp(window, time, current)
    charge = np.sum(0.5 * (sample[1:] + sample[:-1]) * np.diff(window))

    # ngspice reports the current into the source's positive node, so a delivering supply reads negative
    return float(-vdd * charge / (stop - start) * 1e3)


def worst_abs(values):
    """Return the value of largest magnitude, keeping its sign."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("no values")
    return float(values[np.argmax(np.abs(values))])


def step_bandwidth(values, start, steady=4, settled=5, flatness=0.05):
    """-3 dB bandwidth, as a share of the sampling rate, of the closed loop whose step response values holds.

    values[start - steady:start] sit at the old level and the step enters from values[start] on; the last settled
    values give the new level. The normalised response s gives the impulse response h[n] = s[n] - s[n - 1], and the
    bandwidth is where |H| first falls under 1/sqrt(2). A delay of whole samples leaves |H| as it is, so the first
    moved sample need not be known exactly, as long as the old level holds up to start.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ValueError("the step response must be a 1-d array of finite values")
    if not (steady >= 2 and settled >= 2 and start >= steady and values.size - start >= settled + 2):
        raise ValueError(f"{values.size} values cannot hold {steady} before a step at {start} and {settled} after it")
    old, new = values[start - steady:start], values[-settled:]
    step = np.mean(new) - np.mean(old)
    if not abs(step) > 0:
        raise ValueError("the response does not step")
    if np.ptp(old) > flatness * abs(step) or np.ptp(new) > flatness * abs(step):
        raise ValueError(f"the response moves {np.ptp(old) / abs(step):.3f} and {np.ptp(new) / abs(step):.3f} of its "
                         f"step before it and at its end, over {flatness}")
    response = (values[start:] - np.mean(old)) / step
    impulse = np.diff(np.concatenate([[0.0], response]))
    samples = np.arange(impulse.size)

    def above(omega):
        return abs(np.sum(impulse * np.exp(-1j * omega * samples))) ** 2 > 0.5

    grid = np.linspace(1e-6, np.pi, 4001)
    falls = np.flatnonzero(np.abs(np.exp(-1j * np.outer(grid, samples)) @ impulse) ** 2 <= 0.5)
    if not falls.size or falls[0] == 0:
        raise ValueError("the response's magnitude never falls through -3 dB")
    low, high = grid[falls[0] - 1], grid[falls[0]]
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if above(middle) else (low, middle)
    return float((low + high) / 2 / (2 * np.pi))
