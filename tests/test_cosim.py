from pathlib import Path

import pytest

from rivulet.cosim import cold_start
from rivulet.model import Parameters, lock_point

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
TYPICAL = ROOT / "model" / "tt.json"


@pytest.mark.parametrize("reference_hz", [150e6, 125e6])
def test_cold_start_known_band(tmp_path, reference_hz):
    parameters = Parameters.load(TYPICAL)
    lower = parameters.trip("vl", "down")
    band = next(band for band in range(8) if (lock_point(parameters, band, reference_hz) or 0) >= lower)

    result = cold_start(TYPICAL, reference_hz, folder=tmp_path)
    assert result["locked"] and not result["cal_fail"]
    assert result["band"] == band

    # The edge calibration takes the two passes' 13 windows, the two cycles that place the narrowed
    # windows and hand the duty over, and at least two dither windows. At most 12 dither steps of
    # two windows follow on the model's parameters.
    cycle_us = 4e6 / reference_hz
    calibration = result["calibration_cycles"]
    assert 13 * 5 + 2 + 5 + 3 <= calibration <= 13 * 5 + 2 + 12 * 8
    assert result["time_us"] <= 6

    # each band left costs at least a hold and a slew, at most a hold and a settling count
    search_us = result["time_us"] - calibration * cycle_us
    assert (22 + 4 * band) * cycle_us <= search_us <= (30 + 14 * band) * cycle_us


def test_unreachable_reference_fails_too_slow(tmp_path):
    parameters = Parameters.load(TYPICAL)
    reference_hz = 0.9 / (16 * parameters.cell_delay(parameters.trip("vl", "down"), 7))
    result = cold_start(TYPICAL, reference_hz, folder=tmp_path)
    assert result["cal_fail"] and result["too_slow"] and not result["locked"]
    assert not result["rate_fail"]
    assert result["band"] == 7


def test_doubled_reference_fails_on_the_rate_check(tmp_path):
    result = cold_start(TYPICAL, 300e6, folder=tmp_path)
    assert result["cal_fail"] and result["rate_fail"] and not result["too_slow"] and not result["locked"]

    # synchroniser, count and the status read, in logic cycles at 75 MHz
    assert result["time_us"] < 12 * 4e6 / 300e6


def test_missing_parameter_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        cold_start(tmp_path / "absent.json", 150e6, folder=tmp_path)


def test_garbled_parameter_file(tmp_path):
    with pytest.raises(RuntimeError):
        cold_start(CASES / "cosim_truncated.json", 150e6, folder=tmp_path)
