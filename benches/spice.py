"""ngspice runs for the bench scripts, under the sign-off tool or by hand."""

import dataclasses
import os
import pathlib
import re
import resource
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dll.limits.toml"
CONFIG = ROOT / "signoff" / "dll.toml"
KIT_NETLIST = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "netlist" / "asap7sc7p5t_28_L.sp"
LEAVES = ["bias_gen", "ctrl_bias", "preset_replica", "delay_cell", "band_decoder", "line_gate", "clk_buffer", "dqs_buffer", "detector_input", "phase_detector",
          "charge_pump", "loop_cap", "div4_tspc", "tap_mux", "strobe_buffer"]
FAILED = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|interrupted due to error")


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: tuple


def corner(name):
    """A corner of the locked limits, with vdd and temp taken from the sign-off tool where it set them."""
    table = tomllib.loads(LIMITS.read_text())
    found = [entry for entry in table["corner"] if entry["name"] == name]
    if not found:
        raise ValueError(f"no corner {name} in {LIMITS.name}")
    entry = found[0]
    vdd = float(os.environ.get("SIGNOFF_VDD", entry["vdd"]))
    temp = float(os.environ.get("SIGNOFF_TEMP", entry["temp"]))
    return Corner(name, entry["process"], vdd, temp, tuple(entry.get("params", {}).items()))


def kit_cells(names):
    """The kit's subcircuits that names use, in the form that the models take (N devices, no w)."""
    text = KIT_NETLIST.read_text(errors="replace")
    parts = {part.split(None, 1)[0]: ".subckt " + part.split("\n.ends")[0] + "\n.ends"
             for part in re.split(r"(?i)\n\.subckt\s", "\n" + text)[1:]}
    wanted, queue = [], list(names)
    while queue:
        name = queue.pop()
        if name in wanted:
            continue
        wanted.append(name)
        for line in parts[name].replace("\n+", " ").split("\n"):
            if line[:1] in "xX":
                queue += [word for word in line.split()[1:] if word in parts]
    lines = []
    for name in wanted:
        for line in parts[name].split("\n"):
            if re.match(r"M\w*\s", line):
                line = "N" + re.sub(r"\s[Ww]=\S+", "", line)
            lines.append(line)
    return "\n".join(lines) + "\n"


def own_netlist(folder, body):
    """Leaf cells from analog/ and the kit cells that they and the bench use, for runs outside the sign-off tool."""
    texts = [(ROOT / "analog" / f"{name}.sp").read_text() for name in LEAVES]
    used = sorted(set(re.findall(r"\b(\w+_ASAP7_75t_L)\b", "\n".join(texts + [body]))))
    path = folder / "cells.spice"
    path.write_text("\n".join(texts) + kit_cells(used))
    return path


def options():
    """The simulator options of the sign-off configuration, so that runs by hand integrate as the sign-off runs do."""
    return tomllib.loads(CONFIG.read_text())["spice"]["options"]


def header(corner):
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice" / f"7nm_{corner.process.upper()}.pm"
    params = " ".join(f"{name}={value}" for name, value in corner.params)
    return f".include {models}\n.option {options()}\n.temp {corner.temp}\n.param vdd={corner.vdd} {params}\n"


def spiceinit():
    """The start-up file of a run outside the sign-off tool."""
    osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    return f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n"


def count_devices(text, top_lines):
    """Transistors under the given top-level lines, through every subcircuit."""
    bodies, current = {}, None
    for line in text.replace("\n+", " ").split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            bodies[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            bodies[current].append(words)
    memo = {}

    def count(lines):
        total = 0
        for words in lines:
            first = words[0][0].lower()
            if first in "mn":
                total += 1
            elif first == "x":
                name = [word for word in words[1:] if "=" not in word][-1].lower()
                if name not in memo:
                    memo[name] = count(bodies.get(name, []))
                total += memo[name]
        return total

    return count([line.split() for line in top_lines if line.strip()])


def control_section(body):
    """What follows a deck's .control line, or nothing."""
    return body.split(".control", 1)[1] if ".control" in body else ""


def solver_options(body):
    """The deck's integration and solver options. KLU takes about a fifth off the CPU of a loop run (the first 12 ns of
    the tt 2.5 GHz loop run of run AL: 71.5 against 92.1 s, with the same 3,383 time points and 11,858 iterations), but
    ngspice runs .noise only under its Sparse solver."""
    noise = re.search(r"(?m)^\s*noise\b", control_section(body))
    return ".option method=trap" if noise else ".option method=trap klu"


def analyses(body):
    """Analyses that a deck's control section starts, each of which ngspice closes with a count of data rows."""
    return len(re.findall(r"(?m)^\s*(tran|op|ac|dc|noise)\b", control_section(body)))


class StepTooSmall(RuntimeError):
    """ngspice gave up on a time point."""


class Run:
    """One ngspice deck in its own folder."""

    def __init__(self, folder, corner):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.corner = corner
        self.devices = 0
        self.cpu_seconds = 0.0

    def simulate(self, body, parents):
        signoff_header = os.environ.get("SIGNOFF_HEADER")
        signoff_netlist = os.environ.get("SIGNOFF_NETLIST")
        if signoff_header and signoff_netlist:
            header_line, netlist = f".include {signoff_header}", pathlib.Path(signoff_netlist)
        else:
            header_line, netlist = header(self.corner), own_netlist(self.folder, body)
            (self.folder / ".spiceinit").write_text(spiceinit())
        parent_text = "\n".join((ROOT / "analog" / f"{name}.sp").read_text() for name in parents)
        deck = "\n".join([f"* {self.folder.name} at {self.corner.name}", header_line, f".include {netlist}", parent_text,
                          solver_options(body), body, ".end", ""])
        (self.folder / "run.sp").write_text(deck)
        self.devices = count_devices(netlist.read_text() + "\n" + parent_text, body.split(".control")[0].split("\n"))
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=self.folder, capture_output=True, text=True)
        self.cpu_seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        log = done.stdout + done.stderr
        (self.folder / "run.log").write_text(log)
        runs = analyses(body)
        finished = len(re.findall(r"No\. of Data Rows", log))
        if "Timestep too small" in log:
            raise StepTooSmall(f"ngspice found the time step too small in {self.folder}; see run.log")
        if done.returncode != 0 or FAILED.search(log) or finished < runs:
            raise RuntimeError(f"ngspice failed in {self.folder}: exit {done.returncode}, {finished} of {runs} analyses finished; see run.log")
        return log


def simulate_at_steps(folder_at, corner, deck_at, steps, parents, what):
    """The deck at each largest step in turn until one gets through: (run, step). folder_at(attempt) names each
    attempt's run folder; a stop at the last step raises."""
    for attempt, step in enumerate(steps):
        run = Run(folder_at(attempt), corner)
        try:
            run.simulate(deck_at(step), parents)
            return run, step
        except StepTooSmall:
            if step == steps[-1]:
                raise
            print(f"{what} stopped on one time point at a {step * 1e12:g} ps step")

