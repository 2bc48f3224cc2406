"""Digest of the design that a set of model parameters is measured on."""

import hashlib
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent


def design_digest(root=ROOT):
    """SHA-256 of every analog/*.sp by name and contents, in name order, and of the PUMP_RESET line of the RTL."""
    root = pathlib.Path(root)
    analog = root / "analog"
    if not analog.is_dir():
        raise FileNotFoundError(f"no netlist folder {analog}")
    netlists = sorted(analog.glob("*.sp"), key=lambda path: path.name)
    if not netlists:
        raise FileNotFoundError(f"no netlist in {analog}")
    registers = root / "rtl" / "dll_regs.sv"
    tables = [line.strip() for line in registers.read_text().splitlines() if re.search(r"\bPUMP_RESET\s*=", line)]
    if len(tables) != 1:
        raise ValueError(f"{len(tables)} PUMP_RESET lines in {registers}, expected one")

    # each part is framed by its name and length, so that no two designs give the same stream
    digest = hashlib.sha256()
    parts = [(f"analog/{path.name}", path.read_bytes()) for path in netlists] + [("PUMP_RESET", tables[0].encode())]
    for name, contents in parts:
        digest.update(f"{name}\0{len(contents)}\0".encode())
        digest.update(contents)
    return digest.hexdigest()
