import functools
import numpy as np
import pytest

import jitter
import measure

# absolute tolerance off, since the figures here are far below pytest's default of 1e-12
approx = functools.partial(pytest.approx, rel=1e-6, abs=0)

VDD = 0.7
DELAYS = {"rise": 223e-12, "fall": 222e-12}


def write_spectrum(path, frequency, density, header="frequency onoise_spectrum"):
    rows = "\n".join(f"{f:.12e} {d:.12e}" for f, d in zip(frequency, density))
    path.write_text(f"{header}\n{rows}\n")


def test_spectrum_reads_and_refuses_bad_records(tmp_path):
    frequency = np.array([1e4, 1e5, 1e6])
    write_spectrum(tmp_path / "good.txt", frequency, [3e-12, 2e-12, 1e-12])
    read_frequency, density = jitter.read_spectrum(tmp_path / "good.txt", 3)
    assert read_frequency == approx(frequency)
    assert density == approx([3e-12, 2e-12, 1e-12])
    with pytest.raises(ValueError):
        jitter.read_spectrum(tmp_path / "missing.txt")
    with pytest.raises(ValueError):
        jitter.read_spectrum(tmp_path / "good.txt", 4)
    write_spectrum(tmp_path / "header.txt", frequency, [1, 1, 1], header="time v(out)")
    with pytest.raises(ValueError):
        jitter.read_spectrum(tmp_path / "header.txt")
    (tmp_path / "garbled.txt").write_text("frequency onoise_spectrum\n1e4 3e-12\n1e5 nan?\n")
    with pytest.raises(ValueError):
        jitter.read_spectrum(tmp_path / "garbled.txt")
    write_spectrum(tmp_path / "falling.txt", frequency[::-1], [1, 1, 1])
    with pytest.raises(ValueError):
        jitter.read_spectrum(tmp_path / "falling.txt")


def test_split_recovers_white_and_flicker(tmp_path):
    frequency = np.array([1e4, 1e6, 1e8])
    white, flicker = 4e-24, 1e-20 * 1e4 / frequency
    write_spectrum(jitter.noise_file(tmp_path, 0, 0, "sense0"), frequency, np.sqrt(white + flicker))
    write_spectrum(jitter.noise_file(tmp_path, 1, 0, "sense0"), frequency,
                   np.sqrt(white + jitter.FLICKER_SCALE * flicker))
    read_frequency, read_white, read_flicker = jitter.split_noise(tmp_path, 0, "sense0", 3)
    assert read_white == approx([white] * 3, rel=1e-5)
    assert read_flicker == approx(flicker, rel=1e-5)
    write_spectrum(jitter.noise_file(tmp_path, 1, 0, "sense0"), frequency * 2, np.sqrt(white + flicker))
    with pytest.raises(ValueError):
        jitter.split_noise(tmp_path, 0, "sense0", 3)


def strobe_record(path, cycles, shifts=None):
    """dqs_out with 2 ps ramps at each launch's path delay, plus shifts[(cycle, edge)]."""
    shifts = shifts or {}
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        for edge in jitter.EDGES:
            middle = jitter.launch(cycle, edge) + DELAYS[edge] + shifts.get((cycle, edge), 0.0)
            low, high = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
            points += [(middle - 1e-12, low), (middle + 1e-12, high)]
    end = jitter.launch(cycles, "rise") + DELAYS["rise"] + 50e-12
    points.append((end, points[-1][1]))
    path.write_text("time v(dqs_out)\n" + "\n".join(f"{t:.9e} {v:.6f}" for t, v in points) + "\n")
    return measure.read_wrdata(path, ["v(dqs_out)"])


def test_kick_shift_over_charge_against_the_unkicked_cycles_either_side(tmp_path):
    data = strobe_record(tmp_path / "path.txt", 5, {(1, "rise"): 0.5e-12, (3, "fall"): -0.2e-12})
    times = jitter.edge_times(data, VDD, DELAYS, 5)
    kicks = [jitter.Kick("cell", "rise", 0.5, 1, 0.0, 1e-17), jitter.Kick("cell", "fall", 0.5, 1, 0.0, 1e-17),
             jitter.Kick("tap", "fall", 0.5, 3, 0.0, 2e-17)]
    values = jitter.sensitivities(times, kicks)
    assert values == approx([5e4, 0.0, -1e4], abs=1e-3)
    with pytest.raises(ValueError):
        jitter.sensitivities(times, [jitter.Kick("cell", "rise", 0.5, 4, 0.0, 1e-17)])


def test_two_kicked_cycles_read_against_a_line_between_their_unkicked_neighbours(tmp_path):
    # the edges drift 0.3 ps a cycle, and cycle 2 is kicked 0.2 ps late
    shifts = {(cycle, edge): 0.3e-12 * cycle + (0.2e-12 if (cycle, edge) == (2, "rise") else 0.0)
              for cycle in range(5) for edge in jitter.EDGES}
    times = jitter.edge_times(strobe_record(tmp_path / "path.txt", 5, shifts), VDD, DELAYS, 5)
    kicks = [jitter.Kick("cell", "rise", 0.5, cycle, 0.0, 1e-17) for cycle in (1, 2)]
    assert jitter.sensitivities(times, kicks) == approx([0.0, 2e4], abs=1e-3)


def test_missing_strobe_edge_fails(tmp_path):
    data = strobe_record(tmp_path / "path.txt", 4)
    with pytest.raises(RuntimeError):
        jitter.edge_times(data, VDD, DELAYS, 5)


def test_bias_slopes_from_the_stepped_cycles(tmp_path):
    reads = {("vbn", 1): 1, ("vbn", -1): 2, ("vbp", 1): 3, ("vbp", -1): 4}
    slopes = {"vbn": -1.0e-9, "vbp": 0.4e-9}
    shifts = {(reads[(name, sign)], edge): sign * jitter.BIAS_STEP * slopes[name] * (2 if edge == "fall" else 1)
              for name in slopes for sign in (1, -1) for edge in jitter.EDGES}
    data = strobe_record(tmp_path / "path.txt", 6, shifts)
    found = jitter.bias_slopes(jitter.edge_times(data, VDD, DELAYS, 6), reads)
    assert found[("rise", "vbn")] == approx(-1.0e-9, rel=1e-3)
    assert found[("rise", "vbp")] == approx(0.4e-9, rel=1e-3)
    assert found[("fall", "vbn")] == approx(-2.0e-9, rel=1e-3)


def test_floor_from_unkicked_cycles(tmp_path):
    data = strobe_record(tmp_path / "path.txt", 9, {(5, "rise"): 30e-15})
    times = jitter.edge_times(data, VDD, DELAYS, 9)
    kicks = [jitter.Kick("cell", edge, 0.5, 4, 0.0, 1e-17) for edge in jitter.EDGES]
    # unkicked cycles 3 and 5 to 8, evenly spaced from 5: cycle 6 reads 15 fs early of 5 and 7 on the rising edge
    floor = jitter.numeric_floor(times, kicks, 9)
    spread = [-15e-15, 0.0, 0.0, 0.0]
    assert floor == approx(np.sqrt(np.mean(np.square(spread))), rel=1e-3)


def found_instants():
    return [(node, edge, level, 1e-12 * index, {}) for index, (node, edge, level) in
            enumerate((node, edge, level) for node, *_ in jitter.KICKED for edge in jitter.EDGES
                      for level in jitter.LEVELS)]


def test_plan_pairs_the_edges_in_every_other_cycle_and_adds_the_linearity_kicks():
    kicks, free = jitter.plan(found_instants())
    per_edge = len(jitter.KICKED) * len(jitter.LEVELS) + 1
    assert len(kicks) == 2 * per_edge
    cycles = sorted({kick.cycle for kick in kicks})
    assert cycles == [jitter.WARMUP + 1 + 3 * (index // 2) + index % 2 for index in range(per_edge)]
    assert all(sorted(kick.edge for kick in kicks if kick.cycle == cycle) == ["fall", "rise"] for cycle in cycles)
    assert free == cycles[-1] + 3
    doubled = [kick for kick in kicks if kick.charge != jitter.node_entry(kick.node)[3]]
    assert [(kick.node, kick.level) for kick in doubled] == [(jitter.LINEAR_NODE, 0.5)] * 2
    assert all(kick.charge == approx(jitter.LINEAR_SCALE * jitter.node_entry(kick.node)[3]) for kick in doubled)
    with pytest.raises(ValueError):
        jitter.plan([entry for entry in found_instants() if entry[0] != jitter.LINEAR_NODE])


def test_linearity_ratio():
    kicks = [jitter.Kick("cell", edge, 0.5, 5, 0.0, charge) for edge in jitter.EDGES for charge in (1e-17, 2e-17)]
    ratios = jitter.linearity(kicks, [2.0e4, 1.8e4, 3.0e4, 3.3e4])
    assert ratios == approx({"rise": 0.9, "fall": 1.1})


def test_kick_pulse_carries_its_charge():
    kick = jitter.Kick("cell", "rise", 0.5, 5, 100e-12, 2e-17)
    words = jitter.kick_points([kick]).split()
    times, currents = np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)
    assert np.trapezoid(currents, times) == approx(2e-17)
    assert np.trapezoid(currents * times, times) / 2e-17 == approx(100e-12)


def test_node_transition_toward_each_edge():
    assert jitter.node_edge("cell", "rise") == "rise"
    assert jitter.node_edge("input_middle", "rise") == "fall"
    assert jitter.node_edge("strobe_middle", "fall") == "rise"


def test_filter_record_reads_and_refuses_a_garbled_one(tmp_path):
    names = ["filter_real_rise", "filter_imag_rise", "filter_real_fall", "filter_imag_fall"]
    (tmp_path / "filter.txt").write_text("frequency " + " ".join(names) + "\n1e4 1 -0.1 0.9 -0.2\n1e5 0.5 -0.5 0.4 -0.4\n")
    frequency, responses = jitter.read_filter(tmp_path / "filter.txt", names, 2)
    assert frequency == approx([1e4, 1e5])
    assert responses["fall"] == approx([0.9 - 0.2j, 0.4 - 0.4j])
    (tmp_path / "short.txt").write_text("frequency " + " ".join(names) + "\n1e4 1 -0.1 0.9\n")
    with pytest.raises(ValueError):
        jitter.read_filter(tmp_path / "short.txt", names, 1)
    with pytest.raises(ValueError):
        jitter.read_filter(tmp_path / "missing.txt", names, 1)


@pytest.mark.parametrize("larger", jitter.EDGES)
def test_worst_edge_in_either_order(larger):
    grid = np.array([0.0, 1.0])
    densities = {edge: {"lane": np.full(2, 4.0 if edge == larger else 1.0), "pump": np.full(2, 0.0)}
                 for edge in jitter.EDGES}
    edge, parts, total = jitter.worst(densities, grid)
    assert edge == larger
    assert total == approx(2.0)
    assert parts == approx({"lane": 2.0, "pump": 0.0})


def test_kick_run_falls_back_to_a_smaller_step_where_ngspice_gives_up(tmp_path, monkeypatch):
    decks = []

    def simulate(self, body, parents):
        decks.append((self.folder.name, body))
        if len(decks) == 1:
            raise jitter.spice.StepTooSmall("ngspice found the time step too small")
        tran = next(line for line in body.split("\n") if line.startswith("tran "))
        step, stop = float(tran.split()[4]), float(tran.split()[2])
        time = np.arange(0, stop, step / 4)
        # a clean strobe: rising at launch + 223 ps, falling half a period later
        phase = (time - jitter.launch(0, "rise") - DELAYS["rise"]) % jitter.PERIOD
        volts = np.where(phase < jitter.PERIOD / 2, VDD, 0.0)
        (self.folder / "path.txt").write_text("time v(dqs_out)\n" + "\n".join(f"{t:.12e} {v:g}" for t, v in zip(time, volts)))
        return ""

    monkeypatch.setattr(jitter.spice.Run, "simulate", simulate)
    def deck(corner, band, vctrl, cycles, saved, kicks=(), shifts=("0", "0"), step=jitter.STEP):
        return f".control\ntran {step / 10:.3e} {cycles * jitter.PERIOD + jitter.START:.6e} 0 {step:.3e}\n.endc"

    monkeypatch.setattr(jitter, "transient_deck", deck)
    kicks = [jitter.Kick("cell", "rise", 0.5, 5, jitter.launch(5, "rise") + 50e-12, 0.02e-15)]
    gammas, _, _, step = jitter.kick_run(tmp_path, jitter.spice.corner("tt"), 1, 0.33, kicks, 10, DELAYS)
    assert [name for name, _ in decks] == ["jitter_kicks", "jitter_kicks_1"]
    assert step == approx(1.5e-12)
    assert f"0 {1.5e-12:.3e}" in decks[1][1]
    assert gammas.shape == (1,)


def test_noise_runs_dealt_to_chunks_keep_their_order_within_each():
    places = jitter.chunk_places(7, 3)
    assert places == [(0, 0), (1, 0), (2, 0), (0, 1), (1, 1), (2, 1), (0, 2)]
    # every run has its own place
    assert len(set(places)) == 7
    with pytest.raises(ValueError):
        jitter.chunk_places(2, 3)
