#!/usr/bin/env python3
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "lane_ctrl"

# timing repair spent 2.7 times the CPU on two threads that it spent on one, while the detailed router's
# CPU does not grow with threads, so only routing runs on two
STAGES = (("grt", 1), ("finish", 2))

# the kit's Liberty corners that the flow repairs, timed one a session
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

FLOW_SECONDS = 3600
TIMING_SECONDS = 600

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# OpenSTA reports a slack of 1e30 where no path is timed
LARGEST_SLACK_NS = 1.0e3


class FlowError(Exception):
    pass


def folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: work / name / tail for name in ("results", "logs", "reports")}


def only_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} lines match where one must")
    return found[0]


def slack(value, what):
    value = float(value)
    if abs(value) > LARGEST_SLACK_NS:
        raise FlowError(f"{what} of {value} ns: no path was timed")
    return value


def parse_timing(text):
    """Worst setup and hold slack, clk125's period and its worst setup slack, from one corner's report."""
    setup = slack(only_match(rf"^worst slack max ({NUMBER})\s*$", text, "worst setup slack"), "setup slack")
    hold = slack(only_match(rf"^worst slack min ({NUMBER})\s*$", text, "worst hold slack"), "hold slack")
    period, clock_slack = only_match(rf"^clk125 period ({NUMBER}) slack ({NUMBER})\s*$", text, "clk125 period")
    free_period, free_slack = only_match(rf"^clk125_free period ({NUMBER}) slack ({NUMBER})\s*$", text,
                                         "clk125_free period")
    free, registers = only_match(r"^clk125_free registers (\d+) of (\d+)\s*$", text, "clk125_free registers")
    if not 0 < int(free) < int(registers):
        raise FlowError(f"clk125_free reaches {free} of {registers} clk125 registers")
    area, utilisation = only_match(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.\s*$", text,
                                   "design area")
    period = float(period)
    free_period = float(free_period)
    if not 0 < free_period < period:
        raise FlowError(f"clk125 period {period} ns and clk125_free period {free_period} ns")
    return {"setup": setup, "hold": hold, "period": period, "clk125_slack": slack(clock_slack, "clk125 slack"),
            "free_period": free_period, "free_slack": slack(free_slack, "clk125_free slack"),
            "free_registers": int(free),
            "area": float(area), "utilisation": float(utilisation)}


def closed_period(timing):
    """The clk125 period at which the worst word-clock path of the worst corner just meets."""
    return max(corner["period"] - min(0.0, corner["clk125_slack"]) for corner in timing.values())


def worst(timing, key):
    return min(corner[key] for corner in timing.values())


def parse_route_violations(text):
    """Violations after the last iteration of the detailed router's last run (the flow reroutes after
    repairing antennas)."""
    starts = [match.end() for match in re.finditer(r"^\[INFO DRT-0194\] Start detail routing\.", text, re.MULTILINE)]
    ends = [match.start() for match in re.finditer(r"^\[INFO DRT-0198\] Complete detail routing\.", text, re.MULTILINE)]
    if not starts or len(starts) != len(ends) or ends[-1] < starts[-1]:
        raise FlowError(f"the detailed router started {len(starts)} times and completed {len(ends)} times")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text[starts[-1]:ends[-1]],
                        re.MULTILINE)
    if not counts:
        raise FlowError("the detailed router's last run gives no violation count")
    return int(counts[-1])


def parse_cells(text):
    """Standard cells of the routed design, fillers and taps left out, from report_cell_usage."""
    if not re.search(r"^Cell type report:", text, re.MULTILINE):
        raise FlowError("no cell type report")
    total = int(only_match(rf"^\s*Total\s+(\d+)\s+{NUMBER}\s*$", text, "cell total"))
    physical = 0
    for kind in ("Fill cell", "Tap cell", "Endcap cell"):
        found = re.findall(rf"^\s*{kind}\s+(\d+)\s+{NUMBER}\s*$", text, re.MULTILINE)
        if len(found) > 1:
            raise FlowError(f"the cell type report lists {kind} twice")
        physical += int(found[0]) if found else 0
    return total - physical


def run(command, log, seconds, env=None):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, timeout=seconds, env=env)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} ran past {seconds} s (log {log})") from None
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode} (log {log})")


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").exists():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")
    return Path(home)


def flow_environment(environment):
    """The environment for the flow's make, without the make flags of any make that called this bench."""
    return {name: value for name, value in environment.items()
            if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}


def run_flow(home, work):
    # below the lane's priority, as the other command benches are
    os.nice(6)

    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)
    for target, cores in STAGES:
        command = ["make", "-C", str(home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={orfs}",
                   f"NUM_CORES={cores}", target]
        # a jobserver or -j handed down from a calling make breaks the flow's stage order
        run(command, work / f"flow_{target}.log", FLOW_SECONDS, flow_environment(os.environ))
    return folders(orfs)


def run_timing(home, places, work):
    reports = {}
    for corner, liberty in CORNERS.items():
        report = work / f"timing_{corner}.rpt"
        env = dict(os.environ, RESULTS_DIR=str(places["results"]), TIMING_CORNER=corner,
                   TIMING_LIBERTY=str(home / "platforms" / PLATFORM / "lib" / liberty),
                   TIMING_SDC=str(FLOW / "constraint.sdc"), TIMING_REPORT=str(report))
        command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "timing.tcl")]
        run(command, work / f"timing_{corner}.log", TIMING_SECONDS, env)
        if not report.exists():
            raise FlowError(f"no timing report at {report}")
        reports[corner] = report.read_text()
    return reports


def main(argv=None):
    parser = argparse.ArgumentParser(description="the lane logic through the kit's OpenROAD flow")
    parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    trouble = []
    figures = []

    try:
        home = flow_home()
        places = run_flow(home, work)
        reports = run_timing(home, places, work)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    try:
        timing = {corner: parse_timing(text) for corner, text in reports.items()}
        figures.append(("period_ns", closed_period(timing)))
        figures.append(("setup_slack_ns", worst(timing, "setup")))
        figures.append(("hold_slack_ns", worst(timing, "hold")))
        for corner, values in timing.items():
            figures.append((f"setup_slack_{corner}_ns", values["setup"]))
            figures.append((f"hold_slack_{corner}_ns", values["hold"]))
            figures.append((f"clk125_slack_{corner}_ns", values["clk125_slack"]))
            figures.append((f"free_slack_{corner}_ns", values["free_slack"]))
        figures.append(("free_period_ns", timing["slow"]["free_period"]))
        figures.append(("free_registers", timing["slow"]["free_registers"]))
        figures.append(("area_um2", timing["slow"]["area"]))
        figures.append(("utilisation_pct", timing["slow"]["utilisation"]))
    except FlowError as error:
        trouble.append(f"timing: {error}")

    try:
        route_log = places["logs"] / "5_2_route.log"
        if not route_log.exists():
            raise FlowError(f"no detailed route log at {route_log}")
        figures.append(("violations", parse_route_violations(route_log.read_text())))
    except FlowError as error:
        trouble.append(f"route: {error}")

    try:
        final_log = places["logs"] / "6_report.log"
        if not final_log.exists():
            raise FlowError(f"no final report log at {final_log}")
        figures.append(("cells", parse_cells(final_log.read_text())))
    except FlowError as error:
        trouble.append(f"cells: {error}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.append(("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60.0))

    for name, value in figures:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for line in trouble:
        print(f"error: {line}", file=sys.stderr)
    return 1 if trouble else 0


if __name__ == "__main__":
    sys.exit(main())
