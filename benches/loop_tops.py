"""Bench versions of dll_top for the loop runs, generated from the netlists in analog/ so that they follow them."""

import math

import numpy as np

import spice

# cells of the master line that the settling run at 1.25 GHz replaces with one fitted delay
FIRST_FITTED, LAST_FITTED = 1, 13
FITTED_SHARE = (LAST_FITTED - FIRST_FITTED + 1) / 16
# The fitted delay is a lossless line of fixed delay, then rc stages whose conductance follows vctrl. The fixed part
# sits this far under the fitted cells' shortest delay and the stages share the rest, so that each stage settles
# well inside half a period at 1.25 GHz.
FITTED_STAGES = 6
FITTED_FLOOR = 0.9
STAGE_CAP = 1e-15
# comparator width, wide enough for the operating point to converge at -40 C
SWITCH_WIDTH = 150e-3


def subckt(name, text=None):
    """Ports and body lines of a subcircuit in analog/, continuation lines joined."""
    text = (spice.ROOT / "analog" / f"{name}.sp").read_text() if text is None else text
    lines = [line for line in text.replace("\n+", " ").split("\n") if line.strip()]
    header = lines[0].split()
    if header[0].lower() != ".subckt" or header[1] != name or lines[-1].split()[0].lower() != ".ends":
        raise ValueError(f"{name}: not one .subckt {name} ... .ends")
    return header[2:], lines[1:-1]


def lane_bias(lane_ports, lane_lines):
    """The lines of a lane that hang on vctrl and nbias: its ctrl_bias and the wires on those two nets."""
    kept = []
    for line in lane_lines:
        words = line.split()
        if words[0].startswith("*"):
            continue
        if words[0][0] in "xX" and words[-1] == "ctrl_bias":
            kept.append(words)
        elif words[0][0] in "cC" and set(words[1:3]) & {"vctrl", "nbias"}:
            kept.append(words)
    if not any(words[-1] == "ctrl_bias" for words in kept):
        raise ValueError("slave_lane has no ctrl_bias")
    for port in ("vctrl", "nbias"):
        if port not in lane_ports:
            raise ValueError(f"slave_lane has no port {port}")
    return kept


def instance_nodes(words):
    """Indices of the node words of an instance or capacitor line."""
    if words[0][0] in "xX":
        return range(1, len(words) - 1)
    return range(1, 3)


def reduced_top(name="dll_loop", master="master", top_text=None, lane_text=None):
    """dll_top with every slave lane cut down to its ctrl_bias and its wires on vctrl and nbias.

    The ports keep dll_top's order less the lanes' data pins, which have nothing left to drive. Returns the
    subcircuit's text and its ports.
    """
    ports, lines = subckt("dll_top", top_text)
    lane_ports, lane_lines = subckt("slave_lane", lane_text)
    kept = lane_bias(lane_ports, lane_lines)
    body, lanes = [], 0
    for line in lines:
        words = line.split()
        if words[0][0] in "xX" and words[-1] == "slave_lane":
            lanes += 1
            mapping = dict(zip(lane_ports, words[1:-1]))
            for part in kept:
                renamed = list(part)
                renamed[0] = f"{part[0]}_{words[0][1:]}"
                for index in instance_nodes(part):
                    renamed[index] = mapping.get(part[index], f"{words[0]}_{part[index]}")
                body.append(" ".join(renamed))
        elif words[0][0] in "xX" and words[-1] == "master":
            body.append(" ".join(words[:-1] + [master]))
        else:
            body.append(line)
    if lanes == 0:
        raise ValueError("dll_top has no slave_lane")
    used = {word for line in body for word in line.split()[1:]}
    kept_ports = [port for port in ports if port in used]
    return "\n".join([f".subckt {name} {' '.join(kept_ports)}", *body, ".ends"]), kept_ports


def fitted_master(name="master_fitted", line="fitted_line", master_text=None):
    """master with its line replaced by the fitted line, which reads vctrl as well."""
    ports, lines = subckt("master", master_text)
    body, found = [], 0
    for text in lines:
        words = text.split()
        if words[0][0] in "xX" and words[-1] == "delay_line":
            found += 1
            body.append(" ".join(words[:-1] + ["vctrl", line]))
        else:
            body.append(text)
    if found != 1 or "vctrl" not in ports:
        raise ValueError("master must hold one delay_line and a vctrl port")
    return "\n".join([f".subckt {name} {' '.join(ports)}", *body, ".ends"])


def middle_delays(levels, delays, checked=(), misses=()):
    """Delay of the fitted cells at each level: their share of the tuning curve, less the fitted line's miss at the
    checked levels (linear between them, held beyond)."""
    middle = FITTED_SHARE * np.asarray(delays, dtype=float)
    if len(checked):
        order = np.argsort(checked)
        middle -= np.interp(levels, np.asarray(checked)[order], np.asarray(misses)[order])
    return middle


def fitted_control(levels, delays, stages=FITTED_STAGES, floor=FITTED_FLOOR):
    """The fitted delay's fixed part and each ramp stage's delay at rising levels, from the fitted cells' delays:
    (fixed, [(vctrl, stage delay), ...])."""
    levels, delays = np.asarray(levels, dtype=float), np.asarray(delays, dtype=float)
    if levels.size < 2 or np.any(np.diff(levels) <= 0) or not np.all(np.isfinite(delays)) or not np.all(delays > 0):
        raise ValueError("the tuning curve needs positive, finite delays at rising levels")
    fixed = floor * float(delays.min())
    return fixed, [(float(level), float((delay - fixed) / stages)) for level, delay in zip(levels, delays)]


def fitted_line(levels, delays, name="fitted_line", line_text=None):
    """delay_line with cells 1 to 13 replaced by a behavioural delay that follows vctrl through the table of their
    delays at levels (from middle_delays).

    Cell 1 stays as a load on cell 0's output, its own output left open, so that cell 0 and the line's input see
    the line's own loads. The delay is a matched lossless line, then rc stages whose conductance vctrl sets, so
    an edge in flight slows or speeds as vctrl moves, as in the cells.
    """
    ports, lines = subckt("delay_line", line_text)
    if (LAST_FITTED - FIRST_FITTED) % 2:
        raise ValueError("the fitted cells must be an odd count, as the output inverts")
    fixed, table = fitted_control(levels, delays)
    cells = {f"xcell{cell}" for cell in range(FIRST_FITTED + 1, LAST_FITTED + 1)}
    body = []
    for text in lines:
        words = text.split()
        if words[0].lower() in cells:
            continue
        if words[0].lower() == f"xcell{FIRST_FITTED}":
            words[2] = f"n{FIRST_FITTED + 1}_open"
        body.append(" ".join(words))
    pairs = ", ".join(f"{level:.6g}, {delay:.6e}" for level, delay in table)
    half = "(v(vdd, vss) / 2)"

    def switch(argument):
        return f"v(vdd, vss) * (0.5 + 0.5 * tanh(({argument}) / {SWITCH_WIDTH:g}))"

    body += [
        "* fitted cells 1 to 13",
        f"bfitted_in fitted_in vss v = {switch(f'v(n{FIRST_FITTED}, vss) - {half}')}",
        "rfitted_source fitted_in fitted_a 100",
        f"tfitted fitted_a vss fitted_b vss z0=100 td={fixed:.5e}",
        "rfitted_load fitted_b vss 100",
    ]
    previous = "2 * v(fitted_b, vss)"
    for stage in range(1, FITTED_STAGES + 1):
        node = f"fitted_stage{stage}"
        # an rc stage crosses half its step after rc ln 2
        conductance = f"{STAGE_CAP * math.log(2):.6e} / pwl(v(vctrl, vss), {pairs})"
        body += [f"bfitted_stage{stage} vss {node} i = ({switch(f'{previous} - {half}')} - v({node}, vss)) * {conductance}",
                 f"cfitted_stage{stage} {node} vss {STAGE_CAP:g}"]
        previous = f"v({node}, vss)"
    # the last stage inverts, as the thirteen cells do
    body.append(f"bfitted_out n{LAST_FITTED + 1} vss v = {switch(f'{half} - {previous}')}")
    return "\n".join([f".subckt {name} {' '.join(ports + ['vctrl'])}", *body, ".ends"])


def fitted_delay(levels, delays, vctrl):
    """Delay of the fitted cells at a steady vctrl, as the deck's line and ramps give it from their table."""
    fixed, table = fitted_control(levels, delays)
    return fixed + FITTED_STAGES * float(np.interp(vctrl, [level for level, _ in table], [delay for _, delay in table]))
