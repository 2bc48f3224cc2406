import functools
import json
import math

import numpy as np
import pytest

import logic_power
import loop
import loop_tops

VDD = 0.7
PERIOD = 400e-12
RIPPLE_PERIOD = 20e-9
START = 10e-9


def sine(times, amplitude):
    return amplitude * np.sin(2 * np.pi * (np.asarray(times) - START) / RIPPLE_PERIOD) * (np.asarray(times) >= START)


def test_ripple_spread_known():
    times = START + 5e-12 + PERIOD * np.arange(-4, 50)
    spread, periods, edges = loop.ripple_spread(times, 150e-12 + sine(times, 3e-12), PERIOD, START, RIPPLE_PERIOD)
    assert spread == pytest.approx(6e-12, rel=0.01)
    assert (periods, edges) == (1, 50)


def test_ripple_spread_whole_periods_only():
    # 2.5 ripple periods of edges give two whole ones, and the half period after them is left out
    times = START + 5e-12 + PERIOD * np.arange(125)
    values = sine(times, 3e-12) + np.where(times > START + 2 * RIPPLE_PERIOD, 5e-12, 0.0)
    spread, periods, edges = loop.ripple_spread(times, values, PERIOD, START, RIPPLE_PERIOD)
    assert (periods, edges) == (2, 100)
    assert spread == pytest.approx(6e-12, rel=0.01)


def test_ripple_spread_too_few_edges():
    times = START + 5e-12 + PERIOD * np.arange(49)
    with pytest.raises(RuntimeError):
        loop.ripple_spread(times, sine(times, 3e-12), PERIOD, START, RIPPLE_PERIOD)


@pytest.mark.parametrize("missing", [0, 20])
def test_ripple_spread_missing_edge(missing):
    times = np.delete(START + 5e-12 + PERIOD * np.arange(52), missing)
    with pytest.raises(RuntimeError):
        loop.ripple_spread(times, sine(times, 3e-12), PERIOD, START, RIPPLE_PERIOD)


def test_ripple_spread_bad_input():
    times = START + 5e-12 + PERIOD * np.arange(52)
    with pytest.raises(RuntimeError):
        loop.ripple_spread([], [], PERIOD, START, RIPPLE_PERIOD)
    with pytest.raises(RuntimeError):
        loop.ripple_spread(times - 30e-9, sine(times, 3e-12), PERIOD, START, RIPPLE_PERIOD)
    with pytest.raises(ValueError):
        loop.ripple_spread(times, np.full(times.size, np.nan), PERIOD, START, RIPPLE_PERIOD)
    with pytest.raises(ValueError):
        loop.ripple_spread(times, sine(times, 3e-12)[:-1], PERIOD, START, RIPPLE_PERIOD)


def square(rises, falls):
    """A wave with 2 ps edges crossing half of VDD at rises and falls."""
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - 1e-12, 0.0), (rise + 1e-12, VDD), (fall - 1e-12, VDD), (fall + 1e-12, 0.0)]
    times, values = zip(*points)
    return np.array(times), np.array(values)


def lane_record(rise_amplitude, fall_amplitude, edges=56):
    """dqs_in every period from before START, and dqs_out 150 ps after its rises and 140 ps after its falls, each
    moved by a sine of its own amplitude once the ripple starts."""
    rises = START + 5e-12 + PERIOD * np.arange(-5, edges - 5)
    falls = rises + PERIOD / 2
    time_in, level_in = square(rises, falls)
    time_out, level_out = square(rises + 150e-12 + sine(rises, rise_amplitude),
                                 falls + 140e-12 + sine(falls, fall_amplitude))
    time = np.union1d(time_in, time_out)
    return {"time": time, "in": np.interp(time, time_in, level_in), "out": np.interp(time, time_out, level_out)}


def test_lane_displacement_rise_and_fall():
    data = lane_record(3e-12, 1e-12)
    figures = loop.lane_displacement(data, ("in", "out"), VDD, PERIOD, START - 4 * PERIOD, START, RIPPLE_PERIOD)
    assert figures["rise"]["spread"] == pytest.approx(6e-12, rel=0.01)
    assert figures["fall"]["spread"] == pytest.approx(2e-12, rel=0.01)
    assert figures["rise"]["steady_delay"] == pytest.approx(150e-12, abs=1e-15)
    assert figures["fall"]["steady_delay"] == pytest.approx(140e-12, abs=1e-15)
    assert figures["rise"]["steady_spread"] == pytest.approx(0, abs=1e-15)
    assert (figures["rise"]["edges"], figures["fall"]["edges"]) == (50, 50)
    # the larger displacement on falling edges is read there, not on the rising ones
    swapped = loop.lane_displacement(lane_record(1e-12, 3e-12), ("in", "out"), VDD, PERIOD, START - 4 * PERIOD, START,
                                     RIPPLE_PERIOD)
    assert swapped["rise"]["spread"] == pytest.approx(2e-12, rel=0.01)
    assert swapped["fall"]["spread"] == pytest.approx(6e-12, rel=0.01)
    # the row takes the edge that moves more, in either order
    assert loop.worse_edge(figures) == ("rise", pytest.approx(6e-12, rel=0.01))
    assert loop.worse_edge(swapped) == ("fall", pytest.approx(6e-12, rel=0.01))


def test_lane_displacement_short_run():
    data = lane_record(3e-12, 1e-12, edges=50)
    with pytest.raises(RuntimeError):
        loop.lane_displacement(data, ("in", "out"), VDD, PERIOD, START - 4 * PERIOD, START, RIPPLE_PERIOD)


def test_lane_displacement_missing_node():
    data = lane_record(3e-12, 1e-12)
    del data["out"]
    with pytest.raises(KeyError):
        loop.lane_displacement(data, ("in", "out"), VDD, PERIOD, START - 4 * PERIOD, START, RIPPLE_PERIOD)


def test_ripple_top_keeps_one_lane_whole():
    top = loop.loop_top("ripple")
    assert "dqs_in0" in top.ports and "dqs_out0" in top.ports and "sel0_3" in top.ports
    assert "dqs_in1" not in top.ports and "sel3_0" not in top.ports
    assert top.text.count("slave_lane") == 1 and "slave_lane" in top.parents
    with pytest.raises(ValueError):
        loop_tops.reduced_top("dll_ripple", whole=("xlane7",))


def test_ripple_deck_rides_the_supply():
    top = loop.loop_top("ripple")
    divider = {"levels": {"xtop.xdivider.q1": 0.0, "clk_div4": 0.7}}
    deck = loop.inlock_deck(loop.spice.corner("tt"), PERIOD, 0.33, 1, 9, 0x4404, 30e-9, 4e-12, top, divider,
                            supply="sin({vdd} 0.02 5e+07 4.5e-09)")
    lines = deck.split("\n")
    assert "vsupply vdd 0 sin({vdd} 0.02 5e+07 4.5e-09)" in lines
    assert any(line.startswith("vref ref_in_source 0 pulse(0 {vdd} ") for line in lines)
    # the divider runs from the start, line_en rises with the logic's first outputs and the lane from the first edge
    assert "vdiv_rst div_rst_n 0 {vdd}" in lines and ".ic v(xtop.xdivider.q1)=0.00000 v(clk_div4)=0.70000" in lines
    assert "vlogic_line_en line_en_drive 0 pwl(0 0 1.00000e-11 0 2.50000e-11 {vdd})" in lines
    assert any(line.startswith(f"vdqs0 dqs_in0_source 0 pulse(0 {{vdd}} {100e-12:.4e}") for line in lines)
    assert "vlogic_sel0_2 sel0_2_drive 0 0.7" in lines and "vlogic_preset_en preset_en_drive 0 0" in lines
    assert "dqs_in1" not in deck and "cstrobe1" not in deck and "sel1_0" not in deck
    # the whole top keeps its four lanes and its clean supply
    whole = loop.inlock_deck(loop.spice.corner("tt"), PERIOD, 0.33, 1, 9, 0x4404, 30e-9, 4e-12,
                             loop.loop_top("whole"), divider)
    assert "vsupply vdd 0 {vdd}" in whole.split("\n") and "cstrobe3 dqs_out3 0 20f" in whole and "vdqs3 " in whole


RECORD = {"power_mw": 0.12, "clock_mhz": 625, "corner": "typical", "activity": "0.1 on every input",
          "run": "make flow-record at commit 0000000"}


def logic_record(monkeypatch, tmp_path, record):
    """The logic's power read from a file in tmp_path, holding record where it is given."""
    path = tmp_path / "logic_power.json"
    if record is not None:
        path.write_text(json.dumps({**record, "digest": logic_power.digest()}))
    monkeypatch.setattr(logic_power, "recorded", functools.partial(logic_power.recorded, path))


def test_power_parts_add_up():
    parts = loop.power_parts(1.9, RECORD, 2.5e9)
    assert parts == {"transistors": 1.9, "logic": 0.12, "total": pytest.approx(2.02)}


def test_power_parts_refuse_a_bad_record():
    for key in RECORD:
        with pytest.raises(RuntimeError):
            loop.power_parts(1.9, {name: value for name, value in RECORD.items() if name != key}, 2.5e9)
    with pytest.raises(RuntimeError):
        loop.power_parts(1.9, RECORD, 1.25e9)
    with pytest.raises(RuntimeError):
        loop.power_parts(1.9, {**RECORD, "power_mw": math.nan}, 2.5e9)
    with pytest.raises(ValueError):
        loop.power_parts(1.9, {**RECORD, "power_mw": "n/a"}, 2.5e9)


def test_print_power_sums_at_tt(monkeypatch, capsys, tmp_path):
    logic_record(monkeypatch, tmp_path, RECORD)
    loop.print_power(1.9, loop.spice.corner("tt"), 2.5e9)
    printed = capsys.readouterr().out.split("\n")
    assert "power_transistors_mw = 1.9000" in printed and "power_logic_mw = 0.1200" in printed
    assert "power_mw = 2.0200" in printed
    assert any(line.startswith("logic power record: make flow-record at commit 0000000") for line in printed)


def test_print_power_without_the_logic_record_fails(monkeypatch, capsys, tmp_path):
    logic_record(monkeypatch, tmp_path, None)
    with pytest.raises(RuntimeError):
        loop.print_power(1.9, loop.spice.corner("tt"), 2.5e9)
    assert "power_mw" not in capsys.readouterr().out.replace("power_transistors_mw", "")


def test_print_power_at_another_clock_fails(monkeypatch, capsys, tmp_path):
    logic_record(monkeypatch, tmp_path, {**RECORD, "clock_mhz": 312.5})
    with pytest.raises(RuntimeError):
        loop.print_power(1.9, loop.spice.corner("tt"), 2.5e9)


def test_print_power_elsewhere_gives_the_transistors_alone(monkeypatch, capsys, tmp_path):
    logic_record(monkeypatch, tmp_path, None)
    loop.print_power(1.9, loop.spice.corner("slow"), 2.5e9)
    assert capsys.readouterr().out == "power_transistors_mw = 1.9000\n"
