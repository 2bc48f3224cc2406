#!/usr/bin/env python3
"""Net pump charge per reference cycle against phase error: line gate, detector and pump with the pump's
output held at a fixed vctrl, the phase error stepped once a cycle in one transient. fb reaches the detector
through copies of the line's last two cells, so the detector sees the line's own output edge."""

import argparse
import os
import pathlib
import sys

import numpy as np

import loop_tops
import measure
import spice

EDGE = 15e-12
REF_DELAY = 100e-12
# The staircase runs at 5 ps and repeats a stopped run at 2 ps. At 5 ps no charge a cycle at 1.25 GHz moved by more
# than 0.05 fC from a 2 ps run at tt and slow, for half the CPU; at 10 ps the bias generator stopped the run on one
# time point. At -40 C it stopped there at 4 and 5 ps, so cold corners stay at 2 ps.
MAX_STEP = 5e-12
FINE_STEP = 2e-12
# cycles after the release before the first stepped error: the arm flop takes the launch edge,
# and the pump's legs settle from their preset state
RELEASE_CYCLE = 2
WARMUP_CYCLES = 5
CALIBRATION_CYCLE = 1
# step of the staircase that finds the in_window edges
WINDOW_STEP = 2e-12
SAVED = ["v(ref_pd)", "v(fb)", "i(vhold)"]
FLAGS = ["v(early)", "v(in_window)", "v(late)"]
RECORD = "charge.txt"
DUMMY = "v(xpump.dummy)"


def default_errors(period):
    """Errors in seconds from 2 ps out to 0.21 of the period, each size late and early, after a zero."""
    sizes = [2e-12, 5e-12, 10e-12, 20e-12, 40e-12, 0.15 * period, 0.21 * period]
    errors = [0.0]
    for size in sizes:
        errors += [size, -size]
    return errors


def edge_time(period, cycle):
    return REF_DELAY + cycle * period


def fb_source(period, errors):
    """fb as a PWL of real edges, the rising edge of cycle n moved by the error of that cycle; the parameter skew
    puts a zero error at the detector's pins."""
    shifts = [0.0] * WARMUP_CYCLES + list(errors) + [0.0, 0.0]
    points = ["0 0"]
    for cycle, shift in enumerate(shifts):
        rise = edge_time(period, cycle) + shift
        fall = edge_time(period, cycle) + period / 2
        points.append(f"{{{rise:.5e}+skew}} 0 {{{rise + EDGE:.5e}+skew}} {{vdd}}")
        points.append(f"{{{fall:.5e}+skew}} {{vdd}} {{{fall + EDGE:.5e}+skew}} 0")
    return "vfb fb_source 0 pwl(" + " ".join(points) + ")"


def stop_time(period, errors):
    return edge_time(period, WARMUP_CYCLES + len(errors)) + period / 2


def decay_errors(period, start=0.03, ratio=0.85, count=36):
    """A zero, then errors that fall from start periods late by ratio a cycle, as a settling loop's do, then zeros."""
    return [0.0] + [start * period * ratio ** cycle for cycle in range(count)] + [0.0] * 4


def reference_path(launch, cell):
    """The reference into the line gate and its copy: two kit inverters, or with launch the master's own path, through
    clk_buffer's branches with line_in loaded as in the master."""
    if not launch:
        return ["xref_drv1 0 vdd ref_r ref_x INVx1_ASAP7_75t_L",
                "xref_drv2 0 vdd ref_x ref_clk INVx1_ASAP7_75t_L",
                "cw_ref_clk ref_clk 0 {2f*wire_scale}",
                "xgate_copy ref_clk vlogic ref_pd copy_sync vlogic 0 line_gate"], \
               ["xgate ref_clk en line_in en_sync vlogic 0 line_gate",
                "xline_load 0 vdd line_in line_load INVx2_ASAP7_75t_L"]
    return ["xclock ref_r ref_master ref_copy ref_div vdd 0 clk_buffer",
            "xgate_copy ref_copy vlogic ref_pd copy_sync vlogic 0 line_gate"], \
           ["xgate ref_master en line_in en_sync vlogic 0 line_gate",
            "xline_in_load line_in vdd 0 detector_input",
            f"xline_cell0 line_in line_n1 line_tap0 {cell}",
            "cw_line_n1 line_n1 0 {0.15f*wire_scale}"]


def feedback_path(cell):
    """fb from the node fb_source through two kit inverters and copies of the line's cells 14 and 15."""
    return ["rfb fb_source fb_r 200",
            "xfb_drv1 0 vdd fb_r fb_x INVx1_ASAP7_75t_L",
            "xfb_drv2 0 vdd fb_x fb_n14 INVx1_ASAP7_75t_L",
            "cw_fb_n14 fb_n14 0 {0.15f*wire_scale}",
            f"xfb_cell14 fb_n14 fb_n15 fb_tap14 {cell}",
            "cw_fb_n15 fb_n15 0 {0.15f*wire_scale}",
            f"xfb_cell15 fb_n15 fb fb_tap15 {cell}",
            "cw_fb fb 0 {2f*wire_scale}"]


def deck(corner, period, code, vctrl, errors, max_step=MAX_STEP, band=0, probes=(), launch=False):
    """One ngspice body (no header, no .end) for spice.Run.simulate with no parents; probes are saved as well."""
    bits = [corner.vdd if code >> bit & 1 else 0 for bit in range(4)]
    enables = " ".join([f"en{load}" for load in range(1, 8)] + [f"enb{load}" for load in range(1, 8)])
    cell = f"vbn vbp {enables} vdd 0 delay_cell"
    reference, line_input = reference_path(launch, cell)
    release = edge_time(period, RELEASE_CYCLE) - period / 4
    calibration_stop = edge_time(period, CALIBRATION_CYCLE) + period / 2
    lines = [
        ".param skew=0",
        "vsupply vdd 0 {vdd}",
        # the detector's flops have no dc solution that ngspice finds at -40 C unless their supply ramps
        "vlogic vlogic 0 pwl(0 0 20p {vdd})",

        "* bias",
        "xbias nbias vdd 0 bias_gen",
        "cw_nbias nbias 0 {2f*wire_scale}",
        "xctrl vctrl nbias vbn vbp vdd 0 ctrl_bias",
        # the master's other starving gates on vbn and vbp, less the four cells copied here; the lanes' sit behind
        # their bias filters, and vctrl is held
        *loop_tops.chip_bias_load(skip={"xmaster.xref_cell0", "xmaster.xref_cell1", "xmaster.xline.xcell14",
                                        "xmaster.xline.xcell15"}, isolated=False),
        "xpreset nbias vpreset vdd 0 preset_replica",
        *(f"vcode{bit} code{bit} 0 {level}" for bit, level in enumerate(bits)),
        *(f"cw_code{bit} code{bit} 0 {{1f*wire_scale}}" for bit in range(4)),
        *(f"vband{bit} band{bit} 0 {corner.vdd if band >> bit & 1 else 0}" for bit in range(3)),
        *(f"cw_band{bit} band{bit} 0 {{1f*wire_scale}}" for bit in range(3)),
        f"xdecoder band0 band1 band2 {enables} vdd 0 band_decoder",

        "* reference through the detector's gate copy",
        f"vref ref_source 0 pulse(0 {{vdd}} {REF_DELAY:.4e} {EDGE:.1e} {EDGE:.1e} {period / 2 - EDGE:.5e} {period:.5e})",
        "rref ref_source ref_r 200",
        *reference,
        "cw_ref_pd ref_pd 0 {2f*wire_scale}",
        # the master loads the detector's reference with copies of cells 0 and 1
        f"xref_cell0 ref_pd ref_n1 ref_tap0 {cell}",
        f"xref_cell1 ref_n1 ref_n2 ref_tap1 {cell}",
        "cw_ref_n1 ref_n1 0 {0.15f*wire_scale}",

        "* release of the line gate and the detector, and the pump preset",
        f"ven en 0 pwl(0 0 {release:.4e} 0 {release + EDGE:.4e} {{vdd}})",
        "xpreset_drv 0 vdd en preset_en INVx1_ASAP7_75t_L",
        "cw_en en 0 {1f*wire_scale}",
        "cw_preset_en preset_en 0 {1f*wire_scale}",
        *line_input,
        "cw_line_in line_in 0 {2f*wire_scale}",
        "cw_en_sync en_sync 0 {1f*wire_scale}",

        "* line output",
        # The line's starved last cell gives fb an edge four times slower than the reference's, which moves the
        # detector's balance by a few picoseconds, so fb comes through copies of cells 14 and 15.
        fb_source(period, errors),
        *feedback_path(cell),

        "* detector and pump, the pump's output held at vctrl",
        "xpd ref_pd fb en_sync up upb dn dnb early in_window late vlogic 0 phase_detector",
        "xearly_load 0 vdd early early_load INVx1_ASAP7_75t_L",
        "xwindow_load 0 vdd in_window window_load INVx1_ASAP7_75t_L",
        "xlate_load 0 vdd late late_load INVx1_ASAP7_75t_L",
        "xpump up upb dn dnb code0 code1 code2 code3 nbias preset_en vpreset vctrl vdd 0 charge_pump",
        "cw_vctrl vctrl 0 {2f*wire_scale}",
        f"vhold vctrl 0 {vctrl}",

        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=8",

        "* skew that puts a zero error at the detector's pins",
        f"tran 1p {calibration_stop:.5e} 0 {max_step:.1e}",
        "let half = v(vdd)[0]/2",
        f"meas tran ref_seen when v(ref_pd)=$&half rise=1 td={edge_time(period, CALIBRATION_CYCLE) - period / 4:.5e}",
        f"meas tran fb_seen when v(fb)=$&half rise=1 td={edge_time(period, CALIBRATION_CYCLE) - period / 4:.5e}",
        "let value = ref_seen - fb_seen",
        "echo skew_ps = $&value",
        "alterparam skew = $&value",
        "destroy all",
        "reset",

        f"save {' '.join(SAVED + FLAGS + list(probes))}",
        f"tran 1p {stop_time(period, errors):.5e} 0 {max_step:.1e}",
        f"wrdata {RECORD} {' '.join(SAVED + FLAGS + list(probes))}",
        ".endc",
    ]
    return "\n".join(lines)


def cycles(folder, period, errors, vdd):
    """(reference edge, fb edge, charge) for each stepped cycle; a cycle without both edges or past the end raises."""
    data = measure.read_wrdata(pathlib.Path(folder) / RECORD, SAVED)
    time = data["time"]
    references = measure.crossings(time, data["v(ref_pd)"], vdd / 2, "rise")
    feedbacks = measure.crossings(time, data["v(fb)"], vdd / 2, "rise")
    current = data["i(vhold)"]
    # charge delivered up to each time point
    delivered = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    found = []
    for index, error in enumerate(errors):
        nominal = edge_time(period, WARMUP_CYCLES + index)
        reference = references[(references > nominal) & (references < nominal + period / 2)]
        if len(reference) != 1:
            raise ValueError(f"cycle {index} (error {error * 1e12:+.1f} ps): {len(reference)} reference edges")
        start, end = reference[0] - period / 2, reference[0] + period / 2
        if end > time[-1]:
            raise ValueError(f"cycle {index} (error {error * 1e12:+.1f} ps) runs past the end of the record")
        feedback = feedbacks[(feedbacks > start) & (feedbacks < end)]
        if len(feedback) != 1:
            raise ValueError(f"cycle {index} (error {error * 1e12:+.1f} ps): {len(feedback)} fb edges")
        charge = np.interp(end, time, delivered) - np.interp(start, time, delivered)
        found.append((reference[0], feedback[0], float(charge)))
    return found


def window_flags(folder, period, errors, vdd):
    """in_window of each stepped cycle, read where the flags have settled within half a period of the reference edge
    that samples them; a pair (error at the pins, flag) a cycle."""
    data = measure.read_wrdata(pathlib.Path(folder) / RECORD, ["v(in_window)"])
    return [(feedback - reference, bool(np.interp(reference + 0.45 * period, data["time"], data["v(in_window)"]) > vdd / 2))
            for reference, feedback, _ in cycles(folder, period, errors, vdd)]


def window_edges(runs, period, vdd, step=WINDOW_STEP):
    """Errors at the pins at which in_window turns on and off, half a step outside the outermost cycles inside it,
    from the flags of one or more staircases, each a pair (folder, errors). Each edge must lie within a step and a
    half of a cycle outside the window beyond it."""
    flags = [flag for folder, errors in runs for flag in window_flags(folder, period, errors, vdd)]
    where = ", ".join(str(folder) for folder, _ in runs)
    inside = [error for error, flag in flags if flag]
    if not inside or min(inside) >= 0 or max(inside) <= 0:
        raise RuntimeError(f"in_window not seen on both sides of zero in {where}: {inside}")
    early = [error for error, flag in flags if not flag and error < min(inside)]
    late = [error for error, flag in flags if not flag and error > max(inside)]
    if not early or not late or min(inside) - max(early) > 1.5 * step or min(late) - max(inside) > 1.5 * step:
        raise RuntimeError(f"in_window edges not resolved to {step * 1e12:g} ps in {where}")
    return [min(inside) - step / 2, max(inside) + step / 2]


def parse(folder, period, errors, vdd):
    """Net charge into vctrl in coulombs for each stepped cycle, positive for up."""
    return [charge for _, _, charge in cycles(folder, period, errors, vdd)]


def errors_seen(folder, period, errors, vdd):
    """The phase error at the detector's pins in each stepped cycle, fb edge less reference edge."""
    return [feedback - reference for reference, feedback, _ in cycles(folder, period, errors, vdd)]


def characteristic(errors, charges, code):
    """Charge gain per unit code from the cycles between 10 ps and 0.15 periods, the offset charge at zero error,
    the dead zone (largest error whose charge change is under half the linear one) and the linear range (largest
    error within 10% of the linear charge)."""
    offset = charges[errors.index(0.0)]
    pairs = [(error, charge - offset) for error, charge in zip(errors, charges) if error != 0]
    largest = max(abs(error) for error, _ in pairs)
    middle = [(error, charge) for error, charge in pairs if 10e-12 <= abs(error) <= 0.75 * largest]
    gain = sum(error * charge for error, charge in middle) / sum(error * error for error, _ in middle)
    dead = max([abs(error) for error, charge in pairs if charge * np.sign(error) < 0.5 * gain * abs(error)], default=0.0)
    linear = max([abs(error) for error, charge in pairs if abs(charge - gain * error) <= 0.1 * gain * abs(error)], default=0.0)
    return {"gain_per_code": gain / code, "offset": offset, "dead_zone": dead, "linear_to": linear}


def memory(folder, period, errors, vdd, staircase_errors, staircase_charges):
    """Charge a cycle along a decay against the staircase's at the same error, and the pump's dummy node.

    Returns rows of (error at the pins, charge, staircase charge, dummy voltage at the reference edge) and the ratio
    of the decay's charge gain to the staircase's over the decay's errors, both fitted through their own offsets.
    """
    data = measure.read_wrdata(pathlib.Path(folder) / RECORD, [DUMMY])
    order = np.argsort(staircase_errors)
    rows = []
    for reference, feedback, charge in cycles(folder, period, errors, vdd)[1:-4]:
        error = feedback - reference
        expected = float(np.interp(error, np.asarray(staircase_errors)[order], np.asarray(staircase_charges)[order]))
        rows.append((error, charge, expected, float(np.interp(reference, data["time"], data[DUMMY]))))
    seen, charges, expected, _ = (np.array(column) for column in zip(*rows))
    return rows, np.polyfit(seen, charges, 1)[0] / np.polyfit(seen, expected, 1)[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--fref", type=float, default=2.5e9)
    parser.add_argument("--codes", type=int, nargs="+", default=[4, 11])
    parser.add_argument("--levels", type=float, nargs="+", default=[0.15, 0.33, 0.50])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--decay", action="store_true", help="also run a settling decay at each point")
    args = parser.parse_args()
    corner = spice.corner(args.corner)
    period = 1 / args.fref
    errors = default_errors(period)
    top = pathlib.Path(args.folder or spice.ROOT / "build" / "charge" / f"{corner.name}_{args.fref / 1e9:g}ghz").resolve()
    for code in args.codes:
        for vctrl in args.levels:
            run = spice.Run(top / f"code{code}_{vctrl:g}v", corner)
            run.simulate(deck(corner, period, code, vctrl, errors), [])
            charges = parse(run.folder, period, errors, corner.vdd)
            seen = errors_seen(run.folder, period, errors, corner.vdd)
            print(f"code {code}, vctrl {vctrl:g} V, {run.devices} devices, {run.cpu_seconds:.1f} s of cpu")
            for error, actual, charge in zip(errors, seen, charges):
                print(f"  error {error * 1e12:+7.2f} ps, at the pins {actual * 1e12:+7.2f} ps: {charge * 1e15:+9.4f} fC")
            figures = characteristic(errors, charges, code)
            tag = f"code{code}_{round(vctrl * 100):03d}"
            print(f"{tag}_gain_fc_per_ps_per_code = {figures['gain_per_code'] * 1e3:.6f}")
            print(f"{tag}_offset_fc = {figures['offset'] * 1e15:.4f}")
            print(f"{tag}_dead_zone_ps = {figures['dead_zone'] * 1e12:.1f}")
            print(f"{tag}_linear_to_ps = {figures['linear_to'] * 1e12:.1f}")
            if not args.decay:
                continue

            # the same point along a one-sided decay, as the loop settles
            falling = decay_errors(period)
            run = spice.Run(top / f"code{code}_{vctrl:g}v_decay", corner)
            run.simulate(deck(corner, period, code, vctrl, falling, probes=[DUMMY]), [])
            rows, ratio = memory(run.folder, period, falling, corner.vdd, seen, charges)
            print(f"code {code}, vctrl {vctrl:g} V, decay, {run.cpu_seconds:.1f} s of cpu")
            for error, charge, expected, dummy in rows:
                print(f"  at the pins {error * 1e12:+7.2f} ps: {charge * 1e15:+9.4f} fC, staircase {expected * 1e15:+9.4f} fC,"
                      f" dummy {dummy:.4f} V")
            print(f"{tag}_decay_gain_ratio = {ratio:.4f}")


if __name__ == "__main__":
    sys.exit(main())
