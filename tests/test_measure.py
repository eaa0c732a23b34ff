from pathlib import Path

import numpy as np
import pytest

from rivulet import measure
from rivulet.measure import MeasurementError
from rivulet.waveform import read_wrdata

INVERTER = Path(__file__).parent / "cases" / "waveform_inverter.txt"
REFERENCE = 150e6
OUTPUT = 600e6
PERIOD = 1 / REFERENCE


def square(frequency, shifts, cycles, transition=50e-12, high=1.2):
    period = 1 / frequency
    times, values = [0.0], [0.0]
    for n in range(cycles):
        for k, shift in enumerate(shifts):
            centre = n * period + (k + 0.5) * period / len(shifts) + shift
            level = high if k % 2 == 0 else 0.0
            times += [centre - transition / 2, centre + transition / 2]
            values += [high - level, level]
    return np.array(times), np.array(values)


def fourier(frequency, shifts, harmonic, transition=50e-12, high=1.2):
    period = 1 / frequency
    omega = 2 * np.pi * harmonic / period
    total = 0
    for k, shift in enumerate(shifts):
        centre = (k + 0.5) * period / len(shifts) + shift
        total += (-1) ** k * high * np.sinc(harmonic * transition / period) * np.exp(-1j * omega * centre)
    return abs(total / (1j * omega * period))


def fourier_dbc(shifts):
    sidebands = [fourier(REFERENCE, shifts, k) for k in (2, 3, 5, 6)]
    return 20 * np.log10(max(sidebands) / fourier(REFERENCE, shifts, 4))


def test_crossings_of_triangle():
    time = np.array([0.0, 1.0, 2.5, 3.0, 4.0]) * 1e-9
    value = np.array([0.0, 1.0, -0.5, 1.0, 0.0])
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([0.25e-9, 2.75e-9], rel=1e-12)
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([1.75e-9, 3.75e-9], rel=1e-12)


def test_crossing_on_a_sample():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 0.5, 1.0, 0.5, 0.0]
    assert measure.crossings(time, value, 0.5, "rise") == pytest.approx([1.0])
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx([3.0])


def test_crossings_of_ngspice_inverter():
    data = read_wrdata(INVERTER)
    time = data["time"]
    input_fall, input_rise = (measure.crossings(time, data["v(in)"], 0.6, edge) for edge in ("fall", "rise"))
    output_rise, output_fall = (measure.crossings(time, data["v(out)"], 0.6, edge) for edge in ("rise", "fall"))
    assert input_fall.size == input_rise.size == output_rise.size == output_fall.size == 1
    assert 0.1e-9 < input_fall[0] < 0.25e-9
    assert 0.6e-9 < input_rise[0] < 0.85e-9
    assert 5e-12 < output_rise[0] - input_fall[0] < 60e-12
    assert 5e-12 < output_fall[0] - input_rise[0] < 60e-12


@pytest.mark.parametrize("time, value, level, edge", [
    ([0, 1, 2], [0, 0.2, 0.4], 0.6, "rise"),
    ([0, 1, 2], [0, 1, 0], 0.5, "up"),
    ([0, 1, 2], [0, 1], 0.5, "rise"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 2], [0, np.nan, 1], 0.5, "rise"),
    ([0], [0], 0.5, "rise"),
])
def test_crossings_fail(time, value, level, edge):
    with pytest.raises(MeasurementError):
        measure.crossings(time, value, level, edge)


def test_phase_errors_in_time_order():
    errors = np.array([300, -120, 45, -8, 2, 0]) * 1e-12
    ref = 1e-9 + np.arange(8) * PERIOD
    assert measure.phase_errors(ref, ref[1:7] + errors) == pytest.approx(errors, abs=1e-18)


def test_phase_errors_at_record_ends():
    ref = np.arange(6) * PERIOD
    fb = np.concatenate(([-250e-12], ref[1:] + 40e-12, [ref[-1] + 0.6 * PERIOD]))
    assert measure.phase_errors(ref, fb) == pytest.approx([-250e-12] + [40e-12] * 5, abs=1e-18)


@pytest.mark.parametrize("ref, fb", [
    ([0, PERIOD, 2 * PERIOD], []),
    ([PERIOD], [PERIOD + 1e-12]),
    ([0, PERIOD], [3 * PERIOD]),
    (np.arange(4) * PERIOD, np.arange(8) * PERIOD / 2),
    ([0, PERIOD, np.nan], [PERIOD]),
    ([PERIOD, 0], [PERIOD]),
])
def test_phase_errors_fail(ref, fb):
    with pytest.raises(MeasurementError):
        measure.phase_errors(ref, fb)


def test_settling_of_monotone_decay():
    errors = np.array([50, 30, 20, 12, 8, 5, 3, 2, 2, 2, 2, 2]) * 1e-12
    assert measure.settling(errors, 1.5e-12, 4) == 6
    assert measure.settling(-errors, 1.5e-12, 4) == 6


def test_settling_after_leaving_the_band():
    errors = np.array([50, 1, 2, 30, 3, 2, 2, 2, 2, 2, 2]) * 1e-12
    assert measure.settling(errors, 1.5e-12, 4) == 4


@pytest.mark.parametrize("errors, tolerance, hold", [
    ([50, 30, 20, 12, 8, 5, 3, 2, 2, 2, 2, 2], 1.5, 6),
    ([40, -30, 20, -20, 20, -20, 20, -20], 5, 4),
    ([1, 1, 1], 1, 4),
    ([1, 1, 1, 1, 1, 1], 0, 2),
    ([1, 1, np.nan, 1, 1, 1], 1, 2),
])
def test_settling_fails(errors, tolerance, hold):
    with pytest.raises(MeasurementError):
        measure.settling(np.array(errors) * 1e-12, tolerance * 1e-12, hold)


def test_static_phase_error_keeps_sign():
    errors = np.array([90, 40, 5, 7, 9, 11]) * 1e-12
    assert measure.static_phase_error(errors, 4) == pytest.approx(8e-12)
    assert measure.static_phase_error(-errors, 4) == pytest.approx(-8e-12)
    with pytest.raises(MeasurementError):
        measure.static_phase_error(errors, 7)


@pytest.mark.parametrize("gain", [0.08, 0.123, 0.188, 0.6, 1.5])
def test_loop_gain_of_first_order_decay(gain):
    errors = 12e-12 - 300e-12 * (1 - gain) ** np.arange(40)
    assert measure.loop_gain(errors, 0, 25) == pytest.approx(gain, rel=1e-6)
    assert measure.loop_gain(np.concatenate(([0.0] * 5, errors)), 5, 30) == pytest.approx(gain, rel=1e-6)


@pytest.mark.parametrize("errors, start, stop", [
    (300e-12 * 1.1 ** np.arange(20), 0, 20),
    (300e-12 * (-1.05) ** np.arange(20), 0, 20),
    (np.full(20, 10e-12), 0, 20),
    (300e-12 * 0.8 ** np.arange(20), 0, 3),
    (300e-12 * 0.8 ** np.arange(20), 18, 30),
    (np.array([300, 200, np.nan, 100, 50]) * 1e-12, 0, 5),
])
def test_loop_gain_fails(errors, start, stop):
    with pytest.raises(MeasurementError):
        measure.loop_gain(errors, start, stop)


@pytest.mark.parametrize("first, second", [(0.02, 0.005), (0.005, 0.02), (0.001, 0.0)])
@pytest.mark.parametrize("side", [1, -1])
def test_spur_of_tones(first, second, side):
    time = np.arange(0, 12 * PERIOD, 5e-12)
    value = (0.6 + 0.5 * np.sin(2 * np.pi * OUTPUT * time)
             + 0.5 * first * np.cos(2 * np.pi * (OUTPUT + side * REFERENCE) * time)
             + 0.5 * second * np.sin(2 * np.pi * (OUTPUT - side * 2 * REFERENCE) * time))
    expected = 20 * np.log10(max(first, second))
    assert measure.spur_dbc(time, value, REFERENCE, OUTPUT, 3 * PERIOD, 8) == pytest.approx(expected, abs=0.01)


def test_spur_of_late_second_half():
    late = 16.7e-12
    shifts = [0] * 4 + [late] * 4
    time, value = square(REFERENCE, shifts, 12)
    found = measure.spur_dbc(time, value, REFERENCE, OUTPUT, 2 * PERIOD, 8)
    assert found == pytest.approx(fourier_dbc(shifts), abs=0.5)
    assert found == pytest.approx(20 * np.log10(2 * OUTPUT * late), abs=0.5)


@pytest.mark.parametrize("shifts", [
    [0, 0, 20e-12, 20e-12] * 2,
    [0, 20e-12, 0, 0, 0, 0, 40e-12, 0],
    [0, 40e-12, 0, 0, 0, 0, 20e-12, 0],
    [0, 0, 0, 0, -30e-12, -30e-12, -30e-12, -30e-12],
])
def test_spur_of_edge_patterns(shifts):
    time, value = square(REFERENCE, shifts, 12)
    found = measure.spur_dbc(time, value, REFERENCE, OUTPUT, 2 * PERIOD, 8)
    assert found == pytest.approx(fourier_dbc(shifts), abs=0.5)


def test_spur_fails():
    time, value = square(REFERENCE, [0] * 8, 12)
    with pytest.raises(MeasurementError):
        measure.spur_dbc(time, value, REFERENCE, OUTPUT, 6 * PERIOD, 8)
    with pytest.raises(MeasurementError):
        measure.spur_dbc(time, value, REFERENCE, 1.5 * REFERENCE, 2 * PERIOD, 8)
    with pytest.raises(MeasurementError):
        measure.spur_dbc(time, value, REFERENCE, 2.25 * REFERENCE, 2 * PERIOD, 3)
    with pytest.raises(MeasurementError):
        measure.spur_dbc(time, value, REFERENCE, OUTPUT, 2 * PERIOD, 2.5)
    time, value = square(REFERENCE, [0] * 4, 12)
    with pytest.raises(MeasurementError):
        measure.spur_dbc(time, value, REFERENCE, OUTPUT, 2 * PERIOD, 8)


def test_duty_cycle_of_known_clock():
    period = 1 / OUTPUT
    shifts = [0, -0.01 * period]
    time, value = square(OUTPUT, shifts, 20)
    assert measure.duty_cycle(time, value, 0.6, 3 * period, 17 * period) == pytest.approx(49.0, abs=1e-6)
    assert measure.duty_cycle(time, 1.2 - value, 0.6, 3 * period, 17 * period) == pytest.approx(51.0, abs=1e-6)


def test_duty_cycle_over_unequal_periods():
    time = np.array([0, 1, 2, 4, 5, 9, 10, 11, 12, 13]) * 1e-9
    value = np.array([0, 1, 1, 0, 0, 1, 1, 1, 0, 1])
    assert measure.duty_cycle(time, value, 0.5, 0, 13e-9) == pytest.approx(100 * (2.5 + 4.5) / 12)


@pytest.mark.parametrize("start, stop", [(3e-9, 5e-9), (0, 20e-9), (6e-9, 4e-9)])
def test_duty_cycle_fails(start, stop):
    time, value = square(OUTPUT, [0, 0], 8)
    with pytest.raises(MeasurementError):
        measure.duty_cycle(time, value, 0.6, start, stop)


def test_duty_cycle_fails_on_glitch():
    time = np.arange(8) * 1e-9
    value = np.array([0, 0.5, 0, 0.5, 0, 1, 0, 1])
    with pytest.raises(MeasurementError):
        measure.duty_cycle(time, value, 0.5, 0, 7e-9)


def test_average_of_ramp_between_samples():
    time = np.array([0.0, 0.3, 1.1, 1.7, 2.0, 3.2, 4.0]) * 1e-9
    value = 2.0 + 0.5 * time / 1e-9
    assert measure.average(time, value, 0.5e-9, 3.5e-9) == pytest.approx(2.0 + 0.5 * 2.0, rel=1e-12)


def test_average_of_supply_current():
    time = np.linspace(0, 10e-9, 2001)
    current = -2e-3 - 1.5e-3 * np.sin(2 * np.pi * OUTPUT * time)
    assert measure.average(time, current, 1 / OUTPUT, 5 / OUTPUT) == pytest.approx(-2e-3, rel=1e-4)


@pytest.mark.parametrize("start, stop", [(2e-9, 2e-9), (3e-9, 2e-9), (-1e-9, 2e-9), (1e-9, 11e-9)])
def test_average_fails(start, stop):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError):
        measure.average(time, np.ones(11), start, stop)
