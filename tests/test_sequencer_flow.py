import pytest

from measure import sequencer_flow
from measure.sequencer_flow import FlowReportError

DRC_REPORT = """violation type: Short
\tsrcs: net:above_sync\\[0\\] net:clknet_2_0__leaf_clk
\tbbox = (15.8000, 15.0600) - (15.9400, 15.2000) on Layer met1
violation type: Short
\tsrcs: net:_145_ net:search\\[2\\]
\tbbox = (21.7800, 18.1200) - (21.9200, 18.2600) on Layer met1
violation type: Metal Spacing
\tsrcs: net:_035_ net:_115_
\tbbox = (8.8250, 61.2900) - (9.0400, 61.4300) on Layer met2
"""


def route_log(violations, antenna_nets):
    return "\n".join([
        "    Completing 100% with 12 violations.",
        "[INFO DRT-0199]   Number of violations = 12.",
        "[INFO DRT-0195] Start 1st optimization iteration.",
        f"[INFO DRT-0199]   Number of violations = {violations}.",
        "[INFO ANT-0002] Found 4 net violations.",
        "[INFO ANT-0001] Found 5 pin violations.",
        f"[INFO ANT-0002] Found {antenna_nets} net violations.",
        "[INFO ANT-0001] Found 0 pin violations.",
    ]) + "\n"


def sta_log(setup, hold):
    return f"OpenROAD 26Q2\nworst slack max {setup}\nsetup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"


def test_drc_report_counts_each_violation():
    assert sequencer_flow.drc_violations(DRC_REPORT) == 3
    assert sequencer_flow.drc_violations("") == 0


def test_routing_violations_add_antenna_nets():
    assert sequencer_flow.routing_violations(DRC_REPORT, "Net: _035_\n", route_log(3, 2)) == (3, 2)
    assert sequencer_flow.routing_violations("", "", route_log(0, 0)) == (0, 0)


def test_report_and_router_count_must_agree():
    with pytest.raises(FlowReportError):
        sequencer_flow.routing_violations(DRC_REPORT, "", route_log(0, 0))
    with pytest.raises(FlowReportError):
        sequencer_flow.routing_violations("", "", route_log(3, 0))


def test_antenna_report_must_match_its_count():
    with pytest.raises(FlowReportError):
        sequencer_flow.routing_violations("", "", route_log(0, 2))
    with pytest.raises(FlowReportError):
        sequencer_flow.routing_violations("", "Net: _035_\n", route_log(0, 0))


def test_garbled_drc_report_fails():
    with pytest.raises(FlowReportError):
        sequencer_flow.drc_violations(DRC_REPORT.replace("on Layer met1", "on met1", 1))
    with pytest.raises(FlowReportError):
        sequencer_flow.drc_violations(DRC_REPORT + "Error: report truncated\n")


def test_route_log_without_counts_fails():
    with pytest.raises(FlowReportError):
        sequencer_flow.routing_violations("", "", "[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(FlowReportError):
        sequencer_flow.routing_violations("", "", "[INFO DRT-0199]   Number of violations = 0.\n")


def test_slacks_read_one_session():
    assert sequencer_flow.slacks(sta_log("57.7488", "-0.7270"), "slow") == {"setup": 57.7488, "hold": -0.727}


@pytest.mark.parametrize("text", [
    "setup_slack_ns = 57.7\n",
    "setup_slack_ns = INF\nhold_slack_ns = 0.7\n",
    "setup_slack_ns = 1000000000000000019884624838656.0000\nhold_slack_ns = 0.7\n",
    "setup_slack_ns = 57.7\nhold_slack_ns = 0.7\nhold_slack_ns = 0.6\n",
    "setup_slack_ns 57.7\nhold_slack_ns = 0.7\n",
    "",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(FlowReportError):
        sequencer_flow.slacks(text, "fast")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_picks_the_lower_slack_of_each_check(order):
    found = {"slow": {"setup": 40.0, "hold": 0.9}, "fast": {"setup": 80.0, "hold": 0.3}}
    picked = sequencer_flow.worst({name: found[name] for name in order})
    assert picked == {"setup": (40.0, "slow"), "hold": (0.3, "fast")}


def test_negative_slack_is_worst():
    picked = sequencer_flow.worst({"slow": {"setup": -0.2, "hold": 0.5}, "fast": {"setup": 0.2, "hold": -0.5}})
    assert picked == {"setup": (-0.2, "slow"), "hold": (-0.5, "fast")}


def test_main_prints_figures(tmp_path, capsys):
    reports = tmp_path / "reports/sky130hd/trim_sar/base"
    logs = tmp_path / "logs/sky130hd/trim_sar/base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text("")
    (reports / "drt_antennas.log").write_text("")
    (logs / "5_2_route.log").write_text(route_log(0, 0))
    (tmp_path / "slow.log").write_text(sta_log("41.2000", "0.9000"))
    (tmp_path / "fast.log").write_text(sta_log("75.0000", "0.3000"))
    assert sequencer_flow.main([str(tmp_path), str(tmp_path / "slow.log"), str(tmp_path / "fast.log")]) == 0
    out = capsys.readouterr().out
    assert "violations = 0\n" in out
    assert "setup_slack_ns = 41.2000\n" in out
    assert "hold_slack_ns = 0.3000\n" in out


def test_main_fails_on_a_missing_report(tmp_path):
    (tmp_path / "slow.log").write_text(sta_log("41.2", "0.9"))
    with pytest.raises(FlowReportError):
        sequencer_flow.main([str(tmp_path), str(tmp_path / "slow.log"), str(tmp_path / "slow.log")])
