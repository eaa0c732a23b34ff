import re
from pathlib import Path

import numpy as np
import pytest

from rivulet import loop, model
from rivulet.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 150e6
VDD = 1.2
RELEASE = 0.5e-9


def edges_to_wave(time, falls, rises, transition=40e-12):
    points = sorted([(t, VDD, 0.0) for t in falls] + [(t, 0.0, VDD) for t in rises])
    knots, values = [0.0], [VDD if points[0][1] == VDD else 0.0]
    for centre, before, after in points:
        knots += [centre - transition / 2, centre + transition / 2]
        values += [before, after]
    knots.append(time[-1])
    values.append(values[-1])
    return np.interp(time, knots, values)


def loop_run(gain=0.2, first=-300e-12, final=-20e-12, cycles=48, s11=VDD, vc_lo=0.0, vctrl_step=-0.05, front=0.0, line=0.0):
    time = np.arange(0, cycles * PERIOD, 2e-12)
    starts = np.arange(cycles) * PERIOD + PERIOD / 4
    errors = final + (first - final) * (1 - gain) ** np.arange(cycles)
    tap0 = edges_to_wave(time, starts, starts + PERIOD / 2)
    tap16 = edges_to_wave(time, starts + errors, starts + errors + PERIOD / 2)
    quarter = PERIOD / 4
    output = np.arange(4 * cycles) * quarter + quarter / 8
    return {
        "time": time,
        "v(xdut.tap_b0)": tap0,
        "v(xdut.tap_b16)": tap16,
        "v(i)": edges_to_wave(time, output + quarter / 2, output),
        "v(vctrl)": 0.6 + vctrl_step * (1 - np.exp(-time / (10 * PERIOD))),
        "i(vmacro)": np.full_like(time, -1.5e-3),
        "v(hold)": np.where(time < RELEASE, VDD, 0.0),
        "v(s11)": np.full_like(time, s11),
        "v(s15)": np.full_like(time, VDD),
        "v(s17)": np.zeros_like(time),
        "v(vc_lo)": np.full_like(time, vc_lo),
        "v(vc_hi)": np.zeros_like(time),
        "v(xdut.tap0)": VDD - tap0,
        "v(xdut.sense_i)": edges_to_wave(time, starts + 200e-12, starts + PERIOD / 2 + 200e-12 + front),
        "v(xdut.xedge.true8)": edges_to_wave(time, starts + 200e-12, starts + PERIOD / 2 + 200e-12),
        "v(xdut.xedge.complement8)": edges_to_wave(time, starts + PERIOD / 2 + 200e-12, starts + PERIOD + 200e-12 + line),
        "v(xdut.xedge.true16)": edges_to_wave(time, starts + PERIOD / 2 + 200e-12, starts + PERIOD + 200e-12),
    }


def hyperbola(offset=0.1e9, slope=0.08e9):
    return lambda vcontrol: 1 / (offset + slope * vcontrol)


def test_secant_on_inverse_delay_lands_on_a_hyperbolic_line_in_one_step():
    delay = hyperbola()
    target = PERIOD - 300e-12
    guess = loop.Line(0, [(0.5, delay(0.5)), (0.85, delay(0.85))]).voltage(target)
    assert delay(guess) == pytest.approx(target, abs=0.1e-12)


def test_secant_on_delay_itself_would_miss():
    delay = hyperbola()
    target = PERIOD - 300e-12
    v1, v2 = 0.5, 0.85
    linear = v1 + (target - delay(v1)) * (v2 - v1) / (delay(v2) - delay(v1))
    assert abs(delay(linear) - target) > 30e-12


def test_secant_needs_two_runs_or_a_slope():
    with pytest.raises(MeasurementError):
        loop.Line(0, [(0.5, 7e-9)]).voltage(PERIOD)


def test_line_that_slows_as_vctrl_rises_fails():
    line = loop.Line(0, [(0.5, 6e-9), (0.8, 7e-9)])
    with pytest.raises(MeasurementError):
        line.voltage(PERIOD)


def test_line_gain_is_the_slope_of_delay():
    delay = hyperbola()
    line = loop.Line(3, [(0.4, delay(0.4)), (0.9, delay(0.9))])
    vcontrol = line.voltage(PERIOD)
    numeric = (delay(vcontrol - 1e-4) - delay(vcontrol + 1e-4)) / 2e-4
    assert line.gain(PERIOD) == pytest.approx(numeric, rel=1e-3)


def test_line_with_one_run_takes_the_slope_it_is_given():
    delay = hyperbola()
    line = loop.Line(2, [(0.6, delay(0.6))], 0.08e9)
    assert line.voltage(PERIOD) == pytest.approx((1 / PERIOD - 0.1e9) / 0.08e9, rel=1e-9)


@pytest.fixture(scope="module")
def typical():
    return model.Parameters.load(ROOT / "model/tt.json")


def test_search_settles_in_the_first_band_that_holds_the_period(typical):
    band = loop.search_band(typical, 150e6)
    assert model.band_holds(typical, band, 150e6)
    assert not any(model.band_holds(typical, lower, 150e6) for lower in range(band))


def test_search_with_no_band_for_the_reference_fails(typical):
    with pytest.raises(MeasurementError):
        loop.search_band(typical, 40e6)


def test_model_voltage_gives_the_asked_line_delay(typical):
    band = loop.search_band(typical, 150e6)
    control = loop.model_voltage(typical, band, PERIOD - 300e-12)
    assert 16 * typical.cell_delay(control, band) == pytest.approx(PERIOD - 300e-12, abs=0.01e-12)
    assert control > loop.model_voltage(typical, band, PERIOD)
    with pytest.raises(MeasurementError):
        loop.model_voltage(typical, band, 10 * PERIOD)


def test_model_slope_of_inverse_delay_is_positive(typical):
    band = loop.search_band(typical, 150e6)
    control = loop.model_voltage(typical, band, PERIOD)
    slope = loop.model_slope(typical, band, control)
    gain = abs(typical.line_gain(control, band))
    assert slope * PERIOD ** 2 == pytest.approx(gain, rel=0.05)


@pytest.mark.parametrize("start", [-100e-12, 80e-12])
def test_model_starts_from_the_given_error_and_corrects_it(typical, start):
    band = loop.search_band(typical, 150e6)
    errors = loop.model_errors(typical, band, 7, 150e6, start, 10)
    assert errors[0] == pytest.approx(start, abs=0.5e-12)
    assert abs(errors[-1]) < abs(start) / 2
    assert np.all(np.sign(errors[:3]) == np.sign(start))


def test_behavioural_run_gets_every_parameter_its_blocks_read(typical):
    band = loop.search_band(typical, 150e6)
    line = loop.Line(band, [(0.55, 6.3e-9), (0.5, 6.8e-9)])
    preset = loop.Preset(typical, band, line, 0.55, 6.3e-9, 0.51, 0.0, 7, 0.12, [(0.36, 1e-4), (0.84, 8e-5)])
    given = set(loop.behavioural_parameters(typical, preset))
    text = (ROOT / "behavioural/blocks.spice").read_text()
    expressions = re.findall(r"\{([^}]*)\}", text)
    read = {name for expression in expressions for name in re.findall(r"[a-z_][a-z0-9_]*", expression)} - {"cramp"}
    assert read == given


HOLD_LOG = """Doing analysis at TEMP = 25
idle 0 0.36 1.2141E-10
held 0 0.36 0.000105812
idle 1 0.84 -6.70046E-11
held 1 0.84 7.77051E-05
"""


def test_hold_points_take_the_idle_current_off():
    assert loop.hold_points(HOLD_LOG) == [(0.36, pytest.approx(105.812e-6, rel=1e-5)), (0.84, pytest.approx(77.705e-6, rel=1e-5))]


@pytest.mark.parametrize("log", [HOLD_LOG.replace("held 1 0.84 7.77051E-05", ""), HOLD_LOG.replace("7.77051E-05", "-7.77051E-05"),
                                 HOLD_LOG.replace("0.000105812", "0.0001o5812"), ""])
def test_hold_points_missing_negative_or_garbled_fail(log):
    with pytest.raises(MeasurementError):
        loop.hold_points(log)


@pytest.mark.parametrize("first, final", [(-300e-12, -20e-12), (150e-12, 12e-12)])
def test_fitted_step_finds_gain_and_final_error_of_either_sign(first, final):
    errors = final + (first - final) * 0.85 ** np.arange(12)
    gain, found = loop.fitted_step(errors)
    assert gain == pytest.approx(0.15, abs=1e-6)
    assert found == pytest.approx(final, abs=0.01e-12)


def test_overshoot_is_the_excursion_past_the_final_value():
    errors = np.array([-100, -20, 8, 3, 0, 0]) * 1e-12
    assert loop.overshoot_pct(errors, 0.0) == pytest.approx(8)
    assert loop.overshoot_pct(-errors, 0.0) == pytest.approx(8)
    assert loop.overshoot_pct(np.array([-100, -50, -25, -12]) * 1e-12, 0.0) == 0


def test_overshoot_counts_from_the_largest_error_after_a_release_pulse():
    errors = np.array([100, 2000, 1000, 300, -60, -10, 0]) * 1e-12
    assert loop.overshoot_pct(errors, 0.0) == pytest.approx(3)


def test_settled_loop_is_locked_with_its_error_gain_and_output():
    data = loop_run()
    found, errors = loop.settling_figures(data, PERIOD, VDD)
    found.update(loop.output_figures(data, PERIOD, VDD, (1e-12, 0.5e-12)))
    assert found["locked"] == 1
    assert found["static_phase_error_ps"] == pytest.approx(20, abs=0.5)
    assert found["initial_error_ps"] == pytest.approx(-300, abs=1)
    assert found["loop_gain"] == pytest.approx(0.2, abs=0.01)
    assert found["overshoot_pct"] == pytest.approx(0, abs=0.5)
    assert found["power_mw"] == pytest.approx(1.8, rel=0.01)
    assert found["duty_i_pct"] == pytest.approx(50, abs=0.2)
    assert found["spur_dbc"] == pytest.approx(found["spur_uncalibrated_dbc"], abs=0.1)
    assert (found["duty_code"], found["balance_code"], found["calibration_failed"]) == (64, 32, 0)
    assert errors[0] < 0


@pytest.mark.parametrize("front, line", [(6e-12, -10e-12), (-10e-12, 6e-12)])
def test_arbiter_skews_are_the_mean_over_the_window(front, line):
    data = loop_run(front=front, line=line)
    found = loop.arbiter_skews(data, PERIOD, VDD, 30 * PERIOD, 47 * PERIOD)
    assert found == pytest.approx((front, line), abs=0.1e-12)


def test_arbiter_skews_with_no_edge_in_the_window_fail():
    data = loop_run()
    with pytest.raises(MeasurementError):
        loop.arbiter_skews(data, PERIOD, VDD, 60 * PERIOD, 70 * PERIOD)


def test_error_of_either_sign_is_reported_as_a_magnitude():
    late, _ = loop.settling_figures(loop_run(first=300e-12, final=12e-12), PERIOD, VDD)
    early, _ = loop.settling_figures(loop_run(first=-300e-12, final=-30e-12), PERIOD, VDD)
    assert late["static_phase_error_ps"] == pytest.approx(12, abs=0.5)
    assert early["static_phase_error_ps"] == pytest.approx(30, abs=0.5)
    assert late["initial_error_ps"] > 0 > early["initial_error_ps"]


def test_slow_loop_that_has_not_settled_is_not_locked():
    found, _ = loop.settling_figures(loop_run(gain=0.02), PERIOD, VDD)
    assert found["locked"] == 0


def test_wrong_sampler_pattern_is_not_locked():
    found, _ = loop.settling_figures(loop_run(s11=0.0), PERIOD, VDD)
    assert found["locked"] == 0


def test_control_voltage_outside_the_window_is_not_locked():
    found, _ = loop.settling_figures(loop_run(vc_lo=VDD), PERIOD, VDD)
    assert found["locked"] == 0


def test_missing_waveform_fails():
    data = loop_run()
    del data["v(hold)"]
    with pytest.raises(MeasurementError):
        loop.settling_figures(data, PERIOD, VDD)


def test_hold_that_never_falls_fails():
    data = loop_run()
    data["v(hold)"] = np.full_like(data["time"], VDD)
    with pytest.raises(MeasurementError):
        loop.settling_figures(data, PERIOD, VDD)


def test_short_run_shows_count_correction_and_final_error():
    found, errors = loop.short_figures(loop_run(gain=0.15, first=-100e-12, final=-25e-12, cycles=12), PERIOD, VDD)
    assert found["count"] == 1
    assert found["correction"] == 1
    assert found["loop_gain"] == pytest.approx(0.15, abs=0.01)
    assert found["static_phase_error_ps"] == pytest.approx(25, abs=1)
    assert errors.size == 10


def test_short_run_with_vctrl_moving_the_wrong_way_has_no_correction():
    found, _ = loop.short_figures(loop_run(gain=0.15, first=-100e-12, final=-25e-12, cycles=12, vctrl_step=0.05), PERIOD, VDD)
    assert found["correction"] == 0


def test_short_run_at_two_periods_has_the_wrong_count():
    found, _ = loop.short_figures(loop_run(gain=0.15, first=-100e-12, cycles=12, s11=0.0), PERIOD, VDD)
    assert found["count"] == 0


def test_short_run_with_a_step_lost_in_the_ripple_shows_no_gain_or_correction():
    found, _ = loop.short_figures(loop_run(gain=0.15, first=-30e-12, final=-20e-12, cycles=12), PERIOD, VDD)
    assert "loop_gain" not in found
    assert found["correction"] == 0


def test_short_run_that_grows_fails():
    with pytest.raises(MeasurementError):
        loop.short_figures(loop_run(gain=-0.1, first=-50e-12, final=0.0, cycles=12), PERIOD, VDD)


def test_model_error_is_the_largest_difference_over_the_initial_error():
    transistor = np.array([-100, -80, -60, -40]) * 1e-12
    model = np.array([-100, -85, -52, -40]) * 1e-12
    assert loop.model_error_pct(transistor, model) == pytest.approx(8)
    assert loop.model_error_pct(-transistor, -model) == pytest.approx(8)


def test_model_error_with_unequal_lengths_fails():
    with pytest.raises(MeasurementError):
        loop.model_error_pct([-1e-10, -5e-11], [-1e-10])


def test_net_down_pulses_lose_the_reset_overlap():
    time = np.arange(0, 4 * PERIOD, 2e-12)
    starts = np.array([0.3, 1.3, 2.3, 3.3]) * PERIOD
    widths = np.array([2.0, 1.5, 1.2, 1.0]) * 1e-9
    overlap = 0.28e-9
    data = {"time": time, "v(xdut.dn)": edges_to_wave(time, starts + widths + overlap, starts),
            "v(xdut.up)": edges_to_wave(time, starts + widths + overlap, starts + widths)}
    net = loop.net_down_pulses(data, VDD, 0.2 * PERIOD)
    assert net[:, 1] == pytest.approx(widths, abs=1e-12)
    assert net[:, 0] == pytest.approx(starts, abs=1e-12)


def test_down_pulse_without_its_up_pulse_fails():
    time = np.arange(0, 2 * PERIOD, 2e-12)
    data = {"time": time, "v(xdut.dn)": edges_to_wave(time, [2.3e-9], [0.3e-9]),
            "v(xdut.up)": edges_to_wave(time, [5.3e-9], [5.0e-9])}
    with pytest.raises(MeasurementError):
        loop.net_down_pulses(data, VDD, 0.1e-9)


def test_no_pulse_after_the_time_fails():
    time = np.arange(0, 2 * PERIOD, 2e-12)
    data = {"time": time, "v(xdut.dn)": edges_to_wave(time, [2.3e-9], [0.3e-9])}
    with pytest.raises(MeasurementError):
        loop.pulses(data, "v(xdut.dn)", VDD, 3e-9)


@pytest.mark.parametrize("gain, cycles", [(0.08, 80), (0.155, 58), (0.188, 52), (0.5, 40), (0.02, 80)])
def test_settling_run_lasts_ln_50_over_g_and_the_hold(gain, cycles):
    assert loop.settling_cycles(gain) == cycles


def in_lock_levels(state):
    return dict(re.findall(r"v\(([\w.]+)\)=([\d.e+-]+)", state.lines))


def test_in_lock_state_puts_the_last_rising_edge_past_tap_3_and_an_earlier_fall_past_tap_11():
    cell = 410e-12
    state = loop.in_lock_state(PERIOD, 0.5, 16 * cell, 500e-12, VDD)
    levels = in_lock_levels(state)
    taps = [float(levels[f"xdut.tap{k}" if k < 8 else f"xdut.xline.tap{k}"]) for k in range(18)]
    assert taps == [VDD] * 4 + [0.0] * 8 + [VDD] * 6
    assert float(levels["xdut.xline.xcell3_mid"]) == 0.0
    assert float(levels["xdut.xline.xcell4_mid"]) == VDD


def test_in_lock_source_falls_first_and_next_rises_one_period_after_the_edge_in_the_line():
    cell, input_delay = 410e-12, 500e-12
    state = loop.in_lock_state(PERIOD, 0.5, 16 * cell, input_delay, VDD)
    assert float(state.source["first"]) == VDD and float(state.source["second"]) == 0.0
    fall = float(state.source["start"]) + loop.EDGE / 2
    rise = fall + float(state.source["width"]) + loop.EDGE
    assert rise + input_delay + (4 - loop.FORCED_CROSSING) * cell == pytest.approx(PERIOD, abs=0.01e-12)
    assert rise - fall == pytest.approx(PERIOD / 2, abs=0.01e-12)


@pytest.mark.parametrize("line_delay, input_delay", [(0.0, 500e-12), (6.5e-9, -1e-12), (6.5e-9, 3e-9)])
def test_in_lock_state_from_a_missing_or_impossible_delay_fails(line_delay, input_delay):
    with pytest.raises(MeasurementError):
        loop.in_lock_state(PERIOD, 0.5, line_delay, input_delay, VDD)


def test_transistor_cycles_follow_low_gain():
    assert loop.transistor_cycles(0.2) == 10
    assert loop.transistor_cycles(0.12) == 13
    assert loop.transistor_cycles(0.086) == 18
    assert loop.transistor_cycles(0.02) == 20
