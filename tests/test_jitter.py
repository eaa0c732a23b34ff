from pathlib import Path

import numpy as np
import pytest

from rivulet import jitter

CASES = Path(__file__).parent / "cases"


def test_tap_shaping_inside_and_outside_the_loop():
    low = jitter.tap_shaping(np.array([10.0]), 8, 0.12, 150e6)[0]
    assert low == pytest.approx(jitter.COMMON_CELLS + 8 * 8 / 16, rel=1e-3)
    high = jitter.tap_shaping(np.array([75e6]), 6, 0.01, 150e6)[0]
    assert high == pytest.approx(jitter.COMMON_CELLS + 6, rel=0.05)
    assert jitter.tap_shaping(np.array([10.0]), 0, 0.12, 150e6)[0] == pytest.approx(jitter.COMMON_CELLS, rel=1e-3)


def test_sensitivity_known_answer():
    offsets = np.linspace(-100e-12, 100e-12, 21)
    shifts = np.full(21, 1e4)
    voltage = np.full(21, 0.6)
    levels = np.array([0.0, 1.2])
    white_noise = np.array([1e-22, 1e-22])
    low_noise = white_noise + 1e-18
    found = jitter.sensitivity(offsets, shifts, voltage, levels, low_noise, white_noise)
    spacing = 10e-12
    assert found["white"] == pytest.approx(21 * 1e8 * 1e-22 / 2 * spacing, rel=1e-6)
    assert found["flicker"] == pytest.approx((21 * 1e4 * np.sqrt(1e-18 * jitter.LOW_FREQUENCY) * spacing) ** 2, rel=1e-6)


def test_white_cell_noise_integrates_to_its_variance():
    sources = {"cell": {"white": 1e-24, "flicker": 0.0}, "combiner": {"white": 0.0, "flicker": 0.0},
               "buffer": {"white": 4e-24, "flicker": 0.0}}
    estimate = jitter.integrated_jitter(sources, 1e-6, 150e6)
    taps = np.mean([jitter.COMMON_CELLS + tap for tap in jitter.I_TAPS])
    assert estimate == pytest.approx(np.sqrt(1e-24 * taps + 4e-24), rel=0.02)


def test_edge_times_on_a_ramp():
    time = np.linspace(0, 4e-9, 401)
    value = np.where(time < 2e-9, time / 2e-9 * 1.2, 1.2 - (time - 2e-9) / 2e-9 * 1.2)
    assert jitter.edge_times(time, value, 0.6) == pytest.approx([1e-9])
    assert jitter.edge_times(time, value, 0.6, rising=False) == pytest.approx([3e-9])
    assert len(jitter.edge_times(time, value, 0.6, rising=None)) == 2


def test_crossing_inputs_known_answer():
    drive = np.linspace(0, 1.2, 121)
    swing = np.clip((drive - 0.5) * 6, 0, 1.2)
    assert jitter.crossing_inputs(drive, swing, [0.3, 0.9]) == pytest.approx([0.55, 0.65])
    with pytest.raises(jitter.JitterError):
        jitter.crossing_inputs(drive, swing, [1.5])


def test_noise_results_known_answer():
    found = jitter.Jitter.read_noise(CASES / "model_noise.txt")
    levels, low, high = found["cell"]
    assert list(levels) == [0.06, 0.6, 1.14]
    assert low[1] == pytest.approx(4.2e-10 ** 2)
    assert high[1] == pytest.approx(1.2e-11 ** 2)


@pytest.mark.parametrize("name", ["model_noise_garbled.txt", "model_absent.txt"])
def test_bad_noise_results_fail(name):
    with pytest.raises(jitter.JitterError):
        jitter.Jitter.read_noise(CASES / name)
