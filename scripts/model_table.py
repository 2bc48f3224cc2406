"""Loop gain per band and corner, bandwidth and lock from reset, from the model parameters in tests/cases, as tables."""

import dataclasses
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import analysis, control, plant  # noqa: E402


def main():
    # the pump table is the RTL's, whatever table the parameters were recorded with
    table = control.pump_reset_table()
    corners = [dataclasses.replace(plant.Parameters.load(ROOT / "tests" / "cases" / f"model_{name}.json"), pump_table=table)
               for name in ("tt", "slow", "fast")]
    print("| band | code | " + " | ".join(f"K {params.corner}" for params in corners) + " |")
    print("|---" * (2 + len(corners)) + "|")
    rows = [analysis.band_gains(params) for params in corners]
    for band in range(plant.BANDS):
        cells = [f"{row[band]['gain_min']:.3f} to {row[band]['gain_max']:.3f}" for row in rows]
        print(f"| {band} | {corners[0].pump_table[band]} | " + " | ".join(cells) + " |")
    print()
    print("| corner | vpreset | vctrl capacitance | window | bandwidth / fref | lock from reset | unlocked |")
    print("|---|---|---|---|---|---|---|")
    for params in corners:
        sweep = analysis.sweep(params, control.DllControl)
        ratios = analysis.lock_point_bandwidths(params, sweep)
        locked = [row["cycles"] for row in sweep if row["cycles"] is not None]
        print(f"| {params.corner} | {params.vpreset:.3f} V | {params.cap * 1e15:.1f} fF | "
              f"{params.window[0] * 1e12:.1f} to {params.window[1] * 1e12:.1f} ps | {min(ratios):.4f} to {max(ratios):.4f} | "
              f"{min(locked)} to {max(locked)} cycles | {len(sweep) - len(locked)} |")


if __name__ == "__main__":
    main()
