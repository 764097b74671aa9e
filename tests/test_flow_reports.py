# ------------------------------------------------------------------------------
# test_flow_reports.py  known answers for the flow's report parsing
# ------------------------------------------------------------------------------
import json

import pytest

from flow import run_flow
from flow.run_flow import FlowError


def corner_report(slow_max, slow_min, fast_max, fast_min, asynchronous=1.87):
    """6_corner_slack.rpt as corner_report.tcl writes it."""
    text = ""
    for corner, delay, slack in (("slow", "max", slow_max), ("slow", "min", slow_min),
                                 ("fast", "max", fast_max), ("fast", "min", fast_min)):
        text += (f"corner {corner} {delay}\n"
                 "Group                                  Slack\n"
                 "--------------------------------------------\n"
                 f"asynchronous                          {asynchronous:6.4f}\n"
                 f"clk                                   {slack:6.4f}\n\n")
    return text


# corner report
def test_corner_slack_known_answer():
    slacks = run_flow.parse_corner_slack(corner_report(-31.52, 0.12, -4.78, 0.15))
    assert slacks[("slow", "max")] == pytest.approx(-31.52)
    assert slacks[("fast", "max")] == pytest.approx(-4.78)
    assert slacks[("slow", "min")] == pytest.approx(0.12)
    assert run_flow.worst_of_corners(slacks, "max") == pytest.approx(-31.52)
    assert run_flow.worst_of_corners(slacks, "min") == pytest.approx(0.12)


def test_worst_corner_in_both_orders():
    first = run_flow.parse_corner_slack(corner_report(-2.0, 0.30, 1.0, -0.05))
    second = run_flow.parse_corner_slack(corner_report(1.0, -0.05, -2.0, 0.30))
    for slacks in (first, second):
        assert run_flow.worst_of_corners(slacks, "max") == pytest.approx(-2.0)
        assert run_flow.worst_of_corners(slacks, "min") == pytest.approx(-0.05)


def test_worst_group_within_corner():
    slacks = run_flow.parse_corner_slack(corner_report(3.0, 0.5, 3.0, 0.5, asynchronous=0.25))
    assert slacks[("slow", "max")] == pytest.approx(0.25)
    assert slacks[("fast", "min")] == pytest.approx(0.25)


def test_missing_corner_fails():
    text = corner_report(-1.0, 0.1, 2.0, 0.2)
    text = text[:text.index("corner fast min")]
    with pytest.raises(FlowError):
        run_flow.parse_corner_slack(text)


def test_corner_without_slack_fails():
    text = corner_report(-1.0, 0.1, 2.0, 0.2).replace(
        "asynchronous                          1.8700\nclk                                   0.2000\n", "")
    with pytest.raises(FlowError):
        run_flow.parse_corner_slack(text)


def test_garbled_slack_fails():
    text = corner_report(-1.0, 0.1, 2.0, 0.2).replace("-1.0000", "-1.0x00")
    with pytest.raises(FlowError):
        run_flow.parse_corner_slack(text)


def test_empty_corner_report_fails():
    with pytest.raises(FlowError):
        run_flow.parse_corner_slack("")


# finish report
FINISH = """
==========================================================================
finish report_worst_slack
--------------------------------------------------------------------------
worst slack max -28.8200

==========================================================================
finish report_checks -path_delay min
--------------------------------------------------------------------------
Startpoint: rst_n (input port clocked by clk)
Endpoint: reset_sync[0]$_DFF_PN0_ (removal check against rising-edge clock clk)
                                  0.23   slack (MET)

Startpoint: q[5] (input port clocked by clk)
Endpoint: q_fall[5]$_DFFE_NP_ (falling edge-triggered flip-flop clocked by clk)
                                  0.18   slack (MET)

==========================================================================
finish report_checks -path_delay max
--------------------------------------------------------------------------
                                  -0.05   slack (VIOLATED)

==========================================================================
"""


def test_worst_slack_known_answer():
    worst = run_flow.parse_worst_slack(FINISH)
    assert worst["max"] == pytest.approx(-28.82)
    assert worst["min"] == pytest.approx(0.18)


def test_worst_hold_path_in_both_orders():
    swapped = FINISH.replace("0.23   slack", "0.40   slack").replace("0.18   slack", "0.23   slack")
    swapped = swapped.replace("0.40   slack", "0.18   slack")
    assert run_flow.parse_worst_slack(swapped)["min"] == pytest.approx(0.18)
    violated = FINISH.replace("0.23   slack (MET)", "-0.02   slack (VIOLATED)")
    assert run_flow.parse_worst_slack(violated)["min"] == pytest.approx(-0.02)


def test_worst_slack_missing_line_fails():
    with pytest.raises(FlowError):
        run_flow.parse_worst_slack(FINISH.replace("worst slack max -28.8200\n", ""))


def test_hold_section_missing_fails():
    text = FINISH.replace("finish report_checks -path_delay min", "finish report_checks")
    with pytest.raises(FlowError):
        run_flow.parse_worst_slack(text)


def test_worst_slack_garbled_fails():
    with pytest.raises(FlowError):
        run_flow.parse_worst_slack(FINISH.replace("-28.8200", "nan?"))


# routing
def test_route_metrics_known_answer():
    text = json.dumps({"detailedroute__route__drc_errors": 3,
                       "detailedroute__antenna__violating__nets": 2})
    assert run_flow.parse_route_metrics(text) == {"drc": 3, "antenna": 2}


def test_route_metrics_missing_key_fails():
    with pytest.raises(FlowError):
        run_flow.parse_route_metrics(json.dumps({"detailedroute__route__drc_errors": 0}))


def test_route_metrics_garbled_fails():
    with pytest.raises(FlowError):
        run_flow.parse_route_metrics('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(FlowError):
        run_flow.parse_route_metrics(json.dumps({
            "detailedroute__route__drc_errors": "0",
            "detailedroute__antenna__violating__nets": 0}))


def test_drc_markers_counted():
    marker = ("violation type: Short\n"
              "\tsrcs: net1 net2\n"
              "\tbbox = ( 10.1, 2.3 ) - ( 10.4, 2.5 ) on Layer met1\n")
    assert run_flow.count_drc_markers("") == 0
    assert run_flow.count_drc_markers(marker * 2) == 2


# power
POWER = """Annotated 37052 pin activities.
vcd         37052
unannotated     0
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             9.910000e-03   3.780000e-05   1.060000e-08   9.947811e-03  94.1%
Combinational          3.800000e-04   1.700000e-04   2.700000e-08   5.500270e-04   5.2%
Clock                  1.090000e-06   7.630000e-05   5.330000e-12   7.739000e-05   0.7%
Macro                  0.000000e+00   0.000000e+00   0.000000e+00   0.000000e+00   0.0%
Pad                    0.000000e+00   0.000000e+00   0.000000e+00   0.000000e+00   0.0%
----------------------------------------------------------------
Total                  1.029109e-02   2.841000e-04   3.760533e-08   1.057523e-02 100.0%
                          97.3%       2.7%       0.0%
"""


def test_power_known_answer():
    assert run_flow.parse_power_mw(POWER) == pytest.approx(10.57523, rel=1e-5)


def test_power_unannotated_pins_fail():
    with pytest.raises(FlowError):
        run_flow.parse_power_mw(POWER.replace("unannotated     0", "unannotated   150"))


def test_power_missing_total_fails():
    text = "\n".join(line for line in POWER.splitlines() if not line.startswith("Total"))
    with pytest.raises(FlowError):
        run_flow.parse_power_mw(text)


def test_power_garbled_total_fails():
    with pytest.raises(FlowError):
        run_flow.parse_power_mw(POWER.replace("1.057523e-02", "2.057523e-02"))
    with pytest.raises(FlowError):
        run_flow.parse_power_mw(POWER.replace("1.057523e-02", "1.05e-0x"))


# missing files
def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        run_flow.read_report(tmp_path / "6_corner_slack.rpt")
