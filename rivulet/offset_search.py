from typing import NamedTuple


class SearchError(RuntimeError):
    pass


class Zero(NamedTuple):
    offset: float
    slope: float
    points: list


def secant(charge, first, second, tolerance, evaluations, bound):
    """The delay at which charge(delay) crosses zero, found from two starting delays.

    Each secant runs from the newest point to the point farthest from it, because points near the zero lie
    a fraction of a picosecond apart and the simulator's timing noise would swamp a slope taken between them.
    charge must rise with delay. The search fails when a secant is flat or falling, when a step leaves
    ±bound, or when the evaluations run out before a step is within tolerance.
    """
    if first == second:
        raise SearchError("the two starting delays are equal")
    points = [(first, charge(first)), (second, charge(second))]
    while True:
        newest, newest_charge = points[-1]
        other, other_charge = max(points[:-1], key=lambda point: abs(point[0] - newest))
        slope = (newest_charge - other_charge) / (newest - other)
        if not slope > 0:
            low, high = sorted((other, newest))
            raise SearchError(f"charge does not rise with delay between {low:.4g} and {high:.4g} (slope {slope:.4g})")
        estimate = newest - newest_charge / slope
        if abs(estimate) > bound:
            raise SearchError(f"the next delay {estimate:.4g} lies outside ±{bound:.4g}")
        if abs(estimate - newest) <= tolerance:
            return Zero(estimate, slope, points)
        if len(points) >= evaluations:
            raise SearchError(f"no zero within {tolerance:.3g} after {evaluations} evaluations, last step {estimate - newest:.4g}")
        points.append((estimate, charge(estimate)))
