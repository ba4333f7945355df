import json

import pytest

from polfrac import flow

REPORT_POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             5.43e-03   1.45e-04   3.16e-07   5.58e-03  51.4%
----------------------------------------------------------------
Total                  9.00e-03   1.84e-03   1.63e-06   1.08e-02 100.0%
                          83.0%      17.0%       0.0%
"""


def write(path, text):
    path.write_text(text)
    return path


def test_corner_slacks_keep_corner_and_check_apart(tmp_path):
    path = write(tmp_path / "corners.rpt", "slow setup -0.5\nslow hold 0.25\nfast setup 1.5\nfast hold 0.125\n")
    slacks = flow.corner_slacks(path)
    assert slacks[("slow", "setup")] == -0.5
    assert slacks[("slow", "hold")] == 0.25
    assert slacks[("fast", "setup")] == 1.5
    assert slacks[("fast", "hold")] == 0.125


@pytest.mark.parametrize("text", [
    "slow setup -0.5\nslow hold 0.25\nfast setup 1.5\n",
    "slow setup -0.5\nslow hold 0.25\nfast setup 1.5\nfast hold 0.125\nfast hold 0.125\n",
    "slow setup -0.5\nslow hold 0.25\nfast setup 1.5\nfast hold\n",
    "slow setup -0.5\nslow hold 0.25\nfast setup 1.5\ntypical hold 0.1\n",
    "",
])
def test_corner_slacks_refuse_a_missing_twice_given_or_garbled_line(tmp_path, text):
    with pytest.raises((flow.FlowError, ValueError)):
        flow.corner_slacks(write(tmp_path / "corners.rpt", text))


def test_corner_slacks_refuse_a_missing_report(tmp_path):
    with pytest.raises(OSError):
        flow.corner_slacks(tmp_path / "corners.rpt")


def test_stock_worst_setup_reads_the_final_report(tmp_path):
    path = write(tmp_path / "6_finish.rpt", "finish report_worst_slack\n-----\nworst slack max -2.62\n\n")
    assert flow.stock_worst_setup(path) == -2.62
    with pytest.raises(flow.FlowError):
        flow.stock_worst_setup(write(tmp_path / "empty.rpt", "finish report_tns\ntns max 0.00\n"))


def test_route_violations_need_the_metric_and_the_report_to_agree(tmp_path):
    metrics = write(tmp_path / "5_2_route.json", json.dumps({"detailedroute__route__drc_errors": 2}))
    entry = "violation type: Metal Spacing\n\tsrcs: net:a net:b\n\tbbox = (1, 2) - (3, 4) on Layer Metal3\n"
    report = write(tmp_path / "5_route_drc.rpt", entry * 2)
    assert flow.route_violations(metrics, report) == 2
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics, write(tmp_path / "one.rpt", entry))
    with pytest.raises(flow.FlowError):
        flow.route_violations(write(tmp_path / "other.json", "{}"), report)


def test_route_violations_of_a_clean_route(tmp_path):
    metrics = write(tmp_path / "5_2_route.json", json.dumps({"detailedroute__route__drc_errors": 0}))
    assert flow.route_violations(metrics, write(tmp_path / "5_route_drc.rpt", "")) == 0


def test_total_power_reads_the_total_line():
    assert flow.total_power_w(REPORT_POWER) == pytest.approx(10.8e-3)


def test_total_power_refuses_a_report_without_a_total_or_with_parts_that_disagree():
    with pytest.raises(flow.FlowError):
        flow.total_power_w(REPORT_POWER.replace("Total  ", "Sum    "))
    with pytest.raises(flow.FlowError):
        flow.total_power_w(REPORT_POWER.replace("9.00e-03   1.84e-03", "4.50e-03   1.84e-03"))


def test_committed_power_reads_one_figure(tmp_path):
    assert flow.committed_power_mw(write(tmp_path / "power.txt", "# a note\n10.80\n")) == 10.8
    with pytest.raises(flow.FlowError):
        flow.committed_power_mw(write(tmp_path / "two.txt", "10.80\n11.00\n"))


def test_the_committed_power_is_there():
    assert flow.committed_power_mw() > 0
