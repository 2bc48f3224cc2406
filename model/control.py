"""Cycle-for-cycle mirror of dll_ctrl on clk_div4: same states, counters and registers as rtl/."""

import re
from dataclasses import dataclass, field
from pathlib import Path

RTL = Path(__file__).resolve().parent.parent / "rtl"

WAIT_CYCLES = 32
RESET_CYCLES = 2
SETTLE_CYCLES = 4
SAMPLES = 8
START_CYCLES = 2
LOCK_SAMPLES = 16
LOSS_SAMPLES = 32
TIMEOUT_CYCLES = 208
LANE_SETTLE = 128

# search state codes, as read in STATUS[8:6]
WAIT, OFF, DETECTOR_RESET, SETTLE, SAMPLE, START, LOOP, FAIL = range(8)
IDLE = WAIT

# reset_seq states
SEQ_OFF, SEQ_WAIT, SEQ_RUN = range(3)

CTRL, BAND, STATUS, TAP, PUMP_LO, PUMP_HI = range(6)


def pump_reset_table(path=RTL / "dll_regs.sv"):
    """Pump codes of bands 0 to 7 from the reset table in the RTL."""
    text = Path(path).read_text()
    match = re.search(r"PUMP_RESET\s*=\s*\{([^}]*)\}", text)
    if not match:
        raise ValueError(f"no PUMP_RESET table in {path}")
    codes = [int(value) for value in re.findall(r"4'd(\d+)", match.group(1))]
    if len(codes) != 8:
        raise ValueError(f"PUMP_RESET in {path} has {len(codes)} entries, not 8")
    return codes[::-1]


def pack_table(codes):
    return sum((code & 0xF) << (4 * band) for band, code in enumerate(codes))


@dataclass
class Inputs:
    rst_n: int = 1
    early: int = 0
    in_window: int = 0
    late: int = 0
    reg_addr: int = 0
    reg_wdata: int = 0
    reg_we: int = 0


@dataclass
class DllControl:
    pump_reset: list = field(default_factory=pump_reset_table)

    def __post_init__(self):
        self.reset()

    def reset(self):
        # reset synchroniser
        self.reset_meta = 0
        self.reset_sync = 0
        self._reset_flops()

    def _reset_flops(self):
        self.flag_meta = (0, 0, 0)
        self.flags = (0, 0, 0)

        # dll_regs
        self.enable = 1
        self.hold = 0
        self.restart = 0
        self.restore = 0
        self.restore_band = 0
        self.tap_sel = 0x4444
        self.pump_table = pack_table(self.pump_reset)
        self.loss = 0
        self.reg_rdata = 0

        # reset_seq
        self.seq_state = SEQ_WAIT
        self.seq_count = 0

        # band_search
        self.state = IDLE
        self.band = 0
        self.count = 0
        self.early_count = 0
        self.check = 0
        self.preset_en = 1
        self.line_en = 0
        self.cal_fail = 0

        # lock_detect
        self.in_count = 0
        self.early_run = 0
        self.late_run = 0
        self.locked = 0
        self.timer = 0

        # lanes' settling count
        self.settle_count = 0

    @property
    def pump_code(self):
        return (self.pump_table >> (4 * self.band)) & 0xF

    @property
    def lanes_ready(self):
        return int(bool(self.locked) and self.settle_count == LANE_SETTLE)

    @property
    def search_state(self):
        if self.state == IDLE:
            return WAIT if self.seq_state == SEQ_WAIT else OFF
        return self.state

    def outputs(self):
        return {
            "band": self.band,
            "pump_code": self.pump_code,
            "preset_en": self.preset_en,
            "line_en": self.line_en,
            "tap_sel": self.tap_sel,
            "locked": self.locked,
            "lanes_ready": self.lanes_ready,
            "cal_fail": self.cal_fail,
            "reg_rdata": self.reg_rdata,
            "state": self.state,
        }

    def step(self, inputs):
        """One rising clk edge with the inputs held before it."""
        if not inputs.rst_n:
            self.reset()
            return
        if not self.reset_sync:
            self.reset_sync, self.reset_meta = self.reset_meta, 1
            return
        self._edge(inputs)

    def _edge(self, inputs):
        early, in_window, late = self.flags

        # reset_seq
        seq_next = self.seq_state
        start_search = start_restore = rewait = False
        if not self.enable:
            seq_next = SEQ_OFF
        elif self.restore:
            seq_next = SEQ_RUN
            start_restore = True
        elif self.restart or self.seq_state == SEQ_OFF:
            seq_next = SEQ_WAIT
            rewait = True
        elif self.seq_state == SEQ_WAIT and self.seq_count == WAIT_CYCLES - 1:
            seq_next = SEQ_RUN
            start_search = True
        halt = seq_next != SEQ_RUN

        # lock_detect, the part that band_search reads
        loop = self.state == LOOP
        active = loop and not self.hold
        valid = early or in_window or late
        lock_event = active and in_window and not self.locked and self.in_count == LOCK_SAMPLES - 1
        hop_up = active and not in_window and early and self.early_run == LOSS_SAMPLES - 1
        hop_down = active and not in_window and not early and late and self.late_run == LOSS_SAMPLES - 1
        lost = self.locked and (hop_up or hop_down)
        running = self.state not in (IDLE, FAIL)
        timer_run = running and not self.locked and not (loop and self.hold)
        timeout = timer_run and not lock_event and self.timer == TIMEOUT_CYCLES - 1

        # band_search
        state_next = self.state
        band_next = self.band
        count_next = (self.count + 1) & 7
        early_next = self.early_count
        check_next = self.check
        if halt:
            state_next, count_next = IDLE, 0
        elif start_restore:
            state_next, band_next, count_next, check_next = START, self.restore_band, 0, 0
        elif start_search:
            state_next, band_next, count_next, check_next = DETECTOR_RESET, 0, 0, 0
        elif timeout:
            state_next, count_next = FAIL, 0
        elif self.state == DETECTOR_RESET:
            if self.count == RESET_CYCLES - 1:
                state_next, count_next = SETTLE, 0
        elif self.state == SETTLE:
            if self.count == SETTLE_CYCLES - 1:
                state_next, count_next, early_next = SAMPLE, 0, 0
        elif self.state == SAMPLE:
            early_next = self.early_count + early
            if self.count == SAMPLES - 1:
                count_next, check_next = 0, 0
                if early_next > SAMPLES // 2:
                    if self.band == 7:
                        state_next = FAIL
                    else:
                        state_next, band_next = DETECTOR_RESET, self.band + 1
                elif self.band == 0 and not self.check:
                    # band 0 also reads not early when its line is under half a period, so band 1 decides
                    state_next, band_next, check_next = DETECTOR_RESET, 1, 1
                elif self.check:
                    state_next, band_next = START, 0
                else:
                    state_next = LOOP
        elif self.state == START:
            if self.count == START_CYCLES - 1:
                state_next, count_next = LOOP, 0
        elif self.state == LOOP:
            count_next = 0
            if hop_up:
                if self.band == 7:
                    state_next = FAIL
                else:
                    state_next, band_next = DETECTOR_RESET, self.band + 1
            elif hop_down:
                state_next = DETECTOR_RESET
                band_next = max(self.band - 1, 0)
        else:
            count_next = 0

        # lock_detect counters and timer
        if not (loop and state_next == LOOP):
            in_count = early_run = late_run = locked = 0
        else:
            in_count, early_run, late_run, locked = self.in_count, self.early_run, self.late_run, self.locked
            if active and valid:
                if in_window:
                    in_count = min(in_count + 1, LOCK_SAMPLES)
                    early_run = late_run = 0
                    if lock_event:
                        locked = 1
                elif early:
                    in_count, early_run, late_run = 0, early_run + 1, 0
                else:
                    in_count, early_run, late_run = 0, 0, late_run + 1
        if start_search or start_restore or lost:
            timer = 0
        elif timer_run:
            timer = (self.timer + 1) & 0xFF
        else:
            timer = self.timer

        # band_search outputs, from the next state and the hold bit before the edge
        self.line_en = int(state_next in (SETTLE, SAMPLE) or (state_next == LOOP and not self.hold))
        self.preset_en = int(state_next != LOOP)
        self.cal_fail = int(state_next == FAIL)

        # dll_regs
        read = {
            CTRL: self.hold << 3 | self.enable,
            BAND: self.band,
            STATUS: (self.lanes_ready << 9 | self.search_state << 6 | self.band << 3 | self.cal_fail << 2
                     | self.loss << 1 | self.locked),
            TAP: self.tap_sel,
            PUMP_LO: self.pump_table & 0xFFFF,
            PUMP_HI: self.pump_table >> 16,
        }
        self.reg_rdata = read.get(inputs.reg_addr, 0)
        write_ctrl = inputs.reg_we and inputs.reg_addr == CTRL
        restart = int(bool(write_ctrl and inputs.reg_wdata & 2))
        restore = int(bool(write_ctrl and inputs.reg_wdata & 4))
        if lost:
            self.loss = 1
        elif inputs.reg_we and inputs.reg_addr == STATUS and inputs.reg_wdata & 2:
            self.loss = 0
        if inputs.reg_we:
            if inputs.reg_addr == CTRL:
                self.enable = inputs.reg_wdata & 1
                self.hold = inputs.reg_wdata >> 3 & 1
            elif inputs.reg_addr == BAND:
                self.restore_band = inputs.reg_wdata & 7
            elif inputs.reg_addr == TAP:
                self.tap_sel = inputs.reg_wdata & 0xFFFF
            elif inputs.reg_addr == PUMP_LO:
                self.pump_table = (self.pump_table & 0xFFFF0000) | (inputs.reg_wdata & 0xFFFF)
            elif inputs.reg_addr == PUMP_HI:
                self.pump_table = (self.pump_table & 0xFFFF) | (inputs.reg_wdata & 0xFFFF) << 16

        # register updates
        if not self.locked:
            self.settle_count = 0
        elif self.settle_count != LANE_SETTLE:
            self.settle_count += 1
        if rewait or seq_next != SEQ_WAIT:
            self.seq_count = 0
        else:
            self.seq_count = (self.seq_count + 1) % WAIT_CYCLES
        self.seq_state = seq_next
        self.state, self.band, self.count, self.early_count = state_next, band_next, count_next, early_next
        self.check = check_next
        self.in_count, self.early_run, self.late_run, self.locked, self.timer = in_count, early_run, late_run, locked, timer
        self.restart, self.restore = restart, restore
        self.flags = self.flag_meta
        self.flag_meta = (inputs.early & 1, inputs.in_window & 1, inputs.late & 1)
