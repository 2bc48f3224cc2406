"""Line delay per band and control voltage, from the wrdata files of benches/line.sp."""

import os
import pathlib
import re
import sys

import numpy as np

import measure

BANDS = 8
GRID = [0, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5]
TAGS = [f"{level:g}" for level in GRID] + ["preset", "top"]
COLUMNS = ["v(line_in)", "v(line_out)", "v(vctrl)", "stop_time"]
BAND_STEP = 1.17
TRAIN_EDGES = 4
# wrdata prints seven digits, and the stops of two points differ by 0.1 ps
STOP_TOLERANCE = 0.02e-12


def line_point(path, vdd):
    """Control voltage and line delay of one file, which must end at the stop that it records."""
    data = measure.read_wrdata(path, COLUMNS)
    stop = data["stop_time"][-1]
    if abs(data["time"][-1] - stop) > STOP_TOLERANCE:
        raise ValueError(f"{path.name}: ends at {data['time'][-1]:.4e} s, not at its stop {stop:.4e} s, "
                         "so its transient did not finish")
    vctrl = data["v(vctrl)"]
    if np.ptp(vctrl) > 1e-6:
        raise ValueError(f"{path.name}: vctrl moves by {np.ptp(vctrl):.2e} V")

    start = measure.crossings(data["time"], data["v(line_in)"], vdd / 2, "rise")
    end = measure.crossings(data["time"], data["v(line_out)"], vdd / 2, "rise")
    if len(start) < TRAIN_EDGES:
        raise ValueError(f"{path.name}: {len(start)} input edges, expected a train of {TRAIN_EDGES}")
    start = start[:TRAIN_EDGES]
    later = end[end > start[0]]
    if len(later) < TRAIN_EDGES:
        raise ValueError(f"{path.name}: the line output rose {len(later)} times for a train of {TRAIN_EDGES}")
    delays = later[:TRAIN_EDGES] - start
    return float(vctrl[0]), float(delays[-1]), float(abs(delays[-1] - delays[-2]))


def line_delay(path, vdd):
    return line_point(path, vdd)[1]


def delay_table(folder, vdd):
    """{band: {tag: (vctrl, delay)}} with every band and tag present, and the largest move between a train's last two edges."""
    table, drifts = {}, []
    for path in sorted(folder.glob("line_*.txt")):
        match = re.fullmatch(r"line_([01])([01])([01])_(.+)\.txt", path.name)
        if not match or match[4] not in TAGS:
            raise ValueError(f"unexpected file {path.name}")
        band = int(match[1] + match[2] + match[3], 2)
        vctrl, delay, drift = line_point(path, vdd)
        table.setdefault(band, {})[match[4]] = (vctrl, delay)
        drifts.append(drift)
    missing = [f"band {band} {tag}" for band in range(BANDS) for tag in TAGS if tag not in table.get(band, {})]
    if missing:
        raise ValueError(f"missing points: {', '.join(missing)}")
    return table, max(drifts)


def tuning_curve(points):
    """Control levels rising and their delays, one entry a level."""
    levels = sorted({vctrl: delay for vctrl, delay in points.values()}.items())
    return np.array([level for level, _ in levels]), np.array([delay for _, delay in levels])


def slope_at(levels, delays, level):
    """|dD/dVctrl| at level, from the piecewise-linear curve's two segments around it."""
    slopes = np.abs(np.diff(delays) / np.diff(levels))
    centres = (levels[:-1] + levels[1:]) / 2
    return float(np.interp(level, centres, slopes))


def lock_region(points):
    """Slope at vpreset and at the level where the delay is one band step shorter; None where the curve ends first."""
    levels, delays = tuning_curve(points)
    preset_level, preset_delay = points["preset"]
    target = preset_delay / BAND_STEP
    step_level = None
    if delays.min() <= target:
        # delay falls with vctrl, so interpolate on the reversed curve
        step_level = float(np.interp(target, delays[::-1], levels[::-1]))
    at_preset = slope_at(levels, delays, preset_level)
    at_step = slope_at(levels, delays, step_level) if step_level is not None else None
    return at_preset, step_level, at_step


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    table, drift = delay_table(folder, vdd)
    print(f"train_drift_max_ps = {drift * 1e12:.3f}")
    figures = measure.band_table_figures({band: [delay for _, delay in points.values()] for band, points in table.items()})

    for band in sorted(table):
        levels, delays = tuning_curve(table[band])
        for level, delay in zip(levels, delays):
            print(f"band{band}_v{round(level * 1000)}mv_ps = {delay * 1e12:.2f}")

    slope_ratios = []
    for band in sorted(table):
        delays = [delay for _, delay in table[band].values()]
        print(f"band{band}_span = {max(delays) / min(delays):.4f}")
        print(f"band{band}_fast_ps = {min(delays) * 1e12:.2f}")
        print(f"band{band}_slow_ps = {max(delays) * 1e12:.2f}")
        print(f"band{band}_preset_ps = {table[band]['preset'][1] * 1e12:.2f}")
        at_preset, step_level, at_step = lock_region(table[band])
        print(f"band{band}_slope_preset_ps_per_v = {at_preset * 1e12:.1f}")
        if step_level is None:
            print(f"band{band}: the curve ends before one band step faster than vpreset")
            continue
        print(f"band{band}_step_v = {step_level:.4f}")
        print(f"band{band}_slope_step_ps_per_v = {at_step * 1e12:.1f}")
        slope_ratios.append(max(at_preset, at_step) / min(at_preset, at_step))
    for band in range(1, BANDS):
        step = min(delay for _, delay in table[band].values()) / min(delay for _, delay in table[band - 1].values())
        print(f"band{band}_step = {step:.4f}")
    if slope_ratios:
        print(f"lock_slope_ratio_max = {max(slope_ratios):.3f}")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    sys.exit(main())
