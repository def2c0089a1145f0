#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from channel import sources  # noqa: E402
from model import budget  # noqa: E402
from surotor import bench, frontchar, freqpick, lanemodel, measure, ring_phase, rotator, spice  # noqa: E402

SPICE = ROOT / "spice"
REF_PERIOD = 2e-9
REF_START = 0.4e-9
TRAN_STEP = "20p"
CONTROL_EDGE = 50e-12

# free-running sweep: the reference held still, each frequency code held for FREE_HOLD and timed over its last FREE_SPAN
FREE_START = 20e-9
FREE_HOLD = 16e-9
FREE_SPAN = 10e-9

# rotator sweep: lock at code 0, then each code for PHASE_CYCLES reference periods
LOCK_TIME = 40e-9
PHASE_CYCLES = 6

# clock loads: wire to the slicers and retiming and their gates; clk250 also clocks sixteen demux flops
CLOCK_LOAD = "50f"
WORD_CLOCK_LOAD = "60f"
LOGIC_CLOCK_LOAD = "40f"

# the lane bench samples the slicer input this long after a data clock crosses mid-rail
APERTURE_PS = 20.0

# stated, not measured: ngspice's transient is noiseless
SLICER_NOISE_MV = 1.0
RING_JITTER_PS = 1.5


class ParamsError(Exception):
    pass


def clockpath_ports(clockpath):
    text = clockpath.read_text()
    match = re.search(r"^\.subckt\s+clockpath\s+(.*?)^(?!\+)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ParamsError(f"{clockpath}: no clockpath subcircuit")
    return match.group(1).replace("+", " ").split()


def level(env, bit):
    return env["vdd"] if bit else 0.0


def bit_source(env, node, levels):
    """PWL of one control bit from (time, bit) pairs, the first at time 0."""
    points = [(0.0, levels[0][1])]
    for time, bit in levels[1:]:
        if bit != points[-1][1]:
            points += [(time, points[-1][1]), (time + CONTROL_EDGE, bit)]
    if len(points) == 1:
        return f"v{node} {node} 0 {level(env, points[0][1])}"
    return f"v{node} {node} 0 pwl(" + " ".join(f"{t * 1e12:.1f}p {level(env, b)}" for t, b in points) + ")"


def frequency_bits(ports):
    bits = [f"fine{i}" for i in range(4) if f"fine{i}" in ports] + ["band0", "band1"]
    return bits


def codes_of(ports):
    """Frequency codes that the clock path can be set to; without a fine bank only the band bits move."""
    if "fine0" in ports:
        return list(range(64))
    return [16 * band for band in range(4)]


def deck(env, ports, schedule, stop, reference):
    """Clock path, dividers and the reference, with (time, frequency code, rotator code or None) changes."""
    lines = [f"vdd vdd 0 {env['vdd']}", "vss vss 0 0", "iiref vdd iref 50u"]
    if reference:
        positive, negative = sources.clock_pwl(int(np.ceil(stop / REF_PERIOD)) + 1, delay=REF_START)
    else:
        positive = negative = f"{sources.COMMON_MODE}"
    lines += [f"vrefp refsp 0 {positive}", f"vrefn refsn 0 {negative}", "rrefp refsp refp 50", "rrefn refsn refn 50"]
    for node in frequency_bits(ports):
        weight = {"band0": 16, "band1": 32}.get(node, 1 << int(node[-1]) if node.startswith("fine") else 0)
        lines.append(bit_source(env, node, [(time, int((code & weight) != 0)) for time, code, _ in schedule]))
    injections = [(time, [0] * 32 if code is None else rotator.inj_bits(code)) for time, _, code in schedule]
    for index in range(32):
        lines.append(bit_source(env, f"inj{index}", [(time, bits[index]) for time, bits in injections]))
    lines += [
        "xbias iref ictle1 ictle2 irep idac vdd vss bias",
        "rctle1 ictle1 vss 10k",
        "rctle2 ictle2 vss 10k",
        "xclock " + " ".join(ports) + " clockpath",
        *[f"cload{index} ck{index} 0 {CLOCK_LOAD}" for index in range(8)],
        "xbufdiv clkdiv ck5 vdd vss sg13g2_buf_2",
        "xdiv250 clkdiv clk250 vdd vss div2",
        "xdiv125 clk250 clk125 vdd vss div2",
        "xrefdiv ckref ref125 vdd vss refdiv",
        f"cclk250 clk250 0 {WORD_CLOCK_LOAD}",
        f"cclk125 clk125 0 {LOGIC_CLOCK_LOAD}",
        f"cref125 ref125 0 {LOGIC_CLOCK_LOAD}",
        ".ic v(xclock.o0p)=1.2 v(xclock.o0n)=0.8",
    ]
    return lines


def free_running(env, ports, clockpath):
    """Free-running frequency of every code that the bank has, MHz, every injector off."""
    codes = codes_of(ports)
    schedule = [(FREE_START + index * FREE_HOLD if index else 0.0, code, None) for index, code in enumerate(codes)]
    stop = FREE_START + len(codes) * FREE_HOLD
    data = spice.run(env, "ring_free", deck(env, ports, schedule, stop, reference=False),
                     f"tran {TRAN_STEP} {stop}", {"ck0": "v(ck0)"}, [clockpath])
    edges = measure.clock_edges(data["time"], data["ck0"], env["vdd"] / 2)
    found = {}
    for index, code in enumerate(codes):
        end = FREE_START + (index + 1) * FREE_HOLD
        inside = edges[(edges > end - FREE_SPAN) & (edges <= end)]
        if inside.size < 2:
            raise ParamsError(f"code {code}: {inside.size} ck0 edges in the last {FREE_SPAN * 1e9:.0f} ns of its hold")
        found[code] = (inside.size - 1) / (inside[-1] - inside[0]) / 1e6
    return found


def every_code(measured):
    """Frequencies of all 64 codes; between measured band codes the period is interpolated linearly."""
    if len(measured) == 64:
        return [measured[code] for code in range(64)]
    bands = sorted(measured)
    periods = np.array([1 / measured[code] for code in bands])
    extended = np.append(periods, 2 * periods[-1] - periods[-2])
    return [1 / np.interp(code / 16, np.arange(len(extended)), extended) for code in range(64)]


def lock_schedule(code):
    schedule = [(0.0, code, 0)]
    for rotation in range(1, 64):
        schedule.append((LOCK_TIME + (rotation - 1) * PHASE_CYCLES * REF_PERIOD, code, rotation))
    return schedule, LOCK_TIME + 63 * PHASE_CYCLES * REF_PERIOD


def phase_sweep(env, ports, clockpath, frequency_code):
    """Phases of ck0..ck7 at every rotator code, settling time constant and divider delays."""
    schedule, stop = lock_schedule(frequency_code)
    vectors = {f"ck{index}": f"v(ck{index})" for index in range(8)}
    vectors.update({"clk250": "v(clk250)", "clk125": "v(clk125)", "ref125": "v(ref125)"})
    data = spice.run(env, "ring_phase", deck(env, ports, schedule, stop, reference=True),
                     f"tran {TRAN_STEP} {stop}", vectors, [clockpath])
    return analyse_sweep(data, env["vdd"])


def analyse_sweep(data, vdd):
    middle = vdd / 2
    edges = {index: measure.clock_edges(data["time"], data[f"ck{index}"], middle) for index in range(8)}

    def phase(instant):
        return ((instant - REF_START) % REF_PERIOD) * 1e12

    # each code's phase at the last edge before the next code
    ends = [LOCK_TIME] + [LOCK_TIME + rotation * PHASE_CYCLES * REF_PERIOD for rotation in range(1, 64)]
    ends[-1] = data["time"][-1]
    table = np.empty((64, 8))
    for rotation, end in enumerate(ends):
        for clock in range(8):
            before = edges[clock][edges[clock] < end]
            if before.size < 2 or end - before[-1] > 1.05 * REF_PERIOD:
                raise ParamsError(f"ck{clock} has no edge in the last cycle of code {rotation}")
            table[rotation, clock] = phase(before[-1])

    # ck0 after each change, against the step that the change makes
    fractions, times = [], []
    for rotation in range(1, 64):
        start = ends[rotation - 1]
        change = ring_phase.wrap(table[rotation, 0] - table[rotation - 1, 0])
        after = edges[0][(edges[0] > start) & (edges[0] < ends[rotation] - REF_PERIOD)]
        for instant in after:
            left = ring_phase.wrap(table[rotation, 0] - phase(instant)) / change
            if 0.05 < left < 1.0:
                fractions.append(np.log(left))
                times.append((instant - start) * 1e12)
    if len(fractions) < 10:
        raise ParamsError(f"only {len(fractions)} cycles settle slowly enough to fit a time constant")
    slope = np.polyfit(np.array(times), np.array(fractions), 1)[0]
    if not slope < 0:
        raise ParamsError("the ring's phase does not settle after a code change")
    settle = -1 / float(slope)

    # dividers, over the last 40 ns
    late = data["time"][-1] - 40e-9
    ck5 = edges[5][edges[5] > late]
    clk250 = measure.clock_edges(data["time"], data["clk250"], middle)
    clk250 = clk250[clk250 > late]
    clk125 = measure.clock_edges(data["time"], data["clk125"], middle)
    clk125 = clk125[clk125 > late]
    ref125 = measure.clock_edges(data["time"], data["ref125"], middle)
    ref125 = ref125[ref125 > late]

    def delay_after(events, triggers):
        gaps = [event - triggers[triggers < event].max() for event in events if np.any(triggers < event)]
        if not gaps:
            raise ParamsError("a divider output has no edge after its input's")
        return float(np.median(gaps)) * 1e12

    references = REF_START + np.arange(int(data["time"][-1] / REF_PERIOD) + 1) * REF_PERIOD
    return {
        "table": table,
        "settle_ps": settle,
        "clk250_delay_ps": delay_after(clk250, ck5),
        "clk125_delay_ps": delay_after(clk125, clk250),
        "ref125_delay_ps": delay_after(ref125, references),
        "clk250_after_ck0_ps": delay_after(clk250, edges[0]),
    }


def slicer_figures(log, common_v):
    """Threshold at trim 0 and the trim step at the front end's output common mode, from a slicer_trim run."""
    figures = ring_phase.read_figures(Path(log).read_text(errors="replace"))
    threshold = ring_phase.last(figures, "threshold_t0_mv")
    steps = {0.7: ring_phase.last(figures, "step_vcm07_mv"), 0.85: ring_phase.last(figures, "step_mv"),
             1.0: ring_phase.last(figures, "step_vcm10_mv")}
    levels = sorted(steps)
    step = float(np.interp(common_v, levels, [steps[level] for level in levels]))
    return threshold, step


def lock_shift_ps_per_pct(n1):
    """Later lock phase for a ring one percent slower, from the budget's lock-phase model.

    The budget's phases count rotation, which moves the clocks earlier, so its sign is turned.
    """
    slower = budget.phase_tables(n1, -0.005)
    faster = budget.phase_tables(n1, 0.005)
    return float(np.mean(faster - slower)) * 1e12


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--slicer-log", required=True, type=Path, help="run.log of a slicer_trim run at the corner")
    parser.add_argument("--out", type=Path, help="parameter file (default: model.params in the run folder)")
    parser.add_argument("--spice", type=Path, default=SPICE,
                        help="folder of frontend.sp and clockpath.sp, the levels above the cells")
    args = parser.parse_args()
    env = bench.environment()
    out = args.out or env["dir"] / "model.params"

    clockpath = args.spice / "clockpath.sp"
    front = frontchar.characterise(env, args.spice)
    threshold, step = slicer_figures(args.slicer_log, front["common_v"])

    ports = clockpath_ports(clockpath)
    measured = free_running(env, ports, clockpath)
    free = every_code(measured)
    frequency_code = freqpick.pick(lambda code: freqpick.count_of(free[code] * 1e6))[0]

    # without a fine bank the sweep runs on the measured band nearest the reference
    table_code = frequency_code
    if len(measured) < 64:
        table_code = min(measured, key=lambda code: abs(measured[code] - 500.0))
    sweep = phase_sweep(env, ports, clockpath, table_code)
    n1 = budget.choose_n1()

    params = {
        "response_step_ps": front["step_ps"],
        "victim_mv": front["victim_mv"],
        "near_mv": front["near_mv"],
        "far_mv": front["far_mv"],
        "frontend_offset_mv": front["offset_mv"],
        "frontend_noise_mv_rms": front["noise_mv_rms"],
        "frontend_limit_mv": 1.5 * front["swing_mv"] / 2,
        "cal_gain": front["cal_gain"],
        "slicer_aperture_ps": APERTURE_PS,
        "slicer_offset_mv": [threshold] * 8,
        "slicer_trim_step_mv": step,
        "slicer_noise_mv_rms": SLICER_NOISE_MV,
        "ring_free_mhz": free,
        "ring_phase_ps": sweep["table"].reshape(-1),
        "ring_phase_code": table_code,
        "ring_lock_range_pct": 100 * budget.lock_range(n1),
        "ring_settle_ps": sweep["settle_ps"],
        "ring_shift_ps_per_pct": lock_shift_ps_per_pct(n1),
        "ring_jitter_ps_rms": RING_JITTER_PS,
        "clk250_delay_ps": sweep["clk250_delay_ps"],
        "clk125_delay_ps": sweep["clk125_delay_ps"],
        "ref125_delay_ps": sweep["ref125_delay_ps"],
        # retime catches a word on ck6 and ck2 and the demux holds it on ck0, so the clk250 edge that
        # presents a 2 ns word as the lower half comes two words after its D0 decision
        "word_latency_ps": 2 * REF_PERIOD * 1e12 + sweep["clk250_after_ck0_ps"],
        "word_delay_ps": sweep["clk125_delay_ps"],
    }
    bank = "64 codes" if len(measured) == 64 else "the four band codes, fine codes interpolated in period"
    origin = (f"generated by tests/cases/model_params.py at {env['corner'] or 'an unnamed corner'}: front end by "
              f"surotor/frontchar.py, free-running ring at {bank}, rotator sweep at frequency code {table_code}, "
              f"slicer from {args.slicer_log.name} of bench slicer_trim, lock range and lock-phase shift from "
              f"model/budget.py (N1 = {n1}), slicer noise {SLICER_NOISE_MV} mV and ring jitter {RING_JITTER_PS} ps "
              f"stated")
    lanemodel.write_params(out, params, origin)

    print(f"frequency_code = {frequency_code}")
    print(f"table_code = {table_code}")
    for code in sorted(measured):
        print(f"free_code{code}_mhz = {measured[code]:.2f}")
    print(f"settle_ps = {sweep['settle_ps']:.1f}")
    print(f"clk250_after_ck0_ps = {sweep['clk250_after_ck0_ps']:.1f}")
    print(f"main_cursor_mv = {front['main_cursor_mv']:.2f}")
    print(f"fit_max_mv = {front['fit_max_mv']:.3f}")
    print(f"wrote {out}")


if __name__ == "__main__":
    try:
        main()
    except (ParamsError, frontchar.FitError, lanemodel.ModelError, spice.SpiceError, ValueError, OSError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        sys.exit(1)
