import pytest

from rivulet import edge
from rivulet.edge import EdgeError

PS = 1e-12
SUPPLY = 1.2


def record(index, front_skew, line_skew, front_end, line_end, start=0, front_node=0.0, line_node=0.0,
           front_cross=0.0, line_cross=0.0):
    values = {"pass": index, "front_skew": front_skew, "line_skew": line_skew, "front_start": start,
              "line_start": start, "tap0_fall": 1000 * PS - front_skew, "tap8_rise": 1000 * PS,
              "complement0_rise": 1150 * PS, "true8_rise": 1150 * PS + front_node, "tap8_fall": 3000 * PS,
              "tap16_rise": 3000 * PS + line_skew, "complement8_rise": 3150 * PS,
              "true16_rise": 3150 * PS + line_node, "front_end": front_end, "line_end": line_end,
              "front_cross": front_cross, "line_cross": line_cross}
    return values


def bisection(front_null, line_null, front_offset=2 * PS, line_offset=-1 * PS):
    """Races as the deck makes them, with each node skew the tap skew less a fixed offset."""
    def race(index, front_skew, line_skew, start=0):
        decided = [front_skew > front_null, line_skew > line_null]
        if start:
            decided = [front_skew > front_null - 0.3 * PS, line_skew > line_null - 0.3 * PS]
        flipped = [decided[0] != start, decided[1] != start]
        return record(index, front_skew, line_skew, SUPPLY * decided[0], SUPPLY * decided[1], start=start,
                      front_node=front_skew - front_offset, line_node=line_skew - line_offset,
                      front_cross=(1500 if start else 1700) * PS * flipped[0],
                      line_cross=(3400 if start else 3600) * PS * flipped[1])

    records = [race(0, 0.0, 0.0)]
    front = [front_offset - edge.SPAN, front_offset + edge.SPAN]
    line = [line_offset - edge.SPAN, line_offset + edge.SPAN]
    records.append(race(1, front[0], line[0]))
    records.append(race(2, front[1], line[1]))
    for index in range(3, edge.STEPS + 3):
        skews = (sum(front) / 2, sum(line) / 2)
        records.append(race(index, *skews))
        front[int(skews[0] > front_null)] = skews[0]
        line[int(skews[1] > line_null)] = skews[1]
    records.append(race(edge.STEPS + 3, front[0] - edge.ALLOWANCE, line[0] - edge.ALLOWANCE, start=1))
    return records


def log(records):
    return "\n".join("race " + " ".join(f"{r[name]:.9g}" for name in edge.FIELDS) for r in records) + "\n"


def test_null_lands_on_the_known_skews():
    found = edge.null(bisection(10 * PS, -5 * PS), "front", SUPPLY)
    assert found["tap_skew"] == pytest.approx(10 * PS, abs=0.1 * PS)
    assert found["node_skew"] == pytest.approx(8 * PS, abs=0.1 * PS)
    line = edge.null(bisection(10 * PS, -5 * PS), "line", SUPPLY)
    assert line["tap_skew"] == pytest.approx(-5 * PS, abs=0.1 * PS)
    assert line["node_skew"] == pytest.approx(-4 * PS, abs=0.1 * PS)


@pytest.mark.parametrize("front_null, line_null", [(12 * PS, -11 * PS), (-11 * PS, 12 * PS)])
def test_null_near_either_end_of_the_bracket(front_null, line_null):
    records = bisection(front_null, line_null, front_offset=0.0, line_offset=0.0)
    assert edge.null(records, "front", SUPPLY)["tap_skew"] == pytest.approx(front_null, abs=0.1 * PS)
    assert edge.null(records, "line", SUPPLY)["tap_skew"] == pytest.approx(line_null, abs=0.1 * PS)


def test_bracket_closes_to_the_resolution():
    low, high = edge.bracket(bisection(3.33 * PS, 0.0), "front", SUPPLY)
    assert 0 < high["front_skew"] - low["front_skew"] <= edge.RESOLUTION * (1 + 1e-3)
    assert low["front_skew"] < 3.33 * PS < high["front_skew"]


@pytest.mark.parametrize("probe, level", [(1, SUPPLY), (2, 0.0)])
def test_probe_on_the_wrong_side_fails(probe, level):
    records = bisection(0.0, 0.0)
    records[probe]["line_end"] = level
    with pytest.raises(EdgeError, match="outside it"):
        edge.null(records, "line", SUPPLY)


@pytest.mark.parametrize("probe", [1, 2])
def test_undecided_probe_fails(probe):
    records = bisection(0.0, 0.0)
    records[probe]["front_end"] = 0.6
    with pytest.raises(EdgeError, match="undecided"):
        edge.null(records, "front", SUPPLY)


def test_probes_off_the_span_fail():
    records = bisection(0.0, 0.0)
    records[2]["line_skew"] -= 1 * PS
    with pytest.raises(EdgeError, match="probes are"):
        edge.null(records, "line", SUPPLY)


def test_race_outside_the_bracket_fails():
    records = bisection(0.0, 0.0)
    records[5]["front_skew"] = 2 * edge.SPAN
    with pytest.raises(EdgeError, match="outside the bracket"):
        edge.null(records, "front", SUPPLY)


def test_settling_runs_from_the_later_input():
    found = edge.null(bisection(10 * PS, -5 * PS), "front", SUPPLY)
    later = 1150 * PS + max(0.0, found["node_skew"])
    assert found["settle_rise"] == pytest.approx(1700 * PS - later, abs=0.1 * PS)
    assert found["settle_fall"] == pytest.approx(1500 * PS - (1150 * PS + found["node_skew"] - edge.ALLOWANCE), abs=0.1 * PS)


@pytest.mark.parametrize("front_offset, line_offset, worst", [(2 * PS, -1 * PS, 2.0), (-0.5 * PS, 2.5 * PS, 2.5)])
def test_worst_of_both_arbiters_in_either_order(front_offset, line_offset, worst):
    records = bisection(0.0, 0.0, front_offset=front_offset, line_offset=line_offset)
    lines = dict(line.split(" = ") for line in edge.figures(records, SUPPLY))
    assert float(lines["null_skew_ps"]) == pytest.approx(worst, abs=0.07)
    assert float(lines["front_node_skew_ps"]) == pytest.approx(-front_offset / PS, abs=0.07)
    assert float(lines["line_node_skew_ps"]) == pytest.approx(-line_offset / PS, abs=0.07)


def test_log_round_trip():
    records = bisection(3 * PS, 1 * PS)
    parsed = edge.races("* title\n" + log(records))
    assert [r["front_skew"] for r in parsed] == pytest.approx([r["front_skew"] for r in records])


def test_missing_race_fails():
    with pytest.raises(EdgeError, match="races in the log"):
        edge.races(log(bisection(0.0, 0.0)[:-1]))


def test_garbled_race_fails():
    text = log(bisection(0.0, 0.0)).replace("race 3 ", "race 3 nan ", 1)
    with pytest.raises(EdgeError):
        edge.races(text)
    with pytest.raises(EdgeError, match="not a number"):
        edge.races(log(bisection(0.0, 0.0)).replace("race 2 ", "race 2 x", 1))


def test_null_outside_the_bracket_fails():
    records = bisection(20 * PS, 0.0, front_offset=0.0)
    with pytest.raises(EdgeError, match="decided 0 at the low end and 0 at the high end"):
        edge.null(records, "front", SUPPLY)


def test_undecided_race_fails():
    records = bisection(0.0, 0.0)
    records[3]["line_end"] = 0.55
    with pytest.raises(EdgeError, match="undecided"):
        edge.null(records, "line", SUPPLY)


def test_held_value_that_moves_the_null_fails():
    records = bisection(0.0, 0.0)
    records[-1]["front_end"] = SUPPLY
    with pytest.raises(EdgeError, match="held 1 below the null"):
        edge.null(records, "front", SUPPLY)


def test_crossing_before_the_later_input_fails():
    records = bisection(0.0, 0.0)
    records[-1]["line_cross"] = 100 * PS
    with pytest.raises(EdgeError, match="before its later input"):
        edge.null(records, "line", SUPPLY)
