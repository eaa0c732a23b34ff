import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

BANDS = 8
TAPS = 8
CELLS = 16
IQ_TAPS = (0, 2, 4, 6)
EDGE_FILE = "line_edges.txt"
SWEEP_FILE = "line_sweep.txt"
SWEEP_STEP = 0.5e-3


class FigureError(Exception):
    pass


@dataclass
class Edges:
    control: float
    line_delay: float
    rise: list
    fall: list

    @property
    def cell_ps(self):
        return self.line_delay / CELLS * 1e12

    def skew_ps(self, tap):
        """Fall-minus-rise delay of a tap, referred to tap 0."""
        return ((self.fall[tap] - self.fall[0]) - (self.rise[tap] - self.rise[0])) * 1e12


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


def read_trips(path):
    """Lower and upper trip points of vctrl coming down from vdd, where vc_lo rises and vc_hi falls."""
    points = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or (number == 1 and words[0] == "v-sweep"):
            continue
        points.append(numbers(path, number, words, 3))

    if len(points) < 2:
        raise FigureError(f"{path}: the sweep has fewer than two points")
    if any(after[0] >= before[0] for before, after in zip(points, points[1:])):
        raise FigureError(f"{path}: vctrl does not come down from vdd at every step")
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


def read_edges(path):
    """The bench's rows keyed by (band, trip), trip 0 at the lower trip point and 1 at the upper."""
    rows = {}
    width = 4 + 2 * TAPS
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        values = numbers(path, number, line.split(), width)
        band, trip = int(values[0]), int(values[1])
        if (band, trip) != (values[0], values[1]) or band not in range(BANDS) or trip not in (0, 1):
            raise FigureError(f"{path}:{number}: no band {values[0]:g} or trip {values[1]:g}")
        if (band, trip) in rows:
            raise FigureError(f"{path}:{number}: band {band} trip {trip} appears twice")
        rows[band, trip] = Edges(values[2], values[3], values[4:4 + TAPS], values[4 + TAPS:])

    missing = [f"{band}/{trip}" for band in range(BANDS) for trip in (0, 1) if (band, trip) not in rows]
    if missing:
        raise FigureError(f"{path}: no edges for band/trip {', '.join(missing)}")
    for (band, trip), row in rows.items():
        if row.line_delay <= 0:
            raise FigureError(f"{path}: band {band} trip {trip} has a line delay of {row.line_delay:g} s")
        for edges, sense in ((row.rise, "rising"), (row.fall, "falling")):
            if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
                raise FigureError(f"{path}: band {band} trip {trip} has {sense} tap edges out of order")
    for band in range(BANDS):
        if rows[band, 1].control <= rows[band, 0].control:
            raise FigureError(f"{path}: band {band} has its upper trip point at or below its lower one")
    return rows


def figures(rows, trips):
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

    # rise and fall matching
    skews = [row.skew_ps(tap) for row in rows.values() for tap in range(1, TAPS)]
    values["fall_minus_rise_ps"] = max(map(abs, skews))
    means = [sum(row.skew_ps(tap) for tap in IQ_TAPS) / len(IQ_TAPS) for row in rows.values()]
    values["fall_minus_rise_iq_ps"] = max(map(abs, means))
    return values


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) == 2:
        edge_path, sweep_path = map(Path, arguments)
    elif not arguments and os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        edge_path, sweep_path = folder / EDGE_FILE, folder / SWEEP_FILE
    else:
        print("line_figures: name the edge and sweep files or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(read_edges(edge_path), read_trips(sweep_path))
    except (OSError, FigureError) as error:
        print(f"line_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
