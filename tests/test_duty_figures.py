import pytest

from rivulet import duty_figures
from rivulet.duty_figures import DutyDataError

PS = 1e-12


def edges(step_ps=0.9, bumps=None, offset_ps=5.0, codes=duty_figures.CODES, weights=None):
    """A corrector whose high time grows by step_ps a code, its falling edge carrying the change, or by the given bit weights."""
    lines = ["supply 1.2"]
    for rate, half in (("150", 3.3333e-9), ("125", 4e-9)):
        rise_in, fall_in = 7.0e-9, 7.0e-9 + half
        for code in codes:
            if weights:
                change = sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) - weights[6]
                change *= PS
            else:
                change = (code - 64) * step_ps * PS
            change += (bumps or {}).get(code, 0.0) * PS
            lines.append(f"code {rate} {code} {rise_in:.6e} {fall_in:.6e} {240 * PS:.6e} {240 * PS + change:.6e}")
        lines.append(f"pair {rate} {rise_in:.6e} {fall_in:.6e} {60 * PS:.6e} {(60 - offset_ps) * PS:.6e}")
        lines.append(f"ripple {rate} 0.002 0.003")
    lines.append(f"slope {25 * PS:.6e} {22 * PS:.6e}")
    lines.append(f"raised 7e-9 1.03333e-08 {230 * PS:.6e} {220 * PS:.6e} "
                 f"7e-9 1.03333e-08 {59 * PS:.6e} {57 * PS:.6e}")
    return "\n".join(lines) + "\n"


def measured(folder):
    return dict(duty_figures.figures(duty_figures.read(folder / duty_figures.RESULTS)))


def refused(text, folder):
    """The error that a results file with this text raises, or that a missing one raises where text is None."""
    if text is not None:
        (folder / duty_figures.RESULTS).write_text(text)
    with pytest.raises(DutyDataError) as error:
        measured(folder)
    return str(error.value)


def test_known_answer(tmp_path):
    (tmp_path / duty_figures.RESULTS).write_text(edges())
    values = measured(tmp_path)
    assert values["reach_down_ps"] == pytest.approx(64 * 0.9, abs=1e-3)
    assert values["reach_up_ps"] == pytest.approx(63 * 0.9, abs=1e-3)
    assert values["reach_down_125_ps"] == pytest.approx(64 * 0.9, abs=1e-3)
    assert values["step_max_150_ps"] == pytest.approx(0.9, abs=1e-3)
    assert values["step_max_ps"] == pytest.approx(0.9, abs=1e-3)
    assert values["monotonic"] == 1
    assert values["nominal_offset_150_ps"] == pytest.approx(5.0, abs=1e-3)
    assert values["rise_delay_ps"] == pytest.approx(240.0, abs=1e-3)
    assert values["rise_time_ps"] == pytest.approx(25.0, abs=1e-6)
    assert values["fall_time_ps"] == pytest.approx(22.0, abs=1e-6)
    assert values["rise_supply_ps"] == pytest.approx(10.0, abs=1e-3)
    assert values["fall_supply_ps"] == pytest.approx(20.0, abs=1e-3)
    assert values["high_supply_ps"] == pytest.approx(10.0, abs=1e-3)
    assert values["pair_rise_supply_ps"] == pytest.approx(1.0, abs=1e-3)
    assert values["pair_fall_supply_ps"] == pytest.approx(2.0, abs=1e-3)
    assert values["pair_high_supply_ps"] == pytest.approx(3.0, abs=1e-3)


def test_superposed_steps_from_bit_weights(tmp_path):
    path = tmp_path / duty_figures.RESULTS
    weights = [0.7, 1.4, 2.8, 5.6, 11.2, 22.4, 45.5]
    path.write_text(edges(weights=weights))
    values = dict(duty_figures.figures(duty_figures.read(path)))
    assert values["step_max_ps"] == pytest.approx(45.5 - 44.1, abs=1e-6)
    assert values["reach_down_ps"] == pytest.approx(45.5, abs=1e-6)
    assert values["reach_up_ps"] == pytest.approx(44.1, abs=1e-6)
    assert values["monotonic"] == 1


def test_short_top_bit_reads_not_monotonic(tmp_path):
    path = tmp_path / duty_figures.RESULTS
    path.write_text(edges(weights=[0.7, 1.4, 2.8, 5.6, 11.2, 22.4, 43.5]))
    values = dict(duty_figures.figures(duty_figures.read(path)))
    assert values["monotonic"] == 0
    assert values["step_max_ps"] == pytest.approx(0.7, abs=1e-6)


def test_disagreeing_transition_fails(tmp_path):
    path = tmp_path / duty_figures.RESULTS
    path.write_text(edges(bumps={32: 0.3}))
    with pytest.raises(DutyDataError, match="major transition"):
        duty_figures.figures(duty_figures.read(path))


def test_swapped_edges_read_as_falling_trim(tmp_path):
    path = tmp_path / duty_figures.RESULTS
    path.write_text(edges(step_ps=-0.9))
    values = dict(duty_figures.figures(duty_figures.read(path)))
    assert values["monotonic"] == 0
    assert values["reach_up_ps"] == pytest.approx(-56.7, abs=1e-3)


def test_missing_file_fails(tmp_path):
    assert "missing" in refused(None, tmp_path)


def test_missing_code_fails(tmp_path):
    text = "".join(line + "\n" for line in edges().splitlines() if not line.startswith("code 125 72 "))
    assert "code 72 at 125 MHz" in refused(text, tmp_path)


def test_garbled_line_fails(tmp_path):
    text = edges().replace("code 150 65 ", "code 150 65 x", 1)
    path = tmp_path / duty_figures.RESULTS
    path.write_text(text)
    with pytest.raises(DutyDataError):
        duty_figures.read(path)


def test_failed_measure_fails(tmp_path):
    text = edges().replace("code 150 80 7.000000e-09", "code 150 80 nan", 1)
    path = tmp_path / duty_figures.RESULTS
    path.write_text(text)
    with pytest.raises(DutyDataError):
        duty_figures.read(path)


def test_missing_ripple_fails(tmp_path):
    text = "".join(line + "\n" for line in edges().splitlines() if not line.startswith("ripple 150"))
    assert "ripple at 150 MHz" in refused(text, tmp_path)


def test_six_bit_file_fails(tmp_path):
    text = "".join(line + "\n" for line in edges().splitlines()
                   if not (line.startswith("code ") and int(line.split()[2]) >= 64))
    assert "code 64 at 150 MHz" in refused(text, tmp_path)


def test_code_beyond_seven_bits_fails(tmp_path):
    path = tmp_path / duty_figures.RESULTS
    path.write_text(edges() + "code 150 128 7e-9 1.03e-8 2.4e-10 2.4e-10\n")
    with pytest.raises(DutyDataError):
        duty_figures.read(path)
