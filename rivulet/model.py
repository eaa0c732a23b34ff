import dataclasses
import json
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

CELLS = 16
BANDS = 8
CODES = 16
TARGET_GAIN = 0.123
RATES = (150e6, 125e6)
BANDWIDTH_MIDDLE = math.sqrt(2e6 * 5e6)
THRESHOLDS = ("vl", "vh", "vmin", "vmax")
BALANCE_CODES = 64
BALANCE_MIDDLE = 32
DUTY_CODES = 128
DUTY_MIDDLE = 64
RATIO_UNIT = 16
EDGE_FIELDS = ("source", "duty_step_share", "balance_step_s", "cell_fall_minus_rise_s", "front_fall_minus_rise_s", "combiner_skew_s",
               "front_cells", "line_cells", "front_offset_s", "line_offset_s")
TYPICAL = Path(__file__).resolve().parent.parent / "model" / "tt.json"


class ParameterError(ValueError):
    pass


@dataclasses.dataclass
class Parameters:
    """Block measurements at one corner, as the loop model reads them. The loop bench measures only
    the bands that its band search passes and no rate limit, and such a set is never written to a file."""

    corner: str
    vdd: float
    generator: str
    delay_control_v: list
    cell_delay_s: list
    pump_control_v: list
    pump_up_a: list
    pump_dn_a: list
    pump_excess_error_s: list
    pump_excess_s: list
    capacitance_control_v: list
    capacitance_f: list
    thresholds_v: dict
    pole_control_v: list
    pole_hz: list
    rate_limit_s: float
    edge_calibration: dict
    # The logic's flip-flop and the hold gate release hold this long after a reference edge. It is an
    # estimate for kit cells, not a measurement, and only sets the width of the first DN pulse.
    release_delay_s: float = 0.3e-9

    def __post_init__(self):
        self.check()
        control = np.asarray(self.delay_control_v, float)
        self._speed = [PchipInterpolator(control, 1 / np.asarray(row, float), extrapolate=True) for row in self.cell_delay_s]

    def check(self):
        def numbers(name, value, shape):
            array = np.asarray(value, dtype=float)
            if array.shape != shape:
                raise ParameterError(f"{name} has shape {array.shape}, not {shape}")
            if not np.all(np.isfinite(array)):
                raise ParameterError(f"{name} holds a value that is not finite")
            return array

        def grid(name, value):
            array = np.asarray(value, dtype=float)
            if array.ndim != 1 or len(array) < 2 or not np.all(np.isfinite(array)) or np.any(np.diff(array) <= 0):
                raise ParameterError(f"{name} must be a rising list of at least two voltages")
            return array

        if not isinstance(self.vdd, (int, float)) or not 0.5 < self.vdd < 2:
            raise ParameterError(f"vdd of {self.vdd!r} is not a supply voltage")
        bands = len(self.cell_delay_s) if isinstance(self.cell_delay_s, list) else 0
        if not 1 <= bands <= BANDS:
            raise ParameterError(f"cell_delay_s must hold from 1 to {BANDS} bands")
        delay = numbers("cell_delay_s", self.cell_delay_s, (bands, len(grid("delay_control_v", self.delay_control_v))))
        if np.any(delay <= 0) or np.any(np.diff(delay, axis=1) >= 0):
            raise ParameterError("every band's cell delay must be positive and fall as vctrl rises")
        points = len(grid("pump_control_v", self.pump_control_v))
        for name in ("pump_up_a", "pump_dn_a"):
            if np.any(numbers(name, getattr(self, name), (CODES, points)) < 0):
                raise ParameterError(f"{name} holds a negative current")
        errors = numbers("pump_excess_error_s", self.pump_excess_error_s, (len(self.pump_excess_error_s),))
        excess = numbers("pump_excess_s", self.pump_excess_s, errors.shape)
        if not len(errors) or np.any(np.diff([0, *errors]) <= 0):
            raise ParameterError("pump_excess_error_s must be a rising list of positive errors")
        if np.any(np.diff([0, *(errors + excess)]) <= 0):
            raise ParameterError("the pump's charge must grow with the error")
        capacitance = numbers("capacitance_f", self.capacitance_f, (len(grid("capacitance_control_v", self.capacitance_control_v)),))
        if np.any(capacitance <= 0):
            raise ParameterError("the capacitance of vctrl must be positive")
        poles = numbers("pole_hz", self.pole_hz, (len(grid("pole_control_v", self.pole_control_v)),))
        if np.any(poles <= 0):
            raise ParameterError("line_bias's pole must be positive")
        if self.rate_limit_s is not None and (isinstance(self.rate_limit_s, bool) or not isinstance(self.rate_limit_s, (int, float))
                                              or not 1e-9 < self.rate_limit_s < 100e-9):
            raise ParameterError(f"rate_limit_s of {self.rate_limit_s!r} is not a reference period")
        edge = self.edge_calibration
        if edge is not None:
            if not isinstance(edge, dict) or sorted(edge) != sorted(EDGE_FIELDS):
                raise ParameterError(f"edge_calibration must hold {', '.join(EDGE_FIELDS)}")
            if not isinstance(edge["source"], str) or not edge["source"]:
                raise ParameterError("edge_calibration must name the source of its figures")
            numbers("edge_calibration", [edge[name] for name in EDGE_FIELDS[1:]], (len(EDGE_FIELDS) - 1,))
            if edge["duty_step_share"] <= 0 or edge["balance_step_s"] <= 0:
                raise ParameterError("the duty and balance steps must be positive")
            if edge["front_cells"] < 0 or edge["line_cells"] <= 0:
                raise ParameterError("the cells before tap 0 and between taps 8 and 16 must be counted")
        if not isinstance(self.thresholds_v, dict) or sorted(self.thresholds_v) != sorted(THRESHOLDS):
            raise ParameterError(f"thresholds_v must hold {', '.join(THRESHOLDS)}")
        for name, pair in self.thresholds_v.items():
            if not isinstance(pair, dict) or sorted(pair) != ["down", "up"]:
                raise ParameterError(f"threshold {name} must hold its down and up trip points")
            numbers(f"threshold {name}", [pair["down"], pair["up"]], (2,))
        low, high = self.thresholds_v["vl"]["down"], self.thresholds_v["vh"]["down"]
        if not self.thresholds_v["vmin"]["down"] < low < high < self.thresholds_v["vmax"]["down"]:
            raise ParameterError("the trip points must rise from vmin through vl and vh to vmax")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ParameterError(f"{path} is missing")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path} is not valid JSON ({error})") from None
        if not isinstance(data, dict):
            raise ParameterError(f"{path} does not hold a parameter set")
        names = {field.name for field in dataclasses.fields(cls)}
        required = {field.name for field in dataclasses.fields(cls) if field.default is dataclasses.MISSING}
        if missing := sorted(required - set(data)):
            raise ParameterError(f"{path} lacks {', '.join(missing)}")
        if unknown := sorted(set(data) - names):
            raise ParameterError(f"{path} has unknown entries {', '.join(unknown)}")
        try:
            parameters = cls(**data)
        except (TypeError, ValueError) as error:
            raise ParameterError(f"{path}: {error}") from None
        if not parameters.complete:
            raise ParameterError(f"{path} lacks a band, the rate limit or the edge calibration")
        return parameters

    @property
    def complete(self):
        return len(self.cell_delay_s) == BANDS and self.rate_limit_s is not None and self.edge_calibration is not None

    def save(self, path):
        if not self.complete:
            raise ParameterError("a parameter set without every band, the rate limit and the edge calibration is not written to a file")
        data = {field.name: getattr(self, field.name) for field in dataclasses.fields(self)}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    def _band_speed(self, band):
        if not 0 <= band < len(self._speed):
            raise ParameterError(f"band {band} was not measured at the {self.corner} corner")
        return self._speed[band]

    def cell_delay(self, control, band):
        """One cell's delay, interpolated in 1/delay, which is the smoother of the two in vctrl."""
        lowest = float(self.delay_control_v[0])
        speed = self._band_speed(band)
        if control < lowest:
            slope = float(speed(lowest, 1))
            value = float(speed(lowest)) + slope * (control - lowest)
            return 1 / max(value, 0.05 * float(speed(lowest)))
        return 1 / float(speed(min(control, float(self.delay_control_v[-1]))))

    def line_gain(self, control, band):
        """K_DL, the change of the sixteen-cell delay with vctrl, in s/V (negative)."""
        speed = self._band_speed(band)
        control = min(max(control, float(self.delay_control_v[0])), float(self.delay_control_v[-1]))
        return -CELLS * float(speed(control, 1)) / float(speed(control)) ** 2

    def pump_current(self, direction, trim, control):
        table = self.pump_up_a if direction == "up" else self.pump_dn_a
        return float(np.interp(control, self.pump_control_v, table[trim]))

    def pump_excess(self, error):
        """The charge of a pulse pair beyond the pump current times the error, in seconds of that
        current. It rises through the measured errors and holds beyond the last."""
        size = float(np.interp(abs(error), [0, *self.pump_excess_error_s], [0, *self.pump_excess_s]))
        return math.copysign(size, error)

    @property
    def pump_gain(self):
        """Charge per second of error near zero error, as a share of the pump current."""
        return 1 + self.pump_excess_s[0] / self.pump_excess_error_s[0]

    def capacitance(self, control):
        return float(np.interp(control, self.capacitance_control_v, self.capacitance_f))

    def pole(self, control):
        return float(np.interp(control, self.pole_control_v, self.pole_hz))

    def trip(self, name, direction):
        return float(self.thresholds_v[name][direction])

    def reference_fast(self, reference_hz):
        """ref_monitor's ref_fast, high for a reference period below the measured rate limit."""
        if self.rate_limit_s is None:
            raise ParameterError(f"the rate limit was not measured at the {self.corner} corner")
        return int(1 / reference_hz < self.rate_limit_s)


def edge_figures(parameters):
    if parameters.edge_calibration is None:
        raise ParameterError(f"the edge calibration was not measured at the {parameters.corner} corner")
    return parameters.edge_calibration


def duty_step(parameters, reference_hz):
    """One duty code's shift of the falling edge, in s. The duty corrector is starved from the line's
    vcn and vcp, so its step follows the locked cell delay and so the reference period."""
    return edge_figures(parameters)["duty_step_share"] / reference_hz


def edge_errors(parameters, balance, duty, reference_hz, duty_cycle=0.5):
    """How early the falling-made edges reach the arbiters, in s, as (front, line). The front arbiter
    races tap 0 falling against tap 8 rising and the line arbiter tap 8 falling against tap 16
    rising, each through a copy of the combiner's input stage. Tap 8's falling edge carries tap 0's
    error, so the line arbiter sees the front error as well as the eight cells between the taps."""
    edge = edge_figures(parameters)
    cell = edge["cell_fall_minus_rise_s"] + edge["balance_step_s"] * (balance - BALANCE_MIDDLE)
    front = ((0.5 - duty_cycle) / reference_hz + edge["combiner_skew_s"] - edge["front_fall_minus_rise_s"]
             - edge["balance_step_s"] * edge["front_cells"] * (balance - BALANCE_MIDDLE)
             - duty_step(parameters, reference_hz) * (duty - DUTY_MIDDLE))
    return front, front - edge["line_cells"] * cell


def edge_decisions(parameters, balance, duty, reference_hz, duty_cycle=0.5):
    """d_front and d_line, 1 where the falling-made edge wins its race by more than the arbiter's offset."""
    edge = edge_figures(parameters)
    front, line = edge_errors(parameters, balance, duty, reference_hz, duty_cycle)
    return int(front > edge["front_offset_s"]), int(line > edge["line_offset_s"])


def edge_null(parameters, reference_hz, duty_cycle=0.5):
    """The balance and duty codes nearest both arbiters' nulls, each limited to its range."""
    edge = edge_figures(parameters)
    front, _ = edge_errors(parameters, BALANCE_MIDDLE, DUTY_MIDDLE, reference_hz, duty_cycle)
    balance = ((edge["front_offset_s"] - edge["line_offset_s"]) / edge["line_cells"] - edge["cell_fall_minus_rise_s"]) / edge["balance_step_s"]
    duty = (front - edge["front_offset_s"] - edge["balance_step_s"] * edge["front_cells"] * balance) / duty_step(parameters, reference_hz)
    return (min(max(round(BALANCE_MIDDLE + balance), 0), BALANCE_CODES - 1),
            min(max(round(DUTY_MIDDLE + duty), 0), DUTY_CODES - 1))


def feed_forward_ratio(parameters, reference_hz):
    """The duty steps that keep the front arbiter at its null for one balance step, in sixteenths."""
    edge = edge_figures(parameters)
    return RATIO_UNIT * edge["balance_step_s"] * edge["front_cells"] / duty_step(parameters, reference_hz)


def reset_edge_codes():
    """The manual balance and duty codes that the logic takes at reset, the typical corner's nulls at
    150 MHz with a reference of 50% duty."""
    return edge_null(Parameters.load(TYPICAL), RATES[0])


def reset_feed_forward_ratio():
    """The logic's feed-forward ratio at reset, the typical corner's at 150 MHz."""
    return round(feed_forward_ratio(Parameters.load(TYPICAL), RATES[0]))


def closed_loop_bandwidth(gain, reference_hz):
    """The -3 dB frequency of g / (z - 1 + g) with z = exp(j 2 pi f / reference_hz)."""
    if not 0 < gain < 2:
        raise ValueError(f"a loop gain of {gain:g} per cycle is not stable")
    cosine = (1 + (1 - gain) ** 2 - 2 * gain ** 2) / (2 * (1 - gain)) if gain != 1 else -math.inf
    if cosine <= -1 or gain >= 1:
        return reference_hz / 2
    return math.acos(cosine) / (2 * math.pi) * reference_hz


def lock_point(parameters, band, reference_hz):
    """The vctrl at which the line is one period long, or None where the band cannot reach it."""
    period = 1 / reference_hz
    low, high = float(parameters.delay_control_v[0]), float(parameters.delay_control_v[-1])
    def error(control):
        return CELLS * parameters.cell_delay(control, band) - period
    if error(low) < 0 or error(high) > 0:
        return None
    return brentq(error, low, high, xtol=1e-6)


def band_holds(parameters, band, reference_hz):
    """True where the band's lock point lies inside the search window that vctrl meets coming down."""
    control = lock_point(parameters, band, reference_hz)
    return control is not None and parameters.trip("vl", "down") <= control <= parameters.trip("vh", "down")


def loop_gain(parameters, band, trim, control):
    current = (parameters.pump_current("up", trim, control) + parameters.pump_current("dn", trim, control)) / 2 * parameters.pump_gain
    return abs(parameters.line_gain(control, band)) * current / parameters.capacitance(control)


def bandwidth(parameters, band, trim, reference_hz):
    control = lock_point(parameters, band, reference_hz)
    if control is None:
        raise ValueError(f"band {band} cannot hold {reference_hz / 1e6:g} MHz at the {parameters.corner} corner")
    return closed_loop_bandwidth(loop_gain(parameters, band, trim, control), reference_hz)


def trim_table(parameters, reference_hz=None):
    """Per band, the code that puts g nearest TARGET_GAIN at the band's lock point, or at the middle
    of the search window where the band does not hold reference_hz."""
    middle = (parameters.trip("vl", "down") + parameters.trip("vh", "down")) / 2
    table = []
    for band in range(BANDS):
        control = lock_point(parameters, band, reference_hz) if reference_hz else None
        if control is None or not band_holds(parameters, band, reference_hz):
            control = middle
        gains = [loop_gain(parameters, band, code, control) for code in range(CODES)]
        table.append(int(np.argmin([abs(gain - TARGET_GAIN) for gain in gains])))
    return table


def rate_trim_table(parameters, rates=RATES):
    """Per band, the code whose bandwidth at the band's lock points lies nearest the middle of the
    bandwidth window in the worst of the rates that the band holds. A band that holds neither rate
    takes the code for the middle of the search window."""
    middle = (parameters.trip("vl", "down") + parameters.trip("vh", "down")) / 2
    fallback = trim_table(parameters)
    table = []
    for band in range(BANDS):
        points = [(rate, lock_point(parameters, band, rate)) for rate in rates if band_holds(parameters, band, rate)]
        if not points:
            table.append(fallback[band])
            continue
        def distance(code):
            return max(abs(math.log(closed_loop_bandwidth(loop_gain(parameters, band, code, control), rate) / BANDWIDTH_MIDDLE))
                       for rate, control in points)
        table.append(min(range(CODES), key=distance))
    return table


def reset_trim_table():
    """The table that the logic takes at reset, made from the typical corner's parameters."""
    return rate_trim_table(Parameters.load(TYPICAL))


class Loop:
    """The loop sampled once a reference cycle, from the state that the logic's hold leaves."""

    def __init__(self, parameters, reference_hz):
        self.parameters = parameters
        self.reference_hz = reference_hz
        self.delay_scale = 1.0
        self.duty_cycle = 0.5
        self.vctrl = parameters.vdd
        self.line_control = parameters.vdd
        self.pairing = None
        self.low = 0
        self.high = 1

    @property
    def period(self):
        return 1 / self.reference_hz

    def line_delay(self, band):
        return CELLS * self.delay_scale * self.parameters.cell_delay(self.line_control, band)

    def sampler(self, band):
        """Taps 11, 15 and 17 as the flip-flops clocked by tap 0 see them, from the tap times modulo the period."""
        cell = self.delay_scale * self.parameters.cell_delay(self.line_control, band)
        return {f"s{tap}": int((-tap * cell) % self.period < self.period / 2) for tap in (11, 15, 17)}

    def comparator(self, wide):
        lower, upper = ("vmin", "vmax") if wide else ("vl", "vh")
        if self.vctrl < self.parameters.trip(lower, "down"):
            self.low = 1
        elif self.vctrl > self.parameters.trip(lower, "up"):
            self.low = 0
        if self.vctrl > self.parameters.trip(upper, "up"):
            self.high = 1
        elif self.vctrl < self.parameters.trip(upper, "down"):
            self.high = 0

    def pump(self, trim, width):
        parameters = self.parameters
        current = parameters.pump_current("up" if width > 0 else "dn", trim, self.vctrl)
        charge = current * (width + parameters.pump_excess(width))
        self.vctrl = min(max(self.vctrl + charge / parameters.capacitance(self.vctrl), 0.0), parameters.vdd)

    def release(self, band, trim):
        """hold leaves the feedback flip-flop set, so DN runs from release to the next tap 0 edge,
        and every later tap 16 edge pairs with the reference edge that follows it."""
        period = self.period
        # the input buffer and the front cell are taken as two cell delays ahead of tap 0
        tap0 = 2 * self.delay_scale * self.parameters.cell_delay(self.line_control, band)
        self.pump(trim, -((tap0 - self.parameters.release_delay_s) % period))
        self.pairing = max(1, math.ceil(self.line_delay(band) / period))

    def step(self, band, trim, hold, wide):
        """One reference cycle, returning the line error that the PFD compared."""
        period = self.period
        if hold:
            self.vctrl = self.parameters.vdd
            self.pairing = None
            error = self.line_delay(band) - period
        else:
            if self.pairing is None:
                self.release(band, trim)
            error = self.line_delay(band) - self.pairing * period
            self.pump(trim, min(max(error, -period), period))
            if error >= period:
                self.pairing += 1
            elif error <= -period and self.pairing > 1:
                self.pairing -= 1
        lag = 1 - math.exp(-2 * math.pi * self.parameters.pole(self.vctrl) * period)
        self.line_control += lag * (self.vctrl - self.line_control)
        self.comparator(wide)
        return error

    def cycle(self, band, trim, hold, wide, balance=BALANCE_MIDDLE, duty=DUTY_MIDDLE):
        error = self.step(band, trim, hold, wide)
        front, line = edge_errors(self.parameters, balance, duty, self.reference_hz, self.duty_cycle)
        d_front, d_line = edge_decisions(self.parameters, balance, duty, self.reference_hz, self.duty_cycle)
        return {"vc_lo": self.low, "vc_hi": self.high, **self.sampler(band), "ref_fast": self.parameters.reference_fast(self.reference_hz),
                "d_front": d_front, "d_line": d_line, "vctrl": self.vctrl, "error_s": error, "front_error_s": front, "line_error_s": line}
