import math
import subprocess
from pathlib import Path

import pytest

from rivulet import ngspice, offset
from rivulet.offset_search import SearchError, zero

CASES = Path(__file__).parent / "cases"
PS = 1e-12
UP, DOWN = 41.7e-6, 40.9e-6


def search(charge, up=UP, down=DOWN):
    return zero(charge, up, down, 150 * PS)


def test_known_zero_with_up_short():
    # net DN charge at zero delay: fb must come later, and the UP current sets the slope
    assert search(-0.417e-15) == pytest.approx(0.417e-15 / UP, rel=1e-9)
    assert search(-0.417e-15) == pytest.approx(10.0 * PS, rel=1e-3)


def test_known_zero_with_up_long():
    assert search(0.409e-15) == pytest.approx(-0.409e-15 / DOWN, rel=1e-9)
    assert search(0.409e-15) == pytest.approx(-10.0 * PS, rel=1e-3)


@pytest.mark.parametrize("up, down", [(20e-6, 10e-6), (10e-6, 20e-6)])
def test_slope_follows_the_sign_in_either_order(up, down):
    assert search(1e-16, up, down) == pytest.approx(-1e-16 / down, rel=1e-9)
    assert search(-1e-16, up, down) == pytest.approx(1e-16 / up, rel=1e-9)


def test_no_charge_no_offset():
    assert search(0.0) == 0.0


def test_zero_out_of_bounds_fails():
    with pytest.raises(SearchError, match="outside"):
        search(-400 * PS * UP)


@pytest.mark.parametrize("up, down", [(0.0, DOWN), (UP, -DOWN)])
def test_current_not_positive_fails(up, down):
    with pytest.raises(SearchError, match="not positive"):
        search(1e-16, up, down)


def test_charge_not_a_number_fails():
    with pytest.raises(SearchError, match="nan"):
        search(math.nan)


def fake_bench(monkeypatch, charge, currents=(41.736e-6, 41.54e-6)):
    monkeypatch.setattr(offset.Offset, "charge", lambda self, delta, current: charge(delta))
    monkeypatch.setattr(offset.Offset, "currents", lambda self: currents)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)


def printed(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def test_command_prints_magnitude_and_sign(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, lambda delta: 12.5 * PS * DOWN)
    assert offset.main(["--folder", str(tmp_path)]) == 0
    values = printed(capsys.readouterr().out)
    assert values["static_offset_ps"] == pytest.approx(12.5 * DOWN / 41.54e-6, rel=1e-4)
    assert values["static_offset_signed_ps"] == pytest.approx(-12.5 * DOWN / 41.54e-6, rel=1e-4)
    assert values["charge_per_cycle_fc"] == pytest.approx(12.5e-3 * DOWN * 1e6, rel=1e-4)
    assert values["iup_trim7_ua"] == pytest.approx(41.736)
    assert values["idn_trim7_ua"] == pytest.approx(41.54)


def test_command_fails_on_a_charge_out_of_reach(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, lambda delta: -1e-14)
    assert offset.main(["--folder", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "outside" in output.err


def test_charge_per_cycle_from_the_log(monkeypatch, tmp_path):
    log = (CASES / "offset_charge.txt").read_text()
    monkeypatch.setattr(ngspice, "run", lambda text, folder, name: log)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    bench = offset.Offset("tt", 150e6, tmp_path, "20p")
    assert bench.charge(0.0, UP) * 1e15 == pytest.approx((-0.232991 - 0.224506) / offset.CYCLES, rel=1e-6)


def test_unsettled_pump_fails(monkeypatch, tmp_path):
    log = (CASES / "offset_unsettled.txt").read_text()
    monkeypatch.setattr(ngspice, "run", lambda text, folder, name: log)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    bench = offset.Offset("tt", 150e6, tmp_path, "20p")
    with pytest.raises(ngspice.SimulationError, match="settled"):
        bench.charge(0.0, UP)


def test_currents_from_the_log(monkeypatch, tmp_path):
    log = (CASES / "offset_currents.txt").read_text()
    monkeypatch.setattr(ngspice, "run", lambda text, folder, name: log)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    bench = offset.Offset("tt", 150e6, tmp_path, "20p")
    assert [current * 1e6 for current in bench.currents()] == pytest.approx([41.736, 41.5396], rel=1e-6)


def test_initial_state_on_a_missing_node_fails(monkeypatch, tmp_path):
    log = "Warning : IC on non-existent node - xpfd.x3.pre_q, ignored\n"
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, log, ""))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="non-existent node"):
        ngspice.run("* deck\n.end\n", tmp_path, "offset_1")
