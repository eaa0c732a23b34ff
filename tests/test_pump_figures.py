import os
import subprocess
import sys
from pathlib import Path

import pytest

from rivulet import pump_figures
from rivulet.pump_figures import PumpDataError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "rivulet.pump_figures"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def printed(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def figures_of(text, tmp_path):
    path = tmp_path / pump_figures.RESULTS
    path.write_text(text)
    return dict(pump_figures.figures(pump_figures.read(path)))


def test_known_answer(tmp_path):
    (tmp_path / pump_figures.RESULTS).write_text((CASES / "pump_known.txt").read_text())
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["iline_56_ua"] == pytest.approx(40.0, rel=1e-6)
    assert values["iline_30_ua"] == pytest.approx(40.0 * 0.30 / 0.56, rel=1e-5)
    assert values["iup_trim0_ua"] == pytest.approx(10.0, rel=1e-6)
    assert values["idn_trim0_ua"] == pytest.approx(10.0, rel=1e-6)
    assert values["iup_trim15_ua"] == pytest.approx(25.0, rel=1e-6)
    assert values["idn_trim15_ua"] == pytest.approx(25.0, rel=1e-6)
    assert values["ratio_trim0"] == pytest.approx(0.25, rel=1e-6)
    assert values["ratio_trim7"] == pytest.approx(17 / 40, rel=1e-6)
    assert values["ratio_trim15"] == pytest.approx(25 / 40, rel=1e-6)
    assert values["icp_step_max_pct"] == pytest.approx(10.0, rel=1e-5)
    assert values["mismatch_max_pct"] == pytest.approx(100 * 0.04, rel=1e-5)
    assert values["icp_top_ua"] == pytest.approx(25.0 * 0.69 / 0.56, rel=1e-5)
    assert values["mismatch_top_pct"] == pytest.approx(100 * 0.04, rel=1e-5)
    assert values["compliance_low_v"] == pytest.approx(0.25 * 1.2, rel=1e-9)
    assert values["compliance_high_v"] == pytest.approx(0.88 * 1.2, rel=1e-9)
    assert values["leakage_na"] == pytest.approx(0.25, rel=1e-6)
    assert values["charge_up_fc"] == pytest.approx(5.4, rel=1e-6)
    assert values["charge_dn_fc"] == pytest.approx(5.4, rel=1e-6)
    assert values["pair_300_fc"] == pytest.approx(0.251, rel=1e-6)
    assert values["pair_intercept_fc"] == pytest.approx(0.2, rel=1e-4)
    assert values["pair_slope_pct"] == pytest.approx(1.0, rel=1e-4)
    assert values["charge_error_ps"] == pytest.approx(0.251e-15 / 17e-6 * 1e12, rel=1e-5)
    assert values["hold_drop_mv"] == pytest.approx(10.0, rel=1e-6)


def test_worst_mismatch_in_either_order(tmp_path):
    text = (CASES / "pump_known.txt").read_text().replace(
        "current up 15 0.82 3.587500E-05", "current up 15 0.82 3.660714E-05")
    known = figures_of(text, tmp_path)
    mirrored = figures_of((CASES / "pump_mirrored.txt").read_text().replace(
        "current dn 15 0.82 3.587500E-05", "current dn 15 0.82 3.660714E-05"), tmp_path)
    # the planted 3% at code 12 is now the worst, whichever side it sits on
    assert known["mismatch_max_pct"] == pytest.approx(100 * 0.03 / 0.985, rel=1e-5)
    assert mirrored["mismatch_max_pct"] == pytest.approx(known["mismatch_max_pct"], rel=1e-9)
    assert known["mismatch_top_pct"] == pytest.approx(100 * 0.02 / 1.01, rel=1e-4)
    assert mirrored["mismatch_top_pct"] == pytest.approx(known["mismatch_top_pct"], rel=1e-9)
    assert mirrored["icp_top_ua"] == pytest.approx(known["icp_top_ua"], rel=1e-9)
    assert mirrored["leakage_na"] == known["leakage_na"]


def test_largest_step_in_either_order(tmp_path):
    text = (CASES / "pump_known.txt").read_text()
    early = text.replace("current up 2 0.56 1.200000E-05", "current up 2 0.56 1.300000E-05")
    late = text.replace("current dn 14 0.3 1.285714E-05", "current dn 14 0.3 1.071429E-05")
    assert figures_of(early, tmp_path)["icp_step_max_pct"] == pytest.approx(100 * 2 / 11, rel=1e-5)
    assert figures_of(late, tmp_path)["icp_step_max_pct"] == pytest.approx(100 * 5 / 20, rel=1e-4)


def test_intercept_and_slope_keep_their_size_when_negative(tmp_path):
    text = (CASES / "pump_known.txt").read_text()
    for width, charge in ((150, 0.3255), (300, 0.351), (600, 0.402)):
        text = text.replace(f"pair {width} {charge}E-15", f"pair {width} {0.2 - charge:.4f}E-15")
    values = figures_of(text, tmp_path)
    assert values["pair_intercept_fc"] == pytest.approx(0.2, rel=1e-4)
    assert values["pair_slope_pct"] == pytest.approx(1.0, rel=1e-4)
    assert values["pair_300_fc"] == pytest.approx(-0.251, rel=1e-5)


def test_missing_pair_fails(tmp_path):
    text = (CASES / "pump_known.txt").read_text().replace("pair 600 0.402E-15\n", "")
    with pytest.raises(PumpDataError, match="pair of 600 ps"):
        figures_of(text, tmp_path)


def test_negative_current_is_refused(tmp_path):
    text = (CASES / "pump_known.txt").read_text()
    flipped = text.replace("current dn 3 0.69 1.601786E-05", "current dn 3 0.69 -1.601786E-05")
    with pytest.raises(PumpDataError, match="not positive"):
        figures_of(flipped, tmp_path)


@pytest.mark.parametrize("case", ["pump_garbled.txt", "pump_truncated.txt"])
def test_bad_input_fails(tmp_path, case):
    (tmp_path / pump_figures.RESULTS).write_text((CASES / case).read_text())
    result = run(tmp_path)
    assert result.returncode != 0
    assert "pump_figures:" in result.stderr
    assert result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert result.stdout == ""


def test_duplicate_point_fails(tmp_path):
    text = (CASES / "pump_known.txt").read_text()
    with pytest.raises(PumpDataError, match="twice"):
        figures_of(text + "current up 4 0.56 1.400000E-05 4.0E-05\n", tmp_path)


def test_compliance_in_either_order(tmp_path):
    known = figures_of((CASES / "pump_known.txt").read_text(), tmp_path)
    mirrored = figures_of((CASES / "pump_mirrored.txt").read_text(), tmp_path)
    for values in (known, mirrored):
        assert values["compliance_low_v"] == pytest.approx(0.25 * 1.2, rel=1e-9)
        assert values["compliance_high_v"] == pytest.approx(0.88 * 1.2, rel=1e-9)


def test_compliance_stops_at_the_first_point_outside(tmp_path):
    text = (CASES / "pump_known.txt").read_text().replace("sweep dn 0.40 1.780000E-05", "sweep dn 0.40 1.580000E-05")
    assert figures_of(text, tmp_path)["compliance_low_v"] == pytest.approx(0.41 * 1.2, rel=1e-9)


def test_sweep_without_its_middle_fails(tmp_path):
    text = (CASES / "pump_known.txt").read_text().replace("sweep up 0.56 2.500000E-05 4.000000E-05\n", "")
    with pytest.raises(PumpDataError, match="sweep up at 0.56"):
        figures_of(text, tmp_path)
