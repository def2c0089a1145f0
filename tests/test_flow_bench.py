import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

SLOW = (CASES / "timing_slow.rpt").read_text()
FAST = (CASES / "timing_fast.rpt").read_text()
ROUTE = (CASES / "route.log").read_text()
CELLS = (CASES / "final_report.log").read_text()


def test_timing_report_gives_slacks_period_and_area():
    slow = flow.parse_timing(SLOW)
    assert slow["setup"] == pytest.approx(-3.845)
    assert slow["hold"] == pytest.approx(0.065)
    assert slow["period"] == pytest.approx(6.4)
    assert slow["clk125_slack"] == pytest.approx(-3.845)
    assert slow["free_period"] == pytest.approx(5.0)
    assert slow["free_slack"] == pytest.approx(1.921)
    assert slow["free_registers"] == 155
    assert slow["area"] == pytest.approx(132742)
    assert slow["utilisation"] == pytest.approx(53)


def test_positive_and_negative_slacks_keep_their_sign():
    assert flow.parse_timing(FAST)["setup"] == pytest.approx(2.104)
    flipped = SLOW.replace("worst slack min 0.0650", "worst slack min -0.0650")
    assert flow.parse_timing(flipped)["hold"] == pytest.approx(-0.065)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_wins_in_either_order(order):
    reports = {"slow": SLOW, "fast": FAST.replace("worst slack min 0.0644", "worst slack min 0.0312")}
    timing = {corner: flow.parse_timing(reports[corner]) for corner in order}
    assert flow.worst(timing, "setup") == pytest.approx(-3.845)
    assert flow.worst(timing, "hold") == pytest.approx(0.0312)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_closed_period_adds_the_worst_negative_clk125_slack(order):
    reports = {"slow": SLOW, "fast": FAST}
    timing = {corner: flow.parse_timing(reports[corner]) for corner in order}
    assert flow.closed_period(timing) == pytest.approx(6.4 + 3.845)


def test_closed_period_is_the_constraint_when_every_corner_meets():
    met = SLOW.replace("clk125 period 6.4000 slack -3.8450", "clk125 period 6.4000 slack 0.0100")
    timing = {"slow": flow.parse_timing(met), "fast": flow.parse_timing(FAST)}
    assert flow.closed_period(timing) == pytest.approx(6.4)


@pytest.mark.parametrize("bad", [
    "",
    SLOW.replace("worst slack max -3.8450\n", ""),
    SLOW.replace("worst slack min 0.0650", "worst slack min INF"),
    SLOW.replace("worst slack max -3.8450", "worst slack max 1e+30"),
    SLOW.replace("worst slack max -3.8450", "worst slack max -3.8450\nworst slack max -1.0000"),
    SLOW.replace("clk125 period 6.4000 slack -3.8450\n", ""),
    SLOW.replace("clk125 period 6.4000", "clk125 period 0.0000"),
    SLOW.replace("clk125_free period 5.0000 slack 1.9210\n", ""),
    SLOW.replace("clk125_free period 5.0000", "clk125_free period 6.4000"),
    SLOW.replace("registers 155 of 574", "registers 0 of 574"),
    SLOW.replace("registers 155 of 574", "registers 574 of 574"),
    SLOW.replace("Design area 132742 um^2 53% utilization.", "Design area 132742 um^2"),
])
def test_missing_or_garbled_timing_report_fails(bad):
    with pytest.raises(flow.FlowError):
        flow.parse_timing(bad)


def test_route_violations_come_from_the_last_routing_run():
    assert flow.parse_route_violations(ROUTE) == 2


def test_clean_route_reads_zero():
    clean = ROUTE.replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow.parse_route_violations(clean) == 0


@pytest.mark.parametrize("bad", [
    "",
    ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    ROUTE.split("repair_antennas")[1].replace("Number of violations", "Violations"),
    ROUTE.rsplit("[INFO DRT-0198]", 1)[0],
])
def test_unfinished_or_unreadable_route_log_fails(bad):
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations(bad)


def test_cells_leave_out_fillers():
    assert flow.parse_cells(CELLS) == 41019 - 33557


@pytest.mark.parametrize("bad", [
    "",
    CELLS.replace("  Total                                 41019  250517.84\n", ""),
    CELLS.replace("41019", "many"),
    CELLS.replace("  Antenna cell", "  Fill cell   "),
])
def test_missing_or_garbled_cell_report_fails(bad):
    with pytest.raises(flow.FlowError):
        flow.parse_cells(bad)


def test_missing_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    assert flow.main([]) == 1
    assert " = " not in capsys.readouterr().out


def test_flow_make_gets_no_calling_make_flags():
    calling = {"PATH": "/usr/bin", "FLOW_HOME": "/opt/flow", "MAKEFLAGS": " -j3 --jobserver-auth=3,4",
               "MFLAGS": "-j3", "MAKELEVEL": "1", "MAKEOVERRIDES": "${-*-command-variables-*-}"}
    assert flow.flow_environment(calling) == {"PATH": "/usr/bin", "FLOW_HOME": "/opt/flow"}
    assert calling["MAKEFLAGS"].startswith(" -j3")
