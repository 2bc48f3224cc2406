"""Line delay per band and control voltage, from the wrdata files of benches/line.sp."""

import os
import pathlib
import re
import sys

import measure

BANDS = 8
POINTS = 6


def line_delay(path, vdd):
    data = measure.read_wrdata(path, ["v(line_in)", "v(line_out)"])
    start = measure.crossings(data["time"], data["v(line_in)"], vdd / 2, "rise")
    end = measure.crossings(data["time"], data["v(line_out)"], vdd / 2, "rise")
    if len(start) != 1:
        raise ValueError(f"{path.name}: {len(start)} input edges, expected one")
    later = end[end > start[0]]
    if len(later) == 0:
        raise ValueError(f"{path.name}: the line output never rose")
    return later[0] - start[0]


def delay_table(folder, vdd):
    table = {}
    for path in sorted(folder.glob("line_*.txt")):
        match = re.fullmatch(r"line_([01])([01])([01])_([0-9.e+-]+)\.txt", path.name)
        if not match:
            raise ValueError(f"unexpected file {path.name}")
        band = int(match[1] + match[2] + match[3], 2)
        table.setdefault(band, {})[float(match[4])] = line_delay(path, vdd)
    if sorted(table) != list(range(BANDS)) or any(len(points) != POINTS for points in table.values()):
        raise ValueError(f"expected {BANDS} bands of {POINTS} control points, found {[len(table[b]) for b in sorted(table)]}")
    return table


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = delay_table(folder, vdd)
    figures = measure.band_table_figures({band: list(points.values()) for band, points in table.items()})
    for band in sorted(table):
        delays = table[band]
        span = max(delays.values()) / min(delays.values())
        print(f"band{band}_span = {span:.4f}")
        print(f"band{band}_fast_ps = {min(delays.values()) * 1e12:.2f}")
        print(f"band{band}_slow_ps = {max(delays.values()) * 1e12:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    sys.exit(main())
