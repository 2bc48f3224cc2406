
import numpy as np
import pytest

import mismatch
import slave

CELLS = """
.subckt pair in out vdd vss
Nn out in vss vss nmos_lvt l=21n nfin=4 $ comment
Np out in vdd vdd pmos_lvt l=21n nfin=1
Cw out vss {0.15f*wire_scale}
.ends
.subckt chain in out vdd vss
x1 in middle vdd vss pair
x2 middle out vdd vss pair
xkit out spare vdd vss INVx1_ASAP7_75t_L
.ends
"""


def flat(seed=1, offsets=None):
    table = mismatch.subcircuits(CELLS)
    return mismatch.flatten(mismatch.instances("xtop a b vdd 0 chain"), table, seed, offsets=offsets)


def test_flatten_names_nets_by_path_and_keeps_ports():
    lines = flat(None)
    assert "Nxtop.x1.nn xtop.middle a 0 0 nmos_lvt l=21n nfin=4" in lines
    assert "Nxtop.x2.np b xtop.middle vdd vdd pmos_lvt l=21n nfin=1" in lines
    assert "Cxtop.x1.cw xtop.middle 0 {0.15f*wire_scale}" in lines
    # a cell outside the table stays an instance
    assert "Xxtop.xkit b xtop.spare vdd 0 INVx1_ASAP7_75t_L" in lines
    assert not any("delvtrand" in line for line in lines)


def test_two_instances_of_one_cell_draw_different_offsets():
    offsets = {}
    flat(7, offsets)
    assert set(offsets) == {"xtop.x1.nn", "xtop.x1.np", "xtop.x2.nn", "xtop.x2.np"}
    assert offsets["xtop.x1.nn"] != offsets["xtop.x2.nn"]
    assert offsets["xtop.x1.np"] != offsets["xtop.x2.np"]


def test_offsets_follow_the_path_and_seed_alone():
    first, again, other = {}, {}, {}
    flat(7, first)
    # another deck holding the same instance draws the same offsets for it
    table = mismatch.subcircuits(CELLS)
    mismatch.flatten(mismatch.instances("xother c d vdd 0 pair\nxtop a b vdd 0 chain"), table, 7, offsets=again)
    flat(8, other)
    assert all(again[path] == value for path, value in first.items())
    assert all(other[path] != value for path, value in first.items())


def test_offset_sigma_scales_with_fins():
    one = [mismatch.offset(seed, "x.n", 1) for seed in range(2000)]
    four = [mismatch.offset(seed, "x.n", 4) for seed in range(2000)]
    assert np.std(one) == pytest.approx(mismatch.SIGMA_ONE_FIN, rel=0.06)
    assert np.std(four) == pytest.approx(mismatch.SIGMA_ONE_FIN / 2, rel=0.06)


def test_a_port_count_mismatch_is_refused():
    table = mismatch.subcircuits(CELLS)
    with pytest.raises(ValueError):
        mismatch.flatten(mismatch.instances("xtop a b vdd chain"), table, None)


def test_cut_line_drops_later_cells_and_ties_their_taps():
    cells = slave.Cells.load()
    ports, body = cells.table["delay_line_cut"]
    names = [words[0].lower() for words in body]
    assert "xcell5" in names and "xcell6" not in names
    assert sum(name.startswith("rtie_tap") for name in names) == 10
    assert ports == cells.table["delay_line"][0]


def test_band_levels_follow_the_thermometer_code():
    cells = slave.Cells.load().with_band(3)
    _, levels = cells.table["band_levels"]
    value = {words[1]: words[3] for words in levels}
    assert [value[f"en{load}"] for load in range(1, 8)] == ["{vdd}"] * 3 + ["0"] * 4
    assert [value[f"enb{load}"] for load in range(1, 8)] == ["0"] * 3 + ["{vdd}"] * 4


def test_secant_reaches_a_line():
    level = slave.secant([(0.30, 420e-12), (0.32, 400e-12 + 6e-12)], 400e-12)
    assert level == pytest.approx(0.32 + 6 / 14 * 0.02)
    with pytest.raises(RuntimeError):
        slave.secant([(0.30, 410e-12), (0.32, 410e-12)], 400e-12)


def strobe_record(tap0_shift, tap4_shift, vdd=0.7, step=1e-12, runt=0.0):
    """dqs_in and dqs_out of one lane with the given shifts for tap 0 and tap 4, with cell 4's nodes."""
    time = np.arange(0, slave.LANE_STOP, step)

    def wave(edges):
        values = np.zeros_like(time)
        for rise, fall in edges:
            values += vdd * (np.clip((time - rise) / 15e-12, 0, 1) - np.clip((time - fall) / 15e-12, 0, 1))
        return values

    pulses = [(slave.STROBE_START, slave.STROBE_START + slave.PERIOD / 2),
              (slave.TAP4_START, slave.TAP4_START + slave.PERIOD / 2)]
    out = wave([(pulses[0][0] + tap0_shift, pulses[0][1] + tap0_shift), (pulses[1][0] + tap4_shift, pulses[1][1] + tap4_shift)])
    out += runt * np.exp(-((time - slave.SELECT_CHANGE - 30e-12) / 10e-12) ** 2)
    cell_in = wave([(rise + 60e-12, fall + 60e-12) for rise, fall in pulses])
    cell_out = vdd - wave([(rise + 85e-12, fall + 85e-12) for rise, fall in pulses])
    data = {"time": time}
    for lane in range(slave.LANES):
        names = slave.lane_nodes(lane)
        data.update(zip(names, (wave(pulses), out, cell_in, cell_out)))
    return data


def test_lane_figures_read_the_quarter_error_and_the_runt():
    data = strobe_record(150e-12, 253e-12)
    figures = slave.lane_figures(data, 0.7)
    assert figures[0]["rise"] == pytest.approx(3e-12, abs=0.05e-12)
    assert figures[0]["fall"] == pytest.approx(3e-12, abs=0.05e-12)
    assert figures[0]["cell4_tap0"] == pytest.approx(25e-12, abs=0.05e-12)
    assert figures[0]["runt_share"] < slave.RUNT_SHARE

    pulsed = slave.lane_figures(strobe_record(150e-12, 253e-12, runt=0.2), 0.7)
    assert pulsed[0]["runt_share"] > slave.RUNT_SHARE


def test_a_missing_output_edge_is_an_error():
    data = strobe_record(150e-12, 253e-12)
    data["v(dqs_out2)"] = np.zeros_like(data["time"])
    with pytest.raises(RuntimeError):
        slave.lane_figures(data, 0.7)


def test_tap0_output_too_near_the_select_change_is_an_error():
    with pytest.raises(RuntimeError):
        slave.lane_figures(strobe_record(slave.SELECT_CHANGE - slave.PERIOD / 2 - slave.STROBE_START - 20e-12,
                                         slave.SELECT_CHANGE), 0.7)
