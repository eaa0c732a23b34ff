import math
from pathlib import Path

import pytest

from rivulet import ngspice, offset
from rivulet.offset_search import SearchError, secant

CASES = Path(__file__).parent / "cases"
PS = 1e-12
UP, DOWN = 41.7e-6, 40.9e-6


def pump(zero, up=UP, down=DOWN):
    """Net charge of a tri-state detector and pump, DN slope before the kink at zero delay and UP slope after it."""
    at_zero = -up * zero if zero > 0 else -down * zero

    def charge(delay):
        return at_zero + (up if delay > 0 else down) * delay
    return charge


def counted(function):
    calls = []

    def wrapper(delay):
        calls.append(delay)
        return function(delay)
    return wrapper, calls


def search(charge, first=-20 * PS, second=20 * PS):
    return secant(charge, first, second, 0.2 * PS, 6, 150 * PS)


@pytest.mark.parametrize("zero", [7.3 * PS, -11.8 * PS, 33 * PS, 0.0])
def test_known_zero(zero):
    found = search(pump(zero))
    # within 0.2 ps, so a doubled or mirrored offset cannot pass
    assert found.offset == pytest.approx(zero, abs=0.2 * PS)
    assert found.slope == pytest.approx(UP if zero >= 0 else DOWN, rel=0.05)


def test_zero_far_outside_the_start_points():
    found = search(pump(95 * PS))
    assert found.offset == pytest.approx(95 * PS, abs=0.2 * PS)


@pytest.mark.parametrize("first, second", [(-20, 20), (20, -20), (-5, 35), (35, -5), (-30, 2), (2, -30)])
def test_unequal_start_points_in_either_order(first, second):
    found = search(pump(-6.4 * PS), first * PS, second * PS)
    assert found.offset == pytest.approx(-6.4 * PS, abs=0.2 * PS)


def test_timing_noise_near_the_zero():
    # the simulator moves edges by a few hundredths of a picosecond from one delay to the next
    clean = pump(-27.4 * PS)
    found = search(lambda delay: clean(delay) + 3e-18 * math.sin(delay * 7e13))
    assert found.offset == pytest.approx(-27.4 * PS, abs=0.2 * PS)
    assert found.slope == pytest.approx(DOWN, rel=0.05)


def test_swapped_sign_fails():
    rising = pump(7.3 * PS)
    with pytest.raises(SearchError, match="does not rise"):
        search(lambda delay: -rising(delay))


def test_flat_fails():
    with pytest.raises(SearchError, match="does not rise"):
        search(lambda delay: 2e-16)


def test_non_monotonic_fails():
    with pytest.raises(SearchError, match="does not rise"):
        search(lambda delay: UP * (abs(delay) - 5 * PS))


def test_fold_after_the_start_fails():
    # rises between the start points but falls beyond the first estimate
    def charge(delay):
        return UP * (delay + 10 * PS) if delay < 25 * PS else UP * (60 * PS - delay)
    with pytest.raises(SearchError):
        search(lambda delay: charge(delay) - UP * 40 * PS)


def test_evaluations_are_bounded():
    # a fifth power converges too slowly for six evaluations
    charge, calls = counted(lambda delay: (delay / PS - 3) ** 5 * 1e-20)
    with pytest.raises(SearchError, match="no zero"):
        search(charge)
    assert len(calls) == 6


def test_step_out_of_bounds_fails():
    with pytest.raises(SearchError, match="outside"):
        search(pump(400 * PS))


def test_equal_start_points_fail():
    with pytest.raises(SearchError, match="equal"):
        search(pump(0.0), 20 * PS, 20 * PS)


def fake_bench(monkeypatch, charge, currents=(41.736e-6, 41.54e-6)):
    monkeypatch.setattr(offset.Offset, "charge", lambda self, delta: charge(delta))
    monkeypatch.setattr(offset.Offset, "currents", lambda self: currents)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)


def printed(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def test_command_prints_magnitude_and_sign(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, pump(-12.5 * PS))
    assert offset.main(["--folder", str(tmp_path)]) == 0
    values = printed(capsys.readouterr().out)
    assert values["static_offset_ps"] == pytest.approx(12.5, abs=0.2)
    assert values["static_offset_signed_ps"] == pytest.approx(-12.5, abs=0.2)
    assert values["charge_gain_fc_per_ps"] == pytest.approx(DOWN * 1e3, rel=0.05)
    assert values["iup_trim7_ua"] == pytest.approx(41.736)
    assert values["idn_trim7_ua"] == pytest.approx(41.54)


def test_command_fails_on_a_reversed_pump(monkeypatch, tmp_path, capsys):
    rising = pump(3 * PS)
    fake_bench(monkeypatch, lambda delay: -rising(delay))
    assert offset.main(["--folder", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "does not rise" in output.err


def test_charge_per_cycle_from_the_log(monkeypatch, tmp_path):
    log = (CASES / "offset_charge.txt").read_text()
    monkeypatch.setattr(ngspice, "run", lambda text, folder, name: log)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    bench = offset.Offset("tt", 150e6, tmp_path, "20p")
    assert bench.charge(0.0) * 1e15 == pytest.approx((-0.232991 - 0.224506) / offset.CYCLES, rel=1e-6)


def test_unsettled_pump_fails(monkeypatch, tmp_path):
    log = (CASES / "offset_unsettled.txt").read_text()
    monkeypatch.setattr(ngspice, "run", lambda text, folder, name: log)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    bench = offset.Offset("tt", 150e6, tmp_path, "20p")
    with pytest.raises(ngspice.SimulationError, match="settled"):
        bench.charge(0.0)


def test_currents_from_the_log(monkeypatch, tmp_path):
    log = (CASES / "offset_currents.txt").read_text()
    monkeypatch.setattr(ngspice, "run", lambda text, folder, name: log)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    bench = offset.Offset("tt", 150e6, tmp_path, "20p")
    assert [current * 1e6 for current in bench.currents()] == pytest.approx([41.736, 41.5396], rel=1e-6)
