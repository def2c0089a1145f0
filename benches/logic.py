#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from surotor import freqpick, lanemodel  # noqa: E402

RTL = ROOT / "rtl"
LOGIC_TESTS = ROOT / "tests" / "logic"
MODEL = ROOT / "model"
PARAMS = ROOT / "tests" / "cases" / "model_tt.params"

TRIM_LIMIT = 31
CASE_SECONDS = 1200
BUILD_SECONDS = 1200

# trims that cal_sending asks the search to find, in steps, both signs and both halves of the range
SENDING_TRIMS = (12.4, -21.6, 5.3, -1.7, 27.2, -7.5, 16.6, -29.4)
BAD_SLICER = 6
BAD_TRIM = 40.0

# every ring frequency is scaled to at most this fraction of the reference, outside any lock range
RING_OUT_FRACTION = 0.8

# the free ring at the picked code this fraction fast, for the case with injection stuck off
STUCK_OFF_OFFSET = 0.001

# the free ring at the picked code this fraction fast, outside the static window, for the ring deaf at code 4
DEAF_OFFSET = 0.003
DEAF_CODE = 4

# tracker settings written before training: the limit at half the table's largest step in counts of a
# window, rounded up, the least that cannot cycle, which leaves the estimate's own counting error room
# under 0.75 of a step; and the rotator's move for one code up, from the shift per percent and the step
# at the pick
TRACK_WINDOW = 1024
TRACK_FRACTION = 0.5
LSB_PS = 31.25
PHASE_FRACTION = 1024

# the tracking ring this far fast of the main ring for the short tracking cases, so that the difference
# kept at training is not zero
TRACK_TEST_OFFSET_PCT = 2.0


class BenchError(Exception):
    pass


def read_params(path):
    """Keys and value lists of a model parameter file (key = numbers, # comments)."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        key, equals, rest = text.partition("=")
        key = key.strip()
        if not equals or not key or not rest.strip():
            raise BenchError(f"{path}:{number} is not `key = values`")
        try:
            values[key] = [float(token) for token in rest.split()]
        except ValueError as error:
            raise BenchError(f"{path}:{number}: {error}") from None
    return values


def write_params(values, path):
    lines = [f"{key} = {' '.join(repr(value) for value in numbers)}" for key, numbers in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def single(values, key):
    if key not in values or len(values[key]) != 1:
        raise BenchError(f"the parameter file needs one value for {key}")
    return values[key][0]


def pick_of(frequencies):
    """Code that surotor/freqpick.py picks for a ring table in MHz, and how many codes it counts."""
    code, counts = freqpick.pick(lambda trial: freqpick.count_of(frequencies[trial] * 1e6))
    return code, len(counts)


def pick_args(frequencies):
    code, windows = pick_of(frequencies)
    return [f"+pick_code={code}", f"+pick_windows={windows}"]


def track_args(values):
    frequencies = values["ring_free_mhz"]
    steps = [higher / lower - 1 for lower, higher in zip(frequencies, frequencies[1:])]
    if min(steps) <= 0:
        raise BenchError("ring_free_mhz does not rise with the code")
    code, _ = pick_of(frequencies)
    step_pct = 100 * steps[min(code, len(steps) - 1)]
    shift = -single(values, "ring_shift_ps_per_pct") * step_pct / LSB_PS * PHASE_FRACTION
    limit = math.ceil(TRACK_FRACTION * max(steps) * TRACK_WINDOW)
    return [f"+track_limit={limit}", f"+track_shift={round(shift)}"]


def stuck_off_table(frequencies, offset=STUCK_OFF_OFFSET):
    """The table scaled so that the free ring at the code the pick lands on runs `offset` fast."""
    code, _ = pick_of(frequencies)
    scale = 500.0 * (1.0 + offset) / frequencies[code]
    scaled = [frequency * scale for frequency in frequencies]
    if pick_of(scaled)[0] != code:
        raise BenchError(f"the pick leaves code {code} once the ring is {offset:.1%} fast there")
    return scaled


def stopped_pick_args(frequencies):
    """Pick arguments for a ring that makes no edge from the code that its pick would take on.

    Every trial below that code counts under 512 and every trial from it counts 0, so each bit is accepted
    and the pick ends at code 63 with no edge.
    """
    stop_code, _ = pick_of(frequencies)

    def count(trial):
        return 0.0 if trial >= stop_code else freqpick.count_of(frequencies[trial] * 1e6)

    code, counts = freqpick.pick(count)
    return [f"+pick_code={code}", f"+pick_windows={len(counts)}", f"+ring_stop_code={stop_code}"]


def cases(params_path, work):
    """Name, parameter file and plusargs of every case."""
    values = read_params(params_path)
    step = single(values, "slicer_trim_step_mv")
    frontend = single(values, "frontend_offset_mv")
    if step <= 0:
        raise BenchError(f"slicer_trim_step_mv must be positive, not {step}")
    if "ring_free_mhz" not in values or len(values["ring_free_mhz"]) != 64:
        raise BenchError("the parameter file needs 64 values of ring_free_mhz")

    # a trim of t steps cancels an offset of frontend - t x step
    sending = [f"+slicer_offset{k}={frontend - trim * step:.4f}" for k, trim in enumerate(SENDING_TRIMS)]
    bad = f"+slicer_offset{BAD_SLICER}={frontend - BAD_TRIM * step:.4f}"

    slow_ring = dict(values)
    scale = RING_OUT_FRACTION * 500.0 / max(values["ring_free_mhz"])
    slow_ring["ring_free_mhz"] = [frequency * scale for frequency in values["ring_free_mhz"]]
    slow_path = work / "ring_out.params"
    write_params(slow_ring, slow_path)

    stuck_ring = dict(values)
    stuck_ring["ring_free_mhz"] = stuck_off_table(values["ring_free_mhz"])
    stuck_path = work / "stuck_off.params"
    write_params(stuck_ring, stuck_path)

    deaf_ring = dict(values)
    deaf_ring["ring_free_mhz"] = stuck_off_table(values["ring_free_mhz"], DEAF_OFFSET)
    deaf_path = work / "four_fail.params"
    write_params(deaf_ring, deaf_path)

    offset_ring = dict(values)
    offset_ring["track_offset_pct"] = [TRACK_TEST_OFFSET_PCT]
    offset_path = work / "track_offset.params"
    write_params(offset_ring, offset_path)

    pick = pick_args(values["ring_free_mhz"])
    normal = ["+tx_ppm=200", "+prbs=7"] + pick
    return [
        ("prbs7", params_path, normal),
        ("prbs31", params_path, ["+tx_ppm=200", "+prbs=31"] + pick),
        ("cal_fail", params_path, normal + [bad, f"+bad_slicer={BAD_SLICER}"]),
        ("cal_sending", params_path, normal + sending + [f"+trim_step_mv={step}", f"+frontend_offset_mv={frontend}"]),
        ("ring_out", slow_path, ["+tx_ppm=200", "+prbs=7"] + pick_args(slow_ring["ring_free_mhz"])),
        ("override_sweep", params_path, normal),
        ("silent", params_path, normal + ["+victim_stop_ui=0", "+aggressors=0"]),
        ("restart", params_path, normal),
        ("dead_input", params_path, normal),
        ("stuck_off", stuck_path, ["+tx_ppm=200", "+prbs=7", "+injection_stuck_off=1"]
         + pick_args(stuck_ring["ring_free_mhz"])),
        ("band_fail", params_path, ["+tx_ppm=200", "+prbs=7"] + stopped_pick_args(values["ring_free_mhz"])),
        ("cdr_fail", params_path, normal + ["+edge_from_data=1"]),
        ("four_fail", deaf_path, ["+tx_ppm=200", "+prbs=7", f"+injection_deaf_code={DEAF_CODE}"]
         + pick_args(deaf_ring["ring_free_mhz"])),
        ("cal_timeout", params_path, normal),
        ("tx_slow", params_path, ["+tx_ppm=-200", "+prbs=7"] + pick),
        ("rx_words", params_path, ["+tx_ppm=200", "+prbs=31"] + pick),
        ("track_ramp", params_path, normal + track_args(values)),
        ("track_step", offset_path, normal + track_args(values)),
        ("track_restart", offset_path, normal + track_args(values)),
    ]


def parse_case(name, text):
    """(checks, failed, verdict seen) of one case's output; a check line of another case is an error."""
    lines = [line for line in text.splitlines() if line.startswith(("check ", "verdict "))]
    checks = failed = 0
    verdict = None
    for line in lines:
        words = line.split()
        if words[0] == "check":
            if len(words) < 4 or words[1] != name or words[3] not in ("pass", "FAIL"):
                raise BenchError(f"case {name}: unreadable line {line!r}")
            checks += 1
            failed += words[3] == "FAIL"
        else:
            match = re.fullmatch(r"verdict (\S+) checks=(\d+) failed=(\d+)", line)
            if not match or match.group(1) != name or verdict is not None:
                raise BenchError(f"case {name}: unreadable verdict {line!r}")
            verdict = (int(match.group(2)), int(match.group(3)))
    if verdict is not None and verdict != (checks, failed):
        raise BenchError(f"case {name}: verdict {verdict} disagrees with its {checks} checks, {failed} failed")
    if checks == 0 and verdict is not None:
        raise BenchError(f"case {name}: a verdict with no checks")
    return checks, failed, verdict is not None


def figure(text, name):
    """Last value printed as `name = number`, or None."""
    found = re.findall(rf"^{re.escape(name)} = (-?[0-9.]+(?:[eE][-+]?\d+)?)$", text, re.MULTILINE)
    return float(found[-1]) if found else None


def rtl_files():
    names = (RTL / "files.f").read_text().split()
    if not names:
        raise BenchError("rtl/files.f lists no files")
    return [RTL / name for name in names]


def model_files():
    files = [MODEL / name for name in lanemodel.MODEL_FILES]
    missing = [str(path) for path in files if not path.exists()]
    if missing:
        raise BenchError(f"lane model files missing: {', '.join(missing)}")
    return files


def default_params():
    path = PARAMS
    if not path.exists():
        raise BenchError(f"no model parameter file at {path}")
    return path


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(command, cwd, seconds, log):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {seconds} s (log {log})") from None
    Path(log).write_text(result.stdout + result.stderr)
    return result


def reset_test(work):
    image = work / "reset.vvp"
    command = [tool("iverilog"), "-g2012", "-Wno-timescale", "-o", str(image), "-s", "reset_tb",
               *map(str, rtl_files()), str(LOGIC_TESTS / "reset_tb.sv")]
    if run(command, work, 300, work / "reset_build.log").returncode != 0:
        raise BenchError(f"Icarus could not build the reset test (log {work / 'reset_build.log'})")
    result = run([tool("vvp"), "-n", str(image)], work, 300, work / "reset.log")
    unknown = figure(result.stdout, "unknown_outputs")
    if result.returncode != 0 or unknown is None:
        raise BenchError(f"the reset test ended without its count (log {work / 'reset.log'})")
    return int(unknown)


def build(work):
    objects = work / "obj"
    command = [tool("verilator"), "--binary", "--timing", "-j", "2", "--Mdir", str(objects), "-o", "lane_tb",
               "--timescale", "1ps/1fs", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-INITIALDLY", "-Wno-ZERODLY",
               f"-I{MODEL}", *map(str, model_files()), *map(str, rtl_files()), str(LOGIC_TESTS / "lane_tb.sv"),
               "--top-module", "lane_tb"]
    result = run(command, work, BUILD_SECONDS, work / "build.log")
    binary = objects / "lane_tb"
    if result.returncode != 0 or not binary.exists():
        raise BenchError(f"Verilator could not build the logic bench (log {work / 'build.log'})")
    return binary


def main(argv=None):
    parser = argparse.ArgumentParser(description="self-checking logic bench around the lane model")
    parser.add_argument("--params", type=Path, default=None, help="model parameter file")
    parser.add_argument("--case", action="append", help="run only these cases")
    options = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench").resolve()
    work.mkdir(parents=True, exist_ok=True)
    trouble = []

    try:
        print(f"unknown_outputs = {reset_test(work)}")
    except BenchError as error:
        trouble.append(str(error))

    failures = 0
    run_cases = 0
    try:
        params = options.params or default_params()
        selected = cases(params.resolve(), work)
        if options.case:
            unknown = set(options.case) - {name for name, _, _ in selected}
            if unknown:
                raise BenchError(f"no case {', '.join(sorted(unknown))}")
            selected = [entry for entry in selected if entry[0] in options.case]
        binary = build(work)
    except BenchError as error:
        trouble.append(str(error))
        selected = []

    for name, params, plusargs in selected:
        log = work / f"{name}.log"
        command = [str(binary), f"+case={name}", f"+params={params}", "+seed=1", *plusargs]
        try:
            result = run(command, work, CASE_SECONDS, log)
            checks, failed, finished = parse_case(name, result.stdout)
        except BenchError as error:
            trouble.append(str(error))
            failures += 1
            run_cases += 1
            continue
        run_cases += 1
        failures += failed
        if not finished:
            failures += 1
            print(f"case {name}: ended without its verdict (log {log})")
        if result.returncode != 0:
            trouble.append(f"case {name} exited with {result.returncode} (log {log})")
        print(f"case {name}: {checks} checks, {failed} failed")
        if name == "prbs7":
            train = figure(result.stdout, "train_us")
            if train is not None:
                print(f"train_us = {train:.3f}")
            gain = figure(result.stdout, "turn_gain")
            if gain is not None:
                print(f"turn_gain = {gain:.0f}")
            fastest = figure(result.stdout, "clk125_max_mhz")
            if fastest is not None:
                print(f"clk125_max_mhz = {fastest:.3f}")
        if name == "track_ramp":
            for key in ("track_steps", "track_estimate_max_pct", "track_residual_max_pct", "track_ramp_us"):
                value = figure(result.stdout, key)
                if value is not None:
                    print(f"{key} = {value:g}")

    if selected:
        print(f"failures = {failures}")
        print(f"cases = {run_cases}")
    for line in trouble:
        print(f"error: {line}", file=sys.stderr)
    return 1 if trouble else 0


if __name__ == "__main__":
    sys.exit(main())
