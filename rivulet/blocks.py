import argparse
import math
import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import edge_null, iq, ngspice
from .model import BANDS, CODES, ParameterError, Parameters, band_holds

BENCHES = ngspice.ROOT / "benches"
LINE_RATE = 150e6
LINE_POINTS = 8
LINE_SPACING = 1.3
POLE_POINTS = 2
LOWEST_FRACTION = 0.25
# above the tracking range the bias saturates and its gain, and with it the pole, is lost
POLE_HIGHEST_FRACTION = 0.85
CHAIN_CELLS = 2
PUMP_MIDDLE_FRACTION = 0.6
PULSE_CODE = 7
PULSE_SETTLING = 3
PULSE_ERRORS = (10e-12, 50e-12)
PULSE_EDGE = 80e-12
RATE_LOWEST = 3e-9
RATE_HIGHEST = 8e-9
RATE_STEPS = 8
RATE_CYCLES = 4
RATE_DESIGN = 150e6

# The edge figures come from two transients of the iq deck at the 150 MHz lock point with a reference of
# 50% duty, one at the middle codes and one with both codes moved up by these steps. The arbiters' own
# offsets are the edge bench's figures and are taken as zero here.
EDGE_SOURCE = "iq deck at the 150 MHz lock point, middle codes and codes moved up, arbiter offsets taken as zero"
EDGE_BALANCE_STEP = 8
EDGE_DUTY_STEP = 16


class BlockDataError(ValueError):
    pass


def _numbers(words, line_number, path):
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise BlockDataError(f"{path.name} line {line_number}: {' '.join(words)!r} holds something that is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise BlockDataError(f"{path.name} line {line_number}: a value is not finite")
    return values


def _rows(path, shapes):
    """Rows of a results file as (kind, fields); every row must match one of shapes, kind to field count."""
    path = Path(path)
    if not path.is_file():
        raise BlockDataError(f"{path.name} is missing")
    rows = []
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        kind = words[0] if words[0] != "current" else f"current {words[1] if len(words) > 1 else ''}"
        fields = words[1:] if words[0] != "current" else words[2:]
        if kind not in shapes or len(fields) != shapes[kind]:
            raise BlockDataError(f"{path.name} line {line_number}: cannot read {line.strip()!r}")
        rows.append((kind, _numbers(fields, line_number, path)))
    if not rows:
        raise BlockDataError(f"{path.name} is empty")
    return rows


def read_thresholds(path):
    found = {}
    path = Path(path)
    if not path.is_file():
        raise BlockDataError(f"{path.name} is missing")
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 5 or words[0] != "trip" or words[1] not in ("0", "1") or words[2] not in ("down", "up"):
            raise BlockDataError(f"{path.name} line {line_number}: cannot read {line.strip()!r}")
        high, low = _numbers(words[3:], line_number, path)
        lower, upper = ("vmin", "vmax") if words[1] == "1" else ("vl", "vh")
        found.setdefault(lower, {})[words[2]] = low
        found.setdefault(upper, {})[words[2]] = high
    for name in ("vl", "vh", "vmin", "vmax"):
        pair = found.get(name, {})
        if sorted(pair) != ["down", "up"]:
            raise BlockDataError(f"{path.name} lacks a trip point of {name}")
        if pair["down"] > pair["up"]:
            raise BlockDataError(f"{name} trips at {pair['down']:.3f} V coming down, above {pair['up']:.3f} V going up")
    return found


def read_delays(path, bands=range(BANDS)):
    """Cell delay of each of the bands against vctrl, from the delay of the chain's measured cells."""
    table = {}
    for _, (band, control, delay) in _rows(path, {"delay": 3}):
        if band not in bands:
            raise BlockDataError(f"band {band:g} is not a band of this run")
        table.setdefault(int(band), []).append((control, delay / CHAIN_CELLS))
    if sorted(table) != list(bands):
        raise BlockDataError(f"{Path(path).name} lacks band {min(set(bands) - set(table))}")
    controls = sorted(control for control, _ in table[bands[0]])
    rows = []
    for band in bands:
        points = sorted(table[band])
        if [control for control, _ in points] != controls:
            raise BlockDataError(f"band {band} was measured at other vctrl points than band {bands[0]}")
        delays = [delay for _, delay in points]
        if any(delay <= 0 for delay in delays) or any(later >= earlier for earlier, later in zip(delays, delays[1:])):
            raise BlockDataError(f"band {band}'s cell delay does not fall steadily as vctrl rises")
        rows.append(delays)
    return controls, rows


def read_pump(path, supply):
    """Up and dn current into vctrl for every code over vctrl, and the capacitance of vctrl.

    Codes 0 and 15 are swept over vctrl and the others measured at one point, so a middle code
    takes its shape over vctrl from the two ends, weighted by its code."""
    rows = _rows(path, {"capacitance": 2, "idle": 2, "current up": 3, "current dn": 3})
    capacitance = sorted(values for kind, values in rows if kind == "capacitance")
    idle = sorted(values for kind, values in rows if kind == "idle")
    if len(capacitance) < 2 or len(idle) < 2:
        raise BlockDataError(f"{Path(path).name} lacks the capacitance or the idle current of vctrl")
    grid = np.array([control for control, _ in idle])
    idle_current = np.array([current for _, current in idle])
    middle = PUMP_MIDDLE_FRACTION * supply

    tables = {}
    for direction, sign in (("up", 1), ("dn", -1)):
        sweeps, points = {}, {}
        for kind, values in rows:
            if kind != f"current {direction}":
                continue
            code, control, current = values
            if code not in range(CODES):
                raise BlockDataError(f"{code:g} is not a trim code")
            pumped = sign * (current - np.interp(control, grid, idle_current))
            sweeps.setdefault(int(code), []).append((control, pumped))
        for code in range(CODES):
            measured = sorted(sweeps.get(code, []))
            if code in (0, CODES - 1):
                if len(measured) != len(grid) or not np.allclose([control for control, _ in measured], grid, atol=1e-4):
                    raise BlockDataError(f"{direction} code {code} was not swept over the idle points")
            elif len(measured) != 1 or not math.isclose(measured[0][0], middle, abs_tol=1e-4):
                raise BlockDataError(f"{direction} code {code} lacks its point at {middle:.3f} V")
            points[code] = measured
        ends = [np.array([current for _, current in points[code]]) for code in (0, CODES - 1)]
        shapes = [end / np.interp(middle, grid, end) for end in ends]
        table = []
        for code in range(CODES):
            at_middle = points[code][0][1] if code not in (0, CODES - 1) else np.interp(middle, grid, ends[code // (CODES - 1)])
            weight = code / (CODES - 1)
            table.append(np.maximum(at_middle * ((1 - weight) * shapes[0] + weight * shapes[1]), 0).tolist())
        if min(np.interp(middle, grid, row) for row in table) <= 0:
            raise BlockDataError(f"the pump's {direction} current is not positive at mid-range")
        tables[direction] = table
    return {
        "pump_control_v": grid.tolist(),
        "pump_up_a": tables["up"],
        "pump_dn_a": tables["dn"],
        "capacitance_control_v": [control for control, _ in capacitance],
        "capacitance_f": [value for _, value in capacitance],
    }


def pulse_skews(errors=PULSE_ERRORS, settling=PULSE_SETTLING):
    """fb against ref in each cycle of the pulse deck: none while the pump's amplifiers settle, then
    each error late and early in the order early, late, late, early, so that a charge that drifts
    from cycle to cycle cancels in the difference."""
    return [0.0] * settling + [sign * error for error in errors for sign in (-1, 1, 1, -1)]


def read_pulses(path, skews, current):
    """The charge of a pulse pair beyond the pump current times the error, in seconds of that current,
    at each error of the skews, from half the difference of the late and early cycles' charges."""
    rows = _rows(path, {"charge": 2})
    charges = {int(cycle): charge for _, (cycle, charge) in rows}
    if sorted(charges) != list(range(len(skews))) or len(rows) != len(skews):
        raise BlockDataError(f"{Path(path).name} holds {len(rows)} cycles, not one for each of {len(skews)}")
    errors = sorted({abs(skew) for skew in skews if skew})
    excess = []
    for error in errors:
        late = np.mean([charges[k] for k, skew in enumerate(skews) if skew == error])
        early = np.mean([charges[k] for k, skew in enumerate(skews) if skew == -error])
        if not early < 0 < late:
            raise BlockDataError(f"at {error * 1e12:g} ps the pump moves {early:.3g} C early and {late:.3g} C late, "
                                 "not against the error")
        excess.append(float((late - early) / (2 * current) - error))
    return {"pump_excess_error_s": errors, "pump_excess_s": excess}


def read_rate_limit(path, supply, steps=RATE_STEPS):
    """ref_monitor's rate limit, the middle of the last bracket of the bench's bisection, and the
    monitor's supply power at the design rate. The first two readings must be fast at the shortest
    period and slow at the longest, and every later period must halve the bracket that the readings
    before it left."""
    rows = _rows(path, {"rate": 2, "supply": 1})
    readings = [values for kind, values in rows if kind == "rate"]
    currents = [values[0] for kind, values in rows if kind == "supply"]
    if len(readings) != steps + 2:
        raise BlockDataError(f"{Path(path).name} holds {len(readings)} rate readings, not {steps + 2}")
    if len(currents) != 1:
        raise BlockDataError(f"{Path(path).name} lacks the monitor's supply current")

    def fast(period, level):
        if level > 0.8 * supply:
            return True
        if level < 0.2 * supply:
            return False
        raise BlockDataError(f"ref_fast sits at {level:.3f} V at a period of {period * 1e9:.3f} ns, neither high nor low")

    (low, low_level), (high, high_level) = readings[:2]
    if not 0 < low < high:
        raise BlockDataError("the bisection does not start from a shortest and a longest period")
    if not fast(low, low_level) or fast(high, high_level):
        raise BlockDataError(f"ref_fast is not high at {low * 1e9:.3f} ns and low at {high * 1e9:.3f} ns, so no limit lies between")
    for period, level in readings[2:]:
        if not math.isclose(period, (low + high) / 2, rel_tol=1e-4):
            raise BlockDataError(f"a period of {period * 1e9:.4f} ns does not halve the bracket {low * 1e9:.4f} to {high * 1e9:.4f} ns")
        if fast(period, level):
            low = period
        else:
            high = period
    power = -currents[0] * supply
    if power <= 0:
        raise BlockDataError(f"the monitor draws {currents[0]:.3g} A, not a supply current")
    return (low + high) / 2, power


def read_poles(path):
    """line_bias's pole at each vctrl, the lower of vcn's and vcp's 3 dB points. A gain that has not
    fallen 3 dB by the end of the sweep puts its pole at the end, which is beyond any that matters."""
    curves = {}
    for _, (control, frequency, gain_n, gain_p) in _rows(path, {"gain": 4}):
        curves.setdefault(control, []).append((frequency, gain_n, gain_p))
    if len(curves) < 2:
        raise BlockDataError(f"{Path(path).name} holds fewer than two vctrl points")
    controls, poles = [], []
    for control in sorted(curves):
        points = np.array(sorted(curves[control]))
        if len(points) < 10:
            raise BlockDataError(f"{Path(path).name} holds a short sweep at {control:.3f} V")
        found = []
        for column in (1, 2):
            gain = points[:, column]
            if gain[0] <= 0:
                continue
            corner = gain[0] / math.sqrt(2)
            below = np.nonzero(gain < corner)[0]
            if len(below) == 0:
                found.append(points[-1, 0])
                continue
            k = below[0]
            share = (gain[k - 1] - corner) / (gain[k - 1] - gain[k])
            found.append(points[k - 1, 0] * (points[k, 0] / points[k - 1, 0]) ** share)
        if not found:
            raise BlockDataError(f"line_bias passes nothing from vctrl at {control:.3f} V")
        controls.append(control)
        poles.append(float(min(found)))
    return controls, poles


def line_load(path):
    """One delay_cell at rest for each cell of delay_line, as line_bias's load."""
    count = len(re.findall(r"(?m)^x\S+ .* delay_cell\s*$", Path(path).read_text()))
    if count < 17:
        raise BlockDataError(f"{Path(path).name} holds {count} delay cells, fewer than the line's seventeen")
    return [f"xload{k} 0 load_out{k} load_tap{k} vcn vcp band2 band1 band0 band_b2 band_b1 band_b0 vdd 0 delay_cell" for k in range(count)]


class Blocks:
    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = float(os.environ.get("SIGNOFF_VDD", ngspice.CORNERS[corner][1]))
        self.includes = ngspice.includes(corner, self.folder)
        self.monitor_power_w = None
        self.edges = None

    def run(self, name, parameters=None, lines=(), label=None):
        text = ngspice.deck(f"model {name}", self.includes, parameters or {}, BENCHES / f"model_{name}.sp")
        text = text.replace("\n.end\n", "\n" + "".join(f"{line}\n" for line in lines) + ".end\n")
        ngspice.run(text, self.folder, label or f"model_{name}")
        return self.folder / f"model_{name}.txt"

    def line(self, lowest=0, highest=BANDS - 1):
        """Cell delay over vctrl in the bands from lowest to highest, from one run of the line deck."""
        parameters = {"fref": LINE_RATE, "vlowest": LOWEST_FRACTION * self.vdd, "vhighest": self.vdd, "points": LINE_POINTS,
                      "spacing": LINE_SPACING, "lowest_band": lowest, "highest_band": highest}
        label = "model_line" if (lowest, highest) == (0, BANDS - 1) else f"model_line_band{lowest}"
        return read_delays(self.run("line", parameters, label=label), range(lowest, highest + 1))

    def poles(self):
        parameters = {"vlowest": LOWEST_FRACTION * self.vdd, "vhighest": POLE_HIGHEST_FRACTION * self.vdd, "points": POLE_POINTS}
        return read_poles(self.run("line_bias", parameters, line_load(ngspice.ROOT / "spice/delay_line.spice")))

    def pulses(self, pump):
        """The pump's charge beyond its current times the error, for pulse pairs from the PFD at
        PULSE_CODE and the middle vctrl of the pump table, against that table's current there."""
        control = PUMP_MIDDLE_FRACTION * self.vdd
        current = np.mean([np.interp(control, pump["pump_control_v"], pump[f"pump_{direction}_a"][PULSE_CODE])
                           for direction in ("up", "dn")])
        skews = pulse_skews()
        period, duty, active = 1 / LINE_RATE, 0.5, 0.25 / LINE_RATE
        points = [(0.0, self.vdd)]
        for cycle, skew in enumerate(skews):
            fall = active + cycle * period + skew
            rise = fall + (1 - duty) * period
            points += [(fall, self.vdd), (fall + PULSE_EDGE, 0.0), (rise, 0.0), (rise + PULSE_EDGE, self.vdd)]
        source = "vsource_fb source_fb 0 pwl(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")"
        parameters = {"fref": LINE_RATE, "duty": duty, "active": active, "edge": PULSE_EDGE, "cycles": len(skews),
                      "vpump": control, **{f"trim{k}": (PULSE_CODE >> k) & 1 for k in range(4)}}
        return read_pulses(self.run("pulses", parameters, [source]), skews, current)

    def rate_limit(self):
        """ref_monitor's rate limit in s, keeping the monitor's supply power beside it."""
        parameters = {"lowest": RATE_LOWEST, "highest": RATE_HIGHEST, "steps": RATE_STEPS, "cycles": RATE_CYCLES, "rate": RATE_DESIGN}
        limit, self.monitor_power_w = read_rate_limit(self.run("rate", parameters), self.vdd)
        return limit

    def edge_calibration(self):
        """The arbiters' input skews at the middle codes and the codes' steps, measured once."""
        if self.edges is not None:
            return self.edges
        period, folder = 1 / LINE_RATE, self.folder / "edge"
        folder.mkdir(exist_ok=True)
        search = iq.Search(self.corner, LINE_RATE, folder)
        try:
            low, high = search.trip_points()
            search.open()
            band, vcontrol, _ = search.recorded(low, high) or search.lock_point(low, high)
        finally:
            search.close()
        skews = []
        for balance, duty in ((edge_null.BALANCE_NOMINAL, edge_null.DUTY_NOMINAL),
                              (edge_null.BALANCE_NOMINAL + EDGE_BALANCE_STEP, edge_null.DUTY_NOMINAL + EDGE_DUTY_STEP)):
            data = iq.sample(self.corner, LINE_RATE, folder, band, vcontrol, balance=balance, duty=duty, duty_cycle=0.5)
            error = iq.line_error(data, self.vdd)
            if error is None:
                raise BlockDataError("the edge run gives no tap 16 edge to pair with tap 0")
            skews.append(iq.arbiter_errors(data, period, self.vdd, period / (period + error)))
        (front, line), (front_moved, line_moved) = skews
        balance_step = ((line_moved - line) - (front_moved - front)) / edge_null.LINE_CELLS / EDGE_BALANCE_STEP
        duty_step = ((front_moved - front) - edge_null.FRONT_CELLS * balance_step * EDGE_BALANCE_STEP) / EDGE_DUTY_STEP
        if not (balance_step > 0 and duty_step > 0):
            raise BlockDataError(f"the codes move the falling edges the wrong way: {balance_step * 1e12:.3f} ps a cell "
                                 f"and {duty_step * 1e12:.3f} ps a code")
        self.edges = dict(source=EDGE_SOURCE, duty_step_share=duty_step * LINE_RATE, front_cells=edge_null.FRONT_CELLS,
                          line_cells=edge_null.LINE_CELLS, front_offset_s=0.0, line_offset_s=0.0,
                          cell_fall_minus_rise_s=(line - front) / edge_null.LINE_CELLS, front_fall_minus_rise_s=front,
                          combiner_skew_s=0.0, balance_step_s=balance_step)
        return self.edges

    def measure(self, generator):
        thresholds = read_thresholds(self.run("comparator"))
        pump = read_pump(self.run("pump"), self.vdd)
        pump.update(self.pulses(pump))
        controls, delays = self.line()
        pole_controls, poles = self.poles()
        rate_limit = self.rate_limit()
        return self.parameters(generator, thresholds, pump, controls, delays, pole_controls, poles, rate_limit, self.edge_calibration())

    def measure_search(self, generator, reference_hz):
        """The measurements that the band search at one rate reads: the line from band 0 up to the
        first band that holds the rate, and neither the rate limit nor the edge calibration."""
        thresholds = read_thresholds(self.run("comparator"))
        pump = read_pump(self.run("pump"), self.vdd)
        pump.update(self.pulses(pump))
        pole_controls, poles = self.poles()
        controls, delays = None, []
        for band in range(BANDS):
            found, (row,) = self.line(band, band)
            if controls is not None and found != controls:
                raise BlockDataError(f"band {band} was measured at other vctrl points than band 0")
            controls = found
            delays.append(row)
            parameters = self.parameters(generator, thresholds, pump, controls, delays, pole_controls, poles, None, None)
            if band_holds(parameters, band, reference_hz):
                return parameters
        raise BlockDataError(f"no band holds {reference_hz / 1e6:g} MHz at the {self.corner} corner")

    def parameters(self, generator, thresholds, pump, controls, delays, pole_controls, poles, rate_limit, edges):
        try:
            return Parameters(corner=self.corner, vdd=self.vdd, generator=generator, delay_control_v=controls,
                              cell_delay_s=list(delays), thresholds_v=thresholds, pole_control_v=pole_controls,
                              pole_hz=poles, rate_limit_s=rate_limit, edge_calibration=edges, **pump)
        except ParameterError as error:
            raise BlockDataError(f"the block measurements do not make a parameter set: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rivulet.blocks")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(ngspice.CORNERS))
    parser.add_argument("--output", help="parameter file to write")
    parser.add_argument("--folder", help="where the decks run")
    parser.add_argument("--rate", action="store_true", help="measure ref_monitor's rate limit alone and write nothing")
    options = parser.parse_args(argv)
    if not options.rate and not options.output:
        parser.error("--output is needed unless --rate is given")
    folder = Path(options.folder or tempfile.mkdtemp(prefix=f"blocks_{options.corner}_"))
    if options.rate:
        blocks = Blocks(options.corner, folder)
        try:
            limit = blocks.rate_limit()
        except (ngspice.SimulationError, BlockDataError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"rate_limit_ns = {limit * 1e9:.4g}")
        print(f"ref_monitor_power_uw = {blocks.monitor_power_w * 1e6:.4g}")
        print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
        return 0
    generator = f"python3 -m rivulet.blocks --corner {options.corner} --output {options.output} (make parameters)"
    try:
        parameters = Blocks(options.corner, folder).measure(generator)
    except (ngspice.SimulationError, BlockDataError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    parameters.save(options.output)
    print(f"{options.output}: {options.corner}, {ngspice.cpu_seconds():.0f} s of simulation CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
