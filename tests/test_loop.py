import numpy as np
import pytest

from rivulet import loop
from rivulet.measure import MeasurementError

PERIOD = 1 / 150e6
VDD = 1.2


def edges_to_wave(time, falls, rises, transition=40e-12):
    points = sorted([(t, VDD, 0.0) for t in falls] + [(t, 0.0, VDD) for t in rises])
    knots, values = [0.0], [VDD if points[0][1] == VDD else 0.0]
    for centre, before, after in points:
        knots += [centre - transition / 2, centre + transition / 2]
        values += [before, after]
    knots.append(time[-1])
    values.append(values[-1])
    return np.interp(time, knots, values)


def locked_run(gain=0.2, first=-300e-12, final=-20e-12, cycles=48, s11=VDD, vc_lo=0.0):
    time = np.arange(0, cycles * PERIOD, 2e-12)
    starts = np.arange(cycles) * PERIOD + PERIOD / 4
    errors = final + (first - final) * (1 - gain) ** np.arange(cycles)
    tap0 = edges_to_wave(time, starts, starts + PERIOD / 2)
    tap16 = edges_to_wave(time, starts + errors, starts + errors + PERIOD / 2)
    quarter = PERIOD / 4
    output = np.arange(4 * cycles) * quarter + quarter / 8
    data = {
        "time": time,
        "v(xdut.tap_b0)": tap0,
        "v(xdut.tap_b16)": tap16,
        "v(i)": edges_to_wave(time, output + quarter / 2, output),
        "v(vctrl)": np.full_like(time, 0.6),
        "i(vmacro)": np.full_like(time, -1.5e-3),
        "v(s11)": np.full_like(time, s11),
        "v(s15)": np.full_like(time, VDD),
        "v(s17)": np.zeros_like(time),
        "v(vc_lo)": np.full_like(time, vc_lo),
        "v(vc_hi)": np.zeros_like(time),
    }
    return data


def test_settled_loop_is_locked_with_its_error_gain_and_power():
    found, errors = loop.figures(locked_run(), PERIOD, VDD)
    assert found["locked"] == 1
    assert found["static_phase_error_ps"] == pytest.approx(20, abs=0.5)
    assert found["initial_error_ps"] == pytest.approx(-300, abs=1)
    assert found["loop_gain"] == pytest.approx(0.2, abs=0.01)
    assert found["power_mw"] == pytest.approx(1.8, rel=0.01)
    assert found["duty_i_pct"] == pytest.approx(50, abs=0.2)
    assert errors[0] < 0


def test_error_of_either_sign_is_reported_as_a_magnitude():
    late, _ = loop.figures(locked_run(first=300e-12, final=12e-12), PERIOD, VDD)
    early, _ = loop.figures(locked_run(first=-300e-12, final=-30e-12), PERIOD, VDD)
    assert late["static_phase_error_ps"] == pytest.approx(12, abs=0.5)
    assert early["static_phase_error_ps"] == pytest.approx(30, abs=0.5)
    assert late["initial_error_ps"] > 0 > early["initial_error_ps"]


def test_slow_loop_that_has_not_settled_is_not_locked():
    found, _ = loop.figures(locked_run(gain=0.02), PERIOD, VDD)
    assert found["locked"] == 0


def test_wrong_sampler_pattern_is_not_locked():
    found, _ = loop.figures(locked_run(s11=0.0), PERIOD, VDD)
    assert found["locked"] == 0


def test_control_voltage_outside_the_window_is_not_locked():
    found, _ = loop.figures(locked_run(vc_lo=VDD), PERIOD, VDD)
    assert found["locked"] == 0


def test_missing_waveform_fails():
    data = locked_run()
    del data["v(xdut.tap_b16)"]
    with pytest.raises(MeasurementError):
        loop.figures(data, PERIOD, VDD)


@pytest.mark.parametrize("gain, trim", [(11e-9, 0), (7e-9, 7), (5e-9, 15), (2e-9, 15), (30e-9, 0)])
def test_trim_brings_the_gain_towards_the_target(gain, trim):
    assert loop.Loop.trim(gain) == trim


def test_trim_falls_as_the_line_gain_rises():
    codes = [loop.Loop.trim(gain) for gain in np.linspace(5.5e-9, 11e-9, 12)]
    assert codes == sorted(codes, reverse=True)
    assert codes[0] > codes[-1]
