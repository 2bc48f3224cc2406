#!/usr/bin/env python3
"""The master loop from its measured blocks: the phase-domain model (bench model), then the closed loop on transistors
(bench loop)."""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import pathlib
import resource
import shutil
import subprocess
import sys
import time

import numpy as np

import blocks
import charge
import loop_tops
import measure
import spice

sys.path.insert(0, str(spice.ROOT))
from model import analysis, control, plant  # noqa: E402

# lane 1 sits at tap 0 so the loop run also compares a lane's cell 4 at sel = 4 and sel = 0 with the master's
TAP_SELECTS = [4, 0, 4, 4]
# A step of a hundredth of the period (8 ps at 1.25 GHz) stopped at tt and 1.25 GHz, so every run starts at 4 ps.
MAX_STEP = 4e-12
FALLBACK_STEPS = [3e-12]
# every loop run at -40 C has stopped at 4 ps, so it starts at 3 ps
COLD_STEP = 3e-12
REF_DELAY = 100e-12

# dll_ctrl in restore mode through d_cosim
HOST = spice.ROOT / "tb" / "loop_host.sv"
LOGIC_SOURCES = [spice.ROOT / "rtl" / f"{module}.sv"
                 for module in ("synchroniser", "reset_seq", "band_search", "lock_detect", "dll_regs", "dll_ctrl")]
VLNGGEN = pathlib.Path("/usr/local/share/ngspice/scripts/vlnggen")
LOGIC_INPUTS = ["clk_div4", "div_rst_n", "early", "in_window", "late"]
LOGIC_OUTPUTS = [*(f"sel{bit // 4}_{bit % 4}" for bit in reversed(range(16))), "band2", "band1", "band0",
                 "code3", "code2", "code1", "code0", "preset_en", "line_en", "locked", "cal_fail"]
BRIDGE_DELAY = 5e-12
LOGIC_DELAY = 10e-12
LOGIC_EDGE = 15e-12
# the first clk_div4 rise after the divider's reset comes a divider delay after reference edge 4, one edge early here
DIVIDER_FIRST_RISE = 5
# the reference steps this share of a period late once the loop has started, for the comparison with the model
PHASE_STEP = 0.15

# run length: the logic's start, settling at the measured gain, then the RTL's lock detection, with the steady cycles
# and the measured ones inside it
START_CYCLES = 3
SETTLED = 0.1e-12
STEADY_CYCLES = 20
MEASURED_CYCLES = 10
# Lock detection counts once the error is under 4 ps, inside the narrowest lock window that the model bench measures
# (-10.7 to +9.5 ps at fast). The window is set by the detector's own delays and does not widen at 1.25 GHz.
WINDOW_SETTLED = 4e-12
# 16 samples, the two synchroniser flops, and up to one clk_div4 cycle to the first sample
DETECTION_CYCLES = 4 * (control.LOCK_SAMPLES + 3)

# pump staircase across the control window, at a reference code and at half of it
CHARGE_LEVELS = [0.15, 0.33, 0.5]
CHARGE_CODE = 8
# The rows at 0.15 and 0.5 V leave out these errors (either sign), read from their neighbours: no lock figure of the
# model moves with them (CI run of fb602f4, below 0.03%).
SIDE_LEFT_OUT = (2e-12, 60e-12)
# The half code's run keeps the rising coarse order of the staircase it replaces, whose early cycles move the pump's
# dummy node; its gain fit reads the cycles from -20 to +20 ps.
HALF_ERRORS = [-84e-12, -60e-12, -40e-12, -20e-12, 0.0, 20e-12]


def divider_release(period):
    """Time at which the divider and the logic leave reset: in the first low phase of the reference, while the
    divider's own clock is high."""
    return REF_DELAY + 0.75 * period


def release_clocks(band, taps):
    """clk_div4 rises from reset to the one that raises line_en, from the RTL's cycle mirror with the host's writes."""
    logic = control.DllControl()
    writes = [(control.BAND, band), (control.CTRL, 0x5), (control.TAP, taps)]
    written = 0
    for clocks in range(1, 64):
        inputs = control.Inputs()
        # the host leaves reset with the registers, and writes once a cycle
        if logic.reset_sync and written < len(writes):
            inputs.reg_we = 1
            inputs.reg_addr, inputs.reg_wdata = writes[written]
            written += 1
        logic.step(inputs)
        if logic.line_en:
            return clocks
    raise RuntimeError("line_en never rises in the cycle mirror of restore")


def first_edge(clocks):
    """Index of the first reference edge that the line gate lets through once the logic raises line_en on clk_div4
    rise clocks, or later."""
    return DIVIDER_FIRST_RISE + 4 * (clocks - 1) + 1


def settle_cycles(gain, initial_error, settled=SETTLED):
    """Cycles for e[n+1] = (1 - K) e[n] to bring the initial error down to settled."""
    if not 0 < gain < 1:
        raise ValueError(f"loop gain {gain:.3f} outside 0 to 1")
    if abs(initial_error) <= settled:
        return 0
    return math.ceil(math.log(settled / abs(initial_error)) / math.log(1 - gain))


def tap_codes():
    return sum(select << 4 * lane for lane, select in enumerate(TAP_SELECTS))


def build_logic(folder, band):
    """dll_ctrl and its restore host as a d_cosim library, Verilated in folder from the committed sources."""
    if not VLNGGEN.exists() or shutil.which("verilator") is None:
        raise RuntimeError(f"d_cosim library needs ngspice's {VLNGGEN} and verilator")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = ["ngspice", "-b", str(VLNGGEN), "--", "--top-module", "loop_host", f"-GRESTORE_BAND={band}",
               f"-GTAP_CODES={tap_codes()}", str(HOST), *(str(source) for source in LOGIC_SOURCES)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "build.log").write_text(done.stdout + done.stderr)

    # vlnggen names the library after its first .v source and always exits 0, so the file is the check
    built = folder / ".so"
    if done.returncode != 0 or not built.exists():
        raise RuntimeError(f"d_cosim library not built in {folder}, see build.log")
    library = folder / "loop_host.so"
    built.rename(library)
    return library


def searched_band(folder, corner, period):
    """The band that the search keeps, the first that is late at vpreset, with the delays read on the way there and
    vpreset.

    Band 0 is read first and the next reads go where the band step puts one period. The bands' delays rise with
    the band (the line bench's band rows hold that), so a late band above an early one is the first late band.
    """
    delays, runs = {}, 0

    def read(bands):
        nonlocal runs
        # slowest first, since the first point of a line run sets how long the others run
        wanted = sorted((band for band in set(bands) if band not in delays), reverse=True)
        values, vpreset, _ = blocks.line_delays(folder, corner, [(band, None) for band in wanted],
                                                "search" if runs == 0 else f"search_{runs}")
        runs += 1
        delays.update(zip(wanted, values))
        return vpreset

    vpreset = read([0])
    band = 0
    if delays[0] < period:
        band = min(max(math.ceil(math.log(period / delays[0]) / math.log(blocks.BAND_STEP)), 1), plant.BANDS - 1)
        read([band - 1, band])
        while True:
            if delays[band] < period:
                if band == plant.BANDS - 1:
                    raise RuntimeError(f"no band is late at vpreset: band {band} reads {delays[band] * 1e12:.1f} ps")
                band += 1
            elif band > 0 and delays[band - 1] >= period:
                band -= 1
            else:
                break
            read([band - 1, band] if band > 0 else [band])
    return band, dict(sorted(delays.items())), vpreset


def staircase(folder, corner, period, code, level, errors, tag, band=0):
    """One pump staircase: the net charge a cycle per unit code at each error, in the order given, and its folder."""
    run = spice.Run(folder / tag, corner)
    run.simulate(charge.deck(corner, period, code, level, errors, band=band), [])
    return np.asarray(charge.parse(run.folder, period, errors, corner.vdd)) / code, run.folder


def pump_charge(folder, corner, period, code, levels, tag, band=0):
    """The pump's charge table at each control level: errors in rising order and a row of charges a level.

    The line cells in front of fb move the error at the detector's pins, which the loop's own error equals, from the
    requested one by up to 5 ps, and differently at each level, so each row is read at the requested errors from its
    own errors at the pins.
    """
    # the run keeps the staircase's alternating order, since a one-sided sweep would move the pump's dummy node
    requested = charge.default_errors(period)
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


def capacitance_deck(corner, level, code):
    """Everything that hangs on vctrl (loop_cap, the idle pump, five ctrl_bias and their wire), held at level."""
    bits = [corner.vdd if code >> bit & 1 else 0 for bit in range(4)]
    lines = [
        "vsupply vdd 0 {vdd}",
        "xbias nbias vdd 0 bias_gen",
        "xpreset nbias vpreset vdd 0 preset_replica",
        "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}", "vpreset_en preset_en 0 0",
        *(f"vcode{bit} code{bit} 0 {value}" for bit, value in enumerate(bits)),
        "xpump up upb dn dnb code0 code1 code2 code3 nbias preset_en vpreset vctrl vdd 0 charge_pump",
        "xcap vctrl 0 loop_cap",
        *(f"xctrl{line} vctrl nbias vbn{line} vbp{line} vdd 0 ctrl_bias" for line in range(5)),
        *(f"cwire{line} vctrl 0 {{2f*wire_scale}}" for line in range(5)),
        f"vhold hold 0 {level}",
        # 1 Gohm sets the operating point and is 1,000 times the capacitor's impedance at 1 MHz
        "rhold hold vctrl 1e9",
        "iprobe 0 vctrl dc 0 ac 1",
        ".control", "op", "ac lin 1 1meg 1meg",
        "let capacitance = imag(1 / v(vctrl)) / (2 * pi * 1e6)",
        "print capacitance",
        ".endc",
    ]
    return "\n".join(lines)


def loop_capacitance(folder, corner, level, code, tag="capacitance", plausible=(10e-15, 100e-12)):
    """Capacitance on vctrl at level. The range only rejects a measurement that went wrong (a missing, repeated,
    negative or absurd value) and judges no design: ten times the loop capacitor must still read."""
    run = spice.Run(folder / tag, corner)
    log = run.simulate(capacitance_deck(corner, level, code), [])
    found = [float(value) for value in re.findall(r"(?m)^capacitance = ([-0-9.e+]+)", log)]
    if len(found) != 1 or not plausible[0] < found[0] < plausible[1]:
        raise RuntimeError(f"vctrl capacitance not measured in {run.folder}: {found}")
    return found[0]


def step_time_constant(errors, step=0):
    """Cycles for a phase step to decay by e, from a straight-line fit to log |e - final| while it decays.

    Both sequences are fitted by one rule: from cycle step (the first line edge that the step moves) on, the cycles
    whose distance from the final value lies between 90% and 5% of the largest distance after the step. The start-up
    from vpreset before the step is left out, since it is no part of the step response.
    """
    errors = np.asarray(errors, dtype=float)
    deviation = np.abs(errors - np.mean(errors[-MEASURED_CYCLES:]))
    cycles = np.arange(errors.size)
    after = cycles >= step
    peak = deviation[after].max() if np.any(after) else 0.0
    if not peak > 0:
        raise ValueError("no phase step to decay")
    chosen = after & (deviation <= 0.9 * peak) & (deviation >= 0.05 * peak)
    if np.count_nonzero(chosen) < 3:
        raise ValueError(f"only {np.count_nonzero(chosen)} cycles between 90% and 5% of the step")
    slope = np.polyfit(cycles[chosen], np.log(deviation[chosen]), 1)[0]
    if not slope < 0:
        raise ValueError("the phase step does not decay")
    return -1 / slope


def model_errors(params, band, code, fref, vctrl, cycles, step_cycle, step):
    """Line delay less the period in the model cycle by cycle, from vctrl with the loop released, with the
    reference step later from the edge that launches line edge step_cycle on.

    Plant.cycle n compares line edge n - 1 with the reference edge after it, so the long period is cycle step_cycle,
    where the detector meets the late edge, and the correction lands on line edge step_cycle as in the transistor run.
    """
    loop = plant.Plant(params, fref, vctrl=vctrl)
    errors = []
    for cycle in range(cycles + 1):
        loop.set_fref(1 / (1 / fref + step) if cycle == step_cycle else fref)
        errors.append(params.line_delay(band, loop.vctrl) - 1 / fref)
        loop.cycle(band, code, False, True)
    return errors[1:]


def one_band_parameters(corner, band, code, levels, delays, vpreset, capacitance, charge_errors, charge_levels, charges):
    """Model parameters for a run that stays in one band: the other bands' rows repeat it and are never read."""
    return plant.Parameters(corner=corner.name, run="loop bench", vctrl=list(levels), delay=[list(delays)] * plant.BANDS,
                            vpreset=vpreset, cap=capacitance, charge_error=list(charge_errors),
                            charge_vctrl=list(charge_levels), charge=[list(row) for row in charges],
                            window=[-1.0, 1.0], pump_table=[code] * plant.BANDS, vctrl_max=corner.vdd)


CELL4 = {line: (f"v(xtop.{line}.xline.n4)", f"v(xtop.{line}.xline.n5)") for line in ("xmaster", "xlane0", "xlane1")}
MASTER = ["line_in", "line_out", "ref_detector", "up", "dn"]
FLAGS = ["v(early)", "v(in_window)", "v(late)"]
LOOP_SAVED = [*(f"v(xtop.xmaster.{node})" for node in MASTER), "v(vctrl)", "i(vsupply)", "v(clk_div4)", *FLAGS,
              "v(xtop.ref_pd)"]
SAVED = [*LOOP_SAVED, "v(dqs_out0)", *(node for pair in CELL4.values() for node in pair)]


@dataclasses.dataclass(frozen=True)
class Top:
    """The top cell that a loop deck instantiates as xtop: its name, ports, own subcircuits and saved nodes."""
    name: str
    ports: list
    text: str
    parents: list
    saved: list
    about: str


def loop_top(kind, levels=None, middle=None):
    """The whole dll_top, dll_top with its lanes cut to their ctrl_bias (reduced), or that with cells 1 to 13 of the
    master line replaced by a delay of middle at levels (fitted)."""
    if kind == "whole":
        ports, _ = loop_tops.subckt("dll_top")
        return Top("dll_top", ports, "", ["delay_line", "master", "slave_lane", "dll_top"], SAVED,
                   "whole dll_top on transistors")
    if kind == "reduced":
        text, ports = loop_tops.reduced_top()
        return Top("dll_loop", ports, text, ["delay_line", "master"], LOOP_SAVED,
                   "master loop on transistors, each lane cut to its ctrl_bias")
    if kind == "fitted":
        text, ports = loop_tops.reduced_top("dll_loop_fitted", "master_fitted")
        text = "\n".join([loop_tops.fitted_line(levels, middle), loop_tops.fitted_master(), text])
        return Top("dll_loop_fitted", ports, text, [], LOOP_SAVED,
                   f"master loop, behavioural cells {loop_tops.FIRST_FITTED} to {loop_tops.LAST_FITTED}, "
                   "each lane cut to its ctrl_bias")
    raise ValueError(f"no loop top {kind}")


def top_instance(top):
    return f"xtop {' '.join('0' if port == 'vss' else port for port in top.ports)} {top.name}"
LOGIC_SAVED = ["v(line_en)", "v(preset_en)", "v(locked)", "v(cal_fail)", *(f"v(band{bit})" for bit in range(3)),
               *(f"v(code{bit})" for bit in range(4)), *(f"v(sel{lane}_{bit})" for lane in range(4) for bit in range(4))]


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

    # an output that leads its input pairs with the next cycle's edge, far later than one cell
    if rises.size > 1 and max(delays) > np.min(np.diff(rises)) / 4:
        raise RuntimeError(f"output edge at {nodes} comes over a quarter period after its input")
    return float(np.mean(delays))


def error_parts(data, vdd, start, stop):
    """The static phase error split into the launch path, the detector and the pump, over start to stop.

    The error at the line's nodes is the error at the detector's inputs less the launch skew (line_in after
    ref_detector), and the detector's inputs settle where the pump's up and dn pulses carry equal charge.
    """
    edge = {name: measure.crossings(data["time"], data[f"v(xtop.xmaster.{name})"], vdd / 2, "rise")
            for name in ("line_in", "line_out", "ref_detector")}
    inside = {name: edges[(edges >= start) & (edges < stop)] for name, edges in edge.items()}
    skew = float(np.mean(measure.nearest_offsets(inside["ref_detector"], edge["line_in"])))
    detector_input = -float(np.mean(measure.nearest_offsets(inside["line_out"], edge["ref_detector"])))
    width = {name: float(np.mean(measure.pulse_widths(data["time"], data[f"v(xtop.xmaster.{name})"], vdd / 2, start, stop)))
             for name in ("up", "dn")}
    pump = width["up"] - width["dn"]
    return {"path": -skew, "detector": detector_input - pump, "pump": pump}


def loop_deck(corner, period, library, vctrl, stop, step, step_edge, top=None):
    top = top or loop_top("whole")
    release = divider_release(period)
    drive = [f"{node}_drive" for node in LOGIC_OUTPUTS]
    lanes = [lane for lane in range(4) if f"dqs_in{lane}" in top.ports]
    logic = [node for node in LOGIC_OUTPUTS if node in top.ports]
    top_pins = loop_tops.subckt("dll_top")[0]
    lines = [
        top.text,
        "vsupply vdd 0 {vdd}",
        blocks.stepped_clock("ref", "ref_in", period, REF_DELAY, "{vdd}", math.ceil(stop / period) + 1, step_edge,
                             PHASE_STEP * period),
        *(blocks.clock(f"dqs{lane}", f"dqs_in{lane}", period, REF_DELAY, "{vdd}") for lane in lanes),
        f"vdiv_rst div_rst_n 0 pwl(0 0 {release:.4e} 0 {release + 20e-12:.4e} {{vdd}})",
        *(f"cstrobe{lane} dqs_out{lane} 0 20f" for lane in lanes),
        top_instance(top),
        f".ic v(vctrl)={vctrl:.4f}",

        # logic input pins on the clock and the flags
        *(f"xpin_{node} 0 vdd {node} {node}_pin INVx1_ASAP7_75t_L" for node in ("clk_div4", "early", "in_window", "late")),

        # dll_ctrl and its host on Verilator
        f"alogic_in [{' '.join(LOGIC_INPUTS)}] [{' '.join(f'{node}_d' for node in LOGIC_INPUTS)}] logic_in",
        f".model logic_in adc_bridge in_low={corner.vdd / 2:.4f} in_high={corner.vdd / 2:.4f} "
        f"rise_delay={BRIDGE_DELAY:.1e} fall_delay={BRIDGE_DELAY:.1e}",
        f"alogic [{' '.join(f'{node}_d' for node in LOGIC_INPUTS)}] [{' '.join(f'{node}_q' for node in LOGIC_OUTPUTS)}] "
        "logic",
        f'.model logic d_cosim simulation="{library}" delay={LOGIC_DELAY:.1e}',
        f"alogic_out [{' '.join(f'{node}_q' for node in LOGIC_OUTPUTS)}] [{' '.join(drive)}] logic_out",
        f".model logic_out dac_bridge out_low=0 out_high={corner.vdd:.4f} t_rise={LOGIC_EDGE:.1e} t_fall={LOGIC_EDGE:.1e}",
        # logic output drive, into the 1 fF code wires of the top cell; a select that the top cell lacks keeps the
        # wire of the lane that it drives on chip
        *(f"rlogic_{node} {node}_drive {node} 200" for node in LOGIC_OUTPUTS),
        *(f"cwire_{node} {node} 0 {{1f*wire_scale}}" for node in LOGIC_OUTPUTS if node in top_pins and node not in logic),
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"save {' '.join(top.saved + LOGIC_SAVED)}",
        f"tran {step:.1e} {stop:.4e}",
        f"wrdata loop.txt {' '.join(top.saved + LOGIC_SAVED)}",
        ".endc",
    ]
    return "\n".join(lines)


def logic_outputs(data, vdd, period, line_in, step_edge, expected_clocks):
    """What dll_ctrl did in the run: its release of the loop, its codes at the end and the cycle that locked rose on.

    Cycles count line edges from the release, as the phase errors do. A release on another clk_div4 edge than the
    RTL's cycle mirror gives, a step before the loop ran, or a preset that outlives the release fails the run.
    """
    time = data["time"]
    high = {name: bool(data[f"v({name})"][-1] > vdd / 2) for name in LOGIC_OUTPUTS}
    band = sum(high[f"band{bit}"] << bit for bit in range(3))
    code = sum(high[f"code{bit}"] << bit for bit in range(4))
    taps = sum(high[f"sel{lane}_{bit}"] << (4 * lane + bit) for lane in range(4) for bit in range(4))

    references = measure.crossings(time, data["v(xtop.xmaster.ref_detector)"], vdd / 2, "rise")
    if not references.size or references[0] > REF_DELAY + period:
        raise RuntimeError("the detector's reference does not start on the first reference edge")
    release_edge = int(np.searchsorted(references, line_in[0] - period / 2))
    step_cycle = step_edge - release_edge
    if step_cycle < 2:
        raise RuntimeError(f"the phase step comes {step_cycle} cycles after the logic released the loop")

    enabled = measure.crossings(time, data["v(line_en)"], vdd / 2, "rise")
    presets = measure.crossings(time, data["v(preset_en)"], vdd / 2, "fall")
    if enabled.size != 1 or presets.size != 1:
        raise RuntimeError(f"line_en rises {enabled.size} times and preset_en falls {presets.size} times")
    # both come from one flop edge of band_search
    if abs(presets[0] - enabled[0]) > LOGIC_EDGE:
        raise RuntimeError(f"preset_en falls {(presets[0] - enabled[0]) * 1e12:.1f} ps after line_en rises")
    rises = measure.crossings(time, data["v(clk_div4)"], vdd / 2, "rise")
    clocks = int(np.count_nonzero(rises < enabled[0]))
    if clocks != expected_clocks:
        raise RuntimeError(f"line_en rose after {clocks} clk_div4 rises, the RTL's cycle mirror after {expected_clocks}")

    locks = measure.crossings(time, data["v(locked)"], vdd / 2, "rise")
    unlocks = measure.crossings(time, data["v(locked)"], vdd / 2, "fall")
    held = locks.size == 1 and unlocks.size == 0
    return {"band": band, "pump_code": code, "tap_sel": taps, "cal_fail": int(high["cal_fail"]),
            "release_edge": release_edge, "step_cycle": step_cycle, "release_clocks": clocks,
            "preset_release_ps": round(float(presets[0] - enabled[0]) * 1e12, 1),
            "locked_cycle": int(np.searchsorted(line_in, locks[0])) if held else None}


def transistor_loop(folder, corner, period, library, vctrl, stop, step, step_edge, top=None):
    """The loop deck at the largest step that ngspice gets through.

    ngspice stops on one time point near the detector's clear at -40 C at 4 ps; a smaller step takes another path,
    so a stop is repeated at 3 ps.
    """
    top = top or loop_top("whole")
    steps = [step] + [smaller for smaller in FALLBACK_STEPS if smaller < step]
    for attempt, largest in enumerate(steps):
        run = spice.Run(folder / f"loop_{attempt}", corner)
        try:
            run.simulate(loop_deck(corner, period, library, vctrl, stop, largest, step_edge, top), top.parents)
            return run, largest
        except spice.StepTooSmall:
            if largest == steps[-1]:
                raise
            print(f"loop run stopped on one time point at a {largest * 1e12:g} ps step")


def top_capacitance_deck(corner, top, level, band, code, taps):
    """vctrl of a top cell held at level with its clocks and line stopped, and its capacitance at 1 MHz."""
    values = {"ref_in": 0, "line_en": 0, "preset_en": 0, "div_rst_n": 0,
              **{f"dqs_in{lane}": 0 for lane in range(4)},
              **{f"band{bit}": band >> bit & 1 for bit in range(3)}, **{f"code{bit}": code >> bit & 1 for bit in range(4)},
              **{f"sel{lane}_{bit}": taps >> (4 * lane + bit) & 1 for lane in range(4) for bit in range(4)}}
    lines = [
        top.text,
        "vsupply vdd 0 {vdd}",
        *(f"vpin_{port} {port} 0 {corner.vdd * values[port]:g}" for port in top.ports if port in values),
        top_instance(top),
        f"vhold hold 0 {level:.4f}",
        # as in the pump's own capacitance deck: 1 Gohm sets the operating point and stays out of the reading
        "rhold hold vctrl 1e9",
        "iprobe 0 vctrl dc 0 ac 1",
        # ac finds its own operating point, and an op ahead of it would double the cost
        ".control", "ac lin 1 1meg 1meg",
        "let capacitance = imag(1 / v(vctrl)) / (2 * pi * 1e6)",
        "print capacitance",
        ".endc",
    ]
    return "\n".join(lines)


def top_capacitance(folder, corner, top, level, band, code, taps, tag):
    run = spice.Run(folder / tag, corner)
    log = run.simulate(top_capacitance_deck(corner, top, level, band, code, taps), top.parents)
    found = [float(value) for value in re.findall(r"(?m)^capacitance = ([-0-9.e+]+)", log)]
    if len(found) != 1 or not 50e-15 < found[0] < 1e-12:
        raise RuntimeError(f"vctrl capacitance not measured in {run.folder}: {found}")
    return found[0], run


def fitted_check(folder, corner, band, levels, middle, checked, tag):
    """Line delay of the fitted line, driven as the tuning curve's line is, at each checked vctrl level."""
    body = blocks.line_deck(corner, [(band, level) for level in checked])
    taps = " ".join(f"tap{k}" for k in range(16))
    original = f"xline line_in line_out {taps} vbn vbp band0 band1 band2 vdd 0 delay_line"
    if original not in body:
        raise RuntimeError("the line deck no longer instantiates delay_line as the fitted check expects")
    body = body.replace(original, f"xline line_in line_out {taps} vbn vbp band0 band1 band2 vdd 0 vctrl fitted_line")
    run = spice.Run(folder / tag, corner)
    run.simulate(loop_tops.fitted_line(levels, middle) + "\n" + body, [])
    measured = [blocks.train_delays(run.folder / f"probe_{index}.txt", corner.vdd)[0] for index in range(len(checked))]
    if not all(math.isfinite(delay) for delay in measured):
        raise RuntimeError(f"the fitted line's output did not rise in {run.folder}")
    return measured, run


def fit_line(folder, corner, band, levels, delays, checked):
    """Delays of cells 1 to 13 at the tuning curve's levels: their 13/16 share, then less the fitted line's miss at
    the checked levels, since cells 0, 14 and 15 do not take exactly 3/16 of the line. Prints both checks."""
    curve = np.interp(checked, levels, delays)
    middle, misses, cpu = loop_tops.middle_delays(levels, delays), None, 0.0
    for attempt in range(2):
        if misses is not None:
            middle = loop_tops.middle_delays(levels, delays, checked, misses)
        fitted, run = fitted_check(folder, corner, band, levels, middle, checked, f"fitted_check_{attempt}")
        cpu += run.cpu_seconds
        misses = np.asarray(fitted) - curve
        for level, delay, wanted in zip(checked, fitted, curve):
            print(f"fitted line {attempt} at {level:.4f} V: {delay * 1e12:.2f} ps, tuning curve {wanted * 1e12:.2f} ps")
    print(f"fitted_line_error_max_ps = {np.max(np.abs(misses)) * 1e12:.3f}")
    print(f"fitted_check_cpu_s = {cpu:.1f}")
    return middle, float(np.max(np.abs(misses)))


# ten reference cycles of the whole top, started in lock with the line a little early
INLOCK_CYCLES = 10
# corners of the power row, where the lanes run in lock
POWER_CORNERS = ("tt",)
INLOCK_EARLY = 4e-12
# the lanes' dqs clocks start this many reference cycles before the line's first edge, in place of at the
# reference's first edge, so that the cycles before line_en rises cost little
INLOCK_LANE_LEAD = 2


def tuning_slope(levels, delays, level):
    """The tuning curve's delay change per volt at level, which must be negative."""
    levels, delays = np.asarray(levels, dtype=float), np.asarray(delays, dtype=float)
    slope = float(np.interp(level, (levels[1:] + levels[:-1]) / 2, np.diff(delays) / np.diff(levels)))
    if not slope < 0:
        raise RuntimeError(f"the tuning curve does not fall at {level:.4f} V")
    return slope


def inlock_start(levels, delays, lock_level, early=INLOCK_EARLY):
    """vctrl that puts the line early by early against its delay at lock_level, from the tuning curve's slope there."""
    return lock_level - early / tuning_slope(levels, delays, lock_level)


def inlock_enable(rises, enabled, clocks):
    """Time of line_en in the in-lock run: as far after the first clk_div4 rise as the logic raised it after rise
    clocks of the loop run."""
    if len(rises) < clocks or not rises[clocks - 1] < enabled:
        raise RuntimeError("line_en did not follow its clk_div4 rise in the loop run")
    return rises[0] + (enabled - rises[clocks - 1])


def inlock_deck(corner, period, vctrl, band, code, taps, enable, stop, step, top):
    release = divider_release(period)
    start = REF_DELAY + (DIVIDER_FIRST_RISE + 1 - INLOCK_LANE_LEAD) * period
    lanes = "dqs_in0" in top.ports
    values = {**{f"band{bit}": band >> bit & 1 for bit in range(3)}, **{f"code{bit}": code >> bit & 1 for bit in range(4)},
              **{f"sel{lane}_{bit}": taps >> (4 * lane + bit) & 1 for lane in range(4) for bit in range(4) if lanes},
              "preset_en": 0}
    lines = [
        top.text,
        "vsupply vdd 0 {vdd}",
        blocks.clock("ref", "ref_in", period, REF_DELAY, "{vdd}"),
        *(blocks.clock(f"dqs{lane}", f"dqs_in{lane}", period, start, "{vdd}") for lane in range(4) if lanes),
        f"vdiv_rst div_rst_n 0 pwl(0 0 {release:.4e} 0 {release + 20e-12:.4e} {{vdd}})",
        *(f"cstrobe{lane} dqs_out{lane} 0 20f" for lane in range(4) if lanes),
        top_instance(top),
        f".ic v(vctrl)={vctrl:.4f}",
        *(f"xpin_{node} 0 vdd {node} {node}_pin INVx1_ASAP7_75t_L" for node in ("clk_div4", "early", "in_window", "late")),

        # codes as the logic left them, through the logic's drive
        *(f"vlogic_{node} {node}_drive 0 {corner.vdd * value:g}" for node, value in values.items()),
        f"vlogic_line_en line_en_drive 0 pwl(0 0 {enable:.5e} 0 {enable + LOGIC_EDGE:.5e} {{vdd}})",
        *(f"rlogic_{node} {node}_drive {node} 200" for node in [*values, "line_en"]),
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"save {' '.join(top.saved)} v(line_en)",
        f"tran {step:.1e} {stop:.4e}",
        f"wrdata inlock.txt {' '.join(top.saved)} v(line_en)",
        ".endc",
    ]
    return "\n".join(lines)


def inlock_figures(data, vdd, period, lock_error, slope):
    """Sign and count of the in-lock run: the line's error moves toward lock_error, through a vctrl change whose
    delay change (slope in s/V) has the sign that the error asks for, and clk_div4 rises once in four reference
    edges.

    The sign is read from the errors and not from run 1's lock level, because a settling run on fitted cells
    locks a few millivolts away from the transistor line.
    """
    time = data["time"]
    line_in = measure.crossings(time, data["v(xtop.xmaster.line_in)"], vdd / 2, "rise")
    line_out = measure.crossings(time, data["v(xtop.xmaster.line_out)"], vdd / 2, "rise")
    errors = measure.phase_errors(line_in, line_out, period)
    if len(errors) < 4:
        raise RuntimeError(f"only {len(errors)} line edges in the in-lock run")
    vctrl = np.interp(line_in[:len(errors)], time, data["v(vctrl)"])
    # the first edge through the gate comes some picoseconds early and only arms the detector, so the figures
    # start from the second
    start = 1
    references = measure.crossings(time, data["v(xtop.ref_pd)"], vdd / 2, "rise")
    rises = measure.crossings(time, data["v(clk_div4)"], vdd / 2, "rise")
    if len(rises) < 2:
        raise RuntimeError(f"clk_div4 rises {len(rises)} times in the in-lock run")
    counted = int(np.count_nonzero((references > rises[0]) & (references <= rises[-1])))
    first, last = vctrl[start], vctrl[-1]
    error_toward = abs(errors[-1] - lock_error) < abs(errors[start] - lock_error)
    vctrl_toward = slope * (last - first) * (lock_error - errors[start]) > 0
    return {"errors": errors, "line_in": line_in,
            "first_error": float(errors[start]), "last_error": float(errors[-1]),
            "first_vctrl": float(first), "last_vctrl": float(last),
            "correction_sign": int(vctrl_toward and error_toward),
            "clk_div4_rises": len(rises), "reference_edges_per_rise": counted / (len(rises) - 1),
            "count_ok": int(counted == 4 * (len(rises) - 1)
                            and bool(np.all(np.abs(np.diff(rises) / period - 4) < 0.05)))}


def bench_inlock(folder, corner, period, levels, delays, lock_level, lock_error, band, code, taps, enable, step,
                 kind="whole"):
    """Ten reference cycles on transistors (the whole dll_top, or the reduced loop) from the lock level with the line
    early, and their figures."""
    start = inlock_start(levels, delays, lock_level)
    released = DIVIDER_FIRST_RISE + 1
    stop = REF_DELAY + (released + INLOCK_CYCLES + 0.5) * period
    top = loop_top(kind)
    run = spice.Run(folder / "inlock", corner)
    run.simulate(inlock_deck(corner, period, start, band, code, taps, enable, stop, step, top), top.parents)
    data = measure.read_wrdata(run.folder / "inlock.txt", top.saved + ["v(line_en)"])
    figures = inlock_figures(data, corner.vdd, period, lock_error, tuning_slope(levels, delays, start))
    line_in = figures["line_in"]
    # whole cycles from the third line edge on, past the gate's first edge
    window = (line_in[2], line_in[len(figures["errors"])] if len(line_in) > len(figures["errors"]) else line_in[-1])
    print(f"run: in lock, {INLOCK_CYCLES} reference cycles, {top.about}, codes from dc sources")
    print(f"inlock_start_vctrl_v = {start:.4f}")
    print(f"inlock_lock_vctrl_v = {lock_level:.4f}")
    print(f"inlock_lock_error_ps = {lock_error * 1e12:.3f}")
    print(f"inlock_first_vctrl_v = {figures['first_vctrl']:.4f}")
    print(f"inlock_last_vctrl_v = {figures['last_vctrl']:.4f}")
    for index, error in enumerate(figures["errors"]):
        print(f"in lock cycle {index}: phase error {error * 1e12:+.2f} ps")
    print(f"inlock_first_error_ps = {figures['first_error'] * 1e12:.3f}")
    print(f"inlock_last_error_ps = {figures['last_error'] * 1e12:.3f}")
    print(f"inlock_correction_sign = {figures['correction_sign']}")
    print(f"inlock_clk_div4_rises = {figures['clk_div4_rises']}")
    print(f"inlock_reference_edges_per_clk_div4 = {figures['reference_edges_per_rise']:.3f}")
    print(f"inlock_count_ok = {figures['count_ok']}")
    if kind == "whole":
        print(f"power_mw = {measure.average_power_mw(data['time'], data['i(vsupply)'], corner.vdd, *window):.4f}")
        print_cells({line: cell_delay(data, nodes, corner.vdd, window[0]) for line, nodes in CELL4.items()})
    print(f"inlock_devices = {run.devices}")
    print(f"inlock_loop_cpu_s = {run.cpu_seconds:.1f}")
    return figures


def print_cells(cells):
    print(f"cell4_master_ps = {cells['xmaster'] * 1e12:.3f}")
    print(f"cell4_lane_sel4_ps = {cells['xlane0'] * 1e12:.3f}")
    print(f"cell4_lane_sel0_ps = {cells['xlane1'] * 1e12:.3f}")
    print(f"cell4_sel4_minus_master_ps = {(cells['xlane0'] - cells['xmaster']) * 1e12:.3f}")
    print(f"cell4_sel0_minus_master_ps = {(cells['xlane1'] - cells['xmaster']) * 1e12:.3f}")


# Above this period the whole run passes 30 minutes of CPU, so the settling run fits cells 1 to 13 of the line.
FITTED_PERIOD = 0.6e-9
# the fitted line, once corrected, may miss the tuning curve by this share of the period at a checked level
FITTED_TOLERANCE = 0.005


def run_kind(period, whole):
    if whole:
        return "whole"
    return "fitted" if period > FITTED_PERIOD else "reduced"


def bench_loop(folder, corner, fref, step=None, whole=False, check_loads=False):
    period = 1 / fref
    kind = run_kind(period, whole)
    print("run: block measurements (band search, tuning curve, pump staircases, vctrl capacitance)")
    band, at_preset, vpreset = searched_band(folder, corner, period)
    table = control.pump_reset_table()
    code = table[band]
    levels, delays, _ = blocks.tuning_curve(folder, corner, band, "tuning")
    lock_level = float(np.interp(period, delays[::-1], levels[::-1]))
    charge_levels = sorted({round(vpreset, 4), round(lock_level, 4)})
    charge_errors, charges = pump_charge(folder, corner, period, code, charge_levels, "charge", band)
    # a run that starts at its lock point has one level, and the table wants two
    if len(charge_levels) == 1:
        charge_levels, charges = [charge_levels[0] - 0.01, charge_levels[0] + 0.01], charges * 2
    capacitance = loop_capacitance(folder, corner, vpreset, code)
    params = one_band_parameters(corner, band, code, levels, delays, vpreset, capacitance, charge_errors, charge_levels,
                                 charges)

    initial_error = params.line_delay(band, vpreset) - period
    gains = [params.loop_gain(band, level) for level in np.linspace(vpreset, lock_level, 9)]
    kick = gains[0] * PHASE_STEP * period
    clocks = release_clocks(band, tap_codes())
    released = first_edge(clocks)
    step_edge = released + START_CYCLES + 1
    settling = max(settle_cycles(min(gains), abs(initial_error) + kick, WINDOW_SETTLED) + DETECTION_CYCLES,
                   settle_cycles(min(gains), abs(initial_error) + kick) + STEADY_CYCLES)
    cycles = START_CYCLES + 1 + settling
    stop = REF_DELAY + (released + cycles + 2) * period
    print(f"band = {band}")
    print(f"pump_code = {code}")
    print(f"start_vctrl_v = {vpreset:.4f}")
    print(f"lock_vctrl_v = {lock_level:.4f}")
    print(f"initial_phase_error_ps = {initial_error * 1e12:.2f}")
    print(f"gain_start = {gains[0]:.4f}")
    print(f"gain_lock = {gains[-1]:.4f}")
    print(f"vctrl_capacitance_ff = {capacitance * 1e15:.2f}")
    print(f"run_cycles = {cycles}")
    print(f"release_edge_latest = {released}")
    print("line delay at vpreset by band (ps): " + ", ".join(f"{band}: {delay * 1e12:.1f}" for band, delay in at_preset.items()))

    middle = None
    if kind == "fitted":
        print(f"run: fitted line, behavioural cells {loop_tops.FIRST_FITTED} to {loop_tops.LAST_FITTED}, "
              "against the tuning curve")
        checked = [vpreset, lock_level, min(corner.vdd, 2 * lock_level - vpreset)]
        middle, miss = fit_line(folder, corner, band, levels, delays, checked)
        if miss > FITTED_TOLERANCE * period:
            raise RuntimeError(f"the fitted line misses the tuning curve by {miss * 1e12:.2f} ps")
    top = loop_top(kind, levels, middle)
    if check_loads and kind != "whole":
        # the lanes' loads on vctrl, whole and cut down, at the level that the run starts from
        print(f"run: vctrl capacitance of dll_top and of the run's top cell ({top.name})")
        whole_cap, whole_run = top_capacitance(folder, corner, loop_top("whole"), vpreset, band, code, tap_codes(),
                                               "capacitance_top")
        run_cap, cap_run = top_capacitance(folder, corner, top, vpreset, band, code, tap_codes(), f"capacitance_{kind}")
        difference = 100 * (run_cap - whole_cap) / whole_cap
        print(f"vctrl_capacitance_top_ff = {whole_cap * 1e15:.3f}")
        print(f"vctrl_capacitance_{kind}_ff = {run_cap * 1e15:.3f}")
        print(f"vctrl_capacitance_{kind}_diff_pct = {difference:.3f}")
        print(f"capacitance_cpu_s = {whole_run.cpu_seconds + cap_run.cpu_seconds:.1f}")
        if abs(difference) > 1:
            raise RuntimeError(f"vctrl capacitance of {top.name} is {difference:+.2f}% off dll_top's")

    library = build_logic(folder / "logic", band)
    first_step = step or (COLD_STEP if corner.temp < 0 else MAX_STEP)
    print(f"run: {'settling' if kind == 'fitted' else 'loop'}, {top.about}, logic on d_cosim")
    run, step = transistor_loop(folder, corner, period, library, vpreset, stop, first_step, step_edge, top)
    print(f"loop_max_step_ps = {step * 1e12:g}")
    data = measure.read_wrdata(run.folder / "loop.txt", top.saved + LOGIC_SAVED)
    line_in = measure.crossings(data["time"], data["v(xtop.xmaster.line_in)"], corner.vdd / 2, "rise")
    line_out = measure.crossings(data["time"], data["v(xtop.xmaster.line_out)"], corner.vdd / 2, "rise")
    errors = measure.phase_errors(line_in, line_out, period)
    logic = logic_outputs(data, corner.vdd, period, line_in, step_edge, clocks)
    if (logic["band"], logic["pump_code"], logic["tap_sel"]) != (band, code, tap_codes()):
        raise RuntimeError(f"logic drives band {logic['band']}, pump code {logic['pump_code']} and taps "
                           f"{logic['tap_sel']:#06x}, not {band}, {code} and {tap_codes():#06x}")
    step_cycle = logic["step_cycle"]
    predicted = model_errors(params, band, code, fref, vpreset, len(errors), step_cycle, PHASE_STEP * period)
    for index, (error, model_error) in enumerate(zip(errors, predicted)):
        print(f"cycle {index}: phase error {error * 1e12:+.2f} ps, model {model_error * 1e12:+.2f} ps")

    steady = measure.is_locked(errors, period, 0.05, STEADY_CYCLES)
    locked = steady and logic["locked_cycle"] is not None
    for name in ("release_edge", "step_cycle", "release_clocks", "preset_release_ps"):
        print(f"{name} = {logic[name]}")
    print(f"phase_steady = {int(steady)}")
    print(f"rtl_locked = {int(logic['locked_cycle'] is not None)}")
    print(f"rtl_locked_cycle = {logic['locked_cycle'] if logic['locked_cycle'] is not None else -1}")
    print(f"rtl_cal_fail = {logic['cal_fail']}")
    static = measure.static_phase_error(errors, MEASURED_CYCLES)
    window = (line_in[len(errors) - MEASURED_CYCLES], line_in[len(errors)] if len(line_in) > len(errors) else data["time"][-1])
    parts = error_parts(data, corner.vdd, *window)
    # the settling run on fitted cells locks only together with its ten cycles on transistors
    print(f"{'settling_locked' if kind == 'fitted' else 'locked'} = {int(locked)}")
    print(f"static_phase_error_ps = {abs(static) * 1e12:.3f}")
    print(f"static_phase_error_signed_ps = {static * 1e12:.3f}")
    for name, value in parts.items():
        print(f"static_error_{name}_ps = {value * 1e12:.3f}")
    print(f"static_error_parts_sum_ps = {sum(parts.values()) * 1e12:.3f}")
    print(f"settling_cycles = {measure.settling_cycles(errors, period, 0.01, MEASURED_CYCLES)}")

    tau_transistor = step_time_constant(errors, step_cycle)
    tau_model = step_time_constant(predicted, step_cycle)
    print(f"step_time_constant_cycles = {tau_transistor:.3f}")
    print(f"model_time_constant_cycles = {tau_model:.3f}")
    print(f"step_error_pct = {100 * abs(tau_model - tau_transistor) / tau_transistor:.2f}")
    print(f"cycles_measured = {len(errors)}")
    if kind == "whole":
        power = measure.average_power_mw(data["time"], data["i(vsupply)"], corner.vdd, *window)
        print(f"power_mw = {power:.4f}")
        print_cells({line: cell_delay(data, nodes, corner.vdd, window[0]) for line, nodes in CELL4.items()})
    timing = sampling_margins(data, corner.vdd, line_in[0])
    print(f"clk_div4_period_ratio = {timing['clk_div4_period'] / period:.4f}")
    print(f"flag_changes = {timing['flag_changes']}")
    for name in ("flag_to_clk_div4", "clk_div4_to_flag", "flag_to_clk_div4_any_cycle", "clk_div4_to_flag_any_cycle",
                 "clk_div4_delay", "flag_delay"):
        print(f"{name}_ps = {timing[name] * 1e12:.1f}")
    print(f"devices = {run.devices}")
    print(f"loop_cpu_s = {run.cpu_seconds:.1f}")

    if kind != "whole":
        lock_reached = float(np.mean(np.interp(line_in[len(errors) - MEASURED_CYCLES:len(errors)], data["time"],
                                               data["v(vctrl)"])))
        print(f"lock_vctrl_reached_v = {lock_reached:.4f}")
        enabled = measure.crossings(data["time"], data["v(line_en)"], corner.vdd / 2, "rise")
        rises = measure.crossings(data["time"], data["v(clk_div4)"], corner.vdd / 2, "rise")
        enable = inlock_enable(rises, enabled[0], clocks)
        # The fitted run's second run is the reduced loop on transistors. After a reduced run the lanes run only where
        # the power row is judged.
        inlock = "reduced" if kind == "fitted" else "whole" if corner.name in POWER_CORNERS else None
        if inlock:
            figures = bench_inlock(folder, corner, period, levels, delays, lock_reached, static, band, code, tap_codes(),
                                   enable, first_step, inlock)
            if kind == "fitted":
                print(f"locked = {int(locked and figures['correction_sign'] == 1 and figures['count_ok'] == 1)}")
        else:
            print(f"run: no run of the whole dll_top at {corner.name}, since the power row is judged at "
                  f"{', '.join(POWER_CORNERS)}")
    return errors, period, data


def pump_staircases(folder, corner, period, default, side):
    """The level-0 staircase, whose in_window flags place the middle level's fine steps across the window edges,
    then the middle level's default errors and those steps: (level-0 run, middle run, middle run's errors)."""
    first = staircase(folder, corner, period, CHARGE_CODE, CHARGE_LEVELS[0], side, "charge_0")
    flags = [flag for _, flag in charge.window_flags(first[1], period, side, corner.vdd)]
    errors = default + charge.window_errors(side, flags)
    return first, staircase(folder, corner, period, CHARGE_CODE, CHARGE_LEVELS[1], errors, "charge_1"), errors


def bench_model(folder, corner):
    table = control.pump_reset_table()
    period = 1 / 2.5e9
    default = charge.default_errors(period)
    side = [error for error in default if not any(abs(abs(error) - left) < 1e-15 for left in SIDE_LEFT_OUT)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        bounds, vpreset = blocks.slowest_bounds(folder, corner, pool)

        # longest first, so that neither worker waits long at the end
        middle = pool.submit(pump_staircases, folder, corner, period, default, side)
        jobs = {"charge_2": pool.submit(staircase, folder, corner, period, CHARGE_CODE, CHARGE_LEVELS[2], side, "charge_2")}
        for band in reversed(range(plant.BANDS)):
            jobs[band] = pool.submit(blocks.tuning_curve, folder, corner, band, f"line_band{band}", blocks.MODEL_POINTS,
                                     bounds[band], vpreset, blocks.MODEL_SETTLE, blocks.MODEL_EDGES, blocks.MODEL_MARGIN)
            if band == plant.BANDS - 2:
                jobs["half"] = pool.submit(staircase, folder, corner, period, CHARGE_CODE // 2, CHARGE_LEVELS[1],
                                           HALF_ERRORS, "charge_half")
        jobs["capacitance"] = pool.submit(loop_capacitance, folder, corner, vpreset, CHARGE_CODE)
        (low, _), (middle_values, middle_folder), errors = middle.result()
        curves = [jobs[band].result() for band in range(plant.BANDS)]
        high, _ = jobs["charge_2"].result()
        half, _ = jobs["half"].result()
        capacitance = jobs["capacitance"].result()

    levels = curves[0][0]
    if any(not np.array_equal(curve[0], levels) for curve in curves):
        raise RuntimeError("the bands' tuning curves were stepped through different levels")
    delays = np.array([curve[1] for curve in curves])
    window = charge.window_edges(middle_folder, period, errors, corner.vdd)

    # each row is read at the default errors from its own errors at the pins
    charge_errors = sorted(default)
    charges = []
    for values, requested, run in [(low, side, "charge_0"), (middle_values, default, "charge_1"), (high, side, "charge_2")]:
        charges.append(staircase_row(folder / run, period, requested, values, charge_errors, corner.vdd))
    coarse = [error for error in charge_errors if abs(error) >= 20e-12 or error == 0]
    params = plant.Parameters(corner=corner.name, run=os.environ.get("MODEL_RUN", "model bench"), vctrl=list(levels),
                              delay=delays.tolist(), vpreset=vpreset, cap=capacitance, charge_error=charge_errors,
                              charge_vctrl=CHARGE_LEVELS, charge=charges, window=window, pump_table=table,
                              vctrl_max=corner.vdd)
    params.save(folder / f"model_{corner.name}.json")

    # both codes' gains from the same errors, so that the fit sees the same points
    span = 0.05 * period
    full = [charges[1][charge_errors.index(error)] for error in coarse]
    gain_full = dataclasses.replace(params, charge_error=coarse, charge_vctrl=CHARGE_LEVELS[1:2],
                                    charge=[full]).charge_gain(CHARGE_LEVELS[1], CHARGE_CODE, span)
    gain_half = dataclasses.replace(params, charge_error=HALF_ERRORS, charge_vctrl=CHARGE_LEVELS[1:2],
                                    charge=[half.tolist()]).charge_gain(CHARGE_LEVELS[1], CHARGE_CODE // 2, span)
    print(f"vpreset_v = {vpreset:.4f}")
    print(f"vctrl_capacitance_ff = {capacitance * 1e15:.2f}")
    for level in CHARGE_LEVELS:
        print(f"pump_gain_ua_{level:g}v = {params.charge_gain(level, 1, span) * 1e6:.4f}")
    print(f"pump_code_scaling = {gain_full / gain_half / 2:.4f}")
    print(f"window_early_ps = {window[0] * 1e12:.2f}")
    print(f"window_late_ps = {window[1] * 1e12:.2f}")
    for row in analysis.band_gains(params):
        band = row["band"]
        print(f"band{band}_pump_code = {table[band]}")
        print(f"band{band}_gain_preset = {row['gain_preset']:.4f}")
        print(f"band{band}_gain_fast = {row['gain_fast']:.4f}")
        print(f"band{band}_gain_min = {row['gain_min']:.4f}")
        print(f"band{band}_gain_max = {row['gain_max']:.4f}")

    rows = analysis.sweep(params, control.DllControl)
    ratios = analysis.lock_point_bandwidths(params, rows)
    for row in rows:
        state = f"locked in {row['cycles']} cycles, band {row['band']}, vctrl {row['vctrl']:.3f} V, K {row['gain']:.3f}" \
            if row["cycles"] is not None else f"not locked, band {row['band']}"
        print(f"model at {row['fref'] / 1e9:.4f} GHz: {state}")
    locked = [row["cycles"] for row in rows if row["cycles"] is not None]
    print(f"unlocked_points = {len(rows) - len(locked)}")
    print(f"bw_ratio_min = {min(ratios):.5f}")
    print(f"bw_ratio_max = {max(ratios):.5f}")
    if len(locked) == len(rows):
        print(f"lock_cycles = {max(locked)}")
    else:
        # a point that never locked reads as the length of the sweep
        print(f"lock_cycles = {analysis.LIMIT}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", choices=["loop", "model"], default="loop")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--fref", type=float, default=float(os.environ.get("SIGNOFF_FREF", "2.5e9")))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--plot", help="write the lock transient to this PNG")
    parser.add_argument("--step-ps", type=float, help="largest time step of the loop run, in place of 4 ps")
    parser.add_argument("--whole", action="store_true", help="run the whole dll_top with its logic in place of the "
                        "cut-down loop run and the run in lock")
    parser.add_argument("--check-loads", action="store_true", help="compare vctrl's capacitance in dll_top and in "
                        "the cut-down top cell before the loop run")
    args = parser.parse_args()
    corner = spice.corner(args.corner)
    default = spice.ROOT / "build" / args.bench / f"{corner.name}_{args.fref / 1e9:g}ghz"
    folder = pathlib.Path(args.folder or default).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    started = time.time()

    if args.bench == "model":
        bench_model(folder, corner)
    else:
        errors, period, data = bench_loop(folder, corner, args.fref, args.step_ps and args.step_ps * 1e-12, args.whole,
                                           args.check_loads)
        if args.plot:
            import plots
            plots.lock_transient(args.plot, errors, period, corner.name, args.fref, data)
    print(f"bench_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start_cpu:.1f}")
    print(f"bench_wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
