import json

import numpy as np
import pytest

from rivulet import iq
from rivulet.measure import MeasurementError

PERIOD = 1 / 150e6
SPACING = PERIOD / 16
VDD = 1.2
PS = 1e-12


def wave(time, rises, falls, transition=40e-12):
    """A rail-to-rail waveform that starts low and switches at the given mid-rail crossings."""
    points = sorted([(t, 0.0, VDD) for t in rises] + [(t, VDD, 0.0) for t in falls])
    knots, values = [0.0], [points[0][1]]
    for centre, before, after in points:
        knots += [centre - transition / 2, centre + transition / 2]
        values += [before, after]
    knots.append(time[-1])
    values.append(values[-1])
    return np.interp(time, knots, values)


def run(delta=0.0, duty=0.5, skews=None, q_late=0.0, tap_shift=None, start=0.6e-9):
    """Waveforms of the iq bench for a line delta long, with a rising-minus-falling skew on each combiner input."""
    skews = skews or [0.0] * 8
    tap_shift = tap_shift or [0.0] * 8
    time = np.arange(0, start + PERIOD + 1.6e-9, 1e-12)
    cell = (PERIOD + delta) / 16
    rises = [start + k * cell + tap_shift[k] for k in range(8)]
    falls = [start + duty * PERIOD + k * cell + tap_shift[k] for k in range(8)]
    data = {"time": time}
    for k in range(8):
        data[f"v(tap{k})"] = wave(time, [rises[k], rises[k] + PERIOD], [falls[k]])
    data["v(tap_b0)"] = wave(time, [falls[0] + 50e-12], [rises[0] + 50e-12, rises[0] + PERIOD + 50e-12])
    data["v(tap_b16)"] = wave(time, [], [start + 16 * cell + 50e-12])

    # each input edge toggles its combiner, 300 ps later on a falling input and 300 ps plus the skew on a rising one
    for name, taps, late in (("i", range(0, 8, 2), 0.0), ("q", range(1, 8, 2), q_late)):
        events = sorted([rises[k] + 300e-12 + skews[k] for k in taps] + [falls[k] + 300e-12 for k in taps])
        events.append(rises[taps[0]] + PERIOD + 300e-12 + skews[taps[0]])
        combined = wave(time, events[0::2], events[1::2])
        data[f"v(combined_{name})"] = combined
        data[f"v({name})"] = wave(time, [t + 150e-12 + late for t in events[0::2]],
                                  [t + 150e-12 + late for t in events[1::2]])
    return data


def test_ideal_line_has_no_error():
    found = iq.figures(run(), PERIOD, VDD)
    assert found["line_error_ps"] == pytest.approx(0, abs=0.05)
    assert found["quad_error_uncalibrated_deg"] == pytest.approx(0, abs=0.02)
    assert found["tap_spacing_error_ps"] == pytest.approx(0, abs=0.05)
    assert found["input_skew_ps"] == pytest.approx(0, abs=0.05)
    assert found["spur_uncalibrated_dbc"] < -60


def test_line_error_is_measured_and_scaled_out():
    found = iq.figures(run(delta=40 * PS), PERIOD, VDD)
    assert found["line_error_ps"] == pytest.approx(40, abs=0.05)
    # without the scaling Q would sit 2.5 ps, 0.54 degrees, away from quadrature
    assert found["quad_error_uncalibrated_deg"] == pytest.approx(0, abs=0.02)
    assert found["tap_spacing_1_ps"] == pytest.approx(SPACING / PS, abs=0.05)


def test_short_line_gives_a_negative_error():
    found = iq.figures(run(delta=-25 * PS), PERIOD, VDD)
    assert found["line_error_ps"] == pytest.approx(-25, abs=0.05)
    assert found["quad_error_uncalibrated_deg"] == pytest.approx(0, abs=0.02)


@pytest.mark.parametrize("late", [18.5 * PS, -18.5 * PS])
def test_quadrature_error_is_a_magnitude_in_degrees(late):
    found = iq.figures(run(q_late=late), PERIOD, VDD)
    assert found["quad_error_uncalibrated_deg"] == pytest.approx(18.5 / (SPACING / PS) * 90, abs=0.03)
    assert np.sign(found["quad_error_signed_uncalibrated_deg"]) == np.sign(late)


def test_spur_of_late_falling_edges():
    # 26 ps on every falling-made edge is 20 log(2 f delta) = -30.1 dBc at 600 MHz
    found = iq.figures(run(duty=0.5 + 26 * PS / PERIOD), PERIOD, VDD)
    assert found["spur_uncalibrated_dbc"] == pytest.approx(20 * np.log10(2 * 600e6 * 26 * PS), abs=0.3)


@pytest.mark.parametrize("worst", [0, 7])
def test_input_skew_of_each_tap_and_the_worst(worst):
    skews = [k * PS for k in range(8)]
    skews[worst] = -12 * PS
    found = iq.figures(run(skews=skews), PERIOD, VDD)
    for k in range(8):
        assert found[f"input_skew_tap{k}_ps"] == pytest.approx(skews[k] / PS, abs=0.05)
    assert found["input_skew_ps"] == pytest.approx(12, abs=0.05)


@pytest.mark.parametrize("tap", [1, 6])
def test_tap_spacing_error(tap):
    shift = [0.0] * 8
    shift[tap] = 5 * PS
    found = iq.figures(run(tap_shift=shift), PERIOD, VDD)
    assert found[f"tap_spacing_{tap}_ps"] == pytest.approx(SPACING / PS + 5, abs=0.05)
    assert found[f"tap_spacing_{tap + 1}_ps"] == pytest.approx(SPACING / PS - 5, abs=0.05)
    assert found["tap_spacing_error_ps"] == pytest.approx(5, abs=0.05)


def test_missing_waveform_fails():
    data = run()
    del data["v(q)"]
    with pytest.raises(MeasurementError, match="v\\(q\\)"):
        iq.figures(data, PERIOD, VDD)


def test_run_too_short_for_a_period_fails():
    data = run()
    keep = data["time"] < 0.6e-9 + PERIOD
    with pytest.raises(MeasurementError):
        iq.figures({name: column[keep] for name, column in data.items()}, PERIOD, VDD)


def test_stuck_combiner_fails():
    data = run()
    data["v(combined_q)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasurementError):
        iq.figures(data, PERIOD, VDD)


def test_garbled_tap_order_fails():
    data = run()
    data["v(tap3)"], data["v(tap4)"] = data["v(tap4)"], data["v(tap3)"]
    with pytest.raises(MeasurementError):
        iq.figures(data, PERIOD, VDD)


class Line:
    """A line whose 1/delay is linear in vctrl, band b being slower by the factor 1 + 0.15 b."""

    def __init__(self, slowest=None):
        self.calls, self.slowest = [], slowest

    def __call__(self, band, vcontrol):
        self.calls.append((band, vcontrol))
        delay = (1 + 0.15 * band) / (1.818e8 + 1.948e8 * (vcontrol - 0.5))
        return None if self.slowest and delay > self.slowest else delay


def search(tmp_path, line):
    bench = iq.Search("tt", 150e6, tmp_path)
    bench.delay = line
    return bench


def test_search_takes_the_fastest_band_that_reaches_a_period(tmp_path):
    line = Line()
    bench = search(tmp_path, line)
    band, slow = bench.band(0.5)
    assert band == 2
    assert slow >= PERIOD > line(1, 0.5)
    assert [call[0] for call in line.calls[:3]] == [4, 2, 1]


@pytest.mark.parametrize("low, expected", [(0.3, 0), (1.08, 7)])
def test_search_reaches_either_end_of_the_bands_in_four_runs(tmp_path, low, expected):
    line = Line()
    bench = search(tmp_path, line)
    band, slow = bench.band(low)
    assert len(line.calls) <= 4
    assert band == expected
    assert slow == pytest.approx(line(expected, low))
    assert expected == 0 or line(expected - 1, low) < PERIOD


def test_search_finds_the_lock_point(tmp_path):
    line = Line()
    bench = search(tmp_path, line)
    band, slow = bench.band(0.5)
    vcontrol, delay = bench.lock(band, 0.5, 0.85, slow)
    assert abs(delay - PERIOD) < iq.TOLERANCE
    assert line(band, vcontrol) == pytest.approx(delay)


def test_search_brackets_a_line_slower_than_its_run(tmp_path):
    line = Line(slowest=PERIOD + 0.2e-9)
    bench = search(tmp_path, line)
    band, slow = bench.band(0.3)
    assert slow is None
    vcontrol, delay = bench.lock(band, 0.3, 0.85, slow)
    assert abs(delay - PERIOD) < iq.TOLERANCE


def test_band_too_slow_at_the_upper_trip_fails(tmp_path):
    bench = search(tmp_path, Line())
    with pytest.raises(MeasurementError):
        bench.lock(7, 0.5, 0.52, 10e-9)


def test_no_band_reaching_a_period_fails(tmp_path):
    bench = search(tmp_path, Line())
    with pytest.raises(MeasurementError):
        bench.band(1.19)


@pytest.mark.parametrize("delta", [-360 * PS, 300 * PS])
def test_large_line_error_is_scaled_out(delta):
    found = iq.figures(run(delta=delta), PERIOD, VDD)
    assert found["line_error_ps"] == pytest.approx(delta / PS, abs=0.1)
    assert found["quad_error_uncalibrated_deg"] == pytest.approx(0, abs=0.03)
    assert found["spur_uncalibrated_dbc"] < -50


def test_line_error_too_large_to_scale_fails():
    with pytest.raises(MeasurementError):
        iq.figures(run(delta=700 * PS), PERIOD, VDD)


def test_line_bias_follows_the_cell_ports(tmp_path):
    old, new = tmp_path / "old.spice", tmp_path / "new.spice"
    old.write_text(".subckt line_bias vctrl vcn vcp en vdd vss\n.ends\n")
    new.write_text("* cells\n.subckt line_bias vctrl vcn vcp ipump en vdd vss\n.ends\n")
    assert iq.line_bias([old]) == ["xline_bias vctrl vcn vcp en vdd 0 line_bias"]
    lines = iq.line_bias([new])
    assert lines[0] == "xline_bias vctrl vcn vcp ipump en vdd 0 line_bias"
    assert any(line.startswith("xpump_input ipump ipump vdd") for line in lines)


def test_line_bias_ties_the_balance_code_to_its_nominal(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt line_bias vctrl vcn vcp balance5 balance4 balance3 balance2 balance1 balance0 ipump en vdd vss\n.ends\n")
    assert iq.line_bias([cell])[0] == "xline_bias vctrl vcn vcp vdd 0 0 0 0 0 ipump en vdd 0 line_bias"


def test_line_bias_with_an_unknown_port_or_none_fails(tmp_path):
    odd, empty = tmp_path / "odd.spice", tmp_path / "empty.spice"
    odd.write_text(".subckt line_bias vctrl vcn vcp itrim en vdd vss\n.ends\n")
    empty.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(iq.ngspice.SimulationError, match="itrim"):
        iq.line_bias([odd])
    with pytest.raises(iq.ngspice.SimulationError):
        iq.line_bias([empty])


class Session:
    """Answers each chain run as a front cell that switches at launch and a line of the given delay after it."""

    def __init__(self, launch, delay):
        self.launch, self.delay, self.stops = launch, delay, []

    def command(self, *lines, may_fail=()):
        stop = float(next(line for line in lines if line.startswith("tran")).split()[2])
        self.stops.append(stop)
        arrival = self.launch + self.delay * iq.MEASURED_CELLS / iq.CELLS
        text = f"launch = {self.launch:.6e}\n"
        if arrival <= stop:
            text += f"arrival = {arrival:.6e}\n"
        return text


def test_chain_run_gives_sixteen_cells_of_delay(tmp_path):
    bench = iq.Search("tt", 150e6, tmp_path)
    bench.session = Session(0.8e-9, PERIOD - 40 * PS)
    assert bench.delay(0, 0.5) == pytest.approx(PERIOD - 40 * PS, abs=0.01 * PS)
    assert len(bench.session.stops) == 1


def test_chain_run_repeats_after_a_late_front_cell(tmp_path):
    bench = iq.Search("tt", 150e6, tmp_path)
    reach = iq.CHAIN_REACH * PERIOD * iq.MEASURED_CELLS / iq.CELLS
    bench.session = Session(2.0e-9, PERIOD + 0.2e-9)
    assert bench.delay(0, 0.5) == pytest.approx(PERIOD + 0.2e-9)
    assert len(bench.session.stops) == 2
    assert bench.session.stops[1] - 2.0e-9 >= reach
    assert bench.delay(0, 0.5) == pytest.approx(PERIOD + 0.2e-9)
    assert len(bench.session.stops) == 3


def test_chain_run_slower_than_its_reach_gives_none(tmp_path):
    bench = iq.Search("tt", 150e6, tmp_path)
    bench.session = Session(0.8e-9, 2.5 * PERIOD)
    assert bench.delay(0, 0.5) is None
    assert len(bench.session.stops) == 1


def ramps(rise, fall):
    """A waveform with one linear rise from 0.5 ns and one linear fall from 2 ns, each rail to rail."""
    time = np.arange(0, 3e-9, 1e-12)
    return time, np.interp(time, [0, 0.5e-9, 0.5e-9 + rise, 2e-9, 2e-9 + fall, 3e-9], [0, 0, VDD, VDD, 0, 0])


@pytest.mark.parametrize("rise, fall", [(100 * PS, 250 * PS), (250 * PS, 100 * PS)])
def test_edge_times_of_each_polarity(rise, fall):
    time, value = ramps(rise, fall)
    found = iq.edge_times(time, value, VDD)
    assert found[0] == pytest.approx(0.6 * rise, abs=1.5 * PS)
    assert found[1] == pytest.approx(0.6 * fall, abs=1.5 * PS)


def test_edge_that_stops_short_of_the_level_fails():
    time = np.arange(0, 3e-9, 1e-12)
    value = np.interp(time, [0, 0.5e-9, 0.7e-9, 2e-9, 2.2e-9, 3e-9], [0, 0, 0.7 * VDD, 0.7 * VDD, 0, 0])
    with pytest.raises(MeasurementError):
        iq.edge_times(time, value, VDD)


def test_flat_waveform_has_no_edge_times():
    time = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(MeasurementError):
        iq.edge_times(time, np.full(time.size, VDD / 2 - 0.1), VDD)


@pytest.mark.parametrize("sign", [1, -1])
def test_mean_input_skew_keeps_its_sign(sign):
    skews = [sign * (k + 1) * PS for k in range(8)]
    found = iq.figures(run(skews=skews), PERIOD, VDD)
    assert found["input_skew_mean_ps"] == pytest.approx(sign * 4.5, abs=0.05)
    assert found["input_skew_ps"] == pytest.approx(8, abs=0.05)


def test_fixed_point_needs_both_band_and_vctrl():
    with pytest.raises(SystemExit):
        iq.main(["--band", "2"])


def test_operating_point_starts_from_the_corner_nodesets(tmp_path, monkeypatch):
    monkeypatch.setattr(iq, "NODESETS", tmp_path)
    (tmp_path / "tt.spice").write_text(".nodeset v(tap0)=0\n")
    lines = iq.start("tt", "xcell9 tap8 tap9 delay_cell\n")
    assert lines == [f'.include "{tmp_path / "tt.spice"}"']


def test_operating_point_without_nodesets_takes_gmin_stepping(tmp_path, monkeypatch):
    monkeypatch.setattr(iq, "NODESETS", tmp_path)
    lines = iq.start("slow_cold", "xcell9 tap8 tap9 delay_cell\n")
    assert lines[0] == ".option noopiter"
    assert "v(xline.tap9)=0" in lines[1] and "v(tap7)=0" in lines[1]


def recorded(tmp_path, monkeypatch, band, vcontrol, frequency=150e6):
    monkeypatch.setattr(iq, "NODESETS", tmp_path)
    (tmp_path / "tt.json").write_text(json.dumps({"generator": "test", "frequency": frequency, "band": band, "vctrl": vcontrol}))


def lock_point(band):
    """vctrl at which the test line gives one period in band."""
    return 0.5 + ((1 + 0.15 * band) / PERIOD - 1.818e8) / 1.948e8


def test_recorded_lock_point_that_holds_takes_two_runs(tmp_path, monkeypatch):
    recorded(tmp_path, monkeypatch, 2, lock_point(2))
    line = Line()
    bench = search(tmp_path, line)
    band, vcontrol, delay = bench.recorded(0.5, 0.85)
    assert (band, vcontrol) == (2, pytest.approx(lock_point(2)))
    assert abs(delay - PERIOD) < iq.TOLERANCE
    assert line.calls == [(2, pytest.approx(lock_point(2))), (1, 0.5)]


@pytest.mark.parametrize("band, shift, frequency", [(3, 0.0, 150e6), (2, 0.01, 150e6), (2, 0.0, 125e6)])
def test_recorded_lock_point_that_no_longer_holds_is_refused(tmp_path, monkeypatch, band, shift, frequency):
    recorded(tmp_path, monkeypatch, band, lock_point(band) + shift, frequency)
    assert search(tmp_path, Line()).recorded(0.5, 0.85) is None


def test_missing_or_outside_recorded_lock_point_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(iq, "NODESETS", tmp_path)
    assert search(tmp_path, Line()).recorded(0.5, 0.85) is None
    recorded(tmp_path, monkeypatch, 2, lock_point(2))
    assert search(tmp_path, Line()).recorded(0.5, lock_point(2) - 0.01) is None
