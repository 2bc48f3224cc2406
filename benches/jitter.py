"""Random jitter at tap 4 of a lane, estimated from impulse sensitivities and device noise: charge kicks in one
transient of the lane's tap-4 path, .noise at the bias points of its cycle, the pump's and the biases' noise, all
shaped by the loop in model.noise."""

import concurrent.futures
import dataclasses
import json
import math
import re
import resource
import sys

import numpy as np

import blocks
import loop_tops
import measure
import mismatch
import slave
import spice

sys.path.insert(0, str(spice.ROOT))
from model import noise  # noqa: E402

PERIOD = 400e-12
STEP = PERIOD / 200
# largest steps of the transients in turn, where ngspice gives up on one time point at the first: a kick's edge lands
# on another breakpoint at some lock points (the kick run at fast with the loop capacitor tenfold stopped at 2 ps and
# ran at 1.5 and 1 ps)
STEPS = (STEP, 0.75 * STEP, 0.5 * STEP)
START = 50e-12
LANE = "xlane0"
LANE_LINE = f"{LANE} dqs_in vbn vbp band0 band1 band2 sel0 sel1 sel2 sel3 dqs_out vdd 0 slave_lane_cut"
STROBE_LOAD = "cstrobe dqs_out 0 20f"

# The kit's model cards set no flicker coefficients, so BSIM-CMG runs on these defaults of its own.
FLICKER = {"noia": 6.25e39, "noib": 3.125e24, "noic": 8.75e7}
FLICKER_SCALE = 10
SWEEP = (10e3, 2e9, 5)

# kicked nodes of the tap-4 path: name, net, whether it moves with dqs_out, kick charge
# Each charge keeps its largest shift near half a picosecond. At 3.5 times the cell's charge the shift reached 1.6 ps,
# and twice that charge read 11% low.
KICKED = [
    ("input_middle", f"{LANE}.xinput.middle", False, 0.02e-15),
    ("line_in", f"{LANE}.line_in", True, 0.04e-15),
    ("cell", f"{LANE}.xline.n2", True, 0.02e-15),
    ("tap", f"{LANE}.tap4", True, 0.012e-15),
    ("mux_pair", f"{LANE}.xmux.pair2", True, 0.012e-15),
    ("mux_quad", f"{LANE}.xmux.quad1", True, 0.012e-15),
    ("mux_half", f"{LANE}.xmux.half0", True, 0.012e-15),
    ("mux_tree", f"{LANE}.xmux.tree", True, 0.01e-15),
    ("mux_inverted", f"{LANE}.xmux.tree_inverted", False, 0.01e-15),
    ("mux_out", f"{LANE}.strobe", True, 0.03e-15),
    ("strobe_middle", f"{LANE}.xstrobe.middle", False, 0.08e-15),
    ("dqs_out", "dqs_out", True, 0.4e-15),
]
# path nodes held at their transient levels in the noise runs, besides the kicked ones
HELD = ["dqs_in", f"{LANE}.xline.n1", f"{LANE}.xline.n3", f"{LANE}.xline.n4", f"{LANE}.xline.n5"]
# kick instants: where the unkicked node crosses these shares of vdd
LEVELS = (0.1, 0.3, 0.5, 0.7, 0.9)
# the linearity check kicks the cell node at mid-swing with this multiple of its charge
LINEAR_NODE, LINEAR_SCALE = "cell", 2.0
KICK_FLAT, KICK_RAMP = 2e-12, 1e-12
WARMUP = 3
REFERENCE_CYCLE = 2
# vbn and vbp of the lane are stepped by this much, up then down, to read tap 4's delay slope
BIAS_STEP = 3e-3
BIAS_HOLD = 3
EDGES = ("rise", "fall")
# The pump's legs conduct for the detector's reset pulse in lock. The model bench does not measure that pulse, so the
# estimate takes the longest that the detector's budget allows.
PUMP_ON_TIME = 60e-12
LINEAR_TOLERANCE = 0.1
WORKERS = 3
# the path's noise runs go to this many decks at once, since they wait on the kick run and take as long
PATH_CHUNKS = 3


@dataclasses.dataclass(frozen=True)
class Kick:
    node: str
    edge: str       # the dqs_out edge that the node's transition leads to
    level: float
    cycle: int      # the launch cycle of that edge
    time: float
    charge: float


def node_entry(node):
    return next(entry for entry in KICKED if entry[0] == node)


def node_edge(node, edge):
    """The node's own transition that leads to dqs_out's edge."""
    return edge if node_entry(node)[2] else EDGES[1 - EDGES.index(edge)]


def launch(cycle, edge):
    """Mid-swing time of dqs_in's edge of a launch cycle at the source, before its 200 ohm."""
    return START + cycle * PERIOD + blocks.EDGE / 2 + (PERIOD / 2 if edge == "fall" else 0.0)


def lane_lines(band, filters):
    """The lane from its buffer to dqs_out, cut after cell 5, flat, with its bias filter's two resistors replaced by
    the lines given for them (n first)."""
    cells = slave.Cells.load().with_band(band)
    flat = mismatch.flatten(mismatch.instances(LANE_LINE), cells.table)
    names = {f"R{LANE}.rfilter_n": filters[0], f"R{LANE}.rfilter_p": filters[1]}
    lines = [names.pop(line.split()[0], line) for line in flat]
    if names:
        raise RuntimeError(f"the lane has no filter resistor {sorted(names)}")
    return lines


def fixed_lines(corner, band):
    return ["vsupply vdd 0 {vdd}", *slave.band_sources(corner, band),
            *(f"vsel{bit} sel{bit} 0 {corner.vdd if bit == 2 else 0}" for bit in range(4)), STROBE_LOAD]


def path_lines(corner, band, vctrl, shifts=("0", "0")):
    """The lane at sel = 4 on the chip's biases, with sources that shift its vbn and vbp from the master's."""
    filters = (f"vshift_n {LANE}.vbn_line vbn {shifts[0]}", f"vshift_p {LANE}.vbp_line vbp {shifts[1]}")
    return [*fixed_lines(corner, band), "xbias nbias vdd 0 bias_gen", f"vctrl vctrl 0 {vctrl:.7f}",
            "xctrl vctrl nbias vbn vbp vdd 0 ctrl_bias", *loop_tops.chip_bias_load(skip={LANE}),
            *lane_lines(band, filters)]


def transient_deck(corner, band, vctrl, cycles, saved, kicks=(), shifts=("0", "0"), step=STEP):
    lines = path_lines(corner, band, vctrl, shifts)
    lines.append(blocks.clock("dqs", "dqs_in", PERIOD, START, "{vdd}"))
    nets = {net for _, net, _, _ in KICKED}
    for index, net in enumerate(sorted(nets)):
        pulses = kick_points([kick for kick in kicks if node_entry(kick.node)[1] == net])
        if pulses:
            lines.append(f"ikick{index} 0 {net} pwl({pulses})")
    stop = START + cycles * PERIOD
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", f"save {' '.join(saved)}",
              f"tran {step / 10:.3e} {stop:.6e} 0 {step:.3e}", f"wrdata path.txt {' '.join(saved)}", ".endc"]
    return "\n".join(lines)


def kick_points(kicks):
    """A current pulse of each kick's charge centred on its time, as pwl points."""
    points = ["0 0"]
    for kick in sorted(kicks, key=lambda kick: kick.time):
        current = kick.charge / (KICK_FLAT + KICK_RAMP)
        start = kick.time - KICK_FLAT / 2 - KICK_RAMP
        points += [f"{start:.6e} 0", f"{start + KICK_RAMP:.6e} {current:.6e}",
                   f"{start + KICK_RAMP + KICK_FLAT:.6e} {current:.6e}", f"{start + 2 * KICK_RAMP + KICK_FLAT:.6e} 0"]
    return " ".join(points) if len(points) > 1 else ""


def bias_shifts(first_cycle):
    """pwl of the vbn and vbp shifts, each up for BIAS_HOLD cycles and then down for as many, from first_cycle; the
    cycles whose edges read each level."""
    hold = BIAS_HOLD * PERIOD
    begin = START + first_cycle * PERIOD - 0.25 * PERIOD
    reads, shapes = {}, []
    for index, name in enumerate(("vbn", "vbp")):
        points = ["0 0"]
        for turn, sign in enumerate((1, -1)):
            at = begin + (2 * index + turn) * hold
            before = 0.0 if turn == 0 else BIAS_STEP
            points += [f"{at:.6e} {before:.6g}", f"{at + blocks.EDGE:.6e} {sign * BIAS_STEP:.6g}"]
            reads[(name, sign)] = first_cycle + (2 * index + turn + 1) * BIAS_HOLD - 1
        end = begin + (2 * index + 2) * hold
        points += [f"{end:.6e} {-BIAS_STEP:.6g}", f"{end + blocks.EDGE:.6e} 0"]
        shapes.append(f"pwl({' '.join(points)})")
    return tuple(shapes), reads, first_cycle + 4 * BIAS_HOLD + 1


def models_in(text):
    return sorted(set(re.findall(r"\b([np]mos_[a-z]+)\b", text)))


def flicker_lines(models, scale):
    """altermod lines that scale every flicker coefficient of the models; one parameter a line, since ngspice sets
    only the first of several."""
    return [f"altermod {model} {name} = {value * scale:.6g}" for model in models for name, value in FLICKER.items()]


def models_of(body, cells=()):
    """The device models of a deck body and of the leaf cells that it instantiates."""
    table = mismatch.subcircuits(mismatch.cell_text())
    words = [" ".join(line) for name in cells for line in table[name][1]]
    return models_in("\n".join([body, *words]))


def noise_control(runs, scales, models, sweep=SWEEP):
    """Control lines that, at each flicker scale, set each run's held levels and write the noise density of each of
    its outputs to noise_<scale index>_<run>_<output>.txt. runs holds ({"element parameter": value}, [output node])
    pairs."""
    low, high, points = sweep
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10"]
    for index, scale in enumerate(scales):
        lines += flicker_lines(models, scale)
        for run, (levels, outputs) in enumerate(runs):
            lines += [f"alter {setting} = {value:.6g}" for setting, value in levels.items()]
            for output in outputs:
                lines += [f"noise v({output}) vinput dec {points} {low:g} {high:g}", "setplot noise1",
                          f"wrdata noise_{index}_{run}_{output}.txt onoise_spectrum", "destroy all"]
    return lines + [".endc"]


def noise_file(folder, scale_index, run, output):
    return folder / f"noise_{scale_index}_{run}_{output}.txt"


def split_noise(folder, run, output, points):
    """(frequency, white, flicker) of a run's output, in units squared per hertz, from its densities at the default
    flicker and at FLICKER_SCALE times it: flicker coefficients enter the density linearly."""
    frequency, plain = read_spectrum(noise_file(folder, 0, run, output), points)
    other, scaled = read_spectrum(noise_file(folder, 1, run, output), points)
    if not np.allclose(frequency, other, rtol=1e-9):
        raise ValueError(f"{folder}: run {run} {output} was swept at other frequencies at the two flicker scales")
    flicker = np.clip(scaled ** 2 - plain ** 2, 0, None) / (FLICKER_SCALE - 1)
    return frequency, plain ** 2 - flicker, flicker


def read_spectrum(path, points=None):
    """Frequency and noise density (units per root hertz) of a wrdata record of onoise_spectrum."""
    try:
        rows = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    if not rows or rows[0] != ["frequency", "onoise_spectrum"]:
        raise ValueError(f"{path}: no header 'frequency onoise_spectrum'")
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: non-numeric field ({error})") from error
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 2:
        raise ValueError(f"{path}: expected two columns and two rows at least")
    if points is not None and len(data) != points:
        raise ValueError(f"{path}: {len(data)} frequencies, expected {points}")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1] < 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: frequencies must rise and densities be finite and not negative")
    return data[:, 0], data[:, 1]


def sweep_points(sweep=SWEEP):
    low, high, points = sweep
    return int(math.floor(points * math.log10(high / low) + 1e-9)) + 1


def held_nets():
    return [net for _, net, _, _ in KICKED] + HELD


def reference_saved():
    return [f"v({net})" for net in held_nets()] + [f"v({LANE}.vbn_line)", f"v({LANE}.vbp_line)"]


def instants(data, vdd):
    """From the unkicked run: each kicked node's transition toward each dqs_out edge, at each level, as
    (node, edge, level, time after the launch, {held net: level}), and each edge's path delay."""
    time = data["time"]
    found, delays = [], {}
    for edge in EDGES:
        start = launch(REFERENCE_CYCLE, edge)
        out = measure.crossings(time, data["v(dqs_out)"], vdd / 2, edge)
        out = out[out > start]
        if not out.size or out[0] > start + PERIOD:
            raise RuntimeError(f"no dqs_out {edge} within a period of its launch at {start:.4e} s")
        delays[edge] = float(out[0] - start)
        for node, net, _, _ in KICKED:
            for level in LEVELS:
                times = measure.crossings(time, data[f"v({net})"], level * vdd, node_edge(node, edge))
                times = times[(times > start - blocks.EDGE) & (times < start + delays[edge] + PERIOD / 4)]
                if times.size != 1:
                    raise RuntimeError(f"{node} crosses {level:g} of vdd {times.size} times on the way to dqs_out's "
                                       f"{edge}")
                levels = {held: float(np.interp(times[0], time, data[f"v({held})"])) for held in held_nets()}
                found.append((node, edge, level, float(times[0] - start), levels))
    return found, delays


def plan(found):
    """Kicks for the instants, one for each dqs_out edge in two cycles of every three after the warm-up, and the
    linearity kicks; and the first cycle free after them."""
    queues = {edge: [] for edge in EDGES}
    for node, edge, level, offset, _ in found:
        queues[edge].append((node, level, offset, 1.0))
    for edge in EDGES:
        middle = [entry for entry in queues[edge] if entry[0] == LINEAR_NODE and entry[1] == 0.5]
        if len(middle) != 1:
            raise ValueError(f"no single mid-swing instant of {LINEAR_NODE} toward dqs_out's {edge}")
        queues[edge].append((*middle[0][:3], LINEAR_SCALE))
    if len(queues["rise"]) != len(queues["fall"]):
        raise ValueError("the two edges have different numbers of kicks")
    kicks = []
    for index, pair in enumerate(zip(queues["rise"], queues["fall"])):
        cycle = WARMUP + 1 + 3 * (index // 2) + index % 2
        for edge, (node, level, offset, scale) in zip(EDGES, pair):
            kicks.append(Kick(node, edge, level, cycle, launch(cycle, edge) + offset, node_entry(node)[3] * scale))
    return kicks, kicks[-1].cycle + 3


def edge_times(data, vdd, delays, cycles):
    """dqs_out's edge launched in each cycle, by edge, each found alone within a quarter period of where the
    unkicked run put it."""
    found = {}
    for edge in EDGES:
        crossings = measure.crossings(data["time"], data["v(dqs_out)"], vdd / 2, edge)
        times = []
        for cycle in range(cycles):
            expected = launch(cycle, edge) + delays[edge]
            near = crossings[np.abs(crossings - expected) < PERIOD / 4]
            if near.size != 1:
                raise RuntimeError(f"{near.size} dqs_out {edge} edges near {expected:.4e} s (cycle {cycle})")
            times.append(float(near[0]))
        found[edge] = np.array(times)
    return found


def sensitivities(times, kicks):
    """Each kick's shift of its edge over its charge (s/C), against the unkicked cycles either side, drawn straight
    between them."""
    kicked = {kick.cycle for kick in kicks}
    values = []
    for kick in kicks:
        edges = times[kick.edge]
        before = [cycle for cycle in range(kick.cycle) if cycle not in kicked]
        after = [cycle for cycle in range(kick.cycle + 1, edges.size) if cycle not in kicked]
        if not before or not after:
            raise ValueError(f"kick in cycle {kick.cycle} has no unkicked cycle on both sides")
        low, high = before[-1], after[0]
        baseline = edges[low] + (edges[high] - edges[low]) * (kick.cycle - low) / (high - low)
        values.append((edges[kick.cycle] - baseline) / kick.charge)
    return np.array(values)


def numeric_floor(times, kicks, last):
    """rms second difference of equally spaced unkicked edges: the timing noise of the solver alone."""
    kicked = {kick.cycle for kick in kicks}
    spread = []
    for edge in EDGES:
        free = [cycle for cycle in range(WARMUP, last) if cycle not in kicked]
        for before, cycle, after in zip(free, free[1:], free[2:]):
            if after - cycle == cycle - before:
                spread.append(times[edge][cycle] - (times[edge][before] + times[edge][after]) / 2)
    if not spread:
        raise ValueError("no unkicked cycles to read the floor from")
    return float(np.sqrt(np.mean(np.square(spread))))


def bias_slopes(times, reads):
    """tap 4's delay per volt of the lane's vbn and vbp for each edge, from the cycles read at +BIAS_STEP and
    -BIAS_STEP."""
    slopes = {}
    for edge in EDGES:
        for name in ("vbn", "vbp"):
            up = times[edge][reads[(name, 1)]] - launch(reads[(name, 1)], edge)
            down = times[edge][reads[(name, -1)]] - launch(reads[(name, -1)], edge)
            slopes[(edge, name)] = float((up - down) / (2 * BIAS_STEP))
    return slopes


def attempt_folder(folder, name):
    """The run folder of each attempt: the name alone for the first, then with the attempt's number."""
    return lambda attempt: folder / (name if attempt == 0 else f"{name}_{attempt}")


def reference_run(folder, corner, band, vctrl):
    run, step = spice.simulate_at_steps(
        attempt_folder(folder, "jitter_reference"), corner,
        lambda step: transient_deck(corner, band, vctrl, REFERENCE_CYCLE + 2, reference_saved(), step=step), STEPS, [],
        "jitter reference run")
    data = measure.read_wrdata(run.folder / "path.txt", reference_saved())
    bias = (float(data[f"v({LANE}.vbn_line)"][0]), float(data[f"v({LANE}.vbp_line)"][0]))
    return data, bias, step


def kick_run(folder, corner, band, vctrl, kicks, first_free, delays):
    """The kicked transient, then the bias steps: (sensitivities, slopes, solver floor, largest step)."""
    shifts, reads, cycles = bias_shifts(first_free)
    run, step = spice.simulate_at_steps(
        attempt_folder(folder, "jitter_kicks"), corner,
        lambda step: transient_deck(corner, band, vctrl, cycles + 1, ["v(dqs_out)"], kicks, shifts, step), STEPS, [],
        "jitter kick run")
    data = measure.read_wrdata(run.folder / "path.txt", ["v(dqs_out)"])
    times = edge_times(data, corner.vdd, delays, cycles)
    return sensitivities(times, kicks), bias_slopes(times, reads), numeric_floor(times, kicks, first_free), step


def hold_lines(nets):
    lines = []
    for index, net in enumerate(nets):
        lines += [f"vhold{index} {net} 0 dc 0", f"hsense{index} sense{index} 0 vhold{index} 1"]
    return lines + ["vinput input 0 dc 0 ac 1", "rinput input 0 1k"]


def path_weights(kicks, gammas, edge, time):
    """The sensitivity of each held net at a time after the launch toward dqs_out's edge, from the kicked nodes'
    samples with a zero one spacing beyond them; the cell is left out, since every cell counts apart."""
    samples = {}
    for kick, gamma in zip(kicks, gammas):
        if kick.edge == edge and kick.node != "cell" and kick.charge == node_entry(kick.node)[3]:
            samples.setdefault(node_entry(kick.node)[1], []).append((kick.time - launch(kick.cycle, edge), gamma))
    weights = {}
    for net, points in samples.items():
        times, values = noise.padded(*zip(*sorted(points)))
        weights[net] = float(np.interp(time, times, values, left=0.0, right=0.0))
    return weights


def path_noise_run(folder, corner, band, found, bias, kicks, gammas):
    """Noise at the bias points of the cycle, every path node held at its level there and vbn and vbp held still:
    the current into the cell node at each of its instants, and, for each edge at the instants of the other kicked
    nodes, the sum of every node's current times its sensitivity then. A transmission gate's noise leaves one node
    of the tree and enters the next, so in the sum it counts by the difference of their sensitivities.

    Returns ([(frequency, white, flicker)] of the cell in the order of its instants in found, {edge: [(time,
    spectrum)]} of the sums, dimensionless).
    """
    nets = held_nets()
    filters = (f"vbias_n {LANE}.vbn_line 0 {bias[0]:.6g}", f"vbias_p {LANE}.vbp_line 0 {bias[1]:.6g}")
    chain = [f"esum{index} chain{index + 1} {f'chain{index}' if index else '0'} sense{index} 0 0" for index in range(len(nets))]
    body = "\n".join([*fixed_lines(corner, band), *lane_lines(band, filters), *hold_lines(nets), *chain])
    cell_net = node_entry("cell")[1]
    runs, cell_runs, sums = [], [], {edge: [] for edge in EDGES}
    for node, edge, _, offset, levels in found:
        held = {f"vhold{index} dc": levels[net] for index, net in enumerate(nets)}
        if node == "cell":
            cell_runs.append(len(runs))
            runs.append((held, [f"sense{nets.index(cell_net)}"]))
        else:
            weights = path_weights(kicks, gammas, edge, offset)
            gains = {f"esum{index} gain": weights.get(net, 0.0) for index, net in enumerate(nets)}
            sums[edge].append((offset, len(runs)))
            runs.append(({**held, **gains}, [f"chain{len(nets)}"]))
    places = chunk_places(len(runs), PATH_CHUNKS)
    models = models_of(body)

    def chunk(number):
        run = spice.Run(folder / f"jitter_path_noise_{number}", corner)
        mine = [runs[index] for index, (chunk_number, _) in enumerate(places) if chunk_number == number]
        run.simulate(body + "\n" + "\n".join(noise_control(mine, (1, FLICKER_SCALE), models)), [])
        return run

    with concurrent.futures.ThreadPoolExecutor(max_workers=PATH_CHUNKS) as pool:
        done = list(pool.map(chunk, range(PATH_CHUNKS)))
    points = sweep_points()

    def spectrum(index):
        number, local = places[index]
        return split_noise(done[number].folder, local, runs[index][1][0], points)

    cells = [spectrum(index) for index in cell_runs]
    paths = {edge: [(offset, spectrum(index)) for offset, index in entries] for edge, entries in sums.items()}
    return (cells, paths), sum(run.cpu_seconds for run in done)


def chunk_places(count, chunks):
    """(chunk, index within it) of each of count runs, dealt in turn, so that the chunks run about equally long. Every
    run sets all the levels and gains that its output reads, so it reads the same in any chunk."""
    if count < chunks:
        raise ValueError(f"{count} noise runs for {chunks} chunks")
    return [(index % chunks, index // chunks) for index in range(count)]


def pump_noise_run(folder, corner, code, vctrl):
    """The pump's output noise current with up and dn on, vctrl held at the lock level."""
    bits = [corner.vdd if code >> bit & 1 else 0 for bit in range(4)]
    body = "\n".join([
        "vsupply vdd 0 {vdd}", "xbias nbias vdd 0 bias_gen", "xpreset nbias vpreset vdd 0 preset_replica",
        "vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 {vdd}", "vdnb dnb 0 0", "vpreset_en preset_en 0 0",
        *(f"vcode{bit} code{bit} 0 {value}" for bit, value in enumerate(bits)),
        "xpump up upb dn dnb code0 code1 code2 code3 nbias preset_en vpreset vctrl vdd 0 charge_pump",
        *hold_lines(["vctrl"])])
    run = spice.Run(folder / "jitter_pump_noise", corner)
    models = models_of(body, ["bias_gen", "preset_replica", "charge_pump"])
    run.simulate(body + "\n" + "\n".join(noise_control([({"vhold0 dc": vctrl}, ["sense0"])], (1, FLICKER_SCALE), models)), [])
    return split_noise(run.folder, 0, "sense0", sweep_points()), run.cpu_seconds


def bias_noise_run(folder, corner, vctrl, slopes):
    """tap 4's delay noise from vbn and vbp, in ps, for each edge: at the master's nodes (as if the lane sat on them)
    and at the lane's, behind its filter; and the filter's response from an ac drive of vctrl, a noiseless source
    that holds it at the lock level."""
    lines = ["vsupply vdd 0 {vdd}", "xbias nbias vdd 0 bias_gen", f"vctrl vctrl 0 dc {vctrl:.7f} ac 1",
             "xctrl vctrl nbias vbn vbp vdd 0 ctrl_bias", *loop_tops.chip_bias_load(skip={LANE}),
             *loop_tops.bias_devices("slave_lane", {"vbn": "vbn", "vbp": "vbp", "vdd": "vdd", "vss": "0"}, "lane_"),
             "vinput input 0 dc 0 ac 1", "rinput input 0 1k"]
    outputs = []
    for edge in EDGES:
        gain_n, gain_p = slopes[(edge, "vbn")] * 1e12, slopes[(edge, "vbp")] * 1e12
        for side, (vbn, vbp) in (("master", ("vbn", "vbp")), ("lane", ("lane_vbn_line", "lane_vbp_line"))):
            name = f"{side}_{edge}"
            lines += [f"e{name}_n {name}_n 0 {vbn} 0 {gain_n:.6g}", f"e{name} {name} {name}_n {vbp} 0 {gain_p:.6g}"]
            outputs.append(name)
    body = "\n".join(lines)
    low, high, points = SWEEP
    control = noise_control([({}, outputs)], (1, FLICKER_SCALE), models_of(body, ["bias_gen", "ctrl_bias"]))
    response = [f"ac dec {points} {low:g} {high:g}"]
    for edge in EDGES:
        response += [f"let filter_real_{edge} = real(v(lane_{edge}) / v(master_{edge}))",
                     f"let filter_imag_{edge} = imag(v(lane_{edge}) / v(master_{edge}))"]
    names = [f"filter_{part}_{edge}" for edge in EDGES for part in ("real", "imag")]
    response += [f"wrdata filter.txt {' '.join(names)}", "destroy all"]
    control = control[:4] + response + control[4:]
    run = spice.Run(folder / "jitter_bias_noise", corner)
    run.simulate(body + "\n" + "\n".join(control), [])
    count = sweep_points()
    spectra = {name: split_noise(run.folder, 0, name, count) for name in outputs}
    filters = read_filter(run.folder / "filter.txt", names, count)
    return spectra, filters, run.cpu_seconds


def read_filter(path, names, points):
    """The lane filter's complex response at each frequency of the ac sweep, by edge."""
    rows = [line.split() for line in open(path) if line.strip()] if path.exists() else []
    if not rows or rows[0] != ["frequency", *names]:
        raise ValueError(f"{path}: no header 'frequency {' '.join(names)}'")
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: non-numeric field ({error})") from error
    if data.shape != (points, len(names) + 1) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected {points} finite rows of {len(names) + 1} fields")
    return data[:, 0], {edge: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index, edge in enumerate(EDGES)}


def on_grid_split(spectrum, grid):
    """White (its value at the top of the sweep) and flicker (on the grid) of a split spectrum."""
    frequency, white, flicker = spectrum
    return float(white[-1]), noise.on_grid(frequency, flicker, grid)


def cell_psds(found, spectra, kicks, gammas, grid, fref, flicker_scale):
    """Timing density at dqs_out of one cell's rising and falling output: {edge of the kicked cell's output: density}."""
    sensitivity = {(kick.edge, kick.level): gamma for kick, gamma in zip(kicks, gammas)
                   if kick.node == "cell" and kick.charge == node_entry("cell")[3]}
    rows = {}
    instants_of_cell = [entry for entry in found if entry[0] == "cell"]
    if len(instants_of_cell) != len(spectra):
        raise ValueError(f"{len(spectra)} cell spectra for {len(instants_of_cell)} instants")
    for (_, edge, level, offset, _), spectrum in zip(instants_of_cell, spectra):
        white, flicker = on_grid_split(spectrum, grid)
        rows.setdefault(edge, []).append((offset, sensitivity[(edge, level)], white, flicker))
    return {edge: transition_density(entries, fref, flicker_scale) for edge, entries in rows.items()}


def path_psds(paths, grid, fref, flicker_scale):
    """Timing density at dqs_out of the rest of the path, from the sensitivity-weighted sums: {edge: density}. Its
    flicker is summed over the whole path as if every stage's were one source, which bounds it from above."""
    found = {}
    for edge, entries in paths.items():
        rows = [(offset, 1.0, *on_grid_split(spectrum, grid)) for offset, spectrum in entries]
        found[edge] = transition_density(rows, fref, flicker_scale)
    return found


def transition_density(rows, fref, flicker_scale):
    """transition_psd of (time, sensitivity, white, flicker) rows in any order."""
    rows = sorted(rows, key=lambda row: row[0])
    times, values, whites, flickers = zip(*rows)
    return noise.transition_psd(times, values, whites, flicker_scale * np.array(flickers), fref)


def linearity(kicks, gammas):
    """Sensitivity at LINEAR_SCALE times the charge over that at the charge, by edge."""
    ratios = {}
    for edge in EDGES:
        found = {kick.charge: gamma for kick, gamma in zip(kicks, gammas)
                 if (kick.node, kick.edge, kick.level) == (LINEAR_NODE, edge, 0.5)}
        if len(found) != 2:
            raise ValueError(f"no pair of linearity kicks toward dqs_out's {edge}")
        small, large = sorted(found)
        ratios[edge] = found[large] / found[small]
    return ratios


def sources(cells, paths, pump, bias, filters, gain, grid, fref, current, flicker_scale):
    """Timing density at dqs_out by source and edge, {edge: {source: density}}, and the lane's part by stage."""
    response = noise.loop_response(gain, grid, fref)
    frequency, responses = filters
    white, flicker = on_grid_split(pump, grid)
    pump_error = noise.pump_psd(white, flicker_scale * flicker, current, PUMP_ON_TIME, fref)
    found, stages = {}, {}
    for edge in EDGES:
        lane_filter = np.interp(np.log(grid), np.log(frequency), responses[edge].real) + \
            1j * np.interp(np.log(grid), np.log(frequency), responses[edge].imag)
        rising, falling = cells["rise"], cells["fall"]
        # cells 0 to 4 alternate, and the cell kicked (cell 1) moves with dqs_out
        line = 2 * rising + 3 * falling if edge == "rise" else 3 * rising + 2 * falling
        lane = line + paths[edge]
        sides = {}
        for side in ("master", "lane"):
            frequency_side, white_side, flicker_side = bias[f"{side}_{edge}"]
            sides[side] = 1e-24 * noise.on_grid(frequency_side, white_side + flicker_scale * flicker_side, grid)
        found[edge] = {
            "lane": lane,
            "master cells": noise.through_loop(8 * (rising + falling), response, lane_filter),
            "pump": noise.through_loop(pump_error, response, lane_filter),
            "biases": noise.bias_psd(sides["master"], sides["lane"], response, lane_filter),
        }
        stages[edge] = {"cells": line, "path": paths[edge]}
    return found, stages


def worst(densities, grid):
    """(edge, {source: rms}, total rms) of the edge with the larger total."""
    totals = {edge: noise.rms(grid, sum(parts.values())) for edge, parts in densities.items()}
    edge = max(totals, key=totals.get)
    return edge, {name: noise.rms(grid, part) for name, part in densities[edge].items()}, totals[edge]


def estimate(folder, corner, params, band, vctrl, gain, fref=2.5e9):
    """Runs the jitter decks at a lock point and prints the estimate; writes and returns the phase-noise record."""
    if abs(fref - 1 / PERIOD) > 1:
        raise ValueError("the kick and noise decks are timed for 2.5 GHz")
    current = params.charge_gain(vctrl, params.pump_table[band])
    # taken over the whole stage, since a run's own reading also counts runs that end beside it
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    data, bias_levels, reference_step = reference_run(folder, corner, band, vctrl)
    found, delays = instants(data, corner.vdd)
    kicks, free = plan(found)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        kicked = pool.submit(kick_run, folder, corner, band, vctrl, kicks, free, delays)
        pump = pool.submit(pump_noise_run, folder, corner, params.pump_table[band], vctrl)
        gammas, slopes, floor, kick_step = kicked.result()
        path = pool.submit(path_noise_run, folder, corner, band, found, bias_levels, kicks, gammas)
        bias = pool.submit(bias_noise_run, folder, corner, vctrl, slopes)
        (cell_spectra, path_spectra), _ = path.result()
        pump_spectrum, _ = pump.result()
        bias_spectra, filters, _ = bias.result()
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    ratios = linearity(kicks, gammas)
    if any(abs(ratio - 1) > LINEAR_TOLERANCE for ratio in ratios.values()):
        raise RuntimeError(f"kicks of {LINEAR_SCALE:g} times the charge changed the sensitivity: {ratios}")

    grid = noise.grid(10e3, fref / 2)
    figures = {}
    for scale in (1, FLICKER_SCALE):
        cells = cell_psds(found, cell_spectra, kicks, gammas, grid, fref, scale)
        paths = path_psds(path_spectra, grid, fref, scale)
        densities, stages = sources(cells, paths, pump_spectrum, bias_spectra, filters, gain, grid, fref, current,
                                    scale)
        figures[scale] = (densities, stages, *worst(densities, grid))
    densities, stages, edge, parts, total = figures[1]

    print(f"jitter_rms_ps = {total * 1e12:.4f}")
    for name, value in parts.items():
        print(f"jitter_{name.replace(' ', '_')}_ps = {value * 1e12:.4f}")
    for name, density in stages[edge].items():
        print(f"jitter_lane_{name}_ps = {noise.rms(grid, density) * 1e12:.4f}")
    print(f"jitter_rms_flicker10_ps = {figures[FLICKER_SCALE][4] * 1e12:.4f}")
    print(f"jitter_edge_rising = {int(edge == 'rise')}")
    print(f"jitter_loop_gain = {gain:.4f}")
    print(f"jitter_kick_floor_fs = {floor * 1e15:.1f}")
    print(f"jitter_reference_max_step_ps = {reference_step * 1e12:g}")
    print(f"jitter_kick_max_step_ps = {kick_step * 1e12:g}")
    for name, ratio in ratios.items():
        print(f"jitter_kick_linearity_{name} = {ratio:.4f}")
    for (name, node), slope in slopes.items():
        print(f"jitter_slope_{node}_{name}_ps_per_mv = {slope * 1e9:.4f}")
    print("note: model.jitter_rms_ps is an estimate from simulated impulse sensitivities (charge kicks in a "
          "noiseless transient) and device noise (.noise at the cycle's bias points), not from a noisy simulation; "
          "the kit's model cards set no flicker coefficients, so the BSIM-CMG defaults were used "
          f"(noia {FLICKER['noia']:g}, noib {FLICKER['noib']:g}, noic {FLICKER['noic']:g}), and "
          f"jitter_rms_flicker10_ps repeats the estimate at {FLICKER_SCALE} times them")
    print(f"jitter_cpu_s = {cpu:.1f}")

    carrier = fref
    record = {"corner": corner.name, "run": params.run, "fref": fref, "edge": edge, "gain": gain, "band": band, "vctrl": vctrl,
              "frequency": grid.tolist(), "rms_ps": {name: value * 1e12 for name, value in parts.items()},
              "total_ps": total * 1e12,
              "phase_noise_dbc": {name: noise.phase_noise_dbc(part, carrier).tolist()
                                  for name, part in densities[edge].items()}}
    (folder / "phase_noise.json").write_text(json.dumps(record, indent=1) + "\n")
    return record
