import numpy as np
import pytest

import mux_post

VDD = 0.7
SLOT = 250e-12
SKEW = 30e-12
EDGE = 15e-12
CHANGES = 128
FIRST_LOW = 200e-12
STROBE_EDGE = FIRST_LOW + CHANGES * SLOT + 300e-12
FIRST_HIGH = STROBE_EDGE + 15 * 25e-12 + 45e-12 + 400e-12
STOP = FIRST_HIGH + CHANGES * SLOT + 300e-12
STEP = 5e-12


# path records

def path_line(code, rise_delay, fall_delay, swapped=False, edge=11e-12):
    rise_in, fall_in = 500e-12 + 25e-12 * code, 700e-12 + 25e-12 * code
    rise_out, rise_wrong = rise_in + rise_delay, rise_in + rise_delay + 200e-12
    fall_out, fall_wrong = fall_in + fall_delay, fall_in + fall_delay + 200e-12
    if swapped:
        rise_out, rise_wrong = rise_wrong, rise_out
        fall_out, fall_wrong = fall_wrong, fall_out
    values = [rise_in, rise_out, rise_wrong, fall_in, fall_out, fall_wrong,
              rise_out - edge / 2, rise_out + edge / 2, fall_out - edge / 2, fall_out + edge / 2]
    return f"path {code} " + " ".join(f"{value:.6g}" for value in values)


def write_paths(path, delays, swapped=()):
    path.write_text("\n".join(path_line(code, rise, fall, code in swapped) for code, (rise, fall) in delays.items()) + "\n")
    return path


DELAYS = {0: (80e-12, 77e-12), 4: (80.5e-12, 76e-12), 1: (82e-12, 76.5e-12)}


def test_path_figures_known(tmp_path):
    figures = mux_post.path_figures(mux_post.read_paths(write_paths(tmp_path / "paths.txt", DELAYS)))
    assert figures["even_path_delay_ps"] == pytest.approx(80, abs=1e-3)
    assert figures["even_path_fall_ps"] == pytest.approx(77, abs=1e-3)
    assert figures["odd_path_delay_ps"] == pytest.approx(82, abs=1e-3)
    assert figures["path_skew_rise_ps"] == pytest.approx(0.5, abs=1e-3)
    assert figures["path_skew_fall_ps"] == pytest.approx(-1, abs=1e-3)
    assert figures["path_skew_ps"] == pytest.approx(1, abs=1e-3)
    assert figures["odd_offset_rise_ps"] == pytest.approx(2, abs=1e-3)
    assert figures["odd_offset_fall_ps"] == pytest.approx(-0.5, abs=1e-3)
    assert figures["odd_offset_ps"] == pytest.approx(2, abs=1e-3)
    assert figures["in_phase"] == 1
    assert figures["strobe_edge_ps"] == pytest.approx(11, abs=1e-2)


@pytest.mark.parametrize("tap4, worst", [((83e-12, 77.5e-12), 3), ((80.5e-12, 73e-12), 4)])
def test_path_skew_takes_the_worse_edge(tmp_path, tap4, worst):
    delays = dict(DELAYS)
    delays[4] = tap4
    figures = mux_post.path_figures(mux_post.read_paths(write_paths(tmp_path / "paths.txt", delays)))
    assert figures["path_skew_ps"] == pytest.approx(worst, abs=1e-3)


@pytest.mark.parametrize("tap1, worst", [((83e-12, 76.5e-12), 3), ((82e-12, 73e-12), 4)])
def test_odd_offset_takes_the_worse_edge(tmp_path, tap1, worst):
    delays = dict(DELAYS)
    delays[1] = tap1
    figures = mux_post.path_figures(mux_post.read_paths(write_paths(tmp_path / "paths.txt", delays)))
    assert figures["odd_offset_ps"] == pytest.approx(worst, abs=1e-3)


def test_strobe_edge_is_the_slowest(tmp_path):
    path = write_paths(tmp_path / "paths.txt", DELAYS)
    path.write_text(path.read_text().replace(path_line(4, *DELAYS[4]), path_line(4, *DELAYS[4], edge=17e-12)))
    assert mux_post.path_figures(mux_post.read_paths(path))["strobe_edge_ps"] == pytest.approx(17, abs=1e-2)


def test_swapped_polarity_reads_out_of_phase(tmp_path):
    figures = mux_post.path_figures(mux_post.read_paths(write_paths(tmp_path / "paths.txt", DELAYS, swapped=(1,))))
    assert figures["in_phase"] == 0


@pytest.mark.parametrize("text", [
    "",
    "path 0 1 2 3\n",
    "point 0 " + " ".join(["1e-10"] * 10) + "\n",
    "path zero " + " ".join(["1e-10"] * 10) + "\n",
    "path 0 " + " ".join(["1e-10"] * 9) + " high\n",
], ids=["empty", "short", "wrong tag", "code not a number", "time not a number"])
def test_garbled_path_record(tmp_path, text):
    path = tmp_path / "paths.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        mux_post.read_paths(path)


def test_repeated_and_missing_codes(tmp_path):
    path = write_paths(tmp_path / "paths.txt", DELAYS)
    path.write_text(path.read_text() + path_line(0, 80e-12, 77e-12) + "\n")
    with pytest.raises(ValueError, match="twice"):
        mux_post.read_paths(path)
    write_paths(path, {0: DELAYS[0], 4: DELAYS[4]})
    with pytest.raises(ValueError, match="no record"):
        mux_post.read_paths(path)


def test_missing_path_record(tmp_path):
    with pytest.raises(ValueError):
        mux_post.read_paths(tmp_path / "absent.txt")


def test_failed_measure_fails(tmp_path):
    path = write_paths(tmp_path / "paths.txt", DELAYS)
    lines = path.read_text().splitlines()
    words = lines[1].split()
    words[4] = "-1"
    lines[1] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="failed measure"):
        mux_post.path_figures(mux_post.read_paths(path))


# select run

def sequence():
    """The deck's order: change 2k to odd tap 2((k + k//8) mod 8) + 1, change 2k+1 to tap 2((k+1) mod 8)."""
    codes = [0]
    for j in range(CHANGES):
        k = j // 2
        codes.append(2 * ((k + k // 8) % 8) + 1 if j % 2 == 0 else 2 * ((k + 1) % 8))
    return codes


def bit_wave(codes_low, codes_high, bit):
    times, levels = [0.0], [(codes_low[0] >> bit) & 1]
    for first, codes, skew in ((FIRST_LOW, codes_low, bit * SKEW), (FIRST_HIGH, codes_high, (3 - bit) * SKEW)):
        for step, (before, after) in enumerate(zip(codes, codes[1:])):
            at = first + step * SLOT + skew
            times += [at, at + EDGE]
            levels += [(before >> bit) & 1, (after >> bit) & 1]
    return times, VDD * np.array(levels, dtype=float)


def write_select(path, runts=(), codes_low=None, codes_high=None, stop=STOP, end=STOP, drive_moves=1):
    """A select run as benches/mux.sp writes it, with bumps (time, volts) added to dqs_out."""
    codes_low = codes_low or sequence()
    codes_high = codes_high or sequence()
    time = np.arange(0, end + STEP / 2, STEP)
    drive0 = np.interp(time, [0, STROBE_EDGE, STROBE_EDGE + 45e-12], [VDD, VDD, 0])
    drive15_at = STROBE_EDGE + 15 * 25e-12
    drive15 = np.interp(time, [0, drive15_at, drive15_at + 45e-12], [0, 0, VDD])
    if drive_moves == 2:
        drive15 = np.maximum(drive15, np.interp(time, [0, 5e-9, 5.05e-9, 5.1e-9, 6e-9], [0, 0, VDD, 0, 0]))
    strobe = VDD - drive0
    for at, height in runts:
        strobe = strobe + np.interp(time, [0, at - 10e-12, at, at + 10e-12, end + 1], [0, 0, height, 0, 0])
    columns = [strobe, 0.999 * strobe]
    columns += [np.interp(time, *bit_wave(codes_low, codes_high, bit)) for bit in range(4)]
    columns += [drive0, drive15, np.full_like(time, stop)]
    header = "time " + " ".join(mux_post.COLUMNS)
    rows = np.column_stack([time] + columns)
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")
    return path


def select_figures(path):
    return mux_post.select_figures(mux_post.read_select(path), VDD)


def test_sequence_holds_every_change_once():
    codes = sequence()
    pairs = list(zip(codes, codes[1:]))
    assert len(pairs) == len(set(pairs)) == 128
    assert set(pairs) == mux_post.required_pairs()


def test_clean_run_has_no_runts(tmp_path):
    figures = select_figures(write_select(tmp_path / "select.txt"))
    assert figures["idle_runts"] == 0
    assert figures["idle_select_changes"] == 256
    assert figures["idle_excursion_mv"] < 1e-3
    assert figures["intermediate_codes"] > 256


def test_runts_of_each_sign_are_counted(tmp_path):
    # one up and one down while idle low, one down while idle high, one bump under the level, one while the line moves
    runts = [(5e-9, 0.1), (9e-9, -0.09), (50e-9, -0.2), (20e-9, 0.05), (STROBE_EDGE + 200e-12, 0.3)]
    figures = select_figures(write_select(tmp_path / "select.txt", runts=runts))
    assert figures["idle_runts"] == 3
    assert figures["idle_excursion_mv"] == pytest.approx(200, abs=1)


def test_runts_counts_each_excursion_once():
    time = np.arange(0, 1e-9, 1e-12)
    values = np.zeros_like(time)
    values[100:110] = 0.2
    values[300:302] = -0.1
    values[500:520] = 0.069
    values[990:] = 0.5
    count, largest = mux_post.runts(time, values, [(0.0, 1e-9, 0.0)], VDD)
    assert count == 3
    assert largest == pytest.approx(0.5)
    assert mux_post.runts(time, VDD - values, [(0.0, 1e-9, VDD)], VDD)[0] == 3


def test_unfinished_run_fails(tmp_path):
    with pytest.raises(ValueError, match="did not finish"):
        mux_post.read_select(write_select(tmp_path / "select.txt", end=STOP - 10e-9))


def test_missing_change_fails(tmp_path):
    codes = sequence()
    shortened = codes[:60] + codes[62:]
    with pytest.raises(ValueError, match="not seen"):
        select_figures(write_select(tmp_path / "select.txt", codes_high=shortened + [shortened[-1]] * 2))


def test_line_moving_twice_fails(tmp_path):
    with pytest.raises(ValueError, match="once"):
        select_figures(write_select(tmp_path / "select.txt", drive_moves=2))


def test_change_while_strobe_moves_fails(tmp_path):
    data = mux_post.read_select(write_select(tmp_path / "select.txt"))
    moving = (data["time"] > STROBE_EDGE + 100e-12) & (data["time"] < STROBE_EDGE + 400e-12)
    data["v(sel1)"][moving] = VDD
    with pytest.raises(ValueError, match="not idle"):
        mux_post.select_figures(data, VDD)


@pytest.mark.parametrize("damage", ["missing", "garbled", "short row", "no column"])
def test_damaged_select_record_fails(tmp_path, damage):
    path = write_select(tmp_path / "select.txt")
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        lines[500] = lines[500].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "short row":
        lines[500] = " ".join(lines[500].split()[:-1])
        path.write_text("\n".join(lines) + "\n")
    else:
        lines[0] = lines[0].replace("v(drive15)", "v(drive14)")
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        mux_post.read_select(path)
