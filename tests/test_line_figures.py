import subprocess
import sys
from pathlib import Path

import pytest

from rivulet import line_figures

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def printed(capsys, case, sweep="line_sweep.txt", current="line_current.txt"):
    assert line_figures.main([str(CASES / case), str(CASES / sweep), str(CASES / current)]) == 0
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
    assert values["slowest_ps"] == pytest.approx(810, abs=1e-3)


def test_skews_of_one_cell(capsys):
    # tap 0 of band 5 at the lower trip point falls 6 ps late on ref,
    # and cell 6 of band 3 at the upper trip point falls 9 ps early
    values = printed(capsys, "line_least_overlap_last.txt")
    assert values["fall_minus_rise_ref_ps"] == pytest.approx(6, abs=1e-3)
    assert values["fall_minus_rise_cell_ps"] == pytest.approx(9, abs=1e-3)
    assert values["fall_minus_rise_tap5_ps"] == pytest.approx(0, abs=1e-3)
    assert values["fall_minus_rise_tap6_ps"] == pytest.approx(9, abs=1e-3)
    assert values["fall_minus_rise_tap7_ps"] == pytest.approx(9, abs=1e-3)
    assert values["fall_minus_rise_iq_ps"] == pytest.approx(9 / 4, abs=1e-3)


def test_skews_of_the_other_sign(capsys):
    # the input buffer and front cell of band 2 at the upper trip point fall 4 ps early, which moves
    # tap 0 on ref and no tap on tap 0, and cell 2 of band 6 at the lower trip point falls 7.5 ps late
    values = printed(capsys, "line_least_overlap_first.txt")
    assert values["fall_minus_rise_ref_ps"] == pytest.approx(4, abs=1e-3)
    assert values["fall_minus_rise_tap1_ps"] == pytest.approx(0, abs=1e-3)
    assert values["fall_minus_rise_tap2_ps"] == pytest.approx(7.5, abs=1e-3)
    assert values["fall_minus_rise_cell_ps"] == pytest.approx(7.5, abs=1e-3)
    assert values["fall_minus_rise_iq_ps"] == pytest.approx(3 * 7.5 / 4, abs=1e-3)


def test_lock_points(capsys):
    # bands 1 and 2 hold 416.7 ps and bands 3 and 4 hold 500 ps, with 1/delay linear in vctrl
    # between the trip points, on a line current of 100 uA at 0.5 V rising 300 uA/V
    values = printed(capsys, "line_least_overlap_last.txt")
    assert values["lock_bands_150"] == 2
    assert values["lock_bands_125"] == 2
    assert "vlock_b0_150_v" not in values and "vlock_b3_150_v" not in values
    share = (1 / 416.6667 - 1 / 435) / (1 / 320 - 1 / 435)
    control = 0.504 + share * 0.36
    assert values["vlock_b1_150_v"] == pytest.approx(control, abs=1e-4)
    assert values["iline_b1_150_ua"] == pytest.approx(100 + 300 * (control - 0.5), abs=0.05)
    assert values["gm_b1_150_us"] == pytest.approx(300, abs=0.01)
    share = (1 / 500 - 1 / 600) / (1 / 470 - 1 / 600)
    assert values["vlock_b4_125_v"] == pytest.approx(0.504 + share * 0.36, abs=1e-4)


def test_starving_of_a_cell_whose_delay_goes_as_one_over_current(capsys):
    # every band's delay is 62.5 fC / I_line, 8% more for each band, on 100 uA at 0.5 V rising 300 uA/V
    values = printed(capsys, "line_starved.txt")
    assert values["lock_bands_150"] == 5 and values["lock_bands_125"] == 7
    assert values["iline_b0_150_ua"] == pytest.approx(150, abs=0.05)
    for band in range(5):
        assert values[f"starving_b{band}_150"] == pytest.approx(1, abs=1e-3)
    for band in range(7):
        assert values[f"starving_b{band}_125"] == pytest.approx(1, abs=1e-3)


def test_starving_of_a_cell_whose_delay_goes_as_one_over_root_current(capsys):
    # the same line with the delay as 1/sqrt(I_line), which the figure reads as about one half
    values = printed(capsys, "line_half_starved.txt")
    starving = [value for name, value in values.items() if name.startswith("starving_")]
    assert len(starving) == values["lock_bands_150"] + values["lock_bands_125"] == 8
    assert all(0.4 < value < 0.6 for value in starving)
    assert values["starving_b0_125"] < values["starving_b4_125"]


@pytest.mark.parametrize("case, sweep, current", [
    ("line_truncated.txt", "line_sweep.txt", "line_current.txt"),
    ("line_garbled.txt", "line_sweep.txt", "line_current.txt"),
    ("line_negative_delay.txt", "line_sweep.txt", "line_current.txt"),
    ("line_absent.txt", "line_sweep.txt", "line_current.txt"),
    ("line_least_overlap_last.txt", "line_sweep_absent.txt", "line_current.txt"),
    ("line_least_overlap_last.txt", "line_sweep_garbled.txt", "line_current.txt"),
    ("line_least_overlap_last.txt", "line_sweep_no_lower_trip.txt", "line_current.txt"),
    ("line_least_overlap_last.txt", "line_sweep_rising.txt", "line_current.txt"),
    ("line_least_overlap_last.txt", "line_sweep_other_trips.txt", "line_current.txt"),
    ("line_least_overlap_last.txt", "line_sweep.txt", "line_current_absent.txt"),
    ("line_least_overlap_last.txt", "line_sweep.txt", "line_current_garbled.txt"),
    ("line_least_overlap_last.txt", "line_sweep.txt", "line_current_negative.txt"),
    ("line_least_overlap_last.txt", "line_sweep.txt", "line_current_short.txt"),
])
def test_bad_input_fails(case, sweep, current):
    done = subprocess.run([sys.executable, "-m", "rivulet.line_figures", str(CASES / case), str(CASES / sweep),
                           str(CASES / current)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "line_figures:" in done.stderr
    assert " = " not in done.stdout


def test_no_edge_file_named(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert line_figures.main([]) != 0
    assert line_figures.main([str(CASES / "line_least_overlap_last.txt"), str(CASES / "line_sweep.txt")]) != 0
    assert capsys.readouterr().out == ""


def test_files_from_the_run_folder(monkeypatch, tmp_path, capsys):
    (tmp_path / line_figures.EDGE_FILE).write_text((CASES / "line_least_overlap_first.txt").read_text())
    (tmp_path / line_figures.SWEEP_FILE).write_text((CASES / "line_sweep.txt").read_text())
    (tmp_path / line_figures.CURRENT_FILE).write_text((CASES / "line_current.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert line_figures.main([]) == 0
    assert "overlap_pct = 8.2192" in capsys.readouterr().out
