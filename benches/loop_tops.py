"""Bench versions of dll_top for the loop runs, generated from the netlists in analog/ so that they follow them."""

import numpy as np

import spice

# cells of the master line that the settling run at 1.25 GHz replaces with one fitted delay
FIRST_FITTED, LAST_FITTED = 1, 13
FITTED_SHARE = (LAST_FITTED - FIRST_FITTED + 1) / 16
# room either side of the fitted delay's range, so that the control never sits on a clamp
FITTED_MARGIN = 20e-12
FITTED_BUFFER = 16384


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


def fitted_control(levels, delays, margin=FITTED_MARGIN):
    """The fitted delay's range and its control table from the fitted cells' delays at rising levels:
    (delmin, delmax, [(vctrl, cntrl), ...])."""
    levels, delays = np.asarray(levels, dtype=float), np.asarray(delays, dtype=float)
    if levels.size < 2 or np.any(np.diff(levels) <= 0) or not np.all(np.isfinite(delays)):
        raise ValueError("the tuning curve needs finite delays at rising levels")
    low, high = float(delays.min()) - margin, float(delays.max()) + margin
    return low, high, [(float(level), float((delay - low) / (high - low))) for level, delay in zip(levels, delays)]


def fitted_line(levels, delays, name="fitted_line", line_text=None):
    """delay_line with cells 1 to 13 replaced by an XSPICE delay that follows vctrl through the table of their
    delays at levels (from middle_delays).

    Cell 1 stays as a load on cell 0's output, its own output left open, so that cell 0 and the line's input see
    the line's own loads.
    """
    ports, lines = subckt("delay_line", line_text)
    if (LAST_FITTED - FIRST_FITTED) % 2:
        raise ValueError("the fitted cells must be an odd count, as the output stage inverts")
    low, high, table = fitted_control(levels, delays)
    cells = {f"xcell{cell}" for cell in range(FIRST_FITTED + 1, LAST_FITTED + 1)}
    body = []
    for text in lines:
        words = text.split()
        if words[0].lower() in cells:
            continue
        if words[0].lower() == f"xcell{FIRST_FITTED}":
            words[2] = f"n{FIRST_FITTED + 1}_open"
        body.append(" ".join(words))
    pairs = ", ".join(f"{level:.6g}, {value:.6g}" for level, value in table)
    # the cells invert, so an odd count of them comes back as the delayed waveform mirrored between the rails
    body += [
        "* fitted cells 1 to 13",
        f"bfitted fitted_cntrl vss v = pwl(v(vctrl), {pairs})",
        f"afitted n{FIRST_FITTED} fitted_delayed fitted_cntrl fitted_delay",
        f"bfitted_out n{LAST_FITTED + 1} vss v = v(vdd) - v(fitted_delayed)",
        f".model fitted_delay delay(delay={low:.4e} buffer_size={FITTED_BUFFER} has_delay_cnt=true "
        f"delmin={low:.4e} delmax={high:.4e})",
    ]
    return "\n".join([f".subckt {name} {' '.join(ports + ['vctrl'])}", *body, ".ends"])


def fitted_delay(levels, delays, vctrl):
    """Delay of the fitted cells at vctrl, as the deck's pwl and delay model give it from their table."""
    low, high, table = fitted_control(levels, delays)
    control = np.interp(vctrl, [level for level, _ in table], [value for _, value in table])
    return low + control * (high - low)
