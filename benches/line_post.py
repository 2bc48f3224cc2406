"""Line delay per band and control voltage, from the wrdata files of benches/line.sp."""

import os
import pathlib
import re
import sys

import numpy as np

import measure

BANDS = 8
TAGS = ["0", "preset", "top"]
COLUMNS = ["v(line_in)", "v(line_out)", "v(vctrl)", "stop_time"]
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


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    table, drift = delay_table(folder, vdd)
    print(f"train_drift_max_ps = {drift * 1e12:.3f}")
    figures = measure.band_table_figures({band: [delay for _, delay in points.values()] for band, points in table.items()})

    for band in sorted(table):
        for vctrl, delay in sorted(table[band].values()):
            print(f"band{band}_v{round(vctrl * 1000)}mv_ps = {delay * 1e12:.2f}")

    for band in sorted(table):
        delays = [delay for _, delay in table[band].values()]
        print(f"band{band}_span = {max(delays) / min(delays):.4f}")
        print(f"band{band}_fast_ps = {min(delays) * 1e12:.2f}")
        print(f"band{band}_slow_ps = {max(delays) * 1e12:.2f}")
        print(f"band{band}_preset_ps = {table[band]['preset'][1] * 1e12:.2f}")
    for band in range(1, BANDS):
        step = min(delay for _, delay in table[band].values()) / min(delay for _, delay in table[band - 1].values())
        print(f"band{band}_step = {step:.4f}")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    sys.exit(main())
