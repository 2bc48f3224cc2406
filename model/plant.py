"""Sampled phase-domain model of the master loop, one reference cycle a step."""

import dataclasses
import json
import math
import pathlib

import numpy as np

BANDS = 8


@dataclasses.dataclass
class Parameters:
    corner: str
    run: str
    vctrl: list            # control points of the line table, V
    delay: list            # line delay per band and control point, s
    vpreset: float         # search and hop preset, V
    cap: float             # loop capacitor with its wire, F
    charge_error: list     # phase errors of the pump table, s
    charge_vctrl: list     # control levels of the pump table, V
    charge: list           # net charge a cycle per unit code, per level and error, C
    window: list           # in_window edges on the phase error, s
    pump_table: list       # pump code per band
    vctrl_min: float = 0.0
    vctrl_max: float = 0.7
    bias_time: float = 0.0   # time constant of vbn and vbp behind vctrl, s
    design_digest: str = ""  # model.cases.design_digest() of the netlists and pump table measured

    @classmethod
    def load(cls, path):
        return cls(**json.loads(pathlib.Path(path).read_text()))

    def save(self, path):
        values = {key: value.tolist() if isinstance(value, np.ndarray) else value
                  for key, value in dataclasses.asdict(self).items()}
        pathlib.Path(path).write_text(json.dumps(values, indent=1) + "\n")

    def __post_init__(self):
        self.vctrl = np.asarray(self.vctrl, dtype=float)
        self.delay = np.asarray(self.delay, dtype=float)
        self.charge_error = np.asarray(self.charge_error, dtype=float)
        self.charge_vctrl = np.asarray(self.charge_vctrl, dtype=float)
        self.charge = np.asarray(self.charge, dtype=float)
        if self.delay.shape != (BANDS, self.vctrl.size):
            raise ValueError(f"line table is {self.delay.shape}, expected ({BANDS}, {self.vctrl.size})")
        if np.any(np.diff(self.vctrl) <= 0) or np.any(np.diff(self.charge_error) <= 0):
            raise ValueError("control points and pump errors must increase")
        if self.charge.shape != (self.charge_vctrl.size, self.charge_error.size):
            raise ValueError(f"pump table is {self.charge.shape}, expected ({self.charge_vctrl.size}, {self.charge_error.size})")
        if not (np.all(np.isfinite(self.delay)) and np.all(self.delay > 0)):
            raise ValueError("line delays must be finite and positive")
        if len(self.pump_table) != BANDS or len(self.window) != 2 or not self.window[0] < 0 < self.window[1]:
            raise ValueError("need a pump code for each band and a window around zero")
        if not self.cap > 0:
            raise ValueError("loop capacitance must be positive")
        if not self.bias_time >= 0:
            raise ValueError("the bias time constant must not be negative")

    def line_delay(self, band, vctrl):
        """Line delay of a band at a control voltage, by linear interpolation of the table."""
        return float(np.interp(vctrl, self.vctrl, self.delay[band]))

    def line_slope(self, band, vctrl, step=5e-3):
        """d(delay)/d(vctrl), s/V."""
        return (self.line_delay(band, vctrl + step) - self.line_delay(band, vctrl - step)) / (2 * step)

    def pump_charge(self, error, vctrl, code):
        """Net charge into the loop capacitor in one cycle, C. Beyond the table the charge grows with the pulse width."""
        levels = [self._charge_at_level(row, error) for row in self.charge]
        return code * float(np.interp(vctrl, self.charge_vctrl, levels))

    def _charge_at_level(self, row, error):
        errors = self.charge_error
        if error > errors[-1]:
            return row[-1] + (error - errors[-1]) * (row[-1] - row[-2]) / (errors[-1] - errors[-2])
        if error < errors[0]:
            return row[0] + (error - errors[0]) * (row[1] - row[0]) / (errors[1] - errors[0])
        return float(np.interp(error, errors, row))

    def charge_gain(self, vctrl, code):
        """dQ/de at the lock point, C/s: the pump table's slope where its charge crosses zero, at each control level."""
        rows = [lock_slope(self.charge_error, row) for row in self.charge]
        return code * float(np.interp(vctrl, self.charge_vctrl, rows))

    def loop_gain(self, band, vctrl, code=None):
        """K of e[n+1] = (1 - K) e[n] at a lock point."""
        code = self.pump_table[band] if code is None else code
        return self.charge_gain(vctrl, code) * -self.line_slope(band, vctrl) / self.cap

    def bias_lag(self, flight, period):
        """(f, g) of the bias's lag: an edge that sets out as vctrl steps and runs for flight sees the share f of the
        step still missing on average over its flight, and the next edge sets out with the share g still missing."""
        if self.bias_time == 0:
            return 0.0, 0.0
        return self.bias_time / flight * -math.expm1(-flight / self.bias_time), math.exp(-period / self.bias_time)

    def bandwidth_ratio(self, gain, period):
        """Bandwidth over the reference at a lock point of the given period, with the bias's lag."""
        return bandwidth_ratio(gain, *self.bias_lag(period, period))


def lock_slope(errors, charges):
    """Slope of charge against error where the charge crosses zero nearest zero error, on the table's straight
    segments; at a crossing on a table point, the mean of the segments either side.

    The loop settles at that crossing, and the charge is compressive, so the slope there is steeper than a line fitted
    over tens of picoseconds.
    """
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    if errors.size < 2 or errors.shape != charges.shape or not np.all(np.isfinite(charges)):
        raise ValueError("a pump row needs finite charges at two errors or more")
    slopes = np.diff(charges) / np.diff(errors)
    found = []
    for index in range(errors.size - 1):
        low, high = charges[index], charges[index + 1]
        if low < 0 < high:
            found.append((errors[index] - low / slopes[index], slopes[index]))
        elif low == 0 and high > 0:
            before = slopes[index - 1] if index > 0 else slopes[index]
            found.append((errors[index], (before + slopes[index]) / 2))
        elif low < 0 and high == 0 and index == errors.size - 2:
            found.append((errors[-1], slopes[index]))
    if not found:
        raise ValueError("the pump's charge does not rise through zero in the table")
    return float(min(found, key=lambda crossing: abs(crossing[0]))[1])


def bandwidth_ratio(gain, lag_flight=0.0, lag_next=0.0):
    """-3 dB bandwidth over the reference frequency of the sampled loop H(z) = K L / (z - 1 + K L), where
    L(z) = 1 - f + f (1 - g) / (z - g) carries the bias's lag (f, g from Parameters.bias_lag); with no lag
    H(z) = K / (z - 1 + K)."""
    if not 0 < gain < 2:
        raise ValueError(f"loop gain {gain} outside the stable range 0 to 2")
    if lag_flight == 0:
        cosine = (1 + (1 - gain) ** 2 - 2 * gain ** 2) / (2 * (1 - gain)) if gain != 1 else -math.inf
        if cosine <= -1:
            return 0.5
        return math.acos(min(cosine, 1.0)) / (2 * math.pi)

    def above(omega):
        z = complex(math.cos(omega), math.sin(omega))
        lag = 1 - lag_flight + lag_flight * (1 - lag_next) / (z - lag_next)
        return abs(gain * lag / (z - 1 + gain * lag)) ** 2 > 0.5

    # the first fall below -3 dB from dc, found on a grid and then by bisection
    grid = np.linspace(1e-6, math.pi, 2001)
    falls = [index for index, omega in enumerate(grid) if not above(omega)]
    if not falls:
        return 0.5
    low, high = grid[falls[0] - 1], grid[falls[0]]
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if above(middle) else (low, middle)
    return (low + high) / 2 / (2 * math.pi)


class Plant:
    """Master line, detector, pump and capacitor, stepped one reference cycle at a time."""

    def __init__(self, params, fref, vctrl=None):
        self.params = params
        self.period = 1 / fref
        self.band = 0
        self.vctrl = params.vpreset if vctrl is None else vctrl
        # vbn and vbp as vctrl moves them, at the last reference edge
        self.bias = self.vctrl
        self.error = self.params.line_delay(self.band, self.vctrl) - self.period
        self.armed = False

    def set_fref(self, fref):
        self.period = 1 / fref

    def line_delay(self, band):
        """Delay of the edge that the last reference edge launched, which the next one compares: the line's delay at
        the control that it sees on average over its flight, as vbn and vbp follow vctrl's last step."""
        flight = self.params.line_delay(band, self.vctrl)
        share, _ = self.params.bias_lag(flight, self.period)
        return self.params.line_delay(band, self.vctrl + (self.bias - self.vctrl) * share)

    def cycle(self, band, code, preset_en, line_en):
        self.band = band
        if preset_en:
            self.vctrl = self.bias = self.params.vpreset
        self.error = self.line_delay(band) - self.period
        _, remaining = self.params.bias_lag(self.period, self.period)
        self.bias = self.vctrl + (self.bias - self.vctrl) * remaining

        # the first reference edge after release only arms the detector
        if not line_en:
            self.armed = False
            return
        if self.armed and not preset_en:
            charge = self.params.pump_charge(self.error, self.vctrl, code)
            self.vctrl = min(max(self.vctrl + charge / self.params.cap, self.params.vctrl_min), self.params.vctrl_max)
        self.armed = True

    def flags(self):
        """early, in_window, late as the detector's samplers read them; all low while the detector is reset."""
        if not self.armed:
            return 0, 0, 0

        # the samplers see the line output's level at the reference edge, so they repeat every period
        lead = (-self.error / self.period) % 1.0
        early = int(lead < 0.5)
        offset = -lead * self.period if lead < 0.5 else (1 - lead) * self.period
        in_window = int(self.params.window[0] < offset < self.params.window[1])
        late = int(not early and offset >= self.params.window[1])
        return early, in_window, late
