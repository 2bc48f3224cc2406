"""Mux path figures and idle select changes, from the records that benches/mux.sp writes."""

import math
import os
import pathlib
import sys

import numpy as np

import measure

PATH_RECORD = "mux_paths.txt"
SELECT_RECORD = "mux_select.txt"
CODES = (0, 4, 1)
FIELDS = ["rise_in", "rise_out", "rise_wrong", "fall_in", "fall_out", "fall_wrong",
          "rise_start", "rise_end", "fall_start", "fall_end"]
COLUMNS = ["v(dqs_out)", "v(mux_out)", "v(sel0)", "v(sel1)", "v(sel2)", "v(sel3)", "v(drive0)", "v(drive15)", "stop_time"]

# an excursion beyond this share of vdd from the idle level is a runt
RUNT_SHARE = 0.1
# idle starts this long after the line's last tap edge, which covers the longest path to dqs_out
SETTLE = 300e-12
# a code held this long was set by the logic, a shorter one is an intermediate code of skewed bits
HOLD = 100e-12
# a drive within this share of vdd of its first or last level has not moved
DRIVE_SHARE = 0.01
# wrdata prints ten digits, and the deck's stop is a multiple of 1 ps
STOP_TOLERANCE = 0.02e-12


def read_paths(path):
    """Path records by code. A missing file, a short or unparsed line, a repeated or missing code raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no path record {path}")
    records = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] != "path" or len(words) != len(FIELDS) + 2:
            raise ValueError(f"{path.name} line {number}: expected 'path', a code and {len(FIELDS)} times: {line!r}")
        try:
            code = int(words[1])
            values = [float(word) for word in words[2:]]
        except ValueError:
            raise ValueError(f"{path.name} line {number}: not a number in {line!r}") from None
        if code in records:
            raise ValueError(f"{path.name} line {number}: code {code} written twice")
        records[code] = dict(zip(FIELDS, values))
    missing = [code for code in CODES if code not in records]
    if missing:
        raise ValueError(f"{path.name}: no record for codes {missing}")
    return records


def check_path(code, record):
    """Every measure found its edge: times are positive and finite, and each output follows its input."""
    for name, value in record.items():
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"code {code}: {name} = {value}, a failed measure")
    for edge in ("rise", "fall"):
        start = record[f"{edge}_in"]
        if not (record[f"{edge}_out"] > start and record[f"{edge}_wrong"] > start):
            raise ValueError(f"code {code}: dqs_out edges ahead of the tap's {edge} edge")
        if not record[f"{edge}_end"] > record[f"{edge}_start"] > start:
            raise ValueError(f"code {code}: {edge} edge of dqs_out out of order")


def worst_magnitude(values):
    return max(abs(value) for value in values)


def path_figures(records):
    """Path delays from the tap buffer's input to dqs_out in ps, skews and offsets, polarity and strobe edges."""
    for code in CODES:
        check_path(code, records[code])
    delay = {(code, edge): 1e12 * (records[code][f"{edge}_out"] - records[code][f"{edge}_in"])
             for code in CODES for edge in ("rise", "fall")}
    skew = [delay[4, edge] - delay[0, edge] for edge in ("rise", "fall")]
    offset = [delay[1, edge] - delay[0, edge] for edge in ("rise", "fall")]
    in_phase = all(records[code][f"{edge}_out"] < records[code][f"{edge}_wrong"]
                   for code in CODES for edge in ("rise", "fall"))
    edges = [1e12 * (record[f"{edge}_end"] - record[f"{edge}_start"])
             for record in records.values() for edge in ("rise", "fall")]
    return {
        "even_path_delay_ps": delay[0, "rise"],
        "even_path_fall_ps": delay[0, "fall"],
        "tap4_path_delay_ps": delay[4, "rise"],
        "tap4_path_fall_ps": delay[4, "fall"],
        "odd_path_delay_ps": delay[1, "rise"],
        "odd_path_fall_ps": delay[1, "fall"],
        "path_skew_rise_ps": skew[0],
        "path_skew_fall_ps": skew[1],
        "path_skew_ps": worst_magnitude(skew),
        "odd_offset_rise_ps": offset[0],
        "odd_offset_fall_ps": offset[1],
        "odd_offset_ps": worst_magnitude(offset),
        "in_phase": int(in_phase),
        "strobe_edge_ps": max(edges),
    }


def read_select(path):
    """The select run's waves, which must end at the stop that they record."""
    data = measure.read_wrdata(path, COLUMNS)
    stop = data["stop_time"][-1]
    if abs(data["time"][-1] - stop) > STOP_TOLERANCE:
        raise ValueError(f"{pathlib.Path(path).name}: ends at {data['time'][-1]:.4e} s, not at its stop {stop:.4e} s, "
                         "so its transient did not finish")
    return data


def rail(value, vdd):
    """0 or vdd for a level within DRIVE_SHARE of a rail, else a ValueError."""
    for level in (0.0, vdd):
        if abs(value - level) <= DRIVE_SHARE * vdd:
            return level
    raise ValueError(f"a drive sits at {value:.4f} V, on neither rail")


def idle_windows(data, vdd):
    """(start, end, dqs_out idle level) up to the last sample before the line's one strobe edge, and from SETTLE after it.

    Tap 0's drive moves first and tap 15's last, each exactly once. The strobe's level is the inverse of tap 0's drive.
    """
    time = data["time"]
    moves = []
    for name in ("v(drive0)", "v(drive15)"):
        values = data[name]
        first, last = rail(values[0], vdd), rail(values[-1], vdd)
        if first == last or len(measure.crossings(time, values, vdd / 2, "rise" if last > first else "fall")) != 1:
            raise ValueError(f"{name} must move once from rail to rail")
        if len(measure.crossings(time, values, vdd / 2, "fall" if last > first else "rise")):
            raise ValueError(f"{name} must move once from rail to rail")
        moved = np.flatnonzero(np.abs(values - first) > DRIVE_SHARE * vdd)
        settled = np.flatnonzero(np.abs(values - last) > DRIVE_SHARE * vdd)
        moves.append((time[moved[0] - 1], time[settled[-1] + 1]))
    line_start, line_end = moves[0][0], moves[1][1]
    if not line_end > line_start:
        raise ValueError("tap 15's drive settled before tap 0's moved")
    before = vdd - rail(data["v(drive0)"][0], vdd)
    after = vdd - rail(data["v(drive0)"][-1], vdd)
    windows = [(time[0], line_start, before), (line_end + SETTLE, time[-1], after)]
    if windows[1][0] >= windows[1][1]:
        raise ValueError("the run ends before the strobe has settled idle high")
    return windows


def runts(time, values, windows, vdd):
    """(count, largest excursion in V) of the excursions beyond RUNT_SHARE of vdd from each window's idle level."""
    count, largest = 0, 0.0
    for start, end, level in windows:
        inside = (time >= start) & (time <= end)
        if not inside.any():
            raise ValueError(f"no samples between {start:.4e} and {end:.4e} s")
        distance = np.abs(values[inside] - level)
        outside = distance > RUNT_SHARE * vdd
        count += int(outside[0]) + int(np.count_nonzero(outside[1:] & ~outside[:-1]))
        largest = max(largest, float(distance.max()))
    return count, largest


def codes(data, vdd):
    """Runs of one select code as (code, first time, time of the next run's first sample)."""
    bits = sum((data[f"v(sel{bit})"] > vdd / 2).astype(int) << bit for bit in range(4))
    starts = np.concatenate([[0], np.flatnonzero(np.diff(bits)) + 1])
    ends = np.concatenate([starts[1:], [len(bits) - 1]])
    return [(int(bits[start]), data["time"][start], data["time"][end]) for start, end in zip(starts, ends)]


def select_changes(runs):
    """Changes between codes held at least HOLD, as (from, to, start, end), and the count of intermediate codes."""
    held = [index for index, (_, start, end) in enumerate(runs) if end - start >= HOLD]
    changes, intermediate = [], 0
    for before, after in zip(held, held[1:]):
        intermediate += after - before - 1
        if runs[before][0] != runs[after][0]:
            changes.append((runs[before][0], runs[after][0], runs[before][2], runs[after][1]))
    return changes, intermediate


def required_pairs():
    return {(even, odd) for even in range(0, 16, 2) for odd in range(1, 16, 2)} | \
           {(odd, even) for even in range(0, 16, 2) for odd in range(1, 16, 2)}


def select_figures(data, vdd):
    """Runts on dqs_out while the strobe is idle; raises unless every even-odd change was seen at both idle levels."""
    windows = idle_windows(data, vdd)
    if sorted(level for _, _, level in windows) != [0.0, vdd]:
        raise ValueError("the strobe must idle once low and once high")
    changes, intermediate = select_changes(codes(data, vdd))
    seen = {level: set() for _, _, level in windows}
    for before, after, start, end in changes:
        inside = [level for low, high, level in windows if low <= start and end <= high]
        if not inside:
            raise ValueError(f"select change {before} to {after} at {start:.4e} s while the strobe is not idle")
        seen[inside[0]].add((before, after))
    for level, pairs in seen.items():
        missing = required_pairs() - pairs
        if missing:
            raise ValueError(f"{len(missing)} of 128 even-odd changes not seen with the strobe idle at {level:.3f} V, "
                             f"for example {sorted(missing)[:4]}")
    count, largest = runts(data["time"], data["v(dqs_out)"], windows, vdd)
    _, largest_mux = runts(data["time"], data["v(mux_out)"], windows, vdd)
    return {
        "idle_runts": count,
        "idle_excursion_mv": 1e3 * largest,
        "mux_out_excursion_mv": 1e3 * largest_mux,
        "idle_select_changes": len(changes),
        "intermediate_codes": intermediate,
    }


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = path_figures(read_paths(folder / PATH_RECORD))
    figures.update(select_figures(read_select(folder / SELECT_RECORD), vdd))
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    sys.exit(main())
