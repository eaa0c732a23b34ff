import argparse
import math
import os
import sys
import tempfile
from pathlib import Path

from . import ngspice

# the first race at zero skew centres a bracket of this half-width, which seven halvings bring to 0.0625 ps
SPAN = 4e-12
STEPS = 7
RESOLUTION = 0.1e-12
# a decision nearer mid-rail than this share of the supply at the end of the run is undecided
DECIDED = 0.3
# the held decision moves the null by a few tenths of a picosecond, so the race from a held 1 runs this far below it
ALLOWANCE = 1e-12
FIELDS = ("pass", "front_skew", "line_skew", "front_start", "line_start", "tap0_fall", "tap8_rise",
          "complement0_rise", "true8_rise", "tap8_fall", "tap16_rise", "complement8_rise", "true16_rise",
          "front_end", "line_end", "front_cross", "line_cross")
# per arbiter: the falling-made tap edge, the rising-made tap edge and the arbiter input nodes that carry them
ARBITERS = {
    "front": ("tap0_fall", "tap8_rise", "complement0_rise", "true8_rise"),
    "line": ("tap8_fall", "tap16_rise", "complement8_rise", "true16_rise"),
}
PARAMETERS = {"lead": "1n", "gap": "2n", "settle": "2n", "edge": "50p", "shape_load": "20f", "tap_load": "60f",
              "front_skew": 0, "line_skew": 0, "front_start": 0, "line_start": 0}


class EdgeError(ValueError):
    pass


def races(log):
    """The race records that the deck echoes, one for each transient, in order."""
    records = []
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "race":
            continue
        if len(words) != len(FIELDS) + 1:
            raise EdgeError(f"race line with {len(words) - 1} fields, not {len(FIELDS)}: {line.strip()!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise EdgeError(f"race line with a field that is not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise EdgeError(f"race line with a field that is not finite: {line.strip()!r}")
        record = dict(zip(FIELDS, values))
        if record["pass"] != len(records):
            raise EdgeError(f"race {record['pass']:g} follows {len(records)} races")
        records.append(record)
    if len(records) != STEPS + 2:
        raise EdgeError(f"{len(records)} races in the log, not {STEPS + 2}")
    return records


def decision(record, arbiter, supply):
    level = record[f"{arbiter}_end"]
    if abs(level - supply / 2) < DECIDED * supply:
        raise EdgeError(f"race {record['pass']:g}: d_{arbiter} ends at {level:.3f} V, undecided")
    return int(level > supply / 2)


def settling(record, arbiter, supply):
    """From the later of the two arbiter inputs to d crossing mid-rail, in a race that turns the held decision over."""
    first, second = ARBITERS[arbiter][2:]
    cross = record[f"{arbiter}_cross"]
    if decision(record, arbiter, supply) == record[f"{arbiter}_start"]:
        raise EdgeError(f"race {record['pass']:g}: d_{arbiter} kept its held value, so it shows no settling")
    later = max(record[first], record[second])
    if cross <= later:
        raise EdgeError(f"race {record['pass']:g}: d_{arbiter} crossed at {cross:.4g} s, before its later input")
    return cross - later


def null(records, arbiter, supply):
    """Skews at the arbiter's null and the settling on both sides of it, from the bisection's races.

    The null lies between the last skew that decided 0 and the last that decided 1, both of which must
    have been raced, and the last race repeats the low end, less the allowance, from a latch that holds 1.
    """
    fall, rise, falling_node, rising_node = ARBITERS[arbiter]
    skew = f"{arbiter}_skew"
    low = high = None
    for record in records[1:-1]:
        if decision(record, arbiter, supply):
            high = record
        else:
            low = record
    for name, end in (("0", low), ("1", high)):
        if end is None:
            raise EdgeError(f"d_{arbiter} never decided {name} in the bisection, so the null lies outside its bracket")
    width = high[skew] - low[skew]
    if not 0 < width <= RESOLUTION:
        raise EdgeError(f"the {arbiter} bracket ends {width * 1e12:.4g} ps apart, not within {RESOLUTION * 1e12:g} ps above zero")
    repeat = records[-1]
    if abs(repeat[skew] - (low[skew] - ALLOWANCE)) > 1e-3 * RESOLUTION or repeat[f"{arbiter}_start"] != 1:
        raise EdgeError(f"the last race does not repeat the {arbiter} low end from a held 1")
    if decision(repeat, arbiter, supply) != 0:
        raise EdgeError(f"d_{arbiter} held 1 below the null, so the held value moves the null by more than {ALLOWANCE * 1e12:g} ps")
    return {
        "tap_skew": sum(end[rise] - end[fall] for end in (low, high)) / 2,
        "node_skew": sum(end[rising_node] - end[falling_node] for end in (low, high)) / 2,
        "settle_rise": settling(high, arbiter, supply),
        "settle_fall": settling(repeat, arbiter, supply),
    }


def figures(records, supply):
    found = {arbiter: null(records, arbiter, supply) for arbiter in ARBITERS}
    lines = [f"null_skew_ps = {max(abs(found[arbiter]['node_skew']) for arbiter in ARBITERS) * 1e12:.4f}",
             f"settle_ps = {max(max(found[arbiter]['settle_rise'], found[arbiter]['settle_fall']) for arbiter in ARBITERS) * 1e12:.1f}"]
    for arbiter, values in found.items():
        lines += [f"{arbiter}_node_skew_ps = {values['node_skew'] * 1e12:.4f}",
                  f"{arbiter}_tap_skew_ps = {values['tap_skew'] * 1e12:.4f}",
                  f"{arbiter}_settle_rise_ps = {values['settle_rise'] * 1e12:.1f}",
                  f"{arbiter}_settle_fall_ps = {values['settle_fall'] * 1e12:.1f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rivulet.edge")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(ngspice.CORNERS))
    parser.add_argument("--step", default="20p", help="transient print step")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(argv)
    folder = Path(options.folder or tempfile.mkdtemp(prefix="edge_")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    supply = float(os.environ.get("SIGNOFF_VDD") or ngspice.CORNERS[options.corner][1])
    parameters = PARAMETERS | {"step": options.step, "span": SPAN, "steps": STEPS, "allowance": ALLOWANCE}
    text = ngspice.deck("edge arbiters at their null", ngspice.includes(options.corner, folder), parameters,
                        ngspice.ROOT / "benches/edge.sp")
    try:
        log = ngspice.run(text, folder, "edge")
        lines = figures(races(log), supply)
    except (ngspice.SimulationError, EdgeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"edge_cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
