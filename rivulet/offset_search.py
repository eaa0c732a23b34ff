from typing import NamedTuple


class SearchError(RuntimeError):
    pass


class Zero(NamedTuple):
    offset: float
    slope: float
    points: list


def secant(charge, first, second, tolerance, evaluations, bound):
    """The delay at which charge(delay) crosses zero, found from two starting delays.

    charge must rise with delay. The search fails when a pair of points shows it flat or falling,
    when a step leaves [-bound, bound], or when evaluations are spent before a step is within tolerance.
    """
    if first == second:
        raise SearchError("the two starting delays are equal")
    points = [(first, charge(first)), (second, charge(second))]
    while True:
        (x1, q1), (x2, q2) = points[-2:]
        slope = (q2 - q1) / (x2 - x1)
        if not slope > 0:
            raise SearchError(f"charge does not rise with delay between {x1:.4g} and {x2:.4g} (slope {slope:.4g})")
        estimate = x2 - q2 / slope
        if abs(estimate) > bound:
            raise SearchError(f"the next delay {estimate:.4g} lies outside ±{bound:.4g}")
        if abs(estimate - x2) <= tolerance:
            return Zero(estimate, slope, points)
        if len(points) >= evaluations:
            raise SearchError(f"no zero within {tolerance:.3g} after {evaluations} evaluations, last step {estimate - x2:.4g}")
        points.append((estimate, charge(estimate)))
