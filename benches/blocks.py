"""Block measurements that the phase-domain model takes its parameters from, made at the corner being judged."""

import concurrent.futures
import math
import re

import numpy as np

import charge
import loop_tops
import measure
import spice

BANDS = 8
EDGE = 15e-12
LINE_STEP = 4e-12
# slowest line of all corners plus room for its output edge
LINE_STOP = 1.75e-9
BAND_STEP = 1.17
# Each band runs at a period under its fastest delay. Band 3 at tt and vpreset reads 616.8 ps at 0.73 of its delay,
# 617.8 ps at one period, as in the loop, and 613.9 ps at 1.2. The third edge of a train lies within 0.5 ps of
# the tenth, and the fourth is read.
TRAIN_PERIOD = 280e-12
TRAIN_EDGES = 4
TRAIN_START = 50e-12
# The tuning curve steps vctrl in one running transient. Each level reads the second edge launched after the step,
# because the edge ahead of the read one must run at the same level. At tt, band 5 reads within 0.03 ps of a train
# from rest with two edges and up to 1.7 ps off with one, and a 200 ps settle reads the same as 50 ps.
LEVEL_SETTLE = 50e-12
LEVEL_EDGES = 2
LEVEL_MARGIN = 50e-12
# control points of the tuning curve, with vpreset added at each corner
LINE_POINTS = [0.0, 0.1, 0.15, 0.175, 0.2, 0.285, 0.31, 0.335, 0.36, 0.39, 0.42, 0.45, 0.5, 0.55, 0.6, 0.7]
# The model bench thins the flat ends of the curve, since every lock interval lies from vpreset to 0.38 V (CI run of
# fb602f4), and reads each level as soon as the falling edge ahead of the read edge runs at it. At tt, bands 3 and 7
# read within 0.011 ps of the full schedule at every shared level.
MODEL_POINTS = [0.0, 0.2, 0.285, 0.31, 0.335, 0.36, 0.39, 0.45, 0.7]
MODEL_SETTLE = 25e-12
MODEL_EDGES = 1.5
MODEL_MARGIN = 25e-12
# bands between the two measured ones hold for a geometric bound on their slowest delay; at tt, slow and fast the
# ladder lies within 0.4% of geometric (CI run of fb602f4)
BOUND_MARGIN = 0.03


class LateEdge(RuntimeError):
    """A read edge of the stepped run arrived after its level had ended: the hold was too short for the line."""


def clock(name, node, period, delay, vdd, width=None):
    width = period / 2 - EDGE if width is None else width
    return f"v{name} {node}_source 0 pulse(0 {vdd} {delay:.4e} {EDGE:.1e} {EDGE:.1e} {width:.4e} {period:.4e})\n" \
           f"r{name} {node}_source {node} 200\n"


def edge_source(name, node, rises, highs, vdd):
    """A clock of real edges through 200 ohm, rising at each of rises and high for the matching time of highs."""
    points = ["0 0"]
    for rise, high in zip(rises, highs):
        fall = rise + high
        points += [f"{rise:.5e} 0", f"{rise + EDGE:.5e} {vdd}", f"{fall:.5e} {vdd}", f"{fall + EDGE:.5e} 0"]
    return f"v{name} {node}_source 0 pwl({' '.join(points)})\n" f"r{name} {node}_source {node} 200\n"


def burst(name, node, period, delay, edges, vdd):
    """A strobe of real edges, low until delay and then edges rising edges at period, low after the last."""
    return edge_source(name, node, [delay + edge * period for edge in range(edges)], [period / 2] * edges, vdd)


def stepped_clock(name, node, period, delay, vdd, cycles, step_edge, step):
    """A clock of real edges whose rising edges from step_edge on come step later: a phase step of the reference."""
    # the one long cycle keeps its high half, so the step falls on the low half before it
    rises = [delay + edge * period + (step if edge >= step_edge else 0.0) for edge in range(cycles)]
    return edge_source(name, node, rises, [period / 2] * cycles, vdd)


def period_clock(name, node, periods, delay, vdd):
    """A clock of real edges whose cycles last periods in turn, each high for half its own period: its rising edges."""
    rises = delay + np.concatenate([[0.0], np.cumsum(periods)[:-1]])
    return edge_source(name, node, rises, [period / 2 for period in periods], vdd), rises


def train_period(band):
    """Reference period of a band's running-line measurement, at or below the band's fastest delay at every corner."""
    return TRAIN_PERIOD * BAND_STEP ** band


def line_deck(corner, band_points, stop=LINE_STOP):
    """Master line driven by a clock train, one run a (band, vctrl) of band_points (vctrl None is vpreset).

    Each run launches TRAIN_EDGES rising edges at the band's train period. The first point of the list sets how
    long the others run after their last edge, so put the slowest first.
    """
    lines = [
        "vsupply vdd 0 {vdd}",
        "xbias nbias vdd 0 bias_gen",
        "vctrl vctrl 0 0",
        "xctrl vctrl nbias vbn vbp vdd 0 ctrl_bias",
        # The rest of the master's starving gates on vbn and vbp. The lanes' gates sit behind their bias filters,
        # which carry no current, and would only make each level settle over their 43 ns.
        *loop_tops.chip_bias_load(skip={"xmaster.xline"}, isolated=False),
        "xpreset nbias vpreset vdd 0 preset_replica",
        "vband0 band0 0 0", "vband1 band1 0 0", "vband2 band2 0 0",
        clock("ref", "ref_pin", train_period(0), TRAIN_START, "{vdd}"),
        "xdriver1 0 vdd ref_pin ref_buffered INVx1_ASAP7_75t_L",
        "xdriver2 0 vdd ref_buffered line_in INVx1_ASAP7_75t_L",
        "xline line_in line_out " + " ".join(f"tap{k}" for k in range(16)) + " vbn vbp band0 band1 band2 vdd 0 delay_line",
        "xload 0 vdd line_out feedback INVx1_ASAP7_75t_L",
        ".control", "set wr_singlescale", "set wr_vecnames", "op", "let preset = v(vpreset)", "set preset_level = \"$&preset\"",
        "echo \"vpreset_v = $preset_level\"",
        f"set tail_time = {stop:.4e}",
    ]
    for index, (band, vctrl) in enumerate(band_points):
        period = train_period(band)
        last_edge = TRAIN_START + (TRAIN_EDGES - 1) * period
        for bit in range(3):
            lines.append(f"alter vband{bit} dc = {corner.vdd if band >> bit & 1 else 0}")
        lines.append("alter vctrl dc = $preset_level" if vctrl is None else f"alter vctrl dc = {vctrl}")
        lines.append(f"alter @vref[pulse] = [ 0 {corner.vdd} {TRAIN_START:.4e} {EDGE:.1e} {EDGE:.1e} "
                     f"{period / 2 - EDGE:.4e} {period:.4e} ]")
        lines += [f"let stop = {last_edge:.4e} + $tail_time", f"tran {LINE_STEP:.0e} $&stop",
                  f"wrdata probe_{index}.txt v(line_in) v(line_out)"]
        if index == 0:
            # the others run 150 ps past the slowest delay after their last edge
            lines += ["let half = v(vdd)[0] / 2", "let slowest = 0",
                      f"meas tran slowest when v(line_out)=$&half rise={TRAIN_EDGES}",
                      f"let tail = slowest - {last_edge:.4e} + 150p", f"if tail > {stop:.4e}", f"let tail = {stop:.4e}", "end",
                      "set tail_time = \"$&tail\"", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def train_delays(path, vdd):
    """Delay of the last edge of a train, and how far it moved from the edge before; inf where the output fell short."""
    data = measure.read_wrdata(path, ["v(line_in)", "v(line_out)"])
    start = measure.crossings(data["time"], data["v(line_in)"], vdd / 2, "rise")
    end = measure.crossings(data["time"], data["v(line_out)"], vdd / 2, "rise")
    if len(start) < TRAIN_EDGES:
        raise RuntimeError(f"{path}: {len(start)} input edges, expected {TRAIN_EDGES}")
    start = start[:TRAIN_EDGES]
    end = end[end > start[0]]
    if end.size < TRAIN_EDGES:
        return math.inf, math.inf
    delays = end[:TRAIN_EDGES] - start
    return float(delays[-1]), float(abs(delays[-1] - delays[-2]))


def line_delays(folder, corner, band_points, tag, stop=LINE_STOP):
    """Running line delay at each (band, vctrl); inf where the output did not rise. Returns delays, vpreset, run."""
    run = spice.Run(folder / tag, corner)
    log = run.simulate(line_deck(corner, band_points, stop), ["delay_line"])
    found = re.findall(r"vpreset_v = ([-0-9.e+]+)", log)
    if len(found) != 1:
        raise RuntimeError(f"{tag}: vpreset not printed once in {run.folder}/run.log")
    delays = [train_delays(run.folder / f"probe_{index}.txt", corner.vdd)[0] for index in range(len(band_points))]
    return delays, float(found[0]), run


def schedule(band, levels, slowest, settle=LEVEL_SETTLE, edges=LEVEL_EDGES, margin=LEVEL_MARGIN):
    """Times of a stepped control: (steps, reads, stop), where level k is applied from steps[k] and the train edge
    reads[k] is read at it. The first level reads the last edge of a train from rest, as line_deck does; every later
    level reads the edges-th edge launched after vctrl has settled at it, and holds until that edge has arrived.
    At edges = 1.5 the read edge is the first rising edge whose falling edge ahead launched after the settle."""
    period = train_period(band)
    steps, reads = [0.0], [TRAIN_EDGES - 1]
    for _ in levels[1:]:
        step = round(TRAIN_START + reads[-1] * period + slowest + margin, 13)
        steps.append(step)
        reads.append(math.ceil((step + EDGE + settle - TRAIN_START) / period + edges - 1))
    stop = round(TRAIN_START + reads[-1] * period + slowest + margin, 13)
    return steps, reads, stop


def stepped_deck(corner, band, levels, steps, stop):
    """Master line driven by a clock train at the band's train period, vctrl stepped through levels at steps."""
    period = train_period(band)
    points = [f"0 {levels[0]:.6g}"]
    for step, level, before in zip(steps[1:], levels[1:], levels):
        points += [f"{step:.6e} {before:.6g}", f"{step + EDGE:.6e} {level:.6g}"]
    body = line_deck(corner, []).split(".control")[0]
    body = body.replace("vctrl vctrl 0 0", f"vctrl vctrl 0 pwl({' '.join(points)})")
    bits = [f"vband{bit} band{bit} 0 {corner.vdd if band >> bit & 1 else 0}" for bit in range(3)]
    for bit in range(3):
        body = body.replace(f"vband{bit} band{bit} 0 0", bits[bit])
    body = body.replace(clock("ref", "ref_pin", train_period(0), TRAIN_START, "{vdd}"),
                        clock("ref", "ref_pin", period, TRAIN_START, "{vdd}"))
    # keeping only the written nodes takes 12% off the run (band 3 at tt) and writes the same record
    return body + "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "save v(line_in) v(line_out) v(vctrl)",
                             f"tran {LINE_STEP:.0e} {stop:.6e}", "wrdata stepped.txt v(line_in) v(line_out) v(vctrl)", ".endc"])


def stepped_delays(path, vdd, levels, steps, reads, stop):
    """Delay of each level's read edge; each must launch with vctrl at its level and arrive before the next step."""
    data = measure.read_wrdata(path, ["v(line_in)", "v(line_out)", "v(vctrl)"])
    time = data["time"]
    if abs(time[-1] - stop) > 0.02e-12:
        raise RuntimeError(f"{path}: ends at {time[-1]:.4e} s, not at {stop:.4e} s")
    start = measure.crossings(time, data["v(line_in)"], vdd / 2, "rise")
    end = measure.crossings(time, data["v(line_out)"], vdd / 2, "rise")
    end = end[end > start[0]]
    ends = steps[1:] + [stop]
    delays = []
    for level, read, close in zip(levels, reads, ends):
        if len(end) <= read < len(start):
            raise LateEdge(f"{path}: edge {read} at vctrl {level:.4f} V launched but never arrived")
        if read >= min(len(start), len(end)):
            raise RuntimeError(f"{path}: edge {read} read at vctrl {level:.4f} V, but {len(start)} launched and "
                               f"{len(end)} arrived")
        applied = float(np.interp(start[read], time, data["v(vctrl)"]))
        if abs(applied - level) > 1e-6:
            raise RuntimeError(f"{path}: edge {read} at vctrl {level:.4f} V launched at {applied:.4f} V")
        if end[read] > close:
            raise LateEdge(f"{path}: edge {read} at vctrl {level:.4f} V arrived after the level ended")
        delays.append(float(end[read] - start[read]))
    return delays


def curve_levels(corner, points, vpreset):
    """Control levels of a tuning curve in rising order: points below vdd, and vpreset."""
    levels = [0.0]
    for level in [min(level, corner.vdd) for level in points[1:]] + [vpreset]:
        if all(abs(level - other) > 1e-3 for other in levels):
            levels.append(level)
    # Levels rise, so every step is small. Read last, after the step down from vdd, vpreset came 0.5 ps fast at slow.
    return sorted(levels)


def tuning_curve(folder, corner, band, tag, points=LINE_POINTS, bound=None, vpreset=None, settle=LEVEL_SETTLE,
                 edges=LEVEL_EDGES, margin=LEVEL_MARGIN):
    """One band's line delay at points and vpreset, in rising vctrl: (levels, delays, vpreset).

    A first run reads the slowest point, vctrl 0, from rest, and gives vpreset and how long each level must hold;
    a second steps vctrl through every level in one transient. Given a bound on the slowest delay and vpreset, the
    first run is left out, unless an edge outlasts its level.
    """
    measured = bound is None
    if measured:
        delays, vpreset, _ = line_delays(folder, corner, [(band, 0.0)], f"{tag}_slowest")
        if not math.isfinite(delays[0]):
            raise RuntimeError(f"band {band}: line output did not rise within {LINE_STOP:.2e} s at vctrl 0")
        bound = delays[0]
    levels = curve_levels(corner, points, vpreset)
    try:
        steps, reads, stop = schedule(band, levels, bound, settle, edges, margin)
        run = spice.Run(folder / tag, corner)
        run.simulate(stepped_deck(corner, band, levels, steps, stop), ["delay_line"])
        stepped = stepped_delays(run.folder / "stepped.txt", corner.vdd, levels, steps, reads, stop)
    except LateEdge:
        if measured:
            raise
        # the bound fell short of the line: measure the slowest delay and step again
        return tuning_curve(folder, corner, band, f"{tag}_rerun", points, None, None, settle, edges, margin)
    return np.array(levels), np.array(stepped), vpreset


def slowest_bounds(folder, corner, pool):
    """Bounds on every band's delay at vctrl 0, from runs of the first and last band, and vpreset."""
    runs = list(pool.map(lambda band: line_delays(folder, corner, [(band, 0.0)], f"line_band{band}_slowest"),
                         [0, BANDS - 1]))
    first, last = runs[0][0][0], runs[1][0][0]
    if not (math.isfinite(first) and math.isfinite(last)):
        raise RuntimeError(f"line output did not rise within {LINE_STOP:.2e} s at vctrl 0 in band 0 or {BANDS - 1}")
    ratio = (last / first) ** (1 / (BANDS - 1))
    bounds = [first * ratio ** band * (1 + BOUND_MARGIN) for band in range(BANDS)]
    bounds[0], bounds[-1] = first, last
    return bounds, runs[0][1]


def staircase(folder, corner, period, code, level, errors, tag, band=0, fine=False):
    """One pump staircase: the net charge a cycle per unit code at each error, in the order given, and its folder.
    fine keeps the 2 ps step."""
    steps = [charge.FINE_STEP] if fine or corner.temp < 0 else [charge.MAX_STEP, charge.FINE_STEP]
    run, _ = spice.simulate_at_steps(lambda attempt: folder / tag, corner,
                                     lambda step: charge.deck(corner, period, code, level, errors, step, band),
                                     steps, [], f"staircase {tag}")
    return np.asarray(charge.parse(run.folder, period, errors, corner.vdd)) / code, run.folder


def pump_charge(folder, corner, period, code, levels, tag, band=0, errors=None):
    """The pump's charge table at each control level: errors in rising order and a row of charges a level. errors, in
    the staircase's order, default to charge.default_errors.

    The line cells in front of fb move the error at the detector's pins, which the loop's own error equals, from the
    requested one by up to 5 ps, and differently at each level, so each row is read at the requested errors from its
    own errors at the pins.
    """
    # the run keeps the staircase's alternating order, since a one-sided sweep would move the pump's dummy node
    requested = charge.default_errors(period) if errors is None else list(errors)
    order = np.argsort(requested)

    def row(index, level):
        values, run_folder = staircase(folder, corner, period, code, level, requested, f"{tag}_{index}", band)
        return staircase_row(run_folder, period, requested, values, np.asarray(requested)[order], corner.vdd)

    # one worker a level, each in its own run folder
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(levels)) as pool:
        rows = list(pool.map(row, range(len(levels)), levels))
    return np.asarray(requested)[order].tolist(), rows


def staircase_row(run_folder, period, requested, values, wanted, vdd):
    """A staircase's charges at the wanted errors, read from its own errors at the detector's pins. Cycles after the
    requested ones (a window staircase's extra steps) are left out."""
    seen = np.asarray(charge.errors_seen(run_folder, period, requested, vdd))
    order = np.argsort(requested)
    return resample(seen[order], np.asarray(values)[:len(requested)][order], np.asarray(wanted)).tolist()


def resample(errors, charges, wanted):
    """Charges at the wanted errors, linear between the measured ones and along the end segments beyond them."""
    if np.any(np.diff(errors) <= 0):
        raise RuntimeError(f"errors at the detector's pins do not rise with the requested ones: {errors * 1e12}")
    inside = np.interp(wanted, errors, charges)
    low = charges[0] + (wanted - errors[0]) * (charges[1] - charges[0]) / (errors[1] - errors[0])
    high = charges[-1] + (wanted - errors[-1]) * (charges[-1] - charges[-2]) / (errors[-1] - errors[-2])
    return np.where(wanted < errors[0], low, np.where(wanted > errors[-1], high, inside))


# The loads are read with vctrl held at its level through a resistor. The idle pump leaks about 5 nA at tt, which held
# vctrl at 0.03 V through 1 Gohm in place of 0.25 V; through 100 kohm it stays within 1 mV. The capacitance comes from
# the imaginary part of the admittance, which the resistor does not touch.
HOLD_RESISTANCE = 1e5
HOLD_OFFSET = 5e-3


def load_probe(level=None, vctrl="vctrl", vbn="vbn", vbp="vbp"):
    """Control lines that read, from an ac current into vctrl, the capacitance on vctrl at 1 MHz and the frequency at
    which vbn and vbp fall 3 dB behind vctrl; with a level, an operating point first prints vctrl's offset from it."""
    lines = [".control"]
    if level is not None:
        lines += ["op", f"let offset = v({vctrl}) - {level}", "print offset"]
    lines += ["ac dec 20 1meg 20g",
             f"let capacitance = imag(1 / v({vctrl})[0]) / (2 * pi * real(frequency[0]))", "print capacitance"]
    for name, node in (("vbn", vbn), ("vbp", vbp)):
        lines += [f"let {name}_gain = db(v({node}) / v({vctrl})) - db(v({node})[0] / v({vctrl})[0])",
                  f"meas ac {name}_pole when {name}_gain=-3 fall=1"]
    return lines + [".endc"]


def read_loads(log, folder, plausible, offset=False):
    """Capacitance on vctrl and the poles of vbn and vbp from a load_probe run, and with offset vctrl's offset from
    its level, which must lie within HOLD_OFFSET; a missing, repeated or implausible value raises. The capacitance
    range only rejects a measurement that went wrong and judges no design."""
    names = ("capacitance", "vbn_pole", "vbp_pole", *(["offset"] if offset else []))
    found = {name: [float(value) for value in re.findall(rf"(?m)^{name}\s*=\s*([-0-9.e+]+)", log)] for name in names}
    if any(len(values) != 1 for values in found.values()):
        raise RuntimeError(f"control loads not read once each in {folder}: {found}")
    loads = {name: values[0] for name, values in found.items()}
    if not plausible[0] < loads["capacitance"] < plausible[1] or not loads["vbn_pole"] > 0 < loads["vbp_pole"]:
        raise RuntimeError(f"control loads out of range in {folder}: {loads}")
    if offset and abs(loads["offset"]) > HOLD_OFFSET:
        raise RuntimeError(f"control loads read {loads['offset'] * 1e3:+.1f} mV off their level in {folder}")
    return loads


def bias_time(loads):
    """First-order time constant of vbn and vbp behind vctrl: the mean of the two poles' time constants, since half
    the cells switch through their nmos starving device and half through their pmos one."""
    return (1 / loads["vbn_pole"] + 1 / loads["vbp_pole"]) / (4 * math.pi)


def control_deck(corner, level, code):
    """Everything that hangs on vctrl, vbn and vbp on the chip (loop_cap, the idle pump, ctrl_bias, every line's
    starving gates and the bias and control wire), with vctrl held at level through 1 Gohm."""
    bits = [corner.vdd if code >> bit & 1 else 0 for bit in range(4)]
    lines = [
        "vsupply vdd 0 {vdd}",
        "xbias nbias vdd 0 bias_gen",
        "xpreset nbias vpreset vdd 0 preset_replica",
        "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}", "vpreset_en preset_en 0 0",
        *(f"vcode{bit} code{bit} 0 {value}" for bit, value in enumerate(bits)),
        "xpump up upb dn dnb code0 code1 code2 code3 nbias preset_en vpreset vctrl vdd 0 charge_pump",
        "xcap vctrl 0 loop_cap",
        "xctrl vctrl nbias vbn vbp vdd 0 ctrl_bias",
        *loop_tops.chip_bias_load(),
        "cwire vctrl 0 {2f*wire_scale}",
        f"vhold hold 0 {level}",
        f"rhold hold vctrl {HOLD_RESISTANCE:g}",
        "iprobe 0 vctrl dc 0 ac 1",
        *load_probe(level),
    ]
    return "\n".join(lines)


def control_loads(folder, corner, level, code, tag="capacitance", plausible=(10e-15, 100e-12)):
    """Capacitance on vctrl at level and the poles of vbn and vbp there. Ten times the loop capacitor must still
    read."""
    run = spice.Run(folder / tag, corner)
    log = run.simulate(control_deck(corner, level, code), [])
    return read_loads(log, run.folder, plausible, offset=True)
