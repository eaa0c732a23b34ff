import pytest

from rivulet import rate_release
from rivulet.rate_release import RateReleaseError

SUPPLY = 1.2


def log(levels):
    lines = []
    for case in rate_release.CASES:
        for index in range(rate_release.READ):
            lines.append(f"{case}_{index}             =  {levels.get((case, index), 0.0):.6e}")
    return "\n".join(lines) + "\n"


def test_each_case_ends_in_its_steady_reference():
    widths, steady = rate_release.periods()
    for case in rate_release.CASES:
        start = steady[case]
        assert widths[start:start + rate_release.STEADY] == [pytest.approx(1 / 150e6)] * rate_release.STEADY
    assert widths[:20] == [pytest.approx(1 / 300e6)] * 20
    assert widths[steady["doubled"] + rate_release.STEADY] == pytest.approx(1 / 165e6)
    assert widths[steady["short"] - 1] == pytest.approx(6.2e-9)


def test_probes_fall_a_tenth_of_a_period_before_the_last_steady_edges():
    widths, steady = rate_release.periods()
    edges = rate_release.rising_edges(widths)
    probes = rate_release.probes("settling")
    assert len(probes) == rate_release.READ
    last = edges[steady["settling"] + rate_release.STEADY]
    assert probes[-1] == pytest.approx(last - 0.1 / 150e6)
    assert probes[-2] == pytest.approx(last - 1 / 150e6 - 0.1 / 150e6)
    assert probes[0] > edges[steady["settling"]]


def test_source_crosses_mid_rail_on_the_rising_edges_at_the_duty():
    widths, _ = rate_release.periods()
    edges = rate_release.rising_edges(widths)
    text = rate_release.source(SUPPLY)
    values = [float(word) for word in text[text.index("(") + 1:text.rindex(")")].split()]
    points = list(zip(values[::2], values[1::2]))
    rise = (points[1][0] + points[2][0]) / 2
    fall = (points[3][0] + points[4][0]) / 2
    assert rise == pytest.approx(edges[0])
    assert fall - rise == pytest.approx(0.5025 * widths[0])
    assert all(later > earlier for (earlier, _), (later, _) in zip(points, points[1:]))


def test_figures_count_high_readings_per_case():
    found = rate_release.readings(log({("doubled", 3): 1.2, ("short", 0): 1.19, ("short", 29): 1.2}), SUPPLY)
    lines = rate_release.figures(found)
    assert lines[0] == "fast_edges = 3"
    assert "doubled_fast_edges = 1" in lines
    assert "settling_fast_edges = 0" in lines
    assert "short_fast_edges = 2" in lines


def test_undecided_reading_fails():
    with pytest.raises(RateReleaseError, match="undecided"):
        rate_release.readings(log({("settling", 7): 0.6}), SUPPLY)


def test_missing_reading_fails():
    text = log({}).replace("short_29", "short_x")
    with pytest.raises(Exception, match="short_29"):
        rate_release.readings(text, SUPPLY)


def test_garbled_reading_fails():
    text = log({}).replace("doubled_4             =  0.000000e+00", "doubled_4 = nan")
    with pytest.raises(Exception, match="doubled_4"):
        rate_release.readings(text, SUPPLY)
