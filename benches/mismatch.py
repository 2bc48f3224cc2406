"""Flat decks with a threshold offset drawn for every transistor, the same for a device path in every deck of a
sample."""

import math
import os
import pathlib
import re
import zlib

import numpy as np

import spice

# 10 mV for one fin, over the square root of the fin count
SIGMA_ONE_FIN = 10e-3


def cell_text():
    """The leaf cells that the sign-off tool gives the bench, or those in analog/ for runs by hand, and the parents."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    leaves = pathlib.Path(netlist).read_text() if netlist else \
        "\n".join((spice.ROOT / "analog" / f"{name}.sp").read_text() for name in spice.LEAVES)
    return leaves


def subcircuits(text):
    """Every .subckt of text as name: (ports, body lines), continuation lines joined and comments dropped."""
    found, current = {}, None
    for line in text.replace("\n+", " ").split("\n"):
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def offset(seed, path, fins):
    """The threshold offset of the device at path in sample seed."""
    generator = np.random.default_rng([seed, zlib.crc32(path.encode())])
    return SIGMA_ONE_FIN / math.sqrt(fins) * float(generator.standard_normal())


def flatten(lines, cells, seed=None, path="", mapping=None, offsets=None):
    """Deck lines for instance lines of the cells, expanded down to devices, with an offset on every transistor where
    seed is given. Nets inside a cell are named by their instance path, as ngspice names them; cells not in cells
    (the kit's) stay instances. offsets, where given, collects each transistor's path and offset."""
    mapping = mapping or {}
    out = []
    for words in lines:
        name = words[0]
        here = f"{path}.{name.lower()}" if path else name.lower()

        def net(node):
            if node in mapping:
                return mapping[node]
            if node in ("0", "gnd") or not path:
                return node
            return f"{path}.{node}"

        kind = name[0].lower()
        if kind == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            child = nodes[-1]
            if child in cells:
                ports, body = cells[child]
                if len(ports) != len(nodes) - 1:
                    raise ValueError(f"{here}: {len(nodes) - 1} nets for the {len(ports)} ports of {child}")
                inner = dict(zip(ports, (net(node) for node in nodes[:-1])))
                out += flatten(body, cells, seed, here, inner, offsets)
            else:
                out.append(" ".join([f"X{here}", *(net(node) for node in nodes[:-1]), child]))
        elif kind == "n":
            fins = [int(word.split("=")[1]) for word in words if word.lower().startswith("nfin=")]
            if len(fins) != 1:
                raise ValueError(f"{here}: no single nfin")
            line = " ".join([f"N{here}", *(net(node) for node in words[1:5]), *words[5:]])
            if seed is not None:
                value = offset(seed, here, fins[0])
                line += f" delvtrand={value:.6e}"
                if offsets is not None:
                    offsets[here] = value
            out.append(line)
        elif kind in "crv":
            out.append(" ".join([f"{name[0].upper()}{here}", net(words[1]), net(words[2]), *words[3:]]))
        else:
            raise ValueError(f"{here}: no flat form for a {name[0]} element")
    return out


def instances(text):
    """Instance lines of a deck fragment, as word lists."""
    return [line.split() for line in text.strip().split("\n") if line.strip() and not line.startswith("*")]


def parents(names):
    return "\n".join((spice.ROOT / "analog" / f"{name}.sp").read_text() for name in names)


def cut_line(cells, last):
    """delay_line with cells after last left out and their taps tied low, as delay_line_cut."""
    ports, body = cells["delay_line"]
    kept = [words for words in body if not re.fullmatch(r"[xX]cell(\d+)", words[0])
            or int(words[0][5:]) <= last]
    ties = [["R" + f"tie_tap{tap}", f"tap{tap}", "vss", "1"] for tap in range(last + 1, 16)]
    return ports, kept + ties


def nodeset_lines(nodeset):
    return [f".nodeset v({node})={value:.6g}" for node, value in (nodeset or {}).items()]


def operating_point(folder, corner, body, tag):
    """Every node's voltage at the operating point of body, for the samples' .nodeset: from there the operating
    point takes a few iterations where it took hundreds with gmin stepping."""
    run = spice.Run(folder / tag, corner)
    run.simulate("\n".join(body + [".control", "op", "print all > op.txt", ".endc"]), [])
    values = {}
    for line in (run.folder / "op.txt").read_text().split("\n"):
        words = line.split("=")
        if len(words) == 2 and "#" not in words[0] and words[0].strip() not in ("vdd", "0"):
            values[words[0].strip()] = float(words[1])
    if not values:
        raise RuntimeError(f"{run.folder}: no node voltages printed")
    return values
