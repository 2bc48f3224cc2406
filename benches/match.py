#!/usr/bin/env python3
"""The loop's own matching under the specification's mismatch, at one corner: the pump's up and dn currents at the
lock points, its unit current, nbias and the cells' fixed current, from operating points of fixed seeds; each
seed's loop gain and static phase error estimated from them; and the static error of the worst seeds read again
from pump staircases around zero error with the seed's offsets."""

import argparse
import concurrent.futures
import dataclasses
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

SAMPLES = 50
WORKERS = 4
PERIOD = 400e-12
RECORDS = spice.ROOT / "tests" / "cases"

# the blocks whose devices carry the samples' offsets in the operating-point deck, named as in the slave bench, so
# that a seed draws the same offsets on the bias generator and ctrl_bias there
OP_LINES = """
xbias nbias vdd 0 bias_gen
xctrl vctrl nbias vbn vbp vdd 0 ctrl_bias
xpreset nbias vpreset vdd 0 preset_replica
xpump up upb dn dnb code0 code1 code2 code3 nbias preset_en vpreset vctrl vdd 0 charge_pump
"""
# drain currents read through a 0 V source in each drain: the bias generator's output diode (two units), the cells'
# fixed current (14 units), the pump's copy of the unit and the preset replica's feed (3 units)
PROBES = {"nbias": "xbias.nout", "fixed": "xctrl.nfix", "pump_unit": "xpump.nref_n", "preset": "xpreset.nrs"}

# the staircase's blocks that carry the seed's offsets: the bias, the detector and the pump
STAIRCASE_MISMATCH = ("xbias", "xctrl", "xpreset", "xpd", "xpump")
# the worst seeds whose static error a staircase reads again, and its errors either side of the estimate
CONFIRMED = 3
STAIRCASE_SPAN = [index * 2e-12 for index in range(-3, 4)]


@dataclasses.dataclass(frozen=True)
class Point:
    """A lock point of the model: the reference, band, pump code, control level and loop gain."""
    name: str
    fref: float
    band: int
    code: int
    vctrl: float
    gain: float


def lock_points(params):
    """The model's lock at 2.5 GHz and the lock points of the lowest and highest loop gain over the range."""
    rows = [row for row in analysis.sweep(params, control.DllControl) if row["cycles"] is not None]
    top = [row for row in rows if row["fref"] == 2.5e9]
    if len(top) != 1:
        raise RuntimeError("the model does not lock 2.5 GHz")
    chosen = {"lock": top[0], "gain_low": min(rows, key=lambda row: row["gain"]),
              "gain_high": max(rows, key=lambda row: row["gain"])}
    return [Point(name, row["fref"], row["band"], params.pump_table[row["band"]], row["vctrl"], row["gain"])
            for name, row in chosen.items()]


def record(corner):
    """The model's parameters at the corner from make cases, refused where the design has changed since."""
    path = RECORDS / f"model_{corner.name}.json"
    params = plant.Parameters.load(path)
    if params.design_digest != cases.design_digest():
        raise RuntimeError(f"{path} was recorded on another design; run make cases")
    return params, path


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


SIDES = {"up": (1, 0), "dn": (0, 1)}


def conditions(points):
    """(index, point, side) of every operating point that a seed takes, in the deck's order."""
    return [(index, point, side) for index, point in enumerate(points) for side in SIDES]


def levels(corner, point, side):
    """Each held source's level for a point and side: vctrl, the pump code's bits and the switch drives."""
    up, dn = SIDES[side]
    return {"vhold": f"{point.vctrl:.7f}",
            **{f"vcode{bit}": f"{corner.vdd if point.code >> bit & 1 else 0}" for bit in range(4)},
            "vup": f"{corner.vdd * up}", "vupb": f"{corner.vdd * (1 - up)}",
            "vdn": f"{corner.vdd * dn}", "vdnb": f"{corner.vdd * (1 - dn)}"}


SOURCE_NETS = {"vhold": "vctrl", **{f"vcode{bit}": f"code{bit}" for bit in range(4)}, "vup": "up", "vupb": "upb",
               "vdn": "dn", "vdnb": "dnb"}


def op_body(corner, cells, seed, point, side="up", nodeset=None):
    """The operating-point deck's netlist with vctrl held at the point's level, its pump code, and one side on."""
    return ["vsupply vdd 0 {vdd}", "vpreset_en preset_en 0 0",
            *(f"{name} {SOURCE_NETS[name]} 0 {level}" for name, level in levels(corner, point, side).items()),
            *probed(mismatch.flatten(mismatch.instances(OP_LINES), cells, seed)), *slave.nodeset_lines(nodeset)]


def echo_lines(index, side):
    lines = ["let value = vhold#branch", f"echo current_{index}_{side} = $&value"]
    if index == 0 and side == "up":
        for name in PROBES:
            lines += [f"let value = vprobe_{name}#branch", f"echo probe_{name} = $&value"]
    return lines


def op_deck(corner, cells, seed, points, nodeset):
    """Every operating point in one deck, each reached from the one before by altering the sources, the first
    started from the nominal one."""
    lines = [*op_body(corner, cells, seed, points[0], "up", nodeset[(0, "up")]), ".control", "set numdgt=10"]
    for index, point, side in conditions(points):
        lines += [*(f"alter {name} dc = {level}" for name, level in levels(corner, point, side).items()), "op",
                  *echo_lines(index, side)]
    return "\n".join(lines + [".endc"])


def single_deck(corner, cells, seed, point, index, side, nodeset):
    """One operating point, started from the nominal one at the same point and side."""
    return "\n".join([*op_body(corner, cells, seed, point, side, nodeset[(index, side)]), ".control", "set numdgt=10",
                      "op", *echo_lines(index, side), ".endc"])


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


def operating_points(folder, corner, cells, seed, points, nodeset):
    """Up and dn currents at each point (A, both positive), each probe's drain current (A), and whether the seed took
    one deck a point and side. Altered from the point before, some seeds' operating points fail in gmin
    and source stepping on the bias generator's core (seed 6 at tt, dn at the second point), so such a seed runs
    each operating point in a deck of its own, from the nominal one at the same point and side."""
    tag = "nominal" if seed is None else f"seed_{seed:02d}"
    names = [f"current_{index}_{side}" for index, _, side in conditions(points)] + [f"probe_{name}" for name in PROBES]
    run = spice.Run(folder / tag, corner)
    try:
        values, apart = read_echoes(run.simulate(op_deck(corner, cells, seed, points, nodeset), []), names), False
    except RuntimeError:
        values, apart = {}, True
        for index, point, side in conditions(points):
            single = spice.Run(folder / f"{tag}_{index}_{side}", corner)
            wanted = [name for name in names if name == f"current_{index}_{side}"
                      or (index == 0 and side == "up" and name.startswith("probe_"))]
            values.update(read_echoes(single.simulate(single_deck(corner, cells, seed, point, index, side, nodeset), []),
                                      wanted))
    currents = {point.name: (values[f"current_{index}_up"], -values[f"current_{index}_dn"])
                for index, point in enumerate(points)}
    if any(up <= 0 or dn <= 0 for up, dn in currents.values()):
        raise RuntimeError(f"{run.folder}: the pump's up or dn current has the wrong sign: {currents}")
    probes = {name: abs(values[f"probe_{name}"]) for name in PROBES}
    return currents, probes, apart


@dataclasses.dataclass
class Seed:
    seed: int
    updn_pct: float         # (up - dn) over their mean at the 2.5 GHz lock point
    unit_pct: float         # the pump's current at that point against nominal
    gains: dict             # loop gain at each point
    static_shift: float     # static phase error less the nominal's, estimate (s)
    probes_pct: dict        # each probe's drain current against nominal
    copies_pct: dict        # each copy's current over the nbias diode's, against nominal


def estimate(seed, currents, probes, nominal, points, reset):
    """The seed's figures from its currents: the gain scales with the pump's mean current at each point, on the
    nominal line's slope; up and dn carry equal charge where the up pulse is longer than the dn pulse by the reset
    pulse times dn/up - 1, against the nominal's."""
    nominal_currents, nominal_probes = nominal
    up, dn = currents["lock"]
    up0, dn0 = nominal_currents["lock"]
    gains = {point.name: point.gain * sum(currents[point.name]) / sum(nominal_currents[point.name]) for point in points}
    probes_pct = {name: 100 * (probes[name] / nominal_probes[name] - 1) for name in PROBES}
    copies_pct = {name: 100 * ((probes[name] / probes["nbias"]) / (nominal_probes[name] / nominal_probes["nbias"]) - 1)
                  for name in PROBES if name != "nbias"}
    return Seed(seed, 200 * (up - dn) / (up + dn), 100 * ((up + dn) / (up0 + dn0) - 1), gains,
                reset * ((dn / up) - (dn0 / up0)), probes_pct, copies_pct)


def staircase_deck(corner, cells, seed, point, errors, step):
    """The pump staircase of charge.deck at the point's level and code, with the seed's offsets on the bias, the
    detector and the pump."""
    body = charge.deck(corner, PERIOD, point.code, point.vctrl, errors, step, point.band, probes=("v(up)", "v(dn)"))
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


def staircase(folder, corner, cells, seed, point, center):
    """Zero-charge error at the pins and the reset pulse (the dn pulse at the cycle nearest zero error), from a
    staircase across center."""
    errors = [center + offset for offset in STAIRCASE_SPAN]
    tag = "staircase_nominal" if seed is None else f"staircase_seed_{seed:02d}"
    run, _ = spice.simulate_at_steps(lambda attempt: folder / (tag if attempt == 0 else f"{tag}_{attempt}"), corner,
                                     lambda step: staircase_deck(corner, cells, seed, point, errors, step),
                                     [charge.FINE_STEP], [], f"staircase {tag}")
    seen = charge.errors_seen(run.folder, PERIOD, errors, corner.vdd)
    charges = charge.parse(run.folder, PERIOD, errors, corner.vdd)
    nearest = int(np.argmin(np.abs(seen)))
    reference = charge.cycles(run.folder, PERIOD, errors, corner.vdd)[nearest][0]
    data = measure.read_wrdata(run.folder / charge.RECORD, ["v(dn)"])
    reset = float(measure.pulse_widths(data["time"], data["v(dn)"], corner.vdd / 2, reference - PERIOD / 4, np.inf)[0])
    return zero_charge(seen, charges), reset


def spread(values):
    return measure.worst_abs(values), float(np.mean(values)), float(np.std(values))


def bench_match(folder, corner, samples=SAMPLES):
    params, path = record(corner)
    points = lock_points(params)
    cells = mismatch.subcircuits(mismatch.cell_text())
    for point in points:
        print(f"point {point.name}: {point.fref / 1e9:.4f} GHz, band {point.band}, code {point.code}, "
              f"vctrl {point.vctrl:.4f} V, K {point.gain:.4f} (model record {path.name})")

    nodeset = {(index, side): slave.operating_point(folder, corner, op_body(corner, cells, None, point, side),
                                                    f"nominal_op_{index}_{side}")
               for index, point, side in conditions(points)}
    nominal_currents, nominal_probes, _ = operating_points(folder, corner, cells, None, points, nodeset)
    nominal_zero, reset = staircase(folder, corner, cells, None, points[0], 0.0)
    print(f"nominal_up_ua = {nominal_currents['lock'][0] * 1e6:.4f}")
    print(f"nominal_dn_ua = {nominal_currents['lock'][1] * 1e6:.4f}")
    print(f"nominal_reset_ps = {reset * 1e12:.2f}")
    print(f"nominal_zero_charge_ps = {nominal_zero * 1e12:.3f}")
    for name, value in nominal_probes.items():
        print(f"nominal_{name}_ua = {value * 1e6:.4f}")

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = list(pool.map(lambda seed: (seed, *operating_points(folder, corner, cells, seed, points, nodeset)),
                              range(1, samples + 1)))
    seeds = [estimate(seed, currents, probes, (nominal_currents, nominal_probes), points, reset)
             for seed, currents, probes, _ in found]
    print(f"seeds_one_deck_a_point = {sum(entry[3] for entry in found)}")
    for item in seeds:
        print(f"seed {item.seed}: up-dn {item.updn_pct:+.2f}%, pump {item.unit_pct:+.2f}%, "
              f"static {(nominal_zero + item.static_shift) * 1e12:+.2f} ps, "
              + ", ".join(f"K {name} {value:.4f}" for name, value in item.gains.items()) + ", "
              + ", ".join(f"{name} {value:+.2f}%" for name, value in item.probes_pct.items()))

    # estimates from simulated currents
    worst, mean, sigma = spread([item.updn_pct for item in seeds])
    print(f"updn_worst_pct = {abs(worst):.3f}")
    print(f"updn_mean_pct = {mean:.3f}")
    print(f"updn_sigma_pct = {sigma:.3f}")
    statics = [nominal_zero + item.static_shift for item in seeds]
    worst, mean, sigma = spread(statics)
    print(f"static_error_estimate_worst_ps = {abs(worst) * 1e12:.3f}")
    print(f"static_error_mean_ps = {mean * 1e12:.3f}")
    print(f"static_error_sigma_ps = {sigma * 1e12:.3f}")
    worst, mean, sigma = spread([item.unit_pct for item in seeds])
    print(f"pump_current_worst_pct = {abs(worst):.3f}")
    print(f"pump_current_sigma_pct = {sigma:.3f}")
    gains = [value for item in seeds for value in item.gains.values()]
    print(f"gain_min = {min(gains):.4f}")
    print(f"gain_max = {max(gains):.4f}")
    for name in PROBES:
        worst, mean, sigma = spread([item.probes_pct[name] for item in seeds])
        print(f"{name}_worst_pct = {abs(worst):.3f}")
        print(f"{name}_sigma_pct = {sigma:.3f}")
        if name != "nbias":
            worst, _, sigma = spread([item.copies_pct[name] for item in seeds])
            print(f"{name}_copy_worst_pct = {abs(worst):.3f}")
            print(f"{name}_copy_sigma_pct = {sigma:.3f}")
    print("note: the up and dn, gain and static error figures are estimates from simulated operating-point currents "
          "with the nominal line slope, lock points and reset pulse; the staircases below read the static error of "
          f"the {CONFIRMED} worst seeds again")

    # the worst seeds' static error from their own staircases
    ranked = sorted(zip(seeds, statics), key=lambda entry: -abs(entry[1]))[:CONFIRMED]
    with concurrent.futures.ThreadPoolExecutor(max_workers=CONFIRMED) as pool:
        confirmed = list(pool.map(lambda entry: staircase(folder, corner, cells, entry[0].seed, points[0],
                                                          round(entry[1] / 2e-12) * 2e-12), ranked))
    for (item, estimated), (zero, seed_reset) in zip(ranked, confirmed):
        print(f"seed {item.seed} staircase: static {zero * 1e12:+.3f} ps against {estimated * 1e12:+.3f} ps "
              f"estimated, reset {seed_reset * 1e12:.2f} ps")
    confirmed_worst = max(abs(zero) for zero, _ in confirmed)
    print(f"static_error_confirmed_worst_ps = {confirmed_worst * 1e12:.3f}")
    # the row takes the larger of the estimates over every seed and the staircases of the worst
    print(f"static_error_worst_ps = {max(confirmed_worst, max(abs(value) for value in statics)) * 1e12:.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args()
    corner = spice.corner(args.corner)
    folder = pathlib.Path(args.folder or spice.ROOT / "build" / "match" / corner.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    started = time.time()
    bench_match(folder, corner, args.samples)
    print(f"bench_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start_cpu:.1f}")
    print(f"bench_wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
