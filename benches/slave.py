#!/usr/bin/env python3
"""Quarter-tap error of the four slave lanes under mismatch at 2.5 GHz, each sample's lanes on the biases of its own
master brought to lock by a search on the master line alone."""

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

import blocks
import loop_tops
import measure
import mismatch
import spice

PERIOD = 400e-12
SAMPLES = 50
WORKERS = 4
LANES = 4
# a lane keeps cells 0 to 5: cell 5 is cell 4's load and the taps after it only load the mux's off paths
LAST_CELL = 5
# 6 ps stopped on a time point at tt, and 4 ps on most runs at -40 C
STEP = 4e-12
FALLBACK_STEPS = [3e-12, 2e-12]
COLD_STEPS = [3e-12, 2e-12]
EDGE = blocks.EDGE

# master line: the reference from rest, and the delay read on its second rising edge
REF_START = 50e-12
READ_EDGE = 1
# The second edge leaves about 450 ps in and arrives within 1.3 periods, a first edge read arrives within 1.25
# periods, and a test needs one period after its edge.
STOPS = {"lock": REF_START + 2.3 * PERIOD + 80e-12, "first": REF_START + 1.4 * PERIOD, "test": REF_START + 1.25 * PERIOD,
         "first_long": REF_START + 2.5 * PERIOD, "first_slow": REF_START + 3.5 * PERIOD}
# the search stops within this much of one period, and after this many reads
LOCK_TOLERANCE = 0.5e-12
SEARCH_READS = 8

# lane run: tap 0 takes a rising and a falling strobe, the select steps to tap 4 while the strobe idles low, and
# tap 4 takes the next rising and falling strobes
STROBE_START = 50e-12
# tap 0's falling strobe leaves by 440 ps at slow with doubled wire, and tap 4's by 1.11 ns
SELECT_CHANGE = 520e-12
TAP4_START = 620e-12
LANE_STOP = 1180e-12
RUNT_SHARE = 0.1

# burst after idle, mismatch off, every lane at tap 4
BURST_IDLE = 8e-9
BURST_EDGES = 4

MASTER_LINES = """
xbias nbias vdd 0 bias_gen
xctrl vctrl nbias vbn vbp vdd 0 ctrl_bias
xpreset nbias vpreset vdd 0 preset_replica
xclock ref_in ref_master ref_pd ref_div vdd 0 clk_buffer
xgate ref_master vdd line_in en_sync vdd 0 line_gate
xline_in_load line_in vdd 0 detector_input
xline line_in line_out tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vbn vbp band0 band1 band2 vdd 0 delay_line
xline_out_load line_out vdd 0 detector_input
"""

LANE_BIAS_LINES = """
xbias nbias vdd 0 bias_gen
xctrl vctrl nbias vbn vbp vdd 0 ctrl_bias
xpreset nbias vpreset vdd 0 preset_replica
"""


def steps(corner):
    return COLD_STEPS if corner.temp < 0 else [STEP, *FALLBACK_STEPS]


def lane_line(lane):
    sel = " ".join(f"sel{lane}_{bit}" for bit in range(4))
    return f"xlane{lane} dqs_in{lane} vbn vbp band0 band1 band2 {sel} dqs_out{lane} vdd 0 slave_lane_cut"


@dataclasses.dataclass
class Cells:
    """Subcircuits of the bench: the leaf cells, the parents, and a lane with its line cut after LAST_CELL."""
    table: dict

    @classmethod
    def load(cls):
        table = mismatch.subcircuits(mismatch.cell_text() + "\n" + mismatch.parents(["delay_line", "slave_lane"]))
        table["delay_line_cut"] = mismatch.cut_line(table, LAST_CELL)
        ports, body = table["slave_lane"]
        table["slave_lane_cut"] = (ports, [[*words[:-1], "delay_line_cut"] if words[-1] == "delay_line" else words
                                           for words in body])
        return cls(table)

    def with_band(self, band):
        """The cells with each cut lane's band decoder replaced by its static outputs for band. The outputs sit at
        the rails and only switch load gates, so the lanes' 192 decoder devices add cost and nothing else."""
        table = dict(self.table)
        ports, body = table["delay_line_cut"]
        table["delay_line_cut"] = (ports, [[*words[:-1], "band_levels"] if words[-1] == "band_decoder" else words
                                           for words in body])
        decoder_ports, _ = table["band_decoder"]
        levels = [["V" + f"en{load}", f"en{load}", "vss", "{vdd}" if load <= band else "0"] for load in range(1, 8)]
        levels += [["V" + f"enb{load}", f"enb{load}", "vss", "0" if load <= band else "{vdd}"] for load in range(1, 8)]
        table["band_levels"] = (decoder_ports, levels)
        return Cells(table)


def band_sources(corner, band):
    return [f"vband{bit} band{bit} 0 {corner.vdd if band >> bit & 1 else 0}" for bit in range(3)]


def master_body(corner, cells, seed, band=0, level=0.0, nodeset=None):
    return ["vsupply vdd 0 {vdd}", f"vctrl vctrl 0 {level:.7f}", *band_sources(corner, band),
            blocks.clock("ref", "ref_in", PERIOD, REF_START, "{vdd}"),
            *loop_tops.chip_bias_load(skip={"xmaster.xline"}, isolated=False),
            *mismatch.flatten(mismatch.instances(MASTER_LINES), cells.table, seed), *mismatch.nodeset_lines(nodeset)]


def master_deck(corner, cells, seed, reads, nodeset=None, step=STEP):
    """The master line from rest at each read, one transient a read. A read is (band, vctrl, kind): vctrl None is
    vpreset as the read before found it. A lock read takes the second rising edge, a first read the first edge from
    rest, and a band's test stops one period after the first edge leaves."""
    lines = [*master_body(corner, cells, seed, nodeset=nodeset),
             ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             "save v(line_in) v(line_out) v(xline.n4) v(xline.n5) v(vctrl) v(vpreset)"]
    for index, (band, level, kind) in enumerate(reads):
        stop = STOPS[kind]
        lines += [f"alter vband{bit} dc = {corner.vdd if band >> bit & 1 else 0}" for bit in range(3)]
        if level is None:
            if index == 0:
                raise ValueError("the first read needs a level, since vpreset is read from its start")
            lines.append("alter vctrl dc = $preset_level")
        else:
            lines.append(f"alter vctrl dc = {level:.7f}")
        lines += [f"tran {step:.0e} {stop:.4e}",
                  f"wrdata master_{index}.txt v(line_in) v(line_out) v(xline.n4) v(xline.n5) v(vctrl) v(vpreset)",
                  "let preset = v(vpreset)[0]", "set preset_level = \"$&preset\"", "destroy all"]
    return "\n".join(lines + [".endc"])


def master_reads(folder, corner, cells, seed, reads, tag, nodeset=None):
    """Each read's vctrl and vpreset, the line's delay on its edge, cell 4's delay on a lock read, and for a test
    whether the first edge left the line within one period. One ngspice run."""
    run, _ = spice.simulate_at_steps(lambda attempt: folder / (tag if attempt == 0 else f"{tag}_{attempt}"), corner,
                                     lambda step: master_deck(corner, cells, seed, reads, nodeset, step), steps(corner), [],
                                     f"master read {tag}")
    found = []
    vdd = corner.vdd
    for index, (band, level, kind) in enumerate(reads):
        data = measure.read_wrdata(run.folder / f"master_{index}.txt",
                                   ["v(line_in)", "v(line_out)", "v(xline.n4)", "v(xline.n5)", "v(vctrl)", "v(vpreset)"])
        time_axis = data["time"]
        starts = measure.crossings(time_axis, data["v(line_in)"], vdd / 2, "rise")
        ends = measure.crossings(time_axis, data["v(line_out)"], vdd / 2, "rise")
        edge = READ_EDGE if kind == "lock" else 0
        if len(starts) <= edge:
            raise RuntimeError(f"{run.folder}: read {index} has {len(starts)} line edges")
        # the line runs from rest, so its k-th output edge carries the k-th input edge
        start = starts[edge]
        later = ends[ends > starts[0]]
        entry = {"band": band, "vctrl": float(data["v(vctrl)"][-1]), "vpreset": float(data["v(vpreset)"][0])}
        if kind != "test":
            if len(later) <= edge:
                late = LateRead if kind == "first" else RuntimeError
                raise late(f"{run.folder}: read {index} edge {edge} did not leave the line")
            cell_in = measure.crossings(time_axis, data["v(xline.n4)"], vdd / 2, "rise")
            cell_out = measure.crossings(time_axis, data["v(xline.n5)"], vdd / 2, "fall")
            cell_in = cell_in[cell_in > start]
            if not cell_in.size or not np.any(cell_out > cell_in[0]):
                raise RuntimeError(f"{run.folder}: read {index} has no cell 4 edge")
            entry.update(delay=float(later[edge] - start), cell4=float(cell_out[cell_out > cell_in[0]][0] - cell_in[0]))
        else:
            if time_axis[-1] < start + PERIOD:
                raise RuntimeError(f"{run.folder}: test {index} ends before one period after its edge")
            entry.update(late=bool(not later.size or later[0] - start >= PERIOD),
                         delay=float(later[0] - start) if later.size else math.inf)
        found.append(entry)
    return found, run.cpu_seconds


class NoLock(RuntimeError):
    """The sample's master line stays longer than one period at the top of the control range."""


class LateRead(RuntimeError):
    """A first read's edge did not leave the line before the read stopped."""


def secant(points, target):
    """vctrl for the target delay from the last two (vctrl, delay) points."""
    (v0, d0), (v1, d1) = points[-2], points[-1]
    if d1 == d0:
        raise RuntimeError("the line's delay did not move between two reads")
    return v1 + (target - d1) * (v1 - v0) / (d1 - d0)


def search(folder, corner, cells, seed, band, start, slope, tag, nodesets=None, lead=0.0, tolerance=LOCK_TOLERANCE):
    """The sample's band and lock read. The search keeps the first band late at vpreset, and vctrl then moves until
    the line spans one period. A lock above vpreset in a band shows that band late at vpreset, so only the band
    below is tested. The search starts from the first edge's delay at start, which runs lead longer than a running
    line's. Returns band, lock read, the band below's test (None in band 0), the (vctrl, delay) points of the lock
    reads and the CPU seconds."""
    nodesets = nodesets or {}
    cpu = 0.0
    below_early = False
    for _ in range(blocks.BANDS):
        try:
            (read,), used = master_reads(folder, corner, cells, seed, [(band, start, "first")], f"{tag}_band{band}",
                                         nodesets.get(band))
        except LateRead:
            # a sample whose line runs over 1.25 periods at the start level reads again for longer
            (read,), used = master_reads(folder, corner, cells, seed, [(band, start, "first_long")],
                                         f"{tag}_band{band}_long", nodesets.get(band))
        cpu += used
        test = None
        # a band reached from the one below, which read early at vpreset, needs no test of it
        if band > 0 and not below_early:
            # the test runs on its own, from its own band's operating point
            (test,), used = master_reads(folder, corner, cells, seed, [(band - 1, read["vpreset"], "test")],
                                         f"{tag}_test{band - 1}", nodesets.get(band - 1))
            cpu += used
            if test["late"]:
                band -= 1
                continue
        vpreset = read["vpreset"]
        points = [(start, read["delay"] - lead)]
        level = start + (PERIOD + lead - read["delay"]) / slope
        early = False
        for attempt in range(SEARCH_READS):
            # The curve is flat below vpreset, so a lock asked for there is read at vpreset: a line still early there
            # shows the band early at vpreset.
            at_preset = level <= vpreset
            level = min(max(level, vpreset), corner.vdd)
            (read,), used = master_reads(folder, corner, cells, seed, [(band, level, "lock")], f"{tag}_lock{attempt}",
                                         nodesets.get(band))
            cpu += used
            if at_preset and read["delay"] < PERIOD:
                early = True
                break
            if level >= corner.vdd and read["delay"] > PERIOD:
                raise NoLock(f"band {band} reads {read['delay'] * 1e12:.1f} ps at vctrl = vdd")
            points.append((level, read["delay"]))
            if abs(read["delay"] - PERIOD) <= tolerance:
                break
            level = secant(points, PERIOD)
        else:
            raise RuntimeError(f"{tag}: the line is {(read['delay'] - PERIOD) * 1e12:+.2f} ps from one period after "
                               f"{SEARCH_READS} reads")
        if not early:
            return band, read, test, points, cpu
        band += 1
        below_early = True
        if band >= blocks.BANDS:
            break
    raise RuntimeError(f"{tag}: no band is late at vpreset with the band below it early")


def strobe(lane, vdd):
    points = ["0 0"]
    for rise in (STROBE_START, TAP4_START):
        fall = rise + PERIOD / 2
        points += [f"{rise:.5e} 0", f"{rise + EDGE:.5e} {vdd}", f"{fall:.5e} {vdd}", f"{fall + EDGE:.5e} 0"]
    return f"vdqs{lane} dqs_in{lane}_source 0 pwl({' '.join(points)})\nrdqs{lane} dqs_in{lane}_source dqs_in{lane} 200"


def lane_nodes(lane):
    return [f"v(dqs_in{lane})", f"v(dqs_out{lane})", f"v(xlane{lane}.xline.n4)", f"v(xlane{lane}.xline.n5)"]


def lane_deck(corner, cells, seed, band, level, burst=False, nodeset=None, step=STEP):
    """The four lanes from the master's biases at level: tap 0 and tap 4 on successive strobes with the select
    changed in between, or with burst every lane at tap 4 after BURST_IDLE low."""
    vdd = corner.vdd
    nodes = [node for lane in range(LANES) for node in lane_nodes(lane)]
    lines = ["vsupply vdd 0 {vdd}", f"vctrl vctrl 0 {level:.7f}", *band_sources(corner, band),
             *loop_tops.chip_bias_load(skip={f"xlane{lane}" for lane in range(LANES)}),
             *mismatch.flatten(mismatch.instances(LANE_BIAS_LINES + "\n".join(lane_line(lane) for lane in range(LANES))),
                               cells.with_band(band).table, seed), *mismatch.nodeset_lines(nodeset)]
    for lane in range(LANES):
        if burst:
            lines.append(blocks.burst(f"dqs{lane}", f"dqs_in{lane}", PERIOD, BURST_IDLE, BURST_EDGES, "{vdd}"))
            lines += [f"vsel{lane}_{bit} sel{lane}_{bit} 0 {vdd if bit == 2 else 0}" for bit in range(4)]
        else:
            lines.append(strobe(lane, vdd))
            lines += [f"vsel{lane}_{bit} sel{lane}_{bit} 0 0" for bit in (0, 1, 3)]
            lines.append(f"vsel{lane}_2 sel{lane}_2_drive 0 pwl(0 0 {SELECT_CHANGE:.5e} 0 {SELECT_CHANGE + EDGE:.5e} {vdd})")
            lines.append(f"rsel{lane}_2 sel{lane}_2_drive sel{lane}_2 200")
        lines.append(f"cstrobe{lane} dqs_out{lane} 0 20f")
    stop = BURST_IDLE + (BURST_EDGES + 0.5) * PERIOD if burst else LANE_STOP
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", f"save {' '.join(nodes)}",
              f"tran {step:.0e} {stop:.5e}", f"wrdata lanes.txt {' '.join(nodes)}", ".endc"]
    return "\n".join(lines), nodes


def lane_body(corner, cells, band, level):
    return lane_deck(corner, cells, None, band, level)[0].split(".control")[0].split("\n")


def first_after(times, moment, what):
    later = times[times > moment]
    if not later.size:
        raise RuntimeError(f"no {what} after {moment:.4e} s")
    return float(later[0])


def lane_figures(data, vdd):
    """Each lane's quarter-tap error on its rising and falling strobe, the runt on dqs_out at the select change, and
    cell 4's delay with the lane at tap 0 and at tap 4."""
    time_axis = data["time"]
    figures = []
    for lane in range(LANES):
        strobe_in, strobe_out, cell_in, cell_out = (data[node] for node in lane_nodes(lane))
        shifts = {}
        for edge in ("rise", "fall"):
            inputs = measure.crossings(time_axis, strobe_in, vdd / 2, edge)
            outputs = measure.crossings(time_axis, strobe_out, vdd / 2, edge)
            if len(inputs) != 2:
                raise RuntimeError(f"lane {lane}: {len(inputs)} strobe {edge}s")
            shifts[edge] = [first_after(outputs, moment, f"dqs_out{lane} {edge}") - moment for moment in inputs]
        tap0_out = first_after(measure.crossings(time_axis, strobe_out, vdd / 2, "fall"), STROBE_START, "tap 0 fall")
        if tap0_out > SELECT_CHANGE - 50e-12:
            raise RuntimeError(f"lane {lane}: tap 0's falling strobe leaves at {tap0_out:.4e} s, too near the select change")
        idle = (time_axis > tap0_out + 20e-12) & (time_axis < TAP4_START + 20e-12)
        runt = float(np.max(np.abs(strobe_out[idle])))
        cells = []
        cell_rises = measure.crossings(time_axis, cell_in, vdd / 2, "rise")
        cell_falls = measure.crossings(time_axis, cell_out, vdd / 2, "fall")
        if len(cell_rises) != 2:
            raise RuntimeError(f"lane {lane}: {len(cell_rises)} rising edges into cell 4")
        for moment in cell_rises:
            cells.append(first_after(cell_falls, moment, f"lane {lane} cell 4 fall") - moment)
        figures.append({"rise": shifts["rise"][1] - shifts["rise"][0] - PERIOD / 4,
                        "fall": shifts["fall"][1] - shifts["fall"][0] - PERIOD / 4,
                        "runt": runt, "runt_share": runt / vdd,
                        "cell4_tap0": cells[0], "cell4_tap4": cells[1]})
    return figures


def lane_run(folder, corner, cells, seed, band, level, tag, nodeset=None):
    nodes = lane_deck(corner, cells, seed, band, level)[1]
    run, _ = spice.simulate_at_steps(lambda attempt: folder / (tag if attempt == 0 else f"{tag}_{attempt}"), corner,
                                     lambda step: lane_deck(corner, cells, seed, band, level, nodeset=nodeset, step=step)[0],
                                     steps(corner), [], f"lane run {tag}")
    data = measure.read_wrdata(run.folder / "lanes.txt", nodes)
    return lane_figures(data, corner.vdd), run.cpu_seconds, run.devices


def burst_run(folder, corner, cells, band, level):
    """Tap 4's shift on each edge of a burst after BURST_IDLE low, mismatch off: first against fourth, rise and fall."""
    nodes = lane_deck(corner, cells, None, band, level, burst=True)[1]
    run, _ = spice.simulate_at_steps(lambda attempt: folder / ("burst" if attempt == 0 else f"burst_{attempt}"), corner,
                                     lambda step: lane_deck(corner, cells, None, band, level, burst=True, step=step)[0],
                                     steps(corner), [], "burst run")
    data = measure.read_wrdata(run.folder / "lanes.txt", nodes)
    moves = []
    for lane in range(LANES):
        for edge in ("rise", "fall"):
            inputs = measure.crossings(data["time"], data[f"v(dqs_in{lane})"], corner.vdd / 2, edge)
            outputs = measure.crossings(data["time"], data[f"v(dqs_out{lane})"], corner.vdd / 2, edge)
            if len(inputs) != BURST_EDGES:
                raise RuntimeError(f"burst: lane {lane} has {len(inputs)} strobe {edge}s")
            shifts = [first_after(outputs, moment, f"dqs_out{lane} {edge}") - moment for moment in inputs]
            moves.append(abs(shifts[-1] - shifts[0]))
    return max(moves), run.cpu_seconds


def sample(folder, corner, cells, seed, band, level, slope, lead, nodesets):
    try:
        found_band, read, test, points, cpu = search(folder, corner, cells, seed, band, level, slope, f"seed{seed}",
                                                     nodesets[0], lead)
    except NoLock as error:
        return {"seed": seed, "unlocked": str(error)}
    lanes, lane_cpu, devices = lane_run(folder, corner, cells, seed, found_band, read["vctrl"], f"seed{seed}_lanes",
                                        nodesets[1])
    return {"seed": seed, "band": found_band, "vctrl": read["vctrl"], "vpreset": read["vpreset"],
            "master_error": read["delay"] - PERIOD, "below_test": test, "reads": len(points), "lanes": lanes,
            "cpu": cpu + lane_cpu, "lane_cpu": lane_cpu, "devices": devices}


def nominal(folder, corner, cells, band_guess):
    """Mismatch off: the searched band and lock read, the slope there, how much longer the first edge from rest takes
    than the running line's at the lock level, and the band below's test."""
    (read,), cpu = master_reads(folder, corner, cells, None, [(band_guess, 0.3, "first_long")], "nominal_start")
    # the lock lies between vpreset and one band step faster, so the first secant point sits just above vpreset
    band, read, test, points, used = search(folder, corner, cells, None, band_guess, read["vpreset"] + 0.03, -0.7e-9,
                                            "nominal")
    (v0, d0), (v1, d1) = points[-2], points[-1]
    (first,), first_cpu = master_reads(folder, corner, cells, None, [(band, read["vctrl"], "first")], "nominal_first")
    return band, read, test, (d1 - d0) / (v1 - v0), first["delay"] - read["delay"], cpu + used + first_cpu


def master_nodesets(folder, corner, cells, band, level):
    """The nominal master's operating point in the searched band and the bands either side, for the seeds' .nodeset."""
    return {test_band: mismatch.operating_point(folder, corner, master_body(corner, cells, None, test_band, level),
                                                f"nominal_op_band{test_band}")
            for test_band in range(max(band - 1, 0), min(band + 2, blocks.BANDS))}


def seed_block(samples):
    """The seeds of a run: the sign-off tool's seed picks the block, seeds 1 to 50 for its default of 1."""
    base = int(os.environ.get("SIGNOFF_SEED") or "1") - 1
    return range(base * samples + 1, (base + 1) * samples + 1)


def two_way(folder, corner, cells, seed, band, level, nodesets):
    """One sample's lanes at the nominal lock level, each error read against a quarter of the master's own delay
    there: the estimate that needs no search, against the searched figure."""
    (read,), cpu = master_reads(folder, corner, cells, seed, [(band, level, "lock")], f"seed{seed}_nominal_level",
                                nodesets[0].get(band))
    lanes, lane_cpu, _ = lane_run(folder, corner, cells, seed, band, level, f"seed{seed}_nominal_level_lanes", nodesets[1])
    errors = [lane[edge] + PERIOD / 4 - read["delay"] / 4 for lane in lanes for edge in ("rise", "fall")]
    return errors, cpu + lane_cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--band", type=int, default=None, help="band to start the search from")
    args = parser.parse_args()
    if args.samples < 2:
        parser.error("the figures need two samples or more")
    corner = spice.corner(args.corner)
    folder = pathlib.Path(args.folder or spice.ROOT / "build" / "slave" / corner.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    started = time.time()
    cells = Cells.load()
    band_guess = args.band if args.band is not None else 1
    band, read, test, slope, lead, cpu = nominal(folder, corner, cells, band_guess)
    print(f"nominal: band {band}, lock at {read['vctrl']:.5f} V, {slope * 1e9:.4f} ps/mV there, master "
          f"{(read['delay'] - PERIOD) * 1e12:+.3f} ps from one period, first edge {lead * 1e12:+.3f} ps on the running "
          f"line, search {cpu:.1f} s of cpu")
    lanes, lane_cpu, devices = lane_run(folder, corner, cells, None, band, read["vctrl"], "nominal_lanes")
    for lane, entry in enumerate(lanes):
        print(f"nominal lane {lane}: rise {entry['rise'] * 1e12:+.3f} fall {entry['fall'] * 1e12:+.3f} ps, runt "
              f"{entry['runt'] * 1e3:.2f} mV, cell4 {entry['cell4_tap0'] * 1e12:.3f}/{entry['cell4_tap4'] * 1e12:.3f} "
              f"master {read['cell4'] * 1e12:.3f}")
    print(f"nominal lane cpu s = {lane_cpu:.1f}, devices {devices}")

    nodesets = (master_nodesets(folder, corner, cells, band, read["vctrl"]),
                mismatch.operating_point(folder, corner, lane_body(corner, cells, band, read["vctrl"]), "nominal_lanes_op"))
    seeds = seed_block(args.samples)
    # one process a worker, so that each sample's cpu counts its own ngspice runs alone
    with concurrent.futures.ProcessPoolExecutor(args.workers) as pool:
        pending = [pool.submit(sample, folder, corner, cells, seed, band, read["vctrl"], slope, lead, nodesets)
                   for seed in seeds]
        checked = pool.submit(two_way, folder, corner, cells, seeds[0], band, read["vctrl"], nodesets)
        burst = pool.submit(burst_run, folder, corner, cells, band, read["vctrl"])
        results = [job.result() for job in pending]
        two_way_errors, two_way_cpu = checked.result()
        burst_move, burst_cpu = burst.result()
    unlocked = [entry for entry in results if "unlocked" in entry]
    samples = [entry for entry in results if "unlocked" not in entry]
    for entry in unlocked:
        print(f"seed {entry['seed']}: no lock at {PERIOD * 1e12:.0f} ps, {entry['unlocked']}")
    for entry in samples:
        errors = " ".join(f"{lane['rise'] * 1e12:+.2f}/{lane['fall'] * 1e12:+.2f}" for lane in entry["lanes"])
        print(f"seed {entry['seed']}: band {entry['band']}, vctrl {entry['vctrl']:.5f} V, vpreset {entry['vpreset']:.5f} V, "
              f"master {entry['master_error'] * 1e12:+.3f} ps after {entry['reads']} reads, lanes rise/fall {errors} ps, "
              f"cpu {entry['cpu']:.1f} s (lanes {entry['lane_cpu']:.1f})")
    if unlocked:
        # no quarter-tap figure stands while a sample's master cannot lock
        print(f"unlocked_samples = {len(unlocked)}")
        raise RuntimeError(f"{len(unlocked)} of {len(results)} samples' master lines cannot span one period")

    # figures
    errors = np.array([[lane[edge] for lane in entry["lanes"] for edge in ("rise", "fall")] for entry in samples])
    master = np.array([entry["master_error"] for entry in samples])
    nominal_errors = [lane[edge] for lane in lanes for edge in ("rise", "fall")]
    searched = errors[0]
    # every lane copies one subcircuit, so lanes that read apart drew offsets of their own
    lane_spread = float(np.max(np.ptp(errors[:, 0::2], axis=1)))
    nominal_spread = float(np.ptp([lane["rise"] for lane in lanes]))
    runts = sum(lane["runt_share"] > RUNT_SHARE for entry in samples for lane in entry["lanes"]) + \
        sum(lane["runt_share"] > RUNT_SHARE for lane in lanes)
    cell4 = max(abs(lane[key] - read["cell4"]) for lane in lanes for key in ("cell4_tap0", "cell4_tap4"))
    bands = sorted({entry["band"] for entry in samples})
    print(f"samples = {len(samples)}")
    print(f"sigma_one_fin_mv = {mismatch.SIGMA_ONE_FIN * 1e3:g}")
    print(f"nominal_band = {band}")
    print(f"nominal_lock_vctrl_v = {read['vctrl']:.5f}")
    print(f"first_edge_lead_ps = {lead * 1e12:.3f}")
    print(f"nominal_lower_band_test_ps = {(test['delay'] - PERIOD) * 1e12 if test else math.nan:.2f}")
    print(f"nominal_quarter_error_ps = {max(nominal_errors, key=abs) * 1e12:.3f}")
    print(f"sample_bands = {' '.join(str(value) for value in bands)}")
    print(f"quarter_error_ps = {np.max(np.abs(errors)) * 1e12:.3f}")
    print(f"quarter_error_mean_ps = {np.mean(errors) * 1e12:.3f}")
    print(f"quarter_error_sigma_ps = {np.std(errors, ddof=1) * 1e12 if errors.size > 1 else math.nan:.3f}")
    print(f"master_error_ps = {np.max(np.abs(master)) * 1e12:.3f}")
    print(f"master_error_at_tap4_ps = {np.max(np.abs(master)) / 4 * 1e12:.3f}")
    print(f"seeds = {seeds[0]} to {seeds[-1]}")
    print(f"two_way_seed = {seeds[0]}")
    print(f"two_way_searched_ps = {max(searched, key=abs) * 1e12:.3f}")
    print(f"two_way_estimate_ps = {max(two_way_errors, key=abs) * 1e12:.3f}")
    print(f"two_way_difference_ps = {np.max(np.abs(np.array(two_way_errors) - searched)) * 1e12:.3f}")
    print(f"lane_spread_ps = {lane_spread * 1e12:.3f}")
    print(f"nominal_lane_spread_ps = {nominal_spread * 1e12:.4f}")
    if not (lane_spread > 0.05e-12 and nominal_spread < 0.01e-12):
        raise RuntimeError("the lanes did not draw offsets of their own")
    print("instances_differ = 1")
    print(f"idle_runts = {runts}")
    print(f"cell4_master_ps = {read['cell4'] * 1e12:.3f}")
    print(f"cell4_lane_offset_ps = {cell4 * 1e12:.3f}")
    print(f"burst_shift_ps = {burst_move * 1e12:.3f}")
    print(f"sample_cpu_s = {np.mean([entry['cpu'] for entry in samples]):.1f}")
    print(f"two_way_cpu_s = {two_way_cpu:.1f}")
    print(f"burst_cpu_s = {burst_cpu:.1f}")
    print(f"bench_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start_cpu:.1f}")
    print(f"bench_wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
