import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from rivulet import line_figures, ngspice

CODES = (0, 32, 63)
NOMINAL = 32
ENDS = (0, 63)
TEMPERATURES = (-40, 125)
LINE_CELLS = line_figures.TAPS - 1


class BalanceError(Exception):
    pass


def with_code(body, code):
    text = Path(body).read_text()
    if not re.search(r"(?m)^\.param balance=32$", text):
        raise BalanceError(f"{body} sets no nominal balance code")
    return re.sub(r"(?m)^\.param balance=32$", f".param balance={code}", text)


def header(corner, temperature=None):
    text = ngspice.header(corner)
    if temperature is not None:
        text = re.sub(r"(?m)^\.temp .*$", f".temp {temperature}", text)
    return text


def run(folder, corner, bench, code, temperature=None):
    """One bench deck at a balance code, in a folder of its own, with the corner's models and the cells' netlists."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "body.sp").write_text(with_code(ngspice.ROOT / f"benches/{bench}.sp", code))
    (folder / "header.spice").write_text(header(corner, temperature))
    text = ngspice.deck(f"{bench} at balance code {code}", [folder / "header.spice", *ngspice.netlists()], {}, folder / "body.sp")
    return ngspice.run(text, folder, bench)


def line_skew(row):
    """Mean fall-minus-rise of the line's own cells, taps 0 to 7, and the worst of them."""
    skews = row.cell_skews_ps()[1:]
    return sum(skews) / len(skews), max(skews, key=abs)


def null_code(means):
    """Code where the mean fall-minus-rise crosses zero, linear between measured codes, or None outside the range."""
    points = sorted(means.items())
    for (low_code, low), (high_code, high) in zip(points, points[1:]):
        if low <= 0 <= high and high > low:
            return low_code + (high_code - low_code) * (0 - low) / (high - low)
    return None


def figures(rows):
    table, worst = [], {"step_ps": 0.0, "delay_change_pct": 0.0, "nulls": []}
    for key in sorted(rows[NOMINAL]):
        means, worsts = {}, {}
        for code in CODES:
            means[code], worsts[code] = line_skew(rows[code][key])
        if not means[0] < means[NOMINAL] < means[63]:
            raise BalanceError(f"band {key[0]} trip {key[1]}: the fall-minus-rise does not rise with the balance code")
        null = null_code(means)
        step = max((means[high] - means[low]) / (high - low) for low, high in zip(CODES, CODES[1:]))
        change = {code: (rows[code][key].cell_ps / rows[NOMINAL][key].cell_ps - 1) * 100 for code in ENDS}
        table.append((key, means, worsts, null, step, change))
        worst["step_ps"] = max(worst["step_ps"], step)
        worst["delay_change_pct"] = max(worst["delay_change_pct"], *map(abs, change.values()))
        worst["nulls"].append(null)
    return table, worst


def cover(folder, corner):
    values = {}
    for code in ENDS:
        for temperature in TEMPERATURES:
            log = run(folder / f"cover_{code}_{temperature}", corner, "cover", code, temperature)
            values[code, temperature] = (ngspice.measured(log, "fastest_ps"), ngspice.measured(log, "slowest_ps"))
    return values


def report(corner, table, worst, coverage, seconds):
    lines = [f"corner {corner}, mean fall-minus-rise of cells 0 to 7 in ps at codes 0, 32 and 63, worst cell in brackets",
             "band trip | code 0 | code 32 | code 63 | null code | ps a code | delay change at 0 and 63"]
    for (band, trip), means, worsts, null, step, change in table:
        cells = " | ".join(f"{means[code]:+7.2f} ({worsts[code]:+7.2f})" for code in CODES)
        reach = f"{null:5.1f}" if null is not None else "none"
        lines.append(f"{band} {'upper' if trip else 'lower'} | {cells} | {reach} | {step:.3f} | "
                     f"{change[0]:+.3f}% {change[63]:+.3f}%")
    nulls = [null for null in worst["nulls"] if null is not None]
    lines.append(f"null codes {min(nulls):.1f} to {max(nulls):.1f}" if len(nulls) == len(worst["nulls"]) else
                 f"null codes outside 0 to 63 in {len(worst['nulls']) - len(nulls)} of {len(worst['nulls'])} runs")
    lines.append(f"largest step {worst['step_ps']:.3f} ps a cell, largest cell delay change {worst['delay_change_pct']:.3f}%")
    for (code, temperature), (fastest, slowest) in sorted(coverage.items()):
        lines.append(f"cover at code {code} and {temperature} C: band 0 upper {fastest:.1f} ps, band 7 lower {slowest:.1f} ps")
    lines.append(f"ngspice CPU {seconds:.0f} s")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="line fall-minus-rise and band coverage over line_bias's balance code")
    parser.add_argument("--corner", required=True, choices=("tt", "slow", "fast"))
    parser.add_argument("--folder", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    options = parser.parse_args(arguments)
    folder = options.folder.resolve() / options.corner
    start = ngspice.cpu_seconds()
    try:
        with ThreadPoolExecutor(options.jobs) as pool:
            lines = {code: pool.submit(run, folder / f"line_{code}", options.corner, "line", code) for code in CODES}
            covered = pool.submit(cover, folder, options.corner)
            for future in lines.values():
                future.result()
            coverage = covered.result()
        rows = {code: line_figures.read_edges(folder / f"line_{code}" / line_figures.EDGE_FILE) for code in CODES}
        table, worst = figures(rows)
    except (OSError, ngspice.SimulationError, line_figures.FigureError, BalanceError) as error:
        print(f"line_balance: {error}", file=sys.stderr)
        return 1
    text = report(options.corner, table, worst, coverage, ngspice.cpu_seconds() - start)
    (folder / "balance.txt").write_text(text + "\n")
    print(text)
    return 0 if all(null is not None for null in worst["nulls"]) else 1


if __name__ == "__main__":
    sys.exit(main())
