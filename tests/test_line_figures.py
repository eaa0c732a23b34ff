import subprocess
import sys
from pathlib import Path

import pytest

from rivulet import line_figures

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def printed(capsys, case, sweep="line_sweep.txt"):
    assert line_figures.main([str(CASES / case), str(CASES / sweep)]) == 0
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_trip_points_between_sweep_points(capsys):
    # vc_hi falls from 1.2 V to 0.2 V between 0.87 V and 0.86 V, vc_lo rises to 1.0 V between 0.51 V and 0.50 V
    values = printed(capsys, "line_least_overlap_last.txt")
    assert values["trip_high_v"] == pytest.approx(0.864, abs=1e-6)
    assert values["trip_low_v"] == pytest.approx(0.504, abs=1e-6)


def test_least_overlap_at_last_pair(capsys):
    values = printed(capsys, "line_least_overlap_last.txt")
    # band 6 at 740 ps against band 7 at 655 ps
    assert values["overlap_pct"] == pytest.approx(100 * 85 / 697.5, abs=1e-3)
    assert values["fastest_ps"] == pytest.approx(270, abs=1e-3)
    assert values["slowest_ps"] == pytest.approx(800, abs=1e-3)
    assert values["kdl_b0_ns_per_v"] == pytest.approx(16 * 0.110 / 0.36, abs=1e-3)
    assert values["kdl_b7_ns_per_v"] == pytest.approx(16 * 0.145 / 0.36, abs=1e-3)


def test_least_overlap_at_first_pair(capsys):
    values = printed(capsys, "line_least_overlap_first.txt")
    # band 0 at 380 ps against band 1 at 350 ps
    assert values["overlap_pct"] == pytest.approx(100 * 30 / 365, abs=1e-3)
    assert values["fastest_ps"] == pytest.approx(300, abs=1e-3)


def test_largest_skew_is_a_magnitude(capsys):
    # tap 6 of band 3 at the upper trip point falls 9 ps early
    values = printed(capsys, "line_least_overlap_last.txt")
    assert values["fall_minus_rise_ps"] == pytest.approx(9, abs=1e-3)
    assert values["fall_minus_rise_iq_ps"] == pytest.approx(3.75, abs=1e-3)


def test_largest_skew_of_the_other_sign(capsys):
    # tap 2 of band 6 at the lower trip point falls 7.5 ps late
    values = printed(capsys, "line_least_overlap_first.txt")
    assert values["fall_minus_rise_ps"] == pytest.approx(7.5, abs=1e-3)
    assert values["fall_minus_rise_iq_ps"] == pytest.approx(1.875, abs=1e-3)


@pytest.mark.parametrize("case, sweep", [
    ("line_truncated.txt", "line_sweep.txt"),
    ("line_garbled.txt", "line_sweep.txt"),
    ("line_negative_delay.txt", "line_sweep.txt"),
    ("line_absent.txt", "line_sweep.txt"),
    ("line_least_overlap_last.txt", "line_sweep_absent.txt"),
    ("line_least_overlap_last.txt", "line_sweep_garbled.txt"),
    ("line_least_overlap_last.txt", "line_sweep_no_lower_trip.txt"),
    ("line_least_overlap_last.txt", "line_sweep_rising.txt"),
    ("line_least_overlap_last.txt", "line_sweep_other_trips.txt"),
])
def test_bad_input_fails(case, sweep):
    done = subprocess.run([sys.executable, "-m", "rivulet.line_figures", str(CASES / case), str(CASES / sweep)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "line_figures:" in done.stderr
    assert " = " not in done.stdout


def test_no_edge_file_named(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert line_figures.main([]) != 0
    assert line_figures.main([str(CASES / "line_least_overlap_last.txt")]) != 0
    assert capsys.readouterr().out == ""


def test_files_from_the_run_folder(monkeypatch, tmp_path, capsys):
    (tmp_path / line_figures.EDGE_FILE).write_text((CASES / "line_least_overlap_first.txt").read_text())
    (tmp_path / line_figures.SWEEP_FILE).write_text((CASES / "line_sweep.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert line_figures.main([]) == 0
    assert "overlap_pct = 8.2192" in capsys.readouterr().out
