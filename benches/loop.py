#!/usr/bin/env python3
"""The master loop closed on transistors with its logic, from blocks measured at the same corner, against the
phase-domain model, and the whole dll_top in lock with its lanes bursting."""

import argparse
import copy
import dataclasses
import json
import math
import os
import pathlib
import resource
import shutil
import subprocess
import sys
import time

import numpy as np

import blocks
import logic_power
import loop_tops
import measure
import spice

sys.path.insert(0, str(spice.ROOT))
from model import control, plant  # noqa: E402

# lane 1 sits at tap 0 so the loop run also compares a lane's cell 4 at sel = 4 and sel = 0 with the master's
TAP_SELECTS = [4, 0, 4, 4]
# A step of a hundredth of the period (8 ps at 1.25 GHz) stopped at tt and 1.25 GHz, so every run starts at 4 ps.
MAX_STEP = 4e-12
FALLBACK_STEPS = [3e-12]
# Every loop run at -40 C has stopped at 4 ps, and so has the settling run at slow and 1.25 GHz, 75 ns in, which then
# ran twice on the sign-off run's longest path (runs W and X). These runs, and every settling run, start at 3 ps.
COLD_STEP = 3e-12
# the threshold-referenced core's pmos diode drop, for its starting guess
BIAS_PMOS_DROP = 0.33
REF_DELAY = 100e-12
# the loop run's errors and vctrl a cycle, for the lock transient plot
LOCK_RECORD = "lock_record.json"

# dll_ctrl in restore mode through d_cosim
HOST = spice.ROOT / "tb" / "loop_host.sv"
LOGIC_SOURCES = [spice.ROOT / "rtl" / f"{module}.sv"
                 for module in ("synchroniser", "reset_seq", "band_search", "lock_detect", "dll_regs", "dll_ctrl")]
VLNGGEN = pathlib.Path("/usr/local/share/ngspice/scripts/vlnggen")
# ngspice 45's Verilator shim holds the model's VerilatedContext in a unique_ptr that Cosim_setup frees on return. Its
# --timing step then reads the time precision from freed memory: in the loop deck every step's Verilog target read 0,
# so the host's boot never ran (Design failures, Benches). The logic is built from a copy of the shim that keeps the context.
SHIM_SCOPED_CONTEXT = ("    const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};",
                       "    VerilatedContext *contextp = new VerilatedContext; // kept for the model's life")
SHIM_MODEL = ("    Vlng *topp{new Vlng{contextp.get()}};", "    Vlng *topp{new Vlng{contextp}};")
LOGIC_INPUTS = ["clk_div4", "div_rst_n", "early", "in_window", "late"]
LOGIC_OUTPUTS = [*(f"sel{bit // 4}_{bit % 4}" for bit in reversed(range(16))), "band2", "band1", "band0",
                 "code3", "code2", "code1", "code0", "preset_en", "line_en", "locked", "cal_fail"]
BRIDGE_DELAY = 5e-12
LOGIC_DELAY = 10e-12
LOGIC_EDGE = 15e-12
# Verilog time of the host's boot clock, a femtosecond a phase: the boot, 124 to 292 fs for bands 0 to 7, ends in the
# run's first few time steps, and its outputs come up a logic delay later as the reset outputs used to
LOGIC_TIMESCALE = "1fs/1fs"
# the reference steps this share of a period late once the loop has started, for the comparison with the model
PHASE_STEP = 0.15

# The loop run starts one clk_div4 cycle before the search releases the preset: the host's boot
# leaves dll_ctrl in the search's last cycle before the loop, and the divider runs from initial conditions read from a
# short run of its own at the corner. The run's first clk_div4 rise releases the preset.
RELEASE_CLOCKS = 1
# The short divider run reads the divider's nodes where the runs start, at a reference phase a period before a
# reference edge, the first such point at least this long after its second clk_div4 rise since reset.
DIVIDER_RISES = 2
DIVIDER_SETTLE = 40e-12
# the run's first clk_div4 rise must come within this share of a period of the short run's
DIVIDER_TOLERANCE = 0.125
# In the runs that start in lock, line_en rises a logic delay after the start, where d_cosim's outputs first come up
# in the loop run, so the line takes the first reference edge.
ENABLE_TIME = LOGIC_DELAY
# the preset must hold vctrl at the replica's vpreset within this at the release
PRESET_TOLERANCE = 1e-3

# run length: the cycles from the release to the reference's step, settling at the measured gain, then the RTL's lock
# detection, with the steady and measured cycles inside it. Four cycles put the step at cycle 5, as in the runs that
# started at the divider's reset.
START_CYCLES = 4
SETTLED = 0.1e-12
STEADY_CYCLES = 20
MEASURED_CYCLES = 10
# Lock detection counts once the error is under 4 ps, inside the narrowest lock window that the model bench measures
# (-10.7 to +9.5 ps at fast). The window is set by the detector's own delays and does not widen at 1.25 GHz.
WINDOW_SETTLED = 4e-12
# 16 samples, the two synchroniser flops, and up to one clk_div4 cycle to the first sample
DETECTION_CYCLES = 4 * (control.LOCK_SAMPLES + 3)

def divider_release(period):
    """Time at which the divider leaves reset in its short run: in the first low phase of the reference, while the
    divider's own clock is high."""
    return REF_DELAY + 0.75 * period


def boot_clocks(band, taps):
    """The host's boot from the RTL's cycle mirror: clock edges from dll_ctrl's reset to the last edge before the search
    releases the preset in band, with the host's flags (every band under band early, band late) and its tap write on
    the first edge out of reset; and whether line_en is high there.

    The search reaches a band above 0 through its samples with line_en high, and band 0 through band 1's check and
    two cycles of start with line_en low. Raises if the mirror ends elsewhere than band with the preset on.
    """
    logic = control.DllControl()
    written = False
    for clocks in range(1, 400):
        inputs = control.Inputs(early=int(logic.band < band), late=int(logic.band >= band))
        if logic.reset_sync and not written:
            inputs.reg_we, inputs.reg_addr, inputs.reg_wdata = 1, control.TAP, taps
            written = True
        before = copy.deepcopy(logic)
        logic.step(inputs)
        if logic.reset_sync and not logic.preset_en:
            if (before.band, before.preset_en, before.tap_sel, logic.state) != (band, 1, taps, control.LOOP):
                raise RuntimeError(f"the cycle mirror's search ends in band {before.band}, preset {before.preset_en}, "
                                   f"taps {before.tap_sel:#06x}, not band {band} into the loop")
            return clocks - 1, bool(before.line_en)
    raise RuntimeError(f"the cycle mirror's search never releases the preset in band {band}")


def divider_read(rises, period):
    """Where the short divider run is read for a run's running start, and that run's first clk_div4 rise.

    The start is a reference phase REF_DELAY before a reference edge, as a run's time zero is, the first at least
    DIVIDER_SETTLE after rise DIVIDER_RISES of the short run; the run's first rise is then the short run's next rise,
    less that time.
    """
    rises = np.asarray(rises, dtype=float)
    if rises.size < DIVIDER_RISES + 1:
        raise RuntimeError(f"clk_div4 rises {rises.size} times in the short divider run")
    previous = rises[DIVIDER_RISES - 1]
    read = math.ceil((previous + DIVIDER_SETTLE) / period - 1e-9) * period
    following = rises[rises > read]
    if not following.size or following[0] <= read or np.any(np.abs(np.diff(rises[DIVIDER_RISES - 1:]) / period - 4) > 0.05):
        raise RuntimeError("the short divider run does not divide by four after its start")
    return read, float(following[0] - read)


def release_edge(first_rise, period):
    """Reference edge after which the run's first clk_div4 rise comes, predicted from the short divider run: the
    preset falls a logic delay after that rise and before the next reference edge, whose comparison of this edge's
    line edge is the first that the pump acts on. Cycles count line edges from this one."""
    return math.floor((first_rise - REF_DELAY) / period)


def divider_nodes():
    """div4_tspc's own nodes, whose levels set its state."""
    ports, lines = loop_tops.subckt("div4_tspc")
    nodes = {node for line in lines if line[:1] in "NnCc" for node in line.split()[1:3]}
    return sorted(nodes - set(ports))


def divider_deck(corner, period, stop):
    """clk_buffer and div4_tspc with clk_div4's wire and logic pin, from the divider's reset in the reference's first
    low phase."""
    release = divider_release(period)
    saved = ["v(ref_in)", "v(clk_div4)", *(f"v(xdivider.{node})" for node in divider_nodes())]
    lines = [
        "vsupply vdd 0 {vdd}",
        blocks.clock("ref", "ref_in", period, REF_DELAY, "{vdd}"),
        "xclock ref_in ref_master ref_pd ref_div vdd 0 clk_buffer",
        "xdivider ref_div div_rst_n clk_div4 vdd 0 div4_tspc",
        f"vdiv_rst div_rst_n 0 pwl(0 0 {release:.4e} 0 {release + 20e-12:.4e} {{vdd}})",
        "cw1 clk_div4 0 {1f*wire_scale}",
        "cw2 div_rst_n 0 {1f*wire_scale}",
        "xpin_clk_div4 0 vdd clk_div4 clk_div4_pin INVx1_ASAP7_75t_L",
        ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
        f"tran {MAX_STEP:.1e} {stop:.4e}",
        f"wrdata divider.txt {' '.join(saved)}",
        ".endc",
    ]
    return "\n".join(lines), saved


def divider_state(folder, corner, period):
    """The divider's running state for a run's start, read from a short run of clk_buffer and div4_tspc from reset at
    the corner: the levels of its nodes and of clk_div4 there, the time read, that run's predicted first clk_div4 rise,
    and the short run."""
    deck, saved = divider_deck(corner, period, REF_DELAY + (4 * DIVIDER_RISES + 6) * period)
    run = spice.Run(folder / "divider", corner)
    run.simulate(deck, [])
    data = measure.read_wrdata(run.folder / "divider.txt", saved)
    rises = measure.crossings(data["time"], data["v(clk_div4)"], corner.vdd / 2, "rise")
    read, first_rise = divider_read(rises, period)
    levels = {f"xtop.xdivider.{node}": float(np.interp(read, data["time"], data[f"v(xdivider.{node})"]))
              for node in divider_nodes()}
    levels["clk_div4"] = float(np.interp(read, data["time"], data["v(clk_div4)"]))
    return {"levels": levels, "read": read, "first_rise": first_rise, "run": run}


def divider_conditions(divider):
    """The .ic line that starts a loop deck's divider running."""
    return ".ic " + " ".join(f"v({node})={level:.5f}" for node, level in divider["levels"].items())


def settle_cycles(gain, initial_error, settled=SETTLED):
    """Cycles for e[n+1] = (1 - K) e[n] to bring the initial error down to settled."""
    if not 0 < gain < 1:
        raise ValueError(f"loop gain {gain:.3f} outside 0 to 1")
    if abs(initial_error) <= settled:
        return 0
    return math.ceil(math.log(settled / abs(initial_error)) / math.log(1 - gain))


def tap_codes():
    return sum(select << 4 * lane for lane, select in enumerate(TAP_SELECTS))


def patched_shim(folder):
    """A copy of ngspice's d_cosim sources for Verilator in folder/src, its model's context kept alive."""
    shutil.copytree(VLNGGEN.parent / "src", folder / "src")
    path = folder / "src" / "verilator_shim.cpp"
    text = path.read_text()
    for old, new in (SHIM_SCOPED_CONTEXT, SHIM_MODEL):
        if text.count(old) != 1:
            raise RuntimeError(f"ngspice's {path.name} no longer reads {old.strip()!r}; check its context's lifetime")
        text = text.replace(old, new)
    path.write_text(text)


def build_logic(folder, band, boot):
    """dll_ctrl and its host as a d_cosim library, Verilated in folder from the committed sources, with --timing so that
    the host's boot runs on its own clock in Verilog time ahead of the cosimulated clock."""
    if not VLNGGEN.exists() or shutil.which("verilator") is None:
        raise RuntimeError(f"d_cosim library needs ngspice's {VLNGGEN} and verilator")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    patched_shim(folder / "shim")
    # vlnggen takes the shim from the first folder of ngspice's sourcepath that holds one. Where SPICE_USERINIT_DIR
    # names a folder with a .spiceinit, as signoff's does, vlnggen's run took that one and not the working folder's
    (folder / ".spiceinit").write_text(f"set sourcepath = ( {folder / 'shim'} )\n")
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder)}
    command = ["ngspice", "-b", str(VLNGGEN), "--", "--timing", "--timescale", LOGIC_TIMESCALE, "--top-module",
               "loop_host", f"-GSEARCH_BAND={band}", f"-GTAP_CODES={tap_codes()}", f"-GBOOT_CLOCKS={boot}",
               str(HOST), *(str(source) for source in LOGIC_SOURCES)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment)
    log = done.stdout + done.stderr
    (folder / "build.log").write_text(log)

    # vlnggen names the library after its first .v source and always exits 0, so the file is the check
    built = folder / ".so"
    if done.returncode != 0 or not built.exists():
        raise RuntimeError(f"d_cosim library not built in {folder}, see build.log")
    # the stock shim frees the context that the boot reads, so a library built from it must not run
    shim = folder / "shim" / "src" / "verilator_shim.cpp"
    if f"-c -o verilator_shim.o {shim}" not in log:
        raise RuntimeError(f"d_cosim library in {folder} was not compiled from the patched {shim}, see build.log")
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
    Cycle 0 pumps nothing: in the transistor run its line edge is the release edge's, launched under the preset, and
    the pump first acts on its comparison, which lands on line edge 1.
    """
    loop = plant.Plant(params, fref, vctrl=vctrl)
    errors = []
    for cycle in range(cycles + 1):
        loop.set_fref(1 / (1 / fref + step) if cycle == step_cycle else fref)
        errors.append(loop.line_delay(band) - 1 / fref)
        loop.cycle(band, code, False, True)
    return errors[1:]


def one_band_parameters(corner, band, code, levels, delays, vpreset, capacitance, bias_time, charge_errors, charge_levels,
                        charges):
    """Model parameters for a run that stays in one band: the other bands' rows repeat it and are never read."""
    return plant.Parameters(corner=corner.name, run="loop bench", vctrl=list(levels), delay=[list(delays)] * plant.BANDS,
                            vpreset=vpreset, cap=capacitance, bias_time=bias_time, charge_error=list(charge_errors),
                            charge_vctrl=list(charge_levels), charge=[list(row) for row in charges],
                            window=[-1.0, 1.0], pump_table=[code] * plant.BANDS, vctrl_max=corner.vdd)


CELL4 = {line: (f"v(xtop.{line}.xline.n4)", f"v(xtop.{line}.xline.n5)") for line in ("xmaster", "xlane0", "xlane1")}
LINES = ["xmaster", *(f"xlane{lane}" for lane in range(4))]
# cells 1 to 4 of every line, from n1 to n5, so that each line's own input buffer stays out of the comparison
CELLS_1_TO_4 = {line: (f"v(xtop.{line}.xline.n1)", f"v(xtop.{line}.xline.n5)") for line in LINES}
MASTER = ["line_in", "line_out", "ref_detector", "up", "dn"]
FLAGS = ["v(early)", "v(in_window)", "v(late)"]
LOOP_SAVED = [*(f"v(xtop.xmaster.{node})" for node in MASTER), "v(vctrl)", "i(vsupply)", "v(clk_div4)", *FLAGS,
              "v(xtop.ref_pd)"]
RIPPLE_LANE = 0
RIPPLE_SAVED = [*LOOP_SAVED, f"v(dqs_in{RIPPLE_LANE})", f"v(dqs_out{RIPPLE_LANE})"]
SAVED = [*LOOP_SAVED, *(f"v(dqs_in{lane})" for lane in range(4)), "v(dqs_out0)",
         *sorted({node for pairs in (CELL4, CELLS_1_TO_4) for pair in pairs.values() for node in pair})]


@dataclasses.dataclass(frozen=True)
class Top:
    """The top cell that a loop deck instantiates as xtop: its name, ports, own subcircuits and saved nodes."""
    name: str
    ports: list
    text: str
    parents: list
    saved: list
    about: str


def loop_top(kind, levels=None, middle=None, bias_time=0.0):
    """The whole dll_top, dll_top with its lanes cut to their starving gates on vbn and vbp (reduced), that with one
    lane kept whole (ripple), or the reduced top with cells 1 to 13 of the master line replaced by a delay of middle
    at levels (fitted)."""
    if kind == "whole":
        ports, _ = loop_tops.subckt("dll_top")
        return Top("dll_top", ports, "", ["delay_line", "master", "slave_lane", "dll_top"], SAVED,
                   "whole dll_top on transistors")
    # Each cut lane's idle starving devices run as one a polarity with their fins summed: they only load vbn and vbp,
    # whose poles a lumped device reads to one part in a million. The loop run's deck at tt loses a ninth of its
    # devices and took 278 s of CPU against 302 s, side by side on a quiet machine, with the same figures.
    if kind == "reduced":
        text, ports = loop_tops.reduced_top(lump=True)
        return Top("dll_loop", ports, text, ["delay_line", "master"], LOOP_SAVED,
                   "master loop on transistors, each lane cut to its starving gates on vbn and vbp")
    if kind == "ripple":
        text, ports = loop_tops.reduced_top("dll_ripple", whole=(f"xlane{RIPPLE_LANE}",), lump=True)
        return Top("dll_ripple", ports, text, ["delay_line", "master", "slave_lane"], RIPPLE_SAVED,
                   f"master loop and lane {RIPPLE_LANE} on transistors, the other lanes cut to their starving gates "
                   "on vbn and vbp")
    if kind == "fitted":
        text, ports = loop_tops.reduced_top("dll_loop_fitted", "master_fitted", lump=True)
        text = "\n".join([loop_tops.fitted_line(levels, middle, bias_time), loop_tops.fitted_master(), text])
        return Top("dll_loop_fitted", ports, text, [], LOOP_SAVED,
                   f"master loop, behavioural cells {loop_tops.FIRST_FITTED} to {loop_tops.LAST_FITTED}, "
                   "each lane cut to its starving gates on vbn and vbp")
    raise ValueError(f"no loop top {kind}")


def probed(top):
    """The top cell with its internal vbn and vbp brought out as ports, for the load check."""
    if top.name == "dll_top":
        text, parents = (spice.ROOT / "analog" / "dll_top.sp").read_text(), [name for name in top.parents if name != "dll_top"]
    else:
        text, parents = top.text, top.parents
    return dataclasses.replace(top, name=f"{top.name}_probed", ports=[*top.ports, *loop_tops.BIAS_NETS],
                               text=loop_tops.expose(text, top.name, f"{top.name}_probed", loop_tops.BIAS_NETS),
                               parents=parents)


# the run's top cell must load vctrl, vbn and vbp as dll_top does within this share, in percent
LOAD_TOLERANCE = 1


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


def cell_delay(data, nodes, vdd, start, stop=math.inf):
    """Mean delay of a cell from its input's rise to its output's fall, over the input edges from start to stop."""
    rises = measure.crossings(data["time"], data[nodes[0]], vdd / 2, "rise")
    falls = measure.crossings(data["time"], data[nodes[1]], vdd / 2, "fall")
    delays = [falls[falls > rise][0] - rise for rise in rises[(rises > start) & (rises < stop)] if np.any(falls > rise)]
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


def bias_nodeset(corner):
    """Starting guesses for the bias generator's threshold-referenced core. With vctrl held by .ic at 0.31 V, the
    operating point of the fast 1.25 GHz in-lock deck failed through gmin and source stepping without them."""
    return (f".nodeset v(xtop.xbias.a)=0.25 v(xtop.xbias.b)=0.45 "
            f"v(xtop.xbias.pc)={corner.vdd - BIAS_PMOS_DROP:.3f}")


# the replica's vpreset, which the preset switch holds vctrl at until the release
PRESET_SAVED = ["v(xtop.xmaster.vpreset)"]


def loop_deck(corner, period, library, vctrl, stop, step, step_edge, divider, top=None):
    """The top cell with dll_ctrl on d_cosim, from one clk_div4 cycle before the search releases the preset: the divider
    running from divider's initial conditions and out of reset, vctrl starting at vctrl for the operating point, where
    d_cosim's outputs still read low, and then held at the replica's vpreset by the preset switch."""
    top = top or loop_top("whole")
    saved = top.saved + LOGIC_SAVED + PRESET_SAVED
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
        "vdiv_rst div_rst_n 0 {vdd}",
        *(f"cstrobe{lane} dqs_out{lane} 0 20f" for lane in lanes),
        top_instance(top),
        f".ic v(vctrl)={vctrl:.4f}",
        divider_conditions(divider),
        bias_nodeset(corner),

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
        # times to 12 digits, so that steps of 1e-17 s near a stalled point stay distinct in the record
        ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
        f"save {' '.join(saved)}",
        f"tran {step:.1e} {stop:.4e}",
        f"wrdata loop.txt {' '.join(saved)}",
        ".endc",
    ]
    return "\n".join(lines)


def logic_outputs(data, vdd, period, line_in, step_edge, line_en_before):
    """What dll_ctrl did in the run: its release of the preset, its codes at the end and the cycle that locked rose on.

    The run starts in the search's last cycle before the loop, so preset_en comes up with the logic's first outputs and
    falls on clk_div4 rise RELEASE_CLOCKS; line_en comes up with them where the boot's mirror leaves it high
    (line_en_before), a clk_div4 cycle ahead of the release as the search holds it, and otherwise rises on the
    release's flop edge. Cycles count line edges from the release edge, the reference edge after which preset_en falls:
    the detector compares that edge's line edge at the next reference edge with the pump running. A release on another
    clk_div4 rise, line_en out of step with the mirror, a step before the loop ran, or a preset that outlives the
    release fails the run.
    """
    time = data["time"]
    high = {name: bool(data[f"v({name})"][-1] > vdd / 2) for name in LOGIC_OUTPUTS}
    band = sum(high[f"band{bit}"] << bit for bit in range(3))
    code = sum(high[f"code{bit}"] << bit for bit in range(4))
    taps = sum(high[f"sel{lane}_{bit}"] << (4 * lane + bit) for lane in range(4) for bit in range(4))

    references = measure.crossings(time, data["v(xtop.xmaster.ref_detector)"], vdd / 2, "rise")
    if not references.size or references[0] > REF_DELAY + period:
        raise RuntimeError("the detector's reference does not start on the first reference edge")
    enabled = measure.crossings(time, data["v(line_en)"], vdd / 2, "rise")
    disabled = measure.crossings(time, data["v(line_en)"], vdd / 2, "fall")
    preset_on = measure.crossings(time, data["v(preset_en)"], vdd / 2, "rise")
    presets = measure.crossings(time, data["v(preset_en)"], vdd / 2, "fall")
    if enabled.size != 1 or disabled.size or preset_on.size != 1 or presets.size != 1 or not preset_on[0] < presets[0]:
        raise RuntimeError(f"line_en rises {enabled.size} and falls {disabled.size} times, and preset_en rises "
                           f"{preset_on.size} and falls {presets.size} times")
    rises = measure.crossings(time, data["v(clk_div4)"], vdd / 2, "rise")
    clocks = int(np.count_nonzero(rises < presets[0]))
    if clocks != RELEASE_CLOCKS or not rises.size or not preset_on[0] < rises[0]:
        raise RuntimeError(f"the preset fell after {clocks} clk_div4 rises of the run, the boot's mirror after "
                           f"{RELEASE_CLOCKS}, from the run's start")
    # line_en's lead on the release in clk_div4 rises: one where the search samples with it high, none from start
    lead = int(np.count_nonzero((rises > enabled[0]) & (rises < presets[0])))
    if lead != int(line_en_before) or (not line_en_before and abs(presets[0] - enabled[0]) > LOGIC_EDGE):
        raise RuntimeError(f"line_en rose {(presets[0] - enabled[0]) * 1e12:.1f} ps and {lead} clk_div4 rises ahead of "
                           f"the preset's release, and the boot's mirror has it {'high' if line_en_before else 'low'}")

    release_edge = int(np.count_nonzero(references < presets[0])) - 1
    first = int(np.searchsorted(line_in, references[release_edge] - period / 2))
    if first >= line_in.size:
        raise RuntimeError("no line edge from the release edge on")
    step_cycle = step_edge - release_edge
    if step_cycle < 2:
        raise RuntimeError(f"the phase step comes {step_cycle} cycles after the logic released the loop")

    locks = measure.crossings(time, data["v(locked)"], vdd / 2, "rise")
    unlocks = measure.crossings(time, data["v(locked)"], vdd / 2, "fall")
    held = locks.size == 1 and unlocks.size == 0
    return {"band": band, "pump_code": code, "tap_sel": taps, "cal_fail": int(high["cal_fail"]),
            "release_edge": release_edge, "first_line_edge": first, "step_cycle": step_cycle, "release_clocks": clocks,
            "line_en_lead_clocks": lead, "preset_release_ps": round(float(presets[0] - enabled[0]) * 1e12, 1),
            "release_time": float(presets[0]),
            "locked_cycle": int(np.searchsorted(line_in[first:], locks[0])) if held else None}


def fallback_steps(step):
    """step, then every fallback step under it."""
    return [step] + [smaller for smaller in FALLBACK_STEPS if smaller < step]


def transistor_loop(folder, corner, period, library, vctrl, stop, step, step_edge, divider, top=None):
    """The loop deck at the largest step that ngspice gets through.

    ngspice stops on one time point near the detector's clear at -40 C at 4 ps; a smaller step takes another path,
    so a stop is repeated at 3 ps.
    """
    top = top or loop_top("whole")
    return spice.simulate_at_steps(lambda attempt: folder / f"loop_{attempt}", corner,
                                   lambda largest: loop_deck(corner, period, library, vctrl, stop, largest, step_edge,
                                                             divider, top),
                                   fallback_steps(step), top.parents, "loop run")


def top_load_deck(corner, top, level, band, code, taps):
    """vctrl of a probed top cell held at level with its clocks and line stopped, and its loads on vctrl, vbn and
    vbp."""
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
        f"rhold hold vctrl {blocks.HOLD_RESISTANCE:g}",
        "iprobe 0 vctrl dc 0 ac 1",
        *blocks.load_probe(),
    ]
    return "\n".join(lines)


def top_loads(folder, corner, top, level, band, code, taps, tag):
    top = probed(top)
    run = spice.Run(folder / tag, corner)
    log = run.simulate(top_load_deck(corner, top, level, band, code, taps), top.parents)
    return blocks.read_loads(log, run.folder, (50e-15, 1e-12)), run


def load_check(folder, corner, top, level, band, code, taps):
    """vctrl's capacitance and the poles of vbn and vbp in dll_top and in the run's top cell, at level: each must
    agree within LOAD_TOLERANCE."""
    print(f"run: loads on vctrl, vbn and vbp of dll_top and of the run's top cell ({top.name})")
    whole, whole_run = top_loads(folder, corner, loop_top("whole"), level, band, code, taps, "loads_top")
    cut, cut_run = top_loads(folder, corner, top, level, band, code, taps, f"loads_{top.name}")
    for name, scale, unit in (("capacitance", 1e15, "ff"), ("vbn_pole", 1e-9, "ghz"), ("vbp_pole", 1e-9, "ghz")):
        difference = 100 * (cut[name] - whole[name]) / whole[name]
        print(f"load_{name}_top_{unit} = {whole[name] * scale:.4f}")
        print(f"load_{name}_run_{unit} = {cut[name] * scale:.4f}")
        print(f"load_{name}_diff_pct = {difference:.3f}")
        if abs(difference) > LOAD_TOLERANCE:
            raise RuntimeError(f"{name} of {top.name} is {difference:+.2f}% off dll_top's")
    print(f"load_check_cpu_s = {whole_run.cpu_seconds + cut_run.cpu_seconds:.1f}")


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


# ten reference cycles of the reduced loop, started in lock with the line a little early
INLOCK_CYCLES = 10
# Under this distance from the lock error the first error's correction is noise, so the run's sign is not read.
INLOCK_LEAST_START = 2e-12
# The runs that start in lock run the divider from the loop run's initial conditions and raise line_en at
# ENABLE_TIME, so the line takes the reference's first edge and the lanes' clocks start there too. Their cycles count
# from the edge after it (RELEASED), as they did from the divider's reset, whose first line edge came on reference
# edge 5 with the count from edge 6, so each run keeps its quiet, steady and in-lock cycles.
LINE_FIRST_EDGE = 0
RELEASED = LINE_FIRST_EDGE + 1

# The burst run: the whole dll_top from the lock level, its lanes idle while the master runs BURST_QUIET cycles and
# then bursting together for BURST_EDGES rising edges, and BURST_AFTER cycles more. Power is read over the burst's
# last cycles, with every lane running.
BURST_QUIET = 4
BURST_EDGES = 5
BURST_AFTER = 2


def tuning_slope(levels, delays, level):
    """The tuning curve's delay change per volt at level, which must be negative."""
    levels, delays = np.asarray(levels, dtype=float), np.asarray(delays, dtype=float)
    slope = float(np.interp(level, (levels[1:] + levels[:-1]) / 2, np.diff(delays) / np.diff(levels)))
    if not slope < 0:
        raise RuntimeError(f"the tuning curve does not fall at {level:.4f} V")
    return slope


def inlock_early(period):
    """How far early of the settling run's lock the ten cycles in lock start: the fitted line's tolerance against the
    tuning curve, then four times the least distance that gives a sign. At tt and 1.25 GHz a start 4 ps early read
    its first error 0.6 ps from the lock error, and at fast a start 8 ps early 1.4 ps from it, since the transistor
    line in the loop's top sat 6.6 ps from the fitted line at the settling run's lock level."""
    return FITTED_TOLERANCE * period + 4 * INLOCK_LEAST_START


def inlock_start(levels, delays, lock_level, early):
    """vctrl that puts the line early by early against its delay at lock_level, from the tuning curve's slope there."""
    return lock_level - early / tuning_slope(levels, delays, lock_level)


def lane_sources(period, lead_edge, edges=None):
    """The lanes' dqs_in: a clock from reference edge lead_edge on, or a burst of edges rising edges from there."""
    start = REF_DELAY + lead_edge * period
    if edges is None:
        return [blocks.clock(f"dqs{lane}", f"dqs_in{lane}", period, start, "{vdd}") for lane in range(4)]
    return [blocks.burst(f"dqs{lane}", f"dqs_in{lane}", period, start, edges, "{vdd}") for lane in range(4)]


def inlock_deck(corner, period, vctrl, band, code, taps, stop, step, top, divider, burst=None, supply="{vdd}",
                reference=None):
    """The top cell from vctrl with the codes that the logic left and line_en at ENABLE_TIME, the divider running from
    divider's initial conditions; lanes clocked from the line's first edge, or idle and then bursting as burst =
    (reference edge, rising edges) gives. supply is the value of the supply source, and reference the reference's
    source in place of a clock at period."""
    lanes = [lane for lane in range(4) if f"dqs_in{lane}" in top.ports]
    if burst is None:
        sources = lane_sources(period, LINE_FIRST_EDGE)
    else:
        sources = lane_sources(period, *burst)
    values = {**{f"band{bit}": band >> bit & 1 for bit in range(3)}, **{f"code{bit}": code >> bit & 1 for bit in range(4)},
              **{f"sel{lane}_{bit}": taps >> (4 * lane + bit) & 1 for lane in lanes for bit in range(4)},
              "preset_en": 0}
    lines = [
        top.text,
        f"vsupply vdd 0 {supply}",
        reference or blocks.clock("ref", "ref_in", period, REF_DELAY, "{vdd}"),
        *(source for lane, source in enumerate(sources) if lane in lanes),
        "vdiv_rst div_rst_n 0 {vdd}",
        *(f"cstrobe{lane} dqs_out{lane} 0 20f" for lane in lanes),
        top_instance(top),
        f".ic v(vctrl)={vctrl:.4f}",
        divider_conditions(divider),
        bias_nodeset(corner),
        *(f"xpin_{node} 0 vdd {node} {node}_pin INVx1_ASAP7_75t_L" for node in ("clk_div4", "early", "in_window", "late")),

        # codes as the logic left them, through the logic's drive
        *(f"vlogic_{node} {node}_drive 0 {corner.vdd * value:g}" for node, value in values.items()),
        f"vlogic_line_en line_en_drive 0 pwl(0 0 {ENABLE_TIME:.5e} 0 {ENABLE_TIME + LOGIC_EDGE:.5e} {{vdd}})",
        *(f"rlogic_{node} {node}_drive {node} 200" for node in [*values, "line_en"]),
        ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
        f"save {' '.join(top.saved)}",
        f"tran {step:.1e} {stop:.4e}",
        f"wrdata inlock.txt {' '.join(top.saved)}",
        ".endc",
    ]
    return "\n".join(lines)


def inlock_figures(data, vdd, period, lock_error, slope):
    """Sign and count of the in-lock run: the line's error moves toward lock_error, through a vctrl change whose
    delay change (slope in s/V) has the sign that the error asks for, and clk_div4 rises once in four reference
    edges. A first error within INLOCK_LEAST_START of lock_error gives no sign.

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
    far = abs(errors[start] - lock_error) >= INLOCK_LEAST_START
    error_toward = abs(errors[-1] - lock_error) < abs(errors[start] - lock_error)
    vctrl_toward = slope * (last - first) * (lock_error - errors[start]) > 0
    return {"errors": errors, "line_in": line_in,
            "first_error": float(errors[start]), "last_error": float(errors[-1]),
            "first_vctrl": float(first), "last_vctrl": float(last), "start_far": int(far),
            "correction_sign": int(far and vctrl_toward and error_toward),
            "clk_div4_rises": len(rises), "reference_edges_per_rise": counted / (len(rises) - 1),
            "count_ok": int(counted == 4 * (len(rises) - 1)
                            and bool(np.all(np.abs(np.diff(rises) / period - 4) < 0.05)))}


def bench_inlock(folder, corner, period, levels, delays, lock_level, lock_error, band, code, taps, divider, step):
    """Ten reference cycles of the reduced loop on transistors from the lock level with the line early, and their
    figures."""
    start = inlock_start(levels, delays, lock_level, inlock_early(period))
    stop = REF_DELAY + (RELEASED + INLOCK_CYCLES + 0.5) * period
    top = loop_top("reduced")
    run, largest = spice.simulate_at_steps(
        lambda attempt: folder / "inlock", corner,
        lambda largest: inlock_deck(corner, period, start, band, code, taps, stop, largest, top, divider),
        fallback_steps(step), top.parents, "in-lock run")
    data = measure.read_wrdata(run.folder / "inlock.txt", top.saved)
    figures = inlock_figures(data, corner.vdd, period, lock_error, tuning_slope(levels, delays, start))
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
    print(f"inlock_start_far = {figures['start_far']}")
    print(f"inlock_correction_sign = {figures['correction_sign']}")
    print(f"inlock_clk_div4_rises = {figures['clk_div4_rises']}")
    print(f"inlock_reference_edges_per_clk_div4 = {figures['reference_edges_per_rise']:.3f}")
    print(f"inlock_count_ok = {figures['count_ok']}")
    print(f"inlock_max_step_ps = {largest * 1e12:g}")
    print(f"inlock_devices = {run.devices}")
    print(f"inlock_loop_cpu_s = {run.cpu_seconds:.1f}")
    return figures


def edge_delays(data, nodes, vdd, start, stop, inverting):
    """Delay from each edge of the first node to the next edge of the second (the opposite edge where inverting), for
    first-node edges from start to stop: (times, delays, rising) arrays, rising true where the first node rose."""
    time = data["time"]
    found = []
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        inputs = measure.crossings(time, data[nodes[0]], vdd / 2, edge)
        opposite = other if inverting else edge
        outputs = measure.crossings(time, data[nodes[1]], vdd / 2, opposite)
        for moment in inputs[(inputs >= start) & (inputs < stop)]:
            later = outputs[outputs > moment]
            if not later.size:
                raise RuntimeError(f"no {opposite} at {nodes[1]} after {moment:.4e} s")
            found.append((moment, later[0] - moment, edge == "rise"))
    found.sort()
    if not found:
        raise RuntimeError(f"no edges at {nodes[0]} from {start:.4e} to {stop:.4e} s")
    times, delays, rising = (np.array(column) for column in zip(*found))
    return times, delays, rising


def burst_moves(quiet_errors, burst_errors, master_quiet, lanes):
    """How far the burst moves the master's line and each lane's cells 1 to 4.

    quiet_errors and burst_errors are the master's phase errors before and during the burst. master_quiet holds the
    master's mean delay of cells 1 to 4 before the burst for rising and falling inputs (keys True, False), and lanes
    maps each lane to its (delays, rising) in the burst. Each lane moves by its largest distance from the master's
    quiet delay of the same edge, so a lane's own offset from the master counts too.
    """
    if len(quiet_errors) < 2 or not len(burst_errors):
        raise RuntimeError("the burst run needs quiet cycles and cycles in the burst")
    moves = {"master": float(np.max(np.abs(np.asarray(burst_errors) - np.mean(quiet_errors))))}
    for lane, (delays, rising) in lanes.items():
        if not len(delays):
            raise RuntimeError(f"{lane} has no edge in the burst")
        reference = np.where(rising, master_quiet[True], master_quiet[False])
        moves[lane] = float(np.max(np.abs(np.asarray(delays) - reference)))
    return moves


def bench_burst(folder, corner, period, lock_level, band, code, taps, divider, step):
    """The whole dll_top from the lock level, its four lanes bursting together after idle: how far the master's line
    and each lane's cells 1 to 4 move, the lane cell 4 check and the power with every lane running."""
    burst_edge = RELEASED + 1 + BURST_QUIET
    stop = REF_DELAY + (burst_edge + BURST_EDGES + BURST_AFTER + 1.5) * period
    top = loop_top("whole")
    run = spice.Run(folder / "burst", corner)
    run.simulate(inlock_deck(corner, period, lock_level, band, code, taps, stop, step, top, divider,
                             (burst_edge, BURST_EDGES)), top.parents)
    data = measure.read_wrdata(run.folder / "inlock.txt", top.saved)
    vdd = corner.vdd
    line_in = measure.crossings(data["time"], data["v(xtop.xmaster.line_in)"], vdd / 2, "rise")
    line_out = measure.crossings(data["time"], data["v(xtop.xmaster.line_out)"], vdd / 2, "rise")
    errors = measure.phase_errors(line_in, line_out, period)
    lane_start = measure.crossings(data["time"], data["v(dqs_in0)"], vdd / 2, "rise")
    if len(lane_start) != BURST_EDGES or len(errors) < BURST_QUIET + BURST_EDGES + BURST_AFTER:
        raise RuntimeError(f"{len(lane_start)} burst edges and {len(errors)} line edges in the burst run")

    # the master's quiet edges launch after the arming edge and arrive before the lanes' first edge
    quiet = [index for index in range(1, len(errors)) if line_out[index] < lane_start[0]]
    touched = [index for index in range(len(errors)) if line_out[index] > lane_start[0]
               and line_in[index] < lane_start[-1] + (BURST_AFTER + 0.5) * period]
    quiet_stop = line_out[quiet[-1]]
    # four inverting cells, so each edge comes out as it went in
    _, master_delays, master_rising = edge_delays(data, CELLS_1_TO_4["xmaster"], vdd, line_in[1], quiet_stop, False)
    master_quiet = {rising: float(np.mean(master_delays[master_rising == rising])) for rising in (True, False)}
    burst_stop = lane_start[-1] + period
    lanes = {}
    for lane in LINES[1:]:
        _, delays, rising = edge_delays(data, CELLS_1_TO_4[lane], vdd, lane_start[0], burst_stop, False)
        lanes[lane] = (delays, rising)
    moves = burst_moves(errors[quiet], errors[touched], master_quiet, lanes)

    print(f"run: {top.about} from the lock level, lanes idle for {BURST_QUIET} cycles and then bursting together "
          f"for {BURST_EDGES} edges, codes from dc sources")
    for index, error in enumerate(errors):
        state = "quiet" if index in quiet else "burst" if index in touched else "outside"
        print(f"burst run cycle {index} ({state}): phase error {error * 1e12:+.2f} ps")
    print(f"burst_quiet_spread_ps = {(np.max(errors[quiet]) - np.min(errors[quiet])) * 1e12:.3f}")
    print(f"burst_master_move_ps = {moves['master'] * 1e12:.3f}")
    for lane in LINES[1:]:
        print(f"burst_{lane[1:]}_move_ps = {moves[lane] * 1e12:.3f}")
    print(f"burst_move_max_ps = {max(moves.values()) * 1e12:.3f}")
    window = (lane_start[1], lane_start[-1])
    power = measure.average_power_mw(data["time"], data["i(vsupply)"], vdd, *window)
    cells = {"xmaster": cell_delay(data, CELL4["xmaster"], vdd, line_in[1], quiet_stop)}
    cells.update({line: cell_delay(data, CELL4[line], vdd, lane_start[0]) for line in ("xlane0", "xlane1")})
    print_cells(cells)
    print(f"burst_devices = {run.devices}")
    print(f"burst_cpu_s = {run.cpu_seconds:.1f}")
    return power


# The ripple run: the master loop and lane RIPPLE_LANE (tap 4) from the lock level with the codes that the logic left,
# RIPPLE_STEADY cycles in lock and then RIPPLE_PERIODS periods of a sine on the supply.
RIPPLE_AMPLITUDE = 20e-3
RIPPLE_FREQUENCY = 50e6
RIPPLE_PERIODS = 1
RIPPLE_STEADY = 4


def ripple_spread(times, values, period, start, ripple_period):
    """Peak-to-peak of values, one for each edge at times, over the whole ripple periods from start that the edges
    cover: (spread, ripple periods, edges). Each edge stands for the reference period that it starts."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise ValueError("edge times and values must be 1-d arrays of equal length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("edge times and values must be finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError("edge times must increase")
    if not 0 < period <= ripple_period:
        raise ValueError(f"period {period} and ripple period {ripple_period} do not fit")
    after = times >= start
    if not np.any(after):
        raise RuntimeError(f"no edge after the ripple starts at {start:.4e} s")

    covered = (times[after][-1] + period - start) / ripple_period
    periods = math.floor(covered + 1e-9)
    if periods < 1:
        raise RuntimeError(f"the edges cover {covered:.2f} of a ripple period")
    inside = after & (times < start + periods * ripple_period)
    chosen = times[inside]
    if chosen[0] - start > period or np.any(np.diff(chosen) > 1.5 * period):
        raise RuntimeError("an edge is missing in the ripple window")
    return float(np.ptp(values[inside])), periods, int(chosen.size)


def lane_displacement(data, nodes, vdd, period, steady_start, start, ripple_period, periods=RIPPLE_PERIODS):
    """A lane's delay from input to output on rising and on falling edges: its spread over the steady edges from
    steady_start to start and over the ripple's whole periods from start, and its steady mean."""
    stop = start + periods * ripple_period
    times, delays, rising = edge_delays(data, nodes, vdd, steady_start, stop, False)
    if np.any(delays >= period):
        raise RuntimeError(f"{nodes[1]} comes over a period after {nodes[0]}")
    figures = {}
    for edge, chosen in (("rise", rising), ("fall", ~rising)):
        steady = chosen & (times < start)
        if np.count_nonzero(steady) < 2:
            raise RuntimeError(f"{np.count_nonzero(steady)} {edge} edges at {nodes[0]} before the ripple")
        spread, covered, edges = ripple_spread(times[chosen], delays[chosen], period, start, ripple_period)
        if covered < periods:
            raise RuntimeError(f"the {edge} edges cover {covered} of {periods} ripple periods")
        figures[edge] = {"spread": spread, "periods": covered, "edges": edges,
                         "steady_spread": float(np.ptp(delays[steady])), "steady_delay": float(np.mean(delays[steady]))}
    return figures


def worse_edge(figures, key="spread"):
    """The edge, rising or falling, whose figure under key is the larger, and that figure: the row judges the tap's
    displacement on whichever edge moves more."""
    edge = max(("rise", "fall"), key=lambda name: figures[name][key])
    return edge, figures[edge][key]


def bench_ripple(folder, corner, period, lock_level, band, code, divider, step):
    """Supply ripple on the master loop and one whole lane in lock: the displacement of the lane's tap 4 output
    against its input, and the master's phase error, over whole ripple periods."""
    start = REF_DELAY + (RELEASED + 1 + RIPPLE_STEADY) * period
    ripple_period = 1 / RIPPLE_FREQUENCY
    stop = start + RIPPLE_PERIODS * ripple_period + 1.5 * period
    supply = f"sin({{vdd}} {RIPPLE_AMPLITUDE:g} {RIPPLE_FREQUENCY:g} {start:.5e})"
    top = loop_top("ripple")

    # In lock the logic only holds the codes, so they come from dc sources as in the in-lock and burst runs; with the
    # logic through restore from the divider's reset the tt bench once took 24.8 minutes of CPU in a sign-off run.
    print(f"run: supply ripple, {top.about}, from the lock level, codes from dc sources")
    run, largest = spice.simulate_at_steps(
        lambda attempt: folder / f"ripple_{attempt}", corner,
        lambda largest: inlock_deck(corner, period, lock_level, band, code, tap_codes(), stop, largest, top, divider,
                                    supply=supply),
        fallback_steps(step), top.parents, "ripple run")
    data = measure.read_wrdata(run.folder / "inlock.txt", top.saved)
    vdd = corner.vdd

    line_in = measure.crossings(data["time"], data["v(xtop.xmaster.line_in)"], vdd / 2, "rise")
    line_out = measure.crossings(data["time"], data["v(xtop.xmaster.line_out)"], vdd / 2, "rise")
    errors = measure.phase_errors(line_in, line_out, period)
    launches = line_in[:len(errors)]
    # the first line edge only arms the detector
    before = errors[1:][launches[1:] < start]
    if before.size < RIPPLE_STEADY or not measure.is_locked(before, period, 0.05, RIPPLE_STEADY):
        raise RuntimeError(f"the loop is not locked before the ripple: errors {np.round(before * 1e12, 2)} ps")
    master_spread, _, _ = ripple_spread(launches, errors, period, start, ripple_period)

    # the lane's steady edges start with the reference cycle of the line's second edge
    nodes = (f"v(dqs_in{RIPPLE_LANE})", f"v(dqs_out{RIPPLE_LANE})")
    figures = lane_displacement(data, nodes, vdd, period, line_in[1] - period / 2, start, ripple_period)

    for index, error in enumerate(errors):
        state = "ripple" if launches[index] >= start else "arming" if index == 0 else "steady"
        print(f"ripple run cycle {index} ({state}): phase error {error * 1e12:+.2f} ps")
    rise, fall = figures["rise"], figures["fall"]
    edge, worse = worse_edge(figures)
    print(f"supply_jitter_pp_ps = {worse * 1e12:.3f}")
    print(f"supply_jitter_edge_rising = {int(edge == 'rise')}")
    print(f"supply_jitter_rise_pp_ps = {rise['spread'] * 1e12:.3f}")
    print(f"supply_jitter_fall_pp_ps = {fall['spread'] * 1e12:.3f}")
    print(f"supply_jitter_steady_pp_ps = {rise['steady_spread'] * 1e12:.3f}")
    print(f"supply_jitter_steady_fall_pp_ps = {fall['steady_spread'] * 1e12:.3f}")
    print(f"supply_jitter_lane_delay_ps = {rise['steady_delay'] * 1e12:.2f}")
    print(f"supply_jitter_lane_delay_fall_ps = {fall['steady_delay'] * 1e12:.2f}")
    print(f"supply_jitter_master_pp_ps = {master_spread * 1e12:.3f}")
    print(f"supply_jitter_master_steady_pp_ps = {np.ptp(before) * 1e12:.3f}")
    print(f"ripple_steady_cycles = {before.size}")
    print(f"ripple_cycles = {rise['edges']}")
    print(f"ripple_periods = {rise['periods']}")
    print(f"ripple_max_step_ps = {largest * 1e12:g}")
    print(f"ripple_devices = {run.devices}")
    print(f"ripple_cpu_s = {run.cpu_seconds:.1f}")
    return figures


# The power row is the typical corner's at 2.5 GHz, and the flow records the logic's power once, so the sum is formed
# at tt alone.
POWER_CORNER = "tt"


def power_parts(transistors, record, fref):
    """The power figure's parts in mW: the transistors' from the run and the logic's from the flow's record, which must
    be taken at clk_div4's rate for fref."""
    missing = [key for key in ("power_mw", "clock_mhz", "corner", "activity", "run") if key not in record]
    if missing:
        raise RuntimeError(f"the logic's power record has no {', '.join(missing)}")
    logic, clock = float(record["power_mw"]), float(record["clock_mhz"])
    if not (math.isfinite(logic) and logic >= 0):
        raise RuntimeError(f"the logic's recorded power reads {record['power_mw']!r}")
    if not (math.isfinite(transistors) and transistors > 0):
        raise RuntimeError(f"the transistors' power reads {transistors!r}")
    if not math.isclose(clock, fref / 4e6, rel_tol=1e-3):
        raise RuntimeError(f"the logic's power is recorded at {clock:g} MHz, and clk_div4 runs at {fref / 4e6:g} MHz")
    return {"transistors": transistors, "logic": logic, "total": transistors + logic}


def print_power(transistors, corner, fref):
    print(f"power_transistors_mw = {transistors:.4f}")
    if corner.name != POWER_CORNER:
        return
    record = logic_power.recorded()
    parts = power_parts(transistors, record, fref)
    print(f"power_logic_mw = {parts['logic']:.4f}")
    print(f"logic power record: {record['run']}, at {float(record['clock_mhz']):g} MHz; corner: {record['corner']}; "
          f"activity: {record['activity']}")
    print(f"power_mw = {parts['total']:.4f}")


def print_cells(cells):
    print(f"cell4_master_ps = {cells['xmaster'] * 1e12:.3f}")
    print(f"cell4_lane_sel4_ps = {cells['xlane0'] * 1e12:.3f}")
    print(f"cell4_lane_sel0_ps = {cells['xlane1'] * 1e12:.3f}")
    print(f"cell4_sel4_minus_master_ps = {(cells['xlane0'] - cells['xmaster']) * 1e12:.3f}")
    print(f"cell4_sel0_minus_master_ps = {(cells['xlane1'] - cells['xmaster']) * 1e12:.3f}")
    print(f"cell4_lane_offset_ps = {max(abs(cells[line] - cells['xmaster']) for line in ('xlane0', 'xlane1')) * 1e12:.3f}")


# Above this period the whole run passes 30 minutes of CPU, so the settling run fits cells 1 to 13 of the line.
FITTED_PERIOD = 0.6e-9
# the fitted line, once corrected, may miss the tuning curve by this share of the period at a checked level
FITTED_TOLERANCE = 0.005


def run_kind(period, whole):
    if whole:
        return "whole"
    return "fitted" if period > FITTED_PERIOD else "reduced"


def bench_loop(folder, corner, fref, step=None, whole=False):
    period = 1 / fref
    kind = run_kind(period, whole)
    print("run: block measurements (band search, tuning curve, pump staircases, loads on vctrl, vbn and vbp)")
    band, at_preset, vpreset = searched_band(folder, corner, period)
    table = control.pump_reset_table()
    code = table[band]
    levels, delays, _ = blocks.tuning_curve(folder, corner, band, "tuning")
    lock_level = float(np.interp(period, delays[::-1], levels[::-1]))
    charge_levels = sorted({round(vpreset, 4), round(lock_level, 4)})
    charge_errors, charges = blocks.pump_charge(folder, corner, period, code, charge_levels, "charge", band)
    # a run that starts at its lock point has one level, and the table wants two
    if len(charge_levels) == 1:
        charge_levels, charges = [charge_levels[0] - 0.01, charge_levels[0] + 0.01], charges * 2
    loads = blocks.control_loads(folder, corner, vpreset, code)
    capacitance, lag = loads["capacitance"], blocks.bias_time(loads)
    params = one_band_parameters(corner, band, code, levels, delays, vpreset, capacitance, lag, charge_errors,
                                 charge_levels, charges)
    params.save(folder / "loop_parameters.json")

    initial_error = params.line_delay(band, vpreset) - period
    gains = [params.loop_gain(band, level) for level in np.linspace(vpreset, lock_level, 9)]
    kick = gains[0] * PHASE_STEP * period
    boot, line_en_before = boot_clocks(band, tap_codes())
    print("run: divider from reset, clk_buffer and div4_tspc alone, read for the loop runs' running start")
    divider = divider_state(folder, corner, period)
    released = release_edge(divider["first_rise"], period)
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
    print(f"bias_time_ps = {lag * 1e12:.1f}")
    print(f"run_cycles = {cycles}")
    print(f"boot_clocks = {boot}")
    print(f"boot_line_en = {int(line_en_before)}")
    print(f"divider_read_ns = {divider['read'] * 1e9:.4f}")
    print(f"divider_first_rise_ps = {divider['first_rise'] * 1e12:.1f}")
    print(f"divider_cpu_s = {divider['run'].cpu_seconds:.1f}")
    print(f"release_edge_predicted = {released}")
    print("line delay at vpreset by band (ps): " + ", ".join(f"{band}: {delay * 1e12:.1f}" for band, delay in at_preset.items()))

    middle = None
    if kind == "fitted":
        print(f"run: fitted line, behavioural cells {loop_tops.FIRST_FITTED} to {loop_tops.LAST_FITTED}, "
              "against the tuning curve")
        checked = [vpreset, lock_level, min(corner.vdd, 2 * lock_level - vpreset)]
        middle, miss = fit_line(folder, corner, band, levels, delays, checked)
        if miss > FITTED_TOLERANCE * period:
            raise RuntimeError(f"the fitted line misses the tuning curve by {miss * 1e12:.2f} ps")
    top = loop_top(kind, levels, middle, lag)
    if kind == "reduced":
        # The lanes' loads, whole and cut down, at the level that the run starts from. The reduced top also runs the
        # ten cycles in lock at 1.25 GHz; the fitted top shares its lanes, and its operating point without the
        # loop run's initial condition did not converge at tt.
        load_check(folder, corner, top, vpreset, band, code, tap_codes())

    library = build_logic(folder / "logic", band, boot)
    first_step = step or (COLD_STEP if corner.temp < 0 or kind == "fitted" else MAX_STEP)
    # the in-lock run is no settling run and starts at 4 ps above -40 C
    inlock_step = step or (COLD_STEP if corner.temp < 0 else MAX_STEP)
    print(f"run: {'settling' if kind == 'fitted' else 'loop'}, {top.about}, logic on d_cosim")
    run, step = transistor_loop(folder, corner, period, library, vpreset, stop, first_step, step_edge, divider, top)
    print(f"loop_max_step_ps = {step * 1e12:g}")
    data = measure.read_wrdata(run.folder / "loop.txt", top.saved + LOGIC_SAVED + PRESET_SAVED)
    line_in = measure.crossings(data["time"], data["v(xtop.xmaster.line_in)"], corner.vdd / 2, "rise")
    line_out = measure.crossings(data["time"], data["v(xtop.xmaster.line_out)"], corner.vdd / 2, "rise")
    logic = logic_outputs(data, corner.vdd, period, line_in, step_edge, line_en_before)
    if (logic["band"], logic["pump_code"], logic["tap_sel"]) != (band, code, tap_codes()):
        raise RuntimeError(f"logic drives band {logic['band']}, pump code {logic['pump_code']} and taps "
                           f"{logic['tap_sel']:#06x}, not {band}, {code} and {tap_codes():#06x}")
    rises = measure.crossings(data["time"], data["v(clk_div4)"], corner.vdd / 2, "rise")
    miss = rises[0] - divider["first_rise"]
    print(f"clk_div4_first_rise_ps = {rises[0] * 1e12:.1f}")
    if abs(miss) > DIVIDER_TOLERANCE * period:
        raise RuntimeError(f"clk_div4 first rises {miss * 1e12:+.1f} ps off the short divider run's")
    # the line edges under the preset, ahead of the release edge, and the preset's level just before the release
    first = logic["first_line_edge"]
    preset_errors = measure.phase_errors(line_in, line_out, period)[:first]
    for index, error in enumerate(preset_errors):
        print(f"preset cycle {index - first}: phase error {error * 1e12:+.2f} ps")
    held = logic["release_time"] - LOGIC_EDGE
    preset_levels = [float(np.interp(held, data["time"], data[node])) for node in ("v(vctrl)", PRESET_SAVED[0])]
    print(f"preset_vctrl_v = {preset_levels[0]:.5f}")
    print(f"preset_replica_v = {preset_levels[1]:.5f}")
    print(f"preset_offset_mv = {(preset_levels[0] - preset_levels[1]) * 1e3:.3f}")
    if abs(preset_levels[0] - preset_levels[1]) > PRESET_TOLERANCE:
        raise RuntimeError("the preset switch does not hold vctrl at the replica's vpreset before the release")
    # the logic samples the flags from the run's first clk_div4 rise, so the margins take every flag change from the
    # line's first edge on, the detector's first flags after its release included, as when the line started at the
    # release
    line_start = float(line_in[0])
    line_in, line_out = line_in[first:], line_out[first:]
    errors = measure.phase_errors(line_in, line_out, period)
    step_cycle = logic["step_cycle"]
    predicted = model_errors(params, band, code, fref, vpreset, len(errors), step_cycle, PHASE_STEP * period)
    for index, (error, model_error) in enumerate(zip(errors, predicted)):
        print(f"cycle {index}: phase error {error * 1e12:+.2f} ps, model {model_error * 1e12:+.2f} ps")

    steady = measure.is_locked(errors, period, 0.05, STEADY_CYCLES)
    locked = steady and logic["locked_cycle"] is not None
    for name in ("release_edge", "step_cycle", "release_clocks", "line_en_lead_clocks", "preset_release_ps"):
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
        print_power(measure.average_power_mw(data["time"], data["i(vsupply)"], corner.vdd, *window), corner, fref)
        print_cells({line: cell_delay(data, nodes, corner.vdd, window[0]) for line, nodes in CELL4.items()})
    timing = sampling_margins(data, corner.vdd, line_start)
    print(f"clk_div4_period_ratio = {timing['clk_div4_period'] / period:.4f}")
    print(f"flag_changes = {timing['flag_changes']}")
    for name in ("flag_to_clk_div4", "clk_div4_to_flag", "flag_to_clk_div4_any_cycle", "clk_div4_to_flag_any_cycle",
                 "clk_div4_delay", "flag_delay"):
        print(f"{name}_ps = {timing[name] * 1e12:.1f}")
    print(f"devices = {run.devices}")
    print(f"loop_cpu_s = {run.cpu_seconds:.1f}")

    lock_cycle = logic["locked_cycle"]
    vctrl_cycles = np.interp(line_in[:len(errors)], data["time"], data["v(vctrl)"])
    record = {"corner": corner.name, "fref": fref, "run": top.about, "step_cycle": step_cycle, "locked_cycle": lock_cycle,
              "errors": list(map(float, errors)), "model_errors": list(map(float, predicted[:len(errors)])),
              "vctrl": list(map(float, vctrl_cycles))}
    (folder / LOCK_RECORD).write_text(json.dumps(record, indent=1) + "\n")

    if kind != "whole":
        lock_reached = float(np.mean(vctrl_cycles[-MEASURED_CYCLES:]))
        print(f"lock_vctrl_reached_v = {lock_reached:.4f}")
        if kind == "fitted":
            # the settling run's second run: the reduced loop on transistors
            figures = bench_inlock(folder, corner, period, levels, delays, lock_reached, static, band, code, tap_codes(),
                                   divider, inlock_step)
            print(f"locked = {int(locked and figures['correction_sign'] == 1 and figures['count_ok'] == 1)}")
        else:
            power = bench_burst(folder, corner, period, lock_reached, band, code, tap_codes(), divider, first_step)
            bench_ripple(folder, corner, period, lock_reached, band, code, divider, first_step)
            print_power(power, corner, fref)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--fref", type=float, default=float(os.environ.get("SIGNOFF_FREF", "2.5e9")))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--step-ps", type=float, help="largest time step of the loop run, in place of 4 ps")
    parser.add_argument("--whole", action="store_true", help="run the whole dll_top with its logic in place of the "
                        "cut-down loop run and the runs after it")
    args = parser.parse_args()
    corner = spice.corner(args.corner)
    default = spice.ROOT / "build" / "loop" / f"{corner.name}_{args.fref / 1e9:g}ghz"
    folder = pathlib.Path(args.folder or default).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    started = time.time()
    bench_loop(folder, corner, args.fref, args.step_ps and args.step_ps * 1e-12, args.whole)
    print(f"bench_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start_cpu:.1f}")
    print(f"bench_wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
