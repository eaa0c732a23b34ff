import math
import os
import sys
from pathlib import Path

RESULTS = "pump_currents.txt"
CODES = range(16)
FRACTIONS = (0.30, 0.43, 0.56, 0.69, 0.82)
TOP_FRACTIONS = (0.69, 0.82)
TOP_CODE = 15
MIDDLE = 0.56
PULSE_CODE = 7
WIDTHS = (150, 300, 600)
COMPLIANCE = 0.05


class PumpDataError(ValueError):
    pass


def _number(text, line_number):
    try:
        value = float(text)
    except ValueError:
        raise PumpDataError(f"line {line_number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PumpDataError(f"line {line_number}: {text!r} is not finite")
    return value


def _fraction(value, line_number, fractions=FRACTIONS):
    for fraction in fractions:
        if abs(value - fraction) < 1e-3:
            return fraction
    raise PumpDataError(f"line {line_number}: vctrl fraction {value:g} is not one of the bench's points")


def _store(table, key, value, line_number):
    if key in table:
        raise PumpDataError(f"line {line_number}: {' '.join(map(str, key))} appears twice")
    table[key] = value


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PumpDataError(f"{path} is missing")
    data = {"current": {}, "line": {}, "charge": {}, "pair": {}, "sweep": {}, "sweep_line": {}}
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        kind = words[0]
        if kind == "current" and len(words) == 6 and words[1] in ("up", "dn"):
            if not words[2].isdigit() or int(words[2]) not in CODES:
                raise PumpDataError(f"line {line_number}: {words[2]!r} is not a trim code")
            key = (words[1], int(words[2]), _fraction(_number(words[3], line_number), line_number))
            _store(data["current"], key, _number(words[4], line_number), line_number)
            data["line"][key] = _number(words[5], line_number)
        elif kind == "sweep" and len(words) == 5 and words[1] in ("up", "dn"):
            key = (words[1], round(_number(words[2], line_number), 2))
            _store(data["sweep"], key, _number(words[3], line_number), line_number)
            data["sweep_line"][key] = _number(words[4], line_number)
        elif kind == "pair" and len(words) == 3 and words[1].isdigit() and int(words[1]) in WIDTHS:
            _store(data["pair"], int(words[1]), _number(words[2], line_number), line_number)
        elif kind == "charge" and len(words) == 3 and words[1] in ("up", "dn", "idle"):
            _store(data["charge"], words[1], _number(words[2], line_number), line_number)
        elif kind == "pulse" and len(words) == 3 and words[1] == "line":
            data["pulse_line"] = _number(words[2], line_number)
        elif kind == "leakage" and len(words) == 3:
            data["leakage"] = _number(words[2], line_number)
        elif kind in ("supply", "hold") and len(words) == 2:
            data[kind] = _number(words[1], line_number)
        else:
            raise PumpDataError(f"line {line_number}: cannot read {line.strip()!r}")

    missing = [f"{d} code {c} at {f:.2f}" for d in ("up", "dn") for c in CODES for f in FRACTIONS
               if (d, c, f) not in data["current"]]
    missing += [f"pair of {w} ps" for w in WIDTHS if w not in data["pair"]]
    missing += [f"{k} charge" for k in ("up", "dn", "idle") if k not in data["charge"]]
    missing += [name for name in ("supply", "leakage", "hold", "pulse_line") if name not in data]
    missing += [f"sweep {d} at {MIDDLE:.2f}" for d in ("up", "dn") if (d, MIDDLE) not in data["sweep"]]
    if not missing and {f for d, f in data["sweep"] if d == "up"} != {f for d, f in data["sweep"] if d == "dn"}:
        missing.append("sweep points common to UP and DN")
    if missing:
        raise PumpDataError(f"{path} lacks {len(missing)} values, first {missing[0]}")
    for table in ("current", "line", "sweep", "sweep_line"):
        for key, value in data[table].items():
            if value <= 0:
                raise PumpDataError(f"{table} {key} is {value:g} A, not positive")
    if data["pulse_line"] <= 0:
        raise PumpDataError(f"pulse line current of {data['pulse_line']:g} A is not positive")
    if data["supply"] <= 0:
        raise PumpDataError(f"supply of {data['supply']:g} V is not positive")
    return data


def fit(widths, charges):
    """Least-squares line through (width, charge): intercept and slope."""
    count = len(widths)
    mean_width = sum(widths) / count
    mean_charge = sum(charges) / count
    spread = sum((w - mean_width) ** 2 for w in widths)
    slope = sum((w - mean_width) * (q - mean_charge) for w, q in zip(widths, charges)) / spread
    return mean_charge - slope * mean_width, slope


def compliance(sweep, line, tolerance=COMPLIANCE):
    """Outermost vctrl fractions, scanning out from the middle, at which the UP and DN currents, each as a share of
    the line current, both stay within tolerance of their own share at the middle."""
    fractions = sorted(f for d, f in sweep if d == "up")
    ratio = {key: sweep[key] / line[key] for key in sweep}
    middle = {d: ratio[(d, MIDDLE)] for d in ("up", "dn")}

    def inside(fraction):
        return all(abs(ratio[(d, fraction)] - middle[d]) <= tolerance * middle[d] for d in ("up", "dn"))

    low = high = MIDDLE
    for fraction in reversed([f for f in fractions if f < MIDDLE]):
        if not inside(fraction):
            break
        low = fraction
    for fraction in [f for f in fractions if f > MIDDLE]:
        if not inside(fraction):
            break
        high = fraction
    return low, high


def _mismatch(up, dn):
    return abs(up - dn) / ((up + dn) / 2)


def figures(data):
    current = data["current"]
    line = data["line"]
    steps = []
    mismatches = []
    for fraction in FRACTIONS:
        for direction in ("up", "dn"):
            for code in CODES[:-1]:
                low = current[(direction, code, fraction)]
                high = current[(direction, code + 1, fraction)]
                steps.append(abs(high - low) / low)
        for code in CODES:
            mismatches.append(_mismatch(current[("up", code, fraction)], current[("dn", code, fraction)]))
    top = [_mismatch(current[("up", TOP_CODE, f)], current[("dn", TOP_CODE, f)]) for f in TOP_FRACTIONS]

    def ratio(code):
        return sum(current[(d, code, MIDDLE)] / line[(d, code, MIDDLE)] for d in ("up", "dn")) / 2

    def line_at(fraction):
        return sum(line[(d, c, fraction)] for d in ("up", "dn") for c in CODES) / (2 * len(CODES))

    pump = (current[("up", PULSE_CODE, MIDDLE)] + current[("dn", PULSE_CODE, MIDDLE)]) / 2
    pump *= data["pulse_line"] / line_at(MIDDLE)
    low, high = compliance(data["sweep"], data["sweep_line"])
    idle = data["charge"]["idle"]
    pairs = {w: data["pair"][w] - idle for w in WIDTHS}
    intercept, slope = fit([w * 1e-12 for w in WIDTHS], [pairs[w] for w in WIDTHS])
    results = [(f"iline_{round(f * 100)}_ua", line_at(f) * 1e6) for f in FRACTIONS]
    results += [
        ("iup_trim0_ua", current[("up", 0, MIDDLE)] * 1e6),
        ("idn_trim0_ua", current[("dn", 0, MIDDLE)] * 1e6),
        ("iup_trim15_ua", current[("up", 15, MIDDLE)] * 1e6),
        ("idn_trim15_ua", current[("dn", 15, MIDDLE)] * 1e6),
    ]
    results += [(f"ratio_trim{code}", ratio(code)) for code in CODES]
    results += [
        ("icp_step_max_pct", max(steps) * 100),
        ("mismatch_max_pct", max(mismatches) * 100),
        ("icp_top_ua", min(current[(d, TOP_CODE, f)] for d in ("up", "dn") for f in TOP_FRACTIONS) * 1e6),
        ("mismatch_top_pct", max(top) * 100),
        ("compliance_low_v", low * data["supply"]),
        ("compliance_high_v", high * data["supply"]),
        ("leakage_na", abs(data["leakage"]) * 1e9),
        ("charge_up_fc", abs(data["charge"]["up"] - idle) * 1e15),
        ("charge_dn_fc", abs(data["charge"]["dn"] - idle) * 1e15),
        ("pair_150_fc", pairs[150] * 1e15),
        ("pair_300_fc", pairs[300] * 1e15),
        ("pair_600_fc", pairs[600] * 1e15),
        ("pair_intercept_fc", abs(intercept) * 1e15),
        ("pair_slope_pct", abs(slope) / pump * 100),
        ("charge_error_ps", abs(pairs[300]) / pump * 1e12),
        ("hold_drop_mv", abs(data["supply"] - data["hold"]) * 1e3),
    ]
    return results


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / RESULTS
    try:
        results = figures(read(path))
    except PumpDataError as error:
        print(f"pump_figures: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
