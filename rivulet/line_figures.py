import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

BANDS = 8
TAPS = 8
CELLS = 16
TIMED_CELLS = 8
IQ_TAPS = (0, 2, 4, 6)
RATES_MHZ = (150, 125)
EDGE_FILE = "line_edges.txt"
SWEEP_FILE = "line_sweep.txt"
CURRENT_FILE = "line_current.txt"
SWEEP_STEP = 4e-3
SLOPE_SPAN = 10e-3

# Rising edges are timed at ref, the front cell, taps 0 to 8, and falling edges at ref, the front cell, taps 0 to 7.
RISING = ["ref", "front", *(f"tap{tap}" for tap in range(TIMED_CELLS + 1))]
FALLING = ["ref", "front", *(f"tap{tap}" for tap in range(TAPS))]


class FigureError(Exception):
    pass


@dataclass
class Edges:
    control: float
    rise: dict
    fall: dict

    @property
    def cell_ps(self):
        """Mean rising-edge delay of cells 1 to 8, taken as the line delay over sixteen."""
        return (self.rise[f"tap{TIMED_CELLS}"] - self.rise["tap0"]) / TIMED_CELLS * 1e12

    @property
    def line_delay(self):
        return self.cell_ps * CELLS * 1e-12

    def skew_ps(self, node, reference):
        """Fall-minus-rise delay from one timed node to another."""
        return ((self.fall[node] - self.fall[reference]) - (self.rise[node] - self.rise[reference])) * 1e12

    def cell_skews_ps(self):
        nodes = ["front", *(f"tap{tap}" for tap in range(TAPS))]
        return [self.skew_ps(after, before) for before, after in zip(nodes, nodes[1:])]


def crossing(points, column, threshold, rising):
    """vctrl where a column first passes the threshold, interpolated between sweep points."""
    sense = 1 if rising else -1
    for before, after in zip(points, points[1:]):
        if sense * before[column] < sense * threshold <= sense * after[column]:
            share = (threshold - before[column]) / (after[column] - before[column])
            return before[0] + share * (after[0] - before[0])
    return None


def numbers(path, number, words, width):
    """One row of a bench file as finite numbers, or an error naming the line."""
    if len(words) != width:
        raise FigureError(f"{path}:{number}: {len(words)} fields where {width} are expected")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise FigureError(f"{path}:{number}: a field is not a number") from None
    if not all(map(math.isfinite, values)):
        raise FigureError(f"{path}:{number}: a field is not finite")
    return values


def read_sweep(path, width):
    """Rows of a dc sweep written by wrdata, vctrl coming down from vdd at every step."""
    points = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or (number == 1 and words[0] == "v-sweep"):
            continue
        points.append(numbers(path, number, words, width))
    if len(points) < 2:
        raise FigureError(f"{path}: the sweep has fewer than two points")
    if any(after[0] >= before[0] for before, after in zip(points, points[1:])):
        raise FigureError(f"{path}: vctrl does not come down from vdd at every step")
    return points


def read_trips(path):
    """Lower and upper trip points of vctrl coming down from vdd, where vc_lo rises and vc_hi falls."""
    points = read_sweep(path, 3)
    # The sweep starts at vdd, so half its first value is the logic threshold.
    threshold = points[0][0] / 2
    if points[0][1] <= threshold or points[0][2] >= threshold:
        raise FigureError(f"{path}: vc_hi is not set or vc_lo is not clear at the top of the sweep")
    high = crossing(points, 1, threshold, rising=False)
    low = crossing(points, 2, threshold, rising=True)
    if high is None:
        raise FigureError(f"{path}: vc_hi never falls")
    if low is None:
        raise FigureError(f"{path}: vc_lo never rises")
    if low >= high:
        raise FigureError(f"{path}: vc_lo rises at {low:g} V, not below where vc_hi falls at {high:g} V")
    return low, high


def read_current(path):
    """Line current against vctrl, as the pump's input diode draws it through line_bias."""
    points = read_sweep(path, 2)
    if any(current <= 0 for _, current in points):
        raise FigureError(f"{path}: the pump input current is not positive at every point")
    return [(control, current) for control, current in points]


def read_edges(path):
    """The bench's rows keyed by (band, trip), trip 0 at the lower trip point and 1 at the upper."""
    rows = {}
    width = 3 + len(RISING) + len(FALLING)
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        values = numbers(path, number, line.split(), width)
        band, trip = int(values[0]), int(values[1])
        if (band, trip) != (values[0], values[1]) or band not in range(BANDS) or trip not in (0, 1):
            raise FigureError(f"{path}:{number}: no band {values[0]:g} or trip {values[1]:g}")
        if (band, trip) in rows:
            raise FigureError(f"{path}:{number}: band {band} trip {trip} appears twice")
        rise = dict(zip(RISING, values[3:3 + len(RISING)]))
        fall = dict(zip(FALLING, values[3 + len(RISING):]))
        rows[band, trip] = Edges(values[2], rise, fall)

    missing = [f"{band}/{trip}" for band in range(BANDS) for trip in (0, 1) if (band, trip) not in rows]
    if missing:
        raise FigureError(f"{path}: no edges for band/trip {', '.join(missing)}")
    for (band, trip), row in rows.items():
        for edges, sense in ((row.rise, "rising"), (row.fall, "falling")):
            times = list(edges.values())
            if any(later <= earlier for earlier, later in zip(times, times[1:])):
                raise FigureError(f"{path}: band {band} trip {trip} has {sense} edges out of order")
        if row.fall["ref"] <= row.rise["ref"]:
            raise FigureError(f"{path}: band {band} trip {trip} has its falling reference edge first")
    for band in range(BANDS):
        if rows[band, 1].control <= rows[band, 0].control:
            raise FigureError(f"{path}: band {band} has its upper trip point at or below its lower one")
    return rows


def lock_point(low, high, cell_ps):
    """vctrl that gives a cell delay, from the band's two runs, taking 1/delay as linear in vctrl."""
    if not high.cell_ps <= cell_ps <= low.cell_ps:
        return None
    share = (1 / cell_ps - 1 / low.cell_ps) / (1 / high.cell_ps - 1 / low.cell_ps)
    return low.control + share * (high.control - low.control)


def starving(low, high, cell_ps, line_current, gain):
    """K_DL I_line / (T g_m) at a lock point, 1 for a cell whose delay goes as 1/I_line and 0 for one
    that the starving current does not move. K_DL comes from the same straight line in 1/delay as
    the lock point."""
    slope = (1 / high.cell_ps - 1 / low.cell_ps) / (high.control - low.control)
    return slope * cell_ps * line_current / gain


def current_at(points, control):
    """Line current and its slope against vctrl, by a straight-line fit within SLOPE_SPAN either side."""
    near = [(v, i) for v, i in points if abs(v - control) <= SLOPE_SPAN]
    if len(near) < 3 or min(v for v, _ in near) > control or max(v for v, _ in near) < control:
        raise FigureError(f"the current sweep does not cover {control:g} V")
    mean_v = sum(v for v, _ in near) / len(near)
    mean_i = sum(i for _, i in near) / len(near)
    spread = sum((v - mean_v) ** 2 for v, _ in near)
    slope = sum((v - mean_v) * (i - mean_i) for v, i in near) / spread
    return mean_i + slope * (control - mean_v), slope


def figures(rows, trips, current):
    for (band, trip), row in rows.items():
        if abs(row.control - trips[trip]) > SWEEP_STEP:
            raise FigureError(f"band {band} ran at {row.control:g} V, not at the measured trip point of {trips[trip]:g} V")
    low = {band: rows[band, 0] for band in range(BANDS)}
    high = {band: rows[band, 1] for band in range(BANDS)}
    values = {"trip_high_v": trips[1], "trip_low_v": trips[0]}

    # band coverage and overlap
    overlaps = []
    for band in range(BANDS - 1):
        slow_end, fast_end = low[band].cell_ps, high[band + 1].cell_ps
        overlaps.append((slow_end - fast_end) / ((slow_end + fast_end) / 2) * 100)
    values["overlap_pct"] = min(overlaps)
    values["fastest_ps"] = high[0].cell_ps
    values["slowest_ps"] = low[BANDS - 1].cell_ps

    # delay gain, positive when a higher vctrl makes the line faster
    for band in range(BANDS):
        change = (low[band].line_delay - high[band].line_delay) * 1e9
        values[f"kdl_b{band}_ns_per_v"] = change / (high[band].control - low[band].control)

    # rise and fall matching, each the largest magnitude over bands and trip points
    values["fall_minus_rise_ref_ps"] = max(abs(row.skew_ps("tap0", "ref")) for row in rows.values())
    for tap in range(1, TAPS):
        values[f"fall_minus_rise_tap{tap}_ps"] = max(abs(row.skew_ps(f"tap{tap}", "tap0")) for row in rows.values())
    values["fall_minus_rise_cell_ps"] = max(abs(skew) for row in rows.values() for skew in row.cell_skews_ps())
    means = [sum(row.skew_ps(f"tap{tap}", "tap0") for tap in IQ_TAPS) / len(IQ_TAPS) for row in rows.values()]
    values["fall_minus_rise_iq_ps"] = max(map(abs, means))

    # starving current and its gain at each band's lock points
    for rate in RATES_MHZ:
        cell_ps = 1e6 / rate / CELLS
        held = 0
        for band in range(BANDS):
            control = lock_point(low[band], high[band], cell_ps)
            if control is None:
                continue
            held += 1
            line_current, gain = current_at(current, control)
            values[f"vlock_b{band}_{rate}_v"] = control
            values[f"iline_b{band}_{rate}_ua"] = line_current * 1e6
            values[f"gm_b{band}_{rate}_us"] = gain * 1e6
            values[f"starving_b{band}_{rate}"] = starving(low[band], high[band], cell_ps, line_current, gain)
        values[f"lock_bands_{rate}"] = held
    return values


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) == 3:
        edge_path, sweep_path, current_path = map(Path, arguments)
    elif not arguments and os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        edge_path, sweep_path, current_path = folder / EDGE_FILE, folder / SWEEP_FILE, folder / CURRENT_FILE
    else:
        print("line_figures: name the edge, sweep and current files or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(read_edges(edge_path), read_trips(sweep_path), read_current(current_path))
    except (OSError, FigureError) as error:
        print(f"line_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
