from pathlib import Path

import pytest

from flow import seq_flow
from flow.seq_flow import FlowError

CASES = Path(__file__).parent / "cases"
SLACK_LOG = CASES / "seq_slack.log"
ROUTE_REPORT = CASES / "seq_route_drc.rpt"
ROUTE_METRICS = CASES / "seq_route.json"


def slack_text(setup_slow, setup_fast, hold_slow, hold_fast):
    return (
        f"worst_slack setup slow {setup_slow}\n"
        f"worst_slack hold slow {hold_slow}\n"
        f"worst_slack setup fast {setup_fast}\n"
        f"worst_slack hold fast {hold_fast}\n"
    )


def test_known_slacks():
    slacks = seq_flow.corner_slacks(SLACK_LOG.read_text())
    assert slacks == {
        ("setup", "slow"): -0.375,
        ("hold", "slow"): 0.5,
        ("setup", "fast"): 2.25,
        ("hold", "fast"): 0.125,
    }
    assert seq_flow.worst(slacks) == {"setup": -0.375, "hold": 0.125}


@pytest.mark.parametrize("slow, fast", [(0.25, 1.5), (1.5, 0.25)])
def test_worst_corner_either_way(slow, fast):
    slacks = seq_flow.corner_slacks(slack_text(slow, fast, slow, fast))
    assert seq_flow.worst(slacks) == {"setup": 0.25, "hold": 0.25}


@pytest.mark.parametrize(
    "text",
    [
        "",
        "worst_slack setup slow 1.0\nworst_slack hold slow 1.0\nworst_slack setup fast 1.0\n",
        slack_text(1.0, "abc", 1.0, 1.0),
        slack_text(1.0, 1.0, "1.0.0", 1.0),
        slack_text(1.0, 1.0, 1.0, "nan"),
        slack_text(1.0, "1e+21", 1.0, 1.0),
        slack_text(1.0, 1.0, 1.0, 1.0) + "worst_slack hold fast 2.0\n",
        slack_text(1.0, 1.0, 1.0, 1.0) + "worst_slack setup typical 1.0\n",
        slack_text(1.0, 1.0, 1.0, 1.0) + "worst_slack setup slow\n",
    ],
)
def test_slacks_refuse_missing_or_garbled(text):
    with pytest.raises(FlowError):
        seq_flow.corner_slacks(text)


def test_known_route_violations():
    assert seq_flow.route_violations(ROUTE_REPORT.read_text(), ROUTE_METRICS.read_text()) == 2


def test_clean_route():
    assert seq_flow.route_violations("", '{"detailedroute__route__drc_errors": 0}') == 0


@pytest.mark.parametrize(
    "report, metrics",
    [
        ("", '{"detailedroute__route__drc_errors": 2}'),
        ("violation type: Short\n", '{"detailedroute__route__drc_errors": 0}'),
        ("Error: router stopped\n", '{"detailedroute__route__drc_errors": 0}'),
        ("", "{}"),
        ("", '{"detailedroute__route__drc_errors": "0"}'),
        ("", '{"detailedroute__route__drc_errors": 0'),
        ("", "[0]"),
    ],
)
def test_route_refuses_missing_or_garbled(report, metrics):
    with pytest.raises(FlowError):
        seq_flow.route_violations(report, metrics)


def test_flow_variable():
    text = "SLOW_LIB_FILES: /lib/slow.lib /lib/io_slow.lib\nFAST_LIB_FILES: /lib/fast.lib\n"
    assert seq_flow.flow_variable(text, "SLOW_LIB_FILES") == ["/lib/slow.lib", "/lib/io_slow.lib"]
    assert seq_flow.flow_variable(text, "FAST_LIB_FILES") == ["/lib/fast.lib"]


@pytest.mark.parametrize("text", ["", "SLOW_LIB_FILES:\n", "SLOW_LIB_FILES: a.lib\nSLOW_LIB_FILES: b.lib\n"])
def test_flow_variable_refuses_missing(text):
    with pytest.raises(FlowError):
        seq_flow.flow_variable(text, "SLOW_LIB_FILES")


def test_clock_gates():
    netlist = (
        " sg13g2_dfrbpq_1 \\en_meta$_DFF_PN0_  (.D(en),\n"
        " sg13g2_lgcp_1 \\gate_cell.lgcp  (.GATE(clock_request),\n"
        "    .CLK(clknet_1_0__leaf_clk));\n"
    )
    assert seq_flow.clock_gates(netlist) == ["\\gate_cell.lgcp"]
    assert seq_flow.clock_gates(netlist.replace("sg13g2_lgcp_1", "sg13g2_dlhq_1")) == []


def test_failed_step_raises(tmp_path):
    with pytest.raises(FlowError):
        seq_flow.run(["false"], tmp_path, "step.log", {"PATH": "/usr/bin:/bin"})


def test_no_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert seq_flow.main(["--work", str(tmp_path / "run")]) == 1


def test_missing_report_raises(tmp_path):
    with pytest.raises(FlowError):
        seq_flow.read(tmp_path / "5_route_drc.rpt")
