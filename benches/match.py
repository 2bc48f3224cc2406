#!/usr/bin/env python3
"""The loop's own matching under the specification's mismatch at 2.5 GHz, each seed at the lock point that its own
master line's search finds with the slave bench's draws: the pump's currents and the bias currents from operating
points, the shares of static phase error of the detector and launch pair and of the pump from short transients,
and the worst seeds' static error read again from pump staircases."""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import resource
import sys
import time

import numpy as np

import charge
import measure
import mismatch
import slave
import spice

sys.path.insert(0, str(spice.ROOT))
from model import analysis, cases, control, plant  # noqa: E402

PERIOD = slave.PERIOD
SAMPLES = 50
WORKERS = 8
# The search stops within 5 ps of one period and the lock level is taken on the secant through its last two reads,
# a millivolt or so from a closer search; K and the pump's currents move by well under a percent.
SEARCH_TOLERANCE = 5e-12
RECORDS = spice.ROOT / "tests" / "cases"
KIT_CELLS = ["DFFASRHQNx1_ASAP7_75t_L"]

# the blocks whose devices carry the seed's offsets in the operating-point deck, named as in the slave bench's master
# deck, so that a seed draws the same offsets there
OP_LINES = """
xbias nbias vdd 0 bias_gen
xctrl vctrl nbias vbn vbp vdd 0 ctrl_bias
xpreset nbias vpreset vdd 0 preset_replica
xpump up upb dn dnb code0 code1 code2 code3 nbias preset_en vpreset vctrl vdd 0 charge_pump
"""
# drain currents read through a 0 V source in each drain with the control current off: the bias generator's output
# diode, ctrl_bias's pmos and nmos diodes (the fixed current as every cell copies it), the pump's copy of the unit
# and the preset replica's feed
PROBES = {"nbias": "xbias.nout", "fixed_p": "xctrl.npd", "fixed_n": "xctrl.nnd", "pump_unit": "xpump.nref_n",
          "preset": "xpreset.nrs"}
FIXED = ("fixed_p", "fixed_n")

# the detector transient's blocks with the seed's offsets, named as in the staircase and the slave bench's master
LAUNCH_LINES = """
xclock ref_r ref_master ref_copy ref_div vdd 0 clk_buffer
xgate ref_master en line_in en_sync vlogic 0 line_gate
xgate_copy ref_copy vlogic ref_pd copy_sync vlogic 0 line_gate
xline_in_load line_in vdd 0 detector_input
xpd ref_pd fb en_sync up upb dn dnb early in_window late vlogic 0 phase_detector
"""
# The detector is released before the first reference edge, which arms it, and the second is compared. A compared
# cycle's charge moves with the phase error at the detector's pins by the slope read on the nominal die.
DETECTOR_REF_DELAY = 150e-12
DETECTOR_RELEASE = 50e-12
DETECTOR_STOP = DETECTOR_REF_DELAY + 1.75 * PERIOD
DETECTOR_SLOPE_SPAN = 2e-12
DETECTOR_STEPS = [4e-12, 2e-12]
COLD_STEPS = [3e-12, 2e-12]
DRIVES = ["up", "upb", "dn", "dnb"]
DETECTOR_SAVED = ["v(ref_pd)", "v(fb)", "v(line_in)", "i(vhold)", *(f"v({net})" for net in DRIVES)]
HELD = ("nbias", "vbn", "vbp", "vpreset")
BIAS_NETS = ("vbn", "vbp")

# every block of the static error's path carries the seed's offsets in a staircase
STAIRCASE_MISMATCH = ("xbias", "xctrl", "xpreset", "xclock", "xgate", "xgate_copy", "xline_in_load", "xpd", "xpump")
STAIRCASE_SPAN = [index * 2e-12 for index in range(-3, 4)]
CONFIRMED = 3


@dataclasses.dataclass(frozen=True)
class Point:
    """A lock point: the reference, band, pump code and control level, and the model's loop gain there."""
    name: str
    fref: float
    band: int
    code: int
    vctrl: float
    gain: float = math.nan


def record(corner):
    """The model's parameters at the corner from make cases, refused where the design has changed since."""
    path = RECORDS / f"model_{corner.name}.json"
    params = plant.Parameters.load(path)
    if params.design_digest != cases.design_digest():
        raise RuntimeError(f"{path} was recorded on another design; run make cases")
    return params, path


def range_points(params):
    """The model's lock points of the lowest and highest loop gain over the range."""
    rows = [row for row in analysis.sweep(params, control.DllControl) if row["cycles"] is not None]
    if not rows:
        raise RuntimeError("the model locks no frequency of the range")
    chosen = {"gain_low": min(rows, key=lambda row: row["gain"]), "gain_high": max(rows, key=lambda row: row["gain"])}
    return [Point(name, row["fref"], row["band"], params.pump_table[row["band"]], row["vctrl"], row["gain"])
            for name, row in chosen.items()]


def cell_table(text):
    """Subcircuits of text and of the kit cells that the detector uses, so that their transistors carry offsets."""
    return mismatch.subcircuits(text + "\n" + spice.kit_cells(KIT_CELLS))


def steps(corner):
    return COLD_STEPS if corner.temp < 0 else DETECTOR_STEPS


# operating points

def probed(lines, probes=PROBES):
    """Flat deck lines with a 0 V source in the drain of each probed device, named vprobe_<name>."""
    devices = {f"N{path}": name for name, path in probes.items()}
    out, found = [], set()
    for line in lines:
        words = line.split()
        name = devices.get(words[0])
        if name is None:
            out.append(line)
            continue
        drain = f"probe_{name}_drain"
        out += [" ".join([words[0], drain, *words[2:]]), f"vprobe_{name} {words[1]} {drain} 0"]
        found.add(name)
    missing = set(probes) - found
    if missing:
        raise RuntimeError(f"no device for the probes {sorted(missing)}")
    return out


SIDES = {"up": (1, 0), "dn": (0, 1), "off": (0, 0)}
SOURCE_NETS = {"vhold": "vctrl", **{f"vcode{bit}": f"code{bit}" for bit in range(4)}, "vup": "up", "vupb": "upb",
               "vdn": "dn", "vdnb": "dnb"}


def conditions(points):
    """(tag, point, side) of every operating point that a seed takes, in the deck's order: both sides at each
    point, then the probes with vctrl at 0, where ctrl_bias carries its fixed current alone."""
    found = [(f"{point.name}_{side}", point, side) for point in points for side in ("up", "dn")]
    return found + [("fixed", dataclasses.replace(points[0], vctrl=0.0), "off")]


def levels(corner, point, side):
    """Each held source's level for a point and side: vctrl, the pump code's bits and the switch drives."""
    up, dn = SIDES[side]
    return {"vhold": f"{point.vctrl:.7f}",
            **{f"vcode{bit}": f"{corner.vdd if point.code >> bit & 1 else 0}" for bit in range(4)},
            "vup": f"{corner.vdd * up}", "vupb": f"{corner.vdd * (1 - up)}",
            "vdn": f"{corner.vdd * dn}", "vdnb": f"{corner.vdd * (1 - dn)}"}


def op_body(corner, cells, seed, point, side="up", nodeset=None):
    """The operating-point deck's netlist with vctrl held at the point's level, its pump code, and one side on."""
    return ["vsupply vdd 0 {vdd}", "vpreset_en preset_en 0 0",
            *(f"{name} {SOURCE_NETS[name]} 0 {level}" for name, level in levels(corner, point, side).items()),
            *probed(mismatch.flatten(mismatch.instances(OP_LINES), cells, seed)), *mismatch.nodeset_lines(nodeset)]


def echo_lines(tag):
    if tag == "lock_up":
        lines = ["let value = vhold#branch", f"echo current_{tag} = $&value"]
        for node in HELD:
            lines += [f"let value = v({node})", f"echo level_{node} = $&value"]
        return lines
    if tag != "fixed":
        return ["let value = vhold#branch", f"echo current_{tag} = $&value"]
    lines = []
    for name in PROBES:
        lines += [f"let value = vprobe_{name}#branch", f"echo probe_{name} = $&value"]
    return lines


def op_deck(corner, cells, seed, points, nodeset):
    """Every operating point in one deck, each reached from the one before by altering the sources."""
    taken = conditions(points)
    lines = [*op_body(corner, cells, seed, points[0], "up", nodeset), ".control", "set numdgt=10"]
    for tag, point, side in taken:
        lines += [*(f"alter {name} dc = {level}" for name, level in levels(corner, point, side).items()), "op",
                  *echo_lines(tag)]
    return "\n".join(lines + [".endc"])


def read_echoes(log, names):
    values = {}
    for line in log.split("\n"):
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in names:
            values[words[0].strip()] = float(words[1])
    missing = [name for name in names if name not in values]
    if missing:
        raise RuntimeError(f"no value printed for {missing}")
    return values


def operating_points(folder, corner, cells, seed, points, nodesets, tag):
    """Up and dn currents at each point (A, both positive) and each probe's drain current (A) with the control current
    off. Where one deck of every point fails in gmin and source stepping, each operating point runs in a deck of its
    own from the nominal die's at its side, and then with no nodeset: seed 44 at tt failed on the bias generator's
    core from the nominal die's dn side and converged with none."""
    taken = conditions(points)
    names = [f"current_{name}" for name, _, side in taken if side != "off"] + [f"probe_{name}" for name in PROBES] + \
        [f"level_{node}" for node in HELD]
    run = spice.Run(folder / tag, corner)
    try:
        values = read_echoes(run.simulate(op_deck(corner, cells, seed, points, nodesets["up"]), []), names)
    except RuntimeError:
        values = {}
        for name, point, side in taken:
            wanted = [entry for entry in names if entry == f"current_{name}" or (side == "off" and entry.startswith("probe_"))
                      or (name == "lock_up" and entry.startswith("level_"))]
            for attempt, nodeset in enumerate((nodesets[side], None)):
                single = spice.Run(folder / f"{tag}_{name}_{attempt}", corner)
                body = op_body(corner, cells, seed, point, side, nodeset)
                try:
                    log = single.simulate("\n".join([*body, ".control", "set numdgt=10", "op", *echo_lines(name),
                                                     ".endc"]), [])
                    break
                except RuntimeError:
                    if nodeset is None:
                        raise
            values.update(read_echoes(log, wanted))
    currents = {point.name: (values[f"current_{point.name}_up"], -values[f"current_{point.name}_dn"]) for point in points}
    if any(up <= 0 or dn <= 0 for up, dn in currents.values()):
        raise RuntimeError(f"{run.folder}: the pump's up or dn current has the wrong sign: {currents}")
    return currents, {name: abs(values[f"probe_{name}"]) for name in PROBES}, \
        {node: values[f"level_{node}"] for node in HELD}


def held_levels(folder, corner, cells, point, nodesets, tag):
    """nbias, vbn, vbp and vpreset of the nominal die at a point, for the detector transient's held sources."""
    run = spice.Run(folder / tag, corner)
    echoes = []
    for node in HELD:
        echoes += [f"let value = v({node})", f"echo held_{node} = $&value"]
    body = op_body(corner, cells, None, point, "off", nodesets["off"])
    values = read_echoes(run.simulate("\n".join([*body, ".control", "set numdgt=10", "op", *echoes, ".endc"]), []),
                         [f"held_{node}" for node in HELD])
    return {node: values[f"held_{node}"] for node in HELD}


# detector and launch pair

def switch_drive(code, vdd):
    return [f"vcode{bit} code{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4)]


def band_levels(band, vdd):
    return [f"ven{load} en{load} 0 {vdd if load <= band else 0}" for load in range(1, 8)] + \
           [f"venb{load} enb{load} 0 {0 if load <= band else vdd}" for load in range(1, 8)]


PUMP_LINE = "xpump up upb dn dnb code0 code1 code2 code3 nbias preset_en vpreset vctrl vdd 0 charge_pump"


def detector_deck(corner, cells, seed, point, held, shift, step, nodeset=None):
    """The reference through clk_buffer, the line gate and its copy into the detector, fb through copies of cells 14
    and 15 from a source shift later than the reference, and the pump on held biases with vctrl held at the point.
    Only the detector and the launch pair carry the seed's offsets."""
    vdd = corner.vdd
    enables = " ".join([f"en{load}" for load in range(1, 8)] + [f"enb{load}" for load in range(1, 8)])
    cell = f"vbn vbp {enables} vdd 0 delay_cell"
    points = ["0 0"]
    for edge in range(3):
        rise = DETECTOR_REF_DELAY + edge * PERIOD + shift
        fall = rise + PERIOD / 2
        points += [f"{rise:.5e} 0 {rise + charge.EDGE:.5e} {{vdd}}", f"{fall:.5e} {{vdd}} {fall + charge.EDGE:.5e} 0"]
    lines = [
        "vsupply vdd 0 {vdd}",
        # the detector's flops have no dc solution that ngspice finds at -40 C unless their supply ramps
        "vlogic vlogic 0 pwl(0 0 20p {vdd})",
        *(f"vheld_{node} {node} 0 {held[node]:.7f}" for node in HELD),
        f"vhold vctrl 0 {point.vctrl:.7f}",
        "vpreset_en preset_en 0 0",
        *switch_drive(point.code, vdd),
        *band_levels(point.band, vdd),

        f"vref ref_source 0 pulse(0 {{vdd}} {DETECTOR_REF_DELAY:.4e} {charge.EDGE:.1e} {charge.EDGE:.1e} "
        f"{PERIOD / 2 - charge.EDGE:.5e} {PERIOD:.5e})",
        "rref ref_source ref_r 200",
        f"ven en 0 pwl(0 0 {DETECTOR_RELEASE:.4e} 0 {DETECTOR_RELEASE + charge.EDGE:.4e} {{vdd}})",
        "cw_en en 0 {1f*wire_scale}",
        *mismatch.flatten(mismatch.instances(LAUNCH_LINES), cells, seed),
        "cw_line_in line_in 0 {2f*wire_scale}",
        "cw_en_sync en_sync 0 {1f*wire_scale}",
        f"xline_cell0 line_in line_n1 line_tap0 {cell}",
        "cw_line_n1 line_n1 0 {0.15f*wire_scale}",
        "cw_ref_pd ref_pd 0 {2f*wire_scale}",
        f"xref_cell0 ref_pd ref_n1 ref_tap0 {cell}",
        "cw_ref_n1 ref_n1 0 {0.15f*wire_scale}",

        "vfb fb_source 0 pwl(" + " ".join(points) + ")",
        *charge.feedback_path(cell),

        "xearly_load 0 vdd early early_load INVx1_ASAP7_75t_L",
        "xwindow_load 0 vdd in_window window_load INVx1_ASAP7_75t_L",
        "xlate_load 0 vdd late late_load INVx1_ASAP7_75t_L",
        PUMP_LINE,
        "cw_vctrl vctrl 0 {2f*wire_scale}",
        *mismatch.nodeset_lines(nodeset),

        ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
        f"save {' '.join(DETECTOR_SAVED)}",
        f"tran 1p {DETECTOR_STOP:.5e} 0 {step:.1e}",
        f"wrdata detector.txt {' '.join(DETECTOR_SAVED)}",
        ".endc",
    ]
    return "\n".join(lines)


@dataclasses.dataclass(frozen=True)
class DetectorRead:
    error: float    # fb less the reference at the detector's pins on the compared edge (s)
    charge: float   # net charge into vctrl over the compared cycle (C)
    skew: float     # line_in less the reference at the detector's pins on the launched edges (s)
    window: tuple   # the compared cycle (s)


def cycle_charge(time, current, window):
    delivered = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    return float(np.interp(window[1], time, delivered) - np.interp(window[0], time, delivered))


def detector_figures(time, values, vdd):
    """The compared cycle's error at the pins and charge, and the launch skew, from the saved waveforms."""
    references = measure.crossings(time, values["v(ref_pd)"], vdd / 2, "rise")
    feedbacks = measure.crossings(time, values["v(fb)"], vdd / 2, "rise")
    launched = measure.crossings(time, values["v(line_in)"], vdd / 2, "rise")
    compared = DETECTOR_REF_DELAY + PERIOD
    reference = references[(references > compared) & (references < compared + PERIOD / 2)]
    if len(reference) != 1 or not feedbacks.size or len(launched) < 2:
        raise RuntimeError(f"detector transient: {len(reference)} compared reference edges, {feedbacks.size} fb edges "
                           f"and {len(launched)} line edges")
    start, end = reference[0] - PERIOD / 2, reference[0] + PERIOD / 2
    if end > time[-1]:
        raise RuntimeError("detector transient: the compared cycle runs past the end of the record")
    error = float(measure.nearest_offsets(reference, feedbacks)[0])
    skew = float(np.mean(measure.nearest_offsets(references[references < compared + PERIOD / 2], launched)))
    return DetectorRead(error, cycle_charge(time, values["i(vhold)"], (start, end)), skew, (start, end))


def detector_read(folder, corner, cells, seed, reference, tag, shift=0.0, drives=False):
    """The detector transient at a nominal reference's point, held levels and fb shift, with shift more; with drives,
    also the detector's outputs into the pump."""
    run, _ = spice.simulate_at_steps(lambda attempt: folder / (tag if attempt == 0 else f"{tag}_{attempt}"), corner,
                                     lambda step: detector_deck(corner, cells, seed, reference.point, reference.held,
                                                                reference.shift + shift, step, reference.nodeset),
                                     steps(corner), [], f"detector transient {tag}")
    data = measure.read_wrdata(run.folder / "detector.txt", DETECTOR_SAVED)
    read = detector_figures(data["time"], data, corner.vdd)
    return (read, {"time": data["time"], **{net: data[f"v({net})"] for net in DRIVES}}) if drives else read


@dataclasses.dataclass(frozen=True)
class DetectorReference:
    """The nominal die's detector transient at a point: the fb source's shift that puts zero error at the pins, the
    charge's slope against that error, the line's error at zero charge, the held levels and operating point that
    every seed's transient starts from, and the detector's outputs and compared cycle at zero shift."""
    point: Point
    held: dict
    nodeset: dict
    shift: float
    slope: float = math.nan
    line_error: float = math.nan
    drives: dict = None
    window: tuple = None


def line_error(read, slope):
    """The error at the line's nodes where the compared cycle's charge would be zero, straight along the slope."""
    return read.error - read.charge / slope - read.skew


def detector_reference(folder, corner, cells, point, op_nodesets, tag):
    """The nominal die's detector transient at a point: the shift that puts zero error at the pins, the charge's slope
    over 2 ps towards its zero, and the line's error at zero charge. A band's fb edge leaves the copies of cells 14 and 15 at
    a time of its own, so every band calibrates its shift: with the lock point's, band 2 at fast read 7.7 ps at the
    pins and the seeds' pump transients there read their shares 2 to 3 ps long against their staircases."""
    held = held_levels(folder, corner, cells, point, op_nodesets, f"{tag}_held")
    body = detector_deck(corner, cells, None, point, held, 0.0, 1e-12).split(".control")[0].split("\n")
    start = DetectorReference(point, held, mismatch.operating_point(folder, corner, body, f"{tag}_op"), 0.0)
    start = dataclasses.replace(start, shift=-detector_read(folder, corner, cells, None, start, f"{tag}_first").error)
    middle, drives = detector_read(folder, corner, cells, None, start, f"{tag}_+0", drives=True)
    # the slope is read on the side where the charge crosses zero, as the staircase's zero is
    side = -DETECTOR_SLOPE_SPAN if middle.charge > 0 else DETECTOR_SLOPE_SPAN
    other = detector_read(folder, corner, cells, None, start, f"{tag}_{round(side * 1e12):+d}", shift=side)
    slope = (other.charge - middle.charge) / (other.error - middle.error)
    if not slope > 0:
        raise RuntimeError(f"{tag}: the detector transient's charge falls as fb comes later ({slope:.3e} C/s)")
    return dataclasses.replace(start, slope=slope, line_error=line_error(middle, slope), drives=drives,
                               window=middle.window)


# the pump alone

PUMP_HELD = ("nbias", "vpreset")
# a drive's points where it rests within this of both neighbours are left out, since every point of a pwl source is
# a breakpoint of the transient
FLAT = 0.1e-3


def changing(values, flat=FLAT):
    """Indices of the points of a waveform that its pwl needs: both ends, and every point that differs from either
    neighbour by more than flat."""
    values = np.asarray(values, dtype=float)
    steps = np.abs(np.diff(values)) > flat
    keep = np.zeros(values.size, dtype=bool)
    keep[[0, -1]] = True
    keep[1:] |= steps
    keep[:-1] |= steps
    return np.nonzero(keep)[0]


def pump_deck(corner, cells, seed, reference, step, nodeset=None, held=None):
    """The pump with the seed's offsets on held biases (the seed's own where given), driven by the nominal detector's
    outputs of a reference transient as sources on its switch gates."""
    drives = reference.drives
    held = held or reference.held
    lines = ["vsupply vdd 0 {vdd}",
             *(f"vheld_{node} {node} 0 {held[node]:.7f}" for node in PUMP_HELD),
             f"vhold vctrl 0 {reference.point.vctrl:.7f}", "vpreset_en preset_en 0 0",
             *switch_drive(reference.point.code, corner.vdd)]
    # the detector's supply ramps in its first 20 ps, so each drive starts at its level once the detector is up
    settled = drives["time"] >= DETECTOR_RELEASE
    for net in DRIVES:
        times = np.concatenate([[0.0], drives["time"][settled]])
        values = np.concatenate([[drives[net][settled][0]], drives[net][settled]])
        kept = changing(values)
        points = " ".join(f"{time:.6e} {value:.6f}" for time, value in zip(times[kept], values[kept]))
        lines.append(f"vdrive_{net} {net} 0 pwl({points})")
    lines += [*mismatch.flatten(mismatch.instances(PUMP_LINE), cells, seed), "cw_vctrl vctrl 0 {2f*wire_scale}",
              *mismatch.nodeset_lines(nodeset),
              ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10", "save i(vhold)",
              f"tran 1p {DETECTOR_STOP:.5e} 0 {step:.1e}", "wrdata pump.txt i(vhold)", ".endc"]
    return "\n".join(lines)


def pump_charge(folder, corner, cells, seed, reference, tag, nodeset=None, held=None):
    """Net charge into vctrl over the reference's compared cycle (C)."""
    run, _ = spice.simulate_at_steps(lambda attempt: folder / (tag if attempt == 0 else f"{tag}_{attempt}"), corner,
                                     lambda step: pump_deck(corner, cells, seed, reference, step, nodeset, held),
                                     steps(corner), [], f"pump transient {tag}")
    data = measure.read_wrdata(run.folder / "pump.txt", ["i(vhold)"])
    return cycle_charge(data["time"], data["i(vhold)"], reference.window)


# staircases

def staircase_deck(corner, cells, seed, point, errors, step):
    """The pump staircase of charge.deck at the point's level and code through the master's launch path, with the
    seed's offsets on every block of the static error's path."""
    body = charge.deck(corner, PERIOD, point.code, point.vctrl, errors, step, point.band,
                       probes=("v(up)", "v(dn)", "v(line_in)"), launch=True)
    netlist, control_part = body.split(".control", 1)
    lines = []
    for line in netlist.split("\n"):
        words = line.split()
        if words and words[0].lower() in STAIRCASE_MISMATCH:
            lines += mismatch.flatten([words], cells, seed)
        else:
            lines.append(line)
    return "\n".join(lines) + "\n.control" + control_part


def zero_charge(errors, charges):
    """The error at the pins where the net charge a cycle crosses zero, straight between the two cycles around it."""
    order = np.argsort(errors)
    errors, charges = np.asarray(errors)[order], np.asarray(charges)[order]
    signs = np.sign(charges)
    crossings = np.nonzero(signs[:-1] * signs[1:] <= 0)[0]
    if len(crossings) != 1:
        raise RuntimeError(f"the net charge crosses zero {len(crossings)} times over {np.round(errors * 1e12, 2)} ps")
    low = crossings[0]
    return float(errors[low] - charges[low] * (errors[low + 1] - errors[low]) / (charges[low + 1] - charges[low]))


@dataclasses.dataclass(frozen=True)
class Staircase:
    static: float   # error at the line's nodes at zero charge (s)
    pins: float     # error at the detector's pins at zero charge (s)
    skew: float     # line_in less the detector's reference (s)
    reset: float    # dn pulse at the cycle nearest zero error (s)
    cpu: float


def next_center(errors, charges):
    """Where a staircase that missed zero charge goes next: the zero of a line fitted through its charges, to the
    staircase's 2 ps grid; None where the charges already cross zero."""
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    if np.any(charges <= 0) and np.any(charges >= 0):
        return None
    slope, offset = np.polyfit(errors, charges, 1)
    if not slope > 0:
        raise RuntimeError(f"the net charge does not rise with the error over {np.round(errors * 1e12, 2)} ps")
    return round(-offset / slope / 2e-12) * 2e-12


def staircase(folder, corner, cells, seed, point, center):
    """Zero-charge error at the pins and at the line's nodes, the launch skew and the reset pulse, from a staircase
    across center, and once more across the zero that it points to where it missed zero charge."""
    base = "staircase_nominal" if seed is None else f"staircase_seed_{seed:03d}"
    cpu = 0.0
    for tag in (base, f"{base}_recentred"):
        errors = [center + offset for offset in STAIRCASE_SPAN]
        run, _ = spice.simulate_at_steps(lambda attempt: folder / (tag if attempt == 0 else f"{tag}_{attempt}"), corner,
                                         lambda step: staircase_deck(corner, cells, seed, point, errors, step),
                                         [charge.FINE_STEP], [], f"staircase {tag}")
        cpu += run.cpu_seconds
        seen = charge.errors_seen(run.folder, PERIOD, errors, corner.vdd)
        charges = charge.parse(run.folder, PERIOD, errors, corner.vdd)
        moved = next_center(seen, charges)
        if moved is None:
            break
        print(f"staircase {tag} reads no zero charge from {seen[0] * 1e12:.2f} to {seen[-1] * 1e12:.2f} ps; "
              f"its line points to {moved * 1e12:.0f} ps")
        center = moved
    cycles = charge.cycles(run.folder, PERIOD, errors, corner.vdd)
    nearest = int(np.argmin(np.abs(seen)))
    data = measure.read_wrdata(run.folder / charge.RECORD, ["v(dn)", "v(line_in)"])
    reset = float(measure.pulse_widths(data["time"], data["v(dn)"], corner.vdd / 2, cycles[nearest][0] - PERIOD / 4,
                                       np.inf)[0])
    references = [reference for reference, _, _ in cycles]
    launched = measure.crossings(data["time"], data["v(line_in)"], corner.vdd / 2, "rise")
    skew = float(np.mean(measure.nearest_offsets(references, launched)))
    pins = zero_charge(seen, charges)
    return Staircase(pins - skew, pins, skew, reset, cpu)


# a seed's reads

@dataclasses.dataclass(frozen=True)
class BandReference:
    """The nominal die in a band: its up and dn at the band's point, its detector transient there, and its pump's
    transient on that transient's detector outputs."""
    currents: tuple
    detector: DetectorReference
    pump_nodeset: dict
    pump_charge: float


@dataclasses.dataclass
class Nominal:
    """The nominal die's figures that every seed is read against."""
    params: plant.Parameters
    point: Point            # the nominal lock point at 2.5 GHz
    ranges: list            # the model's lock points of the lowest and highest gain
    nodesets: dict          # the operating-point deck's at each side
    probes: dict
    bands: dict             # each band's BandReference
    band1_preset: float
    curve: dict             # vbn and vbp against vctrl at BIAS_CURVE (V)
    staircase: Staircase = None

    @property
    def detector(self):
        return self.bands[self.point.band].detector


def band_reference(folder, corner, cells, params, nodesets, band, vctrl):
    point = Point("lock", 1 / PERIOD, band, params.pump_table[band], vctrl)
    currents, _, _ = operating_points(folder, corner, cells, None, [point], nodesets, f"match_band{band}")
    detector = detector_reference(folder, corner, cells, point, nodesets, f"detector_band{band}")
    # At fast with code 7 the pump deck's operating point failed through gmin and source stepping from no guess, so it
    # starts from the pump's nodes in the operating-point deck with both switches off.
    guess = {node: value for node, value in nodesets["off"].items() if node.startswith("xpump.")}
    body = pump_deck(corner, cells, None, detector, 1e-12, guess).split(".control")[0].split("\n")
    pump_nodeset = mismatch.operating_point(folder, corner, body, f"pump_band{band}_op")
    return BandReference(currents["lock"], detector, pump_nodeset,
                         pump_charge(folder, corner, cells, None, detector, f"pump_band{band}", pump_nodeset))


def nominal_figures(folder, corner, cells, band, vctrl, band1_preset):
    """The nominal die at its lock point and its cells' bias against vctrl; the other bands follow once the seeds'
    bands are known."""
    params, _ = record(corner)
    point = Point("lock", 1 / PERIOD, band, params.pump_table[band], vctrl)
    nodesets = {side: mismatch.operating_point(folder, corner, op_body(corner, cells, None, point, side),
                                               f"match_nominal_op_{side}") for side in SIDES}
    _, probes, _ = operating_points(folder, corner, cells, None, [point], nodesets, "match_nominal")
    reference = band_reference(folder, corner, cells, params, nodesets, band, vctrl)
    return Nominal(params, point, range_points(params), nodesets, probes, {band: reference}, band1_preset,
                   bias_curve(folder, corner, cells, nodesets))


def add_bands(folder, corner, cells, nominal, reads, pool):
    """The nominal die's reference in each band that a seed locks in and that has none yet, at the median level of
    those seeds, read in the pool. At the nominal lock level, band 2 at fast read a charge slope of 0.051 fC/ps
    against 0.077 at its seeds' levels, which doubled their pump shares against their staircases."""
    levels = {}
    for read in reads:
        levels.setdefault(read.point.band, []).append(read.point.vctrl)
    jobs = {band: pool.submit(band_reference, folder, corner, cells, nominal.params, nominal.nodesets, band,
                              float(np.median(values))) for band, values in sorted(levels.items())
            if band not in nominal.bands}
    nominal.bands.update({band: job.result() for band, job in jobs.items()})


@dataclasses.dataclass(frozen=True)
class SeedRead:
    """What a seed's worker reads: its lock point and slope from the search, its currents there, its detector
    transient at the nominal lock point, its pump's transient in its own band, and band 1's delay at vpreset."""
    seed: int
    point: Point
    slope: float            # the seed's line delay against vctrl at its lock point (s/V)
    currents: tuple         # up and dn at its lock point (A)
    probes: dict            # drain currents with the control current off (A)
    levels: dict            # nbias, vbn, vbp and vpreset at its lock point (V)
    detector: DetectorRead  # the seed's detector and launch pair, the nominal pump
    pump: float             # its pump's charge over the compared cycle on the nominal detector's outputs, on its
                            # own nbias and vpreset (C)
    band1_preset: float     # less the first edge's lead (s)


def seed_read(folder, corner, cells, seed, band, vctrl, slope, band1_preset, nominal):
    """A seed's currents and bias levels at its own lock point, and its detector transient at the nominal lock point
    with the cells' bias moved as its own is, which moves fb's edge rate at the detector; its pump's transient
    follows once its band's nominal reference is read."""
    point = Point("lock", 1 / PERIOD, band, nominal.params.pump_table[band], vctrl)
    currents, probes, levels = operating_points(folder, corner, cells, seed, [point], nominal.nodesets,
                                                f"seed_{seed:03d}_op")
    moved = dataclasses.replace(nominal.detector, held={**nominal.detector.held, **bias_moved(nominal, vctrl, levels)})
    detector = detector_read(folder, corner, cells, seed, moved, f"seed_{seed:03d}_detector")
    return SeedRead(seed, point, slope, currents["lock"], probes, levels, detector, math.nan, band1_preset)


def bias_moved(nominal, vctrl, levels):
    """vbn and vbp at the nominal lock point moved by the seed's offset from the nominal die's at its own level."""
    return {node: nominal.detector.held[node] + levels[node] - float(np.interp(vctrl, BIAS_CURVE, nominal.curve[node]))
            for node in BIAS_NETS}


def pump_read(folder, corner, cells, read, nominal):
    reference = nominal.bands[read.point.band]
    charge = pump_charge(folder, corner, cells, read.seed, reference.detector, f"seed_{read.seed:03d}_pump",
                         reference.pump_nodeset, {node: read.levels[node] for node in PUMP_HELD})
    return dataclasses.replace(read, pump=charge)


# the cells' bias

BIAS_CURVE = np.linspace(0.15, 0.50, 15)


def bias_curve(folder, corner, cells, nodesets):
    """vbn and vbp of the nominal die against vctrl, with the pump off."""
    run = spice.Run(folder / "match_bias_curve", corner)
    lines = [*op_body(corner, cells, None, Point("curve", 1 / PERIOD, 0, 0, BIAS_CURVE[0]), "off", nodesets["off"]),
             ".control", "set numdgt=10"]
    for index, level in enumerate(BIAS_CURVE):
        lines += [f"alter vhold dc = {level:.5f}", "op"]
        for node in BIAS_NETS:
            lines += [f"let value = v({node})", f"echo curve_{index}_{node} = $&value"]
    values = read_echoes(run.simulate("\n".join(lines + [".endc"]), []),
                         [f"curve_{index}_{node}" for index in range(len(BIAS_CURVE)) for node in BIAS_NETS])
    return {node: np.array([values[f"curve_{index}_{node}"] for index in range(len(BIAS_CURVE))]) for node in BIAS_NETS}


# a seed's figures

@dataclasses.dataclass
class Seed:
    read: SeedRead
    updn_pct: float         # (up - dn) over their mean at its lock point
    nominal: float          # the nominal die's static error in the seed's band (s)
    pump_shift: float       # the pump's share of static error against the nominal die's in the same band (s)
    pump_reset_shift: float  # the same from the dc currents and the reset pulse, as the plan budgets it (s)
    detector_shift: float   # the detector's, the launch pair's and the cells' bias at fb's edge, against the
                            # nominal die's (s)
    gains: dict             # loop gain at its lock point and, estimated, at the range's lowest and highest
    probes_pct: dict        # each probe's drain current against nominal
    copies_pct: dict        # each copy's current over the nbias diode's, against nominal

    @property
    def static(self):
        return self.nominal + self.pump_shift + self.detector_shift


def reset_shift(currents, nominal, reset):
    """Up and dn carry equal charge where the up pulse is longer than the dn pulse by the reset pulse times
    dn/up - 1; the seed's against the nominal die's."""
    (up, dn), (up0, dn0) = currents, nominal
    return reset * (dn / up - dn0 / up0)


def figures(read, nominal):
    """A seed's figures, estimated from its reads. The nominal die's static error in a band is its staircase's at the
    lock point moved by its detector transients' difference between the bands. The loop gain at the seed's lock point
    is the model's charge gain at its level and code, times its pump current against the nominal die's in that band,
    times its own slope over the capacitor; at the range's lowest and highest, the model's gain takes the same
    current ratio and the seed's slope against the model's at the seed's lock point."""
    band = nominal.bands[read.point.band]
    up, dn = read.currents
    ratio = (up + dn) / sum(band.currents)
    params = nominal.params
    gains = {"lock": params.charge_gain(read.point.vctrl, read.point.code) * ratio * abs(read.slope) / params.cap}
    slope_ratio = read.slope / params.line_slope(read.point.band, read.point.vctrl)
    for other in nominal.ranges:
        gains[other.name] = other.gain * ratio * slope_ratio
    probes_pct = {name: 100 * (read.probes[name] / nominal.probes[name] - 1) for name in PROBES}
    copies_pct = {name: 100 * ((read.probes[name] / read.probes["nbias"]) / (nominal.probes[name] / nominal.probes["nbias"])
                               - 1) for name in PROBES if name != "nbias"}
    in_band = nominal.staircase.static + band.detector.line_error - nominal.detector.line_error
    # the seed's pump carries its own current, so its charge moves with the error by that much more
    return Seed(read, 200 * (up - dn) / (up + dn), in_band,
                -(read.pump - band.pump_charge) / (band.detector.slope * ratio),
                reset_shift(read.currents, band.currents, nominal.staircase.reset),
                line_error(read.detector, nominal.detector.slope) - nominal.detector.line_error,
                gains, probes_pct, copies_pct)


def worst_seeds(seeds, count=CONFIRMED):
    return sorted(seeds, key=lambda seed: -abs(seed.static))[:count]


def confirm(folder, corner, cells, seed):
    """The seed's staircase at its own lock point, centred on its estimate."""
    center = round(seed.static / 2e-12) * 2e-12
    return staircase(folder, corner, cells, seed.read.seed, seed.read.point, center)


def spread(values):
    """Worst magnitude, mean and sample sigma, as the slave bench takes its quarter-tap figures."""
    values = np.asarray(values, dtype=float)
    return measure.worst_abs(values), float(np.mean(values)), float(np.std(values, ddof=1))


def report(seeds, nominal, confirmed):
    """Every seed's figures, then the worst, mean and sigma of each; confirmed pairs a seed with its staircase."""
    for item in seeds:
        read = item.read
        print(f"seed {read.seed}: band {read.point.band}, code {read.point.code}, vctrl {read.point.vctrl:.5f} V, "
              f"slope {read.slope * 1e9:.4f} ps/mV, up-dn {item.updn_pct:+.2f}%, static {item.static * 1e12:+.2f} ps "
              f"(nominal {item.nominal * 1e12:+.2f}, pump {item.pump_shift * 1e12:+.2f}, from dc "
              f"{item.pump_reset_shift * 1e12:+.2f}, detector and launch {item.detector_shift * 1e12:+.2f}), "
              + ", ".join(f"K {name} {value:.4f}" for name, value in item.gains.items()) + ", "
              + ", ".join(f"{name} {value:+.2f}%" for name, value in item.probes_pct.items())
              + f", band 1 at vpreset {read.band1_preset * 1e12:.1f} ps")

    print(f"nominal_static_error_ps = {nominal.staircase.static * 1e12:.3f}")
    print(f"nominal_static_error_pins_ps = {nominal.staircase.pins * 1e12:.3f}")
    print(f"nominal_launch_skew_ps = {nominal.staircase.skew * 1e12:.3f}")
    print(f"nominal_reset_ps = {nominal.staircase.reset * 1e12:.2f}")
    for band, reference in sorted(nominal.bands.items()):
        print(f"nominal band {band}: code {reference.detector.point.code} at {reference.detector.point.vctrl:.4f} V, up "
              f"{reference.currents[0] * 1e6:.4f} uA, dn {reference.currents[1] * 1e6:.4f} uA, detector transient "
              f"{reference.detector.line_error * 1e12:+.3f} ps, charge slope {reference.detector.slope * 1e3:.5f} fC/ps")
    for name, value in nominal.probes.items():
        print(f"nominal_{name}_ua = {value * 1e6:.4f}")
    print(f"nominal_band1_preset_ps = {nominal.band1_preset * 1e12:.2f}")
    print("note: each seed's loop gain and static error are estimates: the gain from simulated operating-point "
          "currents at the seed's own lock point with its own line slope (at the range's lowest and highest, the "
          "model's gain scaled by them), the static error from short transients of the seed's detector and launch "
          "pair on the cells' bias as its own moves it, and of its pump on its own nbias; the staircases read the "
          "static error of the worst seeds again")
    print(f"seeds_read_by_transient = {len(seeds)}")
    print(f"seeds_read_by_staircase = {len(confirmed)}")

    worst, mean, sigma = spread([item.updn_pct for item in seeds])
    print(f"updn_worst_pct = {abs(worst):.3f}")
    print(f"updn_mean_pct = {mean:.3f}")
    print(f"updn_sigma_pct = {sigma:.3f}")
    for name, values in (("pump", [item.pump_shift for item in seeds]),
                         ("pump_dc", [item.pump_reset_shift for item in seeds]),
                         ("detector", [item.detector_shift for item in seeds]),
                         ("estimate", [item.static for item in seeds])):
        worst, mean, sigma = spread(values)
        print(f"static_error_{name}_worst_ps = {abs(worst) * 1e12:.3f}")
        print(f"static_error_{name}_mean_ps = {mean * 1e12:.3f}")
        print(f"static_error_{name}_sigma_ps = {sigma * 1e12:.3f}")
    for item, found in confirmed:
        print(f"seed {item.read.seed} staircase: static {found.static * 1e12:+.3f} ps against {item.static * 1e12:+.3f} ps "
              f"estimated (pins {found.pins * 1e12:+.3f}, skew {found.skew * 1e12:+.3f}), reset {found.reset * 1e12:.2f} ps")
    confirmed_worst = max(abs(found.static) for _, found in confirmed)
    print(f"static_error_confirmed_worst_ps = {confirmed_worst * 1e12:.3f}")
    # the row takes the larger of the estimates over every seed and the staircases of the worst
    print(f"static_error_worst_ps = {max(confirmed_worst, max(abs(item.static) for item in seeds)) * 1e12:.3f}")

    gains = [value for item in seeds for value in item.gains.values()]
    lock_gains = [item.gains["lock"] for item in seeds]
    print(f"gain_lock_min = {min(lock_gains):.4f}")
    print(f"gain_lock_max = {max(lock_gains):.4f}")
    print(f"gain_min = {min(gains):.4f}")
    print(f"gain_max = {max(gains):.4f}")
    for name in PROBES:
        worst, _, sigma = spread([item.probes_pct[name] for item in seeds])
        print(f"{name}_worst_pct = {abs(worst):.3f}")
        print(f"{name}_sigma_pct = {sigma:.3f}")
        if name != "nbias":
            worst, _, sigma = spread([item.copies_pct[name] for item in seeds])
            print(f"{name}_copy_worst_pct = {abs(worst):.3f}")
            print(f"{name}_copy_sigma_pct = {sigma:.3f}")
    fixed = [value for item in seeds for name, value in item.probes_pct.items() if name in FIXED]
    print(f"fixed_current_worst_pct = {abs(measure.worst_abs(fixed)):.3f}")
    presets = [item.read.band1_preset for item in seeds]
    print(f"band1_preset_min_ps = {min(presets) * 1e12:.2f}")
    print(f"band1_preset_max_ps = {max(presets) * 1e12:.2f}")


# the bench

def band1_preset(folder, corner, cells, seed, vpreset, lead, nodesets, tag):
    """Band 1's delay at vpreset, read on the first edge from rest less its lead on a running line."""
    try:
        (read,), _ = slave.master_reads(folder, corner, cells, seed, [(1, vpreset, "first")], tag, nodesets.get(1))
    except slave.LateRead:
        (read,), _ = slave.master_reads(folder, corner, cells, seed, [(1, vpreset, "first_long")], f"{tag}_long",
                                        nodesets.get(1))
    return read["delay"] - lead


def sample(folder, corner, cells, seed, band, level, slope, lead, nodesets, nominal):
    """A seed's search for its own lock, as the slave bench searches it, and its reads there."""
    try:
        found, read, _, points, _ = slave.search(folder, corner, cells, seed, band, level, slope, f"seed{seed}",
                                                 nodesets, lead, SEARCH_TOLERANCE)
    except slave.NoLock as error:
        return str(error)
    (v0, d0), (v1, d1) = points[-2], points[-1]
    level = min(max(slave.secant(points, PERIOD), read["vpreset"]), corner.vdd)
    preset = band1_preset(folder, corner, cells, seed, read["vpreset"], lead, nodesets, f"seed{seed}_band1_preset")
    return seed_read(folder, corner, cells.table, seed, found, level, (d1 - d0) / (v1 - v0), preset, nominal)


def bench_match(folder, corner, samples, workers):
    cells = slave.Cells.load()
    cells.table.update(cell_table(""))
    band, read, _, slope, lead, _ = slave.nominal(folder, corner, cells, 1)
    print(f"nominal: band {band}, lock at {read['vctrl']:.5f} V, {slope * 1e9:.4f} ps/mV there")
    nodesets = slave.master_nodesets(folder, corner, cells, band, read["vctrl"])
    preset = band1_preset(folder, corner, cells, None, read["vpreset"], lead, nodesets, "nominal_band1_preset")
    nominal = nominal_figures(folder, corner, cells.table, band, read["vctrl"], preset)
    seeds = slave.seed_block(samples)
    # one process a worker, so that no worker waits on another's ngspice run
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        stair = pool.submit(staircase, folder, corner, cells.table, None, nominal.point, 0.0)
        reads = [job.result() for job in [pool.submit(sample, folder, corner, cells, seed, band, read["vctrl"], slope,
                                                      lead, nodesets, nominal) for seed in seeds]]
        unlocked = [(seed, entry) for seed, entry in zip(seeds, reads) if isinstance(entry, str)]
        if unlocked:
            for seed, reason in unlocked:
                print(f"seed {seed}: no lock at {PERIOD * 1e12:.0f} ps, {reason}")
            raise RuntimeError(f"{len(unlocked)} of {len(seeds)} seeds' master lines cannot span one period")

        # the nominal die in every band that a seed locks in, each seed's pump there, then the worst seeds' staircases
        add_bands(folder, corner, cells.table, nominal, reads, pool)
        reads = list(pool.map(pump_read, *zip(*[(folder, corner, cells.table, entry, nominal) for entry in reads])))
        nominal.staircase = stair.result()
        found = [figures(entry, nominal) for entry in reads]
        worst = worst_seeds(found)
        confirmed = list(zip(worst, pool.map(confirm, *zip(*[(folder, corner, cells.table, item) for item in worst]))))
    print(f"seeds = {seeds[0]} to {seeds[-1]}")
    print(f"sigma_one_fin_mv = {mismatch.SIGMA_ONE_FIN * 1e3:g}")
    report(found, nominal, confirmed)
    print(f"staircase_cpu_s = {nominal.staircase.cpu + sum(entry.cpu for _, entry in confirmed):.1f}")


def bench_detector(folder, corner, samples, workers):
    """The detector and launch pair share alone, at the nominal lock point, for sizing them: no search and no pump."""
    cells = slave.Cells.load()
    cells.table.update(cell_table(""))
    band, read, _, _, lead, _ = slave.nominal(folder, corner, cells, 1)
    nominal = nominal_figures(folder, corner, cells.table, band, read["vctrl"], math.nan)
    reference = nominal.detector
    seeds = slave.seed_block(samples)
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        reads = list(pool.map(detector_read, *zip(*[(folder, corner, cells.table, seed, reference,
                                                     f"seed_{seed:03d}_detector") for seed in seeds])))
    shifts = [line_error(entry, reference.slope) - reference.line_error for entry in reads]
    print(f"nominal_detector_transient_error_ps = {reference.line_error * 1e12:.3f}")
    worst, mean, sigma = spread(shifts)
    print(f"static_error_detector_worst_ps = {abs(worst) * 1e12:.3f}")
    print(f"static_error_detector_mean_ps = {mean * 1e12:.3f}")
    print(f"static_error_detector_sigma_ps = {sigma * 1e12:.3f}")


def reads_early(delay, period):
    """The early sampler's reading of a line from rest at vpreset: fb's level at the reference edge, high where the
    line's edge came less than half a period ahead of it, so a line under half a period reads late."""
    return ((period - delay) / period) % 1.0 < 0.5


def kept_band(delays, period):
    """The band that dll_ctrl's search keeps from the lines' delays at vpreset, band 0 up: the first that reads late,
    except that band 0 read late is kept only where band 1 reads late too, since a line under half a period reads
    late; None where the delays run out first."""
    for band, delay in enumerate(delays):
        if reads_early(delay, period):
            continue
        if band > 0:
            return band
        if len(delays) < 2:
            return None
        if not reads_early(delays[1], period):
            return 0
    return None


def search_reads(folder, corner, cells, seed, period, lead, nodesets):
    """Each band's delay at vpreset from band 0 up, until the search's band is known and the line is past one period;
    returns the delays and the band that the search keeps."""
    (first,), _ = slave.master_reads(folder, corner, cells, seed, [(0, 0.3, "first_long")], f"seed{seed}_search_start",
                                     nodesets.get(0))
    delays = []
    for band in range(plant.BANDS):
        # a line that the search at 1.25 GHz reads can run past 1 ns at slow
        (read,), _ = slave.master_reads(folder, corner, cells, seed, [(band, first["vpreset"], "first_slow")],
                                        f"seed{seed}_search_band{band}", nodesets.get(band))
        delays.append(read["delay"] - lead)
        if kept_band(delays, period) is not None and delays[-1] >= period:
            break
    return delays, kept_band(delays, period)


def bench_search(folder, corner, samples, workers, fref):
    """The band search's test on every seed's master line at fref: the band it keeps against the first band whose line
    at vpreset spans one period."""
    period = 1 / fref
    cells = slave.Cells.load()
    _, _, _, _, lead, _ = slave.nominal(folder, corner, cells, 1)
    nodesets = slave.master_nodesets(folder, corner, cells, 1, 0.3)
    seeds = slave.seed_block(samples)
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        found = list(pool.map(search_reads, *zip(*[(folder, corner, cells, seed, period, lead, nodesets)
                                                   for seed in seeds])))
    wrong = 0
    for seed, (delays, kept) in zip(seeds, found):
        right = next((band for band, delay in enumerate(delays) if delay >= period), None)
        wrong += kept != right
        print(f"seed {seed}: delays at vpreset " + ", ".join(f"{delay * 1e12:.1f}" for delay in delays)
              + f" ps, the search keeps band {kept}, the line spans one period first in band {right}")
    band1 = [delays[1] for delays, _ in found if len(delays) > 1]
    print(f"search_fref_ghz = {fref / 1e9:g}")
    print(f"search_wrong_seeds = {wrong}")
    if band1:
        print(f"band1_preset_min_ps = {min(band1) * 1e12:.2f}")
        print(f"band1_half_period_margin_ps = {(min(band1) - period / 2) * 1e12:.2f}")
    print("note: each band's delay is the first edge from rest at vpreset less the nominal line's lead; the sampler's "
          "reading is applied to it, as the model applies it")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--detector", action="store_true",
                        help="the detector and launch pair share alone, at the nominal lock point")
    parser.add_argument("--search", type=float, default=None, metavar="FREF",
                        help="the band search's test on every seed's master line at this reference")
    args = parser.parse_args()
    if args.samples < 2:
        parser.error("the figures need two samples or more")
    corner = spice.corner(args.corner)
    folder = pathlib.Path(args.folder or spice.ROOT / "build" / "match" / corner.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    started = time.time()
    if args.search:
        bench_search(folder, corner, args.samples, args.workers, args.search)
    else:
        (bench_detector if args.detector else bench_match)(folder, corner, args.samples, args.workers)
    print(f"bench_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start_cpu:.1f}")
    print(f"bench_wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
