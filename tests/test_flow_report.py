"""Readers of the OpenROAD flow's reports in flow/run.py."""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 317.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 4 net violations.
[INFO ANT-0001] Found 6 pin violations.
[INFO ANT-0002] Found {antenna} net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

DRC_ENTRY = """violation type: Metal Spacing
\tsrcs: net:VSS net:cap[4]
\tbbox = (95.9900, 35.5250) - (96.2900, 35.5500) on Layer met3
"""


def test_route_violations_take_the_last_pass():
    assert flow.route_violations(ROUTE_LOG.format(last=0, antenna=0), "") == 0
    assert flow.route_violations(ROUTE_LOG.format(last=2, antenna=0), DRC_ENTRY * 2) == 2


def test_route_violations_must_match_the_report():
    with pytest.raises(flow.FlowReportError):
        flow.route_violations(ROUTE_LOG.format(last=2, antenna=0), DRC_ENTRY)


def test_route_log_without_a_count_fails():
    with pytest.raises(flow.FlowReportError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_antenna_violations_take_the_last_check():
    assert flow.antenna_violations(ROUTE_LOG.format(last=0, antenna=3)) == 3
    assert flow.antenna_violations(ROUTE_LOG.format(last=0, antenna=0)) == 0


def test_route_log_without_an_antenna_check_fails():
    with pytest.raises(flow.FlowReportError):
        flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def metrics(**values):
    data = {"finish__timing__setup__ws": -0.0722, "finish__timing__hold__ws": 0.1015,
            "finish__design__instance__count__stdcell": 756,
            "finish__design__instance__area__stdcell": 5694.21}
    data.update(values)
    return json.dumps(data)


def test_flow_slacks_keep_their_sign():
    assert flow.flow_slacks(metrics()) == (-0.0722, 0.1015)
    assert flow.flow_slacks(metrics(finish__timing__setup__ws=0.25)) == (0.25, 0.1015)


def test_garbled_metrics_fail():
    with pytest.raises(flow.FlowReportError):
        flow.flow_slacks(metrics()[:-20])
    with pytest.raises(flow.FlowReportError):
        flow.flow_slacks(json.dumps({"finish__timing__setup__ws": -0.07}))


def test_cells_and_area():
    assert flow.cells_and_area(metrics()) == (756, 5694.21)


def corner_table(check, corner, asynchronous, clocked):
    return (f"== {check} {corner}\n"
            "Group                                    Slack\n"
            "----------------------------------------------\n"
            f"asynchronous                           {asynchronous}\n"
            f"cal_clk                                {clocked}\n\n")


def test_corner_slacks_take_the_worst_group_in_either_order():
    text = (corner_table("setup", "slow", "1.9580", "-0.0722")
            + corner_table("hold", "slow", "0.3855", "0.5676")
            + corner_table("setup", "fast", "2.2430", "1.5565")
            + corner_table("hold", "fast", "0.1275", "0.1015"))
    slacks = flow.corner_slacks(text)
    assert slacks[("setup", "slow")] == -0.0722
    assert slacks[("hold", "slow")] == 0.3855
    assert slacks[("setup", "fast")] == 1.5565
    assert slacks[("hold", "fast")] == 0.1015


def test_missing_corner_fails():
    text = (corner_table("setup", "slow", "1.9580", "-0.0722")
            + corner_table("hold", "slow", "0.3855", "0.5676")
            + corner_table("setup", "fast", "2.2430", "1.5565"))
    with pytest.raises(flow.FlowReportError):
        flow.corner_slacks(text)


def test_corner_table_without_numbers_fails():
    text = (corner_table("setup", "slow", "1.9580", "-0.0722")
            + corner_table("hold", "slow", "0.3855", "0.5676")
            + corner_table("setup", "fast", "2.2430", "1.5565")
            + corner_table("hold", "fast", "n/a", "n/a"))
    with pytest.raises(flow.FlowReportError):
        flow.corner_slacks(text)


def power_table(corner, internal, switching, leakage, total):
    return (f"Corner: {corner}\n"
            "Group                  Internal  Switching    Leakage      Total\n"
            "                          Power      Power      Power      Power (Watts)\n"
            "----------------------------------------------------------------\n"
            "Sequential             3.42e-04   2.63e-05   9.74e-07   3.69e-04  27.0%\n"
            "----------------------------------------------------------------\n"
            f"Total                  {internal}   {switching}   {leakage}   {total} 100.0%\n"
            "                          69.9%      29.8%       0.2%\n")


FINISH = ("==========================================================================\n"
          "finish report_power\n"
          "--------------------------------------------------------------------------\n"
          + power_table("slow", "9.56e-04", "4.08e-04", "3.36e-06", "1.37e-03")
          + power_table("fast", "1.36e-03", "6.06e-04", "1.39e-07", "1.97e-03")
          + "\n==========================================================================\n")


def test_power_per_corner():
    power = flow.corner_power(FINISH)
    assert power["slow"] == pytest.approx(1.37e-3, rel=1e-6)
    assert power["fast"] == pytest.approx(1.97e-3, rel=1e-6)


def test_power_without_its_section_fails():
    with pytest.raises(flow.FlowReportError):
        flow.corner_power(FINISH.replace("finish report_power", "finish report_tns"))


def test_power_missing_a_corner_fails():
    with pytest.raises(flow.FlowReportError):
        flow.corner_power(FINISH.replace("Corner: fast", "Corner: typical"))


def test_power_that_does_not_add_up_fails():
    with pytest.raises(flow.FlowReportError):
        flow.corner_power(FINISH.replace("1.97e-03", "3.94e-03"))


def test_garbled_power_fails():
    with pytest.raises(flow.FlowReportError):
        flow.corner_power(FINISH.replace("1.36e-03", "1.36e-0x"))
