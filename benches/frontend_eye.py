#!/usr/bin/env python3
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from channel import sources  # noqa: E402
from surotor import bench, eyescan, measure  # noqa: E402

UI = 500e-12
BITS = 300
SETTLE_BITS = 40
TX_START = 1e-9
PHASE_STEP = 10e-12
MAX_LATENCY = 60

FRONTEND = """\
vcal cal 0 0
vclock clock 0 0
vtrim trim 0 0
iref vdd reference 50u
xbias reference ictle1 ictle2 irep idac vdd 0 bias
xreplicadiode irep irep 0 0 sg13_lv_nmos w=6u l=0.5u
xdacdiode idac idac 0 0 sg13_lv_nmos w=6u l=0.5u
cwirepadp rxp 0 20f
cwirepadn rxn 0 20f
xterm rxp rxn inp inn vdd 0 term
xctle1 inp inn midp midn ictle1 source1p source1n tail1p tail1n vdd 0 ctle
xcalsteer cal midp midn source1p source1n tail1p tail1n vdd 0 calsteer
xctle2 midp midn outp outn ictle2 source2p source2n source2p source2n vdd 0 ctle
cwiremidp midp 0 15f
cwiremidn midn 0 15f
cwireoutp outp 0 30f
cwireoutn outn 0 30f
vslicerp outp slicerinp 0
vslicern outn slicerinn 0
xslicer slicerinp slicerinn clock trim trim trim trim trim trim q qb vdd 0 slicer
cslicersp outp 0 1f
cslicersn outn 0 1f
"""

# One slicer with its clock held low, and the other seven as its input capacitance,
# measured at 1 GHz before the transient. Eight real slicers cost 25x the run time.
SLICER_LOAD = """ac lin 1 1e9 1e9
let slicer_cap = imag(i(vslicerp) / v(slicerinp)) / (2 * pi * 1e9)
let others = 7 * slicer_cap
echo "slicer input capacitance $&slicer_cap F a side"
alter cslicersp = $&others
alter cslicersn = $&others
"""


class BenchError(Exception):
    pass


def transmitters():
    """Victim PRBS7 and both aggressors with their own PRBS31 patterns, 50 ohm a side."""
    patterns, lines = sources.channel_sources(BITS, TX_START, victim_ac=(" ac 0.5", " ac 0.5 180"))
    return patterns["victim"], lines


def run(env, lines):
    data = env["dir"] / "frontend_eye.txt"
    deck = env["dir"] / "frontend_eye.sp"
    log = env["dir"] / "frontend_eye.log"
    if data.exists():
        data.unlink()
    stop = TX_START + BITS * UI
    deck.write_text("\n".join([
        "frontend_eye: prbs7 through the channel into the front end",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'channel' / 'channel.sp'}",
        f"vdd vdd 0 {env['vdd']}",
        *lines,
        FRONTEND,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        SLICER_LOAD,
        "save v(outp) v(outn)",
        f"tran 5p {stop}",
        "let slicer = v(outp) - v(outn)",
        "let common = (v(outp) + v(outn)) / 2",
        f"wrdata {data} slicer common",
        ".endc",
        ".end",
    ]) + "\n")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=env["dir"], stdout=output, stderr=subprocess.STDOUT)
    errors = [line for line in log.read_text(errors="replace").splitlines() if line.lstrip().startswith("Error")]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed (exit {result.returncode}, {len(errors)} errors); see {log}")
    return measure.read_wrdata(data, ["time", "slicer", "common"])


def time_average(times, values):
    """Mean of a waveform over its span, weighting each point by the time steps around it."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 2 or times.shape != values.shape or not times[-1] > times[0]:
        raise ValueError("need at least two points over a positive span")
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (times[-1] - times[0]))


def best_phase(found):
    """Phase whose vertical eye is largest; the earliest of equal ones."""
    if not found:
        raise BenchError("no sampling phase to choose from")
    return max(sorted(found), key=lambda phase: found[phase][0])


def main():
    env = bench.environment()
    victim, lines = transmitters()
    data = run(env, lines)

    start = TX_START + SETTLE_BITS * UI
    keep = data["time"] >= start - UI
    found = eyescan.scan(data["time"][keep], data["slicer"][keep], victim[SETTLE_BITS:], start, UI,
                         np.arange(0, UI, PHASE_STEP), MAX_LATENCY)
    phase = best_phase(found)
    eye, cursor, _ = found[phase]

    print(f"bits_simulated = {BITS}")
    print(f"eye_mv = {eye * 1e3:.1f}")
    print(f"main_cursor_mv = {cursor * 1e3:.1f}")
    print(f"sample_phase_ps = {phase * 1e12:.0f}")
    print(f"out_cm_v = {time_average(data['time'][keep], data['common'][keep]):.4f}")
    print(f"out_swing_mvpp = {np.ptp(data['slicer'][keep]) * 1e3:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        sys.exit(f"frontend_eye: {error}")
