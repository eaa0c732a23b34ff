import argparse
import math
import os
import sys
import tempfile
from pathlib import Path

from . import ngspice

# the race at zero skew centres a bracket of this half-width, probed at both ends, which eight halvings bring to 0.1 ps
SPAN = 12.8e-12
STEPS = 8
RESOLUTION = 0.1e-12
RACES = STEPS + 4
# a decision nearer mid-rail than this share of the supply when it is read is undecided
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
PARAMETERS = {"lead": "0.2n", "gap": "2.6n", "settle": "2.6n", "edge": "50p", "shape_load": "20f", "tap_load": "60f",
              "front_start": 0, "line_start": 0}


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
    if len(records) != RACES:
        raise EdgeError(f"{len(records)} races in the log, not {RACES}")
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


def bracket(records, arbiter, supply):
    """The races that decided 0 and 1 nearest the null, after the probes at both ends of the bracket.

    Every race of the bisection must have decided, the low probe 0 and the high probe 1, and the
    ends must close to within the resolution.
    """
    skew = f"{arbiter}_skew"
    probes = records[1:3]
    if [decision(probe, arbiter, supply) for probe in probes] != [0, 1]:
        raise EdgeError(f"d_{arbiter} decided {decision(probes[0], arbiter, supply)} at the low end and "
                        f"{decision(probes[1], arbiter, supply)} at the high end of the ±{SPAN * 1e12:g} ps bracket, "
                        "so the null lies outside it")
    low, high = probes
    if abs(high[skew] - low[skew] - 2 * SPAN) > 0.05 * RESOLUTION:
        raise EdgeError(f"the {arbiter} probes are {(high[skew] - low[skew]) * 1e12:.4g} ps apart, not {2 * SPAN * 1e12:g}")
    for record in records[3:-1]:
        if not low[skew] < record[skew] < high[skew]:
            raise EdgeError(f"race {record['pass']:g}: d_{arbiter} raced at {record[skew] * 1e12:.4g} ps, outside the bracket")
        if decision(record, arbiter, supply):
            high = record
        else:
            low = record
    width = high[skew] - low[skew]
    if not 0 < width <= RESOLUTION * (1 + 1e-3):
        raise EdgeError(f"the {arbiter} bracket ends {width * 1e12:.4g} ps apart, not within {RESOLUTION * 1e12:g} ps above zero")
    return low, high


def null(records, arbiter, supply):
    """Skews at the arbiter's null and the settling on both sides of it, from the bisection's races.

    The last race repeats the low end, less the allowance, from a latch that holds 1.
    """
    fall, rise, falling_node, rising_node = ARBITERS[arbiter]
    skew = f"{arbiter}_skew"
    low, high = bracket(records, arbiter, supply)
    repeat = records[-1]
    if abs(repeat[skew] - (low[skew] - ALLOWANCE)) > 0.05 * RESOLUTION or repeat[f"{arbiter}_start"] != 1:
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
    parser.add_argument("--limit", default="20p", help="largest transient time step")
    parser.add_argument("--reltol", default="1e-4", help="ngspice relative tolerance")
    parser.add_argument("--trtol", default="1", help="ngspice truncation error factor")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(argv)
    folder = Path(options.folder or tempfile.mkdtemp(prefix="edge_")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    supply = float(os.environ.get("SIGNOFF_VDD") or ngspice.CORNERS[options.corner][1])
    parameters = PARAMETERS | {"step": options.step, "largest_step": options.limit, "reltol": options.reltol, "trtol": options.trtol,
                               "span": SPAN, "steps": STEPS, "allowance": ALLOWANCE}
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
