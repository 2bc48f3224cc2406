"""Small PNG plots for the datasheet."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def lock_transient(path, errors, period, corner, fref, data):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=False)
    cycles = np.arange(len(errors))
    upper.plot(cycles, np.asarray(errors) * 1e12, ".-", markersize=3)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.axhspan(-0.05 * period * 1e12, 0.05 * period * 1e12, color="green", alpha=0.1)
    upper.set_xlabel("reference cycle")
    upper.set_ylabel("phase error (ps)")
    upper.set_title(f"transistor loop, {corner}, {fref / 1e9:g} GHz")
    lower.plot(data["time"] * 1e9, data["v(vctrl)"])
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("vctrl (V)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def tuning_curves(path, table, corner):
    figure, axes = plt.subplots(figsize=(6, 4))
    for band in sorted(table):
        points = sorted(table[band].items())
        axes.plot([v for v, _ in points], [d * 1e12 for _, d in points], ".-", label=f"band {band}")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("line delay (ps)")
    axes.set_title(f"master line tuning, {corner}")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
