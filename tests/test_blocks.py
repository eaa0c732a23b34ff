from pathlib import Path

import pytest

from rivulet import blocks

CASES = Path(__file__).parent / "cases"


def test_thresholds_known_answer():
    found = blocks.read_thresholds(CASES / "model_comparator.txt")
    assert found["vl"] == {"down": 0.497, "up": 0.513}
    assert found["vh"] == {"down": 0.855, "up": 0.871}
    assert found["vmin"]["down"] == 0.353
    assert found["vmax"]["up"] == 0.991


def test_thresholds_with_hysteresis_the_wrong_way_fail():
    with pytest.raises(blocks.BlockDataError):
        blocks.read_thresholds(CASES / "model_comparator_swapped.txt")


def test_cell_delay_is_half_the_chain():
    controls, delays = blocks.read_delays(CASES / "model_line.txt")
    assert controls == [0.4, 0.8, 1.2]
    assert delays[0][2] == pytest.approx(250e-12)
    assert delays[7][0] == pytest.approx(3 * 390e-12)


@pytest.mark.parametrize("name", ["model_line_rising.txt", "model_line_garbled.txt", "model_absent.txt"])
def test_bad_line_results_fail(name):
    with pytest.raises(blocks.BlockDataError):
        blocks.read_delays(CASES / name)


def test_one_band_of_the_line(tmp_path):
    path = tmp_path / "band.txt"
    path.write_text("".join(line for line in (CASES / "model_line.txt").read_text().splitlines(True) if line.split()[1] == "2"))
    controls, delays = blocks.read_delays(path, range(2, 3))
    every_control, every_band = blocks.read_delays(CASES / "model_line.txt")
    assert controls == every_control
    assert delays == [every_band[2]]
    with pytest.raises(blocks.BlockDataError):
        blocks.read_delays(path)
    with pytest.raises(blocks.BlockDataError):
        blocks.read_delays(CASES / "model_line.txt", range(2, 3))


def test_pump_currents_known_answer():
    found = blocks.read_pump(CASES / "model_pump.txt", 1.2)
    grid = found["pump_control_v"]
    middle = grid.index(0.72)
    assert found["pump_up_a"][7][middle] == pytest.approx(34e-6, rel=1e-6)
    assert found["pump_dn_a"][7][middle] == pytest.approx(34e-6, rel=1e-6)
    assert found["pump_up_a"][15][0] == pytest.approx(50e-6 * (0.5 + 0.12 / 1.44), rel=1e-6)
    assert found["pump_up_a"][7][0] < found["pump_up_a"][7][-1]
    assert found["capacitance_f"] == [2.2e-12, 2.3e-12]


def test_pump_results_missing_a_code_fail(tmp_path):
    lines = (CASES / "model_pump.txt").read_text().splitlines()
    path = tmp_path / "pump.txt"
    path.write_text("\n".join(line for line in lines if not line.startswith("current dn 9 ")) + "\n")
    with pytest.raises(blocks.BlockDataError):
        blocks.read_pump(path, 1.2)


def test_pulse_skews_take_each_error_early_late_late_early_after_the_settling():
    assert blocks.pulse_skews((10e-12, 50e-12), 3) == [0, 0, 0, -10e-12, 10e-12, 10e-12, -10e-12, -50e-12, 50e-12, 50e-12, -50e-12]


def test_pulse_excess_known_answer():
    found = blocks.read_pulses(CASES / "model_pulses.txt", blocks.pulse_skews((10e-12, 50e-12), 3), 50e-6)
    assert found["pump_excess_error_s"] == [10e-12, 50e-12]
    assert found["pump_excess_s"][0] == pytest.approx((1.2e-15 / 2 / 50e-6) - 10e-12)
    assert found["pump_excess_s"][1] == pytest.approx((6.0e-15 / 2 / 50e-6) - 50e-12)


def test_pulse_charge_against_the_error_fails(tmp_path):
    path = tmp_path / "pulses.txt"
    path.write_text((CASES / "model_pulses.txt").read_text().replace("charge 8 2.9e-15", "charge 8 -2.9e-15").replace("charge 9 2.9e-15", "charge 9 -2.9e-15"))
    with pytest.raises(blocks.BlockDataError):
        blocks.read_pulses(path, blocks.pulse_skews((10e-12, 50e-12), 3), 50e-6)


def test_pulse_results_missing_a_cycle_fail(tmp_path):
    path = tmp_path / "pulses.txt"
    path.write_text("".join(line for line in (CASES / "model_pulses.txt").read_text().splitlines(True) if not line.startswith("charge 10 ")))
    with pytest.raises(blocks.BlockDataError):
        blocks.read_pulses(path, blocks.pulse_skews((10e-12, 50e-12), 3), 50e-6)
    with pytest.raises(blocks.BlockDataError):
        blocks.read_pulses(CASES / "model_absent.txt", blocks.pulse_skews((10e-12, 50e-12), 3), 50e-6)


def test_pole_known_answer():
    controls, poles = blocks.read_poles(CASES / "model_line_bias.txt")
    assert controls == [0.3, 0.9]
    assert poles[0] == pytest.approx(12e6, rel=0.03)
    assert poles[1] == pytest.approx(60e6, rel=0.03)


def test_line_load_counts_the_cells_of_the_line():
    assert len(blocks.line_load(blocks.ngspice.ROOT / "spice/delay_line.spice")) >= 19
    with pytest.raises(blocks.BlockDataError):
        blocks.line_load(CASES / "model_comparator.txt")


def test_rate_limit_known_answer():
    limit, power = blocks.read_rate_limit(CASES / "model_rate.txt", 1.2)
    assert limit == pytest.approx(5.197e-9, abs=0.01e-9)
    assert power == pytest.approx(79.2e-6, rel=1e-3)


@pytest.mark.parametrize("name", ["model_rate_swapped.txt", "model_rate_short.txt", "model_rate_undecided.txt",
                                  "model_line_garbled.txt", "model_absent.txt"])
def test_bad_rate_results_fail(name):
    with pytest.raises(blocks.BlockDataError):
        blocks.read_rate_limit(CASES / name, 1.2)


def test_rate_step_outside_the_bracket_fails(tmp_path):
    lines = (CASES / "model_rate.txt").read_text().splitlines()
    lines[4] = "rate 4.5E-09 1.2"
    path = tmp_path / "rate.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(blocks.BlockDataError):
        blocks.read_rate_limit(path, 1.2)


def test_rate_results_without_the_supply_current_fail(tmp_path):
    lines = (CASES / "model_rate.txt").read_text().splitlines()
    path = tmp_path / "rate.txt"
    path.write_text("\n".join(line for line in lines if not line.startswith("supply")) + "\n")
    with pytest.raises(blocks.BlockDataError):
        blocks.read_rate_limit(path, 1.2)
