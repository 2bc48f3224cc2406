"""Pump code per band from the model parameters of every corner, written into the RTL's reset table.

Each band's code is the one that keeps the loop gain K, over the band's lock points at every corner, farthest inside
the bandwidth limits on a log scale: K = 0.061 for fref/100 and K = 0.40 for fref/12, whose geometric mean, 0.156, is
the design centre.
"""

import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import analysis, plant  # noqa: E402

LOWEST, HIGHEST = 0.061, 0.40
REGISTERS = ROOT / "rtl" / "dll_regs.sv"


def unit_gains(params, band):
    """Loop gain per unit pump code at the band's lock points."""
    low, high, _, _ = analysis.lock_interval(params, band)
    levels = [low + (high - low) * step / 24 for step in range(25)]
    return [params.loop_gain(band, level, code=1) for level in levels]


def best_code(gains):
    def margin(code):
        return min(math.log(code * min(gains) / LOWEST), math.log(HIGHEST / (code * max(gains))))
    return max(range(1, 16), key=margin), margin


def main():
    cases = sorted((ROOT / "tests" / "cases").glob("model_*.json"))
    if not cases:
        raise SystemExit("no model parameters in tests/cases")
    corners = [plant.Parameters.load(path) for path in cases]
    codes = []
    for band in range(plant.BANDS):
        gains = [gain for params in corners for gain in unit_gains(params, band)]
        code, margin = best_code(gains)
        codes.append(code)
        print(f"band {band}: code {code}, K {code * min(gains):.3f} to {code * max(gains):.3f}, "
              f"margin {100 * (math.exp(margin(code)) - 1):.0f}% ({', '.join(p.corner for p in corners)})")
    table = ", ".join(f"4'd{code}" for code in reversed(codes))
    text = REGISTERS.read_text()
    text, count = re.subn(r"localparam logic \[31:0\] PUMP_RESET = \{[^}]*\};",
                          f"localparam logic [31:0] PUMP_RESET = {{{table}}};", text)
    if count != 1:
        raise SystemExit(f"no single PUMP_RESET table in {REGISTERS}")
    runs = sorted({params.run for params in corners})
    # a run's name holds parentheses of its own, so the note runs to the colon that ends its line
    text, count = re.subn(r"from tests/cases \(.*\):$", f"from tests/cases ({'; '.join(runs)}):", text, flags=re.M)
    if count != 1:
        raise SystemExit(f"no single note of the cases' run in {REGISTERS}")
    REGISTERS.write_text(text)


if __name__ == "__main__":
    main()
