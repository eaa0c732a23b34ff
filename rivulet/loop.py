import argparse
import math
import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import blocks, edge_null, iq, measure, model, ngspice, waveform

PRESET_ERROR = 300e-12
PRESET_TOLERANCE = 30e-12
PRESET_STEPS = 4
LOCK_STEP = 100e-12
START_STEPS = 2
START_TOLERANCE = 10e-12
FIT_STEP = 20e-12
SKIPPED_PAIRS = 2
HOLD_CYCLES = 16
IN_FLIGHT_CELL = 4
FORCED_CROSSING = 1.04
TRANSISTOR_CYCLES = 10
TRANSISTOR_TIME_CONSTANTS = 1.5
TRANSISTOR_CYCLES_MOST = 20
SETTLING_SHARE = 0.02
START = 300e-12
DUTY = 0.5025
EDGE = 80e-12
GAP = 1e-6
GENERATOR = "python3 -m rivulet.loop, block measurements of the loop bench's own run"


def bits(name, value, count):
    return {f"{name}{k}": (value >> k) & 1 for k in range(count)}


@dataclass
class Line:
    """1/delay of the whole line at one band, fitted as offset + slope * vctrl through the runs nearest
    a delay, or through one run with the slope that the block measurements give."""
    band: int
    points: list
    model_slope: float = None

    def fit(self, near):
        if len(self.points) == 1 and self.model_slope:
            (control, delay), = self.points
            return 1 / delay - self.model_slope * control, self.model_slope
        chosen = sorted(self.points, key=lambda point: abs(1 / point[1] - 1 / near))[:2]
        if len(chosen) < 2 or chosen[0][0] == chosen[1][0]:
            raise measure.MeasurementError("the line runs give no slope of 1/delay against vctrl")
        (v1, d1), (v2, d2) = chosen
        slope = (1 / d2 - 1 / d1) / (v2 - v1)
        if not slope > 0:
            raise measure.MeasurementError("the line does not speed up as vctrl rises")
        return 1 / d1 - slope * v1, slope

    def voltage(self, delay):
        offset, slope = self.fit(delay)
        return (1 / delay - offset) / slope

    def gain(self, delay):
        """Delay gain |dD/dvctrl| of the whole line at a delay, in s/V."""
        _, slope = self.fit(delay)
        return slope * delay ** 2


def search_band(parameters, frequency):
    """The band the search settles in. It steps up from band 0 while vc_lo appears, so it stops at the
    first band whose lock point lies above vl, and that point must also lie below vh."""
    for band in range(model.BANDS):
        if model.band_holds(parameters, band, frequency):
            return band
    raise measure.MeasurementError(f"no band holds {frequency / 1e6:g} MHz inside the search window")


def model_voltage(parameters, band, delay):
    """vctrl at which the block measurements give a line delay, solved on their interpolation."""
    low, high = float(parameters.delay_control_v[0]), float(parameters.delay_control_v[-1])
    def error(control):
        return model.CELLS * parameters.cell_delay(control, band) - delay

    if error(low) < 0 or error(high) > 0:
        raise measure.MeasurementError(f"band {band} cannot reach a line delay of {delay * 1e9:.3f} ns")
    return brentq(error, low, high, xtol=1e-6)


def model_slope(parameters, band, control, step=0.01):
    """Slope of 1/delay of the whole line against vctrl in the block measurements."""
    def rate(value):
        return 1 / (model.CELLS * parameters.cell_delay(value, band))

    return (rate(control + step) - rate(control - step)) / (2 * step)


class Bench:
    def __init__(self, corner, frequency, folder):
        self.corner, self.frequency, self.folder = corner, frequency, Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.period = 1 / frequency
        self.vdd = float(os.environ.get("SIGNOFF_VDD", ngspice.CORNERS[corner][1]))
        self.runs = 0

    @property
    def steps(self):
        return iq.calibration_steps(self.corner, self.period)

    def includes(self, behavioural=False):
        line = [ngspice.ROOT / "behavioural/line.spice"] if behavioural else []
        # Under sign-off the shared include list names the transistor netlist whatever the run, so the
        # settling run takes the corner header, the kit's cells and the behavioural blocks itself.
        if behavioural and "SIGNOFF_HEADER" in os.environ:
            return [os.environ["SIGNOFF_HEADER"], os.path.expandvars(ngspice.STANDARD_CELLS), ngspice.ROOT / "behavioural/blocks.spice",
                    *line, ngspice.ROOT / "spice/rivulet_quad.spice"]
        return ngspice.includes(self.corner, self.folder, behavioural) + [*line, ngspice.ROOT / "spice/rivulet_quad.spice"]

    def simulate(self, title, body, parameters, behavioural=False, extra=""):
        self.runs += 1
        name = f"{Path(body).stem}_{self.runs}"
        text = ngspice.deck(title, self.includes(behavioural), parameters, ngspice.ROOT / body)
        return ngspice.run(text.replace("\n.end\n", f"\n{extra}.end\n"), self.folder, name), name

    def measure_blocks(self):
        return blocks.Blocks(self.corner, self.folder / "blocks").measure_search(GENERATOR, self.frequency)

    def hold_pull(self):
        """Current of the pump's hold device into vctrl, at 0.3 and 0.7 of vdd."""
        log, _ = self.simulate("hold pull", "benches/loop_hold.sp", {})
        return hold_points(log)

    def line_run(self, band, vcontrol, frequency=None):
        """Line delay from tap 0 to tap 16 and input delay from the reference source to tap 0."""
        parameters = {"fref": frequency or self.frequency, "duty": DUTY, "vcontrol": f"{vcontrol:.5f}", **bits("band", band, 3)}
        log, _ = self.simulate(f"line at band {band}", "benches/loop_line.sp", parameters)
        return ngspice.measured(log, "line_delay"), ngspice.measured(log, "input_delay")

    def line_delay(self, band, vcontrol, frequency=None):
        return self.line_run(band, vcontrol, frequency)[0]

    def preset(self, parameters, band):
        """vctrl that leaves the line PRESET_ERROR short, by a secant on 1/delay from line runs, started
        from the block measurements."""
        target = self.period - PRESET_ERROR
        guess = model_voltage(parameters, band, target)
        line = Line(band, [(guess, self.line_delay(band, guess))], model_slope(parameters, band, guess))
        for _ in range(PRESET_STEPS):
            if abs(line.points[-1][1] - target) <= PRESET_TOLERANCE:
                break
            guess = min(self.vdd, max(0.0, line.voltage(target)))
            line.points.append((guess, self.line_delay(band, guess)))
        return line, min(line.points, key=lambda point: abs(point[1] - target))

    def close(self, band, trim, vpreset, cycles, behavioural=False, extra_parameters=None, step=None, state=None):
        parameters = {"fref": self.frequency, "duty": DUTY, "vpreset": f"{vpreset:.5f}", "cycles": cycles,
                      "first": 0, "second": f"{self.vdd:g}", "start": START, "width": f"{DUTY * self.period - EDGE:.6g}",
                      "release_request": START / 2, "gap_start": 1, "gap_stop": 2,
                      "step": step or ("10p" if behavioural else "30p"), **bits("band", band, 3), **bits("trim", trim, 4)}
        parameters.update(extra_parameters or {})
        # adc_bridge moves an edge by up to one time step, so the behavioural PFD takes a 10 ps step.
        # The behavioural buffers are ideal sources, so the flip-flop loads on i, ib, q and qb are left
        # out of the behavioural run, where they would take over half of its CPU time. The operating
        # point hints and the monitor's start name transistor nodes, so they go with the loads.
        release = "loop_release_behavioural.sp" if behavioural else "loop_release.sp"
        files = ["loop_in_lock.sp"] if state else [release] + ([] if behavioural else ["loop_start.sp"])
        files += [] if behavioural else ["loop_transistor.sp"]
        extra = "".join((ngspice.ROOT / "benches" / file).read_text() for file in files)
        if state:
            parameters.update(state.source)
            extra += state.lines
        _, name = self.simulate("closed loop", "benches/loop.sp", parameters, behavioural, extra)
        (self.folder / "loop.dat").rename(self.folder / f"{name}.dat")
        return waveform.read_wrdata(self.folder / f"{name}.dat")


NAMES = ("time", "v(xdut.tap_b0)", "v(xdut.tap_b16)", "v(i)", "v(vctrl)", "i(vmacro)", "v(hold)",
         "v(s11)", "v(s15)", "v(s17)", "v(vc_lo)", "v(vc_hi)")


@dataclass
class InLock:
    source: dict
    lines: str


def in_lock_state(period, duty, line_delay, input_delay, vdd, edge=EDGE, cell=IN_FLIGHT_CELL):
    """Initial levels of a line that has run at its present delay, with the last rising reference edge
    a quarter cell past tap cell - 1, and the reference source that carries on from them."""
    if not (0 < line_delay < 2 * period and 0 < input_delay < period):
        raise measure.MeasurementError(f"no in-lock start from a line delay of {line_delay:.4g} s and an input delay of {input_delay:.4g} s")
    cell_delay = line_delay / 16
    rise = -input_delay - (cell - 0.75) * cell_delay
    # A cell released from forced levels starts from the rail, so its output crosses about
    # FORCED_CROSSING cell delays after time zero, and the next reference edge is timed from there.
    launch = -input_delay - (cell - FORCED_CROSSING) * cell_delay
    fall = launch + duty * period
    if fall - edge / 2 < edge:
        raise measure.MeasurementError("the reference would fall before the run starts, so the line holds no clean in-lock state")

    def level(delay):
        return vdd if (-delay - rise) % period < duty * period else 0.0

    ics = []
    for k in range(19):
        node = "xdut.xline.dummy_out" if k == 18 else f"xdut.tap{k}" if k < 8 else f"xdut.xline.tap{k}"
        mid = "xdut.xline.xcell_dummy_mid" if k == 18 else f"xdut.xline.xcell{k}_mid"
        value = level(input_delay + k * cell_delay)
        ics += [f"v({node})={value:g}", f"v({mid})={vdd - value:g}"]
    # both PFD flip-flops reset with their clocks high
    for flop in ("x3", "x4"):
        ics += [f"v(xdut.xpfd.{flop}.{node})={value:g}" for node, value in
                (("dbbtg", vdd), ("dblatchm", 0), ("dbblatch2", vdd), ("pre_q", 0))]
    lines = "".join(f".ic {' '.join(ics[i:i + 6])}\n" for i in range(0, len(ics), 6))
    source = {"first": f"{vdd:g}", "second": 0, "start": f"{fall - edge / 2:.6g}", "width": f"{(1 - duty) * period - edge:.6g}"}
    return InLock(source, lines)


def release_time(data, vdd):
    falls = measure.crossings(data["time"], data["v(hold)"], vdd / 2, "fall")
    return float(falls[0])


def hold_points(log):
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] in ("idle", "held"):
            try:
                found.setdefault(float(fields[2]), {})[fields[0]] = float(fields[3])
            except ValueError as error:
                raise measure.MeasurementError(f"unreadable hold line {line!r}") from error
    points = [(control, pair["held"] - pair["idle"]) for control, pair in sorted(found.items()) if len(pair) == 2]
    if len(points) != 2 or not all(current > 0 for _, current in points):
        raise measure.MeasurementError(f"the hold device's pull on vctrl was not measured at two points: {found}")
    return points


def loop_errors(data, vdd, after=None):
    """Per-cycle tap 16 minus tap 0 edge time, negative when the line is short, from the first pair after
    a time, by default the release."""
    if missing := [name for name in NAMES if name not in data]:
        raise measure.MeasurementError(f"the loop's waveforms lack {', '.join(missing)}")
    time, half = data["time"], vdd / 2
    tap0 = measure.crossings(time, data["v(xdut.tap_b0)"], half, "fall")
    tap16 = measure.crossings(time, data["v(xdut.tap_b16)"], half, "fall")
    after = release_time(data, vdd) if after is None else after
    return measure.phase_errors(tap0[tap0 > after], tap16[tap16 > after])


def sampler_state(data, vdd):
    last = {name: float(data[name][-1]) for name in ("v(s11)", "v(s15)", "v(s17)", "v(vc_lo)", "v(vc_hi)")}
    half = vdd / 2
    pattern = last["v(s11)"] > half and last["v(s15)"] > half and last["v(s17)"] < half
    window = last["v(vc_lo)"] < half and last["v(vc_hi)"] < half
    return pattern, window


def fitted_step(errors):
    """Gain and final value of e[n+1] = (1 - g) e[n] + g e_final, fitted over every cycle given."""
    gain = measure.loop_gain(errors, 0, len(errors))
    present, following = np.asarray(errors[:-1]), np.asarray(errors[1:])
    intercept = float(np.mean(following - (1 - gain) * present))
    return gain, intercept / gain


def overshoot_pct(errors, final):
    """Largest excursion past the final value after the largest error, as a share of that error."""
    errors = np.asarray(errors, dtype=float) - final
    peak = int(np.argmax(np.abs(errors)))
    if errors[peak] == 0:
        raise measure.MeasurementError("the loop never leaves its final value, so it has no step")
    return float(max(0.0, np.max(-errors[peak:] * np.sign(errors[peak]))) / abs(errors[peak]) * 100)


def settling_figures(data, period, vdd, hold=HOLD_CYCLES):
    errors = loop_errors(data, vdd)
    found = {"initial_error_ps": errors[0] * 1e12, "largest_error_ps": float(np.max(np.abs(errors))) * 1e12}
    # The release pulse can carry the error past the preset, so the band is 2% of the largest error.
    tolerance = max(SETTLING_SHARE * found["largest_error_ps"] * 1e-12, 2e-12)
    try:
        settled = measure.settling(errors, tolerance, hold)
    except measure.MeasurementError:
        settled = None
    pattern, window = sampler_state(data, vdd)
    final = measure.static_phase_error(errors, hold)
    found["locked"] = int(settled is not None and pattern and window)
    found["settling_cycles"] = settled if settled is not None else len(errors)
    found["static_phase_error_ps"] = abs(final) * 1e12
    found["overshoot_pct"] = overshoot_pct(errors, final)
    if settled is not None and settled > 3:
        found["loop_gain"] = measure.loop_gain(errors, 0, settled)
    return found, errors


def arbiter_skews(data, period, vdd, start, end):
    """Mean front and line arbiter input skews over the window, falling-made edge first."""
    time, half = data["time"], vdd / 2
    skews = []
    for late, early in (("v(xdut.sense_i)", "v(xdut.xedge.true8)"), ("v(xdut.xedge.complement8)", "v(xdut.xedge.true16)")):
        falling = measure.crossings(time, data[late], half, "rise")
        rising = measure.crossings(time, data[early], half, "rise")
        falling = falling[(falling >= start) & (falling <= end)]
        if falling.size == 0 or rising.size == 0:
            raise measure.MeasurementError(f"no arbiter input edges of {late} and {early} in the window")
        nearest = rising[np.argmin(np.abs(falling[:, None] - rising[None, :]), axis=1)]
        if np.any(np.abs(falling - nearest) > period / 4):
            raise measure.MeasurementError(f"{late} and {early} have edges more than a quarter period apart")
        skews.append(float(np.mean(falling - nearest)))
    return tuple(skews)


def output_figures(data, period, vdd, steps, cycles=8):
    time, half = data["time"], vdd / 2
    end = time[-1]
    start = end - cycles * period
    found = {
        "spur_uncalibrated_dbc": measure.spur_dbc(time, data["v(i)"], 1 / period, 4 / period, start, cycles),
        "duty_i_uncalibrated_pct": measure.duty_cycle(time, data["v(i)"], half, start, end),
        "power_mw": measure.average(time, -data["i(vmacro)"], start, end) * vdd * 1e3,
        "vctrl_v": measure.average(time, data["v(vctrl)"], start, end),
    }

    # The run holds the middle codes. The calibration's codes come from its own arbiter inputs, and the
    # falling-made edges of I are moved by what those codes give.
    front, line = arbiter_skews(data, period, vdd, start, end)
    duty_code, balance_code, failed, duty, cell = edge_null.codes(front, line, *steps)
    # Tap 0's complement node in the I combiner falls before the edge that tap 0's rise makes at I, and
    # after the edge of the previous half period, at every corner, where tap 0 itself can lead by more
    # than two tap spacings at slow.
    launches = measure.crossings(time, data["v(xdut.sense_i)"], half, "fall")
    moved = edge_null.calibrated(time, data["v(i)"], half, launches, range(0, 8, 2), duty, cell, period / 16)
    found.update(arbiter_front_ps=front * 1e12, arbiter_line_ps=line * 1e12, duty_code=duty_code,
                 balance_code=balance_code, calibration_failed=failed,
                 spur_dbc=measure.spur_dbc(time, moved, 1 / period, 4 / period, start, cycles),
                 duty_i_pct=measure.duty_cycle(time, moved, half, start, end))
    return found


def short_figures(data, period, vdd):
    """Count, correction sign, gain and extrapolated final error of a short run started in lock with a step."""
    # The first DN pulse leaves a pump and a line_bias that rest at their operating point, and the
    # first tap 16 edge comes from a cell released from forced levels, so the first pair is off by tens
    # of picoseconds. The line takes part of each correction only on the edge after the one that tap 0
    # launched with it, so that pair's pulse still moves the next step, and the fit starts at the third pair.
    fitted = loop_errors(data, vdd, after=0.0)[SKIPPED_PAIRS:]
    gain, final = fitted_step(fitted)
    pattern, _ = sampler_state(data, vdd)
    time = data["time"]
    first = measure.crossings(time, data["v(xdut.tap_b16)"], vdd / 2, "fall")[0]
    moved = float(data["v(vctrl)"][-1] - np.interp(first, time, data["v(vctrl)"]))
    step = fitted[0] - final
    # A short line (negative error) needs a lower vctrl, so vctrl must move with the sign of the step.
    # A step under FIT_STEP is lost in the cycle-to-cycle ripple, so it shows neither a gain nor a sign.
    shown = abs(step) >= FIT_STEP
    found = {
        "initial_error_ps": fitted[0] * 1e12,
        "step_ps": step * 1e12,
        "count": int(pattern),
        "correction": int(shown and np.sign(moved) == np.sign(step) and 0 < gain < 2),
        "static_phase_error_ps": abs(final) * 1e12,
        "overshoot_pct": overshoot_pct(fitted, final),
    }
    if shown:
        found["loop_gain"] = gain
    return found, fitted


def model_error_pct(transistor, model):
    transistor, model = np.asarray(transistor, dtype=float), np.asarray(model, dtype=float)
    if transistor.size < 2 or transistor.size != model.size:
        raise measure.MeasurementError(f"{transistor.size} transistor and {model.size} model cycles do not pair up")
    if transistor[0] == 0:
        raise measure.MeasurementError("the transistor step has no initial error")
    return float(np.max(np.abs(model - transistor)) / abs(transistor[0]) * 100)


def pulses(data, name, vdd, after):
    """Rising edge and width of every whole pulse on a net after a time."""
    time, half = data["time"], vdd / 2
    rises = measure.crossings(time, data[name], half, "rise")
    falls = measure.crossings(time, data[name], half, "fall")
    found = [(rise, falls[falls > rise][0] - rise) for rise in rises[rises > after] if np.any(falls > rise)]
    if not found:
        raise measure.MeasurementError(f"no whole pulse on {name} after {after:.4g} s")
    return np.array(found)


def net_down_pulses(data, vdd, after):
    """DN pulses less the reset overlap, which is the UP pulse that ends with each of them."""
    down = pulses(data, "v(xdut.dn)", vdd, after)
    up = pulses(data, "v(xdut.up)", vdd, after - 1e-9)
    ends = up[:, 0] + up[:, 1]
    net = []
    for rise, width in down:
        nearest = np.argmin(np.abs(ends - (rise + width)))
        if abs(ends[nearest] - (rise + width)) > 50e-12:
            raise measure.MeasurementError(f"the DN pulse at {rise:.4g} s ends without an UP pulse beside it")
        net.append((rise, width - up[nearest, 1]))
    return np.array(net)


def plot(data, errors, period, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5))
    top.plot(range(len(errors)), [e * 1e12 for e in errors], "o-", markersize=3)
    top.set_ylabel("tap 16 - tap 0 (ps)")
    top.set_xlabel("cycle after release")
    top.axhline(0, color="grey", linewidth=0.5)
    top.grid(True, linewidth=0.3)
    bottom.plot(data["time"] / period, data["v(vctrl)"])
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("reference cycle")
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)


def report(found, run=None):
    if run:
        print(f"run {run}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def settling_cycles(gain):
    """ln 50 / g cycles with half again for the release pulse and a gain below the model's, then the hold."""
    return min(80, max(40, math.ceil(1.5 * math.log(1 / SETTLING_SHARE) / max(gain, 0.01)) + HOLD_CYCLES + 4))


def transistor_cycles(gain):
    """Ten cycles, or enough for 1.5 time constants 1/g where the model's gain is low, so that the
    fitted gain and final error are not traded against each other on a nearly straight decay."""
    return min(TRANSISTOR_CYCLES_MOST, max(TRANSISTOR_CYCLES, math.ceil(TRANSISTOR_TIME_CONSTANTS / max(gain, 0.01))))


def model_errors(parameters, band, trim, frequency, start_error, cycles):
    """The sampled model's per-cycle error, started from the transistor run's first full-cycle error."""
    loop = model.Loop(parameters, frequency)
    loop.vctrl = loop.line_control = model_voltage(parameters, band, 1 / frequency + start_error)
    loop.pairing = 1
    return np.array([loop.step(band, trim, False, False) for _ in range(cycles)])


def behavioural_parameters(parameters, preset):
    offset, slope = preset.line.fit(preset.delay)
    vlock, trim, step = preset.vlock, preset.trim, 0.05
    (v1, i1), (v2, i2) = preset.hold
    found = {"line_rate_offset": offset, "line_rate_slope": slope, "line_pole": parameters.pole(vlock),
             "filter_capacitance": parameters.capacitance(vlock), "pump_point": vlock,
             "hold_current": i1 + (vlock - v1) * (i2 - i1) / (v2 - v1), "hold_slope": (i2 - i1) / (v2 - v1)}
    for direction, name in (("up", "pump_up"), ("dn", "pump_down")):
        found[name] = parameters.pump_current(direction, trim, vlock)
        found[f"{name}_slope"] = (parameters.pump_current(direction, trim, vlock + step)
                                  - parameters.pump_current(direction, trim, vlock - step)) / (2 * step)
    for threshold, name in (("vl", "trip_low"), ("vh", "trip_high"), ("vmin", "trip_min"), ("vmax", "trip_max")):
        found[name] = parameters.trip(threshold, "down")
    return {name: f"{value:.6g}" for name, value in found.items()}


@dataclass
class Preset:
    parameters: model.Parameters
    band: int
    line: Line
    vpreset: float
    delay: float
    vlock: float
    line_gain: float
    trim: int
    gain: float
    hold: list


def prepare(bench):
    parameters = bench.measure_blocks()
    hold = bench.hold_pull()
    measured = ngspice.cpu_seconds()
    band = search_band(parameters, bench.frequency)
    line, (vpreset, delay) = bench.preset(parameters, band)
    # The search leaves every band whose lock point raises vc_lo. Where the block measurements put the lock
    # point just above vl and the line runs put it below, the preset takes the next band, as the search would.
    while line.voltage(bench.period) < parameters.trip("vl", "down") and band + 1 < model.BANDS:
        band += 1
        line, (vpreset, delay) = bench.preset(parameters, band)
    trim = model.reset_trim_table()[band]
    vlock = line.voltage(bench.period)
    gain = model.loop_gain(parameters, band, trim, model.lock_point(parameters, band, bench.frequency))
    preset = Preset(parameters, band, line, vpreset, delay, vlock, line.gain(bench.period), trim, gain, hold)
    report({"block_cpu_s": measured, "trip_low_v": parameters.trip("vl", "down"), "trip_high_v": parameters.trip("vh", "down"),
            "filter_capacitance_pf": parameters.capacitance(vlock) * 1e12, "preset_band": band, "preset_trim": trim,
            "preset_vctrl_v": vpreset, "preset_error_ps": (delay - bench.period) * 1e12, "preset_line_runs": len(line.points),
            "lock_vctrl_v": vlock, "line_gain_ns_per_v": preset.line_gain * 1e9, "model_gain": gain},
           "preset: block benches, the logic's reset trim table and line runs on transistors")
    return preset


def two_run(bench, preset, options):
    cycles = settling_cycles(preset.gain)
    data = bench.close(preset.band, preset.trim, preset.vpreset, cycles, behavioural=True,
                       extra_parameters=behavioural_parameters(preset.parameters, preset))
    settling, errors = settling_figures(data, bench.period, bench.vdd)
    report({f"settling_{name}": value for name, value in settling.items()},
           f"settling: {cycles} cycles with behavioural blocks fitted to this corner's block benches")
    if options.plot:
        plot(data, errors, bench.period, Path(options.plot).with_name("settling_" + Path(options.plot).name))

    target = bench.period - LOCK_STEP
    line = Line(preset.band, list(preset.line.points), preset.line.model_slope)
    for _ in range(START_STEPS):
        vstart = min(bench.vdd, max(0.0, line.voltage(target)))
        delay, input_delay = bench.line_run(preset.band, vstart)
        line.points.append((vstart, delay))
        if abs(delay - target) <= START_TOLERANCE:
            break
    state = in_lock_state(bench.period, DUTY, delay, input_delay, bench.vdd)
    transistor = transistor_cycles(preset.gain)
    data = bench.close(preset.band, preset.trim, vstart, transistor + SKIPPED_PAIRS, state=state)
    short, errors = short_figures(data, bench.period, bench.vdd)
    if len(errors) < transistor:
        raise measure.MeasurementError(f"the transistor run gave {len(errors)} cycles, not {transistor}")
    modelled = model_errors(preset.parameters, preset.band, preset.trim, bench.frequency, errors[0], len(errors))
    found = {"start_vctrl_v": vstart, "start_line_error_ps": (delay - bench.period) * 1e12, "start_line_runs": len(line.points) - len(preset.line.points), **short,
             **output_figures(data, bench.period, bench.vdd, bench.steps), "model_error_pct": model_error_pct(errors, modelled)}
    if "loop_gain" in short:
        found["gain_share_pct"] = short["loop_gain"] / preset.gain * 100
    report(found, f"transistor: {transistor} cycles on transistors started in lock with vctrl {LOCK_STEP * 1e12:.0f} ps "
                  "short of the lock point and no hold, and the model from the same first error")
    if options.plot:
        plot(data, errors, bench.period, options.plot)
    locked = int(settling["locked"] and short["count"] and short["correction"])
    report({"locked": locked}, "both: settling run locked, transistor run shows one period and a correction of the right sign")


def full(bench, preset, options):
    cycles = settling_cycles(preset.gain)
    data = bench.close(preset.band, preset.trim, preset.vpreset, cycles)
    found, errors = settling_figures(data, bench.period, bench.vdd)
    found.update(output_figures(data, bench.period, bench.vdd, bench.steps))
    if "loop_gain" in found:
        found["gain_share_pct"] = found["loop_gain"] / preset.gain * 100
    # The first pair after release closes a DN pulse that started at the release, so the model starts one cycle later.
    modelled = model_errors(preset.parameters, preset.band, preset.trim, bench.frequency, errors[1], len(errors) - 1)
    found["model_error_pct"] = model_error_pct(errors[1:], modelled)
    report(found, f"transistor settling: {cycles} cycles on transistors from the preset, and the model from its second error")
    if options.plot:
        plot(data, errors, bench.period, options.plot)


def behavioural(bench, preset, options):
    cycles = settling_cycles(preset.gain)
    data = bench.close(preset.band, preset.trim, preset.vpreset, cycles, behavioural=True,
                       extra_parameters=behavioural_parameters(preset.parameters, preset))
    found, errors = settling_figures(data, bench.period, bench.vdd)
    report(found, f"settling: {cycles} cycles with behavioural blocks fitted to this corner's block benches")
    if options.plot:
        plot(data, errors, bench.period, options.plot)


def doubled(bench, options):
    """Band 0 released from hold at the doubled reference, where the PFD pairs each tap 16 edge with the reference edge after next."""
    top = bench.vdd
    controls = np.array([0.35, 0.55, 0.8, 1.0]) * top
    rates = np.array([1 / bench.line_delay(0, control, bench.frequency / 2) for control in controls])
    data = bench.close(0, 15, top, 12)
    released = release_time(data, bench.vdd)
    net = net_down_pulses(data, bench.vdd, released + bench.period)
    time = data["time"]
    def delay(instant):
        return 1 / np.interp(np.interp(instant, time, data["v(vctrl)"]), controls, rates)

    # Each tap 16 edge left tap 0 one line delay before its DN pulse, and the line delay follows vctrl at that time.
    launched = net[:, 0] - delay(net[:, 0])
    expected = 2 * bench.period - delay(launched)
    # np.interp holds its end values, so only pulses launched inside the runs' vctrl range are compared.
    inside = (np.interp(launched, time, data["v(vctrl)"]) >= controls[0]) & (launched > time[0])
    if not np.any(inside):
        raise measure.MeasurementError("no DN pulse was launched inside the vctrl range of the line runs")
    pattern, _ = sampler_state(data, bench.vdd)
    report({"line_delay_at_vdd_ns": 1e9 / rates[-1], "dn_pulses": len(net),
            "dn_first_ps": net[0, 1] * 1e12, "dn_expected_first_ps": expected[0] * 1e12,
            "dn_last_ps": net[-1, 1] * 1e12, "dn_expected_last_ps": expected[-1] * 1e12,
            "dn_compared": int(np.sum(inside)),
            "dn_largest_difference_ps": float(np.max(np.abs(net[inside, 1] - expected[inside]))) * 1e12,
            "s11": int(data["v(s11)"][-1] > bench.vdd / 2), "lock_pattern": int(pattern)},
           "doubled reference: band 0 on transistors, trim 15, released from hold")


def gap(bench, preset, options):
    """A stopped reference: ref_ok must fall and hold must pull vctrl to vdd."""
    lead = 4
    gap_start = START + (lead + 0.75) * bench.period
    cycles = math.ceil((gap_start + GAP - START) / bench.period)
    data = bench.close(preset.band, preset.trim, preset.vlock, cycles, step="100p",
                       extra_parameters={"gap_start": gap_start, "gap_stop": gap_start + GAP + bench.period})
    time = data["time"]
    last_edge = measure.crossings(time, data["v(ref)"], bench.vdd / 2, "rise")
    last_edge = last_edge[last_edge < gap_start][-1]
    falls = measure.crossings(time, data["v(ref_ok)"], bench.vdd / 2, "fall")
    falls = falls[falls > last_edge]
    if not falls.size:
        raise measure.MeasurementError("ref_ok did not fall in the gap")
    report({"ref_ok_delay_ns": (falls[0] - last_edge) * 1e9, "vctrl_end_v": float(data["v(vctrl)"][-1]),
            "vctrl_below_vdd_mv": (bench.vdd - float(data["v(vctrl)"][-1])) * 1e3},
           f"reference gap: {GAP * 1e6:.0f} us without reference edges on transistors, from the lock point")


MODES = {"two-run": two_run, "full": full, "behavioural": behavioural, "gap": gap}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rivulet.loop")
    parser.add_argument("--mode", default="two-run", choices=[*MODES, "doubled"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(ngspice.CORNERS))
    parser.add_argument("--rate", type=float, default=150, help="reference frequency in MHz")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--plot", help="PNG of the per-cycle phase error and vctrl")
    options = parser.parse_args(argv)
    folder = Path(options.folder or tempfile.mkdtemp(prefix="loop_"))
    folder.mkdir(parents=True, exist_ok=True)
    bench = Bench(options.corner, options.rate * 1e6, folder)
    started = ngspice.cpu_seconds()
    try:
        if options.mode == "doubled":
            doubled(bench, options)
        else:
            preset = prepare(bench)
            preset_seconds = ngspice.cpu_seconds() - started
            print(f"preset_cpu_s = {preset_seconds:.0f}")
            MODES[options.mode](bench, preset, options)
            print(f"closed_loop_cpu_s = {ngspice.cpu_seconds() - started - preset_seconds:.0f}")
    except (ngspice.SimulationError, measure.MeasurementError, blocks.BlockDataError, model.ParameterError) as error:
        print(f"total_cpu_s = {ngspice.cpu_seconds() - started:.0f}")
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"total_cpu_s = {ngspice.cpu_seconds() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
