"""Small PNG plots for the datasheet.

    python3 benches/plots.py tuning doc/tuning_curves.png tests/cases/model_tt.json [more corners]
    python3 benches/plots.py lock build/loop/lock_transient.png build/loop/tt_2.5ghz/lock_record.json [NOTE]
    python3 benches/plots.py noise doc/phase_noise.png build/model/tt/phase_noise.json
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def lock_transient(path, record, note=""):
    """Phase error of the transistors and the model, and vctrl, against the same reference cycles of a loop run, from
    the record that the loop bench writes."""
    period = 1 / record["fref"]
    errors = np.asarray(record["errors"]) * 1e12
    predicted = np.asarray(record["model_errors"]) * 1e12
    vctrl = np.asarray(record["vctrl"])
    if not (len(errors) == len(predicted) == len(vctrl)) or len(errors) < 2:
        raise ValueError("the lock record's errors, model errors and vctrl differ in length")
    cycles = np.arange(len(errors))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    upper.plot(cycles, errors, ".-", markersize=3, label="transistors")
    upper.plot(cycles, predicted, "-", linewidth=1, label="model")
    upper.axhspan(-0.05 * period * 1e12, 0.05 * period * 1e12, color="green", alpha=0.1)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("phase error (ps)")
    upper.set_title(f"loop run, {record['corner']}, {record['fref'] / 1e9:g} GHz {note}".strip())
    lower.plot(cycles, vctrl, ".-", markersize=3)
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("reference cycle after the release")
    for axis in (upper, lower):
        axis.axvline(record["step_cycle"], color="tab:red", linewidth=0.8, linestyle="--")
        if record["locked_cycle"] is not None:
            axis.axvline(record["locked_cycle"], color="tab:green", linewidth=0.8, linestyle=":")
    upper.legend(fontsize=7, title=f"step at {record['step_cycle']}, locked at {record['locked_cycle']}",
                 title_fontsize=7)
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


def phase_noise(path, record):
    """Phase noise at tap 4 by source and in total against offset, from the record that the model bench's jitter
    estimate writes."""
    frequency = np.asarray(record["frequency"])
    curves = {name: np.asarray(values) for name, values in record["phase_noise_dbc"].items()}
    if not curves or any(values.shape != frequency.shape for values in curves.values()):
        raise ValueError("the phase-noise record's sources and frequencies differ in length")
    total = 10 * np.log10(sum(10 ** (values / 10) for values in curves.values()))
    figure, axis = plt.subplots(figsize=(6, 4))
    for name, values in curves.items():
        axis.semilogx(frequency, values, linewidth=1, label=f"{name}, {record['rms_ps'][name]:.3f} ps")
    axis.semilogx(frequency, total, "k", linewidth=1.5, label=f"total, {record['total_ps']:.3f} ps rms")
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel(f"phase noise at {record['fref'] / 1e9:g} GHz (dBc/Hz)")
    axis.set_title(f"tap 4, {record['corner']}, {record['edge']} edge: estimate from sensitivities and device noise",
                   fontsize=8)
    axis.grid(True, which="major", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv):
    import json
    import pathlib

    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
    from model import plant

    if argv[:1] == ["tuning"] and len(argv) >= 3:
        tuning_curves(argv[1], [plant.Parameters.load(path) for path in argv[2:]])
    elif argv[:1] == ["lock"] and len(argv) in (3, 4):
        record = json.loads(pathlib.Path(argv[2]).read_text())
        lock_transient(argv[1], record, argv[3] if len(argv) == 4 else "")
    elif argv[:1] == ["noise"] and len(argv) == 3:
        phase_noise(argv[1], json.loads(pathlib.Path(argv[2]).read_text()))
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
