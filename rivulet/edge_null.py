import numpy as np

from . import measure

# Cells from the duty corrector to tap 0 (the front cell and cell 0), and from tap 0 to tap 8.
FRONT_CELLS = 2
LINE_CELLS = 8


def null(front_error, line_error):
    """Duty shift and per-cell shift of the falling edges that null both arbiters.
    front_error is tap 0's falling edge less tap 8's rising edge, line_error tap 8's falling edge less
    tap 16's rising edge, both through the arbiters' input copies and with the line at one period. The
    duty corrector moves every falling edge by the same time, and the balance trim moves tap k's falling
    edge by k + FRONT_CELLS times the per-cell shift."""
    cell = (front_error - line_error) / LINE_CELLS
    duty = -front_error - FRONT_CELLS * cell
    return duty, cell


def quantised(duty, cell, duty_step, cell_step):
    """Shifts that the nearest codes give, with the code changes, for steps of the duty corrector and
    the balance trim measured at the same corner."""
    if not duty_step > 0 or not cell_step > 0:
        raise measure.MeasurementError("the code steps must be positive")
    duty_code, cell_code = round(duty / duty_step), round(cell / cell_step)
    return duty_code * duty_step, cell_code * cell_step, duty_code, cell_code


DUTY_CODES, DUTY_NOMINAL = 128, 64
BALANCE_CODES, BALANCE_NOMINAL = 64, 32


def codes(front_error, line_error, duty_step, cell_step):
    """Duty and balance codes that the calibration settles on, each held to its range, whether either
    code ends at an end of its range, which the logic flags as a calibration failure, and the shifts
    that the codes give."""
    duty, cell = null(front_error, line_error)
    *_, duty_codes, balance_codes = quantised(duty, cell, duty_step, cell_step)
    duty_code = min(DUTY_CODES - 1, max(0, DUTY_NOMINAL + duty_codes))
    balance_code = min(BALANCE_CODES - 1, max(0, BALANCE_NOMINAL + balance_codes))
    failed = duty_code in (0, DUTY_CODES - 1) or balance_code in (0, BALANCE_CODES - 1)
    return (duty_code, balance_code, int(failed),
            (duty_code - DUTY_NOMINAL) * duty_step, (balance_code - BALANCE_NOMINAL) * cell_step)


def falling_shifts(taps, duty, cell):
    """Shift of each listed tap's falling edge for a duty shift and a per-cell shift."""
    return np.array([duty + (k + FRONT_CELLS) * cell for k in taps])


def warped(time, value, edges, shifts, start, stop):
    """The waveform with each listed edge moved by its shift, the time between edges stretched linearly.
    Edges and shifts belong to one window [start, stop], whose ends stay fixed, and no edge may pass
    its neighbour."""
    edges, shifts = np.asarray(edges, dtype=float), np.asarray(shifts, dtype=float)
    if edges.shape != shifts.shape or edges.size == 0:
        raise measure.MeasurementError("each edge needs one shift")
    old = np.concatenate([[start], edges, [stop]])
    new = np.concatenate([[start], edges + shifts, [stop]])
    if not (np.all(np.diff(old) > 0) and np.all(np.diff(new) > 0)):
        raise measure.MeasurementError("a shifted edge passes its neighbour or leaves the window")
    inside = (time >= start) & (time <= stop)
    source = np.interp(time[inside], new, old)
    result = np.array(value, dtype=float)
    result[inside] = np.interp(source, time, value)
    return result


def launched_groups(launches, edges, spacing):
    """Index of the edge that each launch makes, for every launch followed by a whole period of eight edges.
    A combiner's output edge follows its input within two tap spacings, so the first output edge after a
    launch is that launch's own."""
    edges = np.asarray(edges, dtype=float)
    groups = []
    for launch in launches:
        first = int(np.searchsorted(edges, launch, side="right"))
        if first + 8 > edges.size:
            continue
        if not edges[first] - launch < 2 * spacing:
            raise measure.MeasurementError(f"no output edge within two tap spacings of the launch at {launch:.4e} s")
        groups.append(first)
    if not groups:
        raise measure.MeasurementError("no launch is followed by a whole period of output edges")
    return groups


def calibrated(time, value, level, launches, taps, duty, cell, spacing):
    """A combiner output over a whole run with every falling-made edge moved by the calibration's shift.
    launches mark the start of each period's edges, before the edge that the first tap's rise makes and
    after the previous one; in each period the four edges made by rising taps come first, then the four
    made by falling taps."""
    edges = np.sort(np.concatenate([measure.crossings(time, value, level, edge) for edge in ("rise", "fall")]))
    shifts = np.zeros(edges.size)
    moved = falling_shifts(taps, duty, cell)
    for first in launched_groups(launches, edges, spacing):
        shifts[first + 4:first + 8] = moved
    return warped(time, value, edges, shifts, time[0], time[-1])
