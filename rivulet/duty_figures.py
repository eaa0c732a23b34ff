import math
from pathlib import Path

RESULTS = "duty_edges.txt"
RATES = ("150", "125")
NOMINAL = 64
BITS = 7
FULL = 2 ** BITS - 1
FLIPPED = tuple(NOMINAL ^ (1 << bit) for bit in range(BITS))
TRANSITIONS = ((31, 32), (63, 64), (95, 96))
CODES = sorted({0, NOMINAL, FULL, *FLIPPED, *(code for pair in TRANSITIONS for code in pair)})
AGREEMENT_PS = 0.2
RAISED_MV = 10


class DutyDataError(ValueError):
    pass


def _numbers(words, line_number):
    values = []
    for text in words:
        try:
            value = float(text)
        except ValueError:
            raise DutyDataError(f"line {line_number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DutyDataError(f"line {line_number}: {text!r} is not finite")
        values.append(value)
    return values


def read(path):
    path = Path(path)
    if not path.is_file():
        raise DutyDataError(f"{path} is missing")
    data = {"code": {}, "pair": {}}
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        kind = words[0]
        if kind == "code" and len(words) == 7 and words[1] in RATES:
            code, *edges = _numbers(words[2:], line_number)
            if code != int(code) or int(code) not in range(FULL + 1):
                raise DutyDataError(f"line {line_number}: {words[2]!r} is not a code")
            key = (words[1], int(code))
            if key in data["code"]:
                raise DutyDataError(f"line {line_number}: code {key[1]} at {key[0]} MHz appears twice")
            data["code"][key] = edges
        elif kind == "pair" and len(words) == 6 and words[1] in RATES:
            data["pair"][words[1]] = _numbers(words[2:], line_number)
        elif kind == "ripple" and len(words) == 4 and words[1] in RATES:
            data.setdefault("ripple", {})[words[1]] = _numbers(words[2:], line_number)
        elif kind == "slope" and len(words) == 3:
            data["slope"] = _numbers(words[1:], line_number)
        elif kind == "raised" and len(words) == 9:
            data["raised"] = _numbers(words[1:], line_number)
        elif kind == "supply" and len(words) == 2:
            data["supply"] = _numbers(words[1:], line_number)[0]
        else:
            raise DutyDataError(f"line {line_number}: cannot read {line.strip()!r}")
    missing = [f"code {c} at {r} MHz" for r in RATES for c in CODES if (r, c) not in data["code"]]
    missing += [f"plain pair at {r} MHz" for r in RATES if r not in data["pair"]]
    missing += [f"bias ripple at {r} MHz" for r in RATES if r not in data.get("ripple", {})]
    missing += [name for name in ("slope", "raised", "supply") if name not in data]
    if missing:
        raise DutyDataError(f"{path} lacks {len(missing)} values, first {missing[0]}")
    for key, (rise_in, fall_in, rise_delay, fall_delay) in data["code"].items():
        if not rise_in < fall_in or rise_delay <= 0 or fall_delay <= 0:
            raise DutyDataError(f"code {key[1]} at {key[0]} MHz has its edges out of order")
    if min(data["slope"]) <= 0:
        raise DutyDataError("an output transition time is not positive")
    return data


def high_time(rise_in, fall_in, rise_delay, fall_delay):
    """Output high time less the input's, in seconds."""
    return fall_delay - rise_delay


def weights(high):
    """Each bit's change of high time from code 64 outward, the top bit's from code 0 up to 64."""
    found = [high[NOMINAL ^ (1 << bit)] - high[NOMINAL] for bit in range(BITS - 1)]
    return found + [high[NOMINAL] - high[0]]


def superposed(high):
    """High time of every code as code 0's plus the weights of its set bits."""
    found = weights(high)
    return [high[0] + sum(weight for bit, weight in enumerate(found) if code >> bit & 1) for code in range(FULL + 1)]


def rate_figures(high):
    """Reach, largest step, monotonicity, the superposition's worst miss at the major transitions and its account, for one rate."""
    if missing := [code for code in CODES if code not in high]:
        raise DutyDataError(f"code {missing[0]} is missing")
    every = superposed(high)
    steps = [every[code + 1] - every[code] for code in range(FULL)]
    direct = [high[upper] - high[lower] for lower, upper in TRANSITIONS]
    misses = [abs(measured - steps[lower]) for (lower, _), measured in zip(TRANSITIONS, direct)]
    monotonic = int(min(steps) > 0 and min(direct) > 0)
    step = max(max(abs(value) for value in steps), max(abs(value) for value in direct))
    account = ", ".join(f"{weight * 1e12:.2f}" for weight in weights(high))
    account = f"bit weights {account} ps, " + ", ".join(
        f"{lower} to {upper} {measured * 1e12:.2f} against {steps[lower] * 1e12:.2f} ps"
        for (lower, upper), measured in zip(TRANSITIONS, direct))
    return high[NOMINAL] - high[0], high[FULL] - high[NOMINAL], step, monotonic, max(misses), account


def figures(data):
    downs, ups, steps, offsets, misses, by_rate = [], [], [], [], [], []
    monotonic = 1
    for rate in RATES:
        high = {code: high_time(*edges) for (key, code), edges in data["code"].items() if key == rate}
        down, up, step, rate_monotonic, miss, account = rate_figures(high)
        if miss > AGREEMENT_PS * 1e-12:
            raise DutyDataError(f"at {rate} MHz the bit weights miss a major transition by {miss * 1e12:.3f} ps, "
                                f"over {AGREEMENT_PS} ps ({account})")
        monotonic = min(monotonic, rate_monotonic)
        downs.append(down)
        ups.append(up)
        steps.append(step)
        misses.append(miss)
        offsets.append(high[NOMINAL] - high_time(*data["pair"][rate]))
        by_rate += [(f"reach_down_{rate}_ps", down * 1e12), (f"reach_up_{rate}_ps", up * 1e12),
                    (f"step_max_{rate}_ps", step * 1e12), (f"superposition_miss_{rate}_ps", miss * 1e12)]
    nominal = data["code"][("150", NOMINAL)]
    raised = data["raised"]
    rise_shift = raised[2] - nominal[2]
    fall_shift = raised[3] - nominal[3]
    pair = data["pair"]["150"]
    pair_rise_shift = raised[6] - pair[2]
    pair_fall_shift = raised[7] - pair[3]
    high_shift = fall_shift - rise_shift
    return [
        ("reach_down_ps", min(downs) * 1e12),
        ("reach_up_ps", min(ups) * 1e12),
        ("step_max_ps", max(steps) * 1e12),
        ("monotonic", monotonic),
        *by_rate,
        ("nominal_offset_150_ps", offsets[0] * 1e12),
        ("nominal_offset_125_ps", offsets[1] * 1e12),
        ("vcn_ripple_150_mv", data["ripple"]["150"][0] * 1e3),
        ("vcp_ripple_150_mv", data["ripple"]["150"][1] * 1e3),
        ("vcn_ripple_125_mv", data["ripple"]["125"][0] * 1e3),
        ("vcp_ripple_125_mv", data["ripple"]["125"][1] * 1e3),
        ("rise_delay_ps", nominal[2] * 1e12),
        ("fall_delay_ps", nominal[3] * 1e12),
        ("rise_time_ps", data["slope"][0] * 1e12),
        ("fall_time_ps", data["slope"][1] * 1e12),
        ("high_supply_ps", abs(high_shift) * 1e12),
        ("rise_supply_ps", abs(rise_shift) * 1e12),
        ("fall_supply_ps", abs(fall_shift) * 1e12),
        ("pair_rise_supply_ps", abs(pair_rise_shift) * 1e12),
        ("pair_fall_supply_ps", abs(pair_fall_shift) * 1e12),
        ("pair_high_supply_ps", abs(pair_fall_shift - pair_rise_shift) * 1e12),
    ]

