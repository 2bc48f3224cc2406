"""Correction sign of the detector and pump, from the point records that benches/pd.sp writes."""

import math
import os
import pathlib
import sys

FREQUENCIES = [1.25e9, 2.5e9]
PHASES = [0.0, 0.5]
RATIOS = [0.25, 0.55, 0.6, 0.75, 0.95, 0.97, 0.98, 1.02, 1.03, 1.05, 1.25, 1.4, 1.45, 1.6]
# each frequency takes every ratio once, the release phases alternating along the list
POINTS = [(frequency, phase, ratio) for f_index, frequency in enumerate(FREQUENCIES)
          for p_index, phase in enumerate(PHASES) for r_index, ratio in enumerate(RATIOS)
          if (f_index + p_index + r_index) % 2 == 0]
SIGN_RANGE = (0.55, 1.45)
RECORD = "pd_points.txt"
RESET_RECORD = "pd_reset.txt"
RESET_CENTER = 40e-12
FIELDS = ["frequency", "phase", "ratio", "finished", "launch", "start", "first_fall", "fb_first", "quiet",
          "vctrl0", "vctrl1", "vctrl2", "vctrl3"]

# a step smaller than this reads as no correction
LEAST_STEP = 1e-3
# inside this error of one period either sign is right, and only a runaway is wrong
LOCK_ALLOWANCE = 10e-12
# The step that a 10 ps error gives at code 15: the largest charge gain that the model bench measures (7.96 uA a code
# at fast and 0.50 V, make cases at ce91589), with the pump's charge at zero error (0.48 fC at code 15), into the
# smallest vctrl capacitance (174 fF at fast).
ALLOWANCE_STEP = 9.6e-3
# growth that a runaway must show from one step to the next
GROWTH = 0.05e-3
# launch and fb edges must land within this of where the deck put them
EDGE_TOLERANCE = 2e-12


def key(frequency, phase, ratio):
    return (round(frequency / 1e6), round(phase, 3), round(ratio, 3))


def read_records(path):
    """Point records by (frequency in MHz, phase, ratio). A missing file, a short or unparsed line or a repeated point raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no point record {path}")
    records = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] != "point" or len(words) != len(FIELDS) + 1:
            raise ValueError(f"{path.name} line {number}: expected 'point' and {len(FIELDS)} numbers: {line!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise ValueError(f"{path.name} line {number}: not a number in {line!r}") from None
        record = dict(zip(FIELDS, values))
        name = key(record["frequency"], record["phase"], record["ratio"])
        if name in records:
            raise ValueError(f"{path.name} line {number}: point {name} written twice")
        records[name] = record
    return records


def steps(record):
    levels = [record[f"vctrl{k}"] for k in range(4)]
    return [after - before for before, after in zip(levels, levels[1:])]


def gate_ok(record, vdd):
    """The line input made one clean launch where the deck expected it, and fb followed by the ratio's delay."""
    period = 1 / record["frequency"]
    values = [record[name] for name in FIELDS]
    if not all(math.isfinite(value) for value in values) or record["finished"] != 1:
        return False
    if any(abs(record[f"vctrl{k}"]) > vdd for k in range(4)):
        return False
    start = record["start"]
    return (start > 0 and record["first_fall"] - start >= 0.4 * period and record["quiet"] < 0.2 * vdd
            and abs(start - record["launch"]) < EDGE_TOLERANCE
            and abs(record["fb_first"] - start - record["ratio"] * period) < EDGE_TOLERANCE)


def in_lock_allowance(record):
    return abs(record["ratio"] - 1) / record["frequency"] < LOCK_ALLOWANCE


def runaway(changes):
    """Three steps of one sign, each larger than the one before and the last over ALLOWANCE_STEP, or a last
    step over twice ALLOWANCE_STEP. The first step also carries the pump's start from its preset, so only the
    last one is held to the bound."""
    sizes = [abs(change) for change in changes]
    if sizes[-1] > 2 * ALLOWANCE_STEP:
        return True
    same_sign = all(change > 0 for change in changes) or all(change < 0 for change in changes)
    growing = all(later > earlier + GROWTH for earlier, later in zip(sizes, sizes[1:]))
    return same_sign and growing and sizes[-1] > ALLOWANCE_STEP


def wrong_sign(change, ratio):
    """A line later than one period must raise vctrl, an earlier one lower it, each by at least LEAST_STEP."""
    return change < LEAST_STEP if ratio > 1 else change > -LEAST_STEP


def judge(record, vdd):
    """(all three corrections wrong, first correction wrong) for one point."""
    if not gate_ok(record, vdd):
        return True, True
    changes = steps(record)
    if in_lock_allowance(record):
        bad = runaway(changes)
        return bad, bad
    bad = [wrong_sign(change, record["ratio"]) for change in changes]
    return any(bad), bad[0]


def figures(records, vdd, points=POINTS):
    """Wrong points of the sweep; a point of the sweep with no record counts as wrong in both rows, and a
    record off the sweep raises."""
    grid = {key(f, p, r): (f, p, r) for f, p, r in points}
    stray = sorted(set(records) - set(grid))
    if stray:
        raise ValueError(f"records off the sweep: {stray}")
    wrong = wrong_search = missing = 0
    for name, (frequency, phase, ratio) in grid.items():
        if name in records:
            any_bad, first_bad = judge(records[name], vdd)
        else:
            missing += 1
            any_bad = first_bad = True
        wrong_search += first_bad
        if SIGN_RANGE[0] <= ratio <= SIGN_RANGE[1]:
            wrong += any_bad
    return {"wrong_sign_points": wrong, "wrong_sign_points_search": wrong_search, "missing_points": missing,
            "points": len(grid) - missing}


def read_reset(path):
    """(check, up rise, up fall, dn rise, dn fall) of the reset record; a missing or unparsed record raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no reset record {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1 or lines[0][0] != "reset" or len(lines[0]) != 6:
        raise ValueError(f"{path.name}: expected one line 'reset' and five numbers")
    try:
        return [float(word) for word in lines[0][1:]]
    except ValueError:
        raise ValueError(f"{path.name}: not a number in {lines[0]}") from None


def reset_width(check, up_rise, up_fall, dn_rise, dn_fall):
    """The up or dn pulse width farther from the middle of the 20 to 60 ps window, or None where an edge is missing."""
    widths = [up_fall - up_rise, dn_fall - dn_rise]
    if min(up_rise, dn_rise) <= check or min(widths) <= 0:
        return None
    return max(widths, key=lambda width: abs(width - RESET_CENTER))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    width = reset_width(*read_reset(folder / RESET_RECORD))
    if width is None:
        print("reset pulse: an up or dn edge is missing after the check time")
    print(f"reset_width_ps = {-1 if width is None else 1e12 * width:.2f}")
    records = read_records(folder / RECORD)
    for name, record in sorted(records.items()):
        changes = " ".join(f"{1e3 * change:+.3f}" for change in steps(record))
        any_bad, first_bad = judge(record, vdd)
        print(f"point f={name[0]}MHz phase={name[1]} ratio={name[2]} gate_ok={int(gate_ok(record, vdd))} "
              f"changes_mv=[{changes}] any_wrong={int(any_bad)} first_wrong={int(first_bad)}")
    for name, value in figures(records, vdd).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    sys.exit(main())
