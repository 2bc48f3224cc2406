import math

import numpy as np
import pytest

import blocks
import line_post
import measure
import loop

VDD = 0.7


def edge_file(path, rise_in, rise_out, vctrl=0.3, stop=2e-9, end=2e-9, period=300e-12, edges=4, settle=()):
    """A wrdata file of line.sp with a train of input and output pulses of 10 ps ramps.

    The input rises at rise_in and every period after it, the output at rise_out and every period after it, each
    output edge moved by settle[k] where given.
    """
    times = np.arange(0, end + 0.5e-12, 1e-12)

    def train(first, shifts):
        level = np.zeros_like(times)
        for edge in range(edges):
            rise = first + edge * period + (shifts[edge] if edge < len(shifts) else 0.0)
            level = np.maximum(level, np.clip((times - rise) / 10e-12 + 0.5, 0, 1) * np.clip((rise + period / 2 - times) / 10e-12 + 0.5, 0, 1))
        return level * VDD

    lines = ["time v(line_in) v(line_out) v(vctrl) stop_time"]
    lines += [f"{t:.6e} {a:.6e} {b:.6e} {vctrl:.6e} {stop:.6e}" for t, a, b in zip(times, train(rise_in, ()), train(rise_out, settle))]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_line_delay_known(tmp_path):
    path = edge_file(tmp_path / "line_000_0.3.txt", 100e-12, 512e-12)
    assert line_post.line_delay(path, VDD) == pytest.approx(412e-12, abs=0.1e-12)


def test_line_delay_reads_last_edge(tmp_path):
    path = edge_file(tmp_path / "line_000_0.3.txt", 100e-12, 512e-12, settle=(-6e-12, -1e-12, -0.3e-12, 0))
    vctrl, delay, drift = line_post.line_point(path, VDD)
    assert delay == pytest.approx(412e-12, abs=0.1e-12)
    assert drift == pytest.approx(0.3e-12, abs=0.05e-12)


def test_line_delay_short_train(tmp_path):
    path = edge_file(tmp_path / "line_000_0.3.txt", 100e-12, 512e-12, edges=3)
    with pytest.raises(ValueError, match="train"):
        line_post.line_delay(path, VDD)


def test_line_delay_no_output_edge(tmp_path):
    path = edge_file(tmp_path / "line_000_0.3.txt", 100e-12, 5e-9)
    with pytest.raises(ValueError):
        line_post.line_delay(path, VDD)


def test_line_delay_output_before_input(tmp_path):
    path = edge_file(tmp_path / "line_000_0.3.txt", 600e-12, 300e-12)
    with pytest.raises(ValueError):
        line_post.line_delay(path, VDD)


def test_line_delay_short_transient(tmp_path):
    # the previous point's plot, written under the next point's stop
    path = edge_file(tmp_path / "line_000_0.3.txt", 100e-12, 512e-12, stop=1.0001e-9, end=1e-9)
    with pytest.raises(ValueError, match="did not finish"):
        line_post.line_delay(path, VDD)


def test_line_delay_missing_file(tmp_path):
    with pytest.raises(ValueError):
        line_post.line_delay(tmp_path / "line_000_0.3.txt", VDD)


LEVELS = {"0": 0.0, "preset": 0.2445, "top": 0.7}


def full_table(folder, delay):
    for band in range(8):
        for tag, vctrl in LEVELS.items():
            edge_file(folder / f"line_{band:03b}_{tag}.txt", 100e-12, 100e-12 + delay(band, vctrl), vctrl=vctrl)


def test_tags_match_grid():
    assert list(LEVELS) == line_post.TAGS


def test_delay_table_orders_bands_by_code(tmp_path):
    full_table(tmp_path, lambda band, vctrl: (300 + 40 * band - 100 * vctrl) * 1e-12)
    table, drift = line_post.delay_table(tmp_path, VDD)
    assert drift < 0.05e-12
    assert sorted(table) == list(range(8))
    assert table[5]["0"][1] == pytest.approx(500e-12, abs=0.1e-12)
    assert table[0]["top"] == pytest.approx((0.7, 230e-12), abs=0.1e-12)
    assert table[2]["preset"][0] == pytest.approx(0.2445)


def test_delay_table_missing_point(tmp_path):
    full_table(tmp_path, lambda band, vctrl: (300 + 40 * band) * 1e-12)
    (tmp_path / "line_011_preset.txt").unlink()
    with pytest.raises(ValueError, match="band 3 preset"):
        line_post.delay_table(tmp_path, VDD)


def test_delay_table_stray_file(tmp_path):
    full_table(tmp_path, lambda band, vctrl: (300 + 40 * band) * 1e-12)
    (tmp_path / "line_3_0.4.txt").write_text("time v(line_in) v(line_out)\n")
    with pytest.raises(ValueError):
        line_post.delay_table(tmp_path, VDD)


def test_settle_cycles_from_gain():
    # (1 - 0.2)^n takes 20 ps down to 0.1 ps in 24 cycles
    assert loop.settle_cycles(0.2, 20e-12) == 24
    assert loop.settle_cycles(0.2, -20e-12) == 24
    assert loop.settle_cycles(0.1, 20e-12) > loop.settle_cycles(0.2, 20e-12)
    assert loop.settle_cycles(0.2, 0.05e-12) == 0
    with pytest.raises(ValueError):
        loop.settle_cycles(0.0, 20e-12)


def square(times, period, delay, invert=False):
    phase = ((times - delay) % period) / period
    wave = np.where(phase < 0.5, 0.0 if invert else VDD, VDD if invert else 0.0)
    return np.convolve(wave, np.ones(5) / 5, mode="same")


def test_cell_delay_known():
    times = np.arange(0, 2e-9, 1e-12)
    period, delay = 400e-12, 27e-12
    data = {"time": times, "in": square(times, period, 0), "out": square(times, period, delay, invert=True)}
    assert loop.cell_delay(data, ("in", "out"), VDD, 300e-12) == pytest.approx(delay, abs=0.5e-12)


def test_cell_delay_swapped_edges_fail():
    times = np.arange(0, 2e-9, 1e-12)
    period = 400e-12
    # the output falls 27 ps before the input rises
    data = {"time": times, "in": square(times, period, 27e-12), "out": square(times, period, 0, invert=True)}
    with pytest.raises(RuntimeError):
        loop.cell_delay(data, ("in", "out"), VDD, 300e-12)


def test_cell_delay_no_edges():
    times = np.arange(0, 1e-9, 1e-12)
    data = {"time": times, "in": np.zeros_like(times), "out": np.full_like(times, VDD)}
    with pytest.raises(RuntimeError):
        loop.cell_delay(data, ("in", "out"), VDD, 0)


@pytest.mark.parametrize("gain", [0.1, 0.3])
def test_step_time_constant_known(gain):
    errors = [5e-12 + 30e-12 * (1 - gain) ** n for n in range(150)]
    assert loop.step_time_constant(errors) == pytest.approx(-1 / math.log(1 - gain), rel=1e-3)


def test_step_time_constant_needs_a_decay():
    with pytest.raises(ValueError):
        loop.step_time_constant([1e-12] * 40)
    with pytest.raises(ValueError):
        loop.step_time_constant([0.0] * 20 + [1e-12] * 20)


def test_error_parts_add_up():
    period, step = 400e-12, 0.25e-12
    times = np.arange(0, 4e-9, step)
    skew, offset, pump = 1.5e-12, 2e-12, 0.8e-12

    def pulses(first, width):
        edges = first + period * np.arange(10)
        high = np.any([(times >= edge) & (times < edge + width) for edge in edges], axis=0)
        return np.convolve(np.where(high, VDD, 0.0), np.ones(9) / 9, mode="same")

    reference = pulses(100e-12, period / 2)
    # line_in launches skew after the reference copy; line_out arrives so that the detector's inputs differ by
    # pump - offset, which is where up and dn widths differ by pump
    data = {"time": times,
            "v(xtop.xmaster.ref_detector)": reference,
            "v(xtop.xmaster.line_in)": pulses(100e-12 + skew, period / 2),
            "v(xtop.xmaster.line_out)": pulses(100e-12 + pump - offset, period / 2),
            "v(xtop.xmaster.up)": pulses(150e-12, 30e-12 + pump),
            "v(xtop.xmaster.dn)": pulses(150e-12, 30e-12)}
    parts = loop.error_parts(data, VDD, 500e-12, 3e-9)
    assert parts["path"] == pytest.approx(-skew, abs=0.1e-12)
    assert parts["pump"] == pytest.approx(pump, abs=0.1e-12)
    assert parts["detector"] == pytest.approx(-offset, abs=0.1e-12)


def test_stepped_clock_edges():
    import blocks
    text = blocks.stepped_clock("ref", "ref_in", 400e-12, 100e-12, 0.7, 6, 3, 60e-12)
    values = [float(word) for word in text.split("pwl(")[1].split(")")[0].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    rises = measure.crossings(times, levels, 0.35, "rise")
    falls = measure.crossings(times, levels, 0.35, "fall")
    np.testing.assert_allclose(np.diff(rises), [400e-12, 400e-12, 460e-12, 400e-12, 400e-12], atol=1e-16)
    np.testing.assert_allclose(falls - rises, 200e-12, atol=1e-16)
    assert "rref ref_in_source ref_in 200" in text


def logic_record(period=400e-12, first_rise=1170e-12, clocks=1, line_en_before=True, locked_at=60e-9, unlocked_at=None,
                 band=1, code=9, taps=0x4404, preset_lag=25e-12, outputs_at=17.8e-12, preset_at_start=True):
    """Nodes of a loop run as loop.logic_outputs reads them, from one clk_div4 cycle before the release: the logic's
    outputs up at outputs_at, clk_div4 high at the start and first rising at first_rise, the preset falling preset_lag
    after rise clocks, line_en up with the outputs or at the release, line edges from reference edge 0 and the codes
    held to the end."""
    time = np.arange(0, 80e-9, 1e-12)

    def level(rise=None, fall=None):
        high = np.zeros_like(time, dtype=bool)
        if rise is not None:
            high |= time >= rise
        if fall is not None:
            high &= time < fall
        return np.where(high, VDD, 0.0)

    def clock(first, step, start=0.0):
        phase = (time - first) % step
        return np.where((time >= max(first, start)) & (phase < step / 2), VDD, 0.0)

    release = first_rise + (clocks - 1) * 4 * period + preset_lag
    data = {"time": time,
            "v(xtop.xmaster.ref_detector)": clock(150e-12, period),
            "v(xtop.xmaster.line_in)": clock(150e-12, period),
            "v(clk_div4)": clock(first_rise - 4 * period, 4 * period),
            "v(line_en)": level(outputs_at if line_en_before else release - 1e-13),
            "v(preset_en)": level(outputs_at, release) if preset_at_start else np.where(time < release, VDD, 0.0),
            "v(locked)": level(locked_at, unlocked_at), "v(cal_fail)": level()}
    for bit in range(3):
        data[f"v(band{bit})"] = level(0 if band >> bit & 1 else None)
    for bit in range(4):
        data[f"v(code{bit})"] = level(0 if code >> bit & 1 else None)
    for lane in range(4):
        for bit in range(4):
            data[f"v(sel{lane}_{bit})"] = level(0 if taps >> (4 * lane + bit) & 1 else None)
    line_in = measure.crossings(time, data["v(xtop.xmaster.line_in)"], VDD / 2, "rise")
    return data, line_in


def test_logic_outputs_known():
    data, line_in = logic_record(band=5, code=6, taps=0x4404)
    found = loop.logic_outputs(data, VDD, 400e-12, line_in, 7, True)
    assert (found["band"], found["pump_code"], found["tap_sel"]) == (5, 6, 0x4404)
    # the preset falls at 1195 ps, after reference edges 0 to 2 (150, 550 and 950 ps) and before edge 3
    assert (found["release_edge"], found["first_line_edge"], found["step_cycle"]) == (2, 2, 5)
    assert (found["release_clocks"], found["line_en_lead_clocks"]) == (1, 1)
    assert found["preset_release_ps"] == pytest.approx(1195 - 17.8, abs=1)
    # locked rises at 60 ns, between line edges 149 and 150 of the run, counted from the release edge's
    assert found["locked_cycle"] == math.ceil((60e-9 - 150e-12) / 400e-12) - 2


def test_logic_outputs_release_edge_follows_the_divider():
    # a first clk_div4 rise 400 ps later puts the release after reference edge 3
    data, line_in = logic_record(first_rise=1570e-12)
    found = loop.logic_outputs(data, VDD, 400e-12, line_in, 8, True)
    assert (found["release_edge"], found["first_line_edge"], found["step_cycle"]) == (3, 3, 5)


def test_logic_outputs_band_0_enters_through_start():
    # band 0 comes out of the search's start with line_en low, which rises on the release's edge
    data, line_in = logic_record(line_en_before=False, band=0, code=11)
    found = loop.logic_outputs(data, VDD, 400e-12, line_in, 7, False)
    assert (found["release_edge"], found["line_en_lead_clocks"]) == (2, 0)
    with pytest.raises(RuntimeError):
        loop.logic_outputs(data, VDD, 400e-12, line_in, 7, True)


def test_logic_outputs_line_en_low_where_the_search_holds_it():
    data, line_in = logic_record(line_en_before=False)
    with pytest.raises(RuntimeError):
        loop.logic_outputs(data, VDD, 400e-12, line_in, 7, True)


def test_logic_outputs_lock_lost():
    data, line_in = logic_record(unlocked_at=70e-9)
    assert loop.logic_outputs(data, VDD, 400e-12, line_in, 7, True)["locked_cycle"] is None


def test_logic_outputs_release_off_the_mirror():
    # the preset holds through the first clk_div4 rise of the run
    data, line_in = logic_record(clocks=2)
    with pytest.raises(RuntimeError):
        loop.logic_outputs(data, VDD, 400e-12, line_in, 11, True)


def test_logic_outputs_step_before_release():
    data, line_in = logic_record()
    with pytest.raises(RuntimeError):
        loop.logic_outputs(data, VDD, 400e-12, line_in, 3, True)


def test_logic_outputs_late_preset():
    # from start, the preset must fall on line_en's own flop edge
    data, line_in = logic_record(line_en_before=False, preset_lag=25e-12)
    data["v(line_en)"] = np.where(data["time"] >= 1195e-12 - 400e-12, VDD, 0.0)
    with pytest.raises(RuntimeError):
        loop.logic_outputs(data, VDD, 400e-12, line_in, 7, False)


def test_logic_outputs_preset_on_from_the_start():
    # a preset that is high at the run's start and never comes up with the logic's outputs is no boot's
    data, line_in = logic_record(preset_at_start=False)
    with pytest.raises(RuntimeError):
        loop.logic_outputs(data, VDD, 400e-12, line_in, 7, True)


def test_logic_outputs_missing_node():
    data, line_in = logic_record()
    del data["v(locked)"]
    with pytest.raises(KeyError):
        loop.logic_outputs(data, VDD, 400e-12, line_in, 7, True)


def test_boot_clocks_from_the_mirror():
    # two edges out of reset, 32 of reset wait, 14 a band searched below band b and 13 of band b itself (reset 2,
    # settle 4, 7 of 8 samples); band 0 through band 1's check and one of the two cycles of start
    assert loop.boot_clocks(1, 0x4404) == (61, True)
    assert loop.boot_clocks(5, 0x4404) == (117, True)
    assert loop.boot_clocks(7, 0x4444) == (145, True)
    assert loop.boot_clocks(0, 0x4404) == (63, False)


def test_divider_nodes_are_the_tspc_state():
    nodes = loop.divider_nodes()
    assert {"q1", "a1", "b1", "a2", "b2", "n2"} <= set(nodes)
    assert not {"clk", "rst_n", "clk_div4", "vdd", "vss"} & set(nodes)


def test_divider_deck_reads_every_node_from_reset():
    deck, saved = loop.divider_deck(loop.spice.corner("tt"), 400e-12, 5e-9)
    assert saved == ["v(ref_in)", "v(clk_div4)", *(f"v(xdivider.{node})" for node in loop.divider_nodes())]
    assert "xdivider ref_div div_rst_n clk_div4 vdd 0 div4_tspc" in deck and "pwl(0 0 4.0000e-10 0" in deck


def test_divider_read_known():
    period = 400e-12
    # clk_div4 rises 270.7 ps after reference edges 4, 8, 12 and 16 of the short run
    rises = 100e-12 + (4 + 4 * np.arange(4)) * period + 270.7e-12
    read, first = loop.divider_read(rises, period)
    # 40 ps after the second rise (3.6107 ns) the next point a period before a reference edge is 4.0 ns
    assert read == pytest.approx(4.0e-9) and first == pytest.approx(1170.7e-12)
    assert loop.release_edge(first, period) == 2
    # 250 ps after its edge, the second rise leaves 50 ps to 3.6 ns, and the run's first rise comes a cycle later
    read, first = loop.divider_read(100e-12 + (4 + 4 * np.arange(4)) * period + 250e-12, period)
    assert read == pytest.approx(3.6e-9) and first == pytest.approx(1550e-12)
    assert loop.release_edge(first, period) == 3
    with pytest.raises(RuntimeError):
        loop.divider_read(rises[:2], period)
    with pytest.raises(RuntimeError):
        loop.divider_read(100e-12 + (4 + 3 * np.arange(4)) * period + 250e-12, period)


def stepped_file(path, band, levels, steps, stop, delay, end=None):
    """A wrdata file of the stepped tuning run: a clock train at the band's period, vctrl stepped at steps, and an
    output that repeats each input edge after delay(vctrl at its launch)."""
    period = blocks.train_period(band)
    end = stop if end is None else end
    times = np.append(np.arange(0, end - 0.5e-12, 1e-12), end)
    vctrl = np.interp(times, [0] + [t for step in steps[1:] for t in (step, step + blocks.EDGE)] + [stop + 1e-9],
                      [levels[0]] + [v for before, level in zip(levels, levels[1:]) for v in (before, level)] + [levels[-1]])
    launches = blocks.TRAIN_START + period * np.arange(int(stop / period) + 1)

    def train(rises):
        level = np.zeros_like(times)
        for rise in rises:
            level = np.maximum(level, np.clip((times - rise) / 10e-12 + 0.5, 0, 1) * np.clip((rise + period / 2 - times) / 10e-12 + 0.5, 0, 1))
        return level * VDD

    arrivals = [launch + delay(float(np.interp(launch, times, vctrl))) for launch in launches]
    lines = ["time v(line_in) v(line_out) v(vctrl)"]
    lines += [f"{t:.6e} {a:.6e} {b:.6e} {c:.6e}" for t, a, b, c in zip(times, train(launches), train(arrivals), vctrl)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_schedule_reads_settled_edges():
    levels, slowest, band = [0.0, 0.2, 0.5, 0.3], 420e-12, 0
    period = blocks.train_period(band)
    steps, reads, stop = blocks.schedule(band, levels, slowest)
    assert reads[0] == blocks.TRAIN_EDGES - 1
    launches = [blocks.TRAIN_START + read * period for read in reads]
    for step, launch in zip(steps[1:], launches[1:]):
        assert launch >= step + blocks.EDGE + blocks.LEVEL_SETTLE + (blocks.LEVEL_EDGES - 1) * period
    for launch, close in zip(launches, steps[1:] + [stop]):
        assert launch + slowest < close


def test_stepped_delays_known(tmp_path):
    levels, band = [0.0, 0.2, 0.5, 0.3], 1
    steps, reads, stop = blocks.schedule(band, levels, 450e-12)
    path = stepped_file(tmp_path / "stepped.txt", band, levels, steps, stop, lambda vctrl: (450 - 200 * vctrl) * 1e-12)
    delays = blocks.stepped_delays(path, VDD, levels, steps, reads, stop)
    assert np.array(delays) * 1e12 == pytest.approx([450 - 200 * level for level in levels], abs=0.05)


def test_stepped_delays_late_arrival(tmp_path):
    # the schedule holds each level for a 300 ps line, and the line takes 450 ps
    levels, band = [0.0, 0.2, 0.5], 0
    steps, reads, stop = blocks.schedule(band, levels, 300e-12)
    path = stepped_file(tmp_path / "stepped.txt", band, levels, steps, stop, lambda vctrl: 450e-12)
    with pytest.raises(RuntimeError, match="arrived after"):
        blocks.stepped_delays(path, VDD, levels, steps, reads, stop)


def test_stepped_delays_short_transient(tmp_path):
    levels, band = [0.0, 0.2, 0.5], 0
    steps, reads, stop = blocks.schedule(band, levels, 420e-12)
    path = stepped_file(tmp_path / "stepped.txt", band, levels, steps, stop, lambda vctrl: 400e-12, end=stop - 300e-12)
    with pytest.raises(RuntimeError, match="not at"):
        blocks.stepped_delays(path, VDD, levels, steps, reads, stop)


def test_reduced_top_keeps_each_lane_on_the_master_bias():
    import loop_tops
    text, ports = loop_tops.reduced_top()
    lines = text.split("\n")
    devices = [line.split() for line in lines if line.startswith("Nlane")]
    assert len(devices) == 4 * 32
    # each starving gate on its lane's filtered vbn or vbp, its drain on its source rail
    for words in devices:
        lane = words[0].split("_")[0][1:]
        polarity = "p" if words[5] == "pmos_lvt" else "n"
        assert words[2] == f"{lane}_vb{polarity}_line" and words[1] == words[3] == ("vdd" if polarity == "p" else "vss")
    assert {words[0].split("_")[0] for words in devices} == {f"Nlane{lane}" for lane in range(4)}
    filters = [line.split() for line in lines if line.startswith("Rlane")]
    assert sorted(words[1] for words in filters) == ["vbn"] * 4 + ["vbp"] * 4
    assert all(words[3] == "{100k*res_scale}" for words in filters)
    wires = [line.split() for line in lines if line.startswith("Clane") and line.split()[1] in ("vbn", "vbp")]
    assert sorted(words[1] for words in wires) == ["vbn"] * 4 + ["vbp"] * 4
    assert all(words[3] == "{2f*wire_scale}" for words in wires)
    assert not any("slave_lane" in line or line.split()[-1] == "ctrl_bias" for line in lines)
    assert "dqs_in0" not in ports and "vctrl" in ports and ports[-2:] == ["vdd", "vss"]
    assert sum(line.startswith("x") and line.split()[-1] == "master" for line in lines[1:-1]) == 1


def test_reduced_top_lumps_each_lane_on_request():
    import loop_tops
    text, _ = loop_tops.reduced_top(lump=True)
    devices = [line.split() for line in text.split("\n") if line.startswith("Nlane")]
    assert len(devices) == 8 and all(words[6] == "nfin=160" for words in devices)
    assert sorted(words[2] for words in devices) == sorted(f"lane{lane}_vb{polarity}_line" for lane in range(4)
                                                           for polarity in "np")
    assert len({words[0] for words in devices}) == 8


def test_loop_runs_lump_the_cut_lanes():
    # one device a polarity for each cut lane: four lanes in the loop run, three beside the ripple run's whole lane
    for kind, lanes in (("reduced", 4), ("ripple", 3)):
        devices = [line.split() for line in loop.loop_top(kind).text.split("\n") if line.startswith("Nlane")]
        assert len(devices) == 2 * lanes and all(words[6] == "nfin=160" for words in devices)


def test_reduced_top_needs_the_lane_bias_ports():
    import loop_tops
    lane = ".subckt slave_lane dqs_in vctrl nbias dqs_out vdd vss\nxinput dqs_in dqs_out vdd vss dqs_buffer\n.ends\n"
    with pytest.raises(ValueError):
        loop_tops.reduced_top(lane_text=lane)
    with pytest.raises(ValueError):
        loop_tops.subckt("slave_lane", "* no subcircuit\n")


def test_bias_devices_of_a_cell():
    import loop_tops
    cell = (".subckt cell in out vbn vbp vdd vss\n"
            "Nps src_p vbp vdd vdd pmos_lvt l=42n nfin=10 $ starving\n"
            "Npi out in src_p vdd pmos_lvt l=21n nfin=10\n"
            "Nns src_n vbn vss vss nmos_lvt l=42n nfin=6\n"
            "Cw1 vbn vss {0.5f*wire_scale}\nCw2 out vss 1f\n.ends\n")
    lines = loop_tops.bias_devices("cell", {"vbn": "vbn", "vbp": "vbp", "vdd": "vdd", "vss": "0"}, "a_",
                                   texts={"cell": cell})
    assert lines == ["Na_ps vdd vbp vdd vdd pmos_lvt l=42n nfin=10", "Na_ns 0 vbn 0 0 nmos_lvt l=42n nfin=6",
                     "Ca_w1 vbn 0 {0.5f*wire_scale}"]
    assert loop_tops.lumped(lines + ["Nb_ps vdd vbp vdd vdd pmos_lvt l=42n nfin=10"]) == [
        "Nbias_load0 0 vbn 0 0 nmos_lvt nfin=6 l=42n", "Nbias_load1 vdd vbp vdd vdd pmos_lvt nfin=20 l=42n",
        "Cbias_wire0 0 vbn {0.5f*wire_scale}"]
    with pytest.raises(ValueError):
        loop_tops.lumped(["Nx vdd vbp vdd vdd pmos_lvt l=42n"])
    # a starving device whose source is off the rails
    with pytest.raises(ValueError):
        loop_tops.bias_devices("cell", {"vbn": "vbn", "vbp": "vbp", "vdd": "vdd"}, "a_", texts={"cell": cell})


def test_chip_bias_load_counts_every_line():
    import loop_tops
    load = loop_tops.chip_bias_load()
    # each lane's 16 cells behind its filter, 10 fins a gate, and the master's 16 cells and two reference-path copies
    filters = [line for line in load if line.startswith("R")]
    assert len(filters) == 8 and all(line.split()[1] in ("vbn", "vbp") for line in filters)
    devices = [line.split() for line in load if line.startswith("N")]
    assert sorted(words[-2] for words in devices) == ["nfin=160"] * 8 + ["nfin=180"] * 2
    assert "Cbias_wire8 0 vbn {2f*wire_scale + 2f*wire_scale + 2f*wire_scale + 2f*wire_scale}" in load
    assert "Cbias_wire10 load_lane0_vbp_line vdd {400f*cap_scale}" in load
    # without what the filters hold
    alone = loop_tops.chip_bias_load(isolated=False)
    assert alone[:2] == ["Nbias_load0 0 vbn 0 0 nmos_lvt nfin=180 l=42n", "Nbias_load1 vdd vbp vdd vdd pmos_lvt nfin=180 l=42n"]
    assert loop_tops.chip_bias_load(skip={"xmaster.xline"}, isolated=False)[0].endswith("nfin=20 l=42n")
    assert loop_tops.chip_bias_load(skip={"xmaster.xline.xcell14"}, isolated=False)[1].endswith("nfin=170 l=42n")


def test_expose_adds_the_bias_ports():
    import loop_tops
    text = ".subckt top a b\n+ c vss\nxm a vbn vbp c vss m\n.ends\n"
    assert loop_tops.expose(text, "top", "top_probed", ("vbn", "vbp")).split("\n")[0] == ".subckt top_probed a b c vss vbn vbp"
    with pytest.raises(ValueError):
        loop_tops.expose(text, "other", "x", ("vbn",))
    with pytest.raises(ValueError):
        loop_tops.expose(text, "top", "x", ("vbx",))
    with pytest.raises(ValueError):
        loop_tops.expose(text, "top", "x", ("c",))


def test_fitted_line_keeps_cells_0_1_14_15():
    import loop_tops
    text = loop_tops.fitted_line([0.0, 0.2, 0.4], [500e-12, 400e-12, 300e-12])
    names = [line.split()[0].lower() for line in text.split("\n")]
    assert [name for name in names if name.startswith("xcell")] == ["xcell0", "xcell1", "xcell14", "xcell15"]
    cell1 = [line.split() for line in text.split("\n") if line.lower().startswith("xcell1 ")][0]
    assert cell1[1] == "n1" and cell1[2] == "n2_open"
    assert "tfitted fitted_a vss fitted_b vss z0=100 td=2.70000e-10" in text
    assert sum(name.startswith("cfitted_stage") for name in names) == loop_tops.FITTED_STAGES
    # the output inverts: high while the last stage is low
    output = [line for line in text.split("\n") if line.startswith("bfitted_out n14 vss")][0]
    assert f"((v(vdd, vss) / 2) - v(fitted_stage{loop_tops.FITTED_STAGES}, vss))" in output
    assert text.split("\n")[0].split()[-1] == "vctrl"


def test_fitted_control_follows_the_table():
    import loop_tops
    levels, delays = [0.0, 0.2, 0.4], [400e-12, 300e-12, 250e-12]
    fixed, table = loop_tops.fitted_control(levels, delays)
    assert fixed == pytest.approx(loop_tops.FITTED_FLOOR * 250e-12)
    for level, delay in zip(levels, delays):
        assert loop_tops.fitted_delay(levels, delays, level) == pytest.approx(delay, abs=1e-16)
    assert loop_tops.fitted_delay(levels, delays, 0.3) == pytest.approx(275e-12, abs=1e-16)
    assert all(stage > 0 for _, stage in table)
    with pytest.raises(ValueError):
        loop_tops.fitted_control([0.2, 0.0, 0.4], delays)
    with pytest.raises(ValueError):
        loop_tops.fitted_control(levels, [400e-12, math.inf, 250e-12])


def test_middle_delays_take_out_the_miss():
    import loop_tops
    levels, delays = np.array([0.0, 0.2, 0.4]), np.array([800e-12, 640e-12, 480e-12])
    plain = loop_tops.middle_delays(levels, delays)
    np.testing.assert_allclose(plain, delays * 13 / 16)
    # 6 ps short at 0.1 V and 2 ps long at 0.3 V
    corrected = loop_tops.middle_delays(levels, delays, [0.3, 0.1], [2e-12, -6e-12])
    np.testing.assert_allclose(corrected - plain, [6e-12, 2e-12, -2e-12], atol=1e-18)


def test_inlock_start_puts_the_line_early():
    levels, delays = [0.2, 0.3, 0.4], [500e-12, 400e-12, 350e-12]
    # 1 ps/mV at 0.25 V and 0.5 ps/mV at 0.35 V
    assert loop.inlock_start(levels, delays, 0.25, 4e-12) == pytest.approx(0.254)
    assert loop.inlock_start(levels, delays, 0.37, 4e-12) == pytest.approx(0.378)
    with pytest.raises(RuntimeError):
        loop.inlock_start(levels, [300e-12, 400e-12, 500e-12], 0.25, 4e-12)
    # at 1.25 GHz the start clears the fitted line's tolerance by four times the least distance that gives a sign
    assert loop.inlock_early(800e-12) == pytest.approx(12e-12)


def inlock_record(errors, vctrl, divide=4, period=400e-12):
    """Nodes of an in-lock run: a reference every period, line edges with the given errors, clk_div4 rising once
    in divide reference edges and vctrl stepping at each line edge."""
    time = np.arange(0, (len(errors) + 4) * period, 0.5e-12)

    def pulses(rises, width):
        high = np.any([(time >= rise) & (time < rise + width) for rise in rises], axis=0)
        return np.convolve(np.where(high, VDD, 0.0), np.ones(9) / 9, mode="same")

    references = 100e-12 + period * np.arange(len(errors) + 3)
    line_in = references[1:len(errors) + 1] + 5e-12
    line_out = line_in + period + np.asarray(errors)
    steps = np.searchsorted(line_in, time)
    levels = np.concatenate([[vctrl[0]], vctrl])
    return {"time": time, "v(xtop.ref_pd)": pulses(references, period / 2),
            "v(xtop.xmaster.line_in)": pulses(line_in, period / 2), "v(xtop.xmaster.line_out)": pulses(line_out, period / 2),
            "v(clk_div4)": pulses(references[1::divide] + 30e-12, divide * period / 2),
            "v(vctrl)": levels[np.minimum(steps, len(vctrl))]}


def test_inlock_figures_right_sign_and_count():
    errors = [-6e-12 + 4e-12 * (1 - 0.8 ** n) for n in range(10)]
    vctrl = [0.304 - 0.004 * (1 - 0.8 ** n) for n in range(10)]
    figures = loop.inlock_figures(inlock_record(errors, vctrl), VDD, 400e-12, -2e-12, -1e-9)
    assert figures["first_error"] == pytest.approx(errors[1], abs=0.6e-12)
    assert figures["last_error"] == pytest.approx(errors[-1], abs=0.6e-12)
    assert figures["correction_sign"] == 1
    assert figures["count_ok"] == 1
    assert figures["reference_edges_per_rise"] == pytest.approx(4)


def test_inlock_figures_wrong_sign():
    # vctrl and the error run away from lock
    errors = [-6e-12 - 4e-12 * (1 - 0.8 ** n) for n in range(10)]
    vctrl = [0.304 + 0.004 * (1 - 0.8 ** n) for n in range(10)]
    assert loop.inlock_figures(inlock_record(errors, vctrl), VDD, 400e-12, -2e-12, -1e-9)["correction_sign"] == 0
    # vctrl moves as the error asks but the error does not follow
    vctrl = [0.304 - 0.004 * (1 - 0.8 ** n) for n in range(10)]
    assert loop.inlock_figures(inlock_record(errors, vctrl), VDD, 400e-12, -2e-12, -1e-9)["correction_sign"] == 0
    # the error settles toward lock while vctrl moves the way that would slow it
    errors = [-6e-12 + 4e-12 * (1 - 0.8 ** n) for n in range(10)]
    vctrl = [0.304 + 0.004 * (1 - 0.8 ** n) for n in range(10)]
    assert loop.inlock_figures(inlock_record(errors, vctrl), VDD, 400e-12, -2e-12, -1e-9)["correction_sign"] == 0
    assert loop.inlock_figures(inlock_record(errors, vctrl), VDD, 400e-12, -2e-12, 1e-9)["correction_sign"] == 1


def test_inlock_figures_start_too_near_lock():
    # a right correction that starts 1.5 ps from the lock error reads noise, so it gives no sign
    errors = [-3.5e-12 + 1.5e-12 * (1 - 0.8 ** n) for n in range(10)]
    vctrl = [0.3015 - 0.0015 * (1 - 0.8 ** n) for n in range(10)]
    figures = loop.inlock_figures(inlock_record(errors, vctrl), VDD, 400e-12, -2e-12, -1e-9)
    assert figures["start_far"] == 0 and figures["correction_sign"] == 0
    errors = [-5.5e-12 + 3.5e-12 * (1 - 0.8 ** n) for n in range(10)]
    vctrl = [0.3035 - 0.0035 * (1 - 0.8 ** n) for n in range(10)]
    figures = loop.inlock_figures(inlock_record(errors, vctrl), VDD, 400e-12, -2e-12, -1e-9)
    assert figures["start_far"] == 1 and figures["correction_sign"] == 1


def test_inlock_figures_wrong_count():
    errors, vctrl = [-4e-12] * 12, [0.3] * 12
    assert loop.inlock_figures(inlock_record(errors, vctrl, divide=3), VDD, 400e-12, -4e-12, -1e-9)["count_ok"] == 0
    assert loop.inlock_figures(inlock_record(errors, vctrl, divide=4), VDD, 400e-12, -4e-12, -1e-9)["count_ok"] == 1


def test_inlock_figures_missing_node():
    data = inlock_record([-4e-12] * 10, [0.3] * 10)
    del data["v(clk_div4)"]
    with pytest.raises(KeyError):
        loop.inlock_figures(data, VDD, 400e-12, -4e-12, -1e-9)


# a divider's state as loop.divider_state gives it, for the decks
DIVIDER = {"levels": {"xtop.xdivider.q1": 0.0, "xtop.xdivider.b2": 0.7, "clk_div4": 0.7}, "read": 4e-9,
           "first_rise": 1170.7e-12}


def test_loop_deck_on_the_reduced_top():
    top = loop.loop_top("reduced")
    deck = loop.loop_deck(loop.spice.corner("tt"), 400e-12, "/tmp/logic.so", 0.25, 40e-9, 4e-12, 34, DIVIDER, top)
    instance = [line for line in deck.split("\n") if line.startswith("xtop ")]
    assert instance == [f"xtop {' '.join('0' if port == 'vss' else port for port in top.ports)} dll_loop"]
    assert ".subckt dll_loop" in deck and "dqs_in0" not in deck
    # the selects keep the code wire of the lane that they drive on chip
    assert "cwire_sel0_0 sel0_0 0 {1f*wire_scale}" in deck and "cwire_band0" not in deck
    assert "v(dqs_out0)" not in deck and "v(xtop.xmaster.line_out)" in deck
    # the run starts with the divider running and out of reset, and saves the replica's vpreset
    lines = deck.split("\n")
    assert "vdiv_rst div_rst_n 0 {vdd}" in lines and ".ic v(vctrl)=0.2500" in lines
    assert ".ic v(xtop.xdivider.q1)=0.00000 v(xtop.xdivider.b2)=0.70000 v(clk_div4)=0.70000" in lines
    assert "wrdata loop.txt " in deck and deck.count("v(xtop.xmaster.vpreset)") == 2


@pytest.mark.parametrize("period, expected", [(350e-12, 0), (420e-12, 1), (800e-12, 5), (1140e-12, 7)])
def test_searched_band_reads_around_the_period(monkeypatch, period, expected):
    at_preset = [385.6e-12 * 1.168 ** band for band in range(8)]
    runs = []

    def line_delays(folder, corner, points, tag):
        runs.append([band for band, _ in points])
        return [at_preset[band] for band, _ in points], 0.25, None

    monkeypatch.setattr(loop.blocks, "line_delays", line_delays)
    band, delays, vpreset = loop.searched_band(None, None, period)
    assert band == expected and vpreset == 0.25
    assert delays[band] >= period and (band == 0 or delays[band - 1] < period)
    assert runs[0] == [0] and all(run == sorted(run, reverse=True) for run in runs)
    assert sum(len(run) for run in runs) <= 4


def test_searched_band_none_late(monkeypatch):
    monkeypatch.setattr(loop.blocks, "line_delays", lambda folder, corner, points, tag: ([400e-12] * len(points), 0.25, None))
    with pytest.raises(RuntimeError):
        loop.searched_band(None, None, 1e-9)


def test_searched_band_guess_too_high(monkeypatch):
    # bands 0 to 7 step 1.3 apart, so the guess from a 1.17 step lands above the first late band
    at_preset = [300e-12 * 1.3 ** band for band in range(8)]
    monkeypatch.setattr(loop.blocks, "line_delays",
                        lambda folder, corner, points, tag: ([at_preset[band] for band, _ in points], 0.25, None))
    band, delays, _ = loop.searched_band(None, None, 700e-12)
    assert band == 4 and delays[3] < 700e-12 <= delays[4]


def test_loop_deck_on_the_whole_top():
    deck = loop.loop_deck(loop.spice.corner("tt"), 400e-12, "/tmp/logic.so", 0.25, 40e-9, 4e-12, 34, DIVIDER)
    lanes = " ".join(f"dqs_in{lane}" for lane in range(4))
    selects = " ".join(f"sel{lane}_{bit}" for lane in range(4) for bit in range(4))
    outputs = " ".join(f"dqs_out{lane}" for lane in range(4))
    assert (f"xtop ref_in {lanes} line_en preset_en div_rst_n band0 band1 band2 code0 code1 code2 code3 {selects} "
            f"{outputs} clk_div4 early in_window late vctrl vdd 0 dll_top") in deck.split("\n")
    assert "cwire_" not in deck and "vdqs3 dqs_in3_source" in deck and "v(xtop.xlane1.xline.n5)" in deck


def test_edge_delays_both_edges():
    times = np.arange(0, 2e-9, 0.5e-12)
    period = 400e-12
    # rising inputs come through 30 ps later, falling ones 24 ps later
    output = VDD - np.where((times - 30e-12) % period < period / 2 - 6e-12, VDD, 0.0)
    data = {"time": times, "in": square(times, period, 0), "out": output}
    moments, delays, rising = loop.edge_delays(data, ("in", "out"), VDD, 300e-12, 1.5e-9, True)
    assert len(delays) == 6 and np.all(np.diff(moments) > 0)
    assert delays[rising] == pytest.approx([30e-12] * 3, abs=1e-12)
    assert delays[~rising] == pytest.approx([24e-12] * 3, abs=1e-12)
    with pytest.raises(RuntimeError):
        loop.edge_delays(data, ("in", "out"), VDD, 1.9e-9, 2e-9, True)
    # the same output read as non-inverting pairs each input edge with the output edge half a period on
    _, delays, rising = loop.edge_delays(data, ("in", "out"), VDD, 300e-12, 1.5e-9, False)
    assert delays[rising] == pytest.approx([period / 2 + 24e-12] * 3, abs=1e-12)


def test_burst_moves_known():
    quiet = [-2.0e-12, -2.1e-12, -1.9e-12]
    master = {True: 100e-12, False: 98e-12}
    lanes = {"xlane0": (np.array([100.2e-12, 98.5e-12, 100.1e-12]), np.array([True, False, True])),
             "xlane1": (np.array([99.0e-12, 98.0e-12]), np.array([True, False]))}
    moves = loop.burst_moves(quiet, [-2.0e-12, -1.3e-12, -2.4e-12], master, lanes)
    assert moves["master"] == pytest.approx(0.7e-12)
    assert moves["xlane0"] == pytest.approx(0.5e-12) and moves["xlane1"] == pytest.approx(1.0e-12)
    # the same edges in the other order give the same worst
    reordered = {lane: (delays[::-1], rising[::-1]) for lane, (delays, rising) in lanes.items()}
    assert loop.burst_moves(quiet, [-2.4e-12, -1.3e-12, -2.0e-12], master, reordered) == pytest.approx(moves)
    # a falling edge compared with the rising reference would read 1.5 ps, not 0.5
    swapped = {"xlane0": (lanes["xlane0"][0], ~lanes["xlane0"][1])}
    assert loop.burst_moves(quiet, [-2.0e-12], master, swapped)["xlane0"] == pytest.approx(2.2e-12)
    with pytest.raises(RuntimeError):
        loop.burst_moves(quiet[:1], [-2.0e-12], master, lanes)
    with pytest.raises(RuntimeError):
        loop.burst_moves(quiet, [-2.0e-12], master, {"xlane0": (np.array([]), np.array([], dtype=bool))})


def test_burst_source_edges():
    text = blocks.burst("dqs0", "dqs_in0", 400e-12, 2e-9, 3, "{vdd}")
    points = text.split("pwl(")[1].split(")")[0].split()
    times = [float(value) for value in points[0::2]]
    assert np.all(np.diff(times) > 0)
    rises = [float(time) for time, value in zip(points[0::2], points[1::2]) if value == "{vdd}"][0::2]
    assert rises == pytest.approx([2e-9 + blocks.EDGE + k * 400e-12 for k in range(3)])
    assert points[-1] == "0" and "rdqs0 dqs_in0_source dqs_in0 200" in text


def test_analyses_count_every_analysis_of_the_control_section():
    body = "vsupply vdd 0 {vdd}\n* op in a comment\n.control\nop\nlet x = 1\nac dec 20 1meg 20g\ntran 4p 1n\n .endc"
    assert loop.spice.analyses(body) == 3
    assert loop.spice.analyses("r1 a b 1k\n") == 0


def test_klu_for_every_deck_but_noise():
    assert loop.spice.solver_options("v1 a 0 1\n.control\ntran 4p 1n\nop\n.endc") == ".option method=trap klu"
    noise = "v1 a 0 1\n.control\nop\nnoise v(a) vinput dec 5 10k 2g\n.endc"
    assert loop.spice.solver_options(noise) == ".option method=trap"
    # a word in a netlist line or a vector name is no analysis
    assert "klu" in loop.spice.solver_options("* noise of the pump\n.control\ntran 4p 1n\nlet noise_floor = 1\n.endc")


def test_every_lane_of_dll_top_on_the_master_bias():
    import loop_tops
    ports, lines = loop_tops.subckt("dll_top")
    lane_ports, _ = loop_tops.subckt("slave_lane")
    master_ports, _ = loop_tops.subckt("master")
    master = [line.split() for line in lines if line.startswith("x") and line.split()[-1] == "master"]
    assert len(master) == 1
    bias = dict(zip(master_ports, master[0][1:-1]))
    lanes = [dict(zip(lane_ports, line.split()[1:-1])) for line in lines if line.startswith("x") and line.split()[-1] == "slave_lane"]
    assert len(lanes) == 4
    assert all(lane["vbn"] == bias["vbn"] and lane["vbp"] == bias["vbp"] for lane in lanes)
    assert lane_ports == ["dqs_in", "vbn", "vbp", "band0", "band1", "band2", "sel0", "sel1", "sel2", "sel3", "dqs_out",
                          "vdd", "vss"]


def test_line_bench_carries_the_master_load_of_the_loop_decks():
    import loop_tops
    deck = (loop.spice.ROOT / "benches" / "line.sp").read_text().split("\n")
    assert all(line in deck for line in loop_tops.chip_bias_load(skip={"xmaster.xline"}, isolated=False))


@pytest.mark.parametrize("band", [0, 7])
def test_logic_library_takes_the_patched_shim_under_a_user_init_folder(tmp_path, monkeypatch, band):
    """signoff points SPICE_USERINIT_DIR at its own .spiceinit, which appends the project's root to sourcepath; the
    logic must still be compiled from the loop bench's patched shim, not ngspice's own (a CI run's 2.5 GHz loop runs failed
    with the boot's outputs never rising). Bands 0 and 7 are the ends of the host's search parameter, and band 0
    stopped its build on a lint warning in a CI run."""
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(f"set num_threads=1\nsetcs sourcepath = ( $sourcepath '{loop.spice.ROOT}' )\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    folder = tmp_path / "logic"
    library = loop.build_logic(folder, band, 20)
    assert library.exists()
    assert f"-c -o verilator_shim.o {folder / 'shim' / 'src' / 'verilator_shim.cpp'}" in (folder / "build.log").read_text()
