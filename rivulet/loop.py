import argparse
import os
import sys
import tempfile
from pathlib import Path

from . import measure, ngspice, waveform

SEARCH_LOW, SEARCH_HIGH = 0.42, 0.72
PRESET_ERROR = 300e-12
HOLD_CYCLES = 16
FILTER_CAPACITANCE = 2e-12
PUMP_UNIT = 2.2e-6
TARGET_GAIN = 0.15


def bits(name, value, count):
    return {f"{name}{k}": (value >> k) & 1 for k in range(count)}


class Loop:
    def __init__(self, corner, frequency, folder, behavioural):
        self.corner, self.frequency, self.folder = corner, frequency, Path(folder).resolve()
        self.period = 1 / frequency
        self.vdd = float(os.environ.get("SIGNOFF_VDD", ngspice.CORNERS[corner][1]))
        self.includes = ngspice.includes(corner, self.folder, behavioural)
        self.includes += [ngspice.ROOT / "spice/delay_line.spice", ngspice.ROOT / "spice/rivulet_quad.spice"]
        self.runs = 0
        # adc_bridge moves an edge by up to one time step, so the behavioural PFD needs a finer step
        self.step = "5p" if behavioural else "30p"

    def line_delay(self, band, vcontrol):
        parameters = {"fref": self.frequency, "duty": 0.5025, "vcontrol": f"{vcontrol:.5f}", **bits("band", band, 3)}
        self.runs += 1
        text = ngspice.deck(f"line point {self.runs}", self.includes, parameters, ngspice.ROOT / "benches/line_point.sp")
        return ngspice.measured(ngspice.run(text, self.folder, f"line_point_{self.runs}"), "line_delay")

    def preset(self):
        """The band that the search would settle in, and the vctrl that leaves the line PRESET_ERROR short of a period."""
        low, high = SEARCH_LOW * self.vdd, SEARCH_HIGH * self.vdd
        slow_ends, first, last = {}, 0, 8
        while first < last:
            middle = (first + last) // 2
            slow_ends[middle] = self.line_delay(middle, low)
            first, last = (first, middle) if slow_ends[middle] >= self.period else (middle + 1, last)
        if first == 8:
            raise measure.MeasurementError("no band reaches one period at the lower trip point")
        band = first
        target = self.period - PRESET_ERROR
        points = [(low, slow_ends.get(band) or self.line_delay(band, low)), (high, self.line_delay(band, high))]
        for _ in range(2):
            (v1, d1), (v2, d2) = points[-2:]
            if d1 == d2:
                break
            guess = min(self.vdd, max(0.0, v1 + (target - d1) * (v2 - v1) / (d2 - d1)))
            points.append((guess, self.line_delay(band, guess)))
            if abs(points[-1][1] - target) < 20e-12:
                break
        vcontrol, delay = min(points, key=lambda point: abs(point[1] - target))
        nearest = sorted(points, key=lambda point: abs(point[0] - vcontrol))[:3]
        (v1, d1), (v2, d2) = min(((a, b) for a in nearest for b in nearest if a[0] < b[0]), key=lambda pair: pair[1][0] - pair[0][0])
        return band, vcontrol, delay, (d1 - d2) / (v2 - v1)

    @staticmethod
    def trim(gain):
        """The trim code that brings the loop gain per cycle nearest TARGET_GAIN, as the trim table will."""
        units = TARGET_GAIN * FILTER_CAPACITANCE / (gain * PUMP_UNIT)
        return min(15, max(0, round(units) - 12))

    def close(self, band, vcontrol, trim, cycles):
        parameters = {"fref": self.frequency, "duty": 0.5025, "vpreset": f"{vcontrol:.5f}", "cycles": cycles, "step": self.step,
                      **bits("band", band, 3), **bits("trim", trim, 4)}
        text = ngspice.deck("closed loop", self.includes, parameters, ngspice.ROOT / "benches/loop.sp")
        ngspice.run(text, self.folder, "loop")
        return waveform.read_wrdata(self.folder / "loop.dat")


NAMES = ("time", "v(xdut.tap_b0)", "v(xdut.tap_b16)", "v(i)", "v(vctrl)", "i(vmacro)",
         "v(s11)", "v(s15)", "v(s17)", "v(vc_lo)", "v(vc_hi)")


def figures(data, period, vdd, hold=HOLD_CYCLES):
    if missing := [name for name in NAMES if name not in data]:
        raise measure.MeasurementError(f"the loop's waveforms lack {', '.join(missing)}")
    time = data["time"]
    half = vdd / 2
    tap0 = measure.crossings(time, data["v(xdut.tap_b0)"], half, "fall")
    tap16 = measure.crossings(time, data["v(xdut.tap_b16)"], half, "fall")
    errors = measure.phase_errors(tap0, tap16)
    end = time[-1]
    start = end - hold * period
    found = {"initial_error_ps": errors[0] * 1e12}
    tolerance = max(0.02 * abs(errors[0]), 2e-12)
    try:
        settled = measure.settling(errors, tolerance, hold)
    except measure.MeasurementError:
        settled = None
    last = {name: float(data[name][-1]) for name in ("v(s11)", "v(s15)", "v(s17)", "v(vc_lo)", "v(vc_hi)")}
    pattern = last["v(s11)"] > half and last["v(s15)"] > half and last["v(s17)"] < half
    window = last["v(vc_lo)"] < half and last["v(vc_hi)"] < half
    found["locked"] = int(settled is not None and pattern and window)
    found["settling_cycles"] = settled if settled is not None else len(errors)
    found["static_phase_error_ps"] = abs(measure.static_phase_error(errors, hold)) * 1e12
    if settled is not None and settled > 3:
        found["loop_gain"] = measure.loop_gain(errors, 0, settled)
    found["spur_dbc"] = measure.spur_dbc(time, data["v(i)"], 1 / period, 4 / period, end - 8 * period, 8)
    found["duty_i_pct"] = measure.duty_cycle(time, data["v(i)"], half, start, end)
    found["power_mw"] = measure.average(time, -data["i(vmacro)"], start, end) * vdd * 1e3
    found["vctrl_v"] = measure.average(time, data["v(vctrl)"], start, end)
    return found, errors


def plot(data, errors, period, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(range(len(errors)), [e * 1e12 for e in errors], "o-", markersize=3)
    top.set_ylabel("tap 16 - tap 0 (ps)")
    top.axhline(0, color="grey", linewidth=0.5)
    top.grid(True, linewidth=0.3)
    bottom.plot(data["time"] / period, data["v(vctrl)"])
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("reference cycle")
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rivulet.loop")
    parser.add_argument("--behavioural", action="store_true", help="behavioural blocks in place of the transistors")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(ngspice.CORNERS))
    parser.add_argument("--rate", type=float, default=150, help="reference frequency in MHz")
    parser.add_argument("--cycles", type=int, default=40)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--plot", help="PNG of the per-cycle phase error and vctrl")
    options = parser.parse_args(argv)
    folder = Path(options.folder or tempfile.mkdtemp(prefix="loop_"))
    folder.mkdir(parents=True, exist_ok=True)
    loop = Loop(options.corner, options.rate * 1e6, folder, options.behavioural)
    try:
        band, vcontrol, delay, gain = loop.preset()
        trim = loop.trim(gain)
        print(f"preset_band = {band}")
        print(f"preset_vctrl_v = {vcontrol:.4f}")
        print(f"preset_error_ps = {(delay - loop.period) * 1e12:.1f}")
        print(f"line_gain_ns_per_v = {gain * 1e9:.3f}")
        print(f"preset_trim = {trim}")
        preset_seconds = ngspice.cpu_seconds()
        data = loop.close(band, vcontrol, trim, options.cycles)
        print(f"preset_cpu_s = {preset_seconds:.0f}")
        print(f"transient_cpu_s = {ngspice.cpu_seconds() - preset_seconds:.0f}")
        found, errors = figures(data, loop.period, loop.vdd)
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if options.plot:
        plot(data, errors, loop.period, options.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
