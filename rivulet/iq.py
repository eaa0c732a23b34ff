import argparse
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import edge_null, measure, ngspice, waveform

DUTY = 0.5025
BANDS = 8
SECANT_RUNS = 4
TOLERANCE = 10e-12
TRIP_STEP = "1m"
LAUNCH = 200e-12
CELLS = 16
MEASURED_CELLS = 2
# A chain run times its two measured cells up to this multiple of their share of a period, so the
# search gets a delay, not a bound, at the lower trip point of every band it needs.
CHAIN_REACH = 1.5
CHAIN_MARGIN = 1.2e-9
LATE_GUARD = 0.4e-9
# The scaled window ends a thirty-second of a period before I's second rising edge, which follows the second
# reference edge by two cells and the gates from ref to I. Those gates take about 1 ns at slow, and the
# rest of the margin covers the stretch of a sample's own line error.
SAMPLE_MARGIN = 1.4e-9
# Mismatch in line_bias moves a sample's whole line by up to about 1.6 ns at the nominal lock point, so the
# run may last this much longer, which costs nothing where the stop condition ends it first, and a sample
# whose line is further than RECENTRE_LIMIT from one period is run again nearer its own lock point.
LATE_REACH = 1.6e-9
RECENTRE_LIMIT = 300e-12
RECENTRE_RUNS = 2
SLOPE_STEP = 0.01
SEARCH_STEP = "10p"
SAMPLE_STEP = "20p"
SCALED_POINTS = 16384
NODESETS = ngspice.ROOT / "benches/iq_nodesets"
NAMES = ("time", *(f"v(tap{k})" for k in range(8)), "v(tap_b0)", "v(tap_b16)",
         "v(combined_i)", "v(combined_q)", "v(i)", "v(q)")


def bits(name, value, count):
    return {f"{name}{k}": (value >> k) & 1 for k in range(count)}


def nodesets(line_text):
    """Every tap low, as a low reference leaves the line, to start the operating point near its solution."""
    names = [f"v(tap{k})" for k in range(8)]
    names += [f"v(xline.tap{k})" for k in range(8, 18) if re.search(rf"\btap{k}\b", line_text)]
    return ".nodeset " + " ".join(f"{name}=0" for name in names)


def gmin_start(line_text):
    """Gmin stepping at once, since plain Newton iteration fails from the taps' levels alone."""
    return [".option noopiter", nodesets(line_text)]


def start(corner, line_text):
    """The corner's generated nodesets, from which plain Newton iteration finds the operating point in a few steps,
    else gmin stepping. A nodeset on a node the deck lacks fails the run, so the files are made again after a
    netlist change, and where plain Newton iteration fails from them ngspice goes on to gmin stepping."""
    path = NODESETS / f"{corner}.spice"
    if path.is_file():
        return [f'.include "{path}"']
    return gmin_start(line_text)


def line_text(includes):
    """The delay_line subcircuit from the included netlists."""
    for path in includes:
        if match := re.search(r"(?ims)^\.subckt\s+delay_line\b.*?^\.ends", Path(path).read_text()):
            return match[0]
    raise ngspice.SimulationError("no delay_line cell among the included netlists")


def line_bias(includes, balance=edge_null.BALANCE_NOMINAL):
    """The line_bias instance for the port list that the netlisted cell has, with a pump input on ipump and
    the balance code tied to its rails."""
    for path in includes:
        text = Path(path).read_text()
        if match := re.search(r"(?im)^\.subckt\s+line_bias\s+(.*)$", text):
            ports = match[1].split()
            break
    else:
        raise ngspice.SimulationError("no line_bias cell among the included netlists")
    nets = {"vss": "0", **{f"balance{bit}": "vdd" if (balance >> bit) & 1 else "0" for bit in range(6)}}
    if unknown := [port for port in ports if port not in ("vctrl", "vcn", "vcp", "ipump", "en", "vdd", "vss", *nets)]:
        raise ngspice.SimulationError(f"line_bias has ports the bench does not know: {', '.join(unknown)}")
    lines = ["xline_bias " + " ".join(nets.get(port, port) for port in ports) + " line_bias"]
    if "ipump" in ports:
        lines += ["xpump_input ipump ipump vdd vdd sg13_lv_pmos w=4u l=2u m=40", "xwire_ipump ipump 0 cparasitic C=5f"]
    return lines


def with_lines(text, *lines):
    return text.replace("\n.end\n", "\n" + "\n".join(lines) + "\n.end\n")


class Session:
    """One ngspice process in pipe mode, so a search parses the line and loads the models once."""

    def __init__(self, text, folder, name):
        self.folder, self.name = Path(folder), name
        (self.folder / f"{name}.sp").write_text(text)
        environment = os.environ | ngspice.prepare(self.folder)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, env=environment, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.count = 0

    def command(self, *lines, may_fail=()):
        self.count += 1
        marker = f"done_{self.count}"
        self.process.stdin.write("\n".join([*lines, f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        output = []
        while (line := self.process.stdout.readline()) and line.strip() != marker:
            output.append(line)
        text = "".join(output)
        self.log.write(text)
        if not line:
            raise ngspice.SimulationError(f"{self.name}: ngspice stopped; see {self.name}.log")
        for name in may_fail:
            text = re.sub(rf"(?im)^error: measure\s+{name}\b.*$|^.*\b{name}\b.*failed!\s*$", "", text)
        if found := ngspice.ERROR.search(text):
            raise ngspice.SimulationError(f"{self.name}: ngspice failed ({found[0].strip()}); see {self.name}.log")
        return text

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.log.write(self.process.stdout.read())
        self.process.wait()
        self.log.close()


def value(text, name):
    """A measure's value, or None where it found nothing."""
    match = re.search(rf"(?im)^\s*{name}\s*=\s*([-+0-9.eE]+)", text)
    return float(match[1]) if match else None


class Search:
    """The band and the vctrl that give one period without mismatch, as the loop's search and lock would."""

    def __init__(self, corner, frequency, folder):
        self.corner, self.frequency, self.folder = corner, frequency, Path(folder)
        self.period = 1 / frequency
        self.vdd = ngspice.CORNERS[corner][1]
        self.includes = nominal_includes(corner, self.folder)
        self.runs = 0
        self.session = None
        self.points = []
        self.late = 0.0

    def trip_points(self):
        text = ngspice.deck("window comparator trip points", self.includes, {"trip_step": TRIP_STEP},
                            ngspice.ROOT / "benches/iq_trip.sp")
        log = ngspice.run(text, self.folder, "iq_trip")
        low, high = ngspice.measured(log, "trip_low"), ngspice.measured(log, "trip_high")
        if not 0 < low < high < self.vdd:
            raise measure.MeasurementError(f"trip points {low:.4g} and {high:.4g} V do not make a window")
        return low, high

    def open(self):
        text = ngspice.deck("cell delay for the lock point", self.includes, {}, ngspice.ROOT / "benches/iq_chain.sp")
        self.session = Session(with_lines(text, *line_bias(self.includes)), self.folder, "iq_chain")

    def close(self):
        if self.session:
            self.session.close()
            self.session = None

    def delay(self, band, vcontrol):
        """Line delay of one rising edge, sixteen times the cell delay that the chain's measured cells give,
        or None where the line is slower than the run can time."""
        if self.session is None:
            self.open()
        reach = CHAIN_REACH * self.period * MEASURED_CELLS / CELLS
        for _ in range(2):
            self.runs += 1
            code = bits("band", band, 3)
            stop = LAUNCH + CHAIN_MARGIN + reach + self.late
            text = self.session.command(
                *(f"alter vband{k} dc={code[f'band{k}'] * self.vdd}" for k in range(3)),
                f"alter vcontrol dc={vcontrol:.6f}",
                f"stop when v(chain_b{MEASURED_CELLS}) < {self.vdd / 2}",
                f"tran {SEARCH_STEP} {stop:.6e}",
                f"meas tran launch when v(chain_b0)={self.vdd / 2} fall=1",
                f"meas tran arrival when v(chain_b{MEASURED_CELLS})={self.vdd / 2} fall=1",
                "delete all", "destroy all", may_fail=("arrival",))
            launch, arrival = value(text, "launch"), value(text, "arrival")
            if launch is None:
                raise ngspice.SimulationError(f"search run {self.runs}: the front cell did not switch")
            if arrival is not None:
                return (arrival - launch) * CELLS / MEASURED_CELLS
            if stop - launch >= reach:
                return None
            # A run that cannot time its reach after a late front cell is repeated once, and later runs keep its length.
            self.late = launch + LATE_GUARD - LAUNCH - CHAIN_MARGIN
        raise ngspice.SimulationError(f"search run {self.runs}: the front cell switched too late to time the chain")

    def band(self, low):
        """The fastest band whose delay at the lower trip point reaches one period, by bisection over the bands."""
        first, last, delays = 0, BANDS, {}
        while first < last:
            band = (first + last) // 2
            delays[band] = self.delay(band, low)
            if delays[band] is None or delays[band] >= self.period:
                last = band
            else:
                first = band + 1
        if last == BANDS:
            raise measure.MeasurementError("no band reaches one period at the lower trip point")
        return last, delays[last]

    def lock(self, band, low, high, slow_delay):
        """vctrl for one period, by a secant on 1/delay, which is nearly linear in vctrl, kept inside its bracket."""
        fast_delay = self.delay(band, high)
        if fast_delay is None or fast_delay > self.period:
            raise measure.MeasurementError(f"band {band} is slower than one period at the upper trip point")
        points = [(high, 1 / fast_delay)]
        fast, slow = high, low
        if slow_delay is None:
            # A line slower than the run gives no point at the lower trip, so the midpoint gives the second one.
            middle = (low + high) / 2
            delay = self.delay(band, middle)
            if delay is not None:
                points.append((middle, 1 / delay))
            fast, slow = (middle, low) if delay is not None and delay < self.period else (high, middle)
        else:
            points.append((low, 1 / slow_delay))
        target = 1 / self.period
        for _ in range(SECANT_RUNS):
            if len(points) < 2:
                guess = (fast + slow) / 2
            else:
                (v1, r1), (v2, r2) = points[-2:]
                guess = v1 + (target - r1) * (v2 - v1) / (r2 - r1) if r1 != r2 else math.nan
                if not min(fast, slow) < guess < max(fast, slow):
                    guess = (fast + slow) / 2
            delay = self.delay(band, guess)
            if delay is None:
                slow = guess
                continue
            points.append((guess, 1 / delay))
            if abs(delay - self.period) < TOLERANCE:
                break
            fast, slow = (guess, slow) if delay < self.period else (fast, guess)
        self.points = points
        vcontrol, rate = min(points, key=lambda point: abs(1 / point[1] - self.period))
        return vcontrol, 1 / rate

    def lock_point(self, low, high):
        """Band, vctrl and line delay of the nominal lock point, by the full search."""
        band, slow_delay = self.band(low)
        vcontrol, delay = self.lock(band, low, high, slow_delay)
        return band, vcontrol, delay

    def recorded(self, low, high):
        """The lock point that make iq-nodesets recorded for the corner, where it still holds. It holds inside the
        window, within the tolerance of one period, in the fastest band that reaches one period at the lower
        trip point, which is what the search would return. Anything else sends the sample to the full search."""
        path = NODESETS / f"{self.corner}.json"
        if not path.is_file():
            return None
        record = json.loads(path.read_text())
        band, vcontrol = int(record["band"]), float(record["vctrl"])
        if record.get("frequency") != self.frequency or not low < vcontrol < high:
            return None
        delay = self.delay(band, vcontrol)
        if delay is None or abs(delay - self.period) >= TOLERANCE:
            return None
        if band > 0:
            faster = self.delay(band - 1, low)
            if faster is None or faster >= self.period:
                return None
        return band, vcontrol, delay

    def slope_at(self, band, vcontrol):
        """d(1/delay)/dvctrl of the nominal chain from two runs either side of vcontrol."""
        delays = [self.delay(band, vcontrol + offset) for offset in (-SLOPE_STEP, SLOPE_STEP)]
        if None in delays:
            raise measure.MeasurementError(f"the chain gives no delay near vctrl {vcontrol:.4f} V in band {band}")
        return (1 / delays[1] - 1 / delays[0]) / (2 * SLOPE_STEP)

    def slope(self, vcontrol):
        """d(1/delay)/dvctrl near vcontrol, from the two search points nearest it."""
        (v1, r1), (v2, r2) = sorted(self.points, key=lambda point: abs(point[0] - vcontrol))[:2]
        return (r2 - r1) / (v2 - v1)


def nominal_includes(corner, folder):
    """The corner's models without mismatch, and the cells that sign-off netlisted where it runs the bench."""
    models = Path(folder) / "nominal.spice"
    models.write_text(ngspice.header(corner))
    if "SIGNOFF_NETLIST" in os.environ:
        return [models, os.environ["SIGNOFF_NETLIST"]]
    return [models, *ngspice.netlists()]


def sample_stop(period):
    return LAUNCH + period * 35 / 32 + SAMPLE_MARGIN + LATE_REACH


def sample_deck(corner, frequency, folder, band, vcontrol, nodeset=True, balance=edge_null.BALANCE_NOMINAL,
                duty=edge_null.DUTY_NOMINAL, duty_cycle=DUTY):
    """The deck of the sample's own line, combiners, buffers and arbiters at the given band, vctrl and codes."""
    period = 1 / frequency
    parameters = {"fref": frequency, "duty": duty_cycle, "vcontrol": f"{vcontrol:.6f}", "step": SAMPLE_STEP,
                  "stop": f"{sample_stop(period):.6e}", **bits("band", band, 3), **bits("duty", duty, 7)}
    includes = ngspice.includes(corner, folder)
    text = ngspice.deck("line, combiners and buffers", includes, parameters, ngspice.ROOT / "benches/iq.sp")
    line = line_text(includes)
    opening = start(corner, line) if nodeset else gmin_start(line)
    return with_lines(text, *opening, *line_bias(includes, balance))


def sample(corner, frequency, folder, band, vcontrol, **codes):
    """One transient of the sample's own line, combiners, buffers and arbiters at the given band and vctrl."""
    ngspice.run(sample_deck(corner, frequency, folder, band, vcontrol, **codes), folder, "iq")
    return waveform.read_wrdata(Path(folder) / "iq.dat")


def fundamental_delay(time, value, frequency, start, stop):
    """Delay of a waveform's fundamental after start, as a fraction of its period, in [0, 1)."""
    harmonic = round(frequency * (stop - start))
    if harmonic < 1 or abs(frequency * (stop - start) - harmonic) > 1e-6:
        raise measure.MeasurementError("the window holds no whole number of periods of the fundamental")
    points = 256 * harmonic
    uniform = start + np.arange(points) * (stop - start) / points
    spectrum = np.fft.rfft(np.interp(uniform, time, value))
    return float((-np.angle(spectrum[harmonic]) / (2 * np.pi)) % 1)


def all_edges(time, value, level):
    return np.sort(np.concatenate([measure.crossings(time, value, level, edge) for edge in ("rise", "fall")]))


def paired(inputs, outputs, limit):
    """Delay from each input event to the output edge of the same rank, the output starting static."""
    if outputs.size < inputs.size:
        raise measure.MeasurementError(f"{outputs.size} output edges for {inputs.size} input edges")
    delays = outputs[:inputs.size] - inputs
    if np.any(delays <= 0) or np.any(delays > limit):
        raise measure.MeasurementError("an output edge does not follow its input edge")
    return delays


def first_edges(data, vdd):
    """Mid-rail crossing times of the first rising and first falling edge of taps 0 to 7."""
    time, half = data["time"], vdd / 2
    rises = np.array([measure.crossings(time, data[f"v(tap{k})"], half, "rise")[0] for k in range(8)])
    falls = np.array([measure.crossings(time, data[f"v(tap{k})"], half, "fall")[0] for k in range(8)])
    if not (np.all(np.diff(rises) > 0) and np.all(np.diff(falls) > 0) and rises[7] < falls[0]):
        raise measure.MeasurementError("tap edges are out of order")
    return rises, falls


def input_skews(data, period, vdd, rises, falls):
    """Rising-minus-falling delay from each tap to its combiner's output, by tap."""
    time, half = data["time"], vdd / 2
    skews = {}
    for taps, output in ((range(0, 8, 2), "v(combined_i)"), (range(1, 8, 2), "v(combined_q)")):
        events = sorted([(rises[k], k, "rise") for k in taps] + [(falls[k], k, "fall") for k in taps])
        delays = paired(np.array([event[0] for event in events]), all_edges(time, data[output], half), period / 4)
        for (_, k, edge), delay in zip(events, delays):
            skews[k] = skews.get(k, 0.0) + (delay if edge == "rise" else -delay)
    return [skews[k] for k in range(8)]


def edge_times(time, value, vdd):
    """20 to 80% times of a waveform's first rising and first falling edge."""
    times = []
    for edge, start, end in (("rise", 0.2, 0.8), ("fall", 0.8, 0.2)):
        first = measure.crossings(time, value, start * vdd, edge)[0]
        later = measure.crossings(time, value, end * vdd, edge)
        later = later[later > first]
        if later.size == 0:
            raise measure.MeasurementError(f"the first {edge} never reaches {end:.0%} of the supply")
        times.append(later[0] - first)
    return tuple(times)


def line_error(data, vdd):
    """Tap 16's first edge against tap 0's second, or None where the run holds no such pair."""
    try:
        tap0 = measure.crossings(data["time"], data["v(tap_b0)"], vdd / 2, "fall")
        tap16 = measure.crossings(data["time"], data["v(tap_b16)"], vdd / 2, "fall")
        errors = measure.phase_errors(tap0, tap16)
    except measure.MeasurementError:
        return None
    return float(errors[0]) if errors.size == 1 else None


def own_lock(corner, frequency, folder, search, trips, band, nominal, data):
    """The sample run again at its own lock point where mismatch leaves its line far from one period.
    Mismatch moves the whole line much as an offset of vctrl would, so the nominal chain, shifted by the offset
    that the first run shows, gives the band that the search would take and the vctrl that locks it. A second
    run, if needed, takes the chain's slope of 1/delay from there."""
    period, vdd = 1 / frequency, search.vdd
    low, high = trips
    vcontrol, runs = nominal, 0
    while True:
        error = line_error(data, vdd)
        if error is None:
            raise measure.MeasurementError(f"tap 16 gives no edge to pair with tap 0 at vctrl {vcontrol:.4f} V")
        if abs(error) <= RECENTRE_LIMIT or runs == RECENTRE_RUNS:
            return band, vcontrol, data, runs
        slope = search.slope_at(band, vcontrol)
        guess = vcontrol + (1 / period - 1 / (period + error)) / slope
        if runs == 0:
            offset = nominal - guess
            if not low <= guess <= high:
                band, slow_delay = search.band(low + offset)
                shifted, _ = search.lock(band, low + offset, high + offset, slow_delay)
                guess = shifted - offset
        if not 0 < guess < vdd:
            raise measure.MeasurementError(f"the sample's own lock point lies outside the supply, at {guess:.3f} V")
        vcontrol = guess
        data = sample(corner, frequency, folder, band, vcontrol)
        runs += 1


ARBITER_NAMES = ("v(xline.tap8)", "v(xline.tap16)", "v(sense_i)", "v(xedge.true8)", "v(xedge.complement8)",
                 "v(xedge.true16)")


def first_after(time, value, level, edge, after):
    found = measure.crossings(time, value, level, edge)
    found = found[found > after]
    if found.size == 0:
        raise measure.MeasurementError(f"no {edge} edge at mid-rail after {after:.4e} s")
    return float(found[0])


def arbiter_errors(data, period, vdd, scale):
    """Front and line arbiter input skews, falling-made edge first, with the line at one period.
    The line's share of each time is scaled as the figures scale it, the copies' own delays are not."""
    if missing := [name for name in ARBITER_NAMES if name not in data]:
        raise measure.MeasurementError(f"the iq waveforms lack {', '.join(missing)}")
    time, half = data["time"], vdd / 2
    rise0 = measure.crossings(time, data["v(tap0)"], half, "rise")[0]
    fall0 = first_after(time, data["v(tap0)"], half, "fall", rise0)
    rise8 = first_after(time, data["v(xline.tap8)"], half, "rise", rise0)
    fall8 = first_after(time, data["v(xline.tap8)"], half, "fall", rise8)
    rise16 = first_after(time, data["v(xline.tap16)"], half, "rise", rise8)
    complement0 = first_after(time, data["v(sense_i)"], half, "rise", fall0)
    true8 = first_after(time, data["v(xedge.true8)"], half, "rise", rise8)
    complement8 = first_after(time, data["v(xedge.complement8)"], half, "rise", fall8)
    true16 = first_after(time, data["v(xedge.true16)"], half, "rise", rise16)
    shrink = 1 - scale
    front = complement0 - (true8 - shrink * (rise8 - rise0))
    line = (complement8 - shrink * (fall8 - fall0)) - (true16 - shrink * (rise16 - rise0))
    return front, line


def figures(data, period, vdd, steps=None):
    if missing := [name for name in NAMES if name not in data]:
        raise measure.MeasurementError(f"the iq waveforms lack {', '.join(missing)}")
    time, half, spacing = data["time"], vdd / 2, period / 16

    # line error
    delta = line_error(data, vdd)
    if delta is None:
        raise measure.MeasurementError("no single tap 16 edge pairs with tap 0")
    scale = period / (period + delta)

    rises, falls = first_edges(data, vdd)
    found = {"line_error_ps": delta * 1e12}

    # combiner input skew
    skews = input_skews(data, period, vdd, rises, falls)
    for k, skew in enumerate(skews):
        found[f"input_skew_tap{k}_ps"] = skew * 1e12
    found["input_skew_mean_ps"] = float(np.mean(skews)) * 1e12
    found["input_skew_ps"] = max(abs(skew) for skew in skews) * 1e12

    # tap spacing with the line at one period
    gaps = np.diff(rises) * scale
    for k, gap in enumerate(gaps, start=1):
        found[f"tap_spacing_{k}_ps"] = gap * 1e12
    found["tap_spacing_error_ps"] = float(np.max(np.abs(gaps - spacing))) * 1e12

    # Each half period is scaled about its own launching edge, because the reference, not the line,
    # sets the time from the rising-edge taps to the falling-edge taps.
    i_edges, q_edges = all_edges(time, data["v(i)"], half), all_edges(time, data["v(q)"], half)
    if i_edges.size < 8 or q_edges.size < 8:
        raise measure.MeasurementError("I and Q need eight edges each in the first period")
    rising, falling = i_edges[0], i_edges[4]
    if not rising < q_edges[3] < falling < q_edges[7] < rising + period:
        raise measure.MeasurementError("the run does not hold one whole period of I and Q")
    last_rising = rising + (q_edges[3] - rising) * scale
    last_falling = falling + (q_edges[7] - falling) * scale
    boundary, stop = (last_rising + falling) / 2, (last_falling + rising + period) / 2
    start = stop - period
    grid = start + np.arange(SCALED_POINTS + 1) * period / SCALED_POINTS
    anchor = np.where(grid < boundary, rising, falling)
    source = anchor + (grid - anchor) / scale
    if source[0] < time[0] or source[-1] > min(rising + period, time[-1]):
        raise measure.MeasurementError(f"the line error of {delta * 1e12:.0f} ps leaves no quiet time to scale about")
    scaled = {name: np.interp(source, time, data[f"v({name})"]) for name in ("i", "q")}
    for name, values in scaled.items():
        if all_edges(grid, values, half).size != 8:
            raise measure.MeasurementError(f"the line error of {delta * 1e12:.0f} ps leaves no quiet time to scale {name} about")

    # quadrature and spurs, then again at the calibration's codes
    found.update(output_figures(grid, scaled, period, half, start, stop, "_uncalibrated"))
    if steps is None:
        return found
    front, line = arbiter_errors(data, period, vdd, scale)
    found["arbiter_front_ps"], found["arbiter_line_ps"] = front * 1e12, line * 1e12
    duty_code, balance_code, failed, duty, cell = edge_null.codes(front, line, *steps)
    found.update(duty_code=duty_code, balance_code=balance_code, calibration_failed=failed)
    for name, taps in (("i", range(0, 8, 2)), ("q", range(1, 8, 2))):
        edges = all_edges(grid, scaled[name], half)
        shifts = np.concatenate([np.zeros(4), edge_null.falling_shifts(taps, duty, cell) * scale])
        scaled[name] = edge_null.warped(grid, scaled[name], edges, shifts, start, stop)
    found.update(output_figures(grid, scaled, period, half, start, stop, ""))
    return found


def output_figures(grid, scaled, period, half, start, stop, suffix):
    i_delay = fundamental_delay(grid, scaled["i"], 4 / period, start, stop)
    q_delay = fundamental_delay(grid, scaled["q"], 4 / period, start, stop)
    error = ((q_delay - i_delay - 0.25 + 0.5) % 1 - 0.5) * 360
    return {f"quad_error{suffix}_deg": abs(error), f"quad_error_signed{suffix}_deg": error,
            f"spur{suffix}_dbc": measure.spur_dbc(grid, scaled["i"], 1 / period, 4 / period, start, 1)}


def calibration_steps(corner, period):
    """Duty and per-cell balance steps of the corner, from the model's parameter file, which make parameters
    measures on the same line, combiners and arbiters."""
    path = ngspice.ROOT / "model" / f"{corner}.json"
    try:
        edges = json.loads(path.read_text())["edge_calibration"]
        steps = edges["duty_step_share"] * period, edges["balance_step_s"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise measure.MeasurementError(f"{path.name} gives no calibration steps: {error}")
    if not all(step > 0 for step in steps):
        raise measure.MeasurementError(f"{path.name} gives calibration steps that are not positive")
    return steps


def fixed_point(corner, frequency, folder, band, vcontrol):
    """Tap edge times and combiner input skews at a band and vctrl away from lock, where the line's period
    is not the reference's and the quadrature figures mean nothing."""
    vdd = ngspice.CORNERS[corner][1]
    try:
        data = sample(corner, frequency, folder, band, vcontrol)
        rises, falls = first_edges(data, vdd)
        skews = input_skews(data, 1 / frequency, vdd, rises, falls)
        edges = np.array([edge_times(data["time"], data[f"v(tap{k})"], vdd) for k in range(8)])
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"cell_delay_ps = {(rises[7] - rises[0]) / 7 * 1e12:.2f}")
    print(f"tap_rise_2080_ps = {np.mean(edges[:, 0]) * 1e12:.2f}")
    print(f"tap_fall_2080_ps = {np.mean(edges[:, 1]) * 1e12:.2f}")
    for k, skew in enumerate(skews):
        print(f"input_skew_tap{k}_ps = {skew * 1e12:.6g}")
    print(f"input_skew_mean_ps = {np.mean(skews) * 1e12:.6g}")
    print(f"sample_cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rivulet.iq")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(ngspice.CORNERS))
    parser.add_argument("--rate", type=float, default=150, help="reference frequency in MHz")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--band", type=int, choices=range(BANDS), help="with --vctrl, one run at this point, no search")
    parser.add_argument("--vctrl", type=float, help="control voltage of the fixed point")
    options = parser.parse_args(argv)
    if (options.band is None) != (options.vctrl is None):
        parser.error("--band and --vctrl go together")
    folder = Path(options.folder or tempfile.mkdtemp(prefix="iq_")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    frequency = options.rate * 1e6
    if options.band is not None:
        return fixed_point(options.corner, frequency, folder, options.band, options.vctrl)
    search = Search(options.corner, frequency, folder)
    try:
        low, high = search.trip_points()
        search.open()
        recorded = search.recorded(low, high)
        nominal_band, nominal, delay = recorded or search.lock_point(low, high)
        search.close()
        search_seconds = ngspice.cpu_seconds()
        data = sample(options.corner, frequency, folder, nominal_band, nominal)
        band, vcontrol, data, recentred = own_lock(options.corner, frequency, folder, search, (low, high),
                                                   nominal_band, nominal, data)
        search.close()
        sample_seconds = ngspice.cpu_seconds() - search_seconds
        found = figures(data, 1 / frequency, search.vdd, calibration_steps(options.corner, 1 / frequency))
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        search.close()
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"trip_low_v = {low:.4f}")
    print(f"trip_high_v = {high:.4f}")
    print(f"nominal_band = {nominal_band}")
    print(f"lock_vctrl_v = {nominal:.5f}")
    print(f"band = {band}")
    print(f"sample_vctrl_v = {vcontrol:.5f}")
    print(f"recentred_runs = {recentred}")
    print(f"nominal_error_ps = {(delay - 1 / frequency) * 1e12:.3f}")
    print(f"search_runs = {search.runs}")
    print(f"recorded_lock = {int(recorded is not None)}")
    print(f"search_cpu_s = {search_seconds:.1f}")
    print(f"sample_cpu_s = {sample_seconds:.1f}")
    for name, number in found.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
