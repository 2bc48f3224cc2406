import numpy as np
import pytest

import charge
import spice

VDD = 0.7
PERIOD = 400e-12
CURRENT = 50e-6
LATENCY = 40e-12


def write_record(folder, errors, drop_cycle=None, stop_early=False):
    """Reference and fb edges at the pins, and a pump current of CURRENT for the error's width, signed by it."""
    step = 0.5e-12
    stop = charge.stop_time(PERIOD, errors)
    if stop_early:
        stop -= PERIOD
    time = np.arange(0, stop, step)
    reference = np.zeros_like(time)
    feedback = np.zeros_like(time)
    current = np.zeros_like(time)
    shifts = [0.0] * charge.WARMUP_CYCLES + list(errors) + [0.0, 0.0]
    for cycle, shift in enumerate(shifts):
        edge = charge.edge_time(PERIOD, cycle) + LATENCY
        high = (time >= edge) & (time < edge + PERIOD / 2)
        reference[high] = VDD
        if cycle - charge.WARMUP_CYCLES != drop_cycle:
            feedback[(time >= edge + shift) & (time < edge + shift + PERIOD / 2)] = VDD
        window = (time >= min(edge, edge + shift)) & (time < max(edge, edge + shift))
        current[window] = CURRENT * np.sign(shift)
    lines = ["time v(ref_pd) v(fb) i(vhold)"]
    lines += [f"{t:.6e} {a:.6e} {b:.6e} {c:.6e}" for t, a, b, c in zip(time, reference, feedback, current)]
    (folder / charge.RECORD).write_text("\n".join(lines) + "\n")


def test_known_charges(tmp_path):
    errors = charge.default_errors(PERIOD)
    write_record(tmp_path, errors)
    charges = charge.parse(tmp_path, PERIOD, errors, VDD)
    assert charges == pytest.approx([CURRENT * error for error in errors], abs=CURRENT * 1e-12)
    seen = charge.errors_seen(tmp_path, PERIOD, errors, VDD)
    assert seen == pytest.approx(errors, abs=0.6e-12)


def test_missing_fb_edge_raises(tmp_path):
    errors = charge.default_errors(PERIOD)
    write_record(tmp_path, errors, drop_cycle=4)
    with pytest.raises(ValueError):
        charge.parse(tmp_path, PERIOD, errors, VDD)


def test_short_record_raises(tmp_path):
    errors = charge.default_errors(PERIOD)
    write_record(tmp_path, errors, stop_early=True)
    with pytest.raises(ValueError):
        charge.parse(tmp_path, PERIOD, errors, VDD)


def test_missing_record_raises(tmp_path):
    with pytest.raises(ValueError):
        charge.parse(tmp_path, PERIOD, charge.default_errors(PERIOD), VDD)


def test_characteristic_of_a_pump_with_dead_zone_and_saturation():
    errors = charge.default_errors(PERIOD)
    gain, dead, limit = 4e-6, 3e-12, 70e-12

    def net(error):
        width = np.sign(error) * min(max(abs(error) - dead, 0), limit)
        return 5 * gain * width + 0.1e-15

    figures = charge.characteristic(errors, [net(error) for error in errors], 5)
    assert figures["offset"] == pytest.approx(0.1e-15)
    assert figures["dead_zone"] == pytest.approx(5e-12)
    assert figures["linear_to"] == pytest.approx(60e-12)
    assert 0.9 * gain < figures["gain_per_code"] < 1.1 * gain


def test_deck_steps_the_error_once_a_cycle():
    corner = spice.corner("tt")
    errors = [0.0, 10e-12, -10e-12]
    body = charge.deck(corner, PERIOD, 11, 0.33, errors)
    assert "vhold vctrl 0 0.33" in body
    assert body.count("bias_gen") == 1
    # code 11 sets bits 0, 1 and 3
    assert "vcode2 code2 0 0" in body and "vcode3 code3 0 0.7" in body
    first = charge.edge_time(PERIOD, charge.WARMUP_CYCLES + 1) + 10e-12
    assert f"{{{first:.5e}+skew}}" in body
    assert ".end\n" not in body and not body.rstrip().endswith(".end")


def test_deck_feeds_fb_through_line_cells():
    corner = spice.corner("tt")
    body = charge.deck(corner, PERIOD, 10, 0.26, [0.0, 5e-12], band=5)
    assert body.count("delay_cell") == 4
    assert "xfb_cell15 fb_n15 fb fb_tap15" in body and "xref_cell0 ref_pd ref_n1" in body
    # band 5 sets bits 0 and 2
    assert "vband0 band0 0 0.7" in body and "vband1 band1 0 0" in body and "vband2 band2 0 0.7" in body


def test_memory_reads_a_pump_that_delivers_half_along_a_decay(tmp_path):
    errors = charge.decay_errors(PERIOD)
    write_record(tmp_path, errors)
    # the record's pump gives CURRENT a second of error; a staircase that read twice that sets the ratio to one half
    path = tmp_path / charge.RECORD
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0] + " " + charge.DUMMY] + [line + " 0.25" for line in lines[1:]]) + "\n")
    staircase = charge.default_errors(PERIOD)
    rows, ratio = charge.memory(tmp_path, PERIOD, errors, VDD, staircase, [2 * CURRENT * error for error in staircase])
    assert len(rows) == len(errors) - 5
    assert ratio == pytest.approx(0.5, rel=0.02)
    assert rows[0][3] == pytest.approx(0.25)
