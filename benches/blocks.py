"""Block measurements that the phase-domain model takes its parameters from, made at the corner being judged."""

import concurrent.futures
import math
import re

import numpy as np

import measure
import spice

BANDS = 8
EDGE = 15e-12
LINE_STEP = 4e-12
# slowest line of all corners plus room for its output edge
LINE_STOP = 1.75e-9
# control points of the tuning curve, with vpreset added at each corner
LINE_POINTS = [0.0, 0.1, 0.15, 0.175, 0.2, 0.285, 0.31, 0.335, 0.36, 0.39, 0.42, 0.45, 0.5, 0.55, 0.6, 0.7]


def clock(name, node, period, delay, vdd, width=None):
    width = period / 2 - EDGE if width is None else width
    return f"v{name} {node}_source 0 pulse(0 {vdd} {delay:.4e} {EDGE:.1e} {EDGE:.1e} {width:.4e} {period:.4e})\n" \
           f"r{name} {node}_source {node} 200\n"


def stepped_clock(name, node, period, delay, vdd, cycles, step_edge, step):
    """A clock of real edges whose rising edges from step_edge on come step later: a phase step of the reference."""
    points = ["0 0"]
    for edge in range(cycles):
        shift = step if edge >= step_edge else 0.0
        rise = delay + edge * period + shift
        # the one long cycle keeps its high half, so the step falls on the low half before it
        fall = delay + edge * period + shift + period / 2
        points += [f"{rise:.5e} 0", f"{rise + EDGE:.5e} {vdd}", f"{fall:.5e} {vdd}", f"{fall + EDGE:.5e} 0"]
    return f"v{name} {node}_source 0 pwl({' '.join(points)})\n" f"r{name} {node}_source {node} 200\n"


def line_deck(corner, band_points, stop=LINE_STOP):
    """Master line alone, one rising edge a run, at each (band, vctrl) of band_points (vctrl None is vpreset).

    The first point of the list sets the stop time of the others, so put the slowest first.
    """
    lines = [
        "vsupply vdd 0 {vdd}",
        "xbias nbias vdd 0 bias_gen",
        "vctrl vctrl 0 0",
        "xctrl vctrl nbias vbn vbp vdd 0 ctrl_bias",
        "xpreset nbias vpreset vdd 0 preset_replica",
        "vband0 band0 0 0", "vband1 band1 0 0", "vband2 band2 0 0",
        clock("ref", "ref_pin", 2 * stop, 50e-12, "{vdd}"),
        "xdriver1 0 vdd ref_pin ref_buffered INVx1_ASAP7_75t_L",
        "xdriver2 0 vdd ref_buffered line_in INVx1_ASAP7_75t_L",
        "xline line_in line_out " + " ".join(f"tap{k}" for k in range(16)) + " vbn vbp band0 band1 band2 vdd 0 delay_line",
        "xload 0 vdd line_out feedback INVx1_ASAP7_75t_L",
        ".control", "set wr_singlescale", "set wr_vecnames", "op", "let preset = v(vpreset)", "set preset_level = \"$&preset\"",
        "echo \"vpreset_v = $preset_level\"",
        f"set stop_time = {stop:.4e}",
    ]
    for index, (band, vctrl) in enumerate(band_points):
        for bit in range(3):
            lines.append(f"alter vband{bit} dc = {corner.vdd if band >> bit & 1 else 0}")
        lines.append("alter vctrl dc = $preset_level" if vctrl is None else f"alter vctrl dc = {vctrl}")
        lines += [f"tran {LINE_STEP:.0e} $stop_time", f"wrdata probe_{index}.txt v(line_in) v(line_out)"]
        if index == 0:
            # the others stop 150 ps after the slowest output edge
            lines += ["let half = v(vdd)[0] / 2", f"let slowest = {stop:.4e}",
                      "meas tran slowest when v(line_out)=$&half rise=1",
                      "let cut = slowest + 150p", f"if cut > {stop:.4e}", f"let cut = {stop:.4e}", "end",
                      "set stop_time = \"$&cut\"", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def line_delays(folder, corner, band_points, tag, stop=LINE_STOP):
    """Line delay at each (band, vctrl); inf where the output did not rise. Returns delays, vpreset, run."""
    run = spice.Run(folder / tag, corner)
    log = run.simulate(line_deck(corner, band_points, stop), ["delay_line"])
    found = re.findall(r"vpreset_v = ([-0-9.e+]+)", log)
    if len(found) != 1:
        raise RuntimeError(f"{tag}: vpreset not printed once in {run.folder}/run.log")
    delays = []
    for index in range(len(band_points)):
        data = measure.read_wrdata(run.folder / f"probe_{index}.txt", ["v(line_in)", "v(line_out)"])
        start = measure.crossings(data["time"], data["v(line_in)"], corner.vdd / 2, "rise")
        end = measure.crossings(data["time"], data["v(line_out)"], corner.vdd / 2, "rise")
        if len(start) != 1:
            raise RuntimeError(f"{tag}: point {band_points[index]} has {len(start)} input edges")
        later = end[end > start[0]]
        delays.append(later[0] - start[0] if later.size else math.inf)
    return delays, float(found[0]), run


def tuning_curve(folder, corner, band, tag):
    """One band's line delay at LINE_POINTS and vpreset, in rising vctrl: (levels, delays, vpreset)."""
    points = [(band, min(level, corner.vdd)) for level in LINE_POINTS] + [(band, None)]
    delays, vpreset, _ = line_delays(folder, corner, points, tag)
    levels = np.array([level for _, level in points[:-1]] + [vpreset])
    order = np.argsort(levels, kind="stable")
    keep = order[np.concatenate(([True], np.diff(levels[order]) > 1e-3))]
    delays = np.asarray(delays)[keep]
    if not np.all(np.isfinite(delays)):
        raise RuntimeError(f"band {band}: line output did not rise within {LINE_STOP:.2e} s at every control point")
    return levels[keep], delays, vpreset


def line_table(folder, corner, workers=2):
    """Every band's tuning curve, one run a band, spread over workers: (levels, table, vpreset)."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        curves = list(pool.map(lambda band: tuning_curve(folder, corner, band, f"line_band{band}"), range(BANDS)))
    levels, _, vpreset = curves[0]
    return levels.tolist(), np.array([delays for _, delays, _ in curves]), vpreset
