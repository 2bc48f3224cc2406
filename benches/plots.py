"""Small PNG plots for the datasheet.

    python3 benches/plots.py tuning doc/tuning_curves.png tests/cases/model_tt.json [more corners]
    python3 benches/plots.py lock doc/lock_transient.png RUN_FOLDER CORNER FREF [NOTE]
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def lock_transient(path, errors, period, corner, fref, data, note=""):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=False)
    cycles = np.arange(len(errors))
    upper.plot(cycles, np.asarray(errors) * 1e12, ".-", markersize=3)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.axhspan(-0.05 * period * 1e12, 0.05 * period * 1e12, color="green", alpha=0.1)
    upper.set_xlabel("reference cycle")
    upper.set_ylabel("phase error (ps)")
    upper.set_title(f"transistor loop, {corner}, {fref / 1e9:g} GHz {note}".strip())
    lower.plot(data["time"] * 1e9, data["v(vctrl)"])
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("vctrl (V)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def tuning_curves(path, corners):
    """Line delay against vctrl for every band, one panel a corner, from model parameters."""
    figure, axes = plt.subplots(1, len(corners), figsize=(4 * len(corners), 4), sharey=True, squeeze=False)
    for axis, params in zip(axes[0], corners):
        for band, delays in enumerate(params.delay):
            axis.plot(params.vctrl, np.asarray(delays) * 1e12, ".-", markersize=3, label=f"band {band}")
        axis.axvline(params.vpreset, color="grey", linewidth=0.5)
        axis.set_xlabel("vctrl (V)")
        axis.set_title(f"{params.corner}: {len(params.vctrl)} points a band")
    axes[0][0].set_ylabel("master line delay (ps)")
    axes[0][0].legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv):
    import pathlib

    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
    from model import plant

    if argv[:1] == ["tuning"] and len(argv) >= 3:
        tuning_curves(argv[1], [plant.Parameters.load(path) for path in argv[2:]])
    elif argv[:1] == ["lock"] and len(argv) in (5, 6):
        import loop
        import measure
        import spice

        folder, corner, fref = pathlib.Path(argv[2]), argv[3], float(argv[4])
        data = measure.read_wrdata(folder / "loop.txt", loop.LOOP_SAVED)
        vdd = spice.corner(corner).vdd
        line_in = measure.crossings(data["time"], data["v(xtop.xmaster.line_in)"], vdd / 2, "rise")
        line_out = measure.crossings(data["time"], data["v(xtop.xmaster.line_out)"], vdd / 2, "rise")
        errors = measure.phase_errors(line_in, line_out, 1 / fref)
        lock_transient(argv[1], errors, 1 / fref, corner, fref, data, argv[5] if len(argv) == 6 else "")
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
