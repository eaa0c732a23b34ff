import argparse
import os
import sys
import tempfile
from pathlib import Path

from . import ngspice

RATE = 150e6
DUTY = 0.5025
EDGE = 60e-12
START = 1e-9
STEADY = 40
READ = 30
# a reading nearer mid-rail than this share of the supply is undecided
DECIDED = 0.3
CASES = ("doubled", "settling", "short")


class RateReleaseError(ValueError):
    pass


def before(case):
    """Reference periods that lead into a case's steady 150 MHz reference."""
    steady = 1 / RATE
    if case == "doubled":
        return [steady / 2] * 20
    if case == "settling":
        first = 1 / 165e6
        return [first + (steady - first) * index / 39 for index in range(40)]
    if case == "short":
        return [steady] * 10 + [6.2e-9]
    raise RateReleaseError(f"no reference case {case!r}")


def periods():
    """Every reference period of the run, each case followed by its steady reference, with the index of
    each case's first steady period."""
    widths, steady = [], {}
    for case in CASES:
        widths += before(case)
        steady[case] = len(widths)
        widths += [1 / RATE] * STEADY
    return widths, steady


def rising_edges(widths):
    edges = [START]
    for width in widths:
        edges.append(edges[-1] + width)
    return edges


def source(supply):
    """A piecewise-linear reference with 60 ps edges, its mid-rail crossings on the rising edges and its duty at 50.25%."""
    widths, _ = periods()
    points = [(0.0, 0.0)]
    for edge, width in zip(rising_edges(widths), widths):
        fall = edge + DUTY * width
        points += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, supply), (fall - EDGE / 2, supply), (fall + EDGE / 2, 0.0)]
    text = " ".join(f"{time:.6e} {level:g}" for time, level in points)
    return f"vsource source 0 pwl({text})"


def probes(case):
    """Times a tenth of a period before the rising edges that end the last 30 of a case's steady periods."""
    widths, steady = periods()
    edges = rising_edges(widths)
    last = steady[case] + STEADY
    return [edges[index] - 0.1 * widths[index - 1] for index in range(last - READ + 1, last + 1)]


def deck_lines(supply):
    lines = [source(supply)]
    for case in CASES:
        lines += [f".meas tran {case}_{index} find v(ref_fast) at={time:.6e}" for index, time in enumerate(probes(case))]
    widths, _ = periods()
    lines.append(f".param stop={rising_edges(widths)[-1] + 0.5e-9:.6e}")
    return lines


def readings(log, supply):
    """ref_fast at each probe of each case, as 0 or 1; a level near mid-rail fails."""
    found = {}
    for case in CASES:
        levels = []
        for index in range(READ):
            level = ngspice.measured(log, f"{case}_{index}")
            if abs(level - supply / 2) < DECIDED * supply:
                raise RateReleaseError(f"{case}: ref_fast sits at {level:.3f} V before steady edge {index}, undecided")
            levels.append(int(level > supply / 2))
        found[case] = levels
    return found


def figures(found):
    lines = [f"fast_edges = {sum(sum(levels) for levels in found.values())}"]
    lines += [f"{case}_fast_edges = {sum(levels)}" for case, levels in found.items()]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rivulet.rate_release")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(ngspice.CORNERS))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(argv)
    folder = Path(options.folder or tempfile.mkdtemp(prefix="rate_release_")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    supply = float(os.environ.get("SIGNOFF_VDD") or ngspice.CORNERS[options.corner][1])
    sources = folder / "sources.spice"
    sources.write_text("\n".join(deck_lines(supply)) + "\n")
    try:
        text = ngspice.deck("ref_monitor's rate check released by a steady 150 MHz reference",
                            [*ngspice.includes(options.corner, folder), sources], {}, ngspice.ROOT / "benches/rate_release.sp")
        lines = figures(readings(ngspice.run(text, folder, "rate_release"), supply))
    except (ngspice.SimulationError, RateReleaseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"rate_release_cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
