import dataclasses
import math

import numpy as np
import pytest

import match
import mismatch
import slave
import spice

POINT = match.Point("lock", 2.5e9, 1, 9, 0.33)


def test_probes_split_each_drain_with_a_zero_volt_source():
    lines = ["Nxbias.nout nbias nbias 0 0 nmos_lvt l=42n nfin=4", "Nxctrl.npd vbp vbp vdd vdd pmos_lvt l=42n nfin=20",
             "Nxctrl.nnd vbn vbn 0 0 nmos_lvt l=42n nfin=20", "Nxpump.nref_n xpump.pmirror nbias 0 0 nmos_lvt l=42n nfin=2",
             "Nxpreset.nrs xpreset.feed nbias 0 0 nmos_lvt l=42n nfin=6", "Rother a b 1k"]
    out = match.probed(lines)
    assert "Nxctrl.npd probe_fixed_p_drain vbp vdd vdd pmos_lvt l=42n nfin=20" in out
    assert "vprobe_fixed_p vbp probe_fixed_p_drain 0" in out
    assert "vprobe_fixed_n vbn probe_fixed_n_drain 0" in out
    assert "Rother a b 1k" in out and len(out) == len(lines) + len(match.PROBES)
    with pytest.raises(RuntimeError, match="fixed_n"):
        match.probed([line for line in lines if "nnd" not in line])


def test_a_seed_takes_both_sides_at_its_lock_point_and_the_probes_with_the_control_off():
    conditions = match.conditions([POINT])
    assert [(tag, side, point.vctrl) for tag, point, side in conditions] == [("lock_up", "up", 0.33),
                                                                             ("lock_dn", "dn", 0.33),
                                                                             ("fixed", "off", 0.0)]
    cells = match.cell_table(mismatch.cell_text())
    deck = match.op_deck(spice.corner("tt"), cells, 1, [POINT], {"nbias": 0.3})
    control = deck.split(".control")[1]
    assert control.count("\nop") == 3 and control.count("echo probe_") == len(match.PROBES)
    assert control.count("echo level_") == len(match.HELD)
    # code 9: bits 0 and 3 on
    block = control.split("alter vhold dc = 0.3300000")[1].split("\nop")[0]
    assert "alter vcode0 dc = 0.7" in block and "alter vcode3 dc = 0.7" in block and "alter vcode1 dc = 0" in block
    assert "delvtrand=" in deck.split(".control")[0] and ".nodeset v(nbias)=0.3" in deck


def test_next_center_of_a_staircase_that_missed_zero():
    errors = np.array([2, 4, 6, 8, 10, 12, 14]) * 1e-12
    # seed 35 of the sign-off run of commit 8711f24 at tt: still negative at 14 ps, its line's zero at 15.97 ps
    charges = np.array([-0.3523, -0.2925, -0.2394, -0.1901, -0.1434, -0.0993, -0.0543]) * 1e-15
    assert match.next_center(errors, charges) == pytest.approx(16e-12)
    # straight charges with their zero beyond either end of the staircase
    slope = 0.025e-15 / 1e-12
    assert match.next_center(errors, slope * (errors - 21.4e-12)) == pytest.approx(22e-12)
    assert match.next_center(errors, slope * (errors + 5.4e-12)) == pytest.approx(-6e-12)
    # a staircase that crosses zero, or ends on it, stays
    assert match.next_center(errors, charges + 0.2e-15) is None
    assert match.next_center(errors, charges - charges[-1]) is None
    # charge that falls with the error has no zero to go to
    with pytest.raises(RuntimeError):
        match.next_center(errors, -slope * (errors - 30e-12))


def test_zero_charge_between_the_cycles_around_it():
    errors = np.array([-6, -4, -2, 0, 2, 4]) * 1e-12
    charges = (errors + 1.5e-12) * 40e-6
    assert match.zero_charge(errors[::-1], charges[::-1]) == pytest.approx(-1.5e-12)
    with pytest.raises(RuntimeError, match="0 times"):
        match.zero_charge(errors, np.abs(charges) + 1e-18)


def edge(time, at, vdd=0.7, width=10e-12):
    return np.clip((time - at) / width + 0.5, 0, 1) * vdd


def detector_waves(fb_late=3e-12, line_late=1e-12, charge=0.4e-15):
    """Reference edges 40 ps after each source edge, fb and line_in late of them, and one current pulse of the given
    charge in the compared cycle."""
    time = np.arange(0, match.DETECTOR_STOP, 0.5e-12)
    references = [match.DETECTOR_REF_DELAY + index * match.PERIOD + 40e-12 for index in range(2)]
    values = {"v(ref_pd)": sum(edge(time, at) - edge(time, at + match.PERIOD / 2) for at in references),
              "v(fb)": sum(edge(time, at + fb_late) - edge(time, at + fb_late + match.PERIOD / 2) for at in references),
              "v(line_in)": sum(edge(time, at + line_late) - edge(time, at + line_late + match.PERIOD / 2)
                                for at in references)}
    pulse = (time > references[1] + 60e-12) & (time <= references[1] + 70e-12)
    values["i(vhold)"] = np.where(pulse, charge / 10e-12, 0.0)
    return time, values


def test_detector_read_of_a_known_cycle():
    time, values = detector_waves()
    read = match.detector_figures(time, values, 0.7)
    assert read.error == pytest.approx(3e-12, abs=0.01e-12)
    assert read.skew == pytest.approx(1e-12, abs=0.01e-12)
    assert read.charge == pytest.approx(0.4e-15, rel=0.02)
    # 0.4 fC at 0.08 fC/ps is 5 ps of up too much: the line settles 5 ps earlier than the pins' 3 ps, less the skew
    assert match.line_error(read, 0.08e-3) == pytest.approx(3e-12 - 5e-12 - 1e-12, abs=0.1e-12)


def test_detector_read_fails_without_its_compared_edge():
    time, values = detector_waves()
    late = time > match.DETECTOR_REF_DELAY + 0.9 * match.PERIOD
    values["v(ref_pd)"] = np.where(late, 0.0, values["v(ref_pd)"])
    with pytest.raises(RuntimeError, match="compared reference edges"):
        match.detector_figures(time, values, 0.7)


def reference(line_error, slope=0.08e-3, point=POINT):
    return match.DetectorReference(point, {}, {}, 0.0, slope, line_error, None, (0.0, 1.0))


def nominal_die(reset=35e-12):
    band = match.BandReference((45e-6, 45e-6), reference(0.0), {}, 1.0e-15)
    params = type("Params", (), {"charge_gain": lambda self, vctrl, code: 60e-6, "cap": 200e-15,
                                 "line_slope": lambda self, band, vctrl: -0.65e-9})()
    nominal = match.Nominal(params, POINT, [match.Point("gain_low", 1.9e9, 3, 6, 0.34, 0.16)], {},
                            {name: 10e-6 for name in match.PROBES}, {1: band}, 449e-12,
                            {node: np.array([0.3] * len(match.BIAS_CURVE)) for node in match.BIAS_NETS})
    nominal.staircase = match.Staircase(-2.35e-12, -2.35e-12, 0.0, reset, 1.0)
    return nominal


def seed_read(detector_charge=0.0, pump=1.0e-15, currents=(45e-6, 45e-6), levels=None, probes=None):
    return match.SeedRead(7, POINT, -0.65e-9, currents, probes or {name: 10e-6 for name in match.PROBES},
                          levels or {"nbias": 0.33, "vbn": 0.3, "vbp": 0.3, "vpreset": 0.25}, match.DetectorRead(0.0, detector_charge, 0.0, (0, 1)),
                          pump, 440e-12)


def test_a_nominal_seed_reads_the_nominal_die():
    seed = match.figures(seed_read(), nominal_die())
    assert seed.static == pytest.approx(-2.35e-12)
    assert seed.pump_shift == seed.detector_shift == 0
    assert seed.gains["lock"] == pytest.approx(60e-6 * 0.65e-9 / 200e-15)
    assert seed.gains["gain_low"] == pytest.approx(0.16)


def test_the_shares_of_static_error_take_their_signs_from_the_charge():
    nominal = nominal_die()
    # more up charge from the detector: the loop settles where the line is that much earlier
    detector = match.figures(seed_read(detector_charge=0.16e-15), nominal)
    assert detector.detector_shift == pytest.approx(-2e-12)
    # less charge from the pump on the same detector outputs: the line settles later
    pump = match.figures(seed_read(pump=1.0e-15 - 0.24e-15), nominal)
    assert pump.pump_shift == pytest.approx(3e-12)
    assert pump.static == pytest.approx(-2.35e-12 + 3e-12)
    # a pump 20% strong moves its charge with the error 20% faster
    strong = match.figures(seed_read(pump=1.0e-15 - 0.24e-15, currents=(54e-6, 54e-6)), nominal)
    assert strong.pump_shift == pytest.approx(2.5e-12)


def test_the_seed_s_detector_transient_takes_its_cells_bias_offset():
    nominal = nominal_die()
    nominal.bands[1] = dataclasses.replace(nominal.bands[1], detector=dataclasses.replace(
        nominal.bands[1].detector, held={"nbias": 0.33, "vbn": 0.36, "vbp": 0.30, "vpreset": 0.25}))
    moved = match.bias_moved(nominal, 0.31, {"nbias": 0.34, "vbn": 0.31, "vbp": 0.29, "vpreset": 0.25})
    assert moved == {"vbn": pytest.approx(0.37), "vbp": pytest.approx(0.29)}


def test_the_plan_s_pump_share_from_dc_currents():
    # dn 10% over up: the up pulse runs 10% of the reset pulse longer
    seed = match.figures(seed_read(currents=(45e-6, 49.5e-6)), nominal_die(reset=35e-12))
    assert seed.pump_reset_shift == pytest.approx(3.5e-12)
    assert seed.updn_pct == pytest.approx(200 * -4.5 / 94.5)
    assert seed.gains["lock"] == pytest.approx(60e-6 * 94.5 / 90 * 0.65e-9 / 200e-15)


def test_the_probes_against_the_nominal_die_and_the_nbias_diode():
    probes = {name: 10e-6 for name in match.PROBES}
    seed = match.figures(seed_read(probes={**probes, "nbias": 11e-6, "fixed_n": 11e-6}), nominal_die())
    assert seed.probes_pct["nbias"] == pytest.approx(10) and seed.probes_pct["fixed_n"] == pytest.approx(10)
    assert seed.copies_pct["fixed_n"] == pytest.approx(0, abs=1e-9)
    assert seed.copies_pct["fixed_p"] == pytest.approx(100 * (1 / 1.1 - 1))


def test_the_worst_seeds_by_magnitude_in_either_order():
    nominal = nominal_die()
    seeds = [match.figures(seed_read(detector_charge=charge), nominal) for charge in (-0.8e-15, 0.1e-15, 0.5e-15)]
    for order in (seeds, seeds[::-1]):
        worst = match.worst_seeds(order, 2)
        assert [round(item.static * 1e12, 2) for item in worst] == [-8.6, 7.65]


def test_spread_is_the_sample_sigma():
    worst, mean, sigma = match.spread([1.0, -3.0, 2.0])
    assert worst == -3.0 and mean == pytest.approx(0.0) and sigma == pytest.approx(math.sqrt(7.0))


def test_a_kit_cell_s_transistors_carry_offsets_scaled_by_their_fins():
    cells = match.cell_table(mismatch.cell_text())
    offsets = {}
    mismatch.flatten(mismatch.instances("xpd ref fb rst up upb dn dnb early in_window late vdd 0 phase_detector"), cells,
                     3, offsets=offsets)
    kit = {path: value for path, value in offsets.items() if path.split(".")[1] in ("xarm", "xup", "xdn")}
    own = [path for path in offsets if path not in kit]
    # three flops of 33 transistors each, beside the detector's own 130
    assert len(kit) == 99 and len(own) == 130
    assert kit["xpd.xup.nm0"] == pytest.approx(mismatch.offset(3, "xpd.xup.nm0", 2))
    assert mismatch.offset(3, "xpd.xup.nm0", 4) == pytest.approx(mismatch.offset(3, "xpd.xup.nm0", 1) / 2)
    values = np.array(list(offsets.values()))
    assert 0.3 * mismatch.SIGMA_ONE_FIN < np.std(values) < mismatch.SIGMA_ONE_FIN


def test_the_slave_and_match_decks_draw_the_same_offset_for_a_device_path_and_seed():
    cells = match.cell_table(mismatch.cell_text() + mismatch.parents(["delay_line"]))
    drawn = {}
    for text in (slave.MASTER_LINES, match.OP_LINES, match.LAUNCH_LINES):
        offsets = {}
        mismatch.flatten(mismatch.instances(text), cells, 11, offsets=offsets)
        drawn[text] = offsets
    shared = set(drawn[slave.MASTER_LINES]) & set(drawn[match.OP_LINES])
    assert any(path.startswith("xbias.") for path in shared) and any(path.startswith("xctrl.") for path in shared)
    shared_launch = set(drawn[slave.MASTER_LINES]) & set(drawn[match.LAUNCH_LINES])
    assert {path.split(".")[0] for path in shared_launch} == {"xclock", "xgate", "xline_in_load"}
    for path in shared | shared_launch:
        source = match.OP_LINES if path in shared else match.LAUNCH_LINES
        assert drawn[slave.MASTER_LINES][path] == drawn[source][path]


def test_missing_or_garbled_values_fail():
    with pytest.raises(RuntimeError, match="current_lock_dn"):
        match.read_echoes("current_lock_up = 4.5e-05\n", ["current_lock_up", "current_lock_dn"])
    with pytest.raises(ValueError):
        match.read_echoes("current_lock_up = 4.5e-0x\n", ["current_lock_up"])
    with pytest.raises(KeyError):
        match.figures(dataclasses.replace(seed_read(), point=dataclasses.replace(POINT, band=5)), nominal_die())


def test_a_drive_keeps_its_ends_and_every_point_next_to_a_change():
    values = [0.0, 0.0, 0.0, 0.35, 0.7, 0.7, 0.7, 0.7, 0.0, 0.0]
    assert list(match.changing(values)) == [0, 2, 3, 4, 7, 8, 9]
    assert list(match.changing([0.2, 0.2, 0.2])) == [0, 2]


def test_the_early_sampler_reads_a_line_under_half_a_period_late():
    period = 800e-12
    assert match.reads_early(600e-12, period) and match.reads_early(401e-12, period)
    assert not match.reads_early(399e-12, period) and not match.reads_early(820e-12, period)
    assert match.reads_early(1300e-12, period)


def test_the_search_keeps_band_0_only_where_band_1_also_reads_late():
    period = 800e-12
    # band 0 under half a period reads late, band 1 early: the search goes on and keeps band 5
    assert match.kept_band([380e-12, 450e-12, 520e-12, 610e-12, 710e-12, 830e-12], period) == 5
    # band 1 under half a period as well: band 0 is kept, wrongly
    assert match.kept_band([340e-12, 395e-12, 460e-12], period) == 0
    # band 0 truly late
    assert match.kept_band([820e-12, 950e-12], period) == 0
    assert match.kept_band([380e-12], period) is None
