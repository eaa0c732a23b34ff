import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from rivulet import model
from rivulet.model_bench import bandwidth_figures

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def parameters():
    return model.Parameters.load(CASES / "model_synthetic.json")


def synthetic_delay(control, band):
    return 125e-12 * 1.25 ** band / (control - 0.1) + 120e-12


def test_bandwidth_known_answers():
    assert model.closed_loop_bandwidth(0.080, 150e6) == pytest.approx(2e6, rel=0.03)
    assert model.closed_loop_bandwidth(0.188, 150e6) == pytest.approx(5e6, rel=0.03)
    assert model.closed_loop_bandwidth(0.080, 125e6) == pytest.approx(2e6 * 125 / 150, rel=0.03)


def test_bandwidth_rejects_unstable_gain():
    with pytest.raises(ValueError):
        model.closed_loop_bandwidth(2.5, 150e6)


def test_delay_table_interpolation(parameters):
    for control in (0.3, 0.55, 0.85, 1.15):
        assert parameters.cell_delay(control, 2) == pytest.approx(synthetic_delay(control, 2), rel=0.01)
    assert parameters.cell_delay(0.6, 3) > parameters.cell_delay(0.6, 2)
    assert parameters.cell_delay(0.15, 0) > parameters.cell_delay(0.2, 0)


def test_line_gain(parameters):
    control = 0.65
    expected = -16 * 125e-12 * 1.25 ** 2 / (control - 0.1) ** 2
    assert parameters.line_gain(control, 2) == pytest.approx(expected, rel=0.03)


def test_lock_point_and_bands(parameters):
    assert model.lock_point(parameters, 1, 150e6) == pytest.approx(0.1 + 156.25 / (1e6 / 150 / 16 - 120), rel=0.002)
    assert [model.band_holds(parameters, band, 150e6) for band in range(8)] == [True, True, True] + [False] * 5
    assert [model.band_holds(parameters, band, 125e6) for band in range(8)] == [False, True, True, True] + [False] * 4


def test_trim_table_puts_gain_near_target(parameters):
    table = model.trim_table(parameters, 150e6)
    control = model.lock_point(parameters, 1, 150e6)
    gains = [model.loop_gain(parameters, 1, code, control) for code in range(16)]
    assert abs(gains[table[1]] - model.TARGET_GAIN) == pytest.approx(min(abs(gain - model.TARGET_GAIN) for gain in gains))


def test_pump_excess_rises_through_its_points_and_holds(parameters):
    assert parameters.pump_excess(5e-12) == pytest.approx(0.75e-12)
    assert parameters.pump_excess(-30e-12) == pytest.approx(-3.25e-12)
    assert parameters.pump_excess(200e-12) == pytest.approx(5e-12)
    assert parameters.pump_excess(0.0) == 0
    assert parameters.pump_gain == pytest.approx(1.15)


def test_pump_charge_carries_the_excess(parameters):
    loop = model.Loop(parameters, 150e6)
    loop.vctrl = 0.6
    loop.pump(9, -10e-12)
    expected = parameters.pump_current("dn", 9, 0.6) * 11.5e-12 / parameters.capacitance(0.6)
    assert 0.6 - loop.vctrl == pytest.approx(expected, rel=1e-3)


def test_loop_gain_takes_the_pump_gain(parameters):
    control = model.lock_point(parameters, 1, 150e6)
    current = (parameters.pump_current("up", 9, control) + parameters.pump_current("dn", 9, control)) / 2
    expected = abs(parameters.line_gain(control, 1)) * current * 1.15 / parameters.capacitance(control)
    assert model.loop_gain(parameters, 1, 9, control) == pytest.approx(expected)


@pytest.mark.parametrize("excess", [[1.5e-12], [-11e-12, 5e-12], [1.5e-12, -40e-12], [1.5e-12, float("nan")]])
def test_pump_excess_of_the_wrong_shape_or_a_shrinking_charge_fails(parameters, excess):
    with pytest.raises(model.ParameterError):
        dataclasses.replace(parameters, pump_excess_s=excess)


def settle(parameters, reference_hz, band, trim, cycles):
    loop = model.Loop(parameters, reference_hz)
    for _ in range(3):
        loop.cycle(band, trim, 1, 0)
    return loop, [loop.cycle(band, trim, 0, 0) for _ in range(cycles)]


def test_step_settles_at_the_loop_gain(parameters):
    band, trim = 1, 9
    control = model.lock_point(parameters, band, 150e6)
    gain = model.loop_gain(parameters, band, trim, control)
    loop = model.Loop(parameters, 150e6)
    loop.vctrl = loop.line_control = control + 0.01
    loop.pairing = 1
    errors = np.array([loop.cycle(band, trim, 0, 0)["error_s"] for _ in range(20)])
    assert errors[0] < 0
    rate = np.polyfit(np.arange(2, 15), np.log(np.abs(errors[2:15])), 1)[0]
    assert rate == pytest.approx(math.log(1 - gain), rel=0.05)


def test_cold_release_locks_at_one_period(parameters):
    loop, results = settle(parameters, 150e6, 1, 9, 150)
    assert abs(results[-1]["error_s"]) < 1e-12
    assert 16 * parameters.cell_delay(loop.line_control, 1) == pytest.approx(1 / 150e6, rel=1e-3)
    assert (results[-1]["s11"], results[-1]["s15"], results[-1]["s17"]) == (1, 1, 0)
    assert (results[-1]["vc_lo"], results[-1]["vc_hi"]) == (0, 0)


def test_doubled_reference_settles_at_two_periods(parameters):
    loop, results = settle(parameters, 300e6, 0, 9, 300)
    assert results[0]["error_s"] < 0
    assert 16 * parameters.cell_delay(loop.line_control, 0) == pytest.approx(2 / 300e6, rel=1e-3)
    assert (results[-1]["s11"], results[-1]["s15"], results[-1]["s17"]) == (0, 1, 0)


def test_reference_fast_follows_the_rate_limit(parameters):
    assert parameters.rate_limit_s == pytest.approx(5.1e-9)
    for reference_hz, expected in ((300e6, 1), (200e6, 1), (190e6, 0), (150e6, 0), (125e6, 0)):
        loop = model.Loop(parameters, reference_hz)
        assert loop.cycle(0, 15, 1, 0)["ref_fast"] == expected, f"{reference_hz / 1e6:g} MHz"
        assert loop.cycle(0, 15, 0, 0)["ref_fast"] == expected, f"{reference_hz / 1e6:g} MHz"


@pytest.mark.parametrize("value", [-5.1e-9, 0.0, 5.1, "5.1e-9", None, True])
def test_bad_rate_limit_fails(tmp_path, value):
    data = json.loads((CASES / "model_synthetic.json").read_text())
    data["rate_limit_s"] = value
    path = tmp_path / "rate.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ParameterError):
        model.Parameters.load(path)


def test_missing_rate_limit_fails(tmp_path):
    data = json.loads((CASES / "model_synthetic.json").read_text())
    del data["rate_limit_s"]
    path = tmp_path / "rate.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ParameterError):
        model.Parameters.load(path)


def test_search_set_holds_only_the_bands_it_measured(parameters, tmp_path):
    search = dataclasses.replace(parameters, cell_delay_s=parameters.cell_delay_s[:3], rate_limit_s=None, edge_calibration=None)
    assert search.cell_delay(0.6, 2) == parameters.cell_delay(0.6, 2)
    assert model.band_holds(search, 2, 150e6)
    for call in (lambda: search.cell_delay(0.6, 3), lambda: search.line_gain(0.6, 3), lambda: model.band_holds(search, 3, 150e6),
                 lambda: search.reference_fast(150e6), lambda: model.edge_null(search, 150e6),
                 lambda: model.edge_decisions(search, 32, 64, 150e6), lambda: search.save(tmp_path / "search.json")):
        with pytest.raises(model.ParameterError):
            call()
    assert not (tmp_path / "search.json").exists()


def test_parameter_file_lacking_the_edge_calibration_fails(tmp_path):
    data = json.loads((CASES / "model_synthetic.json").read_text())
    data["edge_calibration"] = None
    path = tmp_path / "edges.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ParameterError, match="edge calibration"):
        model.Parameters.load(path)


def test_parameter_file_lacking_a_band_fails(tmp_path):
    data = json.loads((CASES / "model_synthetic.json").read_text())
    data["cell_delay_s"] = data["cell_delay_s"][:7]
    path = tmp_path / "bands.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ParameterError):
        model.Parameters.load(path)


def test_step_gives_the_error_of_a_cycle(parameters):
    stepped, cycled = model.Loop(parameters, 150e6), model.Loop(parameters, 150e6)
    for hold in (1, 0, 0, 0, 0):
        assert stepped.step(1, 9, hold, 0) == cycled.cycle(1, 9, hold, 0)["error_s"]
    assert stepped.vctrl == cycled.vctrl


def test_hold_forces_vctrl_to_vdd(parameters):
    loop, _ = settle(parameters, 150e6, 1, 9, 50)
    assert loop.vctrl < 1.0
    result = loop.cycle(1, 9, 1, 0)
    assert result["vctrl"] == parameters.vdd
    assert result["vc_hi"] == 1


def test_comparator_hysteresis(parameters):
    loop = model.Loop(parameters, 150e6)
    loop.vctrl = 0.508
    loop.comparator(0)
    assert loop.low == 0
    loop.vctrl = 0.499
    loop.comparator(0)
    assert loop.low == 1
    loop.vctrl = 0.508
    loop.comparator(0)
    assert loop.low == 1
    loop.vctrl = 0.52
    loop.comparator(0)
    assert loop.low == 0
    loop.vctrl = 0.4
    loop.comparator(1)
    assert loop.low == 0


def test_delay_scale_speeds_the_line(parameters):
    loop, _ = settle(parameters, 150e6, 1, 9, 150)
    locked = loop.vctrl
    loop.delay_scale = 0.98
    for _ in range(150):
        loop.cycle(1, 9, 0, 1)
    assert loop.vctrl < locked


def test_wrong_trim_entry_on_a_band_used_only_at_125_fails_the_bandwidth(parameters):
    table = model.trim_table(parameters)
    figures = bandwidth_figures(parameters, table)
    assert 2 <= figures["bw_min_mhz"] <= figures["bw_max_mhz"] <= 5
    planted = list(table)
    planted[3] = 15
    figures = bandwidth_figures(parameters, planted)
    assert figures["bw_max_mhz"] > 5
    assert figures["bw_125_band3_mhz"] == figures["bw_max_mhz"]


def test_parameter_round_trip(parameters, tmp_path):
    path = tmp_path / "copy.json"
    parameters.save(path)
    again = model.Parameters.load(path)
    assert again.cell_delay(0.6, 4) == parameters.cell_delay(0.6, 4)


@pytest.mark.parametrize("name", ["model_absent.json", "model_garbled.json", "model_missing_field.json", "model_rising_delay.json"])
def test_bad_parameter_file_fails(name):
    with pytest.raises(model.ParameterError):
        model.Parameters.load(CASES / name)


def test_committed_parameter_files_load():
    for corner in ("tt", "slow", "fast"):
        parameters = model.Parameters.load(Path(model.__file__).resolve().parent.parent / "model" / f"{corner}.json")
        assert parameters.corner == corner
        assert "make parameters" in parameters.generator
