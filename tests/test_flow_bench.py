# ----------------------------------------------------------------------------
# test_flow_bench.py    report parsing of the flow bench
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_slack_of_one_corner():
    text = case("flow_slack_slow.log")
    assert flow.worst_slack(text, "max") == pytest.approx(-4.9132, abs=1e-6)
    assert flow.worst_slack(text, "min") == pytest.approx(0.1875, abs=1e-6)


def test_setup_and_hold_are_not_swapped():
    text = case("flow_slack_fast.log")
    assert flow.worst_slack(text, "max") < 0 < flow.worst_slack(text, "min")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worse_corner_in_either_order(order):
    slacks = {"slow": flow.worst_slack(case("flow_slack_slow.log"), "max"),
              "fast": flow.worst_slack(case("flow_slack_fast.log"), "max")}
    assert flow.worst_of({corner: slacks[corner] for corner in order}) == pytest.approx(-4.9132)

    holds = {"slow": flow.worst_slack(case("flow_slack_slow.log"), "min"),
             "fast": flow.worst_slack(case("flow_slack_fast.log"), "min")}
    assert flow.worst_of({corner: holds[corner] for corner in order}) == pytest.approx(0.0341)


def test_no_corner_raises():
    with pytest.raises(flow.ReportError):
        flow.worst_of({})


@pytest.mark.parametrize("text", [
    "",
    "worst slack max\nworst slack min 0.1\n",
    "worst slack max -0.2.1\nworst slack min 0.1\n",
    "worst slack max nan\nworst slack min 0.1\n",
    "worst slack max 0.5\nworst slack max -0.5\nworst slack min 0.1\n",
])
def test_garbled_slack_raises(text):
    with pytest.raises(flow.ReportError):
        flow.worst_slack(text, "max")


def test_missing_or_empty_report_raises(tmp_path):
    with pytest.raises(flow.ReportError, match="missing"):
        flow.read_report(tmp_path / "slack_slow.log")
    (tmp_path / "slack_slow.log").write_text("\n")
    with pytest.raises(flow.ReportError, match="empty"):
        flow.read_report(tmp_path / "slack_slow.log")


# ----------------------------------------------------------------------------
# Route and antenna violations
# ----------------------------------------------------------------------------

def test_route_violations_from_last_iteration():
    assert flow.route_violations(case("flow_route.log")) == 2


def test_unfinished_route_raises():
    text = case("flow_route.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(flow.ReportError):
        flow.route_violations(text)


def test_route_log_without_count_raises():
    with pytest.raises(flow.ReportError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_antenna_nets():
    assert flow.antenna_violations(case("flow_slack_slow.log")) == 0
    assert flow.antenna_violations("[INFO ANT-0002] Found 3 net violations.\n") == 3


def test_missing_antenna_count_raises():
    with pytest.raises(flow.ReportError):
        flow.antenna_violations(case("flow_slack_fast.log"))


# ----------------------------------------------------------------------------
# Flops
# ----------------------------------------------------------------------------

def test_flop_count():
    assert flow.flop_count("worst slack min 0.1875\nflops 438\n") == 438


@pytest.mark.parametrize("text", [
    "",
    "flops\n",
    "flops 0\n",
    "flops 12x\n",
    "flops 438\nflops 438\n",
])
def test_garbled_flop_count_raises(text):
    with pytest.raises(flow.ReportError):
        flow.flop_count(text)


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def test_total_power():
    assert flow.total_power_w(case("flow_power.log")) == pytest.approx(9.00303e-4, rel=1e-6)


def test_annotated_share():
    assert flow.annotated_fraction(case("flow_power.log")) == pytest.approx(8090 / 8111)


@pytest.mark.parametrize("text", [
    "",
    "Total                7.7e-04 1.3e-04\n",
    "Total                7.700000e-04 1.300000e-04 3.030000e-07 1.800000e-03 100.0%\n",
])
def test_garbled_power_raises(text):
    with pytest.raises(flow.ReportError):
        flow.total_power_w(text)


def test_added_lane_power():
    assert flow.lane_power_mw(0.60, 0.75) == pytest.approx(0.05)
    assert flow.lane_power_mw(0.60, 0.70, lanes=2) == pytest.approx(0.10)


@pytest.mark.parametrize("single, lanes", [(0.60, 0.60), (0.70, 0.60), (0.60, float("nan"))])
def test_lanes_that_add_no_power_raise(single, lanes):
    with pytest.raises(flow.ReportError):
        flow.lane_power_mw(single, lanes)


def test_single_slave_run_holds_every_lane_but_lane_0():
    held = {name: int(value.split("'b")[1], 2) for name, value in flow.HELD_LANES.items()}
    assert held["single"] == (1 << flow.LANES) - 2
    assert held["lanes"] == 0
    assert all(value.startswith(f"{flow.LANES}'b") for value in flow.HELD_LANES.values())


def test_power_without_annotation_raises():
    with pytest.raises(flow.ReportError):
        flow.annotated_fraction("Annotated 0 pin activities.\n")


# ----------------------------------------------------------------------------
# SDF for the activity run
# ----------------------------------------------------------------------------

def test_sdf_keeps_plain_arcs_only():
    text = flow.icarus_sdf(case("flow_cells.sdf"))
    assert "COND" not in text and "VOLTAGE" not in text and "TEMPERATURE" not in text
    assert text.count("(IOPATH") == 3
    assert "(IOPATH B1 X (0.1128:0.1128:0.1128) (0.1385:0.1385:0.1385))" in text
    assert "(INTERCONNECT pd_late input7.A" in text


def test_conditional_arc_without_twin_raises():
    text = case("flow_cells.sdf").replace("    (IOPATH B1 X (0.1128", "    (IOPATH B2 X (0.1128")
    with pytest.raises(flow.ReportError, match="no unconditional twin"):
        flow.icarus_sdf(text)


def test_sdf_without_delays_raises():
    with pytest.raises(flow.ReportError):
        flow.icarus_sdf("(DELAYFILE\n (SDFVERSION \"3.0\")\n)\n")


def test_sdf_errors_found():
    log = ("SDF WARNING: strobe_ctrl_icarus.sdf:33637: TIMINGCHECK not supported.\n"
           "SDF ERROR: strobe_ctrl_icarus.sdf:9: Chosen value not defined.\n")
    assert flow.sdf_errors(log) == ["SDF ERROR: strobe_ctrl_icarus.sdf:9: Chosen value not defined."]
    assert flow.sdf_errors("activity run ended in lock\n") == []


def test_flow_threads_within_the_bench_core(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.flow_cores() == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert 1 <= flow.flow_cores() <= 2


# ---------------------------------------------------------------- paths ----

def test_tool_paths_hold_no_space(tmp_path):
    assert flow.tool_path(flow.ROOT / "build" / "signoff" / "results") == "build/signoff/results"
    assert " " not in flow.tool_path(flow.SDC)
    with pytest.raises(flow.ReportError, match="space"):
        flow.tool_path(tmp_path / "Run Folder" / "6_final.odb")
