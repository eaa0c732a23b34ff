import math


class SearchError(RuntimeError):
    pass


def zero(charge, up, down, bound):
    """The fb delay at which the net pump charge per cycle crosses zero, from the charge at zero delay.

    A later fb edge lengthens the UP pulse, so the charge rises with the UP current per second of delay
    above zero and with the DN current below it. The estimate fails on a current that is not positive
    and on a zero that lies outside ±bound, where the overlap itself would change.
    """
    for name, value in (("charge", charge), ("UP current", up), ("DN current", down)):
        if not math.isfinite(value):
            raise SearchError(f"the {name} is {value}")
    for name, value in (("UP", up), ("DN", down)):
        if value <= 0:
            raise SearchError(f"the {name} current is {value:.4g} A, not positive")
    delay = -charge / (up if charge < 0 else down)
    if abs(delay) > bound:
        raise SearchError(f"the zero at {delay:.4g} s lies outside ±{bound:.4g} s")
    return delay
