import pytest

from rivulet import flow
from rivulet.flow import FlowError


def test_derate_takes_the_smaller_of_early_and_late(tmp_path):
    (tmp_path / "6_final.sdc").write_text("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0600\n")
    assert flow.derate(tmp_path) == pytest.approx(5.0)


def test_derate_needs_both_sides(tmp_path):
    (tmp_path / "6_final.sdc").write_text("set_timing_derate -late 1.0500\n")
    with pytest.raises(FlowError):
        flow.derate(tmp_path)


def test_missing_constraints_fail(tmp_path):
    with pytest.raises(FlowError):
        flow.derate(tmp_path)


def test_routing_violations_are_counted(tmp_path):
    (tmp_path / "5_route_drc.rpt").write_text("violation type: Short\n\tsrcs: net:a net:b\n"
                                              "violation type: Metal Spacing\n\tsrcs: net:c\n")
    assert flow.routing_violations(tmp_path) == 2


def test_missing_routing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.routing_violations(tmp_path)


def test_figures_need_one_number_each():
    assert flow.figures("setup_slack_ns = -0.2500\n", ("setup_slack_ns",), "report") == {"setup_slack_ns": -0.25}
    with pytest.raises(FlowError):
        flow.figures("setup_slack_ns = INF\n", ("setup_slack_ns",), "report")
    with pytest.raises(FlowError):
        flow.figures("hold_slack_ns = 0.1\n", ("setup_slack_ns",), "report")
    with pytest.raises(FlowError):
        flow.figures("setup_slack_ns = 1e+30\n", ("setup_slack_ns",), "report")
