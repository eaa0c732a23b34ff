import math

import numpy as np


class MeasurementError(ValueError):
    pass


def _trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError(f"time and value differ in shape ({time.shape} and {value.shape})")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, value


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise MeasurementError(f"no {name} edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} edges are not finite and increasing")
    return edges


def _errors(errors, hold):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise MeasurementError("phase errors must be a finite sequence")
    if hold < 1 or errors.size < hold:
        raise MeasurementError(f"{errors.size} cycles cannot give a mean over the last {hold}")
    return errors


def _window(time, start, stop):
    # Allow a rounding overshoot, because callers often count a window back from the last sample.
    slack = 1e-9 * (time[-1] - time[0])
    if not time[0] - slack <= start < stop <= time[-1] + slack:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")


def crossings(time, value, level, edge):
    time, value = _trace(time, value)
    offset = value - level
    if edge == "rise":
        index = np.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0))
    elif edge == "fall":
        index = np.flatnonzero((offset[:-1] > 0) & (offset[1:] <= 0))
    else:
        raise MeasurementError(f"edge must be rise or fall, not {edge!r}")
    if index.size == 0:
        raise MeasurementError(f"no {edge} through {level:.4g}")
    share = offset[index] / (offset[index] - offset[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def phase_errors(ref_edges, fb_edges):
    ref = _edges(ref_edges, "reference")
    fb = _edges(fb_edges, "feedback")
    if ref.size < 2:
        raise MeasurementError("one reference edge gives no period")

    # Drop feedback edges more than half a period outside the reference edges,
    # because their partners lie outside the record.
    half = np.median(np.diff(ref)) / 2
    fb = fb[(fb >= ref[0] - half) & (fb <= ref[-1] + half)]
    if fb.size == 0:
        raise MeasurementError("no feedback edge lies near a reference edge")

    # pair with nearest reference edge
    after = np.clip(np.searchsorted(ref, fb), 0, ref.size - 1)
    before = np.clip(after - 1, 0, ref.size - 1)
    nearest = np.where(fb - ref[before] <= ref[after] - fb, ref[before], ref[after])
    if np.unique(nearest).size != nearest.size:
        raise MeasurementError("two feedback edges pair with one reference edge")
    return fb - nearest


def static_phase_error(errors, hold):
    return float(np.mean(_errors(errors, hold)[-hold:]))


def settling(errors, tolerance, hold):
    errors = _errors(errors, hold)
    if not tolerance > 0:
        raise MeasurementError("settling tolerance must be positive")
    outside = np.flatnonzero(np.abs(errors - errors[-hold:].mean()) > tolerance)
    first = int(outside[-1]) + 1 if outside.size else 0
    if errors.size - 1 - first < hold:
        raise MeasurementError(f"error is not within {tolerance:.3g} of its final value for {hold} cycles")
    return first


def loop_gain(errors, start, stop):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1:
        raise MeasurementError("phase errors must be a sequence")
    errors = errors[start:stop]
    if errors.size < 4 or not np.all(np.isfinite(errors)):
        raise MeasurementError(f"cycles {start} to {stop} give too few finite errors for a gain fit")

    # Fit e[n+1] = a e[n] + b and take g = 1 - a, so the final error b / g need not be known.
    present, following = errors[:-1], errors[1:]
    if np.ptp(present) == 0:
        raise MeasurementError("phase error does not change")
    slope, _ = np.polyfit(present, following, 1)
    gain = 1 - slope
    if not 0 < gain < 2:
        raise MeasurementError(f"phase error does not decay (fitted gain {gain:.3g})")
    return float(gain)


def spur_dbc(time, value, reference_frequency, output_frequency, start, periods):
    time, value = _trace(time, value)
    ratio = output_frequency / reference_frequency
    if periods != int(periods) or periods < 1:
        raise MeasurementError(f"the spectrum needs a whole number of reference periods, not {periods}")
    if ratio <= 2 or abs(ratio * periods - round(ratio * periods)) > 1e-6:
        raise MeasurementError(f"{periods} reference periods hold no whole number of output periods above twice the reference")
    stop = start + periods / reference_frequency
    _window(time, start, stop)

    # Resample at 256 points an output period rather than 64. At 64 the aliased
    # harmonics of 50 ps edges already move a -34 dBc spur by 0.08 dB.
    points = int(periods) * 256 * math.ceil(ratio)
    uniform = start + np.arange(points) * (stop - start) / points
    spectrum = np.abs(np.fft.rfft(np.interp(uniform, time, value)))
    # carrier and sidebands
    carrier = spectrum[round(ratio * periods)]
    spurs = spectrum[[round((ratio + k) * periods) for k in (-2, -1, 1, 2)]]
    if not carrier > spurs.max():
        raise MeasurementError(f"no carrier at {output_frequency:.4g} Hz above its spurs")
    return float(20 * np.log10(spurs.max() / carrier))


def duty_cycle(time, value, level, start, stop):
    time, value = _trace(time, value)
    _window(time, start, stop)
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise MeasurementError(f"no whole period between {start:.4g} and {stop:.4g} s")

    # one fall in every period
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1 or np.any(np.searchsorted(rises, falls) != np.arange(1, rises.size)):
        raise MeasurementError("rising and falling edges do not alternate")
    return float(100 * np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]))


def average(time, value, start, stop):
    time, value = _trace(time, value)
    _window(time, start, stop)
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    level = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum(np.diff(span) * (level[1:] + level[:-1])) / 2 / (stop - start))
