#!/usr/bin/env python3
"""The closed loop on transistors: master, four lanes, divider and bias, from a preset band and a phase step."""

import argparse
import math
import os
import pathlib
import resource
import sys
import time

import numpy as np

import measure
import spice

PUMP_CODES = [11, 9, 8, 7, 6, 5, 5, 4]
PHASE_STEP = 0.15
# lane 1 sits at tap 0 so the loop run also compares a lane's cell 4 at sel = 4 and sel = 0 with the master's
TAP_SELECTS = [4, 0, 4, 4]
EDGE = 15e-12
MAX_STEP = 4e-12

# settling at the lowest loop gain the design allows, then the steady and measured cycles
LOWEST_GAIN = 0.061
STEADY_CYCLES = 20
MEASURED_CYCLES = 10
SETTLED = 0.002


def settling_budget(initial_error):
    """Cycles for a first-order loop at the lowest gain to take the step down to the settled fraction."""
    return math.ceil(math.log(SETTLED / max(abs(initial_error), SETTLED)) / math.log(1 - LOWEST_GAIN))


def clock(name, node, period, delay, vdd):
    return f"v{name} {node}_source 0 pulse(0 {vdd} {delay:.4e} {EDGE:.1e} {EDGE:.1e} {period / 2 - EDGE:.4e} {period:.4e})\n" \
           f"r{name} {node}_source {node} 200\n"


def line_deck(corner, period, band_points):
    """Master line alone, one rising edge per run, at each (band, vctrl) of band_points (vctrl None is vpreset)."""
    lines = [
        "vsupply vdd 0 {vdd}",
        "xbias nbias vdd 0 bias_gen",
        "vctrl vctrl 0 0",
        "xctrl vctrl nbias vbn vbp vdd 0 ctrl_bias",
        "xpreset nbias vpreset vdd 0 preset_replica",
        "vband0 band0 0 0", "vband1 band1 0 0", "vband2 band2 0 0",
        clock("ref", "ref_pin", 8 * period, 50e-12, "{vdd}"),
        "xdriver1 0 vdd ref_pin ref_buffered INVx1_ASAP7_75t_L",
        "xdriver2 0 vdd ref_buffered line_in INVx1_ASAP7_75t_L",
        "xline line_in line_out " + " ".join(f"tap{k}" for k in range(16)) + " vbn vbp band0 band1 band2 vdd 0 delay_line",
        "xload 0 vdd line_out feedback INVx1_ASAP7_75t_L",
        ".control", "set wr_singlescale", "set wr_vecnames", "op", "let preset = v(vpreset)", "set preset_level = \"$&preset\"",
        "echo \"vpreset_v = $preset_level\"",
    ]
    for index, (band, vctrl) in enumerate(band_points):
        for bit in range(3):
            lines.append(f"alter vband{bit} dc = {corner.vdd if band >> bit & 1 else 0}")
        lines.append("alter vctrl dc = $preset_level" if vctrl is None else f"alter vctrl dc = {vctrl}")
        lines += [f"tran {MAX_STEP:.0e} {1.6 * period + 150e-12:.4e}", f"wrdata probe_{index}.txt v(line_in) v(line_out)"]
    lines.append(".endc")
    return "\n".join(lines)


def line_delays(folder, corner, period, band_points, tag):
    run = spice.Run(folder / tag, corner)
    run.simulate(line_deck(corner, period, band_points), ["delay_line"])
    delays = []
    for index in range(len(band_points)):
        data = measure.read_wrdata(run.folder / f"probe_{index}.txt", ["v(line_in)", "v(line_out)"])
        start = measure.crossings(data["time"], data["v(line_in)"], corner.vdd / 2, "rise")
        end = measure.crossings(data["time"], data["v(line_out)"], corner.vdd / 2, "rise")
        if len(start) != 1:
            raise RuntimeError(f"{tag}: point {band_points[index]} has {len(start)} input edges")
        # no edge within 1.6 periods reads as a line later than that
        delays.append(end[end > start[0]][0] - start[0] if np.any(end > start[0]) else math.inf)
    return delays, run


def preset_point(folder, corner, period):
    """The band that the search would pick, and the vctrl that starts the line one phase step off the period."""
    at_preset, _ = line_delays(folder, corner, period, [(band, None) for band in range(8)], "search")
    late = [band for band, delay in enumerate(at_preset) if delay > period]
    if not late:
        raise RuntimeError(f"no band is late at vpreset: {[round(d * 1e12, 1) for d in at_preset]} ps")
    band = late[0]
    grid = [round(0.05 * step, 3) for step in range(int(corner.vdd / 0.05) + 1)]
    delays, _ = line_delays(folder, corner, period, [(band, vctrl) for vctrl in grid], "tuning")
    known = [(vctrl, delay / period - 1) for vctrl, delay in zip(grid, delays) if math.isfinite(delay)]
    levels, errors = [vctrl for vctrl, _ in known], [error for _, error in known]
    for target in (PHASE_STEP, -PHASE_STEP):
        if min(errors) <= target <= max(errors):
            # delay falls with vctrl, so interpolate on the reversed curve
            return band, float(np.interp(target, errors[::-1], levels[::-1])), target, at_preset
    end = int(np.argmax(np.abs(errors)))
    return band, levels[end], errors[end], at_preset


CELL4 = {line: (f"v(xtop.{line}.xline.n4)", f"v(xtop.{line}.xline.n5)") for line in ("xmaster", "xlane0", "xlane1")}
FLAGS = ["v(early)", "v(in_window)", "v(late)"]
SAVED = ["v(xtop.xmaster.line_in)", "v(xtop.xmaster.line_out)", "v(vctrl)", "i(vsupply)", "v(dqs_out0)", "v(clk_div4)",
         *(node for pair in CELL4.values() for node in pair), *FLAGS, "v(xtop.ref_pd)"]


def sampling_margins(data, vdd, start):
    """Worst times from a flag change to the next clk_div4 rise and from a clk_div4 rise to the next flag change.

    Each is given over the run's own edges, and over any reference cycle from the delays of both after the detector's
    reference edge, because clk_div4 rises on one cycle in four."""
    time = data["time"]
    references = measure.crossings(time, data["v(xtop.ref_pd)"], vdd / 2, "rise")
    rises = measure.crossings(time, data["v(clk_div4)"], vdd / 2, "rise")
    rises = rises[rises > start]
    changes = np.sort(np.concatenate([measure.crossings(time, data[flag], vdd / 2, edge) for flag in FLAGS for edge in ("rise", "fall")]))
    changes = changes[changes > start]
    if len(rises) < 2:
        raise RuntimeError(f"clk_div4 rises {len(rises)} times after {start:.3e} s")
    if len(references) < 2 or references[0] > start:
        raise RuntimeError("no detector reference edge before the measured window")
    period = float(np.mean(np.diff(references)))
    before = [rises[rises > change][0] - change for change in changes if np.any(rises > change)]
    after = [changes[changes > rise][0] - rise for rise in rises if np.any(changes > rise)]
    flag_delays = [change - references[references < change][-1] for change in changes]
    rise_delays = [rise - references[references < rise][-1] for rise in rises]
    cycle_before = min(((rise - flag) % period for flag in flag_delays for rise in rise_delays), default=math.inf)
    cycle_after = min(((flag - rise) % period for flag in flag_delays for rise in rise_delays), default=math.inf)
    return {"flag_changes": len(changes), "flag_to_clk_div4": min(before, default=math.inf),
            "clk_div4_to_flag": min(after, default=math.inf), "flag_to_clk_div4_any_cycle": cycle_before,
            "clk_div4_to_flag_any_cycle": cycle_after, "clk_div4_delay": max(rise_delays),
            "flag_delay": max(flag_delays, default=math.nan), "clk_div4_period": float(np.mean(np.diff(rises)))}


def cell_delay(data, nodes, vdd, start):
    """Mean delay of a cell from its input's rise to its output's fall, over the input edges after start."""
    rises = measure.crossings(data["time"], data[nodes[0]], vdd / 2, "rise")
    falls = measure.crossings(data["time"], data[nodes[1]], vdd / 2, "fall")
    delays = [falls[falls > rise][0] - rise for rise in rises[rises > start] if np.any(falls > rise)]
    if not delays:
        raise RuntimeError(f"no edges at {nodes} after {start:.3e} s")
    return float(np.mean(delays))


def loop_deck(corner, period, band, vctrl, stop, step=MAX_STEP):
    code = PUMP_CODES[band]
    lanes = " ".join(f"dqs_in{lane}" for lane in range(4))
    selects = " ".join(f"sel{lane}_{bit}" for lane in range(4) for bit in range(4))
    outputs = " ".join(f"dqs_out{lane}" for lane in range(4))
    lines = [
        "vsupply vdd 0 {vdd}",
        clock("ref", "ref_in", period, 100e-12, "{vdd}"),
        *(clock(f"dqs{lane}", f"dqs_in{lane}", period, 100e-12, "{vdd}") for lane in range(4)),
        "vline_en line_en 0 pulse(0 {vdd} 0.63n 20p 20p 1 2)",
        "vpreset_en preset_en 0 0",
        # divider released in the first low phase of the reference, while its own clock is high
        f"vdiv_rst div_rst_n 0 pwl(0 0 {100e-12 + 0.75 * period:.4e} 0 {120e-12 + 0.75 * period:.4e} {{vdd}})",
        *(f"vband{bit} band{bit} 0 {corner.vdd if band >> bit & 1 else 0}" for bit in range(3)),
        *(f"vcode{bit} code{bit} 0 {corner.vdd if code >> bit & 1 else 0}" for bit in range(4)),
        *(f"vsel{lane}_{bit} sel{lane}_{bit} 0 {corner.vdd if TAP_SELECTS[lane] >> bit & 1 else 0}" for lane in range(4) for bit in range(4)),
        *(f"cstrobe{lane} dqs_out{lane} 0 20f" for lane in range(4)),
        f"xtop ref_in {lanes} line_en preset_en div_rst_n band0 band1 band2 code0 code1 code2 code3 {selects} {outputs} "
        "clk_div4 early in_window late vctrl vdd 0 dll_top",
        f".ic v(vctrl)={vctrl:.4f}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"save {' '.join(SAVED)}",
        f"tran {step:.1e} {stop:.4e}",
        f"wrdata loop.txt {' '.join(SAVED)}",
        ".endc",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--fref", type=float, default=float(os.environ.get("SIGNOFF_FREF", "2.5e9")))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--plot", help="write the lock transient to this PNG")
    args = parser.parse_args()
    corner = spice.corner(args.corner)
    period = 1 / args.fref
    folder = pathlib.Path(args.folder or spice.ROOT / "build" / "loop" / f"{corner.name}_{args.fref / 1e9:g}ghz")
    folder.mkdir(parents=True, exist_ok=True)
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    started = time.time()

    band, vctrl, initial_error, at_preset = preset_point(folder, corner, period)
    cycles = settling_budget(initial_error) + STEADY_CYCLES + MEASURED_CYCLES
    release = 1.2e-9
    stop = release + (cycles + 2) * period
    print(f"band = {band}")
    print(f"pump_code = {PUMP_CODES[band]}")
    print(f"start_vctrl_v = {vctrl:.4f}")
    print(f"initial_phase_error_pct = {100 * initial_error:.2f}")
    print(f"run_cycles = {cycles}")
    print("line delay at vpreset by band (ps): " + " ".join(f"{delay * 1e12:.1f}" for delay in at_preset))

    run = spice.Run(folder / "loop", corner)
    parents = ["delay_line", "master", "slave_lane", "dll_top"]
    try:
        run.simulate(loop_deck(corner, period, band, vctrl, stop), parents)
        print(f"loop_max_step_ps = {MAX_STEP * 1e12:g}")
    except spice.StepTooSmall:
        # ngspice at -40 C can stall on one time point at the largest step; a smaller one takes another path
        run = spice.Run(folder / "loop_retry", corner)
        run.simulate(loop_deck(corner, period, band, vctrl, stop, 0.75 * MAX_STEP), parents)
        print(f"loop_max_step_ps = {0.75 * MAX_STEP * 1e12:g}")
    data = measure.read_wrdata(run.folder / "loop.txt", SAVED)
    line_in = measure.crossings(data["time"], data["v(xtop.xmaster.line_in)"], corner.vdd / 2, "rise")
    line_out = measure.crossings(data["time"], data["v(xtop.xmaster.line_out)"], corner.vdd / 2, "rise")
    errors = measure.phase_errors(line_in, line_out, period)
    for index, error in enumerate(errors):
        print(f"cycle {index}: phase error {error * 1e12:+.2f} ps")
    locked = measure.is_locked(errors, period, 0.05, STEADY_CYCLES)
    static = measure.static_phase_error(errors, MEASURED_CYCLES)
    window = (line_in[len(errors) - MEASURED_CYCLES], line_in[len(errors)] if len(line_in) > len(errors) else data["time"][-1])
    power = measure.average_power_mw(data["time"], data["i(vsupply)"], corner.vdd, *window)
    print(f"locked = {int(locked)}")
    print(f"static_phase_error_ps = {abs(static) * 1e12:.3f}")
    print(f"static_phase_error_signed_ps = {static * 1e12:.3f}")
    print(f"settling_cycles = {measure.settling_cycles(errors, period, 0.01)}")
    print(f"power_mw = {power:.4f}")
    print(f"cycles_measured = {len(errors)}")
    cells = {line: cell_delay(data, nodes, corner.vdd, window[0]) for line, nodes in CELL4.items()}
    print(f"cell4_master_ps = {cells['xmaster'] * 1e12:.3f}")
    print(f"cell4_lane_sel4_ps = {cells['xlane0'] * 1e12:.3f}")
    print(f"cell4_lane_sel0_ps = {cells['xlane1'] * 1e12:.3f}")
    print(f"cell4_sel4_minus_master_ps = {(cells['xlane0'] - cells['xmaster']) * 1e12:.3f}")
    print(f"cell4_sel0_minus_master_ps = {(cells['xlane1'] - cells['xmaster']) * 1e12:.3f}")
    timing = sampling_margins(data, corner.vdd, line_in[0])
    print(f"clk_div4_period_ratio = {timing['clk_div4_period'] / period:.4f}")
    print(f"flag_changes = {timing['flag_changes']}")
    for name in ("flag_to_clk_div4", "clk_div4_to_flag", "flag_to_clk_div4_any_cycle", "clk_div4_to_flag_any_cycle", "clk_div4_delay", "flag_delay"):
        print(f"{name}_ps = {timing[name] * 1e12:.1f}")
    print(f"devices = {run.devices}")
    print(f"loop_cpu_s = {run.cpu_seconds:.1f}")
    print(f"bench_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start_cpu:.1f}")
    print(f"bench_wall_s = {time.time() - started:.1f}")
    if args.plot:
        import plots
        plots.lock_transient(args.plot, errors, period, corner.name, args.fref, data)
    return 0


if __name__ == "__main__":
    sys.exit(main())
