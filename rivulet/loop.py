import argparse
import math
import os
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, ngspice, waveform

PRESET_ERROR = 300e-12
PRESET_TOLERANCE = 30e-12
PRESET_STEPS = 4
LOCK_STEP = 100e-12
HOLD_CYCLES = 16
TARGET_GAIN = 0.123
TRANSISTOR_CYCLES = 10
SETTLING_SHARE = 0.02
START = 300e-12
GAP = 1e-6


def bits(name, value, count):
    return {f"{name}{k}": (value >> k) & 1 for k in range(count)}


@dataclass
class Blocks:
    """Block measurements at one corner that the loop bench reads."""
    trip_low: float
    trip_high: float
    trip_min: float
    trip_max: float
    capacitance: float
    pump: dict = field(default_factory=dict)

    def pump_current(self, code, vcontrol):
        """Mean of UP and DN current at a trim code, linear between the two measured control voltages."""
        (v1, up1, down1), (v2, up2, down2) = self.pump[code]
        share = (vcontrol - v1) / (v2 - v1)
        return (up1 + share * (up2 - up1)), (down1 + share * (down2 - down1))


@dataclass
class Line:
    """1/delay of the whole line at one band, fitted as offset + slope * vctrl."""
    band: int
    points: list

    def fit(self, near=None):
        points = sorted(self.points, key=lambda point: abs(1 / point[1] - 1 / near)) if near else self.points
        chosen = points[:max(2, len(points) if near is None else 2)]
        voltages = np.array([v for v, _ in chosen])
        if np.ptp(voltages) == 0:
            raise measure.MeasurementError("the line runs share one control voltage, so they give no slope")
        slope, offset = np.polyfit(voltages, [1 / d for _, d in chosen], 1)
        if not slope > 0:
            raise measure.MeasurementError("the line does not speed up as vctrl rises")
        return offset, slope

    def voltage(self, delay):
        offset, slope = self.fit(near=delay)
        return (1 / delay - offset) / slope

    def gain(self, delay):
        """Delay gain |dD/dvctrl| of the whole line at a delay, in s/V."""
        _, slope = self.fit(near=delay)
        return slope * delay ** 2


def secant(points, target):
    """Next vctrl for a line delay of target, by a secant on 1/delay through the two points nearest it."""
    if len(points) < 2:
        raise measure.MeasurementError("a secant needs two line runs")
    return Line(0, points).voltage(target)


def choose_trim(blocks, line_gain, vcontrol, target=TARGET_GAIN):
    """The trim code whose loop gain per cycle, K_DL I_cp / C, lies nearest the target."""
    gains = {code: line_gain * sum(blocks.pump_current(code, vcontrol)) / 2 / blocks.capacitance for code in blocks.pump}
    if not gains:
        raise measure.MeasurementError("no pump current was measured")
    code = min(gains, key=lambda code: abs(gains[code] - target))
    return code, gains[code]


class Bench:
    def __init__(self, corner, frequency, folder):
        self.corner, self.frequency, self.folder = corner, frequency, Path(folder).resolve()
        self.period = 1 / frequency
        self.vdd = float(os.environ.get("SIGNOFF_VDD", ngspice.CORNERS[corner][1]))
        self.runs = 0

    def includes(self, behavioural=False):
        return ngspice.includes(self.corner, self.folder, behavioural) + [
            ngspice.ROOT / "spice/delay_line.spice", ngspice.ROOT / "spice/rivulet_quad.spice"]

    def simulate(self, title, body, parameters, behavioural=False, extra=""):
        self.runs += 1
        name = f"{Path(body).stem}_{self.runs}"
        text = ngspice.deck(title, self.includes(behavioural), parameters, ngspice.ROOT / body)
        return ngspice.run(text.replace("\n.end\n", f"\n{extra}.end\n"), self.folder, name), name

    def measure_blocks(self):
        log, _ = self.simulate("window and filter", "benches/loop_window.sp", {})
        trips = {name: ngspice.measured(log, name) for name in ("vl", "vh", "vmin", "vmax")}
        capacitance = ngspice.measured(log, "filter_capacitance")
        if not trips["vmin"] < trips["vl"] < trips["vh"] < trips["vmax"]:
            raise measure.MeasurementError(f"trip points out of order: {trips}")
        parameters = {"vfirst": f"{trips['vl']:.5f}", "vsecond": f"{trips['vh']:.5f}"}
        log, _ = self.simulate("pump", "benches/loop_pump.sp", parameters)
        return Blocks(trips["vl"], trips["vh"], trips["vmin"], trips["vmax"], capacitance, pump_table(log))

    def line_delay(self, band, vcontrol, frequency=None):
        parameters = {"fref": frequency or self.frequency, "duty": 0.5025, "vcontrol": f"{vcontrol:.5f}", **bits("band", band, 3)}
        log, _ = self.simulate(f"line at band {band}", "benches/loop_line.sp", parameters)
        return ngspice.measured(log, "line_delay")

    def choose_band(self, trip_low):
        """The band the search settles in: the first whose line reaches one period at the lower trip point."""
        slow_ends, first, last = {}, 0, 8
        while first < last:
            middle = (first + last) // 2
            slow_ends[middle] = self.line_delay(middle, trip_low)
            first, last = (first, middle) if slow_ends[middle] >= self.period else (middle + 1, last)
        if first == 8:
            raise measure.MeasurementError("no band reaches one period at the lower trip point")
        return first, slow_ends.get(first)

    def preset(self, band, blocks, known=None):
        target = self.period - PRESET_ERROR
        line = Line(band, [(blocks.trip_low, known or self.line_delay(band, blocks.trip_low)),
                           (blocks.trip_high, self.line_delay(band, blocks.trip_high))])
        for _ in range(PRESET_STEPS):
            guess = min(self.vdd, max(0.0, line.voltage(target)))
            line.points.append((guess, self.line_delay(band, guess)))
            if abs(line.points[-1][1] - target) <= PRESET_TOLERANCE:
                break
        return line, min(line.points, key=lambda point: abs(point[1] - target))

    def close(self, band, trim, vpreset, cycles, behavioural=False, extra_parameters=None, frequency=None, step=None):
        frequency = frequency or self.frequency
        parameters = {"fref": frequency, "duty": 0.5025, "vpreset": f"{vpreset:.5f}", "cycles": cycles,
                      "start": START, "release_request": START / 2, "gap_start": 1, "gap_stop": 2,
                      "step": step or ("10p" if behavioural else "30p"), **bits("band", band, 3), **bits("trim", trim, 4)}
        parameters.update(extra_parameters or {})
        # adc_bridge moves an edge by up to one time step, so the behavioural PFD takes a 10 ps step.
        # The behavioural buffers are ideal sources, so the flip-flop loads on i, ib, q and qb are left
        # out of the behavioural run, where they would take over half of its CPU time.
        extra = "" if behavioural else (ngspice.ROOT / "benches/loop_loads.sp").read_text()
        # The reference is taken as running before the preset, so the monitor's ramp starts empty.
        # Without it ref_ok stays low for the first cycles and hold pulls vctrl towards vdd.
        extra += "" if behavioural else ".ic v(xdut.xmonitor.ramp)=0\n"
        _, name = self.simulate("closed loop", "benches/loop.sp", parameters, behavioural, extra)
        (self.folder / "loop.dat").rename(self.folder / f"{name}.dat")
        return waveform.read_wrdata(self.folder / f"{name}.dat")


def pump_table(log):
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] in ("up", "down"):
            try:
                code, vcontrol, current = int(fields[1]), float(fields[2]), float(fields[3])
            except ValueError as error:
                raise measure.MeasurementError(f"unreadable pump line {line!r}") from error
            found.setdefault(code, {}).setdefault(vcontrol, {})[fields[0]] = current
    table = {}
    for code, points in found.items():
        rows = [(v, points[v].get("up"), points[v].get("down")) for v in sorted(points)]
        if len(rows) != 2 or any(up is None or down is None or not up > 0 or not down > 0 for _, up, down in rows):
            raise measure.MeasurementError(f"trim code {code} lacks a positive UP and DN current at two control voltages")
        table[code] = rows
    if sorted(table) != list(range(16)):
        raise measure.MeasurementError(f"pump currents cover trim codes {sorted(table)}, not 0 to 15")
    return table


NAMES = ("time", "v(xdut.tap_b0)", "v(xdut.tap_b16)", "v(i)", "v(vctrl)", "i(vmacro)", "v(hold)",
         "v(s11)", "v(s15)", "v(s17)", "v(vc_lo)", "v(vc_hi)")


def release_time(data, vdd):
    falls = measure.crossings(data["time"], data["v(hold)"], vdd / 2, "fall")
    return float(falls[0])


def loop_errors(data, vdd):
    """Per-cycle tap 16 minus tap 0 edge time, negative when the line is short, from the first pair after release."""
    if missing := [name for name in NAMES if name not in data]:
        raise measure.MeasurementError(f"the loop's waveforms lack {', '.join(missing)}")
    time, half = data["time"], vdd / 2
    tap0 = measure.crossings(time, data["v(xdut.tap_b0)"], half, "fall")
    tap16 = measure.crossings(time, data["v(xdut.tap_b16)"], half, "fall")
    released = release_time(data, vdd)
    return measure.phase_errors(tap0[tap0 > released], tap16[tap16 > released])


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
    """Largest excursion past the final value, away from the initial error, as a share of the step."""
    errors = np.asarray(errors, dtype=float)
    step = errors[0] - final
    if step == 0:
        raise measure.MeasurementError("the loop starts at its final value, so it has no step")
    return float(max(0.0, np.max(-(errors - final) * np.sign(step))) / abs(step) * 100)


def settling_figures(data, period, vdd, hold=HOLD_CYCLES):
    errors = loop_errors(data, vdd)
    found = {"initial_error_ps": errors[0] * 1e12}
    tolerance = max(SETTLING_SHARE * abs(errors[0]), 2e-12)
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


def output_figures(data, period, vdd, cycles=8):
    time, half = data["time"], vdd / 2
    end = time[-1]
    start = end - cycles * period
    return {
        "spur_dbc": measure.spur_dbc(time, data["v(i)"], 1 / period, 4 / period, start, cycles),
        "duty_i_pct": measure.duty_cycle(time, data["v(i)"], half, start, end),
        "power_mw": measure.average(time, -data["i(vmacro)"], start, end) * vdd * 1e3,
        "vctrl_v": measure.average(time, data["v(vctrl)"], start, end),
    }


def short_figures(data, period, vdd):
    """Count, correction sign, gain and extrapolated final error of a short run started near lock."""
    errors = loop_errors(data, vdd)
    # The first pair after release closes a DN pulse that started at the release, so the fit starts one cycle later.
    fitted = errors[1:]
    gain, final = fitted_step(fitted)
    pattern, _ = sampler_state(data, vdd)
    released = release_time(data, vdd)
    time = data["time"]
    moved = float(data["v(vctrl)"][-1] - np.interp(released + period, time, data["v(vctrl)"]))
    step = fitted[0] - final
    # A short line (negative error) needs a lower vctrl, so vctrl must move with the sign of the step.
    sign = abs(step) < 5e-12 or np.sign(moved) == np.sign(step)
    found = {
        "initial_error_ps": fitted[0] * 1e12,
        "count": int(pattern),
        "correction": int(bool(sign) and 0 < gain < 2),
        "loop_gain": gain,
        "static_phase_error_ps": abs(final) * 1e12,
        "overshoot_pct": overshoot_pct(fitted, final),
    }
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
    return min(80, max(40, math.ceil(math.log(1 / SETTLING_SHARE) / max(gain, 0.01)) + HOLD_CYCLES + 4))


def model_errors(blocks, line, band, trim, frequency, start_error, cycles):
    """The sampled model's per-cycle error from the transistor run's first full-cycle error."""
    try:
        from . import model
    except ImportError as error:
        raise measure.MeasurementError("the sampled loop model is not present, so it is not compared") from error
    raise measure.MeasurementError(f"the sampled loop model in {model.__name__} has no entry for the loop bench yet")


def behavioural_parameters(blocks, line, trim, vlock):
    offset, slope = line.fit()
    (v1, up1, down1), (v2, up2, down2) = blocks.pump[trim]
    up, down = blocks.pump_current(trim, vlock)
    return {"line_rate_offset": f"{offset:.6g}", "line_rate_slope": f"{slope:.6g}",
            "pump_point": f"{vlock:.5f}", "pump_up": f"{up:.6g}", "pump_down": f"{down:.6g}",
            "pump_up_slope": f"{(up2 - up1) / (v2 - v1):.6g}", "pump_down_slope": f"{(down2 - down1) / (v2 - v1):.6g}",
            "filter_capacitance": f"{blocks.capacitance:.6g}", "trip_low": f"{blocks.trip_low:.5f}",
            "trip_high": f"{blocks.trip_high:.5f}", "trip_min": f"{blocks.trip_min:.5f}", "trip_max": f"{blocks.trip_max:.5f}"}


@dataclass
class Preset:
    blocks: Blocks
    line: Line
    vpreset: float
    delay: float
    vlock: float
    line_gain: float
    trim: int
    gain: float


def prepare(bench):
    blocks = bench.measure_blocks()
    band, known = bench.choose_band(blocks.trip_low)
    line, (vpreset, delay) = bench.preset(band, blocks, known)
    vlock = line.voltage(bench.period)
    line_gain = line.gain(bench.period)
    trim, gain = choose_trim(blocks, line_gain, vlock)
    report({"trip_low_v": blocks.trip_low, "trip_high_v": blocks.trip_high, "trip_min_v": blocks.trip_min,
            "trip_max_v": blocks.trip_max, "filter_capacitance_pf": blocks.capacitance * 1e12,
            "preset_band": band, "preset_vctrl_v": vpreset, "preset_error_ps": (delay - bench.period) * 1e12,
            "preset_line_runs": len(line.points), "lock_vctrl_v": vlock, "line_gain_ns_per_v": line_gain * 1e9,
            "preset_trim": trim, "pump_current_ua": sum(blocks.pump_current(trim, vlock)) / 2 * 1e6,
            "expected_gain": gain}, "preset: block benches and line runs on transistors")
    return band, Preset(blocks, line, vpreset, delay, vlock, line_gain, trim, gain)


def two_run(bench, band, preset, options):
    parameters = behavioural_parameters(preset.blocks, preset.line, preset.trim, preset.vlock)
    cycles = settling_cycles(preset.gain)
    data = bench.close(band, preset.trim, preset.vpreset, cycles, behavioural=True, extra_parameters=parameters)
    settling, errors = settling_figures(data, bench.period, bench.vdd)
    report({f"settling_{name}": value for name, value in settling.items()},
           f"settling: {cycles} cycles with behavioural blocks fitted to this corner's block benches")
    if options.plot:
        plot(data, errors, bench.period, Path(options.plot).with_name("settling_" + Path(options.plot).name))

    vstart = preset.line.voltage(bench.period - LOCK_STEP)
    data = bench.close(band, preset.trim, vstart, TRANSISTOR_CYCLES + 1)
    short, errors = short_figures(data, bench.period, bench.vdd)
    found = {"start_vctrl_v": vstart, **short, **output_figures(data, bench.period, bench.vdd)}
    found["gain_share_pct"] = short["loop_gain"] / preset.gain * 100
    report(found, f"transistor: {TRANSISTOR_CYCLES} cycles on transistors from {LOCK_STEP * 1e12:.0f} ps short of the lock point")
    if options.plot:
        plot(data, errors, bench.period, options.plot)
    locked = int(settling["locked"] and short["count"] and short["correction"])
    report({"locked": locked}, "both: settling run locked, transistor run shows one period and a correction of the right sign")
    modelled = model_errors(preset.blocks, preset.line, band, preset.trim, bench.frequency, errors[0], len(errors))
    report({"model_error_pct": model_error_pct(errors, modelled)}, "model against the transistor run")


def full(bench, band, preset, options):
    cycles = settling_cycles(preset.gain)
    data = bench.close(band, preset.trim, preset.vpreset, cycles)
    found, errors = settling_figures(data, bench.period, bench.vdd)
    found.update(output_figures(data, bench.period, bench.vdd))
    if "loop_gain" in found:
        found["gain_share_pct"] = found["loop_gain"] / preset.gain * 100
    report(found, f"transistor settling: {cycles} cycles on transistors from the preset")
    if options.plot:
        plot(data, errors, bench.period, options.plot)
    modelled = model_errors(preset.blocks, preset.line, band, preset.trim, bench.frequency, errors[0], len(errors))
    report({"model_error_pct": model_error_pct(errors, modelled)}, "model against the transistor settling run")


def behavioural(bench, band, preset, options):
    parameters = behavioural_parameters(preset.blocks, preset.line, preset.trim, preset.vlock)
    cycles = settling_cycles(preset.gain)
    data = bench.close(band, preset.trim, preset.vpreset, cycles, behavioural=True, extra_parameters=parameters)
    found, errors = settling_figures(data, bench.period, bench.vdd)
    report(found, f"settling: {cycles} cycles with behavioural blocks fitted to this corner's block benches")
    if options.plot:
        plot(data, errors, bench.period, options.plot)


def doubled(bench, options):
    """Band 0 released from hold at the doubled reference, where the PFD pairs each tap 16 edge with the reference edge after next."""
    top = bench.vdd
    controls = np.array([0.55, 0.8, 1.0]) * top
    rates = np.array([1 / bench.line_delay(0, control, bench.frequency / 2) for control in controls])
    data = bench.close(0, 15, top, 12)
    released = release_time(data, bench.vdd)
    net = net_down_pulses(data, bench.vdd, released + bench.period)
    time = data["time"]
    def delay(instant):
        return 1 / np.interp(np.interp(instant, time, data["v(vctrl)"]), controls, rates)
    # Each tap 16 edge left tap 0 one line delay before its DN pulse, and the line delay follows vctrl at that time.
    expected = 2 * bench.period - delay(net[:, 0] - delay(net[:, 0]))
    pattern, _ = sampler_state(data, bench.vdd)
    report({"line_delay_at_vdd_ns": 1e9 / rates[-1], "dn_pulses": len(net),
            "dn_first_ps": net[0, 1] * 1e12, "dn_expected_first_ps": expected[0] * 1e12,
            "dn_last_ps": net[-1, 1] * 1e12, "dn_expected_last_ps": expected[-1] * 1e12,
            "dn_largest_difference_ps": float(np.max(np.abs(net[:, 1] - expected))) * 1e12,
            "s11": int(data["v(s11)"][-1] > bench.vdd / 2), "lock_pattern": int(pattern)},
           "doubled reference: band 0 on transistors, trim 15, released from hold")


def gap(bench, band, preset, options):
    """A stopped reference: ref_ok must fall and hold must pull vctrl to vdd."""
    lead = 4
    gap_start = START + (lead + 0.75) * bench.period
    cycles = math.ceil((gap_start + GAP - START) / bench.period)
    data = bench.close(band, preset.trim, preset.vlock, cycles, step="100p",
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
            band, preset = prepare(bench)
            preset_seconds = ngspice.cpu_seconds() - started
            print(f"preset_cpu_s = {preset_seconds:.0f}")
            MODES[options.mode](bench, band, preset, options)
            print(f"closed_loop_cpu_s = {ngspice.cpu_seconds() - started - preset_seconds:.0f}")
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        print(f"total_cpu_s = {ngspice.cpu_seconds() - started:.0f}")
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"total_cpu_s = {ngspice.cpu_seconds() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
