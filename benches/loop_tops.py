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
    while lines and lines[0].lstrip().startswith("*"):
        lines.pop(0)
    if not lines:
        raise ValueError(f"{name}: no .subckt {name}")
    header = lines[0].split()
    if header[0].lower() != ".subckt" or header[1] != name or lines[-1].split()[0].lower() != ".ends":
        raise ValueError(f"{name}: not one .subckt {name} ... .ends")
    return header[2:], lines[1:-1]


BIAS_NETS = ("vbn", "vbp")
RAILS = ("vdd", "vss")


def bias_devices(name, mapping, prefix, skip=(), path="", texts=None, isolated=True, biased=BIAS_NETS):
    """What hangs on vbn and vbp inside subcircuit name, as lines at the level above it: every transistor whose gate
    is on a bias net, with its drain tied to its source as in an idle cell, every capacitor on a bias net, and every
    resistor from a bias net with what hangs behind it. isolated False leaves out what hangs behind resistors.

    mapping takes the subcircuit's nets to those above (the bias nets and the rails at least). ctrl_bias drives
    the nets and is left out, as is every instance whose path (instance names from name down, joined by dots, lower
    case) is in skip. texts may give a subcircuit's text in place of its file, and biased names the nets above that
    carry the bias.
    """
    texts = texts or {}
    ports, lines = subckt(name, texts.get(name))
    local = dict(mapping)
    words_list = [line.split("$")[0].split() for line in lines]
    words_list = [words for words in words_list if words and not words[0].startswith("*")]

    # a net behind a resistor from a bias net carries the bias too, under a name of its own
    found, biased = [], set(biased)
    for words in words_list:
        ends = [local.get(node) for node in words[1:3]]
        if words[0][0].lower() == "r" and any(end in biased for end in ends):
            if not isolated:
                continue
            for node, end in zip(words[1:3], ends):
                if end is None:
                    local[node] = f"{prefix}{node}"
                    biased.add(local[node])
            found.append(" ".join([f"R{prefix}{words[0][1:]}", *(local[node] for node in words[1:3]), *words[3:]]))

    for words in words_list:
        kind, label = words[0][0].lower(), words[0][1:]
        if kind == "x":
            child, here = words[-1], f"{path}.{words[0].lower()}".lstrip(".")
            if child == "ctrl_bias" or here in skip or (child not in texts and not (spice.ROOT / "analog" / f"{child}.sp").exists()):
                continue
            child_ports, _ = subckt(child, texts.get(child))
            nets = {port: local[node] for port, node in zip(child_ports, words[1:-1]) if node in local}
            if any(net in biased for net in nets.values()):
                found += bias_devices(child, nets, f"{prefix}{label}_", skip, here, texts, isolated, biased)
        elif kind == "n" and local.get(words[2]) in biased:
            if words[3] not in local or words[4] not in local:
                raise ValueError(f"{name}: {words[0]} has its source or bulk off the rails")
            source = local[words[3]]
            found.append(" ".join([f"N{prefix}{label}", source, local[words[2]], source, local[words[4]], *words[5:]]))
        elif kind == "c" and {local.get(words[1]), local.get(words[2])} & biased:
            nodes = [local.get(node, f"{prefix}{node}") for node in words[1:3]]
            found.append(" ".join([f"C{prefix}{label}", *nodes, *words[3:]]))
    return found


def lumped(lines, prefix="bias_"):
    """The same gates and wire as fewer lines: transistors of one model, length, gate and rails as one device with
    their fins summed, and capacitors on one net as one. Gate capacitance is linear in the fin count, and at tt and
    fast a lumped device read the poles of vbn and vbp to one part in a million."""
    devices, capacitors, resistors = {}, {}, []
    for line in lines:
        words = line.split()
        if words[0][0] in "rR":
            resistors.append(line)
        elif words[0][0] in "nN":
            fins = [word for word in words[5:] if word.startswith("nfin=")]
            rest = tuple(word for word in words[5:] if not word.startswith("nfin="))
            if len(fins) != 1:
                raise ValueError(f"{words[0]}: no single nfin")
            group = (words[1], words[2], words[4], rest)
            devices[group] = devices.get(group, 0) + int(fins[0].split("=")[1])
        else:
            nets = tuple(sorted(words[1:3]))
            capacitors.setdefault(nets, []).append(words[3])
    merged = [f"N{prefix}load{index} {drain} {gate} {drain} {bulk} {' '.join(rest[:1])} nfin={fins} {' '.join(rest[1:])}".strip()
              for index, ((drain, gate, bulk, rest), fins) in enumerate(sorted(devices.items()))]
    merged += [f"C{prefix}wire{index} {nets[0]} {nets[1]} {{{' + '.join(value.strip('{}') for value in values)}}}"
               for index, (nets, values) in enumerate(sorted(capacitors.items()))]
    return resistors + merged


def chip_bias_load(skip=(), lump=True, vss="0", isolated=True):
    """The chip's load on vbn and vbp as deck lines on the nets vbn, vbp, vdd and vss: every line's starving gates and
    the bias wire of dll_top, less the instances in skip (paths from dll_top, for instance xmaster.xline), and with
    isolated False less what the lanes' bias filters hold."""
    # dll_top's own vbn and vbp are internal nets, which the master's ports bring out
    lines = bias_devices("dll_top", {"vbn": "vbn", "vbp": "vbp", "vdd": "vdd", "vss": vss}, "load_",
                         skip={"xmaster.xbias", *skip}, isolated=isolated)
    return lumped(lines) if lump else lines


def reduced_top(name="dll_loop", master="master", top_text=None, lane_text=None, lump=False, whole=()):
    """dll_top with every slave lane cut down to its bias filter, its starving devices on the filtered vbn and vbp with
    their drains on the rails, and the lane's wire on those nets; with lump, each lane's devices as one a polarity.
    The lanes named in whole (instance names, for instance xlane0) stay as they are.

    The ports keep dll_top's order less the cut lanes' data pins, which have nothing left to drive. Returns the
    subcircuit's text and its ports.
    """
    texts = {"slave_lane": lane_text} if lane_text else {}
    ports, lines = subckt("dll_top", top_text)
    lane_ports, _ = subckt("slave_lane", lane_text)
    for net in (*BIAS_NETS, *RAILS):
        if net not in lane_ports:
            raise ValueError(f"slave_lane has no port {net}")
    body, lanes = [], 0
    for line in lines:
        words = line.split()
        if words[0][0] in "xX" and words[-1] == "slave_lane" and words[0].lower() in whole:
            lanes += 1
            body.append(line)
        elif words[0][0] in "xX" and words[-1] == "slave_lane":
            lanes += 1
            mapping = dict(zip(lane_ports, words[1:-1]))
            lane = bias_devices("slave_lane", mapping, f"{words[0][1:]}_", texts=texts)
            body += lumped(lane, f"{words[0][1:]}_") if lump else lane
        elif words[0][0] in "xX" and words[-1] == "master":
            body.append(" ".join(words[:-1] + [master]))
        else:
            body.append(line)
    if lanes == 0:
        raise ValueError("dll_top has no slave_lane")
    kept = {line.split()[0].lower() for line in body if line.split()[-1] == "slave_lane"}
    if kept != set(whole):
        raise ValueError(f"dll_top has no lane among {sorted(set(whole) - kept)}")
    used = {word for line in body for word in line.split()[1:]}
    kept_ports = [port for port in ports if port in used]
    return "\n".join([f".subckt {name} {' '.join(kept_ports)}", *body, ".ends"]), kept_ports


def expose(text, name, new_name, nets):
    """text with subcircuit name renamed new_name and nets added to its ports; the nets must be internal to it."""
    lines = text.split("\n")
    found = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(found) != 1:
        raise ValueError(f"no single .subckt {name}")
    start = found[0]
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    ports = " ".join(line.lstrip("+") for line in lines[start:end]).split()[2:]
    if any(net in ports for net in nets):
        raise ValueError(f"{name} already has a port among {nets}")
    if not all(net in " ".join(lines[end:]).split() for net in nets):
        raise ValueError(f"{name} has no net among {nets}")
    return "\n".join([*lines[:start], f".subckt {new_name} {' '.join([*ports, *nets])}", *lines[end:]])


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


def fitted_line(levels, delays, bias_time=0.0, name="fitted_line", line_text=None):
    """delay_line with cells 1 to 13 replaced by a behavioural delay that follows vctrl through the table of their
    delays at levels (from middle_delays).

    Cell 1 stays as a load on cell 0's output, its own output left open, so that cell 0 and the line's input see
    the line's own loads. The delay is a matched lossless line, then rc stages whose conductance follows vctrl
    through a first-order lag of bias_time, as the cells follow vbn and vbp, so an edge in flight slows or speeds as
    the control moves.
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

    # The fitted cells take their control through the lag of vbn and vbp, and their starving gates are left off those
    # nets: idle devices in their place, one a cell, crashed ngspice at tt, and lumped they stopped the operating
    # point at fast.
    body += [
        "* fitted cells 1 to 13",
        f"bfitted_in fitted_in vss v = {switch(f'v(n{FIRST_FITTED}, vss) - {half}')}",
        "rfitted_source fitted_in fitted_a 100",
        f"tfitted fitted_a vss fitted_b vss z0=100 td={fixed:.5e}",
        "rfitted_load fitted_b vss 100",
    ]
    control = "v(vctrl, vss)"
    if bias_time > 0:
        # the cells' control: vctrl through the lag of vbn and vbp, read without loading vctrl
        body += ["bfitted_control_drive fitted_control_in vss v = v(vctrl, vss)",
                 "rfitted_control fitted_control_in fitted_control 1k",
                 f"cfitted_control fitted_control vss {bias_time / 1e3:.6e}"]
        control = "v(fitted_control, vss)"
    previous = "2 * v(fitted_b, vss)"
    for stage in range(1, FITTED_STAGES + 1):
        node = f"fitted_stage{stage}"
        # an rc stage crosses half its step after rc ln 2
        conductance = f"{STAGE_CAP * math.log(2):.6e} / pwl({control}, {pairs})"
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
