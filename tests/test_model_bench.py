import concurrent.futures
import re

import numpy as np
import pytest

import blocks
import charge
import model_bench
import spice

VDD = 0.7
PERIOD = 400e-12


class FakeRun:
    """spice.Run that writes no deck and answers with a fixed log."""

    log = ""

    def __init__(self, folder, corner):
        self.folder = folder

    def simulate(self, body, parents):
        return self.log


LOADS = "offset = 2e-4\ncapacitance = 1.82e-13\nvbn_pole            =  1.2e+09\nvbp_pole = 2.1e+09\n"


def measured(monkeypatch, tmp_path, log):
    monkeypatch.setattr(FakeRun, "log", log)
    monkeypatch.setattr(blocks.spice, "Run", FakeRun)
    return blocks.control_loads(tmp_path, spice.corner("tt"), 0.26, 8)


def test_control_loads_read_tenfold_loop_cap(monkeypatch, tmp_path):
    loads = measured(monkeypatch, tmp_path, LOADS)
    assert loads == pytest.approx({"capacitance": 182e-15, "vbn_pole": 1.2e9, "vbp_pole": 2.1e9, "offset": 2e-4})
    assert measured(monkeypatch, tmp_path, LOADS.replace("1.82e-13", "2.05e-12"))["capacitance"] == pytest.approx(2.05e-12)


@pytest.mark.parametrize("log", ["", LOADS + "capacitance = 1.9e-13\n", LOADS.replace("1.82e-13", "-1.82e-13"),
                                 LOADS.replace("1.82e-13", "4.2e-09"), LOADS.replace("1.82e-13", "3e-18"),
                                 LOADS.replace("vbn_pole            =  1.2e+09\n", ""),
                                 LOADS.replace("2.1e+09", "-2.1e+09"), LOADS.replace("offset = 2e-4", "offset = -6e-3"),
                                 LOADS.replace("offset = 2e-4\n", "")])
def test_control_loads_reject_a_failed_measurement(monkeypatch, tmp_path, log):
    with pytest.raises(RuntimeError, match="control loads"):
        measured(monkeypatch, tmp_path, log)


def test_load_probe_reads_the_offset_only_with_a_level():
    assert "print offset" in blocks.load_probe(0.26) and "op" in blocks.load_probe(0.26)
    assert not any("offset" in line for line in blocks.load_probe())


def test_control_deck_carries_one_bias_and_every_line():
    deck = blocks.control_deck(spice.corner("tt"), 0.26, 8)
    assert deck.count("ctrl_bias") == 1 and deck.count("nfin=160") == 8 and deck.count("{100k*res_scale}") == 8
    assert deck.count("{2f*wire_scale}") == 1
    control = deck.split(".control")[1]
    assert "meas ac vbn_pole when vbn_gain=-3 fall=1" in control and "meas ac vbp_pole" in control


def window_record(folder, errors, early, late):
    """Edges at the pins at each error and in_window high for a cycle whose error lies between early and late."""
    step = 0.25e-12
    stop = charge.stop_time(PERIOD, errors)
    time = np.arange(0, stop, step)
    reference, feedback, window = (np.zeros_like(time) for _ in range(3))
    shifts = [0.0] * charge.WARMUP_CYCLES + list(errors) + [0.0, 0.0]
    for cycle, shift in enumerate(shifts):
        edge = charge.edge_time(PERIOD, cycle) + 40e-12
        reference[(time >= edge) & (time < edge + PERIOD / 2)] = VDD
        feedback[(time >= edge + shift) & (time < edge + shift + PERIOD / 2)] = VDD
        if early < shift < late:
            window[(time >= edge + 0.2 * PERIOD) & (time < edge + 0.7 * PERIOD)] = VDD
    lines = ["time v(ref_pd) v(fb) i(vhold) v(in_window)"]
    lines += [f"{t:.6e} {a:.6e} {b:.6e} 0 {c:.6e}" for t, a, b, c in zip(time, reference, feedback, window)]
    (folder / charge.RECORD).write_text("\n".join(lines) + "\n")


def test_window_edges_from_the_fine_staircase(tmp_path):
    fine = [step * 1e-12 for step in range(-22, 14, 2)]
    window_record(tmp_path, fine, -15e-12, 7e-12)
    edges = charge.window_edges([(tmp_path, fine)], PERIOD, VDD)
    assert np.array(edges) * 1e12 == pytest.approx([-15, 7], abs=0.1)


def side_records(folder, early, late):
    """A record of each window staircase's side, in folders of their own; the pairs for window_edges."""
    runs = []
    for tag, errors in model_bench.WINDOW_SIDES.items():
        (folder / tag).mkdir()
        window_record(folder / tag, errors, early, late)
        runs.append((folder / tag, errors))
    return runs


@pytest.mark.parametrize("early, late", [(-10.9e-12, 9.2e-12), (-14.9e-12, 19.0e-12), (-27.1e-12, 6.9e-12)])
def test_window_staircase_grid_resolves_the_edges(tmp_path, early, late):
    errors = [error for side in model_bench.WINDOW_SIDES.values() for error in side]
    assert errors == sorted(errors) and all(abs(error / charge.WINDOW_STEP - round(error / charge.WINDOW_STEP)) < 1e-9
                                            for error in errors)
    early_side, late_side = model_bench.WINDOW_SIDES.values()
    assert max(early_side) < 0 < min(late_side)
    edges = charge.window_edges(side_records(tmp_path, early, late), PERIOD, VDD)
    assert np.array(edges) == pytest.approx([early, late], abs=charge.WINDOW_STEP / 2)


@pytest.mark.parametrize("early, late", [(-31e-12, 12e-12), (-12e-12, 4e-12)])
def test_window_staircase_refuses_an_edge_off_its_grid(tmp_path, early, late):
    runs = side_records(tmp_path, early, late)
    with pytest.raises(RuntimeError):
        charge.window_edges(runs, PERIOD, VDD)


def test_window_edges_need_both_sides(tmp_path):
    early_run, late_run = side_records(tmp_path, -12.9e-12, 13.1e-12)
    for runs in ([early_run], [late_run]):
        with pytest.raises(RuntimeError, match="both sides"):
            charge.window_edges(runs, PERIOD, VDD)


def test_window_edges_unresolved_raise(tmp_path):
    errors = [-20e-12, -10e-12, 0.0, 10e-12]
    window_record(tmp_path, errors, -15e-12, 15e-12)
    with pytest.raises(RuntimeError, match="not resolved"):
        charge.window_edges([(tmp_path, errors)], PERIOD, VDD)


def test_slowest_bounds_between_the_end_bands(monkeypatch, tmp_path):
    measured_bands = []

    def line_delays(folder, corner, points, tag):
        band = points[0][0]
        measured_bands.append(band)
        return [400e-12 * 1.17 ** band], 0.25, None

    monkeypatch.setattr(blocks, "line_delays", line_delays)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        bounds, vpreset = blocks.slowest_bounds(tmp_path, spice.corner("tt"), pool)
    assert sorted(measured_bands) == [0, blocks.BANDS - 1] and vpreset == 0.25
    assert bounds[0] == pytest.approx(400e-12) and bounds[-1] == pytest.approx(400e-12 * 1.17 ** 7)
    for band in range(1, blocks.BANDS - 1):
        assert bounds[band] == pytest.approx(400e-12 * 1.17 ** band * (1 + blocks.BOUND_MARGIN))


def test_tuning_curve_measures_the_slowest_delay_when_the_bound_falls_short(monkeypatch, tmp_path):
    calls = []

    class Run(FakeRun):
        def simulate(self, body, parents):
            calls.append(self.folder.name)
            return ""

    def stepped_delays(path, vdd, levels, steps, reads, stop):
        if calls[-1] == "band3":
            raise blocks.LateEdge("arrived after the level ended")
        return [500e-12] * len(levels)

    monkeypatch.setattr(blocks.spice, "Run", Run)
    monkeypatch.setattr(blocks, "stepped_delays", stepped_delays)
    monkeypatch.setattr(blocks, "line_delays", lambda folder, corner, points, tag: ([520e-12], 0.25, None))
    levels, delays, vpreset = blocks.tuning_curve(tmp_path, spice.corner("tt"), 3, "band3", blocks.MODEL_POINTS,
                                                  450e-12, 0.25)
    assert calls == ["band3", "band3_rerun"]
    assert len(levels) == len(blocks.MODEL_POINTS) + 1 and vpreset == 0.25 and delays[0] == 500e-12


def test_schedule_reads_after_the_falling_edge_ahead():
    band, slowest = 2, 600e-12
    period = blocks.train_period(band)
    levels = [0.0, 0.2, 0.3]
    steps, reads, stop = blocks.schedule(band, levels, slowest, 25e-12, 1.5, 25e-12)
    for step, read in zip(steps[1:], reads[1:]):
        launch = blocks.TRAIN_START + read * period
        # the falling edge ahead launched after the settle, the one before it did not
        assert launch - period / 2 >= step + blocks.EDGE + 25e-12 > launch - 1.5 * period
    assert stop == pytest.approx(blocks.TRAIN_START + reads[-1] * period + slowest + 25e-12)


def test_stepped_deck_keeps_the_written_nodes():
    levels = [0.0, 0.3]
    steps, reads, stop = blocks.schedule(1, levels, 500e-12, 25e-12, 1.5, 25e-12)
    body = blocks.stepped_deck(spice.corner("tt"), 1, levels, steps, stop)
    control = body.split(".control")[1]
    assert control.index("save v(line_in) v(line_out) v(vctrl)") < control.index("tran ")


def test_staircase_repeats_a_stopped_run_at_the_fine_step(monkeypatch, tmp_path):
    steps = []

    class Run(FakeRun):
        def simulate(self, body, parents):
            steps.append(re.findall(r"(?m)^tran 1p \S+ 0 (\S+)$", body))
            if len(steps) == 1:
                raise spice.StepTooSmall("one time point")
            return ""

    monkeypatch.setattr(blocks.spice, "Run", Run)
    monkeypatch.setattr(charge, "parse", lambda folder, period, errors, vdd: [8e-15] * len(errors))
    values, _ = blocks.staircase(tmp_path, spice.corner("tt"), PERIOD, 8, 0.33, [0.0, 2e-12], "charge_1")
    assert steps == [[f"{charge.MAX_STEP:.1e}"] * 2, [f"{charge.FINE_STEP:.1e}"] * 2]
    assert values.tolist() == [1e-15, 1e-15]


def test_staircase_keeps_the_fine_step_when_cold(monkeypatch, tmp_path):
    steps = []

    class Run(FakeRun):
        def simulate(self, body, parents):
            steps.append(re.findall(r"(?m)^tran 1p \S+ 0 (\S+)$", body))
            raise spice.StepTooSmall("one time point")

    monkeypatch.setattr(blocks.spice, "Run", Run)
    with pytest.raises(spice.StepTooSmall):
        blocks.staircase(tmp_path, spice.corner("fast"), PERIOD, 8, 0.33, [0.0, 2e-12], "charge_1")
    assert steps == [[f"{charge.FINE_STEP:.1e}"] * 2]
