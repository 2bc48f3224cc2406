"""Cases of the logic bench: dll_ctrl on Verilator in a closed loop around the phase-domain plant."""

import json
import os
from pathlib import Path

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

from model import control
from model.control import DllControl, Inputs
from model.plant import Parameters, Plant

ROOT = Path(__file__).resolve().parent.parent
RESULTS = Path(os.environ.get("LOGIC_RESULTS", "logic_results.jsonl"))
CORNERS = ("tt", "slow", "fast")
FREQUENCIES = (1.25e9, 1.6e9, 2.0e9, 2.5e9)
REFERENCE_CYCLES = 4
LOCK_BUDGET = 1000 // REFERENCE_CYCLES
OUTPUTS = ("band", "pump_code", "preset_en", "line_en", "tap_sel", "locked", "cal_fail", "reg_rdata")
COMPARED = OUTPUTS + ("state", "lanes_ready")
SEARCH_STATES = (control.DETECTOR_RESET, control.SETTLE, control.SAMPLE)
SEARCH_STEP = control.RESET_CYCLES + control.SETTLE_CYCLES + control.SAMPLES

clock = None


def record(case, check, passed, detail=""):
    with RESULTS.open("a") as results:
        results.write(json.dumps({"case": case, "check": check, "passed": bool(passed), "detail": detail}) + "\n")
    if not passed:
        cocotb.log.error(f"{case}: {check} failed {detail}")


def parameters(corner):
    return Parameters.load(ROOT / "tests" / "cases" / f"model_{corner}.json")


class OffsetPlant(Plant):
    """Plant whose pump balances with the line a fixed offset late, while the window samplers stay on the reference."""

    def __init__(self, params, fref, offset):
        super().__init__(params, 1.0 / (1.0 / fref + offset))
        self.offset = offset

    def flags(self):
        pumped = self.error
        self.error = pumped + self.offset
        try:
            return super().flags()
        finally:
            self.error = pumped

    @property
    def line_error(self):
        return self.error + self.offset


def band_reach(params, band):
    """Fastest and slowest line delay of a band over the control range."""
    points = np.clip(np.concatenate(([params.vctrl_min, params.vctrl_max], params.vctrl)),
                     params.vctrl_min, params.vctrl_max)
    delays = [params.line_delay(band, point) for point in points]
    return min(delays), max(delays)


def mirror_lock(params, fref, cycles=LOCK_BUDGET + 50):
    """Band and settled error of a lock from reset, with the mirror standing in for the RTL."""
    logic, plant = DllControl(), Plant(params, fref)
    logic.step(Inputs(rst_n=0))
    for _ in range(cycles):
        for _ in range(REFERENCE_CYCLES):
            plant.cycle(logic.band, logic.pump_code, logic.preset_en, logic.line_en)
        logic.step(Inputs(1, *plant.flags()))
    return logic.band if logic.locked else None, plant.error


class Bench:
    def __init__(self, dut, case, plant=None):
        self.dut = dut
        self.case = case
        self.plant = plant
        self.mirror = DllControl()
        self.inputs = Inputs(rst_n=0)
        self.cycle = 0
        self.mismatch = None
        self.compared = 0
        self.trace = []
        self.flags = (0, 0, 0)

    async def reset(self):
        global clock
        # one clock a test; cocotb ends it with the test
        if clock is None or clock.done():
            clock = cocotb.start_soon(Clock(self.dut.clk, 4, unit="ns").start())
        self.inputs = Inputs(rst_n=0)
        self.drive()
        self.mirror.reset()
        for _ in range(3):
            await self.tick(rst_n=0)
        self.released = self.cycle

        # the reset synchroniser holds the logic two more edges
        await self.run(2)

    def drive(self):
        dut, inputs = self.dut, self.inputs
        dut.rst_n.value = inputs.rst_n
        dut.early.value = inputs.early
        dut.in_window.value = inputs.in_window
        dut.late.value = inputs.late
        dut.reg_addr.value = inputs.reg_addr
        dut.reg_wdata.value = inputs.reg_wdata
        dut.reg_we.value = inputs.reg_we

    def observe(self):
        dut = self.dut
        outputs = {name: int(getattr(dut, name).value) for name in OUTPUTS}
        outputs["state"] = int(dut.search.state.value)
        outputs["lanes_ready"] = int(dut.lanes_ready.value)
        return outputs

    async def tick(self, rst_n=1, reg_addr=0, reg_wdata=0, reg_we=0):
        """One clk cycle: compare with the mirror, run the plant, drive the next edge's inputs."""
        await FallingEdge(self.dut.clk)
        outputs = self.observe()
        expected = self.mirror.outputs()
        if self.inputs.rst_n:
            self.compared += 1
            if self.mismatch is None and any(outputs[name] != expected[name] for name in COMPARED):
                self.mismatch = (self.cycle, {name: (outputs[name], expected[name]) for name in COMPARED})

        flags = self.flags if outputs["line_en"] else (0, 0, 0)
        if self.plant is not None:
            for _ in range(REFERENCE_CYCLES):
                self.plant.cycle(outputs["band"], outputs["pump_code"], outputs["preset_en"], outputs["line_en"])
            flags = tuple(self.plant.flags())
            outputs["error"] = getattr(self.plant, "line_error", self.plant.error)
            outputs["vctrl"] = self.plant.vctrl
        outputs["flags"] = flags
        outputs["cycle"] = self.cycle
        self.trace.append(outputs)

        self.inputs = Inputs(rst_n, *flags, reg_addr, reg_wdata, reg_we)
        self.drive()
        self.mirror.step(self.inputs)
        self.cycle += 1
        return outputs

    async def run(self, cycles, until=None):
        for _ in range(cycles):
            outputs = await self.tick()
            if until is not None and until(outputs):
                return outputs
        return None

    async def write(self, address, data):
        await self.tick(reg_addr=address, reg_wdata=data, reg_we=1)

    async def read(self, address):
        await self.tick(reg_addr=address)
        return (await self.tick(reg_addr=address))["reg_rdata"]

    def check(self, check, passed, detail=""):
        record(self.case, check, passed, detail)
        return passed

    def check_mirror(self):
        detail = "" if self.mismatch is None else f"first difference at cycle {self.mismatch[0]}: {self.mismatch[1]}"
        self.check("mirror_agrees", self.mismatch is None and self.compared > 0, detail)

    def check_trace(self):
        self.check_mirror()

        # the line is gated on the edge that changes the band, so a glitch on the load enables is never compared
        changes = [entry["cycle"] for previous, entry in zip(self.trace, self.trace[1:])
                   if entry["band"] != previous["band"] and entry["line_en"]]
        self.check("band_change_gated", not changes, f"band changed with the line running at cycles {changes[:5]}")

        # lanes_ready is high exactly where locked has been high for more than LANE_SETTLE cycles
        run, wrong = 0, []
        for entry in self.trace:
            run = run + 1 if entry["locked"] else 0
            if entry["lanes_ready"] != (run > control.LANE_SETTLE):
                wrong.append(entry["cycle"])
        self.check("lanes_ready_follows_locked", not wrong, f"wrong at cycles {wrong[:5]}")

    def since(self, start):
        return [entry for entry in self.trace if entry["cycle"] >= start]

    def check_preset(self, check, entries, vpreset):
        """Every search cycle has preset_en high, and vctrl sits at vpreset while early samples are taken."""
        search = [entry for entry in entries if entry["state"] in SEARCH_STATES]
        preset_low = [entry["cycle"] for entry in search if not entry["preset_en"]]
        away = [entry["cycle"] for entry in search
                if entry["state"] == control.SAMPLE and abs(entry["vctrl"] - vpreset) > 1e-6]
        self.check(check, search and not preset_low and not away,
                   f"{len(search)} search cycles, preset low at {preset_low[:5]}, vctrl off vpreset at {away[:5]}")


def first(entries, predicate):
    return next((entry for entry in entries if predicate(entry)), None)


async def settle_lanes(bench, locked):
    """Runs on until lanes_ready and checks that it rose LANE_SETTLE cycles after locked and with it held."""
    entries = bench.since(locked["cycle"])
    ready = first(entries, lambda entry: entry["lanes_ready"])
    if ready is None:
        ready = await bench.run(control.LANE_SETTLE + 20, until=lambda entry: entry["lanes_ready"])
    held = all(entry["locked"] for entry in bench.since(locked["cycle"]))
    delay = ready and ready["cycle"] - locked["cycle"]
    bench.check("lanes_ready_after_settle", held and delay == control.LANE_SETTLE,
                f"lanes_ready {delay} cycles after locked (expected {control.LANE_SETTLE}), locked held {held}")
    return ready


def check_falls_with_locked(bench, fallen, check):
    """locked and lanes_ready fall on the same edge, from lanes_ready high."""
    before = first(reversed(bench.trace), lambda entry: entry["cycle"] == fallen["cycle"] - 1)
    bench.check(check, before is not None and before["locked"] and before["lanes_ready"] and not fallen["lanes_ready"],
                f"cycle {fallen['cycle']}: before {before and (before['locked'], before['lanes_ready'])}, "
                f"after {(fallen['locked'], fallen['lanes_ready'])}")


async def lock_from_reset(dut, case, plant, vpreset, hold_cycles=100):
    bench = Bench(dut, case, plant)
    await bench.reset()
    start = bench.released
    locked = await bench.run(LOCK_BUDGET + 20, until=lambda entry: entry["locked"])
    lock_cycle = locked["cycle"] - start if locked else None
    bench.check("lock_within_budget", locked is not None and lock_cycle <= LOCK_BUDGET,
                f"locked at clk cycle {lock_cycle} after reset (budget {LOCK_BUDGET})")
    bench.check_preset("vctrl_preset_search", bench.trace, vpreset)
    if locked:
        band = locked["band"]
        await bench.run(hold_cycles)
        held = bench.since(locked["cycle"])
        bench.check("lock_held", all(entry["locked"] and entry["band"] == band for entry in held),
                    f"{len(held)} cycles after lock at band {band}")
    bench.check("no_cal_fail", not any(entry["cal_fail"] for entry in bench.trace))
    return bench, locked


@cocotb.test()
async def lock_at_every_corner_and_frequency(dut):
    for corner in CORNERS:
        params = parameters(corner)
        for fref in FREQUENCIES:
            case = f"lock_{corner}_{fref / 1e9:g}GHz"
            bench, locked = await lock_from_reset(dut, case, Plant(params, fref), params.vpreset)
            if locked:
                await settle_lanes(bench, locked)
                status = await bench.read(control.STATUS)
                bench.check("status_lanes_ready", status & 0x201 == 0x201, f"STATUS 0x{status:04x}")
            bench.check_trace()


@cocotb.test()
async def static_offsets(dut):
    fref = 2.0e9
    for corner in CORNERS:
        params = parameters(corner)
        _, natural = mirror_lock(params, fref)
        for offset in (3e-12, -3e-12, 8e-12, -8e-12):
            case = f"offset_{corner}_{offset * 1e12:+g}ps"
            plant = OffsetPlant(params, fref, offset - natural)
            bench, locked = await lock_from_reset(dut, case, plant, params.vpreset, hold_cycles=2000)
            if locked:
                settled = bench.trace[-1]["error"]
                bench.check("settles_to_offset", abs(settled - offset) < 1e-12,
                            f"error {settled * 1e12:.2f} ps against {offset * 1e12:+g} ps")
                held = bench.since(locked["cycle"])
                hops = [entry["cycle"] for entry in held if entry["state"] != control.LOOP]
                bench.check("no_hop_2000_cycles", len(held) > 2000 and not hops,
                            f"{len(held)} cycles, left the loop at {hops[:5]}")
            bench.check_trace()


@cocotb.test()
async def band_zero_already_late(dut):
    params = parameters("tt")

    # 4% faster than band 0 at vpreset: late there, in reach of the loop
    fref = 1.0 / (0.96 * params.line_delay(0, params.vpreset))
    case = f"band0_late_{fref / 1e9:.3f}GHz"
    bench, locked = await lock_from_reset(dut, case, Plant(params, fref), params.vpreset)
    samples = [entry for entry in bench.trace if entry["state"] == control.SAMPLE]
    bench.check("band_zero_kept", locked is not None and locked["band"] == 0
                and {entry["band"] for entry in bench.trace} == {0, 1},
                f"bands seen {sorted({entry['band'] for entry in bench.trace})}")
    # band 1 is read once to tell a late band 0 from one under half a period
    bench.check("two_search_steps", len(samples) == 2 * control.SAMPLES, f"{len(samples)} sample cycles")
    bench.check_trace()


@cocotb.test()
async def band_zero_under_half_period(dut):
    params = parameters("tt")

    # band 0 at vpreset is 0.45 of the period, so its early sampler reads the line's low half
    fref = 1.0 / (params.line_delay(0, params.vpreset) / 0.45)
    case = f"band0_half_period_{fref / 1e9:.3f}GHz"
    bench, locked = await lock_from_reset(dut, case, Plant(params, fref), params.vpreset)
    bench.check("band_above_zero", locked is not None and locked["band"] > 0, f"locked in band {locked and locked['band']}")
    bench.check_trace()


async def parked(bench, case_limit):
    """cal_fail within the budget, outputs parked, registers still served."""
    failed = await bench.run(case_limit, until=lambda entry: entry["cal_fail"])
    fail_cycle = failed["cycle"] - bench.released if failed else None
    bench.check("cal_fail_within_budget", failed is not None and fail_cycle <= LOCK_BUDGET,
                f"cal_fail at clk cycle {fail_cycle}")
    await bench.run(200)
    tail = bench.trace[-200:]
    bench.check("parked", all(entry["cal_fail"] and entry["preset_en"] and not entry["line_en"]
                              and not entry["locked"] and entry["state"] == control.FAIL for entry in tail))
    status = await bench.read(control.STATUS)
    bench.check("status_readable", status & 0x7 == 0x4 and status >> 6 == control.FAIL, f"STATUS 0x{status:04x}")
    await bench.write(control.TAP, 0x1234)
    tap = await bench.read(control.TAP)
    bench.check("registers_served", tap == 0x1234, f"TAP 0x{tap:04x}")
    return failed


@cocotb.test()
async def calibration_cannot_succeed(dut):
    params = parameters("tt")
    band_zero_fastest = band_reach(params, 0)[0]
    band_seven_slowest = band_reach(params, 7)[1]
    band_zero_preset = params.line_delay(0, params.vpreset)

    # below the range: no band is slow enough
    fref = 1.0 / (1.1 * band_seven_slowest)
    bench = Bench(dut, f"cal_fail_below_{fref / 1e9:.3f}GHz", Plant(params, fref))
    await bench.reset()
    await parked(bench, LOCK_BUDGET + 20)
    bench.check("never_locked", not any(entry["locked"] for entry in bench.trace))
    bench.check_preset("vctrl_preset_search", bench.trace, params.vpreset)

    # a restart at a reachable reference recovers
    bench.plant.set_fref(2.0e9)
    restart = bench.cycle
    await bench.write(control.CTRL, 0x0003)
    locked = await bench.run(LOCK_BUDGET + 20, until=lambda entry: entry["locked"])
    bench.check("restart_recovers", locked is not None and locked["cycle"] - restart <= LOCK_BUDGET
                and not locked["cal_fail"], f"locked at {locked and locked['cycle'] - restart}")
    bench.check_trace()

    # above the range: band 0 is late at vpreset and the loop cannot pull the line in
    period = 0.5 * (band_zero_fastest + band_zero_preset / 1.5)
    fref = 1.0 / (period if period < band_zero_fastest else 0.95 * band_zero_fastest)
    bench = Bench(dut, f"cal_fail_above_{fref / 1e9:.3f}GHz", Plant(params, fref))
    await bench.reset()
    failed = await parked(bench, LOCK_BUDGET + 20)
    # band 0 cannot pull in, and slower bands more than 1.5 periods long read early, so the search gives up
    # either after the lock time-out in band 0 or past band 7
    bench.check("cal_fail_set", failed is not None and failed["band"] in (0, 7), f"band {failed and failed['band']}")
    bench.check("never_locked", not any(entry["locked"] for entry in bench.trace))
    bench.check_trace()

    # every band early: the search gives up past band 7
    bench = Bench(dut, "cal_fail_every_band_early", None)
    bench.flags = (1, 0, 0)
    await bench.reset()
    failed = await parked(bench, LOCK_BUDGET + 20)
    bench.check("fails_past_band_7", failed is not None and failed["band"] == 7
                and failed["cycle"] - bench.released == 2 + control.WAIT_CYCLES + 8 * SEARCH_STEP,
                f"band {failed and failed['band']} at cycle {failed and failed['cycle'] - bench.released}")
    bench.check_trace()


def step_outcome(params, band, fref):
    """The side that a locked band must lose to after a step, or None where it can track the new period."""
    fastest, slowest = band_reach(params, band)
    period = 1.0 / fref
    # the error is the line's delay less the period, inside the window from window[0] (early) to window[1] (late)
    if fastest - period > params.window[1]:
        return "late"
    if slowest - period < params.window[0]:
        return "early"
    return None


async def step_and_relock(bench, params, fref_to):
    before = bench.trace[-1]
    side = step_outcome(params, before["band"], fref_to)
    bench.plant.set_fref(fref_to)
    step = bench.cycle
    lost = await bench.run(200, until=lambda entry: not entry["locked"])
    if side is None:
        relocked = await bench.run(LOCK_BUDGET, until=lambda entry: entry["locked"]) if lost else before
        bench.check("tracks_within_band", relocked is not None and all(entry["band"] == before["band"]
                                                                        for entry in bench.since(step)),
                    f"band {before['band']} reaches {1e12 / fref_to:.0f} ps, lost at {lost and lost['cycle'] - step}")
        return
    bench.check("loss_of_lock", lost is not None, f"{side} side after the step to {fref_to / 1e9:g} GHz")
    if lost is None:
        return
    check_falls_with_locked(bench, lost, "lanes_ready_falls_on_hop")
    moved = first(bench.since(step), lambda entry: entry["band"] != before["band"])
    expected = before["band"] + (1 if side == "early" else -1)
    bench.check(f"hop_{side}_side", moved is not None and moved["band"] == expected,
                f"band {before['band']} to {moved and moved['band']}, expected {expected}")
    relocked = await bench.run(LOCK_BUDGET + 20, until=lambda entry: entry["locked"])
    bench.check("relock_within_budget", relocked is not None and relocked["cycle"] - lost["cycle"] <= LOCK_BUDGET,
                f"relocked {relocked and relocked['cycle'] - lost['cycle']} cycles after the loss")
    bench.check_preset("vctrl_preset_hop", bench.since(lost["cycle"]), params.vpreset)
    bench.check("no_cal_fail", not any(entry["cal_fail"] for entry in bench.since(step)))
    if relocked:
        await settle_lanes(bench, relocked)


@cocotb.test()
async def loss_of_lock_on_reference_step(dut):
    steps = [(corner, fref_from, fref_to) for corner in CORNERS for fref_from, fref_to in ((2.0e9, 1.6e9), (1.6e9, 2.0e9))]
    steps += [("tt", 2.5e9, 2.0e9), ("tt", 1.25e9, 1.6e9)]
    for corner, fref_from, fref_to in steps:
        params = parameters(corner)
        case = f"step_{corner}_{fref_from / 1e9:g}_to_{fref_to / 1e9:g}GHz"
        bench, locked = await lock_from_reset(dut, case, Plant(params, fref_from), params.vpreset, hold_cycles=20)
        if locked:
            await settle_lanes(bench, locked)
            await step_and_relock(bench, params, fref_to)
        bench.check_trace()


@cocotb.test()
async def loss_of_lock_is_sticky(dut):
    params = parameters("tt")
    bench, locked = await lock_from_reset(dut, "sticky_loss", Plant(params, 2.0e9), params.vpreset, hold_cycles=10)
    status = await bench.read(control.STATUS)
    bench.check("loss_clear_before", status & 0x2 == 0, f"STATUS 0x{status:04x}")
    bench.plant.set_fref(1.6e9)
    await bench.run(300, until=lambda entry: not entry["locked"])
    await bench.run(LOCK_BUDGET, until=lambda entry: entry["locked"])
    status = await bench.read(control.STATUS)
    bench.check("loss_set_after_relock", status & 0x3 == 0x3, f"STATUS 0x{status:04x}")
    await bench.write(control.STATUS, 0xFFFD)
    status = await bench.read(control.STATUS)
    bench.check("loss_kept_on_write_0", status & 0x2 == 0x2, f"STATUS 0x{status:04x}")
    await bench.write(control.STATUS, 0x0002)
    status = await bench.read(control.STATUS)
    bench.check("loss_cleared_on_write_1", status & 0x3 == 0x1, f"STATUS 0x{status:04x}")
    bench.check_trace()


@cocotb.test()
async def restore_mode(dut):
    params = parameters("tt")
    for fref in (2.5e9, 1.25e9):
        searched, found = await lock_from_reset(dut, f"restore_search_{fref / 1e9:g}GHz", Plant(params, fref),
                                                params.vpreset, hold_cycles=0)
        searched.check_trace()
        if not found:
            continue
        band = found["band"]
        bench = Bench(dut, f"restore_{fref / 1e9:g}GHz_band{band}", Plant(params, fref))
        await bench.reset()
        await bench.write(control.BAND, band)
        write = bench.cycle
        await bench.write(control.CTRL, 0x0005)
        locked = await bench.run(100, until=lambda entry: entry["locked"])
        entries = bench.since(write + 1)
        loop = first(entries, lambda entry: entry["state"] == control.LOOP)
        bench.check("no_search", not any(entry["state"] in SEARCH_STATES for entry in entries))
        bench.check("short_start", loop is not None and loop["cycle"] - write <= 2 + control.START_CYCLES + 1,
                    f"loop runs {loop and loop['cycle'] - write} cycles after the write")
        start = [entry for entry in entries if loop and entry["cycle"] < loop["cycle"]]
        bench.check("preset_then_loop", start and all(entry["preset_en"] and not entry["line_en"] for entry in start)
                    and not loop["preset_en"] and loop["line_en"])
        bench.check("restored_band", loop is not None and all(entry["band"] == band for entry in bench.since(loop["cycle"])))
        bench.check("restore_locks", locked is not None and locked["cycle"] - write <= 100,
                    f"locked {locked and locked['cycle'] - write} cycles after the write")
        read = await bench.read(control.BAND)
        bench.check("band_reads_band_in_use", read == band, f"BAND {read}")
        bench.check_trace()


@cocotb.test()
async def registers(dut):
    bench = Bench(dut, "registers", None)
    await bench.reset()
    defaults = {control.CTRL: 0x0001, control.BAND: 0, control.STATUS: 0, control.TAP: 0x4444,
                control.PUMP_LO: control.pack_table(control.pump_reset_table()) & 0xFFFF,
                control.PUMP_HI: control.pack_table(control.pump_reset_table()) >> 16, 6: 0, 7: 0}
    for address, value in defaults.items():
        read = await bench.read(address)
        bench.check(f"reset_value_{address}", read == value, f"0x{read:04x} against 0x{value:04x}")

    for address, pattern in ((control.TAP, 0xA5C3), (control.TAP, 0x5A3C), (control.PUMP_LO, 0x1F2E),
                             (control.PUMP_LO, 0xE0D1), (control.PUMP_HI, 0x3C4B), (control.PUMP_HI, 0xC3B4)):
        await bench.write(address, pattern)
        read = await bench.read(address)
        bench.check(f"write_read_{address}_{pattern:04x}", read == pattern, f"0x{read:04x}")
    bench.check("tap_sel_output", bench.trace[-1]["tap_sel"] == 0x5A3C)
    table = control.pack_table(control.pump_reset_table())
    await bench.write(control.PUMP_LO, table & 0xFFFF)
    await bench.write(control.PUMP_HI, table >> 16)

    # CTRL: enable and hold read back, the strobes read as zero
    await bench.write(control.CTRL, 0x0009)
    read = await bench.read(control.CTRL)
    bench.check("ctrl_hold_enable", read == 0x0009, f"0x{read:04x}")
    await bench.write(control.CTRL, 0x0000)
    await bench.run(3)
    read = await bench.read(control.CTRL)
    status = await bench.read(control.STATUS)
    bench.check("ctrl_disable", read == 0 and status >> 6 == control.OFF and bench.trace[-1]["preset_en"]
                and not bench.trace[-1]["line_en"], f"CTRL 0x{read:04x}, STATUS 0x{status:04x}")

    # BAND through restore, then a pump code per band
    for band in range(8):
        await bench.write(control.BAND, band)
        await bench.write(control.CTRL, 0x0005)
        await bench.run(1)
        read = await bench.read(control.BAND)
        codes = control.pump_reset_table()
        bench.check(f"band_{band}_restored", read == band and bench.trace[-1]["pump_code"] == codes[band],
                    f"BAND {read}, pump_code {bench.trace[-1]['pump_code']}")
    await bench.write(control.PUMP_HI, 0xFEDC)
    await bench.run(2)
    bench.check("pump_code_from_table", bench.trace[-1]["pump_code"] == 0xF)
    read = await bench.read(control.CTRL)
    bench.check("strobes_read_zero", read == 0x0001, f"0x{read:04x}")
    bench.check_trace()


@cocotb.test()
async def hold_loop(dut):
    params = parameters("tt")
    bench, locked = await lock_from_reset(dut, "hold_loop", Plant(params, 2.0e9), params.vpreset, hold_cycles=10)
    if not locked:
        return
    await bench.write(control.CTRL, 0x0009)
    held = bench.cycle
    await bench.run(60)
    entries = bench.since(held + 2)
    bench.check("hold_gates_line", all(not entry["line_en"] and not entry["preset_en"] and entry["locked"]
                                       for entry in entries))
    bench.check("hold_keeps_vctrl", max(entry["vctrl"] for entry in entries) - min(entry["vctrl"] for entry in entries) < 1e-9)
    await bench.write(control.CTRL, 0x0001)
    await bench.run(60)
    bench.check("release_stays_locked", all(entry["locked"] and entry["line_en"] for entry in bench.trace[-50:]))
    bench.check_trace()


@cocotb.test()
async def lanes_ready_on_restart_and_disable(dut):
    params = parameters("tt")
    bench, locked = await lock_from_reset(dut, "lanes_ready_restart_disable", Plant(params, 2.0e9), params.vpreset,
                                          hold_cycles=10)
    for write, name in ((0x0003, "restart"), (0x0000, "disable")):
        ready = locked and await settle_lanes(bench, locked)
        if not ready:
            break
        await bench.write(control.CTRL, write)
        fallen = await bench.run(10, until=lambda entry: not entry["locked"])
        bench.check(f"{name}_drops_lock", fallen is not None)
        if fallen is None:
            break
        check_falls_with_locked(bench, fallen, f"lanes_ready_falls_on_{name}")
        if write:
            locked = await bench.run(LOCK_BUDGET + 20, until=lambda entry: entry["locked"])

    # lanes_ready stays low while disabled, then follows the next lock
    await bench.run(50)
    status = await bench.read(control.STATUS)
    bench.check("disabled_status", status >> 6 == control.OFF, f"STATUS 0x{status:04x}")
    await bench.write(control.CTRL, 0x0001)
    await bench.run(control.WAIT_CYCLES + 2 * control.LANE_SETTLE)
    bench.check("lanes_ready_after_enable", bench.trace[-1]["lanes_ready"])
    bench.check_trace()
