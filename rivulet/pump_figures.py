import math
import os
import sys
from pathlib import Path

RESULTS = "pump_currents.txt"
CODES = range(16)
FRACTIONS = (0.30, 0.43, 0.56, 0.69, 0.82)
MIDDLE = 0.56
PULSE_CODE = 7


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


def _fraction(value, line_number):
    for fraction in FRACTIONS:
        if abs(value - fraction) < 1e-3:
            return fraction
    raise PumpDataError(f"line {line_number}: vctrl fraction {value:g} is not one of the bench's points")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PumpDataError(f"{path} is missing")
    data = {"current": {}, "charge": {}}
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        kind = words[0]
        if kind == "current" and len(words) == 5 and words[1] in ("up", "dn"):
            if not words[2].isdigit() or int(words[2]) not in CODES:
                raise PumpDataError(f"line {line_number}: {words[2]!r} is not a trim code")
            key = (words[1], int(words[2]), _fraction(_number(words[3], line_number), line_number))
            if key in data["current"]:
                raise PumpDataError(f"line {line_number}: {key[0]} code {key[1]} at {key[2]:.2f} vdd appears twice")
            data["current"][key] = _number(words[4], line_number)
        elif kind == "charge" and len(words) == 3 and words[1] in ("up", "dn", "both"):
            data["charge"][words[1]] = _number(words[2], line_number)
        elif kind == "leakage" and len(words) == 3:
            data["leakage"] = _number(words[2], line_number)
        elif kind in ("supply", "hold") and len(words) == 2:
            data[kind] = _number(words[1], line_number)
        else:
            raise PumpDataError(f"line {line_number}: cannot read {line.strip()!r}")

    missing = [f"{d} code {c} at {f:.2f}" for d in ("up", "dn") for c in CODES for f in FRACTIONS
               if (d, c, f) not in data["current"]]
    if missing:
        raise PumpDataError(f"{path} lacks {len(missing)} currents, first {missing[0]}")
    for key, value in data["current"].items():
        if value <= 0:
            raise PumpDataError(f"{key[0]} current at code {key[1]}, {key[2]:.2f} vdd is {value:g} A, not positive")
    for name in ("supply", "leakage", "hold"):
        if name not in data:
            raise PumpDataError(f"{path} has no {name} line")
    for kind in ("up", "dn", "both"):
        if kind not in data["charge"]:
            raise PumpDataError(f"{path} has no {kind} charge")
    if data["supply"] <= 0:
        raise PumpDataError(f"supply of {data['supply']:g} V is not positive")
    return data


def figures(data):
    current = data["current"]
    steps = []
    mismatches = []
    for fraction in FRACTIONS:
        for direction in ("up", "dn"):
            for code in CODES[:-1]:
                low = current[(direction, code, fraction)]
                high = current[(direction, code + 1, fraction)]
                steps.append(abs(high - low) / low)
        for code in CODES:
            up = current[("up", code, fraction)]
            dn = current[("dn", code, fraction)]
            mismatches.append(abs(up - dn) / ((up + dn) / 2))

    pump = (current[("up", PULSE_CODE, MIDDLE)] + current[("dn", PULSE_CODE, MIDDLE)]) / 2
    overlap = data["charge"]["both"]
    return [
        ("iup_trim0_ua", current[("up", 0, MIDDLE)] * 1e6),
        ("idn_trim0_ua", current[("dn", 0, MIDDLE)] * 1e6),
        ("iup_trim15_ua", current[("up", 15, MIDDLE)] * 1e6),
        ("idn_trim15_ua", current[("dn", 15, MIDDLE)] * 1e6),
        ("icp_step_max_pct", max(steps) * 100),
        ("mismatch_max_pct", max(mismatches) * 100),
        ("leakage_na", abs(data["leakage"]) * 1e9),
        ("charge_up_fc", abs(data["charge"]["up"]) * 1e15),
        ("charge_dn_fc", abs(data["charge"]["dn"]) * 1e15),
        ("charge_error_fc", abs(overlap) * 1e15),
        ("charge_error_ps", abs(overlap) / pump * 1e12),
        ("hold_drop_mv", abs(data["supply"] - data["hold"]) * 1e3),
    ]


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
