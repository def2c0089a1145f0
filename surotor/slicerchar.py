import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from surotor import bench, measure, spice

ROOT = Path(__file__).resolve().parent.parent

MAGNITUDE_BITS = 5
LARGEST_TRIM = 31
CODES = (-LARGEST_TRIM, 0, LARGEST_TRIM)

# +-130 mV covers the full trim span at every corner; 12 halvings leave 63 uV
WINDOW = 0.13
HALVINGS = 12

# Each try presets q low with 150 mV in the first cycle and reads the decision on the trial
# input in the second, as the slicer_trim bench does. The first decision after power-up
# gave a 7 % smaller step at tt, because the floating sources of the trim units only
# settle after a cycle.
PRESET = "pulse({level} 0 1.7n 60p 60p 100n 200n)"
PRESET_LEVEL = 0.075
DECISION_RUN = "tran 10p 3.6n"

# clock to q with 5 mV either side of the trim-0 threshold, q toggling every cycle
OVERDRIVE = 0.005
DELAY_RUN = "tran 5p 9n"
DELAY_FROM = 4e-9

FRONT_END = """vfront vfront 0 {vdd}
vcal cal 0 0
iref vfront reference 50u
xbias reference ictle1 ictle2 irep idac vfront 0 bias
xreplicadiode irep irep 0 0 sg13_lv_nmos w=6u l=0.5u
xdacdiode idac idac 0 0 sg13_lv_nmos w=6u l=0.5u
xfront rxp rxn sinp sinn cal ictle1 ictle2 vfront 0 frontend"""

# clock from 50 ohm; each slicer has its own two inverters, sized as the kit's inv_4,
# because the clock's edge moves the trim step by several per cent
CLOCK = """vclock clocksource 0 pulse(0 {vdd} 0.5n 60p 60p 0.94n 2n)
rclock clocksource clockin 50"""

BUFFER = """xclockbufan{index} clockb{index} clockin 0 0 sg13_lv_nmos w=1u l=0.13u
xclockbufap{index} clockb{index} clockin vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xclockbufbn{index} clock{index} clockb{index} 0 0 sg13_lv_nmos w=3u l=0.13u
xclockbufbp{index} clock{index} clockb{index} vdd vdd sg13_lv_pmos w=4.5u l=0.13u"""


class CharError(Exception):
    pass


def trim_bits(code):
    """Levels (0 or 1) of trim0..trim5 for a trim t: magnitude in bits 0..4, bit 5 set for negative t."""
    if not float(code).is_integer() or not -LARGEST_TRIM <= code <= LARGEST_TRIM:
        raise CharError(f"trim {code} is not a whole number from -{LARGEST_TRIM} to {LARGEST_TRIM}")
    magnitude = abs(int(code))
    return [(magnitude >> bit) & 1 for bit in range(MAGNITUDE_BITS)] + [int(code < 0)]


def search_control(common, count, vdd, window=WINDOW, halvings=HALVINGS):
    """Control lines that search the thresholds of count slicers together by halving a window, in one ngspice run.

    Each halving sets every slicer's differential input to the middle of its window, runs
    DECISION_RUN, and keeps the half on the side of the decision. The thresholds are printed as
    `slicerchar_threshold{index} = volts`. The decisions pass from each transient's plot to the
    const plot, where the windows live, as string variables.
    """
    lines = ["setplot const", f"let low = vector({count}) * 0 - {window}", f"let high = vector({count}) * 0 + {window}",
             f"repeat {halvings}", "setplot const", "let middle = (low + high) / 2"]
    for index in range(count):
        lines += [f"let inp{index} = {common:.6f} + middle[{index}] / 2", f"let inn{index} = {common:.6f} - middle[{index}] / 2",
                  f"alter vinp{index} dc = $&inp{index}", f"alter vinn{index} dc = $&inn{index}"]
    lines.append(DECISION_RUN)
    for index in range(count):
        lines += [f"let decision{index} = v(q{index})[length(v(q{index})) - 1]", f'set decision{index} = "$&decision{index}"']
    lines += ["destroy", "setplot const"]
    for index in range(count):
        lines += [f"let decision = $decision{index}", f"if decision > {vdd / 2}", f"let high[{index}] = middle[{index}]", "else",
                  f"let low[{index}] = middle[{index}]", "end"]
    lines.append("end")
    for index in range(count):
        lines += [f"let threshold{index} = (low[{index}] + high[{index}]) / 2",
                  f'echo "slicerchar_threshold{index} = $&threshold{index}"']
    return lines


def read_thresholds(text, count, window=WINDOW):
    """Thresholds (V) printed by search_control's run; one each, finite and inside the window."""
    found = []
    for index in range(count):
        values = re.findall(rf"^slicerchar_threshold{index} = (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise CharError(f"{len(values)} printed thresholds of slicer {index}, not one")
        try:
            found.append(float(values[0]))
        except ValueError:
            raise CharError(f"threshold of slicer {index} is not a number: {values[0]!r}") from None
    found = np.array(found)
    if not np.all(np.isfinite(found)):
        raise CharError(f"a threshold is not finite: {found}")
    if np.any(np.abs(found) > 0.99 * window):
        raise CharError(f"a threshold lies outside +-{window * 1e3:.0f} mV: {np.round(found * 1e3, 2)} mV")
    return found


def search_run(env, name, netlist, control, files):
    """Run a deck whose control lines print their own results, in the run folder, and return its log."""
    deck = env["dir"] / f"{name}.sp"
    log = env["dir"] / f"{name}.log"
    deck.write_text("\n".join([
        f"slicerchar: {name}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        *[f".include {path}" for path in files],
        *netlist,
        ".control",
        "set num_threads=1",
        "option sparse",
        *control,
        ".endc",
        ".end",
    ]) + "\n")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=env["dir"], stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE | re.IGNORECASE):
        raise spice.SpiceError(f"ngspice failed on {name} (exit {done.returncode}); see {log}")
    return text


def trim_step(thresholds):
    """Mean step and the smaller half span from the thresholds at trims -31, 0 and +31."""
    lowest, middle, highest = (float(value) for value in thresholds)
    if not lowest < middle < highest:
        raise CharError(f"thresholds {lowest:.4g}, {middle:.4g}, {highest:.4g} V do not rise with the trim")
    return (highest - lowest) / (2 * LARGEST_TRIM), min(highest - middle, middle - lowest)


def clock_to_q(times, clock, q, vdd, start=DELAY_FROM):
    """Longer of the rising and falling clock-to-q delays after start, each from the clock's rising mid-rail crossing."""
    level = vdd / 2
    edges = measure.clock_edges(times, clock, level, rising=True)
    edges = edges[edges >= start]
    delays = {}
    for rising in (True, False):
        crossings = measure.clock_edges(times, q, level, rising=rising)
        found = []
        for edge, after in zip(edges[:-1], edges[1:]):
            inside = crossings[(crossings > edge) & (crossings < after)]
            if inside.size:
                found.append(inside[0] - edge)
        if not found:
            raise CharError(f"q has no {'rising' if rising else 'falling'} edge inside a clock cycle after {start:.3g} s")
        delays[rising] = max(found)
    return max(delays.values())


def slicer_lines(index, code, vdd, stepp, stepn):
    """One slicer with its own clock buffer, inputs through 50 ohm a side, 10 fF of wire, and its retimer on q.

    Each input is a dc source, set later by alter, in series with a step source.
    """
    levels = trim_bits(code)
    trims = " ".join(f"trim{bit}s{index}" for bit in range(6))
    return [
        BUFFER.format(index=index),
        *[f"vtrim{bit}s{index} trim{bit}s{index} 0 {vdd * level}" for bit, level in enumerate(levels)],
        f"vinp{index} inpsource{index} 0 0",
        f"vinn{index} innsource{index} 0 0",
        f"vstepp{index} stepp{index} inpsource{index} {stepp}",
        f"vstepn{index} stepn{index} innsource{index} {stepn}",
        f"rinp{index} stepp{index} inp{index} 50",
        f"rinn{index} stepn{index} inn{index} 50",
        f"cwireinp{index} inp{index} 0 10f",
        f"cwireinn{index} inn{index} 0 10f",
        f"xslicer{index} inp{index} inn{index} clock{index} {trims} q{index} qb{index} vdd 0 slicer",
        f"xretime{index} q{index} clockb{index} retimed{index} vdd 0 flop",
        f"cwireq{index} q{index} 0 10f",
    ]


def includes(env):
    """Level files the cell netlist lacks: the front end always, the flop where signoff did not supply it."""
    found = [ROOT / "spice" / "frontend.sp"]
    if ".subckt flop " not in env["netlist"].read_text().lower():
        found.append(ROOT / "spice" / "flop.sp")
    return found


def input_common_mode(env):
    """CTLE2's output common mode at the corner, from the front end with no data arriving."""
    netlist = [FRONT_END.format(vdd=env["vdd"])]
    data = spice.run(env, "slicerchar_cm", netlist, "tran 0.1n 1n", {"common": "(v(sinp)+v(sinn))/2"}, includes(env))
    return float(data["common"][-1])


def source_levels(common, differentials):
    lines = []
    for index, differential in enumerate(differentials):
        lines += [f"alter vinp{index} dc = {common + differential / 2:.9f}", f"alter vinn{index} dc = {common - differential / 2:.9f}"]
    return lines


def thresholds_at(env, common, codes=CODES):
    """Threshold of a slicer at each trim, from its decision in the second cycle."""
    netlist = [f"vdd vdd 0 {env['vdd']}", CLOCK.format(vdd=env["vdd"])]
    presetp = PRESET.format(level=-PRESET_LEVEL)
    presetn = PRESET.format(level=PRESET_LEVEL)
    for index, code in enumerate(codes):
        netlist += slicer_lines(index, code, env["vdd"], presetp, presetn)
    text = search_run(env, "slicerchar_search", netlist, search_control(common, len(codes), env["vdd"]), includes(env))
    return read_thresholds(text, len(codes))


def delay_at(env, common, threshold):
    """Clock to q at trim 0 with the input 5 mV either side of its threshold, flipping every 2 ns."""
    stepp = f"pulse({-OVERDRIVE / 2} {OVERDRIVE / 2} 2n 60p 60p 1.94n 4n)"
    stepn = f"pulse({OVERDRIVE / 2} {-OVERDRIVE / 2} 2n 60p 60p 1.94n 4n)"
    netlist = [f"vdd vdd 0 {env['vdd']}", CLOCK.format(vdd=env["vdd"]), *slicer_lines(0, 0, env["vdd"], stepp, stepn)]
    analysis = "\n".join([*source_levels(common, [threshold]), DELAY_RUN])
    data = spice.run(env, "slicerchar_delay", netlist, analysis, {"clock": "v(clock0)", "q": "v(q0)"}, includes(env))
    return clock_to_q(data["time"], data["clock"], data["q"], env["vdd"])


def characterise(env):
    """Slicer figures at the run's corner, at CTLE2's output common mode there (schematic)."""
    common = input_common_mode(env)
    thresholds = thresholds_at(env, common)
    step, span = trim_step(thresholds)
    return {
        "input_cm_v": common,
        "offset_mv": float(thresholds[1]) * 1e3,
        "trim_step_mv": step * 1e3,
        "trim_range_mv": span * 1e3,
        "clk_to_q_ps": delay_at(env, common, float(thresholds[1])) * 1e12,
    }


def main():
    figures = characterise(bench.environment())
    for name, value in figures.items():
        print(f"slicerchar_{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (CharError, spice.SpiceError, ValueError, OSError) as error:
        sys.exit(f"slicerchar: {error}")
