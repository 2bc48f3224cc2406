import pytest

from model import control
from model.control import DllControl, Inputs

EARLY = (1, 0, 0)
INSIDE = (0, 1, 0)
LATE = (0, 0, 1)
SEARCH_STEP = control.RESET_CYCLES + control.SETTLE_CYCLES + control.SAMPLES


def started():
    """Mirror out of reset and its synchroniser, at the first cycle of the reset wait."""
    logic = DllControl()
    logic.step(Inputs(rst_n=0))
    for _ in range(2):
        logic.step(Inputs())
    assert logic.search_state == control.WAIT
    return logic


def run(logic, flags, cycles, **register):
    """Flags are what the detector shows while line_en is high; a held detector shows none."""
    for _ in range(cycles):
        shown = flags(logic) if callable(flags) else flags
        logic.step(Inputs(1, *(shown if logic.line_en else (0, 0, 0)), **register))


def until(logic, flags, predicate, limit=2000):
    for cycle in range(limit):
        if predicate(logic):
            return cycle
        run(logic, flags, 1)
    raise AssertionError("condition never met")


def band_flags(late_band):
    return lambda logic: LATE if logic.band >= late_band else EARLY


def test_pump_table_order(tmp_path):
    source = tmp_path / "dll_regs.sv"
    source.write_text("localparam logic [31:0] PUMP_RESET = {4'd4, 4'd5, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'd11};")
    assert control.pump_reset_table(source) == [11, 9, 8, 7, 6, 5, 5, 4]
    assert control.pack_table([11, 9, 8, 7, 6, 5, 5, 4]) == 0x4556789B


def test_pump_table_from_rtl():
    codes = control.pump_reset_table()
    assert len(codes) == 8 and all(0 < code < 16 for code in codes)


@pytest.mark.parametrize("text", ["", "localparam logic [31:0] PUMP_RESET = {4'd4, 4'd5};"])
def test_pump_table_garbled(tmp_path, text):
    source = tmp_path / "dll_regs.sv"
    source.write_text(text)
    with pytest.raises(ValueError):
        control.pump_reset_table(source)


def test_reset_wait_then_search():
    logic = started()
    run(logic, EARLY, control.WAIT_CYCLES - 1)
    assert logic.preset_en and not logic.line_en and logic.search_state == control.WAIT
    run(logic, EARLY, 1)
    assert logic.search_state == control.DETECTOR_RESET and logic.band == 0 and not logic.line_en
    run(logic, EARLY, control.RESET_CYCLES)
    assert logic.search_state == control.SETTLE and logic.line_en and logic.preset_en


def test_search_steps_to_first_late_band():
    logic = started()
    run(logic, band_flags(3), control.WAIT_CYCLES + 4 * SEARCH_STEP)
    assert logic.search_state == control.LOOP and logic.band == 3
    assert not logic.preset_en and logic.line_en and logic.pump_code == control.pump_reset_table()[3]


def test_band_zero_late_is_kept():
    # band 1 is read too, and band 0 kept when band 1 is not early either
    logic = started()
    run(logic, LATE, control.WAIT_CYCLES + SEARCH_STEP)
    assert logic.band == 1 and logic.check
    run(logic, LATE, SEARCH_STEP + control.START_CYCLES)
    assert logic.search_state == control.LOOP and logic.band == 0 and not logic.cal_fail


def test_band_zero_under_half_period_goes_on():
    # band 0 reads not early on the line's low half, band 1 early: the search goes on to band 3
    logic = started()
    run(logic, lambda logic: EARLY if 1 <= logic.band < 3 else LATE, control.WAIT_CYCLES + 4 * SEARCH_STEP)
    assert logic.search_state == control.LOOP and logic.band == 3 and not logic.check


def test_majority_of_eight():
    # four early samples of eight are no majority, and band 0 then goes to band 1 to check; five step up
    for early_samples, check in ((4, 1), (5, 0)):
        logic = started()
        run(logic, LATE, control.WAIT_CYCLES + control.RESET_CYCLES + control.SETTLE_CYCLES - 2)
        run(logic, EARLY, early_samples)
        run(logic, LATE, control.SAMPLES + 2 - early_samples)
        assert logic.band == 1 and logic.check == check


def test_cal_fail_past_band_seven():
    logic = started()
    run(logic, EARLY, control.WAIT_CYCLES + 8 * SEARCH_STEP - 1)
    assert not logic.cal_fail
    run(logic, EARLY, 1)
    assert logic.cal_fail and logic.band == 7 and logic.search_state == control.FAIL
    run(logic, EARLY, 500)
    assert logic.cal_fail and logic.preset_en and not logic.line_en


def test_lock_after_sixteen_in_window():
    logic = started()
    run(logic, band_flags(2), control.WAIT_CYCLES + 3 * SEARCH_STEP)
    assert logic.search_state == control.LOOP
    # two cycles of synchroniser, then fifteen samples are not enough
    run(logic, INSIDE, 2 + 15)
    assert not logic.locked
    run(logic, INSIDE, 1)
    assert logic.locked


@pytest.mark.parametrize("side, band", [(EARLY, 3), (LATE, 1), (LATE, 0)])
def test_loss_of_lock_hops_toward_its_side(side, band):
    logic = started()
    run(logic, band_flags(band), control.WAIT_CYCLES + (band + 1) * SEARCH_STEP)
    until(logic, INSIDE, lambda logic: logic.locked)
    run(logic, INSIDE, 5)
    run(logic, side, 2 + control.LOSS_SAMPLES - 1)
    assert logic.locked and logic.band == band
    run(logic, side, 1)
    expected = min(max(band + (1 if side == EARLY else -1), 0), 7)
    assert not logic.locked and logic.band == expected and logic.preset_en and not logic.line_en
    assert logic.search_state == control.DETECTOR_RESET and logic.loss


def test_loss_is_sticky_until_written_with_one():
    logic = started()
    run(logic, LATE, control.WAIT_CYCLES + SEARCH_STEP)
    until(logic, INSIDE, lambda logic: logic.locked)
    until(logic, EARLY, lambda logic: not logic.locked)
    run(logic, INSIDE, 1, reg_addr=control.STATUS, reg_wdata=0xFFFD, reg_we=1)
    assert logic.loss
    run(logic, INSIDE, 1, reg_addr=control.STATUS, reg_wdata=0x0002, reg_we=1)
    assert not logic.loss


def test_lock_time_out():
    # alternating sides give no majority, no lock and no loss, so only the time-out ends it
    logic = started()
    run(logic, EARLY, control.WAIT_CYCLES)
    assert logic.search_state == control.DETECTOR_RESET
    sides = iter([EARLY, LATE] * 1000)
    cycles = until(logic, lambda logic: next(sides), lambda logic: logic.cal_fail)
    assert cycles == control.TIMEOUT_CYCLES
    assert logic.search_state == control.FAIL and logic.band == 0 and not logic.locked
    assert 2 + control.WAIT_CYCLES + control.TIMEOUT_CYCLES <= 1000 // 4


def test_restore_starts_the_loop_at_band():
    logic = started()
    run(logic, INSIDE, 3)
    run(logic, INSIDE, 1, reg_addr=control.BAND, reg_wdata=5, reg_we=1)
    run(logic, INSIDE, 1, reg_addr=control.CTRL, reg_wdata=0x0005, reg_we=1)
    run(logic, INSIDE, 1)
    assert logic.search_state == control.START and logic.band == 5 and logic.preset_en and not logic.line_en
    run(logic, INSIDE, control.START_CYCLES)
    assert logic.search_state == control.LOOP and not logic.preset_en and logic.line_en
    run(logic, INSIDE, 2, reg_addr=control.CTRL)
    assert logic.reg_rdata == 0x0001


def locked_in_band_two():
    logic = started()
    run(logic, band_flags(2), control.WAIT_CYCLES + 3 * SEARCH_STEP)
    until(logic, INSIDE, lambda logic: logic.locked)
    return logic


def test_lanes_ready_after_lane_settle_cycles_of_lock():
    logic = locked_in_band_two()
    assert not logic.lanes_ready
    run(logic, INSIDE, control.LANE_SETTLE - 1)
    assert logic.locked and not logic.lanes_ready
    run(logic, INSIDE, 1)
    assert logic.lanes_ready and logic.outputs()["lanes_ready"] == 1
    run(logic, INSIDE, 2, reg_addr=control.STATUS)
    assert logic.reg_rdata >> 9 == 1 and logic.reg_rdata & 1


def test_lanes_ready_falls_with_locked_on_a_hop():
    logic = locked_in_band_two()
    run(logic, INSIDE, control.LANE_SETTLE + 10)
    assert logic.lanes_ready
    run(logic, EARLY, 2 + control.LOSS_SAMPLES - 1)
    assert logic.locked and logic.lanes_ready
    run(logic, EARLY, 1)
    assert not logic.locked and not logic.lanes_ready and logic.band == 3


@pytest.mark.parametrize("write", [0x0000, 0x0003])
def test_lanes_ready_falls_with_locked_on_disable_and_restart(write):
    logic = locked_in_band_two()
    run(logic, INSIDE, control.LANE_SETTLE)
    assert logic.lanes_ready
    run(logic, INSIDE, 1, reg_addr=control.CTRL, reg_wdata=write, reg_we=1)
    assert logic.lanes_ready
    falls = until(logic, INSIDE, lambda logic: not logic.locked)
    assert falls <= 2 and not logic.lanes_ready


def test_lanes_ready_count_restarts_after_a_short_lock():
    # a loss before the lanes settle leaves no credit for the next lock
    logic = locked_in_band_two()
    run(logic, INSIDE, control.LANE_SETTLE // 2)
    until(logic, EARLY, lambda logic: not logic.locked)
    until(logic, band_flags(4), lambda logic: logic.search_state == control.LOOP)
    until(logic, INSIDE, lambda logic: logic.locked)
    run(logic, INSIDE, control.LANE_SETTLE - 1)
    assert logic.locked and not logic.lanes_ready
    run(logic, INSIDE, 1)
    assert logic.lanes_ready


def test_lanes_ready_low_after_reset():
    logic = locked_in_band_two()
    run(logic, INSIDE, control.LANE_SETTLE)
    assert logic.lanes_ready
    logic.step(Inputs(rst_n=0))
    assert not logic.lanes_ready and logic.settle_count == 0
    run(logic, INSIDE, 4, reg_addr=control.STATUS)
    assert logic.reg_rdata == control.WAIT << 6
