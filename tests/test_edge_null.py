import numpy as np
import pytest

from rivulet import edge_null, iq
from rivulet.measure import MeasurementError, crossings
from test_iq import PERIOD, PS, VDD, run, wave


@pytest.mark.parametrize("duty, cell", [(7 * PS, -3 * PS), (-12 * PS, 1.5 * PS)])
def test_null_cancels_a_duty_error_and_a_cell_error(duty, cell):
    front = duty + edge_null.FRONT_CELLS * cell
    line = duty + (edge_null.FRONT_CELLS + edge_null.LINE_CELLS) * cell
    shift_duty, shift_cell = edge_null.null(front, line)
    assert shift_duty == pytest.approx(-duty, abs=1e-15)
    assert shift_cell == pytest.approx(-cell, abs=1e-15)


def test_null_tells_the_arbiters_apart():
    assert edge_null.null(-4 * PS, -20 * PS) != pytest.approx(edge_null.null(-20 * PS, -4 * PS))
    assert edge_null.null(-4 * PS, -20 * PS)[1] == pytest.approx(2 * PS)


def test_quantised_takes_the_nearest_codes():
    duty, cell, duty_code, cell_code = edge_null.quantised(-9.4 * PS, 11.5 * PS, 1 * PS, 0.5 * PS)
    assert (duty_code, cell_code) == (-9, 23)
    assert duty == pytest.approx(-9 * PS)
    assert cell == pytest.approx(11.5 * PS)


@pytest.mark.parametrize("steps", [(0.0, 0.5 * PS), (1 * PS, -0.5 * PS)])
def test_quantised_refuses_a_step_that_is_not_positive(steps):
    with pytest.raises(MeasurementError):
        edge_null.quantised(1 * PS, 1 * PS, *steps)


def test_falling_shifts_grow_along_the_line():
    shifts = edge_null.falling_shifts([0, 2, 7], 5 * PS, 1 * PS)
    assert shifts == pytest.approx([7 * PS, 9 * PS, 14 * PS])


def test_warped_moves_only_the_listed_edges():
    time = np.arange(0, 4e-9, 0.1 * PS)
    value = wave(time, [1e-9, 3e-9], [2e-9])
    moved = edge_null.warped(time, value, [1e-9, 2e-9, 3e-9], [0.0, 10 * PS, -4 * PS], 0.5e-9, 3.5e-9)
    assert crossings(time, moved, VDD / 2, "rise") == pytest.approx([1e-9, 3e-9 - 4 * PS], abs=0.05 * PS)
    assert crossings(time, moved, VDD / 2, "fall") == pytest.approx([2e-9 + 10 * PS], abs=0.05 * PS)


@pytest.mark.parametrize("edges, shifts", [([1e-9, 2e-9], [0.0]), ([1e-9, 2e-9], [0.0, -1.2e-9]), ([], [])])
def test_warped_refuses_mismatched_or_crossing_shifts(edges, shifts):
    time = np.arange(0, 4e-9, 1 * PS)
    with pytest.raises(MeasurementError):
        edge_null.warped(time, np.zeros_like(time), edges, shifts, 0.5e-9, 3.5e-9)




def periodic_output(launches, falling_late=0.0):
    time = np.arange(0, launches[-1] + 2 * PERIOD, 1 * PS)
    edges = []
    for launch in launches:
        edges += [launch + 300 * PS + k * PERIOD / 8 for k in range(4)]
        edges += [launch + 300 * PS + PERIOD / 2 + k * PERIOD / 8 + falling_late for k in range(4)]
    return time, wave(time, edges[0::2], edges[1::2]), edges


def test_calibrated_moves_the_falling_made_edges_of_every_period():
    launches = [1e-9 + n * PERIOD for n in range(3)]
    time, value, edges = periodic_output(launches, falling_late=20 * PS)
    moved = edge_null.calibrated(time, value, VDD / 2, launches, [0, 2, 4, 6], -20 * PS, 0.0, PERIOD / 16)
    _, expected, _ = periodic_output(launches)
    both = np.sort(np.concatenate([crossings(time, moved, VDD / 2, edge) for edge in ("rise", "fall")]))
    ideal = np.sort(np.concatenate([crossings(time, expected, VDD / 2, edge) for edge in ("rise", "fall")]))
    assert both == pytest.approx(ideal, abs=0.05 * PS)


def test_calibrated_refuses_a_launch_with_no_edge_near_it():
    launches = [1e-9 + n * PERIOD for n in range(3)]
    time, value, _ = periodic_output(launches)
    with pytest.raises(MeasurementError):
        edge_null.calibrated(time, value, VDD / 2, [launch - 900 * PS for launch in launches], [0, 2, 4, 6], 0.0, 0.0,
                             PERIOD / 16)


def arbiter_waves(delta=0.0, falling_early=0.0, copy_true=220 * PS, copy_complement=210 * PS, duty=0.5):
    """The iq run's taps 0, 8 and 16 with the arbiters' input copies, tap 8 falling early by falling_early."""
    data = run(delta=delta, duty=duty)
    time = data["time"]
    start, cell = 0.6e-9, (PERIOD + delta) / 16
    rise0, fall0 = start, start + duty * PERIOD
    rise8, fall8 = start + 8 * cell, fall0 + 8 * cell - falling_early
    rise16 = start + 16 * cell
    data["v(xline.tap8)"] = wave(time, [rise8], [fall8])
    data["v(xline.tap16)"] = wave(time, [rise16], [])
    data["v(sense_i)"] = VDD - wave(time, [rise0 + copy_complement], [fall0 + copy_complement])
    data["v(xedge.true8)"] = wave(time, [rise8 + copy_true], [fall8 + copy_true])
    data["v(xedge.complement8)"] = VDD - wave(time, [rise8 + copy_complement], [fall8 + copy_complement])
    data["v(xedge.true16)"] = wave(time, [rise16 + copy_true], [])
    return data


@pytest.mark.parametrize("delta", [0.0, 150 * PS, -150 * PS])
def test_arbiter_errors_of_a_line_at_one_period(delta):
    scale = PERIOD / (PERIOD + delta)
    front, line = iq.arbiter_errors(arbiter_waves(delta=delta, falling_early=12 * PS), PERIOD, VDD, scale)
    # The complement path is 10 ps faster than the pass gate, and tap 8 falls 12 ps early along a line that
    # the scaling brings to one period.
    assert front == pytest.approx(-10 * PS, abs=0.1 * PS)
    assert line == pytest.approx(-(10 + 12 * scale) * PS, abs=0.1 * PS)


def test_arbiter_errors_need_every_copy():
    data = arbiter_waves()
    del data["v(xedge.true16)"]
    with pytest.raises(MeasurementError):
        iq.arbiter_errors(data, PERIOD, VDD, 1.0)


def test_calibration_takes_out_late_falling_edges():
    data = arbiter_waves(duty=0.5 + 26 * PS / PERIOD, copy_complement=220 * PS)
    found = iq.figures(data, PERIOD, VDD, steps=(1 * PS, 0.5 * PS))
    # 26 ps on every falling-made edge is 20 log(2 f delta) = -30.1 dBc at 600 MHz before the calibration
    assert found["spur_uncalibrated_dbc"] == pytest.approx(20 * np.log10(2 * 600e6 * 26 * PS), abs=0.3)
    assert found["duty_code"] == edge_null.DUTY_NOMINAL - 26
    assert found["balance_code"] == edge_null.BALANCE_NOMINAL
    assert found["calibration_failed"] == 0
    assert found["spur_dbc"] < -50


def test_calibration_past_the_end_of_a_code_is_a_failure():
    data = arbiter_waves(duty=0.5 + 26 * PS / PERIOD, copy_complement=220 * PS)
    found = iq.figures(data, PERIOD, VDD, steps=(0.2 * PS, 0.5 * PS))
    assert found["duty_code"] == 0
    assert found["calibration_failed"] == 1
    assert found["spur_dbc"] > found["spur_uncalibrated_dbc"] - 20


def test_calibration_steps_from_a_garbled_parameter_file_fail(tmp_path, monkeypatch):
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "tt.json").write_text('{"edge_calibration": {"duty_step_share": 0.0001}}')
    monkeypatch.setattr(iq.ngspice, "ROOT", tmp_path)
    with pytest.raises(MeasurementError):
        iq.calibration_steps("tt", PERIOD)


@pytest.mark.parametrize("front, failed", [(-31.5 * PS, 1), (-30.5 * PS, 0)])
def test_a_code_ending_on_its_last_step_is_a_failure(front, failed):
    # with the cell shift at zero the duty code is 64 plus the front error in steps
    duty_code, balance_code, found, *_ = edge_null.codes(front, front, 0.5 * PS, 0.5 * PS)
    assert balance_code == edge_null.BALANCE_NOMINAL
    assert found == failed
    assert duty_code == min(127, edge_null.DUTY_NOMINAL + round(-front / (0.5 * PS)))
